# ------------------------------------------------------------------------------
# test_flow.py   Figures read from the flow's reports
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402

REPORT = ("slow   setup  1.1026\n"
          "slow   hold   0.2041\n"
          "fast   setup  4.4055\n"
          "fast   hold   0.0806\n")

ROUTE = {
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors":         3,
    "detailedroute__route__wirelength":         21793,
}

FINISH = {
    "finish__design__instance__count":          1440,
    "finish__design__instance__area":           13270.2,
    "finish__timing__setup__ws":                1.10261,
    "finish__design__die__area":                29963.6,
    "finish__design__core__area":               28780.1,
    "finish__design__instance__count__stdcell": 1440,
    "finish__design__instance__area__stdcell":  13270.2,
}


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow   setup  {slow_setup}\nslow   hold   {slow_hold}\n"
            f"fast   setup  {fast_setup}\nfast   hold   {fast_hold}\n")


def write_run(work, report=REPORT, route=ROUTE, finish=FINISH):
    logs = work / "logs" / run_flow.RUN
    reports = work / "reports" / run_flow.RUN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))
    if report is not None:
        (reports / "6_corner_slack.rpt").write_text(report)
    return work


# ==============================================================================
# Corner slacks
# ==============================================================================

def test_slacks_read_from_their_lines():
    assert run_flow.corner_slacks(REPORT, "report") == {
        ("slow", "setup"): 1.1026, ("slow", "hold"): 0.2041,
        ("fast", "setup"): 4.4055, ("fast", "hold"): 0.0806,
    }


def test_worst_setup_in_either_order():
    first = run_flow.corner_slacks(slack_report(-0.25, 0.5, 0.3, 0.4), "report")
    second = run_flow.corner_slacks(slack_report(0.5, -0.25, 0.3, 0.4), "report")
    assert run_flow.worst_slack(first, "setup") == -0.25
    assert run_flow.worst_slack(second, "setup") == -0.25


def test_worst_hold_in_either_order():
    first = run_flow.corner_slacks(slack_report(2.0, 3.0, 0.3, -0.12), "report")
    second = run_flow.corner_slacks(slack_report(2.0, 3.0, -0.12, 0.3), "report")
    assert run_flow.worst_slack(first, "hold") == -0.12
    assert run_flow.worst_slack(second, "hold") == -0.12


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("fast   hold   0.0806\n", ""),
    REPORT.replace("0.2041", "n/a"),
    REPORT.replace("0.2041", "1e+30"),
    REPORT + "slow   setup  0.9000\n",
    REPORT + "typical setup 0.5\n",
    REPORT + "worst slack max 1.10\n",
])
def test_garbled_slack_report_raises(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_slacks(text, "report")


# ==============================================================================
# Figures of a run
# ==============================================================================

def test_figures_of_a_run(tmp_path):
    assert run_flow.figures(write_run(tmp_path)) == {
        "route_violations": 3,
        "setup_slack_ns":   1.1026,
        "hold_slack_ns":    0.0806,
        "cell_count":       1440,
        "core_area_um2":    13270.2,
        "die_area_um2":     29963.6,
    }


@pytest.mark.parametrize("missing", ["report", "route", "finish"])
def test_missing_report_raises(tmp_path, missing):
    with pytest.raises(run_flow.FlowError, match="cannot read"):
        run_flow.figures(write_run(tmp_path, **{missing: None}))


def test_missing_metric_raises(tmp_path):
    route = {key: value for key, value in ROUTE.items() if key != "detailedroute__route__drc_errors"}
    with pytest.raises(run_flow.FlowError, match="drc_errors"):
        run_flow.figures(write_run(tmp_path, route=route))


def test_metric_as_text_raises(tmp_path):
    finish = dict(FINISH, finish__design__die__area="29963.6")
    with pytest.raises(run_flow.FlowError, match="die__area"):
        run_flow.figures(write_run(tmp_path, finish=finish))


def test_garbled_metrics_file_raises(tmp_path):
    work = write_run(tmp_path)
    (work / "logs" / run_flow.RUN / "6_report.json").write_text('{"finish__design__die__area": 2996')
    with pytest.raises(run_flow.FlowError, match="cannot read"):
        run_flow.figures(work)
