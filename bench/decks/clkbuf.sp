nikso_clkbuf: stopping swing, start-up, duty and quadrature of the data and edge clock buffers

.param cm={vdd-0.13} amp=0.1

* TSPC-like loads float while a clock rests at a rail, so the operating point needs a shunt.
.options rshunt=1e9 method=gear

* SUPPLIES
* The buffer supply ramps from 0 V in 100 ps, so every run is a start-up.
VDDB VDDB 0 pwl(0 0 100p {vdd})
VDDL VDDL 0 {vdd}

* INTERPOLATOR OUTPUTS
* Sine sources behind the interpolator's 700 ohm loads and 45 fF filter caps, the edge
* pair 90 degrees late. The swing is measured at the buffer inputs.
VSDP SDP 0 SIN({cm} {amp} 8G 0 0 0)
VSDN SDN 0 SIN({cm} {amp} 8G 0 0 180)
VSEP SEP 0 SIN({cm} {amp} 8G 0 0 -90)
VSEN SEN 0 SIN({cm} {amp} 8G 0 0 90)
RSDP SDP IDP {700*rscale}
RSDN SDN IDN {700*rscale}
RSEP SEP IEP {700*rscale}
RSEN SEN IEN {700*rscale}
CIDP IDP 0 {45f*cscale}
CIDN IDN 0 {45f*cscale}
CIEP IEP 0 {45f*cscale}
CIEN IEN 0 {45f*cscale}
CWDP IDP 0 {cw_pi_output*wire_scale}
CWDN IDN 0 {cw_pi_output*wire_scale}
CWEP IEP 0 {cw_pi_output*wire_scale}
CWEN IEN 0 {cw_pi_output*wire_scale}

* BUFFERS
XDATA IDP IDN CKD CKDB VDDB 0 nikso_clkbuf
XEDGE IEP IEN CKE CKEB VDDB 0 nikso_clkbuf

* LOADS
* Every phase carries one sampler clock pin (24 PMOS and 10 NMOS fins) and the clock pins
* of 16 TSPC flops or their dummy (32 and 48 fins).
.subckt phase_load CK VDD
NLP LD CK VDD VDD pmos_lvt l=21n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_perim} pdej={56*fin_perim}
NLN LD CK 0 0 nmos_lvt l=21n nfin=58 asej={58*fin_area} adej={58*fin_area} psej={58*fin_perim} pdej={58*fin_perim}
CLD LD 0 1f
CW CK 0 {cw_sampler_clock*wire_scale}
.ends phase_load
XLD1 CKD VDDL phase_load
XLD2 CKDB VDDL phase_load
XLE1 CKE VDDL phase_load
XLE2 CKEB VDDL phase_load

BDIN DIN 0 V=v(idp)-v(idn)

.control
* Accumulators live in the constant plot, where every later run can reach them.
let duty_err = 0
let quad_err = 0
set amps = ( 0.05 0.01 0.007 0.005 0.0035 0.0025 0.0018 0.0013 0.0009 0.0006 0.0004 )
let running_min = 1
let stopped_max = 0
let start_worst = 0
foreach a $amps
  alterparam amp = $a
  reset
  tran 2p 4n
  let supply = v(vddl)[0]
  let half = supply/2
  meas tran inmax max v(din) from=3n to=4n
  meas tran inmin min v(din) from=3n to=4n
  let swing = inmax - inmin
  meas tran ckmax max v(ckd) from=3n to=4n
  meas tran ckmin min v(ckd) from=3n to=4n
  meas tran ekmax max v(cke) from=3n to=4n
  meas tran ekmin min v(cke) from=3n to=4n
  let running = (ckmax - ckmin gt 0.8*supply) & (ekmax - ekmin gt 0.8*supply)
  if running
    if swing lt running_min
      let running_min = swing
    end

    * start-up: first CKD rise from which the period holds
    let k = 1
    let t_start = 4n
    while k lt 24
      let k1 = k + 1
      let k4 = k + 4
      meas tran ta when v(ckd)=half rise=$&k
      meas tran tb when v(ckd)=half rise=$&k4
      if abs(tb - ta - 500p) lt 5p
        let t_start = ta
        let k = 24
      end
      let k = k + 1
    end
    if t_start gt start_worst
      let start_worst = t_start
    end
  else
    if swing gt stopped_max
      let stopped_max = swing
    end
  end
  echo "amp $a swing $&swing running $&running"
end
echo "stopped_swing_max_vppd = $&stopped_max"
echo "running_swing_min_vppd = $&running_min"
let start_ns = start_worst*1e9
echo "start_time_max_ns = $&start_ns"

* DUTY AND QUADRATURE
* From the smallest interpolator swing (about 0.2 Vppd at mid-quadrant codes at ss_cold) up
* to three times it.
foreach a 0.035 0.07 0.2
alterparam amp = $a
reset
tran 0.5p 4n
let supply = v(vddl)[0]
let half = supply/2
meas tran inmax max v(din) from=3n to=4n
meas tran inmin min v(din) from=3n to=4n
let swing = inmax - inmin
let period = 125p
meas tran tdr when v(ckd)=half rise=1 td=3n
meas tran tdf when v(ckd)=half fall=1 td=$&tdr
meas tran tdr2 when v(ckd)=half rise=5 td=3n
meas tran tbr when v(ckdb)=half rise=1 td=3n
meas tran tbf when v(ckdb)=half fall=1 td=$&tbr
meas tran tbr2 when v(ckdb)=half rise=5 td=3n
meas tran ter when v(cke)=half rise=1 td=3n
meas tran tef when v(cke)=half fall=1 td=$&ter
meas tran ter2 when v(cke)=half rise=5 td=3n
meas tran tgr when v(ckeb)=half rise=1 td=3n
meas tran tgf when v(ckeb)=half fall=1 td=$&tgr
meas tran tgr2 when v(ckeb)=half rise=5 td=3n
let duty_ckd = 100*(tdf - tdr)/((tdr2 - tdr)/4)
let duty_ckdb = 100*(tbf - tbr)/((tbr2 - tbr)/4)
let duty_cke = 100*(tef - ter)/((ter2 - ter)/4)
let duty_ckeb = 100*(tgf - tgr)/((tgr2 - tgr)/4)
echo "swing $&swing duty ckd $&duty_ckd ckdb $&duty_ckdb cke $&duty_cke ckeb $&duty_ckeb"
foreach d $&duty_ckd $&duty_ckdb $&duty_cke $&duty_ckeb
  if abs($d - 50) gt duty_err
    let duty_err = abs($d - 50)
  end
end

* firing edges: DE on CKDB falling, EE on CKEB falling, DO on CKD falling, EO on CKE falling
meas tran fde when v(ckdb)=half fall=1 td=3n
meas tran fee when v(ckeb)=half fall=1 td=$&fde
meas tran fdo when v(ckd)=half fall=1 td=$&fde
meas tran feo when v(cke)=half fall=1 td=$&fde
meas tran fde2 when v(ckdb)=half fall=2 td=3n
let q1 = 360*(fee - fde)/period - 90
let q2 = 360*(fdo - fee)/period - 90
let q3 = 360*(feo - fdo)/period - 90
let q4 = 360*(fde2 - feo)/period - 90
echo "swing $&swing quadrature $&q1 $&q2 $&q3 $&q4"
foreach q $&q1 $&q2 $&q3 $&q4
  if abs($q) gt quad_err
    let quad_err = abs($q)
  end
end
end
echo "duty_error_max_pct = $&duty_err"
echo "quadrature_error_max_deg = $&quad_err"

* delay and power at 0.2 Vppd
alterparam amp = 0.07
reset
tran 1p 4n
let supply = v(vddl)[0]
let half = supply/2
meas tran tin when v(din)=0 rise=1 td=3n
meas tran tout when v(ckd)=half rise=1 td=$&tin
let delay_ps = (tout - tin)*1e12
echo "buffer_delay_ps = $&delay_ps"
meas tran ibuf avg i(vddb) from=3n to=4n
let power_uw = -1e6*supply*ibuf/2
echo "buffer_power_uw = $&power_uw"
.endc
.end
