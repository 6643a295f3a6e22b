#!/usr/bin/env python3
"""Trip resistance of one column in read and program-verify-read mode.

The link of row 0 is a bench resistor. A .dc sweep of that resistor finds where BL crosses REF,
which only brackets the search. The trip is the resistance at which the transient read through
the real drive chain turns DOUT from 0 to 1, found by bisection to 0.5%. Each read is the
sequencer's, its latch preset by the preset strobe. The comparator is taken 1 ns before the read
strobe ends, and DOUT 20 ns after it, by when SAEN has fallen at the column and the latch has
followed. The sequencer captures DOUT a cycle after the strobe; the macro and access benches
take it there.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench, blown, column  # noqa: E402

MODES = {"read": 0, "pvr": 1}
# The operating point is the settled precharge with PVR at the preset level, so a read's cycle 0
# starts before the transient and only its last 10 ns are simulated.
READ_START = 10e-9 - column.PRESET_CYCLE * column.CYCLE
PRESET_END = READ_START + column.SELECT_CYCLE * column.CYCLE
STROBE = READ_START + column.STROBE_CYCLE * column.CYCLE
STROBE_END = READ_START + column.STROBE_END_CYCLE * column.CYCLE
CAPTURE = READ_START + column.READ_CYCLES * column.CYCLE
# A comparator that decides late in the strobe sets the latch about 5 ns later at slow, so DOUT
# taken with the comparator can still hold the preset. The rest of the cycle before the capture
# would add a fifth to every read.
LATCHED = STROBE_END + 20e-9
FIRST_BRACKET = 1.01
RESOLUTION = 1.005
FARTHEST = 2.0
# a decided comparator has one output within this share of VDD from each rail
DECIDED = 0.2
# largest time step of a read: 2 ns moved a trip near the comparator's balance by a whole 0.5%
# search step against 0.5 ns (tests/test_trip.py, known leg asymmetry)
MAX_STEP = 0.5e-9
LINK = "r.xcol.xcell0.rlink_blown"


def column_first(lines):
    """Deck lines with the column's instance moved ahead of every other, right after the cells.

    A mismatch sample is drawn device by device in the order of the flattened netlist. With the
    column first in the static deck and in the reads deck, a sample draws the same column in both,
    whatever else each deck holds.
    """
    found = [index for index, line in enumerate(lines) if line.lower().startswith("xcol ")]
    if len(found) != 1 or ".subckt efuse_column " not in lines[0].lower():
        raise bench.BenchError("the deck holds no single column instance after the cells")
    rest = lines[:found[0]] + lines[found[0] + 1:]
    return rest[:1] + [lines[found[0]]] + rest[1:]


def dc_deck(run):
    text = column.netlist(run)
    lines = [text, ".param rx=3000", column.supplies()]
    lines += [f"vrwl{r} rwl{r} 0 {{vdd*{1 if r == 0 else 0}}}" for r in range(8)]
    lines += [f"vwwl{r} wwl{r} 0 0" for r in range(8)]
    lines += ["vrwlrp rwlrp 0 0", "vrwlrr rwlrr 0 {vdd}", "vforce forcep 0 0", "vpre pre 0 0", "vlb lb 0 0",
              "vpvr pvr 0 0", "vpvrb pvrb 0 {vdd}", "vsaen saen 0 0"]
    connections = {f"RWL{r}": f"rwl{r}" for r in range(8)} | {f"WWL{r}": f"wwl{r}" for r in range(8)}
    connections |= {"RWLR_PVR": "rwlrp", "RWLR_READ": "rwlrr", "CA0": "0", "CA1": "0", "CA2": "0", "CA3": "0",
                    "DIN": "0", "PGM": "0", "FORCE": "forcep", "PRE": "pre", "BL_LOADB": "lb", "PVR": "pvr",
                    "PVRB": "pvrb", "SAEN": "saen", "DOUT": "dout", "VDD": "vdd", "VCORE": "vcore", "VPGM": "vpgm",
                    "VSS": "0"}
    lines.append(column.instance(text, connections))
    lines.append("xdoutload dout 0 0 vcore vcore doutbuf sky130_fd_sc_hd__buf_2")
    lines.append("* a lone virgin cell, for the unblown link resistance at this corner")
    lines += ["xlinkcell lbl lsl vdd 0 0 efuse_cell", "vlbl lbl 0 0.2", "vlsl lsl 0 0"]
    lines.append(bench.kit_cells("sky130_fd_sc_hd__buf_2"))
    lines = column_first(lines)
    control = [".control", "set num_threads=1", "save v(xcol.bl) v(xcol.ref) v(xlinkcell.fn) i(vlsl)", "op",
               "let rlink = v(xlinkcell.fn)/i(vlsl)", "print rlink"]
    for mode, pvr in MODES.items():
        control += [f"alter vpvr dc={pvr * run.vdd}", f"alter vpvrb dc={(1 - pvr) * run.vdd}",
                    f"alter vrwlrp dc={pvr * run.vdd}", f"alter vrwlrr dc={(1 - pvr) * run.vdd}",
                    # a bracket only: 200 ohm steps place the crossing within 0.05% by interpolation
                    f"dc {LINK} 500 30000 200",
                    f"meas dc {mode}_dc_trip when v(xcol.bl)=v(xcol.ref) cross=1",
                    f"meas dc {mode}_leg_v find v(xcol.ref) when v(xcol.bl)=v(xcol.ref) cross=1"]
    control.append(".endc")
    return "\n".join(lines + control)


def reads_deck(run, mode, preset):
    """The column with its drive chain in one mode, the latch preset to one side by the preset strobe."""
    return "\n".join(column_first(column.drive_chain(run, [READ_START], [preset], MODES[mode], [(0, 0)])))


def read_commands(run, reads):
    """One transient read for each (index, resistance), the link altered in place."""
    cells = run.cells()
    outm, outp = (column.inner(cells, "xcol", "xsa", net) for net in ("outm", "outp"))
    decided_at = STROBE_END - 1e-9
    lines = [f"save v(dout) v({outm}) v({outp}) v(xcol.bl) v(xcol.ref)"]
    for index, ohms in reads:
        lines += [f"alter {LINK} {ohms:.6g}",
                  f"tran 0.5n {LATCHED + 1e-9:.4g} 0 {MAX_STEP:.4g}",
                  f"meas tran preset{index} find v(dout) at={PRESET_END:.4g}",
                  f"meas tran dout{index} find v(dout) at={LATCHED:.4g}",
                  f"meas tran outm{index} find v({outm}) at={decided_at:.4g}",
                  f"meas tran outp{index} find v({outp}) at={decided_at:.4g}",
                  f"meas tran bl_before{index} find v(xcol.bl) at={STROBE:.4g}",
                  f"meas tran ref_before{index} find v(xcol.ref) at={STROBE:.4g}"]
    # each read is a plot of its own; none is needed after its measures
    return lines + ["destroy all"]


class Reader:
    """DOUT of transient reads, checked against the comparator that set it, or None where it stayed undecided.

    The preset strobe sets the latch against the static prediction, so that a read below the
    static trip starts at 1 and one above it at 0, and a latch that did not take its preset fails
    the read. Reads of each preset run in one ngspice session, which loads the
    column once; an alter of the link needs no reload. Both close on leaving a with block.
    """

    def __init__(self, run, mode, static):
        self.run, self.mode, self.static = run, mode, static
        self.reads = []
        self.sessions = {}

    def __enter__(self):
        return self

    def __exit__(self, *raised):
        for session in self.sessions.values():
            session.close()

    def __call__(self, resistances):
        values = {}
        for preset in (0, 1):
            reads = [(index, ohms) for index, ohms in enumerate(resistances) if (ohms < self.static) == preset]
            if not reads:
                continue
            if preset not in self.sessions:
                self.sessions[preset] = bench.Session(self.run, f"{self.mode}_reads_preset{preset}",
                                                      reads_deck(self.run, self.mode, preset))
            values |= self.sessions[preset](read_commands(self.run, reads))
        return self.judge(values, resistances)

    def judge(self, values, resistances):
        bits = []
        for index, ohms in enumerate(resistances):
            preset = int(ohms < self.static)
            held = values[f"preset{index}"] / self.run.vcore
            if abs(held - preset) > DECIDED:
                raise bench.BenchError(f"{self.mode}: DOUT is at {held:.2f} VCORE and not preset to {preset} "
                                       f"before the read at {ohms:.0f} ohm")
            dout = values[f"dout{index}"] > self.run.vcore / 2
            minus, plus = (values[f"{side}{index}"] / self.run.vdd for side in ("outm", "outp"))
            if min(minus, plus) > DECIDED or max(minus, plus) < 1 - DECIDED:
                apart = (values[f"bl_before{index}"] - values[f"ref_before{index}"]) * 1e3
                bits.append(None)
                self.reads.append((ohms, f"undecided, legs {apart:.2f} mV apart"))
                continue
            # outm falls to set the latch, which drives DOUT high
            if dout != (minus < plus):
                raise bench.BenchError(f"{self.mode}: DOUT disagrees with the comparator at {ohms:.0f} ohm")
            bits.append(int(dout))
            self.reads.append((ohms, int(dout)))
        return bits


def search(decide, static, first=FIRST_BRACKET, resolution=RESOLUTION, farthest=FARTHEST):
    """Resistance where DOUT turns from 0 to 1, to within resolution, as the geometric middle of its bracket.

    decide takes a list of resistances and returns DOUT for each, or None where the comparator
    stayed undecided. The static trip only places the first bracket, which widens on the side that
    DOUT says until it holds the transient trip.
    """
    half = math.sqrt(resolution)

    def balanced(ohms):
        """An undecided read is the trip once the reads half the resolution either side decide each way."""
        either_side = decide([ohms / half, ohms * half])
        if either_side != [0, 1]:
            raise bench.BenchError(f"the comparator stays undecided at {ohms:.0f} ohm and reads {either_side} "
                                   f"at {ohms / half:.0f} and {ohms * half:.0f} ohm")
        return ohms

    low, high = static / first, static * first
    at_low, at_high = decide([low, high])
    for ohms, bit in ((low, at_low), (high, at_high)):
        if bit is None:
            return balanced(ohms)
    if at_low == 1 and at_high == 0:
        raise bench.BenchError(f"DOUT reads 1 at {low:.0f} ohm and 0 at {high:.0f} ohm")
    step = first
    while at_low == 1 or at_high == 0:
        step *= step
        if at_low == 1:
            low, high = low / step, low
            at_low = decide([low])[0]
            if at_low is None:
                return balanced(low)
        else:
            low, high = high, high * step
            at_high = decide([high])[0]
            if at_high is None:
                return balanced(high)
        if low < static / farthest or high > static * farthest:
            raise bench.BenchError(f"no trip within a factor of {farthest} of the static trip {static:.0f} ohm")
    while high / low > resolution:
        middle = math.sqrt(low * high)
        bit = decide([middle])[0]
        if bit is None:
            return balanced(middle)
        if bit:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def link_current_deck(run):
    """Read of row 1, a virgin cell, for the largest link current."""
    lines = column.drive_chain(run, [READ_START], [0], 0, [(0, 1)])
    fn = column.inner(run.cells(), "xcol", "xcell1", "fn")
    lines += [".control", "set num_threads=1", f"save v({fn}) v(xcol.sl)", f"tran 0.5n {CAPTURE:.4g} 0 {MAX_STEP:.4g}",
              f"let link_v = v({fn}) - v(xcol.sl)",
              f"meas tran link_peak_v max link_v from=0 to={CAPTURE:.4g}", ".endc"]
    return "\n".join(lines)


def main():
    run = bench.Run()
    static = run.simulate("trip_dc", dc_deck(run))
    rlink = static["rlink"]
    figures = {}
    # Under mismatch the read trip is judged at tt, slow and fast, the PVR trip at slow and fast
    # only, so a mismatch sample at tt searches the read trip alone.
    modes = ["read"] if run.seed and run.corner == "tt" else list(MODES)
    for mode in modes:
        with Reader(run, mode, static[f"{mode}_dc_trip"]) as reader:
            found = search(reader, static[f"{mode}_dc_trip"])
        figures[f"{mode}_trip_kohm"] = found / 1e3
        figures[f"{mode}_static_trip_kohm"] = static[f"{mode}_dc_trip"] / 1e3
        figures[f"{mode}_trip_shift_pct"] = (found / static[f"{mode}_dc_trip"] - 1) * 100
        figures[f"{mode}_leg_v"] = static[f"{mode}_leg_v"]
        figures[f"{mode}_leg_fraction"] = static[f"{mode}_leg_v"] / run.vdd
        (run.folder / f"{mode}_reads.txt").write_text("".join(f"{ohms:.1f} {dout}\n" for ohms, dout in reader.reads))
    figures["unblown_link_ohm"] = rlink
    figures["read_trip_ratio"] = figures["read_trip_kohm"] * 1e3 / rlink
    # the link current is judged at the corners; a mismatch sample is run for its trips only
    if not run.seed:
        peak = run.simulate("link_current", link_current_deck(run))["link_peak_v"]
        figures["link_max_ma"] = peak / rlink * 1e3
    bench.report(figures)


if __name__ == "__main__":
    bench.main(main, "trip", (blown.NetlistError,))
