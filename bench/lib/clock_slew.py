#!/usr/bin/env python3
"""Transition times of the sampler clocks from the waveforms of an interpolator bench sweep."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

CLOCKS = ("ckd", "ckdb", "cke", "ckeb")
LOW, HIGH = 0.2, 0.8
START = 4.0e-9          # the sweep's first code window; buffers start from power-up before it


class SlewError(RuntimeError):
    pass


def transitions(time, wave, vdd, start=0.0):
    """20 to 80% times of VDD of every full rising and falling edge after start.

    An edge counts when it passes both levels between two crossings of the other direction,
    so a runt that turns back between the levels is not taken as a slow edge.
    """
    try:
        lows, low_sense = measure.crossings(time, wave, LOW * vdd)
        highs, high_sense = measure.crossings(time, wave, HIGH * vdd)
    except measure.MeasureError as exc:
        raise SlewError(str(exc)) from exc
    rises, falls = [], []
    for moment, sense in zip(lows, low_sense):
        if moment < start:
            continue
        if sense > 0:
            later = highs[(highs > moment) & (high_sense > 0)]
            back = lows[(lows > moment) & (low_sense < 0)]
            if later.size and (back.size == 0 or later[0] < back[0]):
                rises.append(later[0] - moment)
        else:
            earlier = highs[(highs < moment) & (high_sense < 0)]
            back = lows[(lows < moment) & (low_sense > 0)]
            if earlier.size and earlier[-1] >= start and (back.size == 0 or earlier[-1] > back[-1]):
                falls.append(moment - earlier[-1])
    if len(rises) < 2 or len(falls) < 2:
        raise SlewError(f"too few full edges after {start * 1e9:.3g} ns")
    return np.array(rises), np.array(falls)


def read_waves(path):
    path = Path(path)
    if not path.exists():
        raise SlewError(f"no waveforms at {path}")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SlewError(f"{path} is not a numeric table: {exc}") from exc
    if table.shape[1] != len(names) or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise SlewError(f"{path}: {len(names)} names for a table of shape {table.shape}")
    data = {name: table[:, index] for index, name in enumerate(names)}
    if "time" not in data:
        raise SlewError(f"{path} has no time column")
    return data


def slew_figures(data, vdd, start=START):
    """Slowest rise and fall of each sampler clock, and the slowest of all, in ps."""
    figures = {}
    for net in CLOCKS:
        key = f"v({net})"
        if key not in data:
            raise SlewError(f"vector {key} missing from the waveforms")
        rises, falls = transitions(data["time"], data[key], vdd, start)
        figures[f"slew_{net}_rise_ps"] = float(rises.max() * 1e12)
        figures[f"slew_{net}_fall_ps"] = float(falls.max() * 1e12)
    figures["slew_worst_ps"] = max(figures.values())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="sweep.waves.txt of a pi bench run")
    parser.add_argument("--corner", required=True, help="the run's corner, for its VDD")
    args = parser.parse_args()
    try:
        vdd = deck.corners()[args.corner]["vdd"]
        figures = slew_figures(read_waves(args.waves), vdd)
    except (SlewError, KeyError) as exc:
        print(f"clock_slew: {exc}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
