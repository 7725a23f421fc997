import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import interpolator_code  # noqa: E402


def test_known_codes():
    assert interpolator_code.code_bits(0) == ([0] * 32, 0, 0)
    assert interpolator_code.code_bits(5) == ([1] * 5 + [0] * 27, 0, 0)
    assert interpolator_code.code_bits(33) == ([1] * 31 + [0], 1, 0)
    assert interpolator_code.code_bits(64) == ([0] * 32, 1, 1)
    assert interpolator_code.code_bits(100) == ([1] * 28 + [0] * 4, 0, 1)
    assert interpolator_code.code_bits(127) == ([1] + [0] * 31, 0, 1)


def test_one_unit_a_step_and_quadrant_flips_at_zero_weight():
    for code in range(128):
        following = (code + 1) % 128
        before, after = interpolator_code.pins(code), interpolator_code.pins(following)
        assert sum(before[index] != after[index] for index in range(32)) == 1, code
        for bit, pair_units in ((32, lambda c: 32 - interpolator_code.weight(c)),
                                (33, interpolator_code.weight)):
            if before[bit] != after[bit]:
                # the pair that this bit steers carries no current on one side of the step
                assert min(pair_units(code), pair_units(following)) == 0, code


@pytest.mark.parametrize("code", [-1, 128, 2.5, True, "3"])
def test_rejects_bad_codes(code):
    with pytest.raises((interpolator_code.CodeError, TypeError)):
        interpolator_code.code_bits(code)


def test_slice_document_table_matches():
    text = (ROOT / "doc" / "slice.rst").read_text()
    section = text[text.index("Interpolator code"):]
    rows = re.findall(r"^(\d)\s+(\d)\s+(\d)\s+(r|32 − r)\s*$", section, re.M)
    assert len(rows) == 4
    for quadrant, s1, s0, weight in rows:
        for rest in (0, 7, 31):
            code = int(quadrant) * 32 + rest
            bits, got_s0, got_s1 = interpolator_code.code_bits(code)
            assert (got_s1, got_s0) == (int(s1), int(s0))
            assert sum(bits) == (rest if weight == "r" else 32 - rest)
