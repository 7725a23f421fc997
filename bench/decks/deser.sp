nikso_deser: hand-over of the four streams to CK2G from power-up, every word checked, with the clock tree of the slice

.param cm={vdd-0.13} amp=0.07 lagd=58p lage=73p release=2.5n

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
* Clock buffers, divider and deserialisers start from a 100 ps supply ramp.
VDDC VDDC 0 pwl(0 0 100p {vdd})
VDDX VDDX 0 pwl(0 0 100p {vdd})
VDDV VDDV 0 pwl(0 0 100p {vdd})
VDDL VDDL 0 {vdd}

* RECOVERED CLOCKS
* Interpolator outputs as sines behind 700 ohm and 45 fF, the edge pair 90 degrees late.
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
XCKD IDP IDN CKD CKDB VDDC 0 nikso_clkbuf
XCKE IEP IEN CKE CKEB VDDC 0 nikso_clkbuf

* SAMPLER CLOCK PINS AND DUMMIES
* The samplers appear as their clock-pin fins (24 PMOS, 10 NMOS), the dummies as in the slice.
XSDE CKDB VDDL 0 sampler_pin
XSEE CKEB VDDL 0 sampler_pin
XSDO CKD VDDL 0 sampler_pin
XSEO CKE VDDL 0 sampler_pin
XLDD 0 CKD CKD VDDL 0 nikso_clkload
XLDB CKDB 0 CKDB VDDL 0 nikso_clkload
XLE CKE CKE 0 VDDL 0 nikso_clkload
XLEB CKEB CKEB CKEB VDDL 0 nikso_clkload
CWD1 CKD 0 {cw_sampler_clock*wire_scale}
CWD2 CKDB 0 {cw_sampler_clock*wire_scale}
CWE1 CKE 0 {cw_sampler_clock*wire_scale}
CWE2 CKEB 0 {cw_sampler_clock*wire_scale}

* DIVIDER
* CK2G also drives the code register's pulse generator (9 PMOS and 25 NMOS fins) and the logic.
VRST RSRC 0 PWL(0 0 {release} 0 {release+20p} {vdd})
RRST RSRC RSTB 1k
XDIV CKE RSTB CK2G VDDV 0 nikso_div4
XLG CK2G VDDL pins pfins=9 nfins=25
CWG CK2G 0 2f
CWK CK2G 0 {cw_ck2g*wire_scale}

* SAMPLER OUTPUTS
* Bit k of a stream leaves its latch lagd (data) or lage (edge) after its sampler fires. The
* data streams take the early end of the latch delay (hold side), the edge streams the late end.
* The EO source is the sampler's QB, which the retiming flop inverts.
VDDE SDE 0 PWL(0 {1*vdd} {125p+lagd} {1*vdd} {125p+lagd+12p} {0*vdd} {250p+lagd} {0*vdd} {250p+lagd+12p} {1*vdd} {375p+lagd} {1*vdd} {375p+lagd+12p} {0*vdd}
+ {750p+lagd} {0*vdd} {750p+lagd+12p} {1*vdd} {875p+lagd} {1*vdd} {875p+lagd+12p} {0*vdd} {1375p+lagd} {0*vdd} {1375p+lagd+12p} {1*vdd} {1625p+lagd} {1*vdd} {1625p+lagd+12p} {0*vdd}
+ {2000p+lagd} {0*vdd} {2000p+lagd+12p} {1*vdd} {2125p+lagd} {1*vdd} {2125p+lagd+12p} {0*vdd} {2625p+lagd} {0*vdd} {2625p+lagd+12p} {1*vdd} {2750p+lagd} {1*vdd} {2750p+lagd+12p} {0*vdd}
+ {3250p+lagd} {0*vdd} {3250p+lagd+12p} {1*vdd} {3500p+lagd} {1*vdd} {3500p+lagd+12p} {0*vdd} {3750p+lagd} {0*vdd} {3750p+lagd+12p} {1*vdd} {3875p+lagd} {1*vdd} {3875p+lagd+12p} {0*vdd}
+ {4250p+lagd} {0*vdd} {4250p+lagd+12p} {1*vdd} {4375p+lagd} {1*vdd} {4375p+lagd+12p} {0*vdd} {4875p+lagd} {0*vdd} {4875p+lagd+12p} {1*vdd} {5750p+lagd} {1*vdd} {5750p+lagd+12p} {0*vdd})
VDEE SEE 0 PWL(0 {0*vdd} {281.25p+lage} {0*vdd} {281.25p+lage+12p} {1*vdd} {906.25p+lage} {1*vdd} {906.25p+lage+12p} {0*vdd} {1156.25p+lage} {0*vdd} {1156.25p+lage+12p} {1*vdd}
+ {1281.25p+lage} {1*vdd} {1281.25p+lage+12p} {0*vdd} {1406.25p+lage} {0*vdd} {1406.25p+lage+12p} {1*vdd} {1531.25p+lage} {1*vdd} {1531.25p+lage+12p} {0*vdd} {1656.25p+lage} {0*vdd} {1656.25p+lage+12p} {1*vdd}
+ {1906.25p+lage} {1*vdd} {1906.25p+lage+12p} {0*vdd} {2156.25p+lage} {0*vdd} {2156.25p+lage+12p} {1*vdd} {2781.25p+lage} {1*vdd} {2781.25p+lage+12p} {0*vdd} {3031.25p+lage} {0*vdd} {3031.25p+lage+12p} {1*vdd}
+ {3281.25p+lage} {1*vdd} {3281.25p+lage+12p} {0*vdd} {3531.25p+lage} {0*vdd} {3531.25p+lage+12p} {1*vdd} {4156.25p+lage} {1*vdd} {4156.25p+lage+12p} {0*vdd} {4281.25p+lage} {0*vdd} {4281.25p+lage+12p} {1*vdd}
+ {4531.25p+lage} {1*vdd} {4531.25p+lage+12p} {0*vdd} {4781.25p+lage} {0*vdd} {4781.25p+lage+12p} {1*vdd} {4906.25p+lage} {1*vdd} {4906.25p+lage+12p} {0*vdd} {5156.25p+lage} {0*vdd} {5156.25p+lage+12p} {1*vdd}
+ {5281.25p+lage} {1*vdd} {5281.25p+lage+12p} {0*vdd} {5531.25p+lage} {0*vdd} {5531.25p+lage+12p} {1*vdd} {5906.25p+lage} {1*vdd} {5906.25p+lage+12p} {0*vdd})
VDDO SDO 0 PWL(0 {0*vdd} {187.5p+lagd} {0*vdd} {187.5p+lagd+12p} {1*vdd} {562.5p+lagd} {1*vdd} {562.5p+lagd+12p} {0*vdd} {687.5p+lagd} {0*vdd} {687.5p+lagd+12p} {1*vdd}
+ {1312.5p+lagd} {1*vdd} {1312.5p+lagd+12p} {0*vdd} {2312.5p+lagd} {0*vdd} {2312.5p+lagd+12p} {1*vdd} {2437.5p+lagd} {1*vdd} {2437.5p+lagd+12p} {0*vdd} {2562.5p+lagd} {0*vdd} {2562.5p+lagd+12p} {1*vdd}
+ {2812.5p+lagd} {1*vdd} {2812.5p+lagd+12p} {0*vdd} {3062.5p+lagd} {0*vdd} {3062.5p+lagd+12p} {1*vdd} {3437.5p+lagd} {1*vdd} {3437.5p+lagd+12p} {0*vdd} {3687.5p+lagd} {0*vdd} {3687.5p+lagd+12p} {1*vdd}
+ {4312.5p+lagd} {1*vdd} {4312.5p+lagd+12p} {0*vdd} {4437.5p+lagd} {0*vdd} {4437.5p+lagd+12p} {1*vdd} {4687.5p+lagd} {1*vdd} {4687.5p+lagd+12p} {0*vdd} {5187.5p+lagd} {0*vdd} {5187.5p+lagd+12p} {1*vdd}
+ {5312.5p+lagd} {1*vdd} {5312.5p+lagd+12p} {0*vdd} {5562.5p+lagd} {0*vdd} {5562.5p+lagd+12p} {1*vdd} {5687.5p+lagd} {1*vdd} {5687.5p+lagd+12p} {0*vdd})
VDEO SEO 0 PWL(0 {1*vdd} {343.75p+lage} {1*vdd} {343.75p+lage+12p} {0*vdd} {468.75p+lage} {0*vdd} {468.75p+lage+12p} {1*vdd} {843.75p+lage} {1*vdd} {843.75p+lage+12p} {0*vdd}
+ {968.75p+lage} {0*vdd} {968.75p+lage+12p} {1*vdd} {1093.75p+lage} {1*vdd} {1093.75p+lage+12p} {0*vdd} {1593.75p+lage} {0*vdd} {1593.75p+lage+12p} {1*vdd} {1843.75p+lage} {1*vdd} {1843.75p+lage+12p} {0*vdd}
+ {2468.75p+lage} {0*vdd} {2468.75p+lage+12p} {1*vdd} {2843.75p+lage} {1*vdd} {2843.75p+lage+12p} {0*vdd} {3218.75p+lage} {0*vdd} {3218.75p+lage+12p} {1*vdd} {3593.75p+lage} {1*vdd} {3593.75p+lage+12p} {0*vdd}
+ {3718.75p+lage} {0*vdd} {3718.75p+lage+12p} {1*vdd} {3968.75p+lage} {1*vdd} {3968.75p+lage+12p} {0*vdd} {4093.75p+lage} {0*vdd} {4093.75p+lage+12p} {1*vdd} {4218.75p+lage} {1*vdd} {4218.75p+lage+12p} {0*vdd}
+ {4468.75p+lage} {0*vdd} {4468.75p+lage+12p} {1*vdd} {4593.75p+lage} {1*vdd} {4593.75p+lage+12p} {0*vdd} {4718.75p+lage} {0*vdd} {4718.75p+lage+12p} {1*vdd} {4843.75p+lage} {1*vdd} {4843.75p+lage+12p} {0*vdd}
+ {4968.75p+lage} {0*vdd} {4968.75p+lage+12p} {1*vdd} {5343.75p+lage} {1*vdd} {5343.75p+lage+12p} {0*vdd} {5468.75p+lage} {0*vdd} {5468.75p+lage+12p} {1*vdd} {5718.75p+lage} {1*vdd} {5718.75p+lage+12p} {0*vdd}
+ {5968.75p+lage} {0*vdd} {5968.75p+lage+12p} {1*vdd})
RDE SDE DDE 300
RDO SDO DDO 300
REE SEE DEE 300
REO SEO DEO 300
CDE DDE 0 0.5f
CDO DDO 0 0.5f
CEE DEE 0 0.5f
CEO DEO 0 0.5f

* RETIMING AND DESERIALISERS
XRET DEO CKDB EOR VDDX 0 nikso_retime
CWR EOR 0 {cw_sampler_output*wire_scale}
XDE DDE CKD CK2G Q0_DE Q1_DE Q2_DE Q3_DE VDDX 0 nikso_deser
XEE DEE CKD CK2G Q0_EE Q1_EE Q2_EE Q3_EE VDDX 0 nikso_deser
XDO DDO CKD CK2G Q0_DO Q1_DO Q2_DO Q3_DO VDDX 0 nikso_deser
XEO EOR CKD CK2G Q0_EO Q1_EO Q2_EO Q3_EO VDDX 0 nikso_deser
CQ0DE Q0_DE 0 1f
CQ1DE Q1_DE 0 1f
CQ2DE Q2_DE 0 1f
CQ3DE Q3_DE 0 1f
CQ0EE Q0_EE 0 1f
CQ1EE Q1_EE 0 1f
CQ2EE Q2_EE 0 1f
CQ3EE Q3_EE 0 1f
CQ0DO Q0_DO 0 1f
CQ1DO Q1_DO 0 1f
CQ2DO Q2_DO 0 1f
CQ3DO Q3_DO 0 1f
CQ0EO Q0_EO 0 1f
CQ1EO Q1_EO 0 1f
CQ2EO Q2_EO 0 1f
CQ3EO Q3_EO 0 1f

.control
* SENT BITS
compose bits_de values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1 1 1 1 1 1 1 0 0
compose bits_ee values 0 0 1 1 1 1 1 0 0 1 0 1 0 1 1 0 0 1 1 1 1 1 0 0 1 1 0 0 1 1 1 1 1 0 1 1 0 0 1 0 0 1 0 0 1 1 1 0
compose bits_do values 0 1 1 1 0 1 1 1 1 1 0 0 0 0 0 0 0 0 1 0 1 1 0 0 1 1 1 0 0 1 1 1 1 1 0 1 1 0 0 0 0 1 0 0 1 0 0 0
compose bits_eo values 0 0 1 0 0 0 1 0 1 1 1 1 0 0 1 1 1 1 1 0 0 0 1 1 1 0 0 0 1 0 0 1 0 1 1 0 1 0 1 0 0 0 1 0 0 1 1 0

* DATA CLOCK DELAY
* CKD rises one buffer delay after each multiple of 125 ps.
tran 1p 3n
let supply = v(vddl)[0]
let half = supply/2
meas tran t_ck when v(ckd)=half rise=1 td=2.5n
let clock_delay = t_ck - 125p*floor(t_ck/125p)
echo "data_clock_delay = $&clock_delay"
let lagd = clock_delay + 30p
let lage = clock_delay + 45p
alterparam lagd = $&lagd
alterparam lage = $&lage
set lagd = $&lagd
set lage = $&lage

* WORDS
reset
tran 1p 6n
let supply = v(vddl)[0]
let half = supply/2
let lagd = $lagd
let lage = $lage
let word_errors = 0
let words = 0
let setup_slack = 1
let hold_slack = 1
let q_delay_max = 0
let ck2g_lead_min = 1
let ck2g_lead_max = 0
meas tran tg when v(ck2g)=half rise=1 td=3.4n
while tg lt 5.5n
  let window = tg - 125p
  meas tran te when v(ckd)=half rise=1 td=$&window
  meas tran te2 when v(ckd)=half rise=1 td=$&tg
  if tg - te lt ck2g_lead_min
    let ck2g_lead_min = tg - te
  end
  if tg - te gt ck2g_lead_max
    let ck2g_lead_max = tg - te
  end
  let ts = tg + 250p
  let quarter = 0
  foreach stream de ee do eo
    let lag = lagd
    let tc = te
    if quarter eq 1
      let lag = lage
    end
    if quarter eq 3
      let lag = lage
      let tc = te - 62.5p
    end

    * compare the word with the four bits shifted in up to the last CKD edge
    let k = floor((tc - quarter*31.25p - lag)/125p)
    let sent = bits_$stream
    meas tran v0 find v(q0_$stream) at=$&ts
    meas tran v1 find v(q1_$stream) at=$&ts
    meas tran v2 find v(q2_$stream) at=$&ts
    meas tran v3 find v(q3_$stream) at=$&ts
    let wrong = ((v0 gt half) ne sent[k-3]) + ((v1 gt half) ne sent[k-2])
    let wrong = wrong + ((v2 gt half) ne sent[k-1]) + ((v3 gt half) ne sent[k])
    if wrong gt 0
      let word_errors = word_errors + 1
    end
    let words = words + 1

    * hand-over: shift-register moves on the CKD edge before CK2G (setup) and after it (hold)
    let j = 1
    let tpre = te - 5p
    foreach node s1 s2 s3 s4
      if sent[k-j+1] ne sent[k-j]
        meas tran tu when v(x{$stream}.{$node})=half cross=1 td=$&tpre
        if tg - tu lt setup_slack
          let setup_slack = tg - tu
        end
      end
      if sent[k-j+2] ne sent[k-j+1]
        meas tran tu when v(x{$stream}.{$node})=half cross=1 td=$&tg
        if tu - tg lt hold_slack
          let hold_slack = tu - tg
        end
      end
      let j = j + 1
    end

    * CK2G to output, on bits that change
    let j = 0
    foreach bit 0 1 2 3
      if k gt 6
        if sent[k-3+j] ne sent[k-7+j]
          meas tran tq when v(q{$bit}_$stream)=half cross=1 td=$&tg
          if tq - tg gt q_delay_max
            let q_delay_max = tq - tg
          end
        end
      end
      let j = j + 1
    end
    let quarter = quarter + 1
  end
  let tnext = tg + 10p
  meas tran tg when v(ck2g)=half rise=1 td=$&tnext
end
echo "word_errors = $&word_errors"
echo "words_checked = $&words"
let setup_slack = setup_slack*1e12
let hold_slack = hold_slack*1e12
let ck2g_lead_min = ck2g_lead_min*1e12
let ck2g_lead_max = ck2g_lead_max*1e12
let q_delay_max = q_delay_max*1e12
echo "handover_setup_ps = $&setup_slack"
echo "handover_hold_ps = $&hold_slack"
echo "ck2g_after_ckd_min_ps = $&ck2g_lead_min"
echo "ck2g_after_ckd_max_ps = $&ck2g_lead_max"
echo "ck2g_to_q_max_ps = $&q_delay_max"

* SAMPLER FIRING EDGES AND DUTY WITH THE SLICE'S LOADS
let period = 125p
meas tran fde when v(ckdb)=half fall=1 td=5n
meas tran fee when v(ckeb)=half fall=1 td=$&fde
meas tran fdo when v(ckd)=half fall=1 td=$&fde
meas tran feo when v(cke)=half fall=1 td=$&fde
meas tran fde2 when v(ckdb)=half fall=2 td=5n
let q1 = 360*(fee - fde)/period - 90
let q2 = 360*(fdo - fee)/period - 90
let q3 = 360*(feo - fdo)/period - 90
let q4 = 360*(fde2 - feo)/period - 90
echo "quadrature_de_ee_deg = $&q1"
echo "quadrature_ee_do_deg = $&q2"
echo "quadrature_do_eo_deg = $&q3"
echo "quadrature_eo_de_deg = $&q4"
foreach net ckd ckdb cke ckeb
  meas tran tr when v($net)=half rise=1 td=5n
  meas tran tf when v($net)=half fall=1 td=$&tr
  meas tran tr4 when v($net)=half rise=5 td=5n
  let duty = 100*(tf - tr)/((tr4 - tr)/4)
  echo "duty_{$net}_pct = $&duty"
end

meas tran ideser avg i(vddx) from=4n to=5.5n
meas tran idiv avg i(vddv) from=4n to=5.5n
let deser_power_uw = -1e6*supply*ideser/4
let div_power_uw = -1e6*supply*idiv
echo "deser_power_uw = $&deser_power_uw"
echo "div_power_uw = $&div_power_uw"
.endc
.end
