import re

import pytest

from dartpump import cli, netlist, sizes, spice
from dartpump.devices import Devices
from dartpump.layout import inspect, power_stage

from .conftest import CASES, START, need


@pytest.fixture(scope="module")
def plan():
    return power_stage.plan(sizes.load(START))


def test_flying_capacitor_by_hand(plan):
    # 1.5 fF/um2 * 74.48 um * 74.48 um + 0.04 fF/um * 4 * 74.48 um = 8.3210 pF + 0.0119 pF per unit
    assert plan.units == 18
    assert plan.unit_side == pytest.approx(74.48)
    assert plan.unit_capacitance == pytest.approx(8.3329e-12, rel=1e-4)
    assert plan.flying_capacitance == pytest.approx(150e-12, rel=1e-3)


def test_switch_fingers(plan):
    fingers = {name: (switch.fingers, switch.finger_width) for name, switch in plan.switches.items()}
    assert fingers == {"SW_IN": (24, 5.0), "SW_TOP": (12, 5.0), "SW_BOT": (24, 5.0), "SW_GND": (12, 5.0)}


def test_output_capacitor_priced_at_the_output_floor(plan):
    devices = Devices()
    chosen = sizes.load(START)
    assert chosen["output.minimum_v"] == 0.50
    assert plan.output.density == min(devices.output_cap_density(c, 0.50) for c in devices.corners)
    chosen["output.minimum_v"] = 0.45
    lower = power_stage.plan(chosen)
    assert lower.output.density == min(devices.output_cap_density(c, 0.45) for c in devices.corners)
    assert lower.output.density != plan.output.density


def test_no_lower_metal_under_mim(built):
    _, layout = built
    assert inspect.shapes_under(layout) == []


def test_every_junction_has_two_vias(built):
    _, layout = built
    assert inspect.single_cuts(layout) == []


def test_schematic_devices(built):
    schematic, _ = built
    text = schematic.read_text()
    assert re.search(r"^XSW_IN CT G_IN VIN VIN sg13_lv_pmos w=120u l=0.13u ng=24$", text, re.M)
    assert re.search(r"^XSW_TOP CT G_TOP VOUT VSS sg13_lv_nmos w=60u l=0.13u ng=12$", text, re.M)
    assert re.search(r"^XSW_BOT CB G_BOT VOUT VOUT sg13_lv_pmos w=120u l=0.13u ng=24$", text, re.M)
    assert re.search(r"^XSW_GND CB G_GND VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12$", text, re.M)
    assert len(re.findall(r"^XCF\d+ CT CB cap_cmim", text, re.M)) == 18
    assert not re.search(r"\bm\s*=", text)


def test_output_capacitor_by_simulation(built, plan, capsys):
    need("ngspice")
    schematic, _ = built
    line = next(line for line in schematic.read_text().splitlines() if line.startswith("XCOUT"))
    deck = "\n".join([
        "* output capacitor at ss_hot",
        ".lib cornerMOSlv.lib mos_ss",
        ".temp 125",
        "Vout vout 0 dc 0.55 ac 1",
        line.replace("XCOUT VSS VOUT VSS VSS", "XCOUT 0 vout 0 0"),
        ".control",
        "ac lin 1 1meg 1meg",
        "let cout = -imag(i(Vout)) / (2 * pi * 1e6)",
        "print cout",
        ".endc",
        ".end",
    ])
    simulated = spice.run(deck)["cout"]
    with capsys.disabled():
        print(f"\noutput capacitor at ss_hot and 0.55 V: {simulated * 1e12:.1f} pF, "
              f"{simulated / plan.flying_capacitance:.2f} times the flying capacitance")
    assert simulated == pytest.approx(plan.output.capacitance, rel=0.05)
    assert simulated >= plan.output.capacitance
    assert simulated / plan.flying_capacitance >= 5.0


# GARBLED SIZES

def run_case(name, tmp_path, capsys):
    out = tmp_path / "out"
    codes = [cli.main([command, "--sizes", str(CASES / name), "--out", str(out)])
             for command in ("netlist", "layout")]
    error = capsys.readouterr().err
    return codes, error, out


@pytest.mark.parametrize("case, message", [
    ("negative_width.toml", "switches.sw_top_width_um must be above 0.0"),
    ("short_finger.toml", "SW_GND finger of 1.34 um is under the switch minimum of 1.35 um"),
    ("mim_too_large.toml", "over MIM.g (5625 um2)"),
    ("nokit.toml", "unknown kit 'nokit'"),
    ("fractional_units.toml", "flying.units must be an integer"),
    ("missing_width.toml", "missing key switches.sw_bot_width_um"),
    ("unknown_key.toml", "unknown key output.colour"),
    ("text_length.toml", "switches.length_um must be a finite number"),
    ("ratio_nan.toml", "output.ratio_min must be a finite number, got nan"),
    ("width_inf.toml", "switches.sw_in_width_um must be a finite number, got inf"),
    ("minimum_inf.toml", "output.minimum_v must be a finite number, got inf"),
    ("missing_minimum.toml", "missing key output.minimum_v"),
    ("garbled.toml", "garbled.toml:"),
    ("ratio_too_high.toml", "under the required 6.25"),
    ("no_such_file.toml", "no such file"),
])
def test_garbled_sizes_fail(case, message, tmp_path, capsys):
    codes, error, out = run_case(case, tmp_path, capsys)
    assert codes == [1, 1]
    assert message in error
    assert len(error.strip().splitlines()) == 2
    assert not out.exists()


@pytest.mark.parametrize("case", ["shortest_finger.toml", "mim_largest.toml"])
def test_sizes_at_the_limit_pass(case, tmp_path, capsys):
    codes, error, out = run_case(case, tmp_path, capsys)
    assert codes == [0, 0], error
    assert (out / "power_stage.gds").is_file()


def test_template_without_value(tmp_path):
    (tmp_path / "power_stage.spice").write_text(".subckt power_stage A\nR1 A 0 ${missing}\n.ends\n")
    with pytest.raises(Exception, match="no value for missing"):
        netlist.render("power_stage", {}, templates=tmp_path)
