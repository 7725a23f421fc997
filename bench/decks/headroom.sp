NIKSO front-end headroom at every hysteresis code and line common mode

* SUPPLIES AND BIAS
VDDC vddc 0 {vdd}
VSSC vssc 0 0
VDDG vddg 0 {vdd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 20u
VEN en 0 {vdd}
XBIAS iref en nbias pbias vddb 0 nikso_bias

* LINE AT COMMON MODE
* VCM sets the line's common mode. The offsets move the pads 40 mV apart to set the
* comparator's state before the line returns to common mode, so the latched operating point
* is read at the end of the transient.
VCM cm 0 0.45
VSP sp cm dc 0 pwl(0 0.04 1n 0.04 1.5n 0)
VSN sn cm dc 0 pwl(0 -0.04 1n -0.04 1.5n 0)
RSP sp padp 50
RSN sn padn 50
XTERM padp padn ct 0 nikso_term

* FRONT END
VH0 hyst0 0 0
VH1 hyst1 0 0
XCOMP padp padn compp compn hyst0 hyst1 0 0 0 0 0 0 0 0 nbias vddc vssc nikso_comp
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
* SATURATED DEVICES
* Each device of the signal path that must stay saturated, with the nodes across it in the
* order that gives a positive voltage. The comparator's ground is VSSC, because v(0) in a
* control loop does not read ground. vdssat is the device's own saturation voltage from
* BSIM-CMG, positive for both polarities.
set labels = ( comp_tail comp_pair_p comp_pair_n comp_sink_p comp_sink_n gain_tail gain_pair_p gain_pair_n )
set names = ( n.xcomp.nm0 n.xcomp.nm1 n.xcomp.nm2 n.xcomp.nm16 n.xcomp.nm17 n.xgain.np0 n.xgain.np1 n.xgain.np2 )
set positives = ( xcomp.tail xcomp.cn xcomp.cp compp compn vddg xgain.tail xgain.tail )
set negatives = ( vssc xcomp.tail xcomp.tail vssc vssc xgain.tail sampn sampp )

foreach cm 40 45 50
  let level = $cm / 100
  alter VCM dc = $&level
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
    foreach index 1 2 3 4 5 6 7 8
      set label = $labels[$index]
      set name = $names[$index]
      set positive = $positives[$index]
      set negative = $negatives[$index]
      let vds_mv = 1000 * (v($positive) - v($negative))
      let vdsat_mv = 1000 * @{$name}[vdssat]
      echo "{$label}_vds_mv_balanced_code{$code}_cm0{$cm} = $&vds_mv"
      echo "{$label}_vdsat_mv_balanced_code{$code}_cm0{$cm} = $&vdsat_mv"
    end
    let gain_ua = -1e6 * i(vddg)
    let comp_ua = -1e6 * i(vddc)
    let cm_mv = 500 * (v(sampp) + v(sampn))
    let vsg_mv = 1000 * (v(vdds) - max(v(sampp), v(sampn)))
    set vsg_balanced = "$&vsg_mv"
    echo "gain_current_ua_code{$code}_cm0{$cm} = $&gain_ua"
    echo "comp_current_ua_code{$code}_cm0{$cm} = $&comp_ua"
    echo "gain_cm_mv_code{$code}_cm0{$cm} = $&cm_mv"

    * latched point after the line returns to common mode
    tran 5p 3n
    let last = length(time) - 1
    foreach index 1 2 3 4 5 6 7 8
      set label = $labels[$index]
      set name = $names[$index]
      set positive = $positives[$index]
      set negative = $negatives[$index]
      let vds_mv = 1000 * (v($positive)[last] - v($negative)[last])
      let vdsat_mv = 1000 * @{$name}[vdssat]
      echo "{$label}_vds_mv_latched_code{$code}_cm0{$cm} = $&vds_mv"
      echo "{$label}_vdsat_mv_latched_code{$code}_cm0{$cm} = $&vdsat_mv"
    end
    let gain_ua = -1e6 * i(vddg)[last]
    let high = max(v(sampp)[last], v(sampn)[last])
    let vsg_mv = min(1000 * (v(vdds)[last] - high), $vsg_balanced)
    echo "gain_current_latched_ua_code{$code}_cm0{$cm} = $&gain_ua"
    echo "sampler_vsg_min_mv_code{$code}_cm0{$cm} = $&vsg_mv"
  end
end
.endc
.end
