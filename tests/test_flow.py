import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402

SDC = "create_clock -name clk -period 1000\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def work_tree(tmp_path, slack="corner_slack.rpt", drc="route_drc.rpt", errors=3, antenna=1, sdc=SDC):
    logs = tmp_path / "logs" / run.STAGE
    reports = tmp_path / "reports" / run.STAGE
    results = tmp_path / "results" / run.STAGE
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    metrics = {"detailedroute__route__drc_errors": errors,
               "detailedroute__antenna__violating__nets": antenna}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    if slack:
        shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    (results / "6_final.sdc").write_text(sdc)
    return tmp_path


# worst setup is at slow and worst hold at fast, then the other way round
@pytest.mark.parametrize("case, setup, hold", [
    ("corner_slack.rpt", 293.104, 0.1735),
    ("corner_slack_swapped.rpt", 293.104, 0.1735),
])
def test_worst_of_both_corners(case, setup, hold):
    slack = run.corner_slack((CASES / case).read_text())
    assert run.worst(slack, "setup") == pytest.approx(setup)
    assert run.worst(slack, "hold") == pytest.approx(hold)


def test_corners_kept_apart():
    slack = run.corner_slack((CASES / "corner_slack.rpt").read_text())
    assert slack[("slow", "hold")] == pytest.approx(0.4264)
    assert slack[("fast", "setup")] == pytest.approx(294.27)


def test_negative_slack_kept():
    slack = run.corner_slack("slow setup -1.5\nslow hold 0.2\nfast setup 3\nfast hold -0.25\n")
    assert run.worst(slack, "setup") == pytest.approx(-1.5)
    assert run.worst(slack, "hold") == pytest.approx(-0.25)


@pytest.mark.parametrize("text", [
    (CASES / "corner_slack_missing.rpt").read_text(),
    (CASES / "corner_slack_garbled.rpt").read_text(),
    "",
    "slow setup 1\nslow setup 2\nslow hold 1\nfast setup 1\nfast hold 1\n",
    "slow setup nan\nslow hold 1\nfast setup 1\nfast hold 1\n",
    "slow setup 1e30\nslow hold 1\nfast setup 1\nfast hold 1\n",
])
def test_bad_corner_report_fails(text):
    with pytest.raises(run.FlowError):
        run.corner_slack(text)


def test_drc_count():
    assert run.count_drc(CASES / "route_drc.rpt") == 3


def test_figures(tmp_path):
    values = run.figures(work_tree(tmp_path))
    assert values["drc_errors"] == 3
    assert values["antenna_nets"] == 1
    assert values["violations"] == 4
    assert values["setup_slack_ns"] == pytest.approx(293.104)
    assert values["hold_slack_ns"] == pytest.approx(0.1735)


def test_clean_route(tmp_path):
    work = work_tree(tmp_path, drc=None, errors=0, antenna=0)
    (work / "reports" / run.STAGE / "5_route_drc.rpt").write_text("")
    assert run.figures(work)["violations"] == 0


@pytest.mark.parametrize("change", [
    {"slack": None},
    {"drc": None},
    {"errors": 2},
    {"errors": "3"},
    {"sdc": "create_clock -name clk -period 1000\n"},
    {"sdc": SDC.replace("1.0500", "1.0000")},
])
def test_missing_or_inconsistent_report_fails(tmp_path, change):
    with pytest.raises(run.FlowError):
        run.figures(work_tree(tmp_path, **change))


def test_missing_metric_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "logs" / run.STAGE / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 3}')
    with pytest.raises(run.FlowError):
        run.figures(work)


def test_garbled_metrics_fail(tmp_path):
    work = work_tree(tmp_path)
    (work / "logs" / run.STAGE / "5_2_route.json").write_text("{detailedroute")
    with pytest.raises(run.FlowError):
        run.figures(work)


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert run.main() == 1
