from fractions import Fraction

import pytest

from dartpump import DartpumpError, topology

from .conftest import CASES

TOPOLOGIES = CASES / "topologies"


def test_two_to_one_by_hand():
    # Phase 1: charge q runs VIN, SW_IN, CF, SW_BOT into VOUT. Phase 2: CF gives back q
    # through SW_TOP into VOUT while SW_GND returns it from VSS. 2q = 1, so q = 1/2 everywhere.
    analysis = topology.analyse(topology.load("2:1"))
    assert analysis.ratio == Fraction(1, 2)
    assert analysis.capacitor_charge == {"CF": Fraction(1, 2)}
    assert set(analysis.switch_charge.values()) == {Fraction(1, 2)}
    assert analysis.m == Fraction(1, 4)
    assert analysis.p == 2
    assert analysis.tied_to_output == ["CF"]


def test_three_to_one_by_hand():
    # Phase 1: q runs through SW_IN1, CF1, SW_MID2, CF2 and SW_BOT into VOUT. Phase 2: CF1
    # and CF2 each give back q into VOUT through their own SW_TOP, each fed from VSS through
    # its own SW_GND. 3q = 1, so every capacitor and all seven switches carry 1/3.
    # m = (1/3 + 1/3)^2 = 4/9 and p = 2 * 7 * (1/3)^2 = 14/9.
    analysis = topology.analyse(topology.load("3:1"))
    assert analysis.ratio == Fraction(1, 3)
    assert analysis.capacitor_charge == {"CF1": Fraction(1, 3), "CF2": Fraction(1, 3)}
    assert len(analysis.switch_charge) == 7
    assert set(analysis.switch_charge.values()) == {Fraction(1, 3)}
    assert analysis.m == Fraction(4, 9)
    assert analysis.p == Fraction(14, 9)


def test_phase_voltages_of_two_to_one():
    analysis = topology.analyse(topology.load("2:1"))
    assert analysis.phase_voltage[("CT", 1)] == 1
    assert analysis.phase_voltage[("CB", 1)] == Fraction(1, 2)
    assert analysis.phase_voltage[("CT", 2)] == Fraction(1, 2)
    assert analysis.phase_voltage[("CB", 2)] == 0
    assert analysis.swing("CB") == Fraction(1, 2)


def test_netlist_file_matches_library():
    written = topology.analyse(topology.load(str(TOPOLOGIES / "two_to_one.toml")))
    library = topology.analyse(topology.load("2:1"))
    assert (written.m, written.p, written.ratio) == (library.m, library.p, library.ratio)


@pytest.mark.parametrize("case, message", [
    ("undefined_node.toml", "switch SW_GND connects to undefined node CX"),
    ("floating_capacitor.toml", "capacitor CF floats in phase 2"),
    ("shorted_supply.toml", "phase 1 shorts VIN to VSS through switches"),
    ("third_phase.toml", "phase must be 1 or 2"),
    ("garbled.toml", "garbled.toml:"),
    ("no_such_file.toml", "no such file"),
])
def test_garbled_topology_fails(case, message):
    with pytest.raises(DartpumpError, match=message):
        topology.analyse(topology.load(str(TOPOLOGIES / case)))


def test_unknown_library_name_fails():
    with pytest.raises(DartpumpError, match="unknown topology '5:2'"):
        topology.load("5:2")
