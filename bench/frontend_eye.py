#!/usr/bin/env python3
"""Eye at the pads and at the data-sampler inputs of the front end for PRBS7 at 16 Gb/s."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

ROOT = deck.ROOT
DECK = ROOT / "bench" / "decks" / "frontend_eye.sp"
CELLS = ["nikso_term", "nikso_comp", "nikso_gain", "nikso_bias", "nikso_sampler"]
UI = 62.5e-12
DATA_START = 2.5e-9
SKIPPED_BITS = 16


def stop_time(text):
    match = re.search(r"^tran\s+\S+\s+([0-9.]+)n", text, re.M)
    return float(match.group(1)) * 1e-9


def data_sources(bits):
    text = stimulus.pwl_source("vdata", "data", "0", bits, UI, 15e-12, 0.0, 1.0, start=DATA_START)
    text += f"vidle idle 0 PWL(0 1 {DATA_START - 20e-12:.4e} 1 {DATA_START - 10e-12:.4e} 0)\n"
    return text


def fold(time, wave, bits, max_delay):
    delay = measure.find_delay(time, wave, bits[:64], UI, DATA_START, max_delay)
    last = int((time[-1] - DATA_START - delay) / UI) - 1
    result = measure.eye(time, wave, bits, UI, DATA_START + delay, SKIPPED_BITS, last)
    return result, delay, last - SKIPPED_BITS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--cells-from", default=None, help="folder whose cell netlists replace those in spice/")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    stop = stop_time(text)
    bits = stimulus.prbs7(int((stop - DATA_START) / UI) + 2)
    (folder / "frontend_eye_data.inc").write_text(data_sources(bits))
    files = deck.cell_files(CELLS)
    if args.cells_from:
        files = [Path(args.cells_from) / path.name if (Path(args.cells_from) / path.name).exists()
                 else path for path in files]
    netlist = deck.netlist(files)
    composed = folder / DECK.name
    composed.write_text(deck.compose(text, deck.header(args.corner), netlist))
    figures, log = deck.run(composed, folder)

    waves = folder / "frontend_eye.txt"
    with open(waves) as handle:
        names = handle.readline().split()
    table = np.loadtxt(waves, skiprows=1)
    data = {name: table[:, index] for index, name in enumerate(names)}
    np.savez_compressed(folder / "frontend_eye.npz", **data)
    time = data["time"]
    bits = np.array(bits)
    vdd = float(deck.corners()[args.corner]["vdd"])
    supply_ua = -1e6 * np.mean(data["i(vdd)"][time > DATA_START])

    for label, plus, minus in (("pad", "padp", "padn"), ("comp", "compp", "compn"),
                               ("sampler", "sampp", "sampn")):
        wave = data[f"v({plus})"] - data[f"v({minus})"]
        result, delay, folded = fold(time, wave, bits, 1.5e-9)
        print(f"{label}_eye_height_mv = {1e3 * result['eye_height']:.1f}")
        print(f"{label}_eye_width_ui = {result['eye_width_ui']:.3f}")
        print(f"{label}_delay_ps = {1e12 * delay:.1f}")
        print(f"{label}_swing_mvppd = {1e3 * (wave[time > DATA_START].max() - wave[time > DATA_START].min()):.1f}")
    cm = 0.5 * (data["v(sampp)"] + data["v(sampn)"])
    print(f"sampler_cm_mv = {1e3 * np.mean(cm[time > DATA_START]):.1f}")
    print(f"bits_folded = {folded}")
    print(f"supply_current_ua = {supply_ua:.1f}")
    print(f"supply_power_uw = {supply_ua * vdd:.1f}")
    print(f"cpu_seconds = {figures['_cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
