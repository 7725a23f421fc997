import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import model_run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "relock"
OFFSET = 37
FIRST_WORD = 1000
TRACKING = 200
LINE_IDLE = 14
HOLD = 800
AFTER = 400
# 300 ppm at 16 UI a word and 64 codes a UI
CODES_PER_WORD = -300e-6 * 16 * 64
LINEAR_TABLE = [[code * 125e-12 / 128, 0.0, 0.0, 0.0] for code in range(128)]


def packed(bits):
    return int(np.sum(np.asarray(bits) << np.arange(16)))


def trace_rows(slip=0, codes_per_word=CODES_PER_WORD, flips=(), changes=()):
    """Words of a lane that tracks, idles and returns, as rows of the model's word trace.

    slip shifts the pattern after the idle by that many bits, flips lists (row, bit) to
    invert, and changes lists (row, column, value) to set.
    """
    rows = []
    total = TRACKING + LINE_IDLE + HOLD + AFTER
    phase = 64.0
    for row in range(total):
        word = FIRST_WORD + row
        idle = TRACKING <= row < TRACKING + LINE_IDLE + HOLD
        hold = TRACKING + LINE_IDLE <= row < TRACKING + LINE_IDLE + HOLD
        state = 6 if hold else 5
        if idle:
            data = 0xFFFF
        else:
            shift = slip if row >= TRACKING else 0
            data = packed(model_run.expected_bits(OFFSET + shift, [word])[0])
        values = {"word": word, "time_ns": 1000.0 + row, "state": state, "hold": int(hold),
                  "code": int(np.floor(phase)) % 128, "frequency": -315, "trimc": 1, "trim_de": 0,
                  "trim_do": -1, "trim_ee": 0, "trim_eo": -1, "hyst": 2, "data": data}
        rows.append(values)
        phase += codes_per_word
    for row, bit in flips:
        rows[row]["data"] ^= 1 << bit
    for row, column, value in changes:
        rows[row][column] = value
    return rows


def write_trace(path, rows):
    lines = ["# " + " ".join(model_run.WORD_TRACE_COLUMNS)]
    for values in rows:
        lines.append(" ".join(str(values[name]) for name in model_run.WORD_TRACE_COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return path


def trace(tmp_path, **options):
    return model_run.read_word_trace(write_trace(tmp_path / "words.txt", trace_rows(**options)))


RETURN = TRACKING + LINE_IDLE + HOLD


def test_clean_return_has_no_error_and_counts_from_word_64(tmp_path):
    errors, words, before = model_run.relock_errors(trace(tmp_path))
    assert errors == 0 and before == 0
    assert words == AFTER - 64


def test_errors_after_word_64_count_once_each(tmp_path):
    flips = [(RETURN + 64, 0), (RETURN + 100, 5), (RETURN + 100, 6)]
    assert model_run.relock_errors(trace(tmp_path, flips=flips)) == (3, AFTER - 64, 0)


def test_errors_in_the_first_64_words_are_not_counted(tmp_path):
    flips = [(RETURN + 1, 3), (RETURN + 63, 15)]
    assert model_run.relock_errors(trace(tmp_path, flips=flips))[0] == 0


@pytest.mark.parametrize("slip", [1, -1, 16])
def test_a_slip_during_the_idle_counts_as_errors(tmp_path, slip):
    errors, words, _ = model_run.relock_errors(trace(tmp_path, slip=slip))
    # a shifted PRBS7 differs in about half its bits
    assert 0.4 * 16 * words < errors < 0.6 * 16 * words


def test_errors_before_the_idle_show_beside_the_alignment(tmp_path):
    # the alignment stays the one with the fewest errors, so the words after the idle match it
    assert model_run.relock_errors(trace(tmp_path, flips=[(10, 2), (90, 7)])) == (0, AFTER - 64, 2)


def test_trace_that_starts_too_close_to_the_hold_fails(tmp_path):
    rows = trace_rows()[100:]
    for number, values in enumerate(rows):
        values["word"] = FIRST_WORD + number
    with pytest.raises(model_run.ModelRunError, match="starts"):
        model_run.relock_errors(model_run.read_word_trace(write_trace(tmp_path / "words.txt", rows)))


def test_held_codes_unchanged_through_the_idle(tmp_path):
    assert model_run.held_code_changes(trace(tmp_path)) == 0


def test_integrator_load_on_the_first_held_word_is_no_change(tmp_path):
    start = TRACKING + LINE_IDLE
    rows = trace_rows(changes=[(row, "frequency", -314) for row in range(start + 1)])
    assert model_run.held_code_changes(model_run.read_word_trace(write_trace(tmp_path / "w.txt", rows))) == 0


@pytest.mark.parametrize("column, value", [("frequency", -316), ("trimc", 2), ("trim_eo", 0), ("hyst", 1)])
def test_a_code_that_moves_in_the_idle_counts_twice(tmp_path, column, value):
    # a code that moves and comes back changes twice
    row = TRACKING + LINE_IDLE + HOLD // 2
    assert model_run.held_code_changes(trace(tmp_path, changes=[(row, column, value)])) == 2


def test_offset_code_that_moves_as_the_hold_starts_counts(tmp_path):
    start = TRACKING + LINE_IDLE
    rows = trace_rows(changes=[(row, "trim_de", 3) for row in range(start, len(trace_rows()))])
    assert model_run.held_code_changes(model_run.read_word_trace(write_trace(tmp_path / "w.txt", rows))) == 1


def test_held_frequency_known_answer(tmp_path):
    assert model_run.held_frequency_ppm(trace(tmp_path), LINEAR_TABLE) == pytest.approx(300.0, abs=0.1)


def test_held_frequency_sign_and_scale(tmp_path):
    turned_back = model_run.held_frequency_ppm(trace(tmp_path, codes_per_word=-CODES_PER_WORD), LINEAR_TABLE)
    assert turned_back == pytest.approx(-300.0, abs=0.1)
    doubled = model_run.held_frequency_ppm(trace(tmp_path, codes_per_word=2 * CODES_PER_WORD), LINEAR_TABLE)
    assert doubled == pytest.approx(600.0, abs=0.2)


def test_held_frequency_through_a_table_that_wraps_inside_the_turn(tmp_path):
    shifted = [[(80e-12 + code * 125e-12 / 128) % 125e-12, 0.0, 0.0, 0.0] for code in range(128)]
    assert model_run.held_frequency_ppm(trace(tmp_path), shifted) == pytest.approx(300.0, abs=0.1)


def test_trace_without_a_hold_fails(tmp_path):
    rows = trace_rows(changes=[(row, "hold", 0) for row in range(len(trace_rows()))])
    path = write_trace(tmp_path / "w.txt", rows)
    for measure in (model_run.relock_errors, model_run.held_code_changes):
        with pytest.raises(model_run.RelockError, match="hold"):
            measure(model_run.read_word_trace(path))


def test_data_that_never_returns_fails(tmp_path):
    rows = trace_rows(changes=[(row, "data", 0xFFFF) for row in range(RETURN, len(trace_rows()))])
    with pytest.raises(model_run.RelockError, match="returned"):
        model_run.relock_errors(model_run.read_word_trace(write_trace(tmp_path / "w.txt", rows)))


@pytest.mark.parametrize("name, message", [
    ("fields.txt", "fields"), ("text.txt", "numeric"), ("gap.txt", "consecutive"), ("wide.txt", "16 bits"),
])
def test_garbled_trace_fails(name, message):
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.read_word_trace(CASES / name)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(model_run.ModelRunError, match="no word trace"):
        model_run.read_word_trace(tmp_path / "words.txt")
