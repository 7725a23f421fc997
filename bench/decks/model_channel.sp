NIKSO single-bit pulse at the pad through the package channel, against its S21

.include $ROOT/bench/models/driver.sp
.include $ROOT/bench/models/channel.sp
.include $ROOT/bench/models/pads.sp
.param launch=200p ui16=62.5p ui8=125p edge=15p

* FAR END AT 16 GB/S AND 8 GB/S
* One bit high, launched at 200 ps: its source crosses mid-level there and one UI later.
vidle idle 0 0
vd16 d16 0 pwl(0 0 {launch - edge/2} 0 {launch + edge/2} 1 {launch + ui16 - edge/2} 1 {launch + ui16 + edge/2} 0)
vd8 d8 0 pwl(0 0 {launch - edge/2} 0 {launch + edge/2} 1 {launch + ui8 - edge/2} 1 {launch + ui8 + edge/2} 0)
xdrv16 d16 idle tx16p tx16n bench_driver
xdrv8 d8 idle tx8p tx8n bench_driver
xch16 tx16p tx16n pad16p pad16n bench_channel
xch8 tx8p tx8n pad8p pad8n bench_channel
xpad16 pad16p pad16n bench_pad
xpad8 pad8p pad8n bench_pad
xterm16 pad16p pad16n ct16 0 nikso_term
xterm8 pad8p pad8n ct8 0 nikso_term

* LINEAR REFERENCE AT 16 GB/S
* A 0.4 V open-circuit source behind 50 ohm and the driver's pad capacitance gives the same
* chain a linear input, whose transient the S21 of the chain predicts.
vlp lsp 0 dc 0 ac 0.5 pwl(0 0 {launch - edge/2} 0 {launch + edge/2} 0.2 {launch + ui16 - edge/2} 0.2 {launch + ui16 + edge/2} 0)
vln lsn 0 dc 0 ac -0.5 pwl(0 0 {launch - edge/2} 0 {launch + edge/2} -0.2 {launch + ui16 - edge/2} -0.2 {launch + ui16 + edge/2} 0)
rlp lsp ltxp 50
rln lsn ltxn 50
clp ltxp 0 150f
cln ltxn 0 150f
xchl ltxp ltxn lpadp lpadn bench_channel
xpadl lpadp lpadn bench_pad
xterml lpadp lpadn ctl 0 nikso_term

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let level16 = v(pad16p) - v(pad16n)
let level8 = v(pad8p) - v(pad8n)
echo "pad_v0_16g = $&level16"
echo "pad_v0_8g = $&level8"
destroy all
ac lin 4000 10meg 40g
let transfer = v(lpadp) - v(lpadn)
wrdata channel_s21.txt real(transfer) imag(transfer)
destroy all
tran 0.25p 3.2n 0 0.25p
let pad16 = v(pad16p) - v(pad16n)
let pad8 = v(pad8p) - v(pad8n)
let padl = v(lpadp) - v(lpadn)
let source = v(lsp) - v(lsn)
wrdata channel_pulse.txt pad16 pad8 padl source
echo "channel_done = 1"
.endc
.end
