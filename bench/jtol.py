#!/usr/bin/env python3
"""Jitter tolerance of the model: the largest sinusoidal jitter without error at each frequency."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import model  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402

FREQUENCIES_HZ = (0.4e6, 1e6, 4e6, 10e6, 40e6, 100e6)
AMPLITUDES_UIPP = (0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.0, 3.0, 5.0)
BITS = 200_000
SEED = 5


class JtolError(RuntimeError):
    pass


def tolerance(results):
    """Largest amplitude below the first one that erred, from (amplitude, errors) pairs.

    None when the smallest amplitude already erred.
    """
    passed = None
    for amplitude, errors in sorted(results):
        if errors > 0:
            break
        passed = amplitude
    return passed


def point(folder, frequency, amplitude, bits):
    """Training from power-up at 300 ppm, then bits with the jitter, as the model bench runs."""
    figures = model_run.run(folder, model.training_options(folder, seed=SEED, bits=bits, ppm=model.JTOL_PPM,
                                                  sj_uipp=amplitude, sj_hz=frequency,
                                                  rj_ui=model.JTOL_RJ_UI))
    for name in ("bit_errors", "bits_checked", "state"):
        if name not in figures:
            raise JtolError(f"the run at {frequency:g} Hz, {amplitude} UIpp printed no {name}")
    if figures["bits_checked"] < bits:
        # a run that lost lock checks fewer bits: count the shortfall as errors
        return figures["bit_errors"] + bits - figures["bits_checked"]
    return figures["bit_errors"]


def sweep(folder, bits=BITS):
    curve = []
    for frequency in FREQUENCIES_HZ:
        results = []
        for amplitude in AMPLITUDES_UIPP:
            errors = point(folder, frequency, amplitude, bits)
            results.append((amplitude, errors))
            if errors > 0:
                break
        curve.append((frequency, tolerance(results), len(results) == len(AMPLITUDES_UIPP)
                      and results[-1][1] == 0))
    return curve


def plot(curve, path, title):
    import plots
    plots.jitter_tolerance([row[0] for row in curve], [row[1] for row in curve],
                           [row[2] for row in curve], model.JTOL_SJ_HZ, model.JTOL_SJ_UIPP, path, title)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None,
                        help="a model bench run folder to take parameters and build from; "
                             "without it the decks run and the model is built here")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--bits", type=int, default=BITS)
    args = parser.parse_args()

    folder = Path(args.folder or Path("build") / "jtol" / args.corner)
    start = model.cpu_now()
    try:
        if not args.folder:
            model.characterise(folder, args.corner)
        model_run.build(folder)
        curve = sweep(folder, args.bits)
    except (JtolError, model_run.ModelRunError, model_params.ParamsError,
            model.ModelBenchError) as exc:
        print(f"jtol: {exc}", file=sys.stderr)
        return 1
    for frequency, amplitude, capped in curve:
        name = f"sj_{frequency / 1e6:g}mhz".replace(".", "p")
        print(f"{name}_tolerance_uipp = {amplitude if amplitude is not None else 0:g}")
        print(f"{name}_capped = {int(capped)}")
    print(f"cpu_seconds = {model.cpu_now() - start:.1f}")
    if args.plot:
        plot(curve, args.plot, f"Model jitter tolerance at {args.corner}, 300 ppm, "
                               f"{args.bits} bits a point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
