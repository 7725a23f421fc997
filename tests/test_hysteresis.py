import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import hysteresis  # noqa: E402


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
    assert samplers == ["nikso_sampler_x4"]
    assert "ckhold" in text and "nikso_sampler\n" not in text
    idle = hysteresis.idle_deck(0.7, 1e-9)
    clocked = [line.split()[3] for line in idle.splitlines() if line.startswith("xs")]
    assert clocked == ["ckdb", "ckd", "ckhold"]
    assert "nikso_sampler_x2" in idle and "cqheld qheld 0 2f" in idle and "cqde qde 0 1f" in idle
