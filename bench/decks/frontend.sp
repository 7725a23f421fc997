NIKSO front end: window, gain, bandwidth and swing

* SUPPLIES AND BIAS
VDDC vddc 0 {vdd}
VDDG vddg 0 {vdd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 20u
VEN en 0 {vdd}
XBIAS iref en nbias pbias vddb 0 nikso_bias

* LINE
* The bench source swings twice the pad voltage, since its 50 ohm halves it into the
* termination. VSP and VSN are rewritten by alter between the runs below.
VSP sp 0 dc 0.45 ac 0.5
VSN sn 0 dc 0.45 ac -0.5
RSP sp padp 50
RSN sn padn 50
CPADP padp 0 150f
CPADN padn 0 150f
XTERM padp padn ct 0 nikso_term

* FRONT END
VH0 hyst0 0 0
VH1 hyst1 0 0
XCOMP padp padn compp compn hyst0 hyst1 0 0 0 0 0 0 0 0 nbias vddc 0 nikso_comp
XGAIN compp compn sampp sampn pbias vddg 0 nikso_gain
CWSP sampp 0 {cw_sampler_input*wire_scale}
CWSN sampn 0 {cw_sampler_input*wire_scale}
CWNB nbias 0 {cw_nbias*wire_scale}
CWPB pbias 0 {cw_pbias*wire_scale}

* SAMPLERS HELD IN RESET
VCLK clk 0 {vdd}
XSDE sampp sampn clk qde qbde 0 0 0 0 0 0 vdds 0 nikso_sampler
XSEE sampp sampn clk qee qbee 0 0 0 0 0 0 vdds 0 nikso_sampler
XSDO sampp sampn clk qdo qbdo 0 0 0 0 0 0 vdds 0 nikso_sampler
XSEO sampp sampn clk qeo qbeo 0 0 0 0 0 0 vdds 0 nikso_sampler

.control

* OPERATING POINT AT CODE 0
op
let supply = v(vddc)
let comp_ua = -1e6 * i(vddc)
let gain_ua = -1e6 * i(vddg)
let bias_ua = -1e6 * i(vddb)
let comp_uw = comp_ua * supply
let gain_uw = gain_ua * supply
let bias_uw = bias_ua * supply
let comp_cm_mv = 1000 * v(compp)
let gain_cm_mv = 1000 * v(sampp)
let comp_tail_mv = 1000 * v(xcomp.tail)
let gain_tail_mv = 1000 * (v(vddg) - v(xgain.tail))
echo "comp_current_ua = $&comp_ua"
echo "gain_current_ua = $&gain_ua"
echo "bias_current_ua = $&bias_ua"
echo "comp_power_uw = $&comp_uw"
echo "gain_power_uw = $&gain_uw"
echo "bias_power_uw = $&bias_uw"
echo "comp_cm_mv = $&comp_cm_mv"
echo "gain_cm_mv = $&gain_cm_mv"
echo "comp_tail_vds_mv = $&comp_tail_mv"
echo "gain_tail_vsd_mv = $&gain_tail_mv"
set supply = "$&supply"

* SMALL SIGNAL AT CODE 0
ac dec 40 100meg 100g
let comp_tf = mag((v(compp) - v(compn)) / (v(padp) - v(padn)))
let gain_tf = mag((v(sampp) - v(sampn)) / (v(compp) - v(compn)))
let comp_dc = comp_tf[0]
let gain_dc = gain_tf[0]
let comp_rel = comp_tf / comp_dc
let gain_rel = gain_tf / gain_dc
meas ac comp_bw when comp_rel = 0.7071 fall=1
meas ac gain_bw when gain_rel = 0.7071 fall=1
let comp_bw_ghz = comp_bw / 1e9
let gain_bw_ghz = gain_bw / 1e9
echo "comp_gain = $&comp_dc"
echo "gain_gain = $&gain_dc"
echo "comp_bw_ghz = $&comp_bw_ghz"
echo "gain_bw_ghz = $&gain_bw_ghz"

* WINDOW AT EVERY CODE
* A 40 ns ramp each way moves the pads 3 mV/ns, so the decision delay adds well under 0.5 mV
* to the measured window.
alter @VSP[pwl] = [ 0 0.39 40n 0.51 80n 0.39 ]
alter @VSN[pwl] = [ 0 0.51 40n 0.39 80n 0.51 ]
foreach code 0 1 2 3
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2)
  let level0 = $supply * bit0
  let level1 = $supply * bit1
  alter VH0 dc = $&level0
  alter VH1 dc = $&level1
  tran 20p 80n
  let pad = v(padp) - v(padn)
  let comp = v(compp) - v(compn)
  let out = v(sampp) - v(sampn)
  meas tran trip_up find pad when comp = 0 rise=1
  meas tran trip_down find pad when comp = 0 fall=1
  meas tran out_high max out from=35n to=40n
  meas tran out_low min out from=75n to=80n
  let window_mv = 1000 * (trip_up - trip_down)
  let centre_mv = 500 * (trip_up + trip_down)
  let static_ppd_mv = 1000 * (out_high - out_low)
  echo "window_mv_code$code = $&window_mv"
  echo "centre_mv_code$code = $&centre_mv"
  echo "static_swing_mvppd_code$code = $&static_ppd_mv"
end

* 16 GB/S CLOCK PATTERN AT CODE 2
* 1010 at the pads with 15 ps edges, at the smallest and the largest pad amplitude.
alter VH0 dc = 0
alter VH1 dc = $supply
foreach amplitude 0.06 0.2
  let low = 0.45 - $amplitude
  let high = 0.45 + $amplitude
  alter @VSP[pulse] = [ $&low $&high 0 15p 15p 47.5p 125p ]
  alter @VSN[pulse] = [ $&high $&low 0 15p 15p 47.5p 125p ]
  tran 1p 2n
  let out = v(sampp) - v(sampn)
  let cm = (v(sampp) + v(sampn)) / 2
  meas tran pattern_high max out from=1n to=2n
  meas tran pattern_low min out from=1n to=2n
  meas tran pattern_cm avg cm from=1n to=2n
  let ppd_mv = 1000 * (pattern_high - pattern_low)
  let cm_mv = 1000 * pattern_cm
  let label = 1000 * $amplitude
  echo "pattern_swing_mvppd_pad$&label = $&ppd_mv"
  echo "pattern_cm_mv_pad$&label = $&cm_mv"
end
.endc
.end
