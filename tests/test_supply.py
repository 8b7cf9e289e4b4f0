import json

import numpy as np
import pytest

from dartpump import DartpumpError, parasitics, supply
from dartpump.devices import Devices
from dartpump.kit import mim_capacitance, mim_density
from dartpump.sizing import Sizer
from dartpump.spec import load

from .conftest import CASES, spec_with_estimates

SUPPLY = CASES / "supply"
NS = 1e-9
UA = 1e-6


# PARTS

@pytest.mark.parametrize("nets, part", [
    (("G_IN", "IN_0", "VDD", "VDD"), "in"),
    (("VDD", "D2", "GND_1", "VDD"), "gnd"),
    (("TOPD", "TOP_1", "VDD", "VDD"), "top"),
    (("TOPB0_M", "EN", "VDD", "VDD"), "topb"),
    (("BOTD", "BOT_0", "VDD", "VDD"), "bot"),
    (("VDD", "EN", "BOTDB", "VDD"), "botb"),
    (("CLKB", "CLK", "VDD", "VDD"), "logic"),
    (("ENB", "EN", "VDD", "VDD"), "rest"),
    (("VDD", "DL1_0", "VDD", "VDD"), "logic"),     # both ends on the rail: the class of its gate
])
def test_part_of(nets, part):
    assert supply.part_of(nets) == part


@pytest.mark.parametrize("nets, key", [
    (("SPARE", "CLK", "VDD", "VDD"), "SPARE"),
    (("VDD", "VDD", "VDD", "VDD"), "VDD"),
])
def test_part_of_unknown_net(nets, key):
    with pytest.raises(DartpumpError, match=f"no part of the phase driver holds a device on net {key}"):
        supply.part_of(nets)


# SENSED NETLIST

def test_sensed_takes_every_terminal_on_vdd():
    text, senses = supply.sensed((SUPPLY / "driver.spice").read_text())
    assert [(sense.source, sense.device, sense.terminal, sense.part) for sense in senses] == [
        ("Vsense0", "X0", "drain", "in"),
        ("Vsense1", "X0", "bulk", "in"),
        ("Vsense2", "X1", "source", "logic"),
        ("Vsense3", "X1", "bulk", "logic"),
        ("Vsense4", "X2", "bulk", "logic"),
        ("Vsense5", "X6", "gate", "rest"),
        ("Vsense6", "X5", "source", "gnd"),
        ("Vsense7", "X5", "bulk", "gnd"),
    ]
    lines = text.splitlines()
    assert "X0 VDD__label1__sense0 d1 in_0 VDD__sense1 sg13_lv_pmos w=1u l=0.13u" in lines
    assert "Vsense0 VDD__label1 VDD__label1__sense0 0" in lines
    assert "Vsense1 VDD VDD__sense1 0" in lines
    assert "X6 enb VDD__label2__sense5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    # the continuation line is joined to its device
    assert "X5 G_GND__x gnd_1 VDD__label2__sense6 VDD__sense7 sg13_lv_pmos w=2.5u l=0.13u" in lines
    assert not any(line.startswith("+") for line in lines)

    # the other lines and the other cell are left as they were
    for line in ("X3 botdb__a EN VSS VSS sg13_lv_nmos w=0.7u l=0.13u", "R0 VDD__label1 VDD 1",
                 "C0 VDD__label1 clkb 1f", "X0 VIN G_IN ct VIN sg13_lv_pmos w=10u l=0.13u"):
        assert line in lines
    assert len([line for line in lines if line.startswith("Vsense")]) == 8


@pytest.mark.parametrize("case, message", [
    ("stage_only.spice", "the netlist has no subcircuit phase_driver"),
    ("no_vdd.spice", "no device of phase_driver has a terminal on VDD"),
    ("short_device.spice", "device X1 is not four nets and a MOS model"),
    ("unknown_net.spice", "no part of the phase driver holds a device on net SPARE"),
])
def test_sensed_refused(case, message):
    with pytest.raises(DartpumpError, match=message):
        supply.sensed((SUPPLY / case).read_text())


# CHARGE

def test_charge_against_hand_trapezoid():
    # 1 uA at both ends of the window by interpolation, 2 uA between 1 and 3 ns:
    # 0.75 + 4 + 0.75 fC
    time = np.array([0.0, 1, 3, 4]) * NS
    current = np.array([0.0, 2, 2, 0]) * UA
    assert supply.charge(time, current, 0.5 * NS, 3.5 * NS) == pytest.approx(5.5e-15, rel=1e-12)
    assert supply.charge(time, current, 0.0, 4 * NS) == pytest.approx(6e-15, rel=1e-12)


@pytest.mark.parametrize("start, end", [
    (-1e-12, 2 * NS),           # starts before the run
    (1 * NS, 4 * NS + 1e-12),   # ends after it
    (2 * NS, 2 * NS),           # empty
    (3 * NS, 2 * NS),           # backwards
])
def test_charge_window_outside_run(start, end):
    time = np.array([0.0, 1, 3, 4]) * NS
    with pytest.raises(DartpumpError, match="is not inside the run"):
        supply.charge(time, np.ones(4) * UA, start, end)


def test_charge_of_garbled_current():
    time = np.array([0.0, 1, 3, 4]) * NS
    with pytest.raises(DartpumpError, match="not a finite number"):
        supply.charge(time, np.array([0.0, np.nan, 1, 1]) * UA, 0.0, 4 * NS)
    with pytest.raises(DartpumpError, match="one value for each time point"):
        supply.charge(time, np.ones(3) * UA, 0.0, 4 * NS)


# BREAKDOWN

def senses():
    return [supply.Sense("Vsense0", "X0", "source", "in"), supply.Sense("Vsense1", "X0", "bulk", "in"),
            supply.Sense("Vsense2", "X1", "source", "logic")]


def test_breakdown_by_hand():
    # 1 and 0.5 uA into the G_IN chain, 2 uA into the logic and 4 uA out of the rail over 2 ns
    time = np.array([0.0, 1, 2]) * NS
    flat = np.ones(3) * UA
    found = supply.breakdown(time, 4 * flat, {"Vsense0": flat, "Vsense1": 0.5 * flat, "Vsense2": 2 * flat},
                             senses(), 0.0, 2 * NS)
    assert set(found) == set(supply.NAMES) | {"coupled"}
    assert found["in"] == pytest.approx(3e-15)
    assert found["logic"] == pytest.approx(4e-15)
    assert found["coupled"] == pytest.approx(1e-15)
    assert sum(found.values()) == pytest.approx(8e-15)
    assert all(found[name] == 0 for name in ("gnd", "top", "topb", "bot", "botb", "rest"))


def test_breakdown_without_sense_current():
    time = np.array([0.0, 1, 2]) * NS
    flat = np.ones(3) * UA
    with pytest.raises(DartpumpError, match="no current of Vsense1"):
        supply.breakdown(time, 4 * flat, {"Vsense0": flat, "Vsense2": flat}, senses(), 0.0, 2 * NS)


# HAND CHECK OF THE DRAWN DRIVER
# The driver table of the build of commit bed49a9 (tools/driver.py), against the sizer's chain
# factor on the device table's gate charge of each switch at its drawn width, the boosted ones
# at their measured swing and with the bottom plate of their coupling capacitor. The logic, the
# complement chains, the rest devices and the coupled charge are taken as measured.

def test_driver_current_against_hand_sum(tmp_path):
    table = json.loads((SUPPLY / "driver.json").read_text())
    corner = "ff_cold"
    entry, sizes = table["corners"][corner], table["sizes"]
    charges = entry["supply"]["charge_fc"]
    fs = 51e6
    devices = Devices()
    vdd = devices.supply(corner)
    sizer = Sizer(load(spec_with_estimates(tmp_path)), devices, parasitics.load())
    factor = sizer.chain_factor(corner, sizes["taper"])
    density = mim_density("ihp-sg13g2", devices.corner(corner)["cap"])
    bottom_plate = devices.mim(corner)[2]

    widths = sizes["switch_width_um"]
    chains = {name: devices.gate_charge_um(corner, name) * widths[name] for name in ("SW_IN", "SW_GND")}
    for name, side in (("SW_TOP", "top"), ("SW_BOT", "bot")):
        coupling = mim_capacitance(sizes["coupling_um"][side], sizes["coupling_um"][side], density)
        gate = devices.gate_charge_um(corner, name, entry["swing"][name], entry["vout_v"]) * widths[name]
        chains[name] = gate + bottom_plate * coupling * vdd
    fixed = sum(charges[part] for part in ("logic", "topb", "botb", "rest", "coupled")) * 1e-15
    hand = fs * (sum(chains.values()) * factor + fixed)
    measured = fs * sum(charges.values()) * 1e-15

    # 67.6 uA measured against 60.9 uA by hand: the hand sum leaves out the wiring and the clamp
    # pairs beside each boosted gate
    assert 60e-6 < measured < 75e-6
    assert measured == pytest.approx(hand, rel=0.25)
