import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import cosim  # noqa: E402

PATTERN = 0xA5C3
PERIOD = 10e-9
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def test_port_order():
    inputs, outputs = cosim.bits()
    assert len(inputs) == 32 and len(outputs) == 163
    assert inputs[:6] == ["clk", "rst_n", "vdd_ok", "vdd_good", "vpgm_hi", "dout[15]"]
    assert inputs.index("dout[15]") + 15 == inputs.index("dout[0]")
    assert outputs.index("trim[127]") + 127 == outputs.index("trim[0]")


def test_instance_text(tmp_path):
    cosim.compile(tmp_path)
    text = cosim.instance_lines(tmp_path, {"clk": "c", "rst_n": "r", "dout[3]": "d3"},
                                {"pre": "p", "ca[2]": "c2"}, "vc", "vs", monitors={"ready": "rdy"}, vcore=1.62)
    assert "in_low={1.62/2} in_high={1.62/2}" in text
    assert re.search(r"^xseq_buf_pre seq_a_pre vs vs vc vc p sky130_fd_sc_hd__buf_2$", text, re.M)
    assert re.search(r"^xseq_buf_ca_2 seq_a_ca_2 vs vs vc vc c2 sky130_fd_sc_hd__buf_4$", text, re.M)
    assert "seq_d_ready]\n+ [rdy]" in text
    instance = re.search(r"^aseq \[(.*?)\]", text, re.S | re.M)[1].replace("+", "").split()
    assert len(instance) == 32
    assert instance[0] == "seq_d_clk" and instance[2] == "seq_d_low"
    assert instance[5 + 15 - 3] == "seq_d_dout_3"
    assert (tmp_path / cosim.CELLS).read_text().count(".subckt") == 2


def test_missing_rtl(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.compile(tmp_path, rtl=tmp_path / "absent.sv")


def test_garbled_rtl(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(cosim.RTL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(cosim.CompileError):
        cosim.compile(tmp_path, rtl=broken)
    other = tmp_path / "other.sv"
    other.write_text("module counter (input logic clk, output logic q);\nendmodule\n")
    with pytest.raises(cosim.CompileError):
        cosim.compile(tmp_path, rtl=other)


def test_bad_connections(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.instance_lines(tmp_path, {"clk": "c", "rst_n": "r"}, {}, "vc", "vs")
    cosim.compile(tmp_path)
    with pytest.raises(ValueError):
        cosim.instance_lines(tmp_path, {"clk": "c", "rst_n": "r", "dout[16]": "x"}, {}, "vc", "vs")
    with pytest.raises(ValueError):
        cosim.instance_lines(tmp_path, {"rst_n": "r"}, {}, "vc", "vs")
    with pytest.raises(ValueError):
        cosim.instance_lines(tmp_path, {"clk": "c", "rst_n": "r"}, {"ready": "a"}, "vc", "vs", monitors={"ready": "b"})


def test_load_in_ngspice(tmp_path):
    # a folder with capitals, since ngspice lowers the case of the path it hands to Icarus
    tmp_path = tmp_path / "RunFolder"
    cosim.compile(tmp_path)
    inputs = {"clk": "clk", "rst_n": "rst_n", "vdd_ok": "vcore", "vdd_good": "vcore", "vpgm_hi": "vss"}
    inputs.update({f"dout[{i}]": f"dout{i}" for i in range(16)})
    outputs = {name: name for name in ("pwsw_en", "pre", "rd", "bl_loadb", "saen", "pvr")}
    outputs.update({f"ra[{i}]": f"ra{i}" for i in range(3)})
    monitors = {"ready": "ready", **{f"trim[{i}]": f"trim{i}" for i in range(128)}}
    text = cosim.instance_lines(tmp_path, inputs, outputs, "vcore", "vss", monitors=monitors)

    # a clock five times faster than the product's keeps the run short
    stop = 175 * PERIOD
    deck = ["sequencer co-simulation test",
            f".lib {MODELS} tt", ".temp 27", ".param vcore=1.8",
            "vvss vss 0 0", "vvcore vcore 0 {vcore}",
            f"vclk clock 0 pulse(0 {{vcore}} {PERIOD / 2} 0.5n 0.5n {PERIOD / 2 - 0.5e-9} {PERIOD})",
            "xclock clock vss vss vcore vcore clk sky130_fd_sc_hd__buf_2",
            "vreset reset 0 pwl(0 0 23n 0 24n {vcore})", "rreset reset rst_n 1k"]
    deck += [f"rdout{i} dout{i} {'vcore' if PATTERN >> i & 1 else 'vss'} 1k" for i in range(16)]
    deck += [f"cload{node} {node} 0 20f" for node in outputs.values()]
    deck.append(text)
    deck += [".control", "set num_threads=1", f"tran 1n {stop}",
             "meas tran switch_on when v(pwsw_en)=0.9 rise=1",
             "meas tran pre_fall when v(pre)=0.9 fall=1",
             "meas tran rd_rise when v(rd)=0.9 rise=1",
             "meas tran preset_rise when v(saen)=0.9 rise=1",
             "meas tran saen_rise when v(saen)=0.9 rise=2",
             "meas tran saen_fall when v(saen)=0.9 fall=2",
             "meas tran pre_rise when v(pre)=0.9 rise=1 from=$&pre_fall",
             "meas tran pvr_rise when v(pvr)=0.9 rise=1",
             "meas tran pvr_fall when v(pvr)=0.9 fall=1",
             "meas tran ready_rise when v(ready)=0.9 rise=1",
             f"let row1 = pre_fall + 19.5 * {PERIOD}", f"let row6 = pre_fall + 89.5 * {PERIOD}",
             "meas tran ra0_row1 find v(ra0) at=$&row1", "meas tran ra1_row1 find v(ra1) at=$&row1",
             "meas tran ra0_row6 find v(ra0) at=$&row6", "meas tran ra2_row6 find v(ra2) at=$&row6"]
    deck += [f"meas tran trim{i} find v(trim{i}) at={stop - 1e-9}" for i in range(128)]
    deck += ["quit", ".endc", ".end"]
    (tmp_path / "load.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "load.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    values = {m[0]: float(m[1]) for m in re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)", result.stdout, re.M)}
    names = ("switch_on", "pre_fall", "rd_rise", "preset_rise", "saen_rise", "saen_fall", "pre_rise", "pvr_rise",
             "pvr_fall", "ready_rise")
    missing = [name for name in names + ("ra0_row1", "ra1_row1", "ra0_row6", "ra2_row6") if name not in values]
    assert not missing, log

    # cycles from the end of the first preset strobe, when pre falls; ready comes 40 + 8 * 14 cycles after pwsw_en
    cycles = {name: (values[name] - values["pre_fall"]) / PERIOD for name in names}
    assert cycles["switch_on"] == pytest.approx(-42, abs=0.2)
    assert cycles["preset_rise"] == pytest.approx(-1, abs=0.2)
    assert cycles["rd_rise"] == pytest.approx(1, abs=0.2)
    assert cycles["saen_rise"] == pytest.approx(2, abs=0.2)
    assert cycles["saen_fall"] == pytest.approx(4, abs=0.2)
    assert cycles["pre_rise"] == pytest.approx(5, abs=0.2)
    assert cycles["pvr_rise"] == pytest.approx(5, abs=0.2)
    assert cycles["pvr_fall"] == pytest.approx(8, abs=0.2)
    assert cycles["ready_rise"] - cycles["switch_on"] == pytest.approx(40 + 8 * 14, abs=0.2)
    assert values["ra0_row1"] > 1.6 and values["ra1_row1"] < 0.2
    assert values["ra0_row6"] < 0.2 and values["ra2_row6"] > 1.6

    trim = sum((values[f"trim{i}"] > 0.9) << i for i in range(128))
    assert trim == sum(PATTERN << 16 * row for row in range(8))
