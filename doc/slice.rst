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
nikso_picode      CK2G PIW0..PIW31 PIS0 PIS1 W0..W31 S0 S1 VDD VSS                    code register shared by both slices
nikso_clkbuf      INP INN CK CKB VDD VSS                                              CML to CMOS, CK follows INP
nikso_div4        CK RSTB CK2G VDD VSS                                                divide by four, reset while RSTB low
nikso_deser       D CK CK2G Q0 Q1 Q2 Q3 VDD VSS                                       1:4, Q0 holds the oldest bit
nikso_bias        IREF EN NBIAS PBIAS VDD VSS                                         20 µA in, on while EN is high
================  ==================================================================  =======================================

The edge samplers have trim pins of their own (TRIMEE, TRIMEO on the slice), so that the
calibration can trim them like the data samplers. The sampler trim T5..T0 is a two's complement number with T5 as its sign, so code 0 is
zero offset and a search can work on it as on an offset-binary word with T5 inverted.
Zero on every trim pin is the untrimmed sampler.

Comparator
----------

The comparator is an NMOS pair on PMOS diode loads, with PMOS bleeds that take 40% of the
tail current and two switched cross-coupled PMOS pairs. The bleeds mirror a reference
diode of their own fin count, so the share of the tail that they take is the fin ratio of
NM11 to NM0 and the window follows fin ratios. HYST0 switches the 150-fin pair and HYST1
the 176-fin pair, each about twice the 78-fin diode, so every code but 0 latches.

====  ===========  ======================================================
Code  HYST1 HYST0  Differential window at the pad, tt (ss_hot to ff_cold)
====  ===========  ======================================================
0     0 0          0 (linear stage for calibration)
1     0 1          11.3 mV (8.0 to 11.2 mV)
2     1 0          18.0 mV (14.8 to 17.4 mV), the default
3     1 1          39.4 mV (35.9 to 39.6 mV)
====  ===========  ======================================================

The offset trim is sign and magnitude. TRIMC6..TRIMC0 give the magnitude m and TRIMC7 the
sign, so the signed code is c = m with TRIMC7 low and c = −m with TRIMC7 high, and all zero
is the untrimmed comparator. Each magnitude bit switches a binary-weighted stack of NMOS
units from NBIAS, and the sign steers their sum to OUTP (c > 0) or OUTN (c < 0). A code c
moves both trip points, referred to the differential pad voltage, by about c times the step,
up for a positive code. A front end whose trip point sits at +V (a positive offset) is
therefore cancelled by the negative code nearest −V divided by the step. Code −0 equals
code 0. The trim works alike at code 2, where it centres the window, but its one-sided
current widens the window by about 0.08 mV a code.

=========  =========  ===========  =================================
Corner     Step (mV)  Range (mV)   Worst untrimmed offset, 20 seeds
=========  =========  ===========  =================================
tt         0.19       ±24.0        3.1 mV (sigma 1.45 mV)
ss_hot     0.25       ±31.3        3.1 mV (sigma 1.42 mV)
ss_cold    0.17       ±21.0        3.1 mV (sigma 1.44 mV)
ff_cold    0.15       ±18.8        3.2 mV (sigma 1.49 mV)
=========  =========  ===========  =================================

The figures come from ``bench/hysteresis.py --seeds 20`` at each corner. The offset is the
pad voltage at which the sampler inputs cross zero at code 0, with mismatch on the
comparator, gain stage and bias cell.

Bias lines
----------

The 20 µA reference is mirrored up into a 5-fin PMOS diode (PBIAS) and a 10-fin NMOS diode
(NBIAS), so that the bias lines charge within the lane's start-up. The enable switch in
the source of the first mirror degenerates it, and at tt the diodes carry about 6 µA a
fin rather than the 10 µA of their ratios. Every block is sized against the current that
the bias cell delivers. With EN low NBIAS is pulled to VSS and PBIAS to VDD.

Clocking
--------

All phases below are of the 8 GHz recovered clock (125 ps, 0° is the data phase).

=================  ======================  ===========================================
Net                Source                  Loads
=================  ======================  ===========================================
CKD, CKDB          data clkbuf CK, CKB     CKD rises at 0°, CKDB at 180°
CKE, CKEB          edge clkbuf CK, CKB     CKE rises at 90°, CKEB at 270°
=================  ======================  ===========================================

The sampler has a PMOS tail, so it regenerates while CLK is low and decides on the falling
edge of CLK. The four samplers therefore take these clocks:

========  =====  ======  ======================================================
Sampler   CLK    fires   deserialiser CK (rising edge captures the sample)
========  =====  ======  ======================================================
DE        CKDB   0°      CKD, one full period after the decision
EE        CKEB   90°     CKD, 270° after the decision
DO        CKD    180°    CKDB, one full period after the decision
EO        CKE    270°    CKDB, 270° after the decision
========  =====  ======  ======================================================

Each sample is held by the SR latch for a whole period, and its first deserialiser flop
captures it on a data clock. Edge samples are thereby retimed onto a data clock inside the
deserialiser, so the shift registers of DE and EE change just after 0° and those of DO and
EO just after 180°. The divider runs on CKE, so CK2G rises near 90°, in the middle of the
62.5 ps window between those two updates. Every deserialiser loads its output register on
the rising edge of CK2G.

In one 8 GHz period DE carries bit 2k and DO bit 2k+1. EE samples the boundary between
those two bits and EO the boundary between bit 2k+1 and bit 2k+2.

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
slices, so the slices never see skew on the code bus.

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

The offset bench gave these figures over 20 seeds (``python3 bench/offset.py --corner C``,
and ``--set wire_scale=2`` for the doubled wire loads). Residuals are at the sampler inputs,
known to within 1.9 mV (half the ramp's step between two decisions), and the idle margin and
window are at the pad. The untrimmed offsets are given against the range of their trim. The
first row is the comparator with the bleed reference of the bleeds' fin count; the others
were run on the comparator before that change and are to be run again.

=========  ========  ========  ===========  ============  ==========  ==========  =  ======  ====
Corner     Data      Edge      Idle margin  Window        Comparator  Sampler     m  Failed  CPU
           residual  residual  (mV)         (mV)          offset /    offset /       checks  (s)
           (mV)      (mV)                                 range (mV)  range (mV)
=========  ========  ========  ===========  ============  ==========  ==========  =  ======  ====
tt         5.3       6.2       6.3          13.6 to 22.0  3.6 / 22.1  37 / 84     3  15      1309
tt         4.8       6.4       3.5          8.8 to 22.2   3.5 / 21.3  36 / 90     4  10      1143
ss_hot     3.2       4.1       2.7          6.2 to 15.6   3.5 / 30.9  36 / 85     4  13      885
ss_cold    3.1       4.2       3.3          8.8 to 21.6   3.4 / 18.4  31 / 68     3  12      1202
ff_cold    5.6       7.1       2.3          6.8 to 21.3   3.5 / 16.0  49 / 104    4  17      1401
tt, wires  4.7       5.1       3.5          9.0 to 22.2   3.5 / 21.3  37 / 87     4  12      1115
doubled
=========  ========  ========  ===========  ============  ==========  ==========  =  ======  ====

On the first row the check steps come from a pad-referred noise of 210 µV and a comparator
step of 0.192 mV. On the others the noise is 212 µV at tt, 302 µV at ss_hot, 174 µV at
ss_cold and 178 µV at ff_cold, with comparator steps of 0.175, 0.248, 0.153 and 0.133 mV.
At ff_cold the first seed's transient stopped on the 4 ps step, so that corner ran on 3 ps.
Every failed check is the comparator check on the summed density, and on the earlier
comparator the idle margin misses its 5 mV on the narrowest windows (see the design
failures).
