import json
import os

import pytest

from tools import cpu_by_bench


def test_group_names_the_bench_below_build_signoff():
    folder = "/tmp/clone/build/signoff/efuse128/spec/macro/tt"
    assert cpu_by_bench.group(folder, 3) == "build/signoff: efuse128/spec/macro"
    assert cpu_by_bench.group(folder, 1) == "build/signoff: efuse128"
    assert cpu_by_bench.group("/tmp/clone/build/venv", 3) == "build: venv"
    assert cpu_by_bench.group("/tmp/clone", 3) == "elsewhere"


@pytest.mark.parametrize("order", [1, -1])
def test_totals_add_by_bench_and_sort_largest_first(order):
    records = [{"folder": "/x/build/signoff/a/spec/trip/slow", "cpu_s": 60.0},
               {"folder": "/x/build/signoff/a/spec/macro/tt", "cpu_s": 600.0},
               {"folder": "/x/build/signoff/a/spec/trip/tt", "cpu_s": 30.0}][::order]
    sums = cpu_by_bench.totals(records, 3)
    assert list(sums) == ["build/signoff: a/spec/macro", "build/signoff: a/spec/trip"]
    assert sums["build/signoff: a/spec/trip"] == pytest.approx(90.0)


def test_own_process_is_sampled():
    comm, seconds, folder, started = cpu_by_bench.sample(os.getpid())
    assert seconds > 0 and folder == os.getcwd() and started > 0
    assert cpu_by_bench.sample(2 ** 31 - 1) is None


def test_garbled_or_empty_samples_fail(tmp_path):
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text(json.dumps({"folder": "/x", "cpu_s": 1.0}) + "\nnot json\n")
    with pytest.raises(SystemExit, match="garbled.jsonl:2"):
        cpu_by_bench.read(garbled)
    missing = tmp_path / "missing.jsonl"
    missing.write_text(json.dumps({"folder": "/x"}) + "\n")
    with pytest.raises(SystemExit):
        cpu_by_bench.read(missing)
    empty = tmp_path / "empty.jsonl"
    empty.write_text("")
    with pytest.raises(SystemExit, match="no samples"):
        cpu_by_bench.read(empty)
