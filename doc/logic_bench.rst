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
f6ff23c, with the hand-written model parameters of ``tests/cases/model_params`` and its
hand-written 8 Gb/s pulse (no ``model_params_tt`` set existed yet). The run took 128.1 CPU
seconds, the Verilator build included, and the Icarus reset test found 0 unknown outputs.

================  ======  ======  ==========  ===========  =========  ==============================
Case              Checks  Failed  Assertions  Bits after   Simulated  Failed checks
                                              lock         (µs)
================  ======  ======  ==========  ===========  =========  ==============================
bringup_prbs7     13      0       0           262,129      18.9
bringup_prbs31    13      2       5           262,129      18.9       quadrant rule
cal_offsets       18      1       0           32,753       4.4        comparator trim −56 against
                                                                      −38.1
cal_beyond_range  7       0       0           0            2.1
cal_data          8       0       0           0            2.6
timeout_idle      8       0       0           0            18.4
timeout_cal       7       0       0           0            3.1
timeout_acquire   7       0       0           0            37.0
timeout_lock      7       1       402         0            37.1       assertions
idle_return       20      2       24          32,753       11.0       quadrant rule
track_300ppm      14      2       55          131,057      15.2       quadrant rule
halfspeed         19      1       1           65,521       15.4       assertion (CK0 period)
host_300ppm       23      2       15          16,369       5.9        quadrant rule
reset_in_lock     22      2       9           32,753       7.4        quadrant rule
================  ======  ======  ==========  ===========  =========  ==============================

In all, 13 of 186 checks failed (``failures = 13``, ``cases = 14``), over 835,464 bits
compared after lock with no bit in error. The checks column counts the model and logic
assertions as one check a case. Three faults account for every failure.

- The loop moves the code by its proportional step and the integrator's carry in the same
  word, so near a quadrant boundary it steps two codes and flips a quadrant bit while that
  bit's pair carries one unit. The model's code-register assertion fires at the same steps.
  It shows on PRBS31 at 0 ppm, after a reset and on every 300 ppm case.
- At code 2 the centring walk keeps the midpoint of the two codes where the samplers flip.
  The comparator trim widens the window by ``trimc_widen_v`` a code of magnitude, so with
  the front-end offset at 7.2 mV the walk meets the two trip points at different rates and
  stops 18 codes (3.4 mV at the pad) below the code that centres the window. A run of the
  same bench on an earlier commit (e05dd0d) with the offset at 14.5 mV (60% of the trim
  range, seed 13) walked to the end of the range and ended in calibration failure.
- When HALF changes the model's interpolator compares the CK0 period in progress with the
  new nominal period and asserts once, although the bench switches its clocks at the next
  period.

The sampler trims landed within one step in this run, but they are close to the noise. At
the model's 4.3 mV of noise at a sampler input, a density over 32 decisions places a trip
point to about 1 mV, a third of a step, so a result 1.2 to 1.3 steps from the ideal is
expected now and then. The same bench on an intermediate merge (03a120c) left the EO trim
1.29 steps away and failed that check.

The tracking figures were met: the integrator read −314.2/1024 code a word against −314.6
at 300 ppm, the code moved −0.3078 codes a word against −0.3072, and across 2048 idle words
the integrator stayed at −312.0 while the interpolator turned 628 codes against 628.6.

Planted fault
-------------

The fault ``phase_detector_sign_swapped`` swaps the two vote masks of the phase detector in
``nikso_cdr``, so every vote steps the code the wrong way. Applied by hand to a copy of
commit f6ff23c, the bench (``python3 bench/logic.py``) ran every case to its summary and
counted 48 failed checks of 169, against 13 of 186 without it. No case that needs lock reached data, and no bit was
compared after lock. The calibration and time-out cases before acquisition passed, as they
should. Signoff can only show the catch once ``logic_failures`` is met on the clean tree.
