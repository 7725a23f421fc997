import subprocess

import pytest

from rtl_tools import RTL, tool

MODULES = ["nikso_des2", "nikso_cdr", "nikso_prbs", "nikso_slew"]
# modules that another one instantiates
USES = {"nikso_cdr": ["nikso_encoder"], "nikso_slew": ["nikso_encoder"]}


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
    script = (f"read_slang {' '.join(files(module))}; synth -top {module}; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR* t:$sr; "
              "select -assert-min 1 t:$_DFF*; stat")
    result = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
