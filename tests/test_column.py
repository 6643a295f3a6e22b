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


def level(points, time):
    return [value for at, value in points if at <= time][-1]


def cycle_table():
    """Rows of the read's cycle table in the sequencer's reference, as (pre, rd, bl_loadb, saen, pvr)."""
    lines = (ROOT / "doc/sequencer.rst").read_text().splitlines()
    heading = ["Cycle", "pre", "rd", "bl_loadb", "saen", "pvr"]
    first = next(index for index, line in enumerate(lines) if line.split()[:6] == heading)
    rows = []
    for line in lines[first + 2:]:
        if line.startswith("="):
            break
        words = line.split()
        rows.append(tuple(int(word) for word in words[1:5]) + (words[5],))
    return rows


def test_reads_follow_the_cycle_table():
    table = cycle_table()
    assert len(table) == column.READ_CYCLES == 7
    starts, presets, mode = [50e-9, 50e-9 + 7 * column.CYCLE], [0, 1], 1
    waves = column.reads(starts, presets, mode)
    for start, preset in zip(starts, presets):
        for index, row in enumerate(table):
            middle = start + (index + 0.5) * column.CYCLE
            found = tuple(level(waves[name], middle) for name in ("pre", "rd", "lb", "saen", "pvr"))
            assert found == row[:4] + ((preset if row[4] == "P" else mode),), (start, index)
    after = starts[-1] + 7.5 * column.CYCLE
    assert [level(waves[name], after) for name in ("pre", "rd", "lb", "saen", "pvr")] == [1, 0, 1, 0, mode]
    for points in waves.values():
        column.pwl(points, 1.8)


def test_named_cycles_match_the_table():
    rows = column.CYCLES
    assert rows[column.PRESET_CYCLE][:4] == (1, 0, 1, 1)
    assert [row[1] for row in rows].index(1) == column.SELECT_CYCLE
    strobed = [index for index, row in enumerate(rows) if row[1] and row[3]]
    assert strobed == [column.STROBE_CYCLE, column.STROBE_END_CYCLE - 1]


def test_reads_keep_the_edges():
    waves = column.reads([50e-9], [1], 0)
    assert edges(waves["pre"]) == [(150.5, 0), (400.5, 1)]
    assert edges(waves["saen"]) == [(100.5, 1), (150.5, 0), (250.5, 1), (350.5, 0)]
    assert edges(waves["rd"]) == [(200.5, 1), (400.5, 0)]
    assert edges(waves["lb"]) == [(200.5, 0), (400.5, 1)]
    assert waves["pvr"][0] == (0, 1) and edges(waves["pvr"]) == [(200.5, 0)]


def test_preset_strobe_comes_with_the_precharge_and_the_preset_level():
    waves = column.reads([0, 350e-9], [1, 0], 1)
    strobes = [time for time, new in edges(waves["saen"]) if new == 1]
    assert strobes == [50.5, 200.5, 400.5, 550.5]
    for time in (75e-9, 425e-9):
        assert (level(waves["pre"], time), level(waves["rd"], time), level(waves["lb"], time)) == (1, 0, 1)
    assert level(waves["pvr"], 75e-9) == 1 and level(waves["pvr"], 425e-9) == 0


def test_reads_that_overlap_fail():
    column.reads([50e-9, 400e-9], [0, 1], 0)
    with pytest.raises(bench.BenchError, match="overlap"):
        column.reads([50e-9, 350e-9], [0, 1], 0)


def test_first_read_may_start_in_the_operating_point():
    waves = column.reads([-40e-9], [1], 0)
    assert waves["pvr"][0] == (0, 1)
    assert edges(waves["saen"])[0] == (10.5, 1)
    with pytest.raises(bench.BenchError, match="before the transient"):
        column.reads([-50e-9], [1], 0)


def test_each_read_needs_a_preset():
    with pytest.raises(bench.BenchError, match="2 reads with 1 presets"):
        column.reads([0, 350e-9], [1], 0)


def test_pwl_refuses_times_that_do_not_increase():
    assert column.pwl([(0, 0), (1e-9, 1)], 1.8) == "pwl(0 0 1e-09 1.8)"
    with pytest.raises(bench.BenchError, match="do not increase"):
        column.pwl([(0, 1), (2e-9, 0), (2e-9, 1)], 1.8)


def access_values(reads=(0, 1.8, 0), start_mv=(-20, -19, 3, 2, 1, 0), presets=(1.8, 0, 1.8)):
    values = {f"read{index}": level for index, level in enumerate(reads)}
    values |= {f"preset{index}": level for index, level in enumerate(presets)}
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


@pytest.mark.parametrize("presets", [(0, 0, 1.8), (1.8, 0, 0), (0.9, 0.9, 0.9)])
def test_access_fails_a_latch_that_missed_its_preset(presets):
    with pytest.raises(bench.BenchError, match="not the presets"):
        access.figures(types.SimpleNamespace(vdd=1.8, vcore=1.8), access_values(presets=presets))


def test_access_fails_a_read_that_starts_above_vss():
    # the second read starting with BL at 0.82 V, as it did with no precharge between reads
    values = access_values(start_mv=(0, 0, 820, 0, 0, 0))
    with pytest.raises(bench.BenchError, match="starts a read at 0.820 V"):
        access.figures(types.SimpleNamespace(vdd=1.8, vcore=1.8), values)


def test_drawn_tells_the_extraction_from_the_schematic_column():
    assert column.drawn((ROOT / "tests/cases/blown_extracted.spice").read_text())
    assert not column.drawn((ROOT / "circuits/efuse_column.spice").read_text())
    assert not column.drawn((ROOT / "circuits/efuse_cell.spice").read_text())


def test_check_presets_fails_on_a_latch_that_missed_its_preset():
    column.check_presets({"preset0": 1.8, "preset1": 0.0}, (1, 0), 1.8)
    with pytest.raises(bench.BenchError, match=r"held \[0, 0\].*presets \[1, 0\]"):
        column.check_presets({"preset0": 0.1, "preset1": 0.0}, (1, 0), 1.8)
    with pytest.raises(KeyError):
        column.check_presets({"preset0": 1.8}, (1, 0), 1.8)
