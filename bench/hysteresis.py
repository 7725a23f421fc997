#!/usr/bin/env python3
"""Hysteresis window, trim and idle hold of the front end at one corner."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import held_cells  # noqa: E402
import mismatch_cells  # noqa: E402
import window  # noqa: E402

ROOT = deck.ROOT
CELLS = ["nikso_term", "nikso_comp", "nikso_gain", "nikso_bias", "nikso_sampler"]
SEEDED = ["nikso_bias", "nikso_comp", "nikso_gain"]
# nets between blocks carry their floorplan wire, spice/nikso_wires.sp
FLOORPLAN_WIRES = {"sampp": "cw_sampler_input", "sampn": "cw_sampler_input", "nbias": "cw_nbias",
                   "pbias": "cw_pbias"}
CODES = range(4)
DEFAULT_CODE = 2
TRIM_BITS = 7
TRIM_CODES = [0, 1, -1, 63, 64, -63, -64, 127, -127]
TRIM_CODES_WINDOW = [64]
UI = 62.5e-12
PERIOD = 2 * UI
CM = 0.45                     # line common mode of the trim, noise and idle runs
CM_ENDS = (0.40, 0.50)        # ends of the line's common-mode range
CM_CODES = (0, DEFAULT_CODE)  # codes whose window is also read at the ends
CM_RANGE = [round(0.35 + 0.025 * index, 3) for index in range(9)]   # datasheet scan, 0.35 to 0.55 V
SPAN = 0.035                  # sweep source level each side of common mode, past every window
DC_STEP = 0.5e-3              # trim sweeps at code 0 and the coarse window sweeps
# A DC sweep carries each solution to the next point, so it stays on one branch of the window
# and jumps where that branch ends. The jump lands within one step past the trip, so a width
# is read within two steps (0.1 mV), where a 0.7 mV/ns ramp lags by about 1 mV. The fine sweeps
# cover only the window found by the coarse ones and FINE_MARGIN beyond it, which is two
# coarse steps, so each still starts where the front end has one solution.
WINDOW_STEP = 0.05e-3
FINE_MARGIN = 1e-3
WINDOW_RESOLUTION = WINDOW_STEP / 1000   # far below any window of a code
# Past a fold the sweep solves its next point from a new operating point. A 100 Gohm shunt on
# every node lets that converge where the switched-off trim stacks float (tt seed 3 stopped).
FOLD_OPTIONS = ".options rshunt=1e10"
# That operating point can still fail (ff_cold, code 2 at 0.475 V in the scan, "trouble with
# node en"). A grid moved by part of a step lands elsewhere past the fold, so a window deck that
# stops runs again on the moved grid.
GRID_SHIFTS = (0.0, 0.5, 0.25)   # fractions of a step
IDLE_UI = 2000
IDLE_START = 2.6e-9           # NBIAS settles within 2.5 ns of power-up
IDLE_PRESET = 20e-3           # pad differential that sets the comparator's state at the start
IDLE_PRESET_END = 2.4e-9
IDLE_NOISE = 1e-3             # differential rms at the pads
IDLE_NOISE_STEP = 31.25e-12   # two noise samples a UI
IDLE_STEP = "6p"              # 10p stops at ff_cold; 6p moved no decision against 3p
IDLE_PRINT = "3p"             # grid on which the decisions are read
IDLE_START_STEP = 3e-12       # 6 ps stopped in the supply ramp at ff_cold
IDLE_SEED = 2026
# Samplers held in reset on CKHOLD are identical static loads on the same nets, so each group
# is one sampler of that many times the fins. Of a held sampler the data nets see only the
# input pair, its tail and the reset devices that hold its drains at VSS; the latch, the trim
# varactors and the SR latch behind them sit at fixed levels.
HELD_WINDOW = 4
HELD_IDLE = 2
HELD_DEVICES = ["NTAIL", "NINP", "NINN", "NRXA", "NRXB"]
# The magnitude stacks of the comparator trim are copies of the unit in binary fins on NBIAS
# and TRIM. A run at one trim code merges the stacks that the code switches off into one stack
# of their fins on the gate of the lowest of them (all seven at code 0).
TRIM_BRANCHES = [[f"NT{bit}{part}" for part in "ABCS"] for bit in range(TRIM_BITS)]
TRIM_ZERO = "nikso_comp_trim0"
# The idle line's clocked samplers have every trim bit on VSS, where their trim varactors on XA
# share all four nets and are one device of their summed fins.
SAMPLER_ZERO = "nikso_sampler_trim0"


class BenchError(RuntimeError):
    pass


# DECK TEXT

def trim_levels(code, vdd):
    """Levels of TRIMC0..TRIMC7 for a signed code: bit 7 is the sign, 0..6 the magnitude."""
    magnitude = abs(code)
    if magnitude >= 2 ** TRIM_BITS:
        raise BenchError(f"trim code {code} is out of range")
    bits = [(magnitude >> bit) & 1 for bit in range(TRIM_BITS)] + [1 if code < 0 else 0]
    return [vdd * bit for bit in bits]


def hyst_levels(code, vdd):
    return vdd * (code & 1), vdd * ((code >> 1) & 1)


def held_sampler(copies):
    return f"nikso_sampler_held_x{copies}"


def off_bits(code):
    return [bit for bit in range(TRIM_BITS) if not (abs(code) >> bit) & 1]


def trim_comparator(code):
    """The comparator cell of a run at one trim code; the netlist's own if nothing merges."""
    if len(off_bits(code)) < 2:
        return "nikso_comp"
    return TRIM_ZERO if code == 0 else f"nikso_comp_trim{'m' if code < 0 else 'p'}{abs(code)}"


def reduced_cells(netlist_text):
    """The held samplers of both decks, the comparator at the trim codes of the window runs and
    the samplers at trim code 0, as extra cells."""
    text = "".join(held_cells.input_load(netlist_text, "nikso_sampler", copies, HELD_DEVICES,
                                         held_sampler(copies))
                   for copies in (HELD_WINDOW, HELD_IDLE))
    for code in [0] + TRIM_CODES_WINDOW:
        if trim_comparator(code) == "nikso_comp":
            continue
        bits = off_bits(code)
        branches = [TRIM_BRANCHES[bit] for bit in bits]
        gates = [tuple(f"TRIMC{bit}" for bit in bits)]
        text += held_cells.merged_branches(netlist_text, "nikso_comp", branches, gates, trim_comparator(code))
    trims = {f"T{bit}": "VSS" for bit in range(6)}
    return text + held_cells.tied_cell(netlist_text, "nikso_sampler", trims, SAMPLER_ZERO)


def front_end(tag, comp, gain, bias, samplers=True):
    """One front end on its own nets, driven from the shared sources sp and sn."""
    trims = " ".join(f"trimc{bit}" for bit in range(8))
    text = f"""rsp{tag} sp padp{tag} 50
rsn{tag} sn padn{tag} 50
cpp{tag} padp{tag} 0 {{150f*cscale}}
cpn{tag} padn{tag} 0 {{150f*cscale}}
xterm{tag} padp{tag} padn{tag} ct{tag} 0 nikso_term
xbias{tag} iref{tag} en nbias{tag} pbias{tag} vdd 0 {bias}
iref{tag} vdd iref{tag} 20u
xcomp{tag} padp{tag} padn{tag} compp{tag} compn{tag} hyst0 hyst1 {trims} nbias{tag} vdd 0 {comp}
xgain{tag} compp{tag} compn{tag} sampp{tag} sampn{tag} pbias{tag} vdd 0 {gain}
"""
    for net in ("ct", "compp", "compn", "sampp", "sampn", "nbias", "pbias"):
        text += f"cw{net}{tag} {net}{tag} 0 {{{FLOORPLAN_WIRES.get(net, '0.15f')}*wire_scale}}\n"
    if samplers:
        text += (f"xsheld{tag} sampp{tag} sampn{tag} ckhold qheld{tag} qbheld{tag} "
                 f"0 0 0 0 0 0 vdd 0 {held_sampler(HELD_WINDOW)}\n")
    return text


def controls(vdd, trim_code=0, hyst_code=0):
    lines = [f"vdd vdd 0 {vdd}", f"ven en_src 0 {vdd}", "ren en_src en 1k",
             f"vckhold ckhold_src 0 {vdd}", "rckhold ckhold_src ckhold 1k"]
    for bit, level in enumerate(hyst_levels(hyst_code, vdd)):
        lines += [f"vh{bit} hyst{bit}_src 0 {level}", f"rh{bit} hyst{bit}_src hyst{bit} 1k"]
    for bit, level in enumerate(trim_levels(trim_code, vdd)):
        lines += [f"vtc{bit} trimc{bit}_src 0 {level}", f"rtc{bit} trimc{bit}_src trimc{bit} 1k"]
    return "\n".join(lines) + "\n"


def sweep_sources():
    """The pads held apart by the source vsp about the common mode set by vcm."""
    return (f"vcm cm 0 {CM}\n"
            f"vsp sp 0 dc {CM}\n"
            "bsn sn 0 v = 2 * v(cm) - v(sp)\n")


def cm_suffix(cm):
    """Common mode in a figure's name: hundredths of a volt in three digits, else thousandths in four."""
    if cm == CM:
        return ""
    if abs(100 * cm - round(100 * cm)) < 1e-6:
        return f"_cm{round(100 * cm):03d}"
    return f"_cm{round(1000 * cm):04d}"


def window_runs(scan=False):
    """(common mode, hysteresis codes) of the window deck, the bench's own common mode first.

    A scan reads the end codes over the datasheet's range instead.
    """
    if scan:
        return [(cm, CM_CODES) for cm in CM_RANGE]
    return [(CM, tuple(CODES))] + [(cm, CM_CODES) for cm in CM_ENDS]


def front_end_tag(seed=None):
    return "n" if seed is None else f"s{seed}"


def window_prefix(code, cm, seed=None):
    return f"window{'' if seed is None else f'_s{seed}'}_code{code}{cm_suffix(cm)}"


def sweep(prefix, tag, step, cm=CM, limits=None):
    """Control lines for a DC sweep up and one down of one front end.

    Each sweep starts beyond every trip, where the front end has one solution, and each point
    starts from the solution before, so a window keeps its state up to where it flips. The
    sweep covers the span about cm, or else the source levels given as limits.
    """
    lets = (f"let pad{tag} = v(padp{tag}) - v(padn{tag})\n"
            f"let out{tag} = v(sampp{tag}) - v(sampn{tag})")
    low, high = limits or (cm - SPAN, cm + SPAN)
    return (f"dc vsp {low:.8g} {high:.8g} {step:.6g}\n{lets}\nwrdata {prefix}_up.txt pad{tag} out{tag}\n"
            f"dc vsp {high:.8g} {low:.8g} {-step:.6g}\n{lets}\nwrdata {prefix}_down.txt pad{tag} out{tag}\n")


def shifted(limits, step, shift):
    return limits[0] + shift * step, limits[1] + shift * step


def hyst_loop(vdd, seed=None, scan=False, limits=None, shift=0.0):
    """Control lines that sweep every code at common mode, and the end codes at each end.

    Without limits they are the coarse sweeps over the span; with them, the fine sweeps over
    the limits of each common mode and code. Each grid moves by shift steps.
    """
    text = ""
    for cm, codes in window_runs(scan):
        text += f"alter vcm dc = {cm}\n"
        for code in codes:
            level0, level1 = hyst_levels(code, vdd)
            text += f"alter vh0 dc = {level0}\nalter vh1 dc = {level1}\n"
            prefix = window_prefix(code, cm, seed)
            if limits is None:
                span = shifted((cm - SPAN, cm + SPAN), DC_STEP, shift)
                text += sweep(prefix + "_coarse", front_end_tag(seed), DC_STEP, cm, span)
            else:
                span = shifted(limits[(cm, code)], WINDOW_STEP, shift)
                text += sweep(prefix, front_end_tag(seed), WINDOW_STEP, cm, span)
    return text


def fine_limits(folder, seed=None, scan=False):
    """Source levels of each fine sweep: the coarse trips widened by FINE_MARGIN and held
    within the span."""
    limits = {}
    tag = front_end_tag(seed)
    for cm, codes in window_runs(scan):
        for code in codes:
            prefix = window_prefix(code, cm, seed) + "_coarse"
            up = table(folder / f"{prefix}_up.txt")
            down = table(folder / f"{prefix}_down.txt")
            try:
                rise, fall = window.trip_points(up["v-sweep"], up[f"out{tag}"],
                                                down["v-sweep"], down[f"out{tag}"])
            except (KeyError, window.WindowError) as exc:
                raise BenchError(f"front end {tag}, {prefix}: {exc}") from exc
            limits[(cm, code)] = (max(cm - SPAN, min(rise, fall) - FINE_MARGIN),
                                  min(cm + SPAN, max(rise, fall) + FINE_MARGIN))
    return limits


def window_deck(vdd, seed_text="", seed=None, scan=False, limits=None, shift=0.0):
    """The window sweeps of the nominal front end, or of one seed's.

    A sweep that passes a fold solves its next point from a new operating point, which would
    reset any other front end in the deck that sits inside its window. So each front end has
    a deck of its own.
    """
    body = sweep_sources() + controls(vdd)
    if seed is None:
        body += front_end("n", TRIM_ZERO, "nikso_gain", "nikso_bias")
    else:
        body += front_end(f"s{seed}", f"nikso_comp_s{seed}", f"nikso_gain_s{seed}",
                          f"nikso_bias_s{seed}", samplers=False)
    return f"""NIKSO front-end hysteresis window at every code
{seed_text}
{body}
{FOLD_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{hyst_loop(vdd, seed, scan, limits, shift)}
.endc
.end
"""


def trim_name(hyst_code, code):
    return f"trim_h{hyst_code}_{'m' if code < 0 else 'p'}{abs(code)}"


def trim_deck(vdd):
    """Trip points of the nominal front end at several trim codes, at code 0."""
    level0, level1 = hyst_levels(0, vdd)
    control = f"alter vh0 dc = {level0}\nalter vh1 dc = {level1}\n"
    for code in TRIM_CODES:
        for bit, level in enumerate(trim_levels(code, vdd)):
            control += f"alter vtc{bit} dc = {level}\n"
        control += sweep(trim_name(0, code), "n", DC_STEP)
    return f"""NIKSO front-end trim at code 0
{sweep_sources()}{controls(vdd)}{front_end("n", "nikso_comp", "nikso_gain", "nikso_bias")}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{control}
.endc
.end
"""


def trim_window_deck(vdd, code, shift=0.0):
    """Window of the nominal front end at the default code and one trim code."""
    return f"""NIKSO front-end window at trim code {code}
{sweep_sources()}{controls(vdd, code, DEFAULT_CODE)}{front_end("n", trim_comparator(code), "nikso_gain", "nikso_bias")}
{FOLD_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{sweep(trim_name(DEFAULT_CODE, code), "n", WINDOW_STEP, CM, shifted((CM - SPAN, CM + SPAN), WINDOW_STEP, shift))}
.endc
.end
"""


def noise_deck(vdd):
    """Noise of the nominal front end at code 0 at the sampler inputs, and its gain."""
    sources = (f"vsp sp 0 dc {CM} ac 0.5\n"
               f"vsn sn 0 dc {CM} ac -0.5\n")
    return f"""NIKSO front-end noise at code 0
{sources}{controls(vdd)}{front_end("n", TRIM_ZERO, "nikso_gain", "nikso_bias")}
.options sparse
.control
op
ac dec 20 1meg 100g
let gain_pad = mag((v(samppn) - v(sampnn)) / (v(padpn) - v(padnn)))
let gain_dc = gain_pad[0]
echo "front_end_gain_code0 = $&gain_dc"
noise v(samppn, sampnn) vsp dec 20 1meg 100g
setplot noise2
let out_uv = 1e6 * onoise_total
echo "output_noise_uv_rms = $&out_uv"
.endc
.end
"""


# IDLE LINE WITH CLOCKED SAMPLERS

def noise_pwl(count, rms, seed):
    """Seeded Gaussian samples whose straight-line joins have the given rms.

    A line between independent samples has two thirds of their mean square, so the samples
    are drawn 1.5 times larger in variance.
    """
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, rms * np.sqrt(1.5), count)


def idle_deck(vdd, stop):
    count = int(stop / IDLE_NOISE_STEP) + 2
    noise = noise_pwl(count, IDLE_NOISE, IDLE_SEED)
    # The bench sources see 50 ohm into 50 ohm, so each carries the pad's full differential.
    # The pads sit 20 mV apart while the supply and bias come up and return to common mode
    # before the count, so the comparator starts latched. From its balanced operating point a
    # clocked sampler starts metastable and the transient stops.
    times = np.arange(count) * IDLE_NOISE_STEP
    preset = IDLE_PRESET * np.clip((IDLE_PRESET_END - times) / 100e-12, 0.0, 1.0)
    plus = " ".join(f"{moment * 1e12:.6g}p {CM + value:.6f}"
                    for moment, value in zip(times, noise + preset))
    level0, level1 = hyst_levels(DEFAULT_CODE, vdd)
    text = f"""NIKSO front end on an idle line with clocked samplers
vdd vdd 0 pwl(0 0 100p {vdd})
ven en_src 0 {vdd}
ren en_src en 1k
vh0 hyst0_src 0 {level0}
rh0 hyst0_src hyst0 1k
vh1 hyst1_src 0 {level1}
rh1 hyst1_src hyst1 1k
"""
    for bit in range(8):
        text += f"vtc{bit} trimc{bit}_src 0 0\nrtc{bit} trimc{bit}_src trimc{bit} 1k\n"
    text += f"vsp sp 0 pwl({plus})\nbsn sn 0 v = {2 * CM:.6g} - v(sp)\n"
    text += front_end("n", TRIM_ZERO, "nikso_gain", "nikso_bias", samplers=False)
    guide = " ".join(f"{index * IDLE_START_STEP * 1e12:.6g}p 0"
                     for index in range(math.ceil(IDLE_START / IDLE_START_STEP) + 1))
    text += f"""
* START-UP STEP
* The supply ramp and the bias start need finer steps than the count. Every corner of this
* source is a breakpoint, so it holds the step to {IDLE_START_STEP * 1e12:g} ps until the count starts.
vguide guide 0 pwl({guide})
rguide guide 0 1k

* SAMPLER CLOCKS
* One bench phase at 8 GHz through 50 ohm drives CKDB through an inverter and CKD through a
* second one, so the data samplers fire half a period apart. Every source corner is a time
* step, so one clock source and one noise source keep the 2000 UI affordable.
vck0 ck0s 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
rck0 ck0s ck0 50
npdb ckdb ck0 vdd vdd pmos_lvt l=21n nfin=4 asej={{4*fin_area}} adej={{4*fin_area}} psej={{4*fin_perim}} pdej={{4*fin_perim}}
nndb ckdb ck0 0 0 nmos_lvt l=21n nfin=3 asej={{3*fin_area}} adej={{3*fin_area}} psej={{3*fin_perim}} pdej={{3*fin_perim}}
npd ckd ckdb vdd vdd pmos_lvt l=21n nfin=4 asej={{4*fin_area}} adej={{4*fin_area}} psej={{4*fin_perim}} pdej={{4*fin_perim}}
nnd ckd ckdb 0 0 nmos_lvt l=21n nfin=3 asej={{3*fin_area}} adej={{3*fin_area}} psej={{3*fin_perim}} pdej={{3*fin_perim}}
cwckdb ckdb 0 {{cw_sampler_clock*wire_scale}}
cwckd ckd 0 {{cw_sampler_clock*wire_scale}}
vckhold ckhold_src 0 {vdd}
rckhold ckhold_src ckhold 1k

* SAMPLERS AND THEIR FLOP LOAD
xsde samppn sampnn ckdb qde qbde 0 0 0 0 0 0 vdd 0 {SAMPLER_ZERO}
xsdo samppn sampnn ckd qdo qbdo 0 0 0 0 0 0 vdd 0 {SAMPLER_ZERO}
* both edge samplers held in reset
xsheld samppn sampnn ckhold qheld qbheld 0 0 0 0 0 0 vdd 0 {held_sampler(HELD_IDLE)}
"""
    for name in ("de", "do"):
        text += f"cq{name} q{name} 0 1f\ncqb{name} qb{name} 0 1f\n"
    return text + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {IDLE_PRINT} {stop:.4e} 0 {IDLE_STEP} uic
linearize v(qde) v(qdo) v(ckd) v(ckdb) v(samppn) v(sampnn)
wrdata idle.txt v(qde) v(qdo) v(ckd) v(ckdb) v(samppn) v(sampnn)
.endc
.end
"""


# RUNS

def run(name, text, folder, header_text, netlist_text):
    path = folder / f"{name}.sp"
    path.write_text(deck.compose(text, header_text, netlist_text))
    try:
        figures, _ = deck.run(path, folder)
    except deck.DeckError as exc:
        raise BenchError(str(exc)) from exc
    return figures


def table(path):
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{path.name}: {exc}") from exc
    if data.shape[1] != len(names):
        raise BenchError(f"{path.name}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def run_window(name, text_at, folder, header_text, netlist_text):
    """Run a deck that sweeps past folds, again on each moved grid while it stops, and return
    the CPU seconds of every try and the count of tries that stopped."""
    before = os.times()
    for stopped, shift in enumerate(GRID_SHIFTS):
        try:
            run(name, text_at(shift), folder, header_text, netlist_text)
            break
        except BenchError as exc:
            error = exc
    else:
        raise error
    after = os.times()
    return after.children_user + after.children_system - before.children_user - before.children_system, stopped


def trips(folder, prefix, tag):
    up = table(folder / f"{prefix}_up.txt")
    down = table(folder / f"{prefix}_down.txt")
    try:
        return window.trip_points(up[f"pad{tag}"], up[f"out{tag}"],
                                  down[f"pad{tag}"], down[f"out{tag}"])
    except (KeyError, window.WindowError) as exc:
        raise BenchError(f"front end {tag}, {prefix}: {exc}") from exc


def window_figures(folder, seeds, scan=False):
    """Widths and trip points in mV from the window deck's sweeps, and the spread of the seeds."""
    figures = {}
    spread = {code: [] for code in CODES}
    for cm, codes in window_runs(scan):
        for code in codes:
            rise, fall = trips(folder, window_prefix(code, cm), "n")
            width, _ = window.window(rise, fall, WINDOW_RESOLUTION)
            label = "width" if code == DEFAULT_CODE else f"width_code{code}"
            figures[f"{label}{cm_suffix(cm)}_mv"] = 1e3 * width
            figures[f"trip_up_code{code}{cm_suffix(cm)}_mv"] = 1e3 * rise
            figures[f"trip_down_code{code}{cm_suffix(cm)}_mv"] = 1e3 * fall
            if cm != CM:
                continue
            for seed in seeds:
                rise, fall = trips(folder, window_prefix(code, cm, seed), f"s{seed}")
                spread[code].append(window.window(rise, fall, WINDOW_RESOLUTION))
    if seeds:
        for code in CODES:
            widths = 1e3 * np.array([item[0] for item in spread[code]])
            centres = 1e3 * np.array([item[1] for item in spread[code]])
            figures[f"seed_width_min_code{code}_mv"] = widths.min()
            figures[f"seed_width_max_code{code}_mv"] = widths.max()
            figures[f"seed_width_sigma_code{code}_mv"] = widths.std(ddof=1)
            figures[f"seed_centre_sigma_code{code}_mv"] = centres.std(ddof=1)
            index = np.argmax(np.abs(centres))
            figures[f"seed_centre_worst_code{code}_mv"] = centres[index]
        figures["seeds"] = len(seeds)
    return figures


def bench(folder, header_text, netlist_text, vdd, seeds, idle=True, study=False, corner=None, scan=False):
    figures = {}
    cpu = 0.0
    retries = 0
    for stale in folder.glob("*.txt"):
        stale.unlink()

    # window at every code, nominal and seeds
    found = mismatch_cells.subcircuits(netlist_text)
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise BenchError("netlist lacks " + ", ".join(missing))
    netlist_text += reduced_cells(netlist_text)
    for seed in [None] + seeds:
        seed_text = "" if seed is None else mismatch_cells.seeded_cells(netlist_text, SEEDED, seed, f"_s{seed}")
        name = "window" if seed is None else f"window_s{seed}"
        seconds, stopped = run_window(f"{name}_coarse",
                                      lambda shift: window_deck(vdd, seed_text, seed, scan, shift=shift),
                                      folder, header_text, netlist_text)
        cpu += seconds
        retries += stopped
        limits = fine_limits(folder, seed, scan)
        seconds, stopped = run_window(name, lambda shift: window_deck(vdd, seed_text, seed, scan, limits, shift),
                                      folder, header_text, netlist_text)
        cpu += seconds
        retries += stopped
    figures["cpu_window_seconds"] = cpu
    figures.update(window_figures(folder, seeds, scan))

    if study or scan:
        figures["window_retries"] = retries
        figures["cpu_seconds"] = cpu
        return figures

    # trim at code 0
    result = run("trim", trim_deck(vdd), folder, header_text, netlist_text)
    cpu += result["_cpu_seconds"]
    trim_cpu = result["_cpu_seconds"]
    centre = {}
    for code in TRIM_CODES:
        rise, fall = trips(folder, trim_name(0, code), "n")
        centre[code] = 0.5 * (rise + fall)
    figures["trim_step_mv"] = 1e3 * (centre[127] - centre[-127]) / 254
    figures["trim_lsb_mv"] = 1e3 * (centre[1] - centre[-1]) / 2
    figures["trim_carry_mv"] = 1e3 * min(centre[64] - centre[63], centre[-63] - centre[-64])
    figures["trim_range_low_mv"] = 1e3 * (centre[-127] - centre[0])
    figures["trim_range_high_mv"] = 1e3 * (centre[127] - centre[0])

    # window at the default code with the trim
    rise = figures[f"trip_up_code{DEFAULT_CODE}_mv"]
    fall = figures[f"trip_down_code{DEFAULT_CODE}_mv"]
    for code in TRIM_CODES_WINDOW:
        seconds, stopped = run_window(f"window_{trim_name(DEFAULT_CODE, code)}",
                                      lambda shift: trim_window_deck(vdd, code, shift),
                                      folder, header_text, netlist_text)
        cpu += seconds
        trim_cpu += seconds
        retries += stopped
        trip_up, trip_down = trips(folder, trim_name(DEFAULT_CODE, code), "n")
        centre[code] = 0.5 * (trip_up + trip_down)
        figures[f"width_trim{code:+d}_mv"] = 1e3 * (trip_up - trip_down)
    figures["cpu_trim_seconds"] = trim_cpu
    figures["trim_step_code2_mv"] = (1e3 * centre[64] - 0.5 * (rise + fall)) / 64

    # noise at code 0
    result = run("noise", noise_deck(vdd), folder, header_text, netlist_text)
    cpu += result["_cpu_seconds"]
    for name in ("front_end_gain_code0", "output_noise_uv_rms"):
        if name not in result:
            raise BenchError(f"the noise deck printed no {name}")
    figures["front_end_gain_code0"] = result["front_end_gain_code0"]
    figures["output_noise_uv_rms"] = result["output_noise_uv_rms"]
    figures["input_noise_uv_rms"] = result["output_noise_uv_rms"] / result["front_end_gain_code0"]

    # idle line at the default code
    if idle:
        stop = IDLE_START + IDLE_UI * UI + PERIOD
        result = run("idle", idle_deck(vdd, stop), folder, header_text, netlist_text)
        cpu += result["_cpu_seconds"]
        figures["cpu_idle_seconds"] = result["_cpu_seconds"]
        data = table(folder / "idle.txt")
        time = data["time"]
        counts = 0
        total = 0
        held = np.inf
        difference = data["v(samppn)"] - data["v(sampnn)"]
        for q, clock in (("v(qde)", "v(ckdb)"), ("v(qdo)", "v(ckd)")):
            try:
                samples = window.decisions(time, data[q], data[clock], vdd / 2, IDLE_START)
                edges = window.falling_edges(time, data[clock], vdd / 2)
            except window.WindowError as exc:
                raise BenchError(f"idle line, {q}: {exc}") from exc
            samples = samples[:IDLE_UI // 2]
            if samples.size < IDLE_UI // 2:
                raise BenchError(f"only {samples.size} decisions of {q}")
            counts += window.toggles(samples)
            total += samples.size
            edges = edges[edges > IDLE_START]
            held = min(held, float(np.min(np.abs(np.interp(edges, time, difference)))))
        figures["idle_toggles"] = counts
        figures["idle_decisions"] = total
        figures["idle_sampler_input_min_mv"] = 1e3 * held
    figures["window_retries"] = retries
    figures["cpu_seconds"] = cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds of the window study")
    parser.add_argument("--no-idle", action="store_true", help="skip the idle-line run")
    parser.add_argument("--study", action="store_true", help="window at every code over the seeds only")
    parser.add_argument("--scan", action="store_true",
                        help="windows at codes 0 and 2 only, over 0.35 to 0.55 V of common mode")
    parser.add_argument("--out", default=None, help="run folder (default build/hysteresis/CORNER)")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "hysteresis" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header_text, netlist_text, vdd = deck.bench_inputs(args.corner, cells=CELLS)
    try:
        figures = bench(folder, header_text, netlist_text, vdd, list(range(1, args.seeds + 1)),
                        idle=not args.no_idle, study=args.study, corner=args.corner, scan=args.scan)
    except (BenchError, mismatch_cells.MismatchError, held_cells.HeldError) as exc:
        print(f"hysteresis: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
