#!/usr/bin/env python3
"""Write the margin tables of doc/wire_loads.rst from the printed figures of the runs."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SCALES = (1, 2)
BEGIN = ".. BEGIN GENERATED TABLES"
END = ".. END GENERATED TABLES"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
HEADER = re.compile(r"^#\s*(command|corner|commit|exit|log):\s*(.*?)\s*$")
RUN_NAME = re.compile(r"^(?P<bench>pi|offset|slew|lane|halfspeed|params_half|deck_[a-z0-9]+)_(?P<corner>tt|ss_hot|ss_cold|ff_cold)"
                      r"(?:_w(?P<scale>[12]))?$")
DECISION_CMS = (150, 250, 300)
HIGH_CM = 350
NOT_RUN = "not run"
FAILED = "failed"
UNFINISHED = "not finished"


class TableError(RuntimeError):
    pass


# RUNS

def read_figures(text, figures):
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))


def read_run(path):
    """Header and figures of one run's printed output; a run without an exit line failed.

    Under signoff sim the bench's own lines are in its command log, which a "log:" header line
    names, relative to the project.
    """
    run = {"figures": {}, "path": Path(path)}
    text = Path(path).read_text()
    for line in text.splitlines():
        header = HEADER.match(line)
        if header:
            run[header.group(1)] = header.group(2)
    read_figures(text, run["figures"])
    if "log" in run:
        log = ROOT / run["log"]
        if not log.exists():
            raise TableError(f"{path} names figures in {log}, which is missing")
        read_figures(log.read_text(), run["figures"])
    for key in ("command", "corner", "commit"):
        if key not in run:
            raise TableError(f"{path} names no {key}")
    run["ok"] = run.get("exit") == "0"
    run["status"] = "" if run["ok"] else (FAILED if "exit" in run else UNFINISHED)
    return run


def read_runs(folder):
    runs = {}
    for path in sorted(Path(folder).glob("*.txt")):
        match = RUN_NAME.match(path.stem)
        if not match:
            continue
        run = read_run(path)
        if run["corner"] != match.group("corner"):
            raise TableError(f"{path} ran at {run['corner']}, not at the corner of its name")
        scale = int(match.group("scale") or 1)
        runs[(match.group("bench"), match.group("corner"), scale)] = run
    return runs


# FIGURES

def figure(name):
    return lambda figures: figures[name]


def worst_of(names, pick=max):
    return lambda figures: pick(figures[name] for name in names)


def decision_time(cms):
    """Slowest decision at 5 mV over the common modes and both directions, in ps; the deck
    prints 999 ps for a case with a wrong decision."""
    return lambda figures: max(figures[f"tdec_{edge}_5mv_cm{cm}"] for edge in ("rise", "fall")
                               for cm in cms) * 1e12


def step_range(figures):
    lows = min(figures[f"step_min_{stream}_deg"] for stream in ("de", "do", "ee", "eo"))
    highs = max(figures[f"step_max_{stream}_deg"] for stream in ("de", "do", "ee", "eo"))
    return (lows, highs)


def trim_spare(offset, span):
    return lambda figures: figures[span] - figures[offset]


# label, bench, value, format, limit
MARGINS = [
    ("Offset: data residual after trim, 20 seeds (mV)", "offset", figure("residual_mv"), "{:.1f}",
     "at most 10"),
    ("Offset: edge residual after trim (mV)", "offset", figure("edge_residual_mv"), "{:.1f}", ""),
    ("Offset: comparator trim range / worst untrimmed offset (mV)", "offset",
     lambda f: (f["comparator_trim_range_mv"], f["comparator_offset_worst_mv"]), "{:.1f} / {:.1f}", ""),
    ("Offset: sampler trim range / worst untrimmed offset (mV)", "offset",
     lambda f: (f["sampler_trim_range_mv"], f["sampler_offset_worst_mv"]), "{:.1f} / {:.1f}", ""),
    ("Offset: idle margin at code 2 (mV)", "offset", figure("idle_margin_mv"), "{:.1f}", "at least 5"),
    ("Sampler: slowest decision at 5 mV, common mode 150 to 300 mV (ps)", "deck_sampler",
     decision_time(DECISION_CMS), "{:.1f}", ""),
    ("Sampler: decision at 5 mV / wrong decisions of 6, common mode 350 mV (ps)", "deck_sampler",
     lambda f: (decision_time((HIGH_CM,))(f), f[f"wrong_5mv_cm{HIGH_CM}"]), "{:.1f} / {:.0f}", ""),
    ("Sampler clocks: slowest 20-80% edge (ps)", "slew", figure("slew_worst_ps"), "{:.1f}", ""),
    ("Sampler clocks: worst duty, distance from 50% (%)", "pi", figure("duty_worst_pct"), "{:.2f}", "1 (plan)"),
    ("Pi: non-monotonic steps over 128 codes", "pi", figure("nonmonotonic_steps"), "{:.0f}", "0"),
    ("Pi: INL (deg)", "pi", figure("inl_deg"), "{:.1f}", "at most 15 (slow corners)"),
    ("Pi: worst DNL (LSB)", "pi", figure("dnl_worst_lsb"), "{:.2f}", ""),
    ("Pi: smallest / largest step (deg)", "pi", step_range, "{:.2f} / {:.2f}", "2.81 nominal"),
    ("Pi: quadrature error (deg)", "pi", figure("quadrature_error_deg"), "{:.1f}", "at most 6"),
    ("Pi: smallest interpolator swing (Vppd)", "pi", figure("swing_min_vppd"), "{:.3f}", ""),
    ("Clock buffer: smallest input swing that runs it / largest that stops it (mVppd)", "deck_clkbuf",
     lambda f: (f["running_swing_min_vppd"] * 1e3, f["stopped_swing_max_vppd"] * 1e3), "{:.1f} / {:.1f}", ""),
    ("Clock buffer: worst duty, distance from 50% (%)", "deck_clkbuf", figure("duty_error_max_pct"),
     "{:.2f}", ""),
    ("Deserialiser: hand-over setup / hold slack (ps)", "deck_deser",
     lambda f: (f["handover_setup_ps"], f["handover_hold_ps"]), "{:.1f} / {:.1f}", ""),
    ("Deserialiser: word errors / words checked", "deck_deser",
     lambda f: (f["word_errors"], f["words_checked"]), "{:.0f} / {:.0f}", "0"),
    ("Divider: CK2G slips, every quadrant boundary and the wrap (pi bench)", "pi",
     figure("divider_slips"), "{:.0f}", "0"),
    ("Divider: CK2G slips after reset (divider deck)", "deck_div4", figure("ck2g_slips"), "{:.0f}", "0"),
]

LANE = [
    ("Trained interpolator code", figure("trained_code"), "{:.0f}"),
    ("Bit errors / bits compared", lambda f: (f["bit_errors"], f["bits_compared"]), "{:.0f} / {:.0f}"),
    ("Eye at the data-sampler inputs (mV, UI)", lambda f: (f["eye_height_mv"], f["eye_width_ui"]),
     "{:.0f}, {:.2f}"),
    ("Eye at the pads (mV, UI)", lambda f: (f["pad_eye_height_mv"], f["pad_eye_width_ui"]), "{:.0f}, {:.2f}"),
    ("Edge bias (UI)", figure("edge_bias_ui"), "{:.3f}"),
    ("DE / DO against the eye centre (UI)",
     lambda f: (f["sampling_offset_ui"], f["sampling_offset_do_ui"]), "{:.3f} / {:.3f}"),
    ("CK2G capture setup / hold (ps)", lambda f: (f["capture_setup_ps"], f["capture_hold_ps"]),
     "{:.1f} / {:.1f}"),
    ("Phase detector: wrong / right votes", lambda f: (f["pd_wrong_votes"], f["pd_right_votes"]),
     "{:.0f} / {:.0f}"),
    ("Latency (ns)", figure("latency_ns"), "{:.2f}"),
    ("Energy, slice supply + clock pins (pJ/bit)",
     lambda f: (f["energy_supply_pj_per_bit"], f["energy_clock_pj_per_bit"]), "{:.3f} + {:.3f}"),
    ("Model against transistors: height / width (%)",
     lambda f: (f["model_eye_error_pct"], f["model_eye_width_error_pct"]), "{:.1f} / {:.1f}"),
    ("CPU: whole bench (s)", figure("cpu_seconds"), "{:.0f}"),
]

HALFSPEED = [
    ("Interpolator code (half-speed phase table, centred on the pulse)", figure("pi_code"), "{:.0f}"),
    ("Code's distance from the pulse centre (ps)", figure("code_phase_error_ps"), "{:.1f}"),
    ("Bit errors / bits compared", lambda f: (f["bit_errors"], f["bits_compared"]), "{:.0f} / {:.0f}"),
    ("Eye at the data-sampler inputs (mV, UI)", lambda f: (f["eye_height_mv"], f["eye_width_ui"]),
     "{:.0f}, {:.2f}"),
    ("Eye at the pads (mV, UI)", lambda f: (f["pad_eye_height_mv"], f["pad_eye_width_ui"]), "{:.0f}, {:.2f}"),
    ("DE / DO against the eye centre (UI)",
     lambda f: (f["sampling_offset_ui"], f["sampling_offset_do_ui"]), "{:.3f} / {:.3f}"),
    ("CK2G capture setup / hold (ps)", lambda f: (f["capture_setup_ps"], f["capture_hold_ps"]),
     "{:.1f} / {:.1f}"),
    ("Pad to deserialiser output (ns)", figure("pad_to_deser_ns"), "{:.2f}"),
    ("Energy, slice supply + clock pins (pJ/bit)",
     lambda f: (f["energy_supply_pj_per_bit"], f["energy_clock_pj_per_bit"]), "{:.3f} + {:.3f}"),
    ("CPU: whole bench (s)", figure("cpu_seconds"), "{:.0f}"),
]


def cell(run, value, fmt):
    """The formatted figure of a run, or why there is none."""
    if run is None:
        return NOT_RUN
    if not run["ok"]:
        return run["status"]
    try:
        result = value(run["figures"])
    except KeyError as exc:
        raise TableError(f"{run['path']} printed no {exc.args[0]}") from exc
    values = result if isinstance(result, tuple) else (result,)
    return fmt.format(*values)


# TEXT

def grid(rows):
    """An RST grid table; the first row is the header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = rule.replace("-", "=")
    lines = [rule]
    for index, row in enumerate(rows):
        lines.append("| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |")
        lines.append(head if index == 0 else rule)
    return "\n".join(lines)


def margins_table(runs, corner):
    rows = [["Margin"] + [f"{scale}x wire load" for scale in SCALES] + ["Limit"]]
    for label, bench, value, fmt, limit in MARGINS:
        rows.append([label] + [cell(runs.get((bench, corner, scale)), value, fmt) for scale in SCALES]
                    + [limit or ""])
    return grid(rows)


def column_table(runs, keys, items, heading):
    rows = [[heading] + [title for title, _ in keys]]
    for label, value, fmt in items:
        rows.append([label] + [cell(runs.get(key), value, fmt) for _, key in keys])
    return grid(rows)


BENCH_NAMES = {"pi": "interpolator bench", "offset": "offset bench", "slew": "clock edges of the pi sweep",
               "lane": "lane bench", "halfspeed": "half-speed lane",
               "params_half": "model parameter decks with the half-speed table"}


def runs_table(runs):
    rows = [["Run", "Corner", "Wire load", "Command", "Commit", "CPU (s)"]]
    for (bench, corner, scale), run in sorted(runs.items(), key=lambda item: (
            item[0][0], CORNERS.index(item[0][1]), item[0][2])):
        name = BENCH_NAMES.get(bench, bench.replace("deck_", "") + " deck")
        cpu = run["figures"].get("cpu_seconds")
        status = f"{cpu:.0f}" if run["ok"] and cpu is not None else run["status"]
        rows.append([name, corner, f"{scale}x", f"``{run['command']}``", run["commit"], status])
    return grid(rows)


def section(title, body):
    return [title, "~" * len(title), "", body, ""]


def tables(runs):
    lane_keys = [(f"tt {scale}x", ("lane", "tt", scale)) for scale in SCALES]
    half_keys = [("tt", ("halfspeed", "tt", 1))]
    parts = [".. Generated by bench/wire_loads.py from the runs under build/wires; edit the script.", ""]
    for corner in CORNERS:
        parts += section(f"Margins at {corner}", margins_table(runs, corner))
    parts += section("Lane at the typical corner", column_table(runs, lane_keys, LANE, "Lane figure"))
    parts += section("Half-speed lane", column_table(runs, half_keys, HALFSPEED, "Half-speed figure"))
    parts += section("Runs", runs_table(runs))
    return "\n".join(parts)


def fill(document, generated):
    """The document with the text between the markers replaced."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError("the document needs one pair of generated-table markers in order")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n\n" + generated + "\n" + END + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "wires"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "wire_loads.rst"))
    args = parser.parse_args()
    try:
        runs = read_runs(args.runs)
        if not runs:
            raise TableError(f"no runs under {args.runs}")
        out = Path(args.out)
        out.write_text(fill(out.read_text(), tables(runs)))
    except (TableError, OSError) as exc:
        print(f"wire_loads: {exc}", file=sys.stderr)
        return 1
    print(f"runs = {len(runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
