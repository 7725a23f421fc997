* Junction of one fin, from the ASAP7 design-rule manual (FIN, GATE and ACTIVE rules) and the
* card's tfin. A fin's diffusion between two gates is 34 nm long (54 nm gate pitch less the
* 20 nm gate) and 6.5 nm wide at its foot, where it meets the well: 221 nm2 and 81 nm of
* outline. Fingers share their inner diffusions, so each fin carries half of one at its source
* and half at its drain. Every device line writes asej={N*fin_area} and the like for N fins.
.param fin_area=110.5e-18 fin_perim=40.5e-9
