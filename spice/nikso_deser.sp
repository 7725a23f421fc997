.subckt nikso_deser D CK CK2G Q0 Q1 Q2 Q3 VDD VSS

* SHIFT REGISTER ON CK
* Each TSPC flop inverts, so S1 and S3 carry inverted bits.
NP11 A1 D VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP12 X1 CK A1 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN13 X1 D VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP14 Y1 CK VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN15 Y1 X1 B1 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN16 B1 CK VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP17 S1 Y1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the next stage and the output flop
NN18 S1 CK C1 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN19 C1 Y1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A1 A1 VSS {0.15f*wire_scale}
CW_X1 X1 VSS {0.15f*wire_scale}
CW_Y1 Y1 VSS {0.15f*wire_scale}
CW_B1 B1 VSS {0.15f*wire_scale}
CW_C1 C1 VSS {0.15f*wire_scale}
NP21 A2 S1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP22 X2 CK A2 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN23 X2 S1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP24 Y2 CK VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN25 Y2 X2 B2 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN26 B2 CK VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP27 S2 Y2 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the next stage and the output flop
NN28 S2 CK C2 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN29 C2 Y2 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A2 A2 VSS {0.15f*wire_scale}
CW_X2 X2 VSS {0.15f*wire_scale}
CW_Y2 Y2 VSS {0.15f*wire_scale}
CW_B2 B2 VSS {0.15f*wire_scale}
CW_C2 C2 VSS {0.15f*wire_scale}
NP31 A3 S2 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP32 X3 CK A3 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN33 X3 S2 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP34 Y3 CK VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN35 Y3 X3 B3 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN36 B3 CK VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP37 S3 Y3 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the next stage and the output flop
NN38 S3 CK C3 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN39 C3 Y3 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A3 A3 VSS {0.15f*wire_scale}
CW_X3 X3 VSS {0.15f*wire_scale}
CW_Y3 Y3 VSS {0.15f*wire_scale}
CW_B3 B3 VSS {0.15f*wire_scale}
CW_C3 C3 VSS {0.15f*wire_scale}
NP41 A4 S3 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP42 X4 CK A4 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN43 X4 S3 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP44 Y4 CK VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN45 Y4 X4 B4 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN46 B4 CK VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP47 S4 Y4 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the next stage and the output flop
NN48 S4 CK C4 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN49 C4 Y4 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A4 A4 VSS {0.15f*wire_scale}
CW_X4 X4 VSS {0.15f*wire_scale}
CW_Y4 Y4 VSS {0.15f*wire_scale}
CW_B4 B4 VSS {0.15f*wire_scale}
CW_C4 C4 VSS {0.15f*wire_scale}
CW_S1 S1 VSS {0.15f*wire_scale}
CW_S2 S2 VSS {0.15f*wire_scale}
CW_S3 S3 VSS {0.15f*wire_scale}
CW_S4 S4 VSS {0.15f*wire_scale}

* OUTPUT REGISTER ON CK2G
NP51 A5 S1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP52 X5 CK2G A5 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN53 X5 S1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP54 Y5 CK2G VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN55 Y5 X5 B5 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN56 B5 CK2G VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP57 Q3 Y5 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the word output
NN58 Q3 CK2G C5 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN59 C5 Y5 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A5 A5 VSS {0.15f*wire_scale}
CW_X5 X5 VSS {0.15f*wire_scale}
CW_Y5 Y5 VSS {0.15f*wire_scale}
CW_B5 B5 VSS {0.15f*wire_scale}
CW_C5 C5 VSS {0.15f*wire_scale}
NP61 A6 S2 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP62 X6 CK2G A6 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN63 X6 S2 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP64 Y6 CK2G VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN65 Y6 X6 B6 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN66 B6 CK2G VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP67 R2 Y6 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the word output
NN68 R2 CK2G C6 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN69 C6 Y6 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A6 A6 VSS {0.15f*wire_scale}
CW_X6 X6 VSS {0.15f*wire_scale}
CW_Y6 Y6 VSS {0.15f*wire_scale}
CW_B6 B6 VSS {0.15f*wire_scale}
CW_C6 C6 VSS {0.15f*wire_scale}
NP71 A7 S3 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP72 X7 CK2G A7 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN73 X7 S3 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP74 Y7 CK2G VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN75 Y7 X7 B7 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN76 B7 CK2G VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP77 Q1 Y7 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the word output
NN78 Q1 CK2G C7 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN79 C7 Y7 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A7 A7 VSS {0.15f*wire_scale}
CW_X7 X7 VSS {0.15f*wire_scale}
CW_Y7 Y7 VSS {0.15f*wire_scale}
CW_B7 B7 VSS {0.15f*wire_scale}
CW_C7 C7 VSS {0.15f*wire_scale}
NP81 A8 S4 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP82 X8 CK2G A8 VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN83 X8 S4 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the latch
NP84 Y8 CK2G VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN85 Y8 X8 B8 VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN86 B8 CK2G VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP87 R0 Y8 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives the word output
NN88 R0 CK2G C8 VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN89 C8 Y8 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A8 A8 VSS {0.15f*wire_scale}
CW_X8 X8 VSS {0.15f*wire_scale}
CW_Y8 Y8 VSS {0.15f*wire_scale}
CW_B8 B8 VSS {0.15f*wire_scale}
CW_C8 C8 VSS {0.15f*wire_scale}
CW_R2 R2 VSS {0.15f*wire_scale}
CW_R0 R0 VSS {0.15f*wire_scale}

* OUTPUT INVERTERS
* Q1 and Q3 come straight from dynamic output nodes, Q0 and Q2 through these inverters.
NPQ2 Q2 R2 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives a logic input
NNQ2 Q2 R2 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives a logic input
NPQ0 Q0 R0 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives a logic input
NNQ0 Q0 R0 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives a logic input
.ends nikso_deser
