import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow" / "constraint.sdc"
NETLIST = ROOT / "tests" / "cases" / "sdc" / "two_loads.v"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
LIBRARIES = ["asap7sc7p5t_SEQ_LVT_SS_nldm_*.lib*", "asap7sc7p5t_INVBUF_LVT_SS_nldm_*.lib*",
             "asap7sc7p5t_SIMPLE_LVT_SS_nldm_*.lib*"]
LAYOUTS = ["asap7_tech_1x_*.lef", "asap7sc7p5t_28_L_1x_*.lef"]
TIMEOUT_S = 120


def kit_file(folder, pattern):
    found = sorted((PLATFORM / folder).glob(pattern))
    if len(found) != 1:
        pytest.fail(f"expected one {pattern} under {PLATFORM / folder}, found {len(found)}")
    return found[0]


def timing(netlist_text, tmp_path):
    """Output and exit code of the SDC read on a netlist, in sta or else in openroad."""
    netlist = tmp_path / "netlist.v"
    netlist.write_text(netlist_text)
    lines = [f"read_liberty {kit_file('lib/NLDM', pattern)}" for pattern in LIBRARIES]
    if shutil.which("sta"):
        command = ["sta", "-no_init", "-no_splash", "-exit"]
    elif shutil.which("openroad"):
        command = ["openroad", "-no_init", "-no_splash", "-exit"]
        lines = [f"read_lef {kit_file('lef', pattern)}" for pattern in LAYOUTS] + lines
    else:
        pytest.fail("neither sta nor openroad is installed")
    lines += [f"read_verilog {netlist}", "link_design nikso_logic", f"read_sdc {SDC}",
              "report_checks -path_delay max > /dev/null", "foreach clock [all_clocks] {",
              "    puts \"clock [get_name $clock] [get_property $clock period]"
              " [get_full_name [get_property $clock sources]]\"",
              "}"]
    script = tmp_path / "sdc.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(command + [str(script)], capture_output=True, text=True, timeout=TIMEOUT_S,
                            cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def clocks(text):
    return {fields[1]: (float(fields[2]), fields[3]) for fields in
            (line.split() for line in text.splitlines()) if fields[:1] == ["clock"] and len(fields) == 4}


def test_netlist_puts_a_second_load_beside_the_gate():
    text = NETLIST.read_text()
    loads = [line for line in text.splitlines() if ".A(divider_n)" in line]
    assert len(loads) == 2 and any("des2.ck1g_gate" in line for line in loads)
    # the flow names each flop's tie cell after the flop, and the loop set must not count it
    assert "TIEHIx1_ASAP7_75t_L \\cdr.previous_valid$_DFFE_NN0P__7 " in text


def test_ck1g_lands_on_the_named_gate(tmp_path):
    code, text = timing(NETLIST.read_text(), tmp_path)
    assert code == 0, text[-3000:]
    assert clocks(text) == {"CK2G": (500.0, "ck2g"), "CKREF": (1000.0, "ckref"),
                            "CK1G": (1000.0, "des2.ck1g_gate/Y")}


def test_netlist_without_the_named_gate_stops(tmp_path):
    text = NETLIST.read_text().replace(r"\des2.ck1g_gate ", r"\des2.ck1g_inverter ")
    assert "ck1g_gate" not in text
    code, output = timing(text, tmp_path)
    assert code != 0
    assert "'des2.ck1g_gate' gives 0 cells" in output
    assert "clock CK1G" not in output


def test_loop_register_group_larger_than_its_rtl_stops(tmp_path):
    extra = ("  DFFHQNx1_ASAP7_75t_L \\cdr.previous_valid_copy$_DFFE_NN0P_  "
             "(.CLK(ck2g_n), .D(data_even[0]), .QN());\nendmodule")
    text = NETLIST.read_text().replace("endmodule", extra)
    code, output = timing(text, tmp_path)
    assert code != 0
    assert "'cdr.previous_valid*' gives 2 registers, expected 1 to 1" in output
