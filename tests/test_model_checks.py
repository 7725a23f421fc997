import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import model_run  # noqa: E402

BUGS = ROOT / "tests" / "bugs"
PATCHES = sorted(BUGS.glob("*.patch"))
WRAPPER = "bench/sv/model_icarus.sv"
STAND_INS = ("model/nikso_model_pkg.sv", "model/nikso_pi.sv")
PARAMS = "tests/cases/model_params_tt"
TOP = "model_icarus"
WORDS = 2700
TIMEOUT_S = 300
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9][0-9.eE+-]*)$")
REPORT = re.compile(r"^(ERROR|FATAL|WARNING): [^:]+:\d+: (.*)$")


class IcarusError(RuntimeError):
    pass


# ICARUS RUN OF THE MODEL AND THE LOGIC

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def sources(root):
    """The Icarus bench first, for its package, then the model without its two stand-ins, then
    the logic, whose files set no default net type for what follows them."""
    names = [WRAPPER] + [name for name in model_run.MODEL_FILES if name not in STAND_INS]
    files = [Path(root) / name for name in names] + sorted((Path(root) / "rtl").glob("*.sv"))
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) == len(names):
        raise IcarusError("missing sources: " + (", ".join(missing) or "no rtl/*.sv"))
    return files


def run(root, folder, words=WORDS, params=None):
    """Output of the Icarus bench built from the tree at root, run in folder."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", TOP]
                           + [str(path) for path in sources(root)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise IcarusError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    params = Path(params) if params else root / PARAMS / "params.txt"
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+params={params}",
                             f"+pi_table={root / PARAMS / 'pi_table.txt'}", f"+words={words}"],
                            cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise IcarusError(f"vvp exited with {result.returncode}:\n{output[-3000:]}")
    return output


def reports(text):
    """The messages of the ERROR, FATAL and WARNING lines that the checks print."""
    return [match.group(2) for match in map(REPORT.match, text.splitlines()) if match]


def figures(text, required):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
        elif line.split()[1:2] == ["="]:
            raise IcarusError(f"unparsed figure line: {line!r}")
    missing = [name for name in required if name not in found]
    if missing:
        raise IcarusError(f"no figure {', '.join(missing)} in:\n{text[-2000:]}")
    return found


def tree_copy(destination):
    for name in ["bench/sv", "model", "rtl", PARAMS]:
        shutil.copytree(ROOT / name, destination / name)
    return destination


def distinct(messages):
    """Each message with its figures taken out, once."""
    return {re.sub(r"\(.*\)", "()", message) for message in messages}


FIGURES = ["words", "state", "cal_words", "data_words", "hyst_moves", "trim_moves", "code_moves", "code_loads",
           "sampler_edges", "simulated_ns"]


def test_model_and_logic_run_from_reset_to_data_with_every_pin_known(tmp_path):
    text = run(ROOT, tmp_path)
    assert reports(text) == [], text[-3000:]
    found = figures(text, FIGURES)
    assert found["words"] == WORDS
    # calibration moved the trims and the hysteresis under the checks, and the loop then moved
    # the code bus under the code register's checks
    assert found["state"] == 5
    assert 1500 <= found["cal_words"] <= 2600
    assert 0 < found["data_words"] - found["cal_words"] <= 200
    assert found["hyst_moves"] >= 1 and found["trim_moves"] >= 50
    assert found["code_moves"] >= 200
    # CK2G at 2 GHz and CKD at 8 GHz from the reset release at 20 ns
    assert 2 * WORDS - 50 <= found["code_loads"] <= 2 * WORDS + 50
    assert 8 * WORDS - 200 <= found["sampler_edges"] <= 8 * WORDS + 400


EXPECTED = {
    "code_bus_undriven": {"code register: PIW or PIS unknown ()"},
    "hysteresis_undriven": {"front end: HYST is unknown ()"},
    "comparator_trim_undriven": {"front end: TRIMC is unknown ()"},
    "sampler_trims_undriven": {f"sampler {name}: trim is unknown ()" for name in ("de", "do", "ee", "eo")},
}


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_undriven_pin_fires_its_check_alone(tmp_path, patch):
    tree = tree_copy(tmp_path / "tree")
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    messages = reports(run(tree, tmp_path / "run", words=50))
    assert distinct(messages) == EXPECTED[patch.stem]
    # the check fires at every edge it runs on, not once
    assert len(messages) >= 20


def test_every_bug_is_expected_and_says_so():
    assert sorted(path.stem for path in PATCHES) == sorted(EXPECTED)
    for patch in PATCHES:
        assert patch.read_text().startswith("This is a deliberate test bug")
        result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stderr


def test_stand_ins_replace_only_the_package_and_the_interpolator():
    text = (ROOT / WRAPPER).read_text()
    assert "package nikso_model_pkg;" in text and "module nikso_pi" in text
    names = [path.name for path in sources(ROOT)]
    assert "nikso_model_pkg.sv" not in names and "nikso_pi.sv" not in names
    assert {"nikso_picode.sv", "nikso_frontend.sv", "nikso_sampler.sv", "nikso_rx_model.sv",
            "nikso_logic.sv"} <= set(names)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(IcarusError, match="cannot open parameter file"):
        run(ROOT, tmp_path, words=10, params=tmp_path / "params.txt")


def test_reports_and_figures_are_read_and_garbage_fails():
    text = ("ERROR: model/nikso_picode.sv:61: code register: PIW or PIS unknown (zzzzzzzz, 00)\n"
            "       Time: 20500000  Scope: model_icarus.slice.picode\n"
            "words = 300\nstate = 2\n")
    assert reports(text) == ["code register: PIW or PIS unknown (zzzzzzzz, 00)"]
    assert figures(text, ["words", "state"]) == {"words": 300.0, "state": 2.0}
    with pytest.raises(IcarusError):
        figures(text, ["words", "code_loads"])
    with pytest.raises(IcarusError):
        figures("words = x\n", ["words"])


# CODE BUS HELD DURING THE LOAD PULSE

@pytest.fixture(scope="module")
def picode_bench():
    folder = ROOT / "build" / "picode_test"
    binary = folder / "picode_tb"
    files = [ROOT / "model" / "nikso_picode.sv", ROOT / "tests" / "cases" / "picode_tb.sv"]
    if not binary.exists() or binary.stat().st_mtime < max(path.stat().st_mtime for path in files):
        result = subprocess.run([tool("verilator"), "--binary", "--timing", "--assert", "-j", "1", "-Wno-fatal",
                                 "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "--Mdir", str(folder), "-o",
                                 "picode_tb", "--top-module", "picode_tb"] + [str(path) for path in files],
                                capture_output=True, text=True, timeout=TIMEOUT_S)
        assert result.returncode == 0, result.stderr[-2000:]
    return binary


def picode_run(binary, *plusargs):
    result = subprocess.run([str(binary)] + list(plusargs), capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# CK2G rises every 500 ps and falls 250 ps later, where the logic moves the bus
@pytest.mark.parametrize("plusargs, message", [
    (["+move_ps=0", "+bus_first"], "moved at the CK2G rising edge"),
    (["+move_ps=0"], "moved at the CK2G rising edge"),
    (["+move_ps=10"], "moved 10.0 ps after CK2G rose"),
    (["+move_ps=102"], "moved 102.0 ps after CK2G rose"),
])
def test_bus_moving_inside_the_load_pulse_fires(picode_bench, plusargs, message):
    code, text = picode_run(picode_bench, *plusargs)
    assert code != 0 and message in text, text


@pytest.mark.parametrize("plusargs", [["+move_ps=104"], ["+move_ps=250"], ["+move_ps=260"], ["+move_ps=499"]])
def test_bus_moving_after_the_load_pulse_is_silent(picode_bench, plusargs):
    code, text = picode_run(picode_bench, *plusargs)
    assert code == 0 and "%Error" not in text, text
    # eight loads after the reset release, each taking the code that stood at its edge
    assert figures(text, ["loads", "code"]) == {"loads": 8.0, "code": 9.0}


def test_quadrant_bit_moving_inside_the_load_pulse_fires(picode_bench):
    code, text = picode_run(picode_bench, "+move_ps=50", "+quadrant")
    assert code != 0 and "moved 50.0 ps after CK2G rose" in text, text
    code, text = picode_run(picode_bench, "+move_ps=250", "+quadrant")
    assert code == 0 and "%Error" not in text, text
    # S0 flips at full weight, where quadrants 0 and 1 meet at code 32
    assert figures(text, ["loads", "code"]) == {"loads": 8.0, "code": 32.0}


def test_bus_moving_in_reset_is_silent(picode_bench):
    code, text = picode_run(picode_bench, "+move_ps=10", "+in_reset")
    assert code == 0 and "%Error" not in text, text
    assert figures(text, ["loads", "code"]) == {"loads": 0.0, "code": 0.0}


def test_picode_bench_without_its_move_fails(picode_bench):
    code, text = picode_run(picode_bench)
    assert code != 0 and "no +move_ps" in text


def test_bus_moving_inside_the_load_pulse_fires_in_icarus(tmp_path):
    image = tmp_path / "picode.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "picode_tb",
                    str(ROOT / "model" / "nikso_picode.sv"), str(ROOT / "tests" / "cases" / "picode_tb.sv")],
                   check=True, capture_output=True, timeout=TIMEOUT_S)
    inside = subprocess.run([tool("vvp"), "-n", str(image), "+move_ps=50"], capture_output=True, text=True,
                            timeout=60).stdout
    after = subprocess.run([tool("vvp"), "-n", str(image), "+move_ps=250"], capture_output=True, text=True,
                           timeout=60).stdout
    assert distinct(reports(inside)) == {"code register: PIW or PIS moved 50.0 ps after CK2G rose, inside the "
                                         "103 ps load pulse"}
    assert reports(after) == [] and figures(after, ["loads", "code"]) == {"loads": 8.0, "code": 9.0}
