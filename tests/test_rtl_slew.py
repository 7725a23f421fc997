import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import interpolator_code  # noqa: E402
from rtl_tools import CASES, RTL, build, rows, run  # noqa: E402

# 300 ppm at 16 Gb/s is 0.307 codes a word: 16 UI a word and 64 codes a UI
DRIFT = 300e-6 * 16 * 64
EARLY_WORD = (0xAAAA, 0x5555)   # sixteen early votes
LATE_WORD = (0xAAAA, 0xAAAA)    # sixteen late votes


def pin_word(code):
    levels = interpolator_code.pins(code)
    return sum(bit << i for i, bit in enumerate(levels[:32])), levels[32] | levels[33] << 1


CODE_OF = {pin_word(code): code for code in range(128)}


def loads_of(text):
    """(piw, pis) of every CK2G load of the slice, in order."""
    return [(int(f[1], 16), int(f[2])) for f in (line.split() for line in text.splitlines())
            if f[:1] == ["load"]]


def bus_faults(loads):
    """Loads that move more than one unit cell, flip a quadrant bit while its pair carries
    current, or hold no code of the encoder."""
    faults = []
    for index, ((piw, pis), (piw_next, pis_next)) in enumerate(zip(loads, loads[1:])):
        weight, weight_next = bin(piw).count("1"), bin(piw_next).count("1")
        if bin(piw ^ piw_next).count("1") > 1:
            faults.append((index, "cells"))
        # S0 steers pair A, which carries 32 - w cells, and S1 pair B, which carries w
        if (pis ^ pis_next) & 1 and 32 not in (weight, weight_next):
            faults.append((index, "S0"))
        if (pis ^ pis_next) & 2 and 0 not in (weight, weight_next):
            faults.append((index, "S1"))
        if (piw_next, pis_next) not in CODE_OF:
            faults.append((index, "code"))
    return faults


def test_fault_finder_catches_a_two_code_load_across_a_quadrant():
    assert bus_faults([pin_word(30), pin_word(31), pin_word(32), pin_word(33)]) == []
    assert (0, "S0") in bus_faults([pin_word(31), pin_word(33)])
    assert (0, "S1") in bus_faults([pin_word(63), pin_word(65)])
    assert (0, "cells") in bus_faults([pin_word(5), pin_word(7)])
    assert bus_faults([pin_word(5), (0x5, 0)]) == [(0, "cells"), (0, "code")]


# BUS STEPS OF THE LOOP

@pytest.fixture(scope="module")
def words_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bus_words")
    return folder, build(folder, RTL / "nikso_des2.sv", RTL / "nikso_encoder.sv", RTL / "nikso_cdr.sv",
                         CASES / "cdr_words_tb.sv")


def drive(words_image, script):
    """Loop codes after each word, and every load of the slice."""
    folder, image = words_image
    path = folder / f"script_{len(list(folder.iterdir()))}.txt"
    path.write_text("".join(f"{t} {h} {g} {d:04x} {e:04x}\n" for t, h, g, d, e in script))
    text = run(image, f"+script={path}", "+loads=1")
    codes = [int(fields[4]) for fields in rows(text, "word", len(script))]
    reset = next(line.split()[1:] for line in text.splitlines() if line.startswith("reset "))
    return reset, codes, loads_of(text)


def test_reset_bus_is_code_zero(words_image):
    reset, codes, loads = drive(words_image, [(0, 0, 0, *EARLY_WORD)] * 4)
    assert reset == ["0", "0", "0", "00000000"]
    assert codes == [0] * 4 and {CODE_OF[load] for load in loads} == {0}


@pytest.mark.parametrize("vote", ["early", "late"])
def test_two_codes_a_word_step_one_code_a_load_round_every_quadrant(words_image, vote):
    # the integrator climbs to its limit, so the phase moves up to 2.02 codes a word and
    # the bus, at two codes a word, falls behind by a code now and then
    word = EARLY_WORD if vote == "early" else LATE_WORD
    script = [(1, 0, 15, *word)] * 200 + [(0, 0, 15, *word)] * 8
    reset, codes, loads = drive(words_image, script)
    moves = [((b - a + 64) % 128) - 64 for a, b in zip(codes, codes[1:])]
    assert sum(1 for move in moves[:199] if abs(move) == 2) > 50
    assert any(abs(move) == 3 for move in moves) and all(abs(move) <= 3 for move in moves)

    assert bus_faults(loads) == []
    bus = [CODE_OF[load] for load in loads]
    steps = {((b - a + 64) % 128) - 64 for a, b in zip(bus, bus[1:])}
    assert steps <= {0, 1} if vote == "early" else steps <= {0, -1}
    crossings = {(a, b) for a, b in zip(bus, bus[1:]) if a // 32 != b // 32}
    if vote == "early":
        assert {(31, 32), (63, 64), (95, 96), (127, 0)} <= crossings
    else:
        assert {(32, 31), (64, 63), (96, 95), (0, 127)} <= crossings
    # with tracking off the bus settles on the loop's code
    assert bus[-4:] == [codes[-1]] * 4


# CLOSED LOOP

@pytest.fixture(scope="module")
def loop_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bus_loop")
    return build(folder, RTL / "nikso_des2.sv", RTL / "nikso_encoder.sv", RTL / "nikso_cdr.sv",
                 CASES / "cdr_loop_tb.sv")


@pytest.mark.parametrize("drift", [DRIFT, -DRIFT])
def test_loop_at_300_ppm_loads_one_cell_at_a_time(loop_image, drift):
    words = 3000
    text = run(loop_image, f"+drift={drift}", f"+words={words}", "+loads=1",
               "+acquire_gain=8", "+acquire_words=512", "+middle_gain=2", "+middle_words=512",
               "+track_gain=1")
    codes = [int(f[1]) for f in rows(text, "loop", words)]
    loads = loads_of(text)
    assert len(loads) >= 2 * words
    assert bus_faults(loads) == []

    # the loop's code moves two codes in many words and crosses every quadrant boundary
    moves = [((b - a + 64) % 128) - 64 for a, b in zip(codes, codes[1:])]
    assert sum(1 for move in moves if abs(move) == 2) > 100
    bus = [CODE_OF[load] for load in loads]
    crossings = {(a, b) for a, b in zip(bus, bus[1:]) if a // 32 != b // 32}
    assert {(31, 32), (63, 64), (95, 96), (127, 0)} <= crossings or \
        {(32, 31), (64, 63), (96, 95), (0, 127)} <= crossings
