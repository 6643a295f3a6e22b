#!/usr/bin/env python3
"""Icarus benches of the sequencer RTL: the self-checking bench around the macro model (logic) and
the reset test (reset, run by benches/reset.py).

Either runs once, since no corner bears on RTL. The testbench counts its own failures and prints
them as one "name = number" line, which is printed again here after the run has been checked. A
compile error, a run that ends without its summary or on its time-out, or a summary that does not
add up ends the bench with exit code 1 and no figure.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/efuse_sequencer.sv"
# a hang guard only: the logic bench takes well under a second
WALL_SECONDS = 600

BENCHES = {
    "logic": {
        "top": "efuse_sequencer_logic_tb",
        "sources": ["tb/efuse_sequencer_logic_tb.sv", "rtl/efuse128_model.sv"],
        "summary": re.compile(r"^logic bench: (\d+) checks, (\d+) failed, (\d+) monitor faults, (\d+) model violations$", re.M),
        "figure": "failures",
        "count": "checks",
    },
    "reset": {
        "top": "efuse_sequencer_reset_tb",
        "sources": ["tb/efuse_sequencer_reset_tb.sv"],
        "summary": re.compile(r"^reset test: (\d+) samples, (\d+) output bits unknown$", re.M),
        "figure": "unknown_outputs",
        "count": "samples",
    },
}


class BenchError(RuntimeError):
    pass


def parse(name, text):
    """{figure: value, count: value} from a finished run's output; anything short of one clean summary raises."""
    bench = BENCHES[name]
    if re.search(r": time-out$", text, re.M):
        raise BenchError(f"{name}: the testbench reached its time limit")
    summaries = bench["summary"].findall(text)
    figures = re.findall(rf"^{bench['figure']} = (\S+)$", text, re.M)
    if len(summaries) != 1 or len(figures) != 1:
        raise BenchError(f"{name}: {len(summaries)} summary lines and {len(figures)} {bench['figure']} lines")
    if not figures[0].isdigit():
        raise BenchError(f"{name}: {bench['figure']} is '{figures[0]}'")
    numbers = [int(value) for value in summaries[0]]
    figure = int(figures[0])
    total = sum(numbers[1:]) if name == "logic" else numbers[1]
    if figure != total:
        raise BenchError(f"{name}: {bench['figure']} = {figure} against {total} in the summary")
    if numbers[0] == 0:
        raise BenchError(f"{name}: the testbench made no {bench['count']}")
    return {bench["figure"]: figure, bench["count"]: numbers[0]}


def simulate(name, folder, rtl=None):
    """Compiles and runs one bench in folder, and returns its figures."""
    bench = BENCHES[name]
    rtl = Path(rtl) if rtl else ROOT / RTL
    sources = [ROOT / source for source in bench["sources"]] + [rtl]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"{name}: missing {', '.join(missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    if design.exists():
        design.unlink()

    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(design), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode or not design.is_file():
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{name}: iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    try:
        done = subprocess.run(["vvp", "-n", str(design)], cwd=folder, capture_output=True, text=True,
                              timeout=WALL_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp still running after {WALL_SECONDS} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise BenchError(f"{name}: vvp exited {done.returncode}")
    for line in text.splitlines():
        if line.startswith(("FAIL", "MONITOR", "UNKNOWN", "efuse128 at")):
            print(line, file=sys.stderr)
    return parse(name, text)


def main(name):
    parser = argparse.ArgumentParser(description=f"the sequencer's {name} bench in Icarus")
    parser.add_argument("--rtl", help=f"sequencer RTL (default {RTL})")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        if not arguments.folder:
            raise BenchError(f"{name}: no run folder (SIGNOFF_DIR unset and no --folder)")
        figures = simulate(name, arguments.folder, arguments.rtl)
    except BenchError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main("logic")
