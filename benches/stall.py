#!/usr/bin/env python3
"""The power-up load with VDD stalled under its range, and a program request with the pad open.

In each stall run VDD rises to 1.0 V or 1.4 V, stays there for 8 us and then rises to the corner's
VDD; the stall runs are made only at corners at the bottom of the supply range. The chip's power-good is held high from reset, as a power-good that filters nothing would be,
so VDD_OK and the sequencer's decision check are the only guards. Whatever VDD_OK does during the
stall, the shadow registers must hold the programmed pattern whenever ready is high.

The open-pad run enters program mode with the pad left open, as in a packaged part, and asks for
two pulses through the test port. No pulse may reach the macro and every link must stay quiet.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro, supply  # noqa: E402
from tools import bench, blown, cosim  # noqa: E402

NS = macro.NS
US = 1000 * NS
STALL_LEVELS = {"stall_1v0": 1.0, "stall_1v4": 1.4}
STALL_START = 1300 * NS
STALL_LENGTH = 8 * US
RISE = 1 * US
# VDD_OK settles up to 4 us after VDD at slow, and the settle and the load take about 10 us more
STALL_STOP = STALL_START + STALL_LENGTH + RISE + 18 * US
OPEN_REQUESTS = [(5, 5), (0, 0)]
OPEN_START = 1500 * NS
OPEN_STOP = OPEN_START + len(OPEN_REQUESTS) * macro.PROGRAM_SLOT + 500 * NS


def stall_deck(run, name, level):
    lines = supply.programmed_macro(run)
    vdd = [(0, 0), (300 * NS, 0), (STALL_START, level), (STALL_START + STALL_LENGTH, level),
           (STALL_START + STALL_LENGTH + RISE, run.vdd)]
    lines += [
        f"vvdd vdd 0 {macro.pwl(vdd)}",
        "vvcore vcore 0 pwl(0 0 100n {vcore})",
        "vvcoreseq vcoreseq 0 pwl(0 0 100n {vcore})",
        "* pad open after packaging: its bond-pad capacitance only",
        "cpad pad 0 1p",
        f"vrst rst_n 0 {macro.pwl([(0, 0), (200 * NS, 0), (201 * NS, run.vcore)])}",
        "* power-good held high from reset",
        f"vgood vdd_good 0 {macro.pwl([(0, 0), (200 * NS, 0), (201 * NS, run.vcore)])}",
    ]
    half = run.vcore / 2
    stall_end = STALL_START + STALL_LENGTH
    control = [".control", "set num_threads=1", "set xtrtol=7",
               "save v(vdd) v(vdd_ok) v(pwsw) v(ready) v(lerr) " + " ".join(f"v(trim{i})" for i in range(128)),
               f"tran 1n {STALL_STOP:.6g} 0 10n",
               f"meas tran ok_during max v(vdd_ok) from={STALL_START + 500 * NS:.6g} to={stall_end:.6g}",
               f"meas tran switch_during max v(pwsw) from={STALL_START + 500 * NS:.6g} to={stall_end:.6g}",
               f"meas tran error_max max v(lerr) from=0 to={STALL_STOP:.6g}",
               f"meas tran ready_at when v(ready)={half:.4g} rise=1",
               "let ready_late = ready_at + 20n",
               f"wrdata {run.folder}/{name}_ready.txt v(ready)"]
    for i in range(128):
        control.append(f"meas tran trim_{i} find v(trim{i}) at=$&ready_late")
        control.append(f"meas tran end_{i} find v(trim{i}) at={STALL_STOP - 10 * NS:.6g}")
    control.append(".endc")
    return "\n".join(lines + control)


def open_pad_deck(run):
    netlist = macro.macro_netlist(run)
    waves = {"test_pgm_en": macro.step(OPEN_START - 200 * NS, 0, 1), "test_pvr_read": [(0, 0)], "test_din": [(0, 0)],
             "test_pgm": [(0, 0)]} | {f"test_row[{k}]": [(0, 0)] for k in range(3)} | {f"test_col[{k}]": [(0, 0)] for k in range(4)}
    for index, (row, col) in enumerate(OPEN_REQUESTS):
        start = OPEN_START + index * macro.PROGRAM_SLOT
        for k in range(3):
            waves[f"test_row[{k}]"] += [(start, waves[f"test_row[{k}]"][-1][1]), (start + NS, (row >> k) & 1)]
        for k in range(4):
            waves[f"test_col[{k}]"] += [(start, waves[f"test_col[{k}]"][-1][1]), (start + NS, (col >> k) & 1)]
        waves["test_din"] += [(start, waves["test_din"][-1][1]), (start + NS, 1)]
        rise = start + macro.PULSE_DELAY
        waves["test_pgm"] += [(rise, 0), (rise + NS, 1), (rise + macro.PULSE, 1), (rise + macro.PULSE + NS, 0)]
    nodes = {name: name.replace("[", "").replace("]", "") for name in waves}
    lines = macro.common(run, netlist, {name: nodes[name] for name in waves})
    lines += macro.tester_sources(run, {nodes[name]: points for name, points in waves.items()})
    lines += [
        "vvdd vdd 0 pwl(0 0 100n {vdd})",
        "vvcore vcore 0 pwl(0 0 100n {vcore})",
        "vvcoreseq vcoreseq 0 pwl(0 0 100n {vcore})",
        "* pad open: its bond-pad capacitance only",
        "cpad pad 0 1p",
        f"vrst rst_n 0 {macro.pwl([(0, 0), (200 * NS, 0), (201 * NS, run.vcore)])}",
        f"vgood vdd_good 0 {macro.pwl([(0, 0), (200 * NS, 0), (201 * NS, run.vcore)])}",
    ]
    links = [macro.link(run, row, col) for row in range(macro.ROWS) for col in range(macro.COLUMNS)]
    control = [".control", "set num_threads=1", "set xtrtol=7",
               "save v(pgm) v(pad) " + " ".join(" ".join(pair) for pair in links),
               f"tran 1n {OPEN_STOP:.6g} 0 10n",
               f"meas tran pgm_max max v(pgm) from={OPEN_START - 200 * NS:.6g} to={OPEN_STOP:.6g}",
               f"meas tran pad_max max v(pad) from={OPEN_START - 200 * NS:.6g} to={OPEN_STOP:.6g}"]
    for row in range(macro.ROWS):
        for col in range(macro.COLUMNS):
            fn, sl = macro.link(run, row, col)
            control.append(f"let link_{row}_{col} = abs({sl} - {fn})")
            control.append(f"meas tran peak_{row}_{col} max link_{row}_{col} from={OPEN_START - 200 * NS:.6g} "
                           f"to={OPEN_STOP:.6g}")
    control.append(".endc")
    return "\n".join(lines + control)


def errors(run, values, prefix):
    count = 0
    for row in range(macro.ROWS):
        for col in range(macro.COLUMNS):
            count += (values[f"{prefix}_{16 * row + col}"] > run.vcore / 2) != ((row, col) in macro.PATTERN)
    return count


def main():
    run = bench.Run()
    cosim.compile(run.folder)
    # the stalls are meant for the bottom of the supply range, so a corner above it runs the open pad alone
    stalls = STALL_LEVELS if run.vdd < 1.7 else {}
    decks = {name: stall_deck(run, name, level) for name, level in stalls.items()}
    decks["open_pad"] = open_pad_deck(run)
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(run.simulate, name, text, 60) for name, text in decks.items()}
    figures = {}
    half = run.vcore / 2
    for name in stalls:
        values = done[name].result()
        figures[f"{name}_ready_rises"] = supply.rises(run, run.folder / f"{name}_ready.txt")
        figures[f"{name}_wrong_at_ready"] = errors(run, values, "trim")
        figures[f"{name}_wrong_at_end"] = errors(run, values, "end")
        figures[f"{name}_vdd_ok_high"] = int(values["ok_during"] > half)
        figures[f"{name}_switch_on"] = int(values["switch_during"] > half)
        figures[f"{name}_load_error"] = int(values["error_max"] > half)
        figures[f"{name}_ready_us"] = values["ready_at"] * 1e6
    opened = done["open_pad"].result()
    figures["open_pad_pulses"] = int(opened["pgm_max"] > half)
    figures["open_pad_link_max_mv"] = max(opened[f"peak_{row}_{col}"] for row in range(macro.ROWS)
                                          for col in range(macro.COLUMNS)) * 1e3
    figures["open_pad_rail_max_v"] = opened["pad_max"]
    bench.report(figures)


if __name__ == "__main__":
    bench.main(main, "stall", (blown.NetlistError, cosim.CompileError))
