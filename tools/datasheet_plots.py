#!/usr/bin/env python3
"""Generates the plots of doc/datasheet.rst from a sign-off run of signoff/efuse128.toml.

The trip plot is drawn from the run's spec/values.csv. The read and the program pulse are
simulated again here in ngspice, from the decks that the run left in its trip and program
folders, so that the waveforms come from exactly the netlist and header of that run. The
failure rate against drift is worked out with model/efuse_model.py from the figures that runs of
the model bench printed.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import efuse_model as model  # noqa: E402

LIMITS = ROOT / "signoff/efuse128.limits.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "slow", "fast", "sf", "fs"]
# largest PNG that the documents take
MAX_BYTES = 200_000

READ_CAPTURE = 260e-9
READ_LINKS = (300.0, 20000.0)
PROGRAM_STOP = 1.5e-6
DRIFT_MEDIANS = [1.0 + 0.05 * step for step in range(41)]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", re.M)


class PlotError(RuntimeError):
    pass


def read_values(spec):
    """Rows of spec/values.csv as [(row, where, value, unit, netlist)]; a missing or garbled file fails."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise PlotError(f"{path} line {number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise PlotError(f"{path} line {number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number}: value {fields[2]}")
        rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def pick(rows, name):
    return [(where, value) for row, where, value, _, _ in rows if row == name]


def at_corners(rows, name):
    """{corner: value} of a row; every corner must be there, exactly once."""
    found = {}
    for where, value in pick(rows, name):
        if where in found:
            raise PlotError(f"{name} is given twice at {where}")
        found[where] = value
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise PlotError(f"{name} has no value at {' '.join(missing)}")
    return found


def bounds(rows, name):
    """{corner: (low, high)} of a 3-sigma row, which values.csv gives as two lines per corner."""
    found = {}
    for where, value in pick(rows, name):
        found.setdefault(where.split(",")[0], []).append(value)
    for corner, values in found.items():
        if len(values) != 2:
            raise PlotError(f"{name} at {corner}: {len(values)} bounds")
    return {corner: (min(values), max(values)) for corner, values in found.items()}


def corner_labels():
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    return [f"{name}\n{corners[name]['vdd']:g} V\n{corners[name]['temp']:g} C" for name in CORNERS]


def limits(name):
    for spec in tomllib.loads(LIMITS.read_text())["spec"]:
        if spec["name"] == name:
            return spec["min"], spec["max"]
    raise PlotError(f"no row {name} in {LIMITS}")


def trip_plot(rows, crossings, target, pyplot):
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    labels = corner_labels()
    for axis, mode, title in ((axes[0], "read", "Read"), (axes[1], "pvr", "Program-verify-read")):
        values = at_corners(rows, f"{mode}_trip")
        places = range(len(CORNERS))
        axis.plot(places, [values[corner] for corner in CORNERS], "o", color="tab:blue", label="corner")

        spread = bounds(rows, f"{mode}_trip_3sigma") | bounds(rows, f"{mode}_trip_3sigma_extremes")
        for corner, (low, high) in spread.items():
            place = CORNERS.index(corner)
            axis.vlines(place + 0.15, low, high, color="tab:orange", linewidth=3,
                        label="3 sigma, 30 samples" if corner == sorted(spread)[0] else None)

        if crossings is not None:
            crossed = pick(crossings, f"{mode}_trip")
            if not crossed:
                raise PlotError(f"the crossings run has no {mode}_trip")
            for where, value in crossed:
                place = CORNERS.index(where.split("_")[0])
                axis.plot(place - 0.15, value, "s", color="tab:green", markerfacecolor="none",
                          label="crossed resistor corner" if where == crossed[0][0] else None)
                axis.annotate(where.split("_", 1)[1].replace("_", " "), (place - 0.15, value), fontsize=7,
                              xytext=(-4, 0), textcoords="offset points", ha="right", va="center")

        low, high = limits(f"{mode}_trip")
        for level in (low, high):
            axis.axhline(level, color="grey", linestyle="--", linewidth=1)
        axis.set_ylim(low - 0.1 * (high - low), high + 0.1 * (high - low))
        axis.set_xticks(list(places), labels, fontsize=8)
        axis.set_xlim(-0.6, len(CORNERS) - 0.4)
        axis.set_title(f"{title} trip", fontsize=10)
        axis.set_ylabel("link resistance (kOhm)")
        axis.grid(axis="y", linewidth=0.3)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, target, pyplot)


def printed(log):
    """{name: value} of the 'name = value' lines of a bench's command.log."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {name: float(value) for name, value in VALUE.findall(log.read_text())}
    if not found:
        raise PlotError(f"{log} prints no figures")
    return found


def body(deck):
    """The deck's lines up to its control block or .end."""
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    lines = []
    for line in deck.read_text().splitlines():
        if line.strip().lower() in (".control", ".end"):
            break
        lines.append(line)
    return lines


def simulate(work, name, lines):
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=1200)
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small",
                                         done.stdout + done.stderr, re.M):
        raise PlotError(f"ngspice failed on {deck}, see {work / (name + '.log')}")


def waves(path, names):
    """Columns of a wrdata file, which repeats the time before every vector."""
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    table = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not table or any(len(line) != 2 * len(names) for line in table):
        raise PlotError(f"{path} does not hold {len(names)} vectors")
    found = {"time": [line[0] for line in table]}
    for index, name in enumerate(names):
        found[name] = [line[2 * index + 1] for line in table]
    return found


def sample(trace, name, time):
    """Value of a vector at a time, linear between points."""
    times = trace["time"]
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return trace[name][index - 1] + share * (trace[name][index] - trace[name][index - 1])
    raise PlotError(f"{name} ends before {time:g} s")


def read_plot(spec, work, target, pyplot):
    folder = Path(spec) / "trip/tt"
    static = printed(folder / "command.log")["read_static_trip_kohm"] * 1e3
    vectors = ["v(xcol.bl)", "v(xcol.ref)", "v(saen_h_3)", "v(dout)"]
    for index, ohms in enumerate(READ_LINKS):
        # the preset strobe sets the latch against the expected answer, as in the trip bench
        preset = 1 if ohms < static else 0
        lines = body(folder / f"read_reads_preset{preset}.sp") + [
            ".control", "set num_threads=1", "save " + " ".join(vectors), f"alterparam rx={ohms:g}", "reset",
            f"tran 0.5n {READ_CAPTURE:.4g} 0 0.5n", f"wrdata read{index}.txt " + " ".join(vectors), ".endc"]
        simulate(work, f"datasheet_read{index}", lines)

    figure, axes = pyplot.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True)
    for axis, index, ohms in zip(axes, range(len(READ_LINKS)), READ_LINKS):
        trace = waves(work / f"read{index}.txt", ["bl", "ref", "saen", "dout"])
        time = [value * 1e9 for value in trace["time"]]
        for name, label in (("bl", "BL"), ("ref", "REF"), ("saen", "SAEN"), ("dout", "DOUT")):
            axis.plot(time, trace[name], label=label, linewidth=1)
        axis.set_title(f"link {ohms / 1e3:g} kOhm", fontsize=9)
        print(f"read of a {ohms:g} Ohm link: DOUT {sample(trace, 'dout', READ_CAPTURE - 5e-9):.3f} V "
              f"{READ_CAPTURE * 1e9 - 5:.0f} ns after the start")
        axis.set_ylabel("V")
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=7, loc="upper left", ncol=4)
    axes[1].set_xlabel("time (ns)")
    figure.tight_layout()
    save(figure, target, pyplot)


def program_plot(spec, work, target, pyplot):
    folder = Path(spec) / "program/slow_temp_85"
    link = printed(folder / "command.log")["link_nominal_ohm"]
    vectors = ["v(wwl0_far)", "v(sla0)", "v(sla0)-v(xsel.fn)", "v(vpgm_pad)"]
    lines = body(folder / "program.sp") + [
        ".control", "set num_threads=1", "save v(wwl0_far) v(sla0) v(xsel.fn) v(vpgm_pad)",
        f"alterparam rsel={link:g}", "reset", f"tran 0.2n {PROGRAM_STOP:.4g} 0 1n",
        "wrdata program.txt " + " ".join(vectors), ".endc"]
    simulate(work, "datasheet_program", lines)

    trace = waves(work / "program.txt", ["wwl", "sl", "link", "pad"])
    middle = PROGRAM_STOP * 0.4
    print(f"program pulse at {middle * 1e9:.0f} ns: link {sample(trace, 'link', middle):.3f} V, "
          f"pad {sample(trace, 'pad', middle):.3f} V, WWL {sample(trace, 'wwl', middle):.3f} V")
    time = [value * 1e6 for value in trace["time"]]
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    for name, label in (("pad", "VPGM pad"), ("wwl", "WWL"), ("sl", "SL"), ("link", "link")):
        axis.plot(time, trace[name], label=label, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"program pulse, link {link:.0f} Ohm", fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    save(figure, target, pyplot)


def drift_rates(figures, medians):
    """log10 of the 128-bit read failure rate at each ten-year drift median, the model's other terms kept.

    The rate at the model's own drift median must come out as the bench printed it.
    """
    trip, screen = figures["read_trip_kohm"] * 1e3, figures["wafer_pvr_trip_kohm"] * 1e3
    sigma = figures["read_trip_sigma_pct"] / 100 * trip
    screen_sigma = figures["wafer_pvr_mismatch_sigma_pct"] / 100 * screen

    def rate(median):
        blown = replace(model.BLOWN, drift_median=median)
        bit = model.worst(model.unblown_fail(trip, sigma, figures["unblown_link_ohm"], figures["unblown_link_sigma_ohm"]),
                          model.blown_fail(trip, sigma, blown=blown, screen_ohms=screen, screen_sigma=screen_sigma))
        return model.array_fail_log10(bit)

    if abs(rate(model.BLOWN.drift_median) - figures["read_fail_log10"]) > 0.01:
        raise PlotError(f"the drift sweep gives {rate(model.BLOWN.drift_median):.3f} at the model's own drift, "
                        f"the bench printed {figures['read_fail_log10']:.3f}")
    return [rate(median) for median in medians]


def drift_plot(folders, target, pyplot):
    runs = {}
    for folder in folders:
        logs = sorted((Path(folder) / "model").glob("*/command.log"))
        if not logs:
            raise PlotError(f"{folder} holds no model run")
        for log in logs:
            runs[log.parent.name] = printed(log)
    figure, axis = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    for corner in [corner for corner in CORNERS if corner in runs]:
        axis.plot(DRIFT_MEDIANS, drift_rates(runs[corner], DRIFT_MEDIANS), label=corner, linewidth=1)
    axis.axvline(model.BLOWN.drift_median, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("ten-year drift factor, median")
    axis.set_ylabel("log10 of 128-bit read failure")
    axis.set_title(f"model, drift sigma of ln {model.BLOWN.drift_sigma_ln:g}, "
                   f"blown link {model.BLOWN.median_ohms / 1e3:g} kOhm median", fontsize=9)
    axis.set_ylim(-12, 0.5)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, target, pyplot)
    for corner in [corner for corner in CORNERS if corner in runs]:
        rates = drift_rates(runs[corner], DRIFT_MEDIANS)
        print(corner, " ".join(f"{median:.2f}:{rate:.2f}" for median, rate in zip(DRIFT_MEDIANS, rates)
                               if round(median * 20) % 5 == 0))


def save(figure, target, pyplot):
    figure.savefig(target)
    pyplot.close(figure)
    if target.stat().st_size > MAX_BYTES:
        raise PlotError(f"{target} is {target.stat().st_size} bytes, over {MAX_BYTES}")
    print(f"wrote {target}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="spec/ folder of a run of signoff/efuse128.toml")
    parser.add_argument("--crossings", help="spec/ folder of a run of signoff/crossings.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--work", default=str(ROOT / "build/datasheet"))
    parser.add_argument("--model", action="append", default=[], help="spec/ folder of a run of the model bench")
    parser.add_argument("--only", choices=["trip", "read", "program", "drift"], action="append")
    options = parser.parse_args(arguments)

    rows = read_values(options.spec)
    crossings = read_values(options.crossings) if options.crossings else None

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out, work = Path(options.out), Path(options.work)
    out.mkdir(parents=True, exist_ok=True)
    wanted = options.only or ["trip", "read", "program"] + (["drift"] if options.model else [])
    if "trip" in wanted:
        trip_plot(rows, crossings, out / "datasheet_trip.png", pyplot)
    if "read" in wanted:
        read_plot(options.spec, work, out / "datasheet_read.png", pyplot)
    if "program" in wanted:
        program_plot(options.spec, work, out / "datasheet_program.png", pyplot)
    if "drift" in wanted:
        if not options.model:
            raise PlotError("the drift plot needs --model")
        drift_plot(options.model, out / "datasheet_drift.png", pyplot)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")
