import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import tied_cells  # noqa: E402

SAMPLER = (ROOT / "spice" / "nikso_sampler.sp").read_text()
LOAD = (ROOT / "spice" / "nikso_clkload.sp").read_text()
CELLS = SAMPLER + LOAD


def devices(text, cell):
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S).group(0)
    return {line.split()[0]: line for line in body.splitlines() if line.startswith("N")}


def fins(line):
    return int(re.search(r"nfin=(\d+)", line).group(1))


def test_grounded_trim_pins_merge_the_trim_devices():
    deck, copies = tied_cells.tie_instances("xs a b ck q qb 0 0 0 0 0 0 vdd 0 nikso_sampler\n", CELLS)
    assert deck == "xs a b ck q qb vdd nikso_sampler_tied1\n"
    found = devices(copies, "nikso_sampler_tied1")
    assert found["NVA0"].split()[1:5] == ["0", "XA", "0", "VDD"] and fins(found["NVA0"]) == 64
    assert fins(found["NVB5"]) == 64
    assert not {"NVA1", "NVA4", "NVAD"} & set(found)
    assert found["NCNA"].split()[1:5] == ["OA", "OB", "0", "0"] and fins(found["NCNA"]) == 2
    assert len(found) == 26 - 5
    assert "CW_XA XA 0 {0.15f*wire_scale}" in copies


def test_clock_load_on_one_net_is_one_pair():
    deck, copies = tied_cells.tie_instances("xl ck ck ck vdd 0 nikso_clkload", CELLS)
    assert deck == "xl ck vdd nikso_clkload_tied1"
    found = devices(copies, "nikso_clkload_tied1")
    assert {name: fins(line) for name, line in found.items()} == {"NLP1": 36, "NLN1": 53}


def test_a_pin_tied_to_ground_keeps_its_devices_apart_from_the_clock():
    # FLOP on the clock, BUF grounded: the BUF pair joins neither clock device
    _, copies = tied_cells.tie_instances("xl ck ck 0 vdd 0 nikso_clkload", CELLS)
    found = devices(copies, "nikso_clkload_tied1")
    assert fins(found["NLP1"]) == 34 and fins(found["NLN1"]) == 51
    assert found["NLP3"].split()[1:5] == ["VDD", "0", "VDD", "VDD"] and fins(found["NLP3"]) == 2
    # the other way round
    _, copies = tied_cells.tie_instances("xl ck 0 ck vdd 0 nikso_clkload", CELLS)
    found = devices(copies, "nikso_clkload_tied1")
    assert fins(found["NLP1"]) == 34 and fins(found["NLP2"]) == 2


def test_instances_that_tie_alike_share_a_copy_and_others_get_their_own():
    text = "xa ck ck ck vdd 0 nikso_clkload\nxb ck2 ck2 ck2 vdd 0 nikso_clkload\nxc ck ck 0 vdd 0 nikso_clkload\n"
    deck, copies = tied_cells.tie_instances(text, CELLS)
    assert deck.splitlines() == ["xa ck vdd nikso_clkload_tied1", "xb ck2 vdd nikso_clkload_tied1",
                                 "xc ck vdd nikso_clkload_tied2"]
    assert copies.count(".subckt") == 2


def test_instance_with_nothing_in_parallel_is_left_alone():
    line = "xs a b ck q qb t0 t1 t2 t3 t4 t5 vdd vss nikso_sampler"
    assert tied_cells.tie_instances(line, CELLS) == (line, "")
    other = "xg a b c d e f nikso_gain"
    assert tied_cells.tie_instances(other, CELLS) == (other, "")


def test_missing_cell_or_wrong_pin_count_fails():
    with pytest.raises(tied_cells.TieError, match="do not hold"):
        tied_cells.tie_instances("xl ck ck ck vdd 0 nikso_clkload", SAMPLER)
    with pytest.raises(tied_cells.TieError, match="4 nets for the 5 pins"):
        tied_cells.tie_instances("xl ck ck ck 0 nikso_clkload", CELLS)
    with pytest.raises(tied_cells.TieError, match="nodes of DX"):
        tied_cells.tie_instances("xl ck ck ck vdd 0 nikso_clkload",
                                 LOAD.replace("NLP3 VDD BUF", "DX VDD BUF"))
