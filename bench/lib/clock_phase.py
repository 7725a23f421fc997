"""Phase, linearity, duty and divider counts of recovered clocks from their edge times."""

import numpy as np


class PhaseError(ValueError):
    pass


def _times(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise PhaseError(f"{name} must be a finite list of times")
    if array.size > 1 and np.any(np.diff(array) <= 0):
        raise PhaseError(f"{name} must rise strictly")
    return array


# EDGES IN A WINDOW

def last_edge(edges, start, stop):
    """The last edge in [start, stop), the most settled one of a code's window."""
    edges = _times(edges, "edges")
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        raise PhaseError(f"no edge between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(inside[-1])


def phase_deg(edge, reference, period):
    """Phase of an edge against a reference edge train, in [0, 360)."""
    if not period > 0:
        raise PhaseError("the period must be positive")
    return float(360.0 * (((edge - reference) / period) % 1.0))


def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


# LINEARITY

def linearity(phases, codes_per_turn=None):
    """Steps, INL and DNL of a phase table.

    phases holds one phase in degrees for each code in order. A full table ends with the first
    code again, so it closes the turn and the wrap step counts like any other; a partial table
    (codes_per_turn given and larger than the table) does not. INL is the largest distance
    from the best straight line through the codes (least squares, slope and offset free).
    DNL is each step against the ideal step of 360/codes_per_turn, in LSB.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or not np.all(np.isfinite(phases)):
        raise PhaseError("a phase table needs at least three entries")
    closed = codes_per_turn is None or codes_per_turn == phases.size - 1
    codes_per_turn = codes_per_turn or phases.size - 1
    steps = wrap_deg(np.diff(phases))
    lsb = 360.0 / codes_per_turn
    unwrapped = phases[0] + np.concatenate([[0.0], np.cumsum(steps)])
    turn = unwrapped[-1] - unwrapped[0]
    if closed and abs(turn - 360.0) > 180.0:
        raise PhaseError(f"the table turns by {turn:.1f} deg instead of one turn")
    line = unwrapped[:-1] if closed else unwrapped
    index = np.arange(line.size)
    slope, offset = np.polyfit(index, line, 1)
    error = line - (slope * index + offset)
    dnl = steps / lsb - 1.0
    worst = int(np.argmax(np.abs(dnl)))
    return {"steps": steps, "nonmonotonic": steps <= 0.0, "inl_deg": float(np.max(np.abs(error))),
            "dnl_lsb": dnl, "dnl_worst_lsb": float(dnl[worst]), "dnl_worst_step": worst,
            "turn_deg": float(turn), "error_deg": error}


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PhaseError("no finite values to pick from")
    return float(values[int(np.argmax(np.abs(values)))])


def lag_error(lead, lag, target=90.0):
    """Worst distance from target of the phase by which lag follows lead, code by code."""
    lead = np.asarray(lead, dtype=float)
    lag = np.asarray(lag, dtype=float)
    if lead.shape != lag.shape or lead.size == 0:
        raise PhaseError("lead and lag need one phase for each code")
    offset = wrap_deg(lag - lead - target)
    return float(np.max(np.abs(offset))), offset


# DUTY

def duty_pct(rises, falls, start, stop, period):
    """Duty of a clock from one rise and one fall inside [start, stop).

    A rise followed by its fall gives the high time directly, a fall followed by a rise the
    low time. The period is the bench clock's, exact once the code has settled.
    """
    rises = _times(rises, "rises")
    falls = _times(falls, "falls")
    rise = rises[(rises >= start) & (rises < stop)]
    fall = falls[(falls >= start) & (falls < stop)]
    if rise.size == 0 or fall.size == 0:
        raise PhaseError(f"no full pulse between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    last_rise, last_fall = rise[-1], fall[-1]
    if last_fall > last_rise:
        high = last_fall - last_rise
    else:
        high = period - (last_rise - last_fall)
    if not 0 < high < period:
        raise PhaseError("the pulse is longer than the clock period")
    return float(100.0 * high / period)


# SWING

def swing_vppd(time, differential, start, stop):
    """Peak-to-peak of a differential signal inside [start, stop)."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.shape != differential.shape:
        raise PhaseError("time and signal differ in length")
    inside = differential[(time >= start) & (time < stop)]
    if inside.size < 4:
        raise PhaseError(f"too few points between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(inside.max() - inside.min())


# SETTLING

def settle_time(time, value, target, band):
    """First time from which value stays within band of target."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise PhaseError("a settling wave needs matching time and value")
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise PhaseError("the wave never settles")
    return float(time[outside[-1] + 1])


# DIVIDER

def divider_slips(edges, clock_period, ratio):
    """Word-clock intervals that are not ratio clock periods long.

    Each interval between rising edges is rounded to whole clock periods. A missing edge, a
    swallowed or added clock period and a runt edge each leave at least one interval of
    another length.
    """
    edges = _times(edges, "edges")
    if edges.size < 3:
        raise PhaseError("too few word-clock edges to count slips")
    counts = np.rint(np.diff(edges) / clock_period).astype(int)
    return int(np.count_nonzero(counts != ratio)), counts
