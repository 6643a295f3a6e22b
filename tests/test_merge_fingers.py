import pytest

from tools import merge_fingers

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"


def column(*devices):
    return "\n".join([".subckt top a b g vss", *devices, "C1 a vss 1.5f", ".ends top"])


def test_fingers_in_either_order_merge():
    text, before, after = merge_fingers.merge(column(
        f"X0 a g b vss {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5",
        f"X1 b g a vss {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5",
        f"X2 a g b vss {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5"))
    assert (before, after) == (3, 1)
    assert f"XM1 a g b vss {NMOS} l=0.5 nf=3 w=21 ad=3 as=9 pd=6 ps=12" in text
    assert "C1 a vss 1.5f" in text


@pytest.mark.parametrize("other", [
    f"X1 a g b vdd {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5",
    f"X1 a g2 b vss {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5",
    f"X1 a g b vss {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=1",
    f"X1 a g b vss {PMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5",
    f"X1 a g c vss {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5",
])
def test_devices_that_differ_stay_apart(other):
    _, before, after = merge_fingers.merge(column(f"X0 a g b vss {NMOS} ad=1 pd=2 as=3 ps=4 w=7 l=0.5", other))
    assert (before, after) == (2, 2)


@pytest.mark.parametrize("text", [
    column(f"X0 a g b vss {NMOS} ad=1 pd=2 as=3 ps=4 l=0.5"),
    column(f"X0 a g b vss {NMOS} ad=1 pd=2 as=3 ps=4 w=seven l=0.5"),
    column(f"X0 a g b vss {NMOS} ad=1 pd=2 as=3 ps=4 w l=0.5"),
    column(f"X0 a g b vss {NMOS} ad=1 pd=2 as=3", "+ ps=4 w=7 l=0.5"),
    column("R0 a b 100"),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)
