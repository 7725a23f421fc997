#!/usr/bin/env python3
"""Write doc/logic_flow.rst and doc/logic_layout.png from the run folder of one flow bench run."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "nikso_logic"
FIGURES = (
    ("route_violations", "0", "flow_violations"),
    ("setup_slack_slow_ps", "≥ 0", "flow_setup_slow"),
    ("hold_slack_slow_ps", "≥ 0", "flow_hold_slow"),
    ("setup_slack_fast_ps", "≥ 0", "flow_setup_fast"),
    ("hold_slack_fast_ps", "≥ 0", "flow_hold_fast"),
)
STAGES = (
    ("1_", "synthesis"),
    ("2_", "floorplan"),
    ("3_", "placement"),
    ("4_", "clock tree and timing repair"),
    ("5_1", "global routing"),
    ("5_2", "detailed routing"),
    ("5_3", "filler cells"),
)
GROUPS = ("CK2G", "CK1G", "CKREF", "asynchronous", "path delay")
IMAGE_TIMEOUT_S = 900


class FlowDocError(RuntimeError):
    pass


# RUN FOLDER
def read_summary(folder):
    path = Path(folder) / "summary.json"
    try:
        summary = json.loads(path.read_text())
    except OSError as error:
        raise FlowDocError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise FlowDocError(f"{path} is not JSON: {error}") from None
    for key in ("steps", "design", "figures", "groups", "settings", "threads", "cpu_seconds"):
        if key not in summary:
            raise FlowDocError(f"{path} has no {key}")
    names = [name for name, *_ in FIGURES]
    missing = [name for name in names if name not in summary["figures"]]
    if missing:
        raise FlowDocError(f"{path} has no figure {', '.join(missing)}")
    if not summary["steps"]:
        raise FlowDocError(f"{path} lists no flow step")
    return summary


def stage_times(steps):
    """[(stage, wall s, CPU s)] summed over the steps of each stage, in flow order."""
    totals = []
    for prefix, stage in STAGES:
        mine = [(wall, cpu) for step, wall, cpu in steps if step.startswith(prefix)]
        if mine:
            totals.append((stage, sum(wall for wall, _ in mine), sum(cpu for _, cpu in mine)))
    named = sum(1 for step, *_ in steps if any(step.startswith(prefix) for prefix, _ in STAGES))
    if named != len(steps):
        raise FlowDocError("a flow step belongs to no stage")
    return totals


# TABLES
def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def slack_text(value):
    return f"{value:.1f}"


def fault_text(fault, fault_run):
    if fault is None:
        return ("The layout fault ``tests/faults/logic_route_one_pass.patch`` holds the detailed router\n"
                "to its first pass, whose violations then reach ``route_violations``.")
    wall = fault["make"][0] if "make" in fault else sum(wall for _, wall, _ in fault["steps"])
    return (f"The layout fault ``tests/faults/logic_route_one_pass.patch`` holds the detailed router\n"
            f"to its first pass. In {fault_run} the bench reported\n"
            f"{fault['figures']['route_violations']:,.0f} routing violations, so ``flow_violations`` fails, after "
            f"{wall:,.0f} seconds of flow\nand {fault['cpu_seconds']:,.0f} CPU seconds in all.")


def document(summary, run, fault=None, fault_run=None):
    design, figures, groups = summary["design"], summary["figures"], summary["groups"]
    stages = stage_times(summary["steps"])
    flow_wall = sum(wall for _, wall, _ in stages)
    flow_cpu = sum(cpu for _, _, cpu in stages)
    settings = summary["settings"]

    setting_rows = [
        ("Synthesis front end", "``SYNTH_HDL_FRONTEND=slang``", "Yosys reads the SystemVerilog"),
        ("Cells", "ASAP7 LVT", "the RVT cells leave CK1G short at slow"),
        ("Synthesis corner", "``CORNER=WC``", "the flow's default corner is the fast one"),
        ("Repair corners", "``CORNERS=slow fast``", "slow and fast NLDM lists of the LVT cells"),
        ("Floorplan", f"{settings['CORE_UTILIZATION']}% utilisation, aspect {settings['CORE_ASPECT_RATIO']}",
         "short wires, few routing passes"),
        ("Placement density", settings["PLACE_DENSITY"], "spreads the cells over the core"),
        ("Hold margin", "10 ps", "``HOLD_SLACK_MARGIN``"),
        ("Timing repair", "after the tree", "``SKIP_CTS_REPAIR_TIMING=1``, ``POST_CTS_TCL``"),
        ("Port buffers", "inputs only", "an output buffer on ``ck1g`` stops the tree"),
        ("Stage reports", "skipped", "``SKIP_REPORT_METRICS=1``"),
        ("Last stage", "``make 5_2_route``", "the bench reads nothing after it"),
        ("Threads", str(summary["threads"]), "``NUM_CORES``, set by ``bench/flow.py``"),
    ]
    stage_rows = [(stage, f"{wall:,.0f}", f"{cpu:,.0f}") for stage, wall, cpu in stages]
    stage_rows.append(("steps in all", f"{flow_wall:,.0f}", f"{flow_cpu:,.0f}"))
    if "make" in summary:
        stage_rows.append(("flow as run by make", f"{summary['make'][0]:,.0f}", f"{summary['make'][1]:,.0f}"))
    if "timing" in summary:
        stage_rows.append(("extraction and timing", f"{summary['timing'][0]:,.0f}", f"{summary['timing'][1]:,.0f}"))
    design_rows = [
        ("cells", f"{design['cells']:,.0f}"),
        ("flip-flops", f"{design['flops']:,.0f}"),
        ("tie cells", f"{design['ties']:,.0f}"),
        ("buffers", f"{design['buffers']:,.0f}"),
        ("tap cells", f"{design['taps']:,.0f}"),
        ("cell area", f"{design['cell_area_um2']:,.1f} µm²"),
        ("core", f"{design['core_width_um']:.1f} by {design['core_height_um']:.1f} µm"),
        ("utilisation", f"{100 * design['utilisation']:.1f}%"),
    ]
    figure_rows = []
    for name, limit, row in FIGURES:
        value = figures[name]
        figure_rows.append((f"``{name}``", f"{value:.0f}" if name == "route_violations" else slack_text(value),
                            limit, row))
    group_rows = []
    for group in GROUPS:
        values = [groups.get(corner, {}).get(side, {}).get(group)
                  for corner in ("slow", "fast") for side in ("setup", "hold")]
        if any(value is not None for value in values):
            group_rows.append([group] + ["" if value is None else slack_text(value) for value in values])
    derates = sorted({words for given in summary.get("derate_sdc", {}).values() for words in given})
    derate_text = (", ".join(f"``set_timing_derate {words}``" for words in derates) if derates
                   else "no derate")

    return f"""\
..
   Generated by doc/gen_logic_flow.py from the run folder of {run}.

Logic flow
==========

The logic (``nikso_logic`` and the modules under it) goes through the kit's stock
OpenROAD-flow-scripts on ASAP7 by one command bench, ``bench/flow.py``. It has no corners,
because the flow times the logic on the kit's own slow and fast Liberty corners. The bench
runs the flow in ``orfs`` under its run folder (``$SIGNOFF_DIR``, or ``build/flow``), stops
after routing, extracts the routed design, times it at both corners side by side and prints
the figures with each step's wall time and CPU time.

::

   python3 bench/flow.py                        # flow, extraction, timing, figures
   python3 bench/flow.py --timing-only          # time the routed design in the run folder again
   python3 doc/gen_logic_flow.py build/flow     # this page and the layout picture from a run folder
   make flow                                    # the bench in build/flow, then the generator

Settings
--------

The flow's configuration is ``flow/config.mk`` with the constraints in
``flow/constraint.sdc`` and two hooks around clock tree synthesis. Nothing of the flow is
copied into the repository.

{table(["Setting", "Value", "Why"], setting_rows)}

The port budgets count from the mean clock arrival at the registers (``at_mean_arrival``
of the sign-off tool's SDC helper), so the flow reads the SDC again once the tree is built
and repairs timing there. The incremental repair after global routing is skipped.

signoff counts the bench as one core and starts it first, beside seven one-core runs on
eight cores. The flow runs on four threads, which then get about three of the eight cores,
and the other seven runs lose about a quarter of a core each while it runs.

Clocks and constraints
----------------------

=======  ==========  ==========================================================================
Clock    Period      Source
=======  ==========  ==========================================================================
CK2G     500 ps      port ``ck2g``, from the slice
CK1G     1000 ps     generated from CK2G, divided by two, on the inverter behind the divider
                     register of ``nikso_des2``
CKREF    1000 ps     port ``ckref``, unrelated to the recovered clocks
=======  ==========  ==========================================================================

CK1G is a generated clock of CK2G, so every path between the two is timed on their common
edges with the propagated latencies of both trees. CKREF reaches the recovered clocks only
through the synchronisers and the handshakes, whose paths keep a maximum delay of one
CKREF period without clock latency and no hold check. The stock flow clones every clock
inverter next to its registers. The divider's inverter carries CK1G, so the pre-tree hook
sizes it for the root buffer and fixes it, otherwise the clone would take the generated
clock's source pin with it and the tree builder crashes.

Timing
------

The bench extracts ``5_2_route.odb`` once with the kit's RCX rules, then opens it in one
OpenROAD session a corner with that corner's Liberty files (the lists that the flow itself
used), reads the SDC and the extracted parasitics, and reports the worst setup and hold
slack of every path group. Two things are pinned by the bench and not taken from the SDC
under test. The period of each clock that the SDC creates is replaced with the
specification's (CK2G 500 ps, CKREF 1000 ps), and CK1G must come out at 1000 ps. Every
``set_timing_derate`` and ``unset_timing_derate`` of the SDC is dropped and printed, and
the session times with 0.95 early and 1.05 late on cell and net delays, clock and data.
In this run the SDC set {derate_text}. Each corner's paths are kept in the run folder
(``paths_slow.setup.rpt`` and so on).

Figures
-------

The figures below come from {run}, on {summary['threads']} threads.

{table(["Figure", "Value", "Limit", "Row"], figure_rows)}

Worst slack of each path group, in ps:

{table(["Group", "Setup slow", "Hold slow", "Setup fast", "Hold fast"], group_rows)}

The ``path delay`` group holds the crossings' maximum delays and ``asynchronous`` the
recovery and removal checks.

Routed design:

{table(["Item", "Value"], design_rows)}

Wall time and CPU time of each stage, in seconds, from the time line of each step's log.
The flow as run by make adds each step's start-up and bookkeeping:

{table(["Stage", "Wall (s)", "CPU (s)"], stage_rows)}

The bench took {summary['cpu_seconds']:,.0f} CPU seconds in all.

Layout fault
------------

{fault_text(fault, fault_run)}

.. image:: logic_layout.png
   :width: 400

The picture is the routed layout's M2 to M7, drawn from ``5_2_route.odb`` of the same run.
"""


# LAYOUT IMAGE
def make_variable(home, work, name, empty=False):
    result = subprocess.run(["make", "--no-print-directory", "-C", str(home),
                             f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
                             f"NIKSO_ROOT={ROOT}", f"print-{name}"], capture_output=True, text=True, timeout=300)
    values = [line[len(name) + 1:].strip() for line in result.stdout.splitlines() if line.startswith(f"{name}:")]
    if result.returncode != 0 or len(values) != 1 or not (values[0] or empty):
        raise FlowDocError(f"the flow does not give {name}")
    return values[0]


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run([str(word) for word in command], stdout=stream, stderr=subprocess.STDOUT,
                                timeout=IMAGE_TIMEOUT_S, **options)
    if result.returncode != 0:
        raise FlowDocError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def layout_image(folder, image):
    """Stream the routed design to GDS with the flow's own KLayout script and draw its wiring."""
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(folder).resolve() / "orfs"
    odb = work / "results" / "asap7" / DESIGN / "base" / "5_2_route.odb"
    if not odb.exists():
        raise FlowDocError(f"no routed design at {odb}")
    picture = Path(folder).resolve() / "picture"
    picture.mkdir(exist_ok=True)
    script = picture / "write_def.tcl"
    script.write_text(f"read_db {odb}\nwrite_def {picture / 'route.def'}\n")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script], picture / "write_def.log")

    make = ["make", "--no-print-directory", "-C", home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", f"NIKSO_ROOT={ROOT}"]
    run(make + ["do-klayout_tech", "do-klayout"], picture / "tech.log")
    objects = Path(make_variable(home, work, "OBJECTS_DIR"))
    run([make_variable(home, work, "KLAYOUT_CMD"), "-zz", "-rd", f"design_name={DESIGN}",
         "-rd", f"in_def={picture / 'route.def'}", "-rd", f"in_files={make_variable(home, work, 'GDS_FILES')}",
         "-rd", "seal_file=", "-rd", f"out_file={picture / 'route.gds'}",
         "-rd", f"tech_file={objects / 'klayout.lyt'}",
         "-rd", f"layer_map={make_variable(home, work, 'GDS_LAYER_MAP', empty=True)}",
         "-r", home / "util" / "def2stream.py"], picture / "stream.log",
        env=os.environ | {"QT_QPA_PLATFORM": "offscreen"})

    # Only the routing layers are shown: the cells' own layers hide the wiring.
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
    run([os.environ.get("PYTHON_EXE", "python3"), "-c", code, picture / "route.gds",
         home / "platforms" / "asap7" / "KLayout" / "asap7.lyp", Path(image).resolve()], picture / "image.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the flow bench's run folder, with summary.json and orfs/")
    parser.add_argument("--run", default=None, help="the run that made the folder, for the page")
    parser.add_argument("--rst", default=str(ROOT / "doc" / "logic_flow.rst"))
    parser.add_argument("--image", default=str(ROOT / "doc" / "logic_layout.png"))
    parser.add_argument("--no-image", action="store_true", help="write the page only")
    parser.add_argument("--fault", default=None, help="the run folder of the flow under the layout fault")
    parser.add_argument("--fault-run", default=None, help="the run that made the fault's folder")
    args = parser.parse_args(argv)
    try:
        summary = read_summary(args.folder)
        label = args.run or f"``bench/flow.py`` on commit {summary.get('commit') or 'unknown'}"
        fault = read_summary(args.fault) if args.fault else None
        fault_label = args.fault_run or (f"``bench/flow.py`` on commit {fault.get('commit') or 'unknown'}"
                                         if fault else None)
        text = document(summary, label, fault, fault_label)
        if not args.no_image:
            layout_image(args.folder, args.image)
    except (OSError, subprocess.TimeoutExpired, FlowDocError) as error:
        print(f"gen_logic_flow: {error}", file=sys.stderr)
        return 1
    Path(args.rst).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
