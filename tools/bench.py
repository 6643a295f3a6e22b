"""Shared parts of the command benches: the run's conditions, kit standard cells, ngspice runs."""

import math
import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                    r"Unable to open|Too (few|many) parameters|could not find a valid modelname|"
                    r"singular matrix|gmin stepping failed|source stepping failed", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
FAILED = re.compile(r"^\s*(?:\.?meas\w*\s+\w+\s+)?(\w+)\s*(?:=\s*failed|.*\bfailed!)", re.M | re.I)
# a source or time point that ngspice had to bend, e.g. a PWL whose times do not increase
WARNINGS = re.compile(r"^.*\bwarning\b.*\b(?:sources?|time|times|timestep|time ?points?|breakpoints?|pwl)\b.*$|"
                      r"^.*violation of 50% rule in breakpoints.*$", re.M | re.I)
PROMPT = re.compile(r"ngspice \d+ -> ")


class BenchError(RuntimeError):
    pass


class Run:
    """The conditions that sign-off gives a command bench, and its folder."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcore = float(os.environ.get("SIGNOFF_VCORE", self.vdd))
        self.vpgm = float(os.environ.get("SIGNOFF_VPGM", 4.6))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", 27))
        self.seed = os.environ.get("SIGNOFF_SEED", "")

    def cells(self):
        return self.netlist.read_text()

    def simulate(self, name, body, minutes=20):
        """Runs one deck (header added here) and returns {name: value} of its printed lines."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* {name}, {self.corner}\n.include \"{self.header}\"\n{body}\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        return parse(text, name, done.returncode)


class Session:
    """One ngspice process in pipe mode: the circuit is loaded once and runs batches of commands.

    Loading the column with its drive chain takes about 2 s of the 7 s of a lone read, so a trip
    search runs all its reads in one session. Each batch is checked as a run of its own.
    """

    def __init__(self, run, name, body, minutes=20):
        self.name = name
        self.log = run.folder / f"{name}.log"
        deck = run.folder / f"{name}.sp"
        deck.write_text(f"* {name}, {run.corner}\n.include \"{run.header}\"\n{body}\n.end\n")
        self.deadline = time.monotonic() + minutes * 60
        self.text = []
        self.batches = 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=run.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.pending = b""
        self.check(self.exchange(["set noaskquit", "set num_threads=1"]), "loading")

    def exchange(self, lines):
        """Sends lines and returns what ngspice printed until it has done them all."""
        tag = f"@@{self.name}_batch_{self.batches}_done"
        self.batches += 1
        try:
            self.process.stdin.write(("\n".join(lines + [f"echo {tag}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice has ended") from None
        fd = self.process.stdout.fileno()
        # the echo's own line; its command also shows after ngspice's prompt
        end = re.compile(rb"(?m)^" + tag.encode() + rb"\r?\n")
        while not (found := end.search(self.pending)):
            left = self.deadline - time.monotonic()
            if left <= 0:
                self.process.kill()
                raise BenchError(f"{self.name}: ngspice ran over its time")
            ready, _, _ = select.select([fd], [], [], left)
            if ready:
                data = os.read(fd, 1 << 16)
                if not data:
                    self.save(self.pending.decode(errors="replace"))
                    raise BenchError(f"{self.name}: ngspice ended in a batch, exit {self.process.wait()}")
                self.pending += data
        text = self.pending[:found.end()].decode(errors="replace")
        self.pending = self.pending[found.end():]
        self.save(text)
        # each prompt on a line of its own, so that a message printed after it starts a line
        return PROMPT.sub("\n", text)

    def save(self, text):
        self.text.append(text)
        self.log.write_text("".join(self.text))

    def check(self, text, what):
        for pattern in (ERRORS, WARNINGS):
            if found := pattern.search(text):
                raise BenchError(f"{self.name}, {what}: ngspice: {found.group(0).strip()}")

    def __call__(self, lines):
        """{name: value} printed by one batch, checked as parse() checks a run."""
        return parse(self.exchange(lines), f"{self.name} batch {self.batches}")

    def close(self):
        if self.process.poll() is None:
            try:
                rest, _ = self.process.communicate(b"quit\n", timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                raise BenchError(f"{self.name}: ngspice did not quit") from None
            self.save((self.pending + rest).decode(errors="replace"))
            if self.process.returncode != 0:
                raise BenchError(f"{self.name}: ngspice exited {self.process.returncode}")


def parse(text, name="run", returncode=0):
    """{lower-case name: value} of the 'name = number' lines; an error, a warning about a source or a time
    point, or a failed measure raises."""
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited {returncode}")
    if found := ERRORS.search(text):
        raise BenchError(f"{name}: ngspice: {found.group(0).strip()}")
    if warned := WARNINGS.search(text):
        raise BenchError(f"{name}: ngspice: {warned.group(0).strip()}")
    if failed := FAILED.findall(text):
        raise BenchError(f"{name}: measure {failed[0]} failed")
    values = {}
    for key, number in VALUE.findall(text):
        values[key.lower()] = float(number)
    if not values:
        raise BenchError(f"{name}: ngspice printed no figure")
    return values


def kit_cells(*names):
    """The kit's standard-cell subcircuits, read from the PDK at run time."""
    text = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    parts = []
    for name in names:
        found = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", text)
        if not found:
            raise BenchError(f"the kit has no {name}")
        parts.append(found.group(0))
    return "\n".join(parts) + "\n"


def project_file(path):
    return (ROOT / path).read_text()


def report(values):
    """Prints figures as sign-off reads them; a figure that is not a finite number is an error."""
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {key} is {value}")
        print(f"{key} = {value:.6g}")


def main(function, name, errors=()):
    """Runs a command bench; a failed simulation or a bad netlist ends it with exit code 1."""
    try:
        function()
    except (BenchError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
