"""Trip points of a comparator from a slow up and down sweep of its input."""

import numpy as np


class WindowError(ValueError):
    pass


def _crossing(drive, output, rising):
    """Drive value where the output crosses zero once in the given direction."""
    sign = np.sign(output)
    if rising:
        index = np.flatnonzero((sign[:-1] <= 0) & (sign[1:] > 0))
    else:
        index = np.flatnonzero((sign[:-1] >= 0) & (sign[1:] < 0))
    if index.size == 0:
        raise WindowError("the output never crosses zero " + ("upwards" if rising else "downwards"))
    if index.size > 1:
        raise WindowError(f"the output crosses zero {index.size} times "
                          + ("upwards" if rising else "downwards"))
    i = index[0]
    fraction = -output[i] / (output[i + 1] - output[i])
    return float(drive[i] + fraction * (drive[i + 1] - drive[i]))


def trip_points(up_drive, up_output, down_drive, down_output):
    """Upward and downward trip points of the drive from a sweep up and a sweep down.

    The output is positive when the drive is high and must change sign once on each sweep.
    """
    sweeps = []
    for drive, output, rising in ((up_drive, up_output, True), (down_drive, down_output, False)):
        drive = np.asarray(drive, dtype=float)
        output = np.asarray(output, dtype=float)
        if drive.ndim != 1 or drive.size < 4 or output.shape != drive.shape:
            raise WindowError("drive and output must be equal 1-D arrays of at least 4 points")
        if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
            raise WindowError("drive or output holds a value that is not finite")
        if not (drive[-1] > drive[0] if rising else drive[-1] < drive[0]):
            raise WindowError("the drive of the " + ("up" if rising else "down") + " sweep runs the wrong way")
        sweeps.append(_crossing(drive, output, rising))
    return sweeps[0], sweeps[1]


def window(rise, fall, resolution=0.0):
    """Width and centre of a window from its two trip points.

    Trip points closer than the resolution of the sweep that found them are one point, so
    that window is zero rather than the interpolation's rounding, which can fall either side.
    """
    if resolution < 0:
        raise WindowError("the resolution must not be negative")
    width = rise - fall
    if abs(width) < resolution:
        width = 0.0
    return width, 0.5 * (rise + fall)


def toggles(samples):
    """Count of changes in a sequence of decisions (0 or 1)."""
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size < 2:
        raise WindowError("need at least two decisions")
    if not np.all((samples == 0) | (samples == 1)):
        raise WindowError("decisions must be 0 or 1")
    return int(np.count_nonzero(np.diff(samples)))


def falling_edges(time, clock, threshold):
    """Times where the clock falls through the threshold."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.size < 4 or clock.shape != time.shape:
        raise WindowError("time and clock must be equal 1-D arrays of at least 4 points")
    if np.any(np.diff(time) <= 0):
        raise WindowError("time must increase")
    above = clock > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, output, clock, threshold, start, lead=5e-12):
    """A sampler's held decision read `lead` before each falling clock edge after `start`.

    The SR latch holds the previous decision until the falling edge, so each read gives the
    decision of the edge before.
    """
    edges = falling_edges(time, clock, threshold)
    edges = edges[edges - lead > start]
    if edges.size == 0:
        raise WindowError("no clock edge after the start")
    values = np.interp(edges - lead, time, np.asarray(output, dtype=float))
    return (values > threshold).astype(int)
