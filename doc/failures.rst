Design failures
===============

Each failure met while designing the slice, with its cause and the fix. Figures name the
deck and corner that showed them.

Comparator hysteresis switches in the drains
--------------------------------------------

The first comparator switched its cross-coupled pairs with NMOS devices in their drains.
Their gate drive was only VDD less the output level, about 0.3 V, so they saturated and the
window came out weak and spread over corners (``bench/frontend.sp``, all four corners). The
switches are now PMOS devices in the sources of the cross-coupled pairs, driven through two
small inverters.

Comparator gain at code 0
-------------------------

With the headroom that ss_hot needs, the diode-loaded comparator gave a gain below 2 at
code 0 (``bench/frontend.sp``). Two PMOS bleed loads now carry part of the pair current,
which lowers the diode transconductance and lifts the gain to 2.2 to 2.8 over corners.

Operating point of the whole slice
----------------------------------

The first lane deck stopped at its operating point: gmin and source stepping both failed on
the dynamic nodes of the TSPC flops (``bench/lane.py``, tt). The lane now starts from
power-up, with every node at 0 V and VDD ramped over 100 ps, which is also the start that
the divider reset must survive.

Bias start-up
-------------

The first bias cell fed 1 pF decoupling capacitors from the 20 µA reference alone. In the
lane at tt NBIAS had reached only 17 mV after 1 ns, so the interpolators drew no current and
the clocks never started. The reference is now mirrored up to 50 µA for the PBIAS diode and
100 µA for the NBIAS diode (still 10 µA a fin), and the decoupling is 150 fF on NBIAS and
50 fF on PBIAS. NBIAS reaches 99.6% of its final value 2.5 ns after power-up in a bias deck
with the slice's gate load, and the lane sends its first bit at 2.5 ns.

Front end too slow for isolated bits
------------------------------------

In the first lane at tt the eye at the pad was 126 mV and 0.78 UI, but at the data-sampler
inputs it was 40 mV and 0.19 UI (``bench/lane.py`` phase-table run, tt). An isolated one
after a run of zeros reached only -47 mV there and never crossed zero. The comparator's
outputs carried the gate of a 560-fin gain pair running at 0.6 µA a fin, which held the
comparator near 10 GHz while its hysteresis slowed every flip further. The gain pair is now
340 fins with a 50-fin tail, the comparator's diode and cross-coupled devices are smaller,
and its tail is larger. The comparator now latches fully on every bit, and the eye at the
sampler inputs is 589 mV and 0.66 UI at tt and 557 mV and 0.59 UI at ss_hot
(``bench/frontend_eye.py``).

Sampler trim range
------------------

The varactor trim gave a 2.3 mV average step and ±72 mV of range at tt
(``bench/sampler_trim.sp``), short of the planned 3 mV and ±93 mV. The off-state overlap
of the larger varactors loads the integrating nodes and compresses the top codes. A
1-fin unit gave ±58 mV. The range still covers about 4.5 sigma of the estimated 15 mV
input-referred offset. The offset bench, which is not built yet, will show whether it is
enough over the mismatch run.

Start-up under the full bias load
---------------------------------

With the first bit sent at 2.5 ns, the lane at ss_hot made one error in 288 bits, on the
first isolated one after the idle line. It reached only 66 mV at the sampler inputs, where
every later isolated one reached 259 mV, although the pad showed the same pulse both times
(``bench/lane.py``, ss_hot). The front end alone, with the same bias cell but without the
interpolators on NBIAS, reached 243 mV on that bit (``bench/frontend_eye.py``, ss_hot). The
shared NBIAS line had not settled under the gate load of 64 interpolator unit cells.

With the bias given more time, ss_cold failed next: the interpolators, and with them the
recovered clocks, only started at 4.1 ns, after the divider reset had been released at
3.0 ns. The divider's reset synchroniser never saw a clock while reset, CK2G first rose at
8.5 ns, and the first word after it held three wrong bits, with only 232 bits left to
compare (``bench/lane.py``, ss_cold). The bench now releases RSTB at 5.0 ns and sends the
first bit at 5.5 ns. The lane script checks that CKE runs two periods before the reset is
released and that CK2G keeps its period, and it compares words only from the second
CK2G period on.

Interpolator table read across a code change
--------------------------------------------

The lane's first phase table measured each code in a fixed window after the code was
applied. The code register loads on CK2G, up to 0.5 ns later, so some codes were read while
the previous code still drove the clock. The DE decision landed 0.087 UI away from the eye
centre at tt (``bench/lane.py``, tt). Each code is now read from the CK2G edge that loads
it, and the offset fell to 0.007 UI.

Lane device count
-----------------

The lane holds 887 transistors against the plan's 600. The interpolator slices have 144
each, because a unit cell with a fixed reference on one switch gate did not fit under the
clock pairs at 0.665 V, and the four deserialisers have 76 each. The lane costs 2.5 to 2.7
CPU seconds a bit (``bench/lane.py``, all four corners), so one lane with its phase table
takes about 23 minutes of one core, and the four corners run side by side in CI.

Start-up stall of the clock path at ss_cold
-------------------------------------------

In the CI run of the lane at ss_cold the recovered clocks stalled and CKE only started at
9.26 ns, at a code with both quadrant bits low (``bench/lane.py``, ss_cold). Two cells
caused it together.

- The weight lines of the old ``nikso_picode`` were dynamic nodes held by 20 MΩ bleeders,
  and its quadrant latches had 50 kΩ keepers. With the old register driving both slices, the
  supply ramped from 0 V and CK2G held low as in reset, the code lines sat between
  0.002 and 0.59 V at 4.9 ns, where every line should have been at 0 V or VDD
  (scratch copy of ``bench/decks/pi_code.sp``, ss_cold).
- The old ``nikso_clkbuf`` had a cross-coupled latch between its second-stage outputs, with
  1 MΩ presets. In ``bench/decks/clkbuf.sp`` at ss_cold it stopped at 0.185 Vppd at its
  inputs and first ran at 0.20 Vppd, which is all that a mid-quadrant code gives it.

The code register is now a bank of static pulsed latches (seven devices a bit) that hold
code 0 while RSTB is low and ignore CK2G until RSTB rises. In ``bench/decks/pi_code.sp`` no
output rose above 8 mV during reset at any corner, and no output moved between load edges
with 20 ps of skew on the bus. The clock buffer couples each input through a capacitor into
self-biased stages, so no node has a second DC state, and its cross-coupled pairs sit on the
pre-driver and driver outputs, where rail-to-rail edges overrule them. In
``bench/decks/clkbuf.sp`` it starts from a 100 ps supply ramp at every corner and stops only
below 8.4 mVppd at its inputs (ss_cold and ss_hot), against 2.3 to 3.7 mVppd at tt and
ff_cold. No bleeder, keeper resistor or preset is left in either cell.

Edge clock out of quadrature, duty off 50%
------------------------------------------

The CI waveforms put the edge clock 81 to 83° after the data clock at tt, and the data
clock's duty at up to 54%. CKEB drove one sampler, CKE a sampler and the divider, and CKD and
CKDB a sampler and two deserialisers each. The first-cut clock buffer deck, whose loads
follow that wiring, does not show it: the two buffers differ by 0.5 ps of delay (1.6°) and
keep 49.9 to 50.1% duty at tt and ss_cold (``bench/decks/clkbuf.sp`` of the first cut). Its
sine inputs are larger than the interpolator's and never change code, so we take the CI
figures to come from the interpolator's swing and from settling after code steps.

Every phase now carries one sampler, the clock pins of a 16-flop bank, one flop and one
buffer input, with ``nikso_clkload`` dummies where a phase drives less, and the divider
has a buffer of its own. With those loads the four firing edges stay within 1.2° of
quadrature and every duty between 49.8 and 50.2% (``bench/decks/deser.sp``, all four
corners). The clock buffer alone keeps its duty within 0.5% of 50% at every corner, over
input swings from 0.06 to 0.34 Vppd at ss_cold and from 0.09 to 0.50 Vppd at ff_cold
(``bench/decks/clkbuf.sp``).

The first version of the new buffer aligned only its outputs, with a pair half the size of
the driver. Its duty followed the input swing, 49.9% at 0.06 Vppd and 50.6% at 0.42 Vppd at
ss_cold, because a self-biased stage settles at the mean of its clipped output rather than
at its threshold, and a weak pair averaged the two sides only in part. In the lane's phase
table at ss_cold the duty then ranged from 47.8 to 53.1% across codes, read over the window
that follows each 16-code step, and the quadrature needed three cycles after each step to
come back within 1.5° (``bench/lane.py``, ss_cold). Driven by both interpolator slices at
codes 0, 8 and 16 (``bench/decks/clkbuf_pi.sp``, ss_cold) it gave 50.3 to 50.8%. A second
pair on the pre-driver outputs and an output pair of three quarters of the driver bring the
spread over input swing under 0.25%, and the same deck gives 50.0 to 50.2%.

Hand-over margin of CK2G
------------------------

The CI waveforms put CK2G 48 to 68 ps after CKD, while the CKDB edge that moved the DO and EO
shift registers followed CK2G by only 4 to 15 ps at every corner. The first-cut
deserialiser deck gives 15.9 ps of hold and 39.8 ps of setup (``bench/decks/deser.sp`` of
the first cut, ss_cold). EE also landed on CKD only 62.5 ps after CKDB had moved the
other half, so no CK2G edge had 30 ps each side.

Every shift register now moves on CKD. EE and DO are taken on the next CKD edge, EO on the
next CKDB edge through ``nikso_retime`` and then on CKD, so each edge sample has 93.75 ps to
resolve. The divider runs on CKE through its own buffer, and CK2G rises 59 to 76 ps after
CKD. The margins are in the slice notes, at least 49 ps of setup and 58 ps of hold at every
corner. With the wire loads doubled the margins are 53 and 60 ps at ss_cold and 48 and 70 ps
at ff_cold (``bench/decks/deser.sp`` with ``wire_scale=2``).

Lane start-up check and the code loaded after reset
---------------------------------------------------

The new code register holds code 0 until the first CK2G edge after reset, and then loads
the code on the bus. The lane drives its code from time zero, so the clocks jump by that
code's phase at the first CK2G edge. At ss_cold the first word period came out 546 ps, which
passes the 10% test that finds the start of the words but fails the later 5% test, and the
lane stopped with "CK2G lost its period after start-up" (``bench/lane.py``, ss_cold, code
44). Measured on the same waveforms without that first period, the lane had no errors in 288
bits. The logic holds code 0 through reset, so the bench should too, or skip the period
that loads the first code. With that period skipped and the final clock buffer, the lane at
ss_cold chose code 106 and had no errors in 288 bits, an eye of 591 mV and 0.66 UI at the
sampler inputs, no edge sample against still data, settled firing edges within 1.6° of
quadrature and every clock duty between 50.1 and 50.2% (``bench/lane.py``, ss_cold, 3.27
CPU seconds a bit with 1122 devices).

Lane start from the bias operating point
----------------------------------------

The lane spent the first 5.5 ns of its 32.1 ns on power-up, and its time points are pinned
at the 2 ps largest step, so that was a sixth of its cost. No operating point of the whole
slice can be found: gmin stepping, source stepping and ngspice's transient op all fail
(``bench/lane.py``, tt). The bias cell alone has one, so the lane now starts with VDD up, EN
high and IREF, NBIAS, PBIAS and the cell's source node at that point, and every other node
at 0 V with RSTB low, which holds the code register at code 0 and the divider in reset as
before. VDD must be set with the bias lines, or the PBIAS decoupling capacitor starts 0.7 V
off. RSTB now rises at 1.0 ns and the first bit is sent at 1.5 ns, and the deck solves with
KLU. At tt and ss_cold every lane figure kept its printed digits except the latency (0.2 and
0.5 ps) and the ss_cold edge bias (1e-5 UI). The first CK2G edge after reset lands where it
did, 0.2405 ns (tt) and 0.2521 ns (ss_cold) after RSTB rises. The transient took 17% less
CPU side by side with the old deck at tt (620 against 515 CPU seconds, commits 17af015 and
b47b2eb), with 12% fewer time points. The bias start from 0 V under the full gate load,
which set the old 5.5 ns, is still run at every corner by the interpolator bench's slip run,
from the supply ramp through the code register's reset to the counted CK2G edges.

Bench clocks written as B sources of time, without the pulse sources' breakpoints, took about
12% less CPU again, but moved the clock edges by 0.2 ps on average and the edge bias at tt
from 0.0047 to 0.0120 UI, so the pulse sources stay.

Clock duty after a 16-code step
-------------------------------

In the lane's phase table at ss_cold the clocks settle slowly after each 16-code step. At
code 0, which has been loaded since reset, the four firing edges are within 1.2° of
quadrature and every duty is 50.2 to 50.3%. In the 0.5 to 0.9 ns that the table reads after
a step, the duty averages 47.5 to 52.2% and the quadrature error reaches 12.9°
(``bench/lane.py``, ss_cold). A step from code 80 to code 96 through both slices shows the
cause: the duty swings to 46.5% and 52.9% and needs about 1.2 ns to return within 0.3% of its
final value, the time constant of the input coupling and self-bias of the clock buffer
(scratch copy of ``bench/decks/clkbuf_pi.sp`` with the code stepped, ss_cold). Halving both
coupling time constants settles the duty within 0.9% from the first cycle and within 0.2%
after four, but the buffer then first runs between 17 and 83 mVppd at ss_cold rather than at
17 mVppd, so it is not yet adopted. In tracking the code moves one step a word, which moves
the clocks by 2.8°, so this affects the lane's phase table rather than the locked loop.

Clock duty under mismatch
-------------------------

Ten fixed seeds of ``delvtrand`` on the clock buffer at ss_cold give a duty from 49.0 to
51.1% and a spacing of the two falling edges within 3.8° of 180° (scratch mismatch deck of
``nikso_clkbuf``, about 0.2 Vppd of input). One seed falls outside 50 ± 1%. The threshold
mismatch between the two sides' 4-fin gain stages is not cancelled by the output alignment,
which only averages what the sides have in common. Wider first stages would lower it by the
square root of their width.


Clock disturbance at a code step of the phase table at ss_hot
-------------------------------------------------------------

The lane at ss_hot stopped after its phase-table transient, because CK2G ran one period of
529 ps followed by one of 483 ps, outside the 5% that the lane script allows after start-up
(``bench/lane.py``, ss_hot, on the merge of the comparator trim, the static code register
and the new clock path). The table applies code 96 at 11.3 ns, the CK2G edge at 11.38 ns
loads it, and CKE then ran periods of 154, 117, 131 and 105 ps and CKD periods of 160, 110,
137 and 106 ps until 12.1 ns. The step from code 80 to code 96 moves 16 unit cells and
flips S0 on the same edge, and the clock buffer's coupling takes about a nanosecond to
settle after it. The run at 1 ps and the run at 2 ps show the same periods within 0.5 ps.

A tracking loop moves one code a word, so such a step is the bench's own. The lane now
leaves the CK2G period that follows the loading of a new code out of its period check, for
the table's steps and for the first code after reset, and still checks every other period.
With that change the lane at ss_hot ran its table and its lane in the CI run of commit
24dca01: no errors in 264 bits and a 547 mV, 0.58 UI eye at the sampler inputs. The
table's reading of the codes right after such a step is still disturbed, which moves the
code that the eye search picks by a few codes at most; the trained codes of the logic will
replace that search.

Idle margin of the code-2 window under mismatch
-----------------------------------------------

The offset bench (``bench/offset.py``, 20 seeds) finds code-2 windows of 8.8 to 22.2 mV at
tt, 8.8 to 21.6 mV at ss_cold, 6.2 to 15.6 mV at ss_hot and 6.8 to 21.3 mV at ff_cold, a
width sigma of 3.3 to 5.0 mV against the 1.4 mV planned. After the centring walk the
smallest idle margin is 3.5 mV at tt (seed 14, a 9.2 mV window), 3.3 mV at ss_cold
(seed 14), 2.7 mV at ss_hot (seed 14, a 6.2 mV window) and 2.3 mV at ff_cold (seed 3, a
7.2 mV window), against 5 mV. Five to nine seeds a corner fall short. A window under 10 mV cannot meet the row however well it is
centred. The walk also leaves the window centre up to 1.5 mV (tt, seed 5), 1.7 mV
(ss_cold) and 2.1 mV (ff_cold) from zero, because a comparator code moves the code-2 trip points by less than it
moves the code-0 offset and by a different amount on the two signs, so the midpoint in codes
is not the midpoint in volts. The row needs a comparator whose narrowest window over the
seeds is about 14 mV at every corner, and a trim whose step at code 2 is the same for both
signs. With the bleed reference of the bleeds' fin count the tt run gives windows of 13.6 to
22.0 mV, a width sigma of 1.8 mV and an idle margin of 6.3 mV, with the centre still up to
2.1 mV from zero.

In the CI run of commit 24dca01 the row holds at tt (6.3 mV), ss_cold (6.1 mV) and ff_cold
(5.4 mV) and misses at ss_hot, where seed 15 has a 10.1 mV window centred 0.2 mV from zero
and a margin of 4.8 mV. The ss_hot windows run from 10.1 to 14.5 mV, so the centring is not
the limit there. Three comparators were tried for the window, each measured on 20 seeds:
the 2-fin bleed reference (margin 2.7 mV at ss_hot), the reference of the bleeds' fin count
with the same cross-coupled pair (4.8 mV at ss_hot), and wider loads with a second pair,
which lowered the width sigma to 1.5 mV at tt but closed the ss_hot eye to 119 mV and
0.25 UI. The row stays on ``signoff/pending`` with 4.8 mV. The next lever is a trim that
steers a constant current between the outputs, so that trimming does not widen one side of
the window, together with a larger code-2 window at ss_hot, where it is narrowest.

Comparator check on the summed density
--------------------------------------

The check of the comparator search asks for a summed density below 25% at m steps under the
result and above 75% at m steps over it, with m from the front end's noise. On noiseless
transistors it failed on 10 of 20 seeds at tt, 12 at ss_cold, 13 at ss_hot and 17 at ff_cold
(``bench/offset.py``). With the sampler trims still at zero, the four sampler offsets at the
sampler inputs spread over more than the m steps move them (4 × 0.18 mV × a gain of 15 to 23,
11 to 17 mV at tt), so one sampler still reads the wrong way at one of the two points. The
same check taken on the decisions of the sampler checks, with the sampler trims in place,
passed on every seed at every corner run. The bench prints both counts
(``calibration_failures`` and ``comparator_check_after_samplers_failures``). The logic
now runs the comparator check after the sampler searches, with the sampler trims in place
(``nikso_cal``, "Calibration" in the logic register notes).

Front-end offset beyond the sampler trim
----------------------------------------

With 20 seeds of mismatch on the comparator, gain stage and bias cell, the front end's
trip point at code 0 spread by 1.34 mV sigma at the pad, worst −2.93 mV
(``bench/hysteresis.py --study --seeds 20``, tt). The comparator and gain stage have a
gain of 19 there, so the sampler inputs see 25 mV sigma and up to −56 mV, against the
sampler trim's ±58 to ±72 mV. The comparator had no trim of its own. It now carries a
sign and magnitude current trim at the pad, TRIMC0 to TRIMC7, with a step of 0.19 mV and a
range of ±24 mV at tt, which the calibration sets ahead of the sampler trims.

Hysteresis window spread by a 2-fin bleed reference
---------------------------------------------------

Over the same 20 seeds the code-2 window ran from 6.1 to 32.3 mV with a sigma of 7.0 mV,
while its centre spread by only 1.15 mV (``bench/hysteresis.py --study --seeds 20``, tt).
The window follows the current left to the diodes and the cross-coupled pair once the
bleeds have taken theirs, and the bleed current came from a 2-fin NMOS and a 2-fin PMOS
diode mirrored 22 times, each with 11 mV sigma of threshold. The bleeds now mirror a
44-fin reference diode, their own fin count, fed by a 43-fin NMOS from NBIAS, so their share
of the tail is the fin ratio 43/140. Over the same seeds the code-2 window is now
13.2 to 20.8 mV with a width sigma of 1.86 mV at tt, 10.8 to 17.1 mV (1.48 mV) at ss_hot,
12.7 to 19.8 mV (1.75 mV) at ss_cold and 10.9 to 18.5 mV (1.94 mV) at ff_cold, and the
centre sigma is 1.22 to 1.35 mV (``bench/hysteresis.py --seeds 20``).

Shifting one device at a time by one sigma showed the diodes, the bleed reference and the
cross-coupled pair as the largest remaining terms. A comparator with 1.5 times wider PMOS
loads and bleeds taking 40% of the tail reached a width sigma of 1.51 mV at tt, but see the
next section.

Wider comparator loads closed the eye
-------------------------------------

The wider loads and a second cross-coupled pair of 150 fins for code 1 put so much
capacitance on the comparator outputs that the eye at the data-sampler inputs fell from
522 mV and 0.56 UI to 119 mV and 0.25 UI at ss_hot (``bench/frontend_eye.py``, ss_hot).
Loads 1.0 times as wide with a 100-fin code-1 pair gave 0.41 UI, and the original loads with
only a 60-fin code-1 pair still 0.48 UI. The comparator therefore keeps its original loads
and a single cross-coupled pair, and the eye is 571 mV and 0.58 UI at ss_hot and 615 mV and
0.67 UI at ss_cold. The width sigma of 1.4 mV aimed at is not reached, see the previous
section.

Hysteresis codes 1 and 3
------------------------

Code 1 gave a window of 0.24 mV and code 3 only 4.2 mV more than code 2 at tt
(``bench/hysteresis.py``, tt). The 24-fin cross-coupled pair of code 1 was smaller than the
34-fin diodes, so it raised the gain without ever latching. Code 1 now switches the code-2
pair through a narrow 40-fin source switch, which degenerates it to a window of 8.9 mV at
tt, without adding capacitance on the outputs. Code 3 switches both source switches and
gives only 0.6 mV more than code 2, because the wide switch alone already leaves the pair
nearly undegenerated. A code 3 clearly above code 2 needs a second pair on the outputs, which
the eye cannot afford, so this part stays open.

Comparator trim widens the window
---------------------------------

The trim sinks its current from one output only, so it adds to the load current on that
side. At code 2 a trim of +64 (about 12 mV at the pad) widens the window from 16.8 to
24.7 mV at tt (``bench/hysteresis.py``). We have kept the one-sided trim. A trim that
steers a constant current between the outputs would hold the window, but it needs an
offset-binary code rather than sign and magnitude.

Sweep rate widens the measured window
-------------------------------------

Near each trip point the comparator leaves its state slowly, so a sweep reads the window
wider the faster it runs. At ss_hot the code-2 window read 13.7 mV at 2.8 mV/ns, 12.8 mV at
1.4 mV/ns and 12.2 mV at 0.7 mV/ns (``bench/hysteresis.py``, nominal, ss_hot). The bench now
sweeps at 0.7 mV/ns. The 20-seed study above ran at 2.8 mV/ns, so its lowest windows at
ss_hot and ff_cold (10.8 and 10.9 mV) are likely 1 to 2 mV lower when swept slowly, which
puts them at or under the 10 mV limit.


Resistor inverters in the interpolator
--------------------------------------

Each interpolator slice made the inverted gate of its two quadrant switches and of its 32
unit-cell A switches with a 100 kΩ pull-up against a 1-fin NMOS, 34 resistors a slice. A
pull-up conducts whenever its input is high, so the pair drew current at every code and
had a slow rising edge. CMOS inverters now make those gates. In the pi bench at ss_cold
(``bench/pi.py``, main run only) the supply current of both slices with their buffers and
clock loads, averaged over the sweep, fell from 1.193 mA to 1.011 mA with that change alone.

Interpolator steps that stall at the end of each quadrant
---------------------------------------------------------

With the landed slice the pi bench at ss_cold (``bench/pi.py --pi-cell`` with the landed
netlist) found 18 code steps that did not advance at the sampler clock pins, a worst DNL of
−1.20 LSB on CKD and +1.50 LSB on CKE, and 15.4° of INL. In every quadrant the steps
shrank from about 3.5° to between −1.1° and +0.7° over its last eight codes. The slice output
itself, taken as the zero crossing of PIDP − PIDN in the same run, was monotonic, with steps
of 1.87° to 5.12° and 7.3° of INL. The stall comes from the clock buffer, whose delay moved
between 49.1 and 51.7 ps within each quadrant as the shape of its 0.20 Vppd input changed.
That delay rises over the first half of a quadrant and falls over the second, where it
cancels the interpolator's own step. The 2-fin unit mirrors add spread on top of this. Their
current has a sigma of 14.5% at ss_cold in a 150-sample operating point of the bias cell with
2-fin mirrors at 0.3 V.

We made two changes in the slice. Each unit mirror is now two 4-fin devices in series, which
carry the same 10 µA as one 2-fin device with a current sigma of 9.1% (same check). The loads
are 1.1 kΩ with 18 fF instead of 700 Ω with 45 fF, which raises the smallest running swing at
ss_cold from 0.21 to 0.43 Vppd at the same current, so the buffer's delay varies less with the
code. In a 41-code sweep at ss_cold over the first quadrant boundary, still with the landed clock
buffer, the worst DNL at the clock pins went from −1.26 LSB (CMOS drive and stacked mirrors
alone) to −0.49 LSB. With the repaired clock path, whose buffer has linear gain stages ahead of
its limiter, the full bench at ss_cold gives no stalled step, a worst DNL of +0.50 LSB and 5.0°
of INL (``bench/pi.py``, ss_cold).

Slow quadrant gates in the interpolator
---------------------------------------

The landed slice pulled its inverted quadrant gates S0B and S1B up through 100 kΩ onto
64 fins of switch gate. In the quadrant flip deck at ss_cold (``bench/decks/pi_flip.sp``,
both bits flipped together and back) S0B and S1B took 481 ps and 303 ps to rise to 90% of
VDD, and the last tenth of the rise takes as long again. The switch that takes over a pair
was still short of its gate drive when the next codes arrived, one CK2G period later. CMOS
inverters of 4 PMOS and 2 NMOS fins now drive these gates, and the same deck gives 13 to
29 ps for all four edges. The pi bench reports the slowest of the four gates in its sweep
as ``quadrant_settle_ps``.

Figures that hid margin
-----------------------

The first lane printed only the eye at the data-sampler inputs, which is the limiter's
swing, and an energy that left out the clock pins. In the CI run of commit 24dca01 the eye
at the pads is 112 to 126 mV at 0.75 UI against 545 to 605 mV and 0.58 to 0.70 UI at the
sampler inputs, and the charge that the bench phases deliver into the four clock pins adds
0.003 to 0.004 pJ/bit to 0.10 to 0.14 pJ/bit of slice supply. The lane now prints both eyes
and both parts of the energy.

CI time
-------

One run of CI on a clean clone of commit 24dca01 took about 100 minutes of wall time on 8
cores, against 45 allowed, and about 30,000 CPU seconds against a budget of 20,000 (four
block benches of our own ran beside it for its first 40 minutes). The lane costs 1,501 to
1,680 CPU seconds a corner even on the 2 ps step, because it now holds 1,284 devices against
887, most of the growth in the static code register (262) and the CMOS-driven interpolator
slices (210 each). The offset bench costs 1,046 to 1,791 CPU seconds, most at ff_cold, where
every seed needs the 3 ps step. The interpolator bench costs 1,517 to 1,665 CPU seconds and
runs eight times, because the doubled-wire rows run at every corner. The faults run after
every row, on cores that the last rows leave idle. The levers not yet taken are: loading the
interpolator bench's data clock with the clock-pin devices of the deserialisers rather than
the whole flops (about 280 devices fewer), one start-up shared by the lane's phase table and
lane transients (about 30% of their simulated time), a code register of fewer devices a bit,
and the cause of the offset bench's step failures at ff_cold.

Interpolator code steps of two codes across a quadrant
------------------------------------------------------

The model bench (``bench/sv/model_top.sv`` on the hand-written typical parameters of
``tests/cases/model_params``, PRBS7 at 300 ppm with 0.2 UIpp of sinusoidal jitter at 4 MHz,
seed 1) stopped on the model's code-register assertion within 1 µs of lock: S1 or S0 flipped
while its pair carried current before and after the load (codes 63 and 65, or 31 and 33). A
single-code step never does this. The loop's next code is the phase plus the integrator plus
or minus one code, so a word can move the code by two while the integrator is large, and the
encoder sends that step to the slice in one load. The same run without frequency offset
locked and checked 200,000 bits without an error, with the loop near code 5, but a PRBS31
run without offset, whose loop settled near code 64, stopped on the same assertion after
about 3.5 µs of data. The fix belongs in the loop: limit the
code sent to the slice to one step a load (for example one step on each of the two CK2G
cycles of a word), so that a quadrant bit never flips under current.

We fixed it in the logic top. ``nikso_slew`` moves the bus one code on each CK2G falling
edge towards the loop's code, and the loop's own code is unchanged. The same bench run
(``python3 bench/lib/model_run.py build/step_tt tests/cases/model_params ppm=300
sj_uipp=0.2 sj_hz=4e6 bits=1000000``) now locks and checks 1,000,080 bits without an
error. With the bus loaded straight from the loop's code, the same run stops on the
assertion at 2.63 µs (S0 at weight 31 to 31).

We then cut the interpolator and hysteresis benches by simulating identical instances once.
In the interpolator sweep the samplers' inputs are static, so all four deserialisers shift
the same decision on CKD and CK2G. One copy with four times the fins and wire load stands for
them, since a BSIM-CMG device of four times the fins behaves as four in parallel (an inverter
deck gave the same delays to all seven digits). The slip run counts CK2G edges, which follow
CKE alone, so it now leaves out the data clock buffer and the samplers and dummies on CKD and
CKDB. The hysteresis decks hold two or four samplers in reset on CKHOLD as static loads, and
each group is now one sampler of that many times the fins, which takes the window and trim
decks from 166 to 88 devices and the idle deck from 170 to 144.

==========================  ==========  ==============  =============  =====================================
Run                         Devices     Before (CPU s)  After (CPU s)  Figures against the run before
==========================  ==========  ==============  =============  =====================================
pi sweep, tt                970 to 742  1,127           885            every code's phase within 0.0004 deg
pi slip run, tt             919 to 827  431             402            CK2G edges within 0.004 ps
pi, tt                                  1,559           1,288          within 0.0004 deg and 0.0003% of duty
pi, tt, doubled wires                   1,625 (CI)      1,272          every phase within 0.002 deg
pi, ff_cold                             1,622           1,223          every phase within 0.0007 deg
pi, ff_cold, doubled wires              1,567 (CI)      1,239          every phase within 0.0003 deg
pi, ss_cold                             1,557 (CI)      1,155          every phase within 0.0005 deg
pi, ss_cold, doubled wires              1,575 (CI)      1,143          every phase within 0.0002 deg
hysteresis, tt              88 and 144  540             399            every figure the same
hysteresis, ff_cold                     597             423            every figure the same
hysteresis fault, tt                    507 (CI)        384            every figure the same
==========================  ==========  ==============  =============  =====================================

The runs after the cuts are ``signoff sim signoff/nikso.toml pi --corner tt`` (and
``--corner ss_cold`` and ``--corner ff_cold``) and ``signoff sim signoff/nikso.toml
hysteresis --corner tt`` (and ``--corner ff_cold``). The runs before marked CI come from the
CI run of commit 24dca01, whose figures and phase tables our runs of commit 8ef69c7 at tt and
ff_cold reproduced exactly. The other runs before are ``bench/pi.py`` and ``bench/hysteresis.py`` of commit 8ef69c7 on this
machine, beside the runs after. With the fault's patch applied the hysteresis bench still
gives a 7.65 mV window at the default code, which fails its row, as in the CI run.

These levers moved a figure or saved nothing, and we left them out:

- Clock-pin dummies of the same fins (``nikso_clkload``) in place of the sixteen shift flops
  on CKD and the retiming flop on CKDB saved a third of the sweep's devices but moved every
  DO phase by 1.0 deg and every DE phase by 0.34 deg (17 codes at tt). A gate tied to a rail
  loads the clock more than the same fins inside a TSPC flop, whose stacked clock devices
  only partly form a channel. CKE and CKEB carry such dummy banks in the slice, so their load
  is likely heavier than CKD's by about that much, which the owner of the clock loads should
  check against the quadrature error.
- The divider on CKE as its buffer's fins in a dummy saved 7% of a 17-code sweep and moved
  EO by 0.013 deg, but it leaves CK2G of the deserialisers' output register undriven. We
  kept the divider.
- A shorter start-up. In the CI run's slip runs CKE settles only about 2.9 ns after power-up
  at ss_cold, and at tt the sweep's CKD phase still moves 0.08 deg between 3.4 and 3.9 ns.
  Both start-ups stay as they were.
- The offset bench at ff_cold. Gear stops at the first clock edges on a 4 ps or 5 ps step
  (``Timestep too small`` after singular-matrix warnings at the trim varactors' internal
  nodes), and 5 ps stops at tt as well. Trapezoidal integration runs on 4 ps but moved
  seed 0's residuals by up to 1.7 mV and one sampler trim code against gear on 3 ps.
  ``chgtol=1e-15`` lets gear run on 4 ps but costs as much as 3 ps (1,455 against 1,529
  time points in the first 3 ns). Most of the offset bench's time points are set by its
  largest step, and a sixth of its CPU (292 of 1,712 s at ff_cold) goes to DC sweeps whose
  steps set the figures' resolution. The offset bench is unchanged, at 1,712 CPU seconds
  at ff_cold (``bench/offset.py`` of commit 8ef69c7 on this machine).

Model eye width
---------------

The first front-end model put one 22 ps pole, fitted to a small step, ahead of its limiter.
On the tt parameters of the block decks it gave the sampler-input eye 598 mV but only
0.50 UI, against 0.67 UI on the transistors (``bench/frontend_eye.py`` and the lane), 25%
off where the row allows 20%. The pole spread the crossing times of the whole pad swing.
In the circuit each differential pair limits its drive first and then charges its load, so
the pole only adds the interference of an already limited swing. The model is now two
stages, comparator and gain stage, each limiting ahead of its own pole, fitted from the
comparator outputs and the sampler inputs of the front-end deck. It agrees with
``bench/frontend_eye.py`` within 9% of height and 8% of width at tt, ss_hot and ss_cold, and
within 13% and 2% at ff_cold (slice notes, "Slice model").

Lock point of the model and the phase detector's votes
------------------------------------------------------

The lane runs on the interpolator code that the logic trains on the model. At ss_hot the
trained code (114) leaves the data sampler 0.10 UI after the transistor eye centre, and at
tt about 0.03 UI after it (``bench/lane.py`` of commit cbe04c5 with the model bench's codes).
With the code then stepped 16 codes early, the edge samplers sit only 0.15 UI ahead of the
median crossing, inside the 0.42 UI crossing spread of the ss_hot eye, and the phase
detector gave 2 late votes of 20 where every vote should be early. The model's sampler
averages the front end over its aperture before the clock edge, but the sampler deck puts
the centre of that window 4 to 7 ps after the edge, so the model locks its clock earlier
against the data than the transistors need. Giving the model the measured window centre is
the next step. The row pd_direction and the model's window stand in ``signoff/pending``.

The margin is small even on a perfect lock. In the ss_hot run the edge samplers fired from
0.5 ps before to 31 ps after the zero crossings of the sampler inputs with the code 16
late, and from 26 ps before to 1 ps after them with the code 16 early, so the crossings
spread over about 28 ps (0.45 UI). The widest misses are the trailing edges of single bits
after a run, which the limiting front end narrows to about 40 ps. A step of 16 codes is
15.6 ps, so a lock on the median crossing leaves about 1.5 ps either side, and any error of
the trained code turns into wrong votes. With the code early, the three edge samples that
came within 3 ps of a crossing were all on such trailing edges, more than 1.5 ns after the
step, so the code had settled.

We tried the measured window centre in a scratch build of commit 24338fb, with the model's
front-end delay shortened by the centre plus half the aperture and the parameter sets of
the model bench runs above. The logic then trained codes 114 (tt), 106 (ss_hot), 108
(ss_cold) and 122 (ff_cold), 8 to 11 codes earlier than before. The transistor eye centres
that the lane runs give (the code less its ``sampling_offset_ui`` times 64) are 119, 107, 112
and 3. The change lands ss_hot within one code but leaves tt, ss_cold and ff_cold 4 to 9
codes early, so the window is not the model's only timing error, and we did not commit it.
The next candidates are the reference of the interpolator table (the CK0 source edge
against the clocks that the slice receives through 50 Ω) and the front end's delay, which
the step fit sets to 3 to 5 ps.

CI cost
-------

The CI run of commit 97d2d70 took 81 minutes of wall time against 45 allowed, and about
33,000 CPU seconds against 20,000. We measured where three of the benches spend their time
and cut what no row needs. Every run below is ``signoff sim signoff/nikso.toml BENCH --corner
CORNER`` on this machine beside other runs, the runs before on commit 6d1c0c9.
The idle deck of the hysteresis bench, which did not change, took 308 to 335 CPU seconds at
tt in these runs, so a run's CPU seconds differ by up to 8% with the load alone.

Where the time goes, at tt:

- The hysteresis bench spends 335 of 415 CPU seconds on its 2000 UI idle run, 49 on the
  window sweeps and 30 on the trim. Each window sweep is a 200 ns transient held at its
  20 ps largest step, 10,000 time points, most of them far from any trip point.
- The interpolator bench with doubled wires spends 822 CPU seconds on the 128-code sweep and
  384 on the divider's slip run, whose figure no row judges at doubled wires.
- The offset bench's session log (its first seeds at tt, under load) shows most of each
  seed's time in the calibration transient, about 90 of 100 seconds, and about 10 in the DC
  sweeps. The centring walk alone takes 195 to 212 decisions, about 6 ns of the 15.6 ns that
  seed 1 simulates, and the operating point of each seed's transient takes 1 to 3 seconds.
- In the fault phase the hysteresis fault reruns the whole hysteresis bench at four
  corners, although only its window runs can show the fault.

What we changed:

- The hysteresis sweeps run ten times faster outside 17 mV either side of the window's
  expected centre, so a sweep holds about 5,400 time points where it held 10,000. The
  window at the trim code is swept about the centre that the code-0 trim sweeps predict.
  A trip closer than 3 mV to a fast stretch reruns that deck on the old slow ramp, and a
  study over seeds keeps the slow ramp throughout.
- For a while the hysteresis bench stopped after its window runs once a window failed a row
  that was not pending. We took that out again. The bench then compared its figures with
  the rows itself, which is signoff's check, and it saved no wall time, because the model
  bench's fault rerun sets the length of the fault phase.
- The interpolator bench leaves its slip run out of a signoff run where no row judges
  ``divider_slips``, which is every run with doubled wires. ``--only slip`` still runs it.

==============================  ==============  ===============  =========================================
Run                             Before (CPU s)  After (CPU s)    Figures against the run before
==============================  ==============  ===============  =========================================
hysteresis, tt                  415             364              trip points within 0.0013 mV, the rest the same
  window / trim / idle          49 / 30 / 335   32 / 23 / 308
hysteresis, ff_cold             413             367              code-2 width 13.74 and 13.73 mV, trips
                                                                 within 0.016 mV, width at trim +64
                                                                 20.65 and 20.71 mV, the rest the same
  window / trim / idle          56 / 32 / 323   31 / 23 / 313
hysteresis under its fault, tt  396             33 (stop taken   width at code 2 7.651 and 7.65 mV, row failed
                                                out again)
pi, tt, doubled wires           1,208           842              sweep figures and phase table the same
  sweep / slip                  822 / 384       842 / left out
==============================  ==============  ===============  =========================================

The moves at ff_cold are those of the sweep's own time grid. The old slow ramp on a 19.5 ps
largest step in place of 20 ps (``bench/hysteresis.py --corner ff_cold --no-idle`` of commit
6d1c0c9) read the code-2 width 13.72 mV, its upper trip 0.013 mV lower and the width at
trim +64 20.70 mV. We hold the change to 0.02 mV on every width and trip that a row judges.
The ff_cold run after in the table is ``signoff sim`` on commit 94b159b. Commit 9a6ac81 then
reads the slow stretch in volts of the sweep source, which the pads see 8% smaller at
ff_cold, and its run (``bench/hysteresis.py --corner ff_cold --no-idle``) gave the same
window figures and 20.70 mV at trim +64.

The hysteresis fault, planted in a copy of the tree, with ``signoff run signoff/nikso.toml
--only =spec --items=hysteresis -j 2`` (the two cores that a fault gets in CI), failed the
row at every corner (3.35 to 7.66 mV) in 32 to 36 CPU seconds a corner and 81 seconds of
wall time for all four, on commit 8657454, with the early stop. Without it the bench under
the fault at tt took 396 CPU seconds.

How signoff spends the cores:

- The spec check runs each pair of bench and conditions once, in the order of the rows
  (the locked rows first), on as many threads as cores. Each run takes one core, and the
  corners run side by side. A bench can declare no thread count and no priority, and its
  ``minutes`` is only its time-out. The lane's rows come first, so the longest runs start
  first.
- The faults check runs after every other check. Each fault runs ``signoff run --only
  =spec --items=ROW`` in a patched copy, with the cores divided among the faults (two each
  of eight). It runs the named row at every corner of the row, each corner's whole bench,
  and does not stop at the first failing corner. A fault is caught only by an item that
  goes from pass to fail, so a bench that stops early must exit 0 and print the failing
  figure.
- The fault phase therefore lasts as long as the model bench's rerun at four corners on two
  cores, about 19 minutes in the CI run, while the cores of the finished faults stay idle.

From the CI run of commit 97d2d70 we expect these savings, scaled from our runs: about
1,400 CPU seconds of rows from the four doubled-wire interpolator runs, about 80 from the
hysteresis sweeps, and none in the fault phase once the early stop was taken out. That is
about 31,600 CPU seconds and
about 54 minutes of rows, with the fault phase still near 20 minutes, so about 77 minutes
of CI. The cost stands in ``signoff/pending`` as ``cpu_budget``.

These levers we measured or estimated and left out:

- A 4 ps largest step in the hysteresis idle run gave no toggle at ff_cold but saved only 3%
  (305 CPU seconds against 313 to 323 on 3 ps), since the clock edges and the noise corners
  set most of its steps. The idle run kept 3 ps then. It now counts on 6 ps after a 3 ps
  start with fewer devices (see "Hysteresis idle run and the logic bench under its fault").
- The block decks, the Verilator build and the training run in both the model bench and
  the lane bench at each corner, about 330 CPU seconds of the lane's 1,550 to 1,660. Sharing
  them would save about 1,300 CPU seconds, but benches share no results, so each bench
  keeps its own decks.
- The model bench's rerun under its fault sets the fault phase. Halving that rerun would
  save about 10 minutes of wall time, more than any cut of CPU seconds in the rows.
- The offset bench's calibration and centring walk follow the logic step by step, and a
  larger step moved its residuals before (see "CI time"). Cutting its window sweeps short
  after the trip point, on the same grid, would save about 30 CPU seconds a run, and a
  coarse code-0 sweep with a fine bracket about 80, at the cost of how finely a second
  crossing is caught.
- An earlier data start in the lane would save about 3% of its transient for each nanosecond,
  but the start-up at ss_cold needed the present times (see "Start-up stall of the clock
  path at ss_cold").

Decision instant of the samplers and the model's lock point
------------------------------------------------------------

The third attempt at the model's lock point looked at where the transistor samplers decide
rather than where their clocks fire. The lane waveforms of commit cbe04c5 on the trained
codes (``bench/lane.py``, codes 122, 114, 114 and 5 at tt, ss_hot, ss_cold and ff_cold) hold
every edge sample, the sampler-input crossing of every transition and every clock edge. For
each of the 135 transitions we paired the crossing with the EE or EO clock fall nearest to
it and with the edge bit that the deserialiser delivered for it.

- The interpolator table is not at fault. The four sampler clocks of the lane fire within
  0.61 ps of the model's table at the same code, at every corner.
- At the trained code the edge samplers already saw the new bit on 124 of 135 transitions at
  tt, 133 at ss_hot, 128 at ss_cold and 106 at ff_cold. A locked transistor loop would split
  them evenly, so the transistors lock well before the model.
- One threshold separates every transition at tt, ss_hot and ss_cold, and all but two at
  ff_cold. A transistor sampler decides as its input stands 5.7 to 6.9 ps after its clock
  edge at VDD/2 at tt, 5.7 to 7.1 ps at ss_hot, 7.4 to 8.0 ps at ss_cold and about 3.6 ps at
  ff_cold. The model's sampler averaged its input over the aperture before the edge, a
  centre 3.6 to 7.2 ps before it, so its decision came 7 to 15 ps early against the
  transistors' and the loop moved the clocks that much late.
- The model's crossings of the same bits came 1.7 to 2.5 ps earlier than the transistors'
  (the model's eye run on the lane's bits), which took back part of that. The model's pad
  waveform leads the lane's by only 0.3 to 0.4 ps.

We split the 2.5 ps at tt by running the transistor front end alone on the lane's pad
waveforms (scratch deck, tt). With its four samplers on the lane's own clock waveforms it
crosses within 0.07 ps of the lane. With the samplers held in reset, the load under which
the front-end deck fits the model, it crosses 1.27 ps earlier, and the model's front end on
the same pads crosses 1.32 ps earlier again. The front-end fit alone leaves the model's
crossings of the deck's own data edges 0.6 to 1.1 ps early.

The decision deck's aperture centre (4.1 to 7.0 ps after the edge) is the trip time of a
small step at the source behind the 1.5 kΩ, through a CMOS chain with 13 ps clock edges and
a single sampler on a 1 fF node, and it is not the instant at which a data edge through the
front end is decided. That is why the window centre of the second attempt moved the codes
by the right sign but by the wrong amounts.

The fix, all from block decks at the bench's corner:

- A new deck, ``bench/decks/model_instant.sp``, runs the front end at code 2 with its four
  samplers on the slice's four clock phases, each through a driver of the clock buffer's
  size into one phase's pin load. It bisects the long-run pad edge of the front-end deck
  against one EE decision and takes the time at which the same edge crosses zero at the
  sampler inputs with every sampler in reset. That is ``samp_instant_s``, and the model's
  sampler now centres its aperture on it. The same edge as the clocked samplers load it
  crosses 1.2 ps later, which is the lag that the clocked samplers add.
- ``fe_delay_s`` now moves the model's crossings of the front-end deck's data edges onto the
  deck's (median), which added 0.86 ps at tt and 0.56 ps at ss_hot.

========================================  =========  =========  =========  =========
Figure                                    tt         ss_hot     ss_cold    ff_cold
========================================  =========  =========  =========  =========
Lane decision instant, ps after the edge  5.7–6.9    5.7–7.1    7.4–8.0    3.6–4.2
Instant deck, on the loaded inputs (ps)   5.80       7.30       8.04       4.16
Instant deck, ``samp_instant_s`` (ps)     4.63       6.07       6.74       2.95
Instant deck, clock fall 20–80% (ps)      7.47       9.62       7.52       6.29
Lane clock fall 20–80% (ps)               8.0        10.2       8.2        6.8
Old model window centre (ps)              −5.2       −7.2       −6.7       −3.6
Transistor lock code from the lane        114.7      105.5      107.7      120.9
Trained code before                       122        114        117        5
Trained code now                          115        105        107        122
========================================  =========  =========  =========  =========

The transistor lock code is the code whose EE and EO clocks, plus the decision instant,
fall on the median crossing of the lane run, read from the model's interpolator table. The
trained codes now are from ``signoff sim signoff/nikso.toml model --corner CORNER`` on this
change.

The lane bench on this change (``signoff sim signoff/nikso.toml lane --corner CORNER``) ran
at ss_hot and ss_cold:

============================================  ===================  =================
Figure                                        ss_hot               ss_cold
============================================  ===================  =================
Trained code (before)                         105 (114)            107 (117)
Edge samples late / early at that code        65 / 70 (2 / 133)    66 / 69
Phase detector: wrong / right votes           1 / 26 (2 / 18)      0 / 29 (2 / 22)
Bit errors / bits compared                    0 / 272              0 / 272
DE / DO clock edge against the eye centre     −0.094 / −0.098      −0.143 / −0.147
Eye at the data-sampler inputs (mV, UI)       549, 0.58            605, 0.66
Model against transistors: height / width     5.0 / 5.4 %          8.6 / 0 %
Edge bias (UI)                                0.022                0.001
Lane transient / whole bench (CPU s)          1,475 / 1,896        1,498 / 1,931
============================================  ===================  =================

The figures in brackets are those of the lane runs of commit cbe04c5 above (ss_hot) and of
the CI run of commit 97d2d70 (ss_cold, whose lane ran on code 117). The edge samples now
split evenly, so the model locks where the transistors do. The data samplers' clock edges
now fall 0.09 to 0.15 UI before the eye centre, since the samplers decide 6 to 8 ps after
their edges. The lane's sampling offset places the clock edge rather than the decision
against the eye centre, so it no longer tells how well the lock is placed.

At ss_hot one wrong vote is left, in the early step. One transition of that step crossed
2.5 ps before the edge samplers' decision (the same analysis on the new waveforms, with the
instant of 7.1 to 8.2 ps that the lane now shows). The cause is the interpolator's step
near the lock code rather than the lock. Sixteen codes early of code 105 move the edge
clocks by 13.1 ps at ss_hot and sixteen late by 18.2 ps, against 15.6 ps for an even step,
while the crossings spread over 27 ps. At ss_cold the spans are 13.9 and 17.1 ps, and the
stepped words of the lane run left 9.2 ps to spare on the late side and 2.4 ps on the early
side. At ff_cold the table gives 24.1 ps early and only 7.5 ps late of the lock code, and
the lane at ff_cold on code 122 (``signoff sim signoff/nikso.toml lane --corner ff_cold``)
split its edge samples 70 / 65 at that code but gave 4 wrong votes of 34, against 1 of 26
on code 5 in the CI run of commit 97d2d70. Its late step's crossings came within 0.4 ps of
the edge samplers' decision at the instant of about 4 ps, so the late step is the likely
seat of them. The lane had no bit error in 272 bits, an eye of 551 mV and 0.70 UI, and
took 1,562 CPU seconds of transient and 2,022 in all.
A row that holds at every corner needs either a phase-detector test whose step moves the
clocks by a fixed time rather than a fixed number of codes, or an interpolator whose
16-code spans each cover the crossings on their side of the lock, about 15 ps.

The model bench on this change gave 0 errors in 10,000,080 bits of jitter tolerance at
every corner, with the same trims as before and no calibration failure. It took 748, 755,
801 and 769 CPU seconds at tt, ss_hot, ss_cold and ff_cold on a loaded machine.
The instant deck costs about 59 CPU seconds a corner. 0.25 ps steps gave the same instant
to 0.01 ps as 0.5 ps at tt.

Code-bus stepper against the divided clock
------------------------------------------

The routed logic misses setup by 632.8 ps at the slow corner and 229.4 ps at the fast one
(``bench/flow.py`` on commit 5e10647). Both bind on the path from the loop's code register
in ``nikso_cdr`` through the distance and step choice of ``nikso_slew`` into its bus
register on the CK2G falling edge, a quarter of a CK1G period after the loop register. The
RTL takes that quarter period for the logic, but CK1G leaves the divider register of
``nikso_des2`` and crosses its own tree of some 550 registers. After the tree the divider's
clock-to-output took 99 ps, its inverter 81 ps and the CK1G tree 122 ps at the slow corner,
against 72 ps for the CK2G tree to the stepper, so the quarter period is gone before the
distance starts.

We tried three changes in scratch builds. Sizing the divider's inverter up (INVx4, now in
the flow's pre-tree hook) gained 45 ps. Taking the loop's code on the CK2G rising edge in the
middle of the word, so that the stepper reacts half a word later, failed the CDR loop tests
of ``tests/test_rtl_cdr.py``: at 300 ppm with three words of delay the edge error passed 4.5
codes, and the loop without integrator lagged. Running the step on the rising edge with a
falling-edge copy for the bus, a whole word later, failed the 300 ppm test as well. The
loop has no half word of delay to spare.

A fix that keeps the loop delay moves the divider to the CK2G falling edge, so that CK1G,
after its tree, lands near the CK2G rising edge. The word register would then take the
newest half-word straight from the slice, and the CDR would register the direction of the
word's first bus step with its code, computed for each of its step candidates in parallel
with the votes. It changes ``nikso_des2``, ``nikso_cdr`` and ``nikso_slew`` and is not built.

The same run leaves the loop in ``nikso_cdr`` 60.4 ps short at the slow corner, within one
CK1G period, and the recovery of the CK2G reset into the half-word registers of
``nikso_des2`` 247.9 ps short. Hold repair had put a chain of 18 buffers on the shared reset
net for the removal checks of the CK1G registers that it clears, against CK1G edges that the
held divider does not make. Commit 9d924a6 bounds that release to the CK2G cycle before the
first CK1G edge with no removal check, and its flow run had 2 hold buffers after the tree
instead of 38 and a recovery slack of +68.4 ps at the slow corner after global routing.

Block decks of the model and lane benches
-----------------------------------------

The model bench and the lane bench both start with the block decks of
``bench/lib/model_params.py``, which took 592 to 663 CPU seconds a corner in the CI run of
commit ee4dbd8, and 190 to 316 on this machine beside other runs. The two interpolator
decks were about 70% of it: each simulates both interpolator slices, their clock
buffers, the divider and four sampler loads for 10.5 ns on a 2 ps step, about 660 devices.

What we changed:

- The interpolator decks step the code by 8 (16 at half speed), so the unit cells move in
  blocks of 8 (16) whose weight bits are the same at every code of the run. Each block is
  driven through one weight pin, with its source resistance and wire load divided and
  multiplied by the block's size, and its identical units run as one unit of as many fins
  (``gen_model_pi.merged_cell``). The merged cell is built from the cell netlist when the
  deck runs, so a patched cell runs as patched, and a unit that differs from its block keeps
  its own devices on the block's pin. Each slice goes from 210 devices to 42.
- The front-end deck's four samplers, held in reset on the same nets, run as one sampler of
  four times the fins.
- Every sampler and clock-load instance of the block decks whose pins the deck ties to
  ground or together runs as a copy of its cell with those pins joined and the devices that
  the ties put in parallel merged (``bench/lib/tied_cells.py``): the six grounded trim
  devices of a sampler become one, and a clock load on one net becomes one device pair.
  Node names inside the cells stay, so the decks read the same nodes.

==============================  ==============  ===============  =========================================
Run                             Before (CPU s)  After (CPU s)    Figures against the run before
==============================  ==============  ===============  =========================================
decks with the half-speed       203             98               pi_table.txt and pi_table_half.txt within
table, tt                                                        0.0001 ps, params.txt the same but
                                                                 fe_offset_v (0.01 uV) and two figures
                                                                 in the seventh digit
decks, ss_hot                   190             91               as at tt
decks, ss_cold                  222             100              as at tt
model bench, ss_cold            393             294              trained codes and training trace the
  decks / jitter run            196 / 144       96 / 143         same, every row figure the same
model bench under the           242             147              jtol_bit_errors 65,535 over 135,520
quadrant fault, tt                                               bits before and after
  decks                         202             106
model bench, ff_cold            447             269              as at ss_cold, but one of the 32 samples
  decks / jitter run            279 / 119       99 / 118         of pi_table_half.txt moved 0.025 ps
==============================  ==============  ===============  =========================================

The runs before are of commit 17af015 and the runs after of commit 937c67f (ff_cold of
3d0319f, whose decks are the same), on this machine beside other runs. The pairs at tt,
ss_hot and ss_cold and under the fault ran side by side, since the load alone moved the
unchanged decks between 192 and 316 CPU seconds over the evening. The decks are
``bench/lib/model_params.py --corner CORNER --half``, the benches ``signoff sim
signoff/nikso.toml model --corner CORNER``. At tt and ss_hot the whole model bench, run
apart, also kept its trained codes, training trace and every row figure. The half-speed
table at ff_cold moved where ngspice's step grid met a clock-source breakpoint 0.25 ps
later than before. The unchanged deck with 1e-21 F added on one interpolator output moved
the same sample by 0.033 ps, so that is the table's own resolution on the 2 ps step.

Under the quadrant fault every model run stops early (the jitter run once the logic's
error counter saturates, the relock and half-speed runs at the lock time-out), so the
rerun's time goes to the decks (106 of 147 CPU seconds) and the Verilator build (25).

We measured and left out:

- A shorter power-up lead in the interpolator decks: 2.0 ns in place of 2.5 ns moved the
  table by 0.61 ps, 1.5 ns by 15 ps.
- Every 16th code in place of every 8th: the table interpolated from every 16th of the
  measured codes is up to 2.96 ps from the one from every 8th.
- Fast ramps in the front end's window sweeps: the trips lie 4 to 10 mV either side of the
  offset in a sweep of 14 mV either side, so there is little to ramp fast.

Hysteresis idle run and the logic bench under its fault
-------------------------------------------------------

ngspice's own count on the old idle deck at tt gave 60,837 time points and 213,375
iterations for 2000 UI, with 92% of the time in the loads of 145 BSIM-CMG devices and no
rejected point. Each noise and clock corner is a breakpoint, after which the step restarts at
a tenth of the gap and doubles back to the 3 ps cap, so the cap sets most of the points. The
idle run now counts on a 6 ps largest step, 40,622 points. The start keeps 3 ps through a
source whose corners are breakpoints every 3 ps up to the count, since 6 ps stopped in the
supply ramp at ff_cold and 10 ps stopped at ff_cold just after the start even with it. The
decisions are read on the same 3 ps grid as before.

The decks also leave out what sits still. A sampler held in reset on CKHOLD loads the data
nets through its input pair, whose drains its reset devices hold at VSS, so the held samplers
keep only the pair, the tail and those two reset devices. At one trim code the comparator's
switched-off magnitude stacks are copies of the unit stack in binary fins and merge into one
stack of their fins, and in the idle run the clocked samplers' trim varactors, all on VSS,
are one device of their fins. The idle deck went from 145 to 90 devices.

Every figure that a row judges is the same. The window trips moved by 0.41 µV or less against
about 14 µV that a sweep moves in one step, which shows in the fourth digit of some trips
(3.824 to 3.823 and −8.184 to −8.183 mV at tt, 6.871 to 6.870 mV at ff_cold). The output noise moved by 1 or 2 µV of 4,004 and
3,921, and the smallest sampler input on the idle line by 0.9 mV of 273 with the 6 ps step.
Every idle decision is the same at every corner.

The logic bench under its planted fault waited for data up to its own 120 µs after the
sequencer had reached its error state at the design's 35 µs lock time-out, then counted
16,384 words, and two cases ran into the 200 µs watchdog. A wait now ends in the error state,
which holds until the host restarts, and a case whose bring-up misses data ends after the
bring-up's checks. The clean run keeps all 195 checks.

====================================  ==============  =============  ==================================
Run (side by side on this machine)    Before (CPU s)  After (CPU s)  Figures
====================================  ==============  =============  ==================================
hysteresis, tt                        142.3           71.3           rows the same, see above
  window / trim / idle                14.5 / 8.5 /    6.6 / 6.0 /
                                      118.9           58.5
hysteresis, ss_hot                    139.7           63.3           rows the same, see above
  window / trim / idle                12.2 / 7.5 /    6.1 / 5.1 /
                                      119.8           52.0
hysteresis, ff_cold                   140.4           68.5           rows the same, see above
  window / trim / idle                12.7 / 8.6 /    6.5 / 6.9 /
                                      118.6           54.3
logic, clean                          92.2            87.8           0 of 195 failed, 835,464 bits
logic, phase-detector fault           291.9           128.8          36 of 178 failed before, 16 of
                                                                     108 after
====================================  ==============  =============  ==================================

The runs before are commit 17af015 and the runs after commit 6edc2cc (the logic 0776dfc), with
``signoff sim signoff/nikso.toml BENCH --corner C``, two at a time on a machine loaded to
about 12 on 8 cores. Left out: the noise as a B source without breakpoints took another 20%
of the idle run's points but cuts the noise corners inside a step, which lowers the noise.
Cheaper Verilator builds of the logic bench (-Os, -O1, or -O2 on the fast code only) saved 7
to 14 CPU seconds of the 37-second build and lost as much or more in the cases.

Interpolator bench dwell and solver
-----------------------------------

Both interpolator decks now solve with KLU, the sweep stops 20 ps after its last window
instead of 0.75 ns, and the sweep's scaled deserialiser and every sampler are held copies.
With a static decision the third and fourth stages of each shift register repeat the first
and second, and with every trim bit at VSS the trim varactors of a sampler act as one, so
their nets are joined (742 to 686 devices in the sweep, 827 to 817 in the slip run). KLU and
the shorter tail move no figure. The held copies move the phase table by at most 0.003 ps and
no judged figure beyond its fifth digit (quadrature at ff_cold 2.43432 to 2.43505 deg, INL at
ss_cold 7.1205 to 7.12043 deg).

==================================  ==============  =============
Run, side by side on this machine   Before (CPU s)  After (CPU s)
==================================  ==============  =============
tt, sweep and slip run              437             395
ss_cold, sweep and slip run         489             431
ff_cold, doubled wires, sweep       348             298
==================================  ==============  =============

The runs before are commit 17af015 and the runs after commit 42bb154, compared code by code
with ``bench/compare_pi.py``.

The sweep cannot take a shorter dwell. At ff_cold the edge 100 to 125 ps after a one-code
step differs from the one a period later by 0.04 to 0.4 ps on every code, the settling tail
of the clock buffer's coupling and self-bias. With 187.5 ps a code the phase table moved by
up to 0.71 ps (median 0.09 ps), the INL from 14.87 to 15.03 deg and the quadrature error from
2.43 to 3.44 deg. With 125 ps it moved by up to 3.9 ps, and an edge on the code step left a
window empty (``bench/pi.py`` at ff_cold with ``CODE_TIME`` changed). A 3 ps step moves the
table by 0.34 ps, clock sources without breakpoints save a quarter of the time points but
move the edges by 0.11 to 0.18 ps, and a 4 ps step stops the slip run with "Timestep too
small". The sweep keeps 250 ps a code and a 2 ps step.

Centring step of the offset bench
---------------------------------

The offset bench's centring step walked the comparator trim one code every 31 ps. That ended
five to ten codes past each fold of the code-2 window, while the logic waits five words after
each trim change and counts eight, so it sees a flip that comes within about 8 ns. The bench
now finds both folds with DC probes, each a DC sweep of the line at one trim from outside the
window to the idle level, so the comparator comes from the side the walk comes from and
settles fully. A transient that holds one trim for 5 to 10 ns after a reset to the walk's
side flips on the same codes (tt seed 1, ss_hot seed 15, ff_cold seeds 11 and 15). A settle
of about 1 ns would not do: past a fold the flip time falls roughly as 0.8 ns over the square
root of the codes past it, and ss_hot seed 15 took 4.93 ns at its fold.

The operating trim moved by one code on 6 to 11 of 20 seeds a corner. The idle margin is
4.60 mV at ss_hot (seed 15), not 4.81 mV, and 5.24 mV at ff_cold, not 5.42 mV. These are
corrections of the old walk's overshoot. The residuals, the step-1 codes and the seed count
are unchanged at tt, tt with doubled wires, ss_hot and ff_cold.

The probes alone saved no CPU, because a DC analysis of this deck always starts with gmin
stepping, and where the comparator jumps across a fold ngspice restarts that point with gmin
and then source stepping. The DC sweeps therefore run in a second ngspice process on KLU,
which solves them in about half the time, and a sweep that fails on KLU runs again on Sparse.
The transient and the noise analysis stay on Sparse, because a transient start at ff_cold
failed under KLU and KLU has no noise analysis. Every per-seed code and every judged figure is
the same on KLU at tt and ff_cold.

=================================  ==============  =============
Run, side by side on this machine  Before (CPU s)  After (CPU s)
=================================  ==============  =============
tt, walk against DC probes         540             499
ff_cold, walk against DC probes    679             736
tt, probes on Sparse against KLU   488             398
ff_cold, Sparse against KLU        734             569
=================================  ==============  =============

The runs are commits 17af015 (walk), 9ee5b3f (probes on Sparse) and 44eec2b (DC sweeps on
KLU). Measured and left out: a ``.nodeset`` of the bias nodes, which raised a sweep's cost 10
to 30 times, and coarse-then-fine code-0 and window sweeps, whose cost is their operating
points, not their points. The first seed at ff_cold still stops on the 4 ps transient step at
node iref, so that corner runs on 3 ps.

Front end with the junction load
--------------------------------

With junction area and perimeter on every device (commit 2bfec61) and nothing else changed,
the front-end bench (``bench/frontend_eye.py``) closed the eye at the data-sampler inputs at
ss_hot (0 mV, 0 UI) and left 210 mV and 0.36 UI at tt, while the pad eye stayed at 121 to
128 mV. The lane at tt ran error-free but missed eye width, edge bias (0.103 UI) and both
model agreements (30 %), and the model bench at ss_hot counted 578 jitter-tolerance errors.
The 400-fin comparator pair carried 7.35 fF of drain junction a side, and the gain stage's
tail sat in triode (Vsd 128 mV against a saturation voltage of 179 mV at tt).

At ss_hot (0.665 V) the three stacked saturation voltages leave no room when the gain
stage's gates sit on the comparator's drains: the comparator tail at a 0.40 V line, the pair
at 0.50 V and the gain tail need about 0.34 V between them against 0.355 V, even with every
tail at low current density. The comparator now drives the gain stage through a level shift,
1 kΩ bypassed by 100 fF on each side with a 69-fin sink, about 140 mV, so its drains stay high
for the pair and the gain stage's gates sit low for its tail. The attempts on the way, with
the eye at the sampler inputs from the front-end bench and the code-2 window at 0.45 V read
from a 0.7 mV/ns ramp:

==========  ===============================================  ================  ================  ==========================
Attempt     Change                                           ss_hot eye        ss_cold eye       Window tt / ss_hot
==========  ===============================================  ================  ================  ==========================
A           gain pair 340 to 170 fins                        236 mV, 0.41 UI
C           comparator pair 400 to 200 fins                  closed                              the gain pair's Miller
                                                                                                 load dominates
A2          gain pair 100 fins                               303 mV, 0.50 UI                     gain tail deep in triode
B4          level shift, low-density tails, gain pair 120    430 mV, 0.63 UI
B8          sinks on the tail diode                                                              0.2 to 0.8 mV at slow
                                                                                                 corners
W6          diodes 52, cross-coupled pair 260                269 mV, 0.42 UI   3 mV, 0.05 UI     20.0 / 17.3
V6          diodes 28, cross pair 130, 100 fF bypass         409 mV, 0.56 UI   472 mV, 0.61 UI   16.4 / 11.9
Y1          every comparator current 1.5 times               475 mV, 0.59 UI   504 mV, 0.66 UI   21.6 / 16.2
D3          diodes 50, cross pair 220, bleeds 86, 1 kΩ       424 mV, 0.59 UI   461 mV, 0.64 UI   21.6 / 16.3
==========  ===============================================  ================  ================  ==========================

D3 then missed idle_margin at ss_hot with 1.6 mV: its tail and sinks hung on a diode fed
through a 6-fin PMOS while the bleeds sat on NBIAS, so a seed moved the diodes' share of the
load current by 30 % and the code-2 window spread from 3.4 to 22 mV over the 20 seeds. Feeding
that diode six times harder gave 4.39 mV, and the tail and sinks on NBIAS gave 7.81 mV but put
the tail into triode at 0.40 V. With the bleed reference, the tail and the sinks all on one
low-density diode (commit 8fbd103) the feed's error scales all three alike: 7.17 mV, windows
15.0 to 20.8 mV over the seeds.

The lane at tt and ss_cold then stopped in the model's fit: on a weak single bit the
transistor comparator, with its 21.6 mV window, flipped late and briefly (a 9 ps pulse at
the sampler inputs at tt) where the model's pole with hysteresis flipped 11 ps earlier and
held. A twice-wider trim unit, tried for the centring walk across the wider window, put the
±127 trips outside the benches' sweeps and was taken back. The final sizing (commit 179fe2a)
has more bleed, for windows of about 18 mV at tt and 14 mV at ss_hot, and trim stacks with a
bottom device of twice the fins for 1.2 times the step. The figures of this design at every
corner are those of the README's CI run.

Held frequency at ff_cold with the redesigned front end
-------------------------------------------------------

In the first sign-off run of the redesigned front end (commit 55c4a36) the model held
297.64 ppm through the idle at ff_cold, 2.36 ppm off against the 2 ppm of
``idle_held_frequency``, where the old front end had held 0.49 ppm off. The front end's
lower gain raises its noise at the pad (0.28 against 0.18 mV rms at ff_cold), the bang-bang
loop dithers more, and the integrator's average over about 16 words, which hold loads, still
carried 2.5 steps of 0.95 ppm of that dither. Over about 64 words (``AVERAGE_SHIFT`` 6 in
``rtl/nikso_cdr.sv``) the model bench held 0.45 ppm off at ff_cold and 0.46 ppm at tt, with
every other model row unchanged, and the logic bench passed its 15 cases. The longer average
only lags during acquisition, when hold is not used.

Front-end headroom at the ends of the common-mode range
-------------------------------------------------------

The headroom test judges every device of the signal path against its own saturation voltage
with 20 mV of margin, at 0.40, 0.45 and 0.50 V of line common mode. The redesigned front end
misses it in four places: the gain-stage tail at ss_hot (-6.6 mV at 0.40 V, code 3 at its
balanced point) and at ss_cold (18.9 mV at 0.40 V), the comparator pair at ss_hot with the
line at 0.50 V (-12.9 mV, code 0), and the comparator tail at ss_cold with the line at
0.40 V (17.4 mV). They stand open as listed misses in ``signoff/pending``, and the test fails
on any other short device or on a listed one that has its margin.

The gain-stage tail alone clears with the level-shift resistors at 1.35 kΩ, which lower the
gain pair's gates by about 40 mV at ss_hot and open the eye at the sampler inputs from 432 mV
and 0.61 UI to 470 mV and 0.66 UI (front-end bench). The shift sinks pay for it one for one
and keep about 22 mV. The comparator tail at ss_cold clears with a wider bias diode and
mirrors scaled to keep their currents. The comparator pair at ss_hot needs its drains about
35 mV higher, and every way of lifting them also weakens the cross-coupled pair, whose gates
are those drains:

======  ===================================================  ============================  ====================  =================
Try     Change against the design                            Headroom                      ss_hot window (mV)    ss_hot eye
======  ===================================================  ============================  ====================  =================
E3      gain pair 90, 1.35 kΩ, comparator pair 500           clear at ss_hot and ss_cold   0.7 / 0.9 / 0.4
E8      1.5 kΩ, comparator tail 480, cross pair 340          clear at every corner         8.7 / 10.8 / 11.7     185 mV, 0.42 UI
E13     1.5 kΩ, gain pair 85, cross pair 310                                               8.4 / 9.8 / 9.5       415 mV, 0.64 UI
E19     2.0 kΩ, sinks 50, gain pair 70, wider tail diode,    clear at ss_hot and ss_cold   10.1 / 12.1 / 12.4    404 mV, 0.61 UI
        code-2 switch 640
E21     E19 with the cross pair at 310                       as E19                        10.9 / 13.0 / 13.3    387 mV, 0.59 UI
======  ===================================================  ============================  ====================  =================

The windows are at 0.40, 0.45 and 0.50 V, against 12.0, 13.4 and 12.3 mV for the design, whose
eye in the same bench is 432 mV and 0.61 UI. None kept both the ss_hot window and the eye
within 10 %, so no sizing was taken. The comparator pair wants a drain level that does not
also bias the cross-coupled pair, such as a separate common-mode load or a cross-coupled pair
on a reference of its own. The headroom deck itself stopped at ss_cold on two of these
sizings ("timestep too small" in the transient operating point of the held samplers), which
a deck that reads the latched states from a different start would avoid.

Floorplan wire loads
--------------------

Every net between blocks carried the 0.15 fF of a local net (finding 28). The slice now has a
floorplan sketch, from the fin counts on the kit's fin and gate pitch, and each net between
blocks carries its length times the OpenROAD flow's ASAP7 RC settings (0.173 fF/µm signal,
0.145 fF/µm clock), 0.2 to 3.8 fF, defined once in ``spice/nikso_wires.sp``. The pi bench met
every row at tt, ss_hot and ff_cold with them and at twice them. At ss_cold the code register
missed its write (above). INL moved by under 0.4°, quadrature by under 0.2°, the sampler-clock
edges slowed by 1 to 2 ps, and at tt the lane's capture margins moved by under 2 ps.

Code register write with the code-bus wire
------------------------------------------

With the floorplan's wire load on the code bus (2.13 fF a line, 12.3 µm from the code register
to both interpolators), the pi bench's slip run at ss_cold counted 4 CK2G slips where it had
counted none: at each quadrant boundary the code stepped wrongly and three words came out
563 ps long. The weight line is the register's latch node. The 50 ps load pulse let its
2-fin write gates take W0 only to mid-rail, 31 ps after the pulse opened, and the one-fin
keeper pulled it back when the pulse closed (the slip deck cut to 6 ns, with the register's
nodes saved). A 2-fin driver on each line, with the latch node inside, wrote the code but
added 64 devices. The write gates are now 4 fins and the pulse drivers twice their size,
which writes the line 21 ps into the pulse at ss_cold (28 ps with the wire doubled) and adds
no device. The pulse now closes about 74 ps after CK2G at ss_cold and 84 ps at ss_hot, the
widest corner, against the bench's 100 ps of bus delay. The slip run counts 0 slips at all four corners.

Static windows from DC sweeps
-----------------------------

The window read from a 0.7 mV/ns ramp was not the static window. Near a fold the comparator
leaves its state late, and the ramp's excess fell only about four times for a ten times
slower ramp (tt, code 2: 16.53 mV at 0.7 mV/ns and 15.78 mV at 0.07 mV/ns, read against the
sweep source, against 15.57 mV static), so 0.2 mV would have needed 0.04 to 0.065 mV/ns. The
figure was also read from the pad at the moment the output crossed zero, while the flip kicks
the pads back by about 0.45 mV, so the two errors partly cancelled. A DC sweep carries each
solution to the next point, so it stays on a branch until the branch ends. At tt it flips
between 7.75 and 7.80 mV going up and between -7.75 and -7.80 mV going down, and a transient
held at 7.72 mV from the low state for 2 µs stays there. The bench now sweeps coarse over the
span and then at 0.05 mV over each window, which reads it within 0.1 mV (15.60 mV at tt
against 15.57 mV at 0.01 mV steps, 11.50 against 11.48 mV at ss_hot, on commit 2bfec61).

Past a fold ngspice solves the next point from a new operating point, which would reset any
other front end inside its window, so every seed of a study has a deck of its own. A first
3-seed try with all front ends in one deck read every one at 14.69 mV. That new solve can
also fail: a study seed failed on floating trim-stack nodes, fixed by a 100 GΩ shunt on every
node of the deck (figures unchanged), and the ff_cold scan stopped once at a fold. A window
deck that stops reruns on a grid moved by half a step, then a quarter, the bench prints
``window_retries``, and a window whose retries all fail fails the bench.

Unit tests on several workers
-----------------------------

The first clean-clone run of ``.ci/run`` with the unit tests on eight workers (commit
8476f1e) stopped before ``signoff run`` with 28 errors of 671 tests. The tests of
``tests/test_model.py`` share one Verilator build folder through a fixture of the module, and
pytest-xdist handed them to several workers, which built into that folder at once and broke
each other's precompiled headers. On a tree that already held the build the same command
passed. The unit tests now run with ``--dist loadfile``, which keeps the tests of one file on
one worker.

CI cost history
---------------

These are the CPU runs made before the CI run of commit ee4dbd8, in the order in which they
were made.

Every bench prints its CPU seconds. The estimate takes 3.6 ms a device for each bit
(62.5 ps) simulated, the cost of the first lane on a 1 ps step, divided by 2.7 for the 2 ps
largest step that the lane and the interpolator bench now use. The measured figures come
from the CI run above, in which every run shared the 8 cores with the others.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs in CI
     - Devices
     - Simulated a run
     - Estimate a run (CPU s)
     - Measured a run (CPU s)
   * - lane (phase table and lane)
     - 4
     - 1284
     - 13.5 + 23.7 ns
     - 1020
     - 1501 to 1680
   * - hysteresis (windows, trim, 2000 UI idle)
     - 4
     - about 175
     - 125 ns of idle line and slow window ramps
     - 600
     - 501 to 533
   * - hysteresis under the fault
     - 4
     - about 175
     - as above
     - 600
     - 487 to 524
   * - offset, 20 seeds
     - 4
     - about 190
     - one transient a seed, its length set by the search
     -
     - 1046 to 1791
   * - offset, doubled wires at tt
     - 1
     - about 190
     - as above
     -
     - 1418
   * - pi (128-code sweep and slip run)
     - 4
     - 970 and 919
     - 36.8 ns and 14.5 ns
     - 1040
     - 1517 to 1665
   * - pi, doubled wires
     - 4
     - 970 and 919
     - as above
     - 1040
     - 1561 to 1625
   * - unit tests (headroom, channel, generated files)
     - 1
     -
     -
     -
     - 77 s of wall time


In all 30,302 CPU seconds of benches, against a budget of 20,000, and about 100 minutes of
wall time on 8 cores against an aim of 30 and a limit of 45, with four block benches of our
own running beside CI for its first 40 minutes. Signoff runs the fault's reruns after every
row, so the last ten minutes use four cores. The lane, the offset bench at the slow
and cold corners and the interpolator bench each come near or past the 1,500 CPU seconds
allowed to one run. The levers not yet taken are in ``doc/failures.rst``.

Since that run the interpolator sweep simulates its four deserialisers as one copy of four
times the fins, the slip run leaves out the blocks on the data clocks, and the hysteresis
decks simulate their samplers held in reset as one scaled sampler (see "CI time" in
``doc/failures.rst``). No figure moved. These runs of the benches on this machine give the
CPU seconds before and after, the runs after from ``signoff sim signoff/nikso.toml BENCH
--corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Run
     - Devices after
     - Before (CPU s)
     - After (CPU s)
   * - pi at tt
     - 742 and 827
     - 1,559 (commit 8ef69c7)
     - 1,288
   * - pi at tt, doubled wires
     - 742 and 827
     - 1,625 (CI)
     - 1,272
   * - pi at ff_cold
     - 742 and 827
     - 1,622 (commit 8ef69c7), 1,665 (CI)
     - 1,223
   * - pi at ff_cold, doubled wires
     - 742 and 827
     - 1,567 (CI)
     - 1,239
   * - pi at ss_cold
     - 742 and 827
     - 1,557 (CI)
     - 1,155
   * - pi at ss_cold, doubled wires
     - 742 and 827
     - 1,575 (CI)
     - 1,143
   * - hysteresis at tt
     - 88 and 144
     - 540 (commit 8ef69c7)
     - 399
   * - hysteresis at ff_cold
     - 88 and 144
     - 597 (commit 8ef69c7), 533 (CI)
     - 423
   * - hysteresis under the fault at tt
     - 88 and 144
     - 507 (CI)
     - 384
   * - offset at ff_cold, unchanged
     - about 190
     - 1,712 (commit 8ef69c7)
     -


Against the CI run the interpolator bench saves 317 to 442 CPU seconds a run and the
hysteresis bench 105 to 123. If ss_hot, which we did not rerun, saves as much, that is about
3,000 and 900 CPU seconds over the eight runs of each. The offset bench is as it was.

The lane has lost its phase-table transient but gained the block decks, the Verilator
build, the training, and 8 ns of stepped codes for the phase detector. The model bench and
the logic bench are new, and the interpolator fault reruns the model bench at every corner.
These runs on this machine give their CPU seconds:

.. list-table::
   :header-rows: 1

   * - Run
     - Runs in CI
     - Measured a run (CPU s)
     - Source
   * - model (decks about 290 to 320, Verilator build about 60, jitter run about 200)
     - 4
     - 508 to 538
     - ``bench/model.py`` on commit 051dbe5
   * - model under the interpolator fault
     - 4
     - about 500
     - as above, the jitter run with the patch at tt
   * - lane transient (32.1 ns, 1284 devices)
     - 4
     - 1,236 to 1,251 ngspice
     - ``bench/lane.py`` of commit cbe04c5 at ss_hot and ss_cold
   * - lane with its decks, build and training
     - 4
     - about 1,650
     - the two lines above added
   * - logic (15 cases and the reset test)
     - 1, and 1 under its fault
     - 148; 439 under the fault
     - ``bench/logic.py`` on commit 105b52b


In the CI run of commit 97d2d70 (``.ci/run`` on a clean clone, empty HOME, 8 cores of this
machine with nothing else running) the benches took these CPU seconds a run: lane 1,547 to
1,662, model 555 to 579, logic 136, interpolator 1,026 to 1,120 (eight runs), offset 916 to
1,493 (five runs) and hysteresis 329 to 358. The rows took 24,500 CPU seconds and 58
minutes, the three faults' reruns 20 minutes more, and the whole of CI 81 minutes of wall
time against the aim of 30 and the limit of 45. It stands in ``signoff/pending`` as
``cpu_budget``.

The model's unknown-value checks in Icarus
------------------------------------------

The model's checks of unknown values on the code bus, the trims and the hysteresis never
fired, because the model ran only in Verilator, which is two-state. Icarus 13 could not
compile the model as it stood. The model package keeps its parameters in an associative
array and passes the random streams and the tables by reference, and the interpolator reads
its table through an array reference, none of which Icarus takes. The front end computed its
pole weights in a function with output arguments, and the sampler made a non-blocking
assignment in a function and used its event before declaring it. The last three were changed
in the model (a task each, and the event declared first) without moving any figure of the
model bench at tt. The package and the interpolator are replaced in the Icarus bench by
stand-ins with the same names, which read the same parameter files.

In Icarus, ``$isunknown`` returned 1 for the concatenation ``{PIW, PIS}`` with both buses at
0, so the code register's check fired at every load. Each bus is now tested on its own. The
front end's check, moved to the sampler clock edges, fired at time 0, where the clock
buffers' outputs leave X and the logic's reset reaches HYST and TRIMC within the same time
slot. The samplers of DO and EO have the same race, since their clocks fall from X there.
Both checks now start after time 0.

The load pulse of the code register is widest at ss_hot, not ss_cold. A copy of
``bench/decks/pi_code.sp`` with the floorplan's wire loads on CK2G and the code lines has the
pulse close 84.0 ps after CK2G at ss_hot and 73.5 ps at ss_cold at the nominal load, and
102.9 and 90.2 ps with the wire loads doubled. The model holds the bus for 103 ps.
