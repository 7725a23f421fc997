Margins at doubled wire loads
=============================

Every local net of the block cells carries ``{0.15f*wire_scale}`` to VSS. We ran each bench
and block deck that prints one of the slice's margins at ``wire_scale`` 1 and 2, corner by
corner, so that a layout whose wires come out twice as heavy as estimated shows where it
would cut a margin first.

The figures come from these runs, all made on this machine with at most three ngspice
processes at once:

- the interpolator bench, ``python3 bench/pi.py --corner CORNER --set wire_scale=N``, for the
  phase steps, INL, DNL, quadrature, duty, the interpolator swing and the divider slips;
- the 20 to 80% edge times of the four sampler clocks, read from that bench's sweep
  waveforms by ``python3 bench/lib/clock_slew.py`` over all 128 codes;
- the offset bench, ``python3 bench/offset.py --corner CORNER --set wire_scale=N``, 20 fixed
  seeds, for the residuals, the trim ranges and the idle margin;
- the block decks ``sampler.sp`` (decision time at 5 mV over four common modes),
  ``clkbuf.sp`` (running and stopped input swing, duty), ``deser.sp`` (hand-over to CK2G) and
  ``div4.sp`` (slips after reset), through ``python3 bench/lib/deck.py DECK --corner CORNER
  --set wire_scale=N``;
- the lane at tt with every wire load doubled, ``make lane-wire2x``, which runs
  ``bench/model.py --lane`` under ``signoff sim ... --at wire_scale=2``, so that the model's
  parameter decks, the training and the transistor lane all see the doubled loads;
- the half-speed lane at tt, ``make lane-half``.

The tables between the markers below are written by ``make wire-loads``
(``bench/wire_loads.py``) from the printed figures of those runs, kept under
``build/wires/``. A cell reads "not run" where we had no CPU time for the run, and "failed"
where the run ended in an error.

Findings
--------

No margin collapses at twice the wire load in the runs we made, and no figure crosses a
limit that it met at the nominal load. What moves most:

- The sampler trim range at tt shrinks from 84.3 to 77.6 mV, and the worst untrimmed
  sampler offset that the offset bench derives from the trims rises from 36.7 to 39.1 mV.
  Range less offset drops from 47.6 to 38.5 mV. The residuals stay at 3.9 to 6.2 mV against
  the 10 mV limit, and the idle margin stays at 6.3 mV.
- The sampler's decision at 5 mV slows by 2 to 5 ps at every corner, the most at ss_cold
  (58.2 to 63.2 ps at common modes of 150 to 300 mV).
- The deserialiser's hand-over slack loses 1 to 3 ps a side in the block deck, the least
  being 47.6 ps of setup at ff_cold. The lane's CK2G capture margins at tt are 50.4 / 64.1 ps
  with doubled wires, against 51.8 / 66.1 ps in the CI run of commit 97d2d70 at the nominal
  load.
- The interpolator's INL and DNL improve with heavier wires at every corner we ran: INL 10.4
  to 9.1 deg at tt and 14.9 to 13.6 deg at ff_cold. The worst duty at ff_cold improves from
  1.20% to 1.04% off 50%, still over the plan's 1% (``clock_duty`` in ``signoff/pending``),
  while at ss_hot it moves from 0.53% to 0.60% and the quadrature error at ff_cold from 2.4
  to 2.6 deg.
- The lane at tt with doubled wires trains to code 119 (122 at the nominal load in that CI
  run) and runs error-free, with the phase detector's 28 votes all right.

At ss_cold the sampler deck's case at a 350 mV input common mode makes 3 wrong decisions of
6 at 5 mV at both wire loads, so it is not a wire effect. The front end puts the sampler
inputs near 170 mV at tt (``fe_sampler_cm_v`` of the model's parameter decks), well inside
the 150 to 300 mV cases that decide correctly at every corner.

Not run, for lack of CPU time: the offset bench at ss_hot, ss_cold and ff_cold at either
load, the interpolator bench (and so the clock edges, duty and slips) at ss_cold, and the
lane at tt at the nominal load, whose figures we take from the CI run named above. The CI
run of commit 24dca01 in the README has the interpolator at ss_cold at both loads (INL 7.1
and 6.1 deg, no non-monotonic step) and the offset bench at the three other corners at the
nominal load.

Runs marked "with uncommitted bench changes" were started while ``bench/lane.py``,
``bench/wire_loads.py`` or ``signoff/pending`` held edits that those runs do not read.

Half-speed lane
---------------

``make lane-half`` runs ``bench/halfspeed.py``: the model's parameter decks with the
half-speed interpolator table (``model_params.py --half``), then the transistor lane with
HALF high, 4 GHz bench clocks and PRBS7 at 8 Gb/s. The model bench of this commit has no
half-speed training, so the interpolator code comes from the block deck's half-speed phase
table: the code whose DE and DO firing times lie nearest the peak of the 8 Gb/s pad pulse
passed through the front end's step fit (one pole and a pure delay). Trims are zero, as the
lane's samplers have no mismatch. The stepped codes of the phase detector are left out at
half speed. The run at tt took code 49, 1.4 ps from the pulse's peak, and compared 264 bits
without error. The data samplers fire 0.10 UI after the eye centre of the lane, in an eye
0.91 UI wide.

.. BEGIN GENERATED TABLES

.. Generated by bench/wire_loads.py from the runs under build/wires; edit the script.

Margins at tt
~~~~~~~~~~~~~

+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Margin                                                                          | 1x wire load | 2x wire load | Limit                     |
+=================================================================================+==============+==============+===========================+
| Offset: data residual after trim, 20 seeds (mV)                                 | 5.3          | 4.5          | at most 10                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: edge residual after trim (mV)                                           | 6.2          | 3.9          |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: comparator trim range / worst untrimmed offset (mV)                     | 22.1 / 3.6   | 22.1 / 3.6   |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: sampler trim range / worst untrimmed offset (mV)                        | 84.3 / 36.7  | 77.6 / 39.1  |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: idle margin at code 2 (mV)                                              | 6.3          | 6.3          | at least 5                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: slowest decision at 5 mV, common mode 150 to 300 mV (ps)               | 37.6         | 40.7         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: decision at 5 mV / wrong decisions of 6, common mode 350 mV (ps)       | 47.4 / 0     | 51.5 / 0     |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: slowest 20-80% edge (ps)                                        | 10.6         | 10.5         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: worst duty, distance from 50% (%)                               | 0.81         | 0.73         | 1 (plan)                  |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: non-monotonic steps over 128 codes                                          | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: INL (deg)                                                                   | 10.4         | 9.1          | at most 15 (slow corners) |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: worst DNL (LSB)                                                             | 1.28         | 0.98         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest / largest step (deg)                                               | 0.81 / 6.41  | 0.76 / 5.56  | 2.81 nominal              |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: quadrature error (deg)                                                      | 2.1          | 1.9          | at most 6                 |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest interpolator swing (Vppd)                                          | 0.474        | 0.476        |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: smallest input swing that runs it / largest that stops it (mVppd) | 5.2 / 3.7    | 5.2 / 3.7    |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: worst duty, distance from 50% (%)                                 | 0.20         | 0.18         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: hand-over setup / hold slack (ps)                                 | 52.2 / 66.1  | 50.9 / 64.0  |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: word errors / words checked                                       | 0 / 16       | 0 / 16       | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips, every quadrant boundary and the wrap (pi bench)            | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips after reset (divider deck)                                  | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+

Margins at ss_hot
~~~~~~~~~~~~~~~~~

+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Margin                                                                          | 1x wire load | 2x wire load | Limit                     |
+=================================================================================+==============+==============+===========================+
| Offset: data residual after trim, 20 seeds (mV)                                 | not run      | not run      | at most 10                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: edge residual after trim (mV)                                           | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: comparator trim range / worst untrimmed offset (mV)                     | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: sampler trim range / worst untrimmed offset (mV)                        | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: idle margin at code 2 (mV)                                              | not run      | not run      | at least 5                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: slowest decision at 5 mV, common mode 150 to 300 mV (ps)               | 47.7         | 52.3         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: decision at 5 mV / wrong decisions of 6, common mode 350 mV (ps)       | 57.0 / 0     | 62.4 / 0     |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: slowest 20-80% edge (ps)                                        | 13.1         | 13.1         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: worst duty, distance from 50% (%)                               | 0.53         | 0.60         | 1 (plan)                  |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: non-monotonic steps over 128 codes                                          | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: INL (deg)                                                                   | 6.6          | 5.8          | at most 15 (slow corners) |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: worst DNL (LSB)                                                             | 0.58         | -0.54        |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest / largest step (deg)                                               | 1.40 / 4.46  | 1.28 / 4.05  | 2.81 nominal              |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: quadrature error (deg)                                                      | 2.3          | 2.2          | at most 6                 |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest interpolator swing (Vppd)                                          | 0.404        | 0.405        |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: smallest input swing that runs it / largest that stops it (mVppd) | 11.8 / 8.4   | 11.8 / 8.4   |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: worst duty, distance from 50% (%)                                 | 0.48         | 0.50         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: hand-over setup / hold slack (ps)                                 | 57.9 / 57.8  | 56.2 / 54.7  |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: word errors / words checked                                       | 0 / 16       | 0 / 16       | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips, every quadrant boundary and the wrap (pi bench)            | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips after reset (divider deck)                                  | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+

Margins at ss_cold
~~~~~~~~~~~~~~~~~~

+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Margin                                                                          | 1x wire load | 2x wire load | Limit                     |
+=================================================================================+==============+==============+===========================+
| Offset: data residual after trim, 20 seeds (mV)                                 | not run      | not run      | at most 10                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: edge residual after trim (mV)                                           | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: comparator trim range / worst untrimmed offset (mV)                     | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: sampler trim range / worst untrimmed offset (mV)                        | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: idle margin at code 2 (mV)                                              | not run      | not run      | at least 5                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: slowest decision at 5 mV, common mode 150 to 300 mV (ps)               | 58.2         | 63.2         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: decision at 5 mV / wrong decisions of 6, common mode 350 mV (ps)       | 999.0 / 3    | 999.0 / 3    |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: slowest 20-80% edge (ps)                                        | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: worst duty, distance from 50% (%)                               | not run      | not run      | 1 (plan)                  |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: non-monotonic steps over 128 codes                                          | not run      | not run      | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: INL (deg)                                                                   | not run      | not run      | at most 15 (slow corners) |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: worst DNL (LSB)                                                             | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest / largest step (deg)                                               | not run      | not run      | 2.81 nominal              |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: quadrature error (deg)                                                      | not run      | not run      | at most 6                 |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest interpolator swing (Vppd)                                          | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: smallest input swing that runs it / largest that stops it (mVppd) | 11.8 / 8.4   | 11.8 / 8.4   |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: worst duty, distance from 50% (%)                                 | 0.16         | 0.21         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: hand-over setup / hold slack (ps)                                 | 54.3 / 62.9  | 53.3 / 59.9  |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: word errors / words checked                                       | 0 / 16       | 0 / 16       | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips, every quadrant boundary and the wrap (pi bench)            | not run      | not run      | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips after reset (divider deck)                                  | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+

Margins at ff_cold
~~~~~~~~~~~~~~~~~~

+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Margin                                                                          | 1x wire load | 2x wire load | Limit                     |
+=================================================================================+==============+==============+===========================+
| Offset: data residual after trim, 20 seeds (mV)                                 | not run      | not run      | at most 10                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: edge residual after trim (mV)                                           | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: comparator trim range / worst untrimmed offset (mV)                     | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: sampler trim range / worst untrimmed offset (mV)                        | not run      | not run      |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Offset: idle margin at code 2 (mV)                                              | not run      | not run      | at least 5                |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: slowest decision at 5 mV, common mode 150 to 300 mV (ps)               | 28.0         | 30.0         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler: decision at 5 mV / wrong decisions of 6, common mode 350 mV (ps)       | 35.5 / 0     | 38.2 / 0     |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: slowest 20-80% edge (ps)                                        | 9.9          | 9.4          |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Sampler clocks: worst duty, distance from 50% (%)                               | 1.20         | 1.04         | 1 (plan)                  |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: non-monotonic steps over 128 codes                                          | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: INL (deg)                                                                   | 14.9         | 13.6         | at most 15 (slow corners) |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: worst DNL (LSB)                                                             | 3.07         | 2.36         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest / largest step (deg)                                               | 0.55 / 11.44 | 0.48 / 9.44  | 2.81 nominal              |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: quadrature error (deg)                                                      | 2.4          | 2.6          | at most 6                 |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Pi: smallest interpolator swing (Vppd)                                          | 0.505        | 0.508        |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: smallest input swing that runs it / largest that stops it (mVppd) | 3.3 / 2.3    | 3.3 / 2.3    |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Clock buffer: worst duty, distance from 50% (%)                                 | 0.04         | 0.04         |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: hand-over setup / hold slack (ps)                                 | 48.6 / 71.6  | 47.6 / 70.1  |                           |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Deserialiser: word errors / words checked                                       | 0 / 16       | 0 / 16       | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips, every quadrant boundary and the wrap (pi bench)            | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+
| Divider: CK2G slips after reset (divider deck)                                  | 0            | 0            | 0                         |
+---------------------------------------------------------------------------------+--------------+--------------+---------------------------+

Lane at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

+-----------------------------------------------+---------+---------------+
| Lane figure                                   | tt 1x   | tt 2x         |
+===============================================+=========+===============+
| Trained interpolator code                     | not run | 119           |
+-----------------------------------------------+---------+---------------+
| Bit errors / bits compared                    | not run | 0 / 272       |
+-----------------------------------------------+---------+---------------+
| Eye at the data-sampler inputs (mV, UI)       | not run | 593, 0.66     |
+-----------------------------------------------+---------+---------------+
| Eye at the pads (mV, UI)                      | not run | 120, 0.75     |
+-----------------------------------------------+---------+---------------+
| Edge bias (UI)                                | not run | 0.010         |
+-----------------------------------------------+---------+---------------+
| DE / DO against the eye centre (UI)           | not run | 0.054 / 0.051 |
+-----------------------------------------------+---------+---------------+
| CK2G capture setup / hold (ps)                | not run | 50.4 / 64.1   |
+-----------------------------------------------+---------+---------------+
| Phase detector: wrong / right votes           | not run | 0 / 28        |
+-----------------------------------------------+---------+---------------+
| Latency (ns)                                  | not run | 1.66          |
+-----------------------------------------------+---------+---------------+
| Energy, slice supply + clock pins (pJ/bit)    | not run | 0.128 + 0.003 |
+-----------------------------------------------+---------+---------------+
| Model against transistors: height / width (%) | not run | 1.9 / 0.0     |
+-----------------------------------------------+---------+---------------+
| CPU: whole bench (s)                          | not run | 1800          |
+-----------------------------------------------+---------+---------------+

Half-speed lane
~~~~~~~~~~~~~~~

+------------------------------------------------------------------+---------------+
| Half-speed figure                                                | tt            |
+==================================================================+===============+
| Interpolator code (half-speed phase table, centred on the pulse) | 49            |
+------------------------------------------------------------------+---------------+
| Code's distance from the pulse centre (ps)                       | 1.4           |
+------------------------------------------------------------------+---------------+
| Bit errors / bits compared                                       | 0 / 264       |
+------------------------------------------------------------------+---------------+
| Eye at the data-sampler inputs (mV, UI)                          | 798, 0.91     |
+------------------------------------------------------------------+---------------+
| Eye at the pads (mV, UI)                                         | 248, 0.94     |
+------------------------------------------------------------------+---------------+
| DE / DO against the eye centre (UI)                              | 0.099 / 0.097 |
+------------------------------------------------------------------+---------------+
| CK2G capture setup / hold (ps)                                   | 82.7 / 160.0  |
+------------------------------------------------------------------+---------------+
| Pad to deserialiser output (ns)                                  | 1.22          |
+------------------------------------------------------------------+---------------+
| Energy, slice supply + clock pins (pJ/bit)                       | 0.226 + 0.003 |
+------------------------------------------------------------------+---------------+
| CPU: whole bench (s)                                             | 1689          |
+------------------------------------------------------------------+---------------+

Runs
~~~~

+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| Run                                             | Corner  | Wire load | Command                                                                                                                             | Commit                                   | CPU (s) |
+=================================================+=========+===========+=====================================================================================================================================+==========================================+=========+
| clkbuf deck                                     | tt      | 1x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner tt --set wire_scale=1 --out build/wires/decks/clkbuf_tt_w1``             | 4d76e6d                                  | 100     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clkbuf deck                                     | tt      | 2x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner tt --set wire_scale=2 --out build/wires/decks/clkbuf_tt_w2``             | bfc9f90                                  | 101     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clkbuf deck                                     | ss_hot  | 1x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner ss_hot --set wire_scale=1 --out build/wires/decks/clkbuf_ss_hot_w1``     | bfc9f90 (with uncommitted bench changes) | 100     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clkbuf deck                                     | ss_hot  | 2x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner ss_hot --set wire_scale=2 --out build/wires/decks/clkbuf_ss_hot_w2``     | bfc9f90 (with uncommitted bench changes) | 92      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clkbuf deck                                     | ss_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner ss_cold --set wire_scale=1 --out build/wires/decks/clkbuf_ss_cold_w1``   | 746532a                                  | 86      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clkbuf deck                                     | ss_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner ss_cold --set wire_scale=2 --out build/wires/decks/clkbuf_ss_cold_w2``   | 746532a                                  | 82      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clkbuf deck                                     | ff_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner ff_cold --set wire_scale=1 --out build/wires/decks/clkbuf_ff_cold_w1``   | 4510e08                                  | 104     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clkbuf deck                                     | ff_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/clkbuf.sp --corner ff_cold --set wire_scale=2 --out build/wires/decks/clkbuf_ff_cold_w2``   | 746532a                                  | 91      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | tt      | 1x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner tt --set wire_scale=1 --out build/wires/decks/deser_tt_w1``               | bfc9f90                                  | 155     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | tt      | 2x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner tt --set wire_scale=2 --out build/wires/decks/deser_tt_w2``               | bfc9f90                                  | 160     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | ss_hot  | 1x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner ss_hot --set wire_scale=1 --out build/wires/decks/deser_ss_hot_w1``       | bfc9f90 (with uncommitted bench changes) | 179     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | ss_hot  | 2x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner ss_hot --set wire_scale=2 --out build/wires/decks/deser_ss_hot_w2``       | bfc9f90 (with uncommitted bench changes) | 157     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | ss_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner ss_cold --set wire_scale=1 --out build/wires/decks/deser_ss_cold_w1``     | 746532a                                  | 138     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | ss_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner ss_cold --set wire_scale=2 --out build/wires/decks/deser_ss_cold_w2``     | 746532a                                  | 129     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | ff_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner ff_cold --set wire_scale=1 --out build/wires/decks/deser_ff_cold_w1``     | 4510e08                                  | 182     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| deser deck                                      | ff_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/deser.sp --corner ff_cold --set wire_scale=2 --out build/wires/decks/deser_ff_cold_w2``     | 746532a                                  | 152     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | tt      | 1x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner tt --set wire_scale=1 --out build/wires/decks/div4_tt_w1``                 | bfc9f90                                  | 110     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | tt      | 2x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner tt --set wire_scale=2 --out build/wires/decks/div4_tt_w2``                 | bfc9f90 (with uncommitted bench changes) | 116     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | ss_hot  | 1x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner ss_hot --set wire_scale=1 --out build/wires/decks/div4_ss_hot_w1``         | bfc9f90 (with uncommitted bench changes) | 126     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | ss_hot  | 2x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner ss_hot --set wire_scale=2 --out build/wires/decks/div4_ss_hot_w2``         | bfc9f90 (with uncommitted bench changes) | 112     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | ss_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner ss_cold --set wire_scale=1 --out build/wires/decks/div4_ss_cold_w1``       | 746532a                                  | 106     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | ss_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner ss_cold --set wire_scale=2 --out build/wires/decks/div4_ss_cold_w2``       | 746532a                                  | 102     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | ff_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner ff_cold --set wire_scale=1 --out build/wires/decks/div4_ff_cold_w1``       | 746532a                                  | 115     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| div4 deck                                       | ff_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/div4.sp --corner ff_cold --set wire_scale=2 --out build/wires/decks/div4_ff_cold_w2``       | 746532a                                  | 116     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | tt      | 1x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner tt --set wire_scale=1 --out build/wires/decks/sampler_tt_w1``           | 4d76e6d                                  | 30      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | tt      | 2x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner tt --set wire_scale=2 --out build/wires/decks/sampler_tt_w2``           | bfc9f90                                  | 26      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | ss_hot  | 1x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner ss_hot --set wire_scale=1 --out build/wires/decks/sampler_ss_hot_w1``   | bfc9f90 (with uncommitted bench changes) | 33      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | ss_hot  | 2x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner ss_hot --set wire_scale=2 --out build/wires/decks/sampler_ss_hot_w2``   | bfc9f90 (with uncommitted bench changes) | 31      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | ss_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner ss_cold --set wire_scale=1 --out build/wires/decks/sampler_ss_cold_w1`` | 746532a                                  | 29      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | ss_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner ss_cold --set wire_scale=2 --out build/wires/decks/sampler_ss_cold_w2`` | 746532a                                  | 33      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | ff_cold | 1x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner ff_cold --set wire_scale=1 --out build/wires/decks/sampler_ff_cold_w1`` | 4510e08                                  | 31      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| sampler deck                                    | ff_cold | 2x        | ``python3 bench/lib/deck.py bench/decks/sampler.sp --corner ff_cold --set wire_scale=2 --out build/wires/decks/sampler_ff_cold_w2`` | 746532a                                  | 25      |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| half-speed lane                                 | tt      | 1x        | ``python3 bench/halfspeed.py --corner tt --params build/wires/params_half_tt --out build/wires/halfspeed_tt``                       | 4d76e6d                                  | 1689    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| lane bench                                      | tt      | 2x        | ``signoff sim signoff/nikso.toml lane --corner tt --at wire_scale=2 --out build/wires/lane_tt_w2``                                  | 6d1c0c9                                  | 1800    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| offset bench                                    | tt      | 1x        | ``env SIGNOFF_DIR=build/wires/offset_tt_w1 python3 bench/offset.py --corner tt --set wire_scale=1``                                 | 4d76e6d                                  | 1486    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| offset bench                                    | tt      | 2x        | ``python3 bench/offset.py --corner tt --set wire_scale=2``                                                                          | 6d1c0c9                                  | 1429    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| model parameter decks with the half-speed table | tt      | 1x        | ``python3 bench/lib/model_params.py --corner tt --half --out build/wires/params_half_tt``                                           | 4d76e6d                                  | 476     |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| interpolator bench                              | tt      | 1x        | ``python3 bench/pi.py --corner tt --set wire_scale=1 --out build/wires/pi_tt_w1``                                                   | bfc9f90 (with uncommitted bench changes) | 1254    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| interpolator bench                              | tt      | 2x        | ``python3 bench/pi.py --corner tt --set wire_scale=2 --out build/wires/pi_tt_w2``                                                   | 6d1c0c9                                  | 1210    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| interpolator bench                              | ss_hot  | 1x        | ``python3 bench/pi.py --corner ss_hot --set wire_scale=1 --out build/wires/pi_ss_hot_w1``                                           | bfc9f90 (with uncommitted bench changes) | 1224    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| interpolator bench                              | ss_hot  | 2x        | ``python3 bench/pi.py --corner ss_hot --set wire_scale=2 --out build/wires/pi_ss_hot_w2``                                           | bfc9f90 (with uncommitted bench changes) | 1155    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| interpolator bench                              | ff_cold | 1x        | ``python3 bench/pi.py --corner ff_cold --set wire_scale=1 --out build/wires/pi_ff_cold_w1``                                         | 0986905                                  | 1262    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| interpolator bench                              | ff_cold | 2x        | ``python3 bench/pi.py --corner ff_cold --set wire_scale=2 --out build/wires/pi_ff_cold_w2``                                         | 4510e08                                  | 1186    |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clock edges of the pi sweep                     | tt      | 1x        | ``python3 bench/lib/clock_slew.py build/wires/pi_tt_w1/sweep.waves.txt --corner tt``                                                | 0986905                                  |         |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clock edges of the pi sweep                     | tt      | 2x        | ``python3 bench/lib/clock_slew.py build/wires/pi_tt_w2/sweep.waves.txt --corner tt``                                                | 4d76e6d                                  |         |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clock edges of the pi sweep                     | ss_hot  | 1x        | ``python3 bench/lib/clock_slew.py build/wires/pi_ss_hot_w1/sweep.waves.txt --corner ss_hot``                                        | 4510e08                                  |         |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clock edges of the pi sweep                     | ss_hot  | 2x        | ``python3 bench/lib/clock_slew.py build/wires/pi_ss_hot_w2/sweep.waves.txt --corner ss_hot``                                        | 4510e08                                  |         |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clock edges of the pi sweep                     | ff_cold | 1x        | ``python3 bench/lib/clock_slew.py build/wires/pi_ff_cold_w1/sweep.waves.txt --corner ff_cold``                                      | 746532a                                  |         |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+
| clock edges of the pi sweep                     | ff_cold | 2x        | ``python3 bench/lib/clock_slew.py build/wires/pi_ff_cold_w2/sweep.waves.txt --corner ff_cold``                                      | 746532a                                  |         |
+-------------------------------------------------+---------+-----------+-------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------+---------+

.. END GENERATED TABLES
