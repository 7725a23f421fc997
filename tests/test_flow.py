import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLOW = (CASES / "sta_slow.txt").read_text()


# SLACKS
def test_corner_known_answer():
    found = flow.corner_slacks(SLOW)
    assert found["setup"] == ("CK2G", pytest.approx(12.15))
    assert found["hold"] == ("CKREF", pytest.approx(9.47))


def test_group_slacks_by_side():
    assert flow.group_slacks(SLOW, "setup") == {"path delay": 746.99, "CK1G": 24.56, "CK2G": 12.15,
                                                "CKREF": 377.11}
    assert flow.group_slacks(SLOW, "hold") == {"CK1G": 42.55, "CKREF": 9.47}


@pytest.mark.parametrize("slacks, expected", [
    ({"CK1G": -3.5, "CK2G": 7.0}, ("CK1G", -3.5)),
    ({"CK2G": 7.0, "CK1G": -3.5}, ("CK1G", -3.5)),
    ({"CKREF": 2.0, "CK2G": -40.0}, ("CK2G", -40.0)),
    ({"CK2G": -40.0, "CKREF": 2.0}, ("CK2G", -40.0)),
])
def test_worst_of_either_order(slacks, expected):
    assert flow.worst_of(slacks) == expected


def test_worst_group_either_order_in_report():
    head, *sections = re.split(r"(?=^m.._delay/)", SLOW, flags=re.M)
    swapped = head + "".join(sections[3::-1] + sections[4:])
    assert swapped.index("group CKREF") < swapped.index("group CK2G") < swapped.index("group CK1G") \
        < swapped.index("group path delay")
    assert flow.group_slacks(swapped, "setup") == flow.group_slacks(SLOW, "setup")
    assert flow.corner_slacks(swapped)["setup"] == ("CK2G", pytest.approx(12.15))


def test_violated_endpoint_is_negative():
    text = SLOW.replace("212.85   12.15 (MET)", "262.85  -37.85 (VIOLATED)").replace(
        "worst slack max 12.150", "worst slack max -37.850")
    assert flow.corner_slacks(text)["setup"] == ("CK2G", pytest.approx(-37.85))


@pytest.mark.parametrize("garble", [
    ("  12.15 (MET)", "  12.1x (MET)"),
    ("worst slack max 12.150\n", ""),
    ("worst slack min 9.470", "worst slack min nan"),
    ("24.56 (MET)", "24.56 (VIOLATED)"),
    ("worst slack max 12.150", "worst slack max 12.150\nworst slack max 12.150"),
])
def test_garbled_report_fails(garble):
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(SLOW.replace(*garble))


def test_empty_report_fails():
    with pytest.raises(flow.BenchError):
        flow.corner_slacks("")


# CLOCK PERIODS
def test_periods_known_answer():
    assert flow.clock_periods(SLOW) == {"CK2G": (500.0, 500.0), "CKREF": (1000.0, 1000.0),
                                        "CK1G": (1000.0, 1000.0)}


def test_wrong_sdc_period_is_timed_at_the_true_one():
    text = SLOW.replace("clock_period CK2G sdc 500", "clock_period CK2G sdc 1000")
    assert flow.clock_periods(text)["CK2G"] == (1000.0, 500.0)


@pytest.mark.parametrize("garble", [
    ("clock_period CK1G sdc 1000 timed 1000\n", ""),
    ("CK1G sdc 1000 timed 1000", "CK1G sdc 2000 timed 2000"),
    ("clock_period CKREF sdc 1000 timed 1000", "clock_period CKREF sdc 1000 timed ten"),
])
def test_bad_clock_fails(garble):
    with pytest.raises(flow.BenchError):
        flow.clock_periods(SLOW.replace(*garble))


# ROUTE VIOLATIONS
@pytest.mark.parametrize("count", [0, 3])
def test_route_violations_known_answer(count):
    metrics = json.dumps({"detailedroute__route__wirelength": 9000,
                          "detailedroute__route__drc_errors": count})
    assert flow.route_violations(metrics) == count


@pytest.mark.parametrize("metrics", [
    "", "{", json.dumps({"detailedroute__route__wirelength": 9000}),
    json.dumps({"detailedroute__route__drc_errors": "none"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(flow.BenchError):
        flow.route_violations(metrics)


# DERATES
DERATE_LOG = """\
timing_derate sdc -early 0.95
timing_derate sdc -late 1.05
timing_derate timed early 0.95 late 1.05
"""


def test_derates_known_answer():
    assert flow.derates(DERATE_LOG) == (["-early 0.95", "-late 1.05"], {"early": 0.95, "late": 1.05})


def test_derates_of_an_sdc_without_one():
    assert flow.derates("timing_derate timed early 0.95 late 1.05\n") == ([], {"early": 0.95, "late": 1.05})


def test_a_weaker_sdc_derate_is_reported_and_not_timed():
    text = DERATE_LOG.replace("sdc -late 1.05", "sdc -late 1.0").replace("sdc -early 0.95", "sdc -early 1.0")
    assert flow.derates(text) == (["-early 1.0", "-late 1.0"], {"early": 0.95, "late": 1.05})


@pytest.mark.parametrize("garble", [
    ("timing_derate timed early 0.95 late 1.05\n", ""),
    ("timed early 0.95 late 1.05", "timed early 1.05 late 0.95"),
    ("timed early 0.95 late 1.05", "timed early 0.95 late 1.0"),
    ("timed early 0.95 late 1.05", "timed early 0.95 late l.05"),
    ("timing_derate timed early 0.95 late 1.05\n", "timing_derate timed early 0.95 late 1.05\n" * 2),
])
def test_bad_timed_derate_fails(garble):
    with pytest.raises(flow.BenchError):
        flow.derates(DERATE_LOG.replace(*garble))


def test_session_drops_the_sdc_derate_and_pins_its_own():
    assert "proc set_timing_derate" in flow.SDC_WRAPPERS and "proc unset_timing_derate" in flow.SDC_WRAPPERS
    pinned = flow.PINNED.format(**flow.DERATE)
    assert pinned.index("sdc_unset_timing_derate") < pinned.index("sdc_set_timing_derate")
    for line in ("-early -cell_delay 0.95", "-early -net_delay 0.95", "-late -cell_delay 1.05", "-late -net_delay 1.05"):
        assert f"sdc_set_timing_derate {line}\n" in pinned
    assert flow.STA_SCRIPT.index("read_sdc") < flow.STA_SCRIPT.index("{pinned}") < flow.STA_SCRIPT.index("report_checks")


# STEP TIMES
@pytest.mark.parametrize("line, expected", [
    ("Elapsed time: 0:04.22[h:]min:sec. CPU time: user 3.97 sys 0.24 (99%). Peak memory: 293824KB.", (4.22, 4.21)),
    ("Elapsed time: 12:03.50[h:]min:sec. CPU time: user 2400.00 sys 10.00 (333%). Peak memory: 1KB.", (723.5, 2410.0)),
    ("Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 3000.5 sys 1.5 (80%). Peak memory: 1KB.", (3723.5, 3002.0)),
])
def test_step_time_known_answer(line, expected):
    wall, cpu = flow.step_time(f"read_liberty x\n{line}\nLog  Elapsed/s\n")
    assert (wall, cpu) == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    "",
    "Elapsed time: 0:04.22[h:]min:sec. CPU time: user 3.97 sys 0.24 (99%).\n" * 2,
    "Elapsed time: 0:04.22[h:]min:sec. CPU time: user 3.9x sys 0.24 (99%).\n",
    "Elapsed time: 0:0a.22[h:]min:sec. CPU time: user 3.97 sys 0.24 (99%).\n",
])
def test_bad_step_time_fails(text):
    with pytest.raises(flow.BenchError):
        flow.step_time(text)


def test_flow_steps_in_order_without_unfinished_logs(tmp_path):
    line = "Elapsed time: 0:{:05.2f}[h:]min:sec. CPU time: user {} sys 0.00 (99%).\n"
    (tmp_path / "2_1_floorplan.log").write_text(line.format(7.5, 7.0))
    (tmp_path / "1_2_yosys.log").write_text(line.format(30.0, 29.0))
    (tmp_path / "3_3_place_gp.tmp.log").write_text("read_liberty\n")
    (tmp_path / "5_2_route.json").write_text("{}")
    assert flow.flow_steps(tmp_path) == [("1_2_yosys", 30.0, 29.0), ("2_1_floorplan", 7.5, 7.0)]


def test_flow_step_without_time_fails(tmp_path):
    (tmp_path / "1_2_yosys.log").write_text("Elapsed time: 0:30.00[h:]min:sec. CPU time: user 29 sys 0 (99%).\n")
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0195] Start detailed routing.\n")
    with pytest.raises(flow.BenchError, match="5_2_route"):
        flow.flow_steps(tmp_path)


def test_no_flow_steps_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.flow_steps(tmp_path)


# DESIGN FIGURES
DESIGN = """\
design cells 4000
design flops 700
design ties 12
design buffers 900
design taps 150
design fill 3000
design cell_area_um2 540.000
design core_width_um 30.000
design core_height_um 30.000
"""


def test_design_figures_known_answer():
    found = flow.design_figures(DESIGN)
    assert found["cells"] == 4000 and found["flops"] == 700 and found["ties"] == 12
    assert found["utilisation"] == pytest.approx(0.6)


@pytest.mark.parametrize("garble", [
    ("design ties 12\n", ""),
    ("design ties 12\n", "design ties 12\ndesign ties 13\n"),
    ("core_width_um 30.000", "core_width_um 0"),
    ("cell_area_um2 540.000", "cell_area_um2 5x0"),
])
def test_bad_design_figures_fail(garble):
    with pytest.raises(flow.BenchError):
        flow.design_figures(DESIGN.replace(*garble))


# PAGE GENERATOR
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import gen_logic_flow  # noqa: E402

STEPS = [["1_2_yosys", 15.1, 15.4], ["1_synth", 6.9, 6.9], ["2_1_floorplan", 15.7, 28.6],
         ["4_1_cts", 49.3, 96.7], ["5_1_grt", 36.4, 121.1], ["5_2_route", 300.0, 1100.0]]
SUMMARY = {
    "commit": "abc1234", "threads": 4, "cpu_seconds": 1500.0, "steps": STEPS,
    "make": [440.0, 1380.0], "timing": [11.6, 17.6],
    "settings": {"CORE_UTILIZATION": "60", "PLACE_DENSITY": "0.70", "CORE_ASPECT_RATIO": "1"},
    "design": {"cells": 4000, "flops": 700, "ties": 12, "buffers": 900, "taps": 150, "fill": 3000,
               "cell_area_um2": 540.0, "core_width_um": 30.0, "core_height_um": 30.0, "utilisation": 0.6},
    "figures": {"route_violations": 0, "setup_slack_slow_ps": -12.5, "hold_slack_slow_ps": 9.5,
                "setup_slack_fast_ps": 120.0, "hold_slack_fast_ps": 3.2},
    "groups": {"slow": {"setup": {"CK2G": -12.5, "CKREF": 300.0}, "hold": {"CKREF": 9.5}},
               "fast": {"setup": {"CK2G": 120.0}, "hold": {"CK1G": 3.2}}},
    "derate_sdc": {"slow": ["-early 0.95", "-late 1.05"], "fast": ["-early 0.95", "-late 1.05"]},
}


def test_stage_times_sum_each_stage_in_flow_order():
    assert gen_logic_flow.stage_times(STEPS) == [
        ("synthesis", pytest.approx(22.0), pytest.approx(22.3)), ("floorplan", 15.7, 28.6),
        ("clock tree and timing repair", 49.3, 96.7), ("global routing", 36.4, 121.1),
        ("detailed routing", 300.0, 1100.0)]


def test_unknown_step_fails():
    with pytest.raises(gen_logic_flow.FlowDocError):
        gen_logic_flow.stage_times(STEPS + [["7_extra", 1.0, 1.0]])


def test_page_known_answer(tmp_path):
    (tmp_path / "summary.json").write_text(json.dumps(SUMMARY))
    text = gen_logic_flow.document(gen_logic_flow.read_summary(tmp_path), "the CI run of commit abc1234")
    assert "Generated by doc/gen_logic_flow.py from the run folder of the CI run of commit abc1234" in text
    assert re.search(r"^``setup_slack_slow_ps``\s+-12\.5\s+≥ 0\s+flow_setup_slow$", text, re.M)
    assert re.search(r"^``hold_slack_fast_ps``\s+3\.2\s+≥ 0\s+flow_hold_fast$", text, re.M)
    assert re.search(r"^CK2G\s+-12\.5\s+120\.0$", text, re.M)
    assert re.search(r"^CK1G\s+3\.2$", text, re.M)
    assert re.search(r"^utilisation\s+60\.0%$", text, re.M)
    assert re.search(r"^detailed routing\s+300\s+1,100$", text, re.M)
    assert re.search(r"^steps in all\s+423\s+1,369$", text, re.M)
    assert re.search(r"^flow as run by make\s+440\s+1,380$", text, re.M)
    assert re.search(r"^extraction and timing\s+12\s+18$", text, re.M)
    assert re.search(r"^Floorplan\s+60% utilisation, aspect 1\s+short wires", text, re.M)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no figure", "no steps"])
def test_bad_summary_fails(tmp_path, damage):
    summary = json.loads(json.dumps(SUMMARY))
    if damage == "no figure":
        del summary["figures"]["hold_slack_fast_ps"]
    if damage == "no steps":
        summary["steps"] = []
    if damage != "missing":
        text = json.dumps(summary)
        (tmp_path / "summary.json").write_text(text[:-9] if damage == "garbled" else text)
    with pytest.raises(gen_logic_flow.FlowDocError):
        gen_logic_flow.read_summary(tmp_path)


def test_page_with_the_fault_run(tmp_path):
    fault = json.loads(json.dumps(SUMMARY))
    fault["figures"]["route_violations"] = 1201
    fault["make"] = [320.0, 840.0]
    text = gen_logic_flow.document(SUMMARY, "run A", fault, "run B")
    assert "In run B the bench reported\n1,201 routing violations" in text
    assert "after 320 seconds of flow" in text
    assert "route_violations" in gen_logic_flow.document(SUMMARY, "run A")
