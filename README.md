# NIKSO

NIKSO is a 16 Gb/s NRZ half-rate receive slice for a switch die that talks to a retimer
die on the same organic package. It takes the DC-coupled line from the package trace and
delivers a 16-bit word at 1 GHz. It has no equaliser, because latency is what it sells.
The slice is hand-written SPICE on the ASAP7 predictive low-threshold FinFETs at 0.7 V.
The front end is a comparator with switchable hysteresis, which holds the samplers still
on an idle line.

```
 PADP/PADN ─► term ─► comp ─► gain ─┬─► sampler DE (0°)   ─► deser (CKD)  ─┐
 100 Ω CT     NMOS in  PMOS in       ├─► sampler EE (90°)  ─► deser (CKD)  ─┤ DE DO EE EO
              HYST[1:0]              ├─► sampler DO (180°) ─► deser (CKDB) ─┼─► 4 x 4 bits at 2 GHz
                                     └─► sampler EO (270°) ─► deser (CKDB) ─┘
 CK0/90/180/270 ─► pi D ─► clkbuf D ─► CKD, CKDB          div4 (on CKE) ─► CK2G
 (bench, 8 GHz)  └► pi E ─► clkbuf E ─► CKE, CKEB          picode ◄── PIW[31:0], PIS[1:0]
 IREF 20 µA ─► bias ─► NBIAS, PBIAS                        TRIMDE/DO/EE/EO[5:0] ─► samplers
```

## Results

All figures are from the transistor lane (`bench/lane.py`, schematic netlists with wire
loads), in the CI run of `signoff run signoff/nikso.toml` on commit 50142ef, on this
machine. PRBS7 at 16 Gb/s, hysteresis code 2, trims at zero.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Bit errors | 0 | 0 | no figure | 0 | 0 |
| Bits compared | 288 | 288 | no figure | 288 | at least 254 |
| Eye height at the data-sampler inputs (mV) | 580 | 542 | no figure | 545 | at least 120 (slow corners) |
| Eye width at the data-sampler inputs (UI) | 0.66 | 0.58 | no figure | 0.70 | at least 0.5 (slow corners) |
| Edge bias (UI) | 0.008 | 0.015 | no figure | 0.005 | at most 0.05 |
| DE decision against the eye centre (UI) | 0.009 | -0.009 | no figure | 0.006 | |
| Pad to deserialiser output (ns) | 0.70 | 0.71 | no figure | 0.69 | |
| Latency with 1.5 ns of RTL cycles (ns) | 2.20 | 2.21 | no figure | 2.19 | at most 4 |
| Energy of the slice supply (pJ/bit) | 0.11 | 0.10 | no figure | 0.12 | at most 0.6 at tt (stretch) |
| Interpolator code chosen | 46 | 25 | no figure | 125 | |
| Transistors | 887 | 887 | 887 | 887 | about 600 planned |
| CPU seconds a bit (lane transient) | 3.2 | 3.1 | no figure | 3.4 | |

At ss_cold the recovered clocks stall after power-up and the lane script stops with no
figures, so those rows stand in `signoff/pending` (see `doc/failures.rst`). The CPU
figures are from four lanes running side by side with the unit tests. CI took 37.5 minutes
of wall time on this 8-core machine, against an aim of 30 minutes: the unit tests take one
minute and the four lanes with their phase tables 36 minutes.

The eye at the data-sampler inputs at tt is in `doc/eye_tt.png` and the channel's loss in
`doc/channel_loss.png`. The channel loses 7.0 dB at 8 GHz (`bench/channel_check.py`).

## Running it

```
make lane     # installs the Python packages, runs the lane at tt, writes doc/eye_tt.png
make test     # unit tests, then signoff run on signoff/nikso.toml, then the pending list
```

`.ci/run` calls `make test`. The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`. |
| ngspice 45 with OSDI | every deck, one thread a run |
| ASAP7 under `$PDK_ROOT` | `models/osdi/bsimcmg.osdi` and the `7nm_TT/SS/FF.pm` model cards |
| Python 3 with numpy and pytest | the lane script, the measurements and the tests (matplotlib for the plots) |

## Design

The slice and its timing are described in `doc/slice.rst`, which holds the port tables of
every cell, the clock phases of the samplers and deserialisers, and the interpolator code.
The findings of the plan review and what covers each are in `doc/design_review.rst`, and
every design failure met so far is in `doc/failures.rst`.

| Cell | Devices | Function |
|---|---|---|
| `nikso_term` | 0 | two 50 Ω to the centre tap, 2 pF to VSS |
| `nikso_comp` | 19 | NMOS pair, PMOS diode and bleed loads, cross-coupled PMOS in two binary steps (HYST1:0) |
| `nikso_gain` | 3 | PMOS pair, 1.5 kΩ loads to VSS |
| `nikso_bias` | 10 | 20 µA reference mirrored to NBIAS and PBIAS, on while EN is high |
| `nikso_sampler` | 26 | PMOS-input StrongARM, NOR SR latch, six-bit varactor trim |
| `nikso_pi` | 144 | current-mode interpolator slice, 32 unit cells, Gray quadrant bits |
| `nikso_picode` | 92 | pulsed-latch code register shared by both slices, loaded on CK2G |
| `nikso_clkbuf` | 16 | self-biased CML-to-CMOS converter with an alignment latch |
| `nikso_div4` | 35 | reset synchroniser and two-flop Johnson counter on CKE |
| `nikso_deser` | 76 | four TSPC shift flops on the data clock, four output flops on CK2G |
| `nikso_rx` (top) | 887 in all | four samplers and deserialisers, two slices and buffers, one divider |

Resistors and capacitors are ideal elements scaled by the corner's `rscale` and `cscale`,
and every net carries `0.15f*wire_scale` of wire load.

## The lane bench

`bench/lane.py` is the command bench `lane` of `signoff/nikso.toml`. It composes the
corner header, the cells, `spice/nikso_rx.sp` and the bench models of `bench/`, runs
ngspice in the run folder and prints its figures. Every run starts from power-up with
VDD ramped over 100 ps and the line idle. The divider reset is released at 5.0 ns, once the
recovered clocks run, and the first bit leaves the far end at 5.5 ns.

Until the logic and the model exist, the interpolator code comes from a procedure that
the script runs at each corner:

1. A first transient steps the code through 0, 16, ... 112 (0.625 ns each) while PRBS7
   runs, and records when the DE sampler's clock falls at each code.
2. The eye centre at the data-sampler inputs comes from the same run (correlation with the
   bits sent, then folding).
3. The code whose DE decision lands on the eye centre, modulo one UI, is interpolated
   linearly from the eight measured codes.

The lane then runs at that code for at least 254 compared bits. The deserialiser words are
read half a CK2G period after each rising edge, DE and DO are interleaved and compared bit
by bit with the bits sent at the alignment with the fewest errors, and the edge streams
must toggle. The lane has no mismatch, so every trim sits at the zero-offset code and the
hysteresis at the default code 2.

| Figure | How it is taken |
|---|---|
| `bit_errors`, `bits_compared` | DE and DO words against PRBS7, at the best alignment |
| `eye_height_mv`, `eye_width_ui` | differential sampler input folded on the bits sent, opening at zero |
| `edge_bias_ui` | half a UI after the median zero crossing, against the centre of the open eye |
| `pad_to_deser_ns` | worst time from a bit's arrival at the pad to the deserialiser output that carries it |
| `latency_ns` | `pad_to_deser_ns` plus one CK2G cycle (1:2 stage) and one CK1G cycle (output register) |
| `energy_pj_per_bit` | mean current of the slice supply over the compared words, times VDD, over 16 Gb/s. The bench clocks and the far end are not counted |
| `cpu_seconds_per_bit` | ngspice CPU time of the lane transient over the bits it simulated |

## Open items

Every row, cell, bench and fault that is not built or not met yet stands in
`signoff/pending`, which CI prints. The logic, the SystemVerilog model, the block benches
for hysteresis, offset and the interpolator, the half-speed lane and the planted faults
are not built yet.
