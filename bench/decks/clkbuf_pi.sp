nikso_clkbuf driven by both interpolator slices: swing, start-up, duty and quadrature at static codes from power-up
.include $ROOT/bench/models/clocks.sp
.param nw=0

* The slices see an ideal 20 uA bias, so the clocks start as soon as the supply is up. The
* phases carry their loads as in the slice, flops and buffers as gate fins.
.options rshunt=1e9 method=gear
* CLOCK PIN LOADS
.subckt sampler_pin CK VDD GND
NLP VDD CK VDD VDD pmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim}
NLN GND CK GND GND nmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim}
.ends sampler_pin
.subckt bank CK VDD GND
NLP VDD CK VDD VDD pmos_lvt l=21n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim} pdej={32*fin_perim}
NLN GND CK GND GND nmos_lvt l=21n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim} pdej={48*fin_perim}
.ends bank
.subckt pin2 CK VDD GND
NLP VDD CK VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NLN GND CK GND GND nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim}
.ends pin2

* SUPPLY, BIAS AND BENCH PHASES
VDD VDD 0 pwl(0 0 100p {vdd})
VDDL VDDL 0 {vdd}
IREF VDD NBIAS 20u
NDIODE NBIAS NBIAS 0 0 nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
XCLK CK0 CK90 CK180 CK270 bench_clocks

* CODE
* Weight bits below nw high, quadrant bits low.
VW0 W0 0 {nw > 0 ? vdd : 0}
VW1 W1 0 {nw > 1 ? vdd : 0}
VW2 W2 0 {nw > 2 ? vdd : 0}
VW3 W3 0 {nw > 3 ? vdd : 0}
VW4 W4 0 {nw > 4 ? vdd : 0}
VW5 W5 0 {nw > 5 ? vdd : 0}
VW6 W6 0 {nw > 6 ? vdd : 0}
VW7 W7 0 {nw > 7 ? vdd : 0}
VW8 W8 0 {nw > 8 ? vdd : 0}
VW9 W9 0 {nw > 9 ? vdd : 0}
VW10 W10 0 {nw > 10 ? vdd : 0}
VW11 W11 0 {nw > 11 ? vdd : 0}
VW12 W12 0 {nw > 12 ? vdd : 0}
VW13 W13 0 {nw > 13 ? vdd : 0}
VW14 W14 0 {nw > 14 ? vdd : 0}
VW15 W15 0 {nw > 15 ? vdd : 0}
VW16 W16 0 {nw > 16 ? vdd : 0}
VW17 W17 0 {nw > 17 ? vdd : 0}
VW18 W18 0 {nw > 18 ? vdd : 0}
VW19 W19 0 {nw > 19 ? vdd : 0}
VW20 W20 0 {nw > 20 ? vdd : 0}
VW21 W21 0 {nw > 21 ? vdd : 0}
VW22 W22 0 {nw > 22 ? vdd : 0}
VW23 W23 0 {nw > 23 ? vdd : 0}
VW24 W24 0 {nw > 24 ? vdd : 0}
VW25 W25 0 {nw > 25 ? vdd : 0}
VW26 W26 0 {nw > 26 ? vdd : 0}
VW27 W27 0 {nw > 27 ? vdd : 0}
VW28 W28 0 {nw > 28 ? vdd : 0}
VW29 W29 0 {nw > 29 ? vdd : 0}
VW30 W30 0 {nw > 30 ? vdd : 0}
VW31 W31 0 {nw > 31 ? vdd : 0}
VS0 S0 0 0
VS1 S1 0 0

* SLICES AND BUFFERS
XPID CK0 CK180 CK90 CK270 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 0 PIDP PIDN NBIAS VDD 0 nikso_pi
XPIE CK90 CK270 CK180 CK0 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 0 PIEP PIEN NBIAS VDD 0 nikso_pi
XCKD PIDP PIDN CKD CKDB VDD 0 nikso_clkbuf
XCKE PIEP PIEN CKE CKEB VDD 0 nikso_clkbuf
XSCKD CKD VDDL 0 sampler_pin
XSCKDB CKDB VDDL 0 sampler_pin
XSCKE CKE VDDL 0 sampler_pin
XSCKEB CKEB VDDL 0 sampler_pin
XBD CKD VDDL 0 bank
XLDD 0 CKD CKD VDDL 0 nikso_clkload
XLDB CKDB 0 CKDB VDDL 0 nikso_clkload
XLE CKE CKE 0 VDDL 0 nikso_clkload
XLEB CKEB CKEB CKEB VDDL 0 nikso_clkload
XFL CKDB VDDL 0 pin2
XBU CKE VDDL 0 pin2

* WIRE LOAD
CWDP PIDP 0 {cw_pi_output*wire_scale}
CWDN PIDN 0 {cw_pi_output*wire_scale}
CWEP PIEP 0 {cw_pi_output*wire_scale}
CWEN PIEN 0 {cw_pi_output*wire_scale}
CWD1 CKD 0 {cw_sampler_clock*wire_scale}
CWD2 CKDB 0 {cw_sampler_clock*wire_scale}
CWE1 CKE 0 {cw_sampler_clock*wire_scale}
CWE2 CKEB 0 {cw_sampler_clock*wire_scale}
CWC0 CK0 0 {cw_bench_clock*wire_scale}
CWC90 CK90 0 {cw_bench_clock*wire_scale}
CWC180 CK180 0 {cw_bench_clock*wire_scale}
CWC270 CK270 0 {cw_bench_clock*wire_scale}
CWNB NBIAS 0 {cw_nbias*wire_scale}
BDIN DIN 0 V=v(pidp)-v(pidn)
.control
* Accumulators live in the constant plot, where every later run can reach them.
let swing_min = 1
let start_max = 0
let duty_err = 0
let quad_err = 0
foreach n 0 8 16
alterparam nw = $n
reset
tran 1p 5n
let half = v(vddl)[0]/2
meas tran inmax max v(din) from=4n to=5n
meas tran inmin min v(din) from=4n to=5n
let swing = inmax - inmin
if swing lt swing_min
  let swing_min = swing
end

* start-up: first CKE rise from which the period holds
let k = 1
let t_start = 5n
while k lt 30
  let k4 = k + 4
  meas tran ta when v(cke)=half rise=$&k
  meas tran tb when v(cke)=half rise=$&k4
  if abs(tb - ta - 500p) lt 5p
    let t_start = ta
    let k = 30
  end
  let k = k + 1
end
if t_start gt start_max
  let start_max = t_start
end

* firing edges: DE on CKDB falling, EE on CKEB falling, DO on CKD falling, EO on CKE falling
meas tran fde when v(ckdb)=half fall=1 td=4.5n
meas tran fee when v(ckeb)=half fall=1 td=$&fde
meas tran fdo when v(ckd)=half fall=1 td=$&fde
meas tran feo when v(cke)=half fall=1 td=$&fde
meas tran fde2 when v(ckdb)=half fall=2 td=4.5n
let q1 = 360*(fee - fde)/125p - 90
let q2 = 360*(fdo - fee)/125p - 90
let q3 = 360*(feo - fdo)/125p - 90
let q4 = 360*(fde2 - feo)/125p - 90
echo "code $n swing $&swing quadrature $&q1 $&q2 $&q3 $&q4"
foreach q $&q1 $&q2 $&q3 $&q4
  if abs($q) gt quad_err
    let quad_err = abs($q)
  end
end
foreach net ckd ckdb cke ckeb
  meas tran tr when v($net)=half rise=1 td=4.5n
  meas tran tf when v($net)=half fall=1 td=$&tr
  meas tran tr4 when v($net)=half rise=3 td=4.5n
  let duty = 100*(tf - tr)/((tr4 - tr)/2)
  echo "code $n duty $net $&duty"
  if abs(duty - 50) gt duty_err
    let duty_err = abs(duty - 50)
  end
end
end
let start_ns = start_max*1e9
echo "pi_swing_min_vppd = $&swing_min"
echo "start_time_max_ns = $&start_ns"
echo "duty_error_max_pct = $&duty_err"
echo "quadrature_error_max_deg = $&quad_err"
.endc
.end
