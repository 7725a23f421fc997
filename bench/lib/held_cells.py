"""Reduced copies of cells for runs in which part of the cell sits still."""

import re

import junction

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*$", re.I | re.M | re.S)
NFIN = re.compile(r"\bnfin=(\d+)", re.I)


class HeldError(ValueError):
    pass


def cell(netlist_text, name):
    """Port names, (name, nets, model text, fins) devices and (name, nets, value) passives.

    The passives are the capacitors and resistors, each named by its own first letter.
    """
    text = re.sub(r"\n\+", " ", netlist_text)
    found = [match for match in SUBCKT.finditer(text) if match.group(1).lower() == name.lower()]
    if len(found) != 1:
        raise HeldError(f"cell {name} found {len(found)} times")
    lines = found[0].group(0).splitlines()
    ports = lines[0].split()[2:]
    devices, capacitors = [], []
    for line in lines[1:-1]:
        words = line.partition("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].upper()
        if head == "N" and len(words) >= 6:
            fins = NFIN.search(line.partition("$")[0])
            if not fins:
                raise HeldError(f"{name}: device {words[0]} has no nfin")
            model = " ".join(word for word in words[5:]
                             if not NFIN.fullmatch(word) and not junction.ANY_TERM.match(word))
            devices.append((words[0], words[1:5], model, int(fins.group(1))))
        elif head in "CR" and len(words) == 4:
            value = words[3][1:-1] if words[3].startswith("{") else words[3]
            capacitors.append((words[0], words[1:3], value))
        else:
            raise HeldError(f"{name}: cannot copy the line {line.strip()!r}")
    return ports, devices, capacitors


def device_line(name, nets, model, fins):
    return " ".join([name] + nets + [model, f"nfin={fins}", junction.terms(fins)])


def capacitor_line(name, nets, value):
    return f"{name} {nets[0]} {nets[1]} {{{value}}}"


def input_load(netlist_text, name, factor, kept, new_name):
    """The cell as new_name with only the kept devices, each of factor times its fins.

    A capacitor stays, times factor, where every one of its nets is a port or a net of a kept
    device. The copy stands for factor instances whose other devices sit at fixed levels.
    """
    if factor < 1 or int(factor) != factor:
        raise HeldError(f"factor {factor} is not a positive whole number")
    ports, devices, capacitors = cell(netlist_text, name)
    resistors = [passive[0] for passive in capacitors if passive[0][0].upper() == "R"]
    if resistors:
        raise HeldError(f"{name}: resistor {resistors[0]} cannot stand for {factor} in parallel")
    names = [device[0] for device in devices]
    missing = [device for device in kept if device not in names]
    if missing:
        raise HeldError(f"{name} has no " + ", ".join(missing))
    lines = [f".subckt {new_name} " + " ".join(ports)]
    used = set(ports)
    for device, nets, model, fins in devices:
        if device in kept:
            lines.append(device_line(device, nets, model, fins * factor))
            used.update(nets)
    for capacitor, nets, value in capacitors:
        if all(net in used for net in nets):
            lines.append(capacitor_line(capacitor, nets, f"{factor}*({value})"))
    return "\n".join(lines) + f"\n.ends {new_name}\n"


def merged_branches(netlist_text, name, branches, tied, new_name):
    """The cell as new_name with side-by-side branches merged into the first one.

    Each branch lists its devices in the same order. Device k of every branch has the model of
    device k of the first and the same nets, except for the branch's own internal nets, which
    map one to one onto the first branch's, and the nets in tied, which the caller holds at one
    level with their first member. The merged device carries the sum of the fins, and the
    capacitors on a branch's internal nets move onto the first branch's nets.
    """
    if len(branches) < 2 or len({len(branch) for branch in branches}) != 1:
        raise HeldError("need two or more branches of equal length")
    ports, devices, capacitors = cell(netlist_text, name)
    by_name = {device[0]: device for device in devices}
    missing = [device for branch in branches for device in branch if device not in by_name]
    if missing:
        raise HeldError(f"{name} has no " + ", ".join(missing))
    level = {}
    for group in tied:
        for net in group:
            level[net] = group[0]

    def owners(net):
        users = {device[0] for device in devices if net in device[1]}
        users |= {capacitor[0] for capacitor in capacitors if net in capacitor[1]}
        return users

    template = branches[0]
    fins = {device: by_name[device][3] for device in template}
    internal = {}
    for branch in branches[1:]:
        for mine, theirs in zip(template, branch):
            _, template_nets, model, _ = by_name[mine]
            _, nets, other_model, other_fins = by_name[theirs]
            if other_model != model:
                raise HeldError(f"{theirs} is not a copy of {mine}")
            for net, target in zip(nets, template_nets):
                if level.get(net, net) == level.get(target, target):
                    continue
                if net in ports or target in ports or internal.get(net, target) != target:
                    raise HeldError(f"{theirs} does not match {mine} on {net}")
                internal[net] = target
            fins[mine] += other_fins
    branch_devices = {device for branch in branches[1:] for device in branch}
    merged_caps = {}
    for net in internal:
        for user in owners(net):
            if user not in branch_devices and not user.upper().startswith("C"):
                raise HeldError(f"{user} uses the branch net {net}")
    lines = [f".subckt {new_name} " + " ".join(ports)]
    for device, nets, model, count in devices:
        if device in branch_devices:
            continue
        lines.append(device_line(device, nets, model, fins.get(device, count)))
    for capacitor, nets, value in capacitors:
        if any(net in internal for net in nets):
            key = tuple(internal.get(net, net) for net in nets)
            merged_caps.setdefault(key, []).append(value)
    for capacitor, nets, value in capacitors:
        if any(net in internal for net in nets):
            continue
        values = [value] + merged_caps.pop(tuple(nets), [])
        if len(set(values)) == 1 and len(values) > 1:
            value = f"{len(values)}*({value})"
        elif len(values) > 1:
            value = " + ".join(f"({item})" for item in values)
        lines.append(capacitor_line(capacitor, nets, value))
    if merged_caps:
        raise HeldError(f"{name}: branch capacitors without a counterpart on " + ", ".join(
            " ".join(key) for key in merged_caps))
    return "\n".join(lines) + f"\n.ends {new_name}\n"


def tied_cell(netlist_text, name, tied, new_name):
    """The cell as new_name with each port in tied joined inside to its net, and the devices
    that then share all four nets and the model merged into the first, of their summed fins.

    A BSIM-CMG device of the summed fins behaves as the devices in parallel. The copy keeps
    every port, so it stands for the cell only where its instance ties those ports alike.
    """
    ports, devices, capacitors = cell(netlist_text, name)
    unknown = [port for port in tied if port not in ports]
    if unknown:
        raise HeldError(f"{name} has no port " + ", ".join(unknown))
    merged = {}
    order = []
    for device, nets, model, fins in devices:
        nets = [tied.get(net, net) for net in nets]
        key = (tuple(nets), model)
        if key in merged:
            merged[key][3] += fins
        else:
            merged[key] = [device, nets, model, fins]
            order.append(key)
    lines = [f".subckt {new_name} " + " ".join(ports)]
    lines += [device_line(*merged[key]) for key in order]
    lines += [capacitor_line(capacitor, [tied.get(net, net) for net in nets], value)
              for capacitor, nets, value in capacitors]
    return "\n".join(lines) + f"\n.ends {new_name}\n"
