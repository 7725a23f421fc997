.subckt pair INP INN OUTP OUTN TAIL VSS
NM1 OUTN INP TAIL VSS nmos_lvt l=21n nfin=16 $ 16 fins
NM2 OUTP INN TAIL VSS nmos_lvt l=21n nfin=1
R1 OUTP VSS {1k*rscale}
CW_TAIL TAIL VSS {0.15f*wire_scale}
.ends pair

.subckt load A B VDD
NP1 A A VDD VDD pmos_lvt l=21n nfin=4
NP2 B B VDD VDD pmos_lvt l=21n nfin=4
.ends load
