Slice model
===========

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
------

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
~~~~~~~~~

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
~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code register loads PIW and PIS on the rising edge of CK2G and decodes them to the code
p = 32q + r of the interpolator code table of the slice notes. The table gives, for each code,
the firing times of DE (CKDB falls), DO (CKD falls), EE (CKEB falls) and EO (CKE falls)
after the CK0 rising edge, modulo 125 ps. CKD therefore rises at t_DE and falls at t_DO, and
CKE rises at t_EE and falls at t_EO, so the duty of each clock is the table's own. CKDB and
CKEB are their complements. Each edge is placed at the time nearest to the previous edge plus
one CK0 period, so a code step across the wrap between codes 127 and 0 moves the clock by one
code and never drops or adds a pulse. With HALF high the table is read as phase and scaled to
the 250 ps period.

The divider counts CKD rising edges once RSTB has passed a two-flop synchroniser on CKD, and
CK2G rises ck2g_delay_s after every fourth of them. CK2G is low while RSTB is low.

Deserialisers
~~~~~~~~~~~~~

Each stream shifts on the rising edge of CKD, and its output register takes the last four
bits on the rising edge of CK2G with Q0 the oldest. EO first passes a flop on CKDB, as in
the slice, so at one CKD edge the four shift registers take DE and DO of the period before,
EE between them, and EO from the boundary ahead of DE. The word order is that of the slice
notes: DE0, DO0, DE1, DO1 up to DE3, DO3.

Parameters
----------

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
----------

Immediate assertions end the run with ``$error`` (Verilator stops on the first):

- the weight PIW is not a thermometer code, or PIW or PIS is unknown, at a CK2G load;
- S1 flips while pair B carries current before and after the load (weight non-zero on both
  sides), S0 flips while pair A does (weight below 32 on both sides), or both flip at once;
- TRIMC, HYST or a sampler trim is unknown. A known code cannot leave its range, because
  the ports are exactly as wide as the codes;
- the CK0 period is more than 2% away from 125 ps (250 ps with HALF high);
- the pad common mode leaves 0.35 to 0.55 V, IREF leaves 19 to 21 µA, or VDD leaves 0.665
  to 0.735 V, checked at every pad step;
- a sampler's aperture window has left the front end's history, or the front end has not
  reached it within samp_decision_s of the edge.

Testbench
---------

``bench/sv/model_top.sv`` closes the logic (``rtl/nikso_logic.sv``) around the model. It
drives CK0 to CK270 at 8 GHz (4 GHz with ``+half``), CKREF as CK0 divided by eight, and
holds ``rst_n`` low for 20 ns. Bit k of the far end leaves at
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
64 words after the idle apart (``relock_bit_errors``) from the words after them
(``errors_after_idle``). The bench prints every figure as a ``name = number`` line, with
its own CPU seconds from the process clock.

``bench/lib/model_run.py`` builds the bench (``build(folder)``, Verilator with two jobs at
most, again only when a source changes) and runs it (``run(folder, plusargs)``), failing on
a missing binary, a non-zero exit, an assertion or a figure it cannot read. ``eye(folder,
params_folder, bits, data_start_ns, ...)`` runs the eye mode on a bit list and folds the
sampler input with ``measure.eye``, so the model's eye is taken on the same bits and by the
same code as the transistor lane's. A fixed code or trim (``hyst``, ``trimc``, ``trimde``
and so on) is passed as a plusarg, for example the trained codes of a training run.

Pad step and speed
------------------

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
----------

A training run on one parameter folder, with the figures printed as ``name = value``::

   python3 bench/lib/model_run.py build/model tests/cases/model_params bits=100000 trace=trace.txt

The jitter run adds ``ppm=300 sj_uipp=0.2 sj_hz=4e6 bits=10000000``, the relock run
``ppm=300 idle_start=NS idle_ns=10000``, and ``half`` runs at 8 Gb/s on the folder's
``pulse_8g.txt``.
``tests/test_model.py`` runs the model on the hand-written typical set of
``tests/cases/model_params``.
