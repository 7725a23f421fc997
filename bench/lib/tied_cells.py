"""Copies of load cells for instances that tie pins together or to ground, with the devices
that the ties put in parallel run as one."""

import re

import junction

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", re.I | re.M | re.S)
NFIN = re.compile(r"\bnfin=(\d+)\b", re.I)
LOAD_CELLS = ("nikso_sampler", "nikso_sampler_x4", "nikso_clkload")


class TieError(ValueError):
    pass


def cells(netlist_text):
    """name (lower case) -> (pins, element lines) of every subcircuit, continuations joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = {}
    for match in SUBCKT.finditer(text):
        pins = match.group(2).split()
        if any("=" in pin for pin in pins):
            continue
        lines = [line.partition("$")[0].strip() for line in match.group(3).splitlines()]
        found[match.group(1).lower()] = (pins, [line for line in lines if line and line[0] != "*"])
    return found


def node_count(words):
    head = words[0][0].upper()
    if head in "NM":
        return 4
    if head in "RCLVI":
        return 2
    raise TieError(f"cannot read the nodes of {words[0]}")


def tied_copy(pins, lines, joined, name):
    """The cell with each pin replaced by the net it joins (a kept pin or ground), and every
    group of transistors on the same nodes with the same model and sizes but their fins merged
    into one device of all their fins. Returns the text and the number of devices merged away."""
    upper = [pin.upper() for pin in pins]
    body, merged, removed = [], {}, 0
    for line in lines:
        words = line.split()
        count = node_count(words)
        nodes = [joined.get(node.upper(), node) for node in words[1:1 + count]]
        rest = words[1 + count:]
        if words[0][0].upper() in "NM" and NFIN.search(" ".join(rest)):
            sizes = junction.TERM.sub("", NFIN.sub("nfin=", " ".join(rest)))
            key = (tuple(node.upper() for node in nodes), " ".join(sizes.split()).lower())
            if key in merged:
                index, fins = merged[key]
                fins += int(NFIN.search(" ".join(rest)).group(1))
                merged[key] = (index, fins)
                body[index] = junction.refit(NFIN.sub(f"nfin={fins}", body[index]))
                removed += 1
                continue
            merged[key] = (len(body), int(NFIN.search(" ".join(rest)).group(1)))
        body.append(" ".join([words[0]] + nodes + rest))
    kept = [pin for pin in pins if joined.get(pin.upper(), pin.upper()) == pin.upper()]
    if not kept or len(set(upper)) != len(upper):
        raise TieError(f"cell {name} has no pin left or repeats a pin")
    text = "\n".join([f".subckt {name} " + " ".join(kept)] + body + [f".ends {name}"]) + "\n"
    return text, removed


def tie_instances(deck_text, netlist_text, names=LOAD_CELLS):
    """The deck with each instance of the named cells that ties pins together or to ground
    pointed at a copy with those pins joined and its parallel devices merged, and the copies.

    An instance is left as it is when its ties put no two devices in parallel.
    """
    found = cells(netlist_text)
    wanted = {name.lower() for name in names}
    copies, out = {}, []
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X" or words[-1].lower() not in wanted \
                or any("=" in word for word in words):
            out.append(line)
            continue
        cell = words[-1].lower()
        if cell not in found:
            raise TieError(f"{words[0]} names {words[-1]}, which the cells do not hold")
        pins, lines = found[cell]
        nets = words[1:-1]
        if len(nets) != len(pins):
            raise TieError(f"{words[0]} has {len(nets)} nets for the {len(pins)} pins of {words[-1]}")
        joined = {}
        for pin, net in zip(pins, nets):
            if net == "0":
                joined[pin.upper()] = "0"
            else:
                joined[pin.upper()] = pins[nets.index(net)].upper()
        key = (cell, tuple(sorted(joined.items())))
        if key not in copies:
            name = f"{cell}_tied{sum(1 for other in copies if other[0] == cell) + 1}"
            copies[key] = (name,) + tied_copy(pins, lines, joined, name)
        name, _, removed = copies[key]
        if removed == 0:
            out.append(line)
            continue
        kept = [net for pin, net in zip(pins, nets) if joined[pin.upper()] == pin.upper()]
        out.append(" ".join([words[0]] + kept + [name]))
    extra = "".join(text for name, text, removed in copies.values() if removed)
    return "\n".join(out) + ("\n" if deck_text.endswith("\n") else ""), extra
