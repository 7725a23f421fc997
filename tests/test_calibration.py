import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import calibration  # noqa: E402


def threshold(level, log):
    """Noiseless density above 50% once the trim passes level."""
    def decide(value):
        log.append(value)
        return value > level
    return decide


class Hysteresis:
    """A comparator state that flips above upper and back below lower."""

    def __init__(self, upper, lower, state):
        self.upper, self.lower, self.state = upper, lower, state
        self.log = []

    def __call__(self, value):
        self.log.append(value)
        if not self.state and value > self.upper:
            self.state = True
        elif self.state and value < self.lower:
            self.state = False
        return self.state


# CODE MAPPINGS

def test_comparator_bits_sign_and_magnitude():
    assert calibration.comparator_bits(5) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert calibration.comparator_bits(-5) == [1, 0, 1, 0, 0, 0, 0, 1]
    assert calibration.comparator_bits(-127) == [1] * 8


@pytest.mark.parametrize("bad", [128, -128, 1.5, "3"])
def test_comparator_bits_refuse(bad):
    with pytest.raises(calibration.CalibrationError):
        calibration.comparator_bits(bad)


def test_sampler_bits_twos_complement():
    assert calibration.sampler_bits(-1) == [1] * 6
    assert calibration.sampler_bits(-32) == [0, 0, 0, 0, 0, 1]
    assert calibration.sampler_bits(31) == [1, 1, 1, 1, 1, 0]
    assert calibration.sampler_bits(3) == [1, 1, 0, 0, 0, 0]
    with pytest.raises(calibration.CalibrationError):
        calibration.sampler_bits(32)


# SEARCHES

@pytest.mark.parametrize("level, expected", [(37.4, 37), (-20.6, -20), (0.5, 0), (200, 127), (-200, -127)])
def test_comparator_search(level, expected):
    log = []
    assert calibration.comparator_search(threshold(level, log)) == expected
    assert len(log) == 8
    assert log[0] == 0


def test_sampler_searches_side_by_side():
    levels = {"de": 5.5, "ee": -7.5, "do": -40, "eo": 40}
    expected = {"de": 5, "ee": -8, "do": -32, "eo": 31}
    log = []

    def decide(trials):
        log.append(dict(trials))
        return {name: value > levels[name] for name, value in trials.items()}

    assert calibration.sampler_searches(decide, list(levels)) == expected
    assert len(log) == 6
    assert log[0] == {name: 0 for name in levels}


def test_check_steps():
    assert calibration.check_steps(0.2e-3, 0.1755e-3) == 3
    assert calibration.check_steps(0.05e-3, 0.3e-3) == 1
    assert calibration.check_steps(0.3e-3, 0.3e-3, sigmas=2.5) == 3
    with pytest.raises(calibration.CalibrationError):
        calibration.check_steps(0.0, 0.3e-3)
    with pytest.raises(calibration.CalibrationError):
        calibration.check_steps(0.2e-3, -1)


def test_density_rises():
    assert calibration.density_rises(0.0, 1.0)
    assert not calibration.density_rises(0.25, 1.0)
    assert not calibration.density_rises(0.0, 0.75)
    assert not calibration.density_rises(1.0, 0.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.density_rises(-0.1, 1.0)


@pytest.mark.parametrize("state, first, second", [(False, 11, -15), (True, -15, 11)])
def test_centre_window_both_starting_states(state, first, second):
    walk = Hysteresis(10, -14, state)
    middle, up, down, limited = calibration.centre_window(0, walk)
    assert (up, down, limited) == (first, second, False)
    assert middle == -2
    # one decision a step: the start, the first leg and the way back
    assert len(walk.log) == 1 + abs(first) + abs(first - second)


def test_centre_window_off_centre():
    walk = Hysteresis(30, 6, False)
    middle, up, down, limited = calibration.centre_window(20, walk)
    assert (middle, up, down, limited) == (18, 31, 5, False)


def test_centre_window_limit_is_reported():
    walk = Hysteresis(200, -14, False)
    middle, up, down, limited = calibration.centre_window(0, walk)
    assert limited and middle is None
