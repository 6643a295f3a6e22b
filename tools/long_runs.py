#!/usr/bin/env python3
"""Runs too long for CI, each written with its figures, failures included, to a page of doc/.

crossings: each block's shortest bench at the crossings that the specification's ranges allow.
supply: the power-up load of the whole macro with a VDD dip, a slow VDD ramp and VDD stalled low,
and a program request with the pad open.
mismatch: mismatch samples of the trip bench at slow, fast and the crossed resistor corners.
"""

import argparse
import re
import statistics
import subprocess
import textwrap
import time
import tomllib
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


SUPPLY_RUNS = [("supply", "tt"), ("supply", "slow"), ("supply", "fs"), ("stall", "sf"), ("stall", "slow"),
               ("stall", "fast")]

# the signed-off configuration for slow and fast, the crossed resistor corners from their own
MISMATCH_CONFIGS = {"signoff/efuse128.toml": ["slow", "fast"], "signoff/crossings.toml": None}
MISMATCH_SAMPLES = 30
TRIPS = {"read_trip_kohm": ("Read trip", 2, 5), "pvr_trip_kohm": ("PVR trip", 8, 12)}
LIMITS = ROOT / "signoff" / "efuse128.limits.toml"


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


def run_mismatch(config, corners, jobs):
    """Figures of each run of the trip bench, {(corner, seed or 0): {name: value} or the reason it has none}."""
    out = ROOT / "build" / "long_runs" / f"mismatch-{Path(config).stem}"
    command = ["signoff", "sim", config, "trip", "--corner", ",".join(corners), "--samples", str(MISMATCH_SAMPLES),
               "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    results = collect(out)
    if not results:
        results[(",".join(corners), 0)] = f"signoff sim exited {done.returncode}: " + " ".join(
            (done.stdout + done.stderr).strip().splitlines()[-3:])
    return results


def collect(out):
    """{(corner, seed or 0): figures or the reason there are none} of the trip runs in a signoff sim folder."""
    results = {}
    for header in sorted((out / "spec" / "trip").glob("*/header.spice")):
        # the first line names the run: "* slow sample 3", or "* slow" for the corner itself
        words = header.read_text().split("\n", 1)[0].split()
        corner, seed = words[1], int(words[3]) if len(words) > 3 and words[2] == "sample" else 0
        log = header.parent / "command.log"
        text = log.read_text() if log.exists() else ""
        figures = {match.group(1): float(match.group(2)) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}
        if all(name in figures for name in TRIPS):
            results[(corner, seed)] = figures
        else:
            results[(corner, seed)] = " ".join(text.strip().splitlines()[-1:]) or "no log"
    return results


def made_at():
    """Short commit, the files changed in the tree since, and the text of those changes."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout

    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return git("rev-parse", "--short", "HEAD").strip() or "unknown", changed, git("diff", "HEAD")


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


def write_supply(results, made_by, left_out=()):
    text = ["Supply cases", "============", "",
            "The whole macro with its sequencer was powered up with the pattern of the macro bench under",
            "supply faults. The supply bench pulls VDD down to 0.6 V for 1 us while row 3 of the load is",
            "strobed, and ramps VDD over 20 us, on which VDD_OK can rise before the chip's power-good.",
            "ramp_vdd_ok_lead_us is the time from the first rise of VDD_OK to that of power-good, negative",
            "where VDD_OK rises later. The stall bench holds VDD at 1.0 V and at 1.4 V for 8 us with the",
            "chip's power-good high from reset, then raises it to the corner's VDD, and counts the shadow",
            "bits that differ from the pattern when ready rises and at the end (its stall runs are made at",
            "the corners at 1.62 V only). Its open-pad run enters program mode with the pad open and asks",
            "for two pulses: open_pad_pulses counts pulses that reached the macro and",
            "open_pad_link_max_mv is the largest voltage across any link.",
            "",
            f"Run by ``make supply`` at commit {made_by} with the extracted column and the other blocks'",
            "schematics, outside CI. Failures are listed as they were printed.", ""]
    if left_out:
        text += ["Not run at that commit: " + ", ".join(f"{bench} at {corner}" for bench, corner in left_out) + ".", ""]
    for bench, corner in SUPPLY_RUNS:
        if (bench, corner) not in results:
            continue
        runs, rows = results[(bench, corner)]
        title = f"{bench}, {corner}"
        text += [title, "-" * len(title), ""]
        text += [f"    {run}" for run in runs or ["no figure printed"]] + [""]
    (ROOT / "doc" / "supply_cases.rst").write_text("\n".join(text))


def write_mismatch(results, corners, minutes, started_at):
    head, changed, _ = started_at
    defined = {corner["name"]: corner for config in MISMATCH_CONFIGS
               for corner in tomllib.loads((ROOT / config).read_text()).get("corner", [])}
    defined |= {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    made = f"This page is written by tools/long_runs.py (``make mismatch``), which ran at commit {head}"
    if changed:
        made += f" with uncommitted changes to {', '.join(changed)}"
    paragraphs = [
        f"The trip bench was run for {MISMATCH_SAMPLES} mismatch samples, seeds 1 to {MISMATCH_SAMPLES}, at the "
        "signed-off corners slow and fast and at the crossed resistor corners of the trip rows, with the extracted "
        "column and the other blocks' schematics. CI draws its own samples at tt only, and judges the model's "
        "3-sigma trips at slow and fast in their place. Sigma is the standard deviation of the samples, and the "
        "corner's own run, without mismatch, is given beside them.",
        f"{made}, and took {minutes:.0f} minutes."
        + (" The tree changed while the runs went on, so later runs may have seen other files." if made_at() != started_at
           else "")]
    text = ["Trip under mismatch", "===================", ""]
    for paragraph in paragraphs:
        text += textwrap.wrap(paragraph, 100, break_on_hyphens=False) + [""]
    rows = [("Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors")]
    for corner in corners:
        found = defined[corner]
        rows.append((corner, found["process"], f"{found['vdd']:g}", f"{found['temp']:g}", found.get("res", "typ")))
    text += table(rows) + [""]
    for name, (title, low, high) in TRIPS.items():
        text += [title, "-" * len(title), "", f"The row's window is {low} to {high} kOhm. Trips in kOhm.", ""]
        rows = [("Corner", "Samples", "Corner run", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma")]
        for corner in corners:
            nominal = results.get((corner, 0))
            values = [figures[name] for (where, seed), figures in results.items()
                      if where == corner and seed and isinstance(figures, dict)]
            row = [corner, f"{len(values)} of {MISMATCH_SAMPLES}",
                   f"{nominal[name]:.3f}" if isinstance(nominal, dict) else "failed" if nominal else "not run"]
            if len(values) > 1:
                mean, sigma = statistics.fmean(values), statistics.stdev(values)
                row += [f"{mean:.3f}", f"{sigma:.3f} ({sigma / mean * 100:.2f}%)", f"{mean - 3 * sigma:.3f}",
                        f"{mean + 3 * sigma:.3f}"]
            else:
                row += ["", "", "", ""]
            rows.append(tuple(row))
        text += table(rows) + [""]
    failures = [f"* {corner}{f' sample {seed}' if seed else ''}: {figures}"
                for (corner, seed), figures in sorted(results.items()) if not isinstance(figures, dict)]
    if failures:
        text += ["Failed runs", "-----------", ""] + failures + [""]
    (ROOT / "doc" / "mismatch.rst").write_text("\n".join(text))


def table(rows):
    """A reStructuredText simple table."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def mismatch(jobs):
    started, started_at = time.monotonic(), made_at()
    results, corners = {}, []
    for config, chosen in MISMATCH_CONFIGS.items():
        chosen = chosen or [corner["name"] for corner in tomllib.loads((ROOT / config).read_text())["corner"]]
        corners += chosen
        results |= run_mismatch(config, chosen, jobs)
    write_mismatch(results, corners, (time.monotonic() - started) / 60, started_at)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["crossings", "supply", "mismatch"])
    parser.add_argument("-j", type=int, default=2, help="benches at once; a supply run takes two cores")
    parser.add_argument("--only", help="supply: run this bench alone (supply or stall)")
    arguments = parser.parse_args()
    if arguments.what == "mismatch":
        mismatch(arguments.j)
        return
    made_by = commit()
    if arguments.what == "crossings":
        pairs = [(bench, crossing) for crossing in CROSSINGS for bench in BENCHES]
    else:
        pairs = [pair for pair in SUPPLY_RUNS if arguments.only in (None, pair[0])]
    with ThreadPoolExecutor(max_workers=arguments.j) as pool:
        done = list(pool.map(lambda pair: run_one(*pair), pairs))
    if arguments.what == "crossings":
        write_crossings({(bench, crossing): (runs, rows) for bench, crossing, runs, rows in done}, made_by)
    else:
        left_out = [pair for pair in SUPPLY_RUNS if pair not in pairs]
        write_supply({(bench, corner): (runs, rows) for bench, corner, runs, rows in done}, made_by, left_out)


if __name__ == "__main__":
    main()
