import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import pd_votes  # noqa: E402
import stimulus  # noqa: E402
from rtl_tools import CASES, tool  # noqa: E402

# data, edge, (late, early): bit 0 of the first word has no preceding bit
KNOWN = [
    (0xAAAA, 0x5555, (0, 15)),   # every edge sample takes the earlier bit
    (0xAAAA, 0xAAAA, (16, 0)),   # every edge sample takes the later bit
    (0x0006, 0x000E, (2, 1)),    # bits 0 and 1 late, bit 3 early
    (0x0000, 0x0000, (0, 0)),    # no transition
    (0xFF00, 0x1234, (0, 1)),    # one rising edge, sampled early
    (0x00FF, 0x0000, (1, 0)),    # one falling edge, sampled late
]


def test_known_words_give_known_counts(tmp_path):
    data, edges, expected = zip(*KNOWN)
    assert pd_votes.count_votes(data, edges, tmp_path) == list(expected)


def lane_words(count, late):
    """PRBS7 words with the edge samples a quarter UI past (late) or before (early) each crossing."""
    bits = stimulus.prbs7(16 * count + 1)
    data, edges, transitions = [], [], []
    for k in range(count):
        word = bits[16 * k + 1:16 * k + 17]
        preceding = bits[16 * k:16 * k + 16]
        edge = word if late else preceding
        data.append(sum(b << j for j, b in enumerate(word)))
        edges.append(sum(b << j for j, b in enumerate(edge)))
        transitions.append(sum(a != b for a, b in zip(word, preceding)) - (k == 0 and word[0] != preceding[0]))
    return data, edges, transitions


@pytest.mark.parametrize("late", [True, False])
def test_stepped_clock_votes_one_way(tmp_path, late):
    data, edges, transitions = lane_words(24, late)
    votes = pd_votes.count_votes(data, edges, tmp_path)
    expected = [(t, 0) if late else (0, t) for t in transitions]
    assert votes == expected
    assert sum(transitions) > 150


def test_build_happens_once_a_folder(tmp_path):
    pd_votes.count_votes([0xAAAA], [0x5555], tmp_path)
    image = tmp_path / pd_votes.IMAGE
    stamp = image.stat().st_mtime_ns
    assert pd_votes.count_votes([0xAAAA, 0xAAAA], [0x5555, 0xAAAA], tmp_path) == [(0, 15), (16, 0)]
    assert image.stat().st_mtime_ns == stamp


@pytest.mark.parametrize("name, flag", [("pd_votes_fields.txt", []), ("pd_votes_fields_binary.txt", ["+binary"])])
def test_slice_stream_fields_read_through_the_1_to_2_stage(tmp_path, name, flag):
    image = pd_votes.build(tmp_path)
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+words={CASES / name}"] + flag,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert pd_votes.parse_votes(result.stdout, len(KNOWN)) == [k[2] for k in KNOWN]


def test_words_from_streams_pair_ck2g_cycles():
    streams = {name: [] for name in ("de", "do", "ee", "eo")}
    for line in (CASES / "pd_votes_fields.txt").read_text().splitlines()[1:]:
        fields = [int(field, 16) for field in line.split()]
        for half in range(2):
            for name, value in zip(("de", "do", "ee", "eo"), fields):
                streams[name].append([(value >> (4 * half + i)) & 1 for i in range(4)])
    data, edges = pd_votes.words_from_streams(streams["de"], streams["do"], streams["ee"], streams["eo"])
    assert (data, edges) == ([k[0] for k in KNOWN], [k[1] for k in KNOWN])
    # an odd last cycle is left out
    odd = {name: rows + [[1, 0, 1, 0]] for name, rows in streams.items()}
    assert pd_votes.words_from_streams(odd["de"], odd["do"], odd["ee"], odd["eo"])[0] == data


@pytest.mark.parametrize("rows", [[[0, 1, 0]] * 2, [[0, 1, 0, 2]] * 2, [[0, 1, 0, 1]]])
def test_words_from_streams_rejects_bad_rows(rows):
    good = [[0, 1, 0, 1]] * len(rows)
    with pytest.raises(pd_votes.VotesError):
        pd_votes.words_from_streams(rows, good, good, good)


def test_bad_line_stops_the_testbench(tmp_path):
    image = pd_votes.build(tmp_path)
    words = tmp_path / "bad.txt"
    words.write_text("aaaa 5555\n12 34 56\n")
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+words={words}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_garbled_output_raises():
    text = (CASES / "pd_votes_garbled.txt").read_text()
    with pytest.raises(pd_votes.VotesError):
        pd_votes.parse_votes(text, 4)
    clean = "".join(line for line in text.splitlines(True) if line.startswith(("votes", "words")))
    assert pd_votes.parse_votes(clean, 4) == [(0, 15), (16, 0), (2, 1), (0, 0)]


@pytest.mark.parametrize("text, count", [
    ("votes 0 0 15\nvotes 1 16 0\n", 2),              # no word count
    ("votes 0 0 15\nwords 2\n", 2),                   # a word missing
    ("votes 0 0 15\nvotes 2 16 0\nwords 2\n", 2),     # an index skipped
    ("votes 0 9 9\nwords 1\n", 1),                    # more votes than pairs
    ("votes 0 0 15\nwords 1\nvotes 1 0 1\n", 1),      # a vote after the count
    ("", 1),
])
def test_incomplete_output_raises(text, count):
    with pytest.raises(pd_votes.VotesError):
        pd_votes.parse_votes(text, count)


def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pd_votes.VotesError, match="iverilog"):
        pd_votes.count_votes([0xAAAA], [0x5555], tmp_path / "run")


@pytest.mark.parametrize("data, edges", [([], []), ([0x10000], [0]), ([1, 2], [1]), ([True], [0]), ([1.5], [0])])
def test_bad_words_raise(tmp_path, data, edges):
    with pytest.raises(pd_votes.VotesError):
        pd_votes.count_votes(data, edges, tmp_path)
