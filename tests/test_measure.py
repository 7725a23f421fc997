import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import measure  # noqa: E402

UI = 62.5e-12


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.int8)


def nrz(bits, edge_ui=0.2, amplitude=0.1, start=0.0, jitter_ui=0.0, step=0.25e-12):
    """Waveform with linear edges centred on the bit boundaries, optionally jittered."""
    levels = np.where(bits == 1, amplitude, -amplitude)
    time = np.arange(start - UI, start + (bits.size + 1) * UI, step)
    value = np.empty_like(time)
    position = (time - start) / UI
    index = np.clip(np.floor(position).astype(int), 0, bits.size - 1)
    value[:] = levels[index]
    for n in range(1, bits.size):
        if levels[n] == levels[n - 1]:
            continue
        shift = jitter_ui if n % 2 else -jitter_ui
        centre = n + shift
        near = np.abs(position - centre) < edge_ui / 2
        fraction = (position[near] - centre) / edge_ui + 0.5
        value[near] = levels[n - 1] + (levels[n] - levels[n - 1]) * fraction
        # samples between the jittered centre and the boundary take the proper side
        late = (position >= n) & (position < centre - edge_ui / 2)
        value[late] = levels[n - 1]
        early = (position < n) & (position > centre + edge_ui / 2)
        value[early] = levels[n]
    return time, value


# BIT COMPARISON

def test_compare_finds_planted_errors_and_lag():
    sent = prbs7(400)
    received = sent[37:337].copy()
    for place in (5, 120, 250):
        received[place] ^= 1
    result = measure.compare_bits(sent, received)
    assert result == {"bit_errors": 3, "bits_compared": 300, "lag": 37}


def test_compare_clean_stream():
    sent = prbs7(300)
    assert measure.compare_bits(sent, sent[10:274])["bit_errors"] == 0


def test_compare_inverted_stream_is_all_errors_not_hidden():
    sent = prbs7(300)
    result = measure.compare_bits(sent, 1 - sent[:254])
    assert result["bit_errors"] > 100


def test_compare_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([0, 1, 2], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([], [0])
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([0, 1], [0, 1, 1])


def test_serialise_puts_even_stream_first():
    assert list(measure.serialise([1, 0], [0, 0])) == [1, 0, 0, 0]
    assert list(measure.serialise([0, 0], [1, 0])) == [0, 1, 0, 0]
    with pytest.raises(measure.MeasureError):
        measure.serialise([1, 0], [1])


def test_edge_check_counts_votes():
    data = [0, 1, 1, 0, 0]
    edges = [0, 1, 1, 1]
    result = measure.edge_check(data, edges)
    assert result["edge_late_votes"] == 2
    assert result["edge_early_votes"] == 0
    assert result["edge_mismatches"] == 1
    assert result["edge_toggles"] == 1
    result = measure.edge_check([0, 1, 0], [1, 0])
    assert result["edge_early_votes"] == 2
    assert result["edge_late_votes"] == 0


# EYE

def test_eye_height_and_width_of_clean_nrz():
    bits = prbs7(200)
    time, value = nrz(bits, edge_ui=0.2, amplitude=0.1)
    result = measure.eye(time, value, bits, UI, 0.0, 10, 190)
    assert result["eye_height"] == pytest.approx(0.2, rel=0.02)
    assert result["eye_width_ui"] > 0.95
    assert result["eye_centre_ui"] == pytest.approx(0.5, abs=0.03)


def test_eye_width_shrinks_with_jitter():
    bits = prbs7(200)
    time, value = nrz(bits, edge_ui=0.02, amplitude=0.1, jitter_ui=0.1)
    result = measure.eye(time, value, bits, UI, 0.0, 10, 190)
    assert result["eye_width_ui"] == pytest.approx(0.8, abs=0.04)
    assert result["eye_height"] == pytest.approx(0.2, rel=0.02)


def test_eye_height_with_one_post_cursor():
    bits = prbs7(200)
    time, value = nrz(bits, edge_ui=0.2, amplitude=0.1)
    delayed = np.interp(time - UI, time, value)
    result = measure.eye(time, value + 0.25 * delayed, bits, UI, 0.0, 10, 190)
    # main 0.1, cursor 0.025: the worst one sits at 0.075 above zero
    assert result["eye_height"] == pytest.approx(0.15, rel=0.03)


def test_eye_rejects_missing_and_garbled_waveforms():
    bits = prbs7(50)
    time, value = nrz(bits)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, value, bits, UI, 0.0, 10, 80)
    bad = value.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye(time, bad, bits, UI, 0.0, 10, 40)
    with pytest.raises(measure.MeasureError):
        measure.eye(time[::-1], value, bits, UI, 0.0, 10, 40)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, value, np.ones(50, dtype=int), UI, 0.0, 10, 40)


def test_find_delay_recovers_a_known_delay():
    bits = prbs7(200)
    time, value = nrz(bits, start=137e-12)
    time, value = np.concatenate([[0.0], time]), np.concatenate([[value[0]], value])
    assert measure.find_delay(time, value, bits[:150], UI, 0.0, 1e-9) == pytest.approx(
        137e-12, abs=2.5e-12)


def test_edge_bias_sign_and_size():
    bits = prbs7(300)
    time, value = nrz(bits, edge_ui=0.2, start=0.1 * UI)
    # crossings sit at 0.1 UI on the bit grid, so the lock point is at 0.6 UI
    bias, crossing = measure.edge_bias(time, value, UI, 0.0, 0.45, 0, 250 * UI)
    assert crossing == pytest.approx(0.1, abs=0.01)
    assert bias == pytest.approx(0.15, abs=0.01)
    bias, _ = measure.edge_bias(time, value, UI, 0.0, 0.6, 0, 250 * UI)
    assert bias == pytest.approx(0.0, abs=0.01)


def test_edge_bias_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.edge_bias(time, np.ones(100), UI, 0.0, 0.5, 0, 1e-9)


# LATENCY AND ENERGY

def test_latency_picks_the_worst_group_in_either_order():
    # groups arrive at 1.0 and 1.5 ns
    assert measure.latency(1e-9, UI, [0, 8], [2.2e-9, 2.6e-9]) == pytest.approx(1.2e-9)
    assert measure.latency(1e-9, UI, [0, 8], [2.0e-9, 2.7e-9]) == pytest.approx(1.2e-9)


def test_latency_rejects_impossible_timing():
    with pytest.raises(measure.MeasureError):
        measure.latency(1e-9, UI, [0], [0.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.latency(1e-9, UI, [], [])


def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -1e-3 * np.ones_like(time)
    energy = measure.energy_per_bit(time, current, 0.7, 1e-9, 9e-9, 16e9)
    assert energy == pytest.approx(0.7e-3 / 16e9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, current, 0.7, 1e-9, 20e-9, 16e9)


def test_energy_refuses_a_supply_that_takes_in_charge():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, 1e-3 * np.ones_like(time), 0.7, 1e-9, 9e-9, 16e9)


def test_word_clock_edges_are_rising_only():
    time = np.linspace(0, 2e-9, 2001)
    clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 2e9 * time + 0.1))
    edges = measure.word_capture_times(time, clock, 0.35)
    assert edges.size == 4
    assert np.allclose(np.diff(edges), 0.5e-9, atol=2e-12)


def test_sampling_offset_sign_and_size():
    fires = 1e-9 + (np.arange(40) + 0.5 + 0.1) * UI
    assert measure.sampling_offset(fires, 1e-9, UI, 0.5) == pytest.approx(0.1, abs=1e-9)
    assert measure.sampling_offset(fires, 1e-9, UI, 0.7) == pytest.approx(-0.1, abs=1e-9)
    # an offset past half a UI wraps to the nearer side
    assert measure.sampling_offset(fires, 1e-9, UI, 0.0) == pytest.approx(-0.4, abs=1e-9)


def test_sampling_offset_needs_firings():
    with pytest.raises(measure.MeasureError):
        measure.sampling_offset([], 0.0, UI, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.sampling_offset([np.nan], 0.0, UI, 0.5)


def ramp_steps(time, moments, low=0.0, high=0.7, edge=4e-12):
    """A logic waveform toggling at the given mid-swing moments."""
    value = np.full_like(time, low)
    level = low
    for moment in moments:
        target = high if level == low else low
        fraction = np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
        value = np.where(time >= moment - edge / 2, level + (target - level) * fraction, value)
        level = target
    return value


def test_capture_margins_known_answer():
    time = np.arange(0, 3e-9, 0.1e-12)
    edges = np.array([1.0e-9, 2.0e-9])
    inputs = {"s1": ramp_steps(time, [0.9e-9, 1.03e-9, 1.95e-9, 2.04e-9]),
              "s2": ramp_steps(time, [0.92e-9, 1.05e-9, 1.90e-9, 2.025e-9])}
    margins = measure.capture_margins(time, inputs, edges, 0.35)
    assert margins["setup"] == pytest.approx(50e-12, abs=0.2e-12)
    assert margins["setup_input"] == "s1" and margins["setup_edge"] == pytest.approx(2e-9)
    assert margins["hold"] == pytest.approx(25e-12, abs=0.2e-12)
    assert margins["hold_input"] == "s2"


def test_capture_margins_pick_the_worst_in_either_order():
    time = np.arange(0, 3e-9, 0.1e-12)
    edges = np.array([1.0e-9, 2.0e-9])
    early = ramp_steps(time, [0.97e-9, 1.06e-9])
    late = ramp_steps(time, [0.94e-9, 1.02e-9])
    for inputs in ({"a": early, "b": late}, {"b": late, "a": early}):
        margins = measure.capture_margins(time, inputs, edges, 0.35)
        assert margins["setup"] == pytest.approx(30e-12, abs=0.2e-12)
        assert margins["setup_input"] == "a"
        assert margins["hold"] == pytest.approx(20e-12, abs=0.2e-12)
        assert margins["hold_input"] == "b"


def test_capture_margins_reject_missing_and_still_inputs():
    time = np.arange(0, 3e-9, 0.1e-12)
    edges = np.array([1.0e-9, 2.0e-9])
    with pytest.raises(measure.MeasureError):
        measure.capture_margins(time, {}, edges, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.capture_margins(time, {"s1": np.zeros_like(time)}, edges, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.capture_margins(time, {"s1": ramp_steps(time, [0.9e-9])}, [], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.capture_margins(time[:-1], {"s1": ramp_steps(time, [0.9e-9])}, edges, 0.35)


def test_drawn_energy_counts_inflow_only():
    time = np.linspace(0, 10e-9, 100001)
    # 2 mA in for a quarter of each 1 ns period and out for another quarter
    phase = (time / 1e-9) % 1.0
    current = np.where(phase < 0.25, 2e-3, np.where((phase >= 0.5) & (phase < 0.75), -2e-3, 0.0))
    energy = measure.drawn_energy_per_bit(time, [current], 0.7, 1e-9, 9e-9, 16e9)
    assert energy == pytest.approx(0.7 * 0.5e-3 / 16e9, rel=2e-3)
    # two pins add, and an outflow is not drawn from the supply
    both = measure.drawn_energy_per_bit(time, [current, -current], 0.7, 1e-9, 9e-9, 16e9)
    assert both == pytest.approx(2 * energy, rel=1e-6)


def test_drawn_energy_rejects_bad_input():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.drawn_energy_per_bit(time, [], 0.7, 1e-9, 9e-9, 16e9)
    with pytest.raises(measure.MeasureError):
        measure.drawn_energy_per_bit(time, [np.ones_like(time)], 0.7, 1e-9, 20e-9, 16e9)
    with pytest.raises(measure.MeasureError):
        measure.drawn_energy_per_bit(time, [np.ones(10)], 0.7, 1e-9, 9e-9, 16e9)
