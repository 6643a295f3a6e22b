#!/usr/bin/env python3
"""The whole macro with its sequencer: programming, the power-up load, and a PVR read of every row.

Two runs. The first programs the pattern into the virgin macro with 1 us pulses from the 4.6 V
pad and records the voltage of every link. The second takes a copy of the netlist in which the
pattern's links are 20 kOhm resistors (two of them drifted to 6 kOhm), powers it up with the pad
open, lets the sequencer load the shadow registers in read mode, and then asks it for a PVR read
of each row through its test port.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench, blown, cosim  # noqa: E402

# one or two blown bits a column, so that every column reads 0 after 1 and 1 after 0
PATTERN = sorted({(1 + column % 6, column) for column in range(16)} | {(2 + column % 5, column) for column in (0, 9)})
DRIFTED = {(3, 2), (5, 10)}
BLOWN_OHMS = 20000
DRIFTED_OHMS = 6000
ROWS, COLUMNS = 8, 16

NS = 1e-9
CLOCK = 50 * NS
PROGRAM_START = 1000 * NS
PROGRAM_SLOT = 1300 * NS
PULSE = 1000 * NS
VERIFY_START = 10500 * NS
VERIFY_SLOT = 550 * NS
DISTURB_LIMIT = 0.05


def link(row, col):
    return f"v(xmacro.xcol{col}.xcell{row}.fn)", f"v(xmacro.xcol{col}.sl{row})"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def step(at, low, high, edge=1 * NS):
    return [(0, low), (at, low), (at + edge, high)]


def macro_instance():
    ports = "ra2 ra1 ra0 ca3 ca2 ca1 ca0 din pgm rd pre lb pvr saen pwsw".split()
    ports += [f"dout{c}" for c in range(15, -1, -1)] + ["vdd_ok", "vpgm_hi", "vdd", "vcore", "pad", "0"]
    return "xmacro " + " ".join(ports) + " efuse128"


def sequencer(run, tester):
    """Sequencer lines: its controls reach the macro through kit buffers on the bench's own vcore."""
    cosim.compile(run.folder)
    outputs = {name: name for name in ("pre", "rd", "saen", "pvr", "pgm", "din")}
    outputs |= {"pwsw_en": "pwsw", "bl_loadb": "lb"} | {f"ra[{k}]": f"ra{k}" for k in range(3)}
    outputs |= {f"ca[{k}]": f"ca{k}" for k in range(4)}
    inputs = {"clk": "clk", "rst_n": "rst_n", "vdd_ok": "vdd_ok", "vdd_good": "vdd_good", "vpgm_hi": "vpgm_hi"}
    inputs |= {f"dout[{c}]": f"dout{c}" for c in range(16)} | dict(tester)
    monitors = {f"trim[{i}]": f"trim{i}" for i in range(128)} | {f"test_data[{c}]": f"td{c}" for c in range(16)}
    monitors |= {"ready": "ready", "busy": "busy"}
    return cosim.instance_lines(run.folder, inputs, outputs, "vcoreseq", "0", monitors=monitors)


def common(run, netlist, tester):
    # klu factors the macro's matrix several times faster than the default solver
    lines = [netlist, ".options klu", sequencer(run, tester)]
    lines += [f"vclk clk 0 pulse(0 {run.vcore} {CLOCK / 2:.4g} 1n 1n {CLOCK / 2 - 1 * NS:.4g} {CLOCK:.4g})"]
    lines.append("* next stage of each data output: a shadow-register input")
    lines += [f"cdout{c} dout{c} 0 5f" for c in range(16)]
    lines.append(macro_instance())
    return lines


def tester_sources(run, waves):
    """Test-port inputs as VCORE-level waves from the tester, [(time, 0 or 1)] each."""
    return [f"v{name} {name} 0 {pwl([(time, value * run.vcore) for time, value in points])}" for name, points in waves.items()]


def program_deck(run):
    netlist = run.cells() + bench.project_file("circuits/efuse_column.spice") + bench.project_file("circuits/efuse128.spice")
    waves = {"test_pgm_en": step(800 * NS, 0, 1), "test_pvr_read": [(0, 0)], "test_din": [(0, 0)],
             "test_pgm": [(0, 0)]} | {f"test_row[{k}]": [(0, 0)] for k in range(3)} | {f"test_col[{k}]": [(0, 0)] for k in range(4)}
    for index, (row, col) in enumerate(PATTERN):
        start = PROGRAM_START + index * PROGRAM_SLOT
        for k in range(3):
            waves[f"test_row[{k}]"] += [(start, waves[f"test_row[{k}]"][-1][1]), (start + NS, (row >> k) & 1)]
        for k in range(4):
            waves[f"test_col[{k}]"] += [(start, waves[f"test_col[{k}]"][-1][1]), (start + NS, (col >> k) & 1)]
        waves["test_din"] += [(start, waves["test_din"][-1][1]), (start + NS, 1)]
        waves["test_pgm"] += [(start + 150 * NS, 0), (start + 151 * NS, 1), (start + 150 * NS + PULSE, 1),
                              (start + 151 * NS + PULSE, 0)]
    nodes = {name: name.replace("[", "").replace("]", "") for name in waves}
    lines = common(run, netlist, {name: nodes[name] for name in waves})
    lines += tester_sources(run, {nodes[name]: points for name, points in waves.items()})
    stop = PROGRAM_START + len(PATTERN) * PROGRAM_SLOT + 200 * NS
    lines += [
        "vvdd vdd 0 pwl(0 0 100n {vdd})",
        "vvcore vcore 0 pwl(0 0 100n {vcore})",
        "vvcoreseq vcoreseq 0 pwl(0 0 100n {vcore})",
        "* tester at the pad: 4.6 V through its own 2 ohm, before reset is released",
        "vtester tester 0 pwl(0 0 100n 0 300n {vpgm})",
        "rtester tester pad 2",
        f"vrst rst_n 0 {pwl([(0, 0), (500 * NS, 0), (501 * NS, run.vcore)])}",
        f"vgood vdd_good 0 {pwl([(0, 0), (500 * NS, 0), (501 * NS, run.vcore)])}",
    ]
    control = [".control", "set num_threads=1", "save v(pad) " + " ".join(" ".join(link(r, c)) for r in range(ROWS) for c in range(COLUMNS)),
               f"tran 1n {stop:.6g} 0 10n"]
    for row in range(ROWS):
        for col in range(COLUMNS):
            fn, sl = link(row, col)
            control.append(f"let link_{row}_{col} = abs({sl} - {fn})")
            control.append(f"meas tran peak_{row}_{col} max link_{row}_{col} from={800 * NS:.4g} to={stop:.6g}")
    for index, (row, col) in enumerate(PATTERN):
        middle = PROGRAM_START + index * PROGRAM_SLOT + 150 * NS + PULSE / 2
        control.append(f"meas tran sel_{row}_{col} find link_{row}_{col} at={middle:.6g}")
        control.append(f"meas tran pad_{row}_{col} find v(pad) at={middle:.6g}")
    control.append(".endc")
    return "\n".join(lines + control)


def read_deck(run):
    bits = {bit: (DRIFTED_OHMS if bit in DRIFTED else BLOWN_OHMS) for bit in PATTERN}
    netlist = blown.blow_macro(run.cells() + bench.project_file("circuits/efuse_column.spice")
                               + bench.project_file("circuits/efuse128.spice"), bits)
    waves = {"test_pgm_en": [(0, 0)], "test_pgm": [(0, 0)], "test_din": [(0, 0)], "test_pvr_read": [(0, 0)]}
    waves |= {f"test_row[{k}]": [(0, 0)] for k in range(3)} | {f"test_col[{k}]": [(0, 0)] for k in range(4)}
    for row in range(ROWS):
        start = VERIFY_START + row * VERIFY_SLOT
        for k in range(3):
            waves[f"test_row[{k}]"] += [(start, waves[f"test_row[{k}]"][-1][1]), (start + NS, (row >> k) & 1)]
        waves["test_pvr_read"] += [(start + 50 * NS, 0), (start + 51 * NS, 1), (start + 150 * NS, 1), (start + 151 * NS, 0)]
    nodes = {name: name.replace("[", "").replace("]", "") for name in waves}
    lines = common(run, netlist, {name: nodes[name] for name in waves})
    lines += tester_sources(run, {nodes[name]: points for name, points in waves.items()})
    stop = VERIFY_START + ROWS * VERIFY_SLOT + 100 * NS
    lines += [
        "vvcore vcore 0 pwl(0 0 100n {vcore})",
        "vvcoreseq vcoreseq 0 pwl(0 0 100n {vcore})",
        "* vdd after vcore, over 1 us; the chip's power-good follows once vdd is in range",
        "vvdd vdd 0 pwl(0 0 300n 0 1300n {vdd})",
        "* pad open after packaging: its bond-pad capacitance only",
        "cpad pad 0 1p",
        f"vrst rst_n 0 {pwl([(0, 0), (200 * NS, 0), (201 * NS, run.vcore)])}",
        f"vgood vdd_good 0 {pwl([(0, 0), (1500 * NS, 0), (1501 * NS, run.vcore)])}",
    ]
    before = VERIFY_START - 100 * NS
    control = [".control", "set num_threads=1",
               "save i(vvdd) i(vvcore) v(pre) v(ready) " + " ".join(f"v(trim{i})" for i in range(128))
               + " " + " ".join(f"v(td{c})" for c in range(16)),
               f"tran 1n {stop:.6g} 0 10n",
               f"meas tran ready_at when v(ready)={run.vcore / 2:.4g} rise=1",
               f"wrdata {run.folder}/supply.txt i(vvdd) i(vvcore) v(pre)"]
    for i in range(128):
        control.append(f"meas tran trim_before_{i} find v(trim{i}) at={before:.6g}")
        control.append(f"meas tran trim_after_{i} find v(trim{i}) at={stop - 10 * NS:.6g}")
    for row in range(ROWS):
        sample = VERIFY_START + (row + 1) * VERIFY_SLOT - 20 * NS
        for col in range(COLUMNS):
            control.append(f"meas tran verify_{row}_{col} find v(td{col}) at={sample:.6g}")
    control.append(".endc")
    return "\n".join(lines + control)


def row_read_current(run, path, ready_at):
    """Largest average of the VDD and VCORE pin currents over one row read of the power-up load, in mA."""
    rows = [list(map(float, line.split())) for line in path.read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 6 for row in rows):
        raise bench.BenchError(f"{path} is not three columns of wrdata")
    time = [row[0] for row in rows]
    current = [-(row[1] + row[3]) for row in rows]
    pre = [row[5] > run.vcore / 2 for row in rows]
    windows, start = [], None
    for index in range(1, len(rows)):
        if time[index] > ready_at + 10 * NS:
            break
        if pre[index - 1] and not pre[index]:
            start = index
        elif start is not None and not pre[index - 1] and pre[index]:
            windows.append((start, index))
            start = None
    if len(windows) < ROWS:
        raise bench.BenchError(f"found {len(windows)} row reads before ready, not {ROWS}")
    averages = []
    for first, last in windows[-ROWS:]:
        charge = sum((time[i + 1] - time[i]) * (current[i] + current[i + 1]) / 2 for i in range(first, last))
        averages.append(charge / (time[last] - time[first]))
    return max(averages) * 1e3


def figures(run, program, read):
    if read["ready_at"] > VERIFY_START - 200 * NS:
        raise bench.BenchError(f"ready rose at {read['ready_at'] * 1e6:.3f} us, after the shadow registers are sampled")
    pattern = set(PATTERN)
    write_errors = 0
    fractions = []
    for row in range(ROWS):
        for col in range(COLUMNS):
            if (row, col) in pattern:
                fraction = program[f"sel_{row}_{col}"] / program[f"pad_{row}_{col}"]
                fractions.append(fraction)
                write_errors += fraction < 0.6
            else:
                write_errors += program[f"peak_{row}_{col}"] >= DISTURB_LIMIT
    half = run.vcore / 2
    read_errors = drift_errors = verify_errors = unchanged_errors = 0
    table = []
    for row in range(ROWS):
        line = []
        for col in range(COLUMNS):
            bit = 16 * row + col
            got = read[f"trim_before_{bit}"] > half
            after = read[f"trim_after_{bit}"] > half
            verified = read[f"verify_{row}_{col}"] > half
            blown_bit = (row, col) in pattern
            if (row, col) in DRIFTED:
                drift_errors += not got
            else:
                read_errors += got != blown_bit
            verify_errors += verified != (blown_bit and (row, col) not in DRIFTED)
            unchanged_errors += after != got
            line.append(f"{int(got)}{'d' if (row, col) in DRIFTED else ('*' if blown_bit else ' ')}")
        table.append(f"row {row}: " + " ".join(line))
    (run.folder / "shadow.txt").write_text(
        f"shadow registers at {run.corner} after the power-up load (* blown at 20 kOhm, d drifted to 6 kOhm)\n"
        "column:  " + " ".join(f"{c:<2}" for c in range(COLUMNS)) + "\n" + "\n".join(table) + "\n")
    return {"write_errors": write_errors, "selected_fraction_min": min(fractions), "read_errors": read_errors,
            "drift_errors": drift_errors, "verify_errors": verify_errors, "shadow_changed_by_pvr": unchanged_errors,
            "ready_us": read["ready_at"] * 1e6,
            "read_idd_ma": row_read_current(run, run.folder / "supply.txt", read["ready_at"])}


def main():
    run = bench.Run()
    program = run.simulate("macro_program", program_deck(run), minutes=50)
    read = run.simulate("macro_read", read_deck(run), minutes=50)
    bench.report(figures(run, program, read))
    print((run.folder / "shadow.txt").read_text(), file=sys.stderr)


if __name__ == "__main__":
    bench.main(main, "macro", (blown.NetlistError, cosim.CompileError))
