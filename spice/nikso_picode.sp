.subckt nikso_picode CK2G PIW0 PIW1 PIW2 PIW3 PIW4 PIW5 PIW6 PIW7 PIW8 PIW9 PIW10 PIW11 PIW12 PIW13 PIW14 PIW15 PIW16 PIW17 PIW18 PIW19 PIW20 PIW21 PIW22 PIW23 PIW24 PIW25 PIW26 PIW27 PIW28 PIW29 PIW30 PIW31 PIS0 PIS1 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 VDD VSS

* PULSE GENERATOR
* The load pulse is three inverter delays wide, opening every latch just after the
* rising edge of CK2G. The code bus must hold for the pulse width after that edge.
NPD1 D1 CK2G VDD VDD pmos_lvt l=21n nfin=1 $ delay stage, minimum size
NND1 D1 CK2G VSS VSS nmos_lvt l=21n nfin=1 $ delay stage, minimum size
NPD2 D2 D1 VDD VDD pmos_lvt l=21n nfin=1 $ delay stage, minimum size
NND2 D2 D1 VSS VSS nmos_lvt l=21n nfin=1 $ delay stage, minimum size
NPD3 D3 D2 VDD VDD pmos_lvt l=21n nfin=1 $ delay stage, minimum size
NND3 D3 D2 VSS VSS nmos_lvt l=21n nfin=1 $ delay stage, minimum size
CD1 D1 VSS {1f*cscale}
CD2 D2 VSS {1f*cscale}
NPG1 PB CK2G VDD VDD pmos_lvt l=21n nfin=6 $ pulls PB up after the pulse within 10 ps
NPG2 PB D3 VDD VDD pmos_lvt l=21n nfin=6 $ pulls PB up after the pulse within 10 ps
NNG1 PB CK2G G VSS nmos_lvt l=21n nfin=12 $ stacked pull-down drives 70 fins of latch PMOS
NNG2 G D3 VSS VSS nmos_lvt l=21n nfin=12 $ stacked pull-down drives 70 fins of latch PMOS
NPP P PB VDD VDD pmos_lvt l=21n nfin=12 $ drives 70 fins of latch NMOS within 10 ps
NNP P PB VSS VSS nmos_lvt l=21n nfin=8 $ drives 70 fins of latch NMOS within 10 ps

* WEIGHT LATCHES
* Each weight bit is a transmission gate that the pulse opens, and the weight line holds
* its charge between pulses. A 20 MOhm bleeder gives the line a DC level and lets it
* fall to weight 0 within a microsecond if CK2G stops, against 1% droop in a cycle.
NLN0 PIW0 P W0 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP0 PIW0 PB W0 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL0 W0 VSS {20meg*rscale}
NLN1 PIW1 P W1 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP1 PIW1 PB W1 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL1 W1 VSS {20meg*rscale}
NLN2 PIW2 P W2 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP2 PIW2 PB W2 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL2 W2 VSS {20meg*rscale}
NLN3 PIW3 P W3 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP3 PIW3 PB W3 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL3 W3 VSS {20meg*rscale}
NLN4 PIW4 P W4 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP4 PIW4 PB W4 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL4 W4 VSS {20meg*rscale}
NLN5 PIW5 P W5 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP5 PIW5 PB W5 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL5 W5 VSS {20meg*rscale}
NLN6 PIW6 P W6 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP6 PIW6 PB W6 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL6 W6 VSS {20meg*rscale}
NLN7 PIW7 P W7 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP7 PIW7 PB W7 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL7 W7 VSS {20meg*rscale}
NLN8 PIW8 P W8 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP8 PIW8 PB W8 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL8 W8 VSS {20meg*rscale}
NLN9 PIW9 P W9 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP9 PIW9 PB W9 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL9 W9 VSS {20meg*rscale}
NLN10 PIW10 P W10 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP10 PIW10 PB W10 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL10 W10 VSS {20meg*rscale}
NLN11 PIW11 P W11 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP11 PIW11 PB W11 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL11 W11 VSS {20meg*rscale}
NLN12 PIW12 P W12 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP12 PIW12 PB W12 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL12 W12 VSS {20meg*rscale}
NLN13 PIW13 P W13 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP13 PIW13 PB W13 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL13 W13 VSS {20meg*rscale}
NLN14 PIW14 P W14 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP14 PIW14 PB W14 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL14 W14 VSS {20meg*rscale}
NLN15 PIW15 P W15 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP15 PIW15 PB W15 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL15 W15 VSS {20meg*rscale}
NLN16 PIW16 P W16 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP16 PIW16 PB W16 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL16 W16 VSS {20meg*rscale}
NLN17 PIW17 P W17 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP17 PIW17 PB W17 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL17 W17 VSS {20meg*rscale}
NLN18 PIW18 P W18 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP18 PIW18 PB W18 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL18 W18 VSS {20meg*rscale}
NLN19 PIW19 P W19 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP19 PIW19 PB W19 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL19 W19 VSS {20meg*rscale}
NLN20 PIW20 P W20 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP20 PIW20 PB W20 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL20 W20 VSS {20meg*rscale}
NLN21 PIW21 P W21 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP21 PIW21 PB W21 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL21 W21 VSS {20meg*rscale}
NLN22 PIW22 P W22 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP22 PIW22 PB W22 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL22 W22 VSS {20meg*rscale}
NLN23 PIW23 P W23 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP23 PIW23 PB W23 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL23 W23 VSS {20meg*rscale}
NLN24 PIW24 P W24 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP24 PIW24 PB W24 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL24 W24 VSS {20meg*rscale}
NLN25 PIW25 P W25 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP25 PIW25 PB W25 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL25 W25 VSS {20meg*rscale}
NLN26 PIW26 P W26 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP26 PIW26 PB W26 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL26 W26 VSS {20meg*rscale}
NLN27 PIW27 P W27 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP27 PIW27 PB W27 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL27 W27 VSS {20meg*rscale}
NLN28 PIW28 P W28 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP28 PIW28 PB W28 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL28 W28 VSS {20meg*rscale}
NLN29 PIW29 P W29 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP29 PIW29 PB W29 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL29 W29 VSS {20meg*rscale}
NLN30 PIW30 P W30 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP30 PIW30 PB W30 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL30 W30 VSS {20meg*rscale}
NLN31 PIW31 P W31 VSS nmos_lvt l=21n nfin=2 $ charges two slices' switch gates within the pulse
NLP31 PIW31 PB W31 VDD pmos_lvt l=21n nfin=2 $ passes the high level at full drive
RBL31 W31 VSS {20meg*rscale}

* QUADRANT LATCHES
* The quadrant bits drive the wide quadrant switches and must never float, since a
* mid-level S0 and S1 would cancel both pairs and stop the recovered clock. They get
* a buffer and a weak keeper.
NQN0 PIS0 P M0 VSS nmos_lvt l=21n nfin=2 $ overrides the resistive keeper
NQP0 PIS0 PB M0 VDD pmos_lvt l=21n nfin=2 $ overrides the resistive keeper
NKP0 MB0 M0 VDD VDD pmos_lvt l=21n nfin=3 $ fan-out 5 into the driver
NKN0 MB0 M0 VSS VSS nmos_lvt l=21n nfin=2 $ fan-out 5 into the driver
NFP0 F0 MB0 VDD VDD pmos_lvt l=21n nfin=1 $ keeper, weakened by its series resistor
NFN0 F0 MB0 VSS VSS nmos_lvt l=21n nfin=1 $ keeper, weakened by its series resistor
RF0 F0 M0 {50k*rscale}
NSP0 S0 MB0 VDD VDD pmos_lvt l=21n nfin=16 $ drives 130 fins of quadrant switch gates in two slices
NSN0 S0 MB0 VSS VSS nmos_lvt l=21n nfin=12 $ drives 130 fins of quadrant switch gates in two slices
NQN1 PIS1 P M1 VSS nmos_lvt l=21n nfin=2 $ overrides the resistive keeper
NQP1 PIS1 PB M1 VDD pmos_lvt l=21n nfin=2 $ overrides the resistive keeper
NKP1 MB1 M1 VDD VDD pmos_lvt l=21n nfin=3 $ fan-out 5 into the driver
NKN1 MB1 M1 VSS VSS nmos_lvt l=21n nfin=2 $ fan-out 5 into the driver
NFP1 F1 MB1 VDD VDD pmos_lvt l=21n nfin=1 $ keeper, weakened by its series resistor
NFN1 F1 MB1 VSS VSS nmos_lvt l=21n nfin=1 $ keeper, weakened by its series resistor
RF1 F1 M1 {50k*rscale}
NSP1 S1 MB1 VDD VDD pmos_lvt l=21n nfin=16 $ drives 130 fins of quadrant switch gates in two slices
NSN1 S1 MB1 VSS VSS nmos_lvt l=21n nfin=12 $ drives 130 fins of quadrant switch gates in two slices

* WIRE LOAD
CW_D1 D1 VSS {0.15f*wire_scale}
CW_D2 D2 VSS {0.15f*wire_scale}
CW_D3 D3 VSS {0.15f*wire_scale}
CW_PB PB VSS {0.15f*wire_scale}
CW_P P VSS {0.15f*wire_scale}
CW_G G VSS {0.15f*wire_scale}
CW_M0 M0 VSS {0.15f*wire_scale}
CW_M1 M1 VSS {0.15f*wire_scale}
CW_MB0 MB0 VSS {0.15f*wire_scale}
CW_MB1 MB1 VSS {0.15f*wire_scale}
CW_F0 F0 VSS {0.15f*wire_scale}
CW_F1 F1 VSS {0.15f*wire_scale}
.ends nikso_picode
