#!/usr/bin/env python3
"""Model of the read trip and the 128-bit read failure rate, against the transistor read trip.

The model's trip comes from block simulations of its parts alone at the run's corner (the sense
amplifier's loads and comparator, the reference cell, the cell, the SL driver), combined by the
model's equations. The column enters only for the leg noise and for the transistor read trip,
the trip bench's transient search, run here again since benches share no results.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# the project's root in place of benches/, where this file would shadow the model package
HERE = Path(__file__).resolve().parent
sys.path[:] = [str(HERE.parent)] + [entry for entry in sys.path if Path(entry).resolve() != HERE]

from benches import trip  # noqa: E402
from model import efuse_model as model  # noqa: E402
from tools import bench, blown, column  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
HIGH_PO = "sky130_fd_pr__res_high_po"
COEFFICIENTS = {"vth": f"sw_mm_vth0_{NFET}", "high_po": "sw_mm_sky130_fd_pr__res_high_po",
                "generic_po": "sw_mm_sky130_fd_pr__res_generic_po"}
REFERENCES = {"read": "xrefr", "pvr": "xrefp"}


@dataclass(frozen=True)
class Conditions:
    """Supply and temperature of a set of part runs; temp None keeps the run's own."""

    label: str
    vdd: float
    vcore: float
    temp: float | None


# Wafer test: the verify runs on the tester's nominal supply at room temperature. The process and
# resistor corner are the run's own, because a wafer keeps its process from test to the field.
WAFER = Conditions("wafer", 1.8, 1.8, 27.0)

# sweeps of the parts, as fractions of VDD
LEG_POINTS = 200
FN_POINTS = 150
BL_LOW, BL_STEP = 0.3, 0.04
SL_SWEEP_V, SL_POINTS = 0.6, 300
# gate step that stands for a threshold step, in the reference cell's select and replica
GATE_STEP = 0.01
# frequency at which a leg's capacitance is read from the .ac of its parts
AC_HZ = 1e8
# the comparator alone: strobe edge at the buffer's input, and the decision read 30 ns later, where
# the column's read takes it at the end of a 100 ns strobe; an undecided read fails the run
STROBE_AT = 5e-9
DECISION_AFTER = 30e-9
OFFSET_RANGE = 0.004
OFFSET_STEPS = 5
OFFSET_WIDENINGS = 3
# change of the offset used for the trip's move per volt of input
OFFSET_STEP = 1e-3
NOISE_LOW = 1.0
NOISE_POINTS = 10
# integrated noise of each device in ngspice's noise summary, and the parts of one device
CONTRIBUTION = re.compile(r"^\s*([io]noise_total\.[\w.]+)\s*=\s*(\S+)", re.M)
DEVICE_PART = re.compile(r"\.m\w+\.\w+$|_(?:thermal|1overf)$")


def kit_coefficients(header):
    """Mismatch coefficients of the kit, read from the models that the run's header includes."""
    text = ""
    for path in re.findall(r'^\.include\s+"?([^"\s]+)"?', Path(header).read_text(), re.M):
        if Path(path).name == "models_global.spice":
            text = Path(path).read_text()
    if not text:
        raise bench.BenchError(f"{header} includes no models_global.spice")
    found = {}
    for key, name in COEFFICIENTS.items():
        match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+\d.eE]+)", text)
        if not match:
            raise bench.BenchError(f"the kit's models give no {name}")
        found[key] = float(match.group(1))
    return found


def device(text, cell, name):
    """{parameter: value} of instance name in .subckt cell of a netlist text."""
    lines = blown.logical_lines(text)
    table = blown.subcircuits(lines)
    if cell.lower() not in table:
        raise bench.BenchError(f"no .subckt {cell}")
    start, end, _ = table[cell.lower()]
    for line in lines[start + 1:end]:
        words = re.sub(r"\s*=\s*", "=", line.split(";")[0]).split()
        if words and words[0].lower() == name.lower():
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    try:
                        values[key.lower()] = float(value)
                    except ValueError:
                        values[key.lower()] = value
            return values
    raise bench.BenchError(f"no {name} in .subckt {cell}")


def size(values, *keys):
    missing = [key for key in keys if not isinstance(values.get(key), float)]
    if missing:
        raise bench.BenchError(f"no numeric {', '.join(missing)} in {values}")
    return [values[key] for key in keys]


def reference_length(text, name):
    """Length of a reference cell's resistor in the column that sign-off gives.

    A drawn column is flat, and its resistor is the one res_high_po between the cell's FNR and SLR.
    """
    if not column.drawn(text):
        return size(device(text, "efuse_column", name), "rlength")[0]
    lines = blown.logical_lines(text)
    first, last, _ = blown.subcircuits(lines)["efuse_column"]
    ends = {f"{name}_fnr", f"{name}_slr"}
    found = []
    for line in lines[first + 1:last]:
        words = re.sub(r"\s*=\s*", "=", line.split(";")[0]).split()
        nodes = [word for word in words[1:] if "=" not in word]
        if HIGH_PO in nodes and {node.lower() for node in nodes[:2]} == ends:
            found.append(dict(word.lower().split("=", 1) for word in words[1:] if "=" in word))
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} resistors between {' and '.join(sorted(ends))} in the drawn column")
    return float(found[0]["l"])


def refcell_text(run):
    cells = run.cells()
    if "efuse_refcell" in blown.subcircuits(blown.logical_lines(cells)):
        return cells
    return cells + "\n" + bench.project_file("circuits/efuse_refcell.spice")


def sense_amp_text():
    return bench.project_file("circuits/sense_amp.spice")


def dummy_lines():
    """The reference leg's dummy drains, as the schematic column places them."""
    text = bench.project_file("circuits/efuse_column.spice")
    found = [line for line in blown.logical_lines(text) if line.lower().startswith("xdummy")]
    if not found:
        raise bench.BenchError("the column places no dummy drains on REF")
    return found


def mode_levels(mode, vdd):
    """Gate levels of the mode: pvr, pvrb, and the two reference word lines."""
    pvr = trip.MODES[mode]
    return {"pvr": pvr * vdd, "pvrb": (1 - pvr) * vdd, "rwlrp": pvr * vdd, "rwlrr": (1 - pvr) * vdd}


def control_start(conditions):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if conditions.temp is not None:
        lines.append(f"option temp={conditions.temp:g}")
    return lines


def read_table(path, names):
    """Columns of a wrdata file, by vector name, in the order that names gives."""
    if not path.exists():
        raise bench.BenchError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    header = [word.lower() for word in rows[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise bench.BenchError(f"{path.name} has no {', '.join(missing)}")
    columns = [header.index(name.lower()) for name in names]
    values = [[] for _ in names]
    for row in rows[1:]:
        words = row.split()
        if not words:
            continue
        if len(words) != len(header):
            raise bench.BenchError(f"{path.name}: a row of {len(words)} values under {len(header)} names")
        for found, index in zip(values, columns):
            found.append(float(words[index]))
    if not values[0]:
        raise bench.BenchError(f"{path.name} holds no rows")
    return values


# parts alone

def load_deck(conditions, name):
    """The sense amplifier with both legs held together and swept, loads on, comparator idle."""
    vdd = conditions.vdd
    lines = [sense_amp_text(), f"vvdd vdd 0 {vdd:g}", f"vvcore vcore 0 {conditions.vcore:g}", "vleg leg 0 0",
             "vbl leg bl 0", "vref leg ref 0", "vpre pre 0 0", "vlb lb 0 0", "vsaen saen 0 0", "vpvr pvr 0 0",
             f"vpvrb pvrb 0 {vdd:g}", "xsa bl ref pre lb pvr pvrb saen dout vdd vcore 0 sense_amp"]
    control = control_start(conditions)
    for mode in trip.MODES:
        levels = mode_levels(mode, vdd)
        control += [f"alter vpvr dc={levels['pvr']:.6g}", f"alter vpvrb dc={levels['pvrb']:.6g}",
                    f"dc vleg 0 {vdd:.6g} {vdd / LEG_POINTS:.6g}", f"wrdata {name}_{mode}.txt i(vbl) i(vref)",
                    f"let {mode}_points = length(v(leg))", f"print {mode}_points"]
    return "\n".join(lines + control + [".endc"])


def load_curves(run, folder, conditions, name):
    run.simulate(name, load_deck(conditions, name))
    curves = {}
    for mode in trip.MODES:
        leg, bl, ref = read_table(folder / f"{name}_{mode}.txt", ["v-sweep", "i(vbl)", "i(vref)"])
        # the source carries the load's current out of the leg
        curves[mode] = {"load_bl": model.Curve(tuple(leg), tuple(-value for value in bl)),
                        "load_ref": model.Curve(tuple(leg), tuple(-value for value in ref))}
    return curves


def reference_deck(run, conditions, name, lengths, modes):
    """Both reference cells and the dummy drains on REF, REF swept; each mode as it is, then with its
    select gate and then its replica gate lowered by GATE_STEP; then the leg's capacitance."""
    vdd = conditions.vdd
    lines = [refcell_text(run), f"vvdd vdd 0 {vdd:g}", "vref ref 0 0", "vrwlrp rwlrp 0 0", "vrwlrr rwlrr 0 0",
             "vpvr pvr 0 0", "vpvrb pvrb 0 0",
             f"xrefp ref rwlrp pvr 0 efuse_refcell rlength={lengths['pvr']:.6g}",
             f"xrefr ref rwlrr pvrb 0 efuse_refcell rlength={lengths['read']:.6g}"]
    lines += [re.sub(r"\bREF\b", "ref", re.sub(r"\bVSS\b", "0", line)) for line in dummy_lines()]
    control = control_start(conditions)
    for mode in modes:
        cell = REFERENCES[mode]
        select, replica = ("vpvr", "vrwlrp") if mode == "pvr" else ("vpvrb", "vrwlrr")
        for variant, lowered in (("nominal", None), ("select", select), ("replica", replica)):
            for source, level in mode_levels(mode, vdd).items():
                control.append(f"alter v{source} dc={level - (GATE_STEP if f'v{source}' == lowered else 0):.6g}")
            control += [f"dc vref 0 {vdd:.6g} {vdd / LEG_POINTS:.6g}",
                        f"wrdata {name}_{mode}_{variant}.txt i(vref) v({cell}.fnr) v({cell}.slr)"]
        for source, level in mode_levels(mode, vdd).items():
            control.append(f"alter v{source} dc={level:.6g}")
        control += [f"alter vref dc={0.7 * vdd:.6g}", "alter vref ac=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                    f"let {mode}_ref_farads = abs(imag(i(vref))) / (2 * pi * {AC_HZ:g})", f"print {mode}_ref_farads",
                    "alter vref ac=0"]
    return "\n".join(lines + control + [".endc"])


def reference_curves(run, folder, conditions, name, lengths, modes):
    figures = run.simulate(name, reference_deck(run, conditions, name, lengths, modes))
    curves = {}
    for mode in modes:
        cell = REFERENCES[mode]
        for variant in ("nominal", "select", "replica"):
            leg, current, fnr, slr = read_table(folder / f"{name}_{mode}_{variant}.txt",
                                                ["v-sweep", "i(vref)", f"v({cell}.fnr)", f"v({cell}.slr)"])
            # current leaves the source's positive end into REF
            curves[mode, variant] = {"reference": model.Curve(tuple(leg), tuple(-value for value in current)),
                                     "fnr": model.Curve(tuple(leg), tuple(fnr)),
                                     "slr": model.Curve(tuple(leg), tuple(slr))}
        curves[mode, "farads"] = figures[f"{mode}_ref_farads"]
    return curves


def cell_deck(run, conditions, name):
    """The eight cells of a bit line, row 0 read, BL and SL swept; then the virgin link alone and
    the leg's capacitance."""
    vdd = conditions.vdd
    lines = [run.cells(), f"vvdd vdd 0 {vdd:g}", "vbl bl 0 0", "vsl sl 0 0", "xc0 bl sl vdd 0 0 efuse_cell"]
    lines += [f"xc{row} bl sl 0 0 0 efuse_cell" for row in range(1, 8)]
    control = control_start(conditions)
    control += [f"dc vsl 0 {vdd:.6g} {vdd / FN_POINTS:.6g} vbl {BL_LOW * vdd:.6g} {vdd:.6g} {BL_STEP * vdd:.6g}",
                f"wrdata {name}.txt v(bl) i(vbl) v(xc0.fn)", "let points = length(v(sl))", "print points",
                "alter vbl dc=0.2", "alter vsl dc=0", "op", "let rlink = v(xc0.fn) / i(vsl)", "print rlink",
                f"alter vbl dc={0.7 * vdd:.6g}", "alter vbl ac=1", f"alter vsl dc={0.1 * vdd:.6g}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                f"let bl_farads = abs(imag(i(vbl))) / (2 * pi * {AC_HZ:g})", "print bl_farads", ".endc"]
    return "\n".join(lines + control)


def cell_curves(run, folder, conditions, name):
    figures = run.simulate(name, cell_deck(run, conditions, name))
    sweep, bl, current, fn = read_table(folder / f"{name}.txt", ["v-sweep", "v(bl)", "i(vbl)", "v(xc0.fn)"])
    rows = {}
    for level, fn_v, amps in zip(bl, fn, current):
        rows.setdefault(round(level, 9), []).append((fn_v, -amps))
    cell = {level: model.Curve(*map(tuple, zip(*sorted(points)))) for level, points in rows.items()}
    if len(cell) < 2:
        raise bench.BenchError(f"{name}: the BL sweep gave {len(cell)} levels")
    return cell, figures["rlink"], figures["bl_farads"]


def pull_down_deck(run, conditions, name):
    """The SL driver alone in read (no column selected for a write), SL swept, VPGM on VDD."""
    vdd = conditions.vdd
    lines = [run.cells(), f"vvdd vdd 0 {vdd:g}", f"vvcore vcore 0 {conditions.vcore:g}", "vsl sl 0 0",
             "xsl 0 0 0 0 0 0 0 sl vcore vdd 0 sl_driver"]
    control = control_start(conditions)
    control += [f"dc vsl 0 {SL_SWEEP_V:g} {SL_SWEEP_V / SL_POINTS:.6g}", f"wrdata {name}.txt i(vsl)",
                "op", "let gate_fraction = v(xsl.gn) / v(vdd)", "print gate_fraction", ".endc"]
    return "\n".join(lines + control)


def pull_down_curve(run, folder, conditions, name):
    figures = run.simulate(name, pull_down_deck(run, conditions, name))
    if figures["gate_fraction"] < 0.9:
        raise bench.BenchError(f"{name}: the SL pull-down's gate sits at {figures['gate_fraction']:.2f} VDD in read")
    sl, current = read_table(folder / f"{name}.txt", ["v-sweep", "i(vsl)"])
    return model.Curve(tuple(sl), tuple(-value for value in current))


def parts_at(run, conditions, lengths, modes):
    """The curves of every part at one set of conditions, {mode: {variant: parts}}, with the legs' capacitances."""
    label = f"model_{conditions.label}_" if conditions.label else "model_"
    loads = load_curves(run, run.folder, conditions, label + "load")
    references = reference_curves(run, run.folder, conditions, label + "reference", lengths, modes)
    cell, rlink, bl_farads = cell_curves(run, run.folder, conditions, label + "cell")
    pull_down = pull_down_curve(run, run.folder, conditions, label + "pull_down")
    parts = {mode: {variant: loads[mode] | references[mode, variant] | {"cell": cell, "pull_down": pull_down}
                    for variant in ("nominal", "select", "replica")} for mode in modes}
    farads = {mode: {"bl": bl_farads, "ref": references[mode, "farads"]} for mode in modes}
    return parts, farads, rlink


# comparator alone

def strobe_deck(run, conditions, mode, stand_ins):
    """The sense amplifier alone, its controls through the shifters and its strobe on the line of
    sixteen columns, each leg on a stand-in for its path (a current and the path's own conductance and capacitance)."""
    vdd = conditions.vdd
    cells = run.cells()
    gates = column.gate_devices(column.netlist(run))
    lines = [sense_amp_text(), f"vvdd vdd 0 {vdd:g}", f"vvcore vcore 0 {conditions.vcore:g}"]
    levels = {"pre": 0, "lb": 0, "pvr": trip.MODES[mode]}
    for control_name, level in levels.items():
        lines.append(f"v{control_name}_s {control_name}_s 0 {level * conditions.vcore:g}")
    lines.append(f"vsaen_s saen_s 0 {column.pwl([(0, 0), (STROBE_AT, 0), (STROBE_AT + column.EDGE, 1)], conditions.vcore)}")
    for control_name in ("pre", "lb", "pvr", "saen"):
        lines.append(f"xbuf{control_name} {control_name}_s 0 0 vcore vcore {control_name} sky130_fd_sc_hd__buf_2")
    lines.append("xctl pre lb pvr saen pre_h lb_h pvr_h pvrb_h saen_h vcore vdd 0 control_shifters")
    # only the strobe moves, so only its line carries the other columns' gates
    wire_lines, strobe = column.wire("saen_h", gates["SAEN"])
    lines += wire_lines
    for leg, (amps, siemens, farads) in stand_ins.items():
        lines += [f"i{leg} {leg} 0 {amps:.9g}", f"r{leg} {leg} 0 {1 / siemens:.9g}", f"c{leg} {leg} 0 {farads:.6g}"]
    lines.append(f"xsa bl ref pre_h lb_h pvr_h pvrb_h {strobe} dout vdd vcore 0 sense_amp")
    lines.append("xdoutload dout 0 0 vcore vcore doutbuf sky130_fd_sc_hd__buf_2")
    lines.append(bench.kit_cells("sky130_fd_sc_hd__buf_2"))
    body = "\n".join(lines)
    if "control_shifters" not in blown.subcircuits(blown.logical_lines(cells)):
        raise bench.BenchError("the netlist has no control_shifters")
    return body + "\n" + cells


def strobe_commands(conditions, index, step_amps, end):
    decided = STROBE_AT + DECISION_AFTER
    temperature = [f"option temp={conditions.temp:g}"] if conditions.temp is not None else []
    return temperature + [f"alter ibl dc={step_amps:.9g}", f"tran 0.1n {end:.4g} 0 {trip.MAX_STEP:.4g}",
            f"meas tran bl_before{index} find v(bl) at={STROBE_AT:.4g}",
            f"meas tran ref_before{index} find v(ref) at={STROBE_AT:.4g}",
            f"meas tran bl_low{index} min v(bl) from={STROBE_AT:.4g} to={decided:.4g}",
            f"meas tran ref_low{index} min v(ref) from={STROBE_AT:.4g} to={decided:.4g}",
            f"meas tran outm{index} find v(xsa.outm) at={decided:.4g}",
            f"meas tran outp{index} find v(xsa.outp) at={decided:.4g}", "destroy all"]


def comparator_offset(run, conditions, mode, stand_ins, load_siemens):
    """Input offset of the comparator with its strobe kickback, referred to V(BL) - V(REF) before the strobe.

    The bit line's stand-in current is stepped by bisection until the decision turns; the offset is
    the legs' difference before the strobe, between the last two reads, or at a read that stays
    undecided between two that decide each way. The first two reads must decide. Returns the offset and the
    kickback of each leg (its lowest point in the strobe below its level before it) at the turn.
    """
    name = f"model_{conditions.label + '_' if conditions.label else ''}strobe_{mode}"
    base = stand_ins["bl"][0]
    # a stand-in current lower by i raises BL by i over the leg's conductance
    span = OFFSET_RANGE * (load_siemens + stand_ins["bl"][1])
    end = STROBE_AT + DECISION_AFTER + 1e-9
    session = bench.Session(run, name, strobe_deck(run, conditions, mode, stand_ins))
    reads = {}
    try:
        def decide(index, shift):
            values = session(strobe_commands(conditions, index, base - shift, end))
            minus, plus = values[f"outm{index}"] / conditions.vdd, values[f"outp{index}"] / conditions.vdd
            reads[index] = values
            apart = values[f"bl_before{index}"] - values[f"ref_before{index}"]
            if min(minus, plus) > trip.DECIDED or max(minus, plus) < 1 - trip.DECIDED:
                return None, apart
            return int(minus < plus), apart

        low, high = -span, span
        low_bit, low_apart = decide(0, low)
        high_bit, high_apart = decide(1, high)
        low_index, high_index = 0, 1
        # widen on the side that reads wrong, up to OFFSET_WIDENINGS times
        for index in range(2, 2 + OFFSET_WIDENINGS):
            if (low_bit, high_bit) == (0, 1):
                break
            width = 4 * (high - low)
            if low_bit:
                high, high_apart, high_index = low, low_apart, low_index
                low, low_index = low - width, index
                low_bit, low_apart = decide(index, low)
            else:
                low, low_apart, low_index = high, high_apart, high_index
                high, high_index = high + width, index
                high_bit, high_apart = decide(index, high)
        if (low_bit, high_bit) != (0, 1):
            raise bench.BenchError(f"{name}: the comparator reads {low_bit} at {low_apart * 1e3:.2f} mV and "
                                   f"{high_bit} at {high_apart * 1e3:.2f} mV apart")
        first = max(low_index, high_index) + 1
        for index in range(first, first + OFFSET_STEPS):
            middle = (low + high) / 2
            bit, apart = decide(index, middle)
            # a read left undecided between two that decide each way is the turn itself
            if bit is None:
                low_apart = high_apart = apart
                high_index = index
                break
            if bit:
                high, high_apart, high_index = middle, apart, index
            else:
                low, low_apart = middle, apart
    finally:
        session.close()
    values = reads[high_index]
    kick = {leg: values[f"{leg}_before{high_index}"] - values[f"{leg}_low{high_index}"] for leg in ("bl", "ref")}
    return (low_apart + high_apart) / 2, kick


def stand_ins(parts, farads):
    """Each leg's path as the comparator alone sees it: the path's current at the static trip less
    its conductance's share, the conductance, and the capacitance of its parts."""
    reference, bit = model.trip_legs(parts, 0.0)
    link = model.link_at_trip(bit)
    step = 1e-3 * reference.leg_v
    ref_siemens = (parts["reference"].at(reference.leg_v + step) - parts["reference"].at(reference.leg_v - step)) / (2 * step)
    bit_siemens = (model.bit_current(parts, bit.leg_v + step, link) - model.bit_current(parts, bit.leg_v - step, link)) / (2 * step)
    load_siemens = -(parts["load_bl"].at(bit.leg_v + step) - parts["load_bl"].at(bit.leg_v - step)) / (2 * step)
    for name, value in (("reference path", ref_siemens), ("bit-line path", bit_siemens), ("load", load_siemens)):
        if value <= 0:
            raise bench.BenchError(f"the {name} has a conductance of {value:.3g} S at the trip")
    found = {"bl": (bit.current - bit_siemens * bit.leg_v, bit_siemens, farads["bl"]),
             "ref": (reference.current - ref_siemens * reference.leg_v, ref_siemens, farads["ref"])}
    return found, load_siemens


# noise

def noise_deck(run, mode, link_ohms):
    """.noise of the two legs with the link at the model's trip, comparator idle, as seen across its inputs."""
    high = model.strobe_bandwidth(column.EDGE)
    control = [".control", "set num_threads=1"]
    control += [f"alter v{source} dc={level:.6g}" for source, level in mode_levels(mode, run.vdd).items()]
    control += [f"alter {trip.LINK} = {link_ohms:.6g}", "alter vvdd ac=1",
                f"noise v(xcol.bl,xcol.ref) vvdd dec {NOISE_POINTS} {NOISE_LOW:g} {high:.6g} 1", "setplot noise2",
                "print all", ".endc"]
    return circuit_body(run) + "\n" + "\n".join(control)


def circuit_body(run):
    """The trip bench's static deck without its control block."""
    deck = trip.dc_deck(run)
    body, marker, _ = deck.partition("\n.control\n")
    if not marker:
        raise bench.BenchError("the trip bench's static deck has no control block")
    return body


def pair_deck(run, leg_v):
    """The comparator's input pair and tail at the strobe, drains on diode loads, noise referred to one input."""
    sense = sense_amp_text()
    pair = device(sense, "sense_amp", "xinp")
    tail = device(sense, "sense_amp", "xtail")
    load = device(sense, "sense_amp", "xlatp1")

    def params(values):
        return " ".join(f"{key}={values[key]:g}" for key in ("w", "l", "ad", "as", "pd", "ps"))

    lines = ["vvdd vdd 0 {vdd}", f"vinp inp 0 {leg_v:.6g} ac 1", f"vinn inn 0 {leg_v:.6g}",
             f"xinp d1 inp tail 0 {NFET} {params(pair)}", f"xinn d2 inn tail 0 {NFET} {params(pair)}",
             f"xtail tail vdd 0 0 {NFET} {params(tail)}",
             f"xload1 d1 d1 vdd vdd {PFET} {params(load)}",
             f"xload2 d2 d2 vdd vdd {PFET} {params(load)}"]
    high = model.strobe_bandwidth(column.EDGE)
    control = [".control", "set num_threads=1", "op",
               f"noise v(d1,d2) vinp dec {NOISE_POINTS} {NOISE_LOW:g} {high:.6g} 1", "setplot noise2", "print all",
               ".endc"]
    return "\n".join(lines + control)


def noise_figure(run, name, deck, total):
    """A noise total, checked against the devices' contributions that the run's log lists."""
    values = run.simulate(name, deck)
    if total not in values:
        raise bench.BenchError(f"{name}: ngspice printed no {total}")
    devices, parts = {}, {}
    for key, number in CONTRIBUTION.findall((run.folder / f"{name}.log").read_text()):
        if key.startswith(total + "."):
            (parts if DEVICE_PART.search(key) else devices)[key] = float(number)
    try:
        bounded, named = model.bounded_noise(devices, parts)
        added = sum(bounded[device] ** 2 for device in named)
        return model.checked_noise(math.sqrt(values[total] ** 2 + added), bounded), len(named)
    except model.ModelError as error:
        raise bench.BenchError(f"{total}: {error}") from None


# trip and its spread

def trip_with_spread(run, conditions, mode, parts, farads, kit, sizes, lengths):
    """The model's trip of one mode at one set of conditions, its legs, terms and mismatch terms."""
    nominal = parts[mode]["nominal"]
    inputs, load_siemens = stand_ins(nominal, farads[mode])
    offset_v, kick = comparator_offset(run, conditions, mode, inputs, load_siemens)
    reference, bit = model.trip_legs(nominal, offset_v)
    found = model.link_at_trip(bit)
    per_offset = (model.trip(nominal, offset_v + OFFSET_STEP) - model.trip(nominal, offset_v - OFFSET_STEP)) / (2 * OFFSET_STEP)
    # a gate GATE_STEP low stands for a threshold GATE_STEP high
    per_volt = {variant: (model.trip(parts[mode][variant], offset_v) - found) / GATE_STEP
                for variant in ("select", "replica")}
    terms = model.trip_terms(reference, bit)
    loads = [(kit["high_po"], width, length) for width, length in sizes["loads"][mode]]
    spread = {
        "reference": model.resistor_sigma(terms["reference"], kit["high_po"], 1.0, lengths[mode]),
        "select": model.switch_pair_sigma(per_volt["select"], kit["vth"], *sizes["select"]),
        "read_device": model.switch_pair_sigma(per_volt["replica"], kit["vth"], *sizes["replica"]),
        "load": found * model.load_pair_fraction(loads),
        "offset": abs(per_offset) * model.pair_offset_sigma(kit["vth"], *sizes["pair"]),
    }
    return {"trip": found, "reference": reference, "bit": bit, "terms": terms, "spread": spread,
            "mismatch": model.root_sum_square(*spread.values()), "offset_v": offset_v, "kick": kick,
            "per_offset": per_offset}


def main():
    run = bench.Run()
    cells = run.cells()
    kit = kit_coefficients(run.header)
    corner = Conditions("", run.vdd, run.vcore, None)
    lengths = {mode: reference_length(cells, name) for mode, name in REFERENCES.items()}

    # sizes that the mismatch terms need
    refcell = refcell_text(run)
    sense = sense_amp_text()
    weak = size(device(sense, "sense_amp", "xblwr"), "w", "l")
    strong = size(device(sense, "sense_amp", "xblsr"), "w", "l")
    sizes = {"select": size(device(refcell, "efuse_refcell", "xsel"), "w", "l"),
             "replica": size(device(refcell, "efuse_refcell", "xmr"), "w", "l"),
             "pair": size(device(sense, "sense_amp", "xinp"), "w", "l"),
             "loads": {"read": [weak, strong], "pvr": [weak]}}
    link_w, link_l = size(device(cells, "efuse_cell", "xlink"), "w", "l")

    # parts alone, at the run's corner and at wafer test
    parts, farads, rlink = parts_at(run, corner, lengths, list(trip.MODES))
    wafer_parts, wafer_farads, wafer_rlink = parts_at(run, WAFER, lengths, ["pvr"])

    figures, found = {}, {}
    for mode in trip.MODES:
        found[mode] = trip_with_spread(run, corner, mode, parts, farads, kit, sizes, lengths)
    wafer = trip_with_spread(run, WAFER, "pvr", wafer_parts, wafer_farads, kit, sizes, lengths)

    # noise at the strobe, with the link at the model's trip
    sigmas = {}
    for mode, result in found.items():
        leg_noise, leg_bounded = noise_figure(run, f"model_noise_{mode}", noise_deck(run, mode, result["trip"]),
                                              "onoise_total")
        pair_noise, pair_bounded = noise_figure(run, f"model_pair_noise_{mode}",
                                                pair_deck(run, result["reference"].leg_v), "inoise_total")
        noise_v = math.hypot(leg_noise, pair_noise)
        noise = abs(result["per_offset"]) * noise_v
        sigmas[mode] = model.root_sum_square(result["mismatch"], noise)
        ohms, mismatch = result["trip"], result["mismatch"]

        figures[f"{mode}_trip_kohm"] = ohms / 1e3
        # mismatch alone, as the trip bench's samples see it, since ngspice's transients make no noise
        low, high = model.three_sigma(ohms, mismatch)
        figures[f"{mode}_trip_3sigma_low_kohm"] = low / 1e3
        figures[f"{mode}_trip_3sigma_high_kohm"] = high / 1e3
        figures[f"{mode}_trip_sigma_pct"] = sigmas[mode] / ohms * 100
        figures[f"{mode}_mismatch_sigma_pct"] = mismatch / ohms * 100
        figures[f"{mode}_noise_sigma_pct"] = noise / ohms * 100
        figures[f"{mode}_noise_uv"] = noise_v * 1e6
        figures[f"{mode}_noise_devices_bounded"] = leg_bounded + pair_bounded
        figures[f"{mode}_leg_v"] = result["reference"].leg_v
        figures[f"{mode}_leg_current_ua"] = result["bit"].current * 1e6
        figures[f"{mode}_offset_mv"] = result["offset_v"] * 1e3
        figures[f"{mode}_kick_bl_mv"] = result["kick"]["bl"] * 1e3
        figures[f"{mode}_kick_ref_mv"] = result["kick"]["ref"] * 1e3
        figures[f"{mode}_ohm_per_mv"] = result["per_offset"] / 1e3
        for name, value in result["terms"].items():
            figures[f"{mode}_{name}_ohm"] = value
        for name, value in result["spread"].items():
            figures[f"{mode}_{name}_sigma_ohm"] = value

    # wafer test: the screen that every blown link passed
    figures["wafer_pvr_trip_kohm"] = wafer["trip"] / 1e3
    figures["wafer_pvr_mismatch_sigma_pct"] = wafer["mismatch"] / wafer["trip"] * 100
    figures["wafer_pvr_offset_mv"] = wafer["offset_v"] * 1e3

    # failure rates: screened at wafer test, read in the field at this corner after the drift
    link_sigma = model.resistor_sigma(rlink, kit["generic_po"], link_w, link_l)
    read_bit = model.worst(model.unblown_fail(found["read"]["trip"], sigmas["read"], rlink, link_sigma),
                           model.blown_fail(found["read"]["trip"], sigmas["read"], screen_ohms=wafer["trip"],
                                            screen_sigma=wafer["mismatch"]))
    wafer_link_sigma = model.resistor_sigma(wafer_rlink, kit["generic_po"], link_w, link_l)
    pvr_bit = model.worst(model.unblown_fail(wafer["trip"], wafer["mismatch"], wafer_rlink, wafer_link_sigma),
                          model.blown_fail(wafer["trip"], wafer["mismatch"], drift=False))
    figures["unblown_link_ohm"] = rlink
    figures["unblown_link_sigma_ohm"] = link_sigma
    figures["read_fail_log10"] = model.array_fail_log10(read_bit)
    figures["pvr_fail_log10"] = model.array_fail_log10(pvr_bit)

    # transistor read trip, searched as the trip bench does
    static = run.simulate("model_dc", trip.dc_deck(run))
    with trip.Reader(run, "read", static["read_dc_trip"]) as reader:
        searched = trip.search(reader, static["read_dc_trip"])
    (run.folder / "read_reads.txt").write_text("".join(f"{ohms:.1f} {dout}\n" for ohms, dout in reader.reads))
    figures["transistor_read_trip_kohm"] = searched / 1e3
    figures["transistor_read_static_trip_kohm"] = static["read_dc_trip"] / 1e3
    figures["read_trip_error_pct"] = model.trip_error_pct(found["read"]["trip"], searched)
    bench.report(figures)


if __name__ == "__main__":
    bench.main(main, "model", (blown.NetlistError, model.ModelError))
