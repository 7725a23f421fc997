#!/usr/bin/env python3
"""Timing, latency, energy and CPU budgets of the slice from measured figures."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

UI = 62.5e-12
PERIOD = 2 * UI                  # sampler clock, T
WORD = 16 * UI                   # one CK1G word
CODE = PERIOD / 128              # interpolator step
BIT_RATE = 1 / UI

# TIMING, against half the 0.5 UI eye
TIMING_LIMIT_UI = 0.25
PPM = 300.0
SJ_UIPP = 0.2
SJ_HZ = 4e6
LOOP_DELAY_WORDS = 3
KP_CODES = 1.0
BENCH_JITTER_S = 0.0             # bench clock sources are ideal and ngspice is noiseless
EDGE_SWING = 0.8                 # 10% to 90% of a limited edge

# LATENCY
LATENCY_LIMIT_S = 4e-9
WAIT_UI = 15                     # the first bit waits for the other fifteen
SHIFT_PERIODS = 3                # the 1:4 shift register holds a bit up to three more CKD edges
DES2_S = 0.5e-9                  # one CK2G cycle
OUTPUT_S = 1.0e-9                # one CK1G cycle

# ENERGY
ENERGY_LIMIT_J = 0.6e-12
ALLOCATED_W = {"comparator": 0.7e-3, "gain stage": 1.1e-3, "samplers": 1.3e-3,
               "interpolators": 1.7e-3, "clock buffers": 1.2e-3,
               "deserialisers and divider": 0.6e-3, "bias": 0.1e-3}

# CPU
CPU_TOTAL_LIMIT_S = 20000
CPU_RUN_LIMIT_S = 1500
# Runs of CI with their measured CPU seconds a run (highest corner) from the CI run of
# 24dca01, and the block decks of the model parameters from bench/lib/model_params.py.
CPU_TABLE = [
    ("lane (phase table and lane)", 4, 1680),
    ("hysteresis", 4, 533),
    ("hysteresis under the fault", 4, 524),
    ("offset, 20 seeds", 4, 1791),
    ("offset, doubled wires at tt", 1, 1418),
    ("pi (sweep and slip run)", 4, 1665),
    ("pi, doubled wires", 4, 1625),
]
# CPU seconds of all block decks of bench/lib/model_params.py at each corner, from
# "python3 bench/lib/model_params.py --corner CORNER" on this machine, two runs at a time
BLOCK_DECKS_CPU = {"tt": 298, "ss_hot": 291, "ss_cold": 302, "ff_cold": 323}
BLOCK_DECK_RUNS = [("model: block decks", 4), ("lane: block decks", 4)]


class BudgetError(RuntimeError):
    pass


# FIGURES

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(paths):
    """name -> value from files of printed 'name = number' lines; other lines are skipped."""
    figures = {}
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise BudgetError(f"no figure file {path}")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise BudgetError(f"{path}: {line.strip()!r} is not a number") from exc
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BudgetError("missing figure " + ", ".join(missing))
    return [figures[name] for name in names]


# TIMING

def bang_bang_error_ui(ppm=PPM, sj_uipp=SJ_UIPP, sj_hz=SJ_HZ, delay_words=LOOP_DELAY_WORDS,
                       kp_codes=KP_CODES):
    """Peak phase error of the bang-bang loop.

    The loop dithers by Kp for each word of delay, and while the phase moves it lags by the
    phase's slope over the same words: drift from the frequency offset plus the steepest
    slope of the sinusoidal jitter.
    """
    drift = ppm * 1e-6 * WORD / CODE
    jitter = math.pi * sj_hz * sj_uipp * UI * WORD / CODE
    return (delay_words + 1) * (kp_codes + drift + jitter) * CODE / UI


def quadrature_duty_ui(quadrature_s, data_halves_s, edge_halves_s):
    """Bound on the worst data sampler off the eye centre: q + d_D T + d_E T / 2.

    d T of a clock is how far its two sampler edges sit from half a period apart.
    """
    return (quadrature_s + abs(data_halves_s) + abs(edge_halves_s) / 2) / UI


def data_centre_ui(centre_error_s):
    """The worst data sampler off the eye centre, measured code by code."""
    return abs(centre_error_s) / UI


def aperture_ui(aperture_s, jitter_s=BENCH_JITTER_S):
    """A box aperture moves the decision by a quarter of its width between a 1:1 and a 3:1
    step across it, so a quarter is charged, with the clock jitter."""
    return (aperture_s / 4 + jitter_s) / UI


def edge_slope(limit_v, tau_s):
    """Slope of a limited edge at the sampler inputs, 10% to 90% of 2 L over 2.2 tau."""
    return EDGE_SWING * 2 * limit_v / (math.log(9) * tau_s)


def edge_residual_ui(residual_v, slope):
    return residual_v / slope / UI


def timing(figures):
    aperture_s, centre, limit, tau, residual_mv, bias = need(
        figures, "samp_aperture_s", "pi_data_centre_error_s", "fe_limit_v", "fe_tau_s",
        "edge_residual_mv", "edge_bias_ui")
    rows = [
        ("bang-bang peak error, 300 ppm and 0.2 UIpp at 4 MHz, 3 words", bang_bang_error_ui()),
        ("quadrature and duty, worst data sampler at any code", data_centre_ui(centre)),
        ("edge bias", abs(bias)),
        ("aperture and bench clock jitter", aperture_ui(aperture_s)),
        ("edge-sampler residual on the limited edge",
         edge_residual_ui(residual_mv * 1e-3, edge_slope(limit, tau))),
    ]
    return rows, TIMING_LIMIT_UI


# LATENCY

def latency(figures):
    delay, tau, decision, ck2g = need(figures, "fe_delay_s", "fe_tau_s", "samp_decision_s",
                                      "ck2g_delay_s")
    rows = [
        ("first bit waits for fifteen", WAIT_UI * UI),
        ("pad to sampler and decision", delay + tau + decision),
        ("capture and 1:4 hand-over to CK2G", SHIFT_PERIODS * PERIOD + ck2g),
        ("1:2 stage", DES2_S),
        ("output register", OUTPUT_S),
    ]
    return rows, LATENCY_LIMIT_S


# ENERGY

def energy(figures):
    power = dict(zip(
        ["comparator", "gain stage", "bias", "sampler", "interpolators", "clock buffers", "divider",
         "deserialiser"],
        need(figures, "power_comp_w", "power_gain_w", "power_bias_w", "power_sampler_w",
             "power_pi_w", "power_clkbuf_w", "power_div4_w", "power_deser_w")))
    power["retiming flop"], = need(figures, "power_retime_w")
    rows = [
        ("comparator", power["comparator"]),
        ("gain stage", power["gain stage"]),
        ("samplers", 4 * power["sampler"]),
        ("interpolators", power["interpolators"]),
        ("clock buffers", power["clock buffers"]),
        ("deserialisers and divider",
         4 * power["deserialiser"] + power["retiming flop"] + power["divider"]),
        ("bias", power["bias"]),
    ]
    return [(name, value / BIT_RATE, ALLOCATED_W[name] / BIT_RATE) for name, value in rows], \
        ENERGY_LIMIT_J


# CPU

def cpu(block_decks=None):
    """Every run of CI with its CPU seconds; the block decks' figure is the worst corner's."""
    block_decks = BLOCK_DECKS_CPU if block_decks is None else block_decks
    missing = [corner for corner, seconds in block_decks.items() if seconds is None]
    if missing or not block_decks:
        raise BudgetError("missing CPU seconds of the block decks at " + ", ".join(missing))
    worst = max(block_decks.values())
    rows = list(CPU_TABLE) + [(name, runs, worst) for name, runs in BLOCK_DECK_RUNS]
    return rows, CPU_TOTAL_LIMIT_S, CPU_RUN_LIMIT_S


# REPORT

def report(figures, out=sys.stdout, block_decks=None):
    rows, limit = timing(figures)
    total = float(np.sum([value for _, value in rows]))
    print("TIMING (UI)", file=out)
    for name, value in rows:
        print(f"  {name:<64} {value:7.4f}", file=out)
    print(f"  {'total':<64} {total:7.4f} of {limit}", file=out)
    results = {"timing_total_ui": total, "timing_margin_ui": limit - total}

    rows, limit = latency(figures)
    total = float(np.sum([value for _, value in rows]))
    print("LATENCY (ns)", file=out)
    for name, value in rows:
        print(f"  {name:<64} {value * 1e9:7.3f}", file=out)
    print(f"  {'total':<64} {total * 1e9:7.3f} of {limit * 1e9:g}", file=out)
    results["latency_total_ns"] = total * 1e9

    rows, limit = energy(figures)
    total = float(np.sum([value for _, value, _ in rows]))
    allocated = float(np.sum([value for _, _, value in rows]))
    print("ENERGY (pJ/bit, measured and allocated)", file=out)
    for name, value, share in rows:
        print(f"  {name:<64} {value * 1e12:7.4f} {share * 1e12:7.4f}", file=out)
    print(f"  {'total':<64} {total * 1e12:7.4f} {allocated * 1e12:7.4f} of {limit * 1e12:g}", file=out)
    results["energy_total_pj_per_bit"] = total * 1e12

    rows, limit, run_limit = cpu(block_decks)
    total = float(np.sum([runs * seconds for _, runs, seconds in rows]))
    print("CPU (runs, CPU seconds a run, CPU seconds)", file=out)
    for name, runs, seconds in rows:
        print(f"  {name:<48} {runs:3d} {seconds:9.0f} {runs * seconds:9.0f}", file=out)
    longest = max(seconds for _, _, seconds in rows)
    print(f"  {'total':<48} {'':3} {'':9} {total:9.0f} of {limit}, longest run {longest:.0f} "
          f"of {run_limit}", file=out)
    results["cpu_total_seconds"] = total
    results["cpu_longest_run_seconds"] = longest
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="+", help="files of printed 'name = number' figures")
    args = parser.parse_args()
    try:
        results = report(read_figures(args.figures))
    except BudgetError as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
