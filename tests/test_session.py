"""The ngspice session that trip searches run their reads in: figures per batch, and failures."""

import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench  # noqa: E402

DECK = """.param rx=1k
v1 a 0 pwl(0 0 1n 1)
r1 a b {rx}
c1 b 0 1n"""


def session(tmp_path, minutes=1):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    run = types.SimpleNamespace(folder=tmp_path, corner="tt", header=header)
    return bench.Session(run, "rc", DECK, minutes)


def charge(ohms):
    return [f"alterparam rx={ohms}", "reset", "tran 10n 2u", "meas tran vb find v(b) at=1u"]


def test_each_batch_gives_its_own_figures(tmp_path):
    rc = session(tmp_path)
    try:
        first, second = rc(charge(1000)), rc(charge(2000))
    finally:
        rc.close()
    assert first["vb"] == pytest.approx(1 - 2.718281828 ** -1, rel=2e-3)
    assert second["vb"] == pytest.approx(1 - 2.718281828 ** -0.5, rel=2e-3)
    assert "@@rc_batch_2_done" in (tmp_path / "rc.log").read_text()


def test_a_failed_measure_fails_its_batch(tmp_path):
    rc = session(tmp_path)
    try:
        with pytest.raises(bench.BenchError, match="rc batch 2: "):
            rc(charge(1000) + ["meas tran late find v(b) at=5u"])
    finally:
        rc.close()


def test_an_ngspice_that_ends_fails_the_batch(tmp_path):
    rc = session(tmp_path)
    with pytest.raises(bench.BenchError, match="ended"):
        rc(["quit"])
