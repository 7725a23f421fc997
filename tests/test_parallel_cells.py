import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import parallel_cells  # noqa: E402

CELL = (ROOT / "tests" / "cases" / "parallel_cell.sp").read_text()


def test_fins_and_capacitors_scale():
    scaled = parallel_cells.scaled_cell(CELL, "pair", 4).splitlines()
    assert scaled[0] == ".subckt pair_x4 A B VDD VSS"
    assert scaled[1] == "N1 A B VSS VSS nmos_lvt l=21n nfin=12"
    assert scaled[2] == "N2 B A VDD VDD pmos_lvt l=21n nfin=4"
    assert scaled[3] == "CW_A A VSS {4*(0.15f*wire_scale)}"
    assert scaled[4] == "C2 B VSS {4*(2f)}"
    assert scaled[-1] == ".ends pair_x4"


def test_factor_one_keeps_the_values():
    scaled = parallel_cells.scaled_cell(CELL, "pair", 1)
    assert "nfin=3" in scaled and "{1*(2f)}" in scaled


def test_continuation_lines_join():
    text = CELL.replace("N2 B A VDD VDD pmos_lvt l=21n nfin=1", "N2 B A VDD VDD\n+ pmos_lvt l=21n nfin=1")
    assert "N2 B A VDD VDD pmos_lvt l=21n nfin=2" in parallel_cells.scaled_cell(text, "pair", 2)


@pytest.mark.parametrize("broken", [
    ("C2 B VSS 2f", "R2 B VSS 1k"),
    (" nfin=3", ""),
    (".subckt pair", ".subckt other"),
])
def test_what_cannot_scale_fails(broken):
    with pytest.raises(parallel_cells.ParallelError):
        parallel_cells.scaled_cell(CELL.replace(*broken), "pair", 4)


def test_factor_must_be_whole():
    with pytest.raises(parallel_cells.ParallelError):
        parallel_cells.scaled_cell(CELL, "pair", 0)
