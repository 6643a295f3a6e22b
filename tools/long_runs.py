#!/usr/bin/env python3
"""Runs too long for CI, each written with its figures, failures included, to a page of doc/.

crossings: each block's shortest bench at the crossings that the specification's ranges allow.
supply: the power-up load of the whole macro with a VDD dip and with a slow VDD ramp.
"""

import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/long.toml"
BENCHES = ["trip", "program", "switch", "startup", "standby"]

# name: (corner, --at settings, description)
CROSSINGS = {
    "slow_3v6": ("slow", ["vdd=3.6"], "ss, -40 C, resistors high, VDD 3.6 V"),
    "fast_1v62": ("fast", ["vdd=1.62"], "ff, 85 C, resistors low, VDD 1.62 V"),
    "ff_res_high": ("ff_res_high", [], "ff, 85 C, resistors and capacitors high, VDD 1.62 V"),
    "ss_res_low": ("ss_res_low", [], "ss, -40 C, resistors and capacitors low, VDD 1.62 V"),
    "tt_3v6_cold": ("tt", ["vdd=3.6", "temp=-40"], "tt, -40 C, VDD 3.6 V"),
    "ff_3v6_cold": ("fast", ["vdd=3.6", "temp=-40"], "ff, -40 C, resistors low, VDD 3.6 V"),
}

FIGURES = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


SUPPLY_CORNERS = ["tt", "slow", "fs"]


def run_one(bench, crossing):
    corner, settings, _ = CROSSINGS.get(crossing, (crossing, [], ""))
    out = ROOT / "build" / "long_runs" / f"{bench}-{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    runs = [match.group(3) for line in lines if (match := FIGURES.match(line)) and match.group(1) == bench]
    rows = [f"{match.group(1)}: {match.group(2)}" for line in lines if (match := ROW.match(line))]
    if done.returncode and not runs:
        runs = [f"signoff sim exited {done.returncode}: " + " ".join(lines[-3:])]
    return bench, crossing, runs, rows


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return described.stdout.strip() or "unknown"


def write_crossings(results, made_by):
    text = ["Crossings", "=========", "",
            "Each block's shortest bench was run once at the crossings that the specification's ranges allow,",
            f"outside CI, by ``make crossings`` at commit {made_by}, with the extracted column and the",
            "other blocks' schematics. Figures and rows are listed as ``signoff sim`` printed them,",
            "failures too; its words 'on the schematic' mean that some blocks are not drawn.", ""]
    for crossing, (_, _, about) in CROSSINGS.items():
        text += [crossing.replace("_", " "), "-" * len(crossing), "", f"{about}.", ""]
        for bench in BENCHES:
            runs, rows = results[(bench, crossing)]
            text.append(f"``{bench}``")
            for run in runs or ["no figure printed"]:
                text.append(f"    {run}")
            for row in rows:
                text.append(f"    row {row}")
            text.append("")
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(text))


def write_supply(results, made_by):
    text = ["Supply cases", "============", "",
            "The whole macro with its sequencer was powered up with the pattern of the macro bench under two",
            "supply faults: a VDD dip to 0.6 V for 1 us while row 3 of the load is strobed, and a VDD ramp",
            "of 20 us, on which VDD_OK can rise before the chip's power-good. ramp_vdd_ok_lead_us is the time",
            "from the first rise of VDD_OK to that of power-good, negative where VDD_OK rises later. Run by",
            f"``make supply`` at commit {made_by} with the extracted column and the other blocks' schematics,",
            "outside CI. Failures are listed as they were printed.", ""]
    for corner in SUPPLY_CORNERS:
        runs, rows = results[corner]
        text += [corner, "-" * len(corner), ""]
        text += [f"    {run}" for run in runs or ["no figure printed"]] + [""]
    (ROOT / "doc" / "supply_cases.rst").write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["crossings", "supply"])
    parser.add_argument("-j", type=int, default=2, help="benches at once; a supply run takes two cores")
    arguments = parser.parse_args()
    made_by = commit()
    if arguments.what == "crossings":
        pairs = [(bench, crossing) for crossing in CROSSINGS for bench in BENCHES]
    else:
        pairs = [("supply", corner) for corner in SUPPLY_CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.j) as pool:
        done = list(pool.map(lambda pair: run_one(*pair), pairs))
    if arguments.what == "crossings":
        write_crossings({(bench, crossing): (runs, rows) for bench, crossing, runs, rows in done}, made_by)
    else:
        write_supply({crossing: (runs, rows) for _, crossing, runs, rows in done}, made_by)


if __name__ == "__main__":
    main()
