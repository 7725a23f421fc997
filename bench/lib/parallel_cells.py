"""Copies of a cell that stand for several identical instances on the same nets."""

import re

import junction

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
            copy.append(junction.refit(device[:fins.start()] + f"nfin={int(fins.group(1)) * factor}"
                                       + device[fins.end():]))
        elif head == "C" and len(words) == 4:
            value = words[3][1:-1] if words[3].startswith("{") else words[3]
            copy.append(" ".join(words[:3] + [f"{{{factor}*({value})}}"]))
        else:
            raise ParallelError(f"{name}: cannot scale the line {line.strip()!r}")
    return "\n".join(copy) + f"\n.ends {name}_x{factor}\n"


def joined_nets(cell_text, name, new_name, partners, ports):
    """The cell NAME as NEW_NAME with every net in partners joined to the net it names.

    Transistors that then share their nets, model and sizes become one transistor with their
    fins summed, and capacitors between the same nets one capacitor with the values summed.
    This stands for nets that move together, such as flops holding the same static level.
    ports is the new port list: a port joined to another must leave it, every other stays.
    """
    text = re.sub(r"\n\+", " ", cell_text)
    found = [match for match in SUBCKT.finditer(text) if match.group(1).lower() == name.lower()]
    if len(found) != 1:
        raise ParallelError(f"cell {name} found {len(found)} times")
    if set(partners) & set(partners.values()):
        raise ParallelError(f"{name}: a net is joined to a net that is itself joined")
    lines = found[0].group(0).splitlines()
    old_ports = lines[0].split()[2:]
    expected = [port for port in old_ports if port not in partners]
    if list(ports) != expected:
        raise ParallelError(f"{name}: ports {' '.join(ports)} do not follow from the joined nets")
    transistors, capacitors, seen = {}, {}, set()
    for line in lines[1:-1]:
        words = line.partition("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].upper()
        seen.update(words[1:5 if head == "N" else 3])
        if head == "N":
            fins = [word for word in words[6:] if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise ParallelError(f"{name}: device {words[0]} has no single nfin")
            nets = tuple(partners.get(net, net) for net in words[1:5])
            sizes = tuple(word for word in words[6:]
                          if word not in fins and not junction.ANY_TERM.match(word))
            key = (nets, words[5], sizes)
            count = int(fins[0].split("=", 1)[1])
            transistors.setdefault(key, [words[0], 0])[1] += count
        elif head == "C" and len(words) == 4:
            nets = tuple(partners.get(net, net) for net in words[1:3])
            value = words[3][1:-1] if words[3].startswith("{") else words[3]
            capacitors.setdefault(nets, [words[0], []])[1].append(f"({value})")
        else:
            raise ParallelError(f"{name}: cannot join the nets of the line {line.strip()!r}")
    missing = sorted(set(partners) - seen)
    if missing:
        raise ParallelError(f"{name}: nets {' '.join(missing)} to be joined are not in the cell")
    body = [f"{device} {' '.join(nets)} {model} {' '.join(sizes)} nfin={fins} {junction.terms(fins)}"
            .replace("  ", " ")
            for (nets, model, sizes), (device, fins) in transistors.items()]
    body += [f"{capacitor} {' '.join(nets)} {{{'+'.join(values)}}}"
             for nets, (capacitor, values) in capacitors.items()]
    lines = [f".subckt {new_name} {' '.join(ports)}"] + body + [f".ends {new_name}"]
    return "\n".join(lines) + "\n"
