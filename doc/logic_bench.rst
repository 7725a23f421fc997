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
cal_offsets         13    front-end offset at 30% of the comparator trim range and the four
                          sampler offsets at +8, −5, +3 and −10% of the sampler range: the
                          operating comparator trim within one step of −offset/step, each
                          sampler trim within one step of the value that cancels what its
                          sampler sees at the code-0 comparator trim, then 0 errors
cal_beyond_range    14    front-end offset at 1.5 times the comparator range: error state,
                          calibration-failure bit, status naming the calibration step, held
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
                          code moving −0.307 codes a word within 10%, 0 errors
halfspeed           22    after lock the host stops the sequencer, sets the half-speed bit
                          and starts again: retraining on 4 GHz clocks and an 8 Gb/s line,
                          CK2G at 1000 ps, 0 errors
host_300ppm         23    at 300 ppm, register writes read back, a loop-gain write arriving
                          whole in the CK1G domain, status, trims, code and integrator read
                          through the crossing, 0 errors while the host works
reset_in_lock       24    chip reset during lock: status low, divider held with bias on,
                          hysteresis 2, trims and code 0, then a new bring-up to 0 errors
==================  ====  ===============================================================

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

The figures below come from ``signoff sim signoff/nikso.toml logic --corner tt`` on commit
a18cde5, with the tt parameter set of ``tests/cases/model_params_tt`` (written by
``bench/lib/model_params.py`` from the block decks) and its 8 Gb/s pulse. The run took
135.8 CPU seconds, the Verilator build included, and the Icarus reset test found 0 unknown
outputs.

================  ======  ======  ==========  ===========  =========  ==============================
Case              Checks  Failed  Assertions  Bits after   Simulated  Failed checks
                                              lock         (µs)
================  ======  ======  ==========  ===========  =========  ==============================
bringup_prbs7     13      0       0           262,129      18.9
bringup_prbs31    13      0       0           262,129      18.9
cal_offsets       18      1       0           32,753       4.4        comparator trim −55 against
                                                                      −38.1
cal_beyond_range  7       0       0           0            2.1
cal_data          8       0       0           0            2.6
timeout_idle      8       0       0           0            18.4
timeout_cal       7       0       0           0            3.1
timeout_acquire   7       0       0           0            37.1
timeout_lock      7       0       0           0            37.1
idle_return       9       2       10,000      stopped      stopped    sampler assertions, stopped
track_300ppm      14      0       0           131,057      15.2
halfspeed         9       2       10,000      stopped      stopped    CK0 period and sampler
                                                                      assertions, stopped
host_300ppm       23      0       0           16,369       5.9
reset_in_lock     22      0       0           32,753       7.5
================  ======  ======  ==========  ===========  =========  ==============================

In all, 5 of 165 checks failed (``failures = 5``, ``cases = 14``), over 737,190 bits
compared after lock with no bit in error. The checks column counts the model and logic
assertions as one check a case, and a case that stopped before its summary as one more
failed check. A case stops at 10,000 assertions.

- At code 2 the centring walk keeps the midpoint of the two codes where the samplers flip.
  The comparator trim widens the window by ``trimc_widen_v`` a code of magnitude, so with
  the front-end offset at 7.2 mV the walk meets the two trip points at different rates and
  stops 17 codes (3.2 mV at the pad) below the code that centres the window. A run of the
  same bench on an earlier commit (e05dd0d) with the offset at 14.5 mV (60% of the trim
  range, seed 13) walked to the end of the range and ended in calibration failure.
- On an idle line the pads do not move, and the model's front end computes its steps only
  when a pad or a sampler clock moves. A sampler that needs a step after its own edge then
  waits for the next clock edge, past its decision time, and asserts at every firing. This
  stopped ``idle_return`` during its idle and ``halfspeed`` right after the switch to
  4 GHz with the line idle for the restart. Whether it shows depends on where the
  interpolator code puts the sampler edges against the pad grid: with the interpolator
  table before commit a18cde5 it also stopped ``timeout_lock`` once its far end went idle
  in the error state, and calibration and acquisition at 8 GHz with the code at 0 have not
  shown it.
- When HALF changes the model's interpolator compares the CK0 period in progress with the
  new nominal period and asserts once, although the bench switches its clocks at the next
  period.

Runs before the code bus moved one code a CK2G cycle (the last on commit f6ff23c, with the
hand-written parameters of ``tests/cases/model_params``) found the loop stepping the slice's
code by two across a quadrant boundary in six cases, and the model's code-register assertion
fired at the same steps. That fault is cleared from commit 853a89c on. In the f6ff23c run
``idle_return`` held the integrator at −312.0 through 2048 idle words while the
interpolator turned 628 codes against 628.6.

The sampler trims landed within one step in this run, but they are close to the noise. At
the model's 4.1 mV of noise at a sampler input, a density over 32 decisions places a trip
point to about 0.9 mV, a third of a step, so a result 1.2 to 1.3 steps from the ideal is
expected now and then. The same bench on an intermediate merge (03a120c) left the EO trim
1.29 steps away and failed that check.

The tracking figures were met: the integrator read −314.6/1024 code a word against −314.6
at 300 ppm, and the code moved −0.3076 codes a word against −0.3072.

Planted fault
-------------

The fault ``phase_detector_sign_swapped`` swaps the two vote masks of the phase detector in
``nikso_cdr``, so every vote steps the code the wrong way. Applied by hand to a copy of
commit 70ef4f3 (853a89c with notes merged), the bench (``python3 bench/logic.py``) counted
23 failed checks of 109, against 7 of 164 without it. No case that needs lock reached data,
so ``bringup_prbs7`` and ``bringup_prbs31``, which pass on the clean tree, failed four
checks each, and no bit was compared after lock. The calibration and time-out cases before
acquisition passed, as they should. Signoff can only show the catch on its row once
``logic_failures`` is met on the clean tree.
