"""Measurements of the lane: bit comparison, eye, edge bias, timing margins, latency and energy."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check_bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of bits")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _check_wave(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasureError(f"{name}: time and value must be equal 1-D arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time must increase")
    return time, value


# BIT COMPARISON

def compare_bits(sent, received):
    """Errors of received[i] against sent[i + lag] at the lag with fewest errors.

    Every received bit is compared, so received must be shorter than sent. Among equal
    counts the smallest lag wins, which for a periodic pattern is the shortest delay.
    """
    sent = _check_bits(sent, "sent")
    received = _check_bits(received, "received")
    if received.size > sent.size:
        raise MeasureError("received stream is longer than the pattern sent")
    best = None
    for lag in range(sent.size - received.size + 1):
        errors = int(np.count_nonzero(received != sent[lag:lag + received.size]))
        if best is None or errors < best[0]:
            best = (errors, lag)
    return {"bit_errors": best[0], "bits_compared": int(received.size), "lag": best[1]}


def serialise(even, odd):
    """Interleave two half-rate streams, the even stream first in each pair."""
    even = _check_bits(even, "even stream")
    odd = _check_bits(odd, "odd stream")
    if even.size != odd.size:
        raise MeasureError("even and odd streams differ in length")
    out = np.empty(2 * even.size, dtype=np.int8)
    out[0::2] = even
    out[1::2] = odd
    return out


def edge_check(data, edges):
    """Activity of the edge samples and their disagreements where the data did not move.

    edges[i] samples the boundary between data[i] and data[i + 1].
    """
    data = _check_bits(data, "data")
    edges = _check_bits(edges, "edges")
    if edges.size > data.size - 1:
        edges = edges[:data.size - 1]
    before, after = data[:edges.size], data[1:edges.size + 1]
    still = before == after
    moved = ~still
    return {
        "edge_toggles": int(np.count_nonzero(np.diff(edges))),
        "edge_mismatches": int(np.count_nonzero(edges[still] != before[still])),
        "edge_late_votes": int(np.count_nonzero(edges[moved] == before[moved])),
        "edge_early_votes": int(np.count_nonzero(edges[moved] == after[moved])),
    }


# EYE

def find_delay(time, value, bits, unit_interval, start, max_delay):
    """Delay of the waveform against the ideal NRZ of bits launched at start, by correlation."""
    time, value = _check_wave(time, value, "waveform")
    bits = _check_bits(bits, "bits")
    step = unit_interval / 32
    span = bits.size * unit_interval
    if start < time[0] or start + max_delay + span > time[-1]:
        raise MeasureError("waveform is shorter than the pattern and its delay")
    grid = start + np.arange(0, max_delay + span, step)
    wave = np.interp(grid, time, value)
    wave = wave - wave.mean()
    ideal = np.where(np.repeat(bits, 32) == 1, 1.0, -1.0)
    score = np.correlate(wave, ideal, mode="valid")
    return float(np.argmax(score) * step)


def eye(time, value, bits, unit_interval, start, first_bit, last_bit, bins=64):
    """Eye height and width from a waveform and the bits it carries.

    Bit n occupies start + n*UI to start + (n+1)*UI. Bits first_bit to last_bit are folded.
    Height is the largest vertical opening over phase, width the open share of the UI.
    """
    time, value = _check_wave(time, value, "waveform")
    bits = _check_bits(bits, "bits")
    if not 0 <= first_bit < last_bit <= bits.size:
        raise MeasureError("bit range outside the pattern")
    if start + last_bit * unit_interval > time[-1] or start + first_bit * unit_interval < time[0]:
        raise MeasureError("waveform does not cover the folded bits")
    phases = (np.arange(bins) + 0.5) / bins
    upper = np.full(bins, np.inf)
    lower = np.full(bins, -np.inf)
    ones = bits[first_bit:last_bit] == 1
    index = np.arange(first_bit, last_bit)
    for column, phase in enumerate(phases):
        sample = np.interp(start + (index + phase) * unit_interval, time, value)
        if ones.any():
            upper[column] = sample[ones].min()
        if (~ones).any():
            lower[column] = sample[~ones].max()
    if not np.isfinite(upper).all() or not np.isfinite(lower).all():
        raise MeasureError("pattern needs both ones and zeros")
    opening = upper - lower
    best = int(np.argmax(opening))
    open_columns = opening > 0
    width = 0
    centre = phases[best]
    if open_columns.all():
        width = bins
        centre = (phases[int(np.argmin(opening))] + 0.5) % 1.0
    elif open_columns[best]:
        left = best
        while open_columns[(left - 1) % bins] and width < bins:
            left -= 1
            width += 1
        right = best
        while open_columns[(right + 1) % bins]:
            right += 1
        width = right - left + 1
        centre = ((left + right + 1) / 2 / bins) % 1.0
    return {"eye_height": float(max(opening[best], 0.0)), "eye_width_ui": width / bins,
            "eye_centre_ui": float(centre), "opening": opening, "phases": phases}


def crossings(time, value, level=0.0):
    """Times where value crosses level, by linear interpolation, and their directions."""
    time, value = _check_wave(time, value, "waveform")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def edge_bias(time, value, unit_interval, start, eye_centre_ui, first_time, last_time):
    """Distance in UI of the bang-bang lock point from the eye centre.

    The lock point is half a UI after the median zero crossing, with phases taken against
    the bit grid start + n*UI. Only crossings between first_time and last_time count.
    """
    times, _ = crossings(time, value)
    times = times[(times >= first_time) & (times <= last_time)]
    if times.size < 8:
        raise MeasureError("too few crossings for an edge bias")
    phase = ((times - start) / unit_interval) % 1.0
    # crossings gather around the bit boundary; unwrap them around their circular mean
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    phase = (phase - angle + 0.5) % 1.0 - 0.5 + angle
    lock = np.median(phase) + 0.5
    bias = (lock - eye_centre_ui + 0.5) % 1.0 - 0.5
    return float(abs(bias)), float(np.median(phase) % 1.0)


def sampling_offset(fire_times, start, unit_interval, eye_centre_ui):
    """Median phase in UI of sampler firings against the eye centre, in -0.5 to 0.5.

    Phases are taken against the bit grid start + n*UI, so a positive offset fires late.
    """
    fire_times = np.asarray(fire_times, dtype=float)
    if fire_times.ndim != 1 or fire_times.size == 0 or not np.all(np.isfinite(fire_times)):
        raise MeasureError("no sampler firings to place against the eye")
    phase = ((fire_times - start) / unit_interval - eye_centre_ui + 0.5) % 1.0 - 0.5
    return float(np.median(phase))


# CAPTURE MARGINS

def capture_margins(time, inputs, clock_edges, threshold):
    """Worst setup and hold of a register's D inputs around its clock edges.

    Setup runs from the last crossing of an input before an edge to the edge, hold from the
    edge to the next crossing. inputs maps a name to its waveform on the shared time axis.
    Returns the worst setup and hold with the input and edge that set each.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.ndim != 1 or clock_edges.size == 0 or not np.all(np.isfinite(clock_edges)):
        raise MeasureError("no clock edges for the capture margins")
    if not inputs:
        raise MeasureError("no D inputs for the capture margins")
    setup = (np.inf, None, None)
    hold = (np.inf, None, None)
    for name, value in inputs.items():
        moments, _ = crossings(time, value, threshold)
        inside = moments[(moments > clock_edges[0] - 1e-9) & (moments < clock_edges[-1] + 1e-9)]
        if inside.size == 0:
            raise MeasureError(f"D input {name} never crossed {threshold} V around the edges")
        for edge in clock_edges:
            before = moments[moments <= edge]
            after = moments[moments > edge]
            if before.size and edge - before[-1] < setup[0]:
                setup = (float(edge - before[-1]), name, float(edge))
            if after.size and after[0] - edge < hold[0]:
                hold = (float(after[0] - edge), name, float(edge))
    if setup[1] is None or hold[1] is None:
        raise MeasureError("no D input moved before and after the clock edges")
    return {"setup": setup[0], "setup_input": setup[1], "setup_edge": setup[2],
            "hold": hold[0], "hold_input": hold[1], "hold_edge": hold[2]}


# LATENCY AND ENERGY

def word_capture_times(clock_time, clock_value, threshold):
    """Rising edges of the word clock."""
    times, direction = crossings(clock_time, clock_value, threshold)
    return times[direction > 0]


def latency(pad_start, unit_interval, bit_index, output_times):
    """Worst time from a bit's arrival at the pad to the output update that carries it.

    bit_index[k] is the first bit of the group that appears at output_times[k], and each group
    holds the bits up to the next group's first bit.
    """
    bit_index = np.asarray(bit_index, dtype=float)
    output_times = np.asarray(output_times, dtype=float)
    if bit_index.size == 0 or bit_index.shape != output_times.shape:
        raise MeasureError("latency needs one output time for each group")
    arrival = pad_start + bit_index * unit_interval
    delay = output_times - arrival
    if np.any(delay <= 0):
        raise MeasureError("an output updates before its bit reaches the pad")
    return float(delay.max())


def energy_per_bit(time, current, supply, first_time, last_time, bit_rate):
    """Mean supply power over a window divided by the bit rate, in joules.

    current is the supply source's branch current as ngspice gives it, into its positive
    terminal, so it is negative while the supply delivers. A supply that takes in charge over
    the window is an error, not an energy.
    """
    time, current = _check_wave(time, current, "supply current")
    if not time[0] <= first_time < last_time <= time[-1]:
        raise MeasureError("energy window outside the waveform")
    inside = (time >= first_time) & (time <= last_time)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("energy window holds too few samples")
    delivered = -np.trapezoid(current[inside], time[inside])
    if delivered <= 0:
        raise MeasureError("the supply takes in charge over the energy window, so its current has the wrong sign")
    power = supply * delivered / (time[inside][-1] - time[inside][0])
    return power / bit_rate


def drawn_energy_per_bit(time, currents, supply, first_time, last_time, bit_rate):
    """Charge drawn into pins from a supply at supply volts, per bit, in joules.

    Only current flowing into a pin counts, because a driver takes that from its supply and
    returns the outflow to ground. currents is a list of pin currents on the shared time axis.
    """
    if len(currents) == 0:
        raise MeasureError("no pin currents for the drawn energy")
    total = 0.0
    for current in currents:
        time_checked, current = _check_wave(time, current, "pin current")
        if not time_checked[0] <= first_time < last_time <= time_checked[-1]:
            raise MeasureError("energy window outside the waveform")
        inside = (time_checked >= first_time) & (time_checked <= last_time)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("energy window holds too few samples")
        span = time_checked[inside][-1] - time_checked[inside][0]
        total += np.trapezoid(np.maximum(current[inside], 0.0), time_checked[inside]) / span
    return supply * total / bit_rate
