.subckt pair A B VDD VSS
* INPUTS
N1 A B VSS VSS nmos_lvt l=21n nfin=3 $ three fins
N2 B A VDD VDD pmos_lvt l=21n nfin=1
CW_A A VSS {0.15f*wire_scale}
C2 B VSS 2f
.ends pair
