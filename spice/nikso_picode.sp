.subckt nikso_picode CK2G RSTB PIW0 PIW1 PIW2 PIW3 PIW4 PIW5 PIW6 PIW7 PIW8 PIW9 PIW10 PIW11 PIW12 PIW13 PIW14 PIW15 PIW16 PIW17 PIW18 PIW19 PIW20 PIW21 PIW22 PIW23 PIW24 PIW25 PIW26 PIW27 PIW28 PIW29 PIW30 PIW31 PIS0 PIS1 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 VDD VSS

* RESET
NPR RST RSTB VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ drives 34 one-fin reset gates
NNR RST RSTB VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ drives 34 one-fin reset gates

* LOAD PULSE
* PB falls for five inverter delays after CK2G rises, and never while RSTB is low, so
* the reset devices do not fight an open latch. The code must hold until the pulse ends.
NPD1 D1 CK2G VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NND1 D1 CK2G VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NPD2 D2 D1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NND2 D2 D1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NPD3 D3 D2 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NND3 D3 D2 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NPD4 D4 D3 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NND4 D4 D3 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NPD5 D5 D4 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NND5 D5 D4 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ delay stage, minimum size
NPG1 PB CK2G VDD VDD pmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim} $ ends the pulse within 10 ps
NPG2 PB D5 VDD VDD pmos_lvt l=21n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim} pdej={8*fin_perim} $ ends the pulse within 10 ps
NPG3 PB RSTB VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ holds PB high in reset
NNG1 PB CK2G G1 VSS nmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ three-high stack drives 136 fins of latch PMOS
NNG2 G1 D5 G2 VSS nmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ three-high stack drives 136 fins of latch PMOS
NNG3 G2 RSTB VSS VSS nmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ three-high stack drives 136 fins of latch PMOS
NPP P PB VDD VDD pmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim} $ drives 136 fins of latch NMOS within 10 ps
NNP P PB VSS VSS nmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ drives 136 fins of latch NMOS within 10 ps

* WEIGHT LATCHES
* The pulse writes each weight line through a transmission gate, and a one-fin inverter
* pair holds it. The line itself is the latch node and drives both slices.
NTN0 PIW0 P W0 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP0 PIW0 PB W0 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP0 M0 W0 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN0 M0 W0 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP0 W0 M0 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN0 W0 M0 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS0 W0 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN1 PIW1 P W1 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP1 PIW1 PB W1 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP1 M1 W1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN1 M1 W1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP1 W1 M1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN1 W1 M1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS1 W1 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN2 PIW2 P W2 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP2 PIW2 PB W2 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP2 M2 W2 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN2 M2 W2 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP2 W2 M2 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN2 W2 M2 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS2 W2 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN3 PIW3 P W3 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP3 PIW3 PB W3 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP3 M3 W3 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN3 M3 W3 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP3 W3 M3 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN3 W3 M3 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS3 W3 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN4 PIW4 P W4 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP4 PIW4 PB W4 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP4 M4 W4 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN4 M4 W4 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP4 W4 M4 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN4 W4 M4 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS4 W4 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN5 PIW5 P W5 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP5 PIW5 PB W5 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP5 M5 W5 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN5 M5 W5 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP5 W5 M5 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN5 W5 M5 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS5 W5 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN6 PIW6 P W6 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP6 PIW6 PB W6 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP6 M6 W6 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN6 M6 W6 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP6 W6 M6 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN6 W6 M6 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS6 W6 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN7 PIW7 P W7 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP7 PIW7 PB W7 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP7 M7 W7 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN7 M7 W7 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP7 W7 M7 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN7 W7 M7 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS7 W7 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN8 PIW8 P W8 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP8 PIW8 PB W8 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP8 M8 W8 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN8 M8 W8 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP8 W8 M8 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN8 W8 M8 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS8 W8 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN9 PIW9 P W9 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP9 PIW9 PB W9 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP9 M9 W9 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN9 M9 W9 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP9 W9 M9 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN9 W9 M9 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS9 W9 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN10 PIW10 P W10 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP10 PIW10 PB W10 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP10 M10 W10 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN10 M10 W10 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP10 W10 M10 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN10 W10 M10 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS10 W10 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN11 PIW11 P W11 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP11 PIW11 PB W11 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP11 M11 W11 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN11 M11 W11 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP11 W11 M11 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN11 W11 M11 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS11 W11 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN12 PIW12 P W12 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP12 PIW12 PB W12 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP12 M12 W12 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN12 M12 W12 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP12 W12 M12 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN12 W12 M12 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS12 W12 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN13 PIW13 P W13 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP13 PIW13 PB W13 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP13 M13 W13 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN13 M13 W13 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP13 W13 M13 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN13 W13 M13 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS13 W13 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN14 PIW14 P W14 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP14 PIW14 PB W14 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP14 M14 W14 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN14 M14 W14 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP14 W14 M14 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN14 W14 M14 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS14 W14 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN15 PIW15 P W15 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP15 PIW15 PB W15 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP15 M15 W15 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN15 M15 W15 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP15 W15 M15 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN15 W15 M15 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS15 W15 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN16 PIW16 P W16 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP16 PIW16 PB W16 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP16 M16 W16 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN16 M16 W16 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP16 W16 M16 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN16 W16 M16 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS16 W16 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN17 PIW17 P W17 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP17 PIW17 PB W17 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP17 M17 W17 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN17 M17 W17 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP17 W17 M17 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN17 W17 M17 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS17 W17 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN18 PIW18 P W18 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP18 PIW18 PB W18 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP18 M18 W18 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN18 M18 W18 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP18 W18 M18 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN18 W18 M18 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS18 W18 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN19 PIW19 P W19 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP19 PIW19 PB W19 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP19 M19 W19 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN19 M19 W19 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP19 W19 M19 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN19 W19 M19 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS19 W19 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN20 PIW20 P W20 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP20 PIW20 PB W20 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP20 M20 W20 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN20 M20 W20 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP20 W20 M20 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN20 W20 M20 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS20 W20 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN21 PIW21 P W21 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP21 PIW21 PB W21 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP21 M21 W21 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN21 M21 W21 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP21 W21 M21 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN21 W21 M21 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS21 W21 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN22 PIW22 P W22 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP22 PIW22 PB W22 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP22 M22 W22 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN22 M22 W22 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP22 W22 M22 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN22 W22 M22 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS22 W22 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN23 PIW23 P W23 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP23 PIW23 PB W23 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP23 M23 W23 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN23 M23 W23 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP23 W23 M23 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN23 W23 M23 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS23 W23 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN24 PIW24 P W24 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP24 PIW24 PB W24 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP24 M24 W24 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN24 M24 W24 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP24 W24 M24 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN24 W24 M24 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS24 W24 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN25 PIW25 P W25 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP25 PIW25 PB W25 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP25 M25 W25 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN25 M25 W25 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP25 W25 M25 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN25 W25 M25 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS25 W25 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN26 PIW26 P W26 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP26 PIW26 PB W26 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP26 M26 W26 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN26 M26 W26 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP26 W26 M26 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN26 W26 M26 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS26 W26 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN27 PIW27 P W27 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP27 PIW27 PB W27 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP27 M27 W27 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN27 M27 W27 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP27 W27 M27 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN27 W27 M27 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS27 W27 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN28 PIW28 P W28 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP28 PIW28 PB W28 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP28 M28 W28 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN28 M28 W28 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP28 W28 M28 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN28 W28 M28 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS28 W28 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN29 PIW29 P W29 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP29 PIW29 PB W29 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP29 M29 W29 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN29 M29 W29 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP29 W29 M29 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN29 W29 M29 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS29 W29 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN30 PIW30 P W30 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP30 PIW30 PB W30 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP30 M30 W30 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN30 M30 W30 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP30 W30 M30 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN30 W30 M30 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS30 W30 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0
NTN31 PIW31 P W31 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NTP31 PIW31 PB W31 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins write the line and its wire to both slices within the pulse at ss_cold
NIP31 M31 W31 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NIN31 M31 W31 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ latch inverter
NKP31 W31 M31 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NKN31 W31 M31 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRS31 W31 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to weight 0

* QUADRANT LATCHES
* The quadrant bits drive 130 fins of switch gates, so each latch has a driver.
NQN0 PIS0 P Q0 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the weight latches on the pulse lines
NQP0 PIS0 PB Q0 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the weight latches on the pulse lines
NJP0 QB0 Q0 VDD VDD pmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ fan-out 9 into the driver
NJN0 QB0 Q0 VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ fan-out 9 into the driver
NHP0 Q0 QB0 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NHN0 Q0 QB0 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRQ0 Q0 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to quadrant 0
NSP0 S0 QB0 VDD VDD pmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ drives 130 fins of quadrant switch gates in two slices
NSN0 S0 QB0 VSS VSS nmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim} pdej={12*fin_perim} $ drives 130 fins of quadrant switch gates in two slices
NQN1 PIS1 P Q1 VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the weight latches on the pulse lines
NQP1 PIS1 PB Q1 VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the weight latches on the pulse lines
NJP1 QB1 Q1 VDD VDD pmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ fan-out 9 into the driver
NJN1 QB1 Q1 VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ fan-out 9 into the driver
NHP1 Q1 QB1 VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NHN1 Q1 QB1 VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ keeper
NRQ1 Q1 RST VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim} $ reset to quadrant 0
NSP1 S1 QB1 VDD VDD pmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ drives 130 fins of quadrant switch gates in two slices
NSN1 S1 QB1 VSS VSS nmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim} pdej={12*fin_perim} $ drives 130 fins of quadrant switch gates in two slices

* WIRE LOAD
CW_RST RST VSS {0.15f*wire_scale}
CW_D1 D1 VSS {0.15f*wire_scale}
CW_D2 D2 VSS {0.15f*wire_scale}
CW_D3 D3 VSS {0.15f*wire_scale}
CW_D4 D4 VSS {0.15f*wire_scale}
CW_D5 D5 VSS {0.15f*wire_scale}
CW_PB PB VSS {0.15f*wire_scale}
CW_P P VSS {0.15f*wire_scale}
CW_G1 G1 VSS {0.15f*wire_scale}
CW_G2 G2 VSS {0.15f*wire_scale}
CW_M0 M0 VSS {0.15f*wire_scale}
CW_M1 M1 VSS {0.15f*wire_scale}
CW_M2 M2 VSS {0.15f*wire_scale}
CW_M3 M3 VSS {0.15f*wire_scale}
CW_M4 M4 VSS {0.15f*wire_scale}
CW_M5 M5 VSS {0.15f*wire_scale}
CW_M6 M6 VSS {0.15f*wire_scale}
CW_M7 M7 VSS {0.15f*wire_scale}
CW_M8 M8 VSS {0.15f*wire_scale}
CW_M9 M9 VSS {0.15f*wire_scale}
CW_M10 M10 VSS {0.15f*wire_scale}
CW_M11 M11 VSS {0.15f*wire_scale}
CW_M12 M12 VSS {0.15f*wire_scale}
CW_M13 M13 VSS {0.15f*wire_scale}
CW_M14 M14 VSS {0.15f*wire_scale}
CW_M15 M15 VSS {0.15f*wire_scale}
CW_M16 M16 VSS {0.15f*wire_scale}
CW_M17 M17 VSS {0.15f*wire_scale}
CW_M18 M18 VSS {0.15f*wire_scale}
CW_M19 M19 VSS {0.15f*wire_scale}
CW_M20 M20 VSS {0.15f*wire_scale}
CW_M21 M21 VSS {0.15f*wire_scale}
CW_M22 M22 VSS {0.15f*wire_scale}
CW_M23 M23 VSS {0.15f*wire_scale}
CW_M24 M24 VSS {0.15f*wire_scale}
CW_M25 M25 VSS {0.15f*wire_scale}
CW_M26 M26 VSS {0.15f*wire_scale}
CW_M27 M27 VSS {0.15f*wire_scale}
CW_M28 M28 VSS {0.15f*wire_scale}
CW_M29 M29 VSS {0.15f*wire_scale}
CW_M30 M30 VSS {0.15f*wire_scale}
CW_M31 M31 VSS {0.15f*wire_scale}
CW_Q0 Q0 VSS {0.15f*wire_scale}
CW_Q1 Q1 VSS {0.15f*wire_scale}
CW_QB0 QB0 VSS {0.15f*wire_scale}
CW_QB1 QB1 VSS {0.15f*wire_scale}
.ends nikso_picode
