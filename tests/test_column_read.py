import types

import pytest

from benches import column_read
from tools import bench

RUN = types.SimpleNamespace(vdd=1.8, vcore=1.8)


def values(rise=50e-9, fall=50e-9, reads=(0.0, 1.8, 0.0), presets=(1.8, 0.0, 1.8)):
    found = {f"start{index}": 150e-9 + index * 350e-9 for index in range(3)}
    found |= {f"read{index}": level for index, level in enumerate(reads)}
    found |= {f"preset{index}": level for index, level in enumerate(presets)}
    found |= {"end1": found["start1"] + rise, "end2": found["start2"] + fall}
    return found


def test_access_is_the_slower_edge_in_either_order():
    assert column_read.figures(RUN, values(rise=53e-9, fall=41e-9))["access_ns"] == pytest.approx(53)
    assert column_read.figures(RUN, values(rise=41e-9, fall=53e-9))["access_ns"] == pytest.approx(53)
    found = column_read.figures(RUN, values(rise=53e-9, fall=41e-9))
    assert found["access_rise_ns"] == pytest.approx(53) and found["access_fall_ns"] == pytest.approx(41)


@pytest.mark.parametrize("reads", [(0.0, 0.0, 0.0), (1.8, 1.8, 1.8), (1.8, 0.0, 1.8)])
def test_a_wrong_read_fails(reads):
    with pytest.raises(bench.BenchError, match="the column read"):
        column_read.figures(RUN, values(reads=reads))


@pytest.mark.parametrize("presets", [(0.0, 0.0, 1.8), (1.8, 1.8, 1.8), (1.8, 0.0, 0.0)])
def test_a_latch_that_missed_its_preset_fails(presets):
    with pytest.raises(bench.BenchError, match="not the presets"):
        column_read.figures(RUN, values(presets=presets))


def test_a_missing_measure_fails():
    found = values()
    del found["end2"]
    with pytest.raises(bench.BenchError, match="printed no end2"):
        column_read.figures(RUN, found)


def test_waves_follow_the_read_sequence():
    starts = [index * column_read.ROW for index in range(3)]
    waves = column_read.waves(starts)
    for name, points in waves.items():
        times = [time for time, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times), name

    def level(name, time):
        return [value for at, value in waves[name] if at <= time][-1]

    def cycle(read, index):
        return starts[read] + (index + 0.5) * column_read.CYCLE

    # each read presets the latch with PRE high, no word line up and PVR at the read's preset
    for read, preset in enumerate(column_read.PRESETS):
        moment = cycle(read, 1)
        assert (level("pre", moment), level("saen", moment), level("lb", moment)) == (1, 1, 1)
        assert (level("pvr", moment), level("pvrb", moment)) == (preset, 1 - preset)
        assert (level("rwl0", moment), level("rwl1", moment), level("rwlr", moment)) == (0, 0, 0)
    # second read: row 0, precharge off, load on, read mode, strobe in cycles 4 and 5
    middle = cycle(1, 4)
    assert (level("pre", middle), level("lb", middle), level("saen", middle), level("rwl0", middle)) == (0, 0, 1, 1)
    assert (level("rwl1", middle), level("rwlr", middle), level("pvr", middle), level("pvrb", middle)) == (0, 1, 0, 1)
    # cycle 0 of the next read precharges both legs with no word line up
    between = cycle(2, 0)
    assert (level("pre", between), level("rwl0", between), level("rwl1", between), level("rwlr", between)) == (1, 0, 0, 0)
    assert level("saen", between) == 0
