#!/usr/bin/env python3
"""Bathtub of the model: bit errors against the sampling phase around the trained code."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import lane as transistor_lane  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402

CODES_PER_UI = 64
BITS = 100_000
SEED = 3


class BathtubError(RuntimeError):
    pass


def error_rate(errors, bits):
    if bits <= 0:
        raise BathtubError("no bits were checked at a code")
    return errors / bits


def sweep(folder, codes, offsets, bits=BITS):
    """Errors and bits at each code offset from the trained code, with the trained trims."""
    rows = []
    for offset in offsets:
        plusargs = model.options(folder, **model.code_plusargs(codes))
        plusargs.update(code=(codes["code"] + offset) % 128, bits=bits, seed=SEED)
        figures = model_run.run(folder, plusargs)
        if "bench_bit_errors" not in figures or "bench_bits_checked" not in figures:
            raise BathtubError(f"the model run at offset {offset} printed no bench check")
        rows.append((offset, figures["bench_bit_errors"], figures["bench_bits_checked"]))
    return rows


def plot(rows, path, title):
    """A code at which the bench checker never synchronised is drawn at a rate of one half."""
    import plots
    checked = [row for row in rows if row[2] > 0]
    if not checked:
        raise BathtubError("the checker synchronised at no code")
    offsets = np.array([row[0] for row in checked]) / CODES_PER_UI
    rates = np.array([error_rate(row[1], row[2]) for row in checked])
    lost = np.array([row[0] for row in rows if row[2] <= 0]) / CODES_PER_UI
    floor = 1.0 / max(row[2] for row in checked)
    plots.bathtub(offsets, rates, floor, path, title, lost)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None,
                        help="a model bench run folder to take parameters, build and codes from; "
                             "without it the decks run and the model is built here")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--bits", type=int, default=BITS)
    args = parser.parse_args()

    folder = Path(args.folder or Path("build") / "bathtub" / args.corner)
    try:
        if not args.folder:
            model.trained(folder, args.corner)
        model_run.build(folder)
        codes = transistor_lane.read_codes(folder / "codes.txt")
        rows = sweep(folder, codes, range(-40, 41, 4), args.bits)
    except (BathtubError, model_run.ModelRunError, model_params.ParamsError,
            transistor_lane.LaneError) as exc:
        print(f"bathtub: {exc}", file=sys.stderr)
        return 1
    for offset, errors, bits in rows:
        name = f"offset_{'m' if offset < 0 else 'p'}{abs(offset)}"
        print(f"{name}_errors = {errors:.0f}")
        print(f"{name}_bits = {bits:.0f}")
    if args.plot:
        plot(rows, args.plot, f"Model bathtub at {args.corner}, {args.bits} bits a point, "
                              f"trained code {codes['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
