"""tools/netlist_match.py on small DACs written for it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlist_match  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist_match"


def text(name):
    return (CASES / name).read_text()


def test_unit_cell_and_swapped_drain_match_the_flat_drawing():
    same, report = netlist_match.compare(text("flat.spice"), text("unit.spice"), "dac")
    assert same, report


def test_a_miswired_gate_is_found():
    same, report = netlist_match.compare(text("flat.spice"), text("miswired.spice"), "dac")
    assert not same and report


def test_an_unknown_subcircuit_is_an_error():
    broken = text("unit.spice").replace("xbit1 out b1 bias vss dac_unit2", "xbit1 out b1 bias vss dac_unit3")
    try:
        netlist_match.compare(text("flat.spice"), broken, "dac")
    except netlist_match.NetlistError:
        return
    raise AssertionError("an instance of an undefined cell was compared")


def test_a_fin_count_parameter_is_read_through_its_instance():
    same, report = netlist_match.compare(text("flat_nocap.spice"), text("param.spice"), "dac")
    assert same, report
