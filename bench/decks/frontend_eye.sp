NIKSO front end: PRBS7 at 16 Gb/s from the bench driver into the samplers
.include $ROOT/bench/models/driver.sp
.include $ROOT/bench/models/channel.sp
.include $ROOT/bench/models/pads.sp
.include $ROOT/bench/models/sources.sp

* SUPPLY AND REFERENCES
* The run starts from power-up, so the bias lines charge as they do in the lane.
vdd vdd 0 PWL(0 0 100p {vdd})
xiref iref bench_iref
xen en bench_level level={vdd}
xhyst0 hyst0 bench_level level=0
xhyst1 hyst1 bench_level level={vdd}

* FAR END, CHANNEL AND PADS
* The data source and the idle release come from the run folder, where the driver script
* writes them for the pattern and start time it folds.
.include frontend_eye_data.inc
xdriver data idle txp txn bench_driver
xchannel txp txn padp padn bench_channel
xpads padp padn bench_pad

* FRONT END
xterm padp padn ct 0 nikso_term
xcomp padp padn compp compn hyst0 hyst1 0 0 0 0 0 0 0 0 nbias vdd 0 nikso_comp
xgain compp compn sampp sampn pbias vdd 0 nikso_gain
xbias iref en nbias pbias vdd 0 nikso_bias
cwct ct 0 {0.15f*wire_scale}
cwcompp compp 0 {0.15f*wire_scale}
cwcompn compn 0 {0.15f*wire_scale}
cwsampp sampp 0 {cw_sampler_input*wire_scale}
cwsampn sampn 0 {cw_sampler_input*wire_scale}

* SAMPLER CLOCKS
* Rail-to-rail 8 GHz phases, each through an inverter, so CKD rises at 0 degrees.
vck0 ck0s 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
vck90 ck90s 0 pulse(0 {vdd} 31.25p 15p 15p 47.5p 125p)
vck180 ck180s 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)
vck270 ck270s 0 pulse({vdd} 0 31.25p 15p 15p 47.5p 125p)
npd ckd ck180s vdd vdd pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
nnd ckd ck180s 0 0 nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim}
npdb ckdb ck0s vdd vdd pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
nndb ckdb ck0s 0 0 nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim}
npe cke ck270s vdd vdd pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
nne cke ck270s 0 0 nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim}
npeb ckeb ck90s vdd vdd pmos_lvt l=21n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim} pdej={4*fin_perim}
nneb ckeb ck90s 0 0 nmos_lvt l=21n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim} pdej={3*fin_perim}

* SAMPLERS, TRIMS AT ZERO
xsde sampp sampn ckdb qde qbde 0 0 0 0 0 0 vdd 0 nikso_sampler
xsee sampp sampn ckeb qee qbee 0 0 0 0 0 0 vdd 0 nikso_sampler
xsdo sampp sampn ckd qdo qbdo 0 0 0 0 0 0 vdd 0 nikso_sampler
xseo sampp sampn cke qeo qbeo 0 0 0 0 0 0 vdd 0 nikso_sampler
cqde qde 0 1f
cqbde qbde 0 1f
cqee qee 0 1f
cqbee qbee 0 1f
cqdo qdo 0 1f
cqbdo qbdo 0 1f
cqeo qeo 0 1f
cqbeo qbeo 0 1f

.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* 2.5 ns of start-up, then 176 bits
tran 1p 13.5n 0 1p uic
linearize v(padp) v(padn) v(compp) v(compn) v(sampp) v(sampn) i(vdd)
wrdata frontend_eye.txt v(padp) v(padn) v(compp) v(compn) v(sampp) v(sampn) i(vdd)
.endc
.end
