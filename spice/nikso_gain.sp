.subckt nikso_gain INP INN OUTP OUTN PBIAS VDD VSS

* TAIL AND INPUT PAIR
* The tail runs at the 1 uA/fin of the PBIAS diode, where its Vdsat is lowest, and the
* comparator's level shift sets the pair's gates low enough for its Vsg.
NP0 TAIL PBIAS VDD VDD pmos_lvt l=21n nfin=250 asej={250*fin_area} adej={250*fin_area} psej={250*fin_perim} pdej={250*fin_perim} $ 250 fins: about 250 uA at tt
NP1 OUTN INP TAIL VDD pmos_lvt l=21n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perim} pdej={80*fin_perim} $ 80 fins: small input load, the comparator's bandwidth
NP2 OUTP INN TAIL VDD pmos_lvt l=21n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perim} pdej={80*fin_perim} $ matches NP1

* LOADS
* 0.9 kohm puts the common mode near 115 mV for the sampler inputs and keeps the swing under
* the pair's own saturation limit at ss_hot.
R1 OUTP VSS {0.9k*rscale}
R2 OUTN VSS {0.9k*rscale}

* WIRE LOAD
CW_TAIL TAIL VSS {0.15f*wire_scale}
.ends nikso_gain
