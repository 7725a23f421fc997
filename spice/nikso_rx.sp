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
XCODE CK2G RSTB PIW0 PIW1 PIW2 PIW3 PIW4 PIW5 PIW6 PIW7 PIW8 PIW9 PIW10 PIW11 PIW12 PIW13 PIW14 PIW15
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

* EQUAL PHASE LOADS
* Every phase carries one sampler, the clock pins of a 16-flop shift-register bank, one flop
* and one buffer input. The dummies supply what a phase drives less.
XLDD VSS CKD CKD VDD VSS nikso_clkload
XLDB CKDB VSS CKDB VDD VSS nikso_clkload
XLE CKE CKE VSS VDD VSS nikso_clkload
XLEB CKEB CKEB CKEB VDD VSS nikso_clkload

* DESERIALISERS
* Every shift register moves on CKD. DE and DO are captured on the next CKD edge after their
* samplers fire, EE 270 degrees after it fires. EO is first retimed on the next CKDB edge,
* from the sampler's QB since the flop inverts, and reaches its shift register on CKD.
XRET QBEO CKDB EOR VDD VSS nikso_retime
XDDE QDE CKD CK2G DE0 DE1 DE2 DE3 VDD VSS nikso_deser
XDEE QEE CKD CK2G EE0 EE1 EE2 EE3 VDD VSS nikso_deser
XDDO QDO CKD CK2G DO0 DO1 DO2 DO3 VDD VSS nikso_deser
XDEO EOR CKD CK2G EO0 EO1 EO2 EO3 VDD VSS nikso_deser

* WIRE LOAD
* Nets inside one block or between neighbours
CW_CT CT VSS {0.15f*wire_scale}
CW_COMPP COMPP VSS {0.15f*wire_scale}
CW_COMPN COMPN VSS {0.15f*wire_scale}
CW_QEO QEO VSS {0.15f*wire_scale}
CW_QBDE QBDE VSS {0.15f*wire_scale}
CW_QBDO QBDO VSS {0.15f*wire_scale}
CW_QBEE QBEE VSS {0.15f*wire_scale}

* Nets between blocks, from the floorplan
CW_SAMPP SAMPP VSS {cw_sampler_input*wire_scale}
CW_SAMPN SAMPN VSS {cw_sampler_input*wire_scale}
CW_NBIAS NBIAS VSS {cw_nbias*wire_scale}
CW_PBIAS PBIAS VSS {cw_pbias*wire_scale}
CW_PIDP PIDP VSS {cw_pi_output*wire_scale}
CW_PIDN PIDN VSS {cw_pi_output*wire_scale}
CW_PIEP PIEP VSS {cw_pi_output*wire_scale}
CW_PIEN PIEN VSS {cw_pi_output*wire_scale}
CW_CKD CKD VSS {cw_sampler_clock*wire_scale}
CW_CKDB CKDB VSS {cw_sampler_clock*wire_scale}
CW_CKE CKE VSS {cw_sampler_clock*wire_scale}
CW_CKEB CKEB VSS {cw_sampler_clock*wire_scale}
CW_QDE QDE VSS {cw_sampler_output*wire_scale}
CW_QEE QEE VSS {cw_sampler_output*wire_scale}
CW_QDO QDO VSS {cw_sampler_output*wire_scale}
CW_QBEO QBEO VSS {cw_retime_input*wire_scale}
CW_EOR EOR VSS {cw_sampler_output*wire_scale}
CW_CK2G CK2G VSS {cw_ck2g*wire_scale}
CW_CK0 CK0 VSS {cw_bench_clock*wire_scale}
CW_CK90 CK90 VSS {cw_bench_clock*wire_scale}
CW_CK180 CK180 VSS {cw_bench_clock*wire_scale}
CW_CK270 CK270 VSS {cw_bench_clock*wire_scale}
CW_DE0 DE0 VSS {cw_slice_output*wire_scale}
CW_DE1 DE1 VSS {cw_slice_output*wire_scale}
CW_DE2 DE2 VSS {cw_slice_output*wire_scale}
CW_DE3 DE3 VSS {cw_slice_output*wire_scale}
CW_DO0 DO0 VSS {cw_slice_output*wire_scale}
CW_DO1 DO1 VSS {cw_slice_output*wire_scale}
CW_DO2 DO2 VSS {cw_slice_output*wire_scale}
CW_DO3 DO3 VSS {cw_slice_output*wire_scale}
CW_EE0 EE0 VSS {cw_slice_output*wire_scale}
CW_EE1 EE1 VSS {cw_slice_output*wire_scale}
CW_EE2 EE2 VSS {cw_slice_output*wire_scale}
CW_EE3 EE3 VSS {cw_slice_output*wire_scale}
CW_EO0 EO0 VSS {cw_slice_output*wire_scale}
CW_EO1 EO1 VSS {cw_slice_output*wire_scale}
CW_EO2 EO2 VSS {cw_slice_output*wire_scale}
CW_EO3 EO3 VSS {cw_slice_output*wire_scale}
CW_S0 S0 VSS {cw_code_bus*wire_scale}
CW_S1 S1 VSS {cw_code_bus*wire_scale}
CW_W0 W0 VSS {cw_code_bus*wire_scale}
CW_W1 W1 VSS {cw_code_bus*wire_scale}
CW_W2 W2 VSS {cw_code_bus*wire_scale}
CW_W3 W3 VSS {cw_code_bus*wire_scale}
CW_W4 W4 VSS {cw_code_bus*wire_scale}
CW_W5 W5 VSS {cw_code_bus*wire_scale}
CW_W6 W6 VSS {cw_code_bus*wire_scale}
CW_W7 W7 VSS {cw_code_bus*wire_scale}
CW_W8 W8 VSS {cw_code_bus*wire_scale}
CW_W9 W9 VSS {cw_code_bus*wire_scale}
CW_W10 W10 VSS {cw_code_bus*wire_scale}
CW_W11 W11 VSS {cw_code_bus*wire_scale}
CW_W12 W12 VSS {cw_code_bus*wire_scale}
CW_W13 W13 VSS {cw_code_bus*wire_scale}
CW_W14 W14 VSS {cw_code_bus*wire_scale}
CW_W15 W15 VSS {cw_code_bus*wire_scale}
CW_W16 W16 VSS {cw_code_bus*wire_scale}
CW_W17 W17 VSS {cw_code_bus*wire_scale}
CW_W18 W18 VSS {cw_code_bus*wire_scale}
CW_W19 W19 VSS {cw_code_bus*wire_scale}
CW_W20 W20 VSS {cw_code_bus*wire_scale}
CW_W21 W21 VSS {cw_code_bus*wire_scale}
CW_W22 W22 VSS {cw_code_bus*wire_scale}
CW_W23 W23 VSS {cw_code_bus*wire_scale}
CW_W24 W24 VSS {cw_code_bus*wire_scale}
CW_W25 W25 VSS {cw_code_bus*wire_scale}
CW_W26 W26 VSS {cw_code_bus*wire_scale}
CW_W27 W27 VSS {cw_code_bus*wire_scale}
CW_W28 W28 VSS {cw_code_bus*wire_scale}
CW_W29 W29 VSS {cw_code_bus*wire_scale}
CW_W30 W30 VSS {cw_code_bus*wire_scale}
CW_W31 W31 VSS {cw_code_bus*wire_scale}
.ends nikso_rx
