#!/usr/bin/env python3
"""Trip resistance of one column in read and program-verify-read mode.

The link of row 0 is a bench resistor. A .dc sweep of that resistor brackets the point where BL
crosses REF; transient reads through the real drive chain then confirm the decision on both sides,
and move the trip where the comparator disagrees with the static crossing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench, blown, column  # noqa: E402

MODES = {"read": 0, "pvr": 1}
NEAR = [0.98, 1.02]
WIDE = [0.7, 0.8, 0.9, 0.95, 1.05, 1.1, 1.25, 1.4]
READ_END = 6 * column.CYCLE


def dc_deck(run):
    lines = [column.netlist(run), ".param rx=3000", column.supplies()]
    lines += [f"vrwl{r} rwl{r} 0 {{vdd*{1 if r == 0 else 0}}}" for r in range(8)]
    lines += [f"vwwl{r} wwl{r} 0 0" for r in range(8)]
    lines += ["vrwlr rwlr 0 {vdd}", "vforce forcep 0 0", "vpre pre 0 0", "vlb lb 0 0", "vpvr pvr 0 0",
              "vpvrb pvrb 0 {vdd}", "vsaen saen 0 0"]
    lines.append(column.instance(["pre", "lb", "pvr", "pvrb", "saen"]))
    lines.append("xdoutload dout 0 0 vcore vcore doutbuf sky130_fd_sc_hd__buf_2")
    lines.append("* a lone virgin cell, for the unblown link resistance at this corner")
    lines += ["xlinkcell lbl lsl vdd 0 0 efuse_cell", "vlbl lbl 0 0.2", "vlsl lsl 0 0"]
    lines.append(bench.kit_cells("sky130_fd_sc_hd__buf_2"))
    control = [".control", "set num_threads=1", "save v(xcol.bl) v(xcol.ref) v(xlinkcell.fn) i(vlsl)", "op",
               "let rlink = v(xlinkcell.fn)/i(vlsl)", "print rlink"]
    for mode, pvr in MODES.items():
        control += [f"alter vpvr dc={pvr * run.vdd}", f"alter vpvrb dc={(1 - pvr) * run.vdd}",
                    "dc r.xcol.xcell0.rlink_blown 500 30000 25",
                    f"meas dc {mode}_dc_trip when v(xcol.bl)=v(xcol.ref) cross=1",
                    f"meas dc {mode}_leg_v find v(xcol.ref) when v(xcol.bl)=v(xcol.ref) cross=1"]
    control.append(".endc")
    return "\n".join(lines + control)


def decisions(run, mode, trip, steps):
    """DOUT (0 or 1) at each step of the trip, each from its own transient with the latch preset.

    The latch is preset against the static prediction, so a comparator that never decides reads wrong.
    """
    lines = column.drive_chain(run, MODES[mode], [(0, 0)], [column.CYCLE])
    lines += [".param preset=0", ".ic v(xcol.xsa.q)={preset*vdd} v(xcol.xsa.qb)={(1-preset)*vdd}",
              ".control", "set num_threads=1", "save v(dout)"]
    for index, step in enumerate(steps):
        lines += [f"alterparam rx={trip * step:.6g}", f"alterparam preset={1 if step < 1 else 0}", "reset",
                  f"tran 0.2n {READ_END + 20e-9:.4g}", f"meas tran dout{index} find v(dout) at={READ_END - 5e-9:.4g}"]
    lines.append(".endc")
    values = run.simulate(f"{mode}_confirm", "\n".join(lines))
    return [1 if values[f"dout{index}"] > run.vcore / 2 else 0 for index in range(len(steps))]


def confirmed_trip(run, mode, trip):
    """The static trip where the two transients beside it agree with it, else the transients' own bracket."""
    if decisions(run, mode, trip, NEAR) == [0, 1]:
        return trip
    found = decisions(run, mode, trip, WIDE)
    if found != sorted(found) or found[0] != 0 or found[-1] != 1:
        raise bench.BenchError(f"{mode}: DOUT at {WIDE} of the static trip {trip:.0f} ohm reads {found}")
    first_one = found.index(1)
    return trip * (WIDE[first_one - 1] * WIDE[first_one]) ** 0.5


def link_current_deck(run):
    """Read of row 1, a virgin cell, for the largest link current."""
    lines = column.drive_chain(run, 0, [(0, 1)], [column.CYCLE])
    stop = READ_END + 20e-9
    lines += [".control", "set num_threads=1", "save v(xcol.xcell1.fn) v(xcol.sl1)", f"tran 0.2n {stop:.4g}",
              "let link_v = v(xcol.xcell1.fn) - v(xcol.sl1)",
              f"meas tran link_peak_v max link_v from={column.CYCLE:.4g} to={stop:.4g}", ".endc"]
    return "\n".join(lines)


def main():
    run = bench.Run()
    static = run.simulate("trip_dc", dc_deck(run))
    rlink = static["rlink"]
    figures = {}
    for mode in MODES:
        figures[f"{mode}_trip_kohm"] = confirmed_trip(run, mode, static[f"{mode}_dc_trip"]) / 1e3
        figures[f"{mode}_leg_v"] = static[f"{mode}_leg_v"]
        figures[f"{mode}_leg_fraction"] = static[f"{mode}_leg_v"] / run.vdd
    figures["unblown_link_ohm"] = rlink
    figures["read_trip_ratio"] = figures["read_trip_kohm"] * 1e3 / rlink
    peak = run.simulate("link_current", link_current_deck(run))["link_peak_v"]
    figures["link_max_ma"] = peak / rlink * 1e3
    bench.report(figures)


if __name__ == "__main__":
    bench.main(main, "trip", (blown.NetlistError,))
