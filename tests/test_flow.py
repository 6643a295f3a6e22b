import json
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow

ROOT = Path(__file__).resolve().parent.parent

CORNER_REPORT = """slow setup 3.2150
slow hold 0.3012
fast setup 4.5408
fast hold 0.1187
"""

FINAL_SDC = """current_design efuse_sequencer
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def write_run(work, corner_report=CORNER_REPORT, final_sdc=FINAL_SDC, route=None, finish=None):
    logs = work / "logs" / flow.DESIGN_PATH
    reports = work / "reports" / flow.DESIGN_PATH
    results = work / "results" / flow.DESIGN_PATH
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors": 0} if route is None else route
    finish = {"finish__timing__setup__ws": 3.21504, "finish__timing__hold__ws": 0.118734} if finish is None else finish
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))
    (reports / "6_corner_slack.rpt").write_text(corner_report)
    (results / "6_final.sdc").write_text(final_sdc)
    return work


def test_known_run(tmp_path):
    values = flow.figures(write_run(tmp_path))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(3.2150)
    assert values["hold_slack_ns"] == pytest.approx(0.1187)
    assert values["setup_slack_fast_ns"] == pytest.approx(4.5408)
    assert values["period_ns"] == 50


def test_negative_slack_is_kept(tmp_path):
    report = CORNER_REPORT.replace("slow setup 3.2150", "slow setup -41.7730")
    finish = {"finish__timing__setup__ws": -41.773, "finish__timing__hold__ws": 0.1187}
    assert flow.figures(write_run(tmp_path, corner_report=report, finish=finish))["setup_slack_ns"] == -41.773


@pytest.mark.parametrize("case", ["corner line", "corner none", "route key", "route file", "hold key",
                                  "derate", "disagreement", "unparsed"])
def test_missing_figure_fails(tmp_path, case):
    arguments = {}
    if case == "corner line":
        arguments["corner_report"] = CORNER_REPORT.replace("fast hold 0.1187\n", "")
    elif case == "corner none":
        arguments["corner_report"] = CORNER_REPORT.replace("fast hold 0.1187", "fast hold none")
    elif case == "route key":
        arguments["route"] = {"detailedroute__route__wirelength": 1200}
    elif case == "hold key":
        arguments["finish"] = {"finish__timing__setup__ws": 3.21504}
    elif case == "derate":
        arguments["final_sdc"] = FINAL_SDC.replace("set_timing_derate -late 1.0500\n", "")
    elif case == "disagreement":
        arguments["finish"] = {"finish__timing__setup__ws": 2.9, "finish__timing__hold__ws": 0.118734}
    elif case == "unparsed":
        arguments["corner_report"] = CORNER_REPORT + "typical setup 1.0\n"
    work = write_run(tmp_path, **arguments)
    if case == "route file":
        (work / "logs" / flow.DESIGN_PATH / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_bench_exits_non_zero_without_reports(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--reports-only", "--work",
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
