import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import jtol  # noqa: E402


def test_tolerance_is_the_last_amplitude_before_the_first_error():
    assert jtol.tolerance([(0.1, 0), (0.2, 0), (0.5, 3), (0.8, 0)]) == 0.2


def test_tolerance_ignores_the_order_of_the_results():
    assert jtol.tolerance([(0.5, 3), (0.2, 0), (0.1, 0)]) == 0.2
    assert jtol.tolerance([(0.1, 0), (0.2, 4), (0.5, 0)]) == 0.1


def test_no_passing_amplitude_gives_none():
    assert jtol.tolerance([(0.1, 1), (0.2, 0)]) is None


def test_a_run_that_checked_too_few_bits_counts_the_shortfall(monkeypatch):
    monkeypatch.setattr(jtol.model_run, "run", lambda folder, plusargs: {
        "bit_errors": 0, "bits_checked": 150, "state": 5})
    monkeypatch.setattr(jtol.model, "training_options", lambda folder, **extra: extra)
    assert jtol.point("f", 4e6, 0.2, 200) == 50


def test_a_run_without_figures_fails(monkeypatch):
    import pytest
    monkeypatch.setattr(jtol.model_run, "run", lambda folder, plusargs: {"bit_errors": 0})
    monkeypatch.setattr(jtol.model, "training_options", lambda folder, **extra: extra)
    with pytest.raises(jtol.JtolError):
        jtol.point("f", 4e6, 0.2, 200)
