#!/usr/bin/env python3
"""Compose and run an ngspice deck of the slice at one corner."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import junction

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "nikso.limits.toml"
CONFIG = ROOT / "signoff" / "nikso.toml"
MODELS = "$PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
WIRES = ROOT / "spice" / "nikso_wires.sp"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(^Error|error:|Fatal|aborted|singular matrix|Timestep too small|"
                   r"no such vector|could not find|unknown subckt|not found)", re.I)


class DeckError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def cell_files(cells=None):
    with open(CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]
    pattern = library["schematic"]
    return [ROOT / pattern.replace("{cell}", cell) for cell in cells or library["cells"]]


def header(corner, overrides=None, spec=None):
    """The corner's models, temperature and parameters, as signoff writes them.

    spec, when given, is a corner of the same form as the locked ones and need not be locked.
    """
    spec = spec or corners()[corner]
    params = dict(spec.get("params", {}))
    params.update(overrides or {})
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {corner}",
             ".include " + MODELS.replace("$PDK_ROOT", pdk).format(process=spec["process"].upper()),
             f".temp {spec['temp']}",
             f".param vdd={spec['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = "set num_threads=1\nset ngbehavior=hsa\nosdi " + OSDI.replace("$PDK_ROOT", pdk) + "\n"
    (Path(folder) / ".spiceinit").write_text(text)


def expand(text):
    return text.replace("$ROOT", str(ROOT))


def compose(deck_text, header_text, netlist_text):
    """Title line of the deck first, then header, the fin junction, the floorplan's wire loads,
    cells and the rest of the deck. A transistor line without its junction terms for its own
    fins raises."""
    title, _, body = deck_text.partition("\n")
    text = "\n".join([title, header_text, f".include {junction.DIFFUSION}", f".include {WIRES}",
                      netlist_text, expand(body)])
    try:
        junction.check_text(text)
    except junction.JunctionError as exc:
        raise DeckError(str(exc)) from exc
    return text


def netlist(files=None):
    parts = []
    for path in files or cell_files():
        if not Path(path).exists():
            raise DeckError(f"missing cell netlist {path}")
        parts.append(Path(path).read_text())
    return "\n".join(parts)


def run(deck_path, folder, timeout_s=3600):
    """Run ngspice on a composed deck and return its figures; any failure raises."""
    folder = Path(folder)
    spiceinit(folder)
    log = folder / (Path(deck_path).stem + ".log")
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", str(Path(deck_path).resolve())], cwd=folder,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise DeckError(f"ngspice timed out after {timeout_s} s on {deck_path}") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited {result.returncode} on {deck_path}, see {log}")
    bad = [line for line in text.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise DeckError(f"ngspice reported a failure on {deck_path}: {bad[0].strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    figures.setdefault("_cpu_seconds", cpu)
    return figures, text


def bench_inputs(corner, overrides=None, cells=None):
    """Header, cell netlist and VDD of a command bench: signoff's when it runs the bench,
    else composed here for the corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header_text = header(corner, overrides)
        netlist_text = netlist(cell_files(cells) if cells else None)
        vdd = corners()[corner]["vdd"]
    return header_text, netlist_text, vdd


def corner_params(corner):
    return {name: float(value) for name, value in corners()[corner].get("params", {}).items()}


def run_conditions(corner):
    """The corner's parameters as signoff set them for this run, else the corner's own."""
    own = corner_params(corner)
    return {name: float(os.environ.get(f"SIGNOFF_{name.upper()}", value)) for name, value in own.items()}


def judged_figures(bench, corner, conditions, files=(LIMITS, CONFIG)):
    """Figures of a bench that a binding row judges at this corner and these conditions.

    A row without at = ... judges the corner as it stands, one with it only those conditions.
    """
    own = corner_params(corner)
    judged = set()
    for path in files:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            source, _, name = row.get("figure", "").partition(".")
            if source != bench or row.get("stretch") or corner not in row.get("corners", [corner]):
                continue
            wanted = own | {key: float(value) for key, value in row.get("at", {}).items()}
            if all(conditions.get(key) == value for key, value in wanted.items()):
                judged.add(name)
    return judged


def print_figures(figures):
    """One "name = number" line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/decks/NAME/CORNER)")
    parser.add_argument("--set", action="append", default=[], help="parameter override NAME=VALUE")
    parser.add_argument("--cells", default=None, help="comma-separated cells to include (default: all)")
    args = parser.parse_args()

    overrides = dict(item.split("=", 1) for item in args.set)
    deck = Path(args.deck)
    folder = Path(args.out or ROOT / "build" / "decks" / deck.stem / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = os.environ.get("SIGNOFF_HEADER")
    header_text = Path(header_text).read_text() if header_text else header(args.corner, overrides)
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if netlist_path:
        netlist_text = Path(netlist_path).read_text()
    else:
        netlist_text = netlist(cell_files(args.cells.split(",") if args.cells else None))
    composed = folder / deck.name
    composed.write_text(compose(deck.read_text(), header_text, netlist_text))
    try:
        figures, _ = run(composed, folder)
    except DeckError as exc:
        print(f"deck: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not name.startswith("_"):
            print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {figures['_cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
