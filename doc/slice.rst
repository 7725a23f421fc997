Slice interfaces and clocking
=============================

Every leaf block is one subcircuit in ``spice/``, written by hand on ``nmos_lvt`` and
``pmos_lvt`` at ``l=21n``. Resistors and capacitors are ideal elements written as
``{R*rscale}`` and ``{C*cscale}``, and each internal net carries a ``{0.15f*wire_scale}``
capacitor to VSS. Nets between blocks get their wire load in ``spice/nikso_rx.sp``. No cell
defines ``rscale``, ``cscale``, ``wire_scale`` or ``vdd``, because the corner sets them. No
voltage or current source, controlled source, switch or XSPICE element appears in a cell.

Leaf blocks
-----------

================  ==================================================================  =======================================
Cell              Ports (in order)                                                    Notes
================  ==================================================================  =======================================
nikso_term        PADP PADN CT VSS                                                    two 50 Ω to CT, CT to VSS by 2 pF
nikso_comp        INP INN OUTP OUTN HYST0 HYST1 TRIMC0..TRIMC7 NBIAS VDD VSS          NMOS pair, PMOS diode loads, switched
                                                                                      cross-coupled PMOS, code 0 is off,
                                                                                      sign and magnitude offset trim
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

Comparator
----------

The comparator is an NMOS pair on PMOS diode loads, with PMOS bleeds that take most of the
pair current and one cross-coupled PMOS pair. The bleeds mirror a reference diode of their
own fin count, so the share of the tail that they take is the fin ratio of NM11 to NM0. The
cross-coupled pair has two source switches, a 160-fin one on HYST1 and a 40-fin one on HYST0,
which degenerates the pair to about half the window. A second pair for code 1 would load
the outputs and close the eye, so codes 2 and 3 differ little.

====  ===========  ======================================================
Code  HYST1 HYST0  Differential window at the pad, tt (range over corners)
====  ===========  ======================================================
0     0 0          0 (linear stage for calibration)
1     0 1          7.7 mV (3.4 to 7.7 mV)
2     1 0          15.7 mV (12.2 to 15.7 mV), the default
3     1 1          16.4 mV (13.0 to 16.4 mV)
====  ===========  ======================================================

The windows come from ``bench/hysteresis.py`` at each corner, swept at 0.7 mV/ns.

The offset trim is sign and magnitude. TRIMC6..TRIMC0 give the magnitude m and TRIMC7 the
sign, so the signed code is c = m with TRIMC7 low and c = −m with TRIMC7 high, and all zero
is the untrimmed comparator. Each magnitude bit switches a binary-weighted stack of NMOS
units from NBIAS, and the sign steers their sum to OUTP (c > 0) or OUTN (c < 0). A code c
moves both trip points, referred to the differential pad voltage, by about c times the step,
up for a positive code. A front end whose trip point sits at +V (a positive offset) is
therefore cancelled by the negative code nearest −V divided by the step. Code −0 equals
code 0. The trim works alike at code 2, where it centres the window, but its one-sided
current widens the window by about 0.12 mV a code at tt.

=========  =========  ===========  =================================
Corner     Step (mV)  Range (mV)   Worst untrimmed offset, 20 seeds
=========  =========  ===========  =================================
tt         0.19       ±24.3        2.7 mV (sigma 1.36 mV)
ss_hot     0.26       ±33.5        2.7 mV (sigma 1.32 mV)
ss_cold    0.17       ±21.4        2.7 mV (sigma 1.34 mV)
ff_cold    0.15       ±18.8        2.9 mV (sigma 1.41 mV)
=========  =========  ===========  =================================

The figures come from ``bench/hysteresis.py --seeds 20`` at each corner, with the windows
swept at 2.8 mV/ns. The offset is the pad voltage at which the sampler inputs cross zero at
code 0, with mismatch on the comparator, gain stage and bias cell. Over the 20 seeds the
code-2 window centre spreads by 1.22 to 1.35 mV sigma, so the range covers more than six
sigma of both the code-0 offset and the window centre at every corner.

Bias lines
----------

The 20 µA reference is mirrored up into a 5-fin PMOS diode (PBIAS) and a 10-fin NMOS diode
(NBIAS), so that the bias lines charge within the lane's start-up. The enable switch in
the source of the first mirror degenerates it, and at tt the diodes carry about 6 µA a
fin rather than the 10 µA of their ratios. Every block is sized against the current that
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
ss_cold), and delay and power are at about 0.12 Vppd for one buffer.

=========  ==============  ================  ===========  ===========  ===========
Corner     Stops (mVppd)   Starts at (ns)    Duty error   Delay (ps)   Power (µW)
=========  ==============  ================  ===========  ===========  ===========
tt         below 3.7       1.2               0.20%        30           195
ss_hot     below 8.4       1.7               0.48%        44           164
ss_cold    below 8.4       1.7               0.16%        40           130
ff_cold    below 2.3       1.0               0.04%        19           252
=========  ==============  ================  ===========  ===========  ===========

The start time is the latest over the swings at which it runs, counted from the start of the
supply ramp. A mid-quadrant code gives the buffer about 0.20 Vppd at ss_cold, more than
twenty times the swing at which it stops.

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
from the edge to the next move (hold):

=========  ===========  ==========  =====================
Corner     Setup (ps)   Hold (ps)   CK2G after CKD (ps)
=========  ===========  ==========  =====================
tt         52           66          66
ss_hot     58           58          76
ss_cold    54           63          70
ff_cold    49           72          59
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
short pulse after the CK2G edge opens, so the bus must not move during that pulse. While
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

**Step 3, checks.** No search is trusted on its own decisions. After each search of step 1
the density must rise through 50% across the result: below 25% at m comparator steps under
the result and above 75% at m steps over it. A sampler is checked by stepping the
comparator trim with the sampler trims at their results, because a sampler step is small
against the noise at the sampler inputs at code 0. We set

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
corner ran on 3 ps. Every failed check is the comparator check on the summed density, taken
before the sampler searches. The idle margin misses its 5 mV at ss_hot (see the design
failures).
