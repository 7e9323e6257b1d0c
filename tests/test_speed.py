import pytest

from kulta import speed

LOG = """Total iterations = 2103
Transient timepoints = 221
Accepted timepoints = 200
Rejected timepoints = 21
Total analysis time (seconds) = 20.0672
Transient analysis time = 7.30857
"""


def test_report_splits_operating_point_from_transient():
    print("reading a resource report of 20.07 s with a 7.31 s transient")
    text = speed.report(LOG)
    assert "20.1 s on one thread" in text
    assert "operating point 12.8 s" in text
    assert "transient 7.3 s" in text
    assert "221 time points, 21 rejected" in text


def test_report_takes_the_last_analysis():
    print("reading two resource reports, the later one counts")
    text = speed.report(LOG.replace("20.0672", "3.0") + LOG)
    assert "20.1 s on one thread" in text


def test_report_without_transient_time_fails():
    print("reading a resource report that lacks the transient time")
    with pytest.raises(SystemExit, match="transient"):
        speed.report(LOG.replace("Transient analysis time", "AC analysis time"))
