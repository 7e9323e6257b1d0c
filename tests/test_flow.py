import pytest

from kulta import flow

SLACK = """worst slack max 6.5981
worst slack min 0.4805
Startpoint: rst_n (input port clocked by clk)
"""

DRC = """violation type: Short
    srcs: net12 net40
    bbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2
  violation type: Metal3 spacing
    srcs: net7
    bbox = ( 61.0, 20.2 ) - ( 61.2, 20.4 ) on Layer Metal3
"""


def test_drc_report_counts_each_violation():
    print("counting a DRC report of two violations")
    assert flow.drc_count(DRC) == 2
    assert flow.drc_count("") == 0


def test_drc_report_with_an_unknown_line_fails():
    print("reading a DRC report with a line that is not a violation")
    with pytest.raises(SystemExit, match="unparsed"):
        flow.drc_count(DRC + "route aborted\n")


def test_slack_takes_setup_and_hold_in_both_orders():
    print("reading a hold-limited and a setup-limited corner")
    assert flow.corner_slack(SLACK) == (6.5981, 0.4805, 0.4805)
    swapped = "worst slack max -0.25\nworst slack min 0.4805\n"
    assert flow.corner_slack(swapped) == (-0.25, 0.4805, -0.25)


def test_slack_report_without_hold_fails():
    print("reading a timing report that lacks the hold slack")
    with pytest.raises(SystemExit, match="min"):
        flow.corner_slack("worst slack max 6.5981\n")


def test_slack_report_garbled_or_twice_fails():
    print("reading a garbled slack and a repeated one")
    with pytest.raises(SystemExit, match="unparsed"):
        flow.corner_slack("worst slack max INF0\nworst slack min 0.1\n")
    with pytest.raises(SystemExit, match="two lines"):
        flow.corner_slack(SLACK + "worst slack min 0.3\n")


def test_metric_must_be_a_present_count():
    print("reading flow metrics that are missing, negative or text")
    metrics = {"a": 3, "b": -1, "c": "none", "d": 2.5}
    assert flow.metric(metrics, "a") == 3
    for key in ("b", "c", "d", "e"):
        with pytest.raises(SystemExit):
            flow.metric(metrics, key)
