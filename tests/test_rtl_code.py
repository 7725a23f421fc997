import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import interpolator_code  # noqa: E402
from rtl_tools import CASES, RTL, build, rows, run  # noqa: E402

# data 1010... with every edge sample taking the earlier bit (early) or the later bit (late)
EARLY = "1 0 0 aaaa 5555\n"
LATE = "1 0 0 aaaa aaaa\n"
UP_WORDS = 140
DOWN_WORDS = 280


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl_code")
    image = build(folder, RTL / "nikso_des2.sv", RTL / "nikso_encoder.sv", RTL / "nikso_cdr.sv",
                  CASES / "cdr_words_tb.sv")
    script = folder / "script.txt"
    script.write_text(EARLY * UP_WORDS + LATE * DOWN_WORDS)
    text = run(image, f"+script={script}")
    reset = next(line.split()[1:] for line in text.splitlines() if line.startswith("reset "))
    states = [(0, int(reset[3], 16), int(reset[2]))]
    found = rows(text, "word", UP_WORDS + DOWN_WORDS)
    # the bus register takes a word's second code on the loop's next edge, a word after its code
    for fields, later in zip(found, found[1:]):
        states.append((int(fields[4]), int(later[7], 16), int(later[6])))
    return states


def pins_of(piw, pis):
    return [(piw >> index) & 1 for index in range(32)] + [pis & 1, pis >> 1]


def test_reset_is_code_zero(sweep):
    assert sweep[0] == (0, 0, 0)


def test_code_walks_up_then_down_across_the_wrap(sweep):
    codes = [code for code, _, _ in sweep]
    assert codes[UP_WORDS] == UP_WORDS % 128
    for before, after in zip(codes[:UP_WORDS], codes[1:UP_WORDS + 1]):
        assert after == (before + 1) % 128
    for before, after in zip(codes[UP_WORDS:-1], codes[UP_WORDS + 1:]):
        assert after == (before - 1) % 128
    assert set(codes[:UP_WORDS + 1]) == set(range(128))
    assert set(codes[UP_WORDS:]) == set(range(128))


def test_encoder_matches_python_mapping_for_every_code(sweep):
    seen = {}
    for code, piw, pis in sweep:
        assert pins_of(piw, pis) == interpolator_code.pins(code), code
        seen[code] = (piw, pis)
    assert len(seen) == 128
    assert seen[33] == (0x7FFFFFFF, 0b01)
    assert seen[100] == (0x0FFFFFFF, 0b10)


def test_one_cell_a_step_and_quadrant_bits_flip_at_zero_weight(sweep):
    for (code, piw, pis), (following, piw_next, pis_next) in zip(sweep, sweep[1:]):
        assert bin(piw ^ piw_next).count("1") == 1, (code, following)
        weight, weight_next = bin(piw).count("1"), bin(piw_next).count("1")
        if (pis ^ pis_next) & 1:
            # S0 steers pair A, which carries 32 - w cells
            assert 32 in (weight, weight_next), (code, following)
        if (pis ^ pis_next) & 2:
            # S1 steers pair B, which carries w cells
            assert 0 in (weight, weight_next), (code, following)
    flips = sum(1 for a, b in zip(sweep, sweep[1:]) if a[2] != b[2])
    crossings = sum(1 for a, b in zip(sweep, sweep[1:]) if a[0] // 32 != b[0] // 32)
    assert flips == crossings == 13
