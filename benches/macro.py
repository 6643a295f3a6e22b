#!/usr/bin/env python3
"""The whole macro with its sequencer: programming, the power-up load, and a PVR read of every row.

Two runs, side by side. The first programs the pattern into the virgin macro with 150 ns pulses
from the 4.6 V pad and records the voltage of every link; the program bench covers the length of
the pulse. The second takes a copy of the netlist in which the pattern's links are 20 kOhm
resistors (two of them drifted to 6 kOhm) and powers it up as at wafer test: the pad is driven
while VDD comes up and a PVR read of row 0 is asked for, then the pad is released, the sequencer
loads the shadow registers in read mode and answers the waiting read. The tester waits for ready,
as a tester does, then reads rows 1 to 7 in PVR mode through the test port, and the run stops
once the last answer has been sampled.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench, blown, column, cosim  # noqa: E402

# A blown bit in every row and column and a different word in every row, so that a dead word
# line or row of the read path fails. Two more bits give columns 0 and 15 a 1 after a 0 and a 0
# after a 1 within the load; the verifies that follow the load give the others the missing edge.
PATTERN = sorted({(col % 8, col) for col in range(16)} | {(6, 0), (2, 15)})
DRIFTED = {(7, 15), (3, 11)}
BLOWN_OHMS = 20000
DRIFTED_OHMS = 6000
ROWS, COLUMNS = 8, 16

NS = 1e-9
CLOCK = 50 * NS
PROGRAM_ENABLE = 600 * NS
PROGRAM_START = 800 * NS
# The address is set at the start of a slot and test_pgm rises 50 ns later. The sequencer's pgm
# follows two to three cycles late and has fallen by 350 ns, when the next address may come, and
# test_pgm is low at six clock edges, the sequencer's rest, so each pulse starts on time.
PROGRAM_SLOT = 450 * NS
PULSE = 150 * NS
PULSE_DELAY = 50 * NS
# wafer-test power-up: the pad is driven, a verify is asked for, then the pad is released
PAD_UP = 1000 * NS
HELD_REQUEST = 1500 * NS
PAD_DOWN = 2300 * NS
RELAY_OPEN = 2600 * NS
# verifies of rows 1 to 7 from 500 ns after ready, when the held verify has been answered; the
# tester's clock is a timer that runs at 1 V/us from the rise of ready
VERIFY_AFTER_READY = 500 * NS
VERIFY_SLOT = 700 * NS
# answers come about 650 ns into a slot; the registers are read again 100 ns after the last
VERIFY_END = VERIFY_AFTER_READY + (ROWS - 1) * VERIFY_SLOT + 100 * NS
# a guard: with no ready the run ends here and its measures fail
READ_GUARD = 25000 * NS
TIMER_EDGE = 1 * NS
DISTURB_LIMIT = 0.05


def column_net(run, col, *path):
    return column.inner(run.cells(), f"xmacro.xcol{col}", *path)


def link(run, row, col):
    return f"v({column_net(run, col, f'xcell{row}', 'fn')})", f"v({column_net(run, col, 'sl')})"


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
    monitors |= {"ready": "ready", "busy": "busy", "test_valid": "tvalid", "load_error": "lerr"}
    return cosim.instance_lines(run.folder, inputs, outputs, "vcoreseq", "0", monitors=monitors)


def macro_netlist(run):
    cells = run.cells()
    drawn = "" if column.drawn(cells) else bench.project_file("circuits/efuse_column.spice")
    return cells + drawn + bench.project_file("circuits/efuse128.spice")


def common(run, netlist, tester):
    # klu factors the macro's matrix several times faster than the default solver
    lines = [netlist, ".options klu", sequencer(run, tester)]
    lines += [f"vclk clk 0 pulse(0 {run.vcore} {CLOCK / 2:.4g} 1n 1n {CLOCK / 2 - 1 * NS:.4g} {CLOCK:.4g})"]
    lines.append("* next stage of each data output: a shadow-register input")
    lines += [f"cdout{c} dout{c} 0 5f" for c in range(16)]
    lines.append(macro_instance())
    return lines


def timed(steps):
    """Expression of a 0/1 wave that steps at [(time after ready, level)], with 1 ns edges, on the timer."""
    terms, level = ["0"], 0
    for time, new in steps:
        if new != level:
            ramp = f"min(1, max(0, (v(timer) - {time / 1e-6:.6g}) / {TIMER_EDGE / 1e-6:.6g}))"
            terms.append(f"{'+' if new > level else '-'} {ramp}")
            level = new
    return " ".join(terms)


def tester_sources(run, waves):
    """Test-port inputs as VCORE-level waves from the tester, [(time, 0 or 1)] each."""
    return [f"v{name} {name} 0 {pwl([(time, value * run.vcore) for time, value in points])}" for name, points in waves.items()]


def program_sources(run, netlist, waves):
    """The macro and its sequencer with the tester's waves on the test port, the supplies up in
    100 ns, and the pad driven to 4.6 V through the tester's 2 Ohm before reset is released."""
    nodes = {name: name.replace("[", "").replace("]", "") for name in waves}
    lines = common(run, netlist, {name: nodes[name] for name in waves})
    lines += tester_sources(run, {nodes[name]: points for name, points in waves.items()})
    return lines + [
        "vvdd vdd 0 pwl(0 0 100n {vdd})",
        "vvcore vcore 0 pwl(0 0 100n {vcore})",
        "vvcoreseq vcoreseq 0 pwl(0 0 100n {vcore})",
        "* tester at the pad: 4.6 V through its own 2 ohm, before reset is released",
        "vtester tester 0 pwl(0 0 100n 0 300n {vpgm})",
        "rtester tester pad 2",
        f"vrst rst_n 0 {pwl([(0, 0), (500 * NS, 0), (501 * NS, run.vcore)])}",
        f"vgood vdd_good 0 {pwl([(0, 0), (500 * NS, 0), (501 * NS, run.vcore)])}",
    ]


def program_deck(run):
    netlist = macro_netlist(run)
    waves = {"test_pgm_en": step(PROGRAM_ENABLE, 0, 1), "test_pvr_read": [(0, 0)], "test_din": [(0, 0)],
             "test_pgm": [(0, 0)]} | {f"test_row[{k}]": [(0, 0)] for k in range(3)} | {f"test_col[{k}]": [(0, 0)] for k in range(4)}
    for index, (row, col) in enumerate(PATTERN):
        start = PROGRAM_START + index * PROGRAM_SLOT
        for k in range(3):
            waves[f"test_row[{k}]"] += [(start, waves[f"test_row[{k}]"][-1][1]), (start + NS, (row >> k) & 1)]
        for k in range(4):
            waves[f"test_col[{k}]"] += [(start, waves[f"test_col[{k}]"][-1][1]), (start + NS, (col >> k) & 1)]
        waves["test_din"] += [(start, waves["test_din"][-1][1]), (start + NS, 1)]
        rise = start + PULSE_DELAY
        waves["test_pgm"] += [(rise, 0), (rise + NS, 1), (rise + PULSE, 1), (rise + PULSE + NS, 0)]
    lines = program_sources(run, netlist, waves)
    stop = PROGRAM_START + len(PATTERN) * PROGRAM_SLOT + 200 * NS
    # The sequencer's bridges are XSPICE devices, for which ngspice lowers trtol from 7 to 1 for the
    # whole circuit; xtrtol keeps the 7 of every other bench. At tt the figures moved by 0.03% at
    # most and the run took 7.5 minutes against 12.9.
    control = [".control", "set num_threads=1", "set xtrtol=7", "save v(pad) " + " ".join(" ".join(link(run, r, c)) for r in range(ROWS) for c in range(COLUMNS)),
               f"tran 1n {stop:.6g} 0 10n"]
    for row in range(ROWS):
        for col in range(COLUMNS):
            fn, sl = link(run, row, col)
            control.append(f"let link_{row}_{col} = abs({sl} - {fn})")
            control.append(f"meas tran peak_{row}_{col} max link_{row}_{col} from={PROGRAM_ENABLE:.4g} to={stop:.6g}")
    for index, (row, col) in enumerate(PATTERN):
        # the sequencer's pgm follows test_pgm two to three cycles late
        middle = PROGRAM_START + index * PROGRAM_SLOT + PULSE_DELAY + 2.5 * CLOCK + PULSE / 2
        control.append(f"meas tran sel_{row}_{col} find link_{row}_{col} at={middle:.6g}")
        control.append(f"meas tran pad_{row}_{col} find v(pad) at={middle:.6g}")
    control.append(".endc")
    return "\n".join(lines + control)


def read_deck(run):
    bits = {bit: (DRIFTED_OHMS if bit in DRIFTED else BLOWN_OHMS) for bit in PATTERN}
    netlist = blown.blow_macro(macro_netlist(run), bits)
    waves = {"test_pgm_en": [(0, 0)], "test_pgm": [(0, 0)], "test_din": [(0, 0)]}
    waves |= {f"test_col[{k}]": [(0, 0)] for k in range(4)}
    # the verify asked for while the pad is driven, in the bench's time
    held = {"held_request": [(0, 0), (HELD_REQUEST, 0), (HELD_REQUEST + NS, 1), (HELD_REQUEST + 100 * NS, 1),
                             (HELD_REQUEST + 101 * NS, 0)]}
    # the verifies of rows 1 to 7, in the time of the tester's timer that starts with ready
    after = {f"test_row[{k}]": [] for k in range(3)} | {"test_pvr_read": []}
    for row in range(1, ROWS):
        start = VERIFY_AFTER_READY + (row - 1) * VERIFY_SLOT
        for k in range(3):
            after[f"test_row[{k}]"].append((start, (row >> k) & 1))
        after["test_pvr_read"] += [(start + 50 * NS, 1), (start + 150 * NS, 0)]
    nodes = {name: name.replace("[", "").replace("]", "") for name in list(waves) + list(after)}
    lines = common(run, netlist, {name: nodes[name] for name in nodes})
    lines += tester_sources(run, {nodes[name]: points for name, points in waves.items()} | held)
    half = run.vcore / 2
    lines += ["* the tester's timer: 1 V/us from the rise of ready",
              f"btimer 0 timer i = 1e-6 * (v(ready) > {half:.4g}) * (v(timer) < {VERIFY_END / 1e-6 + 1:.4g})",
              "ctimer timer 0 1p", "rtimer timer 0 1t"]
    for name, steps in after.items():
        base = "v(held_request)" if name == "test_pvr_read" else "0"
        lines.append(f"b{nodes[name]} {nodes[name]} 0 v = {base} + {run.vcore} * ({timed(steps)})")
    stop = READ_GUARD
    ramp = 200 * NS
    lines += [
        "vvcore vcore 0 pwl(0 0 100n {vcore})",
        "vvcoreseq vcoreseq 0 pwl(0 0 100n {vcore})",
        "* vdd after vcore, over 1 us; the chip's power-good follows once vdd is in range",
        "vvdd vdd 0 pwl(0 0 300n 0 1300n {vdd})",
        "* tester at the pad through its own 2 ohm: driven to 4.6 v, back to the level of vdd, then disconnected",
        f"vtester tester 0 {pwl([(0, 0), (PAD_UP, 0), (PAD_UP + ramp, run.vpgm), (PAD_DOWN, run.vpgm), (PAD_DOWN + ramp, run.vdd)])}",
        "srelay tester pad relay_on 0 relay",
        f"vrelay relay_on 0 {pwl([(0, 1), (RELAY_OPEN, 1), (RELAY_OPEN + 10 * NS, 0)])}",
        ".model relay sw vt=0.5 vh=0.1 ron=2 roff=1e12",
        "* bond-pad capacitance, left alone once the relay opens",
        "cpad pad 0 1p",
        f"vrst rst_n 0 {pwl([(0, 0), (200 * NS, 0), (201 * NS, run.vcore)])}",
        f"vgood vdd_good 0 {pwl([(0, 0), (1500 * NS, 0), (1501 * NS, run.vcore)])}",
    ]
    # Every latch starts against the PVR answer of row 0, drifted links included, so a verify
    # answered before the pad is released, when the comparators cannot decide, reads wrong.
    for col in range(COLUMNS):
        held = 0 if (0, col) in PATTERN and (0, col) not in DRIFTED else 1
        lines.append(f".ic v({column_net(run, col, 'xsa', 'q')})={held * run.vdd:.4g} "
                     f"v({column_net(run, col, 'xsa', 'qb')})={(1 - held) * run.vdd:.4g}")
    # xtrtol as in the program run
    control = [".control", "set num_threads=1", "set xtrtol=7",
               "save i(vvdd) i(vvcore) v(pre) v(ready) v(tvalid) v(pad) v(timer) "
               + " ".join(f"v(trim{i})" for i in range(128)) + " " + " ".join(f"v(td{c})" for c in range(16)),
               f"stop when v(timer) > {(VERIFY_END + 50 * NS) / 1e-6:.4g}",
               f"tran 1n {stop:.6g} 0 10n",
               f"meas tran end_at when v(timer)={VERIFY_END / 1e-6:.4g}",
               f"meas tran ready_at when v(ready)={half:.4g} rise=1",
               f"meas tran held_valid_max max v(tvalid) from={HELD_REQUEST:.6g} to={PAD_DOWN:.6g}",
               f"meas tran held_pad_min min v(pad) from={HELD_REQUEST:.6g} to={PAD_DOWN:.6g}",
               f"wrdata {run.folder}/supply.txt i(vvdd) i(vvcore) v(pre)",
               f"wrdata {run.folder}/valid.txt v(tvalid)",
               "let ready_late = ready_at + 20n"]
    for i in range(128):
        control.append(f"meas tran trim_before_{i} find v(trim{i}) at=$&ready_late")
        control.append(f"meas tran trim_after_{i} find v(trim{i}) at=$&end_at")
    # each verify is sampled where the sequencer marks its answer valid
    for row in range(ROWS):
        control.append(f"meas tran valid_{row} when v(tvalid)={half:.4g} rise={row + 1}")
        control.append(f"let sample_{row} = valid_{row} + 5n")
        for col in range(COLUMNS):
            control.append(f"meas tran verify_{row}_{col} find v(td{col}) at=$&sample_{row}")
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


def answers(run, path):
    """Times at which test_valid rises, from a wrdata file of it."""
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 2 for row in rows):
        raise bench.BenchError(f"{path} is not two columns of wrdata")
    level = [float(value) > run.vcore / 2 for _, value in rows]
    return [float(rows[i][0]) for i in range(1, len(rows)) if level[i] and not level[i - 1]]


def figures(run, program, read):
    if read["held_pad_min"] < 0.9 * run.vpgm:
        raise bench.BenchError(f"the pad fell to {read['held_pad_min']:.3f} V while the held verify waited")
    rises = answers(run, run.folder / "valid.txt")
    if len(rises) != ROWS:
        raise bench.BenchError(f"test_valid rose {len(rises)} times for {ROWS} verify requests")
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
    table, wrong = [], []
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
            if got != blown_bit:
                wrong.append(f"({row}, {col})")
        table.append(f"row {row}: " + " ".join(line))
    if wrong:
        count = "1 shadow bit differs" if len(wrong) == 1 else f"{len(wrong)} shadow bits differ"
        verdict = f"{count} from the pattern at (row, column) {', '.join(wrong)}"
    else:
        verdict = f"all 128 shadow bits match the pattern at {run.corner}"
    (run.folder / "shadow.txt").write_text(
        f"shadow registers at {run.corner} after the power-up load (* blown at 20 kOhm, d drifted to 6 kOhm)\n"
        "column:  " + " ".join(f"{c:<2}" for c in range(COLUMNS)) + "\n" + "\n".join(table) + "\n" + verdict + "\n")
    return {"write_errors": write_errors, "selected_fraction_min": min(fractions), "read_errors": read_errors,
            "drift_errors": drift_errors, "verify_errors": verify_errors, "shadow_changed_by_pvr": unchanged_errors,
            "pad_verify_answers": int(read["held_valid_max"] > half),
            "held_verify_us": (rises[0] - RELAY_OPEN) * 1e6,
            "ready_us": read["ready_at"] * 1e6,
            "read_idd_ma": row_read_current(run, run.folder / "supply.txt", read["ready_at"])}


def main():
    run = bench.Run()
    decks = {"macro_program": program_deck(run), "macro_read": read_deck(run)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(run.simulate, name, deck, 40) for name, deck in decks.items()}
    bench.report(figures(run, done["macro_program"].result(), done["macro_read"].result()))
    print((run.folder / "shadow.txt").read_text(), file=sys.stderr)


if __name__ == "__main__":
    bench.main(main, "macro", (blown.NetlistError, cosim.CompileError))
