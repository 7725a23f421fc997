"""Build and run the Verilator model bench, and read the figures that it prints."""

import hashlib
import math
import os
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


def logic_files():
    """The logic from rtl/, or a stand-in named by NIKSO_LOGIC_STUB while rtl/ has no top."""
    rtl = ROOT / "rtl"
    if (rtl / "nikso_logic.sv").exists():
        return sorted(str(path) for path in rtl.glob("*.sv"))
    stub = os.environ.get("NIKSO_LOGIC_STUB")
    if stub and Path(stub).exists():
        return [stub]
    raise ModelRunError("no rtl/nikso_logic.sv and no NIKSO_LOGIC_STUB file")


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


def case_files(folder, rate="16g"):
    """The three plusargs that point the model at one run folder of parameter files."""
    folder = Path(folder).resolve()
    return {"params": folder / "params.txt", "pulse": folder / f"pulse_{rate}.txt",
            "pi_table": folder / "pi_table.txt"}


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
    options = case_files(arguments.params, "8g" if extra.get("half") else "16g")
    options.update(extra)
    for name, value in run(arguments.folder, options).items():
        print(f"{name} = {value:g}")
    sys.exit(0)
