import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import model_params as mp  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_params"
TT_SET = ROOT / "tests" / "cases" / "model_params_tt"


# FRONT END

def test_transfer_gives_offset_gain_and_limit():
    table = mp.read_table(CASES / "transfer.txt", ["pad", "out"])
    offset, slope, limit = mp.transfer(table["pad"], table["out"])
    assert offset == pytest.approx(1.5e-3, abs=2e-6)
    assert slope == pytest.approx(20, rel=0.01)
    assert limit == pytest.approx(0.3, rel=1e-3)


def test_transfer_with_negative_offset():
    pad = np.linspace(-0.15, 0.15, 601)
    offset, _, _ = mp.transfer(pad, 0.3 * np.tanh(20 * (pad + 2e-3) / 0.3))
    assert offset == pytest.approx(-2e-3, abs=2e-6)


def test_transfer_that_does_not_limit_fails():
    pad = np.linspace(-0.15, 0.15, 601)
    with pytest.raises(mp.ParamsError, match="limit"):
        mp.transfer(pad, 20 * pad)


def test_transfer_that_falls_fails():
    pad = np.linspace(-0.15, 0.15, 601)
    with pytest.raises(mp.ParamsError):
        mp.transfer(pad, -0.3 * np.tanh(20 * pad / 0.3))


def step_case(tau, delay, gain=19.0):
    dt = 0.25e-12
    time = np.arange(0, 500e-12, dt)
    pad = np.clip((time - 100e-12) / 15e-12, 0, 1) * 2e-3 - 1e-3
    shifted = np.interp(time - delay, time, pad, left=pad[0])
    return time, pad, gain * mp.single_pole(shifted, tau, dt)


@pytest.mark.parametrize("tau, delay", [(20e-12, 5e-12), (8e-12, 15e-12)])
def test_step_fit_finds_pole_and_delay(tau, delay):
    time, pad, out = step_case(tau, delay)
    found_tau, found_delay, residual = mp.step_fit(time, pad, out)
    assert found_tau == pytest.approx(tau, abs=0.3e-12)
    assert found_delay == pytest.approx(delay, abs=0.3e-12)
    assert residual < 1e-3


def test_stage_limit_is_half_the_spread_of_the_ends():
    pad = np.linspace(-0.25, 0.25, 501)
    assert mp.stage_limit(pad, 0.46 * np.tanh(4.5 * pad / 0.46), 4.5) == pytest.approx(
        0.46 * np.tanh(4.5 * 0.25 / 0.46), rel=1e-6)
    assert mp.stage_limit(pad, 0.23 * np.tanh(9.0 * pad / 0.23), 9.0) == pytest.approx(0.23, rel=1e-3)


def test_stage_limit_of_a_linear_or_garbled_transfer_fails():
    pad = np.linspace(-0.25, 0.25, 501)
    with pytest.raises(mp.ParamsError, match="does not limit"):
        mp.stage_limit(pad, 4.5 * pad, 4.5)
    with pytest.raises(mp.ParamsError):
        mp.stage_limit(pad, np.tanh(pad)[:-1], 4.5)
    garbled = np.tanh(pad)
    garbled[7] = np.nan
    with pytest.raises(mp.ParamsError):
        mp.stage_limit(pad, garbled, 4.5)


def edges_case(comp_tau, amp_tau, delay, dt=0.25e-12):
    time = np.arange(0, 900e-12, dt)
    corners = [0, 100, 140, 340, 380, 442.5, 482.5, 545, 585, 900]
    levels = [-0.1, -0.1, 0.1, 0.1, -0.1, -0.1, 0.1, 0.1, -0.1, -0.1]
    pad = np.interp(time, np.array(corners) * 1e-12, levels)
    comp = mp.limiting_stage(pad, 4.5, 0.46, comp_tau, dt, 8e-3)
    out = mp.limiting_stage(comp, 4.2, 0.40, amp_tau, dt)
    out = np.interp(time - delay, time, out, left=out[0])
    return time, pad, comp, out


def test_limiting_stage_holds_its_limit_and_its_side():
    time, pad, comp, _ = edges_case(15e-12, 10e-12, 0.0)
    assert comp[-1] == pytest.approx(-0.46 * np.tanh(4.5 * 0.108 / 0.46), rel=1e-3)
    assert comp[time.searchsorted(330e-12)] == pytest.approx(0.46 * np.tanh(4.5 * 0.108 / 0.46), rel=1e-3)
    # the window moves the input by half its width towards the side the stage sits on
    held = mp.limiting_stage(np.full(400, 5e-3), 4.5, 0.46, 15e-12, 0.25e-12, 8e-3)
    assert held[-1] > 0


@pytest.mark.parametrize("comp_tau, amp_tau, delay", [(15e-12, 10e-12, 6e-12), (8e-12, 18e-12, 2e-12)])
def test_stage_fit_finds_poles_and_delay(comp_tau, amp_tau, delay):
    time, pad, comp, out = edges_case(comp_tau, amp_tau, delay)
    tau, found_delay, misfit = mp.stage_fit(time, pad, comp, 4.5, 0.46, 8e-3, delays=np.zeros(1))
    assert tau == pytest.approx(comp_tau, abs=0.3e-12)
    assert found_delay == 0 and misfit < 1e-3
    tau, found_delay, misfit = mp.stage_fit(time, comp, out, 4.2, 0.40)
    assert tau == pytest.approx(amp_tau, abs=0.3e-12)
    assert found_delay == pytest.approx(delay, abs=0.3e-12)
    assert misfit < 1e-2


def test_stage_fit_of_a_flat_or_reversed_output_fails():
    time, pad, comp, out = edges_case(15e-12, 10e-12, 6e-12)
    with pytest.raises(mp.ParamsError):
        mp.stage_fit(time, comp, np.zeros_like(out), 4.2, 0.40)
    with pytest.raises(mp.ParamsError):
        mp.stage_fit(time[::-1], comp, out, 4.2, 0.40)


@pytest.mark.parametrize("shift", [1.5e-12, -2.25e-12])
def test_crossing_lead_of_a_shifted_copy(shift):
    time, _, _, out = edges_case(15e-12, 10e-12, 4e-12)
    # the model is the same wave shifted earlier by shift, so it leads by shift
    assert mp.crossing_lead(time - shift, out, time, out) == pytest.approx(shift, abs=0.01e-12)
    assert mp.crossing_lead(time, out, time - shift, out) == pytest.approx(-shift, abs=0.01e-12)


def test_crossing_lead_takes_the_median():
    time = np.arange(0, 400e-12, 0.25e-12)
    flips = np.array([100e-12, 200e-12, 300e-12])
    measured = (-1.0) ** np.searchsorted(flips, time, side="right")
    # the model's crossings lead by 1, 2 and 9 ps
    model = (-1.0) ** np.searchsorted(flips - [1e-12, 2e-12, 9e-12], time, side="right")
    assert mp.crossing_lead(time, model, time, measured) == pytest.approx(2e-12, abs=0.3e-12)
    assert mp.crossing_lead(time, measured, time, model) == pytest.approx(-2e-12, abs=0.3e-12)


def test_crossing_lead_without_a_partner_fails():
    time, _, _, out = edges_case(15e-12, 10e-12, 4e-12)
    with pytest.raises(mp.ParamsError, match="no model crossing"):
        mp.crossing_lead(time - 30e-12, out, time, out)
    with pytest.raises(mp.ParamsError, match="no model crossing"):
        mp.crossing_lead(time, -out, time, out)
    with pytest.raises(mp.ParamsError):
        mp.crossing_lead(time, np.ones_like(out), time, out)


def test_step_fit_of_a_flat_output_fails():
    time, pad, _ = step_case(20e-12, 5e-12)
    with pytest.raises(mp.ParamsError):
        mp.step_fit(time, pad, np.zeros_like(pad))


def hysteresis_sweep(rate, half_width, delay, span=0.014):
    """A comparator with trip points at +-half_width that flips delay after crossing them."""
    period = 2 * span / rate
    time = np.arange(0, 2 * period, 20e-12)
    pad = np.where(time < period, -span + rate * time, span - rate * (time - period))
    out = np.empty_like(pad)
    state, pending = -1.0, None
    for index, (moment, level) in enumerate(zip(time, pad)):
        wanted = 1.0 if level > half_width else -1.0 if level < -half_width else state
        if wanted != state and pending is None:
            pending = moment + delay
        if pending is not None and moment >= pending:
            state, pending = wanted, None
        out[index] = 0.3 * state
    return time, pad, out


def test_window_at_rest_takes_out_the_rate():
    slow = mp.triangle_trips(*hysteresis_sweep(2.5e6, 8e-3, 200e-12))
    fast = mp.triangle_trips(*hysteresis_sweep(5e6, 8e-3, 200e-12))
    assert slow[0] - slow[1] == pytest.approx(16e-3 + 2 * 2.5e6 * 200e-12, abs=0.1e-3)
    assert mp.window_at_rest(slow, fast) == pytest.approx(16e-3, abs=0.2e-3)


def test_window_at_rest_with_the_rates_swapped_is_wider():
    slow = mp.triangle_trips(*hysteresis_sweep(2.5e6, 8e-3, 200e-12))
    fast = mp.triangle_trips(*hysteresis_sweep(5e6, 8e-3, 200e-12))
    assert mp.window_at_rest(fast, slow) == pytest.approx(19e-3, abs=0.5e-3)


def test_window_at_rest_that_is_negative_fails():
    with pytest.raises(mp.ParamsError, match="negative"):
        mp.window_at_rest((0.1e-3, 0.3e-3), (0.2e-3, 0.2e-3))


def test_comparator_trim_step_sign():
    assert mp.comparator_trim_step(12e-3, -12e-3, 64) == pytest.approx(0.1875e-3)
    assert mp.comparator_trim_step(-12e-3, 12e-3, 64) == pytest.approx(-0.1875e-3)


# SAMPLERS

def test_sampler_trim_step_is_positive_when_the_code_lowers_the_trip():
    assert mp.sampler_trim_step(-44e-3, 30e-3, 16) == pytest.approx(2.3125e-3)
    assert mp.sampler_trim_step(30e-3, -44e-3, 16) == pytest.approx(-2.3125e-3)


def test_aperture_of_a_box():
    # a 12 ps box centred 4 ps after the edge: trips at the centre and a quarter box earlier
    width, centre = mp.aperture(-4e-12, -4e-12 + 3e-12)
    assert width == pytest.approx(12e-12)
    assert centre == pytest.approx(4e-12)


def test_aperture_with_the_trips_swapped_fails():
    with pytest.raises(mp.ParamsError):
        mp.aperture(-1e-12, -4e-12)


def test_sampler_noise_estimate():
    thermal = 1.380649e-23 * 298.15
    gm = 0.5 * 200e-6 / (1.4 * thermal / 1.602176634e-19)
    expected = math.sqrt(4 * thermal / (gm * 10e-12))
    assert mp.sampler_noise(200e-6, 10e-12, 25.0) == pytest.approx(expected, rel=1e-9)
    assert mp.sampler_noise(800e-6, 10e-12, 25.0) == pytest.approx(expected / 2, rel=1e-9)
    assert expected == pytest.approx(0.770e-3, rel=0.01)
    with pytest.raises(mp.ParamsError):
        mp.sampler_noise(0.0, 10e-12, 25.0)


# INTERPOLATOR

def clock(time, falls, period, level=0.7):
    """A square clock that falls at the given time within each period and rises half a period later."""
    phase = (time - falls) % period
    return np.where(phase < period / 2, 0.0, level)


def test_firing_times_modulo_the_period():
    period = 125e-12
    time = np.arange(0, 1e-9, 0.5e-12)
    wave = clock(time, 30.25e-12, period)
    found = mp.firing_times(time, wave, 0.35, [500e-12, 750e-12], period)
    assert found == pytest.approx([30.25e-12, 30.25e-12], abs=0.3e-12)


def test_firing_times_without_an_edge_fail():
    time = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(mp.ParamsError):
        mp.firing_times(time, np.zeros_like(time), 0.35, [500e-12], 125e-12)


def true_phase(codes, period=125e-12, start=50e-12):
    codes = np.asarray(codes, dtype=float)
    return start + codes * period / 128 + 1.5e-12 * np.sin(2 * np.pi * codes / 32) \
        + 0.4e-12 * np.cos(2 * np.pi * codes / 128)


def test_interpolation_reproduces_every_code():
    period = 125e-12
    codes = np.arange(0, 128, 8)
    measured = true_phase(codes) % period
    fine = mp.interpolate_turn(codes, measured, period)
    assert fine == pytest.approx(true_phase(np.arange(128)), abs=1e-15)
    assert np.all(np.diff(fine) > 0)


def test_interpolation_needs_evenly_spaced_codes():
    codes = np.array([0, 8, 16, 40])
    with pytest.raises(mp.ParamsError):
        mp.interpolate_turn(codes, true_phase(codes), 125e-12)


def test_ck2g_delay_after_ckd():
    period = 125e-12
    time = np.arange(0, 3e-9, 0.5e-12)
    ckd = 0.7 - clock(time, 20e-12, period)          # rises at 20 ps in every period
    ck2g = 0.7 - clock(time, 86e-12, 4 * period)     # rises 66 ps after every fourth CKD rise
    delay, spread = mp.ck2g_delay(time, ckd, ck2g, 0.35, 0.5e-9)
    assert delay == pytest.approx(66e-12, abs=0.5e-12)
    assert spread < 0.5e-12


# CHANNEL

def test_pulse_from_launch_less_the_level():
    time = np.arange(0, 3e-9, 0.25e-12)
    wave = -0.2 + 0.25 * np.exp(-((time - 400e-12) / 40e-12) ** 2)
    samples = mp.pulse(time, wave, -0.2)
    assert samples.size == 2500
    assert np.argmax(samples) == 200
    assert samples.max() == pytest.approx(0.25, rel=1e-3)


def test_pulse_that_has_not_settled_fails():
    time = np.arange(0, 3e-9, 0.25e-12)
    with pytest.raises(mp.ParamsError, match="settled"):
        mp.pulse(time, 0.1 * np.ones_like(time), 0.0)


def test_agreement_of_pulses():
    predicted = np.sin(np.linspace(0, np.pi, 100))
    assert mp.agreement(predicted, predicted) == pytest.approx((0.0, 0.0))
    peak, rms = mp.agreement(2 * predicted, predicted)
    assert peak == pytest.approx(100.0)
    assert rms == pytest.approx(100.0)


# FILES AND DECKS

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(mp.ParamsError, match="wrote no"):
        mp.read_table(tmp_path / "absent.txt", ["pad"])
    with pytest.raises(mp.ParamsError):
        mp.read_table(CASES / "garbled.txt", ["pad", "out"])
    with pytest.raises(mp.ParamsError, match="lacks"):
        mp.read_table(CASES / "transfer.txt", ["pad", "current"])


def test_params_file_round_trip(tmp_path):
    values = {name: float(index) + 0.5 for index, name in enumerate(mp.PARAM_NAMES)}
    mp.write_params_file(tmp_path, values, ["made by the test"])
    assert mp.read_params(tmp_path / "params.txt") == values


def test_params_file_with_a_missing_figure_fails(tmp_path):
    values = {name: 1.0 for name in mp.PARAM_NAMES if name != "fe_tau_s"}
    with pytest.raises(mp.ParamsError, match="fe_tau_s"):
        mp.write_params_file(tmp_path, values)


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("fe_gain 19.0\nfe_tau_s twenty\n")
    with pytest.raises(mp.ParamsError):
        mp.read_params(path)


def test_set_params_rewrites_one_value():
    text = "title\n.param cm=0.25 offset=0 vd=5m\nvcp cp 0 {cm}\n"
    out = mp.set_params(text, {"cm": 0.1687, "offset": -1e-4})
    assert ".param cm=0.1687 offset=-0.0001 vd=5m" in out
    with pytest.raises(mp.ParamsError):
        mp.set_params(text, {"gain": 1.0})


def test_committed_tt_set_is_complete():
    values = mp.read_params(TT_SET / "params.txt")
    assert set(mp.PARAM_NAMES) <= set(values)
    assert values["fe_window2_v"] > values["fe_window1_v"] > values["fe_window0_v"] >= 0
    assert values["samp_trim_step_v"] > 0 and values["trimc_step_v"] > 0
    pulse = np.loadtxt(TT_SET / "pulse_16g.txt")
    assert pulse.size == round(mp.PULSE_LENGTH / values["pulse_step_s"])
    table = np.loadtxt(TT_SET / "pi_table.txt")
    assert table.shape == (128, 5)
    assert np.all((table[:, 1:] >= 0) & (table[:, 1:] < mp.PERIOD))


def test_duty_picks_the_worst_cycle():
    period = 125e-12
    time = np.arange(0, 1e-9, 0.25e-12)
    wave = np.where((time % period) < 0.52 * period, 0.7, 0.0)
    wave[time > 500e-12] = np.where((time[time > 500e-12] % period) < 0.47 * period, 0.7, 0.0)
    assert mp.duty(time, wave, 0.35, [400e-12, 900e-12], period) == pytest.approx(0.47, abs=0.005)
    assert mp.duty(time, wave, 0.35, [400e-12], period) == pytest.approx(0.52, abs=0.005)


def test_lag_error_both_ways():
    period = 125e-12
    assert mp.lag_error([10e-12], [42.25e-12], period / 4, period) == pytest.approx(1e-12)
    assert mp.lag_error([120e-12], [26.25e-12], period / 4, period) == pytest.approx(0.5e-12)


def test_mean_power_of_a_delivering_source():
    time = np.linspace(0, 2e-9, 2001)
    current = -np.where(time > 1e-9, 100e-6, 50e-6)
    assert mp.mean_power(time, current, 0.7, 1e-9) == pytest.approx(70e-6, rel=1e-3)


def test_alignment_finds_the_delay():
    step = 1e-12
    index = np.arange(500) * step
    predicted = np.exp(-((index - 150e-12) / 30e-12) ** 2)
    measured = np.exp(-((index - 167e-12) / 30e-12) ** 2)
    assert mp.alignment(measured, predicted, step) == pytest.approx(17e-12, abs=0.3e-12)
    assert mp.alignment(predicted, measured, step) == pytest.approx(-17e-12, abs=0.3e-12)


def test_data_centre_error_matches_the_bound():
    period = 125e-12
    q, data, edge = 1e-12, 1.25e-12, 0.5e-12
    de = np.array([10e-12])
    ee = de + period / 4 + q
    eo = ee + period / 2 + edge
    do = de + period / 2 + data
    # DE sits q + d_E T / 2 early, DO q + d_E T / 2 - d_D T early
    assert mp.data_centre_error(de, do, ee, eo, period) == pytest.approx(q + edge / 2, abs=1e-16)
    assert mp.data_centre_error(de, de + period / 2 - data, ee, eo, period) == pytest.approx(
        q + edge / 2 + data, abs=1e-16)


def test_data_centre_error_across_the_wrap():
    period = 125e-12
    de = np.array([120e-12])
    ee = (de + period / 4) % period
    eo = (ee + period / 2) % period
    do = (de + period / 2 + 2e-12) % period
    assert mp.data_centre_error(de, do, ee, eo, period) == pytest.approx(2e-12, abs=1e-16)


def test_worst_picks_do_not_depend_on_order():
    period = 125e-12
    time = np.arange(0, 1e-9, 0.25e-12)
    early = (time % period) < 0.47 * period
    late = (time % period) < 0.52 * period
    first = np.where(time > 500e-12, late, early) * 0.7
    second = np.where(time > 500e-12, early, late) * 0.7
    for wave in (first, second):
        assert mp.duty(time, wave, 0.35, [400e-12, 900e-12], period) == pytest.approx(0.47, abs=0.005)
    lead, lag = [0.0, 0.0], [31.25e-12 + 2e-12, 31.25e-12 - 1e-12]
    assert mp.lag_error(lead, lag, period / 4, period) == pytest.approx(2e-12)
    assert mp.lag_error(lead[::-1], lag[::-1], period / 4, period) == pytest.approx(2e-12)
    de = np.array([10e-12, 10e-12])
    ee = de + period / 4
    eo = ee + period / 2
    do = de + period / 2 + np.array([0.5e-12, -3e-12])
    assert mp.data_centre_error(de, do, ee, eo, period) == pytest.approx(3e-12, abs=1e-16)
    assert mp.data_centre_error(de, do[::-1], ee, eo, period) == pytest.approx(3e-12, abs=1e-16)


def test_pi_table_orders_the_codes():
    period, dwell, lead = 125e-12, 250e-12, 1e-9
    codes = list(range(8, 128, 8)) + [0]
    time = np.arange(0, lead + len(codes) * dwell, 0.25e-12)
    wave = np.zeros_like(time)
    # a code reaches the clock 30 ps after it changes, as through the slices and buffers
    for j, code in enumerate(codes):
        start = lead + (j - 0.5) * dwell + 30e-12
        inside = (time >= start) & (time < start + dwell)
        wave[inside] = clock(time[inside], true_phase(code) % period, period)
    first = (time < lead - 0.5 * dwell + 30e-12)
    wave[first] = clock(time[first], true_phase(0) % period, period)
    waves = {net: wave for net in ("ckdb", "ckd", "ckeb", "cke")}
    table, measured = mp.pi_table(time, waves, 0.35, codes, lead, dwell, period)
    assert measured["de"] == pytest.approx(true_phase(np.arange(0, 128, 8)) % period, abs=0.3e-12)
    assert table["do"] == pytest.approx(true_phase(np.arange(128)), abs=0.3e-12)


def test_firing_time_at_the_end_of_a_window_is_kept():
    period = 125e-12
    time = np.arange(0, 1e-9, 0.25e-12)
    # a clock still slowing down by 0.2 ps a period, with an edge just after the window's end
    falls = 0.15e-12 + np.arange(8) * (period + 0.2e-12) - 6 * 0.2e-12
    wave = np.full_like(time, 0.7)
    for edge in falls:
        wave[(time >= edge) & (time < edge + period / 2)] = 0.0
    found = mp.firing_times(time, wave, 0.35, [750e-12], period)
    assert found[0] == pytest.approx(falls[6] % period, abs=0.3e-12)


def test_firing_time_takes_the_later_of_two_edges():
    period = 125e-12
    time = np.arange(0, 1e-9, 0.25e-12)
    falls = 20e-12 + np.arange(8) * (period - 0.3e-12)
    wave = np.full_like(time, 0.7)
    for edge in falls:
        wave[(time >= edge) & (time < edge + period / 2)] = 0.0
    end = falls[6] - 20e-12
    found = mp.firing_times(time, wave, 0.35, [end], period)
    assert found[0] == pytest.approx(falls[6] % period, abs=0.3e-12)


def test_stage_fit_takes_a_pole_under_its_step_only_when_asked():
    time, pad, comp, out = edges_case(15e-12, 0.1e-12, 9e-12)
    taus = np.arange(0.25e-12, 40e-12, 0.25e-12)
    tau, found_delay, misfit = mp.stage_fit(time, comp, out, 4.2, 0.40, taus=taus, floor_pole=True)
    assert tau == taus[0]
    assert found_delay == pytest.approx(9e-12, abs=0.3e-12)
    with pytest.raises(mp.ParamsError):
        mp.stage_fit(time, comp, out, 4.2, 0.40, taus=taus)
    slow = edges_case(15e-12, 45e-12, 2e-12)
    with pytest.raises(mp.ParamsError):
        mp.stage_fit(slow[0], slow[2], slow[3], 4.2, 0.40, taus=taus, floor_pole=True)
