"""The README's results table."""

from kulta import report


def test_table_keeps_the_worst_sample_and_reads_statistic_rows():
    values = [
        {"row": "walk_mismatch", "where": "tt sample 1", "value": "7.8"},
        {"row": "walk_mismatch", "where": "tt sample 2", "value": "22.6"},
        {"row": "tia_offset", "where": "tt, sigma of 20 samples", "value": "1.09"},
        {"row": "transimpedance", "where": "ss_hot", "value": "25.6"},
    ]
    lines = report.table(values, "signoff run signoff/kulta.toml", "2026-12-20").splitlines()
    assert any(line.startswith("| walk_mismatch |") and "| 22.6 |" in line for line in lines)
    assert any(line.startswith("| tia_offset |") and "| 1.09 |" in line for line in lines)
    assert any(line.startswith("| transimpedance |") and line.endswith("|  | 25.6 |  |  |") for line in lines)


def test_worst_follows_the_limit():
    records = [{"value": "20.9"}, {"value": "25.6"}]
    assert report.worst({"min": 20}, records)["value"] == "20.9"
    assert report.worst({"max": 35}, records)["value"] == "25.6"
