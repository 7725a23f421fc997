import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import gen_cpu_table as cpu  # noqa: E402

RUN = ROOT / "tests" / "cases" / "cpu_table" / "run"


def copy_run(tmp_path):
    folder = tmp_path / "nikso"
    shutil.copytree(RUN, folder)
    return folder


def test_each_run_takes_the_last_figure_of_its_log():
    found = {(kind, name, where): seconds for kind, name, where, seconds in cpu.runs(RUN)}
    assert found == {("row", "lane", "tt"): 1400.25, ("row", "pi", "tt"): 600.0,
                     ("row", "pi", "tt_wire_scale_2"): 350.0,
                     ("fault", "quadrant_pair_crossed", "tt"): 250.0}


def test_table_sums_rows_and_faults_apart():
    text = cpu.table(cpu.runs(RUN), "the test run")
    assert "| pi | tt, doubled wires | 450 | 350 |" in text
    assert "| fault quadrant_pair_crossed | tt | 400 | 250 |" in text
    assert "| all rows | | 2,500 | 2,350 |" in text
    assert "| all faults | | 400 | 250 |" in text
    assert "| rows and faults | | 2,900 | 2,600 |" in text
    # rows first, the lane ahead of the interpolator whatever the folder order
    lines = text.splitlines()
    assert lines.index("| lane | tt | 1,400 | 1,400 |") < lines.index("| pi | tt | 650 | 600 |")


def test_readme_block_is_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{cpu.BEGIN}\nold\n{cpu.END}\nafter\n")
    assert cpu.main([str(RUN), "--run", "the test run", "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "old" not in text


def test_a_log_without_cpu_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "pi" / "tt" / "command.log").write_text("inl_deg = 9\n")
    with pytest.raises(cpu.CpuTableError, match="no cpu_seconds"):
        cpu.runs(folder)


def test_a_garbled_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "pi" / "tt" / "command.log").write_text("cpu_seconds = 6O0\n")
    with pytest.raises(cpu.CpuTableError, match="not a number"):
        cpu.runs(folder)


def test_a_fault_without_a_log_fails(tmp_path):
    folder = copy_run(tmp_path)
    shutil.rmtree(folder / "faults" / "quadrant_pair_crossed" / "spec")
    with pytest.raises(cpu.CpuTableError, match="left no bench log"):
        cpu.runs(folder)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuTableError):
        cpu.runs(tmp_path / "none")
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    assert cpu.main([str(RUN), "--run", "x", "--readme", str(readme)]) == 1
