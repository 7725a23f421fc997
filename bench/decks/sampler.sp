NIKSO sampler decision time and power

.param cmmv=250 vdmv=5
.param cm={cmmv*1m} vd={vdmv*1m}

* SUPPLIES
VDDS vdd 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0

* CLOCK FROM A CMOS CHAIN
.subckt ckchain A Y VDD VSS
NP1 M A VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NN1 M A VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NP2 Y M VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NN2 Y M VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
CM M VSS 0.3f
.ends ckchain
VCK ck0 0 PULSE(0 {vdd} 0 12p 12p 50.5p 125p)
XCK ck0 clk vddc vss ckchain

* INPUT THROUGH THE GAIN STAGE LOAD RESISTANCE
* The difference alternates each period, so Q toggles every decision. A case with wrong
* decisions prints 999 ps as its decision time.
VIP sp 0 PULSE({cm-vd/2} {cm+vd/2} 20p 10p 10p 115p 250p)
VIN sn 0 PULSE({cm+vd/2} {cm-vd/2} 20p 10p 10p 115p 250p)
RSP sp inp 1.5k
RSN sn inn 1.5k
CSP inp vss 1f
CSN inn vss 1f

* TRIM AT CODE 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0

* SAMPLER AND FLOP LOAD
XS inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss nikso_sampler
CQ q vss 0.3f

.control
set noaskquit
foreach cmmv 150 250 300 350
  foreach vdmv 5 50
    alterparam cmmv = $cmmv
    alterparam vdmv = $vdmv
    reset
    tran 0.25p 1000p
    let half = 0.5*v(vdd)[0]
    meas tran ivdd avg i(vdds) from=300p to=800p
    let wrong = 0
    foreach k 1 2 3 4 5 6
      let tk = 188e-12 + $k*125e-12
      meas tran qk find v(q) at=$&tk
      let expect = half*(1 + (-1)^$k)
      let wrong = wrong + (abs(qk - expect) gt half)
    end
    let tdr = 999e-12
    let tdf = 999e-12
    if wrong eq 0
      meas tran tdr trig v(clk) val=$&half fall=1 td=300p targ v(q) val=$&half rise=1 td=300p
      meas tran tdf trig v(clk) val=$&half fall=1 td=430p targ v(q) val=$&half fall=1 td=430p
    end
    let pwr = -ivdd*v(vdd)[0]*1e6
    echo "tdec_rise_{$vdmv}mv_cm{$cmmv} = $&tdr"
    echo "tdec_fall_{$vdmv}mv_cm{$cmmv} = $&tdf"
    echo "power_uw_{$vdmv}mv_cm{$cmmv} = $&pwr"
    echo "wrong_{$vdmv}mv_cm{$cmmv} = $&wrong"
  end
end
let high = 0.8*v(vdd)[0]
let low = 0.2*v(vdd)[0]
meas tran ckfall trig v(clk) val=$&high fall=3 targ v(clk) val=$&low fall=3
meas tran ckrise trig v(clk) val=$&low rise=3 targ v(clk) val=$&high rise=3
echo "clk_fall_20_80 = $&ckfall"
echo "clk_rise_20_80 = $&ckrise"
.endc
.end
