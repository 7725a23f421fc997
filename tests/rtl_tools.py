import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = Path(__file__).resolve().parent / "cases"
TIMEOUT_S = 600


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def build(folder, *sources):
    image = Path(folder) / "sim.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run(image, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs),
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def rows(text, tag, count):
    """Fields of the lines starting with tag; the output must end with its word count."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [tag]]
    assert f"words {count}" in text.splitlines(), text[-2000:]
    assert len(found) == count
    return found


def to_words(bits):
    """16-bit words from a bit list, bit 0 of each word first in time."""
    assert len(bits) % 16 == 0
    return [sum(bit << i for i, bit in enumerate(bits[k:k + 16])) for k in range(0, len(bits), 16)]
