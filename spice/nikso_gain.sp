.subckt nikso_gain INP INN OUTP OUTN PBIAS VDD VSS

* TAIL AND INPUT PAIR
NP0 TAIL PBIAS VDD VDD pmos_lvt l=21n nfin=48        $ 48 fins: about 300 uA with 0.12 V of Vsd at ss_cold
NP1 OUTN INP TAIL VDD pmos_lvt l=21n nfin=560        $ 560 fins: 0.27 uA/fin keeps Vsg low for tail headroom
NP2 OUTP INN TAIL VDD pmos_lvt l=21n nfin=560        $ matches NP1

* LOADS
R1 OUTP VSS {1.4k*rscale}
R2 OUTN VSS {1.4k*rscale}
R3 OUTP OUTN {2.8k*rscale}

* WIRE LOAD
CW_TAIL TAIL VSS {0.15f*wire_scale}
.ends nikso_gain
