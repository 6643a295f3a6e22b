"""One column with the drive chain of the macro, for the trip and access benches.

Controls start at VCORE level, pass kit buffers, the control shifters and three row drivers, and
reach the column as they do in the macro. Row 0 holds the bench resistor {rx}; row 1 is a virgin
cell; rows 2 to 7 are held off.
"""

from tools import bench, blown

CYCLE = 50e-9
EDGE = 1e-9


def netlist(run, rows=None):
    text = run.cells() + bench.project_file("circuits/efuse_column.spice")
    return blown.blow_column(text, rows if rows is not None else {0: "{rx}"})


def supplies():
    return "\n".join([
        "vvdd vdd 0 {vdd}",
        "vvcore vcore 0 {vcore}",
        "* pad open, so the switch ties vpgm to vdd",
        "vvpgm vpgm 0 {vdd}",
    ])


def instance(controls):
    ports = [f"rwl{r}" for r in range(8)] + [f"wwl{r}" for r in range(8)]
    ports += ["rwlr", "0", "0", "0", "0", "0", "0", "forcep"] + controls + ["dout", "vdd", "vcore", "vpgm", "0"]
    return "xcol " + " ".join(ports) + " efuse_column"


def pwl(points, level):
    return "pwl(" + " ".join(f"{time:.6g} {value * level:.6g}" for time, value in points) + ")"


def reads(starts):
    """PRE, RD, BL_LOADB and SAEN for five-cycle reads that start at the given times, as (time, level)."""
    waves = {"pre": [(0, 1)], "rd": [(0, 0)], "lb": [(0, 1)], "saen": [(0, 0)]}

    def pulse(name, on, off, high):
        waves[name] += [(on, 1 - high), (on + EDGE, high), (off, high), (off + EDGE, 1 - high)]

    for start in starts:
        pulse("pre", start, start + 5 * CYCLE, 0)
        pulse("rd", start + CYCLE, start + 5 * CYCLE, 1)
        pulse("lb", start + CYCLE, start + 5 * CYCLE, 0)
        pulse("saen", start + 2 * CYCLE, start + 4 * CYCLE, 1)
    return waves


def drive_chain(run, pvr, row_select, starts, rows=None):
    """Deck lines: row_select is [(time, 0 or 1)], 1 reads row 1 and 0 reads row 0."""
    lines = [netlist(run, rows), ".param rx=3000", supplies()]
    sources = reads(starts) | {"pvr": [(0, pvr)], "a0": row_select}
    for name, points in sources.items():
        lines.append(f"v{name}_s {name}_s 0 {pwl(points, run.vcore)}")
        lines.append(f"xbuf{name} {name}_s 0 0 vcore vcore {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "xinva0 a0 0 0 vcore vcore a0n sky130_fd_sc_hd__inv_2",
        "xctl pre lb pvr saen pre_h lb_h pvr_h pvrb_h saen_h vcore vdd 0 control_shifters",
        "xdetp vcore vpgm 0 forcep vcore_detector",
        "xrow0 a0n vcore vcore rd 0 forcep rwl0 wwl0 vcore vpgm 0 row_driver",
        "xrow1 a0 vcore vcore rd 0 forcep rwl1 wwl1 vcore vpgm 0 row_driver",
        "xrowr vcore vcore vcore rd 0 forcep rwlr wwlr vcore vpgm 0 row_driver",
    ]
    lines += [f"vrwl{r} rwl{r} 0 0" for r in range(2, 8)] + [f"vwwl{r} wwl{r} 0 0" for r in range(2, 8)]
    lines.append(instance(["pre_h", "lb_h", "pvr_h", "pvrb_h", "saen_h"]))
    lines.append("* next stage: a shadow-register input on vcore")
    lines.append("xdoutload dout 0 0 vcore vcore doutbuf sky130_fd_sc_hd__buf_2")
    lines.append(bench.kit_cells("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"))
    return lines
