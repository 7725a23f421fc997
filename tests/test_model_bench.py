import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402


def test_agreement_is_a_percentage_of_the_transistor_figure():
    assert model.agreement(110.0, 100.0) == pytest.approx(10.0)
    assert model.agreement(90.0, 100.0) == pytest.approx(10.0)
    # the transistor figure is the reference, so the order of the two matters
    assert model.agreement(100.0, 50.0) == pytest.approx(100.0)
    assert model.agreement(50.0, 100.0) == pytest.approx(50.0)


def test_agreement_needs_an_open_transistor_eye():
    with pytest.raises(model.ModelBenchError):
        model.agreement(100.0, 0.0)
    with pytest.raises(model.ModelBenchError):
        model.agreement(100.0, -5.0)


def test_check_span_follows_the_noise_and_step(tmp_path):
    (tmp_path / "params.txt").write_text("fe_noise_v 5.93e-04\ntrimc_step_v 2.087e-04\n")
    assert model.calibration_plusargs(tmp_path) == {"words_per_density": 4, "check_steps": 8}
    (tmp_path / "params.txt").write_text("fe_noise_v 2.087e-04\ntrimc_step_v 5.93e-04\n")
    assert model.calibration_plusargs(tmp_path)["check_steps"] == 1


def test_check_span_fails_on_missing_or_oversized_figures(tmp_path):
    (tmp_path / "params.txt").write_text("fe_noise_v 5.93e-04\n")
    with pytest.raises(model.ModelBenchError):
        model.calibration_plusargs(tmp_path)
    (tmp_path / "params.txt").write_text("fe_noise_v 4e-03\ntrimc_step_v 2e-04\n")
    with pytest.raises(model.ModelBenchError):
        model.calibration_plusargs(tmp_path)
    (tmp_path / "params.txt").write_text("fe_noise_v nan-ish\ntrimc_step_v 2e-04\n")
    with pytest.raises(Exception):
        model.calibration_plusargs(tmp_path)
