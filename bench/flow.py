#!/usr/bin/env python3
"""OpenROAD flow of nikso_logic on ASAP7, with the routed slacks at the slow and fast corners."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "nikso_logic"
FLOW_TIMEOUT_S = 2100
STA_TIMEOUT_S = 900

# THREADS
# signoff counts this bench as one core and starts it first, beside seven one-core runs.
# Four threads take about three of the eight cores while all eight runs share them, enough to
# finish inside 15 minutes, and the seven other runs lose about a quarter of a core each.
FLOW_THREADS = 4

# The flow stops after detailed routing: the bench extracts and times the routed design
# itself, and reads neither the filler cells, the final report nor the GDS.
FLOW_TARGET = "5_2_route"
ROUTED = "5_2_route.odb"

# The derate is pinned like the periods: the timing session drops every derate that the SDC
# sets, reports it, and times with these.
DERATE = {"early": 0.95, "late": 1.05}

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
SDC_DERATE = re.compile(r"^timing_derate sdc (.*?)\s*$")
TIMED_DERATE = re.compile(r"^timing_derate timed early (\S+) late (\S+)\s*$")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                     r"CPU time: user (\S+) sys (\S+) \(")
DESIGN_LINE = re.compile(r"^design (\w+) (\S+)\s*$")
DESIGN_FIGURES = ("cells", "flops", "ties", "buffers", "taps", "fill", "cell_area_um2",
                  "core_width_um", "core_height_um")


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


def derates(text):
    """([what the SDC set, as its arguments], {'early': x, 'late': y} as timed) of a session log."""
    given = [m.group(1) for m in map(SDC_DERATE.match, text.splitlines()) if m]
    timed = [m for m in map(TIMED_DERATE.match, text.splitlines()) if m]
    if len(timed) != 1:
        raise BenchError(f"expected one timed derate line, found {len(timed)}")
    found = {"early": number(timed[0].group(1), "early derate"), "late": number(timed[0].group(2), "late derate")}
    if found != DERATE:
        raise BenchError(f"timed with derate {found} against {DERATE}")
    return given, found


def step_time(text):
    """(wall s, CPU s) of one flow step from the time line at the end of its log."""
    found = [m for m in map(ELAPSED.match, text.splitlines()) if m]
    if len(found) != 1:
        raise BenchError(f"expected one elapsed-time line, found {len(found)}")
    hours, minutes, seconds, user, system = found[0].groups()
    wall = int(hours or 0) * 3600 + int(minutes) * 60 + number(seconds, "elapsed seconds")
    return wall, number(user, "user time") + number(system, "system time")


def design_figures(text):
    """{name: value} of the routed design's 'design NAME VALUE' lines, each given once."""
    found = {}
    for m in filter(None, map(DESIGN_LINE.match, text.splitlines())):
        if m.group(1) in found:
            raise BenchError(f"design figure {m.group(1)} given twice")
        found[m.group(1)] = number(m.group(2), m.group(1))
    missing = [name for name in DESIGN_FIGURES if name not in found]
    if missing:
        raise BenchError(f"no design figure {', '.join(missing)}")
    if found["core_width_um"] <= 0 or found["core_height_um"] <= 0 or found["cells"] <= 0:
        raise BenchError("empty core or no cells")
    found["utilisation"] = found["cell_area_um2"] / (found["core_width_um"] * found["core_height_um"])
    return found


# FLOW
def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").exists():
        raise BenchError(f"no OpenROAD flow at {home}")
    return home


def make_command(home, work, *words):
    return ["make", "--no-print-directory", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NIKSO_ROOT={ROOT}", *words]


def make_variable(home, work, name):
    result = subprocess.run(make_command(home, work, f"print-{name}"), capture_output=True, text=True, timeout=300)
    values = [line[len(name) + 1:].strip() for line in result.stdout.splitlines()
              if line.startswith(f"{name}:")]
    if result.returncode != 0 or len(values) != 1 or not values[0]:
        raise BenchError(f"the flow does not give {name}: {result.stderr.strip()[-300:]}")
    return values[0].split()


def run_flow(home, work, threads):
    log = work.parent / "flow.log"
    # make runs in a process group of its own, so a time-out stops the tools under it too. It
    # stays in signoff's session, since a session of its own would give the flow a scheduler
    # group of its own, as large as that of all the other runs together.
    with open(log, "w") as stream:
        process = subprocess.Popen(make_command(home, work, f"NUM_CORES={threads}", FLOW_TARGET),
                                   stdout=stream, stderr=subprocess.STDOUT, process_group=0)
        try:
            code = process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"the flow ran past {FLOW_TIMEOUT_S} s ({log})") from None
    if code != 0:
        raise BenchError(f"the flow failed (exit {code}), see {log}")


def flow_steps(logs):
    """[(step, wall s, CPU s)] of every step log that the flow left, in order."""
    steps = []
    for log in sorted(logs.glob("[0-9]_*.log")):
        if log.name.endswith(".tmp.log"):
            continue
        try:
            wall, cpu = step_time(log.read_text(errors="replace"))
        except BenchError as exc:
            raise BenchError(f"{log.name}: {exc}") from None
        steps.append((log.stem, wall, cpu))
    if not steps:
        raise BenchError(f"no step logs in {logs}")
    return steps


# TIMING
SDC_WRAPPERS = """\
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

# PINNED DERATE
rename set_timing_derate sdc_set_timing_derate
proc set_timing_derate {{args}} {{ puts "timing_derate sdc $args" }}
rename unset_timing_derate sdc_unset_timing_derate
proc unset_timing_derate {{args}} {{ puts "timing_derate sdc unset $args" }}
"""

PINNED = """\
sdc_unset_timing_derate
sdc_set_timing_derate -early -cell_delay {early}
sdc_set_timing_derate -early -net_delay {early}
sdc_set_timing_derate -late -cell_delay {late}
sdc_set_timing_derate -late -net_delay {late}
puts "timing_derate timed early {early} late {late}"
"""

EXTRACT_SCRIPT = """\
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}

# DESIGN FIGURES
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
array set count {{cells 0 flops 0 ties 0 buffers 0 taps 0 fill 0}}
set area 0
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    set name [$master getName]
    switch -glob -- [$master getType] {{
        CORE_SPACER {{ incr count(fill); continue }}
        CORE_WELLTAP {{ incr count(taps); continue }}
        ENDCAP* {{ incr count(taps); continue }}
    }}
    if {{[string match FILLER* $name] || [string match DECAP* $name]}} {{ incr count(fill); continue }}
    if {{[string match TAPCELL* $name]}} {{ incr count(taps); continue }}
    incr count(cells)
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $units / $units}}]
    if {{[regexp {{^(DFF|ASYNC_DFF|DHL|DLL|SDF)}} $name]}} {{ incr count(flops) }}
    if {{[regexp {{^TIE(HI|LO)}} $name]}} {{ incr count(ties) }}
    if {{[regexp {{^(BUF|HB)}} $name]}} {{ incr count(buffers) }}
}}
foreach name [array names count] {{ puts "design $name $count($name)" }}
set core [$block getCoreArea]
puts "design cell_area_um2 [format %.3f $area]"
puts "design core_width_um [format %.3f [expr {{double([$core dx]) / $units}}]]"
puts "design core_height_um [format %.3f [expr {{double([$core dy]) / $units}}]]"
"""

STA_SCRIPT = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
if {{abs([sta::unit_scale time] - 1e-12) > 1e-15}} {{ error "time unit is not 1 ps" }}

{wrappers}
set ::clock_tree_built 1
read_sdc {sdc}
{pinned}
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


def openroad(script, log):
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    with open(log, "w") as stream:
        return subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)


def finish(process, log, what):
    try:
        code = process.wait(timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{what} ran past {STA_TIMEOUT_S} s") from None
    if code != 0:
        raise BenchError(f"{what} failed (exit {code}), see {log.name}")
    return log.read_text(errors="replace")


def extract(folder, odb, rules):
    script, log = folder / "extract.tcl", folder / "extract.log"
    script.write_text(EXTRACT_SCRIPT.format(odb=odb, rules=rules, spef=folder / f"{DESIGN}.spef"))
    return design_figures(finish(openroad(script, log), log, "extraction"))


def time_corners(folder, odb, corner_libs):
    """{corner: session log} of the timing sessions, run side by side."""
    periods = " ".join(f"{name} {value:g}" for name, value in PERIODS_PS.items())
    wrappers = SDC_WRAPPERS.format(periods=periods)
    pinned = PINNED.format(**DERATE)
    running = {}
    for corner, libs in corner_libs.items():
        script, log = folder / f"sta_{corner}.tcl", folder / f"sta_{corner}.log"
        script.write_text(STA_SCRIPT.format(libs=" ".join(libs), odb=odb, wrappers=wrappers, sdc=SDC,
                                            pinned=pinned, spef=folder / f"{DESIGN}.spef",
                                            paths=folder / f"paths_{corner}"))
        running[corner] = (openroad(script, log), log)
    return {corner: finish(process, log, f"timing at {corner}") for corner, (process, log) in running.items()}


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return result.stdout.strip() or None if result.returncode == 0 else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--threads", type=int, default=min(FLOW_THREADS, len(os.sched_getaffinity(0))),
                        help="the flow's threads")
    parser.add_argument("--timing-only", action="store_true",
                        help="time the routed design already in the run folder")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    odb = results / ROUTED
    summary = {"commit": commit(), "folder": str(folder), "threads": args.threads}
    try:
        if args.threads < 1:
            raise BenchError(f"{args.threads} threads")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        home = flow_home()
        start = time.monotonic()
        if not args.timing_only:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            run_flow(home, work, args.threads)
        flow_wall = time.monotonic() - start
        if not odb.exists():
            raise BenchError(f"the flow left no {odb.name}")
        metrics = logs / "5_2_route.json"
        if not metrics.exists():
            raise BenchError(f"no route metrics at {metrics}")
        violations = route_violations(metrics.read_text())
        steps = flow_steps(logs)
        for step, wall, cpu in steps:
            print(f"flow step {step}: {wall:.1f} s wall, {cpu:.1f} s CPU")
        if not args.timing_only:
            summary["make"] = (flow_wall, cpu_seconds())
            print(f"flow make: {flow_wall:.1f} s wall, {cpu_seconds():.1f} s CPU, {args.threads} threads")

        start, cpu_start = time.monotonic(), cpu_seconds()
        design = extract(folder, odb, make_variable(home, work, "RCX_RULES")[0])
        texts = time_corners(folder, odb, {corner: make_variable(home, work, variable)
                                           for corner, variable in CORNER_LIBS.items()})
        summary["timing"] = (time.monotonic() - start, cpu_seconds() - cpu_start)
        print(f"flow step timing: {summary['timing'][0]:.1f} s wall, {summary['timing'][1]:.1f} s CPU")

        figures = {"route_violations": violations}
        groups, derate_sdc = {}, {}
        for corner, text in texts.items():
            periods = clock_periods(text)
            for name, (given, timed) in sorted(periods.items()):
                if given != timed:
                    print(f"flow: the SDC gives {name} {given:g} ps, timed at {timed:g} ps", file=sys.stderr)
            given, timed = derates(text)
            derate_sdc[corner] = given
            for words in given:
                print(f"flow: at {corner} the SDC sets the timing derate {words}, which is dropped", file=sys.stderr)
            if not given:
                print(f"flow: at {corner} the SDC sets no timing derate", file=sys.stderr)
            print(f"flow: timed at {corner} with derate {timed['early']:g} early and {timed['late']:g} late",
                  file=sys.stderr)
            groups[corner] = {side: group_slacks(text, side) for side in ("setup", "hold")}
            for side, (group, slack) in corner_slacks(text).items():
                figures[f"{side}_slack_{corner}_ps"] = slack
                print(f"flow: {side} at {corner} binds in group {group}", file=sys.stderr)
        summary.update(steps=steps, design=design, figures=figures, groups=groups,
                       derate_sdc=derate_sdc, settings={name: " ".join(make_variable(home, work, name)) for name in
                                                   ("CORE_UTILIZATION", "PLACE_DENSITY", "CORE_ASPECT_RATIO")})
    except BenchError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    print(f"flow design: {design['cells']:.0f} cells ({design['flops']:.0f} flops, {design['ties']:.0f} tie cells, "
          f"{design['buffers']:.0f} buffers), core {design['core_width_um']:.1f} by {design['core_height_um']:.1f} um, "
          f"{100 * design['utilisation']:.1f}% utilisation")
    summary["cpu_seconds"] = cpu_seconds()
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"route_violations = {violations}")
    for name in ("setup_slack_slow_ps", "hold_slack_slow_ps", "setup_slack_fast_ps", "hold_slack_fast_ps"):
        print(f"{name} = {figures[name]:.1f}")
    print(f"cpu_seconds = {summary['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
