#!/usr/bin/env python3
"""PRBS7 at 8 Gb/s on 4 GHz clocks with HALF high, through the whole slice on transistors."""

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

ROOT = deck.ROOT
UI = 125e-12
PERIOD = 2 * UI
CODES = 128


class HalfSpeedError(RuntimeError):
    pass


# CODE FROM THE BLOCK DECKS

def read_figures(path, names):
    """name = value lines of a model_params figures.txt; every name must be there."""
    path = Path(path)
    if not path.exists():
        raise HalfSpeedError(f"no {path}")
    found = {}
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, sep, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError as exc:
            raise HalfSpeedError(f"unparsed line in {path}: {line!r}") from exc
        if not sep:
            raise HalfSpeedError(f"unparsed line in {path}: {line!r}")
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise HalfSpeedError(f"{path} holds no " + ", ".join(missing))
    return {name: found[name] for name in names}


def read_pulse(path):
    """The pad pulse of one bit from its launch, one value a line."""
    try:
        values = np.loadtxt(path, comments="#", ndmin=1)
    except (OSError, ValueError) as exc:
        raise HalfSpeedError(f"cannot read the pulse {path}: {exc}") from exc
    if values.ndim != 1 or values.size < 10 or not np.all(np.isfinite(values)):
        raise HalfSpeedError(f"{path} is not one column of pulse samples")
    return values


def read_phase_table(path):
    """Firing times of DE and DO at every code, from a pi_table file of model_params."""
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as exc:
        raise HalfSpeedError(f"cannot read the phase table {path}: {exc}") from exc
    if table.shape != (CODES, 5) or not np.array_equal(table[:, 0], np.arange(CODES)):
        raise HalfSpeedError(f"{path} is not a table of codes 0 to {CODES - 1} with four times each")
    if not np.all(np.isfinite(table)):
        raise HalfSpeedError(f"{path} holds a time that is not a number")
    return table[:, 1], table[:, 2]


def sampler_peak(pulse, tau, delay, step=model_params.PULSE_STEP):
    """Time from the launch to the peak of the pad pulse through the front end's step fit,
    one pole and a pure delay."""
    if tau <= 0 or delay < 0:
        raise HalfSpeedError(f"front-end fit tau {tau} s, delay {delay} s is not physical")
    filtered = model_params.single_pole(np.asarray(pulse, dtype=float), tau, step)
    return float(np.argmax(filtered) * step + delay)


def wrapped(value, span):
    return (value + span / 2) % span - span / 2


def centred_code(de, do, target):
    """The code whose DE and DO firing times lie nearest the target, modulo one UI.

    Each data sampler takes every other bit, so either may sit on a given bit's centre; the
    worst of the two distances is what the choice makes small.
    """
    errors = np.maximum(np.abs(wrapped(np.asarray(de) - target, UI)),
                        np.abs(wrapped(np.asarray(do) - target, UI)))
    code = int(np.argmin(errors))
    return code, float(errors[code])


def pick_code(folder):
    """Code of the half-speed phase table centred on the 8 Gb/s pulse at the sampler inputs."""
    folder = Path(folder)
    fit = read_figures(folder / "figures.txt", ["fe_tau_s", "fe_step_delay_s"])
    peak = sampler_peak(read_pulse(folder / "pulse_8g.txt"), fit["fe_tau_s"], fit["fe_step_delay_s"])
    de, do = read_phase_table(folder / "pi_table_half.txt")
    # bit k is launched at DATA_START + k UI, and the bench clocks and the deck's share t = 0
    target = (transistor_lane.DATA_START + peak) % UI
    code, error = centred_code(de, do, target)
    return code, {"sampler_peak_ps": peak * 1e12, "target_phase_ps": target * 1e12,
                  "code_phase_error_ps": error * 1e12}


# BENCH

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bits", type=int, default=transistor_lane.LANE_BITS_MIN,
                        help="bits to compare at least")
    parser.add_argument("--params", default=None,
                        help="a model_params --half folder of the same corner (default: run the decks)")
    parser.add_argument("--out", default=None, help="run folder (default build/halfspeed/CORNER)")
    parser.add_argument("--plot", default=None, help="write the eye at the data-sampler inputs")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "halfspeed" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = os.times()
    try:
        if args.params:
            params = Path(args.params)
        else:
            params = folder / "params"
            model_params.write_params(params, args.corner, half=True)
        code, figures = pick_code(params)
        codes = {"code": code, "trimc": 0, "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0}
        (folder / "codes.txt").write_text("".join(f"{name} = {value}\n" for name, value in codes.items()))
        header_text, netlist_text, vdd = deck.bench_inputs(args.corner)
        transistor_lane.half_speed()
        figures.update(transistor_lane.lane(folder, header_text, netlist_text, vdd,
                                            max(args.bits, transistor_lane.LANE_BITS_MIN), args.corner,
                                            codes, args.plot))
    except (HalfSpeedError, transistor_lane.LaneError, model_params.ParamsError, measure.MeasureError,
            deck.DeckError, ValueError) as exc:
        print(f"halfspeed: {exc}", file=sys.stderr)
        return 1
    cpu_end = os.times()
    figures["cpu_seconds"] = sum(getattr(cpu_end, field) - getattr(cpu_start, field)
                                 for field in ("user", "system", "children_user", "children_system"))
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
