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
