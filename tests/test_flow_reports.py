import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_reports  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return str(CASES / name)


def test_known_answer_from_the_case_reports():
    values, parts = flow_reports.figures(
        case("flow_corner_slack.rpt"), case("flow_route.json"), case("flow_drc.lyrdb")
    )
    assert values["setup_slack_ns"] == pytest.approx(9.4312)
    assert values["hold_slack_ns"] == pytest.approx(0.1287)
    assert parts == {"route": 2, "antenna": 1, "drc": 3}
    assert values["violations"] == 6


def test_worst_slack_in_either_corner_order():
    slow_worse = "slow setup 1.5\nslow hold 0.4\nfast setup 2.5\nfast hold 0.2\n"
    fast_worse = "fast setup 1.5\nfast hold 0.4\nslow setup 2.5\nslow hold 0.2\n"
    for text, setup, hold in ((slow_worse, 1.5, 0.2), (fast_worse, 1.5, 0.2)):
        slack = flow_reports.read_corner_slack(text)
        assert flow_reports.worst_slack(slack, "setup") == setup
        assert flow_reports.worst_slack(slack, "hold") == hold
    # a negative slack must win over a positive one from either corner
    slack = flow_reports.read_corner_slack("slow setup -0.3\nslow hold 0.1\nfast setup 4\nfast hold 0.2\n")
    assert flow_reports.worst_slack(slack, "setup") == -0.3
    slack = flow_reports.read_corner_slack("slow setup 4\nslow hold 0.1\nfast setup -0.3\nfast hold 0.2\n")
    assert flow_reports.worst_slack(slack, "setup") == -0.3


@pytest.mark.parametrize(
    "text",
    [
        "",
        "slow setup 1.5\nslow hold 0.4\nfast setup 2.5\n",
        "slow setup 1.5\nslow hold 0.4\nfast setup 2.5\nfast hold INF\n",
        "slow setup 1.5\nslow hold 0.4\nfast setup 2.5\nfast hold 1e+30\n",
        "slow setup 1.5\nslow hold 0.4\nfast setup 2.5\nfast hold 0.2\nworst slack -3\n",
        "slow setup 1.5\nslow setup 2.0\nslow hold 0.4\nfast setup 2.5\nfast hold 0.2\n",
    ],
)
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.read_corner_slack(text)


@pytest.mark.parametrize(
    "text",
    ["", "{", '{"detailedroute__route__wirelength": 120}', '{"detailedroute__route__drc_errors": "none"}',
     '{"detailedroute__route__drc_errors": -1}'],
)
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.read_metric_count(text, "detailedroute__route__drc_errors")


def test_missing_or_garbled_drc_database_fails():
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.read_drc_count("")
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.read_drc_count("<report-database><items><item>")
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.read_drc_count("<other/>")


def test_missing_file_fails_and_prints_no_figure(capsys):
    status = flow_reports.main(
        ["flow_reports.py", case("flow_corner_slack.rpt"), case("absent.json"), case("flow_drc.lyrdb")]
    )
    assert status == 1
    assert "=" not in capsys.readouterr().out


def test_printed_figures(capsys):
    status = flow_reports.main(
        ["flow_reports.py", case("flow_corner_slack.rpt"), case("flow_route.json"), case("flow_drc.lyrdb")]
    )
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 9.431" in lines
    assert "hold_slack_ns = 0.129" in lines
    assert "violations = 6" in lines


def test_clean_drc_database_counts_nothing():
    text = "<report-database><categories/><items>\n</items></report-database>"
    assert flow_reports.read_drc_count(text) == 0
