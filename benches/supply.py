#!/usr/bin/env python3
"""The power-up load of the whole macro under two supply faults, side by side.

The dip run ramps VDD normally and pulls it down to 0.6 V for 1 us while the sequencer strobes
row 3 of the load. The ramp run brings VDD up over 20 us, so VDD_OK rises well before the chip's
power-good. In both runs the shadow registers must end up holding the programmed pattern.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro  # noqa: E402
from tools import bench, blown, cosim  # noqa: E402

NS = macro.NS
US = 1000 * NS
SLOW_RAMP = 20 * US
DIP_DEPTH_TO = 0.6
# the chip's power-good comparator trips a little under the 1.62 v minimum
GOOD_LEVEL = 1.55


def power_good(run):
    """vdd_good from a comparator on VDD, through a kit buffer as every other sequencer input."""
    return [f"bgood good_s 0 v = {run.vcore} * (v(vdd) > {GOOD_LEVEL})",
            "xbgood good_s 0 0 vcoreseq vcoreseq vdd_good sky130_fd_sc_hd__buf_2",
            bench.kit_cells("sky130_fd_sc_hd__buf_2")]


def dip(run):
    """VDD lines: a 1 us dip armed by the sequencer's strobe of row 3, whatever the corner's timing."""
    half = run.vcore / 2
    depth = run.vdd - DIP_DEPTH_TO
    return [
        "vvddsrc vddsrc 0 pwl(0 0 300n 0 1300n {vdd})",
        # armed charges at 1 v/us while row 3 is strobed during the load and then holds itself at 1 v
        f"barm 0 armed i = (v(armed) < 1) * (1e-6 * (v(ra0) > {half}) * (v(ra1) > {half}) * (v(ra2) < {half})"
        f" * (v(saen) > {half}) * (v(pvr) < {half}) + 1e-5 * (v(armed) > 0.05))",
        "carmed armed 0 1p",
        "rarmed armed 0 1t",
        # timer counts 1 v/us once armed; vdd falls over 100 ns, stays down to 1 us and recovers over 100 ns
        "btimer 0 timer i = 1e-6 * (v(armed) > 0.5) * (v(timer) < 3)",
        "ctimer timer 0 1p",
        "rtimer timer 0 1t",
        f"bdip vdd vddsrc v = -{depth:.4g} * (v(armed) > 0.5) * min(1, 10 * v(timer)) * min(1, max(0, 10 * (1.1 - v(timer))))",
    ]


def ramp(run):
    return [f"vvdd vdd 0 pwl(0 0 300n 0 {300 * NS + SLOW_RAMP:.6g} {{vdd}})"]


def programmed_macro(run):
    """Deck lines of the macro with the pattern's links blown, its sequencer and an idle test port."""
    bits = {bit: (macro.DRIFTED_OHMS if bit in macro.DRIFTED else macro.BLOWN_OHMS) for bit in macro.PATTERN}
    netlist = blown.blow_macro(macro.macro_netlist(run), bits)
    waves = {name: [(0, 0)] for name in ("test_pgm_en", "test_pgm", "test_din", "test_pvr_read")}
    waves |= {f"test_row[{k}]": [(0, 0)] for k in range(3)} | {f"test_col[{k}]": [(0, 0)] for k in range(4)}
    nodes = {name: name.replace("[", "").replace("]", "") for name in waves}
    lines = macro.common(run, netlist, {name: nodes[name] for name in waves})
    return lines + macro.tester_sources(run, {nodes[name]: points for name, points in waves.items()})


def deck(run, name, supply, stop):
    lines = programmed_macro(run)
    lines += supply + power_good(run) + [
        "vvcore vcore 0 pwl(0 0 100n {vcore})",
        "vvcoreseq vcoreseq 0 pwl(0 0 100n {vcore})",
        "* pad open after packaging: its bond-pad capacitance only",
        "cpad pad 0 1p",
        f"vrst rst_n 0 {macro.pwl([(0, 0), (200 * NS, 0), (201 * NS, run.vcore)])}",
    ]
    half = run.vcore / 2
    control = [".control", "set num_threads=1",
               "save v(armed) v(vdd) v(vdd_ok) v(vdd_good) v(pwsw) v(ready) " + " ".join(f"v(trim{i})" for i in range(128)),
               f"tran 1n {stop:.6g} 0 10n",
               f"meas tran ready_first when v(ready)={half:.4g} rise=1",
               f"meas tran switch_first when v(pwsw)={half:.4g} rise=1",
               f"meas tran good_first when v(vdd_good)={half:.4g} rise=1",
               f"meas tran ok_first when v(vdd_ok)={half:.4g} rise=1",
               f"meas tran vdd_least min v(vdd) from=2u to={stop:.6g}",
               f"meas tran ready_last find v(ready) at={stop - 10 * NS:.6g}",
               f"meas tran armed_at when v(armed)=0.5 rise=1" if name == "supply_dip" else "",
               f"wrdata {run.folder}/{name}_ready.txt v(ready)"]
    for i in range(128):
        control.append(f"meas tran trim_{i} find v(trim{i}) at={stop - 10 * NS:.6g}")
    control.append(".endc")
    return "\n".join(lines + control)


def rises(run, path):
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 2 for row in rows):
        raise bench.BenchError(f"{path} is not two columns of wrdata")
    level = [float(value) > run.vcore / 2 for _, value in rows]
    return sum(1 for i in range(1, len(level)) if level[i] and not level[i - 1])


def trim_errors(run, values):
    errors = 0
    for row in range(macro.ROWS):
        for col in range(macro.COLUMNS):
            expected = (row, col) in macro.PATTERN
            errors += (values[f"trim_{16 * row + col}"] > run.vcore / 2) != expected
    return errors


def main():
    run = bench.Run()
    cosim.compile(run.folder)
    decks = {"supply_dip": deck(run, "supply_dip", dip(run), 22 * US),
             "supply_ramp": deck(run, "supply_ramp", ramp(run), 28 * US)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(run.simulate, name, text, 40) for name, text in decks.items()}
    dipped, ramped = done["supply_dip"].result(), done["supply_ramp"].result()
    if dipped["vdd_least"] > DIP_DEPTH_TO + 0.1:
        raise bench.BenchError(f"the dip was never armed: VDD stayed above {dipped['vdd_least']:.3f} V")
    if dipped["ready_first"] < dipped["armed_at"]:
        raise bench.BenchError("the load ended before the dip, so the dip did not land in row 3")
    bench.report({
        "dip_ready_rises": rises(run, run.folder / "supply_dip_ready.txt"),
        "dip_trim_errors": trim_errors(run, dipped),
        "dip_at_us": dipped["armed_at"] * 1e6,
        "dip_ready_us": dipped["ready_first"] * 1e6,
        "ramp_trim_errors": trim_errors(run, ramped),
        "ramp_early_switch": int(ramped["switch_first"] < ramped["good_first"]),
        "ramp_vdd_ok_lead_us": (ramped["good_first"] - ramped["ok_first"]) * 1e6,
        "ramp_ready_us": ramped["ready_first"] * 1e6,
    })


if __name__ == "__main__":
    bench.main(main, "supply", (blown.NetlistError, cosim.CompileError))
