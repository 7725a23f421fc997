Design review
=============

The plan was reviewed before design work began, and a second reading of the plan and the
specification added three cases. Each finding below names the case that fails, how bad it
is, what we changed, and the test or run that covers it. "Pending" means that the part
which covers it is not built yet, and the item stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold the comparator's PMOS diode loads leave its outputs near 0.27 V, too low
       for an NMOS gain pair, whose tail collapses.
     - high
     - PMOS-input gain stage with resistor loads to VSS, PMOS-input StrongARM samplers.
     - ``tests/test_headroom.py`` (headroom deck at four corners and every hysteresis
       code); lane rows at every corner.
   * - 2
     - With bias enable as a sequencer step, the recovered clock never starts and the
       sequencer on it never runs.
     - high
     - Bias on and divider in reset from the chip reset, registers and sequencer on the
       host clock CKREF.
     - ``nikso_bias`` is on while EN is high. ``nikso_logic`` holds EN high and the
       divider reset low while the chip reset is low, and its registers and sequencer
       run on CKREF. The Icarus reset test (``bench/logic/reset_test.py``, run by the
       logic bench) stops the recovered clock and finds no unknown output bit after
       reset; the logic bench brings the slice model up from power-up in every case.
   * - 3
     - Binary interpolator codes toggle up to seven bits at once, so bus skew glitches the
       sampler clocks and the divider.
     - high
     - Reflected thermometer code with Gray quadrant bits, loaded on CK2G by one register
       for both slices.
     - ``tests/test_interpolator_code.py`` checks that each step moves one unit cell and
       flips a quadrant bit only at zero weight. The pi bench counts CK2G edges across every
       quadrant boundary and the wrap with 20 ps of bus skew (``pi_divider_slips``).
   * - 4
     - A calibration that cannot succeed still finishes its six decisions and passes.
     - high
     - Density check around the result, rail check, three retries, error state.
     - Logic bench cases ``cal_beyond_range``, ``cal_walk_end`` and ``cal_data``, which
       must end in the error state with the calibration-failure bit; the planted fault
       ``phase_detector_sign_swapped`` is caught by the same bench.
   * - 5
     - Edge and data pairing was undefined, and four streams updating 31 ps apart leave
       CK2G no margin.
     - high
     - EE fires 90° after DE. Every stream is moved onto the 0° data clock before the
       hand-over (see 25), and CK2G rises between two 0° edges.
     - Lane bench, which checks the edge samples against their neighbouring data bits
       (``edge_mismatches``) and prints the CK2G capture margins and the phase detector's
       wrong votes with the code stepped 16 codes each way (``pd_direction``, which stands
       open in ``signoff/pending``).
   * - 6
     - A calibration at code 0 does not hold at code 2 or on an idle line under mismatch.
     - high
     - Window-centre sizing of the comparator, a comparator trim at the pad, and a
       centring step at code 2 (see 12, 13 and 22).
     - Offset bench at every corner (``offset_trimmed``, ``idle_margin``) and its doubled-wire
       rerun at tt (``offset_trimmed_wire2x``).
   * - 7
     - The CPU budget left out runs that the rows require, so CI would overrun.
     - high
     - Compact flops, one code register for both slices, lane CPU printed per bit.
     - Every bench prints ``cpu_seconds`` and the lane also ``cpu_seconds_per_bit``. The
       CPU table is in the README, and ``model/budget.py`` sums the CPU of every run
       against the budget. The CI run of commit 0119f46 took 9,673 CPU seconds of rows
       and faults (see 27).
   * - 8
     - The timing budget did not close at the rows' limits, and a relock boost made a
       limit cycle.
     - medium
     - Combinational phase detector into the code register, no relock boost, 6°
       quadrature limit.
     - Model bench at every corner: jitter tolerance at 300 ppm with 0.2 UIpp at 4 MHz
       over 10^7 bits (rows jtol_errors and jtol_bits), on the codes and gains of
       ``nikso_cdr``; ``model/budget.py`` sums the timing budget from measured figures, and
       the model bench's relock run holds a 10 µs idle at 300 ppm (``idle_relock_errors``).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The edge samplers carry the same offsets as the data samplers but were never
       trimmed. A 30 mV edge-sampler offset on a 5 mV/ps edge moves the vote by 6 ps,
       which takes the timing budget past 0.25 UI.
     - high
     - The slice brings out TRIMEE and TRIMEO. Calibration of the edge samplers in the
       idle-line search and their residual in the timing budget follow with the logic.
     - Offset bench trims the edge samplers (``offset_trimmed_edge``), and
       ``model/budget.py`` carries the edge samplers' residual as a timing term.
   * - 10
     - After a 10 µs idle at 300 ppm a held frequency four steps off drifts 0.61 UI, the
       loop relocks one bit away, and a self-synchronising checker hides the slip.
     - high
     - The held frequency must be within 2 ppm, and the relock bench must compare words
       with those sent at the alignment found before the idle.
     - ``nikso_cdr`` holds a 16-word average of the integrator in idle, and the logic
       bench's ``idle_return`` case returns without recalibration. The model bench's relock
       run at every corner compares the words from word 64 with those sent at the alignment
       found before the idle (``idle_relock_errors``, ``idle_relock_words``,
       ``idle_codes_kept``, ``idle_held_frequency``).
   * - 11
     - Retiming the code in each slice costs 612 devices, and repeating the 128-code sweep
       in four benches at four corners costs 34 minutes of CI.
     - medium
     - One code register for both slices, and the lane builds its phase table from
       eight measured codes in one short transient. The full sweep stays in the pi bench.
     - Lane bench (``table_cpu_seconds``) and the pi bench, which sweeps 128 codes on the
       code inputs and leaves the register and divider to a short run.

Block runs of the first lane
----------------------------

After the first lane closed at tt, its netlists were run in short block decks (the front end
with 20 seeds of ``delvtrand`` at four corners, the hysteresis windows, the clock path from
power-up at ss_cold, one interpolator slice over 128 codes) and the waveforms of a CI run
were read. The revised plan was then checked against these runs once more, which gave 21 to 25.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At code 0 the comparator and gain stage have a gain of 13 to 26, so 2 mV sigma at
       the pad becomes 25 to 48 mV sigma at the samplers. Seeds reach −114 mV at ss_cold
       against ±72 mV of sampler trim.
     - high
     - Offset trim in the comparator at the pad (sign and 7 bits), searched before the
       sampler trims.
     - Offset bench at every corner (``offset_trimmed``, ``offset_trimmed_edge``, the
       worst untrimmed offset against each trim range).
   * - 13
     - The code-2 window spans 0 to 28 mV over 20 seeds. The 2-fin bleed reference is
       mirrored about 22 times, so its own mismatch sets the window.
     - high
     - Bleed reference of the loads' own fin count, so the window follows fin ratios.
     - Offset bench (``idle_margin``, window of each seed) and hysteresis bench.
   * - 14
     - Dynamic weight lines float up during the supply ramp, the interpolator swing falls
       to 0.18 Vppd and the clock buffer's alignment latch latches, so the recovered
       clocks stall at ss_cold.
     - high
     - Static code register held at code 0 while RSTB is low. Clock buffer that starts
       and runs from half the smallest interpolator swing.
     - Lane at ss_cold, pi bench (``swing_min_vppd``) and the clock-buffer block deck.
   * - 15
     - The edge clock fires 81 to 83° after the data clock, 65 to 73° while it settles at
       the slow corners, and the data clock's duty reaches 54%. The four phases drive
       different loads.
     - high
     - Equal loads on CKD, CKDB, CKE and CKEB with dummy pins, and a divider buffer of
       its own.
     - Pi bench at every corner (``pi_quadrature``, duty of each clock).
   * - 16
     - The CKDB edge that moves DO and EO follows CK2G by only 4 to 15 ps.
     - medium
     - See 25.
     - Lane capture margins (``capture_setup_ps``, ``capture_hold_ps``, a row of the
       project's configuration).
   * - 17
     - Resistors of 100 kΩ act as inverters in the interpolator, 20 MΩ bleeders and
       50 kΩ keepers hold the code, and 1 MΩ presets start the clock buffer.
     - medium
     - Transistors for every logic, keeper and preset function.
     - ``tests/test_passives.py`` lists every resistor and capacitor of the cells against
       its role.
   * - 18
     - Hysteresis code 1 gives under 1 mV and code 3 only 3 to 5 mV more than code 2.
     - medium
     - Weights that give four distinct windows. Codes 0, 1 and 2 are distinct, code 3
       adds only 0.4 to 0.8 mV to code 2, and that stands open (``hysteresis_code3`` in
       ``signoff/pending``).
     - Hysteresis bench prints the window of every code.
   * - 19
     - At ss_cold two interpolator steps advance by 0.04° and 0.15°, and a quadrant flip
       settles for over 0.6 ns.
     - medium
     - Larger unit mirrors, quadrant and unit gates driven by CMOS inverters.
     - Pi bench (``pi_monotonic``, ``dnl_worst_lsb``).
   * - 20
     - The eye at the sampler inputs is the limiter's swing, and the energy leaves out the
       clock pins.
     - medium
     - The lane prints the pad eye beside the sampler eye, and energy with its clock
       part. The model's eye width is compared with the transistors.
     - Lane bench (``pad_eye_height_mv``, ``energy_clock_pj_per_bit``, and
       ``model_eye_width_error_pct``, 2.2 to 8.1% in the CI run of commit 97d2d70).
   * - 21
     - A 90%/10% density check two steps out fails on ordinary seeds, with or without
       noise.
     - high
     - The density must rise through 50% across the result, below 25% at m steps under
       and above 75% at m steps over, with m set from the front end's noise.
     - Offset bench (its checks count into ``calibration_failures``). ``nikso_cal`` takes
       m and the words per density from registers, and the logic bench's ``cal_offsets``
       case passes every check on the model with its noise on.
   * - 22
     - No window meets the idle margin over 80 samples without centring, because the
       code-0 trim does not centre the code-2 window.
     - high
     - Centring step at code 2 with the comparator trim, window near 18 mV.
     - Offset bench (``idle_margin``) and hysteresis bench.
   * - 23
     - Block runs at the 1,000 CPU second cap and four lanes exceed 45 minutes of CI, and
       a 128-code sweep through the code register costs up to 3,650 CPU seconds a run.
     - high
     - CPU table of every run before the benches, sweep on the code inputs at 250 ps a
       code, register and divider in a short run, faults on the cheapest bench, a
       measured transient step.
     - CPU table in the README, with each bench's ``cpu_seconds`` from the CI run. The
       doubled-wire interpolator runs leave out the slip run and the model bench's runs stop
       once the logic's error counter saturates, which shortens its fault rerun. The CI
       run of commit 0119f46 took 24 minutes (see 27 and 43). The logic's flow runs
       outside CI (``bench_flow`` in ``signoff/pending``).
   * - 24
     - Duty error was left out of the timing budget. 52% and 48% duty with 84°
       quadrature put DO 0.093 UI off the eye centre.
     - medium
     - The budget charges duty error, and both clocks should stay within 50 ± 1% duty at
       the 6° quadrature row. ff_cold is 1.20% off and stands open (``clock_duty`` in
       ``signoff/pending``).
     - Pi bench (duty of each clock) and the lane's DE and DO placement.
   * - 25
     - EE ended on the 180° clock, so one CK2G edge saw data changing every 62.5 ps.
     - medium
     - EE and DO retimed on the next CKD, EO on the next CKDB and then CKD, so every
       stream changes on CKD and each edge sample resolves for at least 90 ps.
     - Lane capture margins at every corner.

Review of the built slice
-------------------------

A second review read the landed netlists, benches, logic, flow, model and documents, ran
small decks, a synthesis and model runs, and made a clean-clone CI run with an empty HOME.
The findings on CI, on the junction capacitance and wire loads and on the line's common mode
are below. The other findings of that review (29 to 33, 36, 37, 39 to 42, 44 and 46) stand
open in ``signoff/pending`` and the failure notes until their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - ``.ci/run`` installed numpy and pytest alone, and a unit test imports matplotlib
       through the plot library. On a clean clone with an empty HOME one test failed and
       ``signoff run`` never started.
     - high
     - ``.ci/run`` builds a fresh virtual environment under ``build/venv`` from
       ``requirements.txt``, which ``make setup`` uses too, and puts it first on PATH for
       the benches that signoff starts. The unit tests run on every core with the tests of
       one file on one worker.
     - CI on a clean clone with an empty HOME (the CI run of commit 0119f46).
   * - 27
     - CI took 105 of its 120 minutes on 8 cores: 31,300 CPU seconds of rows and 5,100 of
       fault reruns, each fault rerunning its bench at four corners.
     - high
     - Each fault on a row of our own at tt with the locked row's figure and limit
       (``hysteresis_tt``, ``jtol_errors_tt``, and ``logic_failures``, which has one
       corner). Block decks with the unit cells that the code steps together merged, the
       hysteresis idle run on fewer devices and a 6 ps step after a 3 ps start, the lane
       from the bias cell's operating point, KLU in the interpolator and lane decks, the
       offset bench's centring folds from DC probes on KLU. Every row, corner, seed and
       bit count stays, and each lever's comparison run is in ``doc/failures.rst``.
     - CPU table in the README, planned against measured, from the CI run of commit 0119f46.
   * - 43
     - Fault reruns start only after every row, so CI lasts at least the unit tests, the
       end of the rows and the longest fault run, and a circuit fault must move a model row
       whose bench cost 1,093 to 1,153 CPU seconds a corner.
     - high
     - Unit tests on every core, the longest runs queued first by the lock's order, each
       fault run on one corner, and the model bench under the interpolator fault stops its
       runs early, so its rerun costs little more than the block decks and the build.
     - CPU table in the README (the three fault runs of the CI run of commit 0119f46).
   * - 28
     - No device had junction capacitance: the kit's card leaves ASEJ, ADEJ, PSEJ and PDEJ
       at zero, so a drain carried its overlap alone. With a per-fin junction on every
       device and nothing else changed, the eye at the data-sampler inputs closed at ss_hot
       and fell to 210 mV and 0.36 UI at tt. Nets between blocks carried the 0.15 fF of a
       local net.
     - high
     - Junction area and perimeter on every transistor from one per-fin estimate of the
       diffusion after the design-rule manual (``spice/nikso_diffusion.sp``, 0.018 fF of
       drain sidewall a fin), which every composed deck includes and checks. A floorplan
       sketch of the slice gives each net between blocks a load from its length
       (``spice/nikso_wires.sp``). The front end was redesigned for the load: a level shift
       between comparator and gain stage, an 80-fin gain pair, low-density tails. The code
       register's write gates were widened for the code-bus wire.
     - ``tests/test_junction.py`` (every device line of ``spice/``, the drain capacitance
       of a fin), ``tests/test_wires.py`` (every net between blocks), and every bench at
       every corner in the CI run of commit e448287 (eye at the data-sampler inputs 373 to 440 mV and 0.61 to 0.70 UI, no bit error, at every corner).
   * - 34
     - The comparator's window depended on the line's common mode, and no bench moved it:
       at ss_hot the code-2 window was 8.8 mV with the line at 0.50 V. The model asserted
       0.35 to 0.55 V.
     - high
     - A common-mode range of 0.40 to 0.50 V. The hysteresis bench reads the code-0 and
       code-2 windows at 0.40, 0.45 and 0.50 V from DC sweeps in both directions, within
       0.1 mV of the static window, as rows of our own (``hysteresis_cm040``,
       ``hysteresis_cm050`` and their code-0 rows). The model asserts 0.40 to 0.50 V.
     - Hysteresis bench at every corner in the CI run of commit e448287 (code-2 windows
       12.0 to 18.7 mV at 0.40, 0.45 and 0.50 V); ``tests/test_model.py`` (the range's
       assertion at both ends).
   * - 35
     - The hysteresis switch weakened the cross-coupled pair when hot, and idle_margin
       missed at ss_hot with 4.6 mV.
     - medium
     - The code-2 switch at 320 fins. The bleed reference, the comparator tail and the
       level-shift sinks hang on one low-density diode, so a seed's error in its feed moves
       all three alike and the window's spread over the seeds stays narrow.
     - Offset bench (``idle_margin``) at every corner in the CI run of commit e448287
       (5.42 mV at ff_cold the least, 5.67 mV at ss_hot).
   * - 38
     - The gain stage's tail was in triode (102 to 169 mV against 131 to 250 mV of
       saturation voltage), so its current followed the comparator's output level, and the
       headroom test's 50 mV rule did not see it.
     - medium
     - The level shift puts the gain stage's gates about 140 mV under the comparator's
       drains, and the tail runs at 1 µA a fin on a 250-fin device. The headroom test
       judges each device against its own saturation voltage from the model, with 20 mV
       of margin.
     - ``tests/test_headroom.py`` at every corner and at 0.40, 0.45 and 0.50 V. The tail
       still misses the 20 mV margin at ss_hot at its balanced point (-6.6 to 2.0 mV),
       listed in ``signoff/pending`` with the sizings tried in ``doc/failures.rst``.
   * - 40
     - Four ``$isunknown`` checks on the code bus, the trims and the hysteresis ran only in
       Verilator, which has no X or Z, so an undriven code bus read as code 0 without a
       message. The front end checked HYST and TRIMC only when they changed, which an
       undriven pin never does. Nothing checked that the code bus holds still while the code
       register's latches are open.
     - medium
     - ``bench/sv/model_icarus.sv`` runs the slice model and the logic in Icarus from reset
       through calibration into data, with Icarus stand-ins for the model package and the
       interpolator's table reader. The front end checks HYST and TRIMC at every sampler
       clock edge. The code register checks that PIW and PIS do not move from the CK2G
       rising edge until 103 ps after it, the widest load pulse (ss_hot with the wire loads
       doubled).
     - ``tests/test_model_checks.py``: the Icarus run is clean on the tree, and each of four
       deliberate test bugs in ``tests/bugs`` (code bus, hysteresis, comparator trim and
       sampler trims left unconnected) fires its own check and no other. The code register
       alone fires on a bus that moves 0 to 102 ps after the edge and not at 104 ps or on the
       falling edge. The model and logic benches run without an assertion.
   * - 45
     - With the line at 0.40 V the gain stage's tail had 49.2 mV at ss_cold against the
       50 mV rule.
     - medium
     - As for finding 38, with the headroom test run at 0.40, 0.45 and 0.50 V.
     - ``tests/test_headroom.py``. At 0.40 V and ss_cold the comparator tail has 17.4 mV and
       the gain tail 18.9 mV of the 20 mV margin, listed in ``signoff/pending``.
