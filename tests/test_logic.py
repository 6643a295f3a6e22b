"""The sequencer's Icarus benches (benches/logic.py, benches/reset.py) and the macro model."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402

RTL = ROOT / "rtl" / "efuse_sequencer.sv"
FAULT = ROOT / "tests" / "faults" / "load_restart_vdd_ok_only.patch"

GOOD_LOGIC = """logic bench: 341 checks, 1 failed, 2 monitor faults, 3 model violations
failures = 6
"""


def run(script, folder, rtl=None):
    command = [sys.executable, str(ROOT / "benches" / script), "--folder", str(folder)]
    if rtl:
        command += ["--rtl", str(rtl)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    return done.returncode, {key: int(value) for key, value in figures.items()}, done


def rtl_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "efuse_sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def test_logic_bench_passes(tmp_path):
    code, figures, done = run("logic.py", tmp_path)
    assert code == 0, done.stderr
    assert figures["failures"] == 0 and figures["checks"] > 300


def test_logic_bench_catches_planted_fault(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "efuse_sequencer.sv").write_text(RTL.read_text())
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    code, figures, done = run("logic.py", tmp_path / "run", copy / "rtl" / "efuse_sequencer.sv")
    assert code == 0, done.stderr
    assert figures["failures"] > 0


def test_reset_test_passes(tmp_path):
    code, figures, done = run("reset.py", tmp_path)
    assert code == 0, done.stderr
    assert figures == {"unknown_outputs": 0, "samples": 218}


@pytest.mark.parametrize("line, unknown, name", [
    ("      test_data   <= '0;\n", 16, "test_data[15]"),
    ("      load_error   <= 1'b0;\n", 1, "load_error"),
])
def test_reset_test_finds_missing_reset_value(tmp_path, line, unknown, name):
    rtl = rtl_copy(tmp_path, line, "")
    code, figures, done = run("reset.py", tmp_path / "run", rtl)
    assert code == 0, done.stderr
    assert figures["unknown_outputs"] == unknown
    assert f"UNKNOWN after reset: {name}" in done.stderr


def test_reset_test_finds_floating_output(tmp_path):
    rtl = rtl_copy(tmp_path, "  assign pwsw_en = switch_on & ~vpgm_hi & ~test_pgm_en;\n", "")
    code, figures, done = run("reset.py", tmp_path / "run", rtl)
    assert code == 0, done.stderr
    assert figures["unknown_outputs"] == 1
    assert "UNKNOWN after reset: pwsw_en" in done.stderr


@pytest.mark.parametrize("script", ["logic.py", "reset.py"])
def test_compile_error_gives_no_figure(tmp_path, script):
    rtl = rtl_copy(tmp_path, "endmodule", "endmodul")
    code, figures, done = run(script, tmp_path / "run", rtl)
    assert code == 1 and not figures
    assert "iverilog failed" in done.stderr


def test_missing_rtl_and_folder(tmp_path):
    code, figures, _ = run("logic.py", tmp_path, tmp_path / "absent.sv")
    assert code == 1 and not figures
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert done.returncode == 1 and "no run folder" in done.stderr


def test_parse_summary():
    assert logic.parse("logic", GOOD_LOGIC) == {"failures": 6, "checks": 341}
    assert logic.parse("reset", "reset test: 198 samples, 4 output bits unknown\nunknown_outputs = 4\n") == \
        {"unknown_outputs": 4, "samples": 198}


@pytest.mark.parametrize("text", [
    "",
    "logic bench: time-out\n",
    GOOD_LOGIC + "logic bench: time-out\n",
    GOOD_LOGIC.replace("failures = 6", "failures = 5"),
    GOOD_LOGIC.replace("failures = 6", "failures = x"),
    GOOD_LOGIC + "failures = 6\n",
    GOOD_LOGIC.splitlines()[0] + "\n",
    GOOD_LOGIC.replace("341 checks", "0 checks"),
])
def test_parse_refuses_broken_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse("logic", text)


def test_macro_model(tmp_path):
    links = tmp_path / "links.hex"
    links.write_text("8001\n0\n0\n0\n0\n0\n0\nc35a\n")
    design = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(design), f"-Pefuse128_model_tb.LINKS_FILE=\"{links}\"",
                    str(ROOT / "tb" / "efuse128_model_tb.sv"), str(ROOT / "rtl" / "efuse128_model.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(design)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    summary = re.findall(r"(?m)^model test: (\d+) checks, (\d+) failed$", done.stdout)
    assert summary, done.stdout[-2000:]
    checks, failed = map(int, summary[-1])
    assert failed == 0 and checks == 45, done.stdout[-2000:]
