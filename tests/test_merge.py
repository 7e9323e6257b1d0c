"""Merging the parallel MOS fingers of an extracted netlist (kulta/merge.py)."""
import pathlib

import pytest

from kulta import merge

CASE = pathlib.Path(__file__).parent / "cases" / "tia_merge.spice"


def merged_lines():
    lines, before, after = merge.merge(CASE.read_text().splitlines(True))
    return lines, before, after


def device(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_counts():
    _, before, after = merged_lines()
    assert before == 7
    # X0-X2 merge; X3-X4 merge; X5 has another length; X6 stands alone
    assert after == 4


def test_fingers_summed_by_net():
    lines, _, _ = merged_lines()
    p = params(device(lines, "X0"))
    assert p["ng"] == "3"
    assert float(p["w"]) == pytest.approx(30e-6)
    # drain A: 1.9p (X0 ad) + 1.9p (X1 as) + 1.9p (X2 ad)
    assert float(p["ad"]) == pytest.approx(5.7e-12)
    # source VDD: 3.4p + 1.9p + 1.9p
    assert float(p["as"]) == pytest.approx(7.2e-12)
    assert float(p["ps"]) == pytest.approx((20.68 + 10.38 + 10.38) * 1e-6)
    assert p["pre_layout"] == "0"


def test_other_length_kept_apart():
    lines, _, _ = merged_lines()
    assert params(device(lines, "X3"))["ng"] == "2"
    assert params(device(lines, "X5"))["ng"] == "1"


def test_passives_unchanged():
    lines, _, _ = merged_lines()
    text = "\n".join(lines)
    for kept in ("X7 A B VSS rppd l=10u w=2u", "C0 A VSS 1.5e-15", "C1 A B 2e-16", ".ends cell"):
        assert kept in text
    assert not any(line.split()[0] in ("X1", "X2", "X4") for line in lines if line.strip())


def test_finger_with_ng_refused():
    with pytest.raises(ValueError):
        merge.merge(["X0 A G S B sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u ng=2\n"])
