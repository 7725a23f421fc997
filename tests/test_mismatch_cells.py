import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import mismatch_cells  # noqa: E402

CASE = (Path(__file__).resolve().parent / "cases" / "mismatch_cells.sp").read_text()
SHIFT = re.compile(r"delvtrand=([-+0-9.eE]+)")


def test_sigma_follows_fin_count():
    assert mismatch_cells.sigma(4) == pytest.approx(8e-3)
    assert mismatch_cells.sigma(16) == pytest.approx(4e-3)
    assert mismatch_cells.sigma(1) == pytest.approx(16e-3)
    with pytest.raises(mismatch_cells.MismatchError):
        mismatch_cells.sigma(0)


def test_every_device_gets_a_shift_and_the_cell_a_new_name():
    text = mismatch_cells.seeded_cells(CASE, ["pair", "load"], 7, "_s7")
    assert ".subckt pair_s7 " in text and ".ends pair_s7" in text
    assert ".subckt load_s7 " in text
    assert len(SHIFT.findall(text)) == 4
    assert "R1 OUTP VSS {1k*rscale}" in text
    assert "delvtrand" not in "".join(line for line in text.splitlines() if line.startswith(("R", "C")))


def test_shifts_are_fixed_by_the_seed_and_scale_with_fins():
    first = mismatch_cells.seeded_cells(CASE, ["pair"], 3, "_a")
    again = mismatch_cells.seeded_cells(CASE, ["pair"], 3, "_a")
    other = mismatch_cells.seeded_cells(CASE, ["pair"], 4, "_a")
    assert first == again and first != other
    wide, narrow = [], []
    for seed in range(400):
        shifts = [float(value) for value in
                  SHIFT.findall(mismatch_cells.seeded_cells(CASE, ["pair"], seed, "_x"))]
        wide.append(shifts[0])
        narrow.append(shifts[1])
    assert np.std(wide) == pytest.approx(4e-3, rel=0.15)
    assert np.std(narrow) == pytest.approx(16e-3, rel=0.15)


def test_missing_cell_and_device_without_fins_fail():
    with pytest.raises(mismatch_cells.MismatchError):
        mismatch_cells.seeded_cells(CASE, ["nokit_cell"], 1, "_s1")
    with pytest.raises(mismatch_cells.MismatchError):
        mismatch_cells.seeded_cells(".subckt empty A\nR1 A 0 1k\n.ends empty\n", ["empty"], 1, "_s1")
    shifted = mismatch_cells.seeded_cells(CASE, ["pair"], 1, "")
    with pytest.raises(mismatch_cells.MismatchError):
        mismatch_cells.seeded_cells(shifted, ["pair"], 1, "_again")
