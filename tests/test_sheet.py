"""Datasheet tables and curves from a signoff run."""

import pathlib
import shutil

import numpy as np
import pytest

from kulta import report, sheet

CASES = pathlib.Path(__file__).parent / "cases"
TRANSIMPEDANCE = {"name": "transimpedance", "figure": "ac.zt_kohm", "min": 20, "unit": "kOhm"}
DELAY_STEP = {"name": "delay_step", "figure": "gainstep.delay_step_ps", "max": 10}
POWER = {"name": "power", "figure": "power.power_mw", "max": 60, "corners": ["tt"]}
WALK_MISMATCH = {"name": "walk_mismatch", "figure": "walk_gain1.walk_ps", "max": 35, "samples": 10, "corners": ["tt"]}
INPUT_BIAS = {"name": "input_bias", "figure": "headroom.input_bias_ua", "min": 600}
DELAY_SIGMA = {"name": "delay_sigma", "figure": "mc.delay_ps", "max": 5, "statistic": "sigma"}
JITTER = {"name": "jitter", "figure": "jitter.sigma_ps", "max": 30, "stretch": True,
          "about": "single-shot jitter, an estimate from .noise and slope"}


@pytest.fixture
def found():
    print("reading the known values case")
    return report.by_corner(sheet.read_values(CASES / "sheet_values.csv"))


def test_spread_takes_min_typ_max_over_corners(found):
    assert sheet.spread(TRANSIMPEDANCE, found) == ("20.9", "23.3", "25.7")
    assert sheet.spread(DELAY_SIGMA, found)[1] == "3.87"


def test_spread_names_missing_corners_and_single_corner_rows(found):
    low, typical, high = sheet.spread(DELAY_STEP, found)
    assert (low, typical, high) == ("1.9 (missing at ss_cold)", "2.8", "4.8 (missing at ss_cold)")
    assert sheet.spread(POWER, found) == ("tt only", "35.1", "tt only")


def test_corner_cell_holds_the_worst_sample(found):
    # samples 7.8, 22.6, 13.9 under a maximum: the largest
    assert sheet.corner_cells(WALK_MISMATCH, found) == ["22.6", "not judged", "not judged", "not judged"]
    # 1508 at tt and 1279 at ss_cold under a minimum, each its own corner
    assert sheet.corner_cells(INPUT_BIAS, found) == ["1508", "missing", "1279", "missing"]


def test_worst_sample_in_both_orders():
    records = [{"where": "tt sample 1", "value": "22.6"}, {"where": "tt sample 2", "value": "7.8"}]
    for order in (records, records[::-1]):
        found = report.by_corner([dict(record, row="walk_mismatch") for record in order])
        assert sheet.corner_figures(WALK_MISMATCH, found) == {"tt": 22.6}
        found = report.by_corner([dict(record, row="input_bias") for record in order])
        assert sheet.corner_figures(INPUT_BIAS, found) == {"tt": 7.8}


def test_status_follows_signoff_and_the_pending_reason():
    items, stretch = sheet.read_verdicts(CASES / "sheet_report.json")
    assert sheet.status(TRANSIMPEDANCE, items, stretch) == "met"
    assert sheet.status(DELAY_SIGMA, items, stretch) == "unmet"
    assert sheet.status({"name": "startup"}, items, stretch) == "unmet"
    assert sheet.status(JITTER, items, stretch) == "met (stretch)"
    assert sheet.status({"name": "gain_ratio_4", "stretch": True}, items, stretch) == "reported"
    with pytest.raises(ValueError, match="no verdict"):
        sheet.status(POWER, items, stretch)
    with pytest.raises(ValueError, match="stretch row"):
        sheet.status({"name": "gain_ratio_16", "stretch": True}, items, stretch)


def test_results_list_unmet_rows_with_reason(found):
    items, stretch = sheet.read_verdicts(CASES / "sheet_report.json")
    lines = sheet.results_section("the test run", [TRANSIMPEDANCE, DELAY_SIGMA], [], found, items, stretch, ["quad", "tia"])
    text = "\n".join(lines)
    assert "- delay_sigma: 5.66 ps (at most 5)" in text
    assert "best 5.19 ps at ss_hot." in text
    assert "transimpedance:" not in text.split("Unmet rows")[1].split("Row definitions")[0]


def test_source_marks_extraction_model_and_estimate():
    assert sheet.source(TRANSIMPEDANCE, ["quad", "tia"]) == "extracted core"
    assert sheet.source(TRANSIMPEDANCE, []) == "schematic"
    assert sheet.source(TRANSIMPEDANCE, ["quad"]) == "extracted quad"
    assert sheet.source(JITTER, ["quad", "tia"]) == "extracted core, estimate"
    assert sheet.source({"figure": "model.walk_error_ps"}, ["quad", "tia"]) == "model"


def test_extracted_cells_from_the_netlists(tmp_path):
    for name in ("quad.spice", "tia.spice", "bias.schematic.spice"):
        (tmp_path / name).write_text("* netlist\n")
    assert sheet.extracted_cells(tmp_path) == ["quad", "tia"]
    with pytest.raises(FileNotFoundError):
        sheet.extracted_cells(tmp_path / "none")


def test_values_missing_file_column_or_number_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        sheet.read_values(tmp_path / "values.csv")
    text = (CASES / "sheet_values.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text(text.replace("row,where,value", "row,where,figure"))
    with pytest.raises(ValueError, match="no column value"):
        sheet.read_values(path)
    path.write_text(text.replace("23.3", "23.3.1"))
    with pytest.raises(ValueError, match="line 2"):
        sheet.read_values(path)
    path.write_text(text.replace("ss_hot,25.7", "hot,25.7"))
    with pytest.raises(ValueError, match="unknown corner"):
        sheet.read_values(path)


def test_report_without_spec_check_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sheet.read_verdicts(tmp_path / "report.json")
    path = tmp_path / "report.json"
    path.write_text('{"checks": {}}')
    with pytest.raises(ValueError):
        sheet.read_verdicts(path)


def test_model_walk_is_optional_but_checked(tmp_path):
    assert sheet.read_model_walk(tmp_path / "walk_model.csv") is None
    path = tmp_path / "walk_model.csv"
    path.write_text("amplitude_ua,walk_ps\n600,-12.5\n2,3.0\n")
    amplitudes, walk = sheet.read_model_walk(path)
    assert list(amplitudes) == [2, 600] and list(walk) == [3.0, -12.5]
    path.write_text("amplitude,walk_ps\n2,3.0\n")
    with pytest.raises(ValueError, match="amplitude_ua"):
        sheet.read_model_walk(path)
    path.write_text("amplitude_ua,walk_ps\n2,fast\n")
    with pytest.raises(ValueError):
        sheet.read_model_walk(path)


def test_centred_gives_the_half_spread_with_its_sign():
    assert np.allclose(sheet.centred([8.0, 8.5, 9.0]), [-0.5, 0.0, 0.5])
    assert np.allclose(sheet.centred([9.0, 8.0]), [0.5, -0.5])


def write_step(path, crossing):
    """A raw file whose OUTP - OUTN rises through zero at the given time."""
    time = np.linspace(0, 12e-9, 121)
    difference = (time - crossing) * 1e8
    header = ("Title: step\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 3\nNo. Points: 121\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\n\t2\tv(outn)\tvoltage\nBinary:\n")
    data = np.column_stack([time, difference / 2, -difference / 2]).astype("<f8")
    path.write_bytes(header.encode() + data.tobytes())


def test_delays_by_code_reads_each_corner_and_lists_missing(tmp_path):
    folder = tmp_path / "spec" / "gainstep" / "tt"
    folder.mkdir(parents=True)
    write_step(folder / "step_00.raw", 9.55e-9)
    write_step(folder / "step_10.raw", 9.50e-9)
    missing = []
    delays = sheet.delays_by_code(tmp_path, missing)
    # the echo starts at 1 ns
    assert delays["tt"]["00"] == pytest.approx(8.55e-9, abs=2e-12)
    assert delays["tt"]["10"] == pytest.approx(8.50e-9, abs=2e-12)
    assert "01" not in delays["tt"]
    assert any("code 01 at tt" in item for item in missing)
    assert sum("ss_hot" in item for item in missing) == 3


def test_rewrite_replaces_between_markers_and_needs_them():
    text = f"head\n{sheet.start_marker('results')}\nold\n{sheet.end_marker('results')}\ntail\n"
    new = sheet.rewrite(text, "results", ["new"])
    assert "old" not in new and "new" in new and new.startswith("head") and new.endswith("tail\n")
    with pytest.raises(ValueError, match="markers"):
        sheet.rewrite("head\n", "results", ["new"])


def test_escape_keeps_inner_underscores():
    assert sheet.escape("ss_hot") == "ss_hot"
    assert sheet.escape("run_ *x*") == "run\\_ \\*x\\*"


def test_main_fails_without_report_or_curve_data(tmp_path, monkeypatch):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "sheet_values.csv", run / "spec" / "values.csv")
    (run / "netlists").mkdir()
    (run / "netlists" / "quad.spice").write_text("* netlist\n")
    monkeypatch.setattr("sys.argv", ["sheet", "--run", str(run), "--sheet", str(tmp_path / "sheet.rst"),
                                     "--plots", str(tmp_path), "--walk-model", str(tmp_path / "none.csv")])
    print("running without report.json")
    with pytest.raises(FileNotFoundError, match="report"):
        sheet.main()
    shutil.copy(CASES / "sheet_report.json", run / "report.json")
    print("running without any raw file")
    with pytest.raises(SystemExit, match="no data at all"):
        sheet.main()
    assert not list(tmp_path.glob("*.png"))


def test_model_walk_is_read_from_the_runs_model_bench(tmp_path):
    assert sheet.model_walk_from_run(tmp_path) is None
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_walk.csv").write_text("peak_ua,code,delay_ps\n20,00,8010\n2,00,8030\n600,10,8000\n300,10,\n")
    amplitudes, walk = sheet.model_walk_from_run(tmp_path)
    assert list(amplitudes) == [2, 20, 600]
    assert list(walk) == pytest.approx([15, -5, -15])
