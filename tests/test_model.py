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
    bits = stimulus.prbs7(EYE_BITS)
    (folder / "eye_bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    model_run.run(folder, case(eye_out="eye.txt", eye_bits="eye_bits.txt", data_start=DATA_START_NS, hyst=2))
    data = np.loadtxt(folder / "eye.txt")
    start = DATA_START_NS * 1e-9
    delay = measure.find_delay(data[:, 0], data[:, 1], np.array(bits[:64]), UI, start, 1.5e-9)
    result = measure.eye(data[:, 0], data[:, 1], np.array(bits), UI, start + delay, 32, EYE_BITS - 10)
    return start + delay + result["eye_centre_ui"] * UI, result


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


def test_supply_out_of_range_fires_an_assertion(folder):
    with pytest.raises(model_run.ModelRunError, match="VDD"):
        model_run.run(folder, case(vdd=0.60, code=0, data_start=DATA_START_NS, bits=100))


def test_missing_parameter_file_fails(folder, tmp_path):
    options = case(code=0, bits=100)
    options["params"] = tmp_path / "params.txt"
    with pytest.raises(model_run.ModelRunError, match="cannot open"):
        model_run.run(folder, options)


def test_missing_parameter_fails(folder, tmp_path):
    text = (CASE / "params.txt").read_text().replace("fe_tau_s", "# fe_tau_s")
    (tmp_path / "params.txt").write_text(text)
    options = case(code=0, bits=100)
    options["params"] = tmp_path / "params.txt"
    with pytest.raises(model_run.ModelRunError, match="fe_tau_s missing"):
        model_run.run(folder, options)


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
