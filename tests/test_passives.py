import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "spice").glob("nikso_*.sp"))

# ROLE OF EVERY RESISTOR AND CAPACITOR
# Wire loads (CW_*) are the estimated wiring of each net and are not listed.
ROLES = {
    "nikso_term": {"R1": "termination", "R2": "termination", "C1": "centre-tap decoupling"},
    "nikso_comp": {"RSP": "level shift", "RSN": "level shift", "CSP": "level-shift bypass", "CSN": "level-shift bypass"},
    "nikso_gain": {"R1": "load", "R2": "load"},
    "nikso_bias": {"C1": "bias-line decoupling", "C2": "bias-line decoupling"},
    "nikso_pi": {"RLP": "load", "RLN": "load", "CFP": "output filter", "CFN": "output filter",
                 "CHP": "half-speed filter", "CHN": "half-speed filter", "CNB": "bias-line decoupling"},
    "nikso_clkbuf": {"CP1": "input coupling", "CN1": "input coupling",
                     "RP1": "self-bias feedback", "RN1": "self-bias feedback",
                     "CP2": "interstage coupling", "CN2": "interstage coupling",
                     "RP2": "self-bias feedback", "RN2": "self-bias feedback"},
}


def passives(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    found, cell = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words[0][0] in "RrCc" and not words[0].upper().startswith("CW_"):
            found.append((cell, words[0].upper()))
    return found


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_every_passive_has_a_role(path):
    unlisted = [f"{cell}.{name}" for cell, name in passives(path) if name not in ROLES.get(cell, {})]
    assert not unlisted, f"resistor or capacitor without a role: {unlisted}"


def test_every_listed_passive_exists():
    present = {(cell, name) for path in CELLS for cell, name in passives(path)}
    missing = [f"{cell}.{name}" for cell, names in ROLES.items() for name in names if (cell, name) not in present]
    assert not missing, f"listed but not in the netlists: {missing}"


def test_reader_sees_a_resistor_and_skips_wire_loads(tmp_path):
    deck = tmp_path / "nikso_example.sp"
    deck.write_text(".subckt nikso_example A B VSS\nRX A B {1k*rscale}\nCW_A A VSS {0.15f}\n"
                    "NM1 A B VSS VSS nmos_lvt l=21n nfin=1\n.ends nikso_example\n")
    assert passives(deck) == [("nikso_example", "RX")]
