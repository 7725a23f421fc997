#!/usr/bin/env python3
"""Plot of a pi bench run's phase table: phase error and step size against the code."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import clock_phase  # noqa: E402
import interpolator_code  # noqa: E402

STREAMS = ("de", "ee", "do", "eo")


def read_table(path):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["code"] or [name.removesuffix("_deg") for name in header[1:]] != list(STREAMS):
        raise clock_phase.PhaseError(f"{path}: header is not code de_deg ee_deg do_deg eo_deg")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise clock_phase.PhaseError(f"{path}: a row is not numbers")
    if table.ndim != 2 or table.shape[1] != 1 + len(STREAMS):
        raise clock_phase.PhaseError(f"{path}: rows of unequal length")
    return table


def plot(table, path, title):
    import plots  # noqa: F401, sets the backend
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=90, sharex=True)
    codes = table[:, 0]
    for column, stream in enumerate(STREAMS, start=1):
        result = clock_phase.linearity(table[:, column], interpolator_code.CODES)
        closed = len(result["error_deg"])
        axes[0].plot(codes[:closed], result["error_deg"], lw=0.9, label=stream.upper())
        # step k leads from code k - 1 to code k, the last one round the wrap to code 0
        axes[1].plot(np.arange(1, len(result["steps"]) + 1), result["steps"], lw=0.7,
                     label=stream.upper())
    axes[0].set_ylabel("phase from best line (deg)")
    axes[0].legend(fontsize=7, ncol=4)
    axes[1].axhline(360.0 / interpolator_code.CODES, color="grey", lw=0.5)
    axes[1].set_ylabel("step (deg)")
    axes[1].set_xlabel("interpolator code")
    axes[0].set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="phase_table.txt of a pi bench run")
    parser.add_argument("--plot", required=True)
    parser.add_argument("--title", default="Interpolator phase at the sampler clock pins")
    args = parser.parse_args()
    try:
        plot(read_table(args.table), args.plot, args.title)
    except (OSError, clock_phase.PhaseError) as exc:
        print(f"plot_pi: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
