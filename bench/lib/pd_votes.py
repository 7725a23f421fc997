"""Phase-detector votes of slice words, counted by the RTL loop's own detector in Icarus."""

import numbers
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = (ROOT / "rtl" / "nikso_des2.sv", ROOT / "rtl" / "nikso_encoder.sv",
           ROOT / "rtl" / "nikso_cdr.sv", ROOT / "bench" / "logic" / "pd_votes_tb.sv")
IMAGE = "pd_votes.vvp"
WORDS_FILE = "pd_votes_words.txt"
VOTE_LINE = re.compile(r"votes (\d+) (\d+) (\d+)")
COUNT_LINE = re.compile(r"words (\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\S+\)")
TIMEOUT_S = 600


class VotesError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise VotesError(f"{name} not found on PATH")
    return path


def build(folder):
    """Compile the testbench into folder, once unless a source is newer than the image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    for source in SOURCES:
        if not source.is_file():
            raise VotesError(f"missing source {source}")
    if image.is_file() and all(image.stat().st_mtime >= s.stat().st_mtime for s in SOURCES):
        return image
    command = [tool("iverilog"), "-g2012", "-o", str(image)] + [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not image.is_file():
        raise VotesError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def check_words(words, name):
    words = list(words)
    if not words:
        raise VotesError(f"no {name}")
    for word in words:
        if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word <= 0xFFFF:
            raise VotesError(f"{name} must be 16-bit integers, got {word!r}")
    return [int(word) for word in words]


def words_from_streams(data_even, data_odd, edge_even, edge_odd):
    """CK1G data and edge words from the four slice streams.

    Each stream holds one row of 4 bits (bit i is DE_i, DO_i, EE_i or EO_i) a CK2G cycle.
    Cycles pair up as the 1:2 stage pairs them, the earlier one in bits 0 to 7, and an odd
    last cycle is left out.
    """
    streams = []
    for name, stream in (("DE", data_even), ("DO", data_odd), ("EE", edge_even), ("EO", edge_odd)):
        rows = [list(row) for row in stream]
        for row in rows:
            if len(row) != 4 or any(isinstance(b, bool) or not isinstance(b, numbers.Integral)
                                    or b not in (0, 1) for b in row):
                raise VotesError(f"{name} rows must be four bits of 0 or 1, got {row!r}")
        streams.append(rows)
    if len({len(rows) for rows in streams}) != 1 or len(streams[0]) < 2:
        raise VotesError("the four streams must hold the same number of CK2G cycles, at least two")
    data_words, edge_words = [], []
    for cycle in range(0, len(streams[0]) - 1, 2):
        data = edge = 0
        for half in range(2):
            de, do, ee, eo = (rows[cycle + half] for rows in streams)
            for i in range(4):
                shift = 8 * half + 2 * i
                data |= int(de[i]) << shift | int(do[i]) << (shift + 1)
                edge |= int(eo[i]) << shift | int(ee[i]) << (shift + 1)
        data_words.append(data)
        edge_words.append(edge)
    return data_words, edge_words


def write_words(path, data_words, edge_words):
    lines = [f"{data:04x} {edge:04x}\n" for data, edge in zip(data_words, edge_words)]
    Path(path).write_text("".join(lines))


def parse_votes(text, count):
    """(late, early) of each word from the testbench's output, which must be complete."""
    votes = []
    total = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        match = VOTE_LINE.fullmatch(line)
        if match and total is None:
            index, late, early = (int(group) for group in match.groups())
            if index != len(votes):
                raise VotesError(f"vote line for word {index} where word {len(votes)} was due")
            if late + early > 16:
                raise VotesError(f"word {index} has {late + early} votes, more than its 16 pairs")
            votes.append((late, early))
            continue
        match = COUNT_LINE.fullmatch(line)
        if match and total is None:
            total = int(match.group(1))
            continue
        raise VotesError(f"unexpected testbench output: {line!r}")
    if total is None:
        raise VotesError("testbench output ends without its word count")
    if total != count or len(votes) != count:
        raise VotesError(f"{len(votes)} vote lines and a count of {total} for {count} words")
    return votes


def count_votes(data_words, edge_words, folder):
    """Late and early votes of each word, as a list of (late, early).

    data_words and edge_words are CK1G words as 16-bit integers with bit 0 first in time,
    edge bit j sampling the boundary just ahead of data bit j. Bit 0 of the first word has
    no preceding bit and never votes.
    """
    data_words = check_words(data_words, "data words")
    edge_words = check_words(edge_words, "edge words")
    if len(data_words) != len(edge_words):
        raise VotesError(f"{len(data_words)} data words but {len(edge_words)} edge words")
    image = build(folder)
    words_path = Path(folder) / WORDS_FILE
    write_words(words_path, data_words, edge_words)
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+words={words_path}"],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise VotesError(f"vvp failed with {result.returncode}:\n{result.stdout}{result.stderr}")
    return parse_votes(result.stdout, len(data_words))
