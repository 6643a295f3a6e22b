import os
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benches import trip
from tools import bench, blown, column

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["efuse_cell", "efuse_refcell", "level_shifter", "vcore_detector", "row_driver", "sl_driver", "sense_amp",
         "control_shifters"]
ASYMMETRY_OHMS = 160


class Threshold:
    """A comparator with its trip at a known resistance; counts its reads."""

    def __init__(self, trip_ohms):
        self.trip_ohms = trip_ohms
        self.resistances = []

    def __call__(self, resistances):
        self.resistances += resistances
        return [int(ohms > self.trip_ohms) for ohms in resistances]


@pytest.mark.parametrize("offset, reads", [(1.0, 4), (1.003, 4), (1.035, 7), (0.96, 7), (1.12, 9), (0.7, 13)])
def test_search_reports_the_transient_trip(offset, reads):
    static = 3200.0
    comparator = Threshold(static * offset)
    found = trip.search(comparator, static)
    assert found == pytest.approx(static * offset, rel=0.0025)
    assert len(comparator.resistances) <= reads


def test_search_ignores_the_static_trip_beyond_its_bracket():
    # the old search reported 0.99875 of the static trip whenever the near steps disagreed with it
    found = trip.search(Threshold(3640.0), 3490.0)
    assert found == pytest.approx(3640.0, rel=0.0025)


@pytest.mark.parametrize("balanced", [3200.0 / 1.01, 3200.0, 3232.0 * 1.0201])
def test_search_stops_where_the_comparator_balances(balanced):
    def comparator(resistances):
        return [None if ohms == pytest.approx(balanced, rel=1e-9) else int(ohms > balanced) for ohms in resistances]
    assert trip.search(comparator, 3200.0) == pytest.approx(balanced, rel=1e-9)


@pytest.mark.parametrize("band", [0.004, 0.01])
def test_search_refuses_a_comparator_undecided_beyond_the_resolution(band):
    def comparator(resistances):
        return [None if abs(ohms / 3200.0 - 1) < band else int(ohms > 3200.0) for ohms in resistances]
    with pytest.raises(bench.BenchError, match="stays undecided"):
        trip.search(comparator, 3200.0)


def test_search_refuses_an_undecided_read_away_from_the_trip():
    def comparator(resistances):
        return [None if ohms == pytest.approx(3200.0 / 1.01, rel=1e-9) else int(ohms > 3300.0) for ohms in resistances]
    with pytest.raises(bench.BenchError, match=r"reads \[0, 0\]"):
        trip.search(comparator, 3200.0)


def test_search_refuses_an_inverted_comparator():
    with pytest.raises(bench.BenchError, match="reads 1 at"):
        trip.search(lambda resistances: [int(ohms < 3200) for ohms in resistances], 3200.0)


@pytest.mark.parametrize("stuck", [0, 1])
def test_search_refuses_a_stuck_output(stuck):
    with pytest.raises(bench.BenchError, match="no trip within"):
        trip.search(lambda resistances: [stuck] * len(resistances), 3200.0)


def read_values(dout, outm, outp, bl=1.30, ref=1.30, preset=None):
    values = {"dout0": dout, "outm0": outm, "outp0": outp, "bl_before0": bl, "ref_before0": ref}
    return values | ({} if preset is None else {"preset0": preset})


def reader():
    return trip.Reader(types.SimpleNamespace(vdd=1.8, vcore=1.8), "read", 3200.0)


def test_reader_takes_dout_from_a_decided_comparator():
    assert reader().judge(read_values(1.8, 0.0, 1.8, bl=1.31, preset=0.0), [3300.0]) == [1]
    assert reader().judge(read_values(0.0, 1.8, 0.0, bl=1.29, preset=1.8), [3100.0]) == [0]


def test_reader_refuses_a_latch_that_disagrees_with_the_comparator():
    with pytest.raises(bench.BenchError, match="disagrees"):
        reader().judge(read_values(0.0, 0.0, 1.8, bl=1.31, preset=0.0), [3300.0])


@pytest.mark.parametrize("ohms, held", [(3300.0, 1.8), (3100.0, 0.0), (3100.0, 0.9)])
def test_reader_refuses_a_latch_that_missed_its_preset(ohms, held):
    dout = 1.8 if ohms > 3200.0 else 0.0
    with pytest.raises(bench.BenchError, match="not preset"):
        reader().judge(read_values(dout, 1.8 - dout, dout, preset=held), [ohms])


def test_reader_calls_outputs_between_the_rails_undecided():
    # the legs 3 mV apart, balanced against the comparator's own offset
    assert reader().judge(read_values(1.8, 1.0, 1.0, bl=1.303, preset=0.0), [3200.0]) == [None]


def test_reader_calls_a_comparator_still_regenerating_undecided():
    # outm just under half VDD and outp just over it at the end of the strobe
    values = read_values(0.0, 0.77 * 1.8 / 1.62, 0.86 * 1.8 / 1.62, bl=1.30002, preset=0.0)
    assert reader().judge(values, [3200.0]) == [None]


def make_run(folder, netlist, monkeypatch):
    folder.mkdir()
    header = folder / "header.spice"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header.write_text(f".lib {models} tt\n.temp 27\n.param vdd=1.8\n.param vcore=1.8\n.param vpgm=4.6\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "cells.spice").write_text(netlist)
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_DIR": folder,
                       "SIGNOFF_VDD": "1.8", "SIGNOFF_VCORE": "1.8", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(key, str(value))
    return bench.Run()


def first_instance(deck):
    """The first subcircuit instance of a deck outside every .subckt, as (name, cell)."""
    depth = 0
    for line in blown.logical_lines(deck):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            depth += 1
        elif words[:1] == [".ends"]:
            depth -= 1
        elif depth == 0 and words and words[0].startswith("x"):
            return words[0], words[-1]
    return None


def sources(deck):
    """{source name: [(time, volts)]} of the PWL sources of a deck."""
    found = {}
    for line in blown.logical_lines(deck):
        words = line.replace("(", " ").replace(")", " ").split()
        if words and words[0].lower().startswith("v") and len(words) > 4 and words[3].lower() == "pwl":
            numbers = [float(word) for word in words[4:]]
            found[words[0].lower()] = list(zip(numbers[::2], numbers[1::2]))
    return found


@pytest.mark.parametrize("mode, preset", [("read", 0), ("read", 1), ("pvr", 0), ("pvr", 1)])
def test_reads_deck_presets_the_latch_with_the_strobe(tmp_path, monkeypatch, mode, preset):
    netlist = "".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)
    run = make_run(tmp_path / "deck", netlist, monkeypatch)
    deck = trip.reads_deck(run, mode, preset)
    assert ".ic" not in deck.lower()
    waves = sources(deck)

    def at(name, time):
        return [volts for moment, volts in waves[name] if moment <= time][-1] / run.vcore

    preset_strobe = trip.READ_START + 1.5 * column.CYCLE
    assert (at("vsaen_s", preset_strobe), at("vpre_s", preset_strobe), at("vrd_s", preset_strobe)) == (1, 1, 0)
    assert at("vpvr_s", 0) == at("vpvr_s", trip.PRESET_END) == preset
    assert at("vpvr_s", trip.STROBE) == trip.MODES[mode]
    assert (at("vsaen_s", trip.STROBE + 1e-9), at("vpre_s", trip.STROBE), at("vrd_s", trip.STROBE)) == (1, 0, 1)


def test_both_decks_draw_the_column_first(tmp_path, monkeypatch):
    """A mismatch sample is drawn in the order of the flattened netlist, so the static deck and the
    reads decks, whose other instances differ, must all instantiate the column first."""
    netlist = "".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)
    run = make_run(tmp_path / "decks", netlist, monkeypatch)
    decks = [trip.dc_deck(run)] + [trip.reads_deck(run, mode, preset) for mode in trip.MODES for preset in (0, 1)]
    assert [first_instance(deck) for deck in decks] == [("xcol", "efuse_column")] * len(decks)


def test_known_leg_asymmetry_moves_the_trip(tmp_path, monkeypatch):
    """A resistor added in series with the reference on a copy moves the transient trip by its value.

    Both searches start from the static trip of the unchanged netlist, so only a search that
    follows the transient decision can report the move.
    """
    netlist = "".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)
    line = "xref FNR SLR VSS sky130_fd_pr__res_high_po"
    assert netlist.count(line) == 1
    skewed = netlist.replace(line, f"rskew SLX SLR {ASYMMETRY_OHMS}\nxref FNR SLX VSS sky130_fd_pr__res_high_po")

    even_run = make_run(tmp_path / "even", netlist, monkeypatch)
    static = even_run.simulate("trip_dc", trip.dc_deck(even_run))["read_dc_trip"]
    skewed_run = make_run(tmp_path / "skewed", skewed, monkeypatch)

    def searched(run):
        with trip.Reader(run, "read", static) as reader:
            return trip.search(reader, static)

    # the two searches side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        even, moved = pool.map(searched, (even_run, skewed_run))

    assert moved - even == pytest.approx(ASYMMETRY_OHMS, abs=0.006 * even)
