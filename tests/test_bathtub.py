import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import bathtub  # noqa: E402


def test_error_rate_is_errors_over_bits():
    assert bathtub.error_rate(5, 1000) == pytest.approx(0.005)
    assert bathtub.error_rate(0, 1000) == 0
    with pytest.raises(bathtub.BathtubError):
        bathtub.error_rate(3, 0)


def test_sweep_needs_the_bench_check(monkeypatch, tmp_path):
    codes = {"code": 126, "trimc": -1, "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0}
    seen = []

    def run(folder, plusargs):
        seen.append(plusargs["code"])
        return {"bench_bit_errors": 2.0, "bench_bits_checked": 100.0}

    monkeypatch.setattr(bathtub.model_run, "run", run)
    rows = bathtub.sweep(tmp_path, codes, [-4, 4], bits=100)
    assert seen == [122, 2]
    assert rows == [(-4, 2.0, 100.0), (4, 2.0, 100.0)]
    monkeypatch.setattr(bathtub.model_run, "run", lambda folder, plusargs: {"simulated_ns": 1.0})
    with pytest.raises(bathtub.BathtubError):
        bathtub.sweep(tmp_path, codes, [0], bits=100)
