# Flow report tests
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "flow_run"
STAGES = Path("sky130hd/trim_search/base")

specification = importlib.util.spec_from_file_location("flow_report", ROOT / "benches" / "flow_report.py")
flow_report = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_report)


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASE, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answer

def test_known_run(work):
    figures = flow_report.flow_figures(str(work))
    assert figures["setup_slack_ns"] == pytest.approx(7.4021)
    assert figures["hold_slack_ns"] == pytest.approx(0.1187)
    assert figures["drc_errors"] == 2
    assert figures["antenna_nets"] == 1
    assert figures["violations"] == 3


def test_negative_slack_keeps_its_sign(work):
    edit(work / "logs" / STAGES / "6_report.json", '"finish__timing__hold__ws": 0.1187', '"finish__timing__hold__ws": -0.0421')
    assert flow_report.flow_figures(str(work))["hold_slack_ns"] == pytest.approx(-0.0421)


def test_clean_route(work):
    (work / "reports" / STAGES / "5_route_drc.rpt").write_text("")
    metrics = work / "logs" / STAGES / "5_2_route.json"
    edit(metrics, '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    edit(metrics, '"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 0')
    assert flow_report.flow_figures(str(work))["violations"] == 0


def test_command_prints_figures():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_report.py"), str(CASE)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 7.402" in lines
    assert "hold_slack_ns = 0.1187" in lines
    assert "violations = 3" in lines


# missing, garbled or stale input must fail

@pytest.mark.parametrize("name", [
    "logs/sky130hd/trim_search/base/6_report.json",
    "logs/sky130hd/trim_search/base/5_2_route.json",
    "logs/sky130hd/trim_search/base/6_report.log",
    "reports/sky130hd/trim_search/base/6_finish.rpt",
    "reports/sky130hd/trim_search/base/5_route_drc.rpt",
    "results/sky130hd/trim_search/base/6_1_fill.sdc",
])
def test_missing_file_fails(work, name):
    (work / name).unlink()
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_garbled_metrics_fail(work):
    (work / "logs" / STAGES / "6_report.json").write_text('{"finish__timing__setup__ws": 7.4')
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_missing_slack_fails(work):
    edit(work / "logs" / STAGES / "6_report.json", '"finish__timing__hold__ws": 0.1187', '"finish__timing__hold__ws": "n/a"')
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_disagreeing_text_report_fails(work):
    edit(work / "reports" / STAGES / "6_finish.rpt", "worst slack max 7.40", "worst slack max 3.70")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_marker_count_must_match(work):
    edit(work / "logs" / STAGES / "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_missing_derate_fails(work):
    edit(work / "results" / STAGES / "6_1_fill.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_wrong_period_fails(work):
    edit(work / "results" / STAGES / "6_1_fill.sdc", "-period 20.0000", "-period 10.0000")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_one_corner_fails(work):
    edit(work / "logs" / STAGES / "6_report.log", "read_liberty -corner fast", "read_liberty")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work))


def test_stale_reports_fail(work, tmp_path):
    source = tmp_path / "trim_search.sv"
    source.write_text("module trim_search; endmodule\n")
    future = os.path.getmtime(work / "logs" / STAGES / "6_report.json") + 60
    os.utime(source, (future, future))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.flow_figures(str(work), [str(source)])


def test_command_fails_on_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_report.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
