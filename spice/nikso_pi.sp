.subckt nikso_pi CKI CKIB CKQ CKQB W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 HALF OUTP OUTN NBIAS VDD VSS

* LOADS
* The filter caps set a 40 ps output pole, slow against the 31 ps spacing of the
* quadrature steps, which keeps the interpolation near linear.
RLP VDD OUTP {700*rscale}
RLN VDD OUTN {700*rscale}
CFP OUTP VSS {45f*cscale}
CFN OUTN VSS {45f*cscale}

* HALF-SPEED LOAD
* HALF doubles the output pole for the 62.5 ps step spacing of 4 GHz clocks.
CHP OUTP HP {55f*cscale}
CHN OUTN HN {55f*cscale}
NHP HP HALF VSS VSS nmos_lvt l=21n nfin=16 $ 16 fins keep the switch well below the cap's reactance at 4 GHz
NHN HN HALF VSS VSS nmos_lvt l=21n nfin=16 $ 16 fins keep the switch well below the cap's reactance at 4 GHz

* BIAS
* The bias line is decoupled here against the kick of 32 mirror gates at each code step.
CNB NBIAS VSS {50f*cscale}

* CLOCK PAIRS
* A clock rising on a gate pulls the opposite output down, so OUTP rises with the
* interpolated clock.
NAP1 OUTN CKI AP VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold
NAP2 OUTP CKIB AP VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold
NAM1 OUTN CKIB AM VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold
NAM2 OUTP CKI AM VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold
NBP1 OUTN CKQ BP VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold
NBP2 OUTP CKQB BP VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold
NBM1 OUTN CKQB BM VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold
NBM2 OUTP CKQ BM VSS nmos_lvt l=21n nfin=48 $ 48 fins carry the whole tail with the source near 0.25 V at ss_cold

* QUADRANT SWITCHES
NSA1 AP S0B TA VSS nmos_lvt l=21n nfin=64 $ 64 fins drop under 50 mV at the full tail
NSA2 AM S0 TA VSS nmos_lvt l=21n nfin=64 $ 64 fins drop under 50 mV at the full tail
NSB1 BP S1B TB VSS nmos_lvt l=21n nfin=64 $ 64 fins drop under 50 mV at the full tail
NSB2 BM S1 TB VSS nmos_lvt l=21n nfin=64 $ 64 fins drop under 50 mV at the full tail
* The quadrant bits flip only while their pair carries no current, so a resistor
* pull-up is fast enough and saves the PMOS.
NIS0 S0B S0 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds S0B near VSS against the pull-up
RIS0 VDD S0B {100k*rscale}
NIS1 S1B S1 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds S1B near VSS against the pull-up
RIS1 VDD S1B {100k*rscale}

* UNIT CELLS
* Each unit sinks a mirrored current and steers it to pair B while its weight bit is
* high and to pair A otherwise. A resistor-load inverter makes the A gate, because a
* switch referred to a fixed level cannot leave room for the mirror under the pairs.
NC0 X0 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB0 TB W0 X0 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA0 TA Z0 X0 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI0 Z0 W0 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z0 near VSS against the pull-up
RI0 VDD Z0 {100k*rscale}
NC1 X1 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB1 TB W1 X1 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA1 TA Z1 X1 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI1 Z1 W1 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z1 near VSS against the pull-up
RI1 VDD Z1 {100k*rscale}
NC2 X2 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB2 TB W2 X2 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA2 TA Z2 X2 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI2 Z2 W2 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z2 near VSS against the pull-up
RI2 VDD Z2 {100k*rscale}
NC3 X3 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB3 TB W3 X3 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA3 TA Z3 X3 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI3 Z3 W3 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z3 near VSS against the pull-up
RI3 VDD Z3 {100k*rscale}
NC4 X4 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB4 TB W4 X4 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA4 TA Z4 X4 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI4 Z4 W4 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z4 near VSS against the pull-up
RI4 VDD Z4 {100k*rscale}
NC5 X5 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB5 TB W5 X5 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA5 TA Z5 X5 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI5 Z5 W5 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z5 near VSS against the pull-up
RI5 VDD Z5 {100k*rscale}
NC6 X6 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB6 TB W6 X6 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA6 TA Z6 X6 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI6 Z6 W6 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z6 near VSS against the pull-up
RI6 VDD Z6 {100k*rscale}
NC7 X7 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB7 TB W7 X7 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA7 TA Z7 X7 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI7 Z7 W7 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z7 near VSS against the pull-up
RI7 VDD Z7 {100k*rscale}
NC8 X8 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB8 TB W8 X8 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA8 TA Z8 X8 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI8 Z8 W8 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z8 near VSS against the pull-up
RI8 VDD Z8 {100k*rscale}
NC9 X9 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB9 TB W9 X9 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA9 TA Z9 X9 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI9 Z9 W9 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z9 near VSS against the pull-up
RI9 VDD Z9 {100k*rscale}
NC10 X10 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB10 TB W10 X10 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA10 TA Z10 X10 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI10 Z10 W10 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z10 near VSS against the pull-up
RI10 VDD Z10 {100k*rscale}
NC11 X11 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB11 TB W11 X11 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA11 TA Z11 X11 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI11 Z11 W11 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z11 near VSS against the pull-up
RI11 VDD Z11 {100k*rscale}
NC12 X12 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB12 TB W12 X12 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA12 TA Z12 X12 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI12 Z12 W12 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z12 near VSS against the pull-up
RI12 VDD Z12 {100k*rscale}
NC13 X13 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB13 TB W13 X13 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA13 TA Z13 X13 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI13 Z13 W13 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z13 near VSS against the pull-up
RI13 VDD Z13 {100k*rscale}
NC14 X14 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB14 TB W14 X14 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA14 TA Z14 X14 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI14 Z14 W14 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z14 near VSS against the pull-up
RI14 VDD Z14 {100k*rscale}
NC15 X15 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB15 TB W15 X15 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA15 TA Z15 X15 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI15 Z15 W15 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z15 near VSS against the pull-up
RI15 VDD Z15 {100k*rscale}
NC16 X16 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB16 TB W16 X16 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA16 TA Z16 X16 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI16 Z16 W16 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z16 near VSS against the pull-up
RI16 VDD Z16 {100k*rscale}
NC17 X17 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB17 TB W17 X17 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA17 TA Z17 X17 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI17 Z17 W17 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z17 near VSS against the pull-up
RI17 VDD Z17 {100k*rscale}
NC18 X18 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB18 TB W18 X18 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA18 TA Z18 X18 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI18 Z18 W18 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z18 near VSS against the pull-up
RI18 VDD Z18 {100k*rscale}
NC19 X19 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB19 TB W19 X19 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA19 TA Z19 X19 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI19 Z19 W19 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z19 near VSS against the pull-up
RI19 VDD Z19 {100k*rscale}
NC20 X20 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB20 TB W20 X20 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA20 TA Z20 X20 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI20 Z20 W20 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z20 near VSS against the pull-up
RI20 VDD Z20 {100k*rscale}
NC21 X21 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB21 TB W21 X21 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA21 TA Z21 X21 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI21 Z21 W21 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z21 near VSS against the pull-up
RI21 VDD Z21 {100k*rscale}
NC22 X22 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB22 TB W22 X22 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA22 TA Z22 X22 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI22 Z22 W22 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z22 near VSS against the pull-up
RI22 VDD Z22 {100k*rscale}
NC23 X23 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB23 TB W23 X23 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA23 TA Z23 X23 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI23 Z23 W23 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z23 near VSS against the pull-up
RI23 VDD Z23 {100k*rscale}
NC24 X24 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB24 TB W24 X24 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA24 TA Z24 X24 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI24 Z24 W24 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z24 near VSS against the pull-up
RI24 VDD Z24 {100k*rscale}
NC25 X25 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB25 TB W25 X25 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA25 TA Z25 X25 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI25 Z25 W25 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z25 near VSS against the pull-up
RI25 VDD Z25 {100k*rscale}
NC26 X26 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB26 TB W26 X26 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA26 TA Z26 X26 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI26 Z26 W26 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z26 near VSS against the pull-up
RI26 VDD Z26 {100k*rscale}
NC27 X27 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB27 TB W27 X27 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA27 TA Z27 X27 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI27 Z27 W27 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z27 near VSS against the pull-up
RI27 VDD Z27 {100k*rscale}
NC28 X28 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB28 TB W28 X28 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA28 TA Z28 X28 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI28 Z28 W28 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z28 near VSS against the pull-up
RI28 VDD Z28 {100k*rscale}
NC29 X29 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB29 TB W29 X29 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA29 TA Z29 X29 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI29 Z29 W29 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z29 near VSS against the pull-up
RI29 VDD Z29 {100k*rscale}
NC30 X30 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB30 TB W30 X30 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA30 TA Z30 X30 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI30 Z30 W30 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z30 near VSS against the pull-up
RI30 VDD Z30 {100k*rscale}
NC31 X31 NBIAS VSS VSS nmos_lvt l=21n nfin=2 $ mirrors 2 fins of the 2-fin bias diode
NB31 TB W31 X31 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NA31 TA Z31 X31 VSS nmos_lvt l=21n nfin=4 $ 4 fins keep the switch drop under 40 mV
NI31 Z31 W31 VSS VSS nmos_lvt l=21n nfin=1 $ one fin holds Z31 near VSS against the pull-up
RI31 VDD Z31 {100k*rscale}

* WIRE LOAD
CW_HP HP VSS {0.15f*wire_scale}
CW_HN HN VSS {0.15f*wire_scale}
CW_AP AP VSS {0.15f*wire_scale}
CW_AM AM VSS {0.15f*wire_scale}
CW_BP BP VSS {0.15f*wire_scale}
CW_BM BM VSS {0.15f*wire_scale}
CW_TA TA VSS {0.15f*wire_scale}
CW_TB TB VSS {0.15f*wire_scale}
CW_S0B S0B VSS {0.15f*wire_scale}
CW_S1B S1B VSS {0.15f*wire_scale}
CW_X0 X0 VSS {0.15f*wire_scale}
CW_X1 X1 VSS {0.15f*wire_scale}
CW_X2 X2 VSS {0.15f*wire_scale}
CW_X3 X3 VSS {0.15f*wire_scale}
CW_X4 X4 VSS {0.15f*wire_scale}
CW_X5 X5 VSS {0.15f*wire_scale}
CW_X6 X6 VSS {0.15f*wire_scale}
CW_X7 X7 VSS {0.15f*wire_scale}
CW_X8 X8 VSS {0.15f*wire_scale}
CW_X9 X9 VSS {0.15f*wire_scale}
CW_X10 X10 VSS {0.15f*wire_scale}
CW_X11 X11 VSS {0.15f*wire_scale}
CW_X12 X12 VSS {0.15f*wire_scale}
CW_X13 X13 VSS {0.15f*wire_scale}
CW_X14 X14 VSS {0.15f*wire_scale}
CW_X15 X15 VSS {0.15f*wire_scale}
CW_X16 X16 VSS {0.15f*wire_scale}
CW_X17 X17 VSS {0.15f*wire_scale}
CW_X18 X18 VSS {0.15f*wire_scale}
CW_X19 X19 VSS {0.15f*wire_scale}
CW_X20 X20 VSS {0.15f*wire_scale}
CW_X21 X21 VSS {0.15f*wire_scale}
CW_X22 X22 VSS {0.15f*wire_scale}
CW_X23 X23 VSS {0.15f*wire_scale}
CW_X24 X24 VSS {0.15f*wire_scale}
CW_X25 X25 VSS {0.15f*wire_scale}
CW_X26 X26 VSS {0.15f*wire_scale}
CW_X27 X27 VSS {0.15f*wire_scale}
CW_X28 X28 VSS {0.15f*wire_scale}
CW_X29 X29 VSS {0.15f*wire_scale}
CW_X30 X30 VSS {0.15f*wire_scale}
CW_X31 X31 VSS {0.15f*wire_scale}
CW_Z0 Z0 VSS {0.15f*wire_scale}
CW_Z1 Z1 VSS {0.15f*wire_scale}
CW_Z2 Z2 VSS {0.15f*wire_scale}
CW_Z3 Z3 VSS {0.15f*wire_scale}
CW_Z4 Z4 VSS {0.15f*wire_scale}
CW_Z5 Z5 VSS {0.15f*wire_scale}
CW_Z6 Z6 VSS {0.15f*wire_scale}
CW_Z7 Z7 VSS {0.15f*wire_scale}
CW_Z8 Z8 VSS {0.15f*wire_scale}
CW_Z9 Z9 VSS {0.15f*wire_scale}
CW_Z10 Z10 VSS {0.15f*wire_scale}
CW_Z11 Z11 VSS {0.15f*wire_scale}
CW_Z12 Z12 VSS {0.15f*wire_scale}
CW_Z13 Z13 VSS {0.15f*wire_scale}
CW_Z14 Z14 VSS {0.15f*wire_scale}
CW_Z15 Z15 VSS {0.15f*wire_scale}
CW_Z16 Z16 VSS {0.15f*wire_scale}
CW_Z17 Z17 VSS {0.15f*wire_scale}
CW_Z18 Z18 VSS {0.15f*wire_scale}
CW_Z19 Z19 VSS {0.15f*wire_scale}
CW_Z20 Z20 VSS {0.15f*wire_scale}
CW_Z21 Z21 VSS {0.15f*wire_scale}
CW_Z22 Z22 VSS {0.15f*wire_scale}
CW_Z23 Z23 VSS {0.15f*wire_scale}
CW_Z24 Z24 VSS {0.15f*wire_scale}
CW_Z25 Z25 VSS {0.15f*wire_scale}
CW_Z26 Z26 VSS {0.15f*wire_scale}
CW_Z27 Z27 VSS {0.15f*wire_scale}
CW_Z28 Z28 VSS {0.15f*wire_scale}
CW_Z29 Z29 VSS {0.15f*wire_scale}
CW_Z30 Z30 VSS {0.15f*wire_scale}
CW_Z31 Z31 VSS {0.15f*wire_scale}
.ends nikso_pi
