import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import clock_phase  # noqa: E402

PERIOD = 125e-12


def ideal_table(codes=128, offset=30.0):
    phases = (offset + 360.0 * np.arange(codes) / codes) % 360.0
    return np.append(phases, phases[0])


# EDGES AND PHASE

def test_last_edge_picks_the_latest_inside_the_window():
    edges = [1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9]
    assert clock_phase.last_edge(edges, 1.05e-9, 1.25e-9) == pytest.approx(1.2e-9)


def test_last_edge_fails_on_an_empty_window():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.last_edge([1.0e-9, 2.0e-9], 1.2e-9, 1.8e-9)


def test_edges_out_of_order_fail():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.last_edge([1.0e-9, 0.9e-9], 0.0, 2.0e-9)


def test_phase_of_a_quarter_period_is_90_and_wraps():
    assert clock_phase.phase_deg(12.5e-12 + 31.25e-12, 12.5e-12, PERIOD) == pytest.approx(90.0)
    assert clock_phase.phase_deg(12.5e-12 - 31.25e-12, 12.5e-12, PERIOD) == pytest.approx(270.0)
    assert clock_phase.phase_deg(12.5e-12 + 10 * PERIOD, 12.5e-12, PERIOD) == pytest.approx(0.0, abs=1e-6)


# LINEARITY

def test_ideal_table_is_linear_and_monotonic():
    result = clock_phase.linearity(ideal_table())
    assert result["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert not result["nonmonotonic"].any()
    assert result["turn_deg"] == pytest.approx(360.0)
    assert result["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_a_stuck_step_is_one_lsb_short_and_counts_once():
    phases = ideal_table()
    phases[41] = phases[40]                # code 40 to 41 does not move, 41 to 42 takes two
    result = clock_phase.linearity(phases)
    assert list(np.nonzero(result["nonmonotonic"])[0]) == [40]
    assert result["dnl_lsb"][40] == pytest.approx(-1.0, abs=1e-6)
    assert result["dnl_lsb"][41] == pytest.approx(1.0, abs=1e-6)
    assert abs(result["dnl_worst_lsb"]) == pytest.approx(1.0, abs=1e-6)


def test_a_backward_step_counts_and_its_sign_is_kept():
    phases = ideal_table()
    phases[60] -= 4.0                      # steps 59->60 go back, 60->61 jump
    result = clock_phase.linearity(phases % 360.0)
    assert list(np.nonzero(result["nonmonotonic"])[0]) == [59]
    assert result["steps"][59] == pytest.approx(360 / 128 - 4.0)
    assert result["dnl_lsb"][59] < 0 and result["dnl_lsb"][60] > 0


def test_inl_of_a_bow_is_its_height_against_the_best_line():
    codes = np.arange(128)
    bow = 8.0 * np.sin(np.pi * codes / 128) ** 2
    phases = (30.0 + 360.0 * codes / 128 + bow) % 360.0
    result = clock_phase.linearity(np.append(phases, phases[0]))
    line = np.polyval(np.polyfit(codes, bow, 1), codes)
    assert result["inl_deg"] == pytest.approx(np.max(np.abs(bow - line)), rel=1e-6)
    assert 3.0 < result["inl_deg"] < 6.0


def test_a_table_that_runs_backwards_fails():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.linearity(ideal_table()[::-1])


def test_a_partial_table_uses_the_full_turn_lsb():
    phases = ideal_table()[:33]
    result = clock_phase.linearity(phases, 128)
    assert result["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["turn_deg"] == pytest.approx(90.0)


def test_garbled_tables_fail():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.linearity([10.0, float("nan"), 20.0])
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.linearity([10.0])


def test_worst_signed_picks_by_magnitude_in_both_orders():
    assert clock_phase.worst_signed([0.2, -0.7, 0.5]) == -0.7
    assert clock_phase.worst_signed([0.5, -0.7, 0.2][::-1]) == -0.7
    assert clock_phase.worst_signed([0.9, -0.7]) == 0.9
    assert clock_phase.worst_signed([-0.7, 0.9]) == 0.9
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.worst_signed([])


# QUADRATURE

def test_lag_error_is_the_worst_offset_from_90_with_wrap():
    lead = np.array([350.0, 10.0, 100.0])
    lag = np.array([83.0, 103.0, 190.0])    # 93, 93, 90 degrees after
    worst, offset = clock_phase.lag_error(lead, lag)
    assert worst == pytest.approx(3.0)
    assert offset == pytest.approx([3.0, 3.0, 0.0])


def test_lag_error_catches_a_swapped_pair_and_picks_worst_in_both_orders():
    lead = np.array([0.0, 0.0])
    lag = np.array([86.0, 95.0])
    assert clock_phase.lag_error(lead, lag)[0] == pytest.approx(5.0)
    assert clock_phase.lag_error(lead, lag[::-1])[0] == pytest.approx(5.0)
    assert clock_phase.lag_error(lag, lead)[0] == pytest.approx(180.0 - 4.0)


def test_lag_error_needs_matching_tables():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.lag_error([0.0, 1.0], [90.0])


# DUTY

def test_duty_from_a_rise_then_a_fall():
    rises = [1.000e-9, 1.125e-9]
    falls = [1.070e-9, 1.195e-9]            # 70 ps high in 125 ps
    assert clock_phase.duty_pct(rises, falls, 1.05e-9, 1.2e-9, PERIOD) == pytest.approx(56.0)


def test_duty_from_a_fall_then_a_rise():
    rises = [1.000e-9, 1.125e-9]
    falls = [0.955e-9, 1.080e-9]            # low from 1.080 to 1.125, 45 ps
    assert clock_phase.duty_pct(rises, falls, 1.05e-9, 1.13e-9, PERIOD) == pytest.approx(64.0)


def test_duty_fails_without_a_pulse():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.duty_pct([1.0e-9], [1.3e-9], 1.05e-9, 1.2e-9, PERIOD)


# SWING

def test_swing_is_peak_to_peak_inside_the_window():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.2 * np.sin(2 * np.pi * 8e9 * time)
    wave[time > 0.8e-9] *= 3
    assert clock_phase.swing_vppd(time, wave, 0.1e-9, 0.6e-9) == pytest.approx(0.4, rel=1e-3)


def test_swing_fails_on_an_empty_window():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.swing_vppd(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0, 3.0)


# DIVIDER

def test_clean_divider_has_no_slips():
    edges = 1e-9 + 4 * PERIOD * np.arange(20) + 0.5e-12 * np.arange(20)
    slips, counts = clock_phase.divider_slips(edges, PERIOD, 4)
    assert slips == 0 and set(counts) == {4}


def test_missing_extra_and_swallowed_edges_count():
    edges = list(1e-9 + 4 * PERIOD * np.arange(12))
    missing = edges[:5] + edges[6:]
    assert clock_phase.divider_slips(missing, PERIOD, 4)[0] == 1
    extra = sorted(edges + [edges[3] + 2 * PERIOD])
    assert clock_phase.divider_slips(extra, PERIOD, 4)[0] == 2
    swallowed = edges[:6] + [edge + PERIOD for edge in edges[6:]]
    assert clock_phase.divider_slips(swallowed, PERIOD, 4)[0] == 1


def test_divider_needs_edges():
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.divider_slips([1e-9, 1.5e-9], PERIOD, 4)


# SETTLING

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-9, 10001)
    wave = 0.7 * (1 - np.exp(-time / 100e-12))
    settled = clock_phase.settle_time(time, wave, 0.7, 0.07)
    assert settled == pytest.approx(100e-12 * np.log(10), rel=1e-3)


def test_settle_time_takes_the_last_excursion_and_fails_if_never_settled():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.full_like(time, 0.7)
    wave[500] = 0.0
    assert clock_phase.settle_time(time, wave, 0.7, 0.07) == pytest.approx(time[501])
    with pytest.raises(clock_phase.PhaseError):
        clock_phase.settle_time(time, np.zeros_like(time), 0.7, 0.07)
