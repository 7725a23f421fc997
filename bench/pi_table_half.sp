PI PHASE TABLE AT HALF SPEED
.include $ROOT/bench/clocks.sp

* SUPPLY AND BIAS
VPI VDDPI 0 {vdd}
VBUF VDDBUF 0 {vdd}
IREF VDDBUF NBIAS 20u
NDIODE NBIAS NBIAS 0 0 nmos_lvt l=21n nfin=2

* CLOCKS
XCLK CK0 CK90 CK180 CK270 bench_clocks period=250p

* CODE
* The code steps every 500 ps after 2000 ps at code 0. Weight bit i is high for
* codes i+1 to 63-i and 65+i to 127-i, a pulse with a period of 64 codes.
VW0 W0 0 pulse(0 {vdd} 2500p 10p 10p 31490p 32000p)
VW1 W1 0 pulse(0 {vdd} 3000p 10p 10p 30490p 32000p)
VW2 W2 0 pulse(0 {vdd} 3500p 10p 10p 29490p 32000p)
VW3 W3 0 pulse(0 {vdd} 4000p 10p 10p 28490p 32000p)
VW4 W4 0 pulse(0 {vdd} 4500p 10p 10p 27490p 32000p)
VW5 W5 0 pulse(0 {vdd} 5000p 10p 10p 26490p 32000p)
VW6 W6 0 pulse(0 {vdd} 5500p 10p 10p 25490p 32000p)
VW7 W7 0 pulse(0 {vdd} 6000p 10p 10p 24490p 32000p)
VW8 W8 0 pulse(0 {vdd} 6500p 10p 10p 23490p 32000p)
VW9 W9 0 pulse(0 {vdd} 7000p 10p 10p 22490p 32000p)
VW10 W10 0 pulse(0 {vdd} 7500p 10p 10p 21490p 32000p)
VW11 W11 0 pulse(0 {vdd} 8000p 10p 10p 20490p 32000p)
VW12 W12 0 pulse(0 {vdd} 8500p 10p 10p 19490p 32000p)
VW13 W13 0 pulse(0 {vdd} 9000p 10p 10p 18490p 32000p)
VW14 W14 0 pulse(0 {vdd} 9500p 10p 10p 17490p 32000p)
VW15 W15 0 pulse(0 {vdd} 10000p 10p 10p 16490p 32000p)
VW16 W16 0 pulse(0 {vdd} 10500p 10p 10p 15490p 32000p)
VW17 W17 0 pulse(0 {vdd} 11000p 10p 10p 14490p 32000p)
VW18 W18 0 pulse(0 {vdd} 11500p 10p 10p 13490p 32000p)
VW19 W19 0 pulse(0 {vdd} 12000p 10p 10p 12490p 32000p)
VW20 W20 0 pulse(0 {vdd} 12500p 10p 10p 11490p 32000p)
VW21 W21 0 pulse(0 {vdd} 13000p 10p 10p 10490p 32000p)
VW22 W22 0 pulse(0 {vdd} 13500p 10p 10p 9490p 32000p)
VW23 W23 0 pulse(0 {vdd} 14000p 10p 10p 8490p 32000p)
VW24 W24 0 pulse(0 {vdd} 14500p 10p 10p 7490p 32000p)
VW25 W25 0 pulse(0 {vdd} 15000p 10p 10p 6490p 32000p)
VW26 W26 0 pulse(0 {vdd} 15500p 10p 10p 5490p 32000p)
VW27 W27 0 pulse(0 {vdd} 16000p 10p 10p 4490p 32000p)
VW28 W28 0 pulse(0 {vdd} 16500p 10p 10p 3490p 32000p)
VW29 W29 0 pulse(0 {vdd} 17000p 10p 10p 2490p 32000p)
VW30 W30 0 pulse(0 {vdd} 17500p 10p 10p 1490p 32000p)
VW31 W31 0 pulse(0 {vdd} 18000p 10p 10p 490p 32000p)
VS0 S0 0 pulse(0 {vdd} 18000p 10p 10p 31990p 64000p)
VS1 S1 0 pulse(0 {vdd} 34000p 10p 10p 31990p 64000p)
VHALF HALF 0 {vdd}

* SLICES AND BUFFERS
XPID CK0 CK180 CK90 CK270 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 HALF PIDP PIDN NBIAS VDDPI 0 nikso_pi
XCKD PIDP PIDN CKD CKDB VDDBUF 0 nikso_clkbuf

.control
save v(pidp) v(pidn) v(ck0) i(vpi)
tran 1p 66500p 0 1.5p
let period = 250p
let window = 500p
let start = 2000p

* PIN REFERENCE
meas tran ckhigh max v(ck0) from=500p to=2000p
meas tran cklow min v(ck0) from=500p to=2000p
let ckmid = (ckhigh + cklow)/2
meas tran tref when v(ck0)=$&ckmid rise=1 td=500p

* PHASE OF EACH CODE, D SLICE
let od = v(pidp) - v(pidn)
let phased = vector(129)
let k = 0
let failed = 0
while k < 129
  let tdk = start + k*window + 0.75*period
  let tk = -1
  meas tran tk when od=0 rise=1 td=$&tdk
  if tk < tdk
    let failed = failed + 1
  end
  let cycles = (tk - tref)/period
  let phased[k] = 360*(cycles - floor(cycles))
  let k = k + 1
end

* UNWRAP AND LINEARITY
let unwrapped = phased
let k = 1
* code 0 comes round again at the end, which closes the turn
let backward = 0
let stepmin = 360
let stepmax = -360
while k < 129
  let d = phased[k] - phased[k-1]
  let d = d - 360*floor((d + 180)/360)
  let unwrapped[k] = unwrapped[k-1] + d
  if d <= 0
    let backward = backward + 1
  end
  if d < stepmin
    let stepmin = d
  end
  if d > stepmax
    let stepmax = d
  end
  let k = k + 1
end
let lsb = 360/128
let codes = vector(129)
let error = unwrapped - unwrapped[0] - codes*lsb
let error = error[0,127]
let error = error - mean(error)
let inl = vecmax(abs(error))
let dnl = vecmax(abs(vector(2)*0 + 0)) + abs(stepmin - lsb)
if abs(stepmax - lsb) > dnl
  let dnl = abs(stepmax - lsb)
end
let stepmean = (unwrapped[127] - unwrapped[0])/127
let turn = unwrapped[128] - unwrapped[0]
let wrapstep = unwrapped[128] - unwrapped[127]
let delay0 = phased[0]/360*period*1e12
let phase0 = phased[0]

* OUTPUT LEVELS AND EDGE RATE AT CODES 0 AND 16
let od = v(pidp) - v(pidn)
meas tran outhigh max v(pidp) from=1750p to=2000p
meas tran outlow min v(pidp) from=1750p to=2000p
let tdz = start + 16*window + 1*period
meas tran outhigh16 max v(pidp) from=$&tdz to=$&tdz+250p
meas tran outlow16 min v(pidp) from=$&tdz to=$&tdz+250p
meas tran tz0 when od=0 rise=1 td=1750p
let ta = tz0 - 2p
let tb = tz0 + 2p
meas tran oda find od at=$&ta
meas tran odb find od at=$&tb
let tdz = start + 16*window + 0.75*period
meas tran tz16 when od=0 rise=1 td=$&tdz
let tc = tz16 - 2p
let te = tz16 + 2p
meas tran odc find od at=$&tc
meas tran ode find od at=$&te
meas tran ipi avg i(vpi) from=2000p to=66500p
let swing = outhigh - outlow
let cm = (outhigh + outlow)/2
let swing16 = outhigh16 - outlow16
let slew0 = (odb - oda)/4
let slew16 = (ode - odc)/4
let power = -ipi*ckhigh*1e3

* FIGURES
let codes_counted = k - 1
echo codes_measured = $&codes_counted
echo codes_failed = $&failed
echo nonmonotonic_steps = $&backward
echo inl_deg = $&inl
echo dnl_deg_max = $&dnl
echo step_deg_mean = $&stepmean
echo step_deg_min = $&stepmin
echo step_deg_max = $&stepmax
echo turn_deg = $&turn
echo wrap_step_deg = $&wrapstep
echo phase0_deg = $&phase0
echo delay0_ps = $&delay0
echo out_swing_v = $&swing
echo out_swing16_v = $&swing16
echo out_cm_v = $&cm
echo edge_v_per_ps_code0 = $&slew0
echo edge_v_per_ps_code16 = $&slew16
echo pi_power_mw = $&power
let k = 0
while k < 128
  let ph = unwrapped[k]
  let er = error[k]
  echo code $&k phase $&ph error $&er
  let k = k + 1
end
.endc
.end
