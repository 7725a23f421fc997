import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import held_cells  # noqa: E402
import junction  # noqa: E402

SAMPLER = """.subckt samp INP INN CLK Q VDD VSS
NTAIL TAIL CLK VDD VDD pmos_lvt l=21n nfin=6 $ tail
NINP XA INP TAIL VDD pmos_lvt l=21n nfin=3
NINN XB INN TAIL VDD pmos_lvt l=21n
+ nfin=3
NRXA XA CLK VSS VSS nmos_lvt l=21n nfin=1
NLAT Q XA XB VSS nmos_lvt l=21n nfin=2
CW_TAIL TAIL VSS {0.15f*wire_scale}
CW_XA XA VSS 0.2f
CW_Q Q XB {0.3f}
.ends samp
"""

STACKS = """.subckt trim OUT BIAS G0 G1 G2 VSS
* STACKS
NA0 U0 BIAS VSS VSS nmos_lvt l=21n nfin=1
NS0 OUT G0 U0 VSS nmos_lvt l=21n nfin=1
NA1 U1 BIAS VSS VSS nmos_lvt l=21n nfin=2
NS1 OUT G1 U1 VSS nmos_lvt l=21n nfin=2
NA2 U2 BIAS VSS VSS nmos_lvt l=21n nfin=4
NS2 OUT G2 U2 VSS nmos_lvt l=21n nfin=4
NLOAD OUT OUT VSS VSS nmos_lvt l=21n nfin=5
CW_U0 U0 VSS {0.15f}
CW_U1 U1 VSS {0.15f}
CW_U2 U2 VSS {0.15f}
CW_OUT OUT VSS 1f
.ends trim
"""
BRANCHES = [["NA0", "NS0"], ["NA1", "NS1"], ["NA2", "NS2"]]
GATES = [("G0", "G1", "G2")]


def test_input_load_keeps_the_listed_devices_and_their_capacitors():
    lines = held_cells.input_load(SAMPLER, "samp", 2, ["NTAIL", "NINP", "NINN", "NRXA"], "samp_held_x2").splitlines()
    assert lines == [".subckt samp_held_x2 INP INN CLK Q VDD VSS",
                     junction.refit("NTAIL TAIL CLK VDD VDD pmos_lvt l=21n nfin=12"),
                     junction.refit("NINP XA INP TAIL VDD pmos_lvt l=21n nfin=6"),
                     junction.refit("NINN XB INN TAIL VDD pmos_lvt l=21n nfin=6"),
                     junction.refit("NRXA XA CLK VSS VSS nmos_lvt l=21n nfin=2"),
                     "CW_TAIL TAIL VSS {2*(0.15f*wire_scale)}",
                     "CW_XA XA VSS {2*(0.2f)}",
                     "CW_Q Q XB {2*(0.3f)}",
                     ".ends samp_held_x2"]


def test_input_load_drops_a_capacitor_on_a_dropped_net():
    text = held_cells.input_load(SAMPLER, "samp", 1, ["NTAIL", "NINP"], "samp_held")
    assert "CW_XA" in text and "CW_Q" not in text and "NLAT" not in text and "NINN" not in text


@pytest.mark.parametrize("kept, factor", [(["NTAIL", "NOPE"], 2), (["NTAIL"], 0), (["NTAIL"], 1.5)])
def test_input_load_refuses_a_missing_device_or_a_bad_factor(kept, factor):
    with pytest.raises(held_cells.HeldError):
        held_cells.input_load(SAMPLER, "samp", factor, kept, "samp_held")


def test_input_load_refuses_a_line_it_cannot_copy():
    with pytest.raises(held_cells.HeldError):
        held_cells.input_load(SAMPLER.replace("CW_XA XA VSS 0.2f", "RX XA VSS 1k"), "samp", 1, ["NTAIL"], "s")
    with pytest.raises(held_cells.HeldError):
        held_cells.input_load(SAMPLER, "other", 1, ["NTAIL"], "s")


def test_branches_merge_into_the_first_with_all_their_fins():
    lines = held_cells.merged_branches(STACKS, "trim", BRANCHES, GATES, "trim_zero").splitlines()
    assert lines == [".subckt trim_zero OUT BIAS G0 G1 G2 VSS",
                     junction.refit("NA0 U0 BIAS VSS VSS nmos_lvt l=21n nfin=7"),
                     junction.refit("NS0 OUT G0 U0 VSS nmos_lvt l=21n nfin=7"),
                     junction.refit("NLOAD OUT OUT VSS VSS nmos_lvt l=21n nfin=5"),
                     "CW_U0 U0 VSS {3*(0.15f)}",
                     "CW_OUT OUT VSS {1f}",
                     ".ends trim_zero"]


def test_branch_order_does_not_matter_for_the_fins():
    reordered = [BRANCHES[2], BRANCHES[0], BRANCHES[1]]
    lines = held_cells.merged_branches(STACKS, "trim", reordered, GATES, "trim_zero").splitlines()
    assert junction.refit("NA2 U2 BIAS VSS VSS nmos_lvt l=21n nfin=7") in lines
    assert junction.refit("NS2 OUT G2 U2 VSS nmos_lvt l=21n nfin=7") in lines
    assert not any(line.startswith(("NA0", "NS1")) for line in lines)


@pytest.mark.parametrize("broken", [
    ("NS1 OUT G1 U1 VSS nmos_lvt", "NS1 OUT G1 U1 VSS pmos_lvt"),     # another model
    ("NA1 U1 BIAS VSS VSS", "NA1 U1 OUT VSS VSS"),                     # another gate
    ("NLOAD OUT OUT VSS", "NLOAD OUT U2 VSS"),                         # branch net used outside
    ("CW_U0 U0 VSS {0.15f}\n", ""),                                    # capacitor without counterpart
])
def test_branches_that_are_not_copies_fail(broken):
    with pytest.raises(held_cells.HeldError):
        held_cells.merged_branches(STACKS.replace(*broken), "trim", BRANCHES, GATES, "trim_zero")


def test_gates_must_be_tied_to_merge():
    with pytest.raises(held_cells.HeldError):
        held_cells.merged_branches(STACKS, "trim", BRANCHES, [], "trim_zero")
    with pytest.raises(held_cells.HeldError):
        held_cells.merged_branches(STACKS, "trim", [["NA0", "NS0"], ["NA1"]], GATES, "trim_zero")
    with pytest.raises(held_cells.HeldError):
        held_cells.merged_branches(STACKS, "trim", [["NA0", "NS0"], ["NA1", "NS9"]], GATES, "trim_zero")


VARACTORS = """.subckt bank X T0 T1 VDD VSS
NV0 T0 X T0 VDD pmos_lvt l=21n nfin=2
NV1 T1 X T1 VDD pmos_lvt l=21n nfin=4
ND VSS X VSS VDD pmos_lvt l=21n nfin=2
NN X X VSS VSS nmos_lvt l=21n nfin=3
CW_X X T1 {0.15f}
.ends bank
"""


def test_tied_ports_merge_the_devices_that_then_share_their_nets():
    lines = held_cells.tied_cell(VARACTORS, "bank", {"T0": "VSS", "T1": "VSS"}, "bank_zero").splitlines()
    assert lines == [".subckt bank_zero X T0 T1 VDD VSS",
                     junction.refit("NV0 VSS X VSS VDD pmos_lvt l=21n nfin=8"),
                     junction.refit("NN X X VSS VSS nmos_lvt l=21n nfin=3"),
                     "CW_X X VSS {0.15f}",
                     ".ends bank_zero"]


def test_a_device_on_another_net_or_model_stays_apart():
    lines = held_cells.tied_cell(VARACTORS, "bank", {"T0": "VSS"}, "bank_zero").splitlines()
    assert junction.refit("NV0 VSS X VSS VDD pmos_lvt l=21n nfin=4") in lines
    assert junction.refit("NV1 T1 X T1 VDD pmos_lvt l=21n nfin=4") in lines
    other = VARACTORS.replace("NV1 T1 X T1 VDD pmos_lvt", "NV1 T1 X T1 VDD pmos_hvt")
    lines = held_cells.tied_cell(other, "bank", {"T0": "VSS", "T1": "VSS"}, "bank_zero").splitlines()
    assert junction.refit("NV0 VSS X VSS VDD pmos_lvt l=21n nfin=4") in lines
    assert junction.refit("NV1 VSS X VSS VDD pmos_hvt l=21n nfin=4") in lines


def test_tying_an_unknown_port_fails():
    with pytest.raises(held_cells.HeldError):
        held_cells.tied_cell(VARACTORS, "bank", {"T7": "VSS"}, "bank_zero")
    with pytest.raises(held_cells.HeldError):
        held_cells.tied_cell(VARACTORS, "vault", {"T0": "VSS"}, "bank_zero")


SHIFTED = STACKS.replace("CW_OUT OUT VSS 1f\n", "CW_OUT OUT VSS 1f\nRS OUT SHIFT {1.5k*rscale}\nCS OUT SHIFT {20f*cscale}\n")


def test_resistors_outside_the_branches_are_copied_as_they_stand():
    lines = held_cells.merged_branches(SHIFTED, "trim", BRANCHES, GATES, "trim_zero").splitlines()
    assert "RS OUT SHIFT {1.5k*rscale}" in lines and "CS OUT SHIFT {20f*cscale}" in lines
    tied = held_cells.tied_cell(SHIFTED, "trim", {"G1": "VSS"}, "trim_tied")
    assert "RS OUT SHIFT {1.5k*rscale}" in tied.splitlines()


def test_a_resistor_on_a_branch_net_or_in_an_input_load_fails():
    with pytest.raises(held_cells.HeldError):
        held_cells.merged_branches(SHIFTED.replace("RS OUT SHIFT", "RS U1 SHIFT"), "trim", BRANCHES, GATES, "t")
    with pytest.raises(held_cells.HeldError):
        held_cells.input_load(SHIFTED, "trim", 2, ["NLOAD"], "t")
