.subckt nikso_comp INP INN OUTP OUTN HYST0 HYST1 TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4 TRIMC5 TRIMC6 TRIMC7 NBIAS VDD VSS

* TAIL AND INPUT PAIR
NM0 TAIL NT VSS VSS nmos_lvt l=21n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perim} pdej={600*fin_perim} $ 600 fins: about 1.2 mA at tt, 2 uA/fin keeps Vdsat near 0.1 V for a 0.40 V line
NM1 CN INP TAIL VSS nmos_lvt l=21n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perim} pdej={400*fin_perim} $ 400 fins: low Vgs leaves the tail its headroom at a 0.40 V line
NM2 CP INN TAIL VSS nmos_lvt l=21n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perim} pdej={400*fin_perim} $ matches NM1

* TAIL BIAS
* The tail, the shift sinks and the bleed reference all mirror one diode at about 2 uA/fin,
* where the tail keeps its headroom with the line at 0.40 V at ss_cold. The diodes carry the
* pair current less the bleed and plus the sink, a small difference of large currents, so all
* three share this diode and an error of its feed scales them alike. With the bleeds on NBIAS
* and the tail on this diode the code-2 window spread from 3.4 to 22 mV over 20 seeds at ss_hot.
NM20 PX NBIAS VSS VSS nmos_lvt l=21n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim} pdej={7*fin_perim} $ 7 fins: about 42 uA from NBIAS
NP20 PX PX VDD VDD pmos_lvt l=21n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim} pdej={7*fin_perim} $ matches NP15
NP15 NT PX VDD VDD pmos_lvt l=21n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim} pdej={7*fin_perim} $ 7 fins: feeds the tail diode
NM15 NT NT VSS VSS nmos_lvt l=21n nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perim} pdej={21*fin_perim} $ 21 fins: the 2 uA/fin diode of the tail, sinks and bleed reference

* LOADS
* The bleeds carry most of the pair current and the diodes the rest, which sets the window.
NP1 CN CN VDD VDD pmos_lvt l=21n nfin=50 asej={50*fin_area} adej={50*fin_area} psej={50*fin_perim} pdej={50*fin_perim} $ 50 fins: about 3 uA/fin, a window of 13 to 19 mV over corners and lines
NP2 CP CP VDD VDD pmos_lvt l=21n nfin=50 asej={50*fin_area} adej={50*fin_area} psej={50*fin_perim} pdej={50*fin_perim} $ matches NP1
NP12 CN PB VDD VDD pmos_lvt l=21n nfin=91 asej={91*fin_area} adej={91*fin_area} psej={91*fin_perim} pdej={91*fin_perim} $ 91 fins: bleed of about 570 uA at tt
NP13 CP PB VDD VDD pmos_lvt l=21n nfin=91 asej={91*fin_area} adej={91*fin_area} psej={91*fin_perim} pdej={91*fin_perim} $ matches NP12

* BLEED REFERENCE
* The reference diode has the bleeds' own fin count, so each bleed carries NM11's current. A
* 2-fin reference mirrored 22 times spread the code-2 window by 7 mV sigma.
NM11 PB NT VSS VSS nmos_lvt l=21n nfin=268 asej={268*fin_area} adej={268*fin_area} psej={268*fin_perim} pdej={268*fin_perim} $ 268 fins: the bleed current from the tail diode
NP11 PB PB VDD VDD pmos_lvt l=21n nfin=91 asej={91*fin_area} adej={91*fin_area} psej={91*fin_perim} pdej={91*fin_perim} $ matches NP12

* SWITCHED POSITIVE FEEDBACK
* One cross-coupled pair serves every code, so the outputs carry no second pair. HYST1 gives
* it a wide source switch and HYST0 a narrow one that degenerates it.
NP5 CN CP S2 VDD pmos_lvt l=21n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perim} pdej={220*fin_perim} $ 220 fins: sets the default window near 18 mV at tt
NP6 CP CN S2 VDD pmos_lvt l=21n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perim} pdej={220*fin_perim} $ matches NP5

* The switches sit in the sources at full gate drive. An NMOS switch in the drain sees only
* VDD minus the output level as its Vgs and collapses the window at the slow corners.
NP7 S2 H0B VDD VDD pmos_lvt l=21n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim} pdej={40*fin_perim} $ 40 fins: code-1 window near 5 mV at tt
NP8 S2 H1B VDD VDD pmos_lvt l=21n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perim} pdej={320*fin_perim} $ 320 fins: the drop at ss_hot would narrow the window there
NP9 H0B HYST0 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NM9 H0B HYST0 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NP10 H1B HYST1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NM10 H1B HYST1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size

* LEVEL SHIFT
* The outputs sit about 140 mV below the pair's drains. A 0.50 V line needs the drains high
* for the input pair, and the gain stage needs its gates low for its own tail, which no
* single level gives at ss_hot. The capacitors carry the edges past the resistors.
RSP CP OUTP {1.0k*rscale}
RSN CN OUTN {1.0k*rscale}
CSP CP OUTP {100f*cscale}
CSN CN OUTN {100f*cscale}
NM16 OUTP NT VSS VSS nmos_lvt l=21n nfin=69 asej={69*fin_area} adej={69*fin_area} psej={69*fin_perim} pdej={69*fin_perim} $ 69 fins: 140 uA, saturated down to a 0.16 V output
NM17 OUTN NT VSS VSS nmos_lvt l=21n nfin=69 asej={69*fin_area} adej={69*fin_area} psej={69*fin_perim} pdej={69*fin_perim} $ matches NM16

* OFFSET TRIM
* Each magnitude bit switches a stack of three NBIAS devices into TRIM, which the sign bit
* steers to CP (positive code, trip point up) or CN (trip point down). A stack carries
* about 0.4 of a single device's current, its bottom device being twice as wide as the rest,
* which sets a step that lets the centring walk cross a 22 mV window within the 127 codes
* while the range stays inside +-35 mV at ss_hot.
NT0A U0A NBIAS VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ 2 fins under 1-fin devices: the unit step
NT0B U0B NBIAS U0A VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NT0C U0C NBIAS U0B VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NT0S TRIM TRIMC0 U0C VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NT1A U1A NBIAS VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ weight 2
NT1B U1B NBIAS U1A VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NT1C U1C NBIAS U1B VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NT1S TRIM TRIMC1 U1C VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NT2A U2A NBIAS VSS VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim} $ weight 4
NT2B U2B NBIAS U2A VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
NT2C U2C NBIAS U2B VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
NT2S TRIM TRIMC2 U2C VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
NT3A U3A NBIAS VSS VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ weight 8
NT3B U3B NBIAS U3A VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim}
NT3C U3C NBIAS U3B VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim}
NT3S TRIM TRIMC3 U3C VSS nmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim}
NT4A U4A NBIAS VSS VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim} $ weight 16
NT4B U4B NBIAS U4A VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim}
NT4C U4C NBIAS U4B VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim}
NT4S TRIM TRIMC4 U4C VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim}
NT5A U5A NBIAS VSS VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim} $ weight 32
NT5B U5B NBIAS U5A VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim}
NT5C U5C NBIAS U5B VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim}
NT5S TRIM TRIMC5 U5C VSS nmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim}
NT6A U6A NBIAS VSS VSS nmos_lvt l=21n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim} pdej={128*fin_perim} $ weight 64
NT6B U6B NBIAS U6A VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim}
NT6C U6C NBIAS U6B VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim}
NT6S TRIM TRIMC6 U6C VSS nmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim}
NT7P CP SIGNB TRIM VSS nmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ 24 fins: 40 mV drop at full scale
NT7N CN TRIMC7 TRIM VSS nmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ matches NT7P
NP14 SIGNB TRIMC7 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size
NM14 SIGNB TRIMC7 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static bit, minimum size

* WIRE LOAD
CW_TAIL TAIL VSS {0.15f*wire_scale}
CW_NT NT VSS {0.15f*wire_scale}
CW_PB PB VSS {0.15f*wire_scale}
CW_PX PX VSS {0.15f*wire_scale}
CW_CP CP VSS {0.15f*wire_scale}
CW_CN CN VSS {0.15f*wire_scale}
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
