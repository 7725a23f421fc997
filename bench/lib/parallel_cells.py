"""Copies of a cell that stand for several identical instances on the same nets."""

import re

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*$", re.I | re.M | re.S)
NFIN = re.compile(r"\bnfin=(\d+)", re.I)


class ParallelError(ValueError):
    pass


def scaled_cell(netlist_text, name, factor):
    """The cell renamed NAME_xFACTOR, with every transistor's fins and every capacitor times factor.

    A BSIM-CMG device of k times the fins behaves as k devices in parallel, so the copy loads
    its nets as factor instances of the cell on the same nets would, while their internal
    nodes move together.
    """
    if factor < 1 or int(factor) != factor:
        raise ParallelError(f"factor {factor} is not a positive whole number")
    text = re.sub(r"\n\+", " ", netlist_text)
    found = [match for match in SUBCKT.finditer(text) if match.group(1).lower() == name.lower()]
    if len(found) != 1:
        raise ParallelError(f"cell {name} found {len(found)} times")
    lines = found[0].group(0).splitlines()
    header = lines[0].split()
    copy = [" ".join(header[:1] + [f"{name}_x{factor}"] + header[2:])]
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].upper()
        if head == "N":
            device = " ".join(line.partition("$")[0].split())
            fins = NFIN.search(device)
            if not fins:
                raise ParallelError(f"{name}: device {words[0]} has no nfin")
            copy.append(device[:fins.start()] + f"nfin={int(fins.group(1)) * factor}"
                        + device[fins.end():])
        elif head == "C" and len(words) == 4:
            value = words[3][1:-1] if words[3].startswith("{") else words[3]
            copy.append(" ".join(words[:3] + [f"{{{factor}*({value})}}"]))
        else:
            raise ParallelError(f"{name}: cannot scale the line {line.strip()!r}")
    return "\n".join(copy) + f"\n.ends {name}_x{factor}\n"
