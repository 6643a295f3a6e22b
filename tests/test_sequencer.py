import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_bench_passes(tmp_path):
    design = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(design), str(ROOT / "tb/efuse_sequencer_tb.sv"),
                    str(ROOT / "rtl/efuse_sequencer.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(design)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed", done.stdout)
    assert summary, done.stdout[-2000:]
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0, done.stdout[-2000:]
