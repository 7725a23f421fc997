.subckt nikso_gain INP INN OUTP OUTN PBIAS VDD VSS

* TAIL AND INPUT PAIR
* The pair runs near 0.35 uA/fin so its Vsg stays under the comparator diode's at codes 2 and 3,
* where the cross-coupled devices share the load current and lift the comparator outputs.
NP0 TAIL PBIAS VDD VDD pmos_lvt l=21n nfin=50 asej={50*fin_area} adej={50*fin_area} psej={50*fin_perim} pdej={50*fin_perim} $ 50 fins: about 225 uA at tt from the PBIAS mirror
NP1 OUTN INP TAIL VDD pmos_lvt l=21n nfin=340 asej={340*fin_area} adej={340*fin_area} psej={340*fin_perim} pdej={340*fin_perim} $ 340 fins: low Vsg keeps 50 mV on the tail at code 3
NP2 OUTP INN TAIL VDD pmos_lvt l=21n nfin=340 asej={340*fin_area} adej={340*fin_area} psej={340*fin_perim} pdej={340*fin_perim} $ matches NP1

* LOADS
* 1.5 kohm puts the common mode near 175 mV for the sampler inputs and limits the swing to
* about 340 mV peak to peak differential.
R1 OUTP VSS {1.5k*rscale}
R2 OUTN VSS {1.5k*rscale}

* WIRE LOAD
CW_TAIL TAIL VSS {0.15f*wire_scale}
.ends nikso_gain
