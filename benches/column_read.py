#!/usr/bin/env python3
"""Read access of the drawn column alone: a virgin bit, a blown bit, then the virgin bit again, in read mode.

The reads are the sequencer's seven-cycle reads, each preset against its answer. Every input reaches
the column through an inverter of the kit's 5 V devices on its own supply, the output stage of the
row drivers and control shifters, so edges and source impedance are real. Row 0 holds a 20 kOhm
bench resistor in place of its link, put in by the blown-link step.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench, blown, column  # noqa: E402

CYCLE = column.CYCLE
ROW = column.READ_CYCLES * CYCLE
BLOWN_OHMS = 20000
ROWS = (1, 0, 1)
PRESETS = (1, 0, 1)
EXPECTED = (0, 1, 0)

DRIVER = """.subckt column_driver in out supply
xp out in supply supply sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends column_driver"""


def waves(starts):
    """Levels of the driven inputs, as [(time, 0 or 1)], for the reads of the rows in ROWS."""
    found = column.reads(starts, PRESETS, 0)
    rd = found.pop("rd")
    found["pvrb"] = [(time, 1 - level) for time, level in found["pvr"]]
    # in read mode the reference word line follows RD, and a row's word line RD in the reads of that row
    found["rwlr"] = rd
    for row in sorted(set(ROWS)):
        chosen = [start for start, read in zip(starts, ROWS) if read == row]
        found[f"rwl{row}"] = column.reads(chosen, [0] * len(chosen), 0)["rd"]
    return found


def driven(name, points, supply, level):
    """A source of the inverted wave and the driver that turns it back, onto node name."""
    inverted = column.pwl([(time, 1 - value) for time, value in points], level)
    return [f"v{name}_in {name}_in 0 {inverted}", f"xdrive_{name} {name}_in {name} {supply} column_driver"]


def deck(run):
    netlist = blown.blow_column(run.cells(), {0: BLOWN_OHMS})
    starts = [index * ROW for index in range(len(ROWS))]
    lines = [netlist, DRIVER, "vvdd vdd 0 {vdd}", "vvcore vcore 0 {vcore}",
             "* pad open: the power switch ties vpgm to vdd", "vvpgm vpgm 0 {vdd}"]
    for name, points in waves(starts).items():
        lines += driven(name, points, "vdd", run.vdd)
    ports = {f"RWL{row}": f"rwl{row}" if row < 2 else "0" for row in range(8)} | {f"WWL{row}": "0" for row in range(8)}
    ports |= {"RWLR_PVR": "0", "RWLR_READ": "rwlr", "CA0": "0", "CA1": "0", "CA2": "0", "CA3": "0", "DIN": "0",
              "PGM": "0", "FORCE": "0", "PRE": "pre", "BL_LOADB": "lb", "PVR": "pvr", "PVRB": "pvrb", "SAEN": "saen",
              "DOUT": "dout", "VDD": "vdd", "VCORE": "vcore", "VPGM": "vpgm", "VSS": "0"}
    order = blown.subcircuits(blown.logical_lines(netlist))["efuse_column"][2]
    lines.append("xcol " + " ".join(ports[port.upper()] for port in order) + " efuse_column")
    lines.append("* next stage: a shadow-register input on vcore")
    lines.append("xdoutload dout 0 0 vcore vcore doutbuf sky130_fd_sc_hd__buf_2")
    lines.append(bench.kit_cells("sky130_fd_sc_hd__buf_2"))

    half, core = run.vdd / 2, run.vcore / 2
    captures = [start + ROW for start in starts]
    lines += [".control", "set num_threads=1", "save v(dout) v(rwl0) v(rwl1)", f"tran 0.1n {captures[-1] + 20e-9:.4g}"]
    for index, (start, row) in enumerate(zip(starts, ROWS)):
        edge = "rise" if EXPECTED[index] else "fall"
        selected = start + column.SELECT_CYCLE * CYCLE
        lines += [f"meas tran start{index} when v(rwl{row})={half:.4g} rise=1 from={start:.4g}",
                  f"meas tran preset{index} find v(dout) at={selected:.4g}",
                  f"meas tran read{index} find v(dout) at={captures[index] - 5e-9:.4g}"]
        if index:
            lines.append(f"meas tran end{index} when v(dout)={core:.4g} {edge}=1 from={selected:.4g}")
    lines.append(".endc")
    return "\n".join(lines)


def figures(run, values):
    wanted = [f"{name}{index}" for index in range(len(ROWS)) for name in ("start", "preset", "read")] + ["end1", "end2"]
    if missing := [name for name in wanted if name not in values]:
        raise bench.BenchError(f"the run printed no {', '.join(missing)}")
    column.check_presets(values, PRESETS, run.vcore)
    read = tuple(int(values[f"read{index}"] > run.vcore / 2) for index in range(len(ROWS)))
    if read != EXPECTED:
        raise bench.BenchError(f"the column read {list(read)} for rows {list(ROWS)}, not {list(EXPECTED)}")
    rise = (values["end1"] - values["start1"]) * 1e9
    fall = (values["end2"] - values["start2"]) * 1e9
    return {"access_rise_ns": rise, "access_fall_ns": fall, "access_ns": max(rise, fall)}


def main():
    run = bench.Run()
    bench.report(figures(run, run.simulate("column", deck(run))))


if __name__ == "__main__":
    bench.main(main, "column", (blown.NetlistError,))
