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
     - ``nikso_bias`` is on while EN is high. The lane raises EN at power-up and
       releases the divider reset only once the recovered clocks run. The logic bench
       and the Icarus reset test are pending.
   * - 3
     - Binary interpolator codes toggle up to seven bits at once, so bus skew glitches the
       sampler clocks and the divider.
     - high
     - Reflected thermometer code with Gray quadrant bits, loaded on CK2G by one register
       for both slices.
     - ``tests/test_lane.py`` checks that each step moves one unit cell and flips a
       quadrant bit only at zero weight. The pi bench with 20 ps of bus skew is pending.
   * - 4
     - A calibration that cannot succeed still finishes its six decisions and passes.
     - high
     - Density check around the result, rail check, three retries, error state.
     - Pending (logic bench).
   * - 5
     - Edge and data pairing was undefined, and four streams updating 31 ps apart leave
       CK2G no margin.
     - high
     - EE fires 90° after DE. DE and EE are captured on the 0° data clock, DO and EO on
       the 180° data clock, and CK2G is divided from the 90° clock so it rises between
       the two updates.
     - Lane bench, which checks the edge samples against their neighbouring data bits
       (``edge_mismatches``). The phase-detector vote row is pending.
   * - 6
     - A calibration at code 0 does not hold at code 2 or on an idle line under mismatch.
     - high
     - Window-centre sizing of the comparator, idle-margin and code-2 rows in the
       offset bench.
     - Pending (offset bench).
   * - 7
     - The CPU budget left out runs that the rows require, so CI would overrun.
     - high
     - Compact flops, one code register for both slices, lane CPU printed per bit.
     - Lane bench prints ``devices`` and ``cpu_seconds_per_bit``. The CPU table of the
       budget script is pending.
   * - 8
     - The timing budget did not close at the rows' limits, and a relock boost made a
       limit cycle.
     - medium
     - Combinational phase detector into the code register, no relock boost, 6°
       quadrature limit.
     - Pending (model jitter tolerance and relock runs).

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
     - Pending (offset bench with edge samplers, budget term).
   * - 10
     - After a 10 µs idle at 300 ppm a held frequency four steps off drifts 0.61 UI, the
       loop relocks one bit away, and a self-synchronising checker hides the slip.
     - high
     - The held frequency must be within 2 ppm, and the relock bench must compare words
       with those sent at the alignment found before the idle.
     - Pending (model relock run).
   * - 11
     - Retiming the code in each slice costs 612 devices, and repeating the 128-code sweep
       in four benches at four corners costs 34 minutes of CI.
     - medium
     - One code register for both slices, and the lane builds its phase table from
       eight measured codes in one short transient. The full sweep stays in the pi bench.
     - Lane bench (``table_cpu_seconds``). The pi bench is pending.
