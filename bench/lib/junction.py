"""Source and drain junction terms of a device line, kept in step with its fin count."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DIFFUSION = ROOT / "spice" / "nikso_diffusion.sp"
UNITS = (("asej", "fin_area"), ("adej", "fin_area"), ("psej", "fin_perim"), ("pdej", "fin_perim"))
NFIN = re.compile(r"\bnfin=(\S+)", re.I)
TERM = re.compile(r"\s*\b(asej|adej|psej|pdej)=\{\s*([^*}]+?)\s*\*\s*(fin_area|fin_perim)\s*\}", re.I)
ANY_TERM = re.compile(r"\b(asej|adej|psej|pdej)\s*=", re.I)
DEVICE = re.compile(r"^\s*n\w*\s+(\S+\s+){4}[np]mos_\w+\b", re.I)


class JunctionError(ValueError):
    pass


def terms(fins):
    """The four junction terms of a device of the given fins (a number or an expression)."""
    return " ".join(f"{name}={{{fins}*{unit}}}" for name, unit in UNITS)


def fins_of(line):
    match = NFIN.search(line.partition("$")[0])
    if not match:
        raise JunctionError(f"device line without nfin: {line.strip()!r}")
    value = match.group(1)
    return value[1:-1] if value.startswith("{") and value.endswith("}") else value


def refit(line):
    """The device line with its junction terms set for its own fin count, comment kept."""
    body, mark, comment = line.partition("$")
    fins = fins_of(body)
    body = TERM.sub("", body).rstrip()
    if ANY_TERM.search(body):
        raise JunctionError(f"junction term not of the form {{N*fin_area}}: {line.strip()!r}")
    return f"{body} {terms(fins)}" + (f" {mark}{comment}" if mark else "")


def check(line):
    """Raise unless the device line carries all four terms, each for its own fin count."""
    body = line.partition("$")[0]
    fins = fins_of(body)
    found = {match.group(1).lower(): (match.group(2), match.group(3).lower())
             for match in TERM.finditer(body)}
    for name, unit in UNITS:
        if name not in found:
            raise JunctionError(f"device line without {name}: {line.strip()!r}")
        count, used = found[name]
        if used != unit or count.replace(" ", "") != fins.replace(" ", ""):
            raise JunctionError(f"{name} is not {fins} times {unit}: {line.strip()!r}")
    if len(ANY_TERM.findall(body)) != len(UNITS):
        raise JunctionError(f"junction term repeated or malformed: {line.strip()!r}")


def device_lines(text):
    """The transistor lines of a netlist, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [line for line in joined.splitlines() if DEVICE.match(line)]


def check_text(text):
    """Raise on the first transistor line of a netlist or deck without its junction terms."""
    for line in device_lines(text):
        check(line)


def params_line():
    """The .param line of the diffusion file, for decks that include no file."""
    lines = [line for line in DIFFUSION.read_text().splitlines() if line.startswith(".param")]
    if len(lines) != 1:
        raise JunctionError(f"{DIFFUSION} holds {len(lines)} .param lines")
    return lines[0]
