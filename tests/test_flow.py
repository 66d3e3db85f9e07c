"""Figures that the flow command reads from the OpenROAD reports."""

import shutil

import pytest

from imara import flow


def read(cases, name):
    return (cases / name).read_text()


def test_worst_slack_of_each_check(cases):
    slacks = flow.read_corner_slack(read(cases, "flow_slack.rpt"))
    assert flow.worst(slacks, "setup") == (pytest.approx(984.7169), "slow")
    assert flow.worst(slacks, "hold") == (pytest.approx(0.0950), "fast")


def test_worst_slack_with_the_fast_corner_first(cases):
    slacks = flow.read_corner_slack(read(cases, "flow_slack_fast_first.rpt"))
    assert flow.worst(slacks, "setup") == (pytest.approx(-0.0420), "fast")
    assert flow.worst(slacks, "hold") == (pytest.approx(-0.0130), "slow")


def test_missing_corner_is_refused(cases):
    with pytest.raises(flow.FlowError, match="no slack for hold at fast"):
        flow.read_corner_slack(read(cases, "flow_slack_no_fast_hold.rpt"))


def test_corner_without_a_timed_path_is_refused(cases):
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.read_corner_slack(read(cases, "flow_slack_no_path.rpt"))


def test_garbled_line_is_refused(cases):
    with pytest.raises(flow.FlowError, match="line 2 .* cannot be read"):
        flow.read_corner_slack(read(cases, "flow_slack_garbled.rpt"))


def test_repeated_corner_is_refused(cases):
    text = read(cases, "flow_slack.rpt") + "fast hold 0.5000\n"
    with pytest.raises(flow.FlowError, match="hold slack at fast twice"):
        flow.read_corner_slack(text)


def test_violations_of_the_last_pass(cases):
    assert flow.read_route_violations(read(cases, "flow_route.log")) == 0
    assert flow.read_route_violations(read(cases, "flow_route_left.log")) == 3


def test_unfinished_routing_is_refused(cases):
    with pytest.raises(flow.FlowError, match="no completed detailed routing"):
        flow.read_route_violations(read(cases, "flow_route_unfinished.log"))


def work_tree(root, cases, slack="flow_slack.rpt", route="flow_route.log"):
    reports = root / "reports" / flow.STAGE
    logs = root / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(cases / slack, reports / flow.SLACK_REPORT)
    if route:
        shutil.copy(cases / route, logs / flow.ROUTE_LOG)
    return root


def test_figures_name_their_reports(cases, tmp_path):
    notes, values = flow.figures(work_tree(tmp_path, cases, slack="flow_slack_fast_first.rpt"))
    assert values == {"setup_slack_ns": pytest.approx(-0.042), "hold_slack_ns": pytest.approx(-0.013), "route_violations": 0}
    assert notes[0].startswith("setup slack from ") and notes[0].endswith("worst at fast")
    assert flow.SLACK_REPORT in notes[1] and notes[1].endswith("worst at slow")
    assert flow.ROUTE_LOG in notes[2]
    assert not any(" = " in note for note in notes)


@pytest.mark.parametrize("missing", ["slack", "route"])
def test_missing_report_is_refused(cases, tmp_path, missing):
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.figures(work_tree(tmp_path, cases, **{missing: None}))
