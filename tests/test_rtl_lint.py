import os
import subprocess
from pathlib import Path

import pytest

from rtl_tools import RTL, tool

MODULES = ["nikso_des2", "nikso_cdr", "nikso_prbs"]
# modules that another one instantiates
USES = {"nikso_cdr": ["nikso_encoder"]}


# kit cells that a module draws by name, read as black boxes for synthesis
KIT_CELLS = {"nikso_des2": "asap7sc7p5t_INVBUF_LVT_SS_nldm_*.lib*"}


def kit_libraries(module):
    if module not in KIT_CELLS:
        return []
    folder = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
    found = sorted(folder.glob(KIT_CELLS[module]))
    if len(found) != 1:
        pytest.fail(f"expected one {KIT_CELLS[module]} in {folder}, found {len(found)}")
    return [f"read_liberty -lib {found[0]}; "]


def files(module):
    return [str(RTL / f"{name}.sv") for name in USES.get(module, []) + [module]]


@pytest.mark.parametrize("module", MODULES)
def test_verilator_lint_is_clean(module):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", module]
                            + files(module), capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr


@pytest.mark.parametrize("module", MODULES)
def test_synthesises_without_latches(module, tmp_path):
    script = ("".join(kit_libraries(module)) + f"read_slang {' '.join(files(module))}; "
              f"synth -top {module}; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR* t:$sr; "
              "select -assert-min 1 t:$_DFF*; stat")
    result = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
