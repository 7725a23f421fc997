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
