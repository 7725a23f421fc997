NIKSO samplers for the model: offset, trim step, decision time and aperture

.param cm=0.25 pre=0.025

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK FROM A CMOS CHAIN
* Every sampler has its own chain. The clock starts high, so the operating point is the
* reset state, and it falls at about 45 ps and 170 ps.
.subckt ckchain A Y VDD VSS
NP1 M A VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NN1 M A VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}
NP2 Y M VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NN2 Y M VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
CM M VSS 0.3f
.ends ckchain
vck ck0 0 pulse({vdd} 0 40p 12p 12p 50.5p 125p)

* TWO SAMPLERS, EACH ON ITS OWN INPUT AND TRIM
* All four samplers of the slice are this one cell with nominal devices, so their offset is
* one systematic figure. Sampler a is searched at trim 0 and +16, sampler b at 0 and -16.
* The input comes through the gain stage's load resistance.
.subckt stream SP SN CK0 VDDC VDDS T0 T1 T2 T3 T4 T5
XCK CK0 CLK VDDC 0 ckchain
RSP SP INP {0.9k*rscale}
RSN SN INN {0.9k*rscale}
CSP INP 0 {1f*cscale}
CSN INN 0 {1f*cscale}
XS INP INN CLK Q QB T0 T1 T2 T3 T4 T5 VDDS 0 nikso_sampler
CQ Q 0 0.3f
CQB QB 0 0.3f
.ends stream

* INPUTS
* The sources vs* add a preset decision at +50 mV before 130 ps, so that every decision
* starts from Q high; vc* set the input that the decision at 170 ps sees.
vcpa cpa 0 {cm}
vcna cna 0 {cm}
vspa spa cpa pwl(0 {pre} 130p {pre} 140p 0)
vsna sna cna pwl(0 {-pre} 130p {-pre} 140p 0)
vcpb cpb 0 {cm}
vcnb cnb 0 {cm}
vspb spb cpb pwl(0 {pre} 130p {pre} 140p 0)
vsnb snb cnb pwl(0 {-pre} 130p {-pre} 140p 0)

* TRIM
vta4 ta4 0 0
vtb4 tb4 0 0
vtb5 tb5 0 0
xa spa sna ck0 vddc vdd 0 0 0 0 ta4 0 stream
xb spb snb ck0 vddc vdd 0 0 0 0 tb4 tb5 stream

.control
set noaskquit
* 0.5 ps steps gave the trips of 0.25 ps steps at tt.
tran 0.5p 225p
let supply = v(vdd)[0]
let common = v(cpa)[0]
set supply = "$&supply"
set cms = "$&common"
destroy all

* OFFSET AT CODE 0, THEN THE TRIM AT +16 AND -16
* Each bisection step is one decision of both samplers, read from the sign of OB - OA just
* before the clock rises. Ten steps from +-100 mV resolve 0.2 mV.
foreach pass 0 16
  if $pass eq 16
    alter vta4 dc = $supply
    alter vtb5 dc = $supply
    alter vtb4 dc = $supply
  end
  setplot const
  let lo_a = -0.1
  let hi_a = 0.1
  let lo_b = -0.1
  let hi_b = 0.1
  repeat 10
    setplot const
    let mid_a = (lo_a + hi_a) / 2
    let mid_b = (lo_b + hi_b) / 2
    let vpa = $cms + mid_a / 2
    let vna = $cms - mid_a / 2
    let vpb = $cms + mid_b / 2
    let vnb = $cms - mid_b / 2
    alter vcpa dc = $&vpa
    alter vcna dc = $&vna
    alter vcpb dc = $&vpb
    alter vcnb dc = $&vnb
    tran 0.5p 225p
    let split_a = v(xa.xs.ob) - v(xa.xs.oa)
    let split_b = v(xb.xs.ob) - v(xb.xs.oa)
    meas tran decided_a find split_a at=224p
    meas tran decided_b find split_b at=224p
    set decided_a = "$&decided_a"
    set decided_b = "$&decided_b"
    destroy all
    setplot const
    if $decided_a gt 0
      let hi_a = mid_a
    else
      let lo_a = mid_a
    end
    if $decided_b gt 0
      let hi_b = mid_b
    else
      let lo_b = mid_b
    end
  end
  let trip_a = (lo_a + hi_a) / 2
  let trip_b = (lo_b + hi_b) / 2
  echo "samp_trip_a_code{$pass} = $&trip_a"
  echo "samp_trip_b_code{$pass} = $&trip_b"
end
echo "samp_done = 1"
.endc
.end
