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


# SEARCHES FOR THE FOLDS

def folds(upper, lower, error=0.0, log=None):
    """Probes of the two folds of Hysteresis(upper, lower), with estimates off by error codes."""
    def falls(value):
        if log is not None:
            log.append(value)
        return value < lower, lower - 0.5 + error

    def rises(value):
        if log is not None:
            log.append(value)
        return value > upper, upper + 0.5 - error
    return falls, rises


@pytest.mark.parametrize("error", [0.0, 0.4, -7.0, 30.0])
@pytest.mark.parametrize("state", [False, True])
@pytest.mark.parametrize("upper, lower, start", [(10, -14, 0), (30, 6, 20), (54, -63, -3), (-2, -40, 5),
                                                 (3, -1, 2), (126, -126, 0)])
def test_centre_from_folds_ends_where_the_walk_ends(upper, lower, start, state, error):
    walk = calibration.centre_window(start, Hysteresis(upper, lower, state))
    seen = Hysteresis(upper, lower, state)(start)        # the state the walk starts from
    falls, rises = folds(upper, lower, error)
    assert calibration.centre_from_folds(start, seen, falls, rises) == walk


@pytest.mark.parametrize("upper, lower, start, state", [(200, -14, 0, False), (10, -200, 0, True),
                                                        (10, -200, 0, False), (130, -14, 120, False),
                                                        (10, -130, -127, True)])
def test_centre_from_folds_reports_the_limit_as_the_walk_does(upper, lower, start, state):
    walk = calibration.centre_window(start, Hysteresis(upper, lower, state))
    assert walk[3]
    falls, rises = folds(upper, lower)
    seen = Hysteresis(upper, lower, state)(start)
    assert calibration.centre_from_folds(start, seen, falls, rises) == walk


def test_folds_take_few_probes_on_a_good_estimate():
    log = []
    falls, rises = folds(54, -63, 0.4, log)
    middle, first, second, limited = calibration.centre_from_folds(-3, False, falls, rises)
    assert (middle, first, second, limited) == (-5, 55, -64, False)
    assert len(log) <= 6
    assert calibration.walk_decisions(-3, first, second) == 1 + 58 + 119


def test_last_holding_bisects_on_a_wrong_estimate():
    probed = []

    def probe(value):
        probed.append(value)
        return value <= 17, -100.0
    value, values = calibration.last_holding(probe, -127, 127, 0)
    assert value == 17 and values == probed
    assert len(probed) <= 6 + 9


def test_last_holding_none_and_all():
    assert calibration.last_holding(lambda value: (False, value - 3.0), -5, 5, 0)[0] == -6
    assert calibration.last_holding(lambda value: (True, value + 3.0), -5, 5, 0)[0] == 5


def test_last_holding_refuses():
    with pytest.raises(calibration.CalibrationError):
        calibration.last_holding(lambda value: (True, 0.0), 5, 4, 5)
    with pytest.raises(calibration.CalibrationError):
        calibration.last_holding(lambda value: (True, float("nan")), -5, 5, 0)
