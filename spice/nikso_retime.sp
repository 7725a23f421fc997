.subckt nikso_retime D CK Q VDD VSS

* TSPC FLOP
* Q takes the inverse of D on the rising edge of CK, so the slice feeds it the sampler's QB.
NP1 A D VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the sampler latch
NP2 X CK A VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN3 X D VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, input load on the sampler latch
NP4 Y CK VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin precharges Y within half a period
NN5 Y X B VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins so Y falls before the output can dip
NN6 B CK VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ two fins, matches the evaluate device
NP7 Q Y VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin drives one shift-register input
NN8 Q CK C VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin keeps the clock load low
NN9 C Y VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ one fin, output dip stays short
CW_A A VSS {0.15f*wire_scale}
CW_X X VSS {0.15f*wire_scale}
CW_Y Y VSS {0.15f*wire_scale}
CW_B B VSS {0.15f*wire_scale}
CW_C C VSS {0.15f*wire_scale}
.ends nikso_retime
