#!/usr/bin/env python3
"""PRBS7 at 16 Gb/s from the bench driver through the channel into the whole slice."""

import argparse
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import interpolator_code  # noqa: E402
import measure  # noqa: E402
import pd_votes  # noqa: E402
import stimulus  # noqa: E402

ROOT = deck.ROOT
UI = 62.5e-12
PERIOD = 2 * UI
BIT_RATE = 1 / UI
DATA_START = 1.5e-9           # line idles while the clocks start and the divider leaves reset
RESET_RELEASE = 1.0e-9        # CKE has run for seven periods by then
LANE_BITS_MIN = 254
PD_STEP = 16                  # codes late, then early, after the compared words
PD_WORDS = 8                  # CK2G words at each stepped code
PD_SETTLE_WORDS = 2           # words after a step that the votes leave out
CODE_LEAD = 0.1e-9            # a stepped code is applied this long before a CK2G slot
FIRST_WORD_UI = 16
# The first half of a word leaves the slice on one CK2G edge, and nikso_des2 moves the word
# out on the CK1G edge two CK2G edges later (tests/test_rtl_des2.py holds that order).
RTL_CYCLES_NS = 2 * 0.5
STEP = 2e-12                  # largest time step of both transients
HALF = 0                      # level of the slice's HALF pin, 1 in the half-speed lane
BENCH_MODELS = ["driver.sp", "channel.sp", "pads.sp", "clocks.sp", "sources.sp"]
CLOCK_PINS = ["ck0", "ck90", "ck180", "ck270"]
# bias cell nodes in its own operating-point deck and in the lane
BIAS_NODES = {"iref": "iref", "nbias": "xrx.nbias", "pbias": "xrx.pbias", "xbias.src": "xrx.xbias.src"}
BIAS_LINE = re.compile(r"^\s*v\(([\w.]+)\)\s*=\s*([-+0-9.eE]+)\s*$")
# output-register D inputs of the four deserialisers, captured on the CK2G rising edge
CAPTURE_NETS = [f"xrx.{instance}.s{stage}" for instance in ("xdde", "xdee", "xddo", "xdeo")
                for stage in range(1, 5)]
SAVED = ["padp", "padn", "xrx.sampp", "xrx.sampn", "xrx.ckd", "xrx.ckdb", "xrx.cke",
         "xrx.ckeb", "ck2g", "xrx.nbias", "xrx.pbias"] + [
             f"{stream}{bit}" for stream in ("de", "do", "ee", "eo") for bit in range(4)] + CAPTURE_NETS


class LaneError(RuntimeError):
    pass


def half_speed():
    """8 Gb/s on 4 GHz bench clocks with HALF high."""
    global UI, PERIOD, BIT_RATE, HALF, RTL_CYCLES_NS
    UI, PERIOD, HALF = 2 * UI, 2 * PERIOD, 1
    BIT_RATE = 1 / UI
    RTL_CYCLES_NS = 2 * 4 * PERIOD * 1e9


# CODE MAPPING

def code_bits(code):
    """Thermometer weight and quadrant bits of an interpolator code."""
    try:
        return interpolator_code.code_bits(code)
    except interpolator_code.CodeError as exc:
        raise LaneError(str(exc)) from exc


# DECK TEXT

def level(name, node, value, delay=0.0):
    """A control input through the bench's source impedance, at its level from t = 0 unless
    it steps there after delay."""
    if delay == 0:
        return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {node} 1k\n"
    return f"X{name} {node} bench_level level={value} delay={delay:.4e}\n"


def stepping(name, node, steps):
    """A control input that steps between levels at given times, through 1 kohm."""
    points = " ".join(f"{moment:.4e} {value}" for moment, value in steps)
    return f"V{name} {name}_src 0 PWL({points})\nR{name} {name}_src {node} 1k\n"


def controls(code_schedule, vdd, trims=None, hysteresis=2):
    """Static controls of the slice and the interpolator code as (time, code) steps.

    trims holds signed trims as the logic prints them: trimc (-127 to 127, driven as sign and
    magnitude with TRIMC7 the sign) and trim_de, trim_do, trim_ee, trim_eo (-32 to 31, driven
    as two's complement).
    """
    trims = trims or {}
    lines = [level("en", "en", vdd),
             level("rstb", "rstb", vdd, RESET_RELEASE),
             level("half", "half", vdd if HALF else 0),
             level("hyst0", "hyst0", vdd if hysteresis & 1 else 0),
             level("hyst1", "hyst1", vdd if hysteresis & 2 else 0)]
    signed = int(trims.get("trimc", 0))
    if not -127 <= signed <= 127:
        raise LaneError(f"comparator trim {signed} out of range")
    trimc = abs(signed) | (0x80 if signed < 0 else 0)
    for bit in range(8):
        lines.append(level(f"trimc{bit}", f"trimc{bit}", vdd if trimc >> bit & 1 else 0))
    for stream in ("de", "do", "ee", "eo"):
        value = int(trims.get(f"trim_{stream}", 0))
        if not -32 <= value <= 31:
            raise LaneError(f"sampler trim {stream} {value} out of range")
        value &= 0x3F
        for bit in range(6):
            lines.append(level(f"trim{stream}{bit}", f"trim{stream}{bit}",
                               vdd if value >> bit & 1 else 0))
    for index in range(34):
        node = f"piw{index}" if index < 32 else f"pis{index - 32}"
        steps = []
        for start, code in code_schedule:
            weight, s0, s1 = code_bits(code)
            value = vdd * (weight[index] if index < 32 else (s0 if index == 32 else s1))
            if not steps:
                steps.append((0.0, value))
            elif steps[-1][1] != value:
                steps += [(start, steps[-1][1]), (start + 10e-12, value)]
        if len(steps) == 1:
            lines.append(level(node, node, steps[0][1]))
        else:
            lines.append(stepping(node, node, steps))
    return "".join(lines)


def initial_conditions(vdd, bias):
    """VDD, EN and the bias cell's nodes at their operating point for a run from t = 0.

    Each is set with the others, so that a capacitor between two of them (the PBIAS
    decoupling to VDD) starts at its operating voltage.
    """
    values = {"vdd": vdd, "en": vdd}
    for node, lane_node in BIAS_NODES.items():
        if node not in bias:
            raise LaneError(f"no operating point for the bias node {node}")
        values[lane_node] = bias[node]
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def top_instance():
    ports = ["padp", "padn", "ck0", "ck90", "ck180", "ck270", "iref", "rstb", "en", "half",
             "hyst0", "hyst1"] + [f"trimc{bit}" for bit in range(8)]
    for stream in ("de", "do", "ee", "eo"):
        ports += [f"trim{stream}{bit}" for bit in range(6)]
    ports += [f"piw{index}" for index in range(32)] + ["pis0", "pis1"]
    for stream in ("de", "do", "ee", "eo"):
        ports += [f"{stream}{bit}" for bit in range(4)]
    ports += ["ck2g", "vdd", "0"]
    lines, line = [], "xrx"
    for port in ports:
        if len(line) > 88:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line + " nikso_rx")
    return "\n".join(lines) + "\n"


def bench_text(bits, code_schedule, stop, step, vdd, bias, trims=None):
    includes = "".join(f".include $ROOT/bench/models/{name}\n" for name in BENCH_MODELS)
    includes += ".include $ROOT/spice/nikso_rx.sp\n"
    data = stimulus.pwl_source("vdata", "data", "0", [int(bit) for bit in bits], UI, 15e-12, 0.0, 1.0,
                               start=DATA_START)
    outputs = "".join(f"cout{stream}{bit} {stream}{bit} 0 1f\n" for stream in ("de", "do", "ee", "eo")
                      for bit in range(4))
    saved = " ".join(f"v({name})" for name in SAVED)
    currents = " ".join(f"i(vi{pin})" for pin in CLOCK_PINS) + " i(vdd)"
    ammeters = "".join(f"vi{pin} {pin}_src {pin} 0\n" for pin in CLOCK_PINS)
    clock_period = f" period={PERIOD * 1e12:g}p" if HALF else ""
    rate = "8 Gb/s with HALF high" if HALF else "16 Gb/s"
    return f"""NIKSO lane: PRBS7 at {rate} through the package channel
{includes}
* SUPPLY AND REFERENCES
* VDD and the bias lines start at their operating point, every other node at 0 V. The
* dynamic flops leave the whole slice without a unique operating point, so the clocks,
* the code register and the divider start from 0 V with RSTB low.
vdd vdd 0 {vdd}
xclocks ck0_src ck90_src ck180_src ck270_src bench_clocks{clock_period}
{ammeters}xiref iref bench_iref initial=20u
{initial_conditions(vdd, bias)}

* FAR END, CHANNEL AND PADS
{data}vidle idle 0 PWL(0 1 {DATA_START - 20e-12:.4e} 1 {DATA_START - 10e-12:.4e} 0)
xdriver data idle txp txn bench_driver
xchannel txp txn padp padn bench_channel
xpads padp padn bench_pad

* SLICE
{controls(code_schedule, vdd, trims)}
{top_instance()}
cck2g ck2g 0 1f
{outputs}
.options method=gear klu
.save {saved} {currents}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step:.3e} {stop:.4e} 0 {step:.3e} uic
wrdata waves.txt {saved} {currents}
.endc
.end
"""


# SIMULATION

def bias_text(vdd):
    return f"""NIKSO bias cell at its operating point
.include $ROOT/bench/models/sources.sp
xbias iref en nbias pbias vdd 0 nikso_bias
xiref iref bench_iref initial=20u
vdd vdd 0 {vdd}
ven en 0 {vdd}
.control
op
print {" ".join(f"v({node})" for node in BIAS_NODES)}
.endc
.end
"""


def read_bias(text):
    """Bias node voltages from the operating point's print lines; every node must be there."""
    found = {}
    for line in text.splitlines():
        match = BIAS_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [node for node in BIAS_NODES if node not in found]
    if missing:
        raise LaneError(f"the bias operating point printed no {', '.join(missing)}")
    return {node: found[node] for node in BIAS_NODES}


def bias_point(folder, header_text, netlist_text, vdd):
    """Operating point of the bias cell alone, at the lane's reference current and EN high.

    Its loads are gates, so the lines settle at the same voltages in the whole slice.
    """
    path = folder / "bias.sp"
    path.write_text(deck.compose(bias_text(vdd), header_text, netlist_text))
    try:
        _, text = deck.run(path, folder)
    except deck.DeckError as exc:
        raise LaneError(str(exc)) from exc
    return read_bias(text)


def run_deck(name, text, folder, header_text, netlist_text, stop, reuse=False):
    path = folder / f"{name}.sp"
    saved = folder / f"{name}.waves.npz"
    if reuse and saved.exists():
        data = dict(np.load(saved))
        return data, float(data.pop("cpu_seconds", float("nan")))
    path.write_text(deck.compose(text, header_text, netlist_text))
    try:
        figures, _ = deck.run(path, folder)
    except deck.DeckError as exc:
        raise LaneError(str(exc)) from exc
    waves = folder / "waves.txt"
    if not waves.exists():
        raise LaneError(f"{name}: ngspice wrote no waveforms, see {folder}")
    with open(waves) as handle:
        names = handle.readline().split()
    table = np.loadtxt(waves, skiprows=1)
    # raw time points: keep the last of any repeated time at a breakpoint
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    table = table[keep]
    np.savez_compressed(saved, cpu_seconds=figures["_cpu_seconds"],
                        **{column: table[:, index] for index, column in enumerate(names)})
    waves.unlink()
    data = {column: table[:, index] for index, column in enumerate(names)}
    if "time" not in data:
        raise LaneError(f"{name}: no time column in the waveforms")
    if data["time"][-1] < stop - 2e-12:
        raise LaneError(f"{name}: the transient stopped at {data['time'][-1] * 1e9:.3f} ns "
                        f"of {stop * 1e9:.3f} ns")
    return data, figures["_cpu_seconds"]


def vector(data, name):
    key = name if name.startswith("i(") else f"v({name})"
    if key not in data:
        raise LaneError(f"vector {key} missing from the waveforms")
    return data[key]


def fire_times(data, net, vdd, direction):
    """Crossings of a sampler clock through VDD/2 in one direction."""
    times, sense = measure.crossings(data["time"], vector(data, net), vdd / 2)
    return times[sense == direction]


def clock_start(data, net, vdd, period):
    """First rising edge from which the clock keeps its period within 10%."""
    edges = fire_times(data, net, vdd, 1)
    steady = np.abs(np.diff(edges) - period) < 0.1 * period
    for index in range(steady.size - 3):
        if steady[index:index + 4].all():
            return float(edges[index])
    raise LaneError(f"clock {net} never settled to a {period * 1e12:.0f} ps period")


def check_start(data, vdd, code_loads=()):
    """The recovered clocks run before the divider leaves reset, and CK2G keeps its period.

    code_loads are the times at which a new code waits on the bus. The CK2G period that follows
    the edge loading it carries the code's phase step, so it is left out of the period check.
    """
    started = clock_start(data, "xrx.cke", vdd, PERIOD)
    if started + 2 * PERIOD > RESET_RELEASE:
        raise LaneError(f"CKE started at {started * 1e9:.2f} ns, too late for the divider reset "
                        f"released at {RESET_RELEASE * 1e9:.2f} ns")
    words = clock_start(data, "ck2g", vdd, 4 * PERIOD)
    edges = fire_times(data, "ck2g", vdd, 1)
    steady = edges[edges >= words]
    stepped = [steady[steady > moment][0] for moment in code_loads if np.any(steady > moment)]
    keep = ~np.isin(steady[:-1], stepped)
    later = np.diff(steady)[keep]
    if later.size and np.abs(later - 4 * PERIOD).max() > 0.05 * 4 * PERIOD:
        raise LaneError("CK2G lost its period after start-up")
    return started, words


# LANE FIGURES

def word_bits(data, vdd, edges, stream):
    """Output register contents of one stream read half a word after each CK2G edge."""
    words = []
    for edge in edges:
        sample_time = edge + 2 * PERIOD
        words.append([int(np.interp(sample_time, data["time"], vector(data, f"{stream}{bit}")) > vdd / 2)
                      for bit in range(4)])
    return np.array(words, dtype=np.int8)


def output_delay(data, vdd, edges):
    """Median CK2G-to-output delay of the deserialiser outputs."""
    delays = []
    for stream in ("de", "do"):
        for bit in range(4):
            times, _ = measure.crossings(data["time"], vector(data, f"{stream}{bit}"), vdd / 2)
            for moment in times:
                before = edges[edges < moment]
                if before.size:
                    delays.append(moment - before[-1])
    if not delays:
        raise LaneError("the deserialiser outputs never moved")
    return float(np.median(delays))


def count_devices(netlist_text, top="nikso_rx", rx_text=None):
    """Transistors in the slice, counted through its hierarchy."""
    if rx_text is None:
        rx_text = (ROOT / "spice" / "nikso_rx.sp").read_text()
    cells, current = {}, None
    joined = re.sub(r"\n\+", " ", netlist_text + "\n" + rx_text)
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {"devices": 0, "children": []}
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("n"):
            cells[current]["devices"] += 1
        elif current and head.startswith("x"):
            cells[current]["children"].append(words[-1].lower())

    def total(name):
        if name not in cells:
            raise LaneError(f"cell {name} not found for the device count")
        return cells[name]["devices"] + sum(total(child) for child in cells[name]["children"])

    return total(top)


def lane_stop(delay, bits_wanted):
    """End of the compared part of the lane transient for at least bits_wanted bits.

    Words are read from 16 UI after the first bit reaches the samplers, with one spare word
    for the CK2G phase and one more CK2G period so the last word has settled when it is read.
    """
    words = -(-bits_wanted // 8) + 1
    return DATA_START + delay + (FIRST_WORD_UI + 8 * words + 8) * UI


def code_schedule(code, compare_end, step=PD_STEP, words=PD_WORDS):
    """The trained code, then step codes late and step codes early after the compared words.

    The run stops once the last early word has been read, half a word after its CK2G edge.
    """
    late_start = compare_end - CODE_LEAD
    early_start = late_start + words * 4 * PERIOD
    schedule = [(0.0, interpolator_code.check(code)),
                (late_start, (code + step) % 128),
                (early_start, (code - step) % 128)]
    return schedule, early_start + words * 4 * PERIOD + CODE_LEAD - 2 * PERIOD


def ck1g_words(streams):
    """CK1G data and edge words from pairs of CK2G words, data bit 0 first in time.

    Edge bit j samples the boundary just ahead of data bit j: EO_i ahead of DE_i and EE_i
    ahead of DO_i.
    """
    pairs = streams["de"].shape[0] // 2
    data_words, edge_words = [], []
    for pair in range(pairs):
        data_value = edge_value = 0
        for half in range(2):
            row = 2 * pair + half
            for bit in range(4):
                position = 8 * half + 2 * bit
                data_value |= int(streams["de"][row, bit]) << position
                data_value |= int(streams["do"][row, bit]) << (position + 1)
                edge_value |= int(streams["eo"][row, bit]) << position
                edge_value |= int(streams["ee"][row, bit]) << (position + 1)
        data_words.append(data_value)
        edge_words.append(edge_value)
    return data_words, edge_words


def wrong_votes(late_counts, early_counts):
    """Votes of the wrong sign: early votes with the code late, late votes with it early.

    Each argument is a list of (votes_late, votes_early) a word. The vote tool leaves out the
    first bit of each run, which has no data bit ahead of it.
    """
    if len(late_counts) < 2 or len(early_counts) < 2:
        raise LaneError("too few words at a stepped code for the phase detector")
    late_phase = np.array(late_counts)
    early_phase = np.array(early_counts)
    return {"pd_wrong_votes": int(late_phase[:, 1].sum() + early_phase[:, 0].sum()),
            "pd_right_votes": int(late_phase[:, 0].sum() + early_phase[:, 1].sum())}


def phase_detector(data, vdd, ck2g_edges, schedule, stop, folder):
    """Votes on the words with the code stepped late, then early."""
    late_start, early_start = schedule[1][0], schedule[2][0]
    settle = PD_SETTLE_WORDS * 4 * PERIOD
    counts = []
    for begin, end in ((late_start + settle, early_start), (early_start + settle, stop)):
        stepped = ck2g_edges[(ck2g_edges > begin) & (ck2g_edges + 2 * PERIOD < end)]
        stepped_streams = {name: word_bits(data, vdd, stepped, name) for name in ("de", "do", "ee", "eo")}
        data_words, edge_words = ck1g_words(stepped_streams)
        try:
            counts.append(pd_votes.count_votes(data_words, edge_words, folder / "pd"))
        except pd_votes.VotesError as exc:
            raise LaneError(str(exc)) from exc
    return wrong_votes(*counts)


def lane(folder, header_text, netlist_text, vdd, bits_wanted, corner, codes, plot=None,
         reuse=False, step=STEP, delay_bound=0.6e-9):
    """The transistor lane at the codes that the logic trained on the model.

    codes holds the interpolator code (code) and the trim buses (see controls). The compared
    part is planned with delay_bound for the pad-to-sampler delay, which the run then measures.
    """
    figures = {"pi_code": int(codes["code"])}
    cpu_start = clock.process_time()

    compare_end = lane_stop(delay_bound, bits_wanted)
    if HALF:
        # the phase detector's steps are taken at full speed only
        schedule, stop = [(0.0, interpolator_code.check(int(codes["code"])))], compare_end
    else:
        schedule, stop = code_schedule(int(codes["code"]), compare_end)
    bits = np.array(stimulus.prbs7(int((stop - DATA_START) / UI) + 2))
    operating = bias_point(folder, header_text, netlist_text, vdd)
    data, cpu = run_deck("lane", bench_text(bits, schedule, stop, step, vdd, operating, codes),
                         folder, header_text, netlist_text, stop, reuse)
    time = data["time"]
    figures["lane_cpu_seconds"] = cpu
    # the register holds code 0 until the first CK2G edge after the reset
    clock_started, words_started = check_start(data, vdd, [RESET_RELEASE] +
                                               [moment for moment, _ in schedule[1:]])
    figures["clock_start_ns"] = clock_started * 1e9
    ck2g_rises = fire_times(data, "ck2g", vdd, 1)
    released = ck2g_rises[ck2g_rises > RESET_RELEASE]
    if released.size == 0:
        raise LaneError("CK2G never rose after the divider reset was released")
    figures["ck2g_after_reset_ns"] = (released[0] - RESET_RELEASE) * 1e9
    sampler = vector(data, "xrx.sampp") - vector(data, "xrx.sampn")
    delay = measure.find_delay(time, sampler, bits[:64], UI, DATA_START, 1.5e-9)
    if delay > delay_bound:
        raise LaneError(f"pad-to-sampler delay {delay * 1e12:.0f} ps is past the planned "
                        f"{delay_bound * 1e12:.0f} ps")

    # received words
    ck2g_edges = measure.word_capture_times(time, vector(data, "ck2g"), vdd / 2)
    first_word = max(DATA_START + delay + FIRST_WORD_UI * UI, words_started + 4 * PERIOD)
    edges = ck2g_edges[(ck2g_edges > first_word) & (ck2g_edges + 4 * PERIOD < compare_end)]
    if edges.size < 4:
        raise LaneError("too few word clock edges after start-up")
    streams = {name: word_bits(data, vdd, edges, name) for name in ("de", "do", "ee", "eo")}
    # DE and DO enter their shift registers on the same CKD edge, so each pair starts with DE
    received = measure.serialise(streams["de"].ravel(), streams["do"].ravel())
    result = measure.compare_bits(bits, received)
    figures["bit_errors"] = result["bit_errors"]
    figures["bits_compared"] = result["bits_compared"]
    # EO bit i samples the boundary ahead of DE bit i, so the first edge sample has no data pair
    edge_samples = measure.serialise(streams["eo"].ravel(), streams["ee"].ravel())[1:]
    sent = bits[result["lag"]:result["lag"] + received.size]
    activity = measure.edge_check(sent, edge_samples)
    figures.update(activity)
    for name in ("ee", "eo"):
        toggles = int(np.count_nonzero(np.diff(streams[name].ravel())))
        figures[f"{name}_toggles"] = toggles
        if toggles == 0:
            raise LaneError(f"edge stream {name.upper()} never toggled")

    if not HALF:
        figures.update(phase_detector(data, vdd, ck2g_edges, schedule, stop, folder))

    # eye and edge bias at the data-sampler inputs, trained code
    last_bit = int((compare_end - DATA_START - delay) / UI) - 1
    result_eye = measure.eye(time, sampler, bits, UI, DATA_START + delay, 16, last_bit)
    figures["eye_height_mv"] = result_eye["eye_height"] * 1e3
    figures["eye_width_ui"] = result_eye["eye_width_ui"]
    figures["eye_last_bit"] = last_bit
    figures["pad_to_sampler_ns"] = delay * 1e9
    bias, _ = measure.edge_bias(time, sampler, UI, DATA_START + delay, result_eye["eye_centre_ui"],
                                DATA_START + delay + 16 * UI, DATA_START + delay + last_bit * UI)
    figures["edge_bias_ui"] = bias
    # DE fires as CKDB falls and DO as CKD falls
    for name, net in (("sampling_offset_ui", "xrx.ckdb"), ("sampling_offset_do_ui", "xrx.ckd")):
        fires = fire_times(data, net, vdd, -1)
        fires = fires[(fires > DATA_START + delay + 16 * UI) & (fires < DATA_START + delay + last_bit * UI)]
        if fires.size == 0:
            raise LaneError(f"sampler clock {net} did not run during the pattern")
        figures[name] = measure.sampling_offset(fires, DATA_START + delay, UI, result_eye["eye_centre_ui"])

    # eye at the pads
    pad = vector(data, "padp") - vector(data, "padn")
    pad_delay = measure.find_delay(time, pad, bits[:64], UI, DATA_START, 1.0e-9)
    last_pad_bit = int((compare_end - DATA_START - pad_delay) / UI) - 1
    pad_eye = measure.eye(time, pad, bits, UI, DATA_START + pad_delay, 16, last_pad_bit)
    figures["pad_eye_height_mv"] = pad_eye["eye_height"] * 1e3
    figures["pad_eye_width_ui"] = pad_eye["eye_width_ui"]

    # hand-over from the shift registers to the output registers on CK2G
    margins = measure.capture_margins(time, {net: vector(data, net) for net in CAPTURE_NETS},
                                      edges, vdd / 2)
    figures["capture_setup_ps"] = margins["setup"] * 1e12
    figures["capture_hold_ps"] = margins["hold"] * 1e12

    # pad to deserialiser output
    tcq = output_delay(data, vdd, ck2g_edges)
    first_bits = result["lag"] + 8 * np.arange(edges.size)
    pad_to_deser = measure.latency(DATA_START + pad_delay, UI, first_bits, edges + tcq)
    figures["pad_to_deser_ns"] = pad_to_deser * 1e9
    figures["latency_ns"] = pad_to_deser * 1e9 + RTL_CYCLES_NS

    # energy over the compared words
    supply = measure.energy_per_bit(time, vector(data, "i(vdd)"), vdd, edges[0], edges[-1], BIT_RATE)
    clocks = measure.drawn_energy_per_bit(time, [vector(data, f"i(vi{pin})") for pin in CLOCK_PINS],
                                          vdd, edges[0], edges[-1], BIT_RATE)
    figures["energy_pj_per_bit"] = (supply + clocks) * 1e12
    figures["energy_supply_pj_per_bit"] = supply * 1e12
    figures["energy_clock_pj_per_bit"] = clocks * 1e12

    # bias lines against their operating point over the compared words
    compared = (time >= edges[0]) & (time <= edges[-1])
    for node in ("nbias", "pbias"):
        error = np.abs(vector(data, BIAS_NODES[node])[compared] - operating[node]).max()
        figures[f"{node}_error_mv"] = error * 1e3

    # cost
    figures["devices"] = count_devices(netlist_text)
    simulated_bits = time[-1] / UI
    figures["bits_simulated"] = int(simulated_bits)
    figures["simulated_ns"] = time[-1] * 1e9
    figures["step_ps"] = step * 1e12
    figures["cpu_seconds_per_bit"] = figures["lane_cpu_seconds"] / simulated_bits
    figures["script_cpu_seconds"] = clock.process_time() - cpu_start

    if plot:
        import plots
        plots.eye(time, sampler, bits, UI, DATA_START + delay, 16, last_bit, plot,
                  f"Data-sampler inputs, lane bench at {corner}, code {codes['code']}")
    return figures


CODE_NAMES = ("code", "trimc", "trim_de", "trim_do", "trim_ee", "trim_eo")


def read_codes(path):
    """Trained codes from name = value lines; every code must be there as an integer."""
    if not path.exists():
        raise LaneError(f"no trained codes at {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise LaneError(f"unparsed line in {path}: {line!r}")
        found[name.strip()] = value.strip()
    codes = {}
    for name in CODE_NAMES:
        if name not in found:
            raise LaneError(f"{path} holds no {name}")
        try:
            codes[name] = int(found[name])
        except ValueError as exc:
            raise LaneError(f"{name} in {path} is not an integer: {found[name]!r}") from exc
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bits", type=int, default=LANE_BITS_MIN, help="bits to compare at least")
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help="largest time step of the transients in ps")
    parser.add_argument("--out", default=None, help="run folder (default build/lane/CORNER)")
    parser.add_argument("--plot", default=None, help="write the eye at the data-sampler inputs")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveforms of an earlier run in the same folder")
    parser.add_argument("--codes", required=True,
                        help="trained codes as name = value lines (codes.txt of a model bench run)")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header_text, netlist_text, vdd = deck.bench_inputs(args.corner)
    try:
        codes = read_codes(Path(args.codes))
        figures = lane(folder, header_text, netlist_text, vdd, max(args.bits, LANE_BITS_MIN),
                       args.corner, codes, args.plot, args.reuse, args.step * 1e-12)
    except (LaneError, measure.MeasureError, ValueError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
