"""Tests of the wiring-capacitance report."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import parasitics  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "extracted_small.spice")


def test_totals_and_couplings():
    lines = parasitics.summary(parasitics.read_capacitors(CASE, "fine_array"), ["SP"])
    assert lines[0] == "wiring capacitance: 6.5 fF in 3 capacitors"
    assert lines[1] == "SP: 3.5 fF (VSS 2.0, VOP 1.5)"


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        parasitics.read_capacitors(CASE, "nocell")


def test_net_without_capacitor_fails():
    with pytest.raises(ValueError):
        parasitics.summary(parasitics.read_capacitors(CASE, "fine_array"), ["VCM"])


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt fine_array A B\nCw0 A B lots\n.ends fine_array\n")
    with pytest.raises(ValueError):
        parasitics.read_capacitors(str(bad), "fine_array")
