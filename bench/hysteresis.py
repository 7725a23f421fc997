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
SPAN = 0.035                  # pad differential reached by the sweep, each way
RAMP = 100e-9                 # 0.7 mV/ns; 2.8 mV/ns read 1.5 mV wider at ss_hot
# Only the trips need the slow rate. A sweep runs FAST_RATE times faster outside SLOW_SPAN
# either side of the window's expected centre, and a trip nearer than SLOW_MARGIN to a fast
# stretch sends its deck back to one slow ramp over the whole span.
SLOW_SPAN = 17e-3
SLOW_MARGIN = 3e-3
FAST_RATE = 10
TRAN_STEP = 20e-12            # 60 ps stops at the latching edge
DC_STEP = 0.5e-3
WINDOW_RESOLUTION = 1e-6      # a thousandth of the DC step, far below any window of a code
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


def slow_region(centre):
    """Source levels between which a sweep about this centre runs slowly; all of it without one."""
    if centre is None:
        return -SPAN, SPAN
    return max(-SPAN, centre - SLOW_SPAN), min(SPAN, centre + SLOW_SPAN)


def ramp(centre=None):
    """(time, source level) corners of one sweep up and back down, and the time it turns.

    Levels are the sweep source's offset from common mode, which the pads see scaled by rscale.
    """
    low, high = slow_region(centre)
    rate = 2 * SPAN / RAMP
    levels = list(dict.fromkeys((-SPAN, low, high, SPAN)))
    levels += levels[-2::-1]
    points = [(0.0, levels[0])]
    for level in levels[1:]:
        before = points[-1][1]
        slow = low <= min(before, level) and max(before, level) <= high
        points.append((points[-1][0] + abs(level - before) / (rate if slow else FAST_RATE * rate), level))
    return points, points[len(points) // 2][0]


def sweep_sources(centre=None):
    """The pads held apart by the source vsp about a 0.45 V common mode, swept up and down."""
    points, _ = ramp(centre)
    corners = " ".join(f"{0 if moment == 0 else f'{moment:.4e}'} {0.45 + level:.6g}" for moment, level in points)
    return (f"vsp sp 0 pwl({corners})\n"
            "bsn sn 0 v = 0.9 - v(sp)\n")


def inside_slow(trip_points, centre):
    """Whether every trip lies in the slow stretch of the sweep about centre, with margin.

    Trips and centre are in volts of the sweep source, which the pads see scaled by rscale.
    """
    if centre is None:
        return True
    low, high = slow_region(centre)
    return all((low == -SPAN or point >= low + SLOW_MARGIN) and (high == SPAN or point <= high - SLOW_MARGIN)
               for point in trip_points)


def sweep(prefix, tags, linear=False, centre=None):
    """Control lines for one sweep up and down, written per front end.

    A front end without hysteresis has one solution at every input, so a DC sweep gives its
    trip point. With hysteresis the sweep is a slow transient, which keeps the latched state.
    """
    vectors = " ".join(f"pad{tag} out{tag}" for tag in tags)
    lets = "\n".join(f"let pad{tag} = v(padp{tag}) - v(padn{tag})\n"
                     f"let out{tag} = v(sampp{tag}) - v(sampn{tag})" for tag in tags)
    if linear:
        low = 0.45 - SPAN
        high = 0.45 + SPAN
        return (f"dc vsp {low} {high} {DC_STEP}\n{lets}\nwrdata {prefix}_up.txt {vectors}\n"
                f"dc vsp {high} {low} {-DC_STEP}\n{lets}\nwrdata {prefix}_down.txt {vectors}\n")
    points, _ = ramp(centre)
    return (f"tran {TRAN_STEP:.3e} {points[-1][0]:.4e}\n{lets}\n"
            f"wrdata {prefix}_sweep.txt {vectors}\n")


def hyst_loop(vdd, tags, prefix, centre=None):
    """Control lines that sweep at every code."""
    text = ""
    for code in CODES:
        level0, level1 = hyst_levels(code, vdd)
        text += (f"alter vh0 dc = {level0}\nalter vh1 dc = {level1}\n"
                 + sweep(f"{prefix}{code}", tags, linear=code == 0, centre=centre))
    return text


def window_deck(vdd, seed_text, seeds, centre=None):
    tags = ["n"] + [f"s{seed}" for seed in seeds]
    body = sweep_sources(centre) + controls(vdd)
    body += front_end("n", TRIM_ZERO, "nikso_gain", "nikso_bias")
    for seed in seeds:
        body += front_end(f"s{seed}", f"nikso_comp_s{seed}", f"nikso_gain_s{seed}",
                          f"nikso_bias_s{seed}", samplers=False)
    return f"""NIKSO front-end hysteresis window at every code
{seed_text}
{body}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{hyst_loop(vdd, tags, "window_code", centre)}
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
        control += sweep(trim_name(0, code), ["n"], linear=True)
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


def trim_window_deck(vdd, code, centre=None):
    """Window of the nominal front end at the default code and one trim code."""
    return f"""NIKSO front-end window at trim code {code}
{sweep_sources(centre)}{controls(vdd, code, DEFAULT_CODE)}{front_end("n", trim_comparator(code), "nikso_gain", "nikso_bias")}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{sweep(trim_name(DEFAULT_CODE, code), ["n"], centre=centre)}
.endc
.end
"""


def noise_deck(vdd):
    """Noise of the nominal front end at code 0 at the sampler inputs, and its gain."""
    sources = ("vsp sp 0 dc 0.45 ac 0.5\n"
               "vsn sn 0 dc 0.45 ac -0.5\n")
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
    plus = " ".join(f"{moment * 1e12:.6g}p {0.45 + value:.6f}"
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
    text += f"vsp sp 0 pwl({plus})\nbsn sn 0 v = 0.9 - v(sp)\n"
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
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise BenchError(f"{path.name}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def pad_gain(folder, prefix, tag):
    """Pad differential for each volt of the sweep source, from the ends of one sweep."""
    name = f"{prefix}_sweep.txt" if (folder / f"{prefix}_sweep.txt").exists() else f"{prefix}_up.txt"
    pad = table(folder / name)[f"pad{tag}"]
    return float(np.max(np.abs(pad))) / SPAN


def trips(folder, prefix, tag, centre=None):
    if (folder / f"{prefix}_sweep.txt").exists():
        data = table(folder / f"{prefix}_sweep.txt")
        _, turn = ramp(centre)
        rising = data["time"] <= turn
        falling = data["time"] >= turn
        up = {key: value[rising] for key, value in data.items()}
        down = {key: value[falling] for key, value in data.items()}
    else:
        up = table(folder / f"{prefix}_up.txt")
        down = table(folder / f"{prefix}_down.txt")
    try:
        return window.trip_points(up[f"pad{tag}"], up[f"out{tag}"],
                                  down[f"pad{tag}"], down[f"out{tag}"])
    except (KeyError, window.WindowError) as exc:
        raise BenchError(f"front end {tag}, {prefix}: {exc}") from exc


def bench(folder, header_text, netlist_text, vdd, seeds, idle=True, study=False, corner=None):
    figures = {}
    cpu = 0.0
    for stale in folder.glob("*.txt"):
        stale.unlink()

    # window at every code, nominal and seeds
    found = mismatch_cells.subcircuits(netlist_text)
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise BenchError("netlist lacks " + ", ".join(missing))
    netlist_text += reduced_cells(netlist_text)
    seed_text = "".join(mismatch_cells.seeded_cells(netlist_text, SEEDED, seed, f"_s{seed}")
                        for seed in seeds)
    # A study's seeds spread their windows, so they sweep slowly over the whole span.
    centre = None if seeds else 0.0
    while True:
        result = run("window", window_deck(vdd, seed_text, seeds, centre), folder, header_text, netlist_text)
        cpu += result["_cpu_seconds"]
        found = {code: trips(folder, f"window_code{code}", "n", centre) for code in CODES}
        gain = pad_gain(folder, f"window_code{DEFAULT_CODE}", "n")
        if inside_slow([point / gain for code in CODES[1:] for point in found[code]], centre):
            break
        centre = None
    figures["cpu_window_seconds"] = cpu
    spread = {code: [] for code in CODES}
    for code in CODES:
        rise, fall = found[code]
        width, _ = window.window(rise, fall, WINDOW_RESOLUTION)
        label = "width_mv" if code == DEFAULT_CODE else f"width_code{code}_mv"
        figures[label] = 1e3 * width
        figures[f"trip_up_code{code}_mv"] = 1e3 * rise
        figures[f"trip_down_code{code}_mv"] = 1e3 * fall
        for seed in seeds:
            rise, fall = trips(folder, f"window_code{code}", f"s{seed}", centre)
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

    if study:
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

    # window at the default code with the trim, about where the code-0 trim moves it
    rise = figures[f"trip_up_code{DEFAULT_CODE}_mv"]
    fall = figures[f"trip_down_code{DEFAULT_CODE}_mv"]
    gain = pad_gain(folder, trim_name(0, 0), "n")
    for code in TRIM_CODES_WINDOW:
        expected = (0.5e-3 * (rise + fall) + centre[code] - centre[0]) / gain
        while True:
            result = run(f"window_{trim_name(DEFAULT_CODE, code)}", trim_window_deck(vdd, code, expected),
                         folder, header_text, netlist_text)
            cpu += result["_cpu_seconds"]
            trim_cpu += result["_cpu_seconds"]
            trip_up, trip_down = trips(folder, trim_name(DEFAULT_CODE, code), "n", expected)
            if inside_slow([trip_up / gain, trip_down / gain], expected):
                break
            expected = None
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
    figures["cpu_seconds"] = cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds of the window study")
    parser.add_argument("--no-idle", action="store_true", help="skip the idle-line run")
    parser.add_argument("--study", action="store_true", help="window at every code over the seeds only")
    parser.add_argument("--out", default=None, help="run folder (default build/hysteresis/CORNER)")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "hysteresis" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header_text, netlist_text, vdd = deck.bench_inputs(args.corner, cells=CELLS)
    try:
        figures = bench(folder, header_text, netlist_text, vdd, list(range(1, args.seeds + 1)),
                        idle=not args.no_idle, study=args.study, corner=args.corner)
    except (BenchError, mismatch_cells.MismatchError, held_cells.HeldError) as exc:
        print(f"hysteresis: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
