nikso_div4: reset, CK2G edge count, first edge after reset, duty and delay from CK

.param cm={vdd-0.13} amp=0.07 release=2.5n

* TSPC nodes float while a clock rests at a rail, so the operating point needs a shunt.
.options rshunt=1e9

* CLOCK PIN LOADS
.subckt sampler_pin CK VDD GND
NLP VDD CK VDD VDD pmos_lvt l=21n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim} pdej={24*fin_perim}
NLN GND CK GND GND nmos_lvt l=21n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim} pdej={10*fin_perim}
.ends sampler_pin
.subckt pins CK VDD pfins=1 nfins=1
NLP VDD CK VDD VDD pmos_lvt l=21n nfin={pfins} asej={pfins*fin_area} adej={pfins*fin_area} psej={pfins*fin_perim} pdej={pfins*fin_perim}
NLN 0 CK 0 0 nmos_lvt l=21n nfin={nfins} asej={nfins*fin_area} adej={nfins*fin_area} psej={nfins*fin_perim} pdej={nfins*fin_perim}
.ends pins

* SUPPLIES
* Buffer and divider start from a 100 ps supply ramp, and RSTB is low from the start.
VDDB VDDB 0 pwl(0 0 100p {vdd})
VDDV VDDV 0 pwl(0 0 100p {vdd})
VDDL VDDL 0 {vdd}

* EDGE CLOCK
* Interpolator outputs as sines behind 700 ohm and 45 fF, the sampler pin and the dummy as in
* the slice.
VSEP SEP 0 SIN({cm} {amp} 8G 0 0 -90)
VSEN SEN 0 SIN({cm} {amp} 8G 0 0 90)
RSEP SEP IEP {700*rscale}
RSEN SEN IEN {700*rscale}
CIEP IEP 0 {45f*cscale}
CIEN IEN 0 {45f*cscale}
XEDGE IEP IEN CKE CKEB VDDB 0 nikso_clkbuf
XSEO CKE VDDL 0 sampler_pin
XSEE CKEB VDDL 0 sampler_pin
XLE CKE CKE 0 VDDL 0 nikso_clkload
XLEB CKEB CKEB CKEB VDDL 0 nikso_clkload
CWE1 CKE 0 {cw_sampler_clock*wire_scale}
CWE2 CKEB 0 {cw_sampler_clock*wire_scale}

* RESET FROM THE LOGIC
VRST RSRC 0 PWL(0 0 {release} 0 {release+20p} {vdd})
RRST RSRC RSTB 200
CRST RSTB 0 1f

* DIVIDER AND ITS LOAD
* 16 deserialiser output flops (2 PMOS and 3 NMOS clock fins each) and the code register's
* pulse generator (9 and 25)
XDIV CKE RSTB CK2G VDDV 0 nikso_div4
XLG CK2G VDDL pins pfins=41 nfins=73
CWK CK2G 0 {cw_ck2g*wire_scale}
CWG CK2G 0 2f

.control
let cycles = 8
let runs = 0
let early = 1000
let late = 0
let worst_ck2g_reset = 0
let worst_runt = 0
let slips = 0
while runs lt cycles
  let release = 2.5n + runs*125p/cycles
  alterparam release = $&release
  reset
  tran 1p 5.1n
  let supply = v(vddl)[0]
  let half = supply/2
  meas tran t_rel when v(rstb)=half rise=1
  meas tran t_first when v(ck2g)=half rise=1
  meas tran t_edge when v(cke)=half rise=1 td=$&t_rel
  meas tran high_in_reset max v(ck2g) from=0.2n to=$&t_rel
  if high_in_reset gt worst_ck2g_reset
    let worst_ck2g_reset = high_in_reset
  end

  * CK edges from the release to the first CK2G rise
  let edges = 0
  let t = t_edge
  while t lt t_first
    let edges = edges + 1
    meas tran t_next when v(cke)=half rise=1 td=$&t
    let t = t_next + 1p
  end
  if edges lt early
    let early = edges
  end
  if edges gt late
    let late = edges
  end

  * a runt crosses the low threshold without reaching the high one
  meas tran t_low when v(ck2g)=0.15*supply rise=3
  meas tran t_high when v(ck2g)=0.85*supply rise=3
  let runt = abs(t_high - t_low)
  if runt gt worst_runt
    let worst_runt = runt
  end

  * every later word clock period is four CK periods
  foreach n 2 3
    let n1 = $n + 1
    meas tran tp1 when v(ck2g)=half rise=$n
    meas tran tp2 when v(ck2g)=half rise=$&n1
    if abs(tp2 - tp1 - 500p) gt 5p
      let slips = slips + 1
    end
  end
  let runs = runs + 1
end
echo "first_edge_min = $&early"
echo "first_edge_max = $&late"
echo "ck2g_in_reset_max = $&worst_ck2g_reset"
echo "runt_spread = $&worst_runt"
echo "ck2g_slips = $&slips"

* delay, duty and power on the last run
meas tran tg_r when v(ck2g)=half rise=2
meas tran tg_f when v(ck2g)=half fall=1 td=$&tg_r
meas tran tg_r2 when v(ck2g)=half rise=3
let ck2g_period = tg_r2 - tg_r
let ck2g_duty = 100*(tg_f - tg_r)/ck2g_period
let window = tg_r - 60p
meas tran tk_r when v(cke)=half rise=1 td=$&window
let div_delay = tg_r - tk_r
let window = tg_f - 60p
meas tran tk_f when v(cke)=half rise=1 td=$&window
let div_delay_fall = tg_f - tk_f
meas tran g_rise trig v(ck2g) val=0.2*supply rise=2 targ v(ck2g) val=0.8*supply rise=2
meas tran idiv avg i(vddv) from=3.5n to=4.5n
let div_power_uw = -1e6*supply*idiv
print ck2g_period ck2g_duty div_delay div_delay_fall g_rise div_power_uw
.endc
.end
