import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import interpolator_code  # noqa: E402
from rtl_tools import CASES, RTL, build, rows, run  # noqa: E402

# 300 ppm at 16 Gb/s is 0.307 codes a word: 16 UI a word and 64 codes a UI
DRIFT = 300e-6 * 16 * 64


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


# STEPS OF THE LOOP'S CODE

@pytest.fixture(scope="module")
def slew_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slew")
    return folder, build(folder, RTL / "nikso_encoder.sv", RTL / "nikso_slew.sv", CASES / "slew_tb.sv")


def follow(slew_image, targets):
    folder, image = slew_image
    path = folder / f"script_{len(list(folder.iterdir()))}.txt"
    path.write_text("".join(f"{t}\n" for t in targets))
    text = run(image, f"+script={path}")
    assert f"words {len(targets)}" in text.splitlines()
    return loads_of(text)


@pytest.mark.parametrize("start, step", [(29, 5), (34, -5), (61, 5), (66, -5), (93, 5), (98, -5),
                                         (125, 5), (2, -5), (126, 2)])
def test_step_is_followed_one_code_a_load(slew_image, start, step):
    # 40 words settle the bus from reset, 64 codes at most
    loads = follow(slew_image, [start] * 40 + [(start + step) % 128] * 10)
    assert bus_faults(loads) == []
    codes = [CODE_OF[load] for load in loads]
    settled = max(index for index, code in enumerate(codes) if code == start)
    ramp = [(start + k * (1 if step > 0 else -1)) % 128 for k in range(abs(step) + 1)]
    assert codes[settled:settled + len(ramp)] == ramp
    assert set(codes[settled + len(ramp) - 1:]) == {(start + step) % 128}
    assert len(codes) - settled > 10


def test_reset_bus_is_code_zero_and_half_way_goes_down(slew_image):
    codes = [CODE_OF[load] for load in follow(slew_image, [64] * 40)]
    leaving = codes.index(127)
    assert leaving >= 1 and set(codes[:leaving]) == {0}
    assert codes[leaving:leaving + 64] == list(range(127, 63, -1))
    assert set(codes[leaving + 63:]) == {64}


# CLOSED LOOP

@pytest.fixture(scope="module")
def loop_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slew_loop")
    return build(folder, RTL / "nikso_encoder.sv", RTL / "nikso_cdr.sv", RTL / "nikso_slew.sv",
                 CASES / "cdr_loop_tb.sv")


@pytest.mark.parametrize("drift", [DRIFT, -DRIFT])
def test_loop_at_300_ppm_loads_one_cell_at_a_time(loop_image, drift):
    words = 3000
    text = run(loop_image, f"+drift={drift}", f"+words={words}", "+delay=3", "+loads=1",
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
