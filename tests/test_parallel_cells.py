import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import parallel_cells  # noqa: E402
import junction  # noqa: E402

CELL = (ROOT / "tests" / "cases" / "parallel_cell.sp").read_text()


def test_fins_and_capacitors_scale():
    scaled = parallel_cells.scaled_cell(CELL, "pair", 4).splitlines()
    assert scaled[0] == ".subckt pair_x4 A B VDD VSS"
    assert scaled[1] == junction.refit("N1 A B VSS VSS nmos_lvt l=21n nfin=12")
    assert scaled[2] == junction.refit("N2 B A VDD VDD pmos_lvt l=21n nfin=4")
    assert scaled[3] == "CW_A A VSS {4*(0.15f*wire_scale)}"
    assert scaled[4] == "C2 B VSS {4*(2f)}"
    assert scaled[-1] == ".ends pair_x4"


def test_factor_one_keeps_the_values():
    scaled = parallel_cells.scaled_cell(CELL, "pair", 1)
    assert "nfin=3" in scaled and "{1*(2f)}" in scaled


def test_continuation_lines_join():
    text = CELL.replace("N2 B A VDD VDD pmos_lvt l=21n nfin=1", "N2 B A VDD VDD\n+ pmos_lvt l=21n nfin=1")
    assert junction.refit("N2 B A VDD VDD pmos_lvt l=21n nfin=2") in parallel_cells.scaled_cell(text, "pair", 2)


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


TWINS = """.subckt twins A B C D OUT1 OUT2 VDD VSS
N1 B A VSS VSS nmos_lvt l=21n nfin=2
N2 B A VDD VDD pmos_lvt l=21n nfin=3
N3 D C VSS VSS nmos_lvt l=21n nfin=2
N4 D C VDD VDD pmos_lvt l=21n nfin=3
N5 OUT1 B VSS VSS nmos_lvt l=21n nfin=1
N6 OUT2 D VSS VSS nmos_lvt l=21n nfin=1
CW_B B VSS {0.15f*wire_scale}
CW_D D VSS 2f
.ends twins
"""


def test_joined_nets_merge_twin_devices_and_sum_their_loads():
    joined = parallel_cells.joined_nets(TWINS, "twins", "twins_held", {"D": "B", "OUT2": "OUT1"},
                                        ["A", "B", "C", "OUT1", "VDD", "VSS"]).splitlines()
    assert joined[0] == ".subckt twins_held A B C OUT1 VDD VSS"
    assert junction.refit("N1 B A VSS VSS nmos_lvt l=21n nfin=2") in joined
    assert junction.refit("N3 B C VSS VSS nmos_lvt l=21n nfin=2") in joined      # another gate, kept apart
    assert junction.refit("N5 OUT1 B VSS VSS nmos_lvt l=21n nfin=2") in joined    # one device of both fins
    assert "CW_B B VSS {(0.15f*wire_scale)+(2f)}" in joined
    assert sum(line.startswith("N") for line in joined) == 5
    assert joined[-1] == ".ends twins_held"


def test_joined_nets_merge_in_either_order():
    joined = parallel_cells.joined_nets(TWINS, "twins", "held", {"B": "D", "OUT1": "OUT2"},
                                        ["A", "C", "D", "OUT2", "VDD", "VSS"])
    assert junction.refit("N1 D A VSS VSS nmos_lvt l=21n nfin=2") in joined
    assert junction.refit("N5 OUT2 D VSS VSS nmos_lvt l=21n nfin=2") in joined
    assert "N6" not in joined


@pytest.mark.parametrize("partners, ports", [
    ({"D": "B"}, ["A", "B", "C", "D", "OUT1", "OUT2", "VDD", "VSS"]),   # a joined port kept
    ({"D": "B"}, ["A", "B", "C", "VDD", "VSS"]),                         # a port lost
    ({"E": "B"}, ["A", "B", "C", "D", "OUT1", "OUT2", "VDD", "VSS"]),   # no such net
    ({"D": "B", "B": "A"}, ["A", "C", "OUT1", "OUT2", "VDD", "VSS"]),   # a chain
])
def test_joined_nets_refuse_what_does_not_follow(partners, ports):
    with pytest.raises(parallel_cells.ParallelError):
        parallel_cells.joined_nets(TWINS, "twins", "held", partners, ports)


def test_joined_nets_refuse_a_line_they_cannot_merge():
    with pytest.raises(parallel_cells.ParallelError):
        parallel_cells.joined_nets(TWINS.replace("CW_D D VSS 2f", "R1 D VSS 1k"), "twins", "held",
                                   {"D": "B"}, ["A", "B", "C", "OUT1", "OUT2", "VDD", "VSS"])
