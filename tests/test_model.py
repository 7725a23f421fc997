import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import measure  # noqa: E402
import model_run  # noqa: E402
import stimulus  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params"
UI = 62.5e-12
DATA_START_NS = 50.0
EYE_BITS = 600


@pytest.fixture(scope="module")
def folder():
    folder = ROOT / "build" / "model_test"
    model_run.build(folder)
    return folder


def case(**extra):
    options = model_run.case_files(CASE)
    options.update(extra)
    return options


@pytest.fixture(scope="module")
def eye(folder):
    result = model_run.eye(folder, CASE, stimulus.prbs7(EYE_BITS), DATA_START_NS, hyst=2)
    return DATA_START_NS * 1e-9 + result["delay"] + result["eye_centre_ui"] * UI, result


def centre_code(eye):
    centre, _ = eye
    table = model_run.read_pi_table(CASE / "pi_table.txt")
    return model_run.code_for_phase(table, centre, UI, aperture=5e-12)


def test_eye_opens_in_limiting(eye):
    _, result = eye
    assert 0.5 < result["eye_height"] < 0.62      # limit 0.30 V peak a side
    assert 0.55 < result["eye_width_ui"] <= 0.9


def test_fixed_code_at_eye_centre_is_error_free(folder, eye):
    figures = model_run.run(folder, case(code=centre_code(eye), data_start=DATA_START_NS, bits=20000))
    assert figures["bench_synced"] == 1
    assert figures["bench_bits_checked"] >= 20000
    assert figures["bench_bit_errors"] == 0
    assert figures["code"] == centre_code(eye)


def test_code_half_a_unit_interval_away_gives_errors(folder, eye):
    code = (centre_code(eye) + 32) % 128
    figures = model_run.run(folder, case(code=code, data_start=DATA_START_NS, bits=20000))
    assert figures["bench_synced"] == 0 or figures["bench_bit_errors"] > 1000


@pytest.mark.parametrize("code", [40, 70, 127])
def test_bench_code_pins_decode_to_the_same_code(folder, code):
    figures = model_run.run(folder, case(code=code, data_start=DATA_START_NS, bits=100))
    assert figures["code"] == code


def test_non_thermometer_weight_fires_an_assertion(folder):
    with pytest.raises(model_run.ModelRunError, match="thermometer"):
        model_run.run(folder, case(piw="5", data_start=DATA_START_NS, bits=100))


def test_quadrant_flip_at_nonzero_weight_fires_an_assertion(folder):
    with pytest.raises(model_run.ModelRunError, match="S0 flips"):
        model_run.run(folder, case(piw="ff", pis=1, data_start=DATA_START_NS, bits=100))


@pytest.mark.parametrize("option, value, message", [
    ("vdd", 0.60, "VDD"), ("vdd", 0.74, "VDD"), ("iref_ua", 25, "IREF"), ("vcm", 0.39, "common mode"),
    ("vcm", 0.51, "common mode"), ("clock_error", 0.03, "CK0 period"), ("clock_error", -0.03, "CK0 period"),
])
def test_operating_point_out_of_range_fires_an_assertion(folder, option, value, message):
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.run(folder, case(code=0, data_start=DATA_START_NS, bits=100, **{option: value}))


@pytest.mark.parametrize("option, value", [("vdd", 0.665), ("vdd", 0.735), ("vcm", 0.40), ("vcm", 0.50),
                                           ("clock_error", 0.015)])
def test_operating_point_at_the_edge_of_its_range_runs(folder, option, value):
    figures = model_run.run(folder, case(code=0, data_start=DATA_START_NS, bits=100, **{option: value}))
    assert figures["simulated_ns"] > DATA_START_NS


def test_missing_parameter_file_fails(folder, tmp_path):
    options = case(code=0, bits=100)
    options["params"] = tmp_path / "params.txt"
    with pytest.raises(model_run.ModelRunError, match="cannot open"):
        model_run.run(folder, options)


def test_missing_parameter_fails(folder, tmp_path):
    text = (CASE / "params.txt").read_text().replace("fe_comp_tau_s", "# fe_comp_tau_s")
    (tmp_path / "params.txt").write_text(text)
    options = case(code=0, bits=100)
    options["params"] = tmp_path / "params.txt"
    with pytest.raises(model_run.ModelRunError, match="fe_comp_tau_s missing"):
        model_run.run(folder, options)


def test_eye_needs_enough_bits(folder):
    with pytest.raises(model_run.ModelRunError):
        model_run.eye(folder, CASE, [0, 1] * 20, DATA_START_NS)


def test_run_without_binary_fails(tmp_path):
    with pytest.raises(model_run.ModelRunError, match="no model binary"):
        model_run.run(tmp_path, case(code=0))


def test_parse_figures_reads_numbers_and_rejects_garbage():
    text = "state = 5\nbit_errors = 0\nsimulated_ns = 12.5\ncpu_seconds = 0.25\n- Verilator: done\n"
    figures = model_run.parse_figures(text)
    assert figures == {"state": 5.0, "bit_errors": 0.0, "simulated_ns": 12.5, "cpu_seconds": 0.25}
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_figures("state = five\nsimulated_ns = 1\ncpu_seconds = 1\n")
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_figures("state = 5\n")
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_figures("%Error: model_top.sv:10: Assertion failed\nsimulated_ns = 1\ncpu_seconds = 1\n")


def test_code_for_phase_picks_the_nearest_code():
    table = [[(40e-12 + code * 125e-12 / 128) % 125e-12, 0, 0, 0] for code in range(128)]
    assert model_run.code_for_phase(table, 40e-12, UI) in (0, 64)
    assert model_run.code_for_phase(table, 40e-12 + 10 * 125e-12 / 128, UI) in (10, 74)
    assert model_run.code_for_phase(table, 41e-12, UI, aperture=2e-12) in (2, 66)


def test_read_pi_table_rejects_a_short_table(tmp_path):
    path = tmp_path / "pi_table.txt"
    path.write_text("0 1e-12 2e-12 3e-12 4e-12\n")
    with pytest.raises(model_run.ModelRunError):
        model_run.read_pi_table(path)


def eye_at_step(folder, step_ps, name):
    bits = stimulus.prbs7(EYE_BITS)
    (folder / "eye_bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    model_run.run(folder, case(eye_out=name, eye_bits="eye_bits.txt", data_start=DATA_START_NS, hyst=2,
                               pad_step_ps=step_ps))
    data = np.loadtxt(folder / name)
    start = DATA_START_NS * 1e-9
    delay = measure.find_delay(data[:, 0], data[:, 1], np.array(bits[:64]), UI, start, 1.5e-9)
    return measure.eye(data[:, 0], data[:, 1], np.array(bits), UI, start + delay, 32, EYE_BITS - 10), data


def zero_crossings(data):
    time, value = data[:, 0], data[:, 1]
    index = np.nonzero(np.sign(value[1:]) != np.sign(value[:-1]))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def test_default_pad_step_agrees_with_a_step_half_as_long(folder):
    coarse, coarse_wave = eye_at_step(folder, 7.8125, "eye_ui8.txt")
    fine, fine_wave = eye_at_step(folder, 3.90625, "eye_ui16.txt")
    assert abs(coarse["eye_height"] - fine["eye_height"]) < 0.01 * fine["eye_height"]
    assert abs(coarse["eye_width_ui"] - fine["eye_width_ui"]) <= 2 / 64
    reference = zero_crossings(fine_wave)
    moved = np.array([np.min(np.abs(zero_crossings(coarse_wave) - time)) for time in reference])
    assert reference.size > 100
    assert np.sqrt(np.mean(moved ** 2)) < 1.0e-12


def test_training_through_the_logic_locks_without_errors(folder):
    figures = model_run.run(folder, case(bits=20000, trace="trace.txt"))
    assert figures["state"] == 5 and figures["locked"] == 1 and figures["cal_fail"] == 0
    assert figures["bits_checked"] >= 20000 and figures["bit_errors"] == 0
    assert figures["bench_bits_checked"] >= 20000 and figures["bench_bit_errors"] == 0
    assert figures["data_start_ns"] > figures["cal_done_ns"]
    trace = np.loadtxt(folder / "trace.txt")
    assert trace.shape[1] == 10
    assert set(trace[:, 1].astype(int)) >= {2, 5}            # calibrate, data


def test_relock_after_idle_at_zero_offset(folder):
    figures = model_run.run(folder, case(bits=60000, data_start=3000, idle_start=4000, idle_ns=2000))
    assert figures["state"] == 5
    assert figures["bits_after_idle"] > 20000
    # errors are allowed in the first 64 words after the idle, none after them
    assert figures["errors_after_idle"] == 0
    assert figures["bench_bit_errors"] == 0


def test_training_below_the_bench_rate_fills_no_launch_buffer(folder):
    # a far end slower than the bench clocks once ran its first launches from far before time 0
    figures = model_run.run(folder, case(bits=4000, ppm=-300))
    assert figures["state"] == 5 and figures["bit_errors"] == 0


TT = ROOT / "tests" / "cases" / "model_params_tt"


def test_idle_after_tracking_keeps_codes_and_alignment(folder):
    options = model_run.case_files(TT)
    # tracking runs past word 1024, where the loop's gain schedule takes its last step
    options.update(ppm=300, idle_after_words=2048, idle_ns=1000, words_after_idle=300,
                   word_trace="relock_words.txt")
    figures = model_run.run(folder, options)
    assert figures["idle_end_ns"] - figures["idle_start_ns"] == pytest.approx(1000.0)
    trace = model_run.read_word_trace(folder / "relock_words.txt")
    first, last = model_run.hold_span(trace)
    assert set(trace["state"][first + 4:last - 4]) == {6}
    assert 950 < last - first < 1000
    assert model_run.relock_errors(trace) == (0, pytest.approx(300, abs=40), 0)
    assert model_run.held_code_changes(trace) == 0
    held = model_run.held_frequency_ppm(trace, model_run.read_pi_table(TT / "pi_table.txt"))
    assert held == pytest.approx(300.0, abs=5.0)


def test_half_speed_bit_retrains_on_4ghz_clocks(folder):
    figures = model_run.run(folder, model_run.case_files(TT, half=True) | {"half": True, "bits": 20000})
    assert figures["half"] == 1 and figures["state"] == 5
    assert figures["half_restart_ns"] > figures["full_speed_lock_ns"] > 0
    assert figures["cal_done_ns"] > figures["half_restart_ns"]
    assert figures["bits_checked"] >= 20000 and figures["bit_errors"] == 0
    assert figures["bench_bits_checked"] >= 20000 and figures["bench_bit_errors"] == 0


def test_half_speed_run_without_its_pulse_fails(folder):
    options = model_run.case_files(TT) | {"half": True, "bits": 100}
    with pytest.raises(model_run.ModelRunError, match="pulse_8g"):
        model_run.run(folder, options)


@pytest.fixture(scope="module")
def frontend_bench():
    folder = ROOT / "build" / "frontend_test"
    binary = folder / "frontend_tb"
    sources = [ROOT / "model" / "nikso_model_pkg.sv", ROOT / "model" / "nikso_frontend.sv",
               ROOT / "tests" / "cases" / "frontend_tb.sv"]
    if not binary.exists() or binary.stat().st_mtime < max(path.stat().st_mtime for path in sources):
        result = subprocess.run(["verilator", "--binary", "--timing", "--assert", "-j", "2", "-Wno-fatal",
                                 "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "--Mdir", str(folder), "-o",
                                 "frontend_tb", "--top-module", "frontend_tb"] + [str(path) for path in sources],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr[-2000:]
    return binary


def frontend_figures(binary, tmp_path, *plusargs):
    quiet = (CASE / "params.txt").read_text().replace("fe_noise_v 210e-6", "fe_noise_v 0")
    (tmp_path / "params.txt").write_text(quiet)
    result = subprocess.run([str(binary), f"+params={tmp_path / 'params.txt'}"] + list(plusargs),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return model_run.parse_figures(result.stdout + "simulated_ns = 0\ncpu_seconds = 0\n")


@pytest.mark.parametrize("hyst, trim, up, down", [
    (2, 0, 0.4 + 7.85, 0.4 - 7.85),
    (2, 10, 0.4 + 1.9 + 7.85 + 0.6, 0.4 + 1.9 - 7.85 - 0.6),
    (3, -20, 0.4 - 3.8 + 8.2 + 1.2, 0.4 - 3.8 - 8.2 - 1.2),
    (0, 0, 0.4, 0.4),
])
def test_frontend_trip_points_sit_at_centre_plus_minus_half_window(frontend_bench, tmp_path, hyst, trim, up, down):
    # offset 0.4 mV, trim step 0.19 mV, windows 15.7 and 16.4 mV, widening 0.12 mV a code
    figures = frontend_figures(frontend_bench, tmp_path, f"+hyst={hyst}", f"+trimc={trim}")
    assert figures["trip_up_mv"] == pytest.approx(up, abs=0.01)
    assert figures["trip_down_mv"] == pytest.approx(down, abs=0.01)


def static_output(pad):
    # comparator 4.5 V/V limited at 0.46 V, gain stage 20 / 4.5 V/V limited at 0.30 V
    comparator = 0.46 * np.tanh(4.5 * pad / 0.46)
    return 0.30 * np.tanh(20 / 4.5 * comparator / 0.30)


def test_frontend_static_gain_and_limit(frontend_bench, tmp_path):
    figures = frontend_figures(frontend_bench, tmp_path, "+hyst=0")
    assert figures["out_at_2mv"] == pytest.approx(static_output(1.6e-3), rel=1e-3)
    figures = frontend_figures(frontend_bench, tmp_path, "+hyst=2")
    assert figures["out_at_2mv"] == pytest.approx(static_output((2.0 - 0.4 - 7.85) * 1e-3), rel=1e-3)
    assert static_output(-6.25e-3) < 20 * -6.25e-3 * 0.8


def test_frontend_output_limits_at_the_gain_stage(frontend_bench, tmp_path):
    figures = frontend_figures(frontend_bench, tmp_path, "+hyst=0")
    assert figures["out_at_30mv"] == pytest.approx(static_output(30e-3 - 0.4e-3), rel=1e-3)
    assert 0.9 * 0.30 < figures["out_at_30mv"] < 0.30
