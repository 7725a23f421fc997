import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "lib"))
import deck  # noqa: E402
import wires  # noqa: E402

WIRES_TEXT = """.param wire_c_signal=0.173e-15 wire_c_clock=0.145e-15
.param len_a=12.5 len_b=5.1
.param cw_a={len_a*wire_c_clock}
.param cw_b={len_b*wire_c_signal}
"""


def rx_text(skip=None, replaced=None):
    """A slice body with every listed net loaded, less one net, or one net's load replaced."""
    lines = [".subckt nikso_rx A B"]
    for net in wires.INTER_BLOCK:
        if net == skip:
            continue
        load = "{cw_a*wire_scale}" if net.startswith("CK") else "{cw_b*wire_scale}"
        if replaced and replaced[0] == net:
            load = replaced[1]
        lines.append(f"CW_{net} {net} VSS {load}")
    return "\n".join(lines + [".ends nikso_rx"])


def test_known_loads():
    result = wires.loads(rx_text(), WIRES_TEXT)
    assert result["CKD"] == pytest.approx(1.8125e-15)
    assert result["SAMPP"] == pytest.approx(0.8823e-15)
    assert result["W31"] == pytest.approx(0.8823e-15)


def test_slice_has_every_floorplan_load():
    result = wires.slice_loads()
    assert set(result) == set(wires.INTER_BLOCK)
    assert result["CKD"] == result["CKEB"] == pytest.approx(12.5 * 0.145e-15)
    assert result["PIDP"] == result["PIEN"]
    assert all(0.1e-15 < value < 5e-15 for value in result.values())


def test_missing_net_fails():
    with pytest.raises(wires.WireError, match="CKEB"):
        wires.loads(rx_text(skip="CKEB"), WIRES_TEXT)


def test_local_load_on_listed_net_fails():
    with pytest.raises(wires.WireError, match="CKD"):
        wires.loads(rx_text(replaced=("CKD", "{0.15f*wire_scale}")), WIRES_TEXT)


def test_undefined_or_garbled_parameter_fails():
    with pytest.raises(wires.WireError, match="cw_b"):
        wires.loads(rx_text(), WIRES_TEXT.replace(".param cw_b", "* cw_b"))
    with pytest.raises(wires.WireError):
        wires.params(".param cw_a={len_x*wire_c_clock}")
    with pytest.raises(wires.WireError):
        wires.params(".param len_a")


def test_decks_include_the_wire_file():
    text = deck.compose("title\nV1 a 0 1\n.end\n", "* header\n", "")
    assert f".include {wires.WIRES}" in text.splitlines()


def test_second_load_on_a_net_fails():
    text = rx_text().replace(".ends nikso_rx", "CW_SAMPN2 SAMPN VSS {cw_b*wire_scale}\n.ends nikso_rx")
    with pytest.raises(wires.WireError, match="SAMPN carries 2"):
        wires.loads(text, WIRES_TEXT)
