# ------------------------------------------------------------------------------
# test_flow_figures.py  known answers for the flow's slack and violations
# ------------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_sta_slow.txt"
FAST = CASES / "flow_sta_fast.txt"
DRC = CASES / "flow_route_drc.rpt"
METRICS = CASES / "flow_route_metrics.json"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Slack reports

def test_known_slacks_of_one_corner():
    assert run_flow.read_slack_report(SLOW) == {"setup_slack_ns": 89.3106, "hold_slack_ns": 0.5228}


def test_negative_hold_stays_negative():
    assert run_flow.read_slack_report(FAST)["hold_slack_ns"] == pytest.approx(-0.1050)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_both_orders(order):
    reports = {"slow": run_flow.read_slack_report(SLOW), "fast": run_flow.read_slack_report(FAST)}
    worst = run_flow.worst_slacks({corner: reports[corner] for corner in order})
    assert worst == {"setup_slack_ns": 89.3106, "hold_slack_ns": -0.1050}


@pytest.mark.parametrize("swap", [False, True])
def test_worst_follows_the_values_not_the_corner(swap):
    low = {"setup_slack_ns": -2.5, "hold_slack_ns": 0.3}
    high = {"setup_slack_ns": 4.0, "hold_slack_ns": 0.1}
    slow, fast = (high, low) if swap else (low, high)
    assert run_flow.worst_slacks({"slow": slow, "fast": fast}) == {"setup_slack_ns": -2.5, "hold_slack_ns": 0.1}


def test_a_corner_not_timed_fails():
    with pytest.raises(FlowReportError, match="fast"):
        run_flow.worst_slacks({"slow": run_flow.read_slack_report(SLOW)})


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        run_flow.read_slack_report(tmp_path / "sta_slow.txt")


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 89.3106\n",
    "setup_slack_ns = 89.3106\nhold_slack_ns = n/a\n",
    "setup_slack_ns = 89.3106\nhold_slack_ns = 1e+30\n",
    "setup_slack_ns = 89.3106\nhold_slack_ns = nan\n",
    "setup_slack_ns = 89.3106\nhold_slack_ns = 0.5\nhold_slack_ns = 0.6\n",
    "setup_slack_ns = 89.3106\nhold_slack_ns = 0.5\nworst slack max 89.31\n",
])
def test_garbled_slack_report_fails(tmp_path, text):
    with pytest.raises(FlowReportError):
        run_flow.read_slack_report(write(tmp_path, "sta_slow.txt", text))


# Routing violations

def test_violations_listed_and_counted():
    assert run_flow.read_route_violations(DRC, METRICS) == 3


def test_clean_route_reads_zero(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    metrics = write(tmp_path, "5_2_route.json", json.dumps({run_flow.DRC_METRIC: 0}))
    assert run_flow.read_route_violations(report, metrics) == 0


@pytest.mark.parametrize("missing", ["report", "metrics"])
def test_missing_route_file_fails(tmp_path, missing):
    report = shutil.copy(DRC, tmp_path / "5_route_drc.rpt")
    metrics = shutil.copy(METRICS, tmp_path / "5_2_route.json")
    Path(report if missing == "report" else metrics).unlink()
    with pytest.raises(FlowReportError, match="missing"):
        run_flow.read_route_violations(report, metrics)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 3",
    json.dumps({"detailedroute__route__wirelength": 2206}),
    json.dumps({"detailedroute__route__drc_errors": "3"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps([3]),
])
def test_garbled_metrics_fail(tmp_path, text):
    with pytest.raises(FlowReportError):
        run_flow.read_route_violations(DRC, write(tmp_path, "5_2_route.json", text))


def test_report_and_metrics_must_agree(tmp_path):
    metrics = write(tmp_path, "5_2_route.json", json.dumps({run_flow.DRC_METRIC: 0}))
    with pytest.raises(FlowReportError, match="lists 3"):
        run_flow.read_route_violations(DRC, metrics)
