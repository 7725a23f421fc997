#!/usr/bin/env python3
"""Code-by-code difference of two pi bench phase tables, in picoseconds of the 8 GHz clock."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock_phase  # noqa: E402
import plot_pi  # noqa: E402

PERIOD_PS = 125.0


def differences(before, after, period_ps=PERIOD_PS):
    """Per stream, the signed difference after minus before at every code, in ps."""
    if before.shape != after.shape:
        raise clock_phase.PhaseError(f"tables of {before.shape[0]} and {after.shape[0]} rows")
    if not np.array_equal(before[:, 0], after[:, 0]):
        raise clock_phase.PhaseError("the tables list different codes")
    shift = clock_phase.wrap_deg(after[:, 1:] - before[:, 1:]) * period_ps / 360.0
    return {stream: shift[:, column] for column, stream in enumerate(plot_pi.STREAMS)}


def worst(shifts, codes):
    """Largest difference of each stream with its sign and code, and of all four."""
    figures = {}
    for stream, shift in shifts.items():
        index = int(np.argmax(np.abs(shift)))
        figures[f"{stream}_worst_ps"] = float(shift[index])
        figures[f"{stream}_worst_code"] = int(codes[index])
    figures["worst_ps"] = max(abs(figures[f"{stream}_worst_ps"]) for stream in shifts)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="phase_table.txt of the reference run")
    parser.add_argument("after", help="phase_table.txt of the run compared with it")
    args = parser.parse_args()
    try:
        before, after = plot_pi.read_table(args.before), plot_pi.read_table(args.after)
        figures = worst(differences(before, after), before[:, 0])
    except (OSError, clock_phase.PhaseError) as exc:
        print(f"compare_pi: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
