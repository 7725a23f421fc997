#!/usr/bin/env python3
"""Both interpolator slices over 128 codes at the sampler clock pins, and divider slips."""

import argparse
import os
import random
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import clock_phase  # noqa: E402
import deck  # noqa: E402
import interpolator_code  # noqa: E402
import measure  # noqa: E402
import parallel_cells  # noqa: E402

ROOT = deck.ROOT
PERIOD = 125e-12
CLOCK_EDGE = 25e-12            # bench clock edge, CK0 crosses mid-level half of it after each start
CODE_TIME = 250e-12
CODE_LEAD = 4.0e-9             # bias and clock buffers start from power-up at code 0
TAIL = 20e-12                  # keeps the last window clear of the final time point
SETTLE = 120e-12               # edges this long after a code step count for that code
SOURCE_OHMS = 1000
CODE_EDGE = 10e-12
SAMPLER_INPUTS = (0.20, 0.15)  # a static decision at the gain stage's common mode
WORD_PERIOD = 4 * PERIOD
RESET_RELEASE = 3.0e-9
BUS_DELAY = 100e-12            # code logic clock-to-output after CK2G
BUS_SKEW = 20e-12
SLIP_STEP = 31                 # code step up between the boundary visits; it only lengthens a period
HALF = 0
FRONT_END = ("nikso_term", "nikso_comp", "nikso_gain")
# The slip run counts CK2G edges only. Its shift registers all move on CKD, away from the
# divider's clock, so it leaves them out and saves a third of its devices.
SLIP_DROPPED = FRONT_END + ("nikso_deser", "nikso_retime")
# CK2G follows CKE alone, so the slip run also leaves out the data clock buffer and the
# samplers and dummies on its outputs. The data slice stays for its load on the clocks,
# the weight lines and NBIAS.
DATA_CLOCKS = {"CKD", "CKDB"}
# In the sweep every deserialiser shifts the same static decision on the same clocks, so one
# copy with four times the fins and wire load stands for all four, 228 devices fewer.
DESER = "nikso_deser"
# With that static decision every flop holds one level, and each flop inverts, so the third
# and fourth shift stages and their output flops repeat the first and second. The sweep joins
# their nets, which leaves 40 of the copy's 76 devices, and each output left carries two loads.
HELD_PARTNERS = {f"{node}{late}": f"{node}{early}"
                 for late, early in ((3, 1), (4, 2), (7, 5), (8, 6)) for node in "AXYBC"}
HELD_PARTNERS.update({"S3": "S1", "S4": "S2", "Q1": "Q3", "R0": "R2", "Q0": "Q2"})
OUTPUTS_JOINED = 2
WORD_OUTPUT = re.compile(r"^(de|do|ee|eo)\d$", re.I)
# Both runs hold every trim bit at VSS, so each sampler's trim varactors and the dummy unit
# on XA join into one device.
SAMPLER = "nikso_sampler"
TRIM_PARTNERS = {f"T{bit}": "VSS" for bit in range(6)}
FIRING = {"de": ("ckdb", -1), "ee": ("ckeb", -1), "do": ("ckd", -1), "eo": ("cke", -1)}
CLOCKS = ("ckd", "ckdb", "cke", "ckeb")
SLICES = {"data": ("pidp", "pidn"), "edge": ("piep", "pien")}
QUADRANT_GATES = ("xslice.xpid.s0b", "xslice.xpid.s1b", "xslice.xpie.s0b", "xslice.xpie.s1b")
EXPOSED = ["SAMPP", "SAMPN", "PIDP", "PIDN", "PIEP", "PIEN", "CKD", "CKDB", "CKE", "CKEB", "NBIAS"]


class BenchError(RuntimeError):
    pass


# NETLIST SURGERY

def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def subckt_body(text, name):
    """Header words and body lines of one subcircuit in a netlist."""
    header, body, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            header, inside = words, True
        elif inside and words and words[0].lower().startswith(".ends"):
            return header, body
        elif inside:
            body.append(line)
    raise BenchError(f"subcircuit {name} not found")


def replace_subckt(netlist_text, name, new_text):
    """The netlist with one subcircuit swapped for another definition."""
    pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends(\s+{name})?\s*$", re.I | re.S | re.M)
    if not pattern.search(netlist_text):
        raise BenchError(f"subcircuit {name} not found in the netlist")
    return pattern.sub(lambda _: new_text.strip(), netlist_text, count=1)


def merged_deserialisers(lines):
    """The deserialiser instances as one scaled instance on the first one's nets, and their count."""
    lines = [line for line in lines if line.split() and not line.startswith("*")]
    found = [line.split() for line in lines if line.split()[-1].lower() == DESER]
    if not found:
        raise BenchError("nikso_rx holds no deserialiser")
    if len({tuple(words[2:4]) for words in found}) != 1:
        raise BenchError("the deserialisers do not share their clocks")
    merged = ["XDESER"] + found[0][1:-1] + [f"{DESER}_x{len(found)}"]
    rest = [line for line in lines if line.split()[-1].lower() != DESER]
    return rest + [" ".join(merged)], len(found)


def held_instances(lines, cell, cell_ports, partners):
    """Instances of a cell moved to its held copy, without the nets of the ports joined away."""
    held, found = [], 0
    for line in lines:
        words = line.split()
        if words[-1].lower() != cell.lower():
            held.append(line)
            continue
        nets = words[1:-1]
        if len(nets) != len(cell_ports):
            raise BenchError(f"{cell} has {len(cell_ports)} ports and {words[0]} {len(nets)} nets")
        kept = [net for net, port in zip(nets, cell_ports) if port not in partners]
        held.append(" ".join([words[0]] + kept + [f"{words[-1]}_held"]))
        found += 1
    if not found:
        raise BenchError(f"no instance of {cell} to hold")
    return held


def scaled_output_wire(line, loads):
    """A word output's wire load times the outputs that the held copy's output stands for."""
    words = line.split()
    if not (words[0].upper().startswith("CW_") and WORD_OUTPUT.match(words[1])):
        return line
    value = words[3]
    if not (value.startswith("{") and value.endswith("}")):
        raise BenchError(f"wire load of {words[1]} is not an expression: {line}")
    return " ".join(words[:3] + [f"{{{loads}*{value[1:-1]}}}"] + words[4:])


def nets_of(line):
    words = line.split()
    head = words[0].lower()
    if head.startswith("x"):
        return [word for word in words[1:-1] if "=" not in word]
    if head[0] in "rcn":
        return [word for word in words[1:3 if head[0] in "rc" else 5]]
    return []


def bench_slice(rx_text, keep_register, name, cell_ports=None):
    """nikso_rx without its front end, and without its code register unless asked.

    With the register (the slip run) the deserialisers, the retiming flop and every block on
    the data clocks go as well.
    Without it (the sweep) the deserialisers become one scaled copy on the first one's nets.
    Given the ports of the cells, the samplers and that copy move to their held copies, which
    drop the trim bits and the outputs that their joined nets fold away.

    The sampler inputs, the weight lines, the interpolator outputs and the clocks become ports.
    Wire caps of nets that no device touches any more go with the removed blocks.
    """
    header, body = subckt_body(rx_text, "nikso_rx")
    dropped = set(SLIP_DROPPED) if keep_register else set(FRONT_END) | {"nikso_picode"}
    kept = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("x") and words[-1].lower() in dropped:
            continue
        if keep_register and words[0].lower().startswith("x") and DATA_CLOCKS & {
                net.upper() for net in nets_of(line)}:
            continue
        kept.append(line)
    if not keep_register:
        kept, copies = merged_deserialisers(kept)
        if cell_ports:
            kept = held_instances(kept, f"{DESER}_x{copies}", cell_ports[DESER], HELD_PARTNERS)
    if cell_ports:
        kept = held_instances(kept, SAMPLER, cell_ports[SAMPLER], TRIM_PARTNERS)
    used = {net.upper() for line in kept if not line.split()[0].upper().startswith("CW_")
            for net in nets_of(line)}
    kept = [line for line in kept
            if not line.split()[0].upper().startswith("CW_") or line.split()[1].upper() in used]
    if not keep_register:
        joined = OUTPUTS_JOINED if cell_ports else 1
        kept = [scaled_output_wire(line, copies * joined) for line in kept]
    exposed = [net for net in EXPOSED if not (keep_register and net in DATA_CLOCKS)]
    if not keep_register:
        exposed += [f"W{i}" for i in range(32)] + ["S0", "S1"]
    for net in exposed:
        if net not in used:
            raise BenchError(f"net {net} of nikso_rx is not where the bench expects it")
    ports = [port for port in header[2:] if port.upper() in used or port.upper() in ("VDD", "VSS")]
    ports += [net for net in exposed if net not in ports]
    slices = [index for index, line in enumerate(kept) if line.split()[-1].lower() == "nikso_pi"]
    if len(slices) != 2:
        raise BenchError(f"nikso_rx holds {len(slices)} interpolator slices instead of two")
    text = f".subckt {name} {' '.join(ports)}\n" + "\n".join(kept) + f"\n.ends {name}\n"
    return text, ports


def seeded_slices(netlist_text, rx_slice_text, seed):
    """Two copies of nikso_pi with delvtrand on every device, one seed each.

    Sigma is 8 mV at four fins, times sqrt(4/nfin).
    """
    header, body = subckt_body(netlist_text, "nikso_pi")
    copies = []
    for tag, offset in (("d", 0), ("e", 1000)):
        draw = random.Random(seed + offset)
        lines = [" ".join(header[:1] + [f"nikso_pi_{tag}"] + header[2:])]
        for line in body:
            words = line.split()
            if words and words[0].upper().startswith("N"):
                device, _, comment = line.partition("$")
                fins = int(re.search(r"nfin=(\d+)", device).group(1))
                shift = draw.gauss(0.0, 8e-3 * (4 / fins) ** 0.5)
                line = f"{device.rstrip()} delvtrand={shift:.5e}" + (f" ${comment}" if comment else "")
            lines.append(line)
        copies.append("\n".join(lines) + f"\n.ends nikso_pi_{tag}\n")
    slice_lines = rx_slice_text.splitlines()
    order = iter("de")
    for index, line in enumerate(slice_lines):
        if line.split() and line.split()[-1].lower() == "nikso_pi":
            slice_lines[index] = line.rsplit(None, 1)[0] + f" nikso_pi_{next(order)}"
    return netlist_text + "\n" + "\n".join(copies), "\n".join(slice_lines) + "\n"


def count_devices(text, top):
    cells, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = [0, []]
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("n"):
            cells[current][0] += 1
        elif current and head.startswith("x"):
            cells[current][1].append(words[-1].lower())

    def total(name):
        if name not in cells:
            raise BenchError(f"cell {name} not found for the device count")
        return cells[name][0] + sum(total(child) for child in cells[name][1])

    return total(top)


# DECK TEXT

def instance(ports, name):
    nets = ["0" if port.upper() == "VSS" else port.lower() for port in ports]
    lines, line = [], "xslice"
    for net in nets + [name]:
        if len(line) > 88:
            lines.append(line)
            line = "+"
        line += " " + net
    return "\n".join(lines + [line]) + "\n"


def static_inputs(ports, vdd):
    """Every port that is neither a code input nor an output or supply, at its level."""
    levels = {"en": vdd, "half": HALF * vdd, "sampp": SAMPLER_INPUTS[0], "sampn": SAMPLER_INPUTS[1],
              "iref": None}
    lines = []
    for port in (port.lower() for port in ports):
        if port.startswith("trim"):
            lines.append(f"v{port} {port} 0 0\n")
        elif port in levels and levels[port] is not None:
            lines.append(f"v{port} {port} 0 pwl(0 0 100p {levels[port]})\n")
    lines.append("iiref 0 iref pwl(0 0 100p 20u)\n")
    return "".join(lines)


def code_pins(schedule, vdd, prefix):
    """Code inputs stepping through (time, code) pairs through the bench source impedance."""
    lines = []
    for index in range(34):
        pin = f"{prefix}w{index}" if index < 32 else f"{prefix}s{index - 32}"
        points = []
        for moment, code in schedule:
            value = vdd * interpolator_code.pins(code)[index]
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points += [(moment, points[-1][1]), (moment + CODE_EDGE, value)]
        text = " ".join(f"{moment:.5e} {value:.4g}" for moment, value in points)
        lines.append(f"v{pin} {pin}_src 0 pwl({text})\nr{pin} {pin}_src {pin} {SOURCE_OHMS}\n")
    return "".join(lines)


def outputs(ports, copies=1):
    """1 fF on CK2G and on each word output, times the deserialisers that one output stands for."""
    lines = []
    for port in (port.lower() for port in ports):
        if port == "ck2g":
            lines.append(f"c{port} {port} 0 1f\n")
        elif re.match(r"^(de|do|ee|eo)\d$", port):
            lines.append(f"c{port} {port} 0 {copies}f\n")
    return "".join(lines)


def sweep_schedule(codes):
    """Code j holds from CODE_LEAD + (j-1)*CODE_TIME; a full sweep closes on code 0 again."""
    sequence = list(range(codes)) + ([0] if codes == interpolator_code.CODES else [])
    return [(0.0 if j == 0 else CODE_LEAD + (j - 1) * CODE_TIME, code) for j, code in enumerate(sequence)]


def main_deck(slice_text, ports, vdd, codes, tstep, copies):
    schedule = sweep_schedule(codes)
    stop = CODE_LEAD + (len(schedule) - 1) * CODE_TIME + TAIL
    saved = " ".join(f"v({net})" for net in CLOCKS + ("pidp", "pidn", "piep", "pien") + QUADRANT_GATES)
    saved += " v(s0) v(s1) i(vdd)"
    text = f"""PI BENCH: both interpolator slices over {codes} codes
.include $ROOT/bench/models/clocks.sp
{slice_text}
* SUPPLY, CLOCKS AND STATIC INPUTS
vdd vdd 0 pwl(0 0 100p {vdd})
xclocks ck0 ck90 ck180 ck270 bench_clocks period={PERIOD * 1e12:g}p edge={CLOCK_EDGE * 1e12:g}p
{static_inputs(ports, vdd)}vrstb rstb 0 pwl(0 0 1n 0 1.01n {vdd})

* CODE
* Each code holds {CODE_TIME * 1e12:g} ps and the sweep closes on code 0.
{code_pins(schedule, vdd, "")}
* SLICES, BUFFERS AND CLOCK LOADS
{instance(ports, "pi_bench_sweep")}{outputs(ports, copies)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* KLU gives Sparse's waveforms here in less time
option klu
tran {tstep:.3e} {stop:.5e} uic
wrdata waves.txt {saved}
.endc
.end
"""
    return text, schedule, stop


def slip_codes():
    """Codes loaded word by word: up to each quadrant boundary and the wrap, across and back."""
    codes, code = [0] * 2, 0
    for boundary in (32, 64, 96, 128):
        while code < boundary - 1:
            code = min(code + SLIP_STEP, boundary - 1)
            codes.append(code)
        codes += [boundary % 128, code, boundary % 128]
        code = boundary
    return codes + [0]


def state_file(codes):
    lines = []
    for state, code in enumerate(codes):
        bits = " ".join(f"{bit}s" for bit in interpolator_code.pins(code))
        following = min(state + 1, len(codes) - 1)
        lines.append(f"{state} {bits} 0 -> {following}")
    return "\n".join(lines) + "\n"


def slip_deck(slice_text, ports, vdd, codes, tstep):
    """The code steps once a CK2G period from bench logic clocked by CK2G, with a skewed bus."""
    bits = [f"piw{i}" for i in range(32)] + ["pis0", "pis1"]
    skew = {bit: BUS_SKEW * index / 31 for index, bit in enumerate(bits[:32])}
    skew.update({"pis0": BUS_SKEW, "pis1": 0.0})
    digital = " ".join(f"d{bit}" for bit in bits)
    lines = [f"acode [zero] ck2gd resetd [{digital}] codelogic",
             f".model codelogic d_state(clk_delay={BUS_DELAY:.3e} reset_delay=1e-12 "
             f"state_file=\"slip_states.txt\" reset_state=0)"]
    for bit in bits:
        delay = 1e-12 + skew[bit]
        lines.append(f"a{bit}skew d{bit} e{bit} skew{bit}")
        lines.append(f".model skew{bit} d_buffer(rise_delay={delay:.3e} fall_delay={delay:.3e})")
        lines.append(f"a{bit}out [e{bit}] [{bit}_src] busdriver")
        lines.append(f"r{bit} {bit}_src {bit} {SOURCE_OHMS}")
    stop = RESET_RELEASE + (len(codes) + 4) * WORD_PERIOD
    text = f"""PI BENCH: divider across the quadrant boundaries through the code register
.include $ROOT/bench/models/clocks.sp
{slice_text}
* SUPPLY, CLOCKS AND STATIC INPUTS
vdd vdd 0 pwl(0 0 100p {vdd})
xclocks ck0 ck90 ck180 ck270 bench_clocks period={PERIOD * 1e12:g}p edge={CLOCK_EDGE * 1e12:g}p
{static_inputs(ports, vdd)}vrstb rstb 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 10e-12:.4e} {vdd})

* CODE LOGIC
* Bench logic on CK2G steps the code once a word and drives the bus with {BUS_SKEW * 1e12:g} ps of
* skew, the quadrant bits at both ends of it.
vzero zero 0 0
abridge [ck2g rstb zero] [ck2gd rstbd zerod] bridge
.model bridge adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12)
ainvert rstbd resetd invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model busdriver dac_bridge(out_low=0 out_high={vdd:.4g} t_rise={CODE_EDGE:.3e} t_fall={CODE_EDGE:.3e})
{chr(10).join(lines).replace("[zero]", "[zerod]")}

* SLICES, REGISTER, BUFFERS, DIVIDER AND CLOCK LOADS
{instance(ports, "pi_bench_slip")}{outputs(ports)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* KLU gives Sparse's waveforms here in less time
option klu
tran {tstep:.3e} {stop:.5e} uic
wrdata waves.txt v(ck2g) v(cke)
.endc
.end
"""
    return text, stop


# SIMULATION

def simulate(name, text, folder, header_text, netlist_text, stop, extra=None):
    path = folder / f"{name}.sp"
    path.write_text(deck.compose(text, header_text, netlist_text))
    for file_name, content in (extra or {}).items():
        (folder / file_name).write_text(content)
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    try:
        figures, _ = deck.run(path, folder)
    except deck.DeckError as exc:
        raise BenchError(str(exc)) from exc
    cpu = figures["_cpu_seconds"]
    if not waves.exists():
        raise BenchError(f"{name}: ngspice wrote no waveforms, see {folder}")
    with open(waves) as handle:
        names = handle.readline().split()
    table = np.loadtxt(waves, skiprows=1)
    waves.rename(folder / f"{name}.waves.txt")
    data = {column: table[:, index] for index, column in enumerate(names)}
    if "time" not in data or data["time"][-1] < stop - 2e-12:
        raise BenchError(f"{name}: the transient stopped short of {stop * 1e9:.3f} ns, see {folder}")
    return data, cpu


def vector(data, net):
    key = f"v({net})"
    if key not in data:
        raise BenchError(f"vector {key} missing from the waveforms")
    return data[key]


# MEASUREMENT

def sweep_figures(data, schedule, vdd):
    time = data["time"]
    edges = {}
    for net in CLOCKS:
        times, sense = measure.crossings(time, vector(data, net), vdd / 2)
        edges[net] = (times[sense > 0], times[sense < 0])
    reference = CLOCK_EDGE / 2
    starts = [CODE_LEAD + (j - 1) * CODE_TIME for j in range(len(schedule))]
    windows = [(start + SETTLE, start + CODE_TIME) for start in starts]
    phases = {stream: [] for stream in FIRING}
    duty = {net: [] for net in CLOCKS}
    swing = []
    differential = {tag: vector(data, p) - vector(data, n) for tag, (p, n) in SLICES.items()}
    for start, stop in windows:
        for stream, (net, _) in FIRING.items():
            edge = clock_phase.last_edge(edges[net][1], start, stop)
            phases[stream].append(clock_phase.phase_deg(edge, reference, PERIOD))
        for net in CLOCKS:
            duty[net].append(clock_phase.duty_pct(*edges[net], start, stop, PERIOD))
        swing += [clock_phase.swing_vppd(time, wave, start, stop) for wave in differential.values()]

    figures, nonmonotonic, inl, dnl = {}, None, [], []
    for stream, table in phases.items():
        result = clock_phase.linearity(table, interpolator_code.CODES)
        mask = result["nonmonotonic"]
        nonmonotonic = mask if nonmonotonic is None else nonmonotonic | mask
        inl.append(result["inl_deg"])
        dnl.append(result["dnl_worst_lsb"])
        figures[f"inl_{stream}_deg"] = result["inl_deg"]
        figures[f"dnl_{stream}_lsb"] = result["dnl_worst_lsb"]
        figures[f"step_min_{stream}_deg"] = float(result["steps"].min())
        figures[f"step_max_{stream}_deg"] = float(result["steps"].max())
        figures[f"turn_{stream}_deg"] = result["turn_deg"]
    # a full sweep ends on code 0 again, which the first entry already holds
    last = -1 if len(schedule) > interpolator_code.CODES else None
    even, _ = clock_phase.lag_error(phases["de"][:last], phases["ee"][:last])
    odd, _ = clock_phase.lag_error(phases["do"][:last], phases["eo"][:last])
    halves, _ = clock_phase.lag_error(phases["de"][:last], phases["do"][:last], 180.0)
    worst_duty = {net: clock_phase.worst_signed(np.asarray(values) - 50.0) + 50.0
                  for net, values in duty.items()}
    figures.update({
        "nonmonotonic_steps": int(np.count_nonzero(nonmonotonic)),
        "codes_measured": len({code for _, code in schedule}),
        "inl_deg": max(inl),
        "dnl_worst_lsb": clock_phase.worst_signed(dnl),
        "quadrature_error_deg": max(even, odd),
        "quadrature_even_deg": even,
        "quadrature_odd_deg": odd,
        "data_halves_error_deg": halves,
        "duty_worst_pct": max(abs(value - 50.0) for value in worst_duty.values()),
        **{f"duty_{net}_pct": value for net, value in worst_duty.items()},
        "swing_min_vppd": min(swing),
        "quadrant_settle_ps": quadrant_settle(data, schedule, vdd) * 1e12,
    })
    return figures, phases


def quadrant_settle(data, schedule, vdd):
    """Worst time from a quadrant pin's flip to its inverted switch gate within 10% of a rail.

    The run ends just after the last code's window, so the wrap's flip is timed inside it.
    """
    time = data["time"]
    worst = 0.0
    for bit in (0, 1):
        flips, sense = measure.crossings(time, vector(data, f"s{bit}"), vdd / 2)
        if flips.size == 0 and len(schedule) > interpolator_code.CODES:
            raise BenchError(f"quadrant bit S{bit} never flips")
        ends = np.append(flips[1:], time[-1])
        for gate in QUADRANT_GATES[bit::2]:
            wave = vector(data, gate)
            for flip, direction, end in zip(flips, sense, ends):
                inside = (time > flip) & (time <= end)
                target = 0.0 if direction > 0 else vdd
                try:
                    settled = clock_phase.settle_time(time[inside], wave[inside], target, 0.1 * vdd)
                except clock_phase.PhaseError:
                    settled = end    # not settled by the next flip or the end: at least this long
                worst = max(worst, settled - flip)
    return worst


def slip_figures(data, codes, vdd):
    times, sense = measure.crossings(data["time"], vector(data, "ck2g"), vdd / 2)
    rises = times[sense > 0]
    if rises.size < len(codes) + 2:
        raise BenchError(f"CK2G rose {rises.size} times, fewer than the {len(codes)} codes need")
    # the first two words come out of reset
    slips, counts = clock_phase.divider_slips(rises[2:], PERIOD, 4)
    return {"divider_slips": slips, "words_counted": int(counts.size)}


# BENCH

def half_speed():
    """4 GHz bench clocks with HALF high, each code held twice as long."""
    global PERIOD, CODE_TIME, SETTLE, HALF
    PERIOD, CODE_TIME, SETTLE, HALF = 2 * PERIOD, 2 * CODE_TIME, 2 * SETTLE, 1


def held_cell(netlist_text, cell, cell_ports, partners):
    kept = [port for port in cell_ports if port not in partners]
    return parallel_cells.joined_nets(netlist_text, cell, f"{cell}_held", partners, kept)


def run_bench(folder, header_text, netlist_text, vdd, codes, tstep, parts, seed=None, pi_cell=None):
    cpu_start = clock.process_time()
    rx_text = (ROOT / "spice" / "nikso_rx.sp").read_text()
    if pi_cell:
        netlist_text = replace_subckt(netlist_text, "nikso_pi", Path(pi_cell).read_text())
    figures, cpu = {}, 0.0
    cell_ports = {cell: subckt_body(netlist_text, cell)[0][2:] for cell in (DESER, SAMPLER)}
    samplers = held_cell(netlist_text, SAMPLER, cell_ports[SAMPLER], TRIM_PARTNERS)
    if "main" in parts:
        slice_text, ports = bench_slice(rx_text, False, "pi_bench_sweep", cell_ports)
        _, copies = merged_deserialisers(subckt_body(rx_text, "nikso_rx")[1])
        scaled = parallel_cells.scaled_cell(netlist_text, DESER, copies)
        cells = "\n".join([netlist_text, held_cell(scaled, f"{DESER}_x{copies}", cell_ports[DESER],
                                                   HELD_PARTNERS), samplers])
        if seed is not None:
            cells, slice_text = seeded_slices(cells, slice_text, seed)
        figures["devices_sweep"] = count_devices(cells + "\n" + slice_text, "pi_bench_sweep")
        loads = copies * OUTPUTS_JOINED
        text, schedule, stop = main_deck(slice_text, ports, vdd, codes, tstep, loads)
        data, used = simulate("sweep", text, folder, header_text, cells, stop)
        cpu += used
        swept, phases = sweep_figures(data, schedule, vdd)
        figures.update(swept)
        figures["sweep_cpu_seconds"] = used
        table = ["code " + " ".join(f"{stream}_deg" for stream in FIRING)]
        for index, (_, code) in enumerate(schedule):
            table.append(f"{code} " + " ".join(f"{phases[s][index]:.4f}" for s in FIRING))
        (folder / "phase_table.txt").write_text("\n".join(table) + "\n")
    if "slip" in parts:
        slice_text, ports = bench_slice(rx_text, True, "pi_bench_slip", cell_ports)
        cells = netlist_text + "\n" + samplers
        figures["devices_slip"] = count_devices(cells + "\n" + slice_text, "pi_bench_slip")
        codes_visited = slip_codes()
        text, stop = slip_deck(slice_text, ports, vdd, codes_visited, tstep)
        data, used = simulate("slip", text, folder, header_text, cells, stop,
                              {"slip_states.txt": state_file(codes_visited)})
        cpu += used
        figures.update(slip_figures(data, codes_visited, vdd))
        figures["slip_cpu_seconds"] = used
    figures["cpu_seconds"] = cpu + clock.process_time() - cpu_start
    return figures


def slip_judged(corner):
    """Whether a row judges the slip run of this signoff run.

    No row judges the divider with the wire loads doubled, so signoff's runs there leave the
    slip run out. Runs outside signoff, and at corners that are not the specification's (the
    crossings of the ranges), keep it.
    """
    if not os.environ.get("SIGNOFF_DIR") or corner not in deck.corners():
        return True
    return "divider_slips" in deck.judged_figures("pi", corner, deck.run_conditions(corner))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="corner parameter NAME=VALUE")
    parser.add_argument("--codes", type=int, default=interpolator_code.CODES,
                        help="sweep codes 0..N-1 only, for step studies")
    # Against 0.5 ps, 2 ps moved the phases of codes 0 to 32 at ss_cold by at most 0.44 deg
    # and their steps by at most 0.16 deg, at a third of the CPU time a nanosecond.
    parser.add_argument("--tstep", type=float, default=2e-12, help="transient step in seconds")
    parser.add_argument("--only", choices=["main", "slip"], default=None)
    parser.add_argument("--half", action="store_true", help="the sweep on 4 GHz clocks with HALF high")
    parser.add_argument("--seed", type=int, default=None, help="delvtrand seed for both slices")
    parser.add_argument("--pi-cell", default=None, help="another nikso_pi netlist to sweep")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "pi" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER") and args.set:
        print("pi: --set applies to the standalone header only", file=sys.stderr)
        return 1
    header_text, netlist_text, vdd = deck.bench_inputs(
        args.corner, dict(item.split("=", 1) for item in args.set))
    parts = [args.only] if args.only else ["main", "slip"]
    if not args.only and not slip_judged(args.corner):
        print("pi: no row judges the divider at these conditions, so the slip run is left out",
              file=sys.stderr)
        parts = ["main"]
    if args.half:
        half_speed()
        parts = ["main"]
    try:
        figures = run_bench(folder, header_text, netlist_text, vdd, args.codes, args.tstep, parts,
                            args.seed, args.pi_cell)
    except (BenchError, clock_phase.PhaseError, measure.MeasureError, OSError, ValueError) as exc:
        print(f"pi: {exc}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
