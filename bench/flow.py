#!/usr/bin/env python3
"""OpenROAD flow of nikso_logic on ASAP7, with the routed slacks at the slow and fast corners."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "nikso_logic"
FLOW_CORES = 2
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 900

# The periods come from the specification, not from the SDC under test: the timing session
# replaces the period of each clock that the SDC creates, so a wrong period in the SDC
# shows as slack against the true one.
PERIODS_PS = {"CK2G": 500.0, "CKREF": 1000.0}
GENERATED_PERIODS_PS = {"CK1G": 1000.0}

# The Liberty files of each corner, as the flow's configuration lists them.
CORNER_LIBS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (\S.*?)\s*$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$")
PERIOD = re.compile(r"^clock_period (\S+) sdc (\S+) timed (\S+)\s*$")


class BenchError(Exception):
    pass


# REPORT PARSING
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable {what}: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{what} is not a finite number: {text!r}")
    return value


def worst_slack(text, side):
    """The one 'worst slack max|min' line of an OpenSTA log, in its time unit."""
    values = [m.group(2) for m in map(WORST.match, text.splitlines()) if m and m.group(1) == side]
    if len(values) != 1:
        raise BenchError(f"expected one 'worst slack {side}' line, found {len(values)}")
    return number(values[0], f"worst slack {side}")


def group_slacks(text, side):
    """{path group: worst endpoint slack} from 'report_checks -format end' output."""
    wanted = "max" if side == "setup" else "min"
    slacks = {}
    group = None
    for line in text.splitlines():
        header = GROUP.match(line)
        if header:
            group = header.group(3) if header.group(1) == wanted else None
            continue
        row = ENDPOINT.match(line)
        if row and group is not None:
            slack = number(row.group(5), f"slack of {row.group(1)}")
            if (slack < 0) != (row.group(6) == "VIOLATED"):
                raise BenchError(f"slack {slack} of {row.group(1)} disagrees with {row.group(6)}")
            slacks[group] = min(slack, slacks.get(group, slack))
    if not slacks:
        raise BenchError(f"no {side} path group in the report")
    return slacks


def worst_of(slacks):
    """(group, slack) with the least slack."""
    if not slacks:
        raise BenchError("no slack to pick from")
    group = min(sorted(slacks), key=lambda name: slacks[name])
    return group, slacks[group]


def corner_slacks(text):
    """{'setup': (group, ps), 'hold': (group, ps)} of one corner's timing log, each checked
    against OpenSTA's own worst slack."""
    found = {}
    for side, worst in (("setup", "max"), ("hold", "min")):
        group, slack = worst_of(group_slacks(text, side))
        total = worst_slack(text, worst)
        if abs(total - slack) > 0.01:
            raise BenchError(f"{side}: worst group slack {slack} against worst slack {total}")
        found[side] = (group, slack)
    return found


def clock_periods(text):
    """{clock: (sdc ps, timed ps)} from the session's period lines; every clock once."""
    periods = {}
    for m in filter(None, map(PERIOD.match, text.splitlines())):
        if m.group(1) in periods:
            raise BenchError(f"clock {m.group(1)} created twice")
        periods[m.group(1)] = (number(m.group(2), "SDC period"), number(m.group(3), "timed period"))
    expected = set(PERIODS_PS) | set(GENERATED_PERIODS_PS)
    if set(periods) != expected:
        raise BenchError(f"clocks {sorted(periods)} against {sorted(expected)}")
    for name, period in GENERATED_PERIODS_PS.items():
        if abs(periods[name][1] - period) > 1e-6:
            raise BenchError(f"{name} is timed at {periods[name][1]} ps against {period}")
    return periods


def route_violations(metrics):
    """Violations left by the detailed router, from its metrics file."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as exc:
        raise BenchError(f"unreadable route metrics: {exc}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or key not in data:
        raise BenchError(f"route metrics without {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{key} is not a count: {value!r}")
    return value


# FLOW
def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").exists():
        raise BenchError(f"no OpenROAD flow at {home}")
    return home


def make_variable(home, folder, name):
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={folder}", f"NIKSO_ROOT={ROOT}", f"print-{name}"],
        capture_output=True, text=True, timeout=300)
    values = [line[len(name) + 1:].strip() for line in result.stdout.splitlines()
              if line.startswith(f"{name}:")]
    if result.returncode != 0 or len(values) != 1 or not values[0]:
        raise BenchError(f"the flow does not give {name}: {result.stderr.strip()[-300:]}")
    return values[0].split()


def run_flow(home, folder):
    log = folder / "flow.log"
    command = ["nice", "-n", "5", "make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NIKSO_ROOT={ROOT}", f"NUM_CORES={FLOW_CORES}"]
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow ran past {FLOW_TIMEOUT_S} s ({log})") from None
    if result.returncode != 0:
        raise BenchError(f"the flow failed (exit {result.returncode}), see {log}")


# TIMING
STA_SCRIPT = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
if {{abs([sta::unit_scale time] - 1e-12) > 1e-15}} {{ error "time unit is not 1 ps" }}

# TRUE PERIODS
array set true_period {{{periods}}}
rename create_clock sdc_create_clock
proc create_clock {{args}} {{
    set name [lindex $args [expr {{[lsearch -exact $args -name] + 1}}]]
    set at [lsearch -exact $args -period]
    if {{$at < 0 || ![info exists ::true_period($name)]}} {{ error "clock $name has no known period" }}
    if {{[lsearch -exact $args -waveform] >= 0}} {{ error "clock $name has its own waveform" }}
    puts "clock_period $name sdc [lindex $args [expr {{$at + 1}}]] timed $::true_period($name)"
    uplevel 1 [list sdc_create_clock {{*}}[lreplace $args [expr {{$at + 1}}] [expr {{$at + 1}}] $::true_period($name)]]
}}

set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
foreach clock [all_clocks] {{
    if {{[get_property $clock is_generated]}} {{
        puts "clock_period [get_name $clock] sdc [get_property $clock period] timed [get_property $clock period]"
    }}
}}

report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}} -digits 2 > {paths}.setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}} -digits 2 > {paths}.hold.rpt
"""


def time_corner(folder, results, corner, libs):
    script = folder / f"sta_{corner}.tcl"
    periods = " ".join(f"{name} {value:g}" for name, value in PERIODS_PS.items())
    script.write_text(STA_SCRIPT.format(libs=" ".join(libs), odb=results / "6_final.odb",
                                        periods=periods, sdc=SDC, spef=results / "6_final.spef",
                                        paths=folder / f"paths_{corner}"))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                capture_output=True, text=True, timeout=STA_TIMEOUT_S, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"timing at {corner} ran past {STA_TIMEOUT_S} s") from None
    (folder / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"timing at {corner} failed (exit {result.returncode}), see sta_{corner}.log")
    return result.stdout


# LAYOUT IMAGE
def write_image(home, results, image):
    python = os.environ.get("PYTHON_EXE", "python3")
    # Only the routing layers are shown: the cells' own layers and the fill hide the wiring.
    code = (
        "import re, sys, klayout.lay as lay\n"
        "view = lay.LayoutView()\n"
        "view.load_layout(sys.argv[1], True)\n"
        "view.load_layer_props(sys.argv[2])\n"
        "for layer in view.each_layer():\n"
        "    layer.visible = bool(re.search(r'\\bM[2-7] drawing$', layer.name))\n"
        "view.set_config('text-visible', 'false')\n"
        "view.max_hier()\n"
        "view.zoom_fit()\n"
        "view.save_image(sys.argv[3], 800, 800)\n")
    result = subprocess.run([python, "-c", code, str(results / "6_final.gds"),
                             str(home / "platforms" / "asap7" / "KLayout" / "asap7.lyp"), str(image)],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"layout image failed: {result.stderr.strip()[-300:]}")


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--image", default=None, help="write a PNG of the routed layout here")
    parser.add_argument("--timing-only", action="store_true",
                        help="time the routed design already in the run folder")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    results = work / "results" / "asap7" / DESIGN / "base"
    try:
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        home = flow_home()
        if not args.timing_only:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            run_flow(home, work)
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).exists():
                raise BenchError(f"the flow left no {name}")
        metrics = work / "logs" / "asap7" / DESIGN / "base" / "5_2_route.json"
        if not metrics.exists():
            raise BenchError(f"no route metrics at {metrics}")
        violations = route_violations(metrics.read_text())

        figures = {}
        for corner, variable in CORNER_LIBS.items():
            text = time_corner(folder, results, corner, make_variable(home, work, variable))
            periods = clock_periods(text)
            for name, (given, timed) in sorted(periods.items()):
                if given != timed:
                    print(f"flow: the SDC gives {name} {given:g} ps, timed at {timed:g} ps", file=sys.stderr)
            for side, (group, slack) in corner_slacks(text).items():
                figures[f"{side}_slack_{corner}_ps"] = slack
                print(f"flow: {side} at {corner} binds in group {group}", file=sys.stderr)
        if args.image:
            write_image(home, results, Path(args.image).resolve())
    except BenchError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    for name in ("setup_slack_slow_ps", "hold_slack_slow_ps", "setup_slack_fast_ps", "hold_slack_fast_ps"):
        print(f"{name} = {figures[name]:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
