#!/usr/bin/env python3
"""Read access of one column: a blown bit after a virgin one, then a virgin bit after the blown one.

The reads are the sequencer's seven-cycle reads, back to back, each preset against its answer so
that DOUT moves in both timed reads. Access is timed from RWL of the addressed row at half swing,
at the column, to DOUT at half of VCORE.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench, blown, column  # noqa: E402

BLOWN_OHMS = 20000
ROW = column.READ_CYCLES * column.CYCLE
# rows read: 1 (virgin), 0 (blown), 1 again
ROWS = (1, 0, 1)
PRESETS = (1, 0, 1)
EXPECTED = (0, 1, 0)


def deck(run):
    starts = [index * ROW for index in range(len(ROWS))]
    select = [(0, ROWS[0])]
    for start, row in zip(starts[1:], ROWS[1:]):
        select += [(start, select[-1][1]), (start + column.EDGE, row)]
    lines = column.drive_chain(run, starts, PRESETS, 0, select, rows={0: BLOWN_OHMS})
    wordline = {row: column.far_end(f"rwl{row}") for row in set(ROWS)}
    half, core = run.vdd / 2, run.vcore / 2
    captures = [start + ROW for start in starts]
    stop = captures[-1] + 20e-9
    saved = " ".join(sorted({f"v({node})" for node in wordline.values()}))
    lines += [".control", "set num_threads=1", f"save v(dout) v(xcol.bl) v(xcol.ref) {saved}", f"tran 0.1n {stop:.4g}"]
    for index, (start, row) in enumerate(zip(starts, ROWS)):
        edge = "rise" if EXPECTED[index] else "fall"
        preset_strobe = start + column.PRESET_CYCLE * column.CYCLE
        selected = start + column.SELECT_CYCLE * column.CYCLE
        lines += [f"meas tran start{index} when v({wordline[row]})={half:.4g} rise=1 from={start:.4g}",
                  f"meas tran preset{index} find v(dout) at={selected:.4g}",
                  f"meas tran read{index} find v(dout) at={captures[index] - 5e-9:.4g}",
                  f"meas tran bl_start{index} find v(xcol.bl) at={preset_strobe:.4g}",
                  f"meas tran ref_start{index} find v(xcol.ref) at={preset_strobe:.4g}"]
        if index:
            lines.append(f"meas tran end{index} when v(dout)={core:.4g} {edge}=1 from={selected:.4g}")
    lines.append(".endc")
    return "\n".join(lines)


def figures(run, values):
    column.check_presets(values, PRESETS, run.vcore)
    read = tuple(int(values[f"read{index}"] > run.vcore / 2) for index in range(len(ROWS)))
    if read != EXPECTED:
        raise bench.BenchError(f"the column read {list(read)} for rows {list(ROWS)}, not {list(EXPECTED)}")
    # both legs must be back at VSS by the preset strobe, so no read can lean on the one before
    residue = max(abs(values[f"{leg}_start{index}"]) for leg in ("bl", "ref") for index in range(len(ROWS)))
    if residue > 0.05 * run.vdd:
        raise bench.BenchError(f"a leg starts a read at {residue:.3f} V, not at VSS")
    rise = (values["end1"] - values["start1"]) * 1e9
    fall = (values["end2"] - values["start2"]) * 1e9
    return {"access_rise_ns": rise, "access_fall_ns": fall, "access_ns": max(rise, fall), "leg_start_mv": residue * 1e3}


def main():
    run = bench.Run()
    bench.report(figures(run, run.simulate("access", deck(run))))


if __name__ == "__main__":
    bench.main(main, "access", (blown.NetlistError,))
