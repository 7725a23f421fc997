# NIKSO

NIKSO is a 16 Gb/s NRZ half-rate receive slice for a switch die that talks to a retimer
die on the same organic package. It takes the DC-coupled line from the package trace and
delivers a 16-bit word at 1 GHz. It has no equaliser, because latency is what it sells.
The slice is hand-written SPICE on the ASAP7 predictive low-threshold FinFETs at 0.7 V.
The front end is a comparator with switchable hysteresis and an offset trim at the pad,
which holds the samplers still on an idle line and lets calibration centre its window.

```
 PADP/PADN ─► term ─► comp ─► gain ─┬─► sampler DE (0°)   ──────────────► deser ─┐
 100 Ω CT     NMOS in  PMOS in       ├─► sampler EE (90°)  ──────────────► deser ─┤ DE DO EE EO
              HYST[1:0] TRIMC[7:0]   ├─► sampler DO (180°) ──────────────► deser ─┼─► 4 x 4 bits at 2 GHz
                                     └─► sampler EO (270°) ─► retime (CKDB) ► deser ─┘  all shift on CKD
 CK0/90/180/270 ─► pi D ─► clkbuf D ─► CKD, CKDB          div4 (own buffer, on CKE) ─► CK2G
 (bench, 8 GHz)  └► pi E ─► clkbuf E ─► CKE, CKEB          picode (static, code 0 in reset) ◄── PIW[31:0], PIS[1:0]
 IREF 20 µA ─► bias ─► NBIAS, PBIAS                        TRIMDE/DO/EE/EO[5:0] ─► samplers
```

## Results

The table holds every row of the specification with its figure at each corner, from one run
of `.ci/run` (`signoff run signoff/nikso.toml`, 8 cores, empty HOME) on a clean clone of
commit ee4dbd8. `doc/gen_datasheet_rows.py` writes it from that run's figures. PRBS7 at
16 Gb/s, hysteresis code 2. The lane runs on the interpolator code and trims that the logic
trained on the SystemVerilog model at the same corner, and the offset bench runs 20 fixed
mismatch seeds. The status is signoff's. Every row that is not met stands in
`signoff/pending` with its figure and reason, and so do the flow rows, whose bench runs
outside CI for now (`make flow`, see "Open items").

<!-- results begin -->
| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Lane: bit errors / bits compared | 0 / 264 | 0 / 264 | 0 / 264 | 0 / 264 | 0 / at least 254 |
| Lane: eye at the data-sampler inputs (mV, UI) | 592, 0.67 | 547, 0.58 | 605, 0.67 | 545, 0.70 | 120, 0.5 (slow corners) |
| Lane: eye at the pads (mV, UI) | 120, 0.75 | 126, 0.75 | 125, 0.75 | 112, 0.75 | |
| Lane: edge bias (UI) | 0.008 | 0.022 | 0.008 | 0.002 | at most 0.05 |
| Lane: DE / DO against the eye centre (UI) | 0.031 / 0.028 | −0.025 / −0.030 | −0.010 / −0.014 | 0.000 / −0.003 | |
| Lane: CK2G capture setup / hold (ps) | 51.6 / 66.2 | 57.3 / 58.1 | 54.0 / 63.1 | 48.5 / 71.4 | at least 30 each |
| Lane: latency with 1.5 ns of RTL cycles (ns) | 2.15 | 2.17 | 2.15 | 2.13 | at most 4 |
| Lane: energy, slice supply + clock pins (pJ/bit) | 0.125 + 0.003 | 0.107 + 0.003 | 0.101 + 0.003 | 0.144 + 0.004 | 0.6 at tt (stretch) |
| Lane: interpolator code from the eye search | 57 | 44 | 48 | 1 | |
| Hysteresis: window at code 0 / 1 / 2 / 3 (mV) | 0 / 7.7 / 15.7 / 16.4 | 0 / 3.4 / 12.2 / 13.0 | 0 / 7.3 / 15.1 / 15.7 | 0 / 7.7 / 13.7 / 14.2 | code 2: 10 to 25, code 0: at most 2 |
| Hysteresis: idle toggles over 2000 UI | 0 | 0 | 0 | 0 | 0 |
| Offset: data / edge residual after trim (mV) | 5.3 / 6.2 | 3.5 / 5.1 | 4.8 / 2.7 | 5.7 / 4.5 | at most 10 |
| Offset: idle margin at code 2 (mV) | 6.3 | **4.8** | 6.1 | 5.4 | at least 5 |
| Offset: code-2 window over 20 seeds (mV) | 13.6 to 22.0 | 10.1 to 14.5 | 13.1 to 21.6 | 11.4 to 19.3 | |
| Offset: worst untrimmed comparator offset / trim range (mV) | 3.6 / 22.1 | 3.6 / 31.5 | 3.6 / 19.1 | 3.6 / 16.7 | |
| Offset: worst untrimmed sampler offset / trim range (mV) | 36.7 / 84.3 | 37.6 / 82.1 | 34.7 / 60.0 | 43.6 / 93.4 | |
| Pi: non-monotonic steps over 128 codes | 0 | 0 | 0 | 0 | 0 |
| Pi: INL / worst DNL (deg, LSB) | 10.4 / 1.28 | 6.6 / 0.58 | 7.1 / 0.76 | 14.9 / 3.07 | INL at most 15 (slow corners) |
| Pi: quadrature error (deg) | 2.1 | 2.3 | 2.0 | 2.4 | at most 6 |
| Pi: worst duty of the four clocks, distance from 50% | 0.81 | 0.53 | 0.75 | **1.20** | 1 (plan) |
| Pi: smallest interpolator swing (Vppd) | 0.47 | 0.40 | 0.43 | 0.50 | |
| Pi: CK2G slips across every quadrant boundary and the wrap | 0 | 0 | 0 | 0 | 0 |
| Pi, doubled wires: non-monotonic steps, INL (deg) | 0, 9.1 | 0, 5.8 | 0, 6.1 | 0, 13.6 | 0, INL at most 15 (slow corners) |
| Offset, doubled wires: data / edge residual, idle margin (mV) | 4.5 / 3.9, 6.3 | | | | at most 10 |
| Transistors in the slice | 1284 | 1284 | 1284 | 1284 | about 600 planned |

<!-- results end -->

The run ended VERDICT. The datasheet (`doc/datasheet.rst`) holds the pins, the register map,
the energy and latency, the margins at doubled wire loads and the plots: the channel's loss
(`doc/channel_loss.png`, 7.0 dB at 8 GHz), the eye at the data-sampler inputs at tt
(`doc/eye_tt.png`), the model's bathtub and jitter tolerance, the training trace, the relock
through an idle, the interpolator's phase and the logic's routed layout. Block benches at
the crossings of the ranges are in `doc/corners.rst`.

## Logic and model

The logic (`rtl/`, synthesisable SystemVerilog) trains on a SystemVerilog model of the slice
(`model/`) whose parameters the block decks measure at the same corner. The model bench
(`bench/model.py`) runs the decks, builds the model and the logic in Verilator, trains from
power-up (calibration on an idle line, acquisition, lock at 0 ppm) and then checks 10^7
bits at 300 ppm with 0.2 UIpp of sinusoidal jitter at 4 MHz. The jitter figure is an
estimate on the model, with the front end's noise from its `.noise`, a sampler noise from
its measured tail current, and 0.01 UI rms of random jitter assumed on the far end. The
same bench then runs a 10 µs idle at 300 ppm with the relock, where the words from word 64
after the idle are compared with those sent at the word alignment found before it, and a
half-speed retrain through the register with 10^6 bits at 8 Gb/s and 300 ppm. These figures
come from the CI run of commit ee4dbd8.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Trained interpolator code | 115 | 106 | 107 | 121 | |
| Trained comparator / sampler trims DE DO EE EO (codes) | −1 / 0 0 0 0 | 0 / 0 0 0 0 | 1 / 0 0 0 −1 | 0 / 0 0 0 0 | |
| Jitter tolerance: errors / bits (model) | 0 / 10,000,736 | 0 / 10,000,736 | 0 / 10,000,736 | 0 / 10,000,736 | 0 / at least 10^7 |
| Relock after 10 µs idle: errors / words checked | 0 / 1239 | 0 / 1240 | 0 / 1239 | 0 / 1239 | 0 / at least 1000 |
| Codes and integrator changed in the idle | 0 | 0 | 0 | 0 | 0 |
| Held frequency: ppm / error against 300 ppm | 298.59 / 1.41 | 300.50 / 0.50 | 299.55 / 0.45 | 300.49 / 0.49 | error at most 2 |
| Half speed: errors / bits (model) | 0 / 1,000,768 | 0 / 1,000,768 | 0 / 1,000,768 | 0 / 1,000,768 | 0 / at least 10^6 |
| Half speed: lock after the restart (µs) | 4.69 | 2.46 | 5.22 | 5.41 | |
| Front-end noise at the pad / sampler noise (mV rms) | 0.21 / 0.70 | 0.31 / 1.01 | 0.17 / 0.58 | 0.18 / 0.51 | |
| Model bench CPU: decks / jitter run / whole (s) | 614 / 356 / 1104 | 592 / 369 / 1093 | 629 / 384 / 1153 | 663 / 326 / 1123 | |

The held integrator moves in steps of 0.95 ppm, so the held frequency can sit up to half a
step from 300 ppm even with a perfect average. The phase and codes through the idle at tt
are in `doc/relock_tt.png`, and the model's jitter tolerance against frequency at tt in
`doc/jtol_tt.png` (`make jtol` on commit 79b4dae, 200,000 bits a point).

The training trace at tt is in `doc/training_tt.png`, and the model's bathtub at tt in
`doc/bathtub_tt.png` (`bench/bathtub.py` on the model bench's tt run of commit 051dbe5, 100,000 bits a point with the
model's noise): no error from 12 codes early to 20 codes late of the trained code, an open
span of 0.5 UI at that count of bits.

The samplers are nominal in the lane, so their trained trims are zero; calibration under
offsets is shown by the logic bench.

The lane bench on these codes, in the CI run of commit ee4dbd8 (`.ci/run` on a clean
clone, 8 cores), gave:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Trained code (from the lane bench's own training) | 115 | 106 | 107 | 121 | |
| Bit errors / bits compared | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / at least 254 |
| Eye at the data-sampler inputs (mV, UI) | 586, 0.66 | 546, 0.58 | 605, 0.66 | 553, 0.70 | 120, 0.5 (slow corners) |
| Eye at the pads (mV, UI) | 120, 0.75 | 126, 0.75 | 125, 0.75 | 112, 0.77 | |
| Model's eye on the same bits (mV, UI) | 617, 0.66 | 521, 0.61 | 657, 0.66 | 627, 0.69 | |
| Model against transistors: height / width (%) | 5.3 / 0 | 4.6 / 5.4 | 8.6 / 0 | 13.4 / 2.2 | at most 20 each |
| DE / DO clock edge against the eye centre (UI) | −0.069 / −0.073 | −0.073 / −0.078 | −0.143 / −0.147 | −0.073 / −0.076 | |
| Edge bias (UI) | 0.005 | 0.022 | 0.001 | 0.002 | at most 0.05 |
| Phase detector: wrong / right votes, code 16 late then 16 early | 0 / 36 | **1** / 25 | 0 / 29 | **4** / 30 | 0 wrong |
| CK2G capture setup / hold (ps) | 52.0 / 66.1 | 57.4 / 58.1 | 53.6 / 63.1 | 48.1 / 71.6 | at least 30 each |
| Latency (ns) | 1.64 | 1.66 | 1.65 | 1.63 | at most 4 |
| Energy, slice supply + clock pins (pJ/bit) | 0.125 + 0.003 | 0.107 + 0.003 | 0.101 + 0.003 | 0.144 + 0.004 | 0.6 at tt (stretch) |
| CPU: decks / lane transient / whole bench (s) | 401 / 1575 / 2048 | 384 / 1496 / 1951 | 415 / 1581 / 2070 | 445 / 1649 / 2168 | |

The model's samplers now decide at the instant that `bench/decks/model_instant.sp` measures
behind the front end, 3 to 7 ps after their clock edges, and the trained codes split the
transistor edge samples evenly (65 / 70 at ss_hot, 66 / 69 at ss_cold and 70 / 65 at
ff_cold in the lane runs on that change). The data samplers' clock edges therefore fall
0.07 to 0.15 UI before the eye centre, where the samplers' decision lands on it. The wrong
votes that remain come from the interpolator's uneven steps: 16 codes early of the ss_hot
lock move the edge clocks by only 13.1 ps, and 16 codes late of the ff_cold lock by only
7.5 ps, against a spread of about 27 ps in the crossings (three attempts in
`doc/failures.rst`). The row stands in `signoff/pending` (`pd_direction`).

The logic bench (`bench/logic.py`, no corners) closes the logic around the model on the
committed tt parameter set (`tests/cases/model_params_tt/`, written by
`bench/lib/model_params.py`) and runs 15 cases from power-up: bring-up on PRBS7 and PRBS31,
calibration inside the ranges, an offset beyond the range, a walk to the end of the range,
data during calibration, four step time-outs, idle entry and return, 300 ppm tracking,
half-speed retraining, host access at 300 ppm and a reset during lock. In the CI run of
commit ee4dbd8 it gave 0 failed checks of 195 over 15 cases and no unknown output bit in
the Icarus reset test, in 236 CPU seconds (`doc/logic_bench.rst`). The
planted fault that swaps the phase detector's vote masks fails 36 checks.

## Running it

```
make lane     # installs the Python packages, trains on the model and runs the lane at tt
make test     # unit tests, then signoff run on signoff/nikso.toml, then the pending list
```

`.ci/run` calls `make test`. `make model` runs the model bench at tt and writes the training
trace and the relock plot (`doc/training_tt.png`, `doc/relock_tt.png`). Outside CI,
`make flow` takes the logic through the OpenROAD flow and draws `doc/logic_layout.png`,
`make lane-wire2x` and `make lane-half` run the lane at tt with doubled wire loads and at
half speed, `make wire-loads` writes the tables of `doc/wire_loads.rst` from their runs,
`make jtol` and `make bathtub` sweep the model, and `make crossings` runs the block benches
at the crossings of the ranges. `make generated` rewrites the generated netlists and decks.
The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`. |
| ngspice 45 with OSDI and XSPICE | every deck, one thread a run; the interpolator bench's code logic is an XSPICE `d_state` |
| ASAP7 under `$PDK_ROOT` | `models/osdi/bsimcmg.osdi` and the `7nm_TT/SS/FF.pm` model cards |
| Python 3 with numpy and pytest | the benches, the measurements and the tests (matplotlib for the plots) |
| Verilator 5 with `--timing`, and g++ | the model bench, the lane's training and the logic bench |
| Icarus Verilog 12 or later | the reset test, the phase-detector vote count of the lane, RTL unit tests |
| Yosys with `read_slang` | the logic's lint and synthesis test, and the flow's synthesis |
| OpenROAD-flow-scripts in `$FLOW_HOME` (asap7 platform) and KLayout | the logic's flow (`bench/flow.py`, outside CI for now) and its picture |

## CPU

In the CI run of commit ee4dbd8 (`.ci/run` on a clean clone, 8 cores of this machine, empty
HOME, nothing else running) the benches took these CPU seconds a run:

| Run | Runs in CI | CPU s a run |
|---|---|---|
| lane (decks, build, training, transistor lane, model eye) | 4 | 1,951 to 2,168 |
| model (decks, build, jitter, relock and half-speed runs) | 4 | 1,093 to 1,153 |
| pi | 4 | 1,283 to 1,353 |
| pi, doubled wires (no slip run) | 4 | 897 to 972 |
| offset | 4 | 1,218 to 1,874 |
| offset, doubled wires at tt | 1 | 1,516 |
| hysteresis | 4 | 385 to 408 |
| logic | 1 | 236 |

That is about 31,300 CPU seconds of rows against the budget of 20,000. The spec check took
4,509 seconds of wall time, the unit tests 213, and the fault reruns run after it. Signoff
queues the runs in the order of the rows, one core a run, so the model bench's four runs
come last and set the end of the rows, and each fault then reruns its bench at every corner
of its row on two cores. The cost stands in `signoff/pending` as `cpu_budget`. The
hysteresis bench now sweeps slowly only near its trip points, and the doubled-wire
interpolator runs leave out the slip run, whose figure no row judges there (see "CI cost" in
`doc/failures.rst`).

The tables below are the history of the CPU work before that run.

Every bench prints its CPU seconds. The estimate takes 3.6 ms a device for each bit
(62.5 ps) simulated, the cost of the first lane on a 1 ps step, divided by 2.7 for the 2 ps
largest step that the lane and the interpolator bench now use. The measured figures come
from the CI run above, in which every run shared the 8 cores with the others.

| Run | Runs in CI | Devices | Simulated a run | Estimate a run (CPU s) | Measured a run (CPU s) |
|---|---|---|---|---|---|
| lane (phase table and lane) | 4 | 1284 | 13.5 + 23.7 ns | 1020 | 1501 to 1680 |
| hysteresis (windows, trim, 2000 UI idle) | 4 | about 175 | 125 ns of idle line and slow window ramps | 600 | 501 to 533 |
| hysteresis under the fault | 4 | about 175 | as above | 600 | 487 to 524 |
| offset, 20 seeds | 4 | about 190 | one transient a seed, its length set by the search | | 1046 to 1791 |
| offset, doubled wires at tt | 1 | about 190 | as above | | 1418 |
| pi (128-code sweep and slip run) | 4 | 970 and 919 | 36.8 ns and 14.5 ns | 1040 | 1517 to 1665 |
| pi, doubled wires | 4 | 970 and 919 | as above | 1040 | 1561 to 1625 |
| unit tests (headroom, channel, generated files) | 1 | | | | 77 s of wall time |

In all 30,302 CPU seconds of benches, against a budget of 20,000, and about 100 minutes of
wall time on 8 cores against an aim of 30 and a limit of 45, with four block benches of our
own running beside CI for its first 40 minutes. Signoff runs the fault's reruns after every
row, so the last ten minutes use four cores. The lane, the offset bench at the slow
and cold corners and the interpolator bench each come near or past the 1,500 CPU seconds
allowed to one run. The levers not yet taken are in `doc/failures.rst`.

Since that run the interpolator sweep simulates its four deserialisers as one copy of four
times the fins, the slip run leaves out the blocks on the data clocks, and the hysteresis
decks simulate their samplers held in reset as one scaled sampler (see "CI time" in
`doc/failures.rst`). No figure moved. These runs of the benches on this machine give the
CPU seconds before and after, the runs after from `signoff sim signoff/nikso.toml BENCH
--corner CORNER`.

| Run | Devices after | Before (CPU s) | After (CPU s) |
|---|---|---|---|
| pi at tt | 742 and 827 | 1,559 (commit 8ef69c7) | 1,288 |
| pi at tt, doubled wires | 742 and 827 | 1,625 (CI) | 1,272 |
| pi at ff_cold | 742 and 827 | 1,622 (commit 8ef69c7), 1,665 (CI) | 1,223 |
| pi at ff_cold, doubled wires | 742 and 827 | 1,567 (CI) | 1,239 |
| pi at ss_cold | 742 and 827 | 1,557 (CI) | 1,155 |
| pi at ss_cold, doubled wires | 742 and 827 | 1,575 (CI) | 1,143 |
| hysteresis at tt | 88 and 144 | 540 (commit 8ef69c7) | 399 |
| hysteresis at ff_cold | 88 and 144 | 597 (commit 8ef69c7), 533 (CI) | 423 |
| hysteresis under the fault at tt | 88 and 144 | 507 (CI) | 384 |
| offset at ff_cold, unchanged | about 190 | 1,712 (commit 8ef69c7) | |

Against the CI run the interpolator bench saves 317 to 442 CPU seconds a run and the
hysteresis bench 105 to 123. If ss_hot, which we did not rerun, saves as much, that is about
3,000 and 900 CPU seconds over the eight runs of each. The offset bench is as it was.

The lane has lost its phase-table transient but gained the block decks, the Verilator
build, the training, and 8 ns of stepped codes for the phase detector. The model bench and
the logic bench are new, and the interpolator fault reruns the model bench at every corner.
These runs on this machine give their CPU seconds:

| Run | Runs in CI | Measured a run (CPU s) | Source |
|---|---|---|---|
| model (decks about 290 to 320, Verilator build about 60, jitter run about 200) | 4 | 508 to 538 | `bench/model.py` on commit 051dbe5 |
| model under the interpolator fault | 4 | about 500 | as above, the jitter run with the patch at tt |
| lane transient (32.1 ns, 1284 devices) | 4 | 1,236 to 1,251 ngspice | `bench/lane.py` of commit cbe04c5 at ss_hot and ss_cold |
| lane with its decks, build and training | 4 | about 1,650 | the two lines above added |
| logic (15 cases and the reset test) | 1, and 1 under its fault | 148; 439 under the fault | `bench/logic.py` on commit 105b52b |

In the CI run of commit 97d2d70 (`.ci/run` on a clean clone, empty HOME, 8 cores of this
machine with nothing else running) the benches took these CPU seconds a run: lane 1,547 to
1,662, model 555 to 579, logic 136, interpolator 1,026 to 1,120 (eight runs), offset 916 to
1,493 (five runs) and hysteresis 329 to 358. The rows took 24,500 CPU seconds and 58
minutes, the three faults' reruns 20 minutes more, and the whole of CI 81 minutes of wall
time against the aim of 30 and the limit of 45. It stands in `signoff/pending` as
`cpu_budget`.

## Design

The slice and its timing are described in `doc/slice.rst`: the port tables of every cell,
the comparator's windows and trim, the clock phases of the samplers and deserialisers, the
hand-over to CK2G, the interpolator code and the offset calibration. The findings of the
plan reviews and what covers each are in `doc/design_review.rst`, and every design failure
met so far is in `doc/failures.rst`.

| Cell | Devices | Function |
|---|---|---|
| `nikso_term` | 0 | two 50 Ω to the centre tap, 2 pF to VSS |
| `nikso_comp` | 49 | NMOS pair, PMOS diode and bleed loads with a bleed reference of their own fin count, one cross-coupled pair on a wide (HYST1) and a narrow (HYST0) source switch, sign-and-magnitude current trim at the pad (TRIMC7:0) |
| `nikso_gain` | 3 | PMOS pair, 1.5 kΩ loads to VSS |
| `nikso_bias` | 10 | 20 µA reference mirrored to NBIAS and PBIAS, on while EN is high |
| `nikso_sampler` | 26 | PMOS-input StrongARM, NOR SR latch, six-bit varactor trim |
| `nikso_pi` | 210 | current-mode interpolator slice, 32 unit cells of stacked 4-fin mirrors, CMOS gate drive, Gray quadrant bits (generated by `spice/gen_pi.py`) |
| `nikso_picode` | 262 | static pulsed-latch code register shared by both slices, loaded on CK2G, code 0 while RSTB is low |
| `nikso_clkbuf` | 28 | two self-biased, AC-coupled gain stages per side with output alignment, CMOS drivers |
| `nikso_clkload` | 6 | dummy clock pins, so all four phases carry equal loads |
| `nikso_div4` | 43 | reset synchroniser and two-flop Johnson counter on CKE, behind a buffer of its own |
| `nikso_deser` | 76 | four TSPC shift flops on CKD, four output flops on CK2G |
| `nikso_retime` | 9 | TSPC flop that moves EO onto CKDB before its shift register |
| `nikso_rx` (top) | 1284 in all | four samplers and deserialisers, two slices and buffers, one divider |

Resistors and capacitors are ideal elements scaled by the corner's `rscale` and `cscale`,
and every net carries `0.15f*wire_scale` of wire load. `tests/test_passives.py` lists the
role of every resistor and capacitor of the cells.

## Benches

| Bench | Form | What it runs and prints |
|---|---|---|
| `model` (`bench/model.py`) | command, every cell | block decks of the front end, samplers (with their decision instant), interpolator at full and half speed, deserialiser and channel into the model's parameters; training of the logic on the model; jitter tolerance over 10^7 bits; a 10 µs idle at 300 ppm and the relock; half-speed retraining and 10^6 bits at 8 Gb/s |
| `lane` (`bench/model.py --lane`) | command, every cell | the same decks and training, then the transistor lane (`bench/lane.py`) from power-up on the trained codes, PRBS7 through driver, channel and pads; errors, both eyes, edge bias, DE and DO placement, capture margins, latency, energy; the code stepped 16 late and 16 early with the words through the RTL phase detector; the model's eye on the same bits |
| `logic` (`bench/logic.py`) | command, no corners | 15 cases of the logic around the model on the tt parameter set, and the Icarus reset test |
| `hysteresis` (`bench/hysteresis.py`) | command | pad-referred window of every code from slow up and down sweeps, the comparator trim, the front end's input noise (`.noise`), and 2000 UI of idle line with 1 mV rms of seeded noise on two clocked data samplers |
| `offset` (`bench/offset.py`) | command | 20 fixed seeds in one ngspice session, calibration in the three steps of `doc/slice.rst` with one decision a step, residuals by a separate ramp, window and idle margin by DC sweeps |
| `pi` (`bench/pi.py`) | command | both slices with their buffers and real clock loads, 128 codes at 250 ps a code on the code inputs; then the code register and divider with 20 ps of bus skew, counting CK2G edges |
| `flow` (`bench/flow.py`) | command, no corners, outside CI for now | the logic through the stock OpenROAD flow on ASAP7 LVT cells; routing violations and routed setup and hold slack at the slow and fast Liberty corners with 5% derate |
| `halfspeed` (`bench/halfspeed.py`) | command, outside CI | the lane at 8 Gb/s on 4 GHz clocks with HALF high, at tt |
| block decks (`bench/decks/`) | plain decks | headroom (unit test at four corners), sampler, clock buffer, divider, deserialiser, quadrant flip, code register |

Bench models (driver, channel, pads, clocks, sources) are in `bench/models/`, and the
measurement library with its tests in `bench/lib/` and `tests/`.

| Lane figure | How it is taken |
|---|---|
| `bit_errors`, `bits_compared` | DE and DO words against PRBS7, at the best alignment |
| `eye_height_mv`, `eye_width_ui` | differential sampler input folded on the bits sent, opening at zero |
| `pad_eye_height_mv`, `pad_eye_width_ui` | the same at the pads |
| `edge_bias_ui` | half a UI after the median zero crossing, against the centre of the open eye |
| `sampling_offset_ui`, `sampling_offset_do_ui` | where the DE and DO samplers fire against the eye centre |
| `capture_setup_ps`, `capture_hold_ps` | worst time from the last change of an output-register input of the four deserialisers to the CK2G rising edge, and from that edge to the next change |
| `pad_to_deser_ns` | worst time from a bit's arrival at the pad to the deserialiser output that carries it |
| `latency_ns` | `pad_to_deser_ns` plus two CK2G cycles, from the first half-word leaving the slice to the word leaving `nikso_des2` |
| `pd_wrong_votes` | votes of `nikso_cdr` (in Icarus) on the transistor words with the code 16 late that say early, and with it 16 early that say late |
| `model_eye_error_pct`, `model_eye_width_error_pct` | the model's sampler-input eye on the lane's bits and bit range against the transistors', in percent of the transistor figure |
| `energy_pj_per_bit` | the sum of `energy_supply_pj_per_bit`, the slice supply's charge over the compared words times VDD, and `energy_clock_pj_per_bit`, the charge that flows from the bench clock sources into CK0, CK90, CK180 and CK270 (inflow only, as a driver would draw it from its supply) times VDD, both over the bits in that time |
| `cpu_seconds`, `cpu_seconds_per_bit` | CPU of the whole bench (decks, Verilator build, model runs, ngspice), and of the lane transient over the bits it simulated |

## Open items

Every row, cell, bench and fault that is not built or not met yet stands in
`signoff/pending`, which CI prints. In short:

- `pd_direction`: 1 wrong vote at ss_hot and 4 at ff_cold, from the interpolator's uneven
  16-code spans. Three attempts are recorded in `doc/failures.rst`.
- `idle_margin`: 4.8 mV at ss_hot against 5 mV.
- The five flow rows: the flow bench runs outside CI (`make flow`), since one run took 40
  minutes of wall time. Its last run routed cleanly and met hold, but missed setup by 633 ps
  at slow and 229 ps at fast on the code-bus stepper's path from the CK1G loop register.
  The layout fault is written but not yet in CI, because it stops the flow instead of
  leaving a failing figure.
- The half-speed lane on transistors runs outside CI (`make lane-half`) and met its two
  stretch rows at tt.
- CI takes about 100 minutes of wall time against 45, and about 31,300 CPU seconds of rows
  against 20,000 (`cpu_budget`).
- `signoff run --release` has not been run yet (`release_run`).
- The wire-load tables lack the offset bench at three corners and the interpolator bench at
  ss_cold (`wire2x_reruns`).
