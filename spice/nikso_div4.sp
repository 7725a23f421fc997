.subckt nikso_div4 CK RSTB CK2G VDD VSS

* CLOCK BUFFER
* The divider runs on its own buffered copy of CK, so the sampler clock sees two fins
* a side, which the other phases carry as dummies.
NPI1 KB CK VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, the only load on the sampler clock
NNI1 KB CK VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, the only load on the sampler clock
NPI2 K KB VDD VDD pmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim} $ drives 17 fins of flop clock pins
NNI2 K KB VSS VSS nmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim} $ drives 17 fins of flop clock pins
CW_KB KB VSS {0.15f*wire_scale}
CW_K K VSS {0.15f*wire_scale}

* RESET SYNCHRONISER
* RN follows RSTB inverted one CK edge later, so the counter leaves reset on a clock edge.
NPR1 AR RSTB VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ stage 1 pull-up, one fin
NPR2 XR K AR VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ clocked stage 1, one fin
NNR3 XR RSTB VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ stage 1 pull-down, one fin
NPR4 YR K VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ precharge, one fin
NNR5 YR XR BR VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ evaluate, one fin
NNR6 BR K VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ evaluate foot, one fin
NPR7 RN YR VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ output pull-up, one fin
NNR8 RN K CR VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ output foot, one fin
NNR9 CR YR VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ output pull-down, one fin
CW_AR AR VSS {0.15f*wire_scale}
CW_XR XR VSS {0.15f*wire_scale}
CW_YR YR VSS {0.15f*wire_scale}
CW_BR BR VSS {0.15f*wire_scale}
CW_CR CR VSS {0.15f*wire_scale}
CW_RN RN VSS {0.15f*wire_scale}

* JOHNSON COUNTER
* SA follows SB inverted and SB follows SA, so SB and CK2G run at CK/4.
NPA1 AA SB VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ stage 1 pull-up, one fin
NPA2 XA K AA VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ clocked stage 1, one fin
NNA3 XA SB VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ stage 1 pull-down, one fin
NPA4 YA K VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ precharge, one fin
NNA5 YA XA BA VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ evaluate, one fin
NNA6 BA K VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ evaluate foot, one fin
NPA7 SA YA VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ output pull-up, one fin
NNA8 SA K CA VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ output foot, one fin
NNA9 CA YA VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ output pull-down, one fin
CW_AA AA VSS {0.15f*wire_scale}
CW_XA XA VSS {0.15f*wire_scale}
CW_YA YA VSS {0.15f*wire_scale}
CW_BA BA VSS {0.15f*wire_scale}
CW_CA CA VSS {0.15f*wire_scale}
CW_SA SA VSS {0.15f*wire_scale}

* RESET GATE
* RN high forces DB low, so the second flop loads SB high on every CK edge during reset.
NPN1 DN SA VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ NOR series pull-up, two fins
NPN2 DB RN DN VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ NOR series pull-up, two fins
NNN1 DB SA VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ NOR pull-down, one fin
NNN2 DB RN VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ NOR pull-down, one fin
CW_DN DN VSS {0.15f*wire_scale}
CW_DB DB VSS {0.15f*wire_scale}

* SECOND FLOP
* The RSTB devices on SB hold CK2G low even with CK stopped.
NPB1 AB DB VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ stage 1 pull-up, one fin
NPB2 XB K AB VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ clocked stage 1, one fin
NNB3 XB DB VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ stage 1 pull-down, one fin
NPB4 YB K VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ precharge, one fin
NNB5 YB XB BB VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ evaluate, two fins so YB falls before SB can glitch
NNB6 BB K VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ evaluate foot, two fins
NPB7 SB YB VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ output pull-up, two fins into the buffer
NNB8 SB K CB VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ output foot, three fins for a three-high stack
NNB9 CB YB EB VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ output pull-down, three fins for a three-high stack
NNB10 EB RSTB VSS VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ reset cut-off, three fins for a three-high stack
NPB11 SB RSTB VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset pull-up, one fin holds a static node
CW_AB AB VSS {0.15f*wire_scale}
CW_XB XB VSS {0.15f*wire_scale}
CW_YB YB VSS {0.15f*wire_scale}
CW_BB BB VSS {0.15f*wire_scale}
CW_CB CB VSS {0.15f*wire_scale}
CW_EB EB VSS {0.15f*wire_scale}
CW_SB SB VSS {0.15f*wire_scale}

* CK2G BUFFER
* Three stages carry SB to about 100 fins of output-register and code-register clock pins.
* Their delay also places the CK2G edge in the middle of the hand-over window.
NPK1 G1 SB VDD VDD pmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ fan-out 4 from the dynamic node
NNK1 G1 SB VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ fan-out 4 from the dynamic node
NPK2 G2 G1 VDD VDD pmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim} $ fan-out 3
NNK2 G2 G1 VSS VSS nmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim} $ fan-out 3
NPK3 CK2G G2 VDD VDD pmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ 100 fins of clock pins in about 10 ps
NNK3 CK2G G2 VSS VSS nmos_lvt l=21n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perim} pdej={18*fin_perim} $ 100 fins of clock pins in about 10 ps
CW_G1 G1 VSS {0.15f*wire_scale}
CW_G2 G2 VSS {0.15f*wire_scale}
.ends nikso_div4
