#!/usr/bin/env python3
"""Model of the read trip and the 128-bit read failure rate, against the transistor read trip.

Every parameter of the model comes from a block simulation at the run's corner: the column's
legs at the static crossing, the reference cell alone, .noise of the legs and of the comparator's
input pair, and the kit's mismatch coefficients. The transistor read trip is the trip bench's
transient search, run here again since benches share no results.
"""

import math
import re
import sys
from pathlib import Path

# the project's root in place of benches/, where this file would shadow the model package
HERE = Path(__file__).resolve().parent
sys.path[:] = [str(HERE.parent)] + [entry for entry in sys.path if Path(entry).resolve() != HERE]

from benches import trip  # noqa: E402
from model import efuse_model as model  # noqa: E402
from tools import bench, blown, column  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
COEFFICIENTS = {"vth": f"sw_mm_vth0_{NFET}", "high_po": "sw_mm_sky130_fd_pr__res_high_po",
                "generic_po": "sw_mm_sky130_fd_pr__res_generic_po"}
REFERENCES = {"read": "xrefr", "pvr": "xrefp"}
SELECT_GATES = {"read": "vpvrb", "pvr": "vpvr"}
REPLICA_GATES = {"read": "vrwlrr", "pvr": "vrwlrp"}
# relative step of the link for the leg's slope, and gate step for a switch's dR/dVth
SLOPE_STEP = 0.01
GATE_STEP = 0.01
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


def circuit_body(run):
    """The trip bench's static deck without its control block."""
    deck = trip.dc_deck(run)
    body, marker, _ = deck.partition("\n.control\n")
    if not marker:
        raise bench.BenchError("the trip bench's static deck has no control block")
    return body


def mode_lines(run, mode, steps=()):
    """Sources of one mode, with the named sources' levels lowered by GATE_STEP."""
    pvr = trip.MODES[mode]
    levels = {"vpvr": pvr, "vpvrb": 1 - pvr, "vrwlrp": pvr, "vrwlrr": 1 - pvr}
    return [f"alter {source} dc={level * run.vdd - (GATE_STEP if source in steps else 0):.6g}"
            for source, level in levels.items()]


def legs_deck(run, static):
    """Operating points of both legs at each mode's static crossing, either side of it, and with the
    reference leg's select and replica gates lowered."""
    cells = run.cells()
    nets = {"bl": "xcol.bl", "ref": "xcol.ref", "sl": "xcol.sl", "fn": column.inner(cells, "xcol", "xcell0", "fn")}
    control = [".control", "set num_threads=1", "save " + " ".join(f"v({net})" for net in nets.values())]
    for mode in trip.MODES:
        ohms = static[f"{mode}_dc_trip"]
        points = [("", 1, ()), ("_up", 1 + SLOPE_STEP, ()), ("_down", 1 - SLOPE_STEP, ()),
                  ("_select", 1, (SELECT_GATES[mode],)), ("_replica", 1, (REPLICA_GATES[mode],))]
        for label, factor, steps in points:
            control += mode_lines(run, mode, steps)
            control += [f"alter r.xcol.xcell0.rlink_blown = {ohms * factor:.6g}", "op"]
            names = nets if not label else {"bl": nets["bl"], "ref": nets["ref"]}
            for name, net in names.items():
                control += [f"let {mode}_{name}{label} = v({net})", f"print {mode}_{name}{label}"]
            control.append("destroy all")
    control.append(".endc")
    return circuit_body(run) + "\n" + "\n".join(control)


def leg_parts(run, static, legs, mode):
    """Current, series parts of the bit line, leg voltage, slope and the reference gates' weight at the crossing."""
    ohms = static[f"{mode}_dc_trip"]
    value = {name: legs[f"{mode}_{name}"] for name in ("bl", "ref", "sl", "fn")}
    current = (value["fn"] - value["sl"]) / ohms
    if current <= 0:
        raise bench.BenchError(f"{mode}: no read current through the link at the crossing")

    def apart(label):
        return legs[f"{mode}_bl{label}"] - legs[f"{mode}_ref{label}"]

    slope = (apart("_up") - apart("_down")) / (2 * SLOPE_STEP * ohms)
    # a gate GATE_STEP low stands for a threshold GATE_STEP high; the trip moves until the legs meet again
    per_volt = {name: (apart(f"_{name}") - apart("")) / GATE_STEP / slope for name in ("select", "replica")}
    # the read device is a source follower, so its part is its gate-to-source drop
    return {"current": current, "pull_down": value["sl"] / current, "read_device": (run.vdd - value["fn"]) / current,
            "leg_v": value["bl"], "slope": slope, "select_per_volt": per_volt["select"],
            "replica_per_volt": per_volt["replica"]}


def refcell_text(run):
    cells = run.cells()
    if "efuse_refcell" in blown.subcircuits(blown.logical_lines(cells)):
        return cells
    return cells + "\n" + bench.project_file("circuits/efuse_refcell.spice")


def refcell_deck(run, lengths, legs_v):
    """Each reference cell alone, its REF held at the column's leg voltage at the crossing."""
    lines = [refcell_text(run), "vvdd vdd 0 {vdd}"]
    control = [".control", "set num_threads=1", "op"]
    for mode in trip.MODES:
        lines += [f"vrwl_{mode} rwl_{mode} 0 {{vdd}}", f"vsel_{mode} sel_{mode} 0 {{vdd}}",
                  f"vref_{mode} ref_{mode} 0 {legs_v[mode]:.6g}",
                  f"xref_{mode} ref_{mode} rwl_{mode} sel_{mode} 0 efuse_refcell rlength={lengths[mode]:.6g}"]
        control += [f"let {mode}_current = -i(vref_{mode})", f"print {mode}_current"]
        for net in ("fnr", "slr"):
            control += [f"let {mode}_{net} = v(xref_{mode}.{net})", f"print {mode}_{net}"]
    control.append(".endc")
    return "\n".join(lines + control)


def reference_parts(run, cell, mode):
    current, fnr, slr = (cell[f"{mode}_{name}"] for name in ("current", "fnr", "slr"))
    if current <= 0:
        raise bench.BenchError(f"{mode}: no current through the reference cell")
    return {"reference": (fnr - slr) / current, "select": slr / current, "replica": (run.vdd - fnr) / current}


def noise_deck(run, static, mode):
    """.noise of the two legs at the static crossing, comparator idle, as seen across its inputs."""
    high = model.strobe_bandwidth(column.EDGE)
    control = [".control", "set num_threads=1"] + mode_lines(run, mode)
    control += [f"alter r.xcol.xcell0.rlink_blown = {static[f'{mode}_dc_trip']:.6g}", "alter vvdd ac=1",
                f"noise v(xcol.bl,xcol.ref) vvdd dec {NOISE_POINTS} {NOISE_LOW:g} {high:.6g} 1", "setplot noise2",
                "print all", ".endc"]
    return circuit_body(run) + "\n" + "\n".join(control)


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
             f"xload1 d1 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {params(load)}",
             f"xload2 d2 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {params(load)}"]
    high = model.strobe_bandwidth(column.EDGE)
    control = [".control", "set num_threads=1", "op",
               f"noise v(d1,d2) vinp dec {NOISE_POINTS} {NOISE_LOW:g} {high:.6g} 1", "setplot noise2", "print all",
               ".endc"]
    return "\n".join(lines + control)


def sense_amp_text():
    return bench.project_file("circuits/sense_amp.spice")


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


def main():
    run = bench.Run()
    cells = run.cells()
    kit = kit_coefficients(run.header)

    # static crossings and the unblown link
    static = run.simulate("model_dc", trip.dc_deck(run))
    legs = run.simulate("model_legs", legs_deck(run, static))
    bit = {mode: leg_parts(run, static, legs, mode) for mode in trip.MODES}

    # reference cells alone, at the legs' currents
    schematic = bench.project_file("circuits/efuse_column.spice")
    lengths = {mode: size(device(schematic, "efuse_column", name), "rlength")[0] for mode, name in REFERENCES.items()}
    cell = run.simulate("model_refcell", refcell_deck(run, lengths, {mode: bit[mode]["leg_v"] for mode in trip.MODES}))
    reference = {mode: reference_parts(run, cell, mode) for mode in trip.MODES}

    # sizes that the mismatch terms need
    refcell = refcell_text(run)
    select_w, select_l = size(device(refcell, "efuse_refcell", "xsel"), "w", "l")
    replica_w, replica_l = size(device(refcell, "efuse_refcell", "xmr"), "w", "l")
    link_w, link_l = size(device(cells, "efuse_cell", "xlink"), "w", "l")
    sense = sense_amp_text()
    pair_w, pair_l = size(device(sense, "sense_amp", "xinp"), "w", "l")
    weak = size(device(sense, "sense_amp", "xblwr"), "w", "l")
    strong = size(device(sense, "sense_amp", "xblsr"), "w", "l")
    loads = {"read": [weak, strong], "pvr": [weak]}

    # noise at the strobe
    offset_sigma = model.pair_offset_sigma(kit["vth"], pair_w, pair_l)
    figures, trips, sigmas = {}, {}, {}
    for mode in trip.MODES:
        part, ref = bit[mode], reference[mode]
        trips[mode] = model.trip(ref["reference"], ref["select"], part["pull_down"], ref["replica"],
                                 part["read_device"], 0.0, part["slope"])
        leg_noise, leg_bounded = noise_figure(run, f"model_noise_{mode}", noise_deck(run, static, mode), "onoise_total")
        pair_noise, pair_bounded = noise_figure(run, f"model_pair_noise_{mode}", pair_deck(run, part["leg_v"]),
                                                "inoise_total")
        noise_v = math.hypot(leg_noise, pair_noise)

        spread = {
            "reference": model.resistor_sigma(ref["reference"], kit["high_po"], 1.0, lengths[mode]),
            "select": model.switch_pair_sigma(part["select_per_volt"], kit["vth"], select_w, select_l),
            "read_device": model.switch_pair_sigma(part["replica_per_volt"], kit["vth"], replica_w, replica_l),
            "load": trips[mode] * model.load_pair_fraction([(kit["high_po"], w, l) for w, l in loads[mode]]),
            "offset": model.offset_term(offset_sigma, part["slope"]),
        }
        mismatch = model.root_sum_square(*spread.values())
        noise = model.noise_ohms(noise_v, part["slope"])
        sigmas[mode] = model.root_sum_square(mismatch, noise)

        figures[f"{mode}_trip_kohm"] = trips[mode] / 1e3
        # mismatch alone, as the trip bench's samples see it, since ngspice's transients make no noise
        low, high = model.three_sigma(trips[mode], mismatch)
        figures[f"{mode}_trip_3sigma_low_kohm"] = low / 1e3
        figures[f"{mode}_trip_3sigma_high_kohm"] = high / 1e3
        figures[f"{mode}_trip_sigma_pct"] = sigmas[mode] / trips[mode] * 100
        figures[f"{mode}_mismatch_sigma_pct"] = mismatch / trips[mode] * 100
        figures[f"{mode}_noise_sigma_pct"] = noise / trips[mode] * 100
        figures[f"{mode}_noise_uv"] = noise_v * 1e6
        figures[f"{mode}_noise_devices_bounded"] = leg_bounded + pair_bounded
        figures[f"{mode}_leg_v"] = part["leg_v"]
        figures[f"{mode}_slope_mv_per_pct"] = part["slope"] * trips[mode] / 100 * 1e3
        for name in ("reference", "select", "replica"):
            figures[f"{mode}_{name}_ohm"] = ref[name]
        for name in ("pull_down", "read_device"):
            figures[f"{mode}_{name}_ohm"] = part[name]
        for name, value in spread.items():
            figures[f"{mode}_{name}_sigma_ohm"] = value

    # failure rates
    rlink = static["rlink"]
    link_sigma = model.resistor_sigma(rlink, kit["generic_po"], link_w, link_l)
    read_bit = model.worst(model.unblown_fail(trips["read"], sigmas["read"], rlink, link_sigma),
                           model.blown_fail(trips["read"], sigmas["read"], screen_ohms=trips["pvr"]))
    pvr_bit = model.worst(model.unblown_fail(trips["pvr"], sigmas["pvr"], rlink, link_sigma),
                          model.blown_fail(trips["pvr"], sigmas["pvr"], drift=False))
    figures["unblown_link_ohm"] = rlink
    figures["unblown_link_sigma_ohm"] = link_sigma
    figures["read_fail_log10"] = model.array_fail_log10(read_bit)
    figures["pvr_fail_log10"] = model.array_fail_log10(pvr_bit)

    # transistor read trip, searched as the trip bench does
    with trip.Reader(run, "read", static["read_dc_trip"]) as reader:
        found = trip.search(reader, static["read_dc_trip"])
    (run.folder / "read_reads.txt").write_text("".join(f"{ohms:.1f} {dout}\n" for ohms, dout in reader.reads))
    figures["transistor_read_trip_kohm"] = found / 1e3
    figures["read_trip_error_pct"] = model.trip_error_pct(trips["read"], found)
    bench.report(figures)


if __name__ == "__main__":
    bench.main(main, "model", (blown.NetlistError, model.ModelError))
