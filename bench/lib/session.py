"""An interactive ngspice process driven line by line through its pipe mode."""

import os
import re
import subprocess
import time
from pathlib import Path

import deck

MARK = "@@done@@"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SessionError(RuntimeError):
    pass


class Session:
    def __init__(self, deck_path, folder, log_name="session.log"):
        self.folder = Path(folder)
        deck.spiceinit(self.folder)
        self.log = open(self.folder / log_name, "w")
        self.start = os.times()
        self.opened = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-p", str(Path(deck_path).resolve())],
                                        cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("echo started")

    def command(self, *lines):
        """Send commands and return the output lines up to the end mark; a failure raises."""
        if self.process.poll() is not None:
            raise SessionError(f"ngspice has exited with {self.process.returncode}")
        text = "\n".join(lines) + f"\necho {MARK}\n"
        self.log.write(f"* {time.monotonic() - self.opened:.3f} s\n" + text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError as exc:
            raise SessionError("ngspice closed its input") from exc
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SessionError("ngspice ended before the command finished, see the session log")
            line = line.rstrip("\n")
            if line.strip() == MARK:
                break
            output.append(line)
        self.log.write("\n".join(output) + "\n")
        bad = [line for line in output if deck.FATAL.search(line) and "warning" not in line.lower()]
        if bad:
            raise SessionError(f"ngspice reported a failure: {bad[0].strip()}")
        return output

    def values(self, *lines):
        """Run commands and return every `name = number` they print."""
        found = {}
        for line in self.command(*lines):
            match = VALUE.match(line.split("->")[-1])
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        return found

    def measure(self, points):
        """Values of expressions at given times, from the running transient plot.

        points maps a result name to (expression, time). Every name must come back, since a
        failed `meas` keeps an old value and prints nothing new.
        """
        # results get a prefix, since a result named like a node replaces that node's vector
        lines = [f"meas tran m_{name} find {expression} at={moment:.6e}"
                 for name, (expression, moment) in points.items()]
        found = {}
        for start in range(0, len(lines), 64):
            found.update(self.values(*lines[start:start + 64]))
        missing = [name for name in points if f"m_{name}".lower() not in found]
        if missing:
            raise SessionError(f"measurement failed for {', '.join(missing[:4])}")
        return {name: found[f"m_{name}".lower()] for name in points}

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def cpu_seconds(self):
        now = os.times()
        return (now.children_user + now.children_system
                - self.start.children_user - self.start.children_system)
