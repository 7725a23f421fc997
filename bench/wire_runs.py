#!/usr/bin/env python3
"""Run every margin of doc/wire_loads.rst at one and two times the wire load, into build/wires."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SCALES = (1, 2)
DECKS = ("sampler", "clkbuf", "deser", "div4")
CONFIG = "signoff/nikso.toml"


def chains(out):
    """Lists of (name, corner, command, environment, log) that run one after the other; the
    chains themselves are independent."""
    python = "python3"
    found = []
    for corner in CORNERS:
        for scale in SCALES:
            tag = f"{corner}_w{scale}"
            wire = f"wire_scale={scale}"
            pi = out / f"pi_{tag}"
            found.append([
                (f"pi_{tag}", corner, [python, "bench/pi.py", "--corner", corner, "--set", wire, "--out", str(pi)], {}, None),
                (f"slew_{tag}", corner, [python, "bench/lib/clock_slew.py", str(pi / "sweep.waves.txt"),
                                 "--corner", corner], {}, None)])
            found.append([(f"offset_{tag}", corner, [python, "bench/offset.py", "--corner", corner, "--set", wire],
                           {"SIGNOFF_DIR": str(out / f"offset_{tag}")}, None)])
            for name in DECKS:
                found.append([(f"deck_{name}_{tag}", corner,
                               [python, "bench/lib/deck.py", f"bench/decks/{name}.sp", "--corner", corner,
                                "--set", wire, "--out", str(out / "decks" / f"{name}_{tag}")], {}, None)])
    for scale in SCALES:
        folder = out / f"lane_tt_w{scale}"
        command = ["signoff", "sim", CONFIG, "lane", "--corner", "tt", "--out", str(folder)]
        sub = "tt"
        if scale != 1:
            command[6:6] = ["--at", f"wire_scale={scale}"]
            sub = f"tt_wire_scale_{float(scale)}"
        found.append([(f"lane_tt_w{scale}", "tt", command, {}, folder / "spec" / "lane" / sub / "command.log")])
    params = out / "params_half_tt"
    found.append([
        ("params_half_tt", "tt", [python, "bench/lib/model_params.py", "--corner", "tt", "--half", "--out", str(params)],
         {}, None),
        ("halfspeed_tt", "tt", [python, "bench/halfspeed.py", "--corner", "tt", "--params", str(params),
                          "--out", str(out / "halfspeed_tt")], {}, None)])
    return found


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" (with uncommitted changes)" if dirty else "")


def run_chain(chain, out, revision):
    for name, corner, command, environment, log in chain:
        record = out / f"{name}.txt"
        header = [f"# command: {' '.join(command)}", f"# corner: {corner}", f"# commit: {revision}"]
        if log is not None:
            header.append(f"# log: {os.path.relpath(log, ROOT)}")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                env=os.environ | environment)
        record.write_text("\n".join(header) + "\n" + result.stdout + result.stderr
                          + f"# exit: {result.returncode}\n")
        print(f"{name}: exit {result.returncode}", flush=True)
        if result.returncode != 0:
            return


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/wires")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--only", default=None, help="run only the chains whose first name starts so")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    revision = commit()
    selected = [chain for chain in chains(out) if args.only is None or chain[0][0].startswith(args.only)]
    # the longest chains first, so that the pool ends together
    order = {"lane": 0, "params": 1, "pi": 2, "offset": 3}
    selected.sort(key=lambda chain: order.get(chain[0][0].split("_")[0], 4))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda chain: run_chain(chain, out, revision), selected))
    return 0


if __name__ == "__main__":
    sys.exit(main())
