import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402


def test_code_bits_known_answers():
    weight, s0, s1 = lane.code_bits(0)
    assert sum(weight) == 0 and (s0, s1) == (0, 0)
    weight, s0, s1 = lane.code_bits(5)
    assert weight[:5] == [1] * 5 and sum(weight) == 5 and (s0, s1) == (0, 0)
    weight, s0, s1 = lane.code_bits(32)
    assert sum(weight) == 32 and (s0, s1) == (1, 0)
    weight, s0, s1 = lane.code_bits(70)
    assert sum(weight) == 6 and (s0, s1) == (1, 1)
    weight, s0, s1 = lane.code_bits(127)
    assert sum(weight) == 1 and (s0, s1) == (0, 1)


def test_every_step_moves_one_cell_and_flips_quadrant_only_at_zero_weight():
    for code in range(128):
        before = lane.code_bits(code)
        after = lane.code_bits((code + 1) % 128)
        moved = sum(a != b for a, b in zip(before[0], after[0]))
        assert moved == 1
        weight = sum(after[0])
        if before[1] != after[1]:
            assert 32 - weight == 0      # pair A carries nothing when its input swaps
        if before[2] != after[2]:
            assert weight == 0           # pair B carries nothing when its input swaps


def test_code_bits_rejects_out_of_range():
    with pytest.raises(lane.LaneError):
        lane.code_bits(128)
    with pytest.raises(lane.LaneError):
        lane.code_bits(-1)


def test_choose_code_lands_on_target_modulo_one_ui():
    # an ideal table: code 0 fires at 10 ps, one code is 125/128 ps
    table = 10e-12 + np.array(lane.TABLE_CODES) * lane.PERIOD / 128
    code, error = lane.choose_code(table, 40e-12)
    assert abs(error) < 0.5 * lane.PERIOD / 128
    assert (10e-12 + code * lane.PERIOD / 128 - 40e-12) % lane.UI == pytest.approx(
        0, abs=1e-12) or abs(((10e-12 + code * lane.PERIOD / 128 - 40e-12 + lane.UI / 2)
                              % lane.UI) - lane.UI / 2) < 1e-12


def test_device_count_follows_the_hierarchy():
    netlist = """.subckt nikso_term PADP PADN CT VSS
R1 PADP CT 50
.ends
.subckt nikso_comp A B
N1 a b c d nmos_lvt
N2 a b c d nmos_lvt
.ends
"""
    text = """.subckt top A
X1 A
+ B nikso_comp
X2 A B nikso_comp
X3 A A A A nikso_term
.ends
"""
    assert lane.count_devices(netlist + text, top="top", rx_text="") == 4
