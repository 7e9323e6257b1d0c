"""Loop breaking in schematic and extracted cells."""

import pathlib

import pytest

from kulta import stab

CASES = pathlib.Path(__file__).parent / "cases"
TIA_LOOPS = {name: loop for name, loop in stab.LOOPS.items() if loop[1] == "tia"}


def test_schematic_break_renames_the_named_terminal():
    netlist = (stab.ROOT / "cells" / "tia.sp").read_text()
    text, probes = stab.open_loops(netlist, TIA_LOOPS)
    assert probes["tia_diff"] == [("tia", "coll1p", "tian_tia_diff_0", 1), ("tia", "coll1n", "tian_tia_diff_1", -1)]
    assert "xmc1p load1p VDD tian_tia_diff_0 VSS" in text


def test_extracted_break_opens_every_finger_on_the_probed_net():
    netlist = (CASES / "tia_fingers.spice").read_text()
    text, probes = stab.open_loops(netlist, TIA_LOOPS)
    lines = text.splitlines()
    assert "X52 tian_tia_diff_0 VDD load1p VSS sg13_hv_nmos w=10u l=0.45u" in lines
    assert "X305 load1p VDD tian_tia_diff_0 VSS sg13_hv_nmos w=10u l=0.45u" in lines
    assert "X9 XP tian_tia_offset_0 trimsp trimsp sg13_hv_pmos w=10u l=0.45u" in lines
    assert "X7 trimsp tian_tia_offset_0 XP trimsp sg13_hv_pmos w=10u l=0.45u" in lines
    # The other side's trim device sits on other nets and stays closed
    assert "X11 trimsn trimfilter XN trimsn sg13_hv_pmos w=10u l=0.45u" in lines
    # Parasitic capacitance stays with the driving side
    assert "C1 coll1p VSS 1f" in lines
    assert probes["tia_cmfb"] == [("tia", "sensegate", "tian_tia_cmfb_0", 1)]


def test_a_missing_device_fails():
    netlist = (CASES / "tia_fingers.spice").read_text().replace("X252 cmfbdiode sensegate", "X252 cmfbdiode other")
    with pytest.raises(ValueError, match="tia_cmfb"):
        stab.open_loops(netlist, TIA_LOOPS)


def test_extracted_break_on_an_upper_case_net_opens_every_finger():
    loops = {"probe": ("tia_pm_deg", "tia", [("xmtp", 1, 1)])}
    netlist = (CASES / "tia_fingers.spice").read_text()
    text, probes = stab.open_loops(netlist, loops)
    assert probes["probe"] == [("tia", "XP", "tian_probe_0", 1)]
    assert "X9 tian_probe_0 trimgate trimsp trimsp sg13_hv_pmos w=10u l=0.45u" in text.splitlines()
    assert "X7 trimsp trimgate tian_probe_0 trimsp sg13_hv_pmos w=10u l=0.45u" in text.splitlines()
