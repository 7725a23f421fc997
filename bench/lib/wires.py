"""Floorplan wire loads of the nets between the blocks of nikso_rx."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WIRES = ROOT / "spice" / "nikso_wires.sp"
RX = ROOT / "spice" / "nikso_rx.sp"
INTER_BLOCK = (["SAMPP", "SAMPN", "NBIAS", "PBIAS", "PIDP", "PIDN", "PIEP", "PIEN",
                "CKD", "CKDB", "CKE", "CKEB", "QDE", "QEE", "QDO", "QBEO", "EOR", "CK2G",
                "CK0", "CK90", "CK180", "CK270", "S0", "S1"]
               + [f"W{index}" for index in range(32)]
               + [f"{stream}{bit}" for stream in ("DE", "DO", "EE", "EO") for bit in range(4)])
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
PRODUCT = re.compile(r"^\{\s*(\w+)\s*\*\s*(\w+)\s*\}$")
LOAD = re.compile(r"^\{\s*(cw_\w+)\s*\*\s*wire_scale\s*\}$", re.I)


class WireError(ValueError):
    pass


def params(text):
    """Values of the .param lines of the wire file: numbers, or products of two earlier names."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for item in words[1:]:
            name, _, value = item.partition("=")
            if not value:
                raise WireError(f"parameter without a value: {line.strip()!r}")
            if NUMBER.match(value):
                values[name] = float(value)
                continue
            product = PRODUCT.match(value)
            if not product or not all(factor in values for factor in product.groups()):
                raise WireError(f"parameter {name} is neither a number nor a product of known ones")
            values[name] = values[product.group(1)] * values[product.group(2)]
    return values


def loads(rx_text, wires_text):
    """The floorplan load in farads of every listed net of nikso_rx.

    A net without exactly one wire capacitor, or with one not written as a floorplan load
    times wire_scale, raises.
    """
    values = params(wires_text)
    found = {}
    for line in rx_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("CW_"):
            found.setdefault(words[1].upper(), []).append(words[3])
    result = {}
    for net in INTER_BLOCK:
        lines = found.get(net, [])
        if len(lines) != 1:
            raise WireError(f"net {net} carries {len(lines)} wire capacitors instead of one")
        match = LOAD.match(lines[0])
        if not match:
            raise WireError(f"net {net} carries {lines[0]}, not a floorplan load times wire_scale")
        if match.group(1) not in values:
            raise WireError(f"net {net} uses {match.group(1)}, which {WIRES.name} does not define")
        result[net] = values[match.group(1)]
    return result


def slice_loads():
    return loads(RX.read_text(), WIRES.read_text())
