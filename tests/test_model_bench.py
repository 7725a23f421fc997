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
