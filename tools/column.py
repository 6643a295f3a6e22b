"""One column with the drive chain of the macro, for the trip and access benches.

Controls start at VCORE level, pass kit buffers, the control shifters and the row drivers, and
reach the column as they do in the macro, at the far end of wires that also carry the gates of
fifteen more columns. Row 0 holds the bench resistor {rx}; row 1 is a virgin cell; rows 2 to 7
sit on a row driver that is never addressed.
"""

import re

from tools import bench, blown

CYCLE = 50e-9
EDGE = 1e-9

# the sequencer's read, a row a cycle: pre, rd, bl_loadb, saen, and pvr at the preset level (P)
# or the mode (M); DOUT is captured as the last cycle ends
CYCLES = (
    (1, 0, 1, 0, "P"),
    (1, 0, 1, 1, "P"),
    (0, 0, 1, 0, "P"),
    (0, 1, 0, 0, "M"),
    (0, 1, 0, 1, "M"),
    (0, 1, 0, 1, "M"),
    (0, 1, 0, 0, "M"),
)
READ_CYCLES = len(CYCLES)
PRESET_CYCLE = 1
SELECT_CYCLE = 3
STROBE_CYCLE = 4
STROBE_END_CYCLE = 6
CONTROLS = ("pre", "rd", "lb", "saen")
IDLE = (1, 0, 1, 0)

# wire of a word or control line across the macro, as in the macro netlist (estimate)
SEGMENT_OHMS = 20
SEGMENT_FARADS = 8e-15
# columns on each wire segment besides the bench's own, which sits at the far end
OTHER_COLUMNS = (4, 4, 4, 3)

MOS = {"sky130_fd_pr__nfet_g5v0d10v5": "0", "sky130_fd_pr__pfet_g5v0d10v5": "vdd"}
SCALED = ("w", "ad", "as", "pd", "ps")

# driven lines: bench node, column port
LINES = {"rwl0": "RWL0", "rwl1": "RWL1", "rwlr_pvr": "RWLR_PVR", "rwlr_read": "RWLR_READ", "pre_h": "PRE",
         "lb_h": "BL_LOADB", "pvr_h": "PVR", "pvrb_h": "PVRB", "saen_h": "SAEN"}


def drawn(text):
    """True when the cells that sign-off gives hold the column as its flat extraction.

    With --schematic sign-off gives the schematic column, whose cells are still instances.
    """
    lines = blown.logical_lines(text)
    found = blown.subcircuits(lines).get("efuse_column")
    if found is None:
        return False
    first, last, _ = found
    body = [line.split() for line in lines[first + 1:last]]
    return not any(words and words[0].lower().startswith("x") and words[-1].lower() == "efuse_cell" for words in body)


def inner(text, instance, *path):
    """A net inside a column instance: the extraction joins the schematic's path with underscores."""
    return f"{instance}." + ("_" if drawn(text) else ".").join(path)


def netlist(run, rows=None):
    """The cells that sign-off gives, with the schematic column where they hold no column."""
    text = run.cells()
    # sign-off gives the schematic column without its comments, so a second copy would not match it
    if "efuse_column" not in blown.subcircuits(blown.logical_lines(text)):
        text += bench.project_file("circuits/efuse_column.spice")
    return blown.blow_column(text, rows if rows is not None else {0: "{rx}"})


def supplies():
    return "\n".join([
        "vvdd vdd 0 {vdd}",
        "vvcore vcore 0 {vcore}",
        "* pad open, so the switch ties vpgm to vdd",
        "vvpgm vpgm 0 {vdd}",
    ])


def _words(line):
    return re.sub(r"\s*=\s*", "=", line.split(";")[0]).split()


def ports(text, cell="efuse_column"):
    table = blown.subcircuits(blown.logical_lines(text))
    if cell.lower() not in table:
        raise bench.BenchError(f"the netlist has no .subckt {cell}")
    return table[cell.lower()][2]


def instance(text, connections, name="xcol", cell="efuse_column"):
    """An instance line of cell with every port named in connections, {port: net}."""
    wanted = {port.upper(): net for port, net in connections.items()}
    names = [port.upper() for port in ports(text, cell)]
    if missing := [port for port in names if port not in wanted]:
        raise bench.BenchError(f"{cell} ports left open: {' '.join(missing)}")
    if extra := sorted(set(wanted) - set(names)):
        raise bench.BenchError(f"{cell} has no ports {' '.join(extra)}")
    return f"{name} " + " ".join(wanted[port] for port in names) + f" {cell}"


def gate_devices(text, cell="efuse_column"):
    """{port: [(model, {parameter: value})]} of every MOS of cell, at any depth, whose gate is that port."""
    lines = blown.logical_lines(text)
    table = blown.subcircuits(lines)
    found = {}

    def walk(name, nets):
        start, end, names = table[name.lower()]
        local = dict(zip((port.upper() for port in names), nets))
        for line in lines[start + 1:end]:
            words = _words(line)
            if not words or words[0][0].lower() != "x":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            if model in MOS:
                gate = local.get(nodes[1].upper())
                if gate is not None:
                    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                    found.setdefault(gate, []).append((model, {key: float(value) for key, value in values.items()}))
            elif model.lower() in table:
                walk(model, [local.get(node.upper()) for node in nodes])

    top = ports(text, cell)
    walk(cell, [port.upper() for port in top])
    return found


def load(node, devices, columns, label):
    """Kit devices equal to the gates that the given number of columns hang on node."""
    lines = []
    for index, (model, values) in enumerate(devices):
        rail = MOS[model]
        scaled = " ".join(f"{key}={value * columns if key in SCALED else value:.6g}" for key, value in values.items())
        lines.append(f"xload_{label}_{index} {rail} {node} {rail} {rail} {model} {scaled}")
    return lines


def far_end(driver):
    return f"{driver}_{len(OTHER_COLUMNS) - 1}"


def wire(driver, devices):
    """Lines of the wire from driver across the other columns, and the far-end node for the bench's column."""
    lines, node = [], driver
    for segment, columns in enumerate(OTHER_COLUMNS):
        far = f"{driver}_{segment}"
        lines += [f"rw_{far} {node} {far} {SEGMENT_OHMS}", f"cw_{far} {far} 0 {SEGMENT_FARADS:.3g}"]
        lines += load(far, devices, columns, far)
        node = far
    return lines, node


def pwl(points, level):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise bench.BenchError(f"PWL times do not increase: {times}")
    return "pwl(" + " ".join(f"{time:.6g} {value * level:.6g}" for time, value in points) + ")"


def reads(starts, presets, mode):
    """PRE, RD, BL_LOADB, SAEN and PVR, as (time, level), for sequencer reads whose cycle 0 starts at
    the given times, each with its preset level, all in one mode.

    A first read may start its cycle 0 before the transient, as long as its preset strobe comes
    after it, because the operating point is the settled precharge with PVR at the preset level.
    """
    if len(presets) != len(starts):
        raise bench.BenchError(f"{len(starts)} reads with {len(presets)} presets")
    if any(later - earlier < READ_CYCLES * CYCLE - 1e-12 for earlier, later in zip(starts, starts[1:])):
        raise bench.BenchError(f"reads at {starts} overlap, a read takes {READ_CYCLES} cycles")
    if starts and starts[0] + PRESET_CYCLE * CYCLE < EDGE:
        raise bench.BenchError(f"the first preset strobe comes before the transient starts ({starts[0]:.3g} s)")
    waves = {name: [(0, level)] for name, level in zip(CONTROLS, IDLE)}
    waves["pvr"] = [(0, presets[0] if presets else mode)]

    def step(name, at, level):
        if waves[name][-1][1] != level:
            waves[name] += [(at, 1 - level), (at + EDGE, level)]

    for start, preset in zip(starts, presets):
        for index, row in enumerate(CYCLES):
            at = start + index * CYCLE
            if at <= 0:
                continue
            for name, level in zip(CONTROLS, row):
                step(name, at, level)
            step("pvr", at, preset if row[-1] == "P" else mode)
        for name, level in zip(CONTROLS, IDLE):
            step(name, start + READ_CYCLES * CYCLE, level)
    return waves


def check_presets(values, presets, vcore):
    """Fail unless DOUT held each read's preset when RD rose (measures preset0, preset1, ...)."""
    held = tuple(int(values[f"preset{index}"] > vcore / 2) for index in range(len(presets)))
    if held != tuple(presets):
        raise bench.BenchError(f"the latch held {list(held)} before the reads, not the presets {list(presets)}")


def drive_chain(run, starts, presets, mode, row_select, rows=None):
    """Deck lines of the reads that reads() gives; row_select is [(time, 0 or 1)], 1 reads row 1 and 0 row 0."""
    text = netlist(run, rows)
    lines = [text, ".param rx=3000", supplies()]
    sources = reads(starts, presets, mode) | {"a0": row_select}
    for name, points in sources.items():
        lines.append(f"v{name}_s {name}_s 0 {pwl(points, run.vcore)}")
        lines.append(f"xbuf{name} {name}_s 0 0 vcore vcore {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "xinva0 a0 0 0 vcore vcore a0n sky130_fd_sc_hd__inv_2",
        "xinvpvr pvr 0 0 vcore vcore pvrn sky130_fd_sc_hd__inv_2",
        "xctl pre lb pvr saen pre_h lb_h pvr_h pvrb_h saen_h vcore vdd 0 control_shifters",
        "xdetp vcore vpgm 0 forcep vcore_detector",
        "xrow0 a0n vcore vcore rd 0 forcep rwl0 wwl0 vcore vpgm 0 row_driver",
        "xrow1 a0 vcore vcore rd 0 forcep rwl1 wwl1 vcore vpgm 0 row_driver",
        "xrowoff vcore 0 vcore rd 0 forcep rwloff wwloff vcore vpgm 0 row_driver",
        "xrowrp pvr vcore vcore rd 0 forcep rwlr_pvr wwlrp vcore vpgm 0 row_driver",
        "xrowrr pvrn vcore vcore rd 0 forcep rwlr_read wwlrr vcore vpgm 0 row_driver",
    ]

    lines.append("* fifteen more columns on each driven line")
    gates = gate_devices(text)
    connections = {f"RWL{row}": "rwloff" for row in range(2, 8)} | {f"WWL{row}": "wwloff" for row in range(2, 8)}
    connections |= {"WWL0": "wwl0", "WWL1": "wwl1", "CA0": "0", "CA1": "0", "CA2": "0", "CA3": "0", "DIN": "0",
                    "PGM": "0", "FORCE": "forcep", "DOUT": "dout", "VDD": "vdd", "VCORE": "vcore", "VPGM": "vpgm",
                    "VSS": "0"}
    for driver, port in LINES.items():
        if port not in gates:
            raise bench.BenchError(f"no gate of efuse_column is on {port}")
        wire_lines, far = wire(driver, gates[port])
        lines += wire_lines
        connections[port] = far
    lines.append(instance(text, connections))

    lines.append("* next stage: a shadow-register input on vcore")
    lines.append("xdoutload dout 0 0 vcore vcore doutbuf sky130_fd_sc_hd__buf_2")
    lines.append(bench.kit_cells("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"))
    return lines
