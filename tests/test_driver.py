import json
import re
from types import SimpleNamespace

import gdstk
import pytest

from dartpump import DartpumpError, cli, driver, netlist, parasitics, sizes, sizing, spec
from dartpump.devices import Devices
from dartpump.driver import CHAIN_PARTS, CHAINS, FIXED_PARTS, DriverTable, chain
from dartpump.layout import phase_driver, power_stage

from .conftest import CASES, ROOT

SPEC = ROOT / "spec" / "dartpump.toml"
TABLE = CASES / "driver" / "supply_hand.json"   # data/driver.json with a supply entry made by hand
SIZES = CASES / "driver" / "sizes.json"     # from dartpump size spec/dartpump.toml, report left out
FEMTO = 1e-15


@pytest.fixture(scope="module")
def tables():
    return Devices(), parasitics.load()


def sizer_of(tables, table=None, specification=None):
    return sizing.Sizer(specification or spec.load(SPEC), *tables, table)


# CHAINS

def test_chain_tapers_back_from_the_load():
    # 144 fC over 1 fC per um and a taper of 4 gives 36, 9 and 2.25 um, and 0.5625 um is under
    # the smallest inverter of 0.9 um
    stages = [(0.75, 1.5), (3.0, 6.0), (12.0, 24.0)]
    assert chain("gnd", 144 * FEMTO, FEMTO, 4).stages == stages
    assert chain("in", 144 * FEMTO, FEMTO, 4).stages == [(0.3, 0.6)] + stages


@pytest.mark.parametrize("load", [144, 576])
@pytest.mark.parametrize("name", list(CHAINS))
def test_chain_parity_source_and_gating(name, load):
    source, parity, gated = CHAINS[name]
    made = chain(name, load * FEMTO, FEMTO, 4)
    assert len(made.stages) % 2 == (parity == "odd")
    assert (made.source, made.gated) == (source, gated)


def test_chain_floor_of_the_smallest_inverter():
    assert chain("gnd", 0.1 * FEMTO, FEMTO, 4).stages == [(0.3, 0.6)]
    assert chain("in", 0.1 * FEMTO, FEMTO, 4).stages == [(0.3, 0.6)] * 2

    # a taper of 2 keeps the scaling exact, so the second stage back is exactly the smallest
    smallest = driver.SMALLEST_NMOS * (1 + driver.P_OVER_N)
    assert len(chain("gnd", 4 * smallest, 1.0, 2).stages) == 3
    assert len(chain("gnd", 4 * 0.99 * smallest, 1.0, 2).stages) == 1


@pytest.mark.parametrize("load, charge, taper", [
    (0.0, FEMTO, 4), (-FEMTO, FEMTO, 4), (FEMTO, 0.0, 4), (FEMTO, FEMTO, 1.0), (FEMTO, FEMTO, 0.5)])
def test_chain_refuses_a_load_charge_or_taper(load, charge, taper):
    with pytest.raises(DartpumpError, match="positive and the taper above 1"):
        chain("gnd", load, charge, taper)


def test_chain_just_above_unit_taper_and_unknown_name():
    stages = chain("gnd", FEMTO, FEMTO, 1.001).stages
    assert len(stages) % 2 == 1 and min(stages) == (0.3, 0.6)
    with pytest.raises(DartpumpError, match="no chain out"):
        chain("out", FEMTO, FEMTO, 4)


# DRIVER TABLE

def table_data():
    return json.loads(TABLE.read_text())


def written_table(tmp_path, edit):
    data = table_data()
    edit(data)
    path = tmp_path / "driver.json"
    path.write_text(json.dumps(data))
    return DriverTable(path)


def test_table_gap_in_seconds(tmp_path):
    table = written_table(tmp_path, lambda data: data["corners"]["tt"].update(gap_ps=400.0))
    assert table.gap("tt") == pytest.approx(400e-12, rel=1e-12)
    assert table.gap("ss_hot") == pytest.approx(table_data()["corners"]["ss_hot"]["gap_ps"] * 1e-12, rel=1e-12)
    assert table.ratio == 14.0


def swap_swings(data):
    swing = data["corners"]["ss_hot"]["swing"]
    swing["SW_TOP"], swing["SW_BOT"] = swing["SW_BOT"], swing["SW_TOP"]


@pytest.mark.parametrize("order", [1, -1])
def test_sizer_reproduces_each_measured_swing(tmp_path, tables, order):
    # SW_TOP swings less than SW_BOT at tt and more at ss_hot, so each must follow its own
    table = written_table(tmp_path, swap_swings)
    sizer = sizer_of(tables, table)
    measured = table_data()["corners"]
    for corner in ("tt", "ss_hot")[::order]:
        for name, other in (("SW_TOP", "SW_BOT"), ("SW_BOT", "SW_TOP"))[::order]:
            expected = measured[corner]["swing"][name if corner == "tt" else other]
            assert sizer.swing(corner, name, table.ratio) == pytest.approx(expected, rel=1e-12)
        assert sizer.gap(corner) == pytest.approx(measured[corner]["gap_ps"] * 1e-12, rel=1e-12)
    assert sizer.parasitic("tt", "SW_TOP") != pytest.approx(sizer.parasitic("ss_hot", "SW_TOP"))


def supply(corner="ff_cold"):
    return lambda data: data["corners"][corner]["supply"]


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("corners"), "has no corners"),
    (lambda data: data.pop("sizes"), "has no sizes"),
    (lambda data: data["sizes"].pop("coupling_ratio"), "sizes.coupling_ratio must be"),
    (lambda data: data["sizes"].pop("taper"), "sizes.taper must be a positive number, got None"),
    (lambda data: data["sizes"]["switch_width_um"].pop("SW_IN"), "sizes.switch_width_um.SW_IN must be"),
    (lambda data: data["corners"]["tt"]["swing"].update(SW_TOP=1.0), "swing of corner tt is not below 1"),
    (lambda data: data["corners"]["tt"]["swing"].pop("SW_BOT"), "corners.tt.swing.SW_BOT must be"),
    (lambda data: data["corners"]["tt"].pop("swing"), "corner tt of the driver table has no swing"),
    (lambda data: data["corners"]["tt"].update(gap_ps=-1.0), "corners.tt.gap_ps must be a positive"),
    (lambda data: data["corners"]["tt"].update(gap_ps=float("nan")), "corners.tt.gap_ps must be a positive"),
    (lambda data: data["corners"]["tt"].update(gap_ps=0), "corners.tt.gap_ps must be a positive"),
    (lambda data: data["corners"]["ss_cold"].pop("vout_v"), "corners.ss_cold.vout_v must be a positive number"),
    (lambda data: data["corners"]["ff_cold_bcs"].pop("supply"),
     "corner ff_cold_bcs of the driver table has no supply"),
    (lambda data: data["corners"]["tt"].update(supply=60.0), "corners.tt.supply must hold frequency_mhz and a table"),
    (lambda data: supply()(data).update(charge_fc=[257, 192]), "corners.ff_cold.supply must hold frequency_mhz"),
    (lambda data: supply()(data).pop("charge_fc"), "corners.ff_cold.supply must hold frequency_mhz"),
    (lambda data: supply()(data).pop("frequency_mhz"),
     "corners.ff_cold.supply.frequency_mhz must be a positive number, got None"),
    (lambda data: supply()(data).update(frequency_mhz=0), "supply.frequency_mhz must be a positive number, got 0"),
    (lambda data: supply()(data)["charge_fc"].pop("logic"), "corners.ff_cold.supply.charge_fc has no part logic"),
    (lambda data: supply("ss_hot")(data)["charge_fc"].pop("coupled"),
     "corners.ss_hot.supply.charge_fc has no part coupled"),
    (lambda data: supply()(data)["charge_fc"].update(ring=40.0), "charge_fc has a part ring that the sizer does not"),
    (lambda data: supply()(data)["charge_fc"].update(bot=-1.0001),
     "corners.ff_cold.supply.charge_fc.bot must be a number of zero or more, or at least -1 fC of noise, "
     "got -1.0001"),
    (lambda data: supply()(data)["charge_fc"].update(top="256"), "charge_fc.top must be a number of zero or more"),
    (lambda data: supply()(data)["charge_fc"].update(gnd=None), "charge_fc.gnd must be a number of zero or more"),
    (lambda data: supply()(data)["charge_fc"].update(rest=True), "charge_fc.rest must be a number of zero or more"),
    (lambda data: supply()(data)["charge_fc"].update(topb=float("nan")), "charge_fc.topb must be a number"),
], ids=["corners", "sizes", "ratio", "taper", "width", "swing_1", "swing_missing", "no_swing", "gap_negative",
        "gap_nan", "gap_zero", "no_vout", "no_supply", "supply_number", "charge_list", "no_charge", "no_frequency",
        "frequency_zero", "no_logic", "no_coupled", "unknown_part", "charge_negative", "charge_text",
        "charge_none", "charge_bool", "charge_nan"])
def test_table_refuses(tmp_path, edit, message):
    with pytest.raises(DartpumpError, match=message):
        written_table(tmp_path, edit)


def test_table_takes_values_just_inside_the_limits(tmp_path):
    def edit(data):
        data["corners"]["tt"]["swing"]["SW_TOP"] = 0.9999
        data["corners"]["tt"]["gap_ps"] = 1e-3
        data["corners"]["tt"]["supply"]["charge_fc"]["bot"] = 0
        data["corners"]["tt"]["supply"]["charge_fc"]["coupled"] = -0.9999
        data["corners"]["tt"]["supply"]["frequency_mhz"] = 1e-6

    table = written_table(tmp_path, edit)
    assert table.swing("tt", "SW_TOP") == 0.9999
    assert table.gap("tt") == pytest.approx(1e-15)
    assert table.charge("tt")["bot"] == 0
    assert table.charge("tt")["coupled"] == pytest.approx(-0.9999 * FEMTO, rel=1e-12)
    assert table.frequency("tt") == pytest.approx(1.0)


def test_table_supply_in_coulombs_per_period():
    table = DriverTable(TABLE)
    hand = {"in": 257, "gnd": 192, "top": 256, "bot": 353, "topb": 52, "botb": 71, "logic": 144, "rest": 0,
            "coupled": 8}
    assert table.charge("ff_cold") == pytest.approx({part: value * FEMTO for part, value in hand.items()},
                                                     rel=1e-12)
    assert table.frequency("ff_cold") == 50e6
    assert table.vout("ff_cold") == pytest.approx(table_data()["corners"]["ff_cold"]["vout_v"], rel=1e-12)
    assert table.taper == 8.0 and set(table.widths) == {"SW_IN", "SW_TOP", "SW_BOT", "SW_GND"}


def test_table_takes_the_tools_entry_with_the_input_current(tmp_path):
    # tools/driver.py also writes the input current, which the sizer leaves alone
    table = written_table(tmp_path, lambda data: supply()(data).update(vin_ua=512.0))
    assert sum(table.charge("ff_cold").values()) == pytest.approx(1333 * FEMTO, rel=1e-12)


@pytest.mark.parametrize("text, message", [(None, "no driver table"), ("{", "not a driver table"),
                                           ("[]", "not a driver table")])
def test_table_file_that_cannot_be_read(tmp_path, text, message):
    path = tmp_path / "driver.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DartpumpError, match=message):
        DriverTable(path)


def test_corner_absent_from_the_table(tmp_path, tables):
    table = written_table(tmp_path, lambda data: data["corners"].pop("ff_cold_bcs"))
    with pytest.raises(DartpumpError, match="corner ff_cold_bcs is not in the driver table"):
        table.gap("ff_cold_bcs")
    with pytest.raises(DartpumpError, match="corner ff_cold_bcs is not in the driver table"):
        sizer_of(tables, table)


# DRAWN CELL OF THE TABLE

def test_drawn_for_its_own_ratio_and_widths():
    table = DriverTable(TABLE)
    widths = dict(table.sizes["switch_width_um"])
    assert table.drawn_for(14.0, widths)
    assert table.drawn_for(14.0, {**widths, "SW_TOP": widths["SW_TOP"] + 1e-7})
    assert not table.drawn_for(15.0, widths)
    assert not table.drawn_for(14.0, {**widths, "SW_TOP": widths["SW_TOP"] + 2e-6})


def test_committed_table_was_drawn_for_the_committed_sizes():
    chosen = sizes.load(SIZES)
    widths = {name: sizes.switch_width(chosen, name) for name in sizes.SWITCHES}
    ratio = json.loads(SIZES.read_text())["driver"]["coupling_ratio"]
    assert DriverTable().drawn_for(ratio, widths)


# SUPPLY OF THE DRAWN DRIVER

def widths_of(table, **changed):
    return {name: SimpleNamespace(width=changed.get(name, width)) for name, width in table.widths.items()}


@pytest.fixture(scope="module")
def measured(tables):
    table = DriverTable(TABLE)
    return table, sizer_of(tables, table)


def test_drawn_sizes_give_the_measured_charge_at_every_corner(measured):
    table, sizer = measured
    for corner in sizer.rule_corners:
        drawn = (corner, widths_of(table), table.ratio, table.taper, table.vout(corner))
        assert sizer.driver_charges(*drawn) == pytest.approx(table.charge(corner), rel=1e-12)
        total = sum(table.charge(corner).values())
        assert sizer.driver_current(*drawn, 51e6) == pytest.approx(51e6 * total, rel=1e-12)
        assert sizer.clock_current(*drawn, 51e6) == pytest.approx(51e6 * total + 4e-6, rel=1e-12)


@pytest.mark.parametrize("corner", ["ff_cold", "ss_hot_wcs"])
def test_doubled_bottom_switch_doubles_its_chain_alone(measured, corner):
    table, sizer = measured
    vout = table.vout(corner)
    doubled = widths_of(table, SW_BOT=2 * table.widths["SW_BOT"])
    ratios = {name: value / sizer.drawn_charges(corner)[name]
              for name, value in sizer.chain_charges(corner, doubled, table.ratio, table.taper, vout).items()}
    assert ratios == pytest.approx({"SW_IN": 1, "SW_TOP": 1, "SW_GND": 1, "SW_BOT": 2}, rel=1e-12)
    expected = table.charge(corner)
    expected["bot"] *= 2
    assert sizer.driver_charges(corner, doubled, table.ratio, table.taper, vout) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("taper", [6, 7])
def test_other_taper_scales_the_chains_by_the_chain_factor(measured, taper):
    table, sizer = measured
    corner = "ff_cold"
    factor = sizer.chain_factor(corner, taper) / sizer.chain_factor(corner, 8)
    assert abs(factor - 1) > 0.01
    found = sizer.driver_charges(corner, widths_of(table), table.ratio, taper, table.vout(corner))
    measured_charge = table.charge(corner)
    for part in CHAIN_PARTS:
        assert found[part] == pytest.approx(measured_charge[part] * factor, rel=1e-12)
    for part in FIXED_PARTS:
        assert found[part] == measured_charge[part]


def test_taper_off_the_device_table_fails(measured):
    table, sizer = measured
    with pytest.raises(DartpumpError, match="taper 5 is not in the device table"):
        sizer.driver_current("ff_cold", widths_of(table), table.ratio, 5, table.vout("ff_cold"), 51e6)


def test_driver_current_against_hand_sum_at_ff_cold(measured):
    # the parts probed at ff_cold, 1333 fC a period, at 51 MHz and the sizer's own output there
    table, sizer = measured
    switches = {name: power_stage.plan_switch(name, width, sizing.SWITCH_LENGTH)
                for name, width in table.widths.items()}
    point = sizer.point(table.sizes["flying_pf"] * 1e-12, switches, table.ratio, int(table.taper))
    vout = sizer.output_voltage("ff_cold", point)
    assert vout != pytest.approx(table.vout("ff_cold"), abs=1e-3)
    by_hand = (257 + 192 + 256 + 353 + 52 + 71 + 144 + 0 + 8) * FEMTO * 51e6
    tool = sizer.driver_current("ff_cold", switches, table.ratio, table.taper, vout, 51e6)
    assert tool == pytest.approx(by_hand, rel=1e-3)


# SIZING WITHOUT A TABLE

def spec_with(tmp_path, estimates):
    text = SPEC.read_text().replace('"../signoff/', f'"{ROOT}/signoff/')
    text = text.replace("[estimates]\n", "[estimates]\n" + "".join(f"{key} = {value}\n" for key, value in estimates.items()))
    path = tmp_path / "dartpump.toml"
    path.write_text(text)
    return path


def test_sizer_without_table_needs_the_estimates(tmp_path, tables):
    specification = spec.load(spec_with(tmp_path, {}))
    with pytest.raises(DartpumpError, match="has no estimates.gap_ps, which sizing without the driver table"):
        sizer_of(tables, specification=specification)
    sizer_of(tables, DriverTable(TABLE), specification)


@pytest.mark.parametrize("given, missing", [("gap_ps", "boosted_parasitic"), ("boosted_parasitic", "gap_ps")])
def test_one_estimate_alone_is_refused(tmp_path, given, missing):
    with pytest.raises(DartpumpError, match=f"estimates.{given} goes with estimates.{missing}, which is missing"):
        spec.load(spec_with(tmp_path, {given: 250}))


def test_sizer_without_table_uses_the_estimates(tmp_path, tables):
    specification = spec.load(spec_with(tmp_path, {"gap_ps": 250, "boosted_parasitic": 0.15}))
    sizer = sizer_of(tables, specification=specification)
    for corner in sizer.rule_corners:
        assert sizer.gap(corner) == pytest.approx(250e-12, rel=1e-12)
        assert sizer.parasitic(corner, "SW_BOT") == 0.15


def test_sizer_without_table_prices_the_driver_by_the_formula(tmp_path, tables):
    specification = spec.load(spec_with(tmp_path, {"gap_ps": 250, "boosted_parasitic": 0.15}))
    sizer = sizer_of(tables, specification=specification)
    table = DriverTable(TABLE)
    switches = widths_of(table)
    formula = 51e6 * sum(sizer.gate_charges("ff_cold", switches, 14, 0.58).values()) * sizer.chain_factor("ff_cold", 8)
    assert sizer.driver_current("ff_cold", switches, 14, 8, 0.58, 51e6) == pytest.approx(formula, rel=1e-12)
    assert set(sizer.driver_charges("ff_cold", switches, 14, 8, 0.58)) == set(CHAIN_PARTS)


# SCHEMATIC

def schematic(path=SIZES):
    return netlist.render("phase_driver", phase_driver.netlist_values(sizes.load_driver(path)))


def elements(text):
    """Instance name, nets, model and parameters of every line of the subcircuit."""
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            nets = [word for word in words[1:] if "=" not in word]
            parameters = {key: float(value.rstrip("u")) for key, value in
                          (word.split("=") for word in words if "=" in word)}
            yield words[0], nets[:-1], nets[-1], parameters


def test_ports_in_order():
    line = next(line for line in schematic().splitlines() if line.startswith(".subckt"))
    assert line.split()[2:] == list(phase_driver.PORTS)


def test_no_nmos_on_the_bottom_boosted_gates():
    # G_BOT and G_BOTB go below ground at start-up, which would forward-bias an NMOS drain
    found = list(elements(schematic()))
    for name, nets, model, _ in found:
        if model == "sg13_lv_nmos":
            assert not {"G_BOT", "G_BOTB"} & set(nets), name
    assert any(model == "sg13_lv_pmos" and "G_BOTB" in nets for _, nets, model, _ in found)


def test_coupling_capacitors_with_their_sides():
    sides = json.loads(SIZES.read_text())["driver"]["coupling_um"]
    plates = {"top": ["G_TOP", "TOPD"], "topb": ["G_TOPB", "TOPDB"], "bot": ["G_BOT", "BOTD"],
              "botb": ["G_BOTB", "BOTDB"]}
    capacitors = [(nets, size) for _, nets, model, size in elements(schematic()) if model == "cap_cmim"]
    assert len(capacitors) == 4
    for side, nets in plates.items():
        [size] = [size for found, size in capacitors if found == nets]
        assert size["w"] == size["l"] == pytest.approx(sides[side])


def walk(text, net):
    """The inputs of each stage from a chain output back to its delayed phase, first stage first."""
    pull_ups = {}
    for _, nets, model, _ in elements(text):
        if model == "sg13_lv_pmos":
            pull_ups.setdefault(nets[0], []).append(nets[1])
    stages = []
    while net not in ("D1", "D2"):
        stages.append(pull_ups[net])
        net = next(each for each in pull_ups[net] if each != "EN")
    return net, stages[::-1]


@pytest.mark.parametrize("name", list(CHAINS))
def test_chain_in_the_schematic(name):
    source, parity, gated = CHAINS[name]
    reached, stages = walk(schematic(), phase_driver.CHAIN_OUTPUT[name])
    assert reached == source
    assert len(stages) == len(json.loads(SIZES.read_text())["driver"]["chains"][name])
    assert len(stages) % 2 == (parity == "odd")
    assert [("EN" in inputs) for inputs in stages] == [gated] + [False] * (len(stages) - 1)


def sizes_with(tmp_path, edit):
    data = json.loads(SIZES.read_text())
    edit(data["driver"])
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("stages, length", [(2, 0.25), (4, 0.3)])
def test_delay_inverters(tmp_path, stages, length):
    path = sizes_with(tmp_path, lambda driver: driver.update(delay_stages=stages, delay_length_um=length))
    delayed = [model for _, _, model, size in elements(schematic(path)) if size.get("l") == length]
    assert delayed.count("sg13_lv_nmos") == delayed.count("sg13_lv_pmos") == 2 * stages
    assert len(delayed) == 4 * stages


# LAYOUT

def test_layout_top_cell_and_its_pins(tmp_path):
    path = tmp_path / "phase_driver.gds"
    phase_driver.write(sizes.load_driver(SIZES), path)
    [top] = gdstk.read_gds(str(path)).top_level()
    assert top.name == "phase_driver"
    assert set(phase_driver.PORTS) <= {label.text for label in top.labels}
    assert list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("edit, message", [
    (lambda driver: driver.update(delay_stages=3), "delay_stages must be an even whole number"),
    (lambda driver: driver.update(delay_stages=0), "delay_stages must be an even whole number"),
    (lambda driver: driver["chains"]["in"].pop(), "chains.in needs an even number of stages"),
    (lambda driver: driver["chains"]["gnd"].append([0.3, 0.6]), "chains.gnd needs an odd number of stages"),
], ids=["delay_odd", "delay_zero", "in_odd", "gnd_even"])
def test_garbled_driver_writes_nothing(tmp_path, capsys, edit, message):
    path = sizes_with(tmp_path, edit)
    with pytest.raises(DartpumpError, match=message):
        sizes.load_driver(path)
    out = tmp_path / "out"
    assert cli.main(["layout", "--sizes", str(path), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_undrawable_coupling_side_writes_nothing(tmp_path, capsys):
    path = sizes_with(tmp_path, lambda driver: driver["coupling_um"].update(top=0.5))
    out = tmp_path / "out"
    assert cli.main(["layout", "--sizes", str(path), "--out", str(out)]) == 1
    assert "under MIM.a" in capsys.readouterr().err
    assert not out.exists()
