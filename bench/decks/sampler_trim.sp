NIKSO sampler offset against trim code

.param cm=0.25

* SUPPLIES
VDDS vdd 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0

* CLOCK FROM A CMOS CHAIN
* The clock starts high, so the operating point is the reset state.
.subckt ckchain A Y VDD VSS
NP1 M A VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NN1 M A VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NP2 Y M VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NN2 Y M VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
CM M VSS 0.3f
.ends ckchain
VCK ck0 0 PULSE({vdd} 0 40p 12p 12p 50.5p 125p)
XCK ck0 clk vddc vss ckchain

* INPUT THROUGH THE GAIN STAGE LOAD RESISTANCE
VREF cmref 0 {cm}
VIP spc 0 {cm}
VIN snc 0 {cm}
VPP sp spc PWL(0 0 130p 0 140p 0)
VPN sn snc PWL(0 0 130p 0 140p 0)
RSP sp inp 1.5k
RSN sn inn 1.5k
CSP inp vss 1f
CSN inn vss 1f

* TRIM
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0

* SAMPLER AND FLOP LOAD
XS inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss nikso_sampler
CQ q vss 0.3f

* TRIP POINT SEARCH
* Each step is one decision after a decision at +50 mV that sets Q high. The sign of OB - OA
* just before the clock rises moves the input by half the previous step, twelve steps from
* +-150 mV. Code 0 is also searched after a decision at -50 mV, for the memory of the cell.
.control
set noaskquit
tran 0.25p 225p
let vh = v(vdd)[0]
let cmv = v(cmref)[0]
set vhs = "$&vh"
set cms = "$&cmv"
destroy all
setplot const
let previous = 0
let stepmin = 1000
let stepmax = 0
let residual = 0
let memory = 0
let first = 0
let last = 0
set codes = ( -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

foreach code $codes
  setplot const
  let unsigned = $code + 64*($code lt 0)
  let bit = unsigned
  foreach k 0 1 2 3 4 5
    let b = bit - 2*floor(bit/2)
    let vb = b*$vhs
    alter vt$k dc = $&vb
    let bit = floor(bit/2)
  end
  set presets = ( 0.025 )
  if $code eq 0
    set presets = ( -0.025 0.025 )
  end

  foreach preset $presets
    setplot const
    let pp = $preset
    let pn = -pp
    alter @vpp[pwl] = [ 0 $&pp 130p $&pp 140p 0 ]
    alter @vpn[pwl] = [ 0 $&pn 130p $&pn 140p 0 ]
    let lo = -0.15
    let hi = 0.15
    repeat 12
      setplot const
      let mid = (lo + hi)/2
      let vp = $cms + mid/2
      let vn = $cms - mid/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 0.25p 225p
      let split = v(xs.ob) - v(xs.oa)
      meas tran decided find split at=224p
      let level = 0.9*$vhs
      meas tran tfall when v(clk)=$&level fall=2
      let xres = max(abs(v(xs.xa)), abs(v(xs.xb)))
      let ores = max(abs(v(xs.oa)), abs(v(xs.ob)))
      meas tran resx find xres at=$&tfall
      meas tran reso find ores at=$&tfall
      set decideds = "$&decided"
      set resxs = "$&resx"
      set resos = "$&reso"
      destroy all
      setplot const
      let residual = max(residual, max($resxs, $resos))
      if $decideds gt 0
        let hi = mid
      else
        let lo = mid
      end
    end
    let trip = 1000*(lo + hi)/2
    if $preset lt 0
      let memory = trip
    end
  end
  let memory = trip - memory

  let magnitude = abs($code)
  set sign = ""
  if $code lt 0
    set sign = "m"
  end
  echo "trip_mv_code{$sign}$&magnitude = $&trip"
  if $code eq -32
    let first = trip
  else
    let step = previous - trip
    let stepmin = min(stepmin, step)
    let stepmax = max(stepmax, step)
  end
  if $code eq 0
    let offset0 = trip
    let memory0 = memory
  end
  let last = trip
  let previous = trip
end

let stepavg = (first - last)/63
let residual_mv = 1000*residual
echo "trim_offset_code0_mv = $&offset0"
echo "trim_memory_code0_mv = $&memory0"
echo "trim_step_avg_mv = $&stepavg"
echo "trim_step_min_mv = $&stepmin"
echo "trim_step_max_mv = $&stepmax"
echo "trim_trip_codem32_mv = $&first"
echo "trim_trip_code31_mv = $&last"
echo "reset_residual_max_mv = $&residual_mv"
.endc
.end
