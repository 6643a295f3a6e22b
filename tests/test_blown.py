import subprocess
from pathlib import Path

import pytest

from tools import blown

CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "blown_small.spice").read_text()


def subckt(text, name):
    lines = blown.logical_lines(text)
    start, end, _ = blown.subcircuits(lines)[name.lower()]
    return lines[start:end + 1]


def test_macro_copy_has_exactly_the_blown_bits():
    text = blown.blow_macro(SMALL, {(1, 0): 20000, (0, 1): 6000}, top="efuse128")
    table = blown.subcircuits(blown.logical_lines(text))
    assert {"efuse_cell_r1_c0", "efuse_cell_r0_c1", "efuse_column_c0", "efuse_column_c1"} <= set(table)
    assert "rlink_blown FN SL 20000" in subckt(text, "efuse_cell_r1_c0")
    assert "rlink_blown FN SL 6000" in subckt(text, "efuse_cell_r0_c1")
    assert not any("res_generic_po" in line for line in subckt(text, "efuse_cell_r1_c0"))
    column0 = subckt(text, "efuse_column_c0")
    assert "xcell1 BL SL RWL1 WWL1 VSS efuse_cell_r1_c0" in column0
    assert "xcell0 BL SL RWL0 WWL0 VSS efuse_cell" in column0
    top = subckt(text, "efuse128")
    assert "xcol0 RWL0 RWL1 WWL0 WWL1 DOUT0 VSS efuse_column_c0" in top
    assert "xcol1 RWL0 RWL1 WWL0 WWL1 DOUT1 VSS efuse_column_c1" in top
    # the virgin cell and column stay as they were
    assert any("res_generic_po" in line for line in subckt(text, "efuse_cell"))
    assert "xcell1 BL SL RWL1 WWL1 VSS efuse_cell" in subckt(text, "efuse_column")


def test_macro_copy_simulates(tmp_path):
    text = blown.blow_macro(SMALL, {(1, 0): 20000}, top="efuse128")
    deck = tmp_path / "deck.sp"
    deck.write_text("* blown copy\n.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n" + text +
                    "xtop r0 r1 0 0 d0 d1 0 efuse128\nvr0 r0 0 0\nvr1 r1 0 1.8\nvd0 d0 0 1\nvd1 d1 0 1\n"
                    ".control\nset num_threads=1\nop\nprint i(vd0) i(vd1)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("i(vd"))
    blown_current, virgin_current = -float(values["i(vd0)"]), -float(values["i(vd1)"])
    # row 1 of column 0 has the 20 kOhm link, so it draws far less than the virgin column 1
    assert 0 < blown_current < virgin_current / 5


def test_column_copy():
    text = blown.blow_column(SMALL, {0: "{rx}"})
    assert "rlink_blown FN SL {rx}" in subckt(text, "efuse_cell_r0")
    assert "xcell0 BL SL RWL0 WWL0 VSS efuse_cell_r0" in subckt(text, "efuse_column")


def test_row_with_no_match_fails():
    with pytest.raises(blown.NetlistError, match="0 instances"):
        blown.blow_macro(SMALL, {(5, 0): 20000}, top="efuse128")


def test_row_with_two_matches_fails():
    text = SMALL.replace("xcell1 BL SL RWL1 WWL1", "xcell1 BL SL RWL0 WWL1")
    with pytest.raises(blown.NetlistError, match="2 instances"):
        blown.blow_macro(text, {(0, 0): 20000}, top="efuse128")


def test_column_with_no_match_fails():
    with pytest.raises(blown.NetlistError, match="0 instances"):
        blown.blow_macro(SMALL, {(0, 3): 20000}, top="efuse128")


def test_cell_with_two_links_fails():
    text = SMALL.replace("xmp FN WWL", "xextra FN SL sky130_fd_pr__res_generic_po w=1 l=1\nxmp FN WWL")
    with pytest.raises(blown.NetlistError, match="2 sky130_fd_pr__res_generic_po links"):
        blown.blow_macro(text, {(0, 0): 20000}, top="efuse128")


def test_cell_with_no_link_fails():
    text = SMALL.replace("sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_high_po")
    with pytest.raises(blown.NetlistError, match="0 sky130_fd_pr__res_generic_po links"):
        blown.blow_macro(text, {(0, 0): 20000}, top="efuse128")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends efuse_column\n", ""),
    lambda text: text.replace(".subckt efuse_cell BL SL RWL WWL VSS\n", ""),
    lambda text: text.replace("xcell0 BL SL RWL0 WWL0 VSS efuse_cell", "xcell0 BL SL RWL0 efuse_cell"),
    lambda text: "",
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(blown.NetlistError):
        blown.blow_macro(garble(SMALL), {(0, 0): 20000}, top="efuse128")


def test_identical_second_definition_is_kept_once():
    cell = SMALL[SMALL.index(".subckt efuse_cell"):SMALL.index(".ends efuse_cell") + len(".ends efuse_cell")]
    text = blown.blow_macro(SMALL + cell + "\n", {(0, 0): 20000}, top="efuse128")
    assert "rlink_blown FN SL 20000" in subckt(text, "efuse_cell_r0_c0")


def test_different_second_definition_fails():
    other = ".subckt efuse_cell BL SL RWL WWL VSS\nxlink BL SL sky130_fd_pr__res_generic_po w=1 l=1\n.ends efuse_cell\n"
    with pytest.raises(blown.NetlistError, match="defined twice"):
        blown.blow_macro(SMALL + other, {(0, 0): 20000}, top="efuse128")


# the extracted column: flat, its links found by the labelled fuse nodes

EXTRACTED = (CASES / "blown_extracted.spice").read_text()
ROOT = Path(__file__).resolve().parent.parent


def test_extracted_column_copy():
    text = blown.blow_column(EXTRACTED, {0: 20000})
    column = subckt(text, "efuse_column")
    assert "xcell0 xcell0_fn sl efuse_cell_link_r0" in column
    assert not any(line.startswith("X3 ") for line in column)
    assert "X7 sl xcell1_fn sky130_fd_pr__res_generic_po w=0.7 l=3.8" in column
    assert "rlink_blown fn sl 20000" in subckt(text, "efuse_cell_link_r0")


def test_extracted_link_found_in_either_node_order():
    text = blown.blow_column(EXTRACTED, {1: "{rx}"})
    assert "xcell1 xcell1_fn sl efuse_cell_link_r1" in subckt(text, "efuse_column")
    assert "rlink_blown fn sl {rx}" in subckt(text, "efuse_cell_link_r1")


def test_extracted_link_found_by_its_label_where_lvs_named_nothing():
    text = EXTRACTED.replace("xcell1_fn", "FN1")
    assert "xcell1 FN1 sl efuse_cell_link_r1" in subckt(blown.blow_column(text, {1: 6000}), "efuse_column")


def test_extracted_macro_copy_has_exactly_the_blown_bits():
    text = blown.blow_macro(EXTRACTED, {(1, 0): 20000, (0, 1): 6000}, top="efuse128")
    column0, column1 = subckt(text, "efuse_column_c0"), subckt(text, "efuse_column_c1")
    assert "xcell1 xcell1_fn sl efuse_cell_link_r1_c0" in column0
    assert "X3 xcell0_fn sl sky130_fd_pr__res_generic_po w=0.7 l=3.8" in column0
    assert "xcell0 xcell0_fn sl efuse_cell_link_r0_c1" in column1
    assert "rlink_blown fn sl 6000" in subckt(text, "efuse_cell_link_r0_c1")
    assert sum("res_generic_po" in line for line in subckt(text, "efuse_column")) == 2
    top = subckt(text, "efuse128")
    assert "xcol0 RWL0 RWL1 WWL0 WWL1 DOUT0 VSS efuse_column_c0" in top


def test_extracted_row_with_no_link_fails():
    with pytest.raises(blown.NetlistError, match="0 sky130_fd_pr__res_generic_po links join the fuse node of row 5"):
        blown.blow_column(EXTRACTED, {5: 20000})


def test_extracted_row_with_two_links_fails():
    text = EXTRACTED.replace("X8 ", "X9 sl FN0 sky130_fd_pr__res_generic_po w=0.7 l=3.8\nX8 ")
    with pytest.raises(blown.NetlistError, match="2 sky130_fd_pr__res_generic_po links"):
        blown.blow_column(text, {0: 20000})


def test_extracted_link_off_sl_does_not_count():
    text = EXTRACTED.replace("X3 xcell0_fn sl", "X3 xcell0_fn bl")
    with pytest.raises(blown.NetlistError, match="0 sky130_fd_pr__res_generic_po links"):
        blown.blow_column(text, {0: 20000})


def test_extracted_column_with_no_links_fails():
    text = EXTRACTED.replace("sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_high_po")
    with pytest.raises(blown.NetlistError, match="neither efuse_cell instances nor"):
        blown.blow_column(text, {0: 20000})


def test_extracted_copy_simulates(tmp_path):
    text = blown.blow_column(EXTRACTED, {0: 20000})
    deck = tmp_path / "deck.sp"
    deck.write_text("* blown extracted copy\n.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n" + text +
                    "xcol r0 r1 0 0 d 0 efuse_column\nvr0 r0 0 1.8\nvr1 r1 0 0\nvd d 0 1\n"
                    ".control\nset num_threads=1\nop\nprint i(vd)\nalter vr0 dc=0\nalter vr1 dc=1.8\nop\nprint i(vd)\n"
                    ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    currents = [-float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("i(vd)")]
    assert len(currents) == 2, done.stdout + done.stderr
    # row 0 reads through its 20 kOhm resistor, row 1 through its virgin link
    assert 0 < currents[0] < currents[1] / 5


def test_real_extracted_column(tmp_path):
    """The drawn column, built and extracted now: row 3 is found by its fuse node, and only there."""
    for command in (["make", "layout"], ["signoff", "extract", "signoff/efuse_column.toml", "efuse_column"]):
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
    text = (ROOT / "build/extracted/efuse_column.spice").read_text()
    links = [line for line in subckt(text, "efuse_column") if "res_generic_po" in line]
    assert len(links) == 8
    blown_text = blown.blow_column(text, {3: 20000})
    column = subckt(blown_text, "efuse_column")
    assert sum("res_generic_po" in line for line in column) == 7
    assert any(line.split()[:4] == ["xcell3", "xcell3_fn", "sl", "efuse_cell_link_r3"] for line in column)
    # with the fuse node of row 3 cut from SL the step finds nothing
    cut = text.replace(next(line for line in links if "xcell3_fn" in line.split()), "")
    with pytest.raises(blown.NetlistError, match="0 sky130_fd_pr__res_generic_po links join the fuse node of row 3"):
        blown.blow_column(cut, {3: 20000})
