NIKSO front end for the model: gain, step, limit, offset, windows, trim and noise

* KLU gives wrong .noise results, so the whole deck runs on the sparse solver.
.options sparse

* SUPPLIES AND BIAS
* Comparator, gain stage and bias have supplies of their own for the energy budget.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddg vddg 0 {vdd}
vddb vddb 0 {vdd}
iref vddb iref 20u
ven en 0 {vdd}
vckhold ckhold 0 {vdd}
xbias iref en nbias pbias vddb 0 nikso_bias

* LINE
* The pads sit behind 50 ohm each, so the pad differential is v(sp) - 0.45.
vsp sp 0 dc 0.45 ac 0.5
bsn sn 0 v = 0.9 - v(sp)
rsp sp padp 50
rsn sn padn 50
cpadp padp 0 {150f*cscale}
cpadn padn 0 {150f*cscale}
xterm padp padn ct 0 nikso_term

* FRONT END AT CODE 0, UNTRIMMED
vh0 hyst0 0 0
vh1 hyst1 0 0
vtc0 trimc0 0 0
vtc1 trimc1 0 0
vtc2 trimc2 0 0
vtc3 trimc3 0 0
vtc4 trimc4 0 0
vtc5 trimc5 0 0
vtc6 trimc6 0 0
vtc7 trimc7 0 0
xcomp padp padn compp compn hyst0 hyst1 trimc0 trimc1 trimc2 trimc3 trimc4 trimc5 trimc6 trimc7
+ nbias vddc 0 nikso_comp
xgain compp compn sampp sampn pbias vddg 0 nikso_gain

* SAMPLERS IN RESET AS ITS LOAD
* The four samplers sit on the same nets, so one copy of four times the fins stands for them.
xsamp sampp sampn ckhold q qb 0 0 0 0 0 0 vdd 0 nikso_sampler_x4

* WIRE LOAD
cwct ct 0 {0.15f*wire_scale}
cwcompp compp 0 {0.15f*wire_scale}
cwcompn compn 0 {0.15f*wire_scale}
cwsampp sampp 0 {cw_sampler_input*wire_scale}
cwsampn sampn 0 {cw_sampler_input*wire_scale}
cwnbias nbias 0 {cw_nbias*wire_scale}
cwpbias pbias 0 {cw_pbias*wire_scale}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* OPERATING POINT
op
let supply = v(vdd)
let sampler_cm = 0.5 * (v(sampp) + v(sampn))
let comp_power = -i(vddc) * supply
let gain_power = -i(vddg) * supply
let bias_power = -i(vddb) * supply
echo "fe_sampler_cm = $&sampler_cm"
echo "power_comp_w = $&comp_power"
echo "power_gain_w = $&gain_power"
echo "power_bias_w = $&bias_power"
set supply = "$&supply"
destroy all

* GAIN AND NOISE AT CODE 0
ac dec 20 1meg 100g
let gain = mag((v(sampp) - v(sampn)) / (v(padp) - v(padn)))
let gain_dc = gain[0]
let gain_rel = gain / gain_dc
meas ac bandwidth when gain_rel = 0.7071 fall=1
echo "fe_gain_ac = $&gain_dc"
let comp_gain = mag((v(compp) - v(compn)) / (v(padp) - v(padn)))
let comp_gain_dc = comp_gain[0]
echo "fe_comp_gain_ac = $&comp_gain_dc"
echo "fe_bandwidth = $&bandwidth"
let source_gain = mag((v(sampp) - v(sampn)) / v(sp))
let source_dc = source_gain[0]
echo "fe_source_gain = $&source_dc"
destroy all
noise v(sampp, sampn) vsp dec 20 1meg 100g
setplot noise2
echo "fe_output_noise = $&onoise_total"
destroy all

* TRANSFER, UNTRIMMED AND AT TRIM CODES +64 AND -64
dc vsp 0.2 0.7 0.5m
let pad = v(padp) - v(padn)
let comp = v(compp) - v(compn)
let out = v(sampp) - v(sampn)
wrdata fe_transfer.txt pad comp out
destroy all
alter vtc6 dc = $supply
dc vsp 0.42 0.48 0.1m
let pad = v(padp) - v(padn)
let out = v(sampp) - v(sampn)
wrdata fe_trim_p64.txt pad out
destroy all
alter vtc7 dc = $supply
dc vsp 0.42 0.48 0.1m
let pad = v(padp) - v(padn)
let out = v(sampp) - v(sampn)
wrdata fe_trim_m64.txt pad out
destroy all
alter vtc6 dc = 0
alter vtc7 dc = 0

* CODE 0 SWEPT BOTH WAYS
dc vsp 0.43 0.47 0.1m
let pad = v(padp) - v(padn)
let out = v(sampp) - v(sampn)
wrdata fe_window_code0_up.txt pad out
destroy all
dc vsp 0.47 0.43 -0.1m
let pad = v(padp) - v(padn)
let out = v(sampp) - v(sampn)
wrdata fe_window_code0_down.txt pad out
destroy all

* STEP AT CODE 0
* A 2 mV step at the pads keeps the front end linear.
alter @vsp[pwl] = [ 0 0.449 100p 0.449 115p 0.451 ]
tran 0.25p 500p
let pad = v(padp) - v(padn)
let comp = v(compp) - v(compn)
let out = v(sampp) - v(sampn)
wrdata fe_step.txt pad comp out
destroy all

* DATA EDGES AT CODE 2
* Pad edges of the data's size and slope set the large-signal poles and delay of the
* comparator and the gain stage at the default hysteresis: a long run, a weak single bit that
* turns 60 mV past the trip point as the channel's single bits do, and a full-swing one.
alter vh0 dc = 0
alter vh1 dc = $supply
alter @vsp[pwl] = [ 0 0.35 100p 0.35 140p 0.55 340p 0.55 385p 0.39 445p 0.55 545p 0.55 585p 0.35 647.5p 0.35 687.5p 0.55 750p 0.55 790p 0.35 ]
tran 0.5p 950p
let pad = v(padp) - v(padn)
let comp = v(compp) - v(compn)
let out = v(sampp) - v(sampn)
wrdata fe_edges.txt pad comp out
destroy all
alter vh1 dc = 0

* WINDOWS AT CODES 1 TO 3, AND AT CODE 2 WITH TRIM +16
* Each code is swept from -20 mV to +20 mV and back at 2.5 and at 5 mV/ns, so the bench can
* take out the widening that the comparator's decision delay adds in proportion to the rate.
* The span holds a 22 mV window moved by the trim and widened by the faster pace.
* Pass 4 is code 2 with the trim.
foreach code 1 2 3 4
  if $code eq 4
    alter vtc4 dc = $supply
    let level0 = 0
    let level1 = $supply
  else
    let level0 = $supply * ($code - 2 * floor($code / 2))
    let level1 = $supply * floor($code / 2)
  end
  alter vh0 dc = $&level0
  alter vh1 dc = $&level1
  foreach pace 1 2
    let low = 0.45 - 0.020
    let high = 0.45 + 0.020
    let half = 16n / $pace
    let full = 32n / $pace
    alter @vsp[pwl] = [ 0 $&low $&half $&high $&full $&low ]
    tran 20p $&full
    let pad = v(padp) - v(padn)
    let out = v(sampp) - v(sampn)
    wrdata fe_window_code{$code}_pace{$pace}.txt pad out
    destroy all
  end
end
echo "fe_done = 1"
.endc
.end
