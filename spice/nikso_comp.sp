.subckt nikso_comp INP INN OUTP OUTN HYST0 HYST1 NBIAS VDD VSS

* TAIL AND INPUT PAIR
NM0 TAIL NBIAS VSS VSS nmos_lvt l=21n nfin=140       $ 140 fins: about 780 uA at tt from the NBIAS mirror
NM1 OUTN INP TAIL VSS nmos_lvt l=21n nfin=400        $ 400 fins: 0.8 mV sigma Vt for the code-2 window centre
NM2 OUTP INN TAIL VSS nmos_lvt l=21n nfin=400        $ matches NM1

* LOADS
* The bleeds carry most of the pair current, so the small diodes keep the outputs near 0.33 V
* at ss_hot, where the input pair would otherwise leave saturation and lose its code-0 gain.
NP1 OUTN OUTN VDD VDD pmos_lvt l=21n nfin=34         $ 34 fins: code-0 gain above 3 with little output load
NP2 OUTP OUTP VDD VDD pmos_lvt l=21n nfin=34         $ matches NP1
NP12 OUTN PB VDD VDD pmos_lvt l=21n nfin=44          $ 44 fins: bleed of about 240 uA at tt
NP13 OUTP PB VDD VDD pmos_lvt l=21n nfin=44          $ matches NP12

* BLEED BIAS
NM11 PB NBIAS VSS VSS nmos_lvt l=21n nfin=2          $ 2 fins: reference for the bleed mirror
NP11 PB PB VDD VDD pmos_lvt l=21n nfin=2             $ 2 fins: sets the bleed density

* SWITCHED POSITIVE FEEDBACK
NP3 OUTN OUTP S1 VDD pmos_lvt l=21n nfin=24          $ 24 fins: small, so code 3 keeps the gain-stage tail above 50 mV
NP4 OUTP OUTN S1 VDD pmos_lvt l=21n nfin=24          $ matches NP3
NP5 OUTN OUTP S2 VDD pmos_lvt l=21n nfin=124         $ 124 fins: sets the default window near 16 mV at tt
NP6 OUTP OUTN S2 VDD pmos_lvt l=21n nfin=124         $ matches NP5

* The switches sit in the sources at full gate drive. An NMOS switch in the drain sees only
* VDD minus the output level as its Vgs and collapses the window at the slow corners.
NP7 S1 H0B VDD VDD pmos_lvt l=21n nfin=80            $ 80 fins: negligible drop at weight 1
NP8 S2 H1B VDD VDD pmos_lvt l=21n nfin=160           $ 160 fins: a few mV of drop at weight 2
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
