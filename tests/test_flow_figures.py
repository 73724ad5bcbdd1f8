import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from flow_figures import ReportError, figures

CASE = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "flow_figures.py"
PARTS = "ihp-sg13g2/cal_sar/base"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_figures_have_known_answers(work):
    found = figures(work)
    assert found["route_violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.031)


def test_command_prints_each_figure_once(work):
    done = subprocess.run([sys.executable, SCRIPT, work], capture_output=True, text=True, check=True)
    assert done.stdout.splitlines() == ["route_violations = 3", "setup_slack_ns = -0.25", "hold_slack_ns = 0.031"]


@pytest.mark.parametrize("report", ["logs/5_2_route.json", "logs/5_2_route.log", "reports/5_route_drc.rpt",
                                    "logs/6_report.json", "results/6_final.sdc", "reports/6_finish.rpt"])
def test_missing_report_fails(work, report):
    folder, name = report.split("/")
    (work / folder / PARTS / name).unlink()
    with pytest.raises(ReportError, match="missing"):
        figures(work)
    done = subprocess.run([sys.executable, SCRIPT, work], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


def test_garbled_slack_fails(work):
    edit(work / "logs" / PARTS / "6_report.json", '"finish__timing__hold__ws": 0.031', '"finish__timing__hold__ws": "n/a"')
    with pytest.raises(ReportError, match="not a number"):
        figures(work)


def test_truncated_metrics_fail(work):
    path = work / "logs" / PARTS / "6_report.json"
    path.write_text(path.read_text()[:60])
    with pytest.raises(ReportError, match="not JSON"):
        figures(work)


def test_missing_slack_fails(work):
    edit(work / "logs" / PARTS / "6_report.json", '"finish__timing__setup__ws"', '"finish__timing__setup__ts"')
    with pytest.raises(ReportError, match="setup__ws"):
        figures(work)


def test_slack_written_twice_fails(work):
    edit(work / "logs" / PARTS / "6_report.json", '"finish__timing__hold__ws": 0.031',
         '"finish__timing__hold__ws": 0.031,\n    "finish__timing__hold__ws": 0.5')
    with pytest.raises(ReportError, match="2 times"):
        figures(work)


def test_untimed_design_fails(work):
    edit(work / "logs" / PARTS / "6_report.json", '"finish__timing__hold__ws": 0.031', '"finish__timing__hold__ws": 1e+30')
    with pytest.raises(ReportError, match="no path"):
        figures(work)


def test_marker_count_must_match_the_router(work):
    edit(work / "logs" / PARTS / "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 1')
    with pytest.raises(ReportError, match="marker"):
        figures(work)


def test_missing_antenna_count_fails(work):
    (work / "logs" / PARTS / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 2.\n")
    with pytest.raises(ReportError, match="antenna"):
        figures(work)


@pytest.mark.parametrize("derate", ["set_timing_derate -late 1.0250", "set_timing_derate -late -cell_delay 1.0500"])
def test_weaker_derate_fails(work, derate):
    edit(work / "results" / PARTS / "6_final.sdc", "set_timing_derate -late 1.0500", derate)
    with pytest.raises(ReportError, match="late"):
        figures(work)


def test_single_corner_fails(work):
    edit(work / "reports" / PARTS / "6_finish.rpt", "Corner: fast", "Corner: slow")
    with pytest.raises(ReportError, match="fast"):
        figures(work)
