.subckt nikso_clkload BANK FLOP BUF VDD VSS

* DUMMY CLOCK PINS
* Gate load only. A phase connects the pins of the loads it lacks and ties the others to VSS,
* so every phase carries one shift-register bank, one flop and one buffer input.
NLP1 VDD BANK VDD VDD pmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim} $ 16 TSPC flops, two PMOS clock fins each
NLN1 VSS BANK VSS VSS nmos_lvt l=21n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim} pdej={48*fin_perim} $ 16 TSPC flops, three NMOS clock fins each
NLP2 VDD FLOP VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ the EO retiming flop
NLN2 VSS FLOP VSS VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ the EO retiming flop
NLP3 VDD BUF VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ the divider's clock buffer
NLN3 VSS BUF VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ the divider's clock buffer
.ends nikso_clkload
