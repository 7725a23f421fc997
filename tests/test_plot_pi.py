import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import plot_pi  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "phase_table.txt"
    path.write_text(text)
    return path


def test_table_reads_codes_and_four_streams(tmp_path):
    rows = [f"{c} {c * 2.8125:.4f} {c * 2.8125 + 90:.4f} {c * 2.8125 + 180:.4f} {c * 2.8125 + 270:.4f}"
            for c in range(129)]
    table = plot_pi.read_table(write(tmp_path, "code de_deg ee_deg do_deg eo_deg\n" + "\n".join(rows)))
    assert table.shape == (129, 5)
    assert table[10, 2] == pytest.approx(118.125)
    plot_pi.plot(np.mod(table, 360.0) * [0, 1, 1, 1, 1] + table * [1, 0, 0, 0, 0],
                 tmp_path / "pi.png", "test")
    assert (tmp_path / "pi.png").stat().st_size > 1000


def test_swapped_columns_fail(tmp_path):
    with pytest.raises(plot_pi.clock_phase.PhaseError):
        plot_pi.read_table(write(tmp_path, "code ee_deg de_deg do_deg eo_deg\n0 0 90 180 270\n"))


def test_garbled_row_fails(tmp_path):
    with pytest.raises(plot_pi.clock_phase.PhaseError):
        plot_pi.read_table(write(tmp_path, "code de_deg ee_deg do_deg eo_deg\n0 0 90 x 270\n"))
