"""Sources of the logic and Icarus runs of its testbenches."""

import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TESTBENCHES = ROOT / "bench" / "logic"
TOP = "nikso_logic"
MODULES = ["nikso_sync", "nikso_xfer", "nikso_des2", "nikso_encoder", "nikso_cdr",
           "nikso_prbs", "nikso_cal", "nikso_line", "nikso_seq", "nikso_regs", "nikso_logic"]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9][0-9.eE+-]*)\s*$")


class RtlError(RuntimeError):
    pass


def sources(modules=MODULES, extra=()):
    """One file a module in rtl/, in the order above; an extra file named after a module
    takes the place of that module's file, any other is added."""
    extra = [Path(path) for path in extra]
    replaced = {path.stem: path for path in extra if path.stem in modules}
    files = [replaced.get(name, RTL / f"{name}.sv") for name in modules]
    files += [path for path in extra if path.stem not in modules]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise RtlError(f"missing source files: {', '.join(missing)}")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} is not on PATH")
    return path


def icarus(files, top, folder, plusargs=(), timeout_s=600):
    """Compile with iverilog -g2012 and run vvp in folder; returns the simulation's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", top]
                           + [str(path) for path in files],
                           capture_output=True, text=True, timeout=timeout_s)
    if build.returncode != 0:
        raise RtlError(f"iverilog failed on {top}:\n{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs), cwd=folder,
                         capture_output=True, text=True, timeout=timeout_s)
    if run.returncode != 0:
        raise RtlError(f"vvp failed on {top} (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return run.stdout


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(text, required=()):
    """The "name = number" lines of a run; a required name that is absent is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            found[match.group(1)] = int(value) if value.is_integer() and "." not in match.group(2) else value
    missing = [name for name in required if name not in found]
    if missing:
        raise RtlError(f"no figure {', '.join(missing)} in the output:\n{text}")
    return found


def checks(text):
    """The self-checks of a testbench: (name, passed) for each "check NAME ok|bad" line."""
    result = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "check":
            if words[2] not in ("ok", "bad"):
                raise RtlError(f"garbled check line: {line!r}")
            result.append((words[1], words[2] == "ok"))
    return result
