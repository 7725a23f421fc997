#!/usr/bin/env python3
"""Offset calibration of the front end and the four samplers over fixed mismatch seeds."""

import argparse
import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import calibration  # noqa: E402
import deck  # noqa: E402
import session  # noqa: E402
import trip  # noqa: E402

ROOT = deck.ROOT
PERIOD = 125e-12
EDGE = 15e-12                 # clock edge at the source, before its 50 ohm
CLOCK_START = 100e-12
TSTEP = 4e-12                 # residuals within 0.3 mV of a 2 ps run at tt
FINE_TSTEP = 3e-12            # for a seed whose transient stops on the step above
SEEDS = 20
SIGMA_4FIN = 8e-3
CM = 0.45
SAMPLERS = ("de", "ee", "do", "eo")     # in firing order: 0, 90, 180, 270 degrees
CLOCK_PIN = {"de": "ckdb", "ee": "ckeb", "do": "ckd", "eo": "cke"}
# nets between blocks carry their floorplan wire, spice/nikso_wires.sp
FLOORPLAN_WIRES = {"sampp": "cw_sampler_input", "sampn": "cw_sampler_input", "nbias": "cw_nbias",
                   "pbias": "cw_pbias", **{pin: "cw_sampler_clock" for pin in CLOCK_PIN.values()},
                   **{f"q{name}": "cw_sampler_output" for name in SAMPLERS}}
DATA = ("de", "do")
EDGES = ("ee", "eo")
MISMATCHED = {"xcomp": "nikso_comp", "xgain": "nikso_gain", "xbias": "nikso_bias",
              "xsde": "nikso_sampler", "xsee": "nikso_sampler", "xsdo": "nikso_sampler",
              "xseo": "nikso_sampler"}

# timing of one decision, from the trim change to the read of the last sampler
SETTLE_STEP = 0.5 * PERIOD    # trim change to the first of four decisions
CONTROL_EDGE = PERIOD / 4 - EDGE   # a control change fills the gap between two clock edges
# A decision near the trip point takes longer than the 26 ps of a clear one at ss_cold; read
# at 0.3 periods, the ss_hot trips of a rising and a falling ramp differed by up to 3 mV.
READ_DELAY = 0.5 * PERIOD
START_WAIT = 4 * PERIOD       # samplers settle after the operating point
HYSTERESIS_WAIT = 6 * PERIOD  # code 2 regenerates before the walk starts
RAMP_PERIODS = 14
RAMP_SPAN = 14e-3             # either side of the idle level at the sampler inputs
RANGE_PERIODS = 40
RANGE_SPAN = 150e-3           # either side of zero at the sampler inputs, past the sampler trim
DC_SPAN = 40e-3               # pad sweep for the code-0 crossing, past the full trim
DC_STEP = 1e-3
WINDOW_SPAN = 24e-3           # pad sweep for the code-2 trip points, past the widest window off centre
WINDOW_STEP = 0.2e-3
WINDOW_COARSE = 10            # grid steps in one step of a sweep's first, coarse pass
FOLD_SPANS = (64e-3, 56e-3, 48e-3)   # past the widest window at any trim, so a fold sweep starts in one state
FOLD_TAIL = 8e-3              # beyond the idle level, where a fold sweep ends
FOLD_NEAR = 4e-3              # either side of the idle level, for a probe near a fold


class OffsetError(RuntimeError):
    pass


# NETLIST

def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(netlist_text, name):
    for line in joined(netlist_text).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.upper() for word in words[2:] if "=" not in word]
    raise OffsetError(f"cell {name} not found in the netlist")


def subckt_devices(netlist_text, name):
    """(device, fins) of every transistor in a cell, in netlist order."""
    devices, inside = [], False
    for line in joined(netlist_text).splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("n"):
            fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
            if not fins:
                raise OffsetError(f"{name}: device {words[0]} has no nfin")
            devices.append((head, int(float(fins[0]))))
    if not devices:
        raise OffsetError(f"cell {name} has no transistors")
    return devices


def mismatch_devices(netlist_text):
    return [(f"n.{instance}.{device}", fins)
            for instance, cell in MISMATCHED.items()
            for device, fins in subckt_devices(netlist_text, cell)]


def mismatch(devices, seed):
    """Threshold offsets of one seed, 8 mV sigma at four fins."""
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal(len(devices))
    return [SIGMA_4FIN * math.sqrt(4 / fins) * draw for (_, fins), draw in zip(devices, draws)]


def comparator_trim_pins(netlist_text):
    ports = subckt_ports(netlist_text, "nikso_comp")
    pins = [port for port in ports if port.startswith("TRIMC")]
    if pins and pins != [f"TRIMC{bit}" for bit in range(8)]:
        raise OffsetError(f"nikso_comp has trim pins {pins}, expected TRIMC0..TRIMC7")
    return bool(pins)


# DECK

def control(name, node, value=0.0):
    """A static control input through the bench's 1 kohm source impedance."""
    return f"V{name} {name}_src 0 DC {value} PWL(0 {value})\nR{name} {name}_src {node} 1k\n"


def bench_text(trimmed, vdd, solver="klu"):
    trim = " ".join(f"trimc{bit}" for bit in range(8)) + " " if trimmed else ""
    lines = [f"NIKSO offset: front end and four samplers on an idle line",
             ".include $ROOT/bench/models/pads.sp",
             "",
             "* FIRST FLOP OF EACH DESERIALISER",
             "* The input devices of the deserialiser's first TSPC latch, without the clocked device",
             "* between them, so that no node of the load floats in the operating point.",
             ".subckt bench_flop_input D VDD VSS",
             "NP11 X1 D VDD VDD pmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}",
             "NN13 X1 D VSS VSS nmos_lvt l=21n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim} pdej={1*fin_perim}",
             "CW_X1 X1 VSS {0.15f*wire_scale}",
             ".ends bench_flop_input",
             "",
             "* SUPPLY, REFERENCE AND CONTROLS",
             "VDD vdd 0 {vdd}",
             "IIREF 0 iref DC 20u",
             "RIREF iref 0 10meg",
             "CIREF iref 0 20f",
             control("en", "en", vdd).rstrip(),
             control("hyst0", "hyst0").rstrip(),
             control("hyst1", "hyst1").rstrip()]
    if trimmed:
        lines += [control(f"trimc{bit}", f"trimc{bit}").rstrip() for bit in range(8)]
    for name in SAMPLERS:
        lines += [control(f"trim{name}{bit}", f"trim{name}{bit}").rstrip() for bit in range(6)]
    lines += ["",
              "* IDLE LINE",
              "* The far end drives no current, so its 100 ohm source termination holds the pads",
              "* at common mode. VU sets a differential level for the sweeps and the ramp. VHOLD stays at",
              "* zero except in a held DC sweep, whose first pass it moves outside the window.",
              f"VCM cm 0 {CM}",
              "VU upu cm DC 0 AC 1 PWL(0 0)",
              "VHOLD up upu DC 0",
              "EUN un cm up cm -1",
              "RFP up padp 50",
              "RFN un padn 50",
              "xpads padp padn bench_pad",
              "",
              "* FRONT END",
              "XTERM padp padn ct 0 nikso_term",
              f"XCOMP padp padn compp compn hyst0 hyst1 {trim}nbias vdd 0 nikso_comp",
              "XGAIN compp compn sampp sampn pbias vdd 0 nikso_gain",
              "XBIAS iref en nbias pbias vdd 0 nikso_bias",
              "",
              "* SAMPLER CLOCKS",
              "* Full-swing phases through 50 ohm as from the bench clock model, but every phase starts",
              "* high and first falls at its own firing, so the operating point holds each sampler in",
              "* reset. A sampler in evaluation leaves the DC solution bistable, and at ss_cold the",
              "* operating point then fails."]
    for index, name in enumerate(SAMPLERS):
        pin = CLOCK_PIN[name]
        lines += [f"V{pin.upper()} {pin}_src 0 PULSE({{vdd}} 0 {CLOCK_START + index * PERIOD / 4:.6e} "
                  f"{EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
                  f"R{pin.upper()} {pin}_src {pin} 50"]
    lines += ["", "* SAMPLERS AND THEIR LOADS"]
    for name in SAMPLERS:
        trims = " ".join(f"trim{name}{bit}" for bit in range(6))
        lines.append(f"XS{name.upper()} sampp sampn {CLOCK_PIN[name]} q{name} qb{name} {trims} vdd 0 "
                     "nikso_sampler")
        lines.append(f"XL{name.upper()} q{name} vdd 0 bench_flop_input")
    lines += ["", "* WIRE LOAD"]
    for net in ["ct", "compp", "compn", "sampp", "sampn", "nbias", "pbias", "ckd", "ckdb", "cke",
                "ckeb"] + [f"q{name}" for name in SAMPLERS] + [f"qb{name}" for name in SAMPLERS]:
        lines.append(f"CW_{net.upper()} {net} 0 {{{FLOORPLAN_WIRES.get(net, '0.15f')}*wire_scale}}")
    lines += ["",
              "* A 100 Gohm shunt on every node lets the operating point converge at ss_cold, where the",
              "* thermal and internal nodes of the trim varactors are otherwise singular.",
              ".options method=gear rshunt=1e10"]
    # The DC sweeps run on KLU, which solves this deck in about half the time of Sparse 1.3.
    # The transient and the noise analysis stay on Sparse: KLU has no noise analysis, and at
    # ff_cold a transient start on the 3 ps step failed under KLU at node iref.
    if solver == "klu":
        lines.append(".options klu")
    elif solver != "sparse":
        raise OffsetError(f"unknown linear solver {solver}")
    lines += [".end", ""]
    return "\n".join(lines)


def same_solution(value, reference):
    """Whether two DC solutions of one output agree within the solver's tolerances."""
    return (value > 0) == (reference > 0) and abs(value - reference) <= 1e-4 + 0.02 * abs(reference)


def firing(index):
    """Sampler and time of the index-th firing; the four samplers fire in turn a quarter period apart."""
    return SAMPLERS[index % 4], CLOCK_START + EDGE / 2 + index * PERIOD / 4


def quiet(moment):
    """First time at or after moment when no clock edge is running.

    Control changes start there and end as the next clock edge starts, so that they add no
    breakpoints of their own to the transient.
    """
    origin = CLOCK_START + EDGE
    return origin + max(0, math.ceil((moment - origin) / (PERIOD / 4) - 1e-9)) * PERIOD / 4


def first_firing(moment):
    """Index of the first firing at or after moment."""
    return max(0, math.ceil((moment - CLOCK_START - EDGE / 2) / (PERIOD / 4) - 1e-9))


def step_firings(moment, settle, count):
    """The firings of one decision step that starts at moment, and the time its last read ends."""
    first = first_firing(quiet(moment) + CONTROL_EDGE + settle)
    firings = [firing(index) for index in range(first, first + count)]
    return firings, firings[-1][1] + READ_DELAY + 1e-12


def after_steps(moment, steps, settle):
    """Time of the last read after a number of four-sampler decision steps from moment."""
    for _ in range(steps):
        _, moment = step_firings(moment, settle, 4)
    return moment


# SESSION

class Bench:
    """The offset deck in one ngspice process, with the trims, the line level and the decisions."""

    def __init__(self, folder, deck_path, vdd, trimmed, devices, sweep_deck_path=None):
        self.folder = Path(folder)
        self.vdd = vdd
        self.trimmed = trimmed
        self.devices = devices
        self.spice = session.Session(deck_path, folder)
        self.spice.command("set wr_singlescale", "set wr_vecnames", "option numdgt=9")
        # DC sweeps go to a second process on the sweep deck, which takes the control levels
        # just before each sweep; the two processes never run at the same time
        self.dc = self.spice
        self.dc_levels = {}
        if sweep_deck_path is not None:
            self.dc = session.Session(sweep_deck_path, folder, "sweeps.log")
            self.dc.command("set wr_singlescale", "set wr_vecnames", "option numdgt=9")
        self.now = 0.0
        self.running = False
        self.levels = {}
        self.step = TSTEP

    def close(self):
        try:
            self.spice.close()
        finally:
            if self.dc is not self.spice:
                self.dc.close()

    def cpu_seconds(self):
        """CPU of both ngspice processes; call it after close, once both have been waited for."""
        return self.spice.cpu_seconds()

    # controls
    # Every control source has a DC value for the sweeps and a PWL for the transient. While a
    # transient runs a change is written into the PWL from the present time on, so the solver
    # meets it as a breakpoint with an edge rather than as a jump.
    def set_levels(self, levels, at=None):
        """Set control sources to 0 or 1, now or from given times [(time, {source: bit})]."""
        schedule = [(None, levels)] if at is None else at
        changed = {}
        for moment, step in schedule:
            for source, bit in step.items():
                value = self.vdd if bit else 0.0
                if not self.running:
                    changed.setdefault(source, [])
                    self.levels[source] = value
                    continue
                moment = quiet(self.now) if moment is None else moment
                points = changed.setdefault(source, [(0.0, self.levels.get(source, 0.0)),
                                                     (self.now, self.levels.get(source, 0.0))])
                if value != points[-1][1]:
                    points += [(moment, points[-1][1]), (moment + CONTROL_EDGE, value)]
                self.levels[source] = value
        lines = []
        for source, points in changed.items():
            if not self.running:
                value = self.levels[source]
                lines += [f"alter v{source} dc={value}", f"alter @v{source}[pwl] = [ 0 {value} ]"]
            elif len(points) > 2:
                pairs = " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points)
                lines.append(f"alter @v{source}[pwl] = [ {pairs} ]")
        if lines:
            self.spice.command(*lines)

    @staticmethod
    def comparator_levels(value):
        return {f"trimc{bit}": level for bit, level in enumerate(calibration.comparator_bits(value))}

    def comparator(self, value, at=None):
        """Signed comparator trim now, or a schedule [(time, trim)] when value is None."""
        if not self.trimmed:
            raise OffsetError("nikso_comp has no trim pins")
        if at is None:
            self.set_levels(self.comparator_levels(value))
        else:
            self.set_levels(None, [(moment, self.comparator_levels(trim)) for moment, trim in at])

    def samplers(self, values):
        levels = {}
        for name, value in values.items():
            levels.update({f"trim{name}{bit}": level
                           for bit, level in enumerate(calibration.sampler_bits(value))})
        self.set_levels(levels)

    def hysteresis(self, code):
        self.set_levels({"hyst0": code & 1, "hyst1": (code >> 1) & 1})

    def apply_mismatch(self, shifts):
        lines = [f"alter @{device}[delvtrand]={shift:.6e}"
                 for (device, _), shift in zip(self.devices, shifts)]
        for spice in {id(self.spice): self.spice, id(self.dc): self.dc}.values():
            for start in range(0, len(lines), 50):
                spice.command(*lines[start:start + 50])

    # analyses
    def sweep(self, start, stop, step, name, hold=0.0):
        """DC sweep of the line level, returning pad, comparator and sampler-input differentials.

        With hold, the sweep runs first with the line moved by hold and then again at the
        levels given, and the comparator output at the first point of the first pass comes
        back as well. The second pass begins from the first pass's last solution rather than
        from a new operating point, so a window keeps the state that the line had at the
        moved level.
        """
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        nested = f" vhold {hold:.6e} 0 {-hold:.6e}" if hold else ""
        if self.dc is not self.spice:
            changed = [f"alter v{source} dc={value}" for source, value in self.levels.items()
                       if self.dc_levels.get(source) != value]
            if changed:
                self.dc.command(*changed)
            self.dc_levels.update(self.levels)
        analysis = f"dc vu {start:.6e} {stop:.6e} {step:.6e}{nested}"
        try:
            self.run_sweep(self.dc, analysis, path)
        except session.SessionError:
            if self.dc is self.spice or self.running:
                raise
            # Past a fold every homotopy can fail under KLU where Sparse gets through (tt seed 3,
            # the falling window sweep), so the sweep runs again in the Sparse process.
            self.run_sweep(self.spice, analysis, path)
        table = trip.read_columns(path, 4)
        if not hold:
            return table[:, 1], table[:, 2], table[:, 3]
        if table.shape[0] % 2:
            raise OffsetError(f"{name}: a held sweep gave {table.shape[0]} points, not two passes")
        held = table[0, 2]
        table = table[table.shape[0] // 2:]
        return table[:, 1], table[:, 2], table[:, 3], held

    @staticmethod
    def run_sweep(spice, analysis, path):
        if path.exists():
            path.unlink()
        try:
            spice.command(analysis, f"wrdata {path.name} v(padp,padn) v(compp,compn) v(sampp,sampn)",
                          "destroy all")
        except session.SessionError:
            # a sweep that stops leaves its sources at the last level tried
            spice.command("destroy all", "alter vu dc=0", "alter vhold dc=0")
            raise

    def grid_sweep(self, start, stop, step, coarse, name, column, near=None):
        """A DC sweep on the grid start + n step, run coarse first and then fine where the output turns.

        Returns the pad differential and the watched output (1 comparator, 2 sampler inputs) at
        the coarse points, with the fine points in place of the coarse interval where the output
        first changes sign. With near given, that interval is refined only if it lies within a
        coarse step of the level near. The fine pass is held at the sweep's start first, so it
        enters the interval in the state the coarse pass had there. It is kept only if it
        begins on the coarse pass's solution and turns within the interval; otherwise the whole
        sweep runs on the fine grid.
        """
        count = round((stop - start) / step)
        if count <= 0 or count % coarse or abs(start + count * step - stop) > abs(step) * 1e-6:
            raise OffsetError(f"sweep {start}..{stop} is not a whole number of coarse steps of {step}")
        # A jump between the window's states can stop the solver on a coarse step, where the
        # fine grid passes; the whole sweep then runs on the fine grid.
        try:
            columns = self.sweep(start, stop, step * coarse, name)
        except session.SessionError:
            columns = self.sweep(start, stop, step, f"{name}_full")
            return columns[0], columns[column]
        pad, output = columns[0], columns[column]
        if pad.size != count // coarse + 1:
            raise OffsetError(f"{name}: coarse sweep gave {pad.size} points, expected {count // coarse + 1}")
        turns = np.flatnonzero((output[1:] > 0) != (output[:-1] > 0))
        if turns.size == 0:
            return pad, output
        index = int(turns[0])
        if near is not None and min(abs(pad[index] - near), abs(pad[index + 1] - near)) > abs(pad[1] - pad[0]):
            return pad, output
        begin = start + index * coarse * step
        try:
            fine = self.sweep(begin, begin + coarse * step, step, f"{name}_fine", hold=start - begin)
        except session.SessionError:
            fine = None
        if fine is not None:
            fine_pad, fine_output = fine[0], fine[column]
            if (fine_pad.size == coarse + 1 and (fine[3] > 0) == (output[0] > 0)
                    and same_solution(fine_output[0], output[index])
                    and np.any((fine_output > 0) != (fine_output[0] > 0))):
                return (np.concatenate((pad[:index], fine_pad, pad[index + 2:])),
                        np.concatenate((output[:index], fine_output, output[index + 2:])))
        columns = self.sweep(start, stop, step, f"{name}_full")
        return columns[0], columns[column]

    def noise(self):
        """Front-end noise at the sampler inputs, integrated from 1 MHz to 100 GHz."""
        values = self.spice.values("noise v(sampp,sampn) vu dec 20 1meg 100g",
                                   "setplot noise2", "print onoise_total", "destroy all")
        if "onoise_total" not in values:
            raise OffsetError("the noise analysis printed no total")
        return values["onoise_total"]

    def ramp(self, points):
        pairs = " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points)
        self.spice.command(f"alter @vu[pwl] = [ {pairs} ]")

    def start(self, stop, until):
        self.spice.command("delete all", f"stop when time > {until:.6e}",
                           f"tran {self.step:.3e} {stop:.6e}")
        self.now = until
        self.running = True

    def finish(self):
        """Leave the transient, so that DC analyses and a new run can follow."""
        self.spice.command("delete all", "destroy all")
        self.running = False
        self.now = 0.0
        for source, value in self.levels.items():
            self.spice.command(f"alter v{source} dc={value}", f"alter @v{source}[pwl] = [ 0 {value} ]")

    def advance(self, until):
        if until <= self.now:
            raise OffsetError("the transient cannot go back in time")
        self.spice.command("delete all", f"stop when time > {until:.6e}", "resume")
        self.now = until

    def read(self, points):
        return self.spice.measure(points)

    def decisions(self, firings, read_delay=READ_DELAY):
        """Q of each sampler for the given firings, read once it has settled."""
        moments = {name: moment + read_delay for name, moment in firings}
        if len(moments) != len(firings):
            raise OffsetError("a decision step takes each sampler once")
        self.advance(max(moments.values()) + 1e-12)
        values = self.read({f"q{name}": (f"v(q{name})", moment) for name, moment in moments.items()})
        return {name: trip.logic_level(values[f"q{name}"], self.vdd) for name in moments}


# CALIBRATION OF ONE SEED

def density(decided):
    return sum(decided.values()) / len(decided)


def ramp_plan(start, span, periods):
    """A ramp of the line level from -span to span, one firing of each sampler a step of it.

    The level jumps to -span at start and holds for two periods before the ramp begins.
    """
    first = first_firing(start + CONTROL_EDGE + 2 * PERIOD)
    begin = firing(first)[1] - PERIOD / 8
    end = begin + periods * PERIOD
    points = [(start + 1e-12, 0), (start + CONTROL_EDGE, -span), (begin, -span), (end, span),
              (end + 5e-12, 0)]
    return {"first": first, "periods": periods, "end": end, "points": points}


class Seed:
    """One mismatch seed: DC figures, the three calibration steps and the measured residuals."""

    def __init__(self, bench, index, check_steps=None, measure_range=False):
        self.bench = bench
        self.measure_range = measure_range
        self.index = index
        self.m = check_steps
        self.row = {"seed": index}
        self.failures = []
        self.period = 0

    def fail(self, what):
        self.failures.append(what)

    # DC FIGURES AT CODE 0
    def code0_dc(self):
        bench = self.bench
        bench.hysteresis(0)
        bench.samplers({name: 0 for name in SAMPLERS})
        if bench.trimmed:
            bench.comparator(0)
        pad, _, samp = bench.sweep(-DC_SPAN, DC_SPAN, DC_STEP, f"dc_seed{self.index:02d}")
        offset, gain = trip.zero_crossing(pad, samp)
        self.row["offset_pad_mv"] = -offset * 1e3
        self.row["gain"] = gain
        self.polarity = None
        if bench.trimmed:
            shifts = {}
            for value in (calibration.COMPARATOR_LIMIT, -calibration.COMPARATOR_LIMIT):
                bench.comparator(value)
                pad, _, samp = bench.sweep(-DC_SPAN, DC_SPAN, DC_STEP, f"dc_seed{self.index:02d}")
                crossing, _ = trip.zero_crossing(pad, samp)
                shifts[value] = offset - crossing
            bench.comparator(0)
            upper, lower = shifts[calibration.COMPARATOR_LIMIT], shifts[-calibration.COMPARATOR_LIMIT]
            if upper * lower >= 0:
                raise OffsetError(f"seed {self.index}: the comparator trim does not move both ways "
                                  f"({upper * 1e3:.2f} and {lower * 1e3:.2f} mV)")
            # trim value as the search sees it, so that the density rises with it
            self.polarity = 1 if upper > 0 else -1
            self.row["comparator_direction"] = self.polarity
            self.row["comparator_range_mv"] = min(abs(upper), abs(lower)) * 1e3
            self.row["comparator_step_mv"] = (abs(upper) + abs(lower)) / 2 / 127 * 1e3
        return gain

    # TRANSIENT STEPS
    def comparator(self, value):
        self.bench.comparator(self.polarity * value)

    def window4(self, apply):
        """Apply a setting, then one decision of each sampler in the first period that has settled."""
        apply()
        firings, _ = step_firings(self.bench.now, SETTLE_STEP, 4)
        return self.bench.decisions(firings)

    def walk(self, values):
        """Decisions of consecutive centring steps, one firing each, the next sampler in turn.

        Each trim is applied just after the previous firing, so every step takes a quarter
        period, and the run stops once at the end to read every decision.
        """
        bench = self.bench
        schedule, firings = [], []
        moment = quiet(bench.now)
        for value in values:
            index = first_firing(moment + CONTROL_EDGE)
            schedule.append((moment, value))
            firings.append(firing(index))
            moment = quiet(firings[-1][1])
        self.comparator_at(schedule)
        bench.advance(firings[-1][1] + READ_DELAY + 1e-12)
        values_read = bench.read({f"w{index}": (f"v(q{name})", moment + READ_DELAY)
                                  for index, (name, moment) in enumerate(firings)})
        return [trip.logic_level(values_read[f"w{index}"], bench.vdd) for index in range(len(firings))]

    def comparator_at(self, schedule):
        self.bench.comparator(None, [(moment, self.polarity * value) for moment, value in schedule])


    def ramp_trips(self, plan, what):
        """Trip of each sampler on a ramp, from its decisions and its input at each firing."""
        bench = self.bench
        firings = [firing(index) for index in range(plan["first"], plan["first"] + 4 * plan["periods"])]
        points = {}
        for index, (name, moment) in enumerate(firings):
            points[f"q{index}"] = (f"v(q{name})", moment + READ_DELAY)
            points[f"v{index}"] = ("sampdiff", moment)
        values = bench.read(points)
        trips = {}
        for name in SAMPLERS:
            mine = [index for index, (who, _) in enumerate(firings) if who == name]
            inputs = [values[f"v{index}"] for index in mine]
            decisions = [trip.logic_level(values[f"q{index}"], bench.vdd) for index in mine]
            try:
                trips[name] = trip.ramp_trip(inputs, decisions)
            except trip.TripError:
                # a trip outside the ramp is reported at the ramp's end, which fails its row
                trips[name] = (max(inputs) if decisions[-1] == 0 else min(inputs)), 0.0, 0
                self.fail(f"sampler {name.upper()} trip outside the {what} ramp")
        return trips

    def steps_in_step1(self):
        steps = calibration.SAMPLER_BITS
        if self.bench.trimmed:
            steps += calibration.COMPARATOR_BITS + 2 + 2
        return steps

    def calibrate(self, gain):
        bench = self.bench
        row = self.row

        # timeline fixed ahead of the run, so the ramps can be written into the line source
        first = START_WAIT
        step1_end = after_steps(first, self.steps_in_step1(), SETTLE_STEP)
        idle_at = quiet(step1_end + 2.5 * PERIOD)
        span = RAMP_SPAN / gain
        ramps = [ramp_plan(idle_at, span, RAMP_PERIODS)]
        if self.measure_range:
            for _ in ("low", "high"):
                ramps.append(ramp_plan(quiet(ramps[-1]["end"] + PERIOD), RANGE_SPAN / gain, RANGE_PERIODS))
        points = [(0, 0)]
        for plan in ramps:
            points += plan["points"]
        bench.ramp(points)
        ramp_end = ramps[-1]["end"]
        stop = ramp_end + HYSTERESIS_WAIT + 10 * PERIOD
        bench.start(stop, first)

        # STEP 1: comparator, then samplers, at code 0
        comparator = 0
        if bench.trimmed:
            def summed(value):
                decided = self.window4(lambda: self.comparator(value))
                return density(decided) > 0.5
            comparator = calibration.comparator_search(summed)
            row["comparator_trim"] = comparator
            if abs(comparator) >= calibration.COMPARATOR_LIMIT:
                self.fail("comparator trim at the end of its range")
            low = self.window4(lambda: self.comparator(max(comparator - self.m, -127)))
            high = self.window4(lambda: self.comparator(min(comparator + self.m, 127)))
            row["comparator_check"] = f"{density(low):.2f}/{density(high):.2f}"
            if not calibration.density_rises(density(low), density(high)):
                self.fail("comparator check")
            self.comparator(comparator)

        trims = calibration.sampler_searches(lambda trials: self.window4(lambda: bench.samplers(trials)),
                                             SAMPLERS)
        bench.samplers(trims)
        for name in SAMPLERS:
            row[f"trim_{name}"] = trims[name]
            if calibration.at_limit(trims[name], calibration.SAMPLER_LOW, calibration.SAMPLER_HIGH):
                self.fail(f"sampler {name.upper()} trim at the end of its range")
        if bench.trimmed:
            low = self.window4(lambda: self.comparator(max(comparator - self.m, -127)))
            high = self.window4(lambda: self.comparator(min(comparator + self.m, 127)))
            for name in SAMPLERS:
                row[f"check_{name}"] = f"{low[name]}/{high[name]}"
                if not calibration.density_rises(low[name], high[name]):
                    self.fail(f"sampler {name.upper()} check")
            self.comparator(comparator)
        else:
            self.fail("comparator search and sampler checks not run: nikso_comp has no trim")
        if abs(bench.now - step1_end) > 1e-13:
            raise OffsetError(f"step 1 ended at {bench.now * 1e9:.4f} ns, planned {step1_end * 1e9:.4f} ns")

        # RESIDUALS ON A RAMP AT CODE 0
        bench.advance(ramps[0]["end"] + PERIOD)
        bench.spice.command("let sampdiff = v(sampp) - v(sampn)")
        # each sampler's idle input is taken at its own firing, since the others' kickback
        # ripples the sampler inputs by about a millivolt
        last = first_firing(idle_at)
        idle_firings = [firing(index) for index in range(last - 4, last)]
        idle = bench.read({f"i{name}": ("sampdiff", moment) for name, moment in idle_firings})
        idle = {name: idle[f"i{name}"] for name in SAMPLERS}
        row["idle_mv"] = sum(idle.values()) / 4 * 1e3
        for name, (level, gap, wrong) in self.ramp_trips(ramps[0], "residual").items():
            row[f"residual_{name}_mv"] = (level - idle[name]) * 1e3
            row[f"ramp_gap_{name}_mv"] = gap * 1e3
            if wrong:
                row[f"ramp_disagree_{name}"] = wrong

        # TRIM RANGE OF EACH SAMPLER, FIRST SEED ONLY
        if self.measure_range:
            for plan, code in zip(ramps[1:], (calibration.SAMPLER_LOW, calibration.SAMPLER_HIGH)):
                bench.samplers({name: code for name in SAMPLERS})
                bench.advance(plan["end"] + PERIOD)
                bench.spice.command("let sampdiff = v(sampp) - v(sampn)")
                for name, (level, _, _) in self.ramp_trips(plan, f"code {code}").items():
                    row[f"trip_{name}_code{code}_mv"] = level * 1e3
            bench.samplers(trims)

        # STEP 2: the state at code 2 sets the walk's direction
        if not bench.trimmed:
            return None
        bench.hysteresis(2)
        bench.advance(bench.now + HYSTERESIS_WAIT)
        state = bool(self.walk([comparator])[0])
        row["centre_start_state"] = int(state)
        return comparator, state

    # STEP 2: CENTRING AT CODE 2
    # The logic steps the trim one code a decision and waits five words after each step, so
    # near a fold of the window the comparator has several nanoseconds to flip. Here a flip at
    # the first code past a fold took 1.0 to 4.9 ns (tt seed 1, ss_hot seed 15), and the time
    # grows without bound as the fold nears a code, so no short transient settle finds the
    # logic's code. Each probe is therefore a DC sweep of the line from outside the window to
    # the idle level at one trim: the comparator comes from the side the walk comes from, and
    # settles fully.
    def centre(self, start, state):
        bench = self.bench
        row = self.row
        bench.finish()
        sweeps = []
        levels = {True: [], False: []}

        def probe(value, falling):
            self.comparator(value)
            name = f"fold_{'down' if falling else 'up'}_seed{self.index:02d}"
            sign = 1 if falling else -1
            # At ff_cold the operating point at the start of a sweep now and then fails ("trouble
            # with node iref") or lands in the other state although the line is far outside the
            # window; the sweep then starts again from the next level out there.
            for span in FOLD_SPANS:
                try:
                    if levels[falling]:
                        # near the fold only the line around the idle level is swept, held first
                        # outside the window; a start in the other state means the trip lies beyond
                        pad, _, out, held = bench.sweep(sign * FOLD_NEAR, -sign * FOLD_NEAR, -sign * WINDOW_STEP,
                                                        name, hold=sign * (span - FOLD_NEAR))
                    else:
                        pad, out = bench.grid_sweep(sign * span, -sign * FOLD_TAIL, -sign * WINDOW_STEP,
                                                    WINDOW_COARSE, name, 1, near=0.0)
                        held = out[0]
                except session.SessionError:
                    continue
                if (held > 0) == falling:
                    break
            else:
                raise OffsetError(f"seed {self.index}: no fold sweep at trim {value} started outside the window")
            sweeps.append(value)
            idle = int(np.argmin(np.abs(pad)))
            if abs(pad[idle]) > WINDOW_STEP / 100:
                raise OffsetError(f"seed {self.index}: the fold sweep has no point at the idle level")
            holds = (out[idle] > 0) != falling
            turns = np.flatnonzero((out[1:] > 0) != (out[:-1] > 0))
            if (out[0] > 0) != falling:
                return holds, value + pad[0] / slope(falling)
            if not turns.size:
                return holds, value + pad[-1] / slope(falling)
            level = (pad[turns[0]] + pad[turns[0] + 1]) / 2
            levels[falling].append((value, level))
            return holds, value + level / slope(falling)

        def slope(falling):
            """Trip shift at the pad a code, between the two probes of this fold farthest apart,
            or else of the other fold, else the code-0 step.

            At code 2 the trim also widens the window, so a trip moves by less than the code-0
            step, and the measured slope is kept within half and twice that step.
            """
            step = row["comparator_step_mv"] * 1e-3
            for seen in (levels[falling], levels[not falling]):
                if len(seen) >= 2:
                    low, high = min(seen), max(seen)
                    if high[0] - low[0] >= 4:
                        measured = (low[1] - high[1]) / (high[0] - low[0])
                        return min(max(measured, step / 2), step * 2)
            return step

        middle, first, second, limited = calibration.centre_from_folds(
            start, state, lambda value: probe(value, True), lambda value: probe(value, False))
        row["walk_flips"] = f"{first}/{second}"
        row["fold_sweeps"] = len(sweeps)
        if limited:
            self.fail("centring walk reached the end of the trim range")
            return start
        row["walk_steps"] = calibration.walk_decisions(start, first, second)
        row["operating_trim"] = middle
        return middle

    # WINDOW AT CODE 2
    def window(self, operating):
        bench = self.bench
        bench.finish()
        bench.hysteresis(2)
        if bench.trimmed:
            self.comparator(operating)
        rising = bench.sweep(-WINDOW_SPAN, WINDOW_SPAN, WINDOW_STEP, f"up_seed{self.index:02d}")
        falling = bench.sweep(WINDOW_SPAN, -WINDOW_SPAN, -WINDOW_STEP, f"down_seed{self.index:02d}")
        upper, lower = trip.window(rising[0], rising[1], falling[0], falling[1])
        self.row["upper_mv"] = upper * 1e3
        self.row["lower_mv"] = lower * 1e3
        self.row["window_mv"] = (upper - lower) * 1e3
        self.row["centre_mv"] = (upper + lower) / 2 * 1e3
        self.row["idle_margin_mv"] = trip.idle_margin(upper, lower) * 1e3


# BENCH

def run(folder, header_text, netlist_text, vdd, seeds):
    cpu_start = clock.process_time()
    trimmed = comparator_trim_pins(netlist_text)
    devices = mismatch_devices(netlist_text)
    path = folder / "offset.sp"
    path.write_text(deck.compose(bench_text(trimmed, vdd, "sparse"), header_text, netlist_text))
    sweep_path = folder / "offset_sweeps.sp"
    sweep_path.write_text(deck.compose(bench_text(trimmed, vdd, "klu"), header_text, netlist_text))
    bench = Bench(folder, path, vdd, trimmed, devices, sweep_path)
    rows, failures, figures, rerun = [], 0, {}, 0
    try:
        check_steps = None
        for index in range(seeds):
            shifts = mismatch(devices, index + 1)
            (folder / f"mismatch_seed{index:02d}.txt").write_text(
                "".join(f"{device} {fins} {shift:.6e}\n" for (device, fins), shift in zip(devices, shifts)))
            bench.apply_mismatch(shifts)
            # once a seed has needed the finer step, the rest of the corner runs on it
            for step in ((TSTEP, FINE_TSTEP) if not rerun else (FINE_TSTEP,)):
                bench.step = step
                seed = Seed(bench, index, measure_range=index == 0)
                gain = seed.code0_dc()
                if index == 0 and "noise_pad_uv_rms" not in figures:
                    noise = bench.noise()
                    figures["noise_sampler_mv_rms"] = noise * 1e3
                    figures["noise_pad_uv_rms"] = noise / gain * 1e6
                    if trimmed:
                        check_steps = calibration.check_steps(noise / gain,
                                                              seed.row["comparator_step_mv"] * 1e-3)
                        figures["check_steps"] = check_steps
                seed.m = check_steps
                try:
                    centring = seed.calibrate(gain)
                except session.SessionError as exc:
                    if "Timestep too small" not in str(exc) or step == FINE_TSTEP:
                        raise
                    # the seed runs again from its start on the finer step
                    bench.finish()
                    rerun += 1
                    continue
                break
            seed.row["tstep_ps"] = bench.step * 1e12
            operating = seed.centre(*centring) if centring else None
            seed.window(operating)
            seed.row["failures"] = "; ".join(seed.failures)
            failures += len(seed.failures)
            rows.append(seed.row)
            print(f"offset: seed {index:02d} " + " ".join(f"{key}={value:.4g}" if isinstance(value, float)
                                                      else f"{key}={value}" for key, value in seed.row.items()),
                  file=sys.stderr, flush=True)
    finally:
        bench.close()
    figures.update(summary(rows, trimmed))
    figures["calibration_failures"] = failures
    figures["seeds_on_fine_step"] = sum(row["tstep_ps"] == FINE_TSTEP * 1e12 for row in rows)
    figures["seeds"] = len(rows)
    figures["mismatch_sigma_mv_4fin"] = SIGMA_4FIN * 1e3
    figures["cpu_seconds"] = bench.cpu_seconds() + clock.process_time() - cpu_start
    write_table(folder / "seeds.txt", rows)
    return figures


def summary(rows, trimmed):
    figures = {}
    residuals = {f"seed{row['seed']:02d}_{name}": row[f"residual_{name}_mv"] for row in rows for name in DATA}
    edges = {f"seed{row['seed']:02d}_{name}": row[f"residual_{name}_mv"] for row in rows for name in EDGES}
    figures["residual_mv"] = abs(trip.worst(residuals)[1])
    figures["residual_resolution_mv"] = max(row[f"ramp_gap_{name}_mv"] for row in rows for name in SAMPLERS) / 2
    figures["edge_residual_mv"] = abs(trip.worst(edges)[1])
    figures["comparator_offset_worst_mv"] = abs(trip.worst(
        {row["seed"]: row["offset_pad_mv"] for row in rows})[1])
    figures["comparator_trim_range_mv"] = (min(row["comparator_range_mv"] for row in rows)
                                           if trimmed else 0.0)
    if trimmed:
        # the comparator check repeated on the sampler checks' decisions, with the sampler trims
        # in place, which is where the summed density rises sharply
        late = 0
        for row in rows:
            below = sum(int(row[f"check_{name}"].split("/")[0]) for name in SAMPLERS) / 4
            above = sum(int(row[f"check_{name}"].split("/")[1]) for name in SAMPLERS) / 4
            late += not calibration.density_rises(below, above)
        figures["comparator_check_after_samplers_failures"] = late
        directions = {row["comparator_direction"] for row in rows}
        if len(directions) != 1:
            raise OffsetError("the comparator trim moves the density one way on some seeds and the other way on others")
        figures["comparator_code_raises_density"] = int(directions.pop() > 0)
    figures.update(sampler_range(rows))
    figures["gain_min"] = min(row["gain"] for row in rows)
    figures["gain_max"] = max(row["gain"] for row in rows)
    figures["idle_margin_mv"] = min(row["idle_margin_mv"] for row in rows)
    figures["window_min_mv"] = min(row["window_mv"] for row in rows)
    figures["window_max_mv"] = max(row["window_mv"] for row in rows)
    figures["window_centre_worst_mv"] = abs(trip.worst({row["seed"]: row["centre_mv"] for row in rows})[1])
    for row in rows:
        figures[f"window_mv_seed{row['seed']:02d}"] = row["window_mv"]
    return figures


def sampler_range(rows):
    """Trim span of each sampler on the first seed, and every seed's untrimmed offset from it.

    The untrimmed offset is the measured residual plus the code times the sampler's mean step,
    since the trip point moves down one step for each code.
    """
    first = rows[0]
    low, high = calibration.SAMPLER_LOW, calibration.SAMPLER_HIGH
    spans = {name: first[f"trip_{name}_code{low}_mv"] - first[f"trip_{name}_code{high}_mv"]
             for name in SAMPLERS}
    if min(spans.values()) <= 0:
        raise OffsetError(f"a sampler trim does not move the trip point down with the code: {spans}")
    steps = {name: span / (high - low) for name, span in spans.items()}
    offsets = {f"seed{row['seed']:02d}_{name}": row[f"residual_{name}_mv"] + row[f"trim_{name}"] * steps[name]
               for row in rows for name in SAMPLERS}
    return {"sampler_trim_range_mv": min(spans.values()) / 2,
            "sampler_step_mv": sum(steps.values()) / len(steps),
            "sampler_offset_worst_mv": abs(trip.worst(offsets)[1])}


def write_table(path, rows):
    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys]
    lines = ["\t".join(keys)]
    for row in rows:
        lines.append("\t".join(f"{row[key]:.4f}" if isinstance(row.get(key), float) else str(row.get(key, ""))
                               for key in keys))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    global TSTEP
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--set", action="append", default=[], help="parameter override NAME=VALUE")
    parser.add_argument("--tstep", type=float, default=TSTEP, help="largest transient step (s)")
    args = parser.parse_args()
    TSTEP = args.tstep

    overrides = dict(item.split("=", 1) for item in args.set)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "offset" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header_text, netlist_text, vdd = deck.bench_inputs(args.corner, overrides)
    try:
        figures = run(folder, header_text, netlist_text, vdd, args.seeds)
    except (OffsetError, session.SessionError, trip.TripError, calibration.CalibrationError,
            deck.DeckError) as exc:
        print(f"offset: {exc}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
