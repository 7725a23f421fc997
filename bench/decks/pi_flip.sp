PI QUADRANT FLIP
.include $ROOT/bench/models/clocks.sp

* SUPPLY, BIAS AND CLOCKS
vdd vdd 0 {vdd}
iref 0 iref 20u
ven en 0 {vdd}
xbias iref en nbias pbias vdd 0 nikso_bias
xclk ck0 ck90 ck180 ck270 bench_clocks

* CODE
* Both quadrant bits flip at 1 ns and flip back at 2 ns.
vweight weight 0 0
rw0 weight w0 1k
rw1 weight w1 1k
rw2 weight w2 1k
rw3 weight w3 1k
rw4 weight w4 1k
rw5 weight w5 1k
rw6 weight w6 1k
rw7 weight w7 1k
rw8 weight w8 1k
rw9 weight w9 1k
rw10 weight w10 1k
rw11 weight w11 1k
rw12 weight w12 1k
rw13 weight w13 1k
rw14 weight w14 1k
rw15 weight w15 1k
rw16 weight w16 1k
rw17 weight w17 1k
rw18 weight w18 1k
rw19 weight w19 1k
rw20 weight w20 1k
rw21 weight w21 1k
rw22 weight w22 1k
rw23 weight w23 1k
rw24 weight w24 1k
rw25 weight w25 1k
rw26 weight w26 1k
rw27 weight w27 1k
rw28 weight w28 1k
rw29 weight w29 1k
rw30 weight w30 1k
rw31 weight w31 1k
vs0 s0 0 pwl(0 {vdd} 1n {vdd} 1.01n 0 2n 0 2.01n {vdd})
vs1 s1 0 pwl(0 0 1n 0 1.01n {vdd} 2n {vdd} 2.01n 0)
vhalf half 0 0

* SLICE
xpi ck0 ck180 ck90 ck270 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 s0 s1 half outp outn nbias vdd 0 nikso_pi

.control
tran 2p 3n
meas tran s0b_rise when v(xpi.s0b)={0.9*vdd} rise=1 td=1n
meas tran s1b_fall when v(xpi.s1b)={0.1*vdd} fall=1 td=1n
meas tran s0b_fall when v(xpi.s0b)={0.1*vdd} fall=1 td=2n
meas tran s1b_rise when v(xpi.s1b)={0.9*vdd} rise=1 td=2n
let s0b_rise_ps = (s0b_rise - 1.005n)*1e12
let s1b_fall_ps = (s1b_fall - 1.005n)*1e12
let s0b_fall_ps = (s0b_fall - 2.005n)*1e12
let s1b_rise_ps = (s1b_rise - 2.005n)*1e12
echo s0b_rise_ps = $&s0b_rise_ps
echo s1b_fall_ps = $&s1b_fall_ps
echo s0b_fall_ps = $&s0b_fall_ps
echo s1b_rise_ps = $&s1b_rise_ps
.endc
.end
