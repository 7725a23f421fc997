#!/usr/bin/env python3
"""Self-checking logic bench: nikso_logic around the slice model, and the Icarus reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import rtl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARAMS_DIRS = (ROOT / "tests" / "cases" / "model_params_tt", ROOT / "tests" / "cases" / "model_params")
PARAM_FILES = ("params.txt", "pulse_16g.txt", "pi_table.txt")
UI_16G = 62.5e-12
TESTBENCH = ROOT / "bench" / "sv" / "logic_tb.sv"
RESET_TEST = ROOT / "bench" / "logic" / "reset_test.py"
TOP = "logic_tb"
BUILD_JOBS = 1
CASE_TIMEOUT_S = 1800
RESET_TIMEOUT_S = 600

COMPARATOR_CODES = 127
SAMPLER_CODES = 31

# CASES
# Each case is one run of the binary with a fixed seed. Offsets are given as fractions of the
# trim's range (COMPARATOR_CODES or SAMPLER_CODES steps of the model's trim step).
CASES = [
    {"name": "bringup_prbs7", "seed": 11, "check_words": 16384},
    {"name": "bringup_prbs31", "seed": 12, "check_words": 16384},
    {"name": "cal_offsets", "seed": 13, "check_words": 2048,
     "comparator": 0.23, "samplers": (0.08, -0.05, 0.03, -0.10)},
    {"name": "cal_beyond_range", "seed": 14, "comparator": 1.5},
    {"name": "cal_walk_end", "seed": 25, "comparator": 0.6},
    {"name": "cal_data", "seed": 15},
    {"name": "timeout_idle", "seed": 16},
    {"name": "timeout_cal", "seed": 17},
    {"name": "timeout_acquire", "seed": 18},
    {"name": "timeout_lock", "seed": 19},
    {"name": "idle_return", "seed": 20, "check_words": 2048},
    {"name": "track_300ppm", "seed": 21, "check_words": 8192},
    {"name": "halfspeed", "seed": 22, "check_words": 4096},
    {"name": "host_300ppm", "seed": 23},
    {"name": "reset_in_lock", "seed": 24, "check_words": 2048},
    {"name": "stuck_0", "seed": 26, "check_words": 40960},
    {"name": "stuck_1", "seed": 27, "check_words": 40960},
    {"name": "idle_from_0", "seed": 28, "check_words": 2048},
    {"name": "idle_from_1", "seed": 29, "check_words": 2048},
    {"name": "idle_stray", "seed": 30},
    {"name": "payload", "seed": 31, "check_words": 8192},
    {"name": "lost_lock", "seed": 32},
    {"name": "timeout_lowered", "seed": 33},
    {"name": "step_in_range", "seed": 34, "check_words": 2048},
]
SAMPLERS = ("samp_offset_de_v", "samp_offset_do_v", "samp_offset_ee_v", "samp_offset_eo_v")

ASSERTION = re.compile(r"^(\[\d+\] )?%Error")
# Assertions of the model and the logic are reported and counted, not fatal, so one that
# fires leaves the rest of the case to run; a flood of them still stops the case.
ERROR_LIMIT = "+verilator+error+limit+10000"
SUMMARY = re.compile(r"^(case_checks|case_failures|case_bits_checked)\s*=\s*(\S+)\s*$")
STARTED = re.compile(r"^case (\S+) seed")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


# MODEL PARAMETERS

def params_dir():
    for folder in PARAMS_DIRS:
        if (folder / "params.txt").exists():
            return folder
    raise BenchError("no model parameter set in " + " or ".join(str(p) for p in PARAMS_DIRS))


def read_params(text):
    """name -> value of a params.txt text; '#' starts a comment."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"params line {number} is not 'name value': {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError as exc:
            raise BenchError(f"params line {number} has no number: {line!r}") from exc
    return values


def with_offsets(text, comparator=None, samplers=None):
    """The params text with the front end's and the samplers' offsets set as fractions of
    their trim ranges."""
    values = read_params(text)
    changes = {}
    if comparator is not None:
        changes["fe_offset_v"] = comparator * COMPARATOR_CODES * need(values, "trimc_step_v")
    if samplers is not None:
        step = need(values, "samp_trim_step_v")
        for name, fraction in zip(SAMPLERS, samplers):
            changes[name] = fraction * SAMPLER_CODES * step
    lines = []
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes.pop(words[0]):.6e}"
        lines.append(line)
    if changes:
        raise BenchError("params without " + ", ".join(sorted(changes)))
    return "\n".join(lines) + "\n"


def need(values, name):
    if name not in values:
        raise BenchError(f"params without {name}")
    return values[name]


def read_column(text):
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            values.append(float(words[0]))
        except ValueError as exc:
            raise BenchError(f"pulse line {number} is not a number: {line!r}") from exc
        if len(words) != 1:
            raise BenchError(f"pulse line {number} holds more than one number: {line!r}")
    if len(values) < 2:
        raise BenchError("pulse file holds fewer than two samples")
    return values


def pulse_8g(pulse_16g, step_s):
    """The 8 Gb/s pulse as two 16 Gb/s bits one after the other, which the linear channel
    and driver make exact; the second bit is read between samples by linear interpolation."""
    if step_s <= 0.0:
        raise BenchError(f"pulse step {step_s} s is not positive")
    shift = UI_16G / step_s
    whole = int(shift)
    length = len(pulse_16g) + whole + 1
    padded = pulse_16g + [0.0] * (whole + 2)

    def delayed(index):
        position = index - shift
        if position < 0.0:
            return 0.0
        low = int(position)
        fraction = position - low
        return padded[low] + fraction * (padded[low + 1] - padded[low])

    return [padded[i] + delayed(i) for i in range(length)]


# BUILD AND RUN

def sources():
    try:
        logic_files = rtl.sources()
    except rtl.RtlError as exc:
        raise BenchError(str(exc)) from exc
    model = sorted((ROOT / "model").glob("*.sv"))
    if not (ROOT / "model" / "nikso_rx_model.sv").exists():
        raise BenchError("missing model/nikso_rx_model.sv")
    return logic_files + model + [TESTBENCH]


def build(folder):
    obj = folder / "obj"
    if obj.exists():
        shutil.rmtree(obj)
    command = ["verilator", "--binary", "--timing", "-j", str(BUILD_JOBS), "-O3", "-CFLAGS", "-O2",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               "--top-module", TOP, "-Mdir", str(obj), "-o", TOP] + [str(p) for p in sources()]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = obj / TOP
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"verilator build failed, see {folder / 'build.log'}")
    return binary


def parse_case(text, name):
    """Checks, failed checks and bits checked of one case from its output.

    The assertions of the design and the model count as one more check, failed when any of
    them fired. A case that started and stopped without its summary (a $fatal in the design)
    counts as one more failed check; a case that never started raises.
    """
    started = [m.group(1) for m in map(STARTED.match, text.splitlines()) if m]
    if name not in started:
        raise BenchError(f"case {name} did not start")
    summary = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match:
            try:
                summary[match.group(1)] = int(match.group(2))
            except ValueError as exc:
                raise BenchError(f"case {name}: unreadable summary line {line!r}") from exc
    lines = text.splitlines()
    listed = sum(1 for line in lines if line.startswith("check "))
    failed_lines = sum(1 for line in lines if line.startswith("check FAIL"))
    assertions = sum(1 for line in lines if ASSERTION.match(line) and "$stop" not in line
                     and "$finish" not in line)
    fired = 1 if assertions else 0
    if set(summary) != {"case_checks", "case_failures", "case_bits_checked"}:
        return {"checks": listed + 2, "failures": failed_lines + fired + 1, "bits": 0,
                "assertions": assertions, "complete": False}
    if summary["case_checks"] != listed or summary["case_failures"] != failed_lines:
        raise BenchError(f"case {name}: summary disagrees with its check lines")
    return {"checks": summary["case_checks"] + 1, "failures": summary["case_failures"] + fired,
            "bits": summary["case_bits_checked"], "assertions": assertions, "complete": True}


def line_pulses(params, folder):
    """The 16 and 8 Gb/s pulse files; the 8 Gb/s one is derived when the set has none."""
    given = params / "pulse_8g.txt"
    if given.exists():
        return params / "pulse_16g.txt", given, False
    step = need(read_params((params / "params.txt").read_text()), "pulse_step_s")
    derived = folder / "pulse_8g.txt"
    samples = pulse_8g(read_column((params / "pulse_16g.txt").read_text()), step)
    derived.write_text("".join(f"{value:.9e}\n" for value in samples))
    return params / "pulse_16g.txt", derived, True


def run_case(binary, folder, params, pulses, case):
    run_folder = folder / case["name"]
    run_folder.mkdir(parents=True, exist_ok=True)
    text = (params / "params.txt").read_text()
    if "comparator" in case or "samplers" in case:
        text = with_offsets(text, case.get("comparator"), case.get("samplers"))
    (run_folder / "params.txt").write_text(text)
    arguments = [str(binary), ERROR_LIMIT, f"+case={case['name']}", f"+seed={case['seed']}",
                 f"+params={run_folder / 'params.txt'}", f"+pulse={pulses[0]}",
                 f"+pulse_8g={pulses[1]}", f"+pi_table={params / 'pi_table.txt'}"]
    if "check_words" in case:
        arguments.append(f"+check_words={case['check_words']}")
    try:
        result = subprocess.run(arguments, cwd=run_folder, capture_output=True, text=True,
                                timeout=CASE_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"case {case['name']} ran past {CASE_TIMEOUT_S} s") from exc
    output = result.stdout + result.stderr
    (run_folder / "run.log").write_text(output)
    outcome = parse_case(output, case["name"])
    if result.returncode != 0 and outcome["complete"]:
        raise BenchError(f"case {case['name']} exited {result.returncode} after its summary")
    if not outcome["complete"]:
        print(f"case {case['name']} stopped before its summary (exit {result.returncode}), "
              f"see {run_folder / 'run.log'}", file=sys.stderr)
    return outcome


def reset_test():
    """Unknown outputs after reset from the Icarus reset test."""
    if not RESET_TEST.exists():
        raise BenchError(f"missing {RESET_TEST.relative_to(ROOT)}")
    try:
        result = subprocess.run([sys.executable, str(RESET_TEST)], cwd=ROOT, capture_output=True,
                                text=True, timeout=RESET_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"reset test ran past {RESET_TIMEOUT_S} s") from exc
    values = [float(m.group(2)) for m in map(FIGURE.match, result.stdout.splitlines())
              if m and m.group(1) == "reset_unknown_outputs"]
    if result.returncode != 0 or len(values) != 1:
        raise BenchError(f"reset test failed (exit {result.returncode}): {result.stderr.strip()[-400:]}")
    return int(values[0])


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--out", default=None, help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--params", default=None, help="model parameter folder (default the tt set)")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = [case for case in CASES if not args.case or case["name"] in args.case]
    if args.case and len(cases) != len(args.case):
        print("logic: unknown case in " + ", ".join(args.case), file=sys.stderr)
        return 2
    try:
        params = Path(args.params).resolve() if args.params else params_dir()
        for name in PARAM_FILES:
            if not (params / name).exists():
                raise BenchError(f"missing {params / name}")
        pulse16, pulse8, derived = line_pulses(params, folder)
        if derived:
            print(f"logic: {params.name} has no pulse_8g.txt, so the 8 Gb/s pulse is two 16 Gb/s "
                  "bits in a row", file=sys.stderr)
        binary = build(folder)
        failures = checks = bits = 0
        for case in cases:
            outcome = run_case(binary, folder, params, (pulse16, pulse8), case)
            failures += outcome["failures"]
            checks += outcome["checks"]
            bits += outcome["bits"]
            print(f"case_{case['name']}_failed = {outcome['failures']}", flush=True)
            if outcome["assertions"]:
                print(f"case_{case['name']}_assertions = {outcome['assertions']}", flush=True)
        unknown = reset_test()
    except BenchError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"checks = {checks}")
    print(f"bits_checked = {bits}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"pulse_8g_derived = {int(derived)}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
