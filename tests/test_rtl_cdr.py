import random
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import stimulus  # noqa: E402
from rtl_tools import CASES, RTL, build, rows, run  # noqa: E402

LIMIT = 1049
PERIOD = 128 * 1024


def popcount(value):
    return bin(value).count("1")


def pattern_words(count, clock, offset=0):
    """Data and edge words of PRBS7 with the clock "late" (edge sample takes the later bit),
    "early" (the earlier bit) or "mixed" (alternating by transition)."""
    bits = stimulus.prbs7(16 * count + offset + 1)[offset:]
    words = []
    for k in range(count):
        data = bits[16 * k + 1:16 * k + 17]
        preceding = bits[16 * k:16 * k + 16]
        if clock == "late":
            edges = data
        elif clock == "early":
            edges = preceding
        else:
            edges = [d if j % 2 else p for j, (d, p) in enumerate(zip(data, preceding))]
        words.append((sum(b << j for j, b in enumerate(data)), sum(b << j for j, b in enumerate(edges))))
    return words


def reference(script):
    """Word-by-word registers of the loop: votes, transition flag, code and integrator."""
    phase = frequency = average = previous = valid = 0
    out = []
    for track, hold, gain, data, edge in script:
        preceding = ((data << 1) | previous) & 0xFFFF
        moved = (preceding ^ data) & (0xFFFF if valid else 0xFFFE)
        late = popcount(moved & ~(edge ^ data) & 0xFFFF)
        early = popcount(moved & ~(edge ^ preceding) & 0xFFFF)
        sign = (early > late) - (late > early)
        if track:
            phase = (phase + frequency + (0 if hold else 1024 * sign)) % PERIOD
            # average of the integrator in 1/256 units over about 64 words with transitions
            if hold:
                frequency = (average + 128) >> 8
            else:
                if moved:
                    average += (frequency * 256 - average) >> 6
                frequency = max(-LIMIT, min(LIMIT, frequency + gain * sign))
        previous, valid = data >> 15, 1
        out.append((late, early, int(moved != 0), phase >> 10, frequency))
    return out


@pytest.fixture(scope="module")
def words_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cdr_words")
    return folder, build(folder, RTL / "nikso_des2.sv", RTL / "nikso_encoder.sv", RTL / "nikso_cdr.sv",
                         CASES / "cdr_words_tb.sv")


def simulate(words_image, script):
    folder, image = words_image
    path = folder / f"script_{len(list(folder.iterdir()))}.txt"
    path.write_text("".join(f"{t} {h} {g} {d:04x} {e:04x}\n" for t, h, g, d, e in script))
    result = []
    for fields in rows(run(image, f"+script={path}"), "word", len(script)):
        late, early, moved, code, frequency = (int(field) for field in fields[1:6])
        result.append((late, early, moved, code, frequency))
    return result


def test_late_words_vote_late_and_step_the_code_down(words_image):
    words = pattern_words(20, "late")
    result = simulate(words_image, [(1, 0, 0, d, e) for d, e in words])
    for k, ((data, _), (late, early, moved, code, frequency)) in enumerate(zip(words, result)):
        transitions = popcount((data ^ (data << 1 | (words[k - 1][0] >> 15 if k else data & 1))) & 0xFFFF)
        assert (late, early, moved) == (transitions, 0, 1)
        assert code == (-1 - k) % 128 and frequency == 0
    assert sum(r[0] for r in result) > 100


def test_early_words_vote_early_and_step_the_code_up(words_image):
    words = pattern_words(20, "early", offset=5)
    result = simulate(words_image, [(1, 0, 0, d, e) for d, e in words])
    assert all(late == 0 and early > 0 for late, early, *_ in result)
    assert [r[3] for r in result] == list(range(1, 21))


def test_integrator_steps_by_its_gain_and_stops_at_1000_ppm(words_image):
    early = pattern_words(100, "early")
    late = pattern_words(200, "late")
    script = [(1, 0, 15, d, e) for d, e in early] + [(1, 0, 15, d, e) for d, e in late]
    result = simulate(words_image, script)
    assert [r[4] for r in result[:5]] == [15, 30, 45, 60, 75]
    assert result[99][4] == LIMIT and result[-1][4] == -LIMIT
    assert result == reference(script)


EARLY_WORD = (0xAAAA, 0x5555)   # sixteen early votes, last bit high
TIE_WORD = (0xFFF9, 0xFFF5)     # bit 1 votes late and bit 3 early


def test_hold_keeps_turning_at_the_held_frequency(words_image):
    script = ([(1, 0, 15, *EARLY_WORD)] * 4 + [(1, 0, 15, *TIE_WORD)] * 400
              + [(1, 1, 15, *EARLY_WORD)] * 100)
    result = simulate(words_image, script)
    assert [r[4] for r in result[:4]] == [15, 30, 45, 60]
    assert all(r[4] == 60 for r in result[3:])
    assert all(r[:2] == (1, 1) for r in result[4:404])
    # four proportional steps while the integrator rose, then only the integrator
    assert result[403][3] == (4 * 1024 + 15 + 30 + 45 + 60 * 400) >> 10
    assert result[-1][3] == (4 * 1024 + 15 + 30 + 45 + 60 * 500) >> 10
    assert all(r[1] == 16 for r in result[404:])
    assert result == reference(script)


def test_hold_loads_the_average_of_a_swinging_integrator(words_image):
    late_word = (0xAAAA, 0xAAAA)
    script = [(1, 0, 8, *EARLY_WORD), (1, 0, 8, *late_word)] * 100 + [(1, 1, 8, *TIE_WORD)] * 20
    result = simulate(words_image, script)
    assert {r[4] for r in result[100:200]} == {0, 8}
    assert all(r[4] == 4 for r in result[200:])
    assert result == reference(script)


def test_track_low_moves_nothing(words_image):
    early = pattern_words(30, "early")
    script = [(1, 0, 15, d, e) for d, e in early[:10]] + [(0, 0, 15, d, e) for d, e in early[10:]]
    result = simulate(words_image, script)
    assert all(r[3:] == result[9][3:] for r in result[10:])
    assert all(r[1] > 0 for r in result[10:])


def test_equal_votes_hold_the_code(words_image):
    # transitions at bits 1 and 3: bit 1 votes late, bit 3 early
    script = [(1, 0, 15, *TIE_WORD)] * 5
    result = simulate(words_image, script)
    assert all(r[:5] == (1, 1, 1, 0, 0) for r in result)


def test_random_words_match_the_reference_model(words_image):
    generator = random.Random(8)
    script = []
    for _ in range(1500):
        script.append((int(generator.random() < 0.9), int(generator.random() < 0.2), generator.randrange(16),
                       generator.randrange(1 << 16), generator.randrange(1 << 16)))
    # runs of one-sided words drive the integrator towards its limits
    for clock, gain in (("early", 15), ("late", 13)):
        script += [(1, 0, gain, d, e) for d, e in pattern_words(150, clock, generator.randrange(127))]
    assert simulate(words_image, script) == reference(script)


# CLOSED LOOP
# 300 ppm at 16 Gb/s is 0.307 codes a word: 16 UI a word and 64 codes a UI
DRIFT = 300e-6 * 16 * 64


@pytest.fixture(scope="module")
def loop_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cdr_loop")
    return build(folder, RTL / "nikso_des2.sv", RTL / "nikso_encoder.sv", RTL / "nikso_cdr.sv",
                 CASES / "cdr_loop_tb.sv")


@pytest.mark.parametrize("drift, start", [(DRIFT, 20.0), (-DRIFT, -10.0)])
def test_loop_tracks_300_ppm_through_the_slice(loop_image, drift, start):
    words = 4000
    text = run(loop_image, f"+drift={drift}", f"+start={start}", f"+words={words}",
               "+acquire_gain=8", "+acquire_words=512", "+middle_gain=2", "+middle_words=512",
               "+track_gain=1")
    fields = rows(text, "loop", words)
    frequency = np.array([int(f[2]) for f in fields])
    error = np.array([float(f[3]) for f in fields])
    target = drift * 1024
    assert abs(target) == pytest.approx(314.6, abs=0.1)

    # integrator within 10% after a few hundred words, then settled near 314
    assert (np.abs(frequency[600:] - target) <= 0.1 * abs(target)).all()
    assert abs(frequency[2048:].mean() - target) < 1.5
    assert (np.abs(frequency[2048:] - target) <= 6).all()
    # edge samples stay within a few codes of the crossing
    assert (np.abs(error[100:]) <= 4.5).all()


def test_loop_without_integrator_lags(loop_image):
    words = 1500
    text = run(loop_image, f"+drift={DRIFT}", f"+words={words}", "+acquire_gain=0", "+acquire_words=0",
               "+track_gain=0")
    fields = rows(text, "loop", words)
    assert all(int(f[2]) == 0 for f in fields)
    # the proportional path alone follows 0.307 codes a word with a dither of a few codes
    error = np.array([float(f[3]) for f in fields])
    assert (np.abs(error[100:]) <= 5).all()


@pytest.mark.parametrize("drift, start", [(DRIFT, 61.0), (-DRIFT, 7.0)])
def test_idle_holds_the_average_frequency_and_relocks_on_the_same_bit(loop_image, drift, start):
    idle_from, idle_words, words = 4096, 10000, 4096 + 10000 + 200
    text = run(loop_image, f"+drift={drift}", f"+start={start}", f"+words={words}",
               "+acquire_gain=8", "+acquire_words=512", "+middle_gain=2", "+middle_words=512",
               "+track_gain=1", f"+idle_from={idle_from}", f"+idle_words={idle_words}")
    fields = rows(text, "loop", words)
    frequency = np.array([int(f[2]) for f in fields])
    error = np.array([float(f[3]) for f in fields])
    target = drift * 1024
    held = frequency[idle_from + 8:idle_from + idle_words]
    assert (held == held[0]).all()
    # 2 ppm is 2.1 units; 10 us at 16 Gb/s is 10000 words
    assert abs(held[0] - target) <= 2e-6 * 16 * 64 * 1024
    assert abs(error[idle_from + idle_words - 1]) <= 0.32 * 64
    assert (np.abs(error[idle_from + idle_words + 32:]) <= 4.5).all()
