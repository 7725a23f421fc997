#!/usr/bin/env python3
"""Block decks, the logic trained on the SystemVerilog model, and the lane on the trained codes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import calibration  # noqa: E402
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
RELOCK_PPM = 300
RELOCK_TRACK_WORDS = 4096
IDLE_NS = 10_000
RELOCK_WORDS_AFTER = 1200
HALF_BITS = 1_000_000
HALF_PPM = 300
# The model's front-end noise is drawn from t = 0, so the launch time of the eye's bits picks
# which samples land on them. The launch stays fixed, on the bench clocks' word grid, whatever
# the transistor lane's own start.
MODEL_EYE_START = 5.5e-9
WORDS_PER_DENSITY = 4         # the register's reset value
CHECK_STEPS_MAX = 15          # a four-bit register field


class ModelBenchError(RuntimeError):
    pass


def checked(figures, name):
    if name not in figures:
        raise ModelBenchError(f"the model run printed no {name}")
    return figures[name]


# BLOCKS AND TRAINING

def characterise(folder, corner, half=False):
    """Block decks at the corner into the model's parameter files, with their figures."""
    figures = model_params.write_params(folder, corner, half)
    return {f"deck_{name}": value for name, value in figures.items()}


def calibration_plusargs(folder):
    """The check span that the host writes for the corner, m = ceil(2.5 sigma / step) from the
    front end's noise and comparator step at the pad, with the density count left at reset."""
    params = model_params.read_params(Path(folder) / "params.txt")
    for name in ("fe_noise_v", "trimc_step_v"):
        if name not in params:
            raise ModelBenchError(f"params.txt holds no {name}")
    steps = calibration.check_steps(params["fe_noise_v"], params["trimc_step_v"])
    if steps > CHECK_STEPS_MAX:
        raise ModelBenchError(f"a check span of {steps} steps does not fit the register")
    return {"words_per_density": WORDS_PER_DENSITY, "check_steps": steps}


def options(folder, half_files=False, **extra):
    merged = {name: str(path) for name, path in model_run.case_files(folder, half=half_files).items()}
    merged.update(extra)
    return merged


def training_options(folder, half_files=False, **extra):
    """The options of a run that trains from power-up, with the host's calibration settings."""
    return options(folder, half_files, **{**calibration_plusargs(folder), **extra})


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
    figures = model_run.run(folder, training_options(folder, seed=SEED, bits=TRAIN_BITS,
                                            trace="training_trace.txt"))
    codes = {name: int(checked(figures, name)) for name in transistor_lane.CODE_NAMES}
    return codes, figures


def write_codes(path, codes):
    path.write_text("".join(f"{name} = {value}\n" for name, value in codes.items()))


def jitter_tolerance(folder):
    """Training from power-up, then 10^7 bits at 300 ppm with sinusoidal and random jitter."""
    figures = model_run.run(folder, training_options(folder, seed=SEED + 1, bits=JTOL_BITS, ppm=JTOL_PPM,
                                            sj_uipp=JTOL_SJ_UIPP, sj_hz=JTOL_SJ_HZ,
                                            rj_ui=JTOL_RJ_UI))
    return {"jtol_bit_errors": int(checked(figures, "bit_errors")),
            "jtol_bits": int(checked(figures, "bits_checked")),
            "jtol_state": checked(figures, "state"),
            "jtol_cpu_seconds": checked(figures, "cpu_seconds")}


def relock(folder):
    """Lock at 300 ppm, 4096 words of data, a 10 us idle at common mode and the return.

    The words from word 64 after the data returns are compared with those sent at the
    alignment of the words before the idle, and the codes and the interpolator's turn over
    the hold come from the same word trace.
    """
    figures = model_run.run(folder, training_options(folder, seed=SEED + 2, ppm=RELOCK_PPM, rj_ui=JTOL_RJ_UI,
                                            idle_after_words=RELOCK_TRACK_WORDS, idle_ns=IDLE_NS,
                                            words_after_idle=RELOCK_WORDS_AFTER,
                                            word_trace="relock_words.txt"))
    result = {"relock_state": checked(figures, "state"),
              "relock_rj_ui": JTOL_RJ_UI,
              "relock_cpu_seconds": checked(figures, "cpu_seconds")}
    if "idle_start_ns" not in figures:
        # no lock, so no idle: nothing was compared
        print("model: the relock run never locked, so the line never idled", file=sys.stderr)
        result["relock_words_checked"] = 0
        return result
    trace = model_run.read_word_trace(folder / "relock_words.txt")
    table = model_run.read_pi_table(folder / "pi_table.txt")
    try:
        first, last = model_run.hold_span(trace)
        errors, words, before = model_run.relock_errors(trace)
        held = model_run.held_frequency_ppm(trace, table)
    except model_run.RelockError as exc:
        print(f"model: relock run: {exc}", file=sys.stderr)
        result["relock_words_checked"] = 0
        return result
    result.update({"relock_bit_errors": errors, "relock_words_checked": words,
                   "relock_alignment_errors": before,
                   "relock_stream_bit_errors": int(checked(figures, "errors_after_idle")),
                   "idle_ns": checked(figures, "idle_end_ns") - checked(figures, "idle_start_ns"),
                   "idle_hold_words": last - first + 1,
                   "idle_hysteresis_code": int(trace["hyst"][first]),
                   "held_code_changes": model_run.held_code_changes(trace),
                   "held_integrator": int(trace["frequency"][last]),
                   "held_frequency_ppm": held,
                   "held_frequency_error_ppm": abs(held - RELOCK_PPM)})
    return result


def half_speed(folder):
    """Lock at full speed, then the half-speed bit through the host bus, retraining on 4 GHz
    clocks at 8 Gb/s, and 10^6 bits at 300 ppm."""
    figures = model_run.run(folder, training_options(folder, half_files=True, half=True, seed=SEED + 3, ppm=HALF_PPM,
                                            rj_ui=JTOL_RJ_UI, bits=HALF_BITS))
    result = {"halfspeed_state": checked(figures, "state"),
              "halfspeed_mode": checked(figures, "half"),
              "halfspeed_ppm": HALF_PPM,
              "halfspeed_rj_ui": JTOL_RJ_UI,
              "halfspeed_cpu_seconds": checked(figures, "cpu_seconds")}
    if figures["half"] != 1:
        print("model: the half-speed run never reached half speed", file=sys.stderr)
        result["halfspeed_bits"] = 0
        return result
    result.update({"halfspeed_bit_errors": int(checked(figures, "bit_errors")),
                   "halfspeed_bits": int(checked(figures, "bits_checked")),
                   "halfspeed_bench_bit_errors": int(checked(figures, "bench_bit_errors")),
                   "halfspeed_bench_bits": int(checked(figures, "bench_bits_checked")),
                   "halfspeed_lock_us": (checked(figures, "lock_ns") - checked(figures, "half_restart_ns")) / 1e3,
                   "halfspeed_frequency_ppm": -checked(figures, "frequency_ppm")})
    return result


# MODEL AGAINST TRANSISTORS

def model_eye(folder, codes, bits, last_bit):
    """Eye of the model at the data-sampler inputs for the lane's own bits and bit range."""
    return model_run.eye(folder, folder, bits, MODEL_EYE_START * 1e9, UI, first_bit=16,
                         last_bit=last_bit, **code_plusargs(codes))


def agreement(model, transistors):
    """Model error against the transistors in percent of the transistor figure."""
    if transistors <= 0:
        raise ModelBenchError(f"transistor figure {transistors} leaves no eye to compare")
    return abs(model - transistors) / transistors * 100


# BENCHES

def cpu_now():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def trained(folder, corner, half=False):
    figures = characterise(folder, corner, half)
    start = cpu_now()
    model_run.build(folder)
    figures["build_cpu_seconds"] = cpu_now() - start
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
    # the jitter, relock and half-speed runs each train from power-up on their own, so a
    # failed training shows in their figures
    figures = trained(folder, corner, half=True)
    figures.update(jitter_tolerance(folder))
    figures.update(relock(folder))
    figures.update(half_speed(folder))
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


def relock_plot(folder, path, title):
    """Sequencer state, the interpolator's turn against the line's and the codes through the idle.

    The phase is drawn from the code count at 1/128 of a period a code, which leaves out the
    table's own non-linearity of a few ps within each turn.
    """
    import plots
    trace = model_run.read_word_trace(folder / "relock_words.txt")
    first, last = model_run.hold_span(trace)
    codes = trace["code"].astype(int)
    turned = codes[0] + np.concatenate([[0], np.cumsum((np.diff(codes) + 64) % 128 - 64)])
    # the line's phase at 300 ppm, through the phase at the start of the hold
    elapsed = (trace["time_ns"] - trace["time_ns"][first]) * 1e-9
    phase_ui = (turned - turned[first]) / 64 + RELOCK_PPM * 1e-6 * elapsed / UI
    time = trace["time_ns"] * 1e-3
    figure, axes = plots.plt.subplots(3, 1, figsize=(5.2, 4.8), dpi=90, sharex=True)
    axes[0].step(time, trace["state"], where="post", color="tab:grey", label="state")
    axes[0].step(time, trace["hold"] * 6, where="post", color="tab:red", lw=0.8, label="hold (x6)")
    axes[0].set_ylabel("state")
    axes[0].legend(fontsize=6, loc="lower center")
    axes[1].plot(time, phase_ui, color="tab:blue", lw=0.6)
    axes[1].axvspan(time[first], time[last], color="tab:grey", alpha=0.15)
    axes[1].set_ylabel("phase less the line's (UI)")
    axes[2].plot(time, trace["frequency"] - trace["frequency"][last], color="tab:purple", lw=0.8,
                 label=f"integrator less {int(trace['frequency'][last])}")
    for name in model_run.HELD_CODES:
        axes[2].plot(time, trace[name], lw=0.8, label=name)
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=5, ncol=4)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plots.plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--lane", action="store_true",
                        help="go on to the transistor lane on the trained codes")
    parser.add_argument("--bits", type=int, default=transistor_lane.LANE_BITS_MIN)
    parser.add_argument("--out", default=None, help="run folder (default build/model/CORNER)")
    parser.add_argument("--plot", default=None, help="write the lane's eye at the data-sampler inputs")
    parser.add_argument("--trace-plot", default=None, help="write the training trace")
    parser.add_argument("--relock-plot", default=None, help="write the phase and codes through the idle")
    parser.add_argument("--plots-only", action="store_true",
                        help="only draw the plots asked for from the finished model bench run in --out")
    args = parser.parse_args()

    name = "lane" if args.lane else "model"
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name / args.corner)
    if args.plots_only:
        try:
            plot(folder, args, name)
        except (model_run.ModelRunError, OSError, ValueError) as exc:
            print(f"{name}: {exc}", file=sys.stderr)
            return 1
        return 0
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
    plot(folder, args, name)
    deck.print_figures(figures)
    return 0


def plot(folder, args, name):
    if args.trace_plot:
        import plots
        plots.training(np.loadtxt(folder / "training_trace.txt", ndmin=2), args.trace_plot,
                       f"Training on the model at {args.corner}, {name} bench")
    if args.relock_plot and not args.lane:
        relock_plot(folder, args.relock_plot, f"10 us idle at {RELOCK_PPM} ppm on the model at {args.corner}")


if __name__ == "__main__":
    sys.exit(main())
