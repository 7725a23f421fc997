NIKSO comparator: window-centre sensitivity to the threshold of each matched device at code 2

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en 0 {vdd}
XBIAS iref en nbias pbias vdd 0 nikso_bias

* LINE
* A 40 ns triangle moves the pads 2.5 mV/ns across both trip points.
VSP sp 0 pwl(0 0.425 20n 0.475 40n 0.425)
VSN sn 0 pwl(0 0.475 20n 0.425 40n 0.475)
RSP sp padp 50
RSN sn padn 50
XTERM padp padn ct 0 nikso_term

* FRONT END AT CODE 2
VH0 hyst0 0 0
VH1 hyst1 0 {vdd}
XCOMP padp padn compp compn hyst0 hyst1 nbias vdd 0 nikso_comp
XGAIN compp compn sampp sampn pbias vdd 0 nikso_gain
VCLK clk 0 {vdd}
XSDE sampp sampn clk qde qbde 0 0 0 0 0 0 vdd 0 nikso_sampler
XSEE sampp sampn clk qee qbee 0 0 0 0 0 0 vdd 0 nikso_sampler
XSDO sampp sampn clk qdo qbdo 0 0 0 0 0 0 vdd 0 nikso_sampler
XSEO sampp sampn clk qeo qbeo 0 0 0 0 0 0 vdd 0 nikso_sampler

.control
* One device of each matched pair takes a 1 mV threshold shift in turn, so each printed slope is the
* centre shift in mV per mV of that device's threshold.
set devices = ( none nm1 np1 np12 np5 )
set previous = none
foreach device $devices
  if $previous ne none
    alter @n.xcomp.$previous[delvtrand] = 0
  end
  if $device ne none
    alter @n.xcomp.$device[delvtrand] = 1m
  end
  set previous = $device
  tran 20p 40n
  let pad = v(padp) - v(padn)
  let comp = v(compp) - v(compn)
  meas tran trip_up find pad when comp = 0 rise=1
  meas tran trip_down find pad when comp = 0 fall=1
  let centre_mv = 500 * (trip_up + trip_down)
  let window_mv = 1000 * (trip_up - trip_down)
  echo "centre_mv_$device = $&centre_mv"
  echo "window_mv_$device = $&window_mv"
end
.endc
.end
