import math
import re
from types import SimpleNamespace

import gdstk
import pytest

from dartpump import DartpumpError, exact, parasitics, sizes, sizing, spec, stage
from dartpump.devices import Devices
from dartpump.driver import DriverTable
from dartpump.kit import mim_capacitance, mim_density
from dartpump.layout import mim as mim_layout, power_stage
from dartpump.model import Design
from dartpump.parasitics import wire_factor
from dartpump.topology import load

from .conftest import ROOT, START, spec_with_estimates

# A point made by hand from the test case's sizes, apart from the sized design, so that these
# checks hold whatever the sizing picks.
RATIO = 12
TAPER = 8


@pytest.fixture(scope="module")
def sizer(tmp_path_factory):
    # the hand sums take the spec's estimates of the gap and the boosted gates' load
    path = spec_with_estimates(tmp_path_factory.mktemp("spec"))
    return sizing.Sizer(spec.load(path), Devices(), parasitics.load())


def hand_point(sizer, flying=None):
    chosen = sizes.load(START)
    switches = {name: power_stage.plan_switch(name, sizes.switch_width(chosen, name), sizing.SWITCH_LENGTH)
                for name in ("SW_IN", "SW_TOP", "SW_GND", "SW_BOT")}
    flying = chosen["flying.capacitance_pf"] * 1e-12 if flying is None else flying
    point = sizer.point(flying, switches, RATIO, TAPER)
    sizer.evaluate(point)
    return point


@pytest.fixture(scope="module")
def point(sizer):
    return hand_point(sizer)


# HAND SUMS AT ONE CORNER

def swing_by_hand(devices, corner, name, width):
    """Coupling capacitance and swing of a boosted gate at a corner, from the device table."""
    target = 0.55
    typical = devices.gate_charge_um("tt", name, 1.0, target) * width / devices.supply("tt")
    mim = mim_density("ihp-sg13g2", devices.corner(corner)["cap"])[0] / mim_density("ihp-sg13g2", "typ")[0]
    coupling = RATIO * typical * mim
    gate = devices.gate_charge_um(corner, name, 1.0, target) * width / devices.supply(corner)
    return coupling, coupling / (coupling + 1.15 * gate)


def charges_by_hand(devices, corner, point, vout):
    vdd = devices.supply(corner)
    charges = {}
    for name, switch in point.switches.items():
        if name in ("SW_TOP", "SW_BOT"):
            coupling, swing = swing_by_hand(devices, corner, name, switch.width)
            charge = devices.gate_charge_um(corner, name, swing, min(max(vout, 0.4), 0.65)) * switch.width
            charges[name] = 1.15 * charge + devices.mim(corner)[2] * coupling * vdd
        else:
            charges[name] = devices.gate_charge_um(corner, name) * switch.width
    return charges


def chain_by_hand(devices, corner):
    _, self_loading, crowbar = devices.chain(corner, TAPER)
    return (1 + (1 + self_loading) / (TAPER - 1)) * (1 + crowbar)


def test_clock_current_against_hand_sum(sizer, point, capsys):
    # ff_cold at the top of the trim window: every switch gate through its chain, and 4 uA of ring
    devices = sizer.devices
    vout = point.vout["ff_cold"]
    charges = charges_by_hand(devices, "ff_cold", point, vout)
    by_hand = 51e6 * sum(charges.values()) * chain_by_hand(devices, "ff_cold") + 4e-6
    tool = sizer.clock_current("ff_cold", point.switches, RATIO, TAPER, vout, 51e6)
    with capsys.disabled():
        print(f"\nclock current at ff_cold and 51 MHz: tool {tool * 1e6:.2f} uA, by hand {by_hand * 1e6:.2f} uA; "
              + ", ".join(f"{name} {charge * 1e15:.1f} fC" for name, charge in charges.items()))
    assert tool == pytest.approx(by_hand, rel=0.01)
    assert point.current["ff_cold"] == pytest.approx(by_hand, rel=0.01)


def test_efficiency_against_hand_sum(sizer, point):
    # ss_hot at 50 MHz: output power over itself and every loss, with the exact output voltage
    devices = sizer.devices
    table = sizer.parasitics
    vout = point.vout["ss_hot"]
    vin = vdd = devices.supply("ss_hot")
    output = vout * 1e-3
    conduction = (0.5 * vin - vout) * 1e-3
    gate = 50e6 * vdd * sum(charges_by_hand(devices, "ss_hot", point, vout).values())
    flying = point.units * mim_capacitance(point.side, point.side, mim_density("ihp-sg13g2", "bcs"))
    plates = 50e6 * (table["bottom_plate_ratio"] + table["top_plate_ratio"]) * flying * (0.5 * vin) ** 2
    clock = vdd * 4e-6 + (chain_by_hand(devices, "ss_hot") - 1) * gate
    by_hand = output / (output + conduction + gate + plates + clock)
    assert point.efficiency["ss_hot"] == pytest.approx(by_hand, abs=1e-3)


def test_swing_against_hand_at_every_corner(sizer, point):
    for corner in sizer.devices.corners:
        least = min(swing_by_hand(sizer.devices, corner, name, point.switches[name].width)[1]
                    for name in ("SW_TOP", "SW_BOT"))
        assert point.swing[corner] == pytest.approx(least, rel=1e-9)
    assert set(point.swing) == set(point.output_ratio) == set(sizer.devices.corners)


# THE HALVED FLYING CAPACITOR

def halved_by_hand(sizer, point, corner, vout):
    """The halved design built from the device table and the parasitics table at an output voltage."""
    devices = sizer.devices
    table = sizer.parasitics
    resistance = {}
    for name, switch in point.switches.items():
        drive = sizer.swing(corner, name, RATIO) if name in ("SW_TOP", "SW_BOT") else 1.0
        wiring = table["wiring_ohm"][name] * table["switch_width_um"][name] / switch.width
        resistance[name] = (devices.ron_um(corner, name, drive, min(max(vout, 0.4), 0.65)) / switch.width
                            + wiring * wire_factor(devices.corner(corner)["temp"]))
    flying = 0.5 * point.units * mim_capacitance(point.side, point.side,
                                                 mim_density("ihp-sg13g2", devices.corner(corner)["cap"]))
    width, height = mim_layout.array_size(point.units, point.side)
    area = power_stage.plan_output(width, height, 4.0).gate_area
    output = 0.5 * area * devices.output_cap_density(corner, min(max(vout, 0.4), 0.65))
    vdd = devices.supply(corner)
    return Design(topology=load("2:1"), fs=51e6, resistance=resistance, capacitance={"CF": flying},
                  cout=output, vin=vdd, vdd=vdd, iout=1e-3, gap=250e-12,
                  plates={"CT": table["top_plate_ratio"] * flying, "CB": table["bottom_plate_ratio"] * flying})


def report_of(sizer, point):
    return sizing.report(sizing.Result(point=point, sizer=sizer, evaluated=1))


def test_halved_output_against_exact_solver(sizer, point):
    data, _ = report_of(sizer, point)
    for corner, tool in data["report"]["halved"]["vout_by_corner_v"].items():
        solved = exact.solve(halved_by_hand(sizer, point, corner, tool), ripple=False).vout
        assert tool == pytest.approx(solved, abs=1e-4)
        assert tool < point.vout[corner] - 0.02


def test_halved_catch_of_the_hand_point(sizer, point):
    data, text = report_of(sizer, point)
    halved = data["report"]["halved"]
    least = min(halved["vout_by_corner_v"], key=halved["vout_by_corner_v"].get)
    assert halved["corner"] == least
    assert halved["flying_pf"] == pytest.approx(75.0)
    assert halved["caught"] and halved["vout_v"] < 0.50
    assert re.search(rf"least {halved['vout_v']:.4f} V at {least}, caught by", text)


def test_halved_miss_of_a_large_flying_capacitor(sizer):
    large = hand_point(sizer, flying=300e-12)
    data, text = report_of(sizer, large)
    halved = data["report"]["halved"]
    assert not halved["caught"] and halved["vout_v"] > 0.50
    assert "NOT caught" in text


# WORST CORNERS OF THE REPORT

@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_each_figure_from_its_corner(sizer, point, order):
    made = sizing.Point(**{key: getattr(point, key) for key in ("flying", "units", "side", "switches", "ratio",
                                                                  "taper", "coupling", "area")})
    corners = list(sizer.devices.corners)[::order]
    # every least or greatest lies at a corner of its own, not where the others are
    made.vout = dict(list({"tt": 0.551, "ss_hot": 0.5301, "ff_cold": 0.588}.items())[::order])
    made.current = dict(list({"tt": 51.0e-6, "ss_hot": 56.1e-6, "ff_cold": 53.0e-6}.items())[::order])
    made.efficiency = dict(list({"tt": 0.801, "ss_hot": 0.812, "ff_cold": 0.779}.items())[::order])
    made.swing = {corner: 0.95 - 0.001 * i for i, corner in enumerate(corners)}
    made.output_ratio = {corner: 7.0 + 0.1 * i for i, corner in enumerate(corners)}
    _, text = report_of(sizer, made)
    assert "output voltage, exact: 0.5301 V at ss_hot" in text
    assert "clock current: 56.1 uA at ss_hot" in text
    assert "efficiency, exact output: 77.9 % at ff_cold" in text
    assert f"boosted swing: {made.swing[corners[-1]]:.3f} of VDD at {corners[-1]}" in text
    assert f"output capacitor {made.output_ratio[corners[0]]:.2f} times C at {corners[0]} " in text


# AREA

def test_stage_area_is_the_drawn_cell(sizer, point, tmp_path):
    width, height = power_stage.footprint(point.units, point.side, point.switches)
    plan = power_stage.plan(sizes.load(START))
    path = tmp_path / "power_stage.gds"
    power_stage.write(plan, path)
    (x0, y0), (x1, y1) = gdstk.read_gds(str(path)).top_level()[0].bounding_box()
    assert (x1 - x0, y1 - y0) == (pytest.approx(width, abs=1e-6), pytest.approx(height, abs=1e-6))


def test_area_estimate_of_its_parts(sizer, point):
    # the stage, 4000 um2 for what is not drawn yet, and each coupling capacitor in MIM units
    # of at most 5625 um2, each with 0.6 um of Metal5 round it
    width, height = power_stage.footprint(point.units, point.side, point.switches)
    typical = mim_density("ihp-sg13g2", "typ")[0]
    coupling = 0.0
    for value in point.coupling.values():
        area = value / typical
        pieces = math.ceil(area / 5625)
        coupling += pieces * (math.sqrt(area / pieces) + 1.2) ** 2
    assert point.area == pytest.approx(width * height + 4000 + coupling, rel=1e-9)
    assert 2000 < coupling < 4000


def test_area_with_the_drawn_driver(sizer, point):
    # the drawn phase driver, with its two coupling capacitors changed from the drawn ones to the point's
    table = DriverTable()
    drawn = sizing.Sizer(sizer.spec, sizer.devices, sizer.parasitics, table)
    width, height = power_stage.footprint(point.units, point.side, point.switches)
    typical = mim_density("ihp-sg13g2", "typ")[0]

    def units(value):
        area = value / typical
        pieces = math.ceil(area / 5625)
        return pieces * (math.sqrt(area / pieces) + 1.2) ** 2

    ours = sum(units(value) for value in point.coupling.values())
    theirs = sum(units(table.ratio * drawn.gate_capacitance("tt", name, table.sizes["switch_width_um"][name]))
                 for name in ("SW_TOP", "SW_BOT"))
    assert drawn.area(point) == pytest.approx(width * height + 4000 + table.area + ours - theirs, rel=1e-9)
    assert ours != pytest.approx(theirs, rel=1e-3)


# SETTLING

def test_output_voltage_that_does_not_settle_fails(sizer, point, monkeypatch):
    # from 0.40 V the first solution lands near 0.56 V, far from where the lookups were made
    monkeypatch.setattr(stage, "SETTLE_STEPS", 1)
    with pytest.raises(DartpumpError, match="did not settle to 0.1 mV in 1 steps"):
        sizer.stage(point).settle("tt", 0.40, lambda vout: sizer.design("tt", point, vout, 50e6))


def test_output_voltage_settles_within_its_steps(sizer, point):
    design, solution = sizer.stage(point).settle("tt", 0.40, lambda vout: sizer.design("tt", point, vout, 50e6))
    again = exact.solve(sizer.design("tt", point, solution.vout, 50e6), ripple=False)
    assert abs(again.vout - solution.vout) < 1e-4


class Alternating:
    """A design maker whose output lands above a grid point from below it, and below from above."""

    def __init__(self, grid_point, step):
        self.grid_point, self.step = grid_point, step

    def __call__(self, vout):
        return self.grid_point - self.step if vout > self.grid_point else self.grid_point + self.step


@pytest.mark.parametrize("start", [0.40, 0.52])
def test_output_alternating_about_grid_point_takes_lower(sizer, point, monkeypatch, start):
    # each solution is the design itself, so the steps alternate 0.4751 and 0.4749 about 0.475
    monkeypatch.setattr(stage.exact, "solve", lambda design, ripple=False: SimpleNamespace(vout=design))
    design, solution = sizer.stage(point).settle("tt", start, Alternating(0.475, 1e-4))
    assert solution.vout == pytest.approx(0.4749)
    assert design == pytest.approx(0.4749)


def test_output_alternating_without_grid_point_fails(sizer, point, monkeypatch):
    # 0.4801 and 0.4799 hold no grid point between them, so this is no lookup jump
    monkeypatch.setattr(stage.exact, "solve", lambda design, ripple=False: SimpleNamespace(vout=design))
    with pytest.raises(DartpumpError, match="did not settle"):
        sizer.stage(point).settle("tt", 0.40, Alternating(0.48, 1e-4))
