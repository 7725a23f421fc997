PI QUADRATURE
.include $ROOT/bench/clocks.sp

* SUPPLY AND BIAS
VPI VDDPI 0 {vdd}
VBUF VDDBUF 0 {vdd}
IREF VDDBUF NBIAS 20u
NDIODE NBIAS NBIAS 0 0 nmos_lvt l=21n nfin=2

* CLOCKS
XCLK CK0 CK90 CK180 CK270 bench_clocks period=125p

* CODE
* The code steps every 250 ps after 1000 ps at code 0. Weight bit i is high for
* codes i+1 to 63-i and 65+i to 127-i, a pulse with a period of 64 codes.
VW0 W0 0 pulse(0 {vdd} 1250p 10p 10p 15740p 16000p)
VW1 W1 0 pulse(0 {vdd} 1500p 10p 10p 15240p 16000p)
VW2 W2 0 pulse(0 {vdd} 1750p 10p 10p 14740p 16000p)
VW3 W3 0 pulse(0 {vdd} 2000p 10p 10p 14240p 16000p)
VW4 W4 0 pulse(0 {vdd} 2250p 10p 10p 13740p 16000p)
VW5 W5 0 pulse(0 {vdd} 2500p 10p 10p 13240p 16000p)
VW6 W6 0 pulse(0 {vdd} 2750p 10p 10p 12740p 16000p)
VW7 W7 0 pulse(0 {vdd} 3000p 10p 10p 12240p 16000p)
VW8 W8 0 pulse(0 {vdd} 3250p 10p 10p 11740p 16000p)
VW9 W9 0 pulse(0 {vdd} 3500p 10p 10p 11240p 16000p)
VW10 W10 0 pulse(0 {vdd} 3750p 10p 10p 10740p 16000p)
VW11 W11 0 pulse(0 {vdd} 4000p 10p 10p 10240p 16000p)
VW12 W12 0 pulse(0 {vdd} 4250p 10p 10p 9740p 16000p)
VW13 W13 0 pulse(0 {vdd} 4500p 10p 10p 9240p 16000p)
VW14 W14 0 pulse(0 {vdd} 4750p 10p 10p 8740p 16000p)
VW15 W15 0 pulse(0 {vdd} 5000p 10p 10p 8240p 16000p)
VW16 W16 0 pulse(0 {vdd} 5250p 10p 10p 7740p 16000p)
VW17 W17 0 pulse(0 {vdd} 5500p 10p 10p 7240p 16000p)
VW18 W18 0 pulse(0 {vdd} 5750p 10p 10p 6740p 16000p)
VW19 W19 0 pulse(0 {vdd} 6000p 10p 10p 6240p 16000p)
VW20 W20 0 pulse(0 {vdd} 6250p 10p 10p 5740p 16000p)
VW21 W21 0 pulse(0 {vdd} 6500p 10p 10p 5240p 16000p)
VW22 W22 0 pulse(0 {vdd} 6750p 10p 10p 4740p 16000p)
VW23 W23 0 pulse(0 {vdd} 7000p 10p 10p 4240p 16000p)
VW24 W24 0 pulse(0 {vdd} 7250p 10p 10p 3740p 16000p)
VW25 W25 0 pulse(0 {vdd} 7500p 10p 10p 3240p 16000p)
VW26 W26 0 pulse(0 {vdd} 7750p 10p 10p 2740p 16000p)
VW27 W27 0 pulse(0 {vdd} 8000p 10p 10p 2240p 16000p)
VW28 W28 0 pulse(0 {vdd} 8250p 10p 10p 1740p 16000p)
VW29 W29 0 pulse(0 {vdd} 8500p 10p 10p 1240p 16000p)
VW30 W30 0 pulse(0 {vdd} 8750p 10p 10p 740p 16000p)
VW31 W31 0 pulse(0 {vdd} 9000p 10p 10p 240p 16000p)
VS0 S0 0 pulse(0 {vdd} 9000p 10p 10p 15990p 32000p)
VS1 S1 0 pulse(0 {vdd} 17000p 10p 10p 15990p 32000p)
VHALF HALF 0 0

* SLICES AND BUFFERS
XPID CK0 CK180 CK90 CK270 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 HALF PIDP PIDN NBIAS VDDPI 0 nikso_pi
* The edge slice is rotated by one quadrant.
XPIE CK90 CK270 CK180 CK0 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 S0 S1 HALF PIEP PIEN NBIAS VDDPI 0 nikso_pi
XCKD PIDP PIDN CKD CKDB VDDBUF 0 nikso_clkbuf
XCKE PIEP PIEN CKE CKEB VDDBUF 0 nikso_clkbuf

.control
save v(pidp) v(pidn) v(piep) v(pien) v(ck0) i(vpi)
tran 1p 33250p 0 1.5p
let period = 125p
let window = 250p
let start = 1000p

* PIN REFERENCE
meas tran ckhigh max v(ck0) from=250p to=1000p
meas tran cklow min v(ck0) from=250p to=1000p
let ckmid = (ckhigh + cklow)/2
meas tran tref when v(ck0)=$&ckmid rise=1 td=250p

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

let faileddata = failed
* PHASE OF EACH CODE, E SLICE
let od = v(piep) - v(pien)
let phasee = vector(129)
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
  let phasee[k] = 360*(cycles - floor(cycles))
  let k = k + 1
end

let failed = failed + faileddata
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

* QUADRATURE
let lag = phasee[0,127] - phased[0,127]
let lag = lag - 360*floor(lag/360)
let quadrature = vecmax(abs(lag - 90))
let lagmean = mean(lag)

* OUTPUT LEVELS AND EDGE RATE AT CODES 0 AND 16
let od = v(pidp) - v(pidn)
meas tran outhigh max v(pidp) from=875p to=1000p
meas tran outlow min v(pidp) from=875p to=1000p
let tdz = start + 16*window + 1*period
meas tran outhigh16 max v(pidp) from=$&tdz to=$&tdz+125p
meas tran outlow16 min v(pidp) from=$&tdz to=$&tdz+125p
meas tran tz0 when od=0 rise=1 td=875p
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
meas tran ipi avg i(vpi) from=1000p to=33250p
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
echo quadrature_error_deg = $&quadrature
echo quadrature_mean_deg = $&lagmean
let k = 0
while k < 128
  let ph = unwrapped[k]
  let er = error[k]
  echo code $&k phase $&ph error $&er
  let k = k + 1
end
.endc
.end
