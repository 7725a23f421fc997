.subckt nikso_deser D CK CK2G Q0 Q1 Q2 Q3 VDD VSS

* SHIFT REGISTER ON CK
* Each TSPC stage inverts, so S1 and S3 carry inverted bits.
NP11 A1 D VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP12 X1 CK A1 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN13 X1 D VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP14 Y1 CK VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN15 Y1 X1 B1 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN16 B1 CK VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP17 S1 Y1 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN18 S1 CK C1 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN19 C1 Y1 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_A1 A1 VSS {0.15f*wire_scale}
CW_X1 X1 VSS {0.15f*wire_scale}
CW_Y1 Y1 VSS {0.15f*wire_scale}
CW_B1 B1 VSS {0.15f*wire_scale}
CW_C1 C1 VSS {0.15f*wire_scale}
NP21 A2 S1 VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP22 X2 CK A2 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN23 X2 S1 VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP24 Y2 CK VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN25 Y2 X2 B2 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN26 B2 CK VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP27 S2 Y2 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN28 S2 CK C2 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN29 C2 Y2 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_A2 A2 VSS {0.15f*wire_scale}
CW_X2 X2 VSS {0.15f*wire_scale}
CW_Y2 Y2 VSS {0.15f*wire_scale}
CW_B2 B2 VSS {0.15f*wire_scale}
CW_C2 C2 VSS {0.15f*wire_scale}
NP31 A3 S2 VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP32 X3 CK A3 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN33 X3 S2 VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP34 Y3 CK VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN35 Y3 X3 B3 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN36 B3 CK VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP37 S3 Y3 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN38 S3 CK C3 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN39 C3 Y3 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_A3 A3 VSS {0.15f*wire_scale}
CW_X3 X3 VSS {0.15f*wire_scale}
CW_Y3 Y3 VSS {0.15f*wire_scale}
CW_B3 B3 VSS {0.15f*wire_scale}
CW_C3 C3 VSS {0.15f*wire_scale}
NP41 A4 S3 VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP42 X4 CK A4 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN43 X4 S3 VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP44 Y4 CK VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN45 Y4 X4 B4 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN46 B4 CK VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP47 S4 Y4 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN48 S4 CK C4 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN49 C4 Y4 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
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
NP51 A5 S1 VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP52 X5 CK2G A5 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN53 X5 S1 VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP54 Y5 CK2G VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN55 Y5 X5 B5 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN56 B5 CK2G VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP57 Q3 Y5 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN58 Q3 CK2G C5 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN59 C5 Y5 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_A5 A5 VSS {0.15f*wire_scale}
CW_X5 X5 VSS {0.15f*wire_scale}
CW_Y5 Y5 VSS {0.15f*wire_scale}
CW_B5 B5 VSS {0.15f*wire_scale}
CW_C5 C5 VSS {0.15f*wire_scale}
NP61 A6 S2 VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP62 X6 CK2G A6 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN63 X6 S2 VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP64 Y6 CK2G VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN65 Y6 X6 B6 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN66 B6 CK2G VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP67 R2 Y6 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN68 R2 CK2G C6 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN69 C6 Y6 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_A6 A6 VSS {0.15f*wire_scale}
CW_X6 X6 VSS {0.15f*wire_scale}
CW_Y6 Y6 VSS {0.15f*wire_scale}
CW_B6 B6 VSS {0.15f*wire_scale}
CW_C6 C6 VSS {0.15f*wire_scale}
NP71 A7 S3 VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP72 X7 CK2G A7 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN73 X7 S3 VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP74 Y7 CK2G VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN75 Y7 X7 B7 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN76 B7 CK2G VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP77 Q1 Y7 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN78 Q1 CK2G C7 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN79 C7 Y7 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_A7 A7 VSS {0.15f*wire_scale}
CW_X7 X7 VSS {0.15f*wire_scale}
CW_Y7 Y7 VSS {0.15f*wire_scale}
CW_B7 B7 VSS {0.15f*wire_scale}
CW_C7 C7 VSS {0.15f*wire_scale}
NP81 A8 S4 VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin keeps CK load low
NP82 X8 CK2G A8 VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NN83 X8 S4 VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NP84 Y8 CK2G VDD VDD pmos_lvt l=21n nfin=1 $ precharge, 8 GHz needs one fin only
NN85 Y8 X8 B8 VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so Y falls before the output can dip
NN86 B8 CK2G VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NP87 R0 Y8 VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NN88 R0 CK2G C8 VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NN89 C8 Y8 VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_A8 A8 VSS {0.15f*wire_scale}
CW_X8 X8 VSS {0.15f*wire_scale}
CW_Y8 Y8 VSS {0.15f*wire_scale}
CW_B8 B8 VSS {0.15f*wire_scale}
CW_C8 C8 VSS {0.15f*wire_scale}
CW_R2 R2 VSS {0.15f*wire_scale}
CW_R0 R0 VSS {0.15f*wire_scale}

* OUTPUT INVERTERS
NPQ2 Q2 R2 VDD VDD pmos_lvt l=21n nfin=1 $ drives logic input and wire
NNQ2 Q2 R2 VSS VSS nmos_lvt l=21n nfin=1 $ drives logic input and wire
NPQ0 Q0 R0 VDD VDD pmos_lvt l=21n nfin=1 $ drives logic input and wire
NNQ0 Q0 R0 VSS VSS nmos_lvt l=21n nfin=1 $ drives logic input and wire
.ends nikso_deser
