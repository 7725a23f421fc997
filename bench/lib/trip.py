"""Trip points and offsets from DC sweeps and from sampler decisions on a ramp."""

import math
from pathlib import Path

import numpy as np


class TripError(ValueError):
    pass


def read_columns(path, count):
    """A wrdata table with a header line, as a 2-D array of count columns."""
    path = Path(path)
    if not path.exists():
        raise TripError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise TripError(f"{path.name} is not a numeric table: {exc}") from exc
    if table.shape[1] != count or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise TripError(f"{path.name} holds {table.shape} values, expected {count} columns")
    return table


def logic_level(value, vdd):
    """A latched output as 0 or 1 at half the supply; a value off the rails is an error."""
    if not math.isfinite(value) or not -0.2 * vdd < value < 1.2 * vdd:
        raise TripError(f"output level {value!r} is not a logic level of a {vdd} V supply")
    return int(value > vdd / 2)


def _sweep(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise TripError("a sweep needs equal 1-D arrays of at least three points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise TripError("a sweep holds a value that is not finite")
    return x, y


def zero_crossing(x, y):
    """Input where a rising output crosses zero, and the slope there.

    The output must rise through zero exactly once, so a sweep that never crosses, crosses
    falling or crosses several times is an error.
    """
    x, y = _sweep(x, y)
    order = np.argsort(x)
    x, y = x[order], y[order]
    above = y > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size != 1:
        raise TripError(f"the output crosses zero {index.size} times in the sweep")
    i = index[0]
    if not above[i + 1]:
        raise TripError("the output falls through zero where it should rise")
    slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i])
    return float(x[i] - y[i] / slope), float(slope)


def jump(x, y):
    """Input of the first sign change of y along a sweep in the order given.

    The trip point is the middle of the two sweep points either side of the flip, so it is
    known to half a sweep step.
    """
    x, y = _sweep(x, y)
    above = y > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise TripError("the output never flips in the sweep")
    i = index[0]
    return float((x[i] + x[i + 1]) / 2), int(above[i + 1])


def window(up_x, up_y, down_x, down_y):
    """Upper and lower trip points of a hysteresis window from a rising and a falling sweep."""
    if not np.all(np.diff(np.asarray(up_x, dtype=float)) > 0):
        raise TripError("the rising sweep does not rise")
    if not np.all(np.diff(np.asarray(down_x, dtype=float)) < 0):
        raise TripError("the falling sweep does not fall")
    upper, level = jump(up_x, up_y)
    if level != 1:
        raise TripError("the rising sweep flips the output low")
    lower, level = jump(down_x, down_y)
    if level != 0:
        raise TripError("the falling sweep flips the output high")
    return upper, lower


def idle_margin(upper, lower):
    """Distance from zero input to the nearer trip point; negative when zero is outside."""
    if not (math.isfinite(upper) and math.isfinite(lower)) or upper < lower:
        raise TripError(f"trip points {upper!r} and {lower!r} make no window")
    return min(upper, -lower)


def ramp_trip(inputs, decisions):
    """Input at which a sampler's decisions turn from 0 to 1 on a ramp.

    The boundary between the highest input decided 0 and the lowest decided 1 is taken
    where the fewest decisions disagree with it, and the trip is the middle of the gap.
    Returns the trip, the size of the gap and the count of decisions that disagree.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 4:
        raise TripError("a ramp needs equal lists of at least four inputs and decisions")
    if not np.all(np.isfinite(inputs)) or not np.all((decisions == 0) | (decisions == 1)):
        raise TripError("a ramp holds an input that is not finite or a decision not 0 or 1")
    order = np.argsort(inputs)
    x, d = inputs[order], decisions[order].astype(int)
    if d[0] != 0 or d[-1] != 1:
        raise TripError("the trip point lies outside the ramp")
    # ones below the boundary plus zeros above it, for each boundary position
    wrong = np.array([d[:k].sum() + (1 - d[k:]).sum() for k in range(1, x.size)])
    k = int(np.argmin(wrong)) + 1
    return float((x[k - 1] + x[k]) / 2), float(x[k] - x[k - 1]), int(wrong[k - 1])


def worst(values):
    """Name and value of the largest magnitude in a mapping; a tie keeps the first."""
    if not values:
        raise TripError("no values to pick a worst from")
    best = None
    for name, value in values.items():
        if not math.isfinite(value):
            raise TripError(f"{name} is not finite")
        if best is None or abs(value) > abs(best[1]):
            best = (name, value)
    return best
