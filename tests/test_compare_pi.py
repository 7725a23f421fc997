import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import compare_pi  # noqa: E402

HEADER = "code de_deg ee_deg do_deg eo_deg\n"


def table(shifts=None):
    codes = np.array(list(range(128)) + [0], dtype=float)
    phases = np.mod(codes[:, None] * 2.8125 + [0.0, 90.0, 180.0, 270.0], 360.0)
    for (code, stream), shift in (shifts or {}).items():
        phases[code, compare_pi.plot_pi.STREAMS.index(stream)] += shift
    return np.column_stack([codes, phases])


def write(path, rows):
    lines = [" ".join(f"{value:.4f}" for value in row) for row in rows]
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def test_one_code_moved_reads_in_ps_with_its_sign_and_code():
    shifts = compare_pi.differences(table(), table({(40, "ee"): 0.9}))
    figures = compare_pi.worst(shifts, table()[:, 0])
    assert figures["ee_worst_ps"] == pytest.approx(0.3125)
    assert figures["ee_worst_code"] == 40
    assert figures["de_worst_ps"] == 0.0 and figures["worst_ps"] == pytest.approx(0.3125)


def test_larger_magnitude_wins_in_either_order():
    codes = table()[:, 0]
    for first, second in ((0.36, -0.72), (-0.72, 0.36)):
        after = table({(10, "de"): first, (90, "de"): second})
        figures = compare_pi.worst(compare_pi.differences(table(), after), codes)
        assert figures["de_worst_ps"] == pytest.approx(-0.25)
        assert figures["de_worst_code"] == (90 if second < 0 else 10)


def test_difference_across_the_wrap_is_small():
    before = table()
    after = table()
    before[5, 4], after[5, 4] = 359.9, 0.1    # the eo column
    figures = compare_pi.worst(compare_pi.differences(before, after), before[:, 0])
    assert figures["eo_worst_ps"] == pytest.approx(0.2 * 125 / 360)


def test_tables_of_other_codes_fail():
    after = table()
    after[3, 0] = 4
    with pytest.raises(compare_pi.clock_phase.PhaseError):
        compare_pi.differences(table(), after)
    with pytest.raises(compare_pi.clock_phase.PhaseError):
        compare_pi.differences(table(), table()[:-1])


def test_command_prints_worst_and_fails_on_a_missing_or_garbled_table(tmp_path):
    before = write(tmp_path / "before.txt", table())
    after = write(tmp_path / "after.txt", table({(7, "do"): -0.36}))
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "compare_pi.py"), before, after],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "do_worst_ps = -0.1250" in run.stdout
    assert "worst_ps = 0.1250" in run.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "bench" / "compare_pi.py"), before,
                              tmp_path / "none.txt"], capture_output=True, text=True)
    assert missing.returncode == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(HEADER + "0 0 90 x 270\n")
    bad = subprocess.run([sys.executable, str(ROOT / "bench" / "compare_pi.py"), before, garbled],
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "compare_pi" in bad.stderr
