#!/usr/bin/env python3
"""Write the interpolator firing-time decks of the model parameters."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import interpolator_code  # noqa: E402
import junction  # noqa: E402

HERE = Path(__file__).resolve().parent
CODE_EDGE = 10e-12
SOURCE_OHMS = 1000
LEAD = 2.5e-9               # bias and clock buffers start from power-up at code 0
RESET_RELEASE = 0.5e-9
TAIL = 25e-12
SAMPLER_INPUTS = (0.20, 0.15)
UNITS = 32
CELL = "nikso_pi"
MERGED = "nikso_pi_merged"

# full speed: 8 GHz bench clocks, every 8th code; half speed: 4 GHz with HALF high, every 16th.
# Code 0 holds through the start and is measured last, after the wrap from the top code.
# The clock buffers' self-bias settles slowly after a step of 8 codes: at tt the firing times
# moved by up to 1.9 ps between the last edge of a 250 ps dwell and of a 500 ps one, and by up
# to 0.6 ps between 375 ps and 500 ps, so each code holds 500 ps.
VARIANTS = {
    "model_pi.sp": {"period": 125e-12, "dwell": 500e-12, "codes": list(range(8, 128, 8)) + [0],
                    "half": 0},
    "model_pi_half.sp": {"period": 250e-12, "dwell": 1000e-12,
                         "codes": list(range(16, 128, 16)) + [0], "half": 1},
}


class MergeError(ValueError):
    pass


# UNIT GROUPS
# A run that steps the code by 8 or 16 moves the weight bits in blocks, so the unit cells of
# a block see the same gate waveform from start to end. Each block is driven through one pin,
# and its identical units run as one unit of as many times the fins.

def unit_groups(codes):
    """Unit cells whose weight bits agree at code 0 and at every code of the run, each group
    in order of its lowest unit."""
    schedule = [0] + list(codes)
    groups = {}
    for unit in range(UNITS):
        levels = tuple(interpolator_code.pins(code)[unit] for code in schedule)
        groups.setdefault(levels, []).append(unit)
    return sorted(groups.values())


def code_sources(codes, dwell):
    lines = []
    pins = [(f"w{group[0]}", group[0], len(group)) for group in unit_groups(codes)]
    pins += [(f"s{index}", UNITS + index, 1) for index in range(2)]
    for pin, index, count in pins:
        points = [(0.0, interpolator_code.pins(0)[index])]
        for step, code in enumerate(codes):
            level = interpolator_code.pins(code)[index]
            if level != points[-1][1]:
                moment = LEAD + step * dwell - dwell / 2
                points += [(moment, points[-1][1]), (moment + CODE_EDGE, level)]
        text = " ".join(f"{moment * 1e12:.6g}p {{{level}*vdd}}" for moment, level in points)
        lines.append(f"v{pin} {pin}_src 0 pwl({text})")
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHMS / count:g}")
    return "\n".join(lines)


def cell_lines(netlist_text, name):
    """Pins and element lines of one subcircuit, continuations joined and end comments cut."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if len(found) != 1:
        raise MergeError(f"cell {name} found {len(found)} times")
    pins = found[0][0].split()
    lines = []
    for line in found[0][1].splitlines():
        line = line.partition("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return pins, lines


def element_nodes(line):
    """Nodes of a transistor (four) or of a two-terminal element."""
    words = line.split()
    return words[1:5] if words[0][0].upper() == "N" else words[1:3]


def unit_of(line, pins):
    """The unit cell an element belongs to, or None: a unit's own nodes and its weight pin end
    in its number."""
    units = set()
    for node in element_nodes(line):
        match = re.fullmatch(r"([A-Za-z_]+?)(\d+)", node)
        if not match:
            continue
        own = node.upper() not in pins or match.group(1).upper() == "W"
        if own and int(match.group(2)) < UNITS:
            units.add(int(match.group(2)))
    if len(units) > 1:
        raise MergeError(f"{line.split()[0]} joins units {sorted(units)}")
    return units.pop() if units else None


def renumbered(line, unit, target, pins):
    """An element of one unit written as the same element of another unit; pins other than the
    weight pin keep their names."""
    words = line.split()
    nodes = element_nodes(line)
    name = re.sub(rf"{unit}$", str(target), words[0])
    moved = [node if node.upper() in pins and node.upper() != f"W{unit}"
             else re.sub(rf"^([A-Za-z_]+?){unit}$", rf"\g<1>{target}", node) for node in nodes]
    return " ".join([name] + moved + words[1 + len(nodes):])


def retied(line, unit, target):
    """An element of one unit with its weight pin moved to that of another."""
    words = line.split()
    count = len(element_nodes(line))
    nodes = [f"W{target}" if node.upper() == f"W{unit}" else node for node in words[1:1 + count]]
    return " ".join(words[:1] + nodes + words[1 + count:])


def scaled(line, count):
    """The element of count units in parallel: fins or capacitance times count."""
    if count == 1:
        return line
    words = line.split()
    head = words[0][0].upper()
    if head == "N":
        fins = re.search(r"\bnfin=(\d+)\b", line, re.I)
        if not fins:
            raise MergeError(f"{words[0]} has no nfin")
        return junction.refit(line[:fins.start()] + f"nfin={int(fins.group(1)) * count}" + line[fins.end():])
    if head == "C" and len(words) == 4:
        value = words[3][1:-1] if words[3].startswith("{") else words[3]
        return " ".join(words[:3] + [f"{{{count}*({value})}}"])
    raise MergeError(f"cannot put {count} of {words[0]} in parallel")


def merged_cell(netlist_text, codes):
    """The interpolator with each group of unit cells of the run on one weight pin.

    Units of a group that are identical, element for element, become one unit of as many
    times the fins and capacitance; any unit that differs keeps its own elements on the pin.
    """
    pins, lines = cell_lines(netlist_text, CELL)
    upper = [pin.upper() for pin in pins]
    weights = [f"W{unit}" for unit in range(UNITS)]
    if upper[4:4 + UNITS] != weights:
        raise MergeError(f"{CELL} does not take W0 to W{UNITS - 1} after its four clocks")
    shared, units = [], {unit: [] for unit in range(UNITS)}
    for line in lines:
        unit = unit_of(line, upper)
        (shared if unit is None else units[unit]).append(line)
    body = list(shared)
    for group in unit_groups(codes):
        pin = group[0]
        kinds = {}
        for unit in group:
            form = tuple(sorted(renumbered(line, unit, pin, upper) for line in units[unit]))
            if not form:
                raise MergeError(f"unit {unit} of {CELL} has no elements")
            kinds.setdefault(form, []).append(unit)
        for number, members in enumerate(kinds.values()):
            first = members[0]
            for line in sorted(units[first]):
                # a kind after the group's first keeps its own names, on the group's pin
                line = renumbered(line, first, pin, upper) if number == 0 else retied(line, first, pin)
                body.append(scaled(line, len(members)))
    kept = pins[:4] + [f"W{group[0]}" for group in unit_groups(codes)] + pins[4 + UNITS:]
    return "\n".join([f".subckt {MERGED} " + " ".join(kept)] + body + [f".ends {MERGED}"]) + "\n"


def deck(name, period, dwell, codes, half):
    codes = list(codes)
    groups = unit_groups(codes)
    weights = " ".join(f"w{group[0]}" for group in groups)
    # the run goes on past the last window, so that an edge just before its end is complete
    stop = LEAD + len(codes) * dwell - dwell / 2 + TAIL
    schedule = " ".join(str(code) for code in codes)
    wires = {**{net: "cw_sampler_clock" for net in ("ckd", "ckdb", "cke", "ckeb")},
             **{net: "cw_pi_output" for net in ("pidp", "pidn", "piep", "pien")},
             **{net: "cw_bench_clock" for net in ("ck0", "ck90", "ck180", "ck270")},
             "nbias": "cw_nbias", "sampp": "cw_sampler_input", "sampn": "cw_sampler_input",
             "s0": "cw_code_bus", "s1": "cw_code_bus", "ck2g": "cw_ck2g"}
    text = f"""NIKSO sampler clock firing times against the interpolator code{' at half speed' if half else ''}
* Generated by bench/decks/gen_model_pi.py; edit the script, not this file.
.include $ROOT/bench/models/clocks.sp

* SUPPLY, BIAS AND CLOCKS
* The run starts from power-up with every node at 0 V, because the operating point of the
* clock buffers and latches does not converge at the cold corners. Interpolators, clock
* buffers and divider have supplies of their own for the energy budget.
vdd vdd 0 pwl(0 0 100p {{vdd}})
vddpi vddpi 0 pwl(0 0 100p {{vdd}})
vddck vddck 0 pwl(0 0 100p {{vdd}})
vddiv vddiv 0 pwl(0 0 100p {{vdd}})
iref 0 iref pwl(0 0 100p 20u)
ven en 0 pwl(0 0 100p {{vdd}})
vhalf half 0 pwl(0 0 100p {{{half}*vdd}})
xclocks ck0 ck90 ck180 ck270 bench_clocks period={period * 1e12:g}p
xbias iref en nbias pbias vdd 0 nikso_bias
vrstb rstb 0 pwl(0 0 {RESET_RELEASE * 1e12:g}p 0 {RESET_RELEASE * 1e12 + 10:g}p {{vdd}})

* CODE
* Code 0 until {(LEAD - dwell / 2) * 1e9:g} ns, then codes {schedule}, each for a window of
* {dwell * 1e12:g} ps from {(LEAD - dwell / 2) * 1e9:g} ns on.
{code_sources(codes, dwell)}

* BOTH SLICES AND BUFFERS AS IN THE SLICE
* {MERGED} is {CELL} with units {", ".join(f"{group[0]} to {group[-1]}" for group in groups[:-1])} and {groups[-1][0]} to {groups[-1][-1]}
* each on one weight pin, written by gen_model_pi.merged_cell when the deck runs. A pin's
* source resistance and wire load stand for those of all its units.
xpid ck0 ck180 ck90 ck270 {weights} s0 s1 half pidp pidn nbias vddpi 0 {MERGED}
xpie ck90 ck270 ck180 ck0 {weights} s0 s1 half piep pien nbias vddpi 0 {MERGED}
xckd pidp pidn ckd ckdb vddck 0 nikso_clkbuf
xcke piep pien cke ckeb vddck 0 nikso_clkbuf

* DIVIDER
* CK2G drives the output registers of the four deserialisers, which one dummy bank stands
* for, the code register's pulse generator (9 PMOS and 25 NMOS fins) and the logic (2 fF).
.subckt pins CK VDD pfins=1 nfins=1
NLP VDD CK VDD VDD pmos_lvt l=21n nfin={{pfins}} asej={{pfins*fin_area}} adej={{pfins*fin_area}} psej={{pfins*fin_perim}} pdej={{pfins*fin_perim}}
NLN 0 CK 0 0 nmos_lvt l=21n nfin={{nfins}} asej={{nfins*fin_area}} adej={{nfins*fin_area}} psej={{nfins*fin_perim}} pdej={{nfins*fin_perim}}
.ends pins
xdiv cke rstb ck2g vddiv 0 nikso_div4
xlw ck2g 0 0 vdd 0 nikso_clkload
xlg ck2g vdd pins pfins=9 nfins=25
cck2g ck2g 0 2f

* SAMPLER CLOCK LOADS
* Every phase carries one sampler and, real or dummy in the slice, one shift-register bank,
* one flop and one buffer input. The dummy cell gives them here, except the divider's
* buffer on CKE, which is the real one.
vsampp sampp 0 pwl(0 0 100p {SAMPLER_INPUTS[0]})
vsampn sampn 0 pwl(0 0 100p {SAMPLER_INPUTS[1]})
xsde sampp sampn ckdb qde qbde 0 0 0 0 0 0 vdd 0 nikso_sampler
xsee sampp sampn ckeb qee qbee 0 0 0 0 0 0 vdd 0 nikso_sampler
xsdo sampp sampn ckd qdo qbdo 0 0 0 0 0 0 vdd 0 nikso_sampler
xseo sampp sampn cke qeo qbeo 0 0 0 0 0 0 vdd 0 nikso_sampler
xldd ckd ckd ckd vdd 0 nikso_clkload
xldb ckdb ckdb ckdb vdd 0 nikso_clkload
xle cke cke 0 vdd 0 nikso_clkload
xleb ckeb ckeb ckeb vdd 0 nikso_clkload

* WIRE LOAD
{chr(10).join(f"cw{net} {net} 0 {{{load}*wire_scale}}" for net, load in wires.items())}
{chr(10).join(f"cww{group[0]} w{group[0]} 0 {{{len(group)}*cw_code_bus*wire_scale}}" for group in groups)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p {stop * 1e9:.4g}n uic
wrdata {Path(name).stem}.txt v(ckdb) v(ckd) v(ckeb) v(cke) v(ck2g) i(vddpi) i(vddck) i(vddiv)
echo "pi_codes = {len(codes)}"
.endc
.end
"""
    return text


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else None
    for name, variant in VARIANTS.items():
        out = HERE / name
        if target is not None:
            if target.name != name:
                continue
            out = target
        out.write_text(deck(name, **variant))


if __name__ == "__main__":
    main()
