.subckt nikso_bias IREF EN NBIAS PBIAS VDD VSS

* REFERENCE
NM1 IREF IREF VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ 2 fins: takes the 20 uA reference
NM5 PBIAS IREF SRC VSS nmos_lvt l=21n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim} pdej={5*fin_perim} $ 5 fins: 50 uA, so the lines charge in about 1 ns
NM7 SRC EN VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins: enable switch, 20 mV drop at 50 uA

* PBIAS AND NBIAS DIODES
NP5 PBIAS PBIAS VDD VDD pmos_lvt l=21n nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perim} pdej={30*fin_perim} $ 30 fins: the 1 uA/fin PBIAS diode, low Vdsat for the gain-stage tail
NP7 NBIAS PBIAS VDD VDD pmos_lvt l=21n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perim} pdej={60*fin_perim} $ twice NP5, 100 uA into the NBIAS diode
NM6 NBIAS NBIAS VSS VSS nmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim} $ 10 fins at 100 uA: the 10 uA/fin NBIAS diode

* ENABLE
NP4 ENB EN VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static, minimum size
NM4 ENB EN VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ static, minimum size
NM3 NBIAS ENB VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ 2 fins: empties the NBIAS decap when disabled
NP6 PBIAS EN VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ 2 fins: lifts PBIAS to VDD when disabled

* DECOUPLING
* NBIAS feeds about 340 fins of gate under switching tails. 150 fF keeps the kickback to
* a few millivolts and still lets 100 uA charge the line within the lane's start-up.
* PBIAS only feeds the gain-stage tail and the NBIAS mirror, so it settles first.
C1 NBIAS VSS {150f*cscale}
C2 PBIAS VDD {50f*cscale}

* WIRE LOAD
CW_ENB ENB VSS {0.15f*wire_scale}
CW_SRC SRC VSS {0.15f*wire_scale}
.ends nikso_bias
