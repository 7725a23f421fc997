#!/usr/bin/env python3
"""Run block benches once at the crossings of the specification's ranges, outside CI."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402

ROOT = deck.ROOT

# CROSSINGS
# Slow and cold at high supply, fast and hot at low supply, passives against transistors.
CROSSINGS = {
    "ff_hot_low_rc_low": {"process": "ff", "vdd": 0.665, "temp": 125, "rc": 0.85},
    "ff_hot_low_rc_high": {"process": "ff", "vdd": 0.665, "temp": 125, "rc": 1.15},
    "ss_cold_high_rc_low": {"process": "ss", "vdd": 0.735, "temp": -40, "rc": 0.85},
    "tt_hot_low": {"process": "tt", "vdd": 0.665, "temp": 125, "rc": 1.0},
    "tt_cold_low": {"process": "tt", "vdd": 0.665, "temp": -40, "rc": 1.0},
}

# BENCHES
# Command benches read the SIGNOFF_* environment; decks go through deck.py.
BENCHES = {
    "hysteresis": ["bench/hysteresis.py"],
    "pi": ["bench/pi.py"],
    "clkbuf": ["bench/lib/deck.py", "bench/decks/clkbuf.sp"],
    "div4": ["bench/lib/deck.py", "bench/decks/div4.sp"],
    "deser": ["bench/lib/deck.py", "bench/decks/deser.sp"],
    "headroom": ["bench/lib/deck.py", "bench/decks/headroom.sp"],
    "sampler": ["bench/lib/deck.py", "bench/decks/sampler.sp"],
    "pi_flip": ["bench/lib/deck.py", "bench/decks/pi_flip.sp"],
    "clkbuf_pi": ["bench/lib/deck.py", "bench/decks/clkbuf_pi.sp"],
}


def corner_spec(name):
    crossing = CROSSINGS[name]
    return {"process": crossing["process"], "vdd": crossing["vdd"], "temp": crossing["temp"],
            "params": {"rscale": crossing["rc"], "cscale": crossing["rc"], "wire_scale": 1}}


def run(bench, crossing, out):
    folder = out / bench / crossing
    folder.mkdir(parents=True, exist_ok=True)
    spec = corner_spec(crossing)
    header_path = folder / "header.sp"
    header_path.write_text(deck.header(crossing, spec=spec))
    netlist_path = folder / "cells.sp"
    netlist_path.write_text(deck.netlist())
    environment = os.environ | {
        "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": spec["process"], "SIGNOFF_VDD": str(spec["vdd"]),
        "SIGNOFF_TEMP": str(spec["temp"]), "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(netlist_path), "SIGNOFF_DIR": str(folder), "SIGNOFF_SEED": "0"}
    environment |= {f"SIGNOFF_{name.upper()}": str(value) for name, value in spec["params"].items()}
    command = [sys.executable] + [str(ROOT / part) for part in BENCHES[bench]]
    if BENCHES[bench][0].endswith("deck.py"):
        command += ["--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "bench.out").write_text(result.stdout + result.stderr)
    return bench, crossing, result.returncode, result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="default: every bench")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="default: every crossing")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args()

    jobs = [(bench, crossing) for bench in args.bench or BENCHES for crossing in args.crossing or CROSSINGS]
    failed = 0
    with ThreadPoolExecutor(args.jobs) as pool:
        for bench, crossing, code, stdout in pool.map(lambda job: run(*job, Path(args.out)), jobs):
            status = "ran" if code == 0 else f"FAILED (exit {code})"
            print(f"== {bench} at {crossing}: {status}")
            print(stdout.rstrip())
            failed += code != 0
    print(f"crossings: {len(jobs) - failed} ran, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
