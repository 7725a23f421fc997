NIKSO front-end headroom at every hysteresis code

* SUPPLIES AND BIAS
VDDC vddc 0 {vdd}
VDDG vddg 0 {vdd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 20u
VEN en 0 {vdd}
XBIAS iref en nbias pbias vddb 0 nikso_bias

* LINE AT COMMON MODE
* The offsets move the pads 40 mV apart to set the comparator's state before the line returns to
* common mode, so the latched operating point is read at the end of the transient.
VSP sp 0 dc 0.45 pwl(0 0.49 1n 0.49 1.5n 0.45)
VSN sn 0 dc 0.45 pwl(0 0.41 1n 0.41 1.5n 0.45)
RSP sp padp 50
RSN sn padn 50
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
set worst = 1e3
foreach code 0 1 2 3
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2)

  * balanced point, metastable once the window is open
  op
  let level0 = v(vddc) * bit0
  let level1 = v(vddc) * bit1
  alter VH0 dc = $&level0
  alter VH1 dc = $&level1
  op
  let comp_mv = 1000 * v(xcomp.tail)
  let gain_mv = 1000 * (v(vddg) - v(xgain.tail))
  let gain_ua = -1e6 * i(vddg)
  let comp_ua = -1e6 * i(vddc)
  let cm_mv = 500 * (v(sampp) + v(sampn))
  let vsg_mv = 1000 * (v(vdds) - max(v(sampp), v(sampn)))
  set comp_balanced = "$&comp_mv"
  set gain_balanced = "$&gain_mv"
  set vsg_balanced = "$&vsg_mv"
  echo "gain_current_ua_code$code = $&gain_ua"
  echo "comp_current_ua_code$code = $&comp_ua"
  echo "gain_cm_mv_code$code = $&cm_mv"

  * latched point after the line returns to common mode
  tran 5p 3n
  let last = length(time) - 1
  let comp_mv = min(1000 * v(xcomp.tail)[last], $comp_balanced)
  let gain_mv = min(1000 * (v(vddg)[last] - v(xgain.tail)[last]), $gain_balanced)
  let tail_mv = min(comp_mv, gain_mv)
  let gain_ua = -1e6 * i(vddg)[last]
  let high = max(v(sampp)[last], v(sampn)[last])
  let vsg_mv = min(1000 * (v(vdds)[last] - high), $vsg_balanced)
  let worst_mv = min(tail_mv, $worst)
  set worst = "$&worst_mv"
  echo "comp_tail_vds_mv_code$code = $&comp_mv"
  echo "gain_tail_vsd_mv_code$code = $&gain_mv"
  echo "tail_vds_min_mv_code$code = $&tail_mv"
  echo "gain_current_latched_ua_code$code = $&gain_ua"
  echo "sampler_vsg_min_mv_code$code = $&vsg_mv"
end
echo "tail_vds_min_mv = $worst"
.endc
.end
