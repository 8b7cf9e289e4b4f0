import importlib.util
import json
import math
import os
import re
import subprocess
import sys

import pytest

from dartpump import DartpumpError, parasitics, sizes
from dartpump.devices import Devices
from dartpump.kit import kit_root, mim_capacitance, mim_density
from dartpump.layout import mim, mos, power_stage, rules
from dartpump.parasitics import Network
from dartpump.sizing import SWITCH_LENGTH
from dartpump.spec import load as load_spec

from .conftest import CASES, ROOT

NETLISTS = CASES / "parasitics"
TOOL = ROOT / "tools" / "parasitics.py"
KEYS = {"generated_by", "sizes", "corner", "ron_um", "switch_width_um", "switch_ohm", "wiring_ohm", "wiring_pct",
        "flying_f", "bottom_plate_f", "top_plate_f", "bottom_plate_ratio", "top_plate_ratio", "output_gate_ohm",
        "output_devices"}


@pytest.fixture(scope="module")
def tool():
    spec = importlib.util.spec_from_file_location("parasitics_tool", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_tool(*arguments, env=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True,
                          env=env, timeout=120)


# READER

def test_read_hand_netlist():
    extracted = parasitics.read(NETLISTS / "read.spice")
    assert extracted.ports == ["VIN", "VOUT", "VSS", "G_GND"]
    assert extracted.resistors == [("VSS", "VSS__label6xt0", pytest.approx(1500.0)),
                                   ("VSS__label6xt0", "VSS__label6xt1", pytest.approx(1e-6))]
    assert extracted.capacitors == [("cb__label8xt0", "VSS", pytest.approx(2e-15))]
    devices = {device.name: device for device in extracted.devices}
    assert list(devices) == ["X0", "X1", "X2"]
    assert devices["X0"].model == "cap_cmim"
    assert devices["X0"].nodes == ["ct__label7xt0", "cb__label8xt0"]
    assert devices["X0"].parameters == {"l": "20u", "w": "10u"}
    assert devices["X1"].model == "sg13_lv_nmos"
    assert devices["X1"].nodes == ["cb__label8xt0", "G_GND__label3xt0", "VSS__label6xt0", "VSS"]
    assert devices["X2"].model == "sg13_lv_pmos"
    assert devices["X2"].parameters["ad"] == "1.2p"
    assert [parasitics.net(node) for node in devices["X1"].nodes] == ["CB", "G_GND", "VSS", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read"),
    ("bad_value", "as a number"),
    ("no_ends", "no complete .subckt"),
    ("zero_resistor", "not positive"),
    ("negative_resistor", "not positive"),
    ("before_subckt", "outside the extracted subcircuit"),
    ("after_ends", "outside the extracted subcircuit"),
    ("missing", "No such file"),
])
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(DartpumpError, match=message):
        parasitics.read(NETLISTS / f"{case}.spice")


# NETWORK

def network(*branches):
    result = Network()
    for a, b, ohm in branches:
        result.add(a, b, ohm)
    return result


def test_series_pair():
    # 1 + 2 = 3
    assert network(("s", "a", 1.0), ("a", "t", 2.0)).resistance("s", ["t"]) == pytest.approx(3.0)


def test_parallel_pair():
    # 3 * 6 / (3 + 6) = 2
    assert network(("s", "t", 3.0), ("s", "t", 6.0)).resistance("s", ["t"]) == pytest.approx(2.0)


def test_bridge():
    # antisymmetric, so Va + Vb = Vs; node a gives Va = 4/7 Vs; I = (3/7 + 2/7) Vs, so R = 7/5
    bridge = network(("s", "a", 1.0), ("s", "b", 2.0), ("a", "t", 2.0), ("b", "t", 1.0), ("a", "b", 1.0))
    assert bridge.resistance("s", ["t"]) == pytest.approx(1.4)


def test_ladder():
    # from the far end: 2 || (1 + 2) = 6/5, 2 || (1 + 6/5) = 22/21, then 1 + 22/21 = 43/21
    ladder = network(("s", "n1", 1.0), ("n1", "t", 2.0), ("n1", "n2", 1.0), ("n2", "t", 2.0),
                     ("n2", "n3", 1.0), ("n3", "t", 2.0))
    assert ladder.resistance("s", ["t"]) == pytest.approx(43 / 21)


def test_sink_named_twice_takes_both_shares():
    pair = network(("s", "a", 1.0), ("s", "b", 1.0))
    assert pair.resistance("s", ["a", "a"]) == pytest.approx(1.0)
    # each of two equal branches carries half: 2 * (1/2)^2 * 1
    assert pair.resistance("s", ["a", "b"]) == pytest.approx(0.5)


def test_sink_apart_from_source_fails():
    apart = network(("s", "a", 1.0), ("b", "c", 1.0))
    with pytest.raises(DartpumpError, match="not connected"):
        apart.resistance("s", ["a", "c"])


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_unequal_branches_in_both_orders(first, second):
    pair = network(("s", "a", first), ("s", "b", second))
    assert pair.resistances("s", [["a"], ["b"]]) == [pytest.approx(first), pytest.approx(second)]
    # equal shares: (1/2)^2 * 1 + (1/2)^2 * 3
    assert pair.resistance("s", ["a", "b"]) == pytest.approx(1.0)


def test_non_positive_branch_fails():
    with pytest.raises(DartpumpError, match="must be positive"):
        network(("s", "a", 0.0))


# SWITCH PATH AND PLATES

def test_switch_path_by_hand():
    # 0.5 of VSS wiring, the fingers of 200 ohm through 0.4 and 0.6 in parallel, 1/4 (1 + 3) to the units
    extracted = parasitics.read(NETLISTS / "switch_path.spice")
    path, alone = parasitics.switch_path(extracted, "SW_GND", 1000.0)
    assert alone == pytest.approx(100.0)
    assert path == pytest.approx(0.5 + 200.4 * 200.6 / 401 + 1.0, rel=1e-9)
    assert path - alone == pytest.approx(1.74998, abs=1e-5)


@pytest.mark.parametrize("case", ["finger_without_width", "finger_zero_width"])
def test_switch_path_of_finger_without_width_fails(case):
    extracted = parasitics.read(NETLISTS / f"{case}.spice")
    with pytest.raises(DartpumpError):
        parasitics.switch_path(extracted, "SW_GND", 1000.0)


def test_plate_capacitance_leaves_out_the_other_plate():
    extracted = parasitics.read(NETLISTS / "plates.spice")
    # CB: 10 fF to VSS, 5 fF to VOUT and 1 fF to VSS listed the other way round
    assert parasitics.plate_capacitance(extracted, "CB") == pytest.approx(16e-15)
    assert parasitics.plate_capacitance(extracted, "CT") == pytest.approx(2e-15)


# GENERATOR

def test_generator_end_to_end(tmp_path):
    out = tmp_path / "parasitics.json"
    result = run_tool("--netlist", NETLISTS / "stage.spice", "--sizes", NETLISTS / "sizes.json", "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == f"wrote {out}"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["parasitics.json"]
    assert out.stat().st_mode & 0o777 == 0o644

    data = json.loads(out.read_text())
    assert set(data) == KEYS
    assert "tools/parasitics.py" in data["generated_by"] and "not to be edited" in data["generated_by"]
    assert data["sizes"] == {"flying_units": 2, "flying_pf": 7.5, "output_length_um": 4.0,
                             "switch_width_um": {"SW_IN": 10.0, "SW_TOP": 10.0, "SW_BOT": 10.0, "SW_GND": 10.0}}
    assert data["corner"] == "tt"

    devices = Devices()
    assert data["ron_um"] == {"SW_IN": pytest.approx(devices.ron_um("tt", "SW_IN")),
                              "SW_TOP": pytest.approx(devices.ron_um("tt", "SW_TOP", 0.9, 0.55)),
                              "SW_BOT": pytest.approx(devices.ron_um("tt", "SW_BOT", 0.85, 0.55)),
                              "SW_GND": pytest.approx(devices.ron_um("tt", "SW_GND"))}
    for name in parasitics.SWITCH_NETS:
        assert data["switch_width_um"][name] == pytest.approx(10.0)
        assert data["switch_ohm"][name] == pytest.approx(data["ron_um"][name] / 10.0)
        assert data["wiring_pct"][name] == pytest.approx(100 * data["wiring_ohm"][name] / data["switch_ohm"][name])
    # each switch has one resistor from its pin to its fingers, and its fingers sit on the units' node
    assert data["wiring_ohm"] == {"SW_IN": pytest.approx(0.2), "SW_TOP": pytest.approx(0.3),
                                  "SW_BOT": pytest.approx(0.4), "SW_GND": pytest.approx(0.5)}

    flying = 2 * mim_capacitance(50.0, 50.0, mim_density("ihp-sg13g2"))
    assert data["flying_f"] == pytest.approx(flying)
    assert data["bottom_plate_f"] == pytest.approx(3e-15)
    assert data["top_plate_f"] == pytest.approx(1e-15)
    assert data["bottom_plate_ratio"] == pytest.approx(3e-15 / flying)
    assert data["top_plate_ratio"] == pytest.approx(1e-15 / flying)
    # gates at 1 ohm and 1 + 2 ohm from VOUT
    assert data["output_gate_ohm"] == {"least": pytest.approx(1.0), "greatest": pytest.approx(3.0),
                                       "mean": pytest.approx(2.0)}
    assert data["output_devices"] == 2
    assert parasitics.load(out)["wiring_ohm"] == data["wiring_ohm"]


@pytest.mark.parametrize("case, message", [
    ("no_switch", "no finger of SW_GND"),
    ("no_capacitance", "no capacitance from CB"),
    ("missing", "No such file"),
])
def test_generator_refuses_netlist(case, message, tmp_path):
    out = tmp_path / "parasitics.json"
    out.write_text("earlier table\n")
    result = run_tool("--netlist", NETLISTS / f"{case}.spice", "--sizes", NETLISTS / "sizes.json", "--out", out)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr
    assert result.stdout == ""
    assert out.read_text() == "earlier table\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["parasitics.json"]


def test_generator_without_signoff_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run_tool("--sizes", NETLISTS / "sizes.json", "--out", tmp_path / "parasitics.json", env=environment)
    assert result.returncode == 1
    assert result.stderr == "parasitics: signoff is not on the PATH\n"
    assert not (tmp_path / "parasitics.json").exists()


def stand_in_signoff(folder, script):
    folder.mkdir()
    stand_in = folder / "signoff"
    stand_in.write_text("#!/bin/sh\n" + script)
    stand_in.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def test_generator_reports_failing_signoff(tmp_path):
    environment = stand_in_signoff(tmp_path / "bin", "echo 'extract: power_stage.gds not found' >&2\nexit 3\n")
    result = run_tool("--sizes", NETLISTS / "sizes.json", "--out", tmp_path / "parasitics.json", env=environment)
    assert result.returncode == 1
    assert result.stderr == ("parasitics: signoff extract of power_stage failed with status 3: "
                             "extract: power_stage.gds not found\n")
    assert not (tmp_path / "parasitics.json").exists()


def test_generator_refuses_netlist_older_than_signoff_run(tmp_path):
    environment = stand_in_signoff(tmp_path / "bin", "exit 0\n")
    result = run_tool("--sizes", NETLISTS / "sizes.json", "--out", tmp_path / "parasitics.json", env=environment)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and "did not write" in result.stderr
    assert not (tmp_path / "parasitics.json").exists()


def test_sizes_without_report_fail(tool):
    with pytest.raises(DartpumpError, match="no report of corner tt"):
        tool.read_sizes(NETLISTS / "sizes_no_report.json")


@pytest.mark.parametrize("vout, source", [(0.3, 0.4), (0.55, 0.55), (0.7, 0.65)])
def test_boosted_lookup_clamps_the_output_voltage(tool, vout, source):
    devices = Devices()
    ron = tool.on_resistance(devices, {"vout_exact_v": vout, "boosted_swing": 0.9}, "report")
    assert ron["SW_TOP"] == devices.ron_um("tt", "SW_TOP", 0.9, source)
    assert ron["SW_BOT"] == devices.ron_um("tt", "SW_BOT", 0.9, source)
    assert ron["SW_GND"] == devices.ron_um("tt", "SW_GND")


def test_swing_of_each_switch_comes_before_the_least(tool):
    devices = Devices()
    report = {"vout_exact_v": 0.55, "boosted_swing": 0.8, "swing": {"SW_BOT": 0.95}}
    ron = tool.on_resistance(devices, report, "report")
    assert ron["SW_TOP"] == devices.ron_um("tt", "SW_TOP", 0.8, 0.55)
    assert ron["SW_BOT"] == devices.ron_um("tt", "SW_BOT", 0.95, 0.55)


@pytest.mark.parametrize("report", [{"boosted_swing": 0.9}, {"vout_exact_v": 0.55},
                                    {"vout_exact_v": "0.55", "boosted_swing": 0.9}])
def test_report_without_a_figure_fails(tool, report):
    with pytest.raises(DartpumpError, match="has no number"):
        tool.on_resistance(Devices(), report, "report")


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_output_gate_spread_in_both_orders(tool, order):
    extracted = parasitics.read(NETLISTS / "stage.spice")
    if order == "reversed":
        extracted.devices.reverse()
    ron = {name: 1000.0 for name in parasitics.SWITCH_NETS}
    data = tool.table(extracted, sizes.load(NETLISTS / "sizes.json"), ron)
    assert data["output_gate_ohm"] == {"least": pytest.approx(1.0), "greatest": pytest.approx(3.0),
                                       "mean": pytest.approx(2.0)}


@pytest.mark.parametrize("width, fails", [(10.0, False), (10.005, True), (9.995, True)])
def test_sizes_other_than_the_extracted_cell_fail(tool, width, fails):
    extracted = parasitics.read(NETLISTS / "stage.spice")
    chosen = sizes.load(NETLISTS / "sizes.json")
    chosen["switches.sw_gnd_width_um"] = width
    ron = {name: 1000.0 for name in parasitics.SWITCH_NETS}
    if fails:
        with pytest.raises(DartpumpError, match="SW_GND add up to 10 um"):
            tool.table(extracted, chosen, ron)
    else:
        tool.table(extracted, chosen, ron)


def test_unit_count_other_than_the_extracted_cell_fails(tool):
    chosen = sizes.load(NETLISTS / "sizes.json")
    chosen["flying.units"] = 3
    with pytest.raises(DartpumpError, match="2 cap_cmim units against 3"):
        tool.table(parasitics.read(NETLISTS / "stage.spice"), chosen, {name: 1000.0 for name in parasitics.SWITCH_NETS})


@pytest.mark.parametrize("case, message", [("finger_without_width", "has no width"),
                                           ("finger_zero_width", "width of 0 um")])
def test_finger_without_width_fails(tool, case, message):
    with pytest.raises(DartpumpError, match=message):
        tool.drawn_width(parasitics.read(NETLISTS / f"{case}.spice"), "SW_GND")


# HAND REDUCTION OF SW_GND

def typical_extraction_rules():
    """Ohm per square and per cut at the typical style of the kit's Magic extraction rules."""
    path = kit_root("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    block = re.search(r"^variants \(\),\(lvs\)\s*$(.*?)^variants", path.read_text(), re.M | re.S)
    if not block:
        raise DartpumpError(f"{path} has no typical resistance block")
    values = {}
    for layer, value in re.findall(r"^\s*(?:resist|contact)\s+(\S+)\s+(\d+)\s*$", block.group(1), re.M):
        values[layer] = float(value) / 1000
    wanted = {"metal1": "(allm1)/metal1", "metal2": "(allm2)/metal2", "metal3": "(allm3)/metal3",
              "metal4": "(allm4)/metal4", "metal5": "(allm5)/metal5", "contact": "alldiffcont",
              "via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4"}
    missing = [key for key in wanted.values() if key not in values]
    if missing:
        raise DartpumpError(f"{path} gives no typical value of {missing[0]}")
    return {name: values[key] for name, key in wanted.items()}


def cuts(length, size, space, margin):
    return math.floor((length - 2 * margin - size) / (size + space) + 1e-6) + 1


def cut_array(width, height, size, space, wide_space, limit, margin_x, margin_y=None):
    """Cuts in a box as the layout places them, with the wider space in arrays over limit by limit."""
    margin_y = margin_x if margin_y is None else margin_y
    columns, rows = cuts(width, size, space, margin_x), cuts(height, size, space, margin_y)
    if columns > limit and rows > limit:
        columns, rows = cuts(width, size, wide_space, margin_x), cuts(height, size, wide_space, margin_y)
    return columns * rows


def via_array(width, height):
    return cut_array(width, height, rules.VN_A, rules.VN_B, rules.VN_B1, 3, rules.VN_C1)


def sw_gnd_reduction(plan_, ohm):
    """Series and parallel parts of the SW_GND path, each as its least and greatest value in ohm.

    The fingers carry equal currents. Two parts spread in two dimensions, so each is bounded
    from both sides: the sideways run through the VSS region and the rise of the Metal5 to the plate.
    """
    switch = plan_.switches["SW_GND"]
    width, height = mim.array_size(plan_.units, plan_.unit_side)
    places, vss_x = power_stage.place_switches(plan_.switches, width)
    vout_y, vss_y, plate_y = power_stage.rows(plan_.switches)
    span = power_stage.span(switch)
    terms = {}

    # one S/D strip: two contact columns, a Metal1 strip and two Via1 columns onto its bus
    contact_rows = cuts(switch.finger_width, rules.CNT_A, rules.CNT_B, rules.CNT_C)
    strip = contact_rows * rules.CNT_A + (contact_rows - 1) * rules.CNT_B + 2 * rules.M1_C1
    strip_width = mos.WIDE_STRIP_WIDTH
    bus = (strip - mos.BUS_SPACE) / 2
    via1 = cut_array(strip_width, bus, rules.V1_A, rules.V1_B, rules.V1_B1, 3, rules.V1_C, rules.V1_C1)
    # Contacts feed the strip evenly over its length L and the Via1 field takes the current
    # out beyond a = L - bus, which gives rho a^2 / (3 L W) for a strip of width W.
    beyond = strip - bus
    metal1 = ohm["metal1"] / strip_width * beyond ** 2 / (3 * strip)

    # Even strips go to the upper bus (VSS), odd ones to the lower bus (CB); an end strip feeds one finger.
    fingers = switch.fingers
    served = [1 if k in (0, fingers) else 2 for k in range(fingers + 1)]
    share = sum((count / fingers) ** 2 for count in served)
    terms["contacts"] = (ohm["contact"] / (2 * contact_rows) * share,) * 2
    terms["Via1"] = (ohm["via1"] / via1 * share,) * 2
    terms["Metal1 strips"] = (metal1 * share,) * 2

    # VSS: the pin on Metal4, the strap up to the region over the upper bus, Metal3 joined at the rail
    strip_low = power_stage.DEVICE_Y + switch.finger_width / 2 - strip / 2
    region_y = strip_low + bus + mos.BUS_SPACE
    field = vout_y - power_stage.WIDE_SPACE - region_y
    region_top = vss_y + power_stage.VSS_BUS_HEIGHT
    pin_y = 0.5                                     # label at the centre of the 1 um pin
    rail_y = power_stage.RAIL_Y + power_stage.RAIL_HEIGHT / 2
    strap_width = power_stage.VSS_STRAP_WIDTH
    gap = vss_x - (places["SW_GND"] + span)
    upper_vias = via_array(span, field)
    rail_vias = via_array(strap_width, power_stage.RAIL_HEIGHT)
    terms["Metal4 pin to rail"] = (ohm["metal4"] * (rail_y - pin_y) / strap_width,) * 2

    # The current turns into the region and runs sideways along the bus with even take-off.
    # Through the height of the via field alone it is greatest, through the whole region least.
    strap = (region_y - rail_y) / strap_width
    bounds = []
    for run_height in (region_top - region_y, field):
        squares = strap + gap / run_height + span / (3 * run_height)
        over_metal4 = ohm["metal4"] * squares + ohm["via3"] / upper_vias
        over_metal3 = ohm["via3"] / rail_vias + ohm["metal3"] * squares
        bounds.append(over_metal4 * over_metal3 / (over_metal4 + over_metal3))
    terms["Metal4 and Metal3 to the upper bus"] = tuple(bounds)
    terms["Via2 on the upper bus"] = (ohm["via2"] / upper_vias,) * 2

    # CB: the stack on the lower bus, the Metal5 rise and the plate
    lower_vias = via_array(span, strip_low + bus - power_stage.LOWER_BUS_Y)
    terms["Via2 to Via4 on the lower bus"] = ((ohm["via2"] + ohm["via3"] + ohm["via4"]) / lower_vias,) * 2

    # SW_GND sits at the right end of the CB Metal5. Spreading leftwards at 45 degrees gives
    # the greatest value, and the whole width of the region the least.
    region_width = places["SW_GND"] + span - places["SW_BOT"]
    rise = plate_y - (strip_low + bus)
    widened = min(region_width, span + rise)
    spread = math.log(widened / span) + max(0.0, rise - (region_width - span)) / region_width
    terms["Metal5 rise"] = (ohm["metal5"] * rise / region_width, ohm["metal5"] * spread)

    # plate: a sheet of its own height, each column of units drawing from its centre
    columns, _ = mim.array_shape(plan_.units)
    pitch = plan_.unit_side + mim.UNIT_GAP
    centres = [rules.MIM_C + c * pitch + plan_.unit_side / 2 for c in range(columns)]
    units = [sum(1 for i in range(plan_.units) if i % columns == c) for c in range(columns)]
    feed = places["SW_GND"] + span / 2
    length_weighted = 0.0
    for side in (-1, 1):
        reach = [c for c in range(columns) if (centres[c] - feed) * side > 0]
        reach.sort(key=lambda c: abs(centres[c] - feed))
        position = feed
        for index, c in enumerate(reach):
            beyond_share = sum(units[k] for k in reach[index:]) / plan_.units
            length_weighted += abs(centres[c] - position) * beyond_share ** 2
            position = centres[c]
    terms["Metal5 plate"] = (ohm["metal5"] / height * length_weighted,) * 2
    return terms


def test_sw_gnd_wiring_of_committed_table_against_hand_reduction():
    # The reduction leaves out the Metal2 under each via field, uneven feeding of the contacts
    # and the vertical spread in the plate, each a few percent of the figure, so the committed
    # table may lie 10 % outside its bounds. A figure twice or half the hand value cannot.
    table = parasitics.load()
    built = table["sizes"]
    specification = load_spec(ROOT / "spec" / "dartpump.toml")
    chosen = {"kit": "ihp-sg13g2", "flying.units": built["flying_units"],
              "flying.capacitance_pf": built["flying_pf"], "switches.length_um": SWITCH_LENGTH,
              "output.length_um": built["output_length_um"],
              "output.ratio_min": specification.margins["output_capacitor_ratio"],
              "output.minimum_v": specification.output["minimum_v"]}
    for name, width in built["switch_width_um"].items():
        chosen[f"switches.{name.lower()}_width_um"] = width
    plan_ = power_stage.plan(chosen)
    assert plan_.switches["SW_GND"].width == pytest.approx(table["switch_width_um"]["SW_GND"])

    terms = sw_gnd_reduction(plan_, typical_extraction_rules())
    least = sum(low for low, _ in terms.values())
    greatest = sum(high for _, high in terms.values())
    wiring = table["wiring_ohm"]["SW_GND"]
    detail = ", ".join(f"{name} {low:.4f} to {high:.4f}" for name, (low, high) in terms.items())
    assert 0.9 * least <= wiring <= 1.1 * greatest, f"{wiring:.4f} ohm against {least:.4f} to {greatest:.4f}: {detail}"
