.subckt nikso_rx PADP PADN CK0 CK90 CK180 CK270 IREF RSTB EN HALF HYST0 HYST1 TRIMC0 TRIMC1 TRIMC2
+ TRIMC3 TRIMC4 TRIMC5 TRIMC6 TRIMC7 TRIMDE0 TRIMDE1 TRIMDE2 TRIMDE3 TRIMDE4 TRIMDE5 TRIMDO0
+ TRIMDO1 TRIMDO2 TRIMDO3 TRIMDO4 TRIMDO5 TRIMEE0 TRIMEE1 TRIMEE2
+ TRIMEE3 TRIMEE4 TRIMEE5 TRIMEO0 TRIMEO1 TRIMEO2 TRIMEO3 TRIMEO4 TRIMEO5 PIW0 PIW1 PIW2 PIW3
+ PIW4 PIW5 PIW6 PIW7 PIW8 PIW9 PIW10 PIW11 PIW12 PIW13 PIW14 PIW15 PIW16 PIW17 PIW18 PIW19
+ PIW20 PIW21 PIW22 PIW23 PIW24 PIW25 PIW26 PIW27 PIW28 PIW29 PIW30 PIW31 PIS0 PIS1 DE0 DE1
+ DE2 DE3 DO0 DO1 DO2 DO3 EE0 EE1 EE2 EE3 EO0 EO1 EO2 EO3 CK2G VDD VSS

* FRONT END
XTERM PADP PADN CT VSS nikso_term
XCOMP PADP PADN COMPP COMPN HYST0 HYST1 TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4 TRIMC5 TRIMC6 TRIMC7
+ NBIAS VDD VSS nikso_comp
XGAIN COMPP COMPN SAMPP SAMPN PBIAS VDD VSS nikso_gain
XBIAS IREF EN NBIAS PBIAS VDD VSS nikso_bias

* SAMPLERS
XSDE SAMPP SAMPN CKDB QDE QBDE TRIMDE0 TRIMDE1 TRIMDE2 TRIMDE3 TRIMDE4 TRIMDE5 VDD VSS nikso_sampler
XSEE SAMPP SAMPN CKEB QEE QBEE TRIMEE0 TRIMEE1 TRIMEE2 TRIMEE3 TRIMEE4 TRIMEE5 VDD VSS nikso_sampler
XSDO SAMPP SAMPN CKD QDO QBDO TRIMDO0 TRIMDO1 TRIMDO2 TRIMDO3 TRIMDO4 TRIMDO5 VDD VSS nikso_sampler
XSEO SAMPP SAMPN CKE QEO QBEO TRIMEO0 TRIMEO1 TRIMEO2 TRIMEO3 TRIMEO4 TRIMEO5 VDD VSS nikso_sampler

* CLOCK PATH
XCODE CK2G PIW0 PIW1 PIW2 PIW3 PIW4 PIW5 PIW6 PIW7 PIW8 PIW9 PIW10 PIW11 PIW12 PIW13 PIW14 PIW15
+ PIW16 PIW17 PIW18 PIW19 PIW20 PIW21 PIW22 PIW23 PIW24 PIW25 PIW26 PIW27 PIW28 PIW29 PIW30
+ PIW31 PIS0 PIS1 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20
+ W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 VDD VSS nikso_picode
XPID CK0 CK180 CK90 CK270 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19
+ W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 HALF PIDP PIDN NBIAS VDD VSS nikso_pi
* edge slice rotated by one quadrant
XPIE CK90 CK270 CK180 CK0 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19
+ W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 HALF PIEP PIEN NBIAS VDD VSS nikso_pi
XCKD PIDP PIDN CKD CKDB VDD VSS nikso_clkbuf
XCKE PIEP PIEN CKE CKEB VDD VSS nikso_clkbuf
XDIV CKE RSTB CK2G VDD VSS nikso_div4

* DESERIALISERS
* DE and EE are captured on the next 0 degree edge, DO and EO on the next 180 degree edge
XDDE QDE CKD CK2G DE0 DE1 DE2 DE3 VDD VSS nikso_deser
XDEE QEE CKD CK2G EE0 EE1 EE2 EE3 VDD VSS nikso_deser
XDDO QDO CKDB CK2G DO0 DO1 DO2 DO3 VDD VSS nikso_deser
XDEO QEO CKDB CK2G EO0 EO1 EO2 EO3 VDD VSS nikso_deser

* WIRE LOAD
CW_CT CT VSS {0.15f*wire_scale}
CW_COMPP COMPP VSS {0.15f*wire_scale}
CW_COMPN COMPN VSS {0.15f*wire_scale}
CW_SAMPP SAMPP VSS {0.15f*wire_scale}
CW_SAMPN SAMPN VSS {0.15f*wire_scale}
CW_NBIAS NBIAS VSS {0.15f*wire_scale}
CW_PBIAS PBIAS VSS {0.15f*wire_scale}
CW_PIDP PIDP VSS {0.15f*wire_scale}
CW_PIDN PIDN VSS {0.15f*wire_scale}
CW_PIEP PIEP VSS {0.15f*wire_scale}
CW_PIEN PIEN VSS {0.15f*wire_scale}
CW_CKD CKD VSS {0.15f*wire_scale}
CW_CKDB CKDB VSS {0.15f*wire_scale}
CW_CKE CKE VSS {0.15f*wire_scale}
CW_CKEB CKEB VSS {0.15f*wire_scale}
CW_QDE QDE VSS {0.15f*wire_scale}
CW_QDO QDO VSS {0.15f*wire_scale}
CW_QEE QEE VSS {0.15f*wire_scale}
CW_QEO QEO VSS {0.15f*wire_scale}
CW_QBDE QBDE VSS {0.15f*wire_scale}
CW_QBDO QBDO VSS {0.15f*wire_scale}
CW_QBEE QBEE VSS {0.15f*wire_scale}
CW_QBEO QBEO VSS {0.15f*wire_scale}
CW_S0 S0 VSS {0.15f*wire_scale}
CW_S1 S1 VSS {0.15f*wire_scale}
CW_W0 W0 VSS {0.15f*wire_scale}
CW_W1 W1 VSS {0.15f*wire_scale}
CW_W2 W2 VSS {0.15f*wire_scale}
CW_W3 W3 VSS {0.15f*wire_scale}
CW_W4 W4 VSS {0.15f*wire_scale}
CW_W5 W5 VSS {0.15f*wire_scale}
CW_W6 W6 VSS {0.15f*wire_scale}
CW_W7 W7 VSS {0.15f*wire_scale}
CW_W8 W8 VSS {0.15f*wire_scale}
CW_W9 W9 VSS {0.15f*wire_scale}
CW_W10 W10 VSS {0.15f*wire_scale}
CW_W11 W11 VSS {0.15f*wire_scale}
CW_W12 W12 VSS {0.15f*wire_scale}
CW_W13 W13 VSS {0.15f*wire_scale}
CW_W14 W14 VSS {0.15f*wire_scale}
CW_W15 W15 VSS {0.15f*wire_scale}
CW_W16 W16 VSS {0.15f*wire_scale}
CW_W17 W17 VSS {0.15f*wire_scale}
CW_W18 W18 VSS {0.15f*wire_scale}
CW_W19 W19 VSS {0.15f*wire_scale}
CW_W20 W20 VSS {0.15f*wire_scale}
CW_W21 W21 VSS {0.15f*wire_scale}
CW_W22 W22 VSS {0.15f*wire_scale}
CW_W23 W23 VSS {0.15f*wire_scale}
CW_W24 W24 VSS {0.15f*wire_scale}
CW_W25 W25 VSS {0.15f*wire_scale}
CW_W26 W26 VSS {0.15f*wire_scale}
CW_W27 W27 VSS {0.15f*wire_scale}
CW_W28 W28 VSS {0.15f*wire_scale}
CW_W29 W29 VSS {0.15f*wire_scale}
CW_W30 W30 VSS {0.15f*wire_scale}
CW_W31 W31 VSS {0.15f*wire_scale}
.ends nikso_rx
