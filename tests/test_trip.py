import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import trip  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_read_columns():
    table = trip.read_columns(CASES / "offset_sweep.txt", 4)
    assert table.shape == (3, 4)
    assert table[2, 3] == pytest.approx(0.02)


def test_read_columns_refuses_garbled_and_missing():
    with pytest.raises(trip.TripError):
        trip.read_columns(CASES / "offset_sweep_garbled.txt", 4)
    with pytest.raises(trip.TripError):
        trip.read_columns(CASES / "no_such_sweep.txt", 4)


def test_logic_level():
    assert trip.logic_level(0.69, 0.7) == 1
    assert trip.logic_level(0.01, 0.7) == 0
    for bad in (2.0, -0.5, float("nan")):
        with pytest.raises(trip.TripError):
            trip.logic_level(bad, 0.7)


def test_zero_crossing_known_answer():
    x = np.linspace(-10e-3, 10e-3, 41)
    offset, slope = trip.zero_crossing(x, 20 * (x - 3.1e-3))
    assert offset == pytest.approx(3.1e-3, abs=1e-9)
    assert slope == pytest.approx(20)


def test_zero_crossing_refuses():
    x = np.linspace(-10e-3, 10e-3, 41)
    with pytest.raises(trip.TripError):
        trip.zero_crossing(x, -20 * x)            # falling
    with pytest.raises(trip.TripError):
        trip.zero_crossing(x, 20 * x + 1)         # never crosses
    with pytest.raises(trip.TripError):
        trip.zero_crossing(x, np.sin(x * 2000))   # several crossings
    with pytest.raises(trip.TripError):
        trip.zero_crossing(x[:5], x)


def test_window_known_answer():
    up = np.arange(-20e-3, 20e-3 + 1e-9, 0.1e-3)
    down = up[::-1]
    upper, lower = trip.window(up, np.where(up > 7.02e-3, 1.0, -1.0), down, np.where(down < -5.98e-3, -1.0, 1.0))
    assert upper == pytest.approx(7.05e-3, abs=1e-9)
    assert lower == pytest.approx(-5.95e-3, abs=1e-9)
    assert trip.idle_margin(upper, lower) == pytest.approx(5.95e-3, abs=1e-9)


def test_window_refuses_swapped_sweeps():
    up = np.arange(-20e-3, 20e-3 + 1e-9, 0.1e-3)
    down = up[::-1]
    with pytest.raises(trip.TripError):
        trip.window(down, np.where(down < -6e-3, -1.0, 1.0), up, np.where(up > 7e-3, 1.0, -1.0))
    with pytest.raises(trip.TripError):
        trip.window(up, -np.ones_like(up), down, np.ones_like(down))


def test_idle_margin_both_sides_and_outside():
    assert trip.idle_margin(7e-3, -6e-3) == pytest.approx(6e-3)
    assert trip.idle_margin(6e-3, -7e-3) == pytest.approx(6e-3)
    assert trip.idle_margin(9e-3, 2e-3) == pytest.approx(-2e-3)
    with pytest.raises(trip.TripError):
        trip.idle_margin(-6e-3, 7e-3)


def test_ramp_trip_known_answer_in_any_order():
    inputs = np.linspace(-16e-3, 16e-3, 17)
    decisions = (inputs > 3.2e-3).astype(int)
    level, gap, wrong = trip.ramp_trip(inputs, decisions)
    assert level == pytest.approx(3e-3)
    assert gap == pytest.approx(2e-3)
    assert wrong == 0
    order = np.random.default_rng(4).permutation(inputs.size)
    assert trip.ramp_trip(inputs[order], decisions[order])[0] == pytest.approx(3e-3)


def test_ramp_trip_counts_a_stray_decision():
    inputs = np.linspace(-16e-3, 16e-3, 17)
    decisions = (inputs > -5e-3).astype(int)
    decisions[12] = 0
    level, _, wrong = trip.ramp_trip(inputs, decisions)
    assert level == pytest.approx(-5e-3)
    assert wrong == 1


def test_ramp_trip_refuses():
    inputs = np.linspace(-16e-3, 16e-3, 17)
    with pytest.raises(trip.TripError):
        trip.ramp_trip(inputs, np.zeros(17, dtype=int))          # trip above the ramp
    with pytest.raises(trip.TripError):
        trip.ramp_trip(inputs, (inputs < 0).astype(int))         # falling decisions
    with pytest.raises(trip.TripError):
        trip.ramp_trip(inputs, np.full(17, 2))
    with pytest.raises(trip.TripError):
        trip.ramp_trip(inputs[:3], np.array([0, 1, 1]))


def test_worst_both_orders():
    assert trip.worst({"a": 3.0, "b": -5.0}) == ("b", -5.0)
    assert trip.worst({"b": -5.0, "a": 3.0}) == ("b", -5.0)
    assert trip.worst({"a": 6.0, "b": -5.0}) == ("a", 6.0)
    with pytest.raises(trip.TripError):
        trip.worst({})
    with pytest.raises(trip.TripError):
        trip.worst({"a": float("nan")})
