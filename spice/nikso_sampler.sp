.subckt nikso_sampler INP INN CLK Q QB T0 T1 T2 T3 T4 T5 VDD VSS

* TAIL AND INPUT PAIR
NTAIL TAIL CLK VDD VDD pmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ 24 fins: keeps TAIL near VDD so the pair has Vsg at 0.35 V input
NINP XA INP TAIL VDD pmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim} pdej={12*fin_perim} $ 12 fins: pair mismatch about 7 mV sigma
NINN XB INN TAIL VDD pmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim} pdej={12*fin_perim} $ matches NINP

* LATCH
NCPA OA OB XA VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins: larger adds X load for no speed
NCPB OB OA XB VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches NCPA
NCNA OA OB VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ 2 fins: pulls the losing side back to VSS
NCNB OB OA VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ matches NCNA

* RESET WHILE CLK HIGH
NRXA XA CLK VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins: clears XA from VDD with full trim load at ss_hot
NRXB XB CLK VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches NRXA
NROA OA CLK VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ 1 fin: output carries little charge
NROB OB CLK VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ matches NROA

* OFFSET TRIM
* Each varactor is a PMOS with its gate on an integrating node and its source and drain on a
* trim bit. A bit at VDD inverts the channel while X is low and adds about 0.04 fF a fin, a bit
* at VSS leaves the overlap only. The sign bit carries 32 units on XB, and the dummy unit on XA
* matches its overlap, so code 0 is balanced and a higher code moves the trip point down.
NVA0 T0 XA T0 VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ weight 1, two fins a unit for a 3 mV step
NVA1 T1 XA T1 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ weight 2
NVA2 T2 XA T2 VDD pmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim} $ weight 4
NVA3 T3 XA T3 VDD pmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ weight 8
NVA4 T4 XA T4 VDD pmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim} $ weight 16
NVAD VSS XA VSS VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ overlap of one unit
NVB5 T5 XB T5 VDD pmos_lvt l=21n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim} pdej={64*fin_perim} $ weight 32, sign

* SR LATCH
* The latch is skewed towards Q. OA and OB see equal gates, while the devices gated by Q and QB
* favour a fast rise of Q and a fast fall of QB.
NQP1 QS OA VDD VDD pmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ 3 fins: matches NBP1 for equal OA and OB loads
NQP2 Q QB QS VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins: drives the flop input high
NQN1 Q OA VSS VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ 3 fins: one-stage fall of Q
NQN2 Q QB VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ 1 fin: holds Q low
NBP1 BS OB VDD VDD pmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ matches NQP1
NBP2 QB Q BS VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ 1 fin: weak so OB pulls QB down early
NBN1 QB OB VSS VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ matches NQN1
NBN2 QB Q VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ 2 fins: holds QB low

* WIRE LOAD
CW_TAIL TAIL VSS {0.15f*wire_scale}
CW_XA XA VSS {0.15f*wire_scale}
CW_XB XB VSS {0.15f*wire_scale}
CW_OA OA VSS {0.15f*wire_scale}
CW_OB OB VSS {0.15f*wire_scale}
CW_QS QS VSS {0.15f*wire_scale}
CW_BS BS VSS {0.15f*wire_scale}

.ends nikso_sampler
