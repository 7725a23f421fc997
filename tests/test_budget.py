import io
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget"
CORNERS = {"tt": 240.0, "ss_hot": 280.0, "ss_cold": 260.0, "ff_cold": 200.0}


def test_bang_bang_error():
    # (3 + 1) words x (1 + 0.3072 + 0.1608) codes of 1/64 UI
    assert budget.bang_bang_error_ui() == pytest.approx(0.09176, abs=2e-5)
    assert budget.bang_bang_error_ui(delay_words=1) == pytest.approx(0.09176 / 2, abs=2e-5)
    assert budget.bang_bang_error_ui(ppm=0, sj_uipp=0) == pytest.approx(4 / 64)


def test_quadrature_and_duty():
    # 1% duty on both clocks is 1.25 ps on the data edges and 1.25 ps, halved, on the edge ones
    assert budget.quadrature_duty_ui(1e-12, 1.25e-12, 1.25e-12) == pytest.approx(0.046)
    assert budget.quadrature_duty_ui(1e-12, -1.25e-12, 2.5e-12) == pytest.approx(0.056)
    assert budget.quadrature_duty_ui(1e-12, 2.5e-12, -1.25e-12) == pytest.approx(0.066)


def test_aperture_and_edge_residual():
    assert budget.aperture_ui(10e-12) == pytest.approx(0.04)
    assert budget.edge_slope(0.4, 20e-12) == pytest.approx(0.64 / (2.1972246 * 20e-12), rel=1e-6)
    assert budget.edge_residual_ui(10e-3, 20e-3 / 1e-12) == pytest.approx(0.008)


def test_report_totals():
    out = io.StringIO()
    results = budget.report(budget.read_figures([CASES / "figures_known.txt"]), out, CORNERS)
    timing = 0.09176 + 2.5e-12 / 62.5e-12 + 0.02 + 0.04 \
        + 0.01 / budget.edge_slope(0.4, 20e-12) / 62.5e-12
    assert results["timing_total_ui"] == pytest.approx(timing, abs=3e-5)
    assert results["latency_total_ns"] == pytest.approx(0.9375 + 0.055 + 0.375 + 0.065 + 1.5)
    power = 0.5e-3 + 0.25e-3 + 0.4e-3 + 0.4e-3 + 0.3e-3 + 0.065e-3 + 0.1e-3
    assert results["energy_total_pj_per_bit"] == pytest.approx(power * 62.5e-12 * 1e12)
    table = sum(runs * seconds for _, runs, seconds in budget.CPU_TABLE)
    assert results["cpu_total_seconds"] == pytest.approx(table + 8 * 280.0)
    assert "TIMING" in out.getvalue() and "total" in out.getvalue()


def test_missing_figure_fails():
    figures = budget.read_figures([CASES / "figures_known.txt"])
    del figures["samp_aperture_s"]
    with pytest.raises(budget.BudgetError, match="samp_aperture_s"):
        budget.report(figures, io.StringIO(), CORNERS)


def test_missing_corner_fails():
    with pytest.raises(budget.BudgetError, match="ss_cold"):
        budget.cpu({"tt": 240.0, "ss_cold": None})


def test_garbled_and_absent_figure_files_fail(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("fe_tau_s = twenty\n")
    with pytest.raises(budget.BudgetError):
        budget.read_figures([path])
    with pytest.raises(budget.BudgetError):
        budget.read_figures([tmp_path / "absent.txt"])


def test_block_decks_take_the_worst_corner_in_any_order():
    rows, _, _ = budget.cpu({"tt": 240.0, "ss_hot": 280.0})
    assert rows[-1][2] == 280.0
    rows, _, _ = budget.cpu({"ss_hot": 280.0, "tt": 240.0})
    assert rows[-1][2] == 280.0
