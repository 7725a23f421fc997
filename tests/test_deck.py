import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import deck  # noqa: E402

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def test_standalone_inputs_follow_the_corner_and_cells(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    header, netlist, vdd = deck.bench_inputs("ss_hot", {"wire_scale": 2}, cells=["nikso_comp"])
    assert "7nm_SS.pm" in header and ".param wire_scale=2" in header and vdd == 0.665
    assert ".subckt nikso_comp" in netlist and "nikso_pi" not in netlist
    assert deck.bench_inputs("ff_cold")[2] == 0.735


def test_signoff_inputs_win(monkeypatch, tmp_path):
    (tmp_path / "header").write_text("HEADER")
    (tmp_path / "cells").write_text("CELLS")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert deck.bench_inputs("ss_cold", cells=["nikso_comp"]) == ("HEADER", "CELLS", 0.7)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing"))
    with pytest.raises(FileNotFoundError):
        deck.bench_inputs("tt")


def test_figures_print_as_signoff_reads_them(capsys):
    deck.print_figures({"width_mv": 15.7189, "seeds": 20, "tiny": 2.5e-08})
    assert capsys.readouterr().out.splitlines() == ["width_mv = 15.7189", "seeds = 20", "tiny = 2.5e-08"]


def test_figures_judged_follow_the_conditions_of_each_row():
    tt = deck.run_conditions("tt")
    assert tt == {"rscale": 1.0, "cscale": 1.0, "wire_scale": 1.0}
    doubled = tt | {"wire_scale": 2.0}
    assert {"nonmonotonic_steps", "divider_slips", "quadrature_error_deg"} <= deck.judged_figures("pi", "tt", tt)
    assert "inl_deg" not in deck.judged_figures("pi", "tt", tt)
    assert deck.judged_figures("pi", "tt", doubled) == {"nonmonotonic_steps"}
    hot = deck.run_conditions("ss_hot")
    assert deck.judged_figures("pi", "ss_hot", hot | {"wire_scale": 2.0}) == {"nonmonotonic_steps", "inl_deg"}
    assert deck.judged_figures("pi", "ss_hot", doubled) == set()
    assert "divider_slips" in deck.judged_figures("pi", "ss_hot", hot)
    assert deck.judged_figures("offset", "tt", doubled) == {"residual_mv"}
    assert deck.judged_figures("offset", "ss_cold", deck.run_conditions("ss_cold") | {"wire_scale": 2.0}) == set()


def test_run_conditions_are_signoff_s_when_it_sets_them(monkeypatch):
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2")
    assert deck.run_conditions("ss_cold") == {"rscale": 1.15, "cscale": 1.15, "wire_scale": 2.0}
    with pytest.raises(KeyError):
        deck.run_conditions("nokit_corner")
