import types

import pytest

from benches import access
from tools import bench, column

ROOT = bench.ROOT
CELLS = ["efuse_cell", "efuse_refcell", "level_shifter", "vcore_detector", "row_driver", "sl_driver", "sense_amp"]
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"


def column_text():
    return "".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS + ["efuse_column"])


def widths(devices):
    return sorted((model, values["w"]) for model, values in devices)


def test_gates_on_each_line_of_the_column():
    gates = column.gate_devices(column_text())
    assert widths(gates["RWL0"]) == [(NFET, 8)]
    assert widths(gates["RWLR_PVR"]) == [(NFET, 8)]
    assert widths(gates["RWLR_READ"]) == [(NFET, 8)]
    assert widths(gates["PRE"]) == [(NFET, 2), (NFET, 2), (NFET, 4), (NFET, 4)]
    assert widths(gates["SAEN"]) == [(NFET, 4), (NFET, 4), (NFET, 8)] + [(PFET, 2)] * 4
    assert widths(gates["PVR"]) == [(NFET, 1), (NFET, 4), (NFET, 14), (PFET, 4)]
    assert widths(gates["PVRB"]) == [(NFET, 4), (NFET, 14)]
    assert "BL" not in gates and "DOUT" not in gates


def test_load_scales_the_area_and_keeps_the_length():
    lines = column.load("n1", [(NFET, {"w": 8, "l": 2, "nf": 1, "ad": 2.32, "as": 2.32, "pd": 16.58, "ps": 16.58}),
                               (PFET, {"w": 2, "l": 0.5, "ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58})], 4, "x")
    assert lines[0] == f"xload_x_0 0 n1 0 0 {NFET} w=32 l=2 nf=1 ad=9.28 as=9.28 pd=66.32 ps=66.32"
    assert lines[1] == f"xload_x_1 vdd n1 vdd vdd {PFET} w=8 l=0.5 ad=2.32 as=2.32 pd=18.32 ps=18.32"


def test_wire_carries_fifteen_columns_and_ends_far():
    lines, far = column.wire("saen_h", [(NFET, {"w": 1, "l": 0.5})])
    assert far == column.far_end("saen_h") == "saen_h_3"
    widths_on_wire = [float(line.split("w=")[1].split()[0]) for line in lines if line.startswith("xload")]
    assert sum(widths_on_wire) == 15
    assert lines[0] == "rw_saen_h_0 saen_h saen_h_0 20"


def test_instance_names_every_port():
    text = ".subckt efuse_column A B C\n.ends efuse_column\n"
    assert column.instance(text, {"a": "n1", "B": "n2", "c": "0"}) == "xcol n1 n2 0 efuse_column"
    with pytest.raises(bench.BenchError, match="left open: C"):
        column.instance(text, {"A": "n1", "B": "n2"})
    with pytest.raises(bench.BenchError, match="no ports D"):
        column.instance(text, {"A": "n1", "B": "n2", "C": "0", "D": "1"})


def edges(points):
    """Times at which a wave of (time, level) points is half-way through an edge, with the new level."""
    return [(round((a[0] + b[0]) / 2 * 1e9, 1), b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def test_reads_follow_the_sequencer():
    waves = column.reads([50e-9, 350e-9])
    assert edges(waves["pre"]) == [(50.5, 0), (300.5, 1), (350.5, 0), (600.5, 1)]
    assert edges(waves["rd"]) == [(100.5, 1), (300.5, 0), (400.5, 1), (600.5, 0)]
    assert edges(waves["lb"]) == [(100.5, 0), (300.5, 1), (400.5, 0), (600.5, 1)]
    assert edges(waves["saen"]) == [(150.5, 1), (250.5, 0), (450.5, 1), (550.5, 0)]
    for points in waves.values():
        column.pwl(points, 1.8)


def test_back_to_back_reads_need_a_precharge_cycle():
    with pytest.raises(bench.BenchError, match="no precharge cycle"):
        column.reads([50e-9, 300e-9])


def test_pwl_refuses_times_that_do_not_increase():
    assert column.pwl([(0, 0), (1e-9, 1)], 1.8) == "pwl(0 0 1e-09 1.8)"
    with pytest.raises(bench.BenchError, match="do not increase"):
        column.pwl([(0, 1), (2e-9, 0), (2e-9, 1)], 1.8)


def access_values(reads=(0, 1.8, 0), start_mv=(-20, -19, 3, 2, 1, 0)):
    values = {f"read{index}": level for index, level in enumerate(reads)}
    values |= {"start1": 400e-9, "end1": 452e-9, "start2": 700e-9, "end2": 749e-9}
    legs = [f"{leg}_start{index}" for index in range(3) for leg in ("bl", "ref")]
    values |= {name: mv * 1e-3 for name, mv in zip(legs, start_mv)}
    return values


def test_access_takes_the_slower_edge():
    run = types.SimpleNamespace(vdd=1.62, vcore=1.62)
    result = access.figures(run, access_values())
    assert result["access_rise_ns"] == pytest.approx(52)
    assert result["access_fall_ns"] == pytest.approx(49)
    assert result["access_ns"] == pytest.approx(52)
    assert result["leg_start_mv"] == pytest.approx(20)
    swapped = access_values() | {"end1": 449e-9, "end2": 752e-9}
    assert access.figures(run, swapped)["access_ns"] == pytest.approx(52)


@pytest.mark.parametrize("reads", [(0, 0, 0), (1.8, 1.8, 1.8), (1.8, 0, 1.8)])
def test_access_fails_a_wrong_read(reads):
    with pytest.raises(bench.BenchError, match="the column read"):
        access.figures(types.SimpleNamespace(vdd=1.8, vcore=1.8), access_values(reads=reads))


def test_access_fails_a_read_that_starts_above_vss():
    # the second read starting with BL at 0.82 V, as it did with no precharge between reads
    values = access_values(start_mv=(0, 0, 820, 0, 0, 0))
    with pytest.raises(bench.BenchError, match="starts a read at 0.820 V"):
        access.figures(types.SimpleNamespace(vdd=1.8, vcore=1.8), values)


def test_drawn_tells_the_extraction_from_the_schematic_column():
    assert column.drawn((ROOT / "tests/cases/blown_extracted.spice").read_text())
    assert not column.drawn((ROOT / "circuits/efuse_column.spice").read_text())
    assert not column.drawn((ROOT / "circuits/efuse_cell.spice").read_text())
