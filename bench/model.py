#!/usr/bin/env python3
"""Block decks, the logic trained on the SystemVerilog model, and the lane on the trained codes."""

import argparse
import os
import sys
import time as clock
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


class ModelBenchError(RuntimeError):
    pass


def checked(figures, name):
    if name not in figures:
        raise ModelBenchError(f"the model run printed no {name}")
    return figures[name]


# BLOCKS AND TRAINING

def characterise(folder, corner):
    """Block decks at the corner into the model's parameter files."""
    figures = model_params.write_params(folder, corner)
    return {f"deck_{name}" if not name.startswith("deck_") else name: value
            for name, value in figures.items()}


def train(folder):
    """Power-up, calibration, acquisition and lock of the real logic on the model, at 0 ppm.

    The far end launches its bits on the lane's UI grid, so the trained interpolator code
    places the transistor samplers as it places the model's.
    """
    figures = model_run.run(folder, {"mode": "train", "seed": SEED, "ppm": 0,
                                     "trace": folder / "training_trace.txt"})
    codes = {name: int(checked(figures, name)) for name in transistor_lane.CODE_NAMES}
    return codes, figures


def write_codes(path, codes):
    path.write_text("".join(f"{name} = {value}\n" for name, value in codes.items()))


def jitter_tolerance(folder):
    figures = model_run.run(folder, {"mode": "jtol", "seed": SEED + 1, "ppm": JTOL_PPM,
                                     "sj_uipp": JTOL_SJ_UIPP, "sj_hz": JTOL_SJ_HZ,
                                     "rj_ui": JTOL_RJ_UI, "bits": JTOL_BITS})
    return {"jtol_bit_errors": int(checked(figures, "bit_errors")),
            "jtol_bits": int(checked(figures, "bits_checked")),
            "jtol_rj_ui": JTOL_RJ_UI,
            "jtol_cpu_seconds": checked(figures, "cpu_seconds")}


# MODEL AGAINST TRANSISTORS

def model_eye(folder, codes, bits_count, compare_end):
    """Eye of the model at the data-sampler inputs for the lane's own bits."""
    bits = np.array(stimulus.prbs7(bits_count))
    bits_file = folder / "eye_bits.txt"
    bits_file.write_text("".join(f"{bit}\n" for bit in bits))
    wave_file = folder / "model_eye.txt"
    model_run.run(folder, {"mode": "eye", "eye_bits": bits_file, "eye_out": wave_file,
                           "data_start_ps": transistor_lane.DATA_START * 1e12,
                           **{name: value for name, value in codes.items()}})
    table = np.loadtxt(wave_file, ndmin=2)
    if table.shape[0] < 100 or table.shape[1] < 2:
        raise ModelBenchError(f"{wave_file} holds too few samples")
    time, value = table[:, 0], table[:, 1]
    start = transistor_lane.DATA_START
    delay = measure.find_delay(time, value, bits[:64], UI, start, 1.5e-9)
    last_bit = int((compare_end - start - delay) / UI) - 1
    return measure.eye(time, value, bits, UI, start + delay, 16, last_bit)


def agreement(model, transistors):
    """Model error against the transistors in percent of the transistor figure."""
    if transistors <= 0:
        raise ModelBenchError(f"transistor figure {transistors} leaves no eye to compare")
    return abs(model - transistors) / transistors * 100


# BENCHES

def model_bench(folder, corner):
    figures = characterise(folder, corner)
    model_run.build(folder)
    codes, trained = train(folder)
    figures.update({f"trained_{name}": value for name, value in codes.items()})
    figures["train_state"] = checked(trained, "state")
    figures["train_cal_fail"] = checked(trained, "cal_fail")
    figures["train_cpu_seconds"] = checked(trained, "cpu_seconds")
    write_codes(folder / "codes.txt", codes)
    figures.update(jitter_tolerance(folder))
    return figures


def lane_bench(folder, corner, bits_wanted):
    figures = characterise(folder, corner)
    model_run.build(folder)
    codes, trained = train(folder)
    write_codes(folder / "codes.txt", codes)
    figures.update({f"trained_{name}": value for name, value in codes.items()})
    figures["train_cpu_seconds"] = checked(trained, "cpu_seconds")

    header_text, netlist_text, vdd = deck.bench_inputs(corner)
    result = transistor_lane.lane(folder, header_text, netlist_text, vdd, bits_wanted, corner, codes)
    figures.update(result)

    compare_end = transistor_lane.lane_stop(0.6e-9, bits_wanted)
    eye = model_eye(folder, codes, int((compare_end - transistor_lane.DATA_START) / UI) + 2,
                    compare_end)
    figures["model_eye_height_mv"] = eye["eye_height"] * 1e3
    figures["model_eye_width_ui"] = eye["eye_width_ui"]
    figures["model_eye_error_pct"] = agreement(figures["model_eye_height_mv"], result["eye_height_mv"])
    figures["model_eye_width_error_pct"] = agreement(figures["model_eye_width_ui"],
                                                     result["eye_width_ui"])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--lane", action="store_true",
                        help="go on to the transistor lane on the trained codes")
    parser.add_argument("--bits", type=int, default=transistor_lane.LANE_BITS_MIN)
    parser.add_argument("--out", default=None, help="run folder (default build/model/CORNER)")
    args = parser.parse_args()

    name = "lane" if args.lane else "model"
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = clock.process_time()
    try:
        if args.lane:
            figures = lane_bench(folder, args.corner, max(args.bits, transistor_lane.LANE_BITS_MIN))
        else:
            figures = model_bench(folder, args.corner)
    except (ModelBenchError, transistor_lane.LaneError, model_params.ParamsError,
            model_run.ModelError, measure.MeasureError, deck.DeckError, ValueError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    figures["script_cpu_seconds"] = clock.process_time() - cpu_start
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
