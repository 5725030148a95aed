"""Tests of the routed logic's SPICE netlist and its wire loads."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")
VERILOG = os.path.join(CASES, "small.v")
CELLS = os.path.join(CASES, "cells.spice")
SPEF = os.path.join(CASES, "small.spef")


def convert(spef):
    return logic_netlist.convert(VERILOG, CELLS, "small", spef_path=spef)


def test_spef_totals_by_name():
    totals = logic_netlist.read_spef(SPEF)
    assert sorted(totals) == ["d", "n1", "q[0]"]
    assert totals["n1"] == pytest.approx(2.5e-15)


def test_wire_loads_in_the_subcircuit():
    text, used, _, (wires, farads) = convert(SPEF)
    assert used == {"inv": 3}
    assert "Cw_n1 n1 VSS 2.5000f" in text
    assert "Cw_q_0 q_0 VSS 1.2500f" in text
    assert "Cw_d d VSS 0.7500f" in text
    assert wires == 3
    assert farads == pytest.approx(4.5e-15)
    assert text.index("Cw_n1") < text.index(".ends small")


def test_no_spef_no_wire_loads():
    text, _, _, (wires, _) = convert(None)
    assert wires == 0
    assert "Cw_" not in text


def test_missing_spef_fails(tmp_path):
    with pytest.raises(logic_netlist.NetlistError):
        convert(str(tmp_path / "none.spef"))


def test_garbled_capacitance_fails(tmp_path):
    bad = tmp_path / "bad.spef"
    bad.write_text(open(SPEF).read().replace("*D_NET *5 2.5", "*D_NET *5 lots"))
    with pytest.raises(logic_netlist.NetlistError):
        convert(str(bad))


def test_total_unlike_its_capacitors_fails(tmp_path):
    bad = tmp_path / "bad.spef"
    bad.write_text(open(SPEF).read().replace("*D_NET *5 2.5", "*D_NET *5 3.5"))
    with pytest.raises(logic_netlist.NetlistError):
        convert(str(bad))


def test_net_outside_the_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spef"
    bad.write_text(open(SPEF).read().replace("*5 n1", "*5 n9"))
    with pytest.raises(logic_netlist.NetlistError):
        convert(str(bad))


def test_truncated_spef_fails(tmp_path):
    bad = tmp_path / "bad.spef"
    text = open(SPEF).read()
    bad.write_text(text[:text.rindex("*END")])
    with pytest.raises(logic_netlist.NetlistError):
        convert(str(bad))
