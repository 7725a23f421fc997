NIKSO sampler for the model: decision time at 5 mV, tail current and aperture

.param cm=0.25 offset=0 vd=5m pre=0.025

* SUPPLIES
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK FROM A CMOS CHAIN
.subckt ckchain A Y VDD VSS
NP1 M A VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NN1 M A VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NP2 Y M VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NN2 Y M VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
CM M VSS 0.3f
.ends ckchain
vck ck0 0 pulse({vdd} 0 40p 12p 12p 50.5p 125p)
xck ck0 clk vddc 0 ckchain

* INPUT THROUGH THE GAIN STAGE LOAD RESISTANCE
* vc* hold the common mode and the sampler's own offset. The first run alternates +-5 mV
* each period, so Q toggles at every decision; the aperture runs rewrite vs* as a step.
vcp cp 0 {cm + offset/2}
vcn cn 0 {cm - offset/2}
vsp sp cp pulse({-vd/2} {vd/2} 20p 10p 10p 115p 250p)
vsn sn cn pulse({vd/2} {-vd/2} 20p 10p 10p 115p 250p)
rsp sp inp {1.5k*rscale}
rsn sn inn {1.5k*rscale}
csp inp 0 {1f*cscale}
csn inn 0 {1f*cscale}

* SAMPLER AND FLOP LOAD
xs inp inn clk q qb 0 0 0 0 0 0 vdds 0 nikso_sampler
cq q 0 0.3f
cqb qb 0 0.3f

.control
set noaskquit
* 0.5 ps steps moved the decision time and aperture by under 0.05 ps against 0.25 ps at tt.

* DECISION TIME AT 5 MV, TAIL CURRENT AND POWER
* The peak supply current just after the clock falls is the tail's. The power is taken
* while the output toggles at every decision.
tran 0.5p 1000p
let half = 0.5 * v(vdds)[0]
let wrong = 0
foreach k 1 2 3 4 5 6
  let tk = 188e-12 + $k * 125e-12
  meas tran qk find v(q) at=$&tk
  let expect = half * (1 + (-1)^$k)
  let wrong = wrong + (abs(qk - expect) gt half)
end
meas tran rise_delay trig v(clk) val=$&half fall=1 td=300p targ v(q) val=$&half rise=1 td=300p
meas tran fall_delay trig v(clk) val=$&half fall=1 td=430p targ v(q) val=$&half fall=1 td=430p
meas tran clock_fall when v(clk)=$&half fall=3
let settle = clock_fall + 20p
meas tran tail_min min i(vdds) from=$&clock_fall to=$&settle
let tail = -tail_min
meas tran supply_current avg i(vdds) from=300p to=800p
let power = -supply_current * v(vdds)[0]
echo "power_sampler_w = $&power"
echo "samp_wrong_decisions = $&wrong"
echo "samp_decision_rise = $&rise_delay"
echo "samp_decision_fall = $&fall_delay"
echo "samp_tail_current = $&tail"
let supply = v(vdds)[0]
set supply = "$&supply"
destroy all

* APERTURE
* The input steps from -a to +5 mV at a time that is bisected against the second clock
* fall, for a = 5 mV and a = 15 mV. Ten steps over 80 ps resolve 0.08 ps.
tran 0.5p 225p
meas tran edge when v(clk)=$supply/2 fall=2
set edge = "$&edge"
echo "samp_clock_edge = $edge"
destroy all
foreach low 0.005 0.015
  setplot const
  let early = $edge - 60p
  let late = $edge + 20p
  repeat 10
    setplot const
    let moment = (early + late) / 2
    let before = -$low / 2
    let after = 0.0025
    let preset = 0.025
    let t1 = 130p
    let t2 = 131p
    let t3 = moment - 0.5p
    let t4 = moment + 0.5p
    alter @vsp[pulse] = [ 0 0 0 1p 1p 1p 1n ]
    alter @vsn[pulse] = [ 0 0 0 1p 1p 1p 1n ]
    alter @vsp[pwl] = [ 0 $&preset $&t1 $&preset $&t2 $&before $&t3 $&before $&t4 $&after ]
    let mbefore = -before
    let mafter = -after
    let mpreset = -preset
    alter @vsn[pwl] = [ 0 $&mpreset $&t1 $&mpreset $&t2 $&mbefore $&t3 $&mbefore $&t4 $&mafter ]
    tran 0.5p 225p
    let split = v(xs.ob) - v(xs.oa)
    meas tran decided find split at=224p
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
  let lead = $edge - trip
  let tag = 1000 * $low
  echo "samp_step_lead_{$&tag}mv = $&lead"
end
echo "samp_decision_done = 1"
.endc
.end
