"""Running ngspice from a command bench, and reading what it printed.

A command bench writes its deck into its own folder (signoff's $SIGNOFF_DIR), runs one ngspice process, and reads
back 'name = number' lines and wrdata tables. Any error line, a missing value or a garbled table raises: a check
that can't run fails.
"""
import math
import os
import re
import subprocess
from pathlib import Path

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.#]*(?:\([\w.,#]*\))?)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*(?:(?:at|from|to)\s*=.*)?$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|undefined parameter|failed!", re.I)


class SpiceError(RuntimeError):
    """ngspice failed, printed an error, or left out a value that was asked for."""


def values(text):
    """{name in lower case: last value} of the 'name = number' lines in a log."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def errors(text):
    """The lines of a log that void its results."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def need(found, *names):
    """The named values, each finite; a missing or non-finite one raises."""
    out = []
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise SpiceError(f"ngspice printed no value for {name}")
        if not math.isfinite(value):
            raise SpiceError(f"{name} = {value}: not a finite number")
        out.append(value)
    return out


def run(deck, folder, minutes=30, accounted=None):
    """Run 'ngspice -b deck' in folder with one thread; return the log's text, raising on any error. accounted: a
    function that takes an error line and returns True where the caller checks that line itself (the co-simulation's
    time reversals, etavel/cosim.py); every other error line raises."""
    folder = Path(folder)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env=env)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {minutes} minutes on {deck}") from None
    text = done.stdout + done.stderr
    (folder / (Path(deck).stem + ".log")).write_text(text)
    bad = [line for line in errors(text) if not (accounted and accounted(line))]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(bad[:3])}")
    return text


def table(path, columns):
    """The rows of a wrdata file as lists of floats, checking each row's width (wrdata writes x, y pairs)."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no table {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not numbers: {line.strip()[:60]}") from None
        if len(row) != columns:
            raise SpiceError(f"{path}:{number}: {len(row)} columns, not {columns}")
        rows.append(row)
    if not rows:
        raise SpiceError(f"{path} is empty")
    return rows


class Session:
    """One ngspice process in pipe mode, driven a command at a time, so that a bench can compute between runs
    (the trim search) without loading the models again. Every command's output is checked for errors and kept
    in the log."""

    SENTINEL = "@@etavel-done@@"

    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = Path(folder)
        self.log = self.folder / log_name
        self.text = []
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=env)
        self.cmd("echo loaded")

    def cmd(self, command):
        """Run one or more lines of commands; return what they printed, raising on an error line."""
        if self.process.poll() is not None:
            raise SpiceError("ngspice is no longer running")
        self.process.stdin.write(f"{command}\necho {self.SENTINEL}\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SpiceError(f"ngspice stopped during: {command[:80]}")
            if line.strip().endswith(self.SENTINEL) and "echo" not in line:
                break
            out.append(line)
        text = "".join(out)
        self.text.append(text)
        bad = errors(text)
        if bad:
            self.close()
            raise SpiceError(f"ngspice failed on '{command[:60]}': {'; '.join(bad[:3])}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.write_text("".join(self.text))
