.subckt nikso_clkbuf INP INN CK CKB VDD VSS

* INPUT COUPLING
* Each side is AC-coupled and every gain stage biases itself at its own threshold, so no
* node has a second DC state to start in and the duty holds whatever common mode the
* interpolator delivers.
CP1 INP GP1 {20f*cscale}
CN1 INN GN1 {20f*cscale}
RP1 GP1 AP1 {20k*rscale}
RN1 GN1 AN1 {20k*rscale}

* FIRST STAGE
NPP1 AP1 GP1 VDD VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins set the gain at 8 GHz from 25 mV of input
NNP1 AP1 GP1 VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the PMOS
NPN1 AN1 GN1 VDD VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ 4 fins set the gain at 8 GHz from 25 mV of input
NNN1 AN1 GN1 VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the PMOS

* SECOND STAGE
CP2 AP1 GP2 {10f*cscale}
CN2 AN1 GN2 {10f*cscale}
RP2 GP2 AP2 {20k*rscale}
RN2 GN2 AN2 {20k*rscale}
NPP2 AP2 GP2 VDD VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ second linear gain stage
NNP2 AP2 GP2 VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the PMOS
NPN2 AN2 GN2 VDD VDD pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ second linear gain stage
NNN2 AN2 GN2 VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim} $ matches the PMOS

* LIMITER
* A third stage squares the edges, so the drivers see the same input slope whatever the swing.
NPP3 CP3 AP2 VDD VDD pmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ fan-out 2 into the pre-driver
NNP3 CP3 AP2 VSS VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ fan-out 2 into the pre-driver
NPN3 CN3 AN2 VDD VDD pmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ fan-out 2 into the pre-driver
NNN3 CN3 AN2 VSS VSS nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim} $ fan-out 2 into the pre-driver

* PRE-DRIVERS
NPP5 BP CP3 VDD VDD pmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim} $ fan-out 4 into the driver
NNP5 BP CP3 VSS VSS nmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim} $ fan-out 4 into the driver
NPN5 BN CN3 VDD VDD pmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim} $ fan-out 4 into the driver
NNN5 BN CN3 VSS VSS nmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim} $ fan-out 4 into the driver

* PRE-DRIVER ALIGNMENT
NPY1 BN BP VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ a third of the pre-driver lines up the driver inputs
NNY1 BN BP VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ a third of the pre-driver lines up the driver inputs
NPY2 BP BN VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ a third of the pre-driver lines up the driver inputs
NNY2 BP BN VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim} $ a third of the pre-driver lines up the driver inputs

* DRIVERS
NPP4 CKB BP VDD VDD pmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ 123 fins of sampler, flop and dummy clock pins in 10 ps
NNP4 CKB BP VSS VSS nmos_lvt l=21n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perim} pdej={14*fin_perim} $ 123 fins of sampler, flop and dummy clock pins in 10 ps
NPN4 CK BN VDD VDD pmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim} $ 123 fins of sampler, flop and dummy clock pins in 10 ps
NNN4 CK BN VSS VSS nmos_lvt l=21n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perim} pdej={14*fin_perim} $ 123 fins of sampler, flop and dummy clock pins in 10 ps

* OUTPUT ALIGNMENT
* The cross-coupled pairs make CK and CKB cross together, which averages the rise and fall
* delays of the two sides and puts the crossings half a period apart, whatever the swing.
* They sit behind three gain stages, where rail-to-rail edges overrule them, so they cannot
* hold a small input still.
NPX1 CKB CK VDD VDD pmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim} pdej={12*fin_perim} $ three quarters of the driver
NNX1 CKB CK VSS VSS nmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim} $ three quarters of the driver
NPX2 CK CKB VDD VDD pmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim} pdej={12*fin_perim} $ three quarters of the driver
NNX2 CK CKB VSS VSS nmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim} $ three quarters of the driver

* WIRE LOAD
CW_GP1 GP1 VSS {0.15f*wire_scale}
CW_GN1 GN1 VSS {0.15f*wire_scale}
CW_AP1 AP1 VSS {0.15f*wire_scale}
CW_AN1 AN1 VSS {0.15f*wire_scale}
CW_GP2 GP2 VSS {0.15f*wire_scale}
CW_GN2 GN2 VSS {0.15f*wire_scale}
CW_AP2 AP2 VSS {0.15f*wire_scale}
CW_AN2 AN2 VSS {0.15f*wire_scale}
CW_CP3 CP3 VSS {0.15f*wire_scale}
CW_CN3 CN3 VSS {0.15f*wire_scale}
CW_BP BP VSS {0.15f*wire_scale}
CW_BN BN VSS {0.15f*wire_scale}
.ends nikso_clkbuf
