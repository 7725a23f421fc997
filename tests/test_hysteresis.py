import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import hysteresis  # noqa: E402
import junction  # noqa: E402
import deck  # noqa: E402
import mismatch_cells  # noqa: E402


def test_trim_levels_are_sign_and_magnitude():
    assert hysteresis.trim_levels(0, 0.7) == [0.0] * 8
    assert hysteresis.trim_levels(5, 1.0) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert hysteresis.trim_levels(-5, 1.0) == [1, 0, 1, 0, 0, 0, 0, 1]
    assert hysteresis.trim_levels(127, 1.0) == [1] * 7 + [0]
    assert hysteresis.trim_levels(-64, 1.0) == [0] * 6 + [1, 1]
    with pytest.raises(hysteresis.BenchError):
        hysteresis.trim_levels(128, 0.7)
    with pytest.raises(hysteresis.BenchError):
        hysteresis.trim_levels(-128, 0.7)


def test_hysteresis_code_bits():
    assert hysteresis.hyst_levels(0, 0.7) == (0, 0)
    assert hysteresis.hyst_levels(1, 0.7) == (0.7, 0)
    assert hysteresis.hyst_levels(2, 0.7) == (0, 0.7)
    assert hysteresis.hyst_levels(3, 0.7) == (0.7, 0.7)


def test_noise_between_samples_has_the_asked_rms():
    samples = hysteresis.noise_pwl(20001, 1e-3, 5)
    assert np.array_equal(samples, hysteresis.noise_pwl(20001, 1e-3, 5))
    fine = np.linspace(0, samples.size - 1, 10 * samples.size)
    joined = np.interp(fine, np.arange(samples.size), samples)
    assert np.sqrt(np.mean(joined ** 2)) == pytest.approx(1e-3, rel=0.03)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(hysteresis.BenchError):
        hysteresis.bench(tmp_path, "* tt\n", ".subckt nikso_term A B C D\n.ends nikso_term\n", 0.7, [])


def test_held_samplers_are_one_scaled_copy():
    text = hysteresis.front_end("n", "nikso_comp", "nikso_gain", "nikso_bias")
    samplers = [line.split()[-1] for line in text.splitlines() if line.startswith("xs")]
    assert samplers == ["nikso_sampler_held_x4"]
    assert "ckhold" in text and "nikso_sampler\n" not in text
    idle = hysteresis.idle_deck(0.7, 1e-9)
    clocked = [line.split()[3] for line in idle.splitlines() if line.startswith("xs")]
    assert clocked == ["ckdb", "ckd", "ckhold"]
    assert "nikso_sampler_held_x2" in idle and "cqde qde 0 1f" in idle and "cqheld" not in idle


def test_reduced_cells_of_the_kit_netlist():
    netlist = deck.netlist(deck.cell_files(["nikso_sampler", "nikso_comp"]))
    text = hysteresis.reduced_cells(netlist)
    cells = mismatch_cells.subcircuits(text)
    assert sorted(cells) == ["nikso_comp_trim0", "nikso_comp_trimp64", "nikso_sampler_held_x2",
                             "nikso_sampler_held_x4", "nikso_sampler_trim0"]
    code64 = [line for line in cells["nikso_comp_trimp64"].splitlines() if line.startswith("NT")]
    assert code64[:4] == [junction.refit("NT0A U0A NBIAS VSS VSS nmos_lvt l=21n nfin=126"),
                          junction.refit("NT0B U0B NBIAS U0A VSS nmos_lvt l=21n nfin=63"),
                          junction.refit("NT0C U0C NBIAS U0B VSS nmos_lvt l=21n nfin=63"),
                          junction.refit("NT0S TRIM TRIMC0 U0C VSS nmos_lvt l=21n nfin=63")]
    assert code64[7] == junction.refit("NT6S TRIM TRIMC6 U6C VSS nmos_lvt l=21n nfin=64")
    assert [line.split()[0] for line in code64[8:]] == ["NT7P", "NT7N"]
    varactors = [line for line in cells["nikso_sampler_trim0"].splitlines() if line.startswith("NV")]
    assert varactors == [junction.refit("NVA0 VSS XA VSS VDD pmos_lvt l=21n nfin=64"), junction.refit("NVB5 VSS XB VSS VDD pmos_lvt l=21n nfin=64")]
    held = [line.split()[0] for line in cells["nikso_sampler_held_x4"].splitlines()[1:-1]]
    assert held == ["NTAIL", "NINP", "NINN", "NRXA", "NRXB", "CW_TAIL", "CW_XA", "CW_XB"]
    assert junction.refit("NINP XA INP TAIL VDD pmos_lvt l=21n nfin=48") in cells["nikso_sampler_held_x4"]
    comparator = cells["nikso_comp_trim0"]
    stacks = [line for line in comparator.splitlines() if line.startswith("NT")]
    assert stacks[:4] == [junction.refit("NT0A U0A NBIAS VSS VSS nmos_lvt l=21n nfin=254"),
                          junction.refit("NT0B U0B NBIAS U0A VSS nmos_lvt l=21n nfin=127"),
                          junction.refit("NT0C U0C NBIAS U0B VSS nmos_lvt l=21n nfin=127"),
                          junction.refit("NT0S TRIM TRIMC0 U0C VSS nmos_lvt l=21n nfin=127")]
    assert [line.split()[0] for line in stacks[4:]] == ["NT7P", "NT7N"]
    assert "CW_U0A U0A VSS {7*(0.15f*wire_scale)}" in comparator


def test_idle_count_runs_at_its_step_after_a_finer_start():
    idle = hysteresis.idle_deck(0.7, 3e-9)
    assert f"tran {hysteresis.IDLE_PRINT} 3.0000e-09 0 {hysteresis.IDLE_STEP} uic" in idle
    guide = next(line for line in idle.splitlines() if line.startswith("vguide"))
    corners = guide[guide.index("(") + 1:-1].split()[::2]
    assert corners[:3] == ["0p", "3p", "6p"]
    assert 0 <= float(corners[-1][:-1]) * 1e-12 - hysteresis.IDLE_START < hysteresis.IDLE_START_STEP
    assert "nikso_comp_trim0" in idle
    clocked = [line.split() for line in idle.splitlines() if line.startswith(("xsde", "xsdo"))]
    assert [words[-1] for words in clocked] == ["nikso_sampler_trim0"] * 2
    # the merged varactors hold only where the trim bits and VSS are the same node
    assert all(words[6:12] == ["0"] * 6 and words[13] == "0" for words in clocked)


def test_uniform_ramp_sweeps_the_span_at_the_slow_rate():
    points, turn = hysteresis.ramp()
    assert points == [(0.0, -hysteresis.SPAN), (hysteresis.RAMP, hysteresis.SPAN),
                      (2 * hysteresis.RAMP, -hysteresis.SPAN)]
    assert turn == hysteresis.RAMP


def test_ramp_is_slow_only_about_the_centre():
    points, turn = hysteresis.ramp(5e-3)
    levels = [level for _, level in points]
    assert levels == pytest.approx([-35e-3, -12e-3, 22e-3, 35e-3, 22e-3, -12e-3, -35e-3])
    rates = [abs(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(points, points[1:])]
    slow = 2 * hysteresis.SPAN / hysteresis.RAMP
    assert rates == pytest.approx([10 * slow, slow, 10 * slow, 10 * slow, slow, 10 * slow])
    assert turn == points[3][0]
    assert points[-1][0] == pytest.approx(2 * (34e-3 / slow + 36e-3 / (10 * slow)))


def test_slow_stretch_is_clipped_to_the_span():
    points, _ = hysteresis.ramp(30e-3)
    assert [level for _, level in points] == pytest.approx([-35e-3, 13e-3, 35e-3, 13e-3, -35e-3])


def test_trips_near_a_fast_stretch_are_refused():
    assert hysteresis.inside_slow([-8e-3, 8e-3], 0.0)
    assert not hysteresis.inside_slow([-8e-3, 15e-3], 0.0)
    assert not hysteresis.inside_slow([15e-3, -8e-3], 0.0)
    assert not hysteresis.inside_slow([-14.5e-3, 0.0], 0.0)
    assert hysteresis.inside_slow([-13.5e-3, 13.5e-3], 0.0)
    assert hysteresis.inside_slow([30e-3, -40e-3], None)
    assert hysteresis.inside_slow([34e-3], 30e-3)


def test_sweep_source_follows_the_ramp():
    line = hysteresis.sweep_sources(0.0).splitlines()[0]
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    assert values[1::2] == pytest.approx([0.415, 0.433, 0.467, 0.485, 0.467, 0.433, 0.415])
    assert values[0::2][:2] == pytest.approx([0.0, 18e-3 / 7e6])
    assert hysteresis.sweep("x", ["n"], centre=0.0).startswith(f"tran 2.000e-11 {values[-2]:.4e}")


def test_pad_gain_reads_the_top_of_a_sweep(tmp_path):
    (tmp_path / "w_sweep.txt").write_text("time padn outn\n0 -0.0322 -0.1\n1e-9 0.03217 0.1\n2e-9 -0.0322 -0.1\n")
    assert hysteresis.pad_gain(tmp_path, "w", "n") == pytest.approx(0.0322 / 0.035)
    (tmp_path / "d_up.txt").write_text("v-sweep padn outn\n0.415 -0.0366 -0.1\n0.45 0 0\n0.485 0.0366 0.1\n")
    assert hysteresis.pad_gain(tmp_path, "d", "n") == pytest.approx(0.0366 / 0.035)
    with pytest.raises(hysteresis.BenchError):
        hysteresis.pad_gain(tmp_path, "missing", "n")


def test_decks_at_one_trim_code_use_a_merged_comparator():
    comparators = {}
    for name, text in (("window", hysteresis.window_deck(0.7, "", [])),
                       ("noise", hysteresis.noise_deck(0.7)),
                       ("trim", hysteresis.trim_deck(0.7)),
                       ("trim_window", hysteresis.trim_window_deck(0.7, 64))):
        comparators[name] = [line.split()[-1] for line in text.splitlines() if line.startswith("xcomp")]
    assert comparators == {"window": ["nikso_comp_trim0"], "noise": ["nikso_comp_trim0"],
                           "trim": ["nikso_comp"], "trim_window": ["nikso_comp_trimp64"]}
    seeded = hysteresis.window_deck(0.7, "", [3])
    assert "xcomps3 " in seeded and " nikso_comp_s3\n" in seeded


def test_the_stacks_that_a_trim_code_switches_off():
    assert hysteresis.off_bits(0) == list(range(7))
    assert hysteresis.off_bits(64) == [0, 1, 2, 3, 4, 5]
    assert hysteresis.off_bits(-5) == [1, 3, 4, 5, 6]
    assert hysteresis.trim_comparator(-5) == "nikso_comp_trimm5"
    assert hysteresis.trim_comparator(126) == "nikso_comp"
    assert hysteresis.trim_comparator(127) == "nikso_comp"
