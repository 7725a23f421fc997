Slice interfaces and clocking
=============================

Every leaf block is one subcircuit in ``spice/``, a SPICE netlist on ``nmos_lvt`` and
``pmos_lvt`` at ``l=21n``. Resistors and capacitors are ideal elements written as
``{R*rscale}`` and ``{C*cscale}``, and each internal net carries a ``{0.15f*wire_scale}``
capacitor to VSS. Nets between blocks get a wire load from their length in the floorplan
below. No cell defines ``rscale``, ``cscale``, ``wire_scale`` or ``vdd``, because the corner
sets them. No voltage or current source, controlled source, switch or XSPICE element appears
in a cell.

Junction of a fin
-----------------

The kit's card leaves the junction area and perimeter of a device at zero, so a device line
without them has no junction capacitance. Every transistor line therefore carries
``asej={N*fin_area} adej={N*fin_area} psej={N*fin_perim} pdej={N*fin_perim}`` for its N
fins, from one estimate in ``spice/nikso_diffusion.sp`` that every deck includes. The
estimate follows the ASAP7 PDK Design Rule Manual, Tables 3.3.1 (FIN) and 3.4.1 (GATE), and
the card's fin width.

=============================================  ====================  ==============================
Quantity                                       Value                 Source
=============================================  ====================  ==============================
Gate pitch                                     54 nm                 GATE.S.1
Gate length                                    20 nm                 GATE.W.1
Diffusion between two gates                    34 nm                 pitch less gate, GATE.S.2
Fin width at its foot                          6.5 nm                ``tfin`` of the card
Fin pitch                                      27 nm                 FIN.S.1
One fin's diffusion: area, outline             221 nm², 81 nm
Share a terminal takes of a shared diffusion   one half
``fin_area``, ``fin_perim``                    110.5 nm², 40.5 nm
=============================================  ====================  ==============================

The junction lies where the fin's source or drain meets the well, at the foot of the fin,
so its area is the fin width times the diffusion length and its sidewall the outline of that
patch. The 32 nm of fin above it face the isolation oxide and add no junction. A device is
drawn in fingers that share their inner diffusions, so each fin carries half a diffusion at
its source and half at its drain. The two outer diffusions of a device are counted the same
way, which leaves a one-finger device of a few fins with about a third less sidewall than
its unshared 25 nm ends would give (GATE.ACTIVE.EX.2). Those are small devices on local
nets. At the model's default sidewall capacitance of 0.5 fF/µm the estimate gives 0.020 fF
of sidewall a fin at zero bias. A coarser estimate from the fin and gate pitches alone gives
0.02 to 0.027 fF, so this one sits at its low end. Without the shared diffusions it would
double.

``bench/decks/drain_cap.sp`` measures the drain of a 10-fin device by ``.ac`` at 1 GHz with
gate and drain at half the supply (``python3 bench/lib/deck.py bench/decks/drain_cap.sp
--corner C --cells nikso_bias``). Of the figures below, 11.5 aF a fin is the overlap that
the card gives without the junction, and the rest is the junction.

=========  ==============================  ==============================
Corner     NMOS drain, aF a fin            PMOS drain, aF a fin
=========  ==============================  ==============================
tt         29.9                            29.6
ss_hot     29.3                            29.2
ss_cold    29.1                            29.0
ff_cold    30.6                            30.1
=========  ==============================  ==============================

Each deck is composed by ``bench/lib/deck.py``, which refuses a transistor line whose four
terms are missing or do not match its own fin count. The bench tools that merge or scale
devices (``bench/lib/held_cells.py``, ``parallel_cells.py``, ``tied_cells.py`` and the
merged interpolator of ``bench/decks/gen_model_pi.py``) write the terms again for the fins
they give a device, and ``tests/test_junction.py`` checks every line of ``spice/``.

Leaf blocks
-----------

================  ==================================================================  =======================================
Cell              Ports (in order)                                                    Notes
================  ==================================================================  =======================================
nikso_term        PADP PADN CT VSS                                                    two 50 Ω to CT, CT to VSS by 2 pF
nikso_comp        INP INN OUTP OUTN HYST0 HYST1 TRIMC0..TRIMC7 NBIAS VDD VSS          NMOS pair, PMOS diode loads, switched
                                                                                      cross-coupled PMOS, code 0 is off,
                                                                                      sign and magnitude offset trim,
                                                                                      level-shifted outputs
nikso_gain        INP INN OUTP OUTN PBIAS VDD VSS                                     PMOS pair, resistor loads to VSS
nikso_sampler     INP INN CLK Q QB T0 T1 T2 T3 T4 T5 VDD VSS                          PMOS-input StrongARM and SR latch
nikso_pi          CKI CKIB CKQ CKQB W0..W31 S0 S1 HALF OUTP OUTN NBIAS VDD VSS        current-mode interpolator slice
nikso_picode      CK2G RSTB PIW0..PIW31 PIS0 PIS1 W0..W31 S0 S1 VDD VSS               static code register shared by both
                                                                                      slices, code 0 while RSTB is low
nikso_clkbuf      INP INN CK CKB VDD VSS                                              CML to CMOS, CK follows INP
nikso_div4        CK RSTB CK2G VDD VSS                                                divide by four on its own clock buffer,
                                                                                      CK2G low while RSTB is low
nikso_deser       D CK CK2G Q0 Q1 Q2 Q3 VDD VSS                                       1:4, Q0 holds the oldest bit
nikso_retime      D CK Q VDD VSS                                                      TSPC flop, Q takes the inverse of D
nikso_clkload     BANK FLOP BUF VDD VSS                                               dummy clock pins of a 16-flop bank,
                                                                                      one flop and one buffer input
nikso_bias        IREF EN NBIAS PBIAS VDD VSS                                         20 µA in, on while EN is high
================  ==================================================================  =======================================

The edge samplers have trim pins of their own (TRIMEE, TRIMEO on the slice), so that the
calibration can trim them like the data samplers. The sampler trim T5..T0 is a two's complement number with T5 as its sign, so code 0 is
zero offset and a search can work on it as on an offset-binary word with T5 inverted.
Zero on every trim pin is the untrimmed sampler.

Floorplan and wire loads
------------------------

Nothing of the slice is drawn, so its floorplan is an estimate from its netlists. A fin of
one finger takes one fin pitch by one gate pitch, 27 nm by 54 nm, and a block is taken as four
times the area of its fins, about 0.0058 µm² a fin, for diffusion breaks, taps, spacing and
its own routing. Load and coupling capacitors are taken as finger capacitors at 2 fF/µm² and
decoupling as MOS capacitors at 10 fF/µm². The resistors are a few squares of gate material
and add little.

=============  ======  ===================  ===========  ============
Block          Fins    Capacitors (fF)      Area (µm²)   Size (µm)
=============  ======  ===================  ===========  ============
nikso_comp     3710    200 level shift      21.5         6.0 × 3.6
nikso_gain     410                          2.4          1.5 × 1.6
nikso_sampler  218                          1.3          1.2 × 1.1
nikso_pi       1260    80 load, 50 decoup.  52           7.3 × 7.3
nikso_picode   448                          2.6          2.0 × 1.4
nikso_clkbuf   180     60 coupling          31           5.6 × 5.6
nikso_div4     121                          0.7          1.0 × 0.8
nikso_deser    92                           0.5          1.0 × 0.6
nikso_bias     117     200 decoupling       20           4.5 × 4.5
=============  ======  ===================  ===========  ============

The comparator's two 100 fF level-shift capacitors (about 100 µm² as finger capacitors)
and the termination's 2 pF tap capacitor (about 200 µm²) sit by the pads, left of the
comparator and outside this plan, so the level shift's wires stay inside the comparator's
corner. The lengths below were taken with the comparator at 4.5 × 3.0 µm and the gain stage
at 2.2 × 2.0 µm, before their redesign for the junction load. Their new sizes move the block
centres by under 1 µm, under 0.2 fF on any net, so the lengths stand.
The slice is about 17 µm by 17 µm, in three rows:

.. code-block:: text

   17.3 +-----------------------------------------------------------+
        |          +-----------+------+---+---+---+                 |
        |          |   comp    | gain | S | D | R |            logic ->
   12.9 +----------+------+----+------+---+---+---+---+-------+-----+
        |   bias   |      CKD buffer      |   CKE buffer  |div|
    7.3 +----------+--------+------+------+---------------+---+
        |      data PI      | code |       edge PI        |
      0 +-------------------+------+----------------------+
        0                  7.3    9.3                   16.6  µm
                       CK0 .. CK270 enter here

The top row carries the signal from the pads on the left through the comparator and gain
stage to the column of four samplers (S), the four deserialisers (D), and the retiming flop
and dummy clock loads (R). The deserialiser outputs and CK2G leave on the right to the logic.
The clock buffers sit under the samplers, and the interpolators under the buffers with the
code register between them.

A net's length is the half perimeter of the box round the centres of the blocks that it
joins. The four sampler clocks are routed to the length of the longest of them and the two
interpolator output pairs to the longer pair, so that no phase carries more wire than
another. The capacitance a length is that of the OpenROAD flow's ASAP7 RC settings,
0.173 fF/µm for a signal wire and 0.145 fF/µm for a clock wire. The lengths are defined once,
as ``.param`` lines in ``spice/nikso_wires.sp``, which every composed deck includes. Each
load is written as ``{cw_NAME*wire_scale}``, in the slice and in every bench deck that stands
for the net. ``tests/test_wires.py`` fails if a net of the list has no floorplan load in
``spice/nikso_rx.sp``.

=======================  ================================================  ======  ===========  =========
Net                      Joins                                             Wire    Length (µm)  Load (fF)
=======================  ================================================  ======  ===========  =========
SAMPP, SAMPN             gain stage, four samplers                         signal  5.1          0.88
NBIAS                    bias cell, comparator, both interpolators         signal  22.2         3.84
PBIAS                    bias cell, gain stage                             signal  12.4         2.15
W0 to W31, S0, S1        code register, both interpolators                 signal  12.3         2.13
CK0, CK90, CK180, CK270  slice clock pins, both interpolators              clock   13.0         1.89
PIDP, PIDN, PIEP, PIEN   interpolator, its clock buffer                    clock   10.3         1.49
CKD, CKDB, CKE, CKEB     clock buffer, samplers, flops, dummies, divider   clock   12.5         1.81
CK2G                     divider, output registers, code register, logic   clock   18.8         2.73
QDE, QEE, QDO, EOR       sampler or retiming flop, its deserialiser        signal  1.2          0.21
QBEO                     EO sampler, retiming flop                         signal  2.4          0.42
DE0 to EO3 (16 nets)     deserialiser, logic                               signal  4.8          0.83
=======================  ================================================  ======  ===========  =========

Each net of a row carries the load of that row. COMPP and COMPN keep the local 0.15 fF, since
the gain stage sits beside the comparator, and so do the sampler outputs that no other block
reads.

The decks leave the wire resistance out. At 51 Ω/µm, the clock wire of the same RC settings
(32 Ω/µm for a signal wire), a sampler clock has about 640 Ω in series with some 8 fF of
clock pins at its far end, about 6 ps of delay and a slower far edge. It is the same on all
four phases, whose routes and loads are matched, so it moves the recovered clock as a whole,
which the loop takes out. CK2G arrives about 7 ps later at the output registers, which takes
that much from the hold side of the hand-over. An interpolator output has about 530 Ω in
series with the 20 fF coupling capacitor of its clock buffer, an 11 ps pole beside the
20 ps of the output load, on both slices alike. On the upper metals (about 12 Ω/µm on M6 and
M7 in the same settings) each of these falls to a quarter, and the clocks and interpolator
outputs should be routed there.

Comparator
----------

The comparator is an NMOS pair on PMOS diode loads, with PMOS bleeds that take most of the
pair current, one cross-coupled PMOS pair and a level shift on its outputs. The bleeds mirror
a reference diode of their own fin count, so each carries the current of NM11. The tail
(NM0, 600 fins, about 1.2 mA at tt) runs at about 2 µA a fin on a diode of its own (NM15),
fed from NBIAS through NM20, NP20 and NP15. On NBIAS, at about 6 µA a fin, its Vdsat would
leave it in triode at ss_cold with the line at 0.40 V. The bleed reference NM11 and the
output sinks mirror the same diode. The diodes carry the pair current less the bleed, a small
difference of large currents, and with only the tail on NM15 the code-2 window spread from
3.4 to 22 mV over 20 seeds at ss_hot. With all three on it, an error of its feed scales
them alike. The cross-coupled pair has two source
switches, a 320-fin one on HYST1 and a 40-fin one on HYST0, which degenerates the pair. A
second pair for code 1 would load the outputs and close the eye, so codes 2 and 3 differ
little, and code 1 is narrow at ss_hot.

The pair's drain nodes (CP, CN) reach OUTP and OUTN through 1 kΩ, each bypassed by 100 fF,
and a 69-fin sink on the tail diode pulls about 140 µA from each output, so the outputs sit
about 140 mV below the drains. No single level serves both stages at ss_hot (0.665 V, where
a PMOS at 1 µA a fin needs about 150 mV of Vds to saturate). With the line at 0.50 V the
input pair needs its drains near 0.38 V, while the gain stage's tail keeps its headroom only
with the gain stage's gates near 0.24 V. The bypass carries the edges, and without it the
resistor and the gain stage's input form a pole near the data rate (the eye at ss_hot was
0.52 UI with 20 fF, 0.56 UI with 100 fF, on an earlier sizing).

====  ===========  ====================  ==========  ==========  ==========  ==========
Code  HYST1 HYST0  Note                  tt          ss_hot      ss_cold     ff_cold
====  ===========  ====================  ==========  ==========  ==========  ==========
0     0 0          linear, calibration   0           0           0           0
1     0 1                                3.9 mV      0           4.5 mV      4.8 mV
2     1 0          the default           17.8 mV     13.4 mV     17.5 mV     15.4 mV
3     1 1                                18.2 mV     13.8 mV     17.8 mV     15.6 mV
====  ===========  ====================  ==========  ==========  ==========  ==========

The table gives the static differential window at the pad from ``bench/hysteresis.py`` at
each corner with the line at 0.45 V, in the CI run of commit e448287. The bench sweeps the
line in DC, up and then down, so each point starts from the comparator's state at the point
before, and reads the window within 0.1 mV. It reads the code-0 and code-2 windows also with
the line at 0.40 and 0.50 V, and ``make cm-scan CORNER=...`` reads them from 0.35 to 0.55 V:

==========  ==========  ==========  ==========  ==========
Line        tt          ss_hot      ss_cold     ff_cold
==========  ==========  ==========  ==========  ==========
0.40 V      15.6 mV     12.0 mV     14.9 mV     13.3 mV
0.45 V      17.8 mV     13.4 mV     17.5 mV     15.4 mV
0.50 V      18.7 mV     12.3 mV     18.4 mV     16.7 mV
==========  ==========  ==========  ==========  ==========

The window grows with the diodes' share of the load current and with the cross-coupled pair's
fins, and both slow the comparator's regeneration, so the default window is set as narrow as
the idle margin at ss_hot allows. With a 21.6 mV window at tt the transistors flipped 9 ps
late on a weak single bit and held it for 9 ps, which the model's comparator could not
follow. More bleed current narrows the window. Smaller or denser
diodes widen it but pull the drains down, which costs the input pair its headroom at 0.50 V.

The offset trim is sign and magnitude. TRIMC6..TRIMC0 give the magnitude m and TRIMC7 the
sign, so the signed code is c = m with TRIMC7 low and c = −m with TRIMC7 high, and all zero
is the untrimmed comparator. Each magnitude bit switches a binary-weighted stack of NMOS
units from NBIAS, and the sign steers their sum to CP (c > 0) or CN (c < 0). A code c
moves both trip points, referred to the differential pad voltage, by about c times the step,
up for a positive code. A front end whose trip point sits at +V (a positive offset) is
therefore cancelled by the negative code nearest −V divided by the step. Code −0 equals
code 0. The trim works alike at code 2, where it centres the window, but its one-sided
current widens the window by about 0.8 of the step a code at tt, so at code 2 one trip point
moves by only 0.6 of the step. The centring walk must carry that trip across the window
within the 127 codes, which sets the step (each unit stack has a bottom device twice as wide
as the other three, 1.2 times the current of equal devices), while the ±127 trips must stay
inside the ±35 mV and ±40 mV sweeps of the hysteresis and offset benches at ss_hot.

=========  =========  ===========  =================================
Corner     Step (mV)  Range (mV)   Worst untrimmed offset, 20 seeds
=========  =========  ===========  =================================
tt         0.18       ±22.7        7.8 mV
ss_hot     0.23       ±28.7        8.1 mV
ss_cold    0.16       ±20.9        not run
ff_cold    0.14       ±17.6        not run
=========  =========  ===========  =================================

The step and range come from ``bench/hysteresis.py`` at each corner and the offsets from
``bench/offset.py`` (the pad voltage at which the sampler inputs cross zero at code 0, with
mismatch on the comparator, gain stage, bias cell and samplers). The range covers the worst
offset with more than 14 mV to spare at tt and ss_hot. The offset bench was not run at
ss_cold and ff_cold on this sizing.

Gain stage
----------

The gain stage is a PMOS pair of 80 fins on a 250-fin tail (NP0, about 250 µA at tt from
PBIAS), with 0.9 kΩ loads to VSS. Its outputs rest near 115 mV at tt, and the data swing is
about ±225 mV at the sampler inputs. The pair is small because its gate and Miller
capacitance load the comparator. A 340-fin pair on 1.5 kΩ closed the eye at ss_hot once
the junctions were in. A small pair needs a large Vsg, which the comparator's level shift
provides, and the loads keep the conducting side of the pair saturated at ss_hot.

Every device of the signal path stays in saturation over the line's 0.40 to 0.50 V with the
front end balanced at code 0 and latched at code 2, except the input pair at ss_hot with the
line at 0.50 V. The table gives the smallest Vds − Vdsat of each, with Vdsat read from the
device's own operating point (``vdssat`` of the BSIM-CMG instance) in DC operating points
of termination, front end, bias and four samplers in reset, at line common modes of 0.40,
0.45 and 0.50 V, balanced at code 0 and latched both ways at code 2.

=========================  ========  ========  ========  ========
Device                     tt        ss_hot    ss_cold   ff_cold
=========================  ========  ========  ========  ========
comparator tail NM0        33 mV     26 mV     17 mV     41 mV
comparator pair NM1, NM2   36 mV     −13 mV    16 mV     87 mV
level-shift sinks          110 mV    61 mV     76 mV     163 mV
gain-stage tail NP0        54 mV     19 mV     46 mV     75 mV
gain-stage pair            171 mV    48 mV     161 mV    287 mV
=========================  ========  ========  ========  ========

The comparator pair's shortfall is at code 0 (calibration) with the line at 0.50 V, where
its drains sit about 0.1 V above its sources. Wider diodes would lift them but narrow the
window at ss_hot below what the idle margin needs.

Bias lines
----------

The 20 µA reference is mirrored up into a 30-fin PMOS diode (PBIAS) and, through a 60-fin
PMOS mirror of it, into a 10-fin NMOS diode (NBIAS), so that the bias lines charge within the
lane's start-up. The enable switch in the source of the first mirror degenerates it, and at
tt the NBIAS diode carries about 6 µA a fin and the PBIAS diode about 1 µA a fin, where the
gain stage's tail has its lowest Vdsat. Every block is sized against the current that
the bias cell delivers. With EN low NBIAS is pulled to VSS and PBIAS to VDD.

Clocking
--------

All phases below are of the 8 GHz recovered clock (125 ps, 0° is the data phase). Each
clock buffer couples its inputs through capacitors into two chains of self-biased
inverters, and cross-coupled pairs on its pre-driver and driver outputs make CK and CKB
cross together. No node
of the buffer has a second DC state, so it starts from power-up whatever the code, and the
aligned crossings keep the duty near 50% whatever the rise and fall delays of each chain.

=================  ======================  ====================================================
Net                Source                  Loads
=================  ======================  ====================================================
CKD                data clkbuf CK          sampler DO, the shift registers of all four
                                           deserialisers, dummy flop and buffer pins
CKDB               data clkbuf CKB         sampler DE, the EO retiming flop, dummy bank and
                                           buffer pins
CKE                edge clkbuf CK          sampler EO, the divider's clock buffer, dummy bank
                                           and flop pins
CKEB               edge clkbuf CKB         sampler EE, dummy bank, flop and buffer pins
CK2G               divider                 the output registers of the four deserialisers, the
                                           code register and the logic
=================  ======================  ====================================================

The clock buffer deck (``bench/decks/clkbuf.sp``) ramps the supply from 0 V with sine
inputs behind the interpolator's load and finds the swing at which the buffer stops. The
duty error is the worst of the four outputs over three input swings (0.06 to 0.34 Vppd at
ss_cold), and delay and power are at about 0.12 Vppd for one buffer. The figures come from
the runs at the nominal wire load of ``make wire-runs`` on commit 14958da.

=========  ==============  ================  ===========  ===========  ===========
Corner     Stops (mVppd)   Starts at (ns)    Duty error   Delay (ps)   Power (µW)
=========  ==============  ================  ===========  ===========  ===========
tt         below 7.1       1.2               0.18%        34           216
ss_hot     below 16.4      1.7               0.56%        51           184
ss_cold    below 11.5      1.9               0.22%        47           149
ff_cold    below 3.2       1.0               0.09%        22           277
=========  ==============  ================  ===========  ===========  ===========

The start time is the latest over the swings at which it runs, counted from the start of the
supply ramp. A mid-quadrant code gives the buffer about 0.20 Vppd at ss_cold, more than
fifteen times the swing at which it stops.

CKD rises at 0°, CKDB at 180°, CKE at 90° and CKEB at 270°. Every phase carries one
sampler clock pin, the clock pins of one 16-flop bank, one flop and one buffer input, real
or dummy (``nikso_clkload``), so the four buffers see equal loads.

The sampler has a PMOS tail, so it regenerates while CLK is low and decides on the falling
edge of CLK. Every stream reaches its shift register on the rising edge of CKD:

========  =====  ======  =========================================================
Sampler   CLK    fires   path to the shift register (rising edges)
========  =====  ======  =========================================================
DE        CKDB   0°      CKD one period after the decision
EE        CKEB   90°     CKD 270° (93.75 ps) after the decision
DO        CKD    180°    CKD 180° after the decision
EO        CKE    270°    sampler QB, ``nikso_retime`` on CKDB 270° after the decision,
                         then CKD 180° later
========  =====  ======  =========================================================

Each edge sample therefore gets at least 93.75 ps to resolve before a flop takes it. The
retiming flop inverts, which the QB output of the EO sampler undoes.

Hand-over to CK2G
-----------------

The divider runs on CKE through its own two-inverter buffer, and a three-stage buffer drives
CK2G. CK2G therefore rises after the CKD edge that moves all four shift registers, in the
middle of the 125 ps until the next one. The output register of each deserialiser takes the
shift-register nets ``S1`` to ``S4`` (instances ``XDDE``, ``XDEE``, ``XDDO`` and ``XDEO`` of
``nikso_rx``) on the rising edge of CK2G. The deserialiser deck (``bench/decks/deser.sp``)
measures the margins from the last move of any of those nets to the CK2G edge (setup) and
from the edge to the next move (hold), here from the same runs:

=========  ===========  ==========  =====================
Corner     Setup (ps)   Hold (ps)   CK2G after CKD (ps)
=========  ===========  ==========  =====================
tt         56           61          72
ss_hot     64           50          85
ss_cold    59           57          78
ff_cold    51           68          63
=========  ===========  ==========  =====================

Bit order
---------

In one 8 GHz period DE carries bit 2k and DO bit 2k+1, and both enter their shift
registers on the same CKD edge. A word therefore runs DE0, DO0, DE1, DO1 up to DE3, DO3 in
time order. EE_i samples the boundary between DE_i and DO_i. EO_i samples the boundary
ahead of DE_i, between DO_(i-1) and DE_i, so EO0 samples the boundary between DO3 of the
previous word and DE0.

Interpolator code
-----------------

The code p runs from 0 to 127 and delays the clock by p × 360°/128. Its quadrant is
q = p div 32 and its remainder r = p mod 32. The thermometer weight w sets W0 to W(w-1)
high and the rest low. Pair A carries 32 − w unit currents and takes I (S0 low) or IB
(S0 high). Pair B carries w unit currents and takes Q (S1 low) or QB (S1 high).

====  ========  ========  ==============
q     S1        S0        w
====  ========  ========  ==============
0     0         0         r
1     0         1         32 − r
2     1         1         r
3     1         0         32 − r
====  ========  ========  ==============

Each step moves one unit cell, and a quadrant bit flips only where the pair that it
steers carries no current. The data slice takes I, IB, Q, QB from CK0, CK180, CK90, CK270.
The edge slice takes them from CK90, CK270, CK180, CK0, so it lags the data slice by 90°.
The register ``nikso_picode`` loads the code on the rising edge of CK2G and drives both
slices, so the slices never see skew on the code bus. Each bit is a static latch that a
short pulse after the CK2G edge opens, so the bus must not move during that pulse. The pulse
closes about 84 ps after CK2G at ss_hot, its widest corner, and 74 ps at ss_cold (103 and 90 ps
with the wire loads doubled, from a copy of ``bench/decks/pi_code.sp`` with the floorplan's
loads and a measure of the pulse node, not committed). Each weight line
is its own latch node, so its 4-fin write gates charge the line's wire and both slices' gates
within the pulse. While
RSTB is low the register holds code 0 (every W low, S0 and S1 low) and ignores CK2G, so the
recovered clocks start from a defined code.

Offset calibration
------------------

The logic's ``nikso_cal`` trims the front end and the four samplers with the hysteresis at
code 0 and the line idle at common mode (the far end drives no current, so the pads sit at
0.45 V through its source termination). Every decision reads a density, the fraction of
ones that a sampler delivers over a number of words. Each sampler gives four decisions a
word (DE[3:0] and so on), so the summed density of the four samplers counts sixteen.

=============  ====================  ============================  ===============================
Trim           Pins                  Code                          Raising the code
=============  ====================  ============================  ===============================
comparator     TRIMC7..TRIMC0        TRIMC7 sign, TRIMC6..0        raises the trip point at the
                                     magnitude                     pad, so the density falls
sampler        T5..T0 of each        two's complement, T5 sign     lowers the sampler's trip
               sampler                                             point, so the density rises
=============  ====================  ============================  ===============================

In the steps below a trim is written as a signed value that the density rises with, so the
comparator's signed code enters with its sign inverted.

**Step 1, searches at code 0.** The comparator trim is searched first against the summed
density. The first decision is taken at zero and sets the sign: a density above 50% means
the trim must go negative. The seven magnitude bits follow from the top, and a trial bit is
kept while the density stays on the same side of 50% as it was at zero. That is eight
decisions, and the result leaves the mean offset of the four samplers at their inputs. The
four sampler trims are then searched side by side, each against its own density, as a
six-bit offset-binary word with T5 inverted. A trial bit is kept when the density is at or
below 50% and cleared when it is above.

**Step 2, centring at code 2.** The hysteresis goes to code 2 with the code-0 comparator
trim in place. The comparator trim is stepped one code a decision in the direction that
flips the samplers' state, until the summed density of the four samplers crosses 50%, and
then the other way until it crosses back. The midpoint of the two codes where a flip was first seen
(rounded down) becomes the operating comparator trim. The code-0 trim is kept as the
calibration condition. After each step the trim settles for one word before its density is
taken, because the comparator flips slowly near a trip point.

**Step 3, checks.** No search is trusted on its own decisions. After the searches of step 1
the density must rise through 50% across each result: below 25% at m comparator steps under
the result and above 75% at m steps over it. The logic (``nikso_cal``) checks the comparator
after the sampler searches, with the sampler trims in place, because before them the
untrimmed sampler offsets spread the summed density wider than m steps on most mismatch
seeds. A failed comparator check reruns the comparator search on untrimmed samplers and
then the sampler searches. A sampler is checked by stepping the comparator trim with the
sampler trims at their results, because a sampler step is small against the noise at the
sampler inputs at code 0. We set

   m = ceil(2.5 σ / Δ)

where σ is the front end's noise referred to the pad (the ``.noise`` of the front end at the
sampler inputs from 1 MHz to 100 GHz, divided by the code-0 gain) and Δ is the comparator
trim step at the pad. At m steps the expected density is beyond Φ(2.5) = 99.4% (or below
0.6%), so a density over 8 words (32 decisions of one sampler, 128 of the summed density)
tells it from the 75% and 25% limits with a false failure below 1e-12. The searches and the
centring walk take their densities over the same 8 words.

A result at either end of a trim range, a walk that reaches the end of the comparator range,
or a check that fails three times puts the sequencer in its error state with the
calibration-failure bit set. Data arriving during calibration keeps every density near 50%
whatever the trim, so the checks fail and calibration ends there too.

The offset bench (``bench/offset.py``) runs these steps on the termination, comparator,
gain stage, bias and all four samplers, each sampler loaded by the input devices of its
deserialiser flop and clocked by full-swing 8 GHz phases through 50 Ω with 15 ps edges. It
takes 20 fixed seeds of ``delvtrand`` on every device of the front end and the samplers,
8 mV × sqrt(4/nfin), in one ngspice process. The transistors are noiseless, so one decision
of a sampler stands for a density. Each seed is one continuous transient that the bench
stops after each step to read the decisions and change the trims. The residuals are
measured apart from the searches, on a ramp of the line level after step 1. Each sampler's
trip point is the input at its firing between its last 0 and its first 1, against its own
input on the idle line. The code-2 window after the centring comes from DC sweeps of the
pad voltage in both directions.

For step 2 the transient gives only the samplers' state at code 2 with the code-0 trim,
which sets the walk's direction. The two codes where the walk would first see a flip are
then found by a search of a few probes, each a DC sweep of the line at one trim that comes
from outside the window to the idle level, as the walk comes to that trim from the side it
started on. A DC sweep lets the comparator settle fully. Near a fold of the window it flips
slowly: one code past a fold it took 1.0 to 4.9 ns in a transient (tt seed 1, ss_hot seed
15), and the time grows without bound as the fold nears a code. The logic waits five words
after each step, so it sees such a flip, while a walk of one code every quarter period, as
the bench ran before, ended five to ten codes past each fold. Held at each code for 5 ns
(tt seed 1, ss_hot seed 15) or 10 ns (ff_cold seeds 11 and 15), the transient found the
same codes as the DC probes, and DC probes on a grid of half the step found them too.

The offset bench gave these figures over 20 seeds in the CI run of commit 24dca01
(``signoff run``, with the doubled wire loads as signoff's rerun at tt). Residuals are at
the sampler inputs, known to within 1.9 mV (half the ramp's step between two decisions), and
the idle margin and window are at the pad. The untrimmed offsets are given against the range
of their trim.

=========  ========  ========  ===========  ============  ==========  ==========  =  ======  ====
Corner     Data      Edge      Idle margin  Window        Comparator  Sampler     m  Failed  CPU
           residual  residual  (mV)         (mV)          offset /    offset /       checks  (s)
           (mV)      (mV)                                 range (mV)  range (mV)
=========  ========  ========  ===========  ============  ==========  ==========  =  ======  ====
tt         5.3       6.2       6.3          13.6 to 22.0  3.6 / 22.1  37 / 84     3  15      1412
ss_hot     3.5       5.1       4.8          10.1 to 14.5  3.6 / 31.5  38 / 82     3  16      1046
ss_cold    4.8       2.7       6.1          13.1 to 21.6  3.6 / 19.1  35 / 60     3  15      1542
ff_cold    5.7       4.5       5.4          11.4 to 19.3  3.6 / 16.7  44 / 93     3  17      1791
tt, wires  4.5       3.9       6.3          13.6 to 22.0  3.6 / 22.1  39 / 78     3  16      1418
doubled
=========  ========  ========  ===========  ============  ==========  ==========  =  ======  ====

The check steps come from a pad-referred noise of 210 µV at tt, 316 µV at ss_hot and 174 µV
at both cold corners. At ff_cold every seed's transient stopped on the 4 ps step, so that
corner ran on 3 ps. Every failed check is the comparator check on the summed density, which
the offset bench still takes before the sampler searches, in the order the logic had before.
Taken after them (``comparator_check_after_samplers_failures``) it passes on every seed. The idle margin misses its 5 mV at ss_hot (see the design
failures).

Data path and CDR
-----------------

The data domain of the logic follows the recovered clock. ``nikso_des2`` runs on CK2G from
the slice and divides it by two into CK1G, and every other data-domain block runs on CK1G.
The 1:2 stage takes the four 4-bit streams on two CK2G edges and presents one 16-bit data
word and one 16-bit edge word. Data bit 2i is DE_i and bit 2i+1 is DO_i of the earlier CK2G
cycle, and bits 8 to 15 come from the later cycle in the same order, so bit 0 is first in
time. Edge bit j samples the boundary just ahead of data bit j, which makes edge bit 2i EO_i
and edge bit 2i+1 EE_i.

The slice moves its streams on the CK2G rising edge, and the 1:2 stage takes each CK2G
cycle on the falling edge a quarter period later. The word register runs on CK1G and takes
the two halves from those falling-edge registers, so every CK1G user gets a whole CK1G cycle
from the word, and no CK1G flop takes a value that moves on the CK2G edge that makes CK1G.
A word holds bits sampled about 0.6 to 1.6 ns before the CK1G edge that registers it.

Phase detector
~~~~~~~~~~~~~~

``nikso_cdr`` votes on every pair of neighbouring data bits that differ, including the
pair formed by bit 0 and the last bit of the previous word. If the edge sample equals the
later bit, the clock samples after the crossing and the vote is late. If it equals the
earlier bit, the vote is early. The counts ``votes_late`` and ``votes_early`` are
combinational from the word register. The step decision compares the count of transitions
with twice the late votes, each count a single sum that synthesis builds as a carry-save
tree, and the accumulator, integrator and code bus values for a step up, a step
down and no step are computed from registers alone, so the votes only pick one of them
before the code register. Right after reset bit 0 of the first word does not vote, because
its predecessor is unknown.

Loop filter
~~~~~~~~~~~

The loop is a second-order bang-bang loop. On each word the sign of
``votes_early - votes_late`` moves the phase by one code (the proportional path) and the
integrator by ``integral_gain`` steps. The phase accumulator adds the integrator every word
and wraps over the 128 codes of one clock period. Its integer part is the code. A word with
equal votes or no transition moves only the accumulator.

The code reaches the slice through ``nikso_slew`` in the logic top. It moves the bus on the
CK2G falling edge, because the slice's code register latches for a short pulse after each
CK2G rising edge, and it moves it by one code a CK2G cycle, the shorter way round the 128
codes towards the loop's code. The bus is the reflected thermometer weight ``piw`` and the
Gray quadrant bits ``pis`` of "Interpolator code" from ``nikso_encoder``, the one encoder of
the logic. A word can move the loop's code by two (one code of proportional step plus the
integrator), and a load of two codes at once would move two unit cells or flip a quadrant
bit while its pair carries current. Two CK2G cycles a word give two codes a word, against
about 1.0 + 0.31 + 0.16 codes a word for the proportional step, 300 ppm and 0.2 UIpp at
4 MHz. The slice takes the first code of a word 1.5 ns after the CK1G edge that registered
the word (2.1 ns after its last bit, 3.1 ns after its first) and a second code 0.5 ns
later. ``nikso_cdr`` still has its own registered ``piw`` and ``pis``, which the top leaves
unused.

=========================================  ============================================  ===============
Quantity                                   Value                                         At 16 Gb/s
=========================================  ============================================  ===============
Code step                                  1/128 of the clock period, 1/64 UI            0.98 ps
Proportional gain Kp                       1 code a word                                 0.98 ps a word
Integrator resolution                      1/1024 code a word                            0.954 ppm
Integrator step                            ``integral_gain`` × 1/1024 code a word        0 to 14.3 ppm
Integrator range                           ±1049/1024 code a word                        ±1000.4 ppm
Phase accumulator                          7 integer and 10 fractional bits
Loop delay, first bit to code register     3.1 words                                     3.1 ns
Phase dither with 3 words of delay         ±3.8 codes                                    ±0.06 UI
=========================================  ============================================  ===============

We acquire with ``integral_gain`` 8 for 512 words, then use 2 for 512 words and 1 from then
on. The logic top counts words with a data transition from the start of acquisition and
takes the three gains from registers (``acquire_gain``, ``middle_gain``, ``track_gain``). Near lock the integrator settles with a time constant of 1024 / ``integral_gain`` words,
so this schedule pulls in quickly and then leaves a fine step. One code of proportional
gain is large against the integrator's overshoot over three words of delay, and the loop
stays stable for every gain up to 15 with a delay of one to five words.

The figures below come from the behavioural loop of ``tests/cases/cdr_loop_tb.sv``
(PRBS7, no noise, three words from a word's votes to its sampling phase), run with
``+drift=±0.3072 +acquire_gain=8 +acquire_words=512 +middle_gain=2 +middle_words=512
+track_gain=1 +words=4096`` at start phases of −10, 0, 7, 20, 33, 50 and 61 codes.
The testbench applies each code from the third word after the one that voted for it, and
the slice does the same except for about the first bit of that word.

=====================================================  ======================
Figure, ±300 ppm, 14 runs                              Worst
=====================================================  ======================
Edge samples within 4.5 codes of the crossing from     word 33
Integrator within 10% of 300 ppm from                  word 501
Integrator from word 2048, distance from 300 ppm       6.6 steps (6.3 ppm)
Integrator from word 2048, mean distance               1.5 steps (1.4 ppm)
=====================================================  ======================

At ±1000 ppm (``+drift=±1.024``) the same schedule holds the integrator within 7.6 steps
and the edge samples within 4.4 codes from word 2048.

Idle
~~~~

With ``hold`` high the proportional path is off, the integrator is frozen and the
accumulator keeps adding it, so the interpolator turns at the held frequency. With
``track`` low nothing moves. The limit cycle leaves the integrator up to 3.4 ppm off at any
one word, and a held frequency more than 2 ppm off drifts by more than 0.32 UI over a 10 µs
idle. The loop therefore keeps a first-order average of the integrator over about 16
words (20 bits, 8 of them fractional), updated only on words with a transition and
not during hold, and ``hold`` loads the rounded average into the integrator. Tracking
resumes from that value when ``hold`` falls.

In the loop testbench with a 10,000-word idle after 4096 words of tracking
(``+idle_from=4096 +idle_words=10000``, the same 14 runs), the held frequency is at most
0.55 ppm off, the phase has moved by at most 0.11 UI at the end of the idle, and the edge
samples are back within 4.5 codes of the crossing within 5 words. After only 2500 words of
tracking the held frequency is up to 2.45 ppm off, because the integrator at gain 1 is
still settling, and the phase moves by up to 0.40 UI.

PRBS generator and checker
~~~~~~~~~~~~~~~~~~~~~~~~~~

``nikso_prbs`` generates PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) sixteen bits a
word, bit 0 first in time. After reset it starts from the all-ones state, so its bits
match the bench's own pattern from bit 0. The checker runs while ``check`` is high. Until
it has seen 64 error-free words it reloads its reference from the received bits every word,
so it locks to any alignment of either pattern. Once ``synced`` is high the reference runs
on its own and every received bit error counts once into the saturating 16-bit ``errors``.
A word's errors are registered before they add up, so they show in the count one word later,
and the loss of sync below is judged on the same registered counts.
Errors are counted only while the reference runs on its own. Four words in a row with
four or more errors each drop ``synced`` and start a new search. With ``freeze`` high the
reference never reloads, so a stream that has slipped stays in error, which is what the
relock run needs to compare words at the alignment from before the idle. ``check`` low
clears the count and the search.

Verification
~~~~~~~~~~~~

``python3 -m pytest tests/test_rtl_code.py tests/test_rtl_cdr.py tests/test_rtl_prbs.py
tests/test_rtl_des2.py tests/test_pd_votes.py tests/test_rtl_lint.py`` builds every
testbench with Icarus in a temporary folder. It compares the encoder with
``bench/lib/interpolator_code.py`` for all 128 codes in both directions across the wrap,
checks the loop's votes, code and integrator word by word against a reference model, runs
the closed loop at ±300 ppm and through a 10 µs idle with the code bus of ``nikso_slew``
in the loop, and checks the generator bit for bit against ``bench/lib/stimulus.py``.
``tests/test_rtl_slew.py`` follows steps of ±5 codes across each quadrant boundary and the
wrap one code a load, and checks every CK2G load of a ±300 ppm loop run for more than one
unit cell of change or a quadrant bit flipped under current. The bring-up testbench makes
the same check on every load of the whole logic. The same run lints the four modules with
``verilator --lint-only -Wall`` and synthesises each with Yosys (``read_slang``,
``synth``) with no latch.

``bench/lib/pd_votes.py`` counts the votes of words recorded from the transistor lane.
``words_from_streams`` pairs the lane's CK2G cycles of DE, DO, EE and EO into CK1G words,
and ``count_votes`` feeds the words through ``nikso_des2`` and the detector of ``nikso_cdr``
in ``bench/logic/pd_votes_tb.sv`` with ``track`` low and returns each word's late and early
counts. The testbench also reads a file of DE DO EE EO fields directly (``+words=FILE``,
``+binary`` for binary fields).

Logic registers
---------------

The host reaches the logic through a synchronous 16-bit bus on CKREF. A transfer lasts one
cycle with ``host_valid`` high, a write takes ``host_wdata`` at the end of that cycle, and
a read returns ``host_rdata`` in the next cycle. Unmapped addresses read as zero and writes
to them or to read-only fields are ignored. Every register sits in the CKREF domain, so the
host bus works before the slice produces a recovered clock.

=======  =================  =====  =======  ======  ==========================================
Address  Field              Bits   Reset    Access  Description
=======  =================  =====  =======  ======  ==========================================
0x00     start              0      0        rw      runs the bring-up while high, low returns
                                                    the sequencer to reset and holds the divider
0x00     prbs31             1      0        rw      checker polynomial, 0 PRBS7, 1 PRBS31
0x00     half               2      0        rw      half-speed mode (slice HALF)
0x00     hyst_override      3      0        rw      drive ``hyst_code`` outside calibration
0x00     hyst_code          5:4    2        rw      hysteresis code while overridden
0x01     state              3:0    0        r       sequencer state (table below)
0x01     cal_fail           4      0        r       calibration ended in failure
0x01     locked             5      0        r       sequencer in the data state
0x01     idle               6      0        r       8 words without a data transition
0x01     fault_state        11:8   0        r       step that ended in the error state
0x02     timeout_reset      7:0    2        rw      time-out of the reset step
0x03     timeout_idle       7:0    16       rw      time-out of the wait for idle
0x04     timeout_cal        7:0    32       rw      time-out of calibration
0x05     timeout_acquire    7:0    32       rw      time-out of acquisition
0x06     timeout_lock       7:0    32       rw      time-out of lock
0x07     words_per_density  7:0    4        rw      words per density
0x07     check_steps        11:8   3        rw      comparator steps m of each check
0x08     acquire_gain       3:0    8        rw      integrator step for the first 512 voting
                                                    words
0x08     track_gain         7:4    1        rw      integrator step from voting word 1024 on
0x08     middle_gain        11:8   2        rw      integrator step in between
0x10     trimc              7:0    0        r       comparator trim in use (operating trim once
                                                    calibrated), TRIMC7 sign
0x10     trimc_cal          15:8   0        r       comparator trim found at code 0
0x11     trim_de            5:0    0        r       DE sampler trim, two's complement
0x11     trim_do            13:8   0        r       DO sampler trim
0x12     trim_ee            5:0    0        r       EE sampler trim
0x12     trim_eo            13:8   0        r       EO sampler trim
0x13     code               6:0    0        r       interpolator code
0x14     frequency          15:0   0        r       loop integrator in 1/1024 code a word,
                                                    sign-extended from 12 bits
0x15     errors             15:0   0        r       PRBS bit errors since the checker started
=======  =================  =====  =======  ======  ==========================================

Time-outs count in units of 1024 CKREF cycles (1.024 µs at 1 GHz). A step that is still
waiting when its count is reached ends in the error state, and a count of 0 ends it at once.
A word is one CK1G word of 16 data bits, which carries eight decisions of each sampler, so
the reset value of 4 words gives 32 decisions of one sampler and 128 of the summed density.

Sequencer
~~~~~~~~~

=====  =========  ====================================================  ===================
Code   State      Leaves when                                           Time-out
=====  =========  ====================================================  ===================
0      reset      start is high and the data domain has left reset      timeout_reset
1      wait idle  the line is idle                                      timeout_idle
2      calibrate  calibration is done (to acquire) or fails (to error)  timeout_cal
3      acquire    data transitions arrive                               timeout_acquire
4      lock       the PRBS checker is synchronised                      timeout_lock
5      data       the line goes idle                                    none
6      idle       data transitions return (to lock)                     none
7      error      start goes low                                        none
=====  =========  ====================================================  ===================

The divider reset (``slice_rstb``) is low in reset and high in every other state, and the
data domain is reset with it, so a restart always begins with fresh calibration and loop
state. The sequencer raises ``slice_rstb`` only once it has seen the data domain in reset,
so the status of an earlier run cannot move it on. The loop tracks from acquisition on. In
idle the integrator and the offset codes hold and the interpolator keeps turning at the held
frequency. When transitions return, the sequencer goes through lock to data without
recalibrating, so the checker resynchronises before errors count again. The integrator steps
(in 1/1024 code a word) by ``acquire_gain`` for the first 512 words with a data transition
after acquisition starts, by ``middle_gain`` for the next 512 and by ``track_gain`` from
then on. The data domain counts these words itself, so a far end that starts late still
meets the acquisition gain, and an idle keeps the finer gain and the held frequency its
resolution. Only a restart, which resets the data domain, begins the schedule again. The checker
runs in lock and data and compares against its own running sequence in data.

Clock crossings
~~~~~~~~~~~~~~~

The word output comes straight from the word register of the 1:2 stage, which moves on the
rising edge of CK1G and holds for a whole CK1G period. The word and ``word_valid`` move
together and are taken on the next rising edge of CK1G. ``word_valid`` is high in the data
state.

The recovered clock and CKREF are unrelated, and at 300 ppm their phases slip through each
other every 3.3 µs. Level signals cross through two-flop synchronisers. The control fields
used in the CK1G domain (the PRBS select, the hysteresis override, words, check steps and
the three integral gains) cross as one word with a request and acknowledge, so a host write
arrives in the CK1G domain whole and never mixed with the previous value. The trims, the
code, the integrator and the error count cross back the same way, and the read-only
registers show the latest complete snapshot, a few CK1G cycles old. While the data domain is
held in reset they read as its reset values.

For timing, the paths into the first flop of each synchroniser (``meta`` in ``nikso_sync``)
and from ``held`` to ``dst_data`` in ``nikso_xfer`` cross between unrelated clocks. The
handshake holds ``held`` still for at least two destination cycles before ``dst_data`` takes
it, so a maximum delay of one CKREF period on those paths is ample. The data domain's
reset comes from ``slice_rstb`` and is asserted asynchronously, and each domain releases it
through its own synchroniser.

Calibration
~~~~~~~~~~~

``nikso_cal`` runs the three steps of the offset calibration on the CK1G words. The
densities of DE and DO come from the even and odd bits of the data word, those of EO and EE
from the even and odd bits of the edge word. After every trim change the calibration drops
five words before it counts. A word taken on a CK1G edge holds bits sampled about 0.6 to 1.6
ns before it and passes two registers before it is counted (a copy of the word, then its
counts), and TRIMC follows its search value one cycle late, so the comparator has at least
1.3 ns to settle. Calibration ends in failure
on a comparator result at ±127, a sampler result at -32 or +31, a centring walk that reaches
the end of the comparator range, or a check that fails three times in a row (each failure
repeats the search before it). The hysteresis override applies only outside calibration,
which sets code 0 for step 1 and code 2 for step 2 itself.

The searches of step 1 run first, the comparator's and then the four samplers' with the
comparator at its result. The checks follow in the same order, and both step the comparator
trim to m steps under and over its result with the sampler trims at their results. The
comparator check reads the summed density of all four samplers. Run before the sampler
searches, it would pass only when m comparator steps, times the front end's gain, carry
every untrimmed sampler across its own trip point. The offset bench's transistor seeds
failed it there on 15 to 17 of 20 seeds a corner (CI run of commit 24dca01, in the slice
notes), and taken after the sampler searches it passed on every seed at every corner run
(``comparator_check_after_samplers_failures``, in the failure notes). The logic bench's
``spread`` case, with sampler offsets 67 mV apart against 12 mV for m steps, calibrates in
this order and fails in the former one. A
failed comparator check repeats the comparator search on untrimmed samplers and then the
sampler searches. A failed sampler check repeats only the sampler searches. The
``check_steps`` register sets m for the logic bench and the chip.

Slice model
-----------

The slice model (``model/nikso_rx_model.sv``) has the ports of the transistor slice
``nikso_rx`` and one SystemVerilog module for each analog block. It runs in Verilator 5
(``--binary --timing``) at ``timescale 1ps/1fs``. Every number comes from three files of one
run folder, named by plusargs and read at time 0, so one build serves every corner:

- ``+params=`` ``params.txt``, one ``name value`` a line;
- ``+pulse=`` ``pulse_16g.txt`` or ``pulse_8g.txt``, the pad's response to one bit, read by
  the testbench's far end;
- ``+pi_table=`` ``pi_table.txt``, the four sampler firing times of each code.

A missing file, a missing name or a line that does not parse ends the run with ``$fatal``.
Names beyond those below are accepted, so a deck can add figures before the model uses them.

Blocks
~~~~~~

==================  ==================================================================
Module              Model
==================  ==================================================================
nikso_frontend      termination, comparator and gain stage as one block
nikso_sampler       one StrongARM sampler, four instances
nikso_picode        code register on CK2G, code 0 while RSTB is low
nikso_pi            both interpolator slices as the measured phase table
nikso_clkbuf        CKD/CKDB or CKE/CKEB from two firing times of the table
nikso_div4          CK2G from CKD
nikso_deser         1:4 shift register on CKD and output register on CK2G
==================  ==================================================================

Front end
^^^^^^^^^

The front end is the comparator followed by the gain stage, each a limiting differential pair
into its load pole, with the hysteresis on the comparator. The pads are read on a grid of
``+pad_step_ps`` (7.8125 ps, UI/8, by default), the grid on which the testbench writes them.
Between grid points the pad is taken as linear. At grid step n the comparator's pad-referred
input is

.. math::

   x_n = (v_{PADP} - v_{PADN})_n - c + s_{n-1}\,\frac{W}{2} + \sigma_s\,g_n

where c = fe_offset_v + k · trimc_step_v is the window centre for the signed comparator
code k (TRIMC7 sign, TRIMC6..0 magnitude), W = fe_windowH_v for hysteresis code H, plus the
magnitude of k times trimc_widen_v for H > 0, s is the sign of the comparator's output (the
positive feedback of the cross-coupled pair) and g_n a seeded unit Gaussian. The feedback
term places the trip points at the pad at exactly c ± W/2.

Each stage limits its drive and then filters it through its pole:

.. math::

   d_{1,n} = L_1 \tanh\left(\frac{G_1\,x_n}{L_1}\right), \qquad
   d_{2,n} = L_2 \tanh\left(\frac{G_2\,y_{1,n}}{L_2}\right)

.. math::

   y_{i,n} = e^{-h/\tau_i} y_{i,n-1} + (1 - a_i)\,d_{i,n} + (a_i - e^{-h/\tau_i})\,d_{i,n-1},
   \qquad a_i = \frac{\tau_i}{h}\left(1 - e^{-h/\tau_i}\right)

with G_1 = fe_comp_gain, L_1 = fe_comp_limit_v, τ_1 = fe_comp_tau_s for the comparator and
G_2 = fe_gain / fe_comp_gain, L_2 = fe_limit_v, τ_2 = fe_amp_tau_s for the gain stage. The
update is exact for a drive that is linear over the step h. Because each stage limits between
the poles, h is a quarter of the pad step, with the pad input linear across the four
substeps and the hysteresis side updated at each. Limiting ahead of the pole, as
the pair's tail current does, keeps the pad's crossing times and lets the pole add only the
inter-symbol interference of a limited swing. A single pole ahead of one limit spread the
crossings of the full pad swing and closed the eye's width to 0.50 UI where the transistors
give 0.67 UI. The noise sample rms σ_s is chosen so that the comparator's pole carries
fe_noise_v rms at the pad, the integral of the front end's ``.noise`` over fe_noise_bw_hz.
The sampler input is

.. math::

   v_{out}(t) = y_2(t - D)

with D = fe_delay_s, and 0 V while EN is low. The front end keeps the last 64 outputs for
the samplers. It computes its steps when a pad moves and on every sampler clock edge. A step
at which the pad has not moved takes the value last seen. When D is shorter than a pad step,
a sampler may need the step after its own clock edge while the pads rest, and the next clock
edge comes later than its decision time. Only then does the front end also wake one pad step
after each clock edge, four extra time steps in each 8 GHz period.

The front-end deck gives the stages' figures. The gains are the small-signal gains of the
``.ac`` at code 0, from the pads to the comparator outputs (compp − compn) and to the sampler
inputs. Each limit is half the spread of the stage's DC transfer over ±250 mV at the pads.
The poles and the delay come from a transient at hysteresis code 2 with pad edges of the
data's size and slope: a long run at ±100 mV, a weak single bit that turns 60 mV past the
trip point, as the channel's single bits do, and a full-swing single bit. With full-swing
single bits alone the gain stage's pole came out at 10 ps and the eye at tt was 13% higher
than the transistors'. With weak ones alone it came out at 17 ps and the eye was 14% lower. The comparator's pole is the one for which the model's comparator, driven
by the measured pad, best follows the measured comparator output, with no delay of its own. A delay fitted beside it took up the lag of the
regeneration at full overdrive and put the crossings of weak bits early, which opened the
width to 0.73 UI. The gain stage's pole and D are then fitted from the model's comparator
output to the measured sampler input. fe_tau_s stays the single pole of the small step at
code 0, which the budget uses for the edge slope.

We compared the model's eye at the sampler inputs with the transistor front end's at each
corner. The model ran ``model_run.eye()`` on 400 PRBS7 bits from 5.5 ns at hysteresis code 2,
interpolator code and trims 0, with the front-end figures of ``bench/decks/model_frontend.sp``
and the channel pulse of ``bench/decks/model_channel.sp`` at the corner. The transistors
ran ``python3 bench/frontend_eye.py --corner C`` (driver, channel, pads, front end and four
clocked samplers, 155 bits folded). The pad eyes agree within 4 mV and 0.016 UI.

=======  ==============  ====================  ============
Corner   Model (mV, UI)  Transistors (mV, UI)  Error (%, %)
=======  ==============  ====================  ============
tt       617, 0.656      599, 0.672            +3.1, −2.3
ss_hot   520, 0.625      571, 0.578            −8.9, +8.1
ss_cold  656, 0.656      615, 0.672            +6.8, −2.3
ff_cold  624, 0.688      553, 0.703            +12.9, −2.2
=======  ==============  ====================  ============

The one-stage model gave 598 mV and 0.50 UI at tt. The height error that remains has two
parts of opposite sign, which we found with the model's two stages computed in Python at
1 ps on the waveforms of the transistor runs. The comparator's regeneration at code 2 is not
a pole, and the model's comparator eye, driven by the measured pad, is 0.27 to 0.38 V where
the transistors' is 0.41 to 0.72 V. The model's gain stage, driven by the measured
comparator output, opens the eye by 6 to 19% more than the transistors' gain stage, whose outputs' common mode falls by about 110 mV in each transition.
The two cancel at tt and leave ff_cold 13% high.

Sampler
^^^^^^^

A sampler decides on the falling edge of its clock at time t_f. Its input is the mean of
v_out over the aperture, from t_f − samp_aperture_s to t_f, and it decides 1 when

.. math::

   \bar v_{out} + \sigma_d\,g > V_{os} - T \cdot \Delta_T

where V_os is samp_offset_de_v (do, ee, eo), T the two's complement trim, Δ_T =
samp_trim_step_v and σ_d = samp_noise_v. Q changes at the edge. When the front-end delay is
shorter than about two pad steps, the front end may not have reached the end of the window
at the edge, and the decision then waits for it, for at most samp_decision_s.
samp_decision_s must stay below 62.5 ps, the time after which DO is shifted.

Interpolator, clock buffers and divider
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The code register loads PIW and PIS on the rising edge of CK2G and decodes them to the code
p = 32q + r of the interpolator code table of the slice notes. The table gives, for each code,
the firing times of DE (CKDB falls), DO (CKD falls), EE (CKEB falls) and EO (CKE falls)
after the CK0 rising edge, modulo 125 ps. CKD therefore rises at t_DE and falls at t_DO, and
CKE rises at t_EE and falls at t_EO, so the duty of each clock is the table's own. CKDB and
CKEB are their complements. Each edge is placed at the time nearest to the previous edge plus
one CK0 period, so a code step across the wrap between codes 127 and 0 moves the clock by one
code and never drops or adds a pulse. With HALF high the model uses the table that the
interpolator deck measures on 4 GHz clocks with HALF high (``+pi_table_half``), whose times
run over the 250 ps period. Without that table it reads the 8 GHz table as phase and scales
it to 250 ps, as the logic bench does.

The divider counts CKD rising edges once RSTB has passed a two-flop synchroniser on CKD, and
CK2G rises ck2g_delay_s after every fourth of them. CK2G is low while RSTB is low.

Deserialisers
^^^^^^^^^^^^^

Each stream shifts on the rising edge of CKD, and its output register takes the last four
bits on the rising edge of CK2G with Q0 the oldest. EO first passes a flop on CKDB, as in
the slice, so at one CKD edge the four shift registers take DE and DO of the period before,
EE between them, and EO from the boundary ahead of DE. The word order is that of the slice
notes: DE0, DO0, DE1, DO1 up to DE3, DO3.

Parameters
~~~~~~~~~~

==================  =====  ===========================================================
Name                Unit   Used by
==================  =====  ===========================================================
fe_gain             V/V    front end, small-signal gain G_1 G_2 at code 0
fe_comp_gain        V/V    comparator, gain G_1 at code 0
fe_comp_limit_v     V      comparator, limit L_1
fe_comp_tau_s       s      comparator, pole τ_1
fe_amp_tau_s        s      gain stage, pole τ_2
fe_limit_v          V      gain stage, limit L_2
fe_delay_s          s      front end, delay D
fe_tau_s            s      budget only, single pole of the small step
fe_offset_v         V      front end, trip point at code 0
fe_window0_v..3_v   V      front end, window W of each hysteresis code
fe_noise_v          V      front end, rms noise at the pad
fe_noise_bw_hz      Hz     read and checked present, the band of fe_noise_v
trimc_step_v        V      comparator trim step at the pad
trimc_widen_v       V      extra window per code of comparator trim at codes 1 to 3
samp_offset_*_v     V      offset of each sampler at its input
samp_trim_step_v    V      sampler trim step
samp_noise_v        V      rms noise of one decision
samp_aperture_s     s      aperture
samp_decision_s     s      checked below 62.5 ps
ck2g_delay_s        s      divider, between 0 and 120 ps
pad_v0              V      far end, pad with every bit low
pulse_step_s        s      far end, spacing of the pulse samples
==================  =====  ===========================================================

Assertions
~~~~~~~~~~

Immediate assertions end the run with ``$error`` (Verilator stops on the first):

- the weight PIW is not a thermometer code at a CK2G load, or PIW or PIS is unknown there;
- PIW or PIS moves from a CK2G rising edge until 103 ps after it, while the code register's
  latches are open. The load pulse is widest at ss_hot with the wire loads doubled, where it
  closes 102.9 ps after CK2G (84.0 ps at the nominal load);
- S1 flips while pair B carries current before and after the load (weight non-zero on both
  sides), S0 flips while pair A does (weight below 32 on both sides), or both flip at once;
- TRIMC or HYST is unknown at a CKD or CKE edge, or a sampler trim at its sampler's clock
  edge. A known code cannot leave its range, because the ports are exactly as wide as the
  codes;
- the CK0 period is more than 2% away from 125 ps (250 ps with HALF high);
- the pad common mode leaves 0.40 to 0.50 V, IREF leaves 19 to 21 µA, or VDD leaves 0.665
  to 0.735 V, checked at every pad step;
- a sampler's aperture window has left the front end's history, or the front end has not
  reached it within samp_decision_s of the edge.

Verilator has no unknown values, so the unknown checks fire only in Icarus.
``tests/test_model_checks.py`` runs the model and the logic in Icarus
(``bench/sv/model_icarus.sv``) from reset through calibration into data, with stand-ins for
the model package and the interpolator's table reader, which Icarus cannot compile.

Testbench
~~~~~~~~~

``bench/sv/model_top.sv`` closes the logic (``rtl/nikso_logic.sv``) around the model. It
drives CK0 to CK270 at 8 GHz, CKREF at 1 GHz, and holds ``rst_n`` low for 20 ns. The
clocks follow the slice's HALF pin from the next CK0 rising edge, at 4 GHz while it is high,
and the far end follows them to 8 Gb/s and the 8 Gb/s pulse. The far end must be off when
HALF changes, or the run stops. A fixed-code or eye run with ``+half`` sets HALF itself and
runs at 4 GHz from the start. Bit k of the far end leaves at
t_k = t0 + k · UI · (1 − ppm · 1e-6) + A/2 · UI · sin(2π f t) + RJ, and the pad is
pad_v0 plus the pulse response of every bit still ringing, summed at every pad step. With
the driver off the line is at 0 V, the level of a steady run of bits at
−pad_v0 / (pulse area / UI), and across a change of the driver the pad is summed against
that level.

====================  ==============================================================
Plusarg               Meaning
====================  ==============================================================
+seed=N               seed of every noise source (default 1)
+prbs31               PRBS31 instead of PRBS7, as ``bench/lib/stimulus.py``
+bits=N               bits to check after lock (default 100000)
+ppm, +sj_uipp,       frequency offset, sinusoidal jitter (UI peak to peak, Hz) and
+sj_hz, +rj_ui        random jitter (UI rms) of the far end
+data_start=NS        end of the idle line before data (default 2000 ns; a training
                      run without it starts data 20 ns after calibration ends)
+idle_start=NS,       an idle window for the relock run
+idle_ns=NS
+idle_after_words=N,  the relock run: the idle starts 256 words after N words of data,
+words_after_idle=M   and the run ends M words after the 64 that follow the idle
+word_trace=FILE      from 256 words before the idle, one line a CK1G word: word number,
                      time, state, the loop's hold, code, integrator, the five offset
                      codes, the hysteresis code and the 16 data bits
+half                 in a run of the logic: lock at full speed, then stop, set the
                      half-speed bit, start again and count ``+bits`` at 8 Gb/s
+pulse_8g=FILE,       the 8 Gb/s pulse and the half-speed interpolator table of that run
+pi_table_half=FILE
+pad_step_ps          pad grid (default 7.8125)
+code=N               fixed interpolator code, reached one code a CK2G cycle
+hyst, +trimc,        fixed hysteresis code and trims in place of the logic's
+trimde..+trimeo
+piw=HEX, +pis=N      raw code pins, for the assertion tests
+clock_error=X,       bench clock period error (fraction), IREF in µA, pad common
+iref_ua, +vcm, +vdd  mode and supply in V, for the assertion tests
+trace=FILE           every 64 words: state, code, integrator, trims, locked
+eye_out=FILE,        eye mode: the bits of the list leave from t0 and the sampler
+eye_bits=FILE        input is written at every pad step
====================  ==============================================================

Without ``+code`` the bench writes the start bit and runs the bring-up: calibration on the
idle line, data from ``+data_start``, acquisition and lock. It then counts ``+bits`` bits
in the data state and reads the logic's error register. A bench checker on DE and DO
counts errors too (``bench_bit_errors``). It seeds a replica from 64 error-free bits and
then only compares, so a slip after an idle shows as errors. In the relock run it counts the
64 words after the idle apart (``returning_bit_errors``) from the words after them
(``errors_after_idle``). It starts its search again when the half-speed bit restarts the
sequencer. The bench prints every figure as a ``name = number`` line, with
its own CPU seconds from the process clock.

``bench/lib/model_run.py`` builds the bench (``build(folder)``, Verilator with two jobs at
most, again only when a source changes) and runs it (``run(folder, plusargs)``), failing on
a missing binary, a non-zero exit, an assertion or a figure it cannot read. ``eye(folder,
params_folder, bits, data_start_ns, ...)`` runs the eye mode on a bit list and folds the
sampler input with ``measure.eye``, so the model's eye is taken on the same bits and by the
same code as the transistor lane's. A fixed code or trim (``hyst``, ``trimc``, ``trimde``
and so on) is passed as a plusarg, for example the trained codes of a training run.

Pad step and speed
~~~~~~~~~~~~~~~~~~

The eye at the sampler inputs on the hand-written typical set of ``tests/cases/model_params``
(PRBS7, 600 bits, hysteresis code 2) moves little with the pad step. Crossing times are
compared with a UI/16 run of the same bits:

=========  ==========  ==========  ===================================
Pad step   Height (V)  Width (UI)  Zero crossings against UI/16 (ps)
=========  ==========  ==========  ===================================
UI/16      0.599       0.72
UI/8       0.599       0.70        0.04 mean, 0.58 rms, 0.93 worst
UI/4       0.597       0.73        −0.48 mean, 1.77 rms, 3.41 worst
=========  ==========  ==========  ===================================

The simulation's cost is in its time steps rather than in the arithmetic, so the front end
and the samplers add almost none of their own: the front end computes on pad moves and
clock-buffer edges (and one pad step after each edge when D is shorter than a pad step), and
a sampler decides inside the time step of its clock edge. At UI/8 a period of
the 8 GHz clock has 16 pad steps, which also carry the bench clocks, and four clock-buffer
edges. The Verilator build uses ``-O2``, which ran about 40% faster than its default ``-Os``.

A run of 10^7 bits at 300 ppm with 0.2 UIpp of sinusoidal jitter at 4 MHz, at a fixed code
on the hand-written typical set, took these CPU seconds from the bench's own process clock
(625 µs simulated, on the shared 8-core machine at a load of 7 to 8):

=========  ===========  ==================
Pad step   CPU (s)      Bits a CPU second
=========  ===========  ==================
UI/8       150.1        66,600
UI/4       91.1         109,800
=========  ===========  ==================

We keep UI/8 as the default, because its crossings stay within 1 ps of UI/16 while UI/4
moves them by up to 3.4 ps. UI/8 misses the aim of 10^7 bits in 120 CPU seconds on the
loaded machine. UI/4 meets it, and ``+pad_step_ps=15.625`` selects it for the long jitter
runs if a 1.8 ps rms crossing error is accepted there.

Running it
~~~~~~~~~~

A training run on one parameter folder, with the figures printed as ``name = value``::

   python3 bench/lib/model_run.py build/model tests/cases/model_params bits=100000 trace=trace.txt

The jitter run adds ``ppm=300 sj_uipp=0.2 sj_hz=4e6 bits=10000000``, the relock run
``ppm=300 idle_after_words=4096 idle_ns=10000 word_trace=words.txt``, and ``half`` restarts
at 8 Gb/s on the folder's ``pulse_8g.txt`` and ``pi_table_half.txt``.
``tests/test_model.py`` runs the model on the hand-written typical set of
``tests/cases/model_params``.

Idle and half speed
~~~~~~~~~~~~~~~~~~~

The model bench (``bench/model.py``) follows its jitter run with a relock run and a
half-speed run. All three train from power-up on the same Verilator build and on the
parameter files of the same run folder, which the bench writes with the half-speed
interpolator deck included (about 183 CPU seconds a corner).

**Relock.** The far end runs at 300 ppm with 0.01 UI rms of random jitter, as in the jitter
run but without the sinusoidal jitter, whose 4 MHz swing moves the line's frequency by up to
157 ppm and would leave any average integrator off. The logic locks and tracks 4096 words
of data. The far end then stops for 10 µs, 256 words later, so the pads rest at common mode
and the hysteresis at code 2 holds the samplers. Its PRBS7 runs on while it is off, so a
receiver that turns at the line's frequency through the idle finds the words at the same
alignment when the data returns. The bench writes one line a word from 256 words before the
idle to 1296 words after it (``+word_trace``), and ``bench/lib/model_run.py`` measures from
that trace:

- The PRBS7 alignment is the one of the first 128 words of the trace, which end at least 32
  words before the hold (``relock_alignment_errors`` counts its errors there).
- Word 0 of the return is the first word after the start of the hold with a data
  transition. From word 64 on, every bit is compared with the bit sent at that alignment
  (``relock_bit_errors`` over ``relock_words_checked``). A slip in the idle therefore shows
  as errors, where the logic's own checker would find the new alignment.
- ``held_code_changes`` counts the changes of the comparator trim, the four sampler trims and
  the hysteresis code from the word before the hold to its last word, and of the integrator
  over the hold after its first word, on which the hold loads the average.
- ``held_frequency_ppm`` is the slope of the DE firing time against time over the hold, with
  each word's code unwrapped over turns and read through the run's ``pi_table.txt``, and with
  the sign that makes a line faster than the bench clocks positive.
  ``held_frequency_error_ppm`` is its distance from 300 ppm.

The bench checker's count on DE and DO after the idle is printed beside them
(``relock_stream_bit_errors``). ``tests/test_model_relock.py`` checks the measurements on
written traces: known answers, a slip of one bit either way, a code that moves in the idle,
the sign and scale of the frequency, and garbled traces, which fail.

**Half speed.** The logic locks at 16 Gb/s and 300 ppm. The host then writes the control
register with ``start`` low, sets ``half`` with ``start`` still low, and starts again. The
clocks follow HALF to 4 GHz and the far end to 8 Gb/s with the 8 Gb/s pulse, and the
interpolator uses its half-speed table. The sequencer waits for the idle line, calibrates,
acquires and locks, and the run counts 10^6 bits in the data state at 300 ppm with 0.01 UI
rms of random jitter and the model's front-end and sampler noise. The figure is the logic's
error register, and the bench checker's count is printed beside it. The pad step stays at
its default of 7.8125 ps. A step of 15.625 ps, UI/8 at 8 Gb/s, took 30 CPU seconds against
47 on the logic bench's tt set, but with the samplers' decision instant from
``bench/decks/model_instant.sp`` the window's end then comes too near the decision time for
the sampler model's own check.

The figures below come from ``signoff sim signoff/nikso.toml model --corner CORNER``, on
commit 938b9ea at tt and on 24b201b at the other corners (the later commit only adds
``relock_alignment_errors`` and the plot option, so the runs are the same). CPU seconds were
taken on the shared machine with other runs going.

=========================================  =============  =============  =============  =============  ============
Figure                                     tt             ss_hot         ss_cold        ff_cold        Limit
=========================================  =============  =============  =============  =============  ============
Relock: errors / words from word 64        0 / 1239       0 / 1240       0 / 1239       0 / 1239       0 / 1000
Words on hold                              9996           9995           9996           9996
Offset, hysteresis, integrator changes     0              0              0              0              0
Held integrator (1/1024 code a word)       −315           −314           −314           −316
Held frequency (ppm)                       300.50         299.54         299.55         301.45
Held frequency error (ppm)                 0.50           0.46           0.46           1.45           2
Half speed: errors / bits                  0 / 1,000,032  0 / 1,000,032  0 / 1,000,032  0 / 1,000,032  0 / 10^6
Half speed: lock after the restart (µs)    4.64           2.46           5.19           5.48
CPU: half-speed deck (s)                   177            152            187            178
CPU: relock / half-speed run (s)           7 / 28         6 / 26         7 / 30         6 / 30
CPU of the model bench (s)                 868            807            901            881
=========================================  =============  =============  =============  =============  ============

The integrator's step is 0.95 ppm, and 300 ppm lies between steps (314.6 of them), so the
nearest held value, −315, is 0.41 ppm off. At ff_cold the rounded average came out at −316,
one step further, which leaves 0.55 ppm of the 2 ppm limit. The bench
checker counted no error on DE and DO either, after the idle or at half speed, at any
corner.

The relock run at tt is drawn in ``doc/relock_tt.png`` (``python3 bench/model.py --corner tt
--plots-only --out RUN_FOLDER --relock-plot doc/relock_tt.png`` on the tt run above; ``make
model`` runs the bench and draws it). The phase there is the code count less the line's 300
ppm, so it leaves out the table's non-linearity of a few ps within a turn. It drifts by
0.09 UI over the hold, as 0.5 ppm does in 10 µs, and the loop takes most of it back within
the 64 words that the comparison skips.
