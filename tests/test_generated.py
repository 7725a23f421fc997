import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# GENERATORS AND THEIR COMMITTED OUTPUT
# Each command writes the file named by {out}; the Makefile's `generated` target runs the same.
GENERATED = [
    ("spice/gen_pi.py {{}} {out}", "spice/nikso_pi.sp"),
    ("bench/decks/gen_pi_code.py {out}", "bench/decks/pi_code.sp"),
    ("bench/decks/gen_model_pi.py {out}", "bench/decks/model_pi.sp"),
    ("bench/decks/gen_model_pi.py {out}", "bench/decks/model_pi_half.sp"),
]


@pytest.mark.parametrize("command, committed", GENERATED, ids=[item[1] for item in GENERATED])
def test_generated_file_is_current(tmp_path, command, committed):
    out = tmp_path / Path(committed).name
    words = shlex.split(command.format(out=out))
    subprocess.run([sys.executable, str(ROOT / words[0])] + words[1:], check=True, cwd=ROOT)
    assert out.read_text() == (ROOT / committed).read_text(), f"{committed} is stale: run make generated"


def test_makefile_runs_every_generator():
    text = (ROOT / "Makefile").read_text()
    for command, _ in GENERATED:
        assert shlex.split(command)[0] in text
