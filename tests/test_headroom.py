import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CELLS = "nikso_term,nikso_comp,nikso_gain,nikso_sampler,nikso_bias"
CODES = range(4)
COMMON_MODES = ["cm040", "cm045", "cm050"]
STATES = ["balanced", "latched"]
DEVICES = ["comp_tail", "comp_pair_p", "comp_pair_n", "comp_sink_p", "comp_sink_n", "gain_tail", "gain_pair_p",
           "gain_pair_n"]
SATURATION_MARGIN_MV = 20.0   # Vds over the device's own Vdsat
CURRENT_SPREAD = 0.20

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
PENDING = ROOT / "signoff" / "pending"
MISS_KEY = "headroom:"


def points():
    return [(device, state, code, cm) for cm in COMMON_MODES for code in CODES
            for state in STATES for device in DEVICES]


def voltage_names(device, state, code, cm):
    return (f"{device}_vds_mv_{state}_code{code}_{cm}", f"{device}_vdsat_mv_{state}_code{code}_{cm}")


def current_names():
    return [f"{kind}_code{code}_{cm}" for cm in COMMON_MODES for code in CODES
            for kind in ("gain_current_ua", "gain_current_latched_ua")]


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def saturation(figures):
    """(Vds, Vdsat, margin) in mV at every point, or the reason a point can't be judged."""
    found = {}
    for point in points():
        vds_name, vdsat_name = voltage_names(*point)
        vds = figures.get(vds_name)
        vdsat = figures.get(vdsat_name)
        if vds is None or vdsat is None:
            found[point] = f"{vds_name if vds is None else vdsat_name} missing"
        elif not (math.isfinite(vds) and math.isfinite(vdsat)):
            found[point] = f"{vds_name} or {vdsat_name} is not a number"
        elif not vdsat > 0:
            found[point] = f"{vdsat_name} = {vdsat:.1f} mV, not a saturation voltage"
        else:
            found[point] = (vds, vdsat, vds - vdsat)
    return found


def worst_margins(figures):
    """Smallest saturation margin of each device at each common mode, over codes and states."""
    worst = {}
    for (device, state, code, cm), value in saturation(figures).items():
        if isinstance(value, str):
            continue
        if (device, cm) not in worst or value[2] < worst[(device, cm)][2]:
            worst[(device, cm)] = value + (f"code {code} {state}",)
    return worst


def short_points(figures):
    """Device and common mode -> one line, for each short of the margin at its worst point."""
    lines = {}
    for (device, cm), (vds, vdsat, margin, where) in worst_margins(figures).items():
        if margin < SATURATION_MARGIN_MV:
            lines[(device, cm)] = f"{device} {cm} {margin:.1f} mV ({where}: Vds {vds:.1f}, Vdsat {vdsat:.1f})"
    return lines


def short_margins(figures):
    return list(short_points(figures).values())


def violations(figures, reference):
    """Every broken headroom rule, given one corner's figures and the tt figures."""
    problems = []
    for point, value in saturation(figures).items():
        if isinstance(value, str):
            problems.append(value)
        elif not value[2] >= SATURATION_MARGIN_MV:
            device, state, code, cm = point
            problems.append(f"{device} {state} code {code} {cm}: Vds {value[0]:.1f} mV against "
                            f"Vdsat {value[1]:.1f} mV, {value[2]:.1f} mV of margin")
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


def listed_misses(text):
    """(corner, device, common mode) of every headroom:CORNER:DEVICE:CM row of the pending list."""
    misses = set()
    for line in text.splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if not key.startswith(MISS_KEY):
            continue
        parts = key.split(":")
        if len(parts) != 4 or parts[1] not in CORNERS or parts[2] not in DEVICES or parts[3] not in COMMON_MODES:
            raise ValueError(f"pending row {key} is not headroom:CORNER:DEVICE:CM")
        if len(line.split(maxsplit=1)) < 2:
            raise ValueError(f"pending row {key} gives no reason")
        misses.add(tuple(parts[1:]))
    return misses


def judged(figures, reference, corner, misses):
    """Problems that fail the corner, and the listed short margins that stand open.

    A listed device and common mode that now has its margin fails too, so that the list
    follows the design.
    """
    problems = [problem for problem in violations(figures, reference) if "of margin" not in problem]
    short = short_points(figures)
    listed = {(device, cm) for miss_corner, device, cm in misses if miss_corner == corner}
    problems += [line for key, line in short.items() if key not in listed]
    problems += [f"{device} {cm} is listed as short in signoff/pending but has its margin"
                 for device, cm in sorted(listed - set(short))]
    return problems, [line for key, line in short.items() if key in listed]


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
    figures = {}
    for point in points():
        vds_name, vdsat_name = voltage_names(*point)
        figures[vds_name] = 150.0
        figures[vdsat_name] = 120.0
    figures.update({name: 300.0 for name in current_names()})
    return figures


def test_rules_pass_a_healthy_corner():
    assert violations(good_figures(), good_figures()) == []
    worst = worst_margins(good_figures())
    assert len(worst) == len(DEVICES) * len(COMMON_MODES)
    assert worst[("gain_tail", "cm040")][:3] == (150.0, 120.0, 30.0)
    assert short_margins(good_figures()) == []


def test_margin_is_vds_over_the_devices_own_vdsat():
    figures = good_figures()
    figures["gain_tail_vdsat_mv_latched_code3_cm040"] = 140.0
    problems = violations(figures, good_figures())
    assert problems == ["gain_tail latched code 3 cm040: Vds 150.0 mV against Vdsat 140.0 mV, "
                        "10.0 mV of margin"]
    assert short_margins(figures) == ["gain_tail cm040 10.0 mV (code 3 latched: Vds 150.0, Vdsat 140.0)"]
    figures["gain_tail_vdsat_mv_latched_code3_cm040"] = 129.0
    assert violations(figures, good_figures()) == []
    figures["gain_tail_vdsat_mv_latched_code3_cm040"] = 131.0
    assert len(violations(figures, good_figures())) == 1


def test_a_device_in_triode_fails_even_with_a_large_drop():
    figures = good_figures()
    figures["comp_tail_vds_mv_balanced_code0_cm050"] = 240.0
    figures["comp_tail_vdsat_mv_balanced_code0_cm050"] = 250.0
    problems = violations(figures, good_figures())
    assert len(problems) == 1 and "comp_tail balanced code 0 cm050" in problems[0]


def test_the_worse_device_of_a_pair_is_caught_in_either_order():
    for weak, strong in (("comp_pair_p", "comp_pair_n"), ("comp_pair_n", "comp_pair_p")):
        figures = good_figures()
        figures[f"{weak}_vds_mv_latched_code2_cm045"] = 125.0
        figures[f"{strong}_vds_mv_latched_code2_cm045"] = 200.0
        problems = violations(figures, good_figures())
        assert len(problems) == 1 and problems[0].startswith(f"{weak} latched code 2 cm045")
        worst = worst_margins(figures)
        assert worst[(weak, "cm045")][2] == pytest.approx(5.0)
        assert worst[(strong, "cm045")][2] == pytest.approx(30.0)


def test_the_worse_state_sets_the_worst_margin_in_either_order():
    for low, high in (("balanced", "latched"), ("latched", "balanced")):
        figures = good_figures()
        figures[f"gain_pair_n_vds_mv_{low}_code1_cm050"] = 135.0
        figures[f"gain_pair_n_vds_mv_{high}_code1_cm050"] = 180.0
        worst = worst_margins(figures)[("gain_pair_n", "cm050")]
        assert worst[2] == pytest.approx(15.0) and worst[3] == f"code 1 {low}"


def test_a_negative_or_zero_vdsat_fails():
    figures = good_figures()
    figures["gain_pair_p_vdsat_mv_balanced_code0_cm040"] = -120.0
    problems = violations(figures, good_figures())
    assert len(problems) == 1 and "not a saturation voltage" in problems[0]


def test_rules_catch_current_moving_either_way():
    reference = good_figures()
    high = good_figures()
    high["gain_current_ua_code2_cm040"] = 1.25 * reference["gain_current_ua_code2_cm040"]
    low = good_figures()
    low["gain_current_latched_ua_code0_cm050"] = 0.75 * reference["gain_current_latched_ua_code0_cm050"]
    assert violations(high, reference) == ["gain_current_ua_code2_cm040 = 375.0 uA, +25% from tt"]
    assert violations(low, reference) == ["gain_current_latched_ua_code0_cm050 = 225.0 uA, -25% from tt"]
    edge = good_figures()
    edge["gain_current_ua_code1_cm045"] = 1.19 * reference["gain_current_ua_code1_cm045"]
    assert violations(edge, reference) == []


def test_rules_catch_missing_and_garbled_output():
    assert len(violations({}, good_figures())) == len(points()) + len(current_names())
    figures = good_figures()
    del figures["comp_pair_n_vdsat_mv_latched_code3_cm050"]
    assert violations(figures, good_figures()) == ["comp_pair_n_vdsat_mv_latched_code3_cm050 missing"]
    garbled = parse("comp_tail_vds_mv_balanced_code0_cm040 = nan\n"
                    "comp_tail_vdsat_mv_balanced_code0_cm040 = 1.2.3\n"
                    "gain_current_ua_code0_cm040 = \nrubbish\n")
    assert garbled == {}
    figures.update({"comp_tail_vds_mv_balanced_code0_cm040": float("nan")})
    assert any("not a number" in problem for problem in violations(figures, good_figures()))


def test_listed_misses_read_the_pending_rows_and_refuse_a_garbled_key():
    text = ("nikso:spec:idle_margin   ss_hot: 4.6 mV\n"
            "headroom:ss_hot:gain_tail:cm040   1.2 mV short\n"
            "headroom:ss_cold:comp_pair_p:cm050   3 mV short\n")
    assert listed_misses(text) == {("ss_hot", "gain_tail", "cm040"), ("ss_cold", "comp_pair_p", "cm050")}
    for bad in ("headroom:ss_warm:gain_tail:cm040 x", "headroom:ss_hot:gain_tails:cm040 x",
                "headroom:ss_hot:gain_tail x", "headroom:ss_hot:gain_tail:cm040"):
        with pytest.raises(ValueError):
            listed_misses(bad)


def test_a_listed_miss_stands_open_and_an_unlisted_one_fails():
    figures = good_figures()
    figures["gain_tail_vds_mv_balanced_code3_cm040"] = 130.0
    figures["gain_tail_vdsat_mv_balanced_code3_cm040"] = 125.0
    problems, open_items = judged(figures, good_figures(), "ss_hot", {("ss_hot", "gain_tail", "cm040")})
    assert problems == [] and len(open_items) == 1 and "gain_tail cm040 5.0 mV" in open_items[0]
    problems, open_items = judged(figures, good_figures(), "ss_cold", {("ss_hot", "gain_tail", "cm040")})
    assert open_items == [] and len(problems) == 1 and "gain_tail cm040" in problems[0]


def test_a_listed_device_that_has_its_margin_fails():
    problems, _ = judged(good_figures(), good_figures(), "tt", {("tt", "comp_tail", "cm050")})
    assert problems == ["comp_tail cm050 is listed as short in signoff/pending but has its margin"]


def test_a_listed_miss_does_not_hide_a_missing_figure():
    figures = good_figures()
    del figures["gain_current_ua_code0_cm040"]
    problems, _ = judged(figures, good_figures(), "tt", set())
    assert problems == ["gain_current_ua_code0_cm040 missing"]


# DECK AT EVERY CORNER

@pytest.mark.parametrize("corner", CORNERS)
def test_headroom(runs, corner):
    figures, log = runs[corner]
    assert figures is not None, f"headroom deck failed at {corner}:\n{log[-2000:]}"
    reference, _ = runs["tt"]
    assert reference is not None, "headroom deck failed at tt, so there is no reference current"
    problems, open_items = judged(figures, reference, corner, listed_misses(PENDING.read_text()))
    for line in open_items:
        print(f"listed miss at {corner}: {line}")
    assert not problems, f"{corner}: " + "; ".join(problems)
