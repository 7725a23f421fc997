import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import gen_datasheet_rows as rows  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def run_folder(tmp_path, values=None, report=None):
    folder = tmp_path / "nikso"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(values or CASES / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(report or CASES / "report.json", folder / "report.json")
    return folder


def table(tmp_path):
    out = tmp_path / "rows.rst"
    status = rows.main([str(run_folder(tmp_path)), "--run", "the test run", "--out", str(out),
                        "--limits", str(CASES / "limits.toml")])
    assert status == 0
    return out.read_text()


def record(text, name):
    lines = text.splitlines()
    start = lines.index("   * - " + name)
    return [cell[len("     - "):] for cell in lines[start + 1:start + 9]]


def test_figures_land_under_their_corners(tmp_path):
    text = table(tmp_path)
    assert "from the figures of the test run" in text
    limit, tt, ss_hot, ss_cold, ff_cold, source, status = record(text, "eye_height")[:7]
    assert (limit, tt, ss_hot, ss_cold, ff_cold) == ("≥ 120 mV", "605", "547", " ", " ")
    assert (source, status) == ("schematic", "met")


def test_doubled_wire_rows_read_their_own_runs(tmp_path):
    limit, tt, ss_hot, ss_cold, ff_cold, source, status = record(table(tmp_path), "pi_inl_wire2x")[:7]
    assert (limit, ss_hot, ss_cold) == ("≤ 15 deg", "16.2", "6.13")
    assert source == "schematic, doubled wires"
    assert status == "not met"


def test_model_and_stretch_rows(tmp_path):
    text = table(tmp_path)
    assert record(text, "jtol_errors")[4:7] == ["0", "model", "met"]
    assert record(text, "energy")[1] == "0.128"
    assert record(text, "energy")[6] == "met (stretch)"


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\neye_height,tt,open,mV,schematic\n")
    folder = run_folder(tmp_path, values=bad)
    assert rows.main([str(folder), "--run", "r", "--out", str(tmp_path / "o.rst"),
                      "--limits", str(CASES / "limits.toml")]) == 1


def test_missing_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "report.json").unlink()
    assert rows.main([str(folder), "--run", "r", "--out", str(tmp_path / "o.rst"),
                      "--limits", str(CASES / "limits.toml")]) == 1


def test_row_missing_from_report_fails():
    with pytest.raises(rows.RowsError):
        rows.table_lines([{"name": "x", "figure": "lane.x", "max": 1}], {}, {})


def test_readme_block_is_replaced_between_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# IP\n\nbefore\n<!-- results begin -->\nold\n<!-- results end -->\nafter\n")
    assert rows.main([str(run_folder(tmp_path)), "--run", "the test run", "--out", str(tmp_path / "o.rst"),
                      "--limits", str(CASES / "limits.toml"), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "\nold\n" not in text and text.startswith("# IP\n\nbefore\n") and text.endswith("after\n")
    assert "| eye_height | ≥ 120 mV | 605 | 547 |  |  | schematic | met |" in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# IP\n")
    assert rows.main([str(run_folder(tmp_path)), "--run", "r", "--out", str(tmp_path / "o.rst"),
                      "--limits", str(CASES / "limits.toml"), "--readme", str(readme)]) == 1
