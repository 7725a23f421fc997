import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import rtl  # noqa: E402

# nikso_cal phases, as numbered in its enumeration
COMP_BITS = 2
COMP_ABOVE = 5
SAMP_BITS = 6
CENTRE_OUT = 10


def simulate(tmp_path, testbench, modules, plusargs=()):
    files = rtl.sources(modules=modules) + [rtl.TESTBENCHES / f"{testbench}.sv"]
    return rtl.icarus(files, testbench, tmp_path, plusargs)


# OUTPUT PARSING

def test_figures_known_answer():
    text = "case = data\nwords = 273\nwindow_centre_mv = -0.100\nnoise line\n"
    assert rtl.figures(text) == {"words": 273, "window_centre_mv": -0.1}


def test_figures_missing_name_fails():
    with pytest.raises(rtl.RtlError):
        rtl.figures("reset_output_bits = 111\n", required=["reset_unknown_outputs"])
    with pytest.raises(rtl.RtlError):
        rtl.figures("reset_unknown_outputs = x\n", required=["reset_unknown_outputs"])


def test_checks_parsing():
    assert rtl.checks("check centre ok\ncheck sampler0 bad\n") == [("centre", True),
                                                                 ("sampler0", False)]
    with pytest.raises(rtl.RtlError):
        rtl.checks("check centre maybe\n")


def test_missing_tool_and_source_fail(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.tool("nokit_simulator")
    with pytest.raises(rtl.RtlError):
        rtl.sources(modules=["nikso_nothing"])


# CALIBRATION

CAL_MODULES = ["nikso_cal"]


# "spread" has untrimmed samplers far wider apart than the check's m steps, which passes
# only because the comparator is checked after the sampler searches
@pytest.mark.parametrize("case", ["nominal", "negative", "spread"])
def test_calibration_converges(tmp_path, case):
    text = simulate(tmp_path, "cal_tb", CAL_MODULES, [f"+case={case}"])
    found = rtl.figures(text, required=["done", "fail", "checks_failed", "words"])
    results = rtl.checks(text)
    assert found["done"] == 1 and found["fail"] == 0, text
    assert {name for name, _ in results} >= {"comparator", "sampler0", "sampler1", "sampler2",
                                             "sampler3", "centre", "hysteresis"}
    assert all(passed for _, passed in results), text
    assert found["checks_failed"] == 0
    # the centring walk goes half across the 90-code window and back across all of it, at 14
    # words a step
    assert found["words"] < 2200


@pytest.mark.parametrize("case, phase", [
    ("comparator_range", COMP_BITS),
    ("sampler_range", SAMP_BITS),
    ("walk_range", CENTRE_OUT),
    ("weak_gain", COMP_ABOVE),
    # data keeps every density near 50%, so a sampler search wanders to a range end
    ("data", SAMP_BITS),
])
def test_calibration_fails(tmp_path, case, phase):
    text = simulate(tmp_path, "cal_tb", CAL_MODULES, [f"+case={case}"])
    found = rtl.figures(text, required=["done", "fail", "last_phase", "after_start_low"])
    assert found["fail"] == 1 and found["done"] == 0, text
    assert found["last_phase"] == phase, text
    # dropping start clears the flags for the next run
    assert found["after_start_low"] == 0


def test_calibration_fails_on_third_check(tmp_path):
    text = simulate(tmp_path, "cal_tb", CAL_MODULES, ["+case=weak_gain"])
    found = rtl.figures(text, required=["words"])
    # three rounds of comparator search, sampler searches and comparator check, 16 densities
    # of 5 settling words, 4 counted words and 3 cycles to decide, and two cycles to start
    # the sampler searches and the check
    assert 575 <= found["words"] <= 590, text


# SEQUENCER AND REGISTERS

def test_sequencer_steps_and_timeouts(tmp_path):
    text = simulate(tmp_path, "seq_tb", ["nikso_seq"])
    found = rtl.figures(text, required=["seq_failures", "idle_timeout_cycles",
                                        "reset_timeout_cycles"])
    assert found["seq_failures"] == 0, text
    assert 3 * 1024 <= found["idle_timeout_cycles"] <= 3 * 1024 + 4
    assert 2 * 1024 <= found["reset_timeout_cycles"] <= 2 * 1024 + 4
    assert len(rtl.checks(text)) >= 25


def test_registers_write_read_and_crossing(tmp_path):
    text = simulate(tmp_path, "regs_tb", ["nikso_sync", "nikso_xfer", "nikso_regs"])
    found = rtl.figures(text, required=["regs_failures", "crossing_torn", "crossing_changes"])
    assert found["regs_failures"] == 0, text
    assert found["crossing_torn"] == 0
    assert found["crossing_changes"] >= 400


# RESET TEST

def test_reset_leaves_no_unknown_output():
    run = subprocess.run([sys.executable, str(rtl.TESTBENCHES / "reset_test.py")],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    found = rtl.figures(run.stdout, required=["reset_unknown_outputs", "reset_output_bits"])
    assert found["reset_output_bits"] == 111
    assert found["reset_unknown_outputs"] == 0


def test_reset_testbench_sees_unknown_outputs(tmp_path):
    # the same testbench without the reset pulse must count unknown outputs
    text = (rtl.TESTBENCHES / "reset_tb.sv").read_text()
    assert "#2.3 rst_n = 1'b0;" in text
    variant = tmp_path / "reset_tb.sv"
    variant.write_text(text.replace("#2.3 rst_n = 1'b0;", "#2.3 rst_n = 1'b1;"))
    output = rtl.icarus(rtl.sources() + [variant], "reset_tb", tmp_path / "run")
    found = rtl.figures(output, required=["reset_unknown_outputs"])
    assert found["reset_unknown_outputs"] > 50


# LINT AND SYNTHESIS

def test_verilator_lint(tmp_path):
    run = subprocess.run([rtl.tool("verilator"), "--lint-only", "-Wall",
                          "--top-module", rtl.TOP,
                          "--Mdir", str(tmp_path)] + [str(path) for path in rtl.sources()],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr


def test_yosys_synthesis_has_no_latch(tmp_path):
    files = " ".join(str(path) for path in rtl.sources())
    # nikso_des2 draws the CK1G gate as a kit cell, read here as a black box
    kit = sorted((Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib"
                  / "NLDM").glob("asap7sc7p5t_INVBUF_LVT_SS_nldm_*.lib*"))
    assert len(kit) == 1, kit
    script = (f"read_liberty -lib {kit[0]}; read_slang {files}; synth -top {rtl.TOP}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
              "stat")
    run = subprocess.run([rtl.tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                         capture_output=True, text=True, timeout=900)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ERROR" not in log
    assert "$_DFF" in log


# BRING-UP OF THE WHOLE LOGIC

def test_bringup_to_data_and_through_idle(tmp_path):
    text = simulate(tmp_path, "bringup_tb", rtl.MODULES)
    found = rtl.figures(text, required=[
        "calibrated_state", "acquire_waits", "cal_fail", "locked", "word_valid", "readback_matches",
        "integral_gain_arrived", "tracking_gain", "errors_before_idle", "idle_status", "final_state",
        "final_cal_fail", "visited_error", "visited_idle", "code_moves", "code_moves_after_rise",
        "gain_schedule", "middle_from_words", "track_from_words", "bus_loads", "bus_load_moves",
        "bus_load_max_cells", "bus_load_bad_flips", "bus_load_bad_weights", "bus_quadrant_flips"])
    assert found["calibrated_state"] == 3 and found["cal_fail"] == 0, text
    assert found["acquire_waits"] == 1, text
    assert found["locked"] == 1 and found["word_valid"] == 1, text
    assert found["readback_matches"] == 1
    assert found["integral_gain_arrived"] == 1
    assert found["tracking_gain"] == 1
    # acquisition 8, then 2, then 1, counted in words that vote; the gain register in CK2G
    # takes the count on the loop's next edge, so the middle gain starts a voting word later
    assert found["gain_schedule"] == 821
    assert found["middle_from_words"] == 513 and found["track_from_words"] == 1024
    assert found["errors_before_idle"] == 0, text
    assert found["idle_status"] == 1 and found["visited_idle"] == 1
    assert found["final_state"] == 5 and found["final_cal_fail"] == 0
    assert found["visited_error"] == 0
    # the code bus moves only away from the CK2G rising edge that the slice latches on
    assert found["code_moves"] > 1000
    assert found["code_moves_after_rise"] == 0
    # every CK2G load of the slice moves one unit cell at most, quadrant bits only at zero current
    assert found["bus_load_moves"] > 1000 and found["bus_quadrant_flips"] > 10
    assert found["bus_load_max_cells"] == 1
    assert found["bus_load_bad_flips"] == 0 and found["bus_load_bad_weights"] == 0


@pytest.mark.parametrize("case", ["offset", "data"])
def test_bringup_calibration_failure_reaches_error(tmp_path, case):
    text = simulate(tmp_path, "bringup_tb", rtl.MODULES, [f"+case={case}"])
    found = rtl.figures(text, required=["final_state", "final_cal_fail", "status_cal_fail",
                                        "status_fault_state", "locked"])
    assert found["final_state"] == 7, text
    assert found["final_cal_fail"] == 1 and found["status_cal_fail"] == 1
    # the error came from the calibration step
    assert found["status_fault_state"] == 2
    assert found["locked"] == 0
