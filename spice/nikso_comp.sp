.subckt nikso_comp INP INN OUTP OUTN HYST0 HYST1 NBIAS VDD VSS

* TAIL AND INPUT PAIR
NM0 TAIL NBIAS VSS VSS nmos_lvt l=21n nfin=80        $ 80 fins: about 720 uA at 10 uA/fin with 0.16 V of Vds
NM1 OUTN INP TAIL VSS nmos_lvt l=21n nfin=400        $ 400 fins: 0.8 mV sigma Vt, 0.9 uA/fin keeps Vgs low
NM2 OUTP INN TAIL VSS nmos_lvt l=21n nfin=400        $ matches NM1

* LOADS
NP1 OUTN OUTN VDD VDD pmos_lvt l=21n nfin=58         $ 58 fins: about 4 uA/fin, output near 0.35 V at tt
NP2 OUTP OUTP VDD VDD pmos_lvt l=21n nfin=58         $ matches NP1
NP12 OUTN PB VDD VDD pmos_lvt l=21n nfin=12          $ 12 fins: 120 uA bleed lifts the code-0 gain above 2
NP13 OUTP PB VDD VDD pmos_lvt l=21n nfin=12          $ matches NP12

* BLEED BIAS
NM11 PB NBIAS VSS VSS nmos_lvt l=21n nfin=2          $ 2 fins: 20 uA reference for the bleed mirror
NP11 PB PB VDD VDD pmos_lvt l=21n nfin=2             $ 2 fins: 10 uA/fin, as the bleed devices

* SWITCHED POSITIVE FEEDBACK
NP3 OUTN OUTP S1 VDD pmos_lvt l=21n nfin=62          $ 62 fins: weight 1 of the cross-coupled load
NP4 OUTP OUTN S1 VDD pmos_lvt l=21n nfin=62          $ matches NP3
NP5 OUTN OUTP S2 VDD pmos_lvt l=21n nfin=124         $ 124 fins: weight 2, sets the default window
NP6 OUTP OUTN S2 VDD pmos_lvt l=21n nfin=124         $ matches NP5

* The switches sit in the sources at full gate drive. An NMOS switch in the drain sees only
* VDD minus the output level as its Vgs and collapses the window at the slow corners.
NP7 S1 H0B VDD VDD pmos_lvt l=21n nfin=160           $ 160 fins: a few mV of drop keeps the window within corners
NP8 S2 H1B VDD VDD pmos_lvt l=21n nfin=320           $ 320 fins: twice NP7 for twice the current
NP9 H0B HYST0 VDD VDD pmos_lvt l=21n nfin=1          $ static bit, minimum size
NM9 H0B HYST0 VSS VSS nmos_lvt l=21n nfin=1          $ static bit, minimum size
NP10 H1B HYST1 VDD VDD pmos_lvt l=21n nfin=1         $ static bit, minimum size
NM10 H1B HYST1 VSS VSS nmos_lvt l=21n nfin=1         $ static bit, minimum size

* WIRE LOAD
CW_TAIL TAIL VSS {0.15f*wire_scale}
CW_PB PB VSS {0.15f*wire_scale}
CW_S1 S1 VSS {0.15f*wire_scale}
CW_S2 S2 VSS {0.15f*wire_scale}
CW_H0B H0B VSS {0.15f*wire_scale}
CW_H1B H1B VSS {0.15f*wire_scale}
.ends nikso_comp
