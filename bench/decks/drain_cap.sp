NIKSO drain capacitance of one fin with the junction estimate

* DEVICES
* Ten fins of each type, gate and drain at half the supply, read by .ac at 1 GHz. The drain
* current's reactive part over 2 pi f is the drain's capacitance to every other terminal.
VGN gn 0 {vdd/2}
VDN dn 0 dc {vdd/2} ac 1
NN dn gn 0 0 nmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim}
VGP gp 0 {vdd/2}
VDP dp 0 dc {vdd/2} ac 1
VBP bp 0 {vdd}
VSP sp 0 {vdd}
NP dp gp sp bp pmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim}

.control
ac lin 1 1e9 1e9
let cn = imag(-i(VDN)) / (2 * pi * 1e9) / 10
let cp = imag(-i(VDP)) / (2 * pi * 1e9) / 10
let cna = cn * 1e18
echo drain_cap_af_per_fin_n = $&cna
let cpa = cp * 1e18
echo drain_cap_af_per_fin_p = $&cpa
.endc
.end
