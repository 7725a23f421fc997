import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import logic  # noqa: E402

PARAMS = """# front end
fe_gain 18.0
fe_offset_v 0.0   # untrimmed
trimc_step_v 2.0e-4
samp_offset_de_v 1e-3
samp_offset_do_v 0
samp_offset_ee_v 0
samp_offset_eo_v 0
samp_trim_step_v 3e-3
"""


def test_params_known_values():
    values = logic.read_params(PARAMS)
    assert values["fe_gain"] == 18.0
    assert values["trimc_step_v"] == 2.0e-4
    assert values["samp_offset_de_v"] == 1e-3


@pytest.mark.parametrize("line", ["fe_gain", "fe_gain 1 2", "fe_gain eighteen"])
def test_params_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.read_params(PARAMS + line + "\n")


def test_offsets_scale_with_their_trim_steps():
    values = logic.read_params(logic.with_offsets(PARAMS, 0.5, (0.25, -0.5, 0.0, 1.0)))
    assert values["fe_offset_v"] == pytest.approx(0.5 * 127 * 2.0e-4)
    assert values["samp_offset_de_v"] == pytest.approx(0.25 * 31 * 3e-3)
    assert values["samp_offset_do_v"] == pytest.approx(-0.5 * 31 * 3e-3)
    assert values["samp_offset_eo_v"] == pytest.approx(31 * 3e-3)
    assert values["fe_gain"] == 18.0


def test_offsets_without_their_lines_fail():
    text = "\n".join(line for line in PARAMS.splitlines() if not line.startswith("fe_offset_v"))
    with pytest.raises(logic.BenchError):
        logic.with_offsets(text, comparator=0.5)
    with pytest.raises(logic.BenchError):
        logic.with_offsets(PARAMS.replace("samp_trim_step_v 3e-3", ""), samplers=(0, 0, 0, 0))


def output(checks, summary=True, failed=()):
    lines = ["case bringup_prbs7 seed 11 pad_v0 -0.2"]
    for index in range(checks):
        lines.append(f"check {'FAIL' if index in failed else 'pass'}: item {index}")
    if summary:
        lines += [f"case_checks = {checks}", f"case_failures = {len(failed)}",
                  "case_bits_checked = 262112"]
    return "\n".join(lines) + "\n"


def test_case_summary_known_answer():
    outcome = logic.parse_case(output(7, failed=(2, 5)), "bringup_prbs7")
    assert outcome == {"checks": 8, "failures": 2, "bits": 262112, "assertions": 0, "complete": True}


def test_fired_assertions_count_as_one_failed_check():
    text = output(3).replace("check pass: item 1", "check pass: item 1\n"
                             "[2287732000] %Error: nikso_picode.sv:50: Assertion failed in top.slice\n"
                             "%Error: nikso_picode.sv:53: Assertion failed in top.slice")
    outcome = logic.parse_case(text, "bringup_prbs7")
    assert (outcome["checks"], outcome["failures"], outcome["assertions"]) == (4, 1, 2)


def test_case_stopped_early_counts_one_more_failure():
    outcome = logic.parse_case(output(4, summary=False, failed=(1,)), "bringup_prbs7")
    assert outcome["failures"] == 2
    assert not outcome["complete"]


def test_case_that_never_started_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("", "bringup_prbs7")
    with pytest.raises(logic.BenchError):
        logic.parse_case(output(3), "halfspeed")


def test_case_summary_garbled_or_inconsistent_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(output(3).replace("case_failures = 0", "case_failures = x"), "bringup_prbs7")
    with pytest.raises(logic.BenchError):
        logic.parse_case(output(3).replace("case_failures = 0", "case_failures = 1"), "bringup_prbs7")


def test_pulse_8g_is_two_bits_in_a_row():
    pulse = [0.0, 1.0, 3.0, 2.0, 0.5]
    assert logic.pulse_8g(pulse, 31.25e-12)[:7] == [0.0, 1.0, 3.0, 3.0, 3.5, 2.0, 0.5]
    assert logic.pulse_8g(pulse, 62.5e-12)[:6] == [0.0, 1.0, 4.0, 5.0, 2.5, 0.5]


def test_pulse_8g_between_samples():
    pulse = [0.0, 2.0, 4.0, 0.0]
    # a shift of 2.5 samples reads the second bit half way between two samples
    assert logic.pulse_8g(pulse, 25e-12)[:6] == pytest.approx([0.0, 2.0, 4.0, 1.0, 3.0, 2.0])


def test_pulse_8g_without_a_step_fails():
    with pytest.raises(logic.BenchError):
        logic.pulse_8g([0.0, 1.0, 0.0], 0.0)


def test_pulse_column_garbled_fails():
    assert logic.read_column("# pulse\n0.1\n0.2\n") == [0.1, 0.2]
    for text in ("0.1\nx\n", "0.1 0.2\n0.3\n", "0.1\n"):
        with pytest.raises(logic.BenchError):
            logic.read_column(text)


# CASE LIST

def dispatched(text):
    """Case names that the testbench's run block dispatches on."""
    block = text[text.index("case (case_name)"):text.index("endcase", text.index("case (case_name)"))]
    return [line.split('"')[1] for line in block.splitlines() if line.strip().startswith('"')]


def test_every_case_runs_in_the_testbench_with_its_own_seed():
    names = [case["name"] for case in logic.CASES]
    assert sorted(names) == sorted(dispatched(logic.TESTBENCH.read_text()))
    assert len(set(names)) == len(names) == 24
    assert len({case["seed"] for case in logic.CASES}) == len(names)
    line_cases = {"stuck_0", "stuck_1", "idle_from_0", "idle_from_1", "idle_stray", "payload",
                  "lost_lock", "timeout_lowered", "step_in_range"}
    assert line_cases <= set(names)


def test_a_case_missing_from_the_testbench_is_seen():
    text = logic.TESTBENCH.read_text().replace('"lost_lock":', '"lost_lock_renamed":')
    assert "lost_lock" not in dispatched(text)
    assert sorted(case["name"] for case in logic.CASES) != sorted(dispatched(text))
