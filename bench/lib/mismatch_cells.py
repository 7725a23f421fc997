"""Seeded threshold mismatch written onto the device lines of cell netlists."""

import math
import re

import numpy as np

SIGMA_4FIN = 8e-3
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*\n?", re.I | re.M | re.S)
NFIN = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)


class MismatchError(ValueError):
    pass


def subcircuits(text):
    """Every subcircuit of a netlist by name, with its text from .subckt to .ends."""
    found = {}
    for match in SUBCKT.finditer(text):
        found[match.group(1).lower()] = match.group(0)
    return found


def sigma(nfin):
    if not nfin > 0:
        raise MismatchError(f"fin count {nfin} is not positive")
    return SIGMA_4FIN * math.sqrt(4.0 / nfin)


def device_lines(subckt_text):
    """Indices of the device lines (names starting with N) that carry nfin."""
    lines = subckt_text.splitlines()
    return [index for index, line in enumerate(lines)
            if line[:1] in "Nn" and NFIN.search(line.split("$")[0])]


def apply(subckt_text, rng, suffix):
    """The subcircuit renamed with a suffix and a delvtrand drawn for every device."""
    lines = subckt_text.splitlines()
    devices = device_lines(subckt_text)
    if not devices:
        raise MismatchError("subcircuit has no device with nfin")
    name = lines[0].split()[1]
    lines[0] = lines[0].replace(name, name + suffix, 1)
    lines[-1] = re.sub(re.escape(name), name + suffix, lines[-1], flags=re.I)
    for index in devices:
        body, _, comment = lines[index].partition("$")
        if "delvtrand" in body.lower():
            raise MismatchError(f"device already carries delvtrand: {body.strip()}")
        nfin = float(NFIN.search(body).group(1))
        shift = rng.normal(0.0, sigma(nfin))
        lines[index] = f"{body.rstrip()} delvtrand={shift:.5e}"
    return "\n".join(lines) + "\n"


def seeded_cells(netlist_text, cells, seed, suffix):
    """Copies of the named cells with one seed's mismatch, each renamed with the suffix.

    The draws follow the order of the cells given and of the devices in each, so a seed
    gives the same shifts whatever else the netlist holds.
    """
    found = subcircuits(netlist_text)
    rng = np.random.default_rng(seed)
    parts = []
    for cell in cells:
        if cell.lower() not in found:
            raise MismatchError(f"cell {cell} is not in the netlist")
        parts.append(apply(found[cell.lower()], rng, suffix))
    return "".join(parts)
