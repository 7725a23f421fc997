#!/usr/bin/env python3
"""Model parameters of the slice from its block decks at one corner."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "decks"))
import deck  # noqa: E402
import gen_model_pi  # noqa: E402
import measure  # noqa: E402
import parallel_cells  # noqa: E402
import tied_cells  # noqa: E402
import trip  # noqa: E402
import window  # noqa: E402

ROOT = deck.ROOT
DECKS = ROOT / "bench" / "decks"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODES = 128
PERIOD = 125e-12

# front end
STEP_FIT_SPAN = 400e-12        # of the step response after the pad starts to move
STEP_FIT_GRID = 0.25e-12
WINDOW_RESOLUTION = 1e-6
LIMIT_FLATNESS = 0.05          # end slope of the transfer against its gain, at most
NOISE_BAND = (1e6, 100e9)      # the deck's .noise sweep
WIDEN_TRIM_CODE = 16
STEP_TRIM_CODE = 64
STAGE_FLATNESS = 0.25          # end slope of a stage's transfer against its gain, at most

# samplers in reset on the front end's output
HELD_SAMPLERS = 4

# interpolator
GUARD = 20e-12                 # less than the delay from a code change to the sampler clocks

# samplers
SAMPLER_TRIM_CODE = 16
SLOPE_FACTOR = 1.4             # n of the input pair's gm/Id, weak to moderate inversion
NOISE_GAMMA = 1.0

# channel
LAUNCH = 200e-12
PULSE_STEP = 1e-12
PULSE_LENGTH = 2.5e-9
PULSE_TAIL = 0.02              # last 10% of the pulse against its peak, at most
LINEAR_AMPLITUDE = 0.4         # open-circuit differential of the deck's linear reference
DRIVER_AMPLITUDE = 0.8         # a driver bit turns the launched level from -0.2 V to +0.2 V
SOURCE_EDGE = 15e-12
UI = {"16g": 62.5e-12, "8g": 125e-12}

PARAM_NAMES = [
    "fe_gain", "fe_tau_s", "fe_limit_v", "fe_delay_s", "fe_offset_v",
    "fe_comp_gain", "fe_comp_limit_v", "fe_comp_tau_s", "fe_amp_tau_s",
    "fe_window0_v", "fe_window1_v", "fe_window2_v", "fe_window3_v",
    "fe_noise_v", "fe_noise_bw_hz", "trimc_step_v", "trimc_widen_v",
    "samp_offset_de_v", "samp_offset_do_v", "samp_offset_ee_v", "samp_offset_eo_v",
    "samp_trim_step_v", "samp_noise_v", "samp_aperture_s", "samp_instant_s", "samp_decision_s",
    "ck2g_delay_s", "pad_v0", "pulse_step_s",
]


class ParamsError(RuntimeError):
    pass


# TABLES

def read_table(path, names):
    """Columns of a wrdata table with a header line, by name; every name must be there."""
    path = Path(path)
    if not path.exists():
        raise ParamsError(f"ngspice wrote no {path.name}")
    with open(path) as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise ParamsError(f"{path.name} is not a numeric table: {exc}") from exc
    if data.shape[1] != len(header) or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise ParamsError(f"{path.name}: {len(header)} names for a table of shape {data.shape}")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise ParamsError(f"{path.name} lacks " + ", ".join(missing))
    return columns


def figure(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise ParamsError(f"the deck printed no {name}")
    return figures[name]


# FRONT END

def transfer(pad, out):
    """Offset, small-signal slope and limit of a DC transfer that rises through zero.

    The limit is half the spread of the two ends, which must both be flat.
    """
    pad = np.asarray(pad, dtype=float)
    out = np.asarray(out, dtype=float)
    try:
        offset, slope = trip.zero_crossing(pad, out)
    except trip.TripError as exc:
        raise ParamsError(f"transfer: {exc}") from exc
    order = np.argsort(pad)
    pad, out = pad[order], out[order]
    ends = [np.polyfit(pad[index], out[index], 1)[0] for index in (slice(0, 5), slice(-5, None))]
    if max(abs(value) for value in ends) > LIMIT_FLATNESS * slope:
        raise ParamsError("the transfer does not limit within the sweep")
    return offset, slope, 0.5 * (out[-1] - out[0])


def single_pole(x, tau, dt):
    """First-order low pass of a sampled input, exact for an input linear between samples."""
    a = math.exp(-dt / tau)
    b = 1 - (tau / dt) * (1 - a)
    y = np.empty_like(x)
    y[0] = x[0]
    for n in range(1, x.size):
        y[n] = a * y[n - 1] + (1 - a - b) * x[n - 1] + b * x[n]
    return y


def step_fit(time, pad, out, taus=None, delays=None):
    """Pole and pure delay that best map the pad's step onto the output, gain fitted freely.

    Returns tau, delay and the rms residual against the output step.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise ParamsError("a step response needs increasing times")
    grid = np.arange(time[0], time[-1], STEP_FIT_GRID)
    x = np.interp(grid, time, pad)
    y = np.interp(grid, time, out)
    x = x - x[0]
    y = y - y[0]
    if abs(x[-1]) <= 0 or abs(y[-1]) <= 0:
        raise ParamsError("the step moves neither the pad nor the output")
    start = int(np.argmax(np.abs(x) > 0.01 * abs(x[-1])))
    stop = min(grid.size, start + int(STEP_FIT_SPAN / STEP_FIT_GRID))
    taus = np.arange(1e-12, 60e-12, 0.25e-12) if taus is None else taus
    delays = np.arange(0, 40e-12, STEP_FIT_GRID) if delays is None else delays
    best = (np.inf, None, None)
    target = y[start:stop]
    for tau in taus:
        z = single_pole(x, tau, STEP_FIT_GRID)
        for delay in delays:
            shift = int(round(delay / STEP_FIT_GRID))
            model = z[start - shift:stop - shift] if start - shift >= 0 else None
            if model is None or model.size != target.size:
                continue
            gain = float(model @ target) / float(model @ model)
            error = float(np.sum((target - gain * model) ** 2))
            if error < best[0]:
                best = (error, tau, shift * STEP_FIT_GRID)
    if best[1] is None:
        raise ParamsError("no pole and delay fit the step")
    if best[1] in (taus[0], taus[-1]) or best[2] in (delays[0], delays[-1]):
        raise ParamsError(f"the step fit ends at its grid edge (tau {best[1]}, delay {best[2]})")
    rms = math.sqrt(best[0] / target.size) / abs(y[-1])
    return best[1], best[2], rms


def stage_limit(x, y, gain):
    """Limit of a stage from its DC transfer: half the spread of its ends, which must have
    flattened to a quarter of the small-signal gain."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 10 or not np.all(np.isfinite(x) & np.isfinite(y)):
        raise ParamsError("a transfer needs two equal columns of finite numbers")
    if gain <= 0:
        raise ParamsError(f"a limiting stage needs a positive gain, not {gain:.4g}")
    order = np.argsort(x)
    x, y = x[order], y[order]
    ends = [np.polyfit(x[index], y[index], 1)[0] for index in (slice(0, 5), slice(-5, None))]
    if max(abs(value) for value in ends) > STAGE_FLATNESS * gain:
        raise ParamsError("the stage's transfer does not limit within the sweep")
    return 0.5 * (y[-1] - y[0])


def limiting_stage(x, gain, limit, tau, dt, half_window=0.0):
    """A limiting stage driving its pole, as the model computes it: the input moved by half the
    window towards the side the pole's output sits on, L tanh(G x / L), then the pole."""
    decay = math.exp(-dt / tau)
    ratio = tau / dt * (1 - decay)
    new_weight, old_weight = 1 - ratio, ratio - decay
    y = np.empty_like(x)
    polarity = -1.0 if x[0] < 0 else 1.0
    drive_old = state = limit * math.tanh(gain * (x[0] + polarity * half_window) / limit)
    for n, value in enumerate(x):
        drive = limit * math.tanh(gain * (value + polarity * half_window) / limit)
        state = decay * state + new_weight * drive + old_weight * drive_old
        drive_old = drive
        if state != 0.0:
            polarity = 1.0 if state > 0 else -1.0
        y[n] = state
    return y


def stage_fit(time, x, y, gain, limit, half_window=0.0, taus=None, delays=None, floor_pole=False):
    """Pole and pure delay of a limiting stage that best map its measured input x onto its
    measured output y over large-signal edges.

    With floor_pole a pole at the lowest tau of the grid is taken as one too fast to resolve,
    whose lag the delay carries; otherwise it fails as any other grid edge.
    Returns tau, delay and the rms misfit against the limit.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise ParamsError("the edges need increasing times")
    grid = np.arange(time[0], time[-1], STEP_FIT_GRID)
    x = np.interp(grid, time, x)
    y = np.interp(grid, time, y)
    if np.ptp(y) < limit:
        raise ParamsError("the stage's output does not swing across its limit")
    start = int(np.argmax(np.abs(x - x[0]) > 0.1 * np.ptp(x)))
    taus = np.arange(1e-12, 40e-12, 0.25e-12) if taus is None else taus
    delays = np.arange(0, 20e-12, STEP_FIT_GRID) if delays is None else delays
    target = y[start:]
    best = (np.inf, None, None)
    for tau in taus:
        z = limiting_stage(x, gain, limit, tau, STEP_FIT_GRID, half_window)
        for delay in delays:
            shift = int(round(delay / STEP_FIT_GRID))
            if start - shift < 0:
                continue
            error = float(np.mean((z[start - shift:z.size - shift] - target) ** 2))
            if error < best[0]:
                best = (error, tau, shift * STEP_FIT_GRID)
    if best[1] is None:
        raise ParamsError("no pole and delay fit the edges")
    at_floor = best[1] == taus[0] and not floor_pole
    if at_floor or best[1] == taus[-1] or (delays.size > 1 and best[2] == delays[-1]):
        raise ParamsError(f"the edge fit ends at its grid edge (tau {best[1]}, delay {best[2]})")
    return best[1], best[2], math.sqrt(best[0]) / limit


def crossing_lead(model_time, model, time, measured, match=10e-12):
    """Median time by which the model's zero crossings lead the measured ones.

    Each measured crossing pairs with the model's nearest crossing in the same direction,
    which must lie within match.
    """
    try:
        ours, our_sense = measure.crossings(model_time, model)
        theirs, their_sense = measure.crossings(time, measured)
    except measure.MeasureError as exc:
        raise ParamsError(f"crossings: {exc}") from exc
    if theirs.size == 0 or ours.size == 0:
        raise ParamsError("the edges have no zero crossing to align")
    leads = []
    for moment, sense in zip(theirs, their_sense):
        same = ours[our_sense == sense]
        if same.size == 0 or np.min(np.abs(same - moment)) > match:
            raise ParamsError(f"no model crossing within {match * 1e12:.0f} ps of the one at "
                              f"{moment * 1e12:.1f} ps")
        leads.append(moment - same[np.argmin(np.abs(same - moment))])
    return float(np.median(leads))


def triangle_trips(time, pad, out):
    """Upward and downward trip points of one sweep up and back down."""
    time = np.asarray(time, dtype=float)
    turn = int(np.argmax(pad))
    try:
        return window.trip_points(pad[:turn + 1], out[:turn + 1], pad[turn:], out[turn:])
    except window.WindowError as exc:
        raise ParamsError(f"window sweep: {exc}") from exc


def rate_free(slow, fast):
    """A trip point at zero sweep rate from sweeps at one rate and at twice that rate."""
    return 2 * slow - fast


def window_at_rest(slow, fast):
    """Width of a window from (rise, fall) at a rate and at twice the rate."""
    rise = rate_free(slow[0], fast[0])
    fall = rate_free(slow[1], fast[1])
    width, _ = window.window(rise, fall, WINDOW_RESOLUTION)
    if width < 0:
        raise ParamsError(f"the window at rest is negative ({width:.3g} V)")
    return width


def comparator_trim_step(trip_plus, trip_minus, code):
    """V a code at the pad from the trip points at +code and -code; positive raises the trip."""
    return (trip_plus - trip_minus) / (2 * code)


def front_end(folder, figures):
    params = {}
    gain = figure(figures, "fe_gain_ac")
    columns = read_table(folder / "fe_transfer.txt", ["pad", "out"])
    offset, slope, limit = transfer(columns["pad"], columns["out"])
    if not 0.8 < slope / gain < 1.25:
        raise ParamsError(f"the transfer's slope {slope:.4g} disagrees with the ac gain {gain:.4g}")
    params.update(fe_gain=gain, fe_offset_v=offset, fe_limit_v=limit)

    columns = read_table(folder / "fe_step.txt", ["time", "pad", "out"])
    tau, delay, residual = step_fit(columns["time"], columns["pad"], columns["out"])
    params.update(fe_tau_s=tau, fe_delay_s=delay)

    output_noise = figure(figures, "fe_output_noise")
    params.update(fe_noise_v=output_noise / gain, fe_noise_bw_hz=NOISE_BAND[1] - NOISE_BAND[0])

    centres = {}
    for code, name in ((STEP_TRIM_CODE, "p64"), (-STEP_TRIM_CODE, "m64")):
        columns = read_table(folder / f"fe_trim_{name}.txt", ["pad", "out"])
        try:
            centres[code], _ = trip.zero_crossing(columns["pad"], columns["out"])
        except trip.TripError as exc:
            raise ParamsError(f"trim {code:+d}: {exc}") from exc
    params["trimc_step_v"] = comparator_trim_step(centres[STEP_TRIM_CODE], centres[-STEP_TRIM_CODE],
                                                  STEP_TRIM_CODE)

    up = read_table(folder / "fe_window_code0_up.txt", ["pad", "out"])
    down = read_table(folder / "fe_window_code0_down.txt", ["pad", "out"])
    try:
        rise, fall = window.trip_points(up["pad"], up["out"], down["pad"], down["out"])
    except window.WindowError as exc:
        raise ParamsError(f"code 0: {exc}") from exc
    params["fe_window0_v"], _ = window.window(rise, fall, WINDOW_RESOLUTION)
    extra = {}
    for code in (1, 2, 3, 4):
        trips = []
        for pace in (1, 2):
            columns = read_table(folder / f"fe_window_code{code}_pace{pace}.txt", ["time", "pad", "out"])
            trips.append(triangle_trips(columns["time"], columns["pad"], columns["out"]))
        width = window_at_rest(*trips)
        extra[f"window_code{code}_fast_v"] = trips[1][0] - trips[1][1]
        if code < 4:
            params[f"fe_window{code}_v"] = width
        else:
            params["trimc_widen_v"] = (width - params["fe_window2_v"]) / WIDEN_TRIM_CODE

    comp_gain = figure(figures, "fe_comp_gain_ac")
    columns = read_table(folder / "fe_transfer.txt", ["pad", "comp", "out"])
    comp_limit = stage_limit(columns["pad"], columns["comp"], comp_gain)

    # The comparator's lag comes from its pole alone. A pure delay fitted beside it takes up
    # the lag of the regeneration at full overdrive and puts the crossings of weak bits early.
    columns = read_table(folder / "fe_edges.txt", ["time", "pad", "comp", "out"])
    comp_tau, _, comp_misfit = stage_fit(
        columns["time"], columns["pad"] - offset, columns["comp"], comp_gain, comp_limit,
        params["fe_window2_v"] / 2, delays=np.zeros(1))

    # The gain stage is fitted on the comparator's model output, so that its delay carries what
    # the comparator's pole leaves out. Its own pole can be shorter than the fit's step, and
    # then the delay carries it too.
    grid = np.arange(columns["time"][0], columns["time"][-1], STEP_FIT_GRID)
    pad = np.interp(grid, columns["time"], columns["pad"]) - offset
    comp_model = limiting_stage(pad, comp_gain, comp_limit, comp_tau, STEP_FIT_GRID,
                                params["fe_window2_v"] / 2)
    measured = np.interp(grid, columns["time"], columns["out"])
    amp_tau, amp_delay, amp_misfit = stage_fit(grid, comp_model, measured, gain / comp_gain, limit,
                                               taus=np.arange(STEP_FIT_GRID, 40e-12, STEP_FIT_GRID),
                                               floor_pole=True)

    # The samplers act on the zero crossings, so the delay moves the model's crossings of these
    # edges onto the deck's, which the shape fit alone leaves about a picosecond early.
    amp_model = limiting_stage(comp_model, gain / comp_gain, limit, amp_tau, STEP_FIT_GRID)
    lead = crossing_lead(grid + amp_delay, amp_model, grid, measured)
    params.update(fe_comp_gain=comp_gain, fe_comp_limit_v=comp_limit, fe_comp_tau_s=comp_tau,
                  fe_amp_tau_s=amp_tau, fe_delay_s=amp_delay + lead)
    extra.update(fe_comp_edge_misfit=comp_misfit, fe_amp_edge_misfit=amp_misfit,
                 fe_step_delay_s=delay, fe_shape_delay_s=amp_delay, fe_crossing_lead_s=lead)
    extra.update(fe_step_fit_rms=residual, fe_bandwidth_hz=figure(figures, "fe_bandwidth"),
                 fe_sampler_cm_v=figure(figures, "fe_sampler_cm"))
    for name in ("power_comp_w", "power_gain_w", "power_bias_w"):
        extra[name] = figure(figures, name)
    return params, extra


# SAMPLERS

def sampler_trim_step(trip_plus, trip_minus, code):
    """V a code at the sampler input; positive when a higher code lowers the trip point."""
    return (trip_minus - trip_plus) / (2 * code)


def aperture(lead_even, lead_triple):
    """Width and centre of a box aperture from two step-time trips.

    The input steps from -a to +b at the bisected time: a = b trips where the box is half
    full, a = 3b where it is three quarters full. Leads are clock edge minus step time, so a
    centre after the edge is positive.
    """
    width = 4 * (lead_triple - lead_even)
    if width <= 0:
        raise ParamsError(f"the aperture comes out as {width:.3g} s")
    return width, -lead_even


def sampler_noise(tail_current, width, temperature_c):
    """Rms input noise of one decision: the pair's white noise averaged over the aperture.

    gm of each input device is half the tail current over n kT/q, and the differential
    input noise 8 kT gamma / gm averaged over a box of the aperture's width has variance
    4 kT gamma / (gm width).
    """
    if tail_current <= 0 or width <= 0:
        raise ParamsError("a sampler noise estimate needs a positive tail current and aperture")
    thermal = BOLTZMANN * (temperature_c + 273.15)
    gm = 0.5 * tail_current / (SLOPE_FACTOR * thermal / CHARGE)
    return math.sqrt(4 * thermal * NOISE_GAMMA / (gm * width))


def samplers(figures, decision, instant, temperature_c):
    offset = 0.5 * (figure(figures, "samp_trip_a_code0") + figure(figures, "samp_trip_b_code0"))
    step = sampler_trim_step(figure(figures, "samp_trip_a_code16"),
                             figure(figures, "samp_trip_b_code16"), SAMPLER_TRIM_CODE)
    if figure(decision, "samp_wrong_decisions") != 0:
        raise ParamsError("the sampler decided wrongly at 5 mV")
    width, centre = aperture(figure(decision, "samp_step_lead_5mv"),
                             figure(decision, "samp_step_lead_15mv"))
    params = {f"samp_offset_{stream}_v": offset for stream in ("de", "do", "ee", "eo")}
    params.update(
        samp_trim_step_v=step,
        samp_decision_s=0.5 * (figure(decision, "samp_decision_rise")
                               + figure(decision, "samp_decision_fall")),
        samp_aperture_s=width,
        samp_instant_s=figure(instant, "samp_instant"),
        samp_noise_v=sampler_noise(figure(decision, "samp_tail_current"), width, temperature_c))
    extra = {"samp_aperture_centre_s": centre,
             "samp_loaded_instant_s": figure(instant, "samp_loaded_instant"),
             "samp_reference_lag_s": figure(instant, "samp_reference_lag"),
             "samp_clock_fall_s": figure(instant, "samp_clock_fall"),
             "samp_offset_spread_v": abs(figure(figures, "samp_trip_a_code0")
                                         - figure(figures, "samp_trip_b_code0")),
             "samp_tail_current_a": figure(decision, "samp_tail_current"),
             "power_sampler_w": figure(decision, "power_sampler_w")}
    return params, extra


# INTERPOLATOR

def falling_edges(time, wave, level):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, wave, level):
    return falling_edges(time, -np.asarray(wave, dtype=float), -level)


def firing_times(time, wave, level, ends, period, guard=GUARD):
    """The last falling edge in the period before each end, modulo the period.

    The period reaches guard past the end, so that an edge at the end is not lost while the
    clock still settles, and a period a little short of the bench's can hold two edges. A
    code that changes at the end reaches the clocks well after guard.
    """
    edges = falling_edges(time, wave, level)
    times = []
    for end in ends:
        inside = edges[(edges > end + guard - period) & (edges <= end + guard)]
        if inside.size == 0:
            raise ParamsError(f"no falling edge in the period before {end * 1e9:.4f} ns")
        times.append(inside[-1] % period)
    return np.array(times)


def unwrap(codes, times, period, codes_per_turn=CODES):
    """Firing times made continuous over evenly spaced codes, each step the shortest way round."""
    codes = np.asarray(codes)
    times = np.asarray(times, dtype=float)
    if codes.size < 4 or codes.shape != times.shape:
        raise ParamsError("need a firing time for each of at least four codes")
    spacing = codes_per_turn // codes.size
    if spacing * codes.size != codes_per_turn or not np.array_equal(codes, np.arange(codes.size) * spacing):
        raise ParamsError("measured codes must be evenly spaced over the turn from code 0")
    out = [times[0]]
    for value in times[1:]:
        out.append(out[-1] + (value - out[-1] + period / 2) % period - period / 2)
    return np.array(out)


def interpolate_turn(codes, times, period, codes_per_turn=CODES):
    """Continuous times at every code by trigonometric interpolation of the non-linear part.

    The times less code * period / codes_per_turn repeat each turn, so evenly spaced samples
    define them up to half their own rate. The result passes through every sample.
    """
    continuous = unwrap(codes, times, period, codes_per_turn)
    ramp = np.asarray(codes) * period / codes_per_turn
    spectrum = np.fft.rfft(continuous - ramp)
    if continuous.size % 2 == 0:
        spectrum[-1] /= 2
    wide = np.zeros(codes_per_turn // 2 + 1, dtype=complex)
    wide[:spectrum.size] = spectrum
    fine = np.fft.irfft(wide, codes_per_turn) * codes_per_turn / continuous.size
    return fine + np.arange(codes_per_turn) * period / codes_per_turn


def pi_table(time, waves, level, codes, lead, dwell, period):
    """Continuous firing times of DE, DO, EE and EO at every code, and the measured ones in
    the order of their codes; code j of the run holds until lead + (j + 1/2) dwell."""
    ends = lead + (np.arange(len(codes)) + 0.5) * dwell
    order = np.argsort(codes)
    ordered = np.asarray(codes)[order]
    measured, table = {}, {}
    for stream, net in (("de", "ckdb"), ("do", "ckd"), ("ee", "ckeb"), ("eo", "cke")):
        measured[stream] = firing_times(time, waves[net], level, ends, period)[order]
        table[stream] = interpolate_turn(ordered, measured[stream], period)
    return table, measured


def duty(time, wave, level, ends, period):
    """High time over the period of the last full cycle before each end, worst off 50%."""
    falls = falling_edges(time, wave, level)
    rises = rising_edges(time, wave, level)
    worst = 0.5
    for end in ends:
        fall = falls[falls <= end + GUARD]
        if fall.size == 0:
            raise ParamsError(f"no falling edge before {end * 1e9:.4f} ns")
        rise = rises[(rises < fall[-1]) & (rises > fall[-1] - period)]
        if rise.size != 1:
            raise ParamsError(f"no single rising edge in the period before {fall[-1] * 1e9:.4f} ns")
        value = (fall[-1] - rise[0]) / period
        if abs(value - 0.5) > abs(worst - 0.5):
            worst = value
    return worst


def lag_error(lead, lag, target, period):
    """Worst difference of (lag - lead) modulo the period from the target."""
    difference = (np.asarray(lag) - np.asarray(lead)) % period - target
    return float(np.max(np.abs(difference)))


def data_centre_error(de, do, ee, eo, period):
    """Worst distance of a data sampler from its bit's centre, per code.

    The loop puts the two boundaries that EE and EO sample, half a period apart, where they
    best fit both edge samplers: x = (EE + EO - T/2) / 2. The DE bit is centred at x - T/4
    and the DO bit at x + T/4.
    """
    de, do, ee, eo = (np.asarray(value, dtype=float) for value in (de, do, ee, eo))
    wrap = lambda value: (value + period / 2) % period - period / 2  # noqa: E731
    boundary = ee + wrap(eo - period / 2 - ee) / 2
    errors = np.concatenate([wrap(de - boundary + period / 4), wrap(do - boundary - period / 4)])
    return float(np.max(np.abs(errors)))


def mean_power(time, current, supply, start):
    """Power drawn from a source whose branch current is negative when it delivers."""
    inside = time >= start
    return float(-np.trapezoid(current[inside], time[inside]) / (time[-1] - start) * supply)


def ck2g_delay(time, ckd, ck2g, level, start):
    """Median delay from each CK2G rise to the CKD rise before it, and the spread."""
    words = rising_edges(time, ck2g, level)
    clocks = rising_edges(time, ckd, level)
    words = words[words > start]
    if words.size < 3:
        raise ParamsError(f"CK2G rose {words.size} times after {start * 1e9:.3g} ns")
    delays = []
    for edge in words:
        before = clocks[clocks < edge]
        if before.size == 0:
            raise ParamsError("no CKD edge ahead of CK2G")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    return float(np.median(delays)), float(delays.max() - delays.min())


def interpolator(folder, name, vdd):
    variant = gen_model_pi.VARIANTS[name]
    columns = read_table(folder / (Path(name).stem + ".txt"),
                         ["time", "v(ckdb)", "v(ckd)", "v(ckeb)", "v(cke)", "v(ck2g)", "i(vddpi)",
                          "i(vddck)", "i(vddiv)"])
    waves = {net: columns[f"v({net})"] for net in ("ckdb", "ckd", "ckeb", "cke")}
    period = variant["period"]
    table, measured = pi_table(columns["time"], waves, vdd / 2, list(variant["codes"]),
                               gen_model_pi.LEAD, variant["dwell"], period)
    steps = np.concatenate([np.diff(values) for values in table.values()])
    extra = {"pi_step_min_s": float(steps.min()), "pi_step_max_s": float(steps.max())}
    for stream, values in measured.items():
        extra[f"pi_{stream}_code0_s"] = float(values[0])
    extra["pi_quadrature_error_s"] = max(lag_error(measured["de"], measured["ee"], period / 4, period),
                                         lag_error(measured["do"], measured["eo"], period / 4, period))
    # The data samplers fire on the falling edges of CKDB and CKD, so the spacing of those edges
    # against half a period carries the duty error of the data clock (d_D T), and likewise for
    # the edge clock.
    extra["pi_data_halves_error_s"] = lag_error(measured["de"], measured["do"], period / 2, period)
    extra["pi_edge_halves_error_s"] = lag_error(measured["ee"], measured["eo"], period / 2, period)
    extra["pi_data_centre_error_s"] = data_centre_error(measured["de"], measured["do"], measured["ee"],
                                                        measured["eo"], period)
    ends = gen_model_pi.LEAD + (np.arange(len(variant["codes"])) + 0.5) * variant["dwell"]
    for net in ("ckd", "ckdb", "cke", "ckeb"):
        extra[f"pi_duty_{net}_pct"] = 100 * duty(columns["time"], columns[f"v({net})"], vdd / 2, ends,
                                                 period)
    for block, source in (("pi", "vddpi"), ("clkbuf", "vddck"), ("div4", "vddiv")):
        extra[f"power_{block}_w"] = mean_power(columns["time"], columns[f"i({source})"], vdd,
                                               gen_model_pi.LEAD)
    delay, spread = ck2g_delay(columns["time"], columns["v(ckd)"], columns["v(ck2g)"], vdd / 2,
                               gen_model_pi.LEAD)
    wrapped = {stream: values % period for stream, values in table.items()}
    return wrapped, delay, spread, extra


# CHANNEL

def pulse(time, wave, level, launch=LAUNCH, step=PULSE_STEP, length=PULSE_LENGTH):
    """The response to one bit less the all-low level, from the launch on, every step."""
    time = np.asarray(time, dtype=float)
    if time[-1] < launch + length:
        raise ParamsError(f"the pulse run ends at {time[-1] * 1e9:.3f} ns, before the pulse does")
    grid = launch + np.arange(int(round(length / step))) * step
    samples = np.interp(grid, time, wave) - level
    peak = np.max(np.abs(samples))
    if peak <= 0:
        raise ParamsError("the pulse is empty")
    tail = np.max(np.abs(samples[-samples.size // 10:])) / peak
    if tail > PULSE_TAIL:
        raise ParamsError(f"the pulse has not settled: its tail is {100 * tail:.1f}% of its peak")
    return samples


def trapezoid(launch, width, edge, amplitude):
    return [(0.0, 0.0), (launch - edge / 2, 0.0), (launch + edge / 2, amplitude),
            (launch + width - edge / 2, amplitude), (launch + width + edge / 2, 0.0)]


def predict(freq, response, points, times):
    """Pulse through a transfer sampled from one step on, by FFT of the source."""
    import channel_check
    try:
        return channel_check.predict_pulse(freq, response, points, times)
    except channel_check.ChannelError as exc:
        raise ParamsError(str(exc)) from exc


def agreement(measured, predicted):
    """Peak and rms differences against the prediction's peak and rms, in percent."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size < 10:
        raise ParamsError("pulses to compare differ in length")
    scale = np.max(np.abs(predicted))
    if scale <= 0:
        raise ParamsError("the predicted pulse is empty")
    return (100 * (np.max(measured) - np.max(predicted)) / scale,
            100 * math.sqrt(np.mean((measured - predicted) ** 2) / np.mean(predicted ** 2)))


def alignment(measured, predicted, step, search=50e-12, resolution=0.25e-12):
    """Delay of the measured pulse against the predicted one, by least squares."""
    index = np.arange(len(predicted)) * step
    best = (np.inf, 0.0)
    for delay in np.arange(-search, search + resolution / 2, resolution):
        shifted = np.interp(index - delay, index, predicted, left=0.0)
        error = float(np.sum((measured - shifted) ** 2))
        if error < best[0]:
            best = (error, float(delay))
    if abs(best[1]) >= search - resolution / 2:
        raise ParamsError("the driver's pulse is not within 50 ps of its prediction")
    return best[1]


def channel(folder, figures):
    levels = {rate: figure(figures, f"pad_v0_{rate}") for rate in UI}
    if abs(levels["16g"] - levels["8g"]) > 1e-6:
        raise ParamsError("the all-low pad level differs between the two rates")
    columns = read_table(folder / "channel_pulse.txt", ["time", "pad16", "pad8", "padl", "source"])
    pulses = {rate: pulse(columns["time"], columns[f"pad{rate[:-1]}"], levels[rate]) for rate in UI}
    ac = read_table(folder / "channel_s21.txt", ["frequency", "real(transfer)", "imag(transfer)"])
    response = ac["real(transfer)"] + 1j * ac["imag(transfer)"]
    times = LAUNCH + np.arange(pulses["16g"].size) * PULSE_STEP
    linear = pulse(columns["time"], columns["padl"], 0.0)
    predicted = predict(ac["frequency"], response,
                        trapezoid(LAUNCH, UI["16g"], SOURCE_EDGE, LINEAR_AMPLITUDE), times)
    extra = {}
    extra["pulse_fft_peak_error_pct"], extra["pulse_fft_rms_error_pct"] = agreement(linear, predicted)
    scaled = predicted * DRIVER_AMPLITUDE / LINEAR_AMPLITUDE
    delay = alignment(pulses["16g"], scaled, PULSE_STEP)
    aligned = np.interp(times - delay, times, scaled, left=0.0)
    extra["pulse_driver_delay_s"] = delay
    extra["pulse_driver_fft_peak_error_pct"], extra["pulse_driver_fft_rms_error_pct"] = \
        agreement(pulses["16g"], aligned)
    for rate, samples in pulses.items():
        extra[f"pulse_{rate}_peak_v"] = float(samples.max())
        extra[f"pulse_{rate}_peak_s"] = float(np.argmax(samples) * PULSE_STEP)
    return pulses, levels["16g"], extra


# FILES

def write_params_file(folder, params, comments=()):
    missing = [name for name in PARAM_NAMES if name not in params or not math.isfinite(params[name])]
    if missing:
        raise ParamsError("no figure for " + ", ".join(missing))
    lines = [f"# {line}" for line in comments]
    lines += [f"{name} {params[name]:.6e}" for name in PARAM_NAMES]
    (Path(folder) / "params.txt").write_text("\n".join(lines) + "\n")


def write_column(path, values, comment):
    text = f"# {comment}\n" + "".join(f"{value:.6e}\n" for value in values)
    Path(path).write_text(text)


def write_pi_table(path, table, comment):
    lines = [f"# {comment}", "# code t_de t_do t_ee t_eo"]
    for code in range(CODES):
        lines.append(f"{code} " + " ".join(f"{table[s][code]:.6e}" for s in ("de", "do", "ee", "eo")))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """name -> value of a params.txt; a line that is not 'name number' fails."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            values[words[0]] = float(words[1])
        except (IndexError, ValueError) as exc:
            raise ParamsError(f"{path}:{number}: not a 'name value' line") from exc
        if len(words) != 2:
            raise ParamsError(f"{path}:{number}: not a 'name value' line")
    return values


# RUNS

def set_params(text, values):
    """The deck with the values of some of its .param line replaced."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)(\S+)", re.M)
        if not pattern.search(text):
            raise ParamsError(f"the deck has no parameter {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value:.6g}", text, count=1)
    return text


def run_deck(name, folder, header_text, netlist_text, values=None):
    text = set_params((DECKS / name).read_text(), values or {})
    # Samplers and clock loads with pins tied to ground or to each other run as copies with
    # the devices that the ties put in parallel merged, which the deck's nodes do not see.
    try:
        text, copies = tied_cells.tie_instances(text, netlist_text)
    except tied_cells.TieError as exc:
        raise ParamsError(f"{name}: {exc}") from exc
    netlist_text += "\n" + copies
    path = Path(folder) / name
    path.write_text(deck.compose(text, header_text, netlist_text))
    try:
        figures, _ = deck.run(path, folder)
    except deck.DeckError as exc:
        raise ParamsError(str(exc)) from exc
    return figures


def held_sampler_netlist(netlist_text):
    """The cells with one sampler of the fins of all four held in reset on the same nets."""
    try:
        return netlist_text + "\n" + parallel_cells.scaled_cell(netlist_text, "nikso_sampler",
                                                                HELD_SAMPLERS)
    except parallel_cells.ParallelError as exc:
        raise ParamsError(f"model_frontend.sp: {exc}") from exc


def interpolator_netlist(netlist_text, name):
    """The cells with the run's merged interpolator added."""
    try:
        return netlist_text + "\n" + gen_model_pi.merged_cell(netlist_text,
                                                              gen_model_pi.VARIANTS[name]["codes"])
    except gen_model_pi.MergeError as exc:
        raise ParamsError(f"{name}: {exc}") from exc


def temperature(header_text):
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header_text, re.M | re.I)
    if not match:
        raise ParamsError("the corner header sets no temperature")
    return float(match.group(1))


def write_all(folder, corner, header_text, netlist_text, vdd, half=False, command=None):
    """Run every deck, write the parameter files and return the figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.txt")):
        stale.unlink()
    cpu = {}

    figures = run_deck("model_frontend.sp", folder, header_text, held_sampler_netlist(netlist_text))
    cpu["frontend"] = figures["_cpu_seconds"]
    figure(figures, "fe_done")
    params, extra = front_end(folder, figures)

    figures = run_deck("model_sampler.sp", folder, header_text, netlist_text,
                       {"cm": extra["fe_sampler_cm_v"]})
    cpu["sampler"] = figures["_cpu_seconds"]
    offset = 0.5 * (figure(figures, "samp_trip_a_code0") + figure(figures, "samp_trip_b_code0"))
    decision = run_deck("model_decision.sp", folder, header_text, netlist_text,
                        {"cm": extra["fe_sampler_cm_v"], "offset": offset})
    cpu["decision"] = decision["_cpu_seconds"]
    instant = run_deck("model_instant.sp", folder, header_text, netlist_text)
    cpu["instant"] = instant["_cpu_seconds"]
    figure(instant, "samp_instant_done")
    found, more = samplers(figures, decision, instant, temperature(header_text))
    params.update(found)
    extra.update(more)

    figures = run_deck("model_pi.sp", folder, header_text,
                       interpolator_netlist(netlist_text, "model_pi.sp"))
    cpu["pi"] = figures["_cpu_seconds"]
    table, delay, spread, more = interpolator(folder, "model_pi.sp", vdd)
    params["ck2g_delay_s"] = delay
    extra.update(more)
    extra["ck2g_delay_spread_s"] = spread
    if half:
        run = run_deck("model_pi_half.sp", folder, header_text,
                       interpolator_netlist(netlist_text, "model_pi_half.sp"))
        cpu["pi_half"] = run["_cpu_seconds"]
        half_table, _, _, more = interpolator(folder, "model_pi_half.sp", vdd)
        extra.update({f"half_{name}": value for name, value in more.items()})

    figures = run_deck("model_deser.sp", folder, header_text, netlist_text)
    cpu["deser"] = figures["_cpu_seconds"]
    extra["power_deser_w"] = figure(figures, "power_deser_w")
    extra["power_retime_w"] = figure(figures, "power_retime_w")

    figures = run_deck("model_channel.sp", folder, header_text, netlist_text)
    cpu["channel"] = figures["_cpu_seconds"]
    figure(figures, "channel_done")
    pulses, level, more = channel(folder, figures)
    params.update(pad_v0=level, pulse_step_s=PULSE_STEP)
    extra.update(more)

    source = command or f"bench/lib/model_params.py at corner {corner}"
    write_params_file(folder, params, [source])
    write_column(folder / "pulse_16g.txt", pulses["16g"],
                 f"{source}: pad pulse of one bit at 16 Gb/s from its launch, every {PULSE_STEP:g} s")
    write_column(folder / "pulse_8g.txt", pulses["8g"],
                 f"{source}: pad pulse of one bit at 8 Gb/s from its launch, every {PULSE_STEP:g} s")
    spacing = CODES // len(gen_model_pi.VARIANTS["model_pi.sp"]["codes"])
    write_pi_table(folder / "pi_table.txt", table,
                   f"{source}: measured every {spacing}th code, interpolated")
    if half:
        spacing = CODES // len(gen_model_pi.VARIANTS["model_pi_half.sp"]["codes"])
        write_pi_table(folder / "pi_table_half.txt", half_table,
                       f"{source}: 4 GHz clocks with HALF high, measured every {spacing}th code, "
                       "interpolated")

    result = dict(params)
    result.update(extra)
    result.update({f"cpu_{name}_seconds": value for name, value in cpu.items()})
    result["cpu_seconds"] = sum(cpu.values())
    lines = [f"# {source}"] + [f"{name} = {value:.6g}" for name, value in result.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    return result


def write_params(folder, corner, half=False, command=None):
    """The parameter files of a corner in the folder, from signoff's inputs when it runs the
    bench, else composed for the corner; returns every figure."""
    header_text, netlist_text, vdd = deck.bench_inputs(corner)
    return write_all(folder, corner, header_text, netlist_text, vdd, half, command)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None, help="run folder (default build/model_params/CORNER)")
    parser.add_argument("--half", action="store_true", help="also the 4 GHz table, pi_table_half.txt")
    args = parser.parse_args()
    folder = Path(args.out or ROOT / "build" / "model_params" / args.corner)
    try:
        command = (f"python3 bench/lib/model_params.py --corner {args.corner}"
                   + (" --half" if args.half else "") + (f" --out {args.out}" if args.out else ""))
        figures = write_params(folder, args.corner, args.half, command)
    except ParamsError as exc:
        print(f"model_params: {exc}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
