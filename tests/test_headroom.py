import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CELLS = "nikso_term,nikso_comp,nikso_gain,nikso_sampler,nikso_bias"
CODES = range(4)
TAIL_MIN_MV = 50.0
CURRENT_SPREAD = 0.20

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def tail_names():
    names = ["tail_vds_min_mv"]
    for code in CODES:
        names += [f"comp_tail_vds_mv_code{code}", f"gain_tail_vsd_mv_code{code}",
                  f"tail_vds_min_mv_code{code}"]
    return names


def current_names():
    names = []
    for code in CODES:
        names += [f"gain_current_ua_code{code}", f"gain_current_latched_ua_code{code}"]
    return names


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def violations(figures, reference):
    """Every broken headroom rule, given one corner's figures and the tt figures."""
    problems = []
    for name in tail_names():
        if name not in figures:
            problems.append(f"{name} missing")
        elif not figures[name] >= TAIL_MIN_MV:
            problems.append(f"{name} = {figures[name]:.1f} mV, under {TAIL_MIN_MV:.0f} mV")
    for name in current_names():
        if name not in figures or name not in reference:
            problems.append(f"{name} missing")
            continue
        if not reference[name] > 0:
            problems.append(f"{name} at tt is {reference[name]:.1f} uA")
            continue
        change = figures[name] / reference[name] - 1
        if not abs(change) <= CURRENT_SPREAD:
            problems.append(f"{name} = {figures[name]:.1f} uA, {100 * change:+.0f}% from tt")
    return problems


def run_corner(corner, folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "bench" / "lib" / "deck.py"), str(ROOT / "bench" / "decks" / "headroom.sp"),
         "--corner", corner, "--cells", CELLS, "--out", str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        return None, result.stdout + result.stderr
    return parse(result.stdout), result.stdout


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("headroom")
    return {corner: run_corner(corner, base / corner) for corner in CORNERS}


# RULES ON KNOWN FIGURES

def good_figures():
    figures = {name: 120.0 for name in tail_names()}
    figures.update({name: 300.0 for name in current_names()})
    return figures


def test_rules_pass_a_healthy_corner():
    assert violations(good_figures(), good_figures()) == []


def test_rules_catch_a_starved_tail():
    figures = good_figures()
    figures["gain_tail_vsd_mv_code3"] = 49.0
    problems = violations(figures, good_figures())
    assert len(problems) == 1 and "gain_tail_vsd_mv_code3" in problems[0]


def test_rules_catch_current_moving_either_way():
    reference = good_figures()
    high = good_figures()
    high["gain_current_ua_code2"] = 1.25 * reference["gain_current_ua_code2"]
    low = good_figures()
    low["gain_current_latched_ua_code0"] = 0.75 * reference["gain_current_latched_ua_code0"]
    assert any("gain_current_ua_code2" in problem for problem in violations(high, reference))
    assert any("gain_current_latched_ua_code0" in problem for problem in violations(low, reference))
    edge = good_figures()
    edge["gain_current_ua_code1"] = 1.19 * reference["gain_current_ua_code1"]
    assert violations(edge, reference) == []


def test_rules_catch_missing_and_garbled_output():
    assert len(violations({}, good_figures())) == len(tail_names()) + len(current_names())
    garbled = parse("tail_vds_min_mv = nan\ngain_current_ua_code0 = \nrubbish\n")
    assert violations(garbled, good_figures())


# DECK AT EVERY CORNER

@pytest.mark.parametrize("corner", CORNERS)
def test_headroom(runs, corner):
    figures, log = runs[corner]
    assert figures is not None, f"headroom deck failed at {corner}:\n{log[-2000:]}"
    reference, _ = runs["tt"]
    assert reference is not None, "headroom deck failed at tt, so there is no reference current"
    problems = violations(figures, reference)
    assert not problems, f"{corner}: " + "; ".join(problems)
