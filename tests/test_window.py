import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import window  # noqa: E402


def hysteretic(rise, fall, points=801, span=0.03):
    """A comparator with trip points rise and fall, swept up and then down."""
    up = np.linspace(-span, span, points)
    down = up[::-1]
    up_out = np.where(up < rise, -0.3, 0.3) + 0.5 * (up - rise)
    down_out = np.where(down > fall, 0.3, -0.3) + 0.5 * (down - fall)
    return up, up_out, down, down_out


def test_trip_points_of_a_known_window():
    rise, fall = window.trip_points(*hysteretic(0.011, -0.007))
    assert rise == pytest.approx(0.011, abs=1e-4)
    assert fall == pytest.approx(-0.007, abs=1e-4)
    width, centre = window.window(rise, fall)
    assert width == pytest.approx(0.018, abs=2e-4)
    assert centre == pytest.approx(0.002, abs=1e-4)


def test_linear_stage_has_no_width():
    drive = np.linspace(-0.03, 0.03, 241)
    output = 20 * (drive - 0.0012)
    rise, fall = window.trip_points(drive, output, drive[::-1], output[::-1])
    assert rise == pytest.approx(0.0012, abs=1e-6)
    assert fall == pytest.approx(0.0012, abs=1e-6)


def test_swapped_sweeps_fail():
    up, up_out, down, down_out = hysteretic(0.01, -0.01)
    with pytest.raises(window.WindowError):
        window.trip_points(down, down_out, up, up_out)


def test_inverted_output_fails():
    up, up_out, down, down_out = hysteretic(0.01, -0.01)
    with pytest.raises(window.WindowError):
        window.trip_points(up, -up_out, down, -down_out)


def test_missing_and_repeated_crossings_fail():
    up, up_out, down, down_out = hysteretic(0.01, -0.01)
    with pytest.raises(window.WindowError):
        window.trip_points(up, np.full_like(up, 0.3), down, down_out)
    chatter = up_out.copy()
    chatter[100:110] = 0.3
    with pytest.raises(window.WindowError):
        window.trip_points(up, chatter, down, down_out)
    with pytest.raises(window.WindowError):
        window.trip_points(up[:3], up_out[:3], down, down_out)
    bad = up_out.copy()
    bad[5] = np.nan
    with pytest.raises(window.WindowError):
        window.trip_points(up, bad, down, down_out)


def test_toggles_count_changes_only():
    assert window.toggles([0, 0, 0, 0]) == 0
    assert window.toggles([1, 0, 0, 1, 1, 0]) == 3
    assert window.toggles([0, 1]) == 1
    with pytest.raises(window.WindowError):
        window.toggles([0, 2, 1])
    with pytest.raises(window.WindowError):
        window.toggles([1])


def clocked(pattern, period=125e-12, step=1e-12):
    """A clock falling at the middle of each period and a latch output that changes just after."""
    time = np.arange(0, (len(pattern) + 1) * period, step)
    phase = (time % period) / period
    clock = np.where(phase < 0.5, 0.7, 0.0)
    index = np.clip(((time - 0.5 * period - 10e-12) // period).astype(int), -1, len(pattern) - 1)
    output = np.where(index >= 0, 0.7 * np.asarray(pattern)[np.maximum(index, 0)], 0.0)
    return time, output, clock


def test_falling_edges_at_known_times():
    time, _, clock = clocked([0, 1, 0])
    edges = window.falling_edges(time, clock, 0.35)
    assert edges[:3] == pytest.approx([62.5e-12, 187.5e-12, 312.5e-12], abs=1.1e-12)


def test_decisions_read_the_previous_result():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    time, output, clock = clocked(pattern)
    result = window.decisions(time, output, clock, 0.35, start=100e-12)
    assert list(result[:len(pattern) - 1]) == pattern[:-1]
    assert window.toggles(result[:len(pattern) - 1]) == 3


def test_decisions_fail_without_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(window.WindowError):
        window.decisions(time, np.zeros_like(time), np.full_like(time, 0.7), 0.35, start=0)
    with pytest.raises(window.WindowError):
        window.falling_edges(time[::-1], np.zeros_like(time), 0.35)


def test_window_below_the_resolution_is_zero_either_side():
    assert window.window(0.2500000001, 0.25, 1e-6) == (0.0, pytest.approx(0.25))
    assert window.window(0.25, 0.2500000001, 1e-6) == (0.0, pytest.approx(0.25))
    width, centre = window.window(0.008, -0.009, 1e-6)
    assert width == pytest.approx(0.017) and centre == pytest.approx(-0.0005)
    assert window.window(-0.009, 0.008, 1e-6)[0] == pytest.approx(-0.017)
    with pytest.raises(window.WindowError):
        window.window(0.01, 0.0, -1e-6)
