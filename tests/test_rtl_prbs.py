import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import stimulus  # noqa: E402
from rtl_tools import CASES, RTL, build, rows, run, to_words  # noqa: E402

PATTERNS = {0: stimulus.prbs7, 1: stimulus.prbs31}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs")
    return folder, build(folder, RTL / "nikso_prbs.sv", CASES / "prbs_tb.sv")


def simulate(image, script):
    """(synced, errors, gen_word) after each scripted (check, freeze, prbs31, data_word)."""
    folder, vvp = image
    path = folder / f"script_{len(list(folder.iterdir()))}.txt"
    path.write_text("".join(f"{c} {f} {p} {d:04x}\n" for c, f, p, d in script))
    return [(int(s), int(e), int(g, 16)) for _, s, e, g in rows(run(vvp, f"+script={path}"), "word", len(script))]


def stream(long_pattern, words, offset):
    return to_words(PATTERNS[long_pattern](16 * words + offset)[offset:])


@pytest.mark.parametrize("long_pattern", [0, 1])
def test_generator_matches_the_bench_pattern_bit_for_bit(image, long_pattern):
    result = simulate(image, [(0, 0, long_pattern, 0)] * 300)
    assert [g for _, _, g in result] == stream(long_pattern, 300, 0)
    # one bit reversed in order would differ
    reversed_words = [int(f"{w:016b}"[::-1], 2) for w in stream(long_pattern, 300, 0)]
    assert [g for _, _, g in result] != reversed_words


@pytest.mark.parametrize("long_pattern, offset", [(0, 37), (1, 1000)])
def test_checker_syncs_and_counts_each_injected_error_once(image, long_pattern, offset):
    data = stream(long_pattern, 400, offset)
    flips = {150: 0x0001, 151: 0x8000, 200: 0x0180, 390: 0x4000}
    for word, mask in flips.items():
        data[word] ^= mask
    result = simulate(image, [(1, 0, long_pattern, d) for d in data])
    synced_at = next(k for k, (s, _, _) in enumerate(result) if s)
    # words without a transition match but do not count; PRBS31 has two of them here
    quiet = sum(1 for d in data[:synced_at] if d in (0, 0xFFFF))
    assert quiet == (2 if long_pattern else 0)
    assert 64 + quiet <= synced_at <= 66 + quiet
    assert all(s for s, _, _ in result[synced_at:])
    # each word's errors show in the count one word later
    assert result[150][1] == 0 and result[151][1] == 1 and result[152][1] == 2 and result[201][1] == 4
    assert result[-1][1] == 5


def test_errors_clear_while_check_is_low(image):
    data = stream(0, 200, 3)
    data[120] ^= 0x00F0
    script = [(1, 0, 0, d) for d in data[:150]] + [(0, 0, 0, d) for d in data[150:]]
    result = simulate(image, script)
    assert result[149][1] == 4
    assert result[150] [:2] == (0, 0)


def slipped(long_pattern, words, slip_word):
    """The pattern with one bit dropped at the start of slip_word."""
    bits = PATTERNS[long_pattern](16 * words + 1)
    bits = bits[:16 * slip_word] + bits[16 * slip_word + 1:]
    return to_words(bits[:16 * words])


@pytest.mark.parametrize("long_pattern", [0, 1])
def test_freeze_keeps_a_slipped_stream_in_error(image, long_pattern):
    data = slipped(long_pattern, 400, 200)
    result = simulate(image, [(1, int(k >= 150), long_pattern, d) for k, d in enumerate(data)])
    assert result[199][:2] == (1, 0)
    counts = [e for _, e, _ in result[200:]]
    # about half of the bits are wrong on every word, and the checker never reseeds
    assert counts[-1] > 0.3 * 16 * 200
    assert all(b > a for a, b in zip(counts, counts[16:]))
    assert all(s for s, _, _ in result[150:])


@pytest.mark.parametrize("long_pattern", [0, 1])
def test_without_freeze_a_slip_reseeds_the_checker(image, long_pattern):
    data = slipped(long_pattern, 400, 200)
    result = simulate(image, [(1, 0, long_pattern, d) for d in data])
    assert result[199][:2] == (1, 0)
    lost = next(k for k in range(200, 400) if not result[k][0])
    assert lost <= 204
    found = next(k for k in range(lost, 400) if result[k][0])
    assert found <= lost + 70
    # the errors of the word that dropped sync arrive one word later, and none after that
    assert result[-1][1] == result[lost + 1][1] <= 4 * 16


def test_error_count_saturates(image):
    # once synced, an inverted stream under freeze is wrong on every bit
    data = stream(0, 4300, 0)
    script = [(1, 0, 0, d) for d in data[:100]] + [(1, 1, 0, d ^ 0xFFFF) for d in data[100:]]
    result = simulate(image, script)
    assert result[99][:2] == (1, 0)
    assert result[100 + 4095][1] == 16 * 4095
    assert result[100 + 4096][1] == 0xFFFF and result[-1][1] == 0xFFFF


@pytest.mark.parametrize("long_pattern, level", [(0, 0), (1, 0), (0, 0xFFFF), (1, 0xFFFF)])
def test_a_stuck_line_never_syncs(image, long_pattern, level):
    result = simulate(image, [(1, 0, long_pattern, level)] * 400)
    assert not any(s for s, _, _ in result)
    assert all(e == 0 for _, e, _ in result)


def test_a_stuck_line_with_rare_glitches_never_syncs(image):
    # a lone flipped bit every 40 words has transitions but no pattern behind it
    data = [0x0100 if k % 40 == 39 else 0 for k in range(600)]
    result = simulate(image, [(1, 0, 0, d) for d in data])
    assert not any(s for s, _, _ in result)


@pytest.mark.parametrize("long_pattern", [0, 1])
def test_zero_words_inside_the_pattern_only_delay_sync(image, long_pattern):
    # an all-zero word that the pattern itself predicts neither counts nor resets
    data = stream(long_pattern, 200, 500)
    result = simulate(image, [(1, 0, long_pattern, d) for d in data])
    synced_at = next(k for k, (s, _, _) in enumerate(result) if s)
    quiet = sum(1 for d in data[:synced_at] if d in (0, 0xFFFF))
    assert quiet == (1 if long_pattern else 0)
    assert 64 + quiet <= synced_at <= 66 + quiet
