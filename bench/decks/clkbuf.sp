nikso_clkbuf: duty, CK/CKB skew, delay and power of the data and edge clock buffers

.param cm=0.5 amp=0.09

* TSPC nodes float while a clock rests at a rail, so the operating point needs a shunt.
.options rshunt=1e9

* SUPPLIES
VDDD VDDD 0 {vdd}
VDDE VDDE 0 {vdd}
VDDL VDDL 0 {vdd}

* INTERPOLATOR OUTPUTS
* Anti-phase sine waves through the interpolator's 500 ohm loads, edge pair 90 degrees late
VSDP SDP 0 SIN({cm} {amp} 8G 0 0 0)
VSDN SDN 0 SIN({cm} {amp} 8G 0 0 180)
VSEP SEP 0 SIN({cm} {amp} 8G 0 0 -90)
VSEN SEN 0 SIN({cm} {amp} 8G 0 0 90)
RSDP SDP IDP 500
RSDN SDN IDN 500
RSEP SEP IEP 500
RSEN SEN IEN 500
CIDP IDP 0 2f
CIDN IDN 0 2f
CIEP IEP 0 2f
CIEN IEN 0 2f

* BUFFERS
XDATA IDP IDN CKD CKDB VDDD 0 nikso_clkbuf
XEDGE IEP IEN CKE CKEB VDDE 0 nikso_clkbuf

* LOADS
* A sampler clock pin is 24 PMOS and 10 NMOS fins, two deserialisers' shift clocks 8 and 12.
* The edge CK carries the real divider.
NLDP1 LD1 CKD VDDL VDDL pmos_lvt l=21n nfin=32
NLDN1 LD1 CKD 0 0 nmos_lvt l=21n nfin=22
NLDP2 LD2 CKDB VDDL VDDL pmos_lvt l=21n nfin=32
NLDN2 LD2 CKDB 0 0 nmos_lvt l=21n nfin=22
NLEP1 LE1 CKE VDDL VDDL pmos_lvt l=21n nfin=24
NLEN1 LE1 CKE 0 0 nmos_lvt l=21n nfin=10
NLEP2 LE2 CKEB VDDL VDDL pmos_lvt l=21n nfin=24
NLEN2 LE2 CKEB 0 0 nmos_lvt l=21n nfin=10
CLD1 LD1 0 1f
CLD2 LD2 0 1f
CLE1 LE1 0 1f
CLE2 LE2 0 1f
XDIV CKE VDDL CK2G VDDL 0 nikso_div4
CLK2G CK2G 0 15f
CWD1 CKD 0 0.5f
CWD2 CKDB 0 0.5f
CWE1 CKE 0 0.5f
CWE2 CKEB 0 0.5f

EDD DD 0 IDP IDN 1
EDE DE 0 IEP IEN 1

.control
tran 0.2p 3n
let supply = v(vddd)[0]
let half = supply/2
let period = 125p
* data buffer, from the tenth input crossing on
meas tran td_in when v(dd)=0 rise=1 td=1.25n
meas tran td_ck_r when v(ckd)=half rise=1 td=$&td_in
meas tran td_ck_f when v(ckd)=half fall=1 td=$&td_ck_r
meas tran td_ckb_f when v(ckdb)=half fall=1 td=$&td_in
meas tran td_ckb_r when v(ckdb)=half rise=1 td=$&td_ck_r
meas tran td_ck_r4 when v(ckd)=half rise=5 td=$&td_in
let data_delay = td_ck_r - td_in
let data_duty = 100*(td_ck_f - td_ck_r)/period
let data_skew_r = td_ck_r - td_ckb_f
let data_skew_f = td_ck_f - td_ckb_r
let data_period = (td_ck_r4 - td_ck_r)/4
* edge buffer
meas tran te_in when v(de)=0 rise=1 td=1.25n
meas tran te_ck_r when v(cke)=half rise=1 td=$&te_in
meas tran te_ck_f when v(cke)=half fall=1 td=$&te_ck_r
meas tran te_ckb_f when v(ckeb)=half fall=1 td=$&te_in
meas tran te_ckb_r when v(ckeb)=half rise=1 td=$&te_ck_r
let edge_delay = te_ck_r - te_in
let edge_duty = 100*(te_ck_f - te_ck_r)/period
let edge_skew_r = te_ck_r - te_ckb_f
let edge_skew_f = te_ck_f - te_ckb_r
meas tran idata avg i(vddd) from=1.5n to=2.5n
meas tran iedge avg i(vdde) from=1.5n to=2.5n
let power_mw = -1000*supply*(idata + iedge)
meas tran rise_d trig v(ckd) val=0.2*supply rise=12 targ v(ckd) val=0.8*supply rise=12
print rise_d data_period data_delay data_duty data_skew_r data_skew_f edge_delay edge_duty edge_skew_r edge_skew_f power_mw
.endc
.end
