import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "decks"))
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import gen_model_pi  # noqa: E402
import model_params  # noqa: E402

NETLIST = (ROOT / "spice" / "nikso_pi.sp").read_text()
FULL = gen_model_pi.VARIANTS["model_pi.sp"]["codes"]
HALF = gen_model_pi.VARIANTS["model_pi_half.sp"]["codes"]


def elements(cell):
    return {line.split()[0]: line for line in cell.splitlines() if line and line[0] in "NC"}


def fins(line):
    return int(re.search(r"nfin=(\d+)", line).group(1))


def total_fins(text, cell):
    _, lines = gen_model_pi.cell_lines(text, cell)
    return sum(fins(line) for line in lines if line.startswith("N"))


# UNIT GROUPS

def test_groups_follow_the_code_spacing():
    assert gen_model_pi.unit_groups(FULL) == [list(range(start, start + 8)) for start in (0, 8, 16, 24)]
    assert gen_model_pi.unit_groups(HALF) == [list(range(16)), list(range(16, 32))]
    assert gen_model_pi.unit_groups([1, 2]) == [[0], [1], list(range(2, 32))]


# MERGED CELL

def test_merged_cell_keeps_every_fin_and_names_one_pin_a_group():
    cell = gen_model_pi.merged_cell(NETLIST, FULL)
    header = cell.splitlines()[0].split()
    assert header[:2] == [".subckt", "nikso_pi_merged"]
    assert header[6:10] == ["W0", "W8", "W16", "W24"]
    assert header[10:12] == ["S0", "S1"]
    found = elements(cell)
    assert fins(found["NB8"]) == 32 and fins(found["NP24"]) == 8
    assert found["NB8"].split()[1:4] == ["TB", "W8", "X8"]
    assert found["CW_X16"].endswith("{8*(0.15f*wire_scale)}")
    assert "NB1" not in found and "CW_Z31" not in found
    assert sum(1 for name in found if name.startswith("N")) == 18 + 4 * 6
    assert total_fins(cell, "nikso_pi_merged") == total_fins(NETLIST, "nikso_pi")


def test_half_speed_cell_merges_sixteen_units():
    cell = gen_model_pi.merged_cell(NETLIST, HALF)
    found = elements(cell)
    assert fins(found["NC16"]) == 64 and fins(found["NI0"]) == 16
    assert total_fins(cell, "nikso_pi_merged") == total_fins(NETLIST, "nikso_pi")


def test_a_unit_that_differs_keeps_its_elements_on_the_group_pin():
    odd = NETLIST.replace("NB3 TB W3 X3 VSS nmos_lvt l=21n nfin=4", "NB3 TB W3 X3 VSS nmos_lvt l=21n nfin=5")
    found = elements(gen_model_pi.merged_cell(odd, FULL))
    assert fins(found["NB0"]) == 28
    assert found["NB3"].split()[1:5] == ["TB", "W0", "X3", "VSS"] and fins(found["NB3"]) == 5
    assert found["NC3"].split()[1:4] == ["X3", "NBIAS", "Y3"] and fins(found["NC3"]) == 4
    assert total_fins(gen_model_pi.merged_cell(odd, FULL), "nikso_pi_merged") == \
        total_fins(NETLIST, "nikso_pi") + 1


def test_shared_elements_are_not_scaled():
    found = elements(gen_model_pi.merged_cell(NETLIST, FULL))
    assert fins(found["NSB1"]) == 64 and fins(found["NAP1"]) == 48
    assert found["CNB"].split()[-1] == "{50f*cscale}"


def test_missing_or_garbled_cell_fails():
    with pytest.raises(gen_model_pi.MergeError, match="found 0 times"):
        gen_model_pi.merged_cell(NETLIST.replace("nikso_pi", "nikso_other"), FULL)
    with pytest.raises(gen_model_pi.MergeError, match="joins units"):
        gen_model_pi.merged_cell(NETLIST.replace("NB3 TB W3 X3", "NB3 TB W3 X4"), FULL)
    finless = re.sub(r"^(NA\d+ .*) nfin=4", r"\1", NETLIST, flags=re.M)
    with pytest.raises(gen_model_pi.MergeError, match="no nfin"):
        gen_model_pi.merged_cell(finless, FULL)
    with pytest.raises(gen_model_pi.MergeError, match="W0 to W31"):
        gen_model_pi.merged_cell(NETLIST.replace("CKQB W0 W1", "CKQB W1 W0"), FULL)


def test_params_wraps_a_merge_failure():
    with pytest.raises(model_params.ParamsError, match="model_pi.sp"):
        model_params.interpolator_netlist("* no cells\n", "model_pi.sp")


# DECK

def test_deck_drives_each_group_through_its_share_of_source_and_wire():
    text = (ROOT / "bench" / "decks" / "model_pi.sp").read_text()
    assert re.search(r"^rw8 w8_src w8 125$", text, re.M)
    assert re.search(r"^cww24 w24 0 \{8\*cw_code_bus\*wire_scale\}$", text, re.M)
    assert not re.search(r"^vw1 ", text, re.M)
    assert re.search(r"^xpie ck90 ck270 ck180 ck0 w0 w8 w16 w24 s0 s1 half .* nikso_pi_merged$", text, re.M)
    half = (ROOT / "bench" / "decks" / "model_pi_half.sp").read_text()
    assert re.search(r"^rw16 w16_src w16 62\.5$", half, re.M)
    assert re.search(r"^cww0 w0 0 \{16\*cw_code_bus\*wire_scale\}$", half, re.M)


def test_group_source_steps_at_the_group_code_changes():
    text = (ROOT / "bench" / "decks" / "model_pi.sp").read_text()
    # units 8 to 15 rise on the way to code 16 (window 1) and fall on the way to code 56 (window 6)
    line = re.search(r"^vw8 .*$", text, re.M).group(0)
    assert line.startswith("vw8 w8_src 0 pwl(0p {0*vdd} 2750p {0*vdd} 2760p {1*vdd} 5250p {1*vdd} 5260p {0*vdd}")


def test_front_end_holds_one_sampler_of_four_times_the_fins():
    netlist = (ROOT / "spice" / "nikso_sampler.sp").read_text()
    cell = elements(model_params.held_sampler_netlist(netlist).split(".ends nikso_sampler\n", 1)[1])
    assert fins(cell["NTAIL"]) == 96 and fins(cell["NROA"]) == 4
    with pytest.raises(model_params.ParamsError, match="model_frontend.sp"):
        model_params.held_sampler_netlist(netlist.replace("nfin=24", ""))


def test_quadrant_switches_carry_over_as_the_cell_has_them():
    crossed = NETLIST.replace("NSB1 BP S1B TB", "NSB1 BP S1 TB").replace("NSB2 BM S1 TB", "NSB2 BM S1B TB")
    found = elements(gen_model_pi.merged_cell(crossed, FULL))
    assert found["NSB1"].split()[1:4] == ["BP", "S1", "TB"]
    assert found["NSB2"].split()[1:4] == ["BM", "S1B", "TB"]
    assert elements(gen_model_pi.merged_cell(NETLIST, FULL))["NSB1"].split()[1:4] == ["BP", "S1B", "TB"]


def test_a_unit_on_a_quadrant_pin_is_not_taken_for_one_on_its_neighbour():
    # unit 1 wired to S1 and unit 0 to S0 look alike by number, but are not the same unit
    odd = NETLIST.replace("NB0 TB W0 X0 VSS", "NB0 TB W0 X0 S0").replace("NB1 TB W1 X1 VSS", "NB1 TB W1 X1 S1")
    found = elements(gen_model_pi.merged_cell(odd, FULL))
    assert found["NB0"].split()[1:5] == ["TB", "W0", "X0", "S0"] and fins(found["NB0"]) == 4
    assert found["NB1"].split()[1:5] == ["TB", "W0", "X1", "S1"] and fins(found["NB1"]) == 4
    assert fins(found["NB2"]) == 24
