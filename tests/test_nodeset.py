"""Nodesets from a written operating point (kulta/nodeset.py)."""
import pathlib

import pytest

from kulta import nodeset

CASE = pathlib.Path(__file__).parent / "cases" / "operating_point.ic"


def test_keeps_stable_nodes_only():
    kept = dict(nodeset.nodesets(CASE.read_text().splitlines()))
    assert kept == {"xk.xbias.core_gate": 1.42859, "xk.xtia.coll1p": 1.85, "xk.vdum": 0.7, "vdd": 2.5}


def test_written_as_nodesets(tmp_path):
    out = tmp_path / "tt.inc"
    nodeset.write(nodeset.nodesets(CASE.read_text().splitlines()), "tt", out)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* Nodesets at tt")
    assert ".nodeset v(xk.xtia.coll1p)=1.85" in lines
    assert len(lines) == 5


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        nodeset.nodesets([".ic v(xk.a) = 1", ".ic v(xk.b) 0.5"])


def test_nothing_stable_fails():
    with pytest.raises(ValueError):
        nodeset.nodesets([".ic v(xk.xq.t) = 0"])
