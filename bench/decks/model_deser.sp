NIKSO deserialiser and retiming flop power for the model's energy budget

* TSPC nodes float while a clock rests at a rail, so the operating point needs a shunt.
.options rshunt=1e9

* SUPPLIES
vddc vddc 0 {vdd}
vddx vddx 0 {vdd}
vddr vddr 0 {vdd}

* CLOCKS FROM CMOS CHAINS
* CKD and CKDB at 8 GHz, CK2G at 2 GHz rising in the middle of a CKD period.
.subckt ckchain A Y VDD VSS
NP1 M A VDD VDD pmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NN1 M A VSS VSS nmos_lvt l=21n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim} pdej={2*fin_perim}
NP2 Y M VDD VDD pmos_lvt l=21n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim} pdej={6*fin_perim}
NN2 Y M VSS VSS nmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
CM M VSS 0.3f
.ends ckchain
vckd ckds 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
vckdb ckdbs 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)
vck2g ck2gs 0 pulse(0 {vdd} 60p 15p 15p 235p 500p)
xckd ckds ckd vddc 0 ckchain
xckdb ckdbs ckdb vddc 0 ckchain
xck2g ck2gs ck2g vddc 0 ckchain

* DATA
* The pattern 1100 changes every other bit, as a PRBS does on average.
vd d 0 pulse(0 {vdd} 30p 15p 15p 235p 500p)

* ONE DESERIALISER AND THE RETIMING FLOP
xret d ckdb dr vddr 0 nikso_retime
xdes d ckd ck2g q0 q1 q2 q3 vddx 0 nikso_deser
cq0 q0 0 1f
cq1 q1 0 1f
cq2 q2 0 1f
cq3 q3 0 1f
cdr dr 0 1f
cwq0 q0 0 {cw_slice_output*wire_scale}
cwq1 q1 0 {cw_slice_output*wire_scale}
cwq2 q2 0 {cw_slice_output*wire_scale}
cwq3 q3 0 {cw_slice_output*wire_scale}
cwdr dr 0 {cw_sampler_output*wire_scale}

.control
tran 2p 2n
meas tran current avg i(vddx) from=1n to=2n
meas tran retime avg i(vddr) from=1n to=2n
let power = -current * v(vddx)[0]
let retime_power = -retime * v(vddx)[0]
echo "power_deser_w = $&power"
echo "power_retime_w = $&retime_power"
.endc
.end
