NIKSO sampler for the model: decision instant of a data edge behind the front end

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddg vddg 0 {vdd}
vddb vddb 0 {vdd}
vddk vddk 0 {vdd}
iref vddb iref 20u
ven en 0 {vdd}
xbias iref en nbias pbias vddb 0 nikso_bias

* LINE
* The pads sit behind 50 ohm each, so the pad differential is v(sp) - 0.45. The line rests
* 100 mV low, and the edge is the long-run edge of the front-end deck.
vsp sp 0 pwl(0 0.35)
bsn sn 0 v = 0.9 - v(sp)
rsp sp padp 50
rsn sn padn 50
cpadp padp 0 {150f*cscale}
cpadn padn 0 {150f*cscale}
xterm padp padn ct 0 nikso_term

* FRONT END AT HYSTERESIS CODE 2, UNTRIMMED
vh0 hyst0 0 0
vh1 hyst1 0 {vdd}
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

* SAMPLER CLOCKS
* Each phase has a driver of the clock buffer's size and the pin load of one slice phase:
* its sampler, the dummy bank, flop and buffer pins, and the gates of the buffer's output pair.
* EE falls second at about 190 ps, DE 31.25 ps before it, DO and EO 31.25 and 62.5 ps after.
.subckt phase A CK VDD VSS
NP1 M1 A VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NN1 M1 A VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NP2 M2 M1 VDD VDD pmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim}
NN2 M2 M1 VSS VSS nmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim}
NP3 CK M2 VDD VDD pmos_lvt l=21n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim} pdej={16*fin_perim}
NN3 CK M2 VSS VSS nmos_lvt l=21n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perim} pdej={14*fin_perim}
NLP VDD CK VDD VDD pmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim} pdej={12*fin_perim}
NLN VSS CK VSS VSS nmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim}
XL CK CK CK VDD VSS nikso_clkload
.ends phase
vckee ckee0 0 pulse(0 {vdd} 40p 12p 12p 50.5p 125p)
vckde ckde0 0 pulse(0 {vdd} 8.75p 12p 12p 50.5p 125p)
vckdo ckdo0 0 pulse(0 {vdd} 71.25p 12p 12p 50.5p 125p)
vckeo ckeo0 0 pulse(0 {vdd} 102.5p 12p 12p 50.5p 125p)
xpee ckee0 ckee vddk 0 phase
xpde ckde0 ckde vddk 0 phase
xpdo ckdo0 ckdo vddk 0 phase
xpeo ckeo0 ckeo vddk 0 phase

* SAMPLERS
xsde sampp sampn ckde qde qbde 0 0 0 0 0 0 vdd 0 nikso_sampler
xsee sampp sampn ckee qee qbee 0 0 0 0 0 0 vdd 0 nikso_sampler
xsdo sampp sampn ckdo qdo qbdo 0 0 0 0 0 0 vdd 0 nikso_sampler
xseo sampp sampn ckeo qeo qbeo 0 0 0 0 0 0 vdd 0 nikso_sampler
cqee qee 0 0.3f
cqbee qbee 0 0.3f

* WIRE LOAD
cwct ct 0 {0.15f*wire_scale}
cwcompp compp 0 {0.15f*wire_scale}
cwcompn compn 0 {0.15f*wire_scale}
cwsampp sampp 0 {0.15f*wire_scale}
cwsampn sampn 0 {0.15f*wire_scale}
cwnbias nbias 0 {0.15f*wire_scale}
cwpbias pbias 0 {0.15f*wire_scale}

.control
set noaskquit
* 0.5 ps steps moved the instant by under 0.05 ps against 0.25 ps at tt.

* CLOCK EDGE
tran 0.5p 225p
let supply = v(vdd)[0]
set supply = "$&supply"
let half = 0.5 * v(vdd)[0]
meas tran edge when v(ckee)=$&half fall=2
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
meas tran edge_high when v(ckee)=$&high fall=2
meas tran edge_low when v(ckee)=$&low fall=2
let fall_time = edge_low - edge_high
echo "samp_clock_edge = $&edge"
echo "samp_clock_fall = $&fall_time"
set edge = "$&edge"
destroy all

* REFERENCE CROSSING
* With every clock held high the samplers sit in reset, the load under which the front-end
* deck fits the model, and the edge at 100 ps crosses at the sampler inputs after lag.
alter @vckee[pulse] = [ 0 0 0 1p 1p 1p 1n ]
alter @vckde[pulse] = [ 0 0 0 1p 1p 1p 1n ]
alter @vckdo[pulse] = [ 0 0 0 1p 1p 1p 1n ]
alter @vckeo[pulse] = [ 0 0 0 1p 1p 1p 1n ]
alter @vsp[pwl] = [ 0 0.35 100p 0.35 140p 0.55 ]
tran 0.5p 250p
let out = v(sampp) - v(sampn)
meas tran reference when out=0 cross=1
let lag = reference - 100p
echo "samp_reference_lag = $&lag"
set lag = "$&lag"
destroy all

* INSTANT
* The edge is bisected against the second EE clock fall, with all four samplers clocked. The
* first fall decides on the low line. Eleven steps over 80 ps resolve 0.04 ps. The runs go on
* to 260 ps, since the fall comes as late as 196 ps at ss_hot with junction loads and the
* decision is read 40 ps after it.
setplot const
alter @vckee[pulse] = [ 0 $supply 40p 12p 12p 50.5p 125p ]
alter @vckde[pulse] = [ 0 $supply 8.75p 12p 12p 50.5p 125p ]
alter @vckdo[pulse] = [ 0 $supply 71.25p 12p 12p 50.5p 125p ]
alter @vckeo[pulse] = [ 0 $supply 102.5p 12p 12p 50.5p 125p ]
let early = $edge - $lag - 40p
let late = $edge - $lag + 40p
repeat 11
  setplot const
  let moment = (early + late) / 2
  let finish = moment + 40p
  alter @vsp[pwl] = [ 0 0.35 $&moment 0.35 $&finish 0.55 ]
  tran 0.5p 260p
  let split = v(xsee.ob) - v(xsee.oa)
  let read = $edge + 40p
  meas tran decided find split at=$&read
  set decided = "$&decided"
  destroy all
  setplot const
  if $decided gt 0
    let early = moment
  else
    let late = moment
  end
end
let trip = (early + late) / 2
let instant = trip + $lag - $edge
echo "samp_instant = $&instant"

* The same edge crossing as the clocked samplers load and kick the inputs
let finish = trip + 40p
alter @vsp[pwl] = [ 0 0.35 $&trip 0.35 $&finish 0.55 ]
tran 0.5p 260p
let out = v(sampp) - v(sampn)
let from = $edge - 40p
meas tran loaded when out=0 cross=1 from=$&from
let loaded_instant = loaded - $edge
echo "samp_loaded_instant = $&loaded_instant"
echo "samp_instant_done = 1"
.endc
.end
