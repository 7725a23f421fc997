.subckt nikso_clkbuf INP INN CK CKB VDD VSS

* INPUT COUPLING
* Each input inverter biases itself at its own threshold through RP or RN, so the
* duty cycle holds whatever common mode the interpolator delivers. RP and CP settle in
* 0.3 ns, so the bias is within 2 mV about 1.5 ns after the clocks start.
CP INP GP {20f*cscale}
CN INN GN {20f*cscale}
RP GP AP {15k*rscale}
RN GN AN {15k*rscale}

* SELF-BIASED INVERTERS
NPP1 AP GP VDD VDD pmos_lvt l=21n nfin=2 $ two fins, about 9 uA while biased at the threshold
NNP1 AP GP VSS VSS nmos_lvt l=21n nfin=2 $ matches the PMOS, threshold near mid-rail
NPN1 AN GN VDD VDD pmos_lvt l=21n nfin=2 $ two fins, about 9 uA while biased at the threshold
NNN1 AN GN VSS VSS nmos_lvt l=21n nfin=2 $ matches the PMOS, threshold near mid-rail

* SECOND STAGE
NPP2 BP AP VDD VDD pmos_lvt l=21n nfin=3 $ fan-out 3 into the driver
NNP2 BP AP VSS VSS nmos_lvt l=21n nfin=3 $ fan-out 3 into the driver
NPN2 BN AN VDD VDD pmos_lvt l=21n nfin=3 $ fan-out 3 into the driver
NNN2 BN AN VSS VSS nmos_lvt l=21n nfin=3 $ fan-out 3 into the driver

* ALIGNMENT LATCH
* The weak cross-coupled pair pulls BP and BN into antiphase, so CK and CKB cross together.
* RDP and RDN unbalance the latch at DC only, so the operating point starts with CK high
* instead of every clock load at mid-rail. They move an edge by well under a picosecond.
RDP BP VDD {1meg*rscale}
RDN BN VSS {1meg*rscale}
NPX1 BN BP VDD VDD pmos_lvt l=21n nfin=1 $ one fin pulls the edges together without latching
NNX1 BN BP VSS VSS nmos_lvt l=21n nfin=1 $ one fin pulls the edges together without latching
NPX2 BP BN VDD VDD pmos_lvt l=21n nfin=1 $ one fin pulls the edges together without latching
NNX2 BP BN VSS VSS nmos_lvt l=21n nfin=1 $ one fin pulls the edges together without latching

* DRIVERS
NPP3 CKB BP VDD VDD pmos_lvt l=21n nfin=8 $ 5 fF of sampler and flop clock pins in 10 ps
NNP3 CKB BP VSS VSS nmos_lvt l=21n nfin=8 $ 5 fF of sampler and flop clock pins in 10 ps
NPN3 CK BN VDD VDD pmos_lvt l=21n nfin=8 $ 5 fF of sampler and flop clock pins in 10 ps
NNN3 CK BN VSS VSS nmos_lvt l=21n nfin=8 $ 5 fF of sampler and flop clock pins in 10 ps

CW_GP GP VSS {0.15f*wire_scale}
CW_GN GN VSS {0.15f*wire_scale}
CW_AP AP VSS {0.15f*wire_scale}
CW_AN AN VSS {0.15f*wire_scale}
CW_BP BP VSS {0.15f*wire_scale}
CW_BN BN VSS {0.15f*wire_scale}
.ends nikso_clkbuf
