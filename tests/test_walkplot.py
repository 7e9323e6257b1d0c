import pytest

from kulta import walkplot


def test_read_curve_skips_amplitudes_without_a_crossing(tmp_path):
    path = tmp_path / "model_walk.csv"
    path.write_text("peak_ua,code,delay_ps\n2,00,8556.0\n40,01,\n600,10,8539.7\n")
    peaks, codes, delays = walkplot.read_curve(path)
    assert peaks == [2.0, 600.0]
    assert codes == ["00", "10"]
    assert delays == [8556.0, 8539.7]


def test_read_curve_refuses_a_missing_or_empty_curve(tmp_path):
    with pytest.raises(SystemExit):
        walkplot.read_curve(tmp_path / "model_walk.csv")
    path = tmp_path / "model_walk.csv"
    path.write_text("peak_ua,code,delay_ps\n2,00,\n")
    with pytest.raises(SystemExit):
        walkplot.read_curve(path)


def test_read_curve_refuses_a_garbled_delay(tmp_path):
    path = tmp_path / "model_walk.csv"
    path.write_text("peak_ua,code,delay_ps\n2,00,late\n")
    with pytest.raises(ValueError):
        walkplot.read_curve(path)
