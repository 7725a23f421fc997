import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import clock_slew  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def trapezoid(rise, fall, period=125e-12, high_time=50e-12, count=8, step=0.1e-12, vdd=0.7):
    time = np.arange(0, count * period, step)
    phase = time % period
    wave = np.clip(np.minimum(phase / rise, (rise + high_time + fall - phase) / fall), 0, 1) * vdd
    return time, wave


def test_known_rise_and_fall():
    time, wave = trapezoid(20e-12, 10e-12)
    rises, falls = clock_slew.transitions(time, wave, 0.7)
    # 20 to 80% of a linear edge is 60% of it
    assert np.allclose(rises, 12e-12, atol=0.05e-12)
    assert np.allclose(falls, 6e-12, atol=0.05e-12)


def test_swapped_edges_give_swapped_times():
    time, wave = trapezoid(10e-12, 20e-12)
    rises, falls = clock_slew.transitions(time, wave, 0.7)
    assert rises.max() < falls.max()
    assert falls.max() == pytest.approx(12e-12, abs=0.05e-12)


def test_runt_is_not_an_edge():
    time, wave = trapezoid(20e-12, 20e-12)
    runt = (time > 300e-12) & (time < 320e-12)
    wave = wave.copy()
    wave[(time > 260e-12) & (time < 340e-12)] = 0.0
    wave[runt] = 0.5 * 0.7
    rises, falls = clock_slew.transitions(time, wave, 0.7)
    assert np.allclose(rises, 12e-12, atol=0.05e-12)
    assert np.allclose(falls, 12e-12, atol=0.05e-12)


def test_worst_clock_is_taken():
    time, slow = trapezoid(30e-12, 10e-12)
    _, fast = trapezoid(10e-12, 10e-12)
    data = {"time": time, "v(ckd)": fast, "v(ckdb)": slow, "v(cke)": fast, "v(ckeb)": fast}
    figures = clock_slew.slew_figures(data, 0.7, start=0.0)
    assert figures["slew_ckdb_rise_ps"] == pytest.approx(18, abs=0.1)
    assert figures["slew_ckd_rise_ps"] == pytest.approx(6, abs=0.1)
    assert figures["slew_worst_ps"] == pytest.approx(18, abs=0.1)


def test_flat_clock_fails():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(clock_slew.SlewError):
        clock_slew.transitions(time, np.full_like(time, 0.35), 0.7)


def test_missing_clock_fails():
    time, wave = trapezoid(10e-12, 10e-12)
    with pytest.raises(clock_slew.SlewError):
        clock_slew.slew_figures({"time": time, "v(ckd)": wave}, 0.7, start=0.0)


def test_garbled_waves_fail(tmp_path):
    with pytest.raises(clock_slew.SlewError):
        clock_slew.read_waves(CASES / "pi_waves_garbled.txt")
    with pytest.raises(clock_slew.SlewError):
        clock_slew.read_waves(tmp_path / "none.txt")
