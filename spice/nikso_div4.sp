.subckt nikso_div4 CK RSTB CK2G VDD VSS

* RESET SYNCHRONISER
* RN follows RSTB inverted one CK edge later, so the counter leaves reset on a clock edge.
NPR1 AR RSTB VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin
NPR2 XR CK AR VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NNR3 XR RSTB VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NPR4 YR CK VDD VDD pmos_lvt l=21n nfin=1 $ precharge, one fin
NNR5 YR XR BR VSS nmos_lvt l=21n nfin=1 $ evaluate, one fin
NNR6 BR CK VSS VSS nmos_lvt l=21n nfin=1 $ evaluate foot, one fin
NPR7 RN YR VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NNR8 RN CK CR VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NNR9 CR YR VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_AR AR VSS {0.15f*wire_scale}
CW_XR XR VSS {0.15f*wire_scale}
CW_YR YR VSS {0.15f*wire_scale}
CW_BR BR VSS {0.15f*wire_scale}
CW_CR CR VSS {0.15f*wire_scale}
CW_RN RN VSS {0.15f*wire_scale}

* JOHNSON COUNTER
* SA follows SB inverted and SB follows SA, so SB and CK2G run at CK/4.
NPA1 AA SB VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin
NPA2 XA CK AA VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NNA3 XA SB VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NPA4 YA CK VDD VDD pmos_lvt l=21n nfin=1 $ precharge, one fin
NNA5 YA XA BA VSS nmos_lvt l=21n nfin=1 $ evaluate, one fin
NNA6 BA CK VSS VSS nmos_lvt l=21n nfin=1 $ evaluate foot, one fin
NPA7 SA YA VDD VDD pmos_lvt l=21n nfin=1 $ output pull-up, one fin
NNA8 SA CK CA VSS nmos_lvt l=21n nfin=1 $ output foot, one fin
NNA9 CA YA VSS VSS nmos_lvt l=21n nfin=1 $ output pull-down, one fin
CW_AA AA VSS {0.15f*wire_scale}
CW_XA XA VSS {0.15f*wire_scale}
CW_YA YA VSS {0.15f*wire_scale}
CW_BA BA VSS {0.15f*wire_scale}
CW_CA CA VSS {0.15f*wire_scale}
CW_SA SA VSS {0.15f*wire_scale}

* RESET GATE
* RN high forces DB low, so the second flop loads SB high on every CK edge during reset.
NPN1 DN SA VDD VDD pmos_lvt l=21n nfin=2 $ NOR series pull-up, two fins
NPN2 DB RN DN VDD pmos_lvt l=21n nfin=2 $ NOR series pull-up, two fins
NNN1 DB SA VSS VSS nmos_lvt l=21n nfin=1 $ NOR pull-down, one fin
NNN2 DB RN VSS VSS nmos_lvt l=21n nfin=1 $ NOR pull-down, one fin
CW_DN DN VSS {0.15f*wire_scale}
CW_DB DB VSS {0.15f*wire_scale}

* SECOND FLOP
* The RSTB devices on SB hold CK2G low even with CK stopped.
NPB1 AB DB VDD VDD pmos_lvt l=21n nfin=1 $ stage 1 pull-up, one fin
NPB2 XB CK AB VDD pmos_lvt l=21n nfin=1 $ clocked stage 1, one fin
NNB3 XB DB VSS VSS nmos_lvt l=21n nfin=1 $ stage 1 pull-down, one fin
NPB4 YB CK VDD VDD pmos_lvt l=21n nfin=1 $ precharge, one fin
NNB5 YB XB BB VSS nmos_lvt l=21n nfin=2 $ evaluate, two fins so YB falls before SB can glitch
NNB6 BB CK VSS VSS nmos_lvt l=21n nfin=2 $ evaluate foot, two fins
NPB7 SB YB VDD VDD pmos_lvt l=21n nfin=2 $ output pull-up, two fins into the buffer
NNB8 SB CK CB VSS nmos_lvt l=21n nfin=3 $ output foot, three fins for a three-high stack
NNB9 CB YB EB VSS nmos_lvt l=21n nfin=3 $ output pull-down, three fins for a three-high stack
NNB10 EB RSTB VSS VSS nmos_lvt l=21n nfin=3 $ reset cut-off, three fins for a three-high stack
NPB11 SB RSTB VDD VDD pmos_lvt l=21n nfin=1 $ reset pull-up, one fin holds a static node
CW_AB AB VSS {0.15f*wire_scale}
CW_XB XB VSS {0.15f*wire_scale}
CW_YB YB VSS {0.15f*wire_scale}
CW_BB BB VSS {0.15f*wire_scale}
CW_CB CB VSS {0.15f*wire_scale}
CW_EB EB VSS {0.15f*wire_scale}
CW_SB SB VSS {0.15f*wire_scale}

* CK2G BUFFER
* One stage only, so CK2G rises close to the middle of the hand-over window.
NPK CK2G SB VDD VDD pmos_lvt l=21n nfin=10 $ 10 fins raise about 10 fF of clock pins in 10 ps
NNK CK2G SB VSS VSS nmos_lvt l=21n nfin=8 $ 8 fins, the falling edge has no timing load
.ends nikso_div4
