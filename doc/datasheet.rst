NIKSO receive slice
===================

NIKSO is a 16 Gb/s NRZ half-rate receive slice for a switch die that talks to a retimer
die on one organic package. It takes the DC-coupled line at the pads and delivers a 16-bit
word at 1 GHz. It has no equaliser, because latency is what it sells. The slice is
hand-written SPICE on the ASAP7 low-threshold FinFETs at 0.7 V, and its logic is
synthesisable SystemVerilog.

Features
--------

- 16 Gb/s NRZ, PRBS7 and PRBS31 checked on chip, 8 Gb/s in half-speed mode.
- 100 Ω centre-tapped termination and a comparator at the pad with four hysteresis codes,
  which hold the samplers still on an idle line.
- Offset calibration of the comparator and of the four samplers, data and edge, with a
  check of each result. Calibration fails on the mismatch seeds where the centring walk
  reaches the end of the comparator trim (1 of 20 at tt and ss_cold, 5 of 20 at ff_cold).
- Bang-bang clock and data recovery on a 128-code phase interpolator, with a second-order
  loop that tracks ±1000 ppm and keeps turning through an idle line.
- Pad to 16-bit word in 1.63 to 1.68 ns of measured latency over the corners.
- About 0.19 pJ/bit at 16 Gb/s at tt, the clock pins included.
- A synchronous 16-bit host bus on the 1 GHz reference clock.

Block diagram
-------------

.. include:: ../README.md
   :literal:
   :start-after: ```
   :end-before: ```

The logic (``rtl/nikso_logic.sv``) takes the four 4-bit streams and CK2G, forms the 16-bit
word on CK1G, runs the phase detector and loop, calibration, the sequencer and the PRBS
checker, and drives the slice's codes.

Pins
----

Slice (``spice/nikso_rx.sp``):

=========================  =========  ====================================================
Pin                        Direction  Function
=========================  =========  ====================================================
PADP, PADN                 in         line, DC-coupled, 100 Ω centre-tapped termination
CK0, CK90, CK180, CK270    in         8 GHz quadrature clocks (4 GHz in half-speed mode)
IREF                       in         20 µA bias reference
RSTB                       in         reset, low holds the divider and loads code 0
EN                         in         bias on
HALF                       in         half-speed mode of the interpolators
HYST1, HYST0               in         hysteresis code, default 2
TRIMC7..0                  in         comparator trim, sign and magnitude
TRIMDE/DO/EE/EO5..0        in         sampler trims, two's complement
PIW31..0, PIS1..0          in         interpolator weight (thermometer) and quadrant (Gray)
DE3..0, DO3..0             out        data decisions, 4 bits each on CK2G
EE3..0, EO3..0             out        edge decisions, 4 bits each on CK2G
CK2G                       out        2 GHz word clock, CKE divided by four
VDD, VSS                   supply     0.7 V
=========================  =========  ====================================================

Logic (``rtl/nikso_logic.sv``):

==============================================  =========  ===================================
Port                                            Direction  Function
==============================================  =========  ===================================
ckref, rst_n                                    in         1 GHz host clock, chip reset
host_valid, host_write, host_addr, host_wdata   in         host bus on CKREF
host_rdata                                      out        read data, one cycle after the read
ck2g, data_even/odd, edge_even/odd              in         the slice's outputs
ck1g, word, word_valid                          out        16-bit word at 1 GHz
slice_rstb, slice_en, slice_half, hyst, trimc,  out        the slice's control pins
trim_de/do/ee/eo, piw, pis
state, cal_fail, locked                         out        sequencer status
==============================================  =========  ===================================

Register map
------------

.. include:: slice.rst
   :start-after: host bus works before the slice produces a recovered clock.
   :end-before: Sequencer

Operating conditions
--------------------

The corners are those of the specification's rows (``signoff/nikso.limits.toml``).
Resistors and capacitors move with ``rscale`` and ``cscale``.

=========  =======  ==========  ============  ================  ==========================
Corner     Process  VDD (V)     Temperature   R and C scale     Wire loads
=========  =======  ==========  ============  ================  ==========================
tt         tt       0.700       25 °C         1.00              floorplan, and 2x
ss_hot     ss       0.665       125 °C        1.15              floorplan, and 2x
ss_cold    ss       0.665       −40 °C        1.15              floorplan, and 2x
ff_cold    ff       0.735       −40 °C        0.85              floorplan, and 2x
=========  =======  ==========  ============  ================  ==========================

Every local net carries 0.15 fF of wire and every net between blocks 0.2 to 3.8 fF from its
length in the slice's floorplan (``doc/slice.rst``). Every transistor carries the junction
area and perimeter of its fins, about 0.018 fF of drain sidewall a fin.

=====================================  =========================================
Condition                              Value
=====================================  =========================================
Data rate                              16 Gb/s NRZ, 8 Gb/s in half-speed mode
Frequency offset of the line           ±300 ppm held by the rows, ±1000 ppm loop
Channel                                package trace, 7.0 dB at 8 GHz
Bench clocks                           8 GHz quadrature, 25 ps edges
Line idle                              common mode, any length
Line common mode                       0.40 to 0.50 V
=====================================  =========================================

The line's common mode is measured at 0.40, 0.45 and 0.50 V. At each corner the hysteresis
bench reads the code-0 and code-2 windows at all three (rows ``hysteresis``,
``hysteresis_cm040`` and ``hysteresis_cm050`` and their code-0 rows), and the headroom test
judges every device of the signal path that must stay saturated at all three. The idle run,
the offset bench and the lane run at 0.45 V. ``make cm-scan CORNER=...`` reads the windows
from 0.35 to 0.55 V outside CI.

Rows of the specification
-------------------------

Every row of the specification, with its figure at each corner, the netlist or model that
made it and signoff's verdict. An empty cell is a corner the row does not run. A row that
stands open is listed with its reason in ``signoff/pending``.

.. include:: datasheet_rows.rst

Energy and latency
------------------

Energy per block at tt, from ``model/budget.py`` on the block figures of the model bench's
tt run in the CI run of commit e448287 (the lane's supply split by block), against the plan's
allocation:

=============================  ==================  ===================
Block                          Measured (pJ/bit)   Allocated (pJ/bit)
=============================  ==================  ===================
comparator                     0.096               0.044
gain stage                     0.011               0.069
samplers                       0.008               0.081
interpolators                  0.035               0.106
clock buffers                  0.026               0.075
deserialisers and divider      0.006               0.038
bias                           0.005               0.006
total                          0.186               0.419 of 0.6
=============================  ==================  ===================

The comparator takes twice its allocation since its redesign for the junction load, with
1.5 times the pair current, a level shift and a low-density bias diode of its own. The lane
bench adds the charge drawn from the four bench clocks, about 0.003 pJ/bit, to the slice
supply's, and gives 0.194 pJ/bit at tt, 0.151 to 0.224 over the corners (CI run of commit
e448287).

The lane bench measures the latency from a bit's arrival at the pad to the word leaving
``nikso_des2``. In the CI run of commit e448287 it was 1.63 to 1.68 ns over the corners:

===========================================  ============
Stage                                        tt (ns)
===========================================  ============
pad to the deserialiser output (measured)    0.65
two CK2G cycles of ``nikso_des2``            1.00
total                                        1.65
===========================================  ============

``model/budget.py`` holds the worst case for the first bit of a word, which waits for the
fifteen that follow it: 2.93 ns of the 4 ns allowed.

Idle, relock and half speed
---------------------------

The model bench runs both at every corner (``doc/slice.rst``, "Idle and half speed"). In
the relock run the lane locks at 300 ppm and tracks 4096 words, the line idles for 10 µs at
common mode with hysteresis code 2, and from word 64 of the return the words are compared
with those sent at the alignment found before the idle. In the half-speed run the host sets
the half bit, the sequencer retrains on 4 GHz clocks at 8 Gb/s, and 10^6 bits are checked
at 300 ppm. Their rows are in the table above. ``doc/relock_tt.png`` shows the phase and the
codes through the idle at tt.

The half-speed lane on transistors runs outside CI (``make lane-half``). At tt it compared
264 bits at 8 Gb/s without error, with an eye of 481 mV and 0.91 UI at the sampler inputs
(``bench/halfspeed.py`` on commit 349052c, ``doc/wire_loads.rst``).

Doubled wire loads
------------------

Every bench and block deck that prints a margin is rerun at every corner with every local
net and every net between blocks at twice its wire load. Every row that a limit judges
holds. One margin collapses: the deserialiser deck's hand-over setup at ss_hot falls from
63.5 to 29.9 ps, which stands open in ``signoff/pending``. The lane at tt with doubled wires
compared 272 bits without error, with capture margins of 55.9 and 57.7 ps and no wrong
phase-detector vote. The tables by corner, with the run of each figure, are in
``doc/wire_loads.rst``.

The logic's layout
------------------

The logic goes through the kit's stock OpenROAD flow on ASAP7 LVT cells by
``bench/flow.py`` (``doc/logic_flow.rst``). In the run of commit 5e10647 it routed with no
violation and met hold at both corners (+19.4 ps slow, +8.9 ps fast), but missed setup by
632.8 ps at slow and 229.4 ps at fast on the code-bus stepper's quarter-cycle path from the
CK1G loop register. The flow is not yet in CI. ``doc/logic_layout.png`` is the routed
layout.

Plots
-----

=================================  ===========================================================
Plot                               File
=================================  ===========================================================
channel loss                       ``doc/channel_loss.png``
eye at the data-sampler inputs     ``doc/eye_tt.png``
bathtub on the model               ``doc/bathtub_tt.png``
jitter tolerance on the model      ``doc/jtol_tt.png``
training trace                     ``doc/training_tt.png``
relock through a 10 µs idle        ``doc/relock_tt.png``
interpolator phase                 ``doc/pi_phase_tt.png``
logic's routed layout              ``doc/logic_layout.png``
=================================  ===========================================================

The model's jitter tolerance at tt comes from ``make jtol`` on commit 79b4dae: training from
power-up at 300 ppm, then 200,000 bits a point with 0.01 UI rms of random jitter, the
amplitude raised until a run errs. It tolerates 3.0 UIpp at 1 MHz, 1.2 at 4 MHz, 0.5 at
10 MHz and 0.3 UIpp from 40 to 100 MHz, and passed the largest amplitude tried, 5 UIpp, at
0.4 MHz. The row's point is 0.2 UIpp at 4 MHz.

IBIS-AMI
--------

We have not written an IBIS-AMI model of the slice. One would hold:

- An IBIS file for the receiver's analog front: the 100 Ω centre-tapped termination with
  its 2 pF to VSS, and the pad's capacitance, at the three IBIS corners.
- An AMI file with ``Init_Returns_Impulse`` false and ``GetWave_Exists`` true, because the
  limiting comparator with hysteresis and the bang-bang loop are not linear and time
  invariant. No equaliser parameters, since the slice has none.
- ``Rx_Receiver_Sensitivity`` from the hysteresis window at the default code (10 to 25 mV
  at the pad), ``Rx_Noise`` from the front end's ``.noise``, and ``Rx_Rj``, ``Rx_Dj`` and
  ``Rx_DCD`` from the sampler aperture and the interpolator's duty and quadrature errors.
- A clock recovery that reports ``clock_times``, written like the model's loop: bang-bang
  votes, a proportional step of one code, an integrator with ten fractional bits and the
  gain schedule 8, 2, 1, with the phase quantised to the 128 codes.
- ``Ignore_Bits`` long enough for calibration and lock, from the model's training trace.
