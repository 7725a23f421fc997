.subckt nikso_comp INP INN OUTP OUTN HYST0 HYST1 TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4 TRIMC5 TRIMC6 TRIMC7 NBIAS VDD VSS

* TAIL AND INPUT PAIR
NM0 TAIL NBIAS VSS VSS nmos_lvt l=21n nfin=140 asej={140*fin_area} adej={140*fin_area} psej={140*fin_perim} pdej={140*fin_perim} $ 140 fins: about 780 uA at tt from the NBIAS mirror
NM1 OUTN INP TAIL VSS nmos_lvt l=21n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perim} pdej={400*fin_perim} $ 400 fins: 0.8 mV sigma Vt for the code-2 window centre
NM2 OUTP INN TAIL VSS nmos_lvt l=21n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perim} pdej={400*fin_perim} $ matches NM1

* LOADS
* The bleeds carry most of the pair current, so the small diodes keep the outputs near 0.33 V
* at ss_hot, where the input pair would otherwise leave saturation and lose its code-0 gain.
NP1 OUTN OUTN VDD VDD pmos_lvt l=21n nfin=34 asej={34*fin_area} adej={34*fin_area} psej={34*fin_perim} pdej={34*fin_perim} $ 34 fins: code-0 gain above 3 with little output load
NP2 OUTP OUTP VDD VDD pmos_lvt l=21n nfin=34 asej={34*fin_area} adej={34*fin_area} psej={34*fin_perim} pdej={34*fin_perim} $ matches NP1
NP12 OUTN PB VDD VDD pmos_lvt l=21n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_perim} pdej={44*fin_perim} $ 44 fins: bleed of about 240 uA at tt
NP13 OUTP PB VDD VDD pmos_lvt l=21n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_perim} pdej={44*fin_perim} $ matches NP12

* BLEED REFERENCE
* The reference diode has the bleeds' own fin count, so each bleed carries NM11's current and
* the bleeds' share of the tail is the fin ratio NM11/NM0. A 2-fin reference mirrored 22 times
* spread the code-2 window by 7 mV sigma.
NM11 PB NBIAS VSS VSS nmos_lvt l=21n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perim} pdej={43*fin_perim} $ 43 fins: each bleed takes 43/140 of the tail
NP11 PB PB VDD VDD pmos_lvt l=21n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_perim} pdej={44*fin_perim} $ matches NP12

* SWITCHED POSITIVE FEEDBACK
* One cross-coupled pair serves every code, so the outputs carry no second pair. HYST1 gives
* it a wide source switch and HYST0 a narrow one that degenerates it to about half the window.
NP5 OUTN OUTP S2 VDD pmos_lvt l=21n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_perim} pdej={124*fin_perim} $ 124 fins: sets the default window near 17 mV at tt
NP6 OUTP OUTN S2 VDD pmos_lvt l=21n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_perim} pdej={124*fin_perim} $ matches NP5

* The switches sit in the sources at full gate drive. An NMOS switch in the drain sees only
* VDD minus the output level as its Vgs and collapses the window at the slow corners.
NP7 S2 H0B VDD VDD pmos_lvt l=21n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim} pdej={40*fin_perim} $ 40 fins: code-1 window near 9 mV at tt
NP8 S2 H1B VDD VDD pmos_lvt l=21n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perim} pdej={160*fin_perim} $ 160 fins: a few mV of drop at code 2
NP9 H0B HYST0 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NM9 H0B HYST0 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NP10 H1B HYST1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NM10 H1B HYST1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size

* OFFSET TRIM
* Each magnitude bit switches a stack of three NBIAS devices into TRIM, which the sign bit
* steers to OUTP (positive code, trip point up) or OUTN (trip point down). A stack carries
* about a third of a single device's current, so the 1-fin unit is 0.19 mV at the pad at tt.
NT0A U0A NBIAS VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ 1 fin: unit step
NT0B U0B NBIAS U0A VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NT0C U0C NBIAS U0B VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NT0S TRIM TRIMC0 U0C VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NT1A U1A NBIAS VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ 2 fins: weight 2
NT1B U1B NBIAS U1A VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NT1C U1C NBIAS U1B VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NT1S TRIM TRIMC1 U1C VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NT2A U2A NBIAS VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins: weight 4
NT2B U2B NBIAS U2A VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
NT2C U2C NBIAS U2B VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
NT2S TRIM TRIMC2 U2C VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
NT3A U3A NBIAS VSS VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim} $ 8 fins: weight 8
NT3B U3B NBIAS U3A VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim}
NT3C U3C NBIAS U3B VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim}
NT3S TRIM TRIMC3 U3C VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim}
NT4A U4A NBIAS VSS VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ 16 fins: weight 16
NT4B U4B NBIAS U4A VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim}
NT4C U4C NBIAS U4B VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim}
NT4S TRIM TRIMC4 U4C VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim}
NT5A U5A NBIAS VSS VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim} $ 32 fins: weight 32
NT5B U5B NBIAS U5A VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim}
NT5C U5C NBIAS U5B VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim}
NT5S TRIM TRIMC5 U5C VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim}
NT6A U6A NBIAS VSS VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim} $ 64 fins: weight 64
NT6B U6B NBIAS U6A VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim}
NT6C U6C NBIAS U6B VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim}
NT6S TRIM TRIMC6 U6C VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim}
NT7P OUTP SIGNB TRIM VSS nmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ 24 fins: 40 mV drop at full scale
NT7N OUTN TRIMC7 TRIM VSS nmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ matches NT7P
NP14 SIGNB TRIMC7 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NM14 SIGNB TRIMC7 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size

* WIRE LOAD
CW_TAIL TAIL VSS {0.15f*wire_scale}
CW_PB PB VSS {0.15f*wire_scale}
CW_S2 S2 VSS {0.15f*wire_scale}
CW_H0B H0B VSS {0.15f*wire_scale}
CW_H1B H1B VSS {0.15f*wire_scale}
CW_TRIM TRIM VSS {0.15f*wire_scale}
CW_SIGNB SIGNB VSS {0.15f*wire_scale}
CW_U0A U0A VSS {0.15f*wire_scale}
CW_U0B U0B VSS {0.15f*wire_scale}
CW_U0C U0C VSS {0.15f*wire_scale}
CW_U1A U1A VSS {0.15f*wire_scale}
CW_U1B U1B VSS {0.15f*wire_scale}
CW_U1C U1C VSS {0.15f*wire_scale}
CW_U2A U2A VSS {0.15f*wire_scale}
CW_U2B U2B VSS {0.15f*wire_scale}
CW_U2C U2C VSS {0.15f*wire_scale}
CW_U3A U3A VSS {0.15f*wire_scale}
CW_U3B U3B VSS {0.15f*wire_scale}
CW_U3C U3C VSS {0.15f*wire_scale}
CW_U4A U4A VSS {0.15f*wire_scale}
CW_U4B U4B VSS {0.15f*wire_scale}
CW_U4C U4C VSS {0.15f*wire_scale}
CW_U5A U5A VSS {0.15f*wire_scale}
CW_U5B U5B VSS {0.15f*wire_scale}
CW_U5C U5C VSS {0.15f*wire_scale}
CW_U6A U6A VSS {0.15f*wire_scale}
CW_U6B U6B VSS {0.15f*wire_scale}
CW_U6C U6C VSS {0.15f*wire_scale}
.ends nikso_comp
