import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import wire_loads  # noqa: E402
import wire_runs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def row(text, label):
    for line in text.splitlines():
        if line.startswith(f"| {label}"):
            return [part.strip() for part in line.strip("|").split("|")]
    raise AssertionError(f"no row {label}")


def test_runs_are_keyed_by_bench_corner_and_scale():
    runs = wire_loads.read_runs(CASES / "wire_loads")
    assert set(runs) == {("pi", "tt", 2), ("pi", "tt", 1), ("deck_sampler", "ss_hot", 1)}
    assert runs[("pi", "tt", 2)]["ok"] and not runs[("pi", "tt", 1)]["ok"]
    assert runs[("pi", "tt", 2)]["commit"] == "abc1234"


def test_margins_known_answers():
    runs = wire_loads.read_runs(CASES / "wire_loads")
    text = wire_loads.margins_table(runs, "tt")
    inl = row(text, "Pi: INL")
    assert inl[1:4] == [wire_loads.FAILED, "9.1", "at most 15 (slow corners)"]
    assert row(wire_loads.margins_table(runs, "ss_hot"), "Pi: INL")[1] == wire_loads.NOT_RUN
    steps = row(text, "Pi: smallest / largest step")
    assert steps[2] == "1.20 / 4.50"
    dnl = row(text, "Pi: worst DNL")
    assert dnl[2] == "-1.25"
    # the slowest decision at 5 mV: 45 ps rising at 300 mV, the 50 mV case left out
    decision = row(wire_loads.margins_table(runs, "ss_hot"), "Sampler: slowest decision at 5 mV")
    assert decision[1:3] == ["45.0", wire_loads.NOT_RUN]
    high = row(wire_loads.margins_table(runs, "ss_hot"), "Sampler: decision at 5 mV / wrong")
    assert high[1] == "32.0 / 2"


def test_runs_table_names_command_and_commit():
    text = wire_loads.runs_table(wire_loads.read_runs(CASES / "wire_loads"))
    line = row(text, "interpolator bench | tt     | 2x")
    assert "``python3 bench/pi.py --corner tt --set wire_scale=2" in line[3]
    assert line[4] == "abc1234" and line[5] == "1100"
    assert row(text, "interpolator bench | tt     | 1x")[5] == wire_loads.FAILED


def test_a_run_without_an_exit_line_is_not_finished(tmp_path):
    text = (CASES / "wire_loads" / "pi_tt_w2.txt").read_text().replace("# exit: 0\n", "")
    (tmp_path / "pi_tt_w2.txt").write_text(text)
    runs = wire_loads.read_runs(tmp_path)
    assert row(wire_loads.margins_table(runs, "tt"), "Pi: INL")[2] == wire_loads.UNFINISHED


def test_a_figure_missing_from_a_finished_run_fails(tmp_path):
    text = (CASES / "wire_loads" / "pi_tt_w2.txt").read_text().replace("inl_deg = 9.1\n", "")
    (tmp_path / "pi_tt_w2.txt").write_text(text)
    with pytest.raises(wire_loads.TableError):
        wire_loads.margins_table(wire_loads.read_runs(tmp_path), "tt")


def test_a_run_at_another_corner_than_its_name_fails():
    with pytest.raises(wire_loads.TableError):
        wire_loads.read_runs(CASES / "wire_loads_mismatch")


def test_a_run_without_its_corner_fails():
    with pytest.raises(wire_loads.TableError):
        wire_loads.read_run(CASES / "wire_loads_no_corner.txt")


def test_fill_replaces_only_between_the_markers():
    document = (CASES / "wire_loads_doc.rst").read_text()
    filled = wire_loads.fill(document, "NEW")
    assert "old" not in filled and "NEW" in filled
    assert filled.startswith("Title\n=====\n\nText before.") and filled.endswith("Text after.\n")
    with pytest.raises(wire_loads.TableError):
        wire_loads.fill("no markers", "NEW")


def test_figures_of_a_signoff_run_come_from_its_log(tmp_path):
    runs = wire_loads.read_runs(CASES / "wire_loads_log")
    assert runs[("lane", "tt", 2)]["figures"] == {"trained_code": 119, "bit_errors": 0, "bits_compared": 272}
    text = (CASES / "wire_loads_log" / "lane_tt_w2.txt").read_text().replace("command.log", "none.log")
    (tmp_path / "lane_tt_w2.txt").write_text(text)
    with pytest.raises(wire_loads.TableError):
        wire_loads.read_runs(tmp_path)


def test_the_runner_makes_a_run_for_every_cell_of_the_tables(tmp_path):
    names = {name for chain in wire_runs.chains(tmp_path) for name, *_ in chain}
    benches = {bench for _, bench, *_ in wire_loads.MARGINS}
    wanted = {f"{bench}_{corner}_w{scale}" for bench in benches for corner in wire_loads.CORNERS
              for scale in wire_loads.SCALES}
    wanted |= {f"lane_tt_w{scale}" for scale in wire_loads.SCALES} | {"halfspeed_tt", "params_half_tt"}
    assert wanted <= names
    for name in names:
        assert wire_loads.RUN_NAME.match(name), name
