"""Co-simulation of the efuse128 sequencer RTL inside an ngspice deck.

The sequencer runs in Icarus Verilog through the XSPICE model d_cosim
(simulation="ivlng").  Two calls set it up::

    from tools import cosim

    cosim.compile(rundir)                     # -> path of the compiled design
    text = cosim.instance_lines(
        rundir,
        inputs={"clk": "clk", "rst_n": "rst_n", "vdd_ok": "vdd_ok", "vdd_good": "vdd_good",
                "vpgm_hi": "vpgm_hi", **{f"dout[{i}]": f"dout{i}" for i in range(16)}},
        outputs={"pwsw_en": "pwsw_en", "pre": "pre", "rd": "rd", "ra[0]": "ra0", ...},
        vcore_node="vcore", vss_node="vss",
        monitors={"ready": "ready", **{f"trim[{i}]": f"trim{i}" for i in range(128)}})

``compile(rundir, rtl=None)`` writes a wrapper module with one scalar port for
every bit into ``rundir`` and compiles it with the RTL (rtl/efuse_sequencer.sv
of the project unless given).  It returns the path of the compiled design and
raises ``FileNotFoundError`` for a missing RTL file and ``CompileError`` when
iverilog fails.

``instance_lines(rundir, inputs, outputs, vcore_node, vss_node, monitors=None,
vcore="vcore", name="seq", strong=None)`` returns the SPICE text to paste into
a deck.  Port bits are named as in the RTL (``clk``, ``dout[3]``, ``trim[17]``)
and map to analog nodes of the deck.

* ``inputs`` are read through adc_bridge with both thresholds at half of
  ``vcore``, an expression or number for the core supply (a deck parameter by
  default).  Inputs that are not listed are held low.
* ``outputs`` are controls for the macro.  Each leaves d_cosim through a
  dac_bridge and reaches its node through a kit standard cell on
  ``vcore_node`` and ``vss_node``: sky130_fd_sc_hd__buf_4 for the bits in
  ``strong`` (by default ca, din and pgm, which reach all sixteen columns) and
  sky130_fd_sc_hd__buf_2 for the others.
* ``monitors`` are outputs that only the bench reads (trim, ready, busy,
  test_data).  They leave through a dac_bridge alone.

ngspice must run in ``rundir``: the compiled design is named relative to it,
because ngspice lowers the case of the path in sim_args.

The text also includes the two buffer cells, copied from the kit's
sky130_fd_sc_hd.spice into ``rundir``.  The deck must load the kit's device
models and define ``vcore`` unless a number is given.  One sequencer can be
placed in a deck.
"""

import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "efuse_sequencer.sv"
MODULE = "efuse_sequencer"
WRAPPER = "efuse_sequencer_cosim"
DESIGN = "efuse_sequencer.vvp"
PORTS = "efuse_sequencer_cosim.json"
CELLS = "sky130_fd_sc_hd_buffers.spice"
STRONG = ("ca[0]", "ca[1]", "ca[2]", "ca[3]", "din", "pgm")


class CompileError(RuntimeError):
    pass


def ports(rtl=RTL):
    """Ports of the sequencer in declaration order, as (direction, name, width)."""
    text = Path(rtl).read_text()
    header = re.search(rf"\bmodule\s+{MODULE}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not header:
        raise CompileError(f"{rtl} has no module {MODULE}")
    body = re.sub(r"//[^\n]*", "", header[1])
    found = []
    for declaration in body.split(","):
        match = re.fullmatch(r"\s*(input|output)\s+(?:logic|wire)?\s*(?:\[(\d+):0\])?\s*(\w+)\s*", declaration)
        if not match:
            raise CompileError(f"cannot read the port declaration '{declaration.strip()}' in {rtl}")
        direction, msb, name = match.groups()
        found.append((direction, name, int(msb) + 1 if msb else 1))
    if not any(d == "output" for d, _, _ in found) or ("input", "clk", 1) not in found:
        raise CompileError(f"{rtl} does not declare the sequencer's clock and outputs")
    return found


def bits(rtl=RTL):
    """Input and output bit names in the order of the wrapper's ports, most significant bit first."""
    names = {"input": [], "output": []}
    for direction, name, width in ports(rtl):
        names[direction] += [name] if width == 1 else [f"{name}[{i}]" for i in reversed(range(width))]
    return names["input"], names["output"]


def _scalar(bit):
    return bit.replace("[", "_").replace("]", "")


def _wrapper(rtl):
    declared = ports(rtl)
    scalars = [_scalar(bit) for group in bits(rtl) for bit in group]
    lines = ["// made by tools/cosim.py", "`timescale 1ns/1ps", f"module {WRAPPER} ({', '.join(scalars)});"]
    connections = []
    for direction, name, width in declared:
        if width == 1:
            lines.append(f"  {direction} wire {name};")
            connections.append(f".{name}({name})")
        else:
            members = [f"{name}_{i}" for i in reversed(range(width))]
            lines.append(f"  {direction} wire {', '.join(members)};")
            connections.append(f".{name}({{{', '.join(members)}}})")
    lines.append(f"  {MODULE} core ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def compile(rundir, rtl=None):
    """Compile the sequencer and its wrapper into rundir, and return the compiled design's path."""
    rtl = Path(rtl) if rtl else RTL
    if not rtl.is_file():
        raise FileNotFoundError(f"sequencer RTL not found: {rtl}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    wrapper = rundir / f"{WRAPPER}.sv"
    wrapper.write_text(_wrapper(rtl))
    input_bits, output_bits = bits(rtl)
    (rundir / PORTS).write_text(json.dumps({"inputs": input_bits, "outputs": output_bits}, indent=1) + "\n")
    design = rundir / DESIGN
    if design.exists():
        design.unlink()
    command = ["iverilog", "-g2012", "-s", WRAPPER, "-o", str(design), str(wrapper), str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode or not design.is_file():
        raise CompileError(f"iverilog failed on {rtl}:\n{result.stdout}{result.stderr}")
    return design


def _cells(rundir):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = library.read_text()
    copies = []
    for cell in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"):
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M | re.I)
        if not match:
            raise CompileError(f"{cell} not found in {library}")
        copies.append(match[0])
    path = Path(rundir) / CELLS
    path.write_text(f"* {', '.join(c.split()[1] for c in copies)} copied from {library} by tools/cosim.py\n\n"
                    + "\n\n".join(copies) + "\n")
    return path


def _bracket(nodes, indent="+ "):
    rows = [" ".join(nodes[i:i + 8]) for i in range(0, len(nodes), 8)]
    return "[" + f"\n{indent}".join(rows) + "]"


def instance_lines(rundir, inputs, outputs, vcore_node, vss_node, monitors=None, vcore="vcore", name="seq", strong=None):
    """SPICE lines for the sequencer with its bridges and buffers (see the module's docstring)."""
    rundir = Path(rundir).resolve()
    design = rundir / DESIGN
    if not design.is_file() or not (rundir / PORTS).is_file():
        raise FileNotFoundError(f"compiled sequencer not found in {rundir} (call compile first)")
    order = json.loads((rundir / PORTS).read_text())
    input_bits, output_bits = order["inputs"], order["outputs"]
    monitors = dict(monitors or {})
    strong = set(STRONG if strong is None else strong)
    for label, given, allowed in (("input", inputs, input_bits), ("output", outputs, output_bits),
                                  ("monitor", monitors, output_bits)):
        unknown = sorted(set(given) - set(allowed))
        if unknown:
            raise ValueError(f"not a sequencer {label}: {', '.join(unknown)}")
    both = sorted(set(outputs) & set(monitors))
    if both:
        raise ValueError(f"listed as output and as monitor: {', '.join(both)}")
    for required in ("clk", "rst_n"):
        if required not in inputs:
            raise ValueError(f"the input {required} must be connected")
    if isinstance(vcore, (int, float)):
        vcore = repr(float(vcore))

    digital = {bit: f"{name}_d_{_scalar(bit)}" for bit in input_bits + output_bits}
    tie = f"{name}_d_low"
    lines = [f"* sequencer {name}: {WRAPPER} in Icarus through d_cosim, made by tools/cosim.py",
             f".include {_cells(rundir)}",
             # ngspice lowers the case of sim_args, so the design is named from the folder ngspice runs in
             f".model {name}_vlog d_cosim simulation=\"ivlng\" sim_args=[\"./{DESIGN}\"]",
             f".model {name}_adc adc_bridge in_low={{{vcore}/2}} in_high={{{vcore}/2}}",
             f".model {name}_dac dac_bridge out_low=0 out_high={{{vcore}}}",
             f".model {name}_pulldown d_pulldown",
             f"a{name}_low {tie} {name}_pulldown"]

    listed = [bit for bit in input_bits if bit in inputs]
    lines.append(f"a{name}_in {_bracket([inputs[b] for b in listed])}\n+ {_bracket([digital[b] for b in listed])} {name}_adc")

    nodes_in = [digital[b] if b in inputs else tie for b in input_bits]
    nodes_out = [digital[b] for b in output_bits]
    lines.append(f"a{name} {_bracket(nodes_in)}\n+ {_bracket(nodes_out)} {name}_vlog")

    driven = [bit for bit in output_bits if bit in outputs]
    if driven:
        lines.append(f"a{name}_out {_bracket([digital[b] for b in driven])}\n"
                     f"+ {_bracket([f'{name}_a_{_scalar(b)}' for b in driven])} {name}_dac")
        for bit in driven:
            cell = "sky130_fd_sc_hd__buf_4" if bit in strong else "sky130_fd_sc_hd__buf_2"
            lines.append(f"x{name}_buf_{_scalar(bit)} {name}_a_{_scalar(bit)} {vss_node} {vss_node} "
                         f"{vcore_node} {vcore_node} {outputs[bit]} {cell}")

    watched = [bit for bit in output_bits if bit in monitors]
    if watched:
        lines.append(f"a{name}_monitor {_bracket([digital[b] for b in watched])}\n"
                     f"+ {_bracket([monitors[b] for b in watched])} {name}_dac")
    return "\n".join(lines) + "\n"
