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
  ``clkbuf.sp`` (running and stopped swing), ``deser.sp`` (hand-over to CK2G) and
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

.. BEGIN GENERATED TABLES

.. END GENERATED TABLES
