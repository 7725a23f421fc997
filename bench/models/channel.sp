* PACKAGE CHANNEL

.subckt bench_channel INP INN OUTP OUTN

* lossy sections, 40 ps
X1 INP INN A1P A1N bench_channel_section
X2 A1P A1N A2P A2N bench_channel_section
X3 A2P A2N A3P A3N bench_channel_section
X4 A3P A3N A4P A4N bench_channel_section

* lossless delay, 90 ps
* The rest of the 20 mm trace is a plain T line. LTRA stalls in transient and TXL/CPL give
* no valid AC, so every loss sits in the lumped sections ahead of it.
TP A4P 0 OUTP 0 z0=50 td=90p rel=10
TN A4N 0 OUTN 0 z0=50 td=90p rel=10
.ends bench_channel

* 10 ps of line, 50 ohm odd mode and 62.5 ohm even mode
.subckt bench_channel_section AP AN BP BN

* coupled inductance
LP AP MP 0.5625n
LN AN MN 0.5625n
KPN LP LN 0.1111

* conductor loss, skin branches at 1.5 GHz and 10 GHz
RDCP MP SP 0.6
RDCN MN SN 0.6
RS1P SP TP 7.264
LS1P SP TP 0.7707n
RS1N SN TN 7.264
LS1N SN TN 0.7707n
RS2P TP BP 4.434
LS2P TP BP 70.57p
RS2N TN BN 4.434
LS2N TN BN 70.57p

* shunt and mutual capacitance
CGP BP 0 160f
CGN BN 0 160f
CM BP BN 20f

* dielectric loss, branches at 4 GHz and 25 GHz
RD1P BP DP 266.7
CD1P DP 0 149.2f
RD1N BN DN 266.7
CD1N DN 0 149.2f
RD2P BP EP 131.3
CD2P EP 0 48.47f
RD2N BN EN 131.3
CD2N EN 0 48.47f
.ends bench_channel_section
