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
