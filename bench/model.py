#!/usr/bin/env python3
"""Block decks, the logic trained on the SystemVerilog model, and the lane on the trained codes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import lane as transistor_lane  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
import stimulus  # noqa: E402

ROOT = deck.ROOT
UI = transistor_lane.UI
SEED = 1
JTOL_BITS = 10_000_000
JTOL_PPM = 300
JTOL_SJ_UIPP = 0.2
JTOL_SJ_HZ = 4e6
# assumed for the estimate: bench clock and far-end random jitter, rms
JTOL_RJ_UI = 0.01
TRAIN_BITS = 20_000
STATE_DATA = 5


class ModelBenchError(RuntimeError):
    pass


def checked(figures, name):
    if name not in figures:
        raise ModelBenchError(f"the model run printed no {name}")
    return figures[name]


# BLOCKS AND TRAINING

def characterise(folder, corner):
    """Block decks at the corner into the model's parameter files, with their figures."""
    figures = model_params.write_params(folder, corner)
    return {f"deck_{name}": value for name, value in figures.items()}


def options(folder, **extra):
    merged = {name: str(path) for name, path in model_run.case_files(folder).items()}
    merged.update(extra)
    return merged


def code_plusargs(codes):
    """The model bench's plusargs that set the slice's codes in place of the logic."""
    return {"code": codes["code"], "hyst": 2, "trimc": codes["trimc"],
            "trimde": codes["trim_de"], "trimdo": codes["trim_do"],
            "trimee": codes["trim_ee"], "trimeo": codes["trim_eo"]}


def train(folder):
    """Power-up, calibration, acquisition and lock of the real logic on the model, at 0 ppm.

    The far end launches its bits on the lane's UI grid, so the trained interpolator code
    places the transistor samplers as it places the model's.
    """
    figures = model_run.run(folder, options(folder, seed=SEED, bits=TRAIN_BITS,
                                            trace="training_trace.txt"))
    codes = {name: int(checked(figures, name)) for name in transistor_lane.CODE_NAMES}
    return codes, figures


def write_codes(path, codes):
    path.write_text("".join(f"{name} = {value}\n" for name, value in codes.items()))


def jitter_tolerance(folder):
    """Training from power-up, then 10^7 bits at 300 ppm with sinusoidal and random jitter."""
    figures = model_run.run(folder, options(folder, seed=SEED + 1, bits=JTOL_BITS, ppm=JTOL_PPM,
                                            sj_uipp=JTOL_SJ_UIPP, sj_hz=JTOL_SJ_HZ,
                                            rj_ui=JTOL_RJ_UI))
    return {"jtol_bit_errors": int(checked(figures, "bit_errors")),
            "jtol_bits": int(checked(figures, "bits_checked")),
            "jtol_state": checked(figures, "state"),
            "jtol_cpu_seconds": checked(figures, "cpu_seconds")}


# MODEL AGAINST TRANSISTORS

def model_eye(folder, codes, bits, last_bit):
    """Eye of the model at the data-sampler inputs for the lane's own bits and bit range."""
    return model_run.eye(folder, folder, bits, transistor_lane.DATA_START * 1e9, UI, first_bit=16,
                         last_bit=last_bit, **code_plusargs(codes))


def agreement(model, transistors):
    """Model error against the transistors in percent of the transistor figure."""
    if transistors <= 0:
        raise ModelBenchError(f"transistor figure {transistors} leaves no eye to compare")
    return abs(model - transistors) / transistors * 100


# BENCHES

def trained(folder, corner):
    figures = characterise(folder, corner)
    model_run.build(folder)
    codes, result = train(folder)
    figures["train_state"] = checked(result, "state")
    figures["train_cal_fail"] = checked(result, "cal_fail")
    write_codes(folder / "codes.txt", codes)
    figures.update({f"trained_{name}": value for name, value in codes.items()})
    for name in ("cal_done_ns", "lock_ns", "bit_errors", "bits_checked", "frequency_ppm"):
        if name in result:
            figures[f"train_{name}"] = result[name]
    figures["train_cpu_seconds"] = checked(result, "cpu_seconds")
    return figures


def model_bench(folder, corner):
    # the jitter run trains from power-up on its own, so a failed training shows in its figures
    figures = trained(folder, corner)
    figures.update(jitter_tolerance(folder))
    figures["fe_noise_mv"] = figures["deck_fe_noise_v"] * 1e3
    figures["samp_noise_mv"] = figures["deck_samp_noise_v"] * 1e3
    return figures


def lane_bench(folder, corner, bits_wanted, plot=None):
    figures = trained(folder, corner)
    if figures["train_state"] != STATE_DATA or figures["train_cal_fail"]:
        raise ModelBenchError(f"training ended in state {figures['train_state']:.0f} with cal_fail "
                              f"{figures['train_cal_fail']:.0f}, so there are no trained codes")
    codes = transistor_lane.read_codes(folder / "codes.txt")
    header_text, netlist_text, vdd = deck.bench_inputs(corner)
    result = transistor_lane.lane(folder, header_text, netlist_text, vdd, bits_wanted, corner, codes,
                                  plot)
    figures.update(result)

    # the model's eye on the transistor lane's bits and bit range
    compare_end = transistor_lane.lane_stop(result["pad_to_sampler_ns"] * 1e-9, bits_wanted)
    bits = np.array(stimulus.prbs7(int((compare_end - transistor_lane.DATA_START) / UI) + 16))
    eye = model_eye(folder, codes, bits, result["eye_last_bit"])
    figures["model_eye_height_mv"] = eye["eye_height"] * 1e3
    figures["model_eye_width_ui"] = eye["eye_width_ui"]
    figures["model_eye_error_pct"] = agreement(figures["model_eye_height_mv"], result["eye_height_mv"])
    figures["model_eye_width_error_pct"] = agreement(figures["model_eye_width_ui"],
                                                     result["eye_width_ui"])
    figures["model_eye_cpu_seconds"] = eye["cpu_seconds"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--lane", action="store_true",
                        help="go on to the transistor lane on the trained codes")
    parser.add_argument("--bits", type=int, default=transistor_lane.LANE_BITS_MIN)
    parser.add_argument("--out", default=None, help="run folder (default build/model/CORNER)")
    parser.add_argument("--plot", default=None, help="write the lane's eye at the data-sampler inputs")
    parser.add_argument("--trace-plot", default=None, help="write the training trace")
    args = parser.parse_args()

    name = "lane" if args.lane else "model"
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = os.times()
    try:
        if args.lane:
            figures = lane_bench(folder, args.corner, max(args.bits, transistor_lane.LANE_BITS_MIN),
                                 args.plot)
        else:
            figures = model_bench(folder, args.corner)
    except (ModelBenchError, transistor_lane.LaneError, model_params.ParamsError,
            model_run.ModelRunError, measure.MeasureError, deck.DeckError, ValueError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    # the decks, the Verilator build, the model runs, ngspice and this script
    cpu_end = os.times()
    figures["cpu_seconds"] = sum(getattr(cpu_end, field) - getattr(cpu_start, field)
                                 for field in ("user", "system", "children_user", "children_system"))
    if args.trace_plot:
        import plots
        plots.training(np.loadtxt(folder / "training_trace.txt", ndmin=2), args.trace_plot,
                       f"Training on the model at {args.corner}, {name} bench")
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
