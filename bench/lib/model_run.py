"""Build and run the Verilator model bench, and read the figures that it prints."""

import hashlib
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL_FILES = [
    "model/nikso_model_pkg.sv",
    "model/nikso_frontend.sv",
    "model/nikso_sampler.sv",
    "model/nikso_picode.sv",
    "model/nikso_pi.sv",
    "model/nikso_clkbuf.sv",
    "model/nikso_div4.sv",
    "model/nikso_deser.sv",
    "model/nikso_rx_model.sv",
]
BENCH_FILES = ["bench/sv/model_top.sv", "bench/sv/cpu_clock.cpp"]
BINARY = "model_top"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"%Error|%Fatal|%Warning|Assertion failed|\$stop|Aborting", re.IGNORECASE)


class ModelRunError(RuntimeError):
    pass


class RelockError(ModelRunError):
    """The lane did not idle and return as the relock run needs, so nothing can be compared."""


def logic_files():
    rtl = ROOT / "rtl"
    if not (rtl / "nikso_logic.sv").exists():
        raise ModelRunError("no rtl/nikso_logic.sv")
    return sorted(str(path) for path in rtl.glob("*.sv"))


def build(folder, jobs=2):
    """Verilate the bench into folder, again only when a source or the command has changed."""
    folder = Path(folder).resolve()
    binary = folder / BINARY
    sources = [str(ROOT / name) for name in MODEL_FILES] + logic_files() + [str(ROOT / name) for name in BENCH_FILES]
    command = ["verilator", "--binary", "--timing", "--assert", "-O3", "-j", str(min(int(jobs), 2)),
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2",
               "--Mdir", str(folder), "-o", BINARY, "--top-module", "model_top"] + sources
    digest = hashlib.sha256(" ".join(command).encode())
    for name in sources:
        digest.update(Path(name).read_bytes())
    stamp = folder / "sources.sha256"
    if binary.exists() and stamp.exists() and stamp.read_text() == digest.hexdigest():
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    if stamp.exists():
        stamp.unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise ModelRunError(f"verilator failed:\n{result.stdout[-4000:]}\n{result.stderr[-4000:]}")
    stamp.write_text(digest.hexdigest())
    return binary


def plusarg_list(plusargs):
    items = []
    for name, value in plusargs.items():
        if value is True:
            items.append(f"+{name}")
        elif value is False or value is None:
            continue
        else:
            items.append(f"+{name}={value}")
    return items


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if FAILURE.search(line):
            raise ModelRunError(f"model run reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ModelRunError(f"unparsed figure line: {line.strip()}") from error
        if not math.isfinite(value):
            raise ModelRunError(f"figure is not finite: {line.strip()}")
        figures[match.group(1)] = value
    if "simulated_ns" not in figures or "cpu_seconds" not in figures:
        raise ModelRunError("model run printed no simulated_ns and cpu_seconds figures")
    return figures


def run(folder, plusargs, timeout=None):
    """Run the built bench with plusargs (a dict, True for a bare flag) and return its figures."""
    binary = Path(folder).resolve() / BINARY
    if not binary.exists():
        raise ModelRunError(f"no model binary in {folder}, build it first")
    result = subprocess.run([str(binary)] + plusarg_list(plusargs), capture_output=True, text=True,
                            timeout=timeout, cwd=str(folder))
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ModelRunError(f"model run exited with {result.returncode}:\n{output[-3000:]}")
    return parse_figures(output)


def case_files(folder, rate="16g", half=False):
    """The plusargs that point the model at one run folder of parameter files, with the 8 Gb/s
    pulse and the half-speed table for a run that switches to half speed."""
    folder = Path(folder).resolve()
    files = {"params": folder / "params.txt", "pulse": folder / f"pulse_{rate}.txt",
             "pi_table": folder / "pi_table.txt"}
    if half:
        files.update(pulse_8g=folder / "pulse_8g.txt", pi_table_half=folder / "pi_table_half.txt")
    return files


def read_pi_table(path):
    """Firing times (s) of DE, DO, EE and EO for each code, from a pi_table.txt."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 5:
            raise ModelRunError(f"{path} line {number} is not 'code t_de t_do t_ee t_eo'")
        rows[int(text[0])] = [float(value) for value in text[1:]]
    if sorted(rows) != list(range(128)):
        raise ModelRunError(f"{path} does not hold codes 0 to 127 once each")
    return [rows[code] for code in range(128)]


def code_for_phase(table, target, unit_interval, aperture=0.0):
    """Code whose DE sample (its firing less half the aperture) lands nearest target modulo one UI."""
    def error(code):
        phase = table[code][0] - aperture / 2 - target
        return abs((phase + unit_interval / 2) % unit_interval - unit_interval / 2)
    return min(range(128), key=error)


def eye(folder, params_folder, bits, data_start_ns, unit_interval=62.5e-12, first_bit=32, rate="16g",
        last_bit=None, **plusargs):
    """The model's eye at the sampler inputs for a bit list launched at data_start_ns.

    Runs the bench in eye mode with the given codes (hyst, trimc, ...) and folds the
    written sampler input with measure.eye over bits first_bit to last_bit (default the
    last but ten). Returns the eye dictionary with the delay from launch to the sampler
    inputs and the model run's CPU seconds added.
    """
    import numpy as np
    import measure
    folder = Path(folder)
    bits = [int(bit) for bit in bits]
    if len(bits) < first_bit + 64:
        raise ModelRunError("eye needs at least first_bit + 64 bits")
    (folder / "eye_bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    options = case_files(params_folder, rate)
    options.update(plusargs)
    options.update({"eye_out": "eye.txt", "eye_bits": "eye_bits.txt", "data_start": data_start_ns})
    figures = run(folder, options)
    data = np.loadtxt(folder / "eye.txt", ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise ModelRunError(f"{folder / 'eye.txt'} holds too few samples")
    start = data_start_ns * 1e-9
    delay = measure.find_delay(data[:, 0], data[:, 1], np.array(bits[:64]), unit_interval, start, 1.5e-9)
    result = measure.eye(data[:, 0], data[:, 1], np.array(bits), unit_interval, start + delay, first_bit,
                         len(bits) - 10 if last_bit is None else last_bit)
    result["delay"] = delay
    result["cpu_seconds"] = figures["cpu_seconds"]
    return result


# RELOCK AFTER AN IDLE
# The word trace holds one line a CK1G word (model_top +word_trace): the word number, time in
# ns, sequencer state, the loop's hold, interpolator code, integrator, the six offset and
# hysteresis codes, and the 16 data bits with bit 0 first in time.

WORD_TRACE_COLUMNS = ("word", "time_ns", "state", "hold", "code", "frequency", "trimc", "trim_de",
                      "trim_do", "trim_ee", "trim_eo", "hyst", "data")
HELD_CODES = ("trimc", "trim_de", "trim_do", "trim_ee", "trim_eo", "hyst")
PRBS7_PERIOD = 127
ALIGNMENT_WORDS = 128
WORDS_BEFORE_HOLD = 32
RETURN_WORDS = 64


def read_word_trace(path):
    """The word trace as a dictionary of columns, each a numpy array."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise ModelRunError(f"no word trace {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != len(WORD_TRACE_COLUMNS):
            raise ModelRunError(f"{path} line {number} holds {len(text)} fields, not {len(WORD_TRACE_COLUMNS)}")
        try:
            rows.append([float(value) for value in text])
        except ValueError as error:
            raise ModelRunError(f"{path} line {number} is not numeric") from error
    if len(rows) < 2:
        raise ModelRunError(f"{path} holds fewer than two words")
    data = np.array(rows)
    trace = {name: data[:, i] for i, name in enumerate(WORD_TRACE_COLUMNS)}
    if np.any(np.diff(trace["word"]) != 1):
        raise ModelRunError(f"{path} misses words: the word numbers are not consecutive")
    if np.any((trace["data"] < 0) | (trace["data"] > 0xFFFF) | (trace["data"] != np.round(trace["data"]))):
        raise ModelRunError(f"{path} holds a word outside 16 bits")
    if np.any((trace["code"] < 0) | (trace["code"] > 127)) or not set(trace["hold"]) <= {0.0, 1.0}:
        raise ModelRunError(f"{path} holds a code outside 0 to 127 or a hold that is not 0 or 1")
    return trace


def hold_span(trace):
    """First and last row index of the one run of words with the loop on hold."""
    import numpy as np
    rows = np.flatnonzero(trace["hold"] == 1)
    if rows.size == 0:
        raise RelockError("the word trace holds no word with the loop on hold")
    if rows[-1] - rows[0] + 1 != rows.size:
        raise RelockError("the loop went on hold more than once in the word trace")
    if rows[0] == 0 or rows[-1] == len(trace["hold"]) - 1:
        raise RelockError("the word trace does not hold words before and after the hold")
    return int(rows[0]), int(rows[-1])


def word_bits(words):
    """16 bits of each word, bit 0 (first in time) first, as an array of words by bits."""
    import numpy as np
    words = np.asarray(words, dtype=np.int64)
    return (words[:, None] >> np.arange(16)[None, :]) & 1


def expected_bits(offset, word_numbers):
    """PRBS7 bits that the far end sent for each word, with bit offset + 16 word of the
    pattern in bit 0 of the first."""
    import numpy as np
    import stimulus
    pattern = np.array(stimulus.prbs7(PRBS7_PERIOD))
    index = (offset + 16 * np.asarray(word_numbers, dtype=np.int64)[:, None] + np.arange(16)[None, :])
    return pattern[index % PRBS7_PERIOD]


def word_alignment(trace, rows):
    """Offset of the PRBS7 pattern with the fewest errors in the given rows, and its errors."""
    import numpy as np
    received = word_bits(trace["data"][rows])
    numbers = trace["word"][rows]
    errors = [int(np.sum(received != expected_bits(offset, numbers))) for offset in range(PRBS7_PERIOD)]
    best = int(np.argmin(errors))
    return best, errors[best]


def returning_row(trace, first_held):
    """First row after the start of the hold whose word holds a data transition, within the
    word or against the last bit of the word before."""
    import numpy as np
    bits = word_bits(trace["data"])
    for row in range(first_held + 1, len(bits)):
        if np.any(bits[row] != bits[row, 0]) or bits[row, 0] != bits[row - 1, 15]:
            return row
    raise RelockError("no data returned after the idle in the word trace")


def relock_errors(trace, return_words=RETURN_WORDS):
    """Bit errors and words compared from word return_words after the data returns, at the
    PRBS7 alignment of the first ALIGNMENT_WORDS words of the trace, which must end at least
    WORDS_BEFORE_HOLD words ahead of the hold; and the errors of that alignment in those words."""
    import numpy as np
    first, _ = hold_span(trace)
    if first < ALIGNMENT_WORDS + WORDS_BEFORE_HOLD:
        raise ModelRunError(f"the word trace starts {first} words before the hold, fewer than "
                            f"{ALIGNMENT_WORDS + WORDS_BEFORE_HOLD}")
    offset, before = word_alignment(trace, np.arange(ALIGNMENT_WORDS))
    start = returning_row(trace, first) + return_words
    rows = np.arange(start, len(trace["data"]))
    if rows.size == 0:
        return 0, 0, before
    errors = np.sum(word_bits(trace["data"][rows]) != expected_bits(offset, trace["word"][rows]))
    return int(errors), int(rows.size), before


def held_code_changes(trace):
    """Changes of the offset and hysteresis codes from the word before the hold to its last
    word, and of the integrator over the hold after the load of its first word."""
    import numpy as np
    first, last = hold_span(trace)
    changes = 0
    for name in HELD_CODES:
        changes += int(np.count_nonzero(np.diff(trace[name][first - 1:last + 1])))
    changes += int(np.count_nonzero(np.diff(trace["frequency"][first + 1:last + 1])))
    return changes


def continuous_phase(table, stream=0):
    """Firing time (s) of one stream at each code, made continuous over the turn."""
    import numpy as np
    period = 125e-12
    times = np.array([row[stream] for row in table])
    return np.unwrap(times, period=period), period


def held_frequency_ppm(trace, table):
    """Frequency offset (ppm) that the interpolator turns at over the hold, from the DE firing
    time of each word's code. A line faster than the bench clocks (positive ppm) needs the
    clocks to fire earlier each period, so the phase falls."""
    import numpy as np
    first, last = hold_span(trace)
    if last - first < 16:
        raise RelockError("the hold lasts fewer than 16 words")
    codes = trace["code"][first:last + 1].astype(int)
    steps = (np.diff(codes) + 64) % 128 - 64
    turned = np.concatenate([[codes[0]], codes[0] + np.cumsum(steps)])
    phase, period = continuous_phase(table)
    seconds = phase[turned % 128] + period * (turned // 128)
    slope = np.polyfit(trace["time_ns"][first:last + 1] * 1e-9, seconds, 1)[0]
    return float(-slope * 1e6)


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="run the model bench on one parameter folder")
    parser.add_argument("folder", help="build folder")
    parser.add_argument("params", help="folder holding params.txt, pulse_16g.txt and pi_table.txt")
    parser.add_argument("plusargs", nargs="*", help="name=value or name")
    arguments = parser.parse_args()
    build(arguments.folder)
    extra = {}
    for item in arguments.plusargs:
        name, _, value = item.partition("=")
        extra[name] = value if value else True
    half = bool(extra.get("half"))
    options = case_files(arguments.params, "8g" if half and "code" in extra else "16g", half)
    options.update(extra)
    for name, value in run(arguments.folder, options).items():
        print(f"{name} = {value:g}")
    sys.exit(0)
