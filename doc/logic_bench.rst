Logic bench
===========

The logic bench closes the real logic (``rtl/``) around the slice model
(``nikso_rx_model``) from power-up and checks itself. It has no corners, because the model
runs on one fixed parameter set and the logic does not depend on a transistor corner. One
Verilator build of ``bench/sv/logic_tb.sv`` serves every case, and each case is one run of
that binary with ``+case=NAME`` and a fixed seed. The same command then runs the Icarus reset
test of the logic (``bench/logic/reset_test.py``).

::

   python3 bench/logic.py                      # every case, then the reset test
   python3 bench/logic.py --case halfspeed     # one case while debugging
   signoff sim signoff/nikso.toml logic --corner tt

Testbench
---------

The testbench drives the four bench clocks (CK0 rising at n × 125 ps, the others a quarter
period apart) and CKREF at 1 GHz from the same time base, so CKREF is locked to the bench
phases as on the chip. It follows the slice's HALF pin with 4 GHz clocks and an 8 Gb/s line.
The host bus is driven on the falling edge of CKREF, one transfer a cycle.

The far end launches bit k at 5.5 ns + k × UI × (1 − ppm × 1e-6) and writes the pads on the
model's own grid of pad steps. A bit adds the pulse response times its level against the idle
level, which is −pad_v0 over the pulse area in UI, so a busy line carries pad_v0 plus the
pulses of its ones and an idle line sits at exactly 0 V with the pads at the 0.45 V common
mode. The bench checks once a run that this idle level is within 5% of half a bit. By default
the far end follows the link: it is idle while the sequencer is in reset, waits for idle,
calibrates or has failed, and sends PRBS7 or PRBS31 otherwise. Some cases force it idle or
busy instead.

Received words are checked against the PRBS recurrence itself (x^7 + x^6 + 1, or
x^31 + x^28 + 1), bit by bit in time order with ``word[0]`` first, so the bench needs no
alignment to the far end and an inverted or reordered word fails. The testbench also decodes
PIW and PIS on every CK1G edge as the slice does, counts codes that are not a reflected
thermometer code, and keeps the unwrapped code to measure how fast the interpolator turns.
The assertions of the model and of the logic do not stop a run. Each case counts as one
more check that fails when any of them fired.

The calibration cases set their offsets in a copy of ``params.txt`` in the case's run folder,
because the model takes every offset from that file.

When the parameter set has no ``pulse_8g.txt``, the bench builds the 8 Gb/s pulse from the
16 Gb/s one as two bits in a row, which the linear channel and driver make exact apart from
the interpolation between samples, and prints ``pulse_8g_derived = 1``.

Cases
-----

==================  ====  ===============================================================
Case                Seed  What it checks
==================  ====  ===============================================================
bringup_prbs7       11    power-up to data on PRBS7: calibration on the idle line, lock,
                          hysteresis back at code 2, 0 errors in 262,129 bits after lock
                          from the bench and from the logic's own checker, every code a
                          thermometer code
bringup_prbs31      12    the same on PRBS31, with the checker set through the register
cal_offsets         13    front-end offset at 23% of the comparator trim range (5.5 mV, four
                          sigma) and the four sampler offsets at +8, −5, +3 and −10% of the
                          sampler range: both trip points of the code-2 window at least
                          5 mV from 0 V at the pad, the operating comparator trim within one
                          step of the walk's midpoint on the model's window, each sampler
                          trim within one step of the value that cancels what its sampler
                          sees at the code-0 comparator trim, then 0 errors
cal_beyond_range    14    front-end offset at 1.5 times the comparator range: error state,
                          calibration-failure bit, status naming the calibration step, held
cal_walk_end        25    front-end offset at 60% of the comparator range (14.4 mV), which
                          the code-0 search trims but the centring walk cannot: the
                          comparator trim reaches the end of its range at code 2, then the
                          same error state as cal_beyond_range
cal_data            15    the far end starts PRBS7 once calibration has begun: error state
                          with the calibration-failure bit
timeout_idle        16    a line that is never idle: the wait for idle times out, no
                          calibration, no calibration-failure bit
timeout_cal         17    calibration time-out written to 1 (1.024 µs): calibration times
                          out without the calibration-failure bit
timeout_acquire     18    a far end that stays silent after calibration: acquisition times
                          out
timeout_lock        19    a far end 5000 ppm fast, beyond the loop's range: lock times out
idle_return         20    tracking at 300 ppm, then 2048 words of idle line: idle state, the
                          integrator unchanged through the idle, the interpolator turning
                          at the held frequency within 4 codes, codes and hysteresis held;
                          back to data without recalibration and 0 errors after word 64
track_300ppm        21    300 ppm: integrator within 10% of −314.6/1024 code a word, the
                          code moving −0.307 codes a word within 10%, 0 errors, and every
                          vote window from data entry under both loss-of-lock thresholds
halfspeed           22    after lock the host stops the sequencer, sets the half-speed bit
                          and starts again: retraining on 4 GHz clocks and an 8 Gb/s line,
                          CK2G at 1000 ps, 0 errors
host_300ppm         23    at 300 ppm, register writes read back, a loop-gain write arriving
                          whole in the CK1G domain, status, trims, code and integrator read
                          through the crossing, 0 errors while the host works
reset_in_lock       24    chip reset during lock: status low, divider held with bias on,
                          hysteresis 2, trims and code 0, then a new bring-up to 0 errors
stuck_0             26    in data at 300 ppm the far end drives 0 for 40,960 words: straight
                          from data to idle, never locked, data or word valid, the checker
                          never in sync, never the error state; then PRBS7 again, data and
                          0 errors
stuck_1             27    the same with the far end driving 1
idle_from_0         28    in data at 300 ppm the far end sends 16 zeros and stops, so the
                          comparator holds 0: straight from data to idle, held there for
                          8192 words without lock or sync; back to data without
                          recalibration, codes kept, 0 errors after word 64
idle_from_1         29    the same with 16 ones, so the comparator holds 1
idle_stray          30    in idle, one bit from the far end (a single transition), and
                          2048 words later a one-bit glitch: the sequencer stays in idle
                          with the loop on hold; then data and 0 errors
payload             31    in data at 300 ppm the far end switches to a payload that is not
                          PRBS (a xorshift stream): data, lock and word valid held over
                          8192 words, no vote window near a loss of lock, the checker's
                          count rising
lost_lock           32    in data the far end jumps from 300 to 3000 ppm, past what the
                          loop follows: back to lock within 8 µs, held there without lock
                          over 8192 words; the far end back at 300 ppm gives data again
                          and 0 errors
timeout_lowered     33    a busy line keeps the sequencer waiting for idle; after 6 µs
                          (5 of the 16 units) the host writes the limit to 2: the error
                          state follows within 2 µs, with the status naming the wait
step_in_range       34    in data the far end steps from 300 to 900 ppm, within the loop's
                          range: data, lock and word valid held over 8192 words while the
                          integrator follows, then 0 errors
==================  ====  ===============================================================

The line cases put the far end into a mode of its own. It may drive one level for ever (a
stuck line, the pads at that level's steady value), drive a level for a given number of
bits and then stop (an idle whose comparator holds that level), or send a payload from a
32-bit xorshift generator seeded from the case. The bench follows which steps the
sequencer visits from a mark, and counts the CKREF cycles in which it reads locked, data
or word valid, or the checker reads in sync, while a case watches the line.

Line monitor
------------

``nikso_line`` watches the CK1G data and edge words. It forms its own transitions and
early and late votes with the pairing of the loop's detector, so it needs nothing from the
loop. The line is idle after 8 words without a transition and busy again after 8 words with
transitions in a row. A stray transition touches one word and a one-bit glitch at most two,
while a line with data has a transition in nearly every word.

While the sequencer is in lock or data, the monitor counts windows of 2048 words with
transitions. A window ends in a loss of lock when its word votes and those of the window
before lean one way by 384 or more, or when 160 or more of its words are the third or later
in a run of unanimous words (four or more votes, all the same way) that vote the same way.
The first sign catches a loop that holds the data on its proportional path alone, with the
integrator at its limit. It needs two windows because the integrator that follows a step of
the far end's frequency within range leans the votes for about one window. The second sign
catches a loop that slips, whose edge samples sweep the whole bit so that its words vote all
one way for several words in a row, while the sweep evens out the lean. An idle line has no
votes and never ends a window, and the sequencer takes idle entry before a loss of lock. The
verdict holds until the next window ends, so lock does not return to data while the loop
still slips.

The testbench reads both counts at the end of every window. On the tt parameter set:

=================================================  ===========  ============
Condition                                          Balance      Steady words
=================================================  ===========  ============
lock at 300 ppm, from data entry                   26 at most   0
lock at ±1000 ppm, first window (acquisition)      152          37
lock at half speed                                 16 at most   75 at most
payload that is not PRBS, 300 ppm                  3 at most    0
step from 300 to 900 ppm in data                   545, 77      0
step from 300 to −700 ppm in data                  893, 130     0
far end at 1300 ppm after a step from 300 ppm      967, 631     126, 0
far end at 1500 ppm                                1048         (not read)
far end jumps from 300 to 3000 ppm (lost_lock)     623 to 680   688 to 709
far end at 5000 ppm                                91 to 109    333 to 349
far end at 10000 ppm                               66 to 167    1 to 11
=================================================  ===========  ============

A far end 10000 ppm off is not seen in data: its edge samples move about 0.15 UI a word and
the runs are too short. With a PRBS pattern the lock time-out still catches it at bring-up.

The sequencer also watches a toggle that the monitor moves every 8 CK1G cycles. With no move
for 63 CKREF cycles the recovered clock has stopped and every level from the data domain is
stale, so the sequencer goes to lock and waits there for the lock time-out.

Calibration offsets
-------------------

The front-end offset at the pad spreads by 1.32 to 1.36 mV sigma over the 20 mismatch seeds
at every corner (slice notes, "Comparator"). An earlier cal_offsets put 7.2 mV there (30% of
the range, 5.3 sigma), and a run on commit e05dd0d put 14.5 mV (10.7 sigma). The case now
uses 5.5 mV, four sigma of the widest corner, and the end of the range is a failure case of
its own.

At code 2 the trim widens the window by ``trimc_widen_v`` a code of magnitude, so the two
trip points at the pad for a signed comparator code c are

   offset + c Δ ± (W2 / 2 + abs(c) widen / 2)

with Δ = 0.188 mV, widen = 0.118 mV and W2 = 15.7 mV at tt. The walk stops where each trip
point crosses 0 V, and the two crossings move at Δ − widen/2 and Δ + widen/2 a code, so
their midpoint lies off the code that centres the window (−offset/Δ). This is the algorithm
of the slice notes ("Offset calibration"), which the RTL and the offset bench's Python both
follow, and we left it as it is. Solving the walk on these trip points gives:

=============  ==========  ==========  =============  ===================  ==========
Offset (mV)    Code-0      Operating   Centre off     Trip points (mV)     Idle
               trim        trim        0 V (mV)                            margin (mV)
=============  ==========  ==========  =============  ===================  ==========
0              0           0           0              +7.86 / −7.86        7.86
2.8            −15         −21         −1.16          +7.94 / −10.26       7.94
5.5            −29         −42         −2.41          +7.93 / −12.75       7.93
7.2            −38         −55         −3.18          +7.92 / −14.29       7.92
8.6 and over   in range    none        not reached
=============  ==========  ==========  =============  ===================  ==========

The centring error grows with the offset, yet the near trip point stays at about W2/2 from
0 V, because the trim widens the window on the far side. The chip needs the idle margin, both
trip points at least 5 mV from 0 V at the pad (the specification's idle margin row), and the
walk gives 7.9 mV wherever it ends in range. So cal_offsets checks the idle margin on the
model's trip points at the operating trim, and checks the walk itself by the midpoint that it
must reach on the model's window, within one step for the noise. A check of "centred within
one step" would fail a design that meets what the chip needs. The walk fits the range up to
about 8.6 mV (6.3 sigma), and cal_walk_end, at 14.4 mV, must end in the error state with the
calibration-failure bit, with the comparator trim seen at the end of its range at code 2.

The integrator's sign follows the code: the far end is faster at positive ppm, so the
sampling clock must come earlier and the code falls by 300e-6 × 16 bits × 64 codes a UI,
0.307 codes a word.

Figures
-------

The bench prints ``case_NAME_failed`` for each case and ``case_NAME_assertions`` where an
assertion fired, then ``failures`` (failed checks over all cases), ``cases``, ``checks``,
``bits_checked``, ``reset_unknown_outputs`` and ``cpu_seconds``.

The quadrant rule is the interpolator's: S0 steers the 32 − w units of pair A and S1 the w
units of pair B, so a quadrant bit may flip only where its pair is empty on one side of the
step. Every case that reaches data checks it on the codes that the slice received.

Results
-------

The figures below come from ``python3 bench/logic.py`` on commit 335f68f, with the tt
parameter set of ``tests/cases/model_params_tt`` (written by ``bench/lib/model_params.py``
from the block decks) and its 8 Gb/s pulse. The run took 140.6 CPU seconds, the Verilator
build included, and the Icarus reset test found 0 unknown outputs. The same bench on
ee6d4ad, with the first 15 cases, took 120.6 CPU seconds for 0 of 195 failed checks.

================  ======  ======  ==========  ===========  =========
Case              Checks  Failed  Assertions  Bits after   Simulated
                                              lock         (µs)
================  ======  ======  ==========  ===========  =========
bringup_prbs7     13      0       0           262,129      18.9
bringup_prbs31    13      0       0           262,129      18.9
cal_offsets       19      0       0           32,753       4.4
cal_beyond_range  7       0       0           0            2.1
cal_walk_end      8       0       0           0            4.0
cal_data          8       0       0           0            2.6
timeout_idle      8       0       0           0            18.4
timeout_cal       7       0       0           0            3.1
timeout_acquire   7       0       0           0            37.1
timeout_lock      7       0       0           0            37.1
idle_return       20      0       0           32,753       11.0
track_300ppm      15      0       0           131,057      15.2
halfspeed         19      0       0           65,521       15.5
host_300ppm       23      0       0           16,369       5.9
reset_in_lock     22      0       0           32,753       7.5
stuck_0           18      0       0           32,753       47.7
stuck_1           18      0       0           32,753       47.7
idle_from_0       17      0       0           32,753       14.9
idle_from_1       17      0       0           32,753       14.9
idle_stray        17      0       0           32,753       11.0
payload           10      0       0           0            12.7
lost_lock         15      0       0           32,753       22.9
timeout_lowered   6       0       0           0            6.0
step_in_range     13      0       0           32,753       16.8
================  ======  ======  ==========  ===========  =========

In all, 0 of 327 checks failed (``failures = 0``, ``cases = 24``), over 1,064,735 bits
compared after lock with no bit in error. The checks column counts the model and logic
assertions as one check a case. In cal_offsets the code-0 search found −28 against −29.21
and the walk ended at −42, its midpoint on the model's window, with the trip points at
+7.93 and −12.75 mV. In idle_return the integrator held at −314.0 through 2048 idle words
while the interpolator turned 632 codes against 632.6. At 300 ppm the integrator read
−314.9/1024 code a word against −314.6, and the vote windows from data entry leaned by 26
at most with no steady word. On the stuck lines the sequencer went straight from data to
idle and read no cycle locked, in data, valid or in sync over 40,960 words. In lost_lock the
sequencer was back in lock 1.99 µs after the jump, on a window of 625 steady words, and in
data again 4.1 µs after the far end came back to 300 ppm. In timeout_lowered the error state
came 2 ns after the write.

Faults found and cleared
------------------------

The run on commit e2412ac failed 5 of 165 checks. We cleared them as follows.

- The model's front end computed its steps only when a pad or a sampler clock moved. On an
  idle line a sampler that needed a step after its own edge waited for the next clock edge,
  past its decision time, and asserted at every firing, which stopped ``idle_return`` and
  ``halfspeed``. The front end now also wakes at every grid time of the pad steps and
  computes the steps before it, so a step is ready at the latest one pad step after its own
  time (10.9 ps after the sampler's edge at the worst, against a 28.8 ps decision time at
  tt). A pad written on the grid still gives its own step the new value. The timer costs
  run time, most on a long idle line (timeout_acquire from 2.8 to 11.4 s, timeout_lock from
  11.4 to 16.3 s), and the whole bench rose from 132.6 to 147.8 CPU seconds with one case
  more.
- The model's interpolator compared the CK0 period in progress with the nominal period of
  the new HALF value, and asserted once at every change. It now checks each period against
  the HALF value at the edge where the period began. The model tests with the clock 3% off
  still see it fire.
- cal_offsets put the front-end offset at 5.3 sigma and judged the walk against the
  window's centre (see "Calibration offsets"). It was a fault of the case, not of the logic.

The sampler trims are close to the noise. At the model's 4.1 mV of noise at a sampler
input, a density over 32 decisions places a trip point to about 0.9 mV, a third of a step,
so a result 1.2 to 1.3 steps from the ideal is expected now and then. The same bench on an
intermediate merge (03a120c) left the EO trim 1.29 steps away and failed that check.

Planted fault
-------------

The fault ``phase_detector_sign_swapped`` swaps the two vote masks of the phase detector in
``nikso_cdr``, so every vote steps the code the wrong way. Applied with ``patch -p1`` to a copy of
commit 70ef4f3 (853a89c with notes merged), the bench (``python3 bench/logic.py``) counted
23 failed checks of 109, against 7 of 164 without it. No case that needs lock reached data,
so ``bringup_prbs7`` and ``bringup_prbs31``, which pass on the clean tree, failed four
checks each, and no bit was compared after lock. The calibration and time-out cases before
acquisition passed, as they should.

Applied to a copy of commit a3f7c40, where the clean tree passes every check, the same
command counted 36 failed checks of 178 in 15 cases (438.6 CPU seconds), with no bit
compared after lock. Every case that needs lock failed (bring-up 4 each, cal_offsets 4,
idle_return 8, track_300ppm 5, halfspeed 3, host_300ppm 5, reset_in_lock 3), and the
calibration and time-out cases passed.

Those failing cases spent most of the fault's run waiting. The sequencer reaches its error
state at the design's lock time-out, about 35 µs into the case, and holds it until the host
clears START or resets the logic. The bench still waited for data up to its own 120 µs,
counted 16,384 words in a state that could not leave error, and ran two cases into the
200 µs watchdog, so the eight cases that need lock simulated 122 to 200 µs each. A wait for
a sequencer step now ends when the sequencer sits in its error state, and a case whose
bring-up did not reach data ends after the bring-up's checks, since every later step of a
case runs in data. The clean run reaches data in every case and runs every check as before.

Run side by side on this machine with ``signoff sim signoff/nikso.toml logic --corner tt``
(commit 17af015 before, commit 0776dfc after, the fault's patch applied to a copy of
each):

==========================  ==============  =============  ==================================
Run                         Before (CPU s)  After (CPU s)  Figures
==========================  ==============  =============  ==================================
clean                       92.2            87.8           0 of 195 failed, 835,464 bits,
                                                           both runs
with the fault              291.9           128.8          36 of 178 failed before, 16 of
                                                           108 after
==========================  ==============  =============  ==================================

With the fault every case that needs lock now fails two checks (data not reached, not
locked) and ends at the lock time-out, 34.9 to 35.1 µs, and the calibration and time-out
cases pass as before.

Applied to a copy of commit 335f68f, with the line cases, the bench counted 32 failed checks
of 170 in 24 cases (207.4 CPU seconds), with no bit compared after lock. Every case that
needs lock failed its two checks, and the calibration and time-out cases passed,
timeout_lowered among them. The nine cases that need lock and were added with the line
monitor each wait for the lock time-out, which is where the cost grew.
