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

Start-up deadlock of the code register at ss_cold
-------------------------------------------------

In the CI run of the lane at ss_cold the edge clock ran from 3.4 ns, stopped at 4.4 ns and
only started again at 8.6 ns, so the lane stopped with no figures (``bench/lane.py``,
ss_cold). The pulsed latches of ``nikso_picode`` open only on a CK2G edge, and CK2G only
runs once the recovered clocks do. Until the first edge, the quadrant bits S0 and S1 hold
whatever their resistive keepers settle to, and a mid-level S bit splits a tail between its
two pairs, which cancels the clock. This cause is inferred from the circuit. The run saved
no waveform of S0 and S1 to show it. The planned fix is to make the register transparent
while RSTB is low, so the code bus reaches the slices before the divider starts. Until it
is built and rerun, the lane rows at ss_cold stand in ``signoff/pending``.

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
(``calibration_failures`` and ``comparator_check_after_samplers_failures``); the procedure
keeps the check where the plan puts it until the plan is revised.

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
The window follows the current left to the diodes and cross-coupled devices once the
bleeds have taken theirs, and the bleed current came from a 2-fin NMOS and a 2-fin PMOS
diode mirrored 22 times, each with 11 mV sigma of threshold. A bleed reference of the
bleeds' own fin count, fed by a 43-fin NMOS from NBIAS, cut the width sigma to 2.1 mV at tt.
Shifting one device at a time by one sigma then showed the diodes, the reference NMOS and
the reference diode as the largest terms. The bleeds now take 40% of the tail rather than
61%, which halves the window's sensitivity to the bleed share, and every PMOS load is 1.5
times wider at the same current. Over the same seeds the code-2 window is 14.6 to 20.5 mV
with a width sigma of 1.51 mV at tt, 12.1 to 17.1 mV (1.23 mV) at ss_hot and 14.0 to
19.7 mV (1.46 mV) at ss_cold, and the centre sigma is 1.07 to 1.12 mV.

Hysteresis codes 1 and 3
------------------------

Code 1 gave a window of 0.24 mV and code 3 only 4.2 mV more than code 2 at tt
(``bench/hysteresis.py``, tt). The 24-fin cross-coupled pair of code 1 was smaller than the
34-fin diodes, so it raised the gain without ever latching, and adding it to the 124-fin
pair of code 2 moved the fin ratio little. Both pairs now have about twice the diode's fins
(150 and 176 fins on 78), so each code latches, and their switches are wide enough that
ss_hot keeps its window. The windows are 11.3, 18.0 and 39.4 mV at tt for codes 1, 2 and 3.

Comparator trim widens the window
---------------------------------

The trim sinks its current from one output only, so it adds to the load current on that
side. At code 2 a trim of ±64 (12 mV at the pad) widens the window from 18.0 to 23.2 mV at
tt and from 14.8 to 19.2 mV at ss_hot (``bench/hysteresis.py``). A centring trim of one
sigma of the window centre (about 6 codes) adds about 0.5 mV. We have kept the one-sided
trim. A trim that steers a constant current between the outputs would hold the window,
but it needs an offset-binary code rather than sign and magnitude.
