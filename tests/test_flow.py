import importlib.util
import json
import os

import pytest

spec = importlib.util.spec_from_file_location(
    "flow_run", os.path.join(os.path.dirname(__file__), "..", "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

# two violations in the detailed router's format
DRC_REPORT = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 20.47, 31.96 ) - ( 20.61, 32.1 ) on Layer met1
violation type: Metal Spacing
    srcs: net7 PIN/VPWR
    bbox = ( 41.2, 10.2 ) - ( 41.34, 10.37 ) on Layer li1
"""

SLACK_LOG = """\
[INFO ORD-0030] Using 1 thread(s).
                                 79.33   slack (MET)
worst setup slack = 77.5744
worst hold slack = -0.0213
"""


def write_route(directory, metrics, report=DRC_REPORT):
    metrics_path = directory / "5_2_route.json"
    report_path = directory / "5_route_drc.rpt"
    metrics_path.write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    if report is not None:
        report_path.write_text(report)
    return str(metrics_path), str(report_path)


def route_metrics(drc, antenna):
    return {"detailedroute__route__drc_errors__iter:0": 69,
            "detailedroute__route__drc_errors": drc,
            "detailedroute__antenna__violating__nets": antenna,
            "detailedroute__antenna__violating__pins": antenna + 1}


# known answers

def test_route_violations_add_drc_and_antenna(tmp_path):
    assert flow_run.route_violations(*write_route(tmp_path, route_metrics(2, 1))) == 3


def test_clean_route_has_empty_report(tmp_path):
    assert flow_run.route_violations(*write_route(tmp_path, route_metrics(0, 0), report="")) == 0


def test_slack_log(tmp_path):
    log = tmp_path / "slack_fast.log"
    log.write_text(SLACK_LOG)
    assert flow_run.corner_slack(str(log)) == {"setup": 77.5744, "hold": -0.0213}


# missing or garbled reports

def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(*write_route(tmp_path, route_metrics(0, 0), report=None))


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(str(tmp_path / "5_2_route.json"), str(tmp_path / "5_route_drc.rpt"))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(*write_route(tmp_path, '{"detailedroute__route__drc_errors": 2,'))


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 2},
    {"detailedroute__route__drc_errors": "2", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    [2, 0],
])
def test_metrics_without_count_fail(tmp_path, metrics):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(*write_route(tmp_path, metrics))


def test_report_against_metrics_fails(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(*write_route(tmp_path, route_metrics(0, 0)))


def test_missing_slack_log_fails(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_slack(str(tmp_path / "slack_slow.log"))


@pytest.mark.parametrize("text", [
    "",
    "worst setup slack = 77.5744\n",
    "worst setup slack = 77.5744\nworst hold slack = INF\n",
    "worst setup slack = abc\nworst hold slack = 0.1\n",
    "Error: slack.tcl, 3 ORD-0007\n",
])
def test_garbled_slack_log_fails(tmp_path, text):
    log = tmp_path / "slack_slow.log"
    log.write_text(text)
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_slack(str(log))


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow_run.main(["--out", str(tmp_path / "run")]) != 0
    assert " = " not in capsys.readouterr().out
