import json
import re
import sys
import tomllib

import pytest

from dartpump import DartpumpError, cli, parasitics, sizes, sizing, spec
from dartpump.devices import Devices
from dartpump.driver import DriverTable
from dartpump.layout import power_stage
from dartpump.model import predict

from .conftest import CASES, ROOT, spec_with_estimates

sys.path.insert(0, str(ROOT / "tools"))
import trade_plot  # noqa: E402

SPECS = CASES / "spec"
SPEC = ROOT / "spec" / "dartpump.toml"
HAND = CASES / "driver" / "supply_hand.json"    # data/driver.json with a supply entry made by hand
BUILT = CASES / "driver" / "sizes.json"         # the sizes of the committed build
HAND_SIZES = CASES / "driver" / "sizes_hand.json"   # the sizes of commit bed49a9, those of the hand table


@pytest.mark.parametrize("values, lowest, expected", [
    ({"tt": 0.55, "ss_hot": 0.51, "ff_cold": 0.58}, True, "ss_hot"),
    ({"ss_hot": 0.51, "tt": 0.55, "ff_cold": 0.58}, True, "ss_hot"),
    ({"tt": 44.0, "ss_hot": 40.0, "ff_cold": 49.0}, False, "ff_cold"),
    ({"ff_cold": 49.0, "ss_hot": 40.0, "tt": 44.0}, False, "ff_cold"),
])
def test_worst_corner_in_both_orders(values, lowest, expected):
    assert sizing.worst(values, lowest) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(DartpumpError):
        sizing.worst({})


def size(case, tmp_path, capsys):
    out = tmp_path / "sizing"
    code = cli.main(["size", str(SPECS / case), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err, out


@pytest.mark.parametrize("case, row", [
    ("area_just_past.toml", "area"),
    ("current_just_past.toml", "clock current"),
    ("output_just_past.toml", "output voltage"),
    ("efficiency_just_past.toml", "efficiency"),
    ("ratio_just_past.toml", "output capacitor"),
    ("swing_just_past.toml", "boosted swing"),
])
def test_spec_just_past_a_limit_is_infeasible(case, row, tmp_path, capsys):
    code, _, error, out = size(case, tmp_path, capsys)
    assert code == 1
    assert error.startswith(f"dartpump: the {row} row cannot be met: the best value found")
    assert len(error.strip().splitlines()) == 1
    assert not out.exists()


def test_spec_just_inside_the_area_limit_is_sized(tmp_path, capsys):
    code, report, error, out = size("area_just_inside.toml", tmp_path, capsys)
    assert code == 0, error
    assert "area               98855 um2" in report
    assert (out / "dartpump.json").is_file()


@pytest.mark.parametrize("case, message", [
    ("nokit.toml", "unknown kit 'nokit'"),
    ("missing_load.toml", "missing key output.load_ma"),
    ("unknown_estimate.toml", "unknown key estimates.noise_db"),
    ("text_temperature.toml", "corner ss_hot: vdd and temp must be finite numbers"),
    ("corner_not_in_table.toml", "corner ss_warm is not in the device table"),
    ("corner_other_temperature.toml", "corner_other_temperature.toml differs from the device table"),
    ("corner_other_resistor.toml", "corner_other_resistor.toml differs from the device table"),
    ("supply_below_corner.toml", "dartpump.limits.toml has 1.14 V, 0.95 mV outside the supply range 1.14095 V"),
    ("supply_above_corner.toml", "dartpump.limits.toml has 1.26 V, 1.05 mV outside the supply range 1.13905 V"),
    ("trim_top_just_below.toml", "clock.trim_top_mhz of 49.99 is below clock.frequency_mhz of 50.0"),
    ("floor_above_target.toml", "the output floor of 0.5501 V in"),
    ("margin_nan.toml", "margins.output_mv must be a finite number, got nan"),
    ("range_inf.toml", "supply.range_pct must be a finite number, got inf"),
    ("search_inf.toml", "search.taper must be a list of positive finite numbers"),
    ("no_limits.toml", "missing key limits"),
    ("limits_in_spec.toml", "limits must name the limits file, not give the limits"),
    ("minimum_in_spec.toml", "unknown key output.minimum_v"),
    ("limits_missing.toml", "none.toml: no such file"),
    ("limits_unreadable.toml", "limits: cannot read"),
    ("garbled.toml", "garbled.toml:"),
    ("no_such_file.toml", "no such file"),
])
def test_garbled_spec_fails(case, message, tmp_path, capsys):
    code, _, error, out = size(case, tmp_path, capsys)
    assert code == 1
    assert message in error
    assert len(error.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("case", [
    "coarse.toml",                  # corners at both ends of the supply range
    "floor_at_target.toml",
    "trim_top_at_frequency.toml",
])
def test_spec_at_a_limit_loads(case):
    assert isinstance(spec.load(SPECS / case), spec.Spec)


def with_limits(name):
    """The coarse specification with another limits file beside it."""
    data = tomllib.loads((SPECS / "coarse.toml").read_text())
    data["limits"] = f"limits/{name}"
    return spec.check(data, str(SPECS / "coarse.toml"))


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "Expected ']]'"),
    ("no_clock_current.toml", "expected one [[spec]] row of figure conv.iclk_ua, found 0"),
    ("area_twice.toml", "expected one [[spec]] row of figure dartpump.area_um2, found 2"),
    ("area_without_max.toml", "the [[spec]] row of figure dartpump.area_um2 has no max"),
    ("unknown_process.toml", "corner ff_cold: unknown process corner 'nocorner'"),
    ("unknown_cap.toml", "corner ss_hot: unknown cap corner 'nocorner'"),
    ("clock_current_nan.toml", "the max of figure conv.iclk_ua must be a positive finite number, got nan"),
    ("area_inf.toml", "the max of figure dartpump.area_um2 must be a positive finite number, got inf"),
    ("temperature_inf.toml", "corner ss_hot: vdd and temp must be finite numbers"),
    ("nokit.toml", "the limits are for kit 'nokit', the specification for 'ihp-sg13g2'"),
])
def test_garbled_limits_fail(case, message):
    with pytest.raises(DartpumpError) as caught:
        with_limits(case)
    text = str(caught.value)
    assert text.startswith(f"{SPECS / 'limits' / case}: ")
    assert message in text
    assert "\n" not in text


@pytest.mark.parametrize("case, moved, value", [
    ("clock_current_66.toml", "current_ceiling", 63e-6),
    ("output_floor_045.toml", "output_floor", 0.46),
    ("efficiency_75.toml", "efficiency_floor", 0.78),
    ("area_132000.toml", "area_ceiling", 120000),
])
def test_ceilings_and_floors_come_from_the_limits_file(case, moved, value):
    # the locked 60 uA less the 3 uA margin, and each test limits file moves its own row alone
    floors = {"current_ceiling": 57e-6, "output_floor": 0.51, "efficiency_floor": 0.73,
              "area_ceiling": 150000 / 1.1}
    locked = spec.load(ROOT / "spec" / "dartpump.toml")
    for name, expected in floors.items():
        assert getattr(locked, name) == pytest.approx(expected)
    other = with_limits(case)
    assert other.limits_file == str(SPECS / "limits" / case)
    for name, expected in floors.items():
        assert getattr(other, name) == pytest.approx(value if name == moved else expected)


def test_spec_corners_are_the_locked_ones():
    included = tomllib.loads((ROOT / "signoff" / "dartpump.toml").read_text())["include"]
    locked_file = ROOT / included
    locked = tomllib.loads(locked_file.read_text())["corner"]
    specification = spec.load(ROOT / "spec" / "dartpump.toml")
    assert locked_file.samefile(specification.limits_file)
    corners = specification.corners
    assert [c.name for c in corners] == [c["name"] for c in locked]
    for ours, theirs in zip(corners, locked):
        assert (ours.process, ours.vdd, ours.temp) == (theirs["process"], theirs["vdd"], theirs["temp"])
        assert (ours.cap, ours.res) == (theirs.get("cap", "typ"), theirs.get("res", "typ"))
    assert specification.corner("tt").cap == "typ"


# THE SIZED DESIGN

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("sized")
    assert cli.main(["size", str(ROOT / "spec" / "dartpump.toml"), "--out", str(out)]) == 0
    return out / "dartpump.json"


def test_sized_design_meets_every_row(sized):
    data = json.loads(sized.read_text())
    floors = spec.load(ROOT / "spec" / "dartpump.toml")
    corners = data["report"]["corners"]
    assert min(c["vout_exact_v"] for c in corners.values()) >= floors.output_floor
    assert max(c["clock_current_ua"] for c in corners.values()) <= floors.current_ceiling * 1e6
    assert min(c["efficiency_exact_pct"] for c in corners.values()) >= 100 * floors.efficiency_floor
    assert min(c["boosted_swing"] for c in corners.values()) >= 0.9
    assert min(c["output_ratio"] for c in corners.values()) >= 5
    assert data["report"]["area_um2"] <= floors.area_ceiling
    assert data["report"]["halved"]["corner"] == "ss_hot"


def test_sized_design_builds(sized, tmp_path):
    plan = power_stage.plan(sizes.load(sized))
    data = json.loads(sized.read_text())
    assert plan.units == data["flying"]["units"]
    for name, switch in plan.switches.items():
        assert switch.width == pytest.approx(data["switches"][f"{name.lower()}_width_um"])
    assert cli.main(["netlist", "--sizes", str(sized), "--out", str(tmp_path)]) == 0
    assert cli.main(["layout", "--sizes", str(sized), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "power_stage.gds").is_file()


def test_sized_design_uses_the_table(sized):
    devices = Devices()
    data = json.loads(sized.read_text())
    assert data["generated_by"].startswith("dartpump size")
    assert data["driver"]["taper"] in devices.data["tapers"]


def test_parasitics_table_is_of_the_sized_design(sized):
    # data/parasitics.json must be regenerated with tools/parasitics.py whenever the sizing moves
    data = json.loads(sized.read_text())
    table = parasitics.load()
    assert data["report"]["parasitics_of_these_sizes"]
    assert table["sizes"]["flying_units"] == data["flying"]["units"]
    for name, width in table["sizes"]["switch_width_um"].items():
        assert width == pytest.approx(data["switches"][f"{name.lower()}_width_um"])


def test_driver_table_is_of_the_sized_design(sized):
    # data/driver.json must be regenerated with tools/driver.py whenever the sizing moves
    data = json.loads(sized.read_text())
    assert data["driver"]["source"] == {"table": "data/driver.json", "of_these_sizes": True}
    table = DriverTable()
    assert table.ratio == data["driver"]["coupling_ratio"]
    for name, width in table.sizes["switch_width_um"].items():
        assert width == pytest.approx(data["switches"][f"{name.lower()}_width_um"])
    assert table.sizes["coupling_um"] == data["driver"]["coupling_um"]
    assert table.sizes["delay_stages"] == data["driver"]["delay_stages"]


def test_sized_design_sits_only_at_the_allowed_taper_edge(sized):
    # the spec's tapers end where the device table or the driver's margins do; every other axis must
    # leave room on both sides
    tapers = sorted(spec.load(SPEC).search["taper"])
    edges = json.loads(sized.read_text())["report"]["edges"]
    assert edges == [{"axis": "taper", "end": "upper", "value": tapers[-1], "first": tapers[0], "last": tapers[-1],
                      "allowed": True}]


# CLOCK CURRENT OF THE MEASURED DRIVER

def drawn_point(sizer, table):
    switches = {name: power_stage.plan_switch(name, width, sizing.SWITCH_LENGTH)
                for name, width in table.widths.items()}
    point = sizer.point(table.sizes["flying_pf"] * 1e-12, switches, table.ratio, int(table.taper))
    sizer.evaluate(point)
    return point


def measured_sizer(table, specification=None):
    return sizing.Sizer(specification or spec.load(SPEC), Devices(), parasitics.load(), table)


@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    """The project's spec on a narrow search grid around the drawn cell, searched in about a second."""
    text = SPEC.read_text().replace('"../signoff/', f'"{ROOT}/signoff/')
    search = text.index("[search]")
    assert "\n[" not in text[search:]
    path = tmp_path_factory.mktemp("narrow") / "dartpump.toml"
    path.write_text(text[:search] + "[search]\nflying_pf = [80, 200, 1]\nnmos_width_um = [40, 80, 5]\n"
                    "coupling_ratio = [13, 15, 1]\ntaper = [8]\nallowed_at_edge = [\"taper\"]\n")
    return path


@pytest.fixture(scope="module")
def measured():
    table = DriverTable(HAND)
    sizer = measured_sizer(table)
    return sizer, drawn_point(sizer, table)


@pytest.fixture(scope="module")
def measured_report(measured):
    sizer, point = measured
    return sizing.report(sizing.Result(point=point, sizer=sizer, evaluated=1))


@pytest.mark.parametrize("step, met", [(-0.01, False), (0.01, True)])
def test_ceiling_just_past_the_measured_current(measured, step, met):
    # the drawn cell draws about 72 uA at ff_cold; a ceiling 0.01 uA under it fails the row
    sizer, point = measured
    current = max(point.current.values())
    assert sizing.worst(point.current, lowest=False) == "ff_cold"
    specification = spec.load(SPEC)
    specification.limits["clock_current_ua"] = current * 1e6 + step + specification.margins["clock_current_ua"]
    margins = measured_sizer(sizer.driver, specification).margins(point)
    assert (margins["clock current"] >= 0) == met
    assert margins["clock current"] == pytest.approx(step / (current * 1e6 + step), rel=1e-6)


def test_search_prices_the_measured_driver(narrow):
    # the drawn driver draws more than the formula said, so the spec's 57 uA cannot be met with its taper
    with pytest.raises(sizing.Infeasible, match="the clock current row cannot be met") as caught:
        sizing.search(spec.load(narrow), Devices(), parasitics.load(), driver_table=DriverTable(HAND))
    assert (caught.value.row, caught.value.corner) == ("clock current", "ff_cold")
    assert caught.value.value > 57e-6
    assert "uA at ff_cold, 1.26 V and 51 MHz, the top of the trim window" in str(caught.value)


def hotter(tmp_path, corner):
    """The hand table with 1.3 times the charge of every part at one corner."""
    data = json.loads(HAND.read_text())
    charge = data["corners"][corner]["supply"]["charge_fc"]
    for part in charge:
        charge[part] *= 1.3
    path = tmp_path / "driver.json"
    path.write_text(json.dumps(data))
    return DriverTable(path)


@pytest.mark.parametrize("corner, row", [("tt", "tt"), ("ff_cold_bcs", "ff_cold")])
def test_greatest_clock_current_in_both_orders(tmp_path, corner, row):
    # tt comes first of the table and ff_cold_bcs, a crossing that the row leaves out, comes last
    table = hotter(tmp_path, corner)
    sizer = measured_sizer(table)
    point = drawn_point(sizer, table)
    data, text = sizing.report(sizing.Result(point=point, sizer=sizer, evaluated=1))
    assert sizing.worst(point.current, lowest=False) == row
    assert f"clock current: {point.current[row] * 1e6:.1f} uA at {row} and 51 MHz" in text
    totals = {name: entry["clock_current_ua"] for name, entry in data["report"]["table_corners"].items()}
    assert max(totals, key=totals.get) == corner
    assert f"  greatest {totals[corner]:.1f} uA at {corner};" in text


def test_report_gives_the_clock_current_by_part_at_every_corner(measured, measured_report):
    sizer, point = measured
    data, text = measured_report
    found = data["report"]["table_corners"]
    assert list(found) == sizer.devices.corners
    for corner, entry in found.items():
        parts = entry["clock_parts_ua"]
        assert entry["clock_current_ua"] == pytest.approx(sum(parts.values()), rel=1e-12)
        largest = max(parts, key=parts.get)
        assert re.search(rf"^{corner} +{entry['clock_current_ua']:.1f} .*  {largest}, \d+ %$", text, re.M)
    for corner in point.current:
        assert found[corner]["clock_current_ua"] == pytest.approx(point.current[corner] * 1e6, rel=1e-12)
    assert max(found["ff_cold"]["clock_parts_ua"], key=found["ff_cold"]["clock_parts_ua"].get) == "bot"
    assert found["ff_cold"]["clock_parts_ua"]["ring"] == pytest.approx(4.0)


def test_efficiency_prices_the_measured_driver(measured):
    # ss_hot at 50 MHz: the driver costs VDD times its current, and the ring VDD times 4 uA
    sizer, point = measured
    vout = point.vout["ss_hot"]
    vdd = sizer.devices.supply("ss_hot")
    driver = sizer.driver_current("ss_hot", point.switches, point.ratio, point.taper, vout, 50e6)
    result = predict(sizer.design("ss_hot", point, vout, 50e6))
    assert result.losses["gate drive"] + result.losses["clock"] == pytest.approx(vdd * (driver + 4e-6), rel=1e-12)
    output = vout * 1e-3
    conduction = (0.5 * vdd - vout) * 1e-3
    plates = result.losses["bottom plate"] + result.losses["top plate"]
    by_hand = output / (output + conduction + plates + vdd * (driver + 4e-6))
    assert point.efficiency["ss_hot"] == pytest.approx(by_hand, rel=1e-12)


# PREDICTION FOR BUILT SIZES

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_predict_sizes_gives_the_reports_efficiency(measured_report, corner, tmp_path, capsys):
    # the sizes file of the drawn point, priced again by predict with the driver and the ring
    data, _ = measured_report
    path = tmp_path / "dartpump.json"
    path.write_text(json.dumps(data))
    code = cli.main(["predict", "--sizes", str(path), "--corner", corner, "--fs", "50meg", "--driver", str(HAND),
                     "--json"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = json.loads(captured.out)
    assert 100 * figures["efficiency"] == pytest.approx(data["report"]["corners"][corner]["efficiency_pct"], abs=0.01)
    assert figures["driver_current_a"] * 51 / 50 + 4e-6 == pytest.approx(
        data["report"]["corners"][corner]["clock_current_ua"] * 1e-6, rel=1e-4)


@pytest.mark.parametrize("corner", ["ff_cold", "ss_hot_wcs"])
def test_predicted_driver_current_of_the_drawn_sizes(corner):
    table = DriverTable(HAND)
    vout = table.vout(corner)
    total = sum(table.charge(corner).values())
    top = sizing.predicted_driver_current(HAND_SIZES, corner, vout, table_path=HAND)
    assert top == pytest.approx(51e6 * total, rel=1e-12)
    assert sizing.predicted_driver_current(HAND_SIZES, corner, vout, fs=50e6, table_path=HAND) == \
        pytest.approx(50e6 * total, rel=1e-12)


@pytest.mark.parametrize("built, corner, options, message", [
    (CASES / "stage_sizes.json", "tt", {}, "has no driver.coupling_ratio"),
    (BUILT, "ss_warm", {}, "corner ss_warm is not in the device table"),
    (BUILT, "tt", {"table_path": CASES / "stage_sizes.json"}, "the driver table has no sizes"),
])
def test_predicted_driver_current_refuses(built, corner, options, message):
    with pytest.raises(DartpumpError, match=message):
        sizing.predicted_driver_current(built, corner, 0.55, **{"table_path": HAND, **options})


def test_predicted_driver_current_of_a_table_without_supply(tmp_path):
    data = json.loads(HAND.read_text())
    data["corners"]["ss_hot"].pop("supply")
    path = tmp_path / "driver.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DartpumpError, match="corner ss_hot of the driver table has no supply"):
        sizing.predicted_driver_current(BUILT, "tt", 0.55, table_path=path)


def test_predicted_driver_current_of_a_spec_with_estimates(tmp_path):
    path = spec_with_estimates(tmp_path)
    with pytest.raises(DartpumpError, match="which exclude the driver table"):
        sizing.predicted_driver_current(BUILT, "tt", 0.55, spec_path=path, table_path=HAND)
    sizer = sizing.built_sizer(path)
    switches, ratio, taper = sizing.built_point(BUILT)
    formula = sizer.driver_current("tt", switches, ratio, taper, 0.55, 51e6)
    assert sizing.predicted_driver_current(BUILT, "tt", 0.55, spec_path=path) == pytest.approx(formula, rel=1e-12)


# THE TRADE OF AREA AGAINST CLOCK CURRENT

def test_trade_ceiling_just_past_the_least_current(narrow):
    # the least current that meets every other row, and ceilings 0.005 uA either side of it
    specification = spec.load(narrow)
    specification.limits["clock_current_ua"] = 45.0 + specification.margins["clock_current_ua"]
    with pytest.raises(sizing.Infeasible) as caught:
        sizing.search(specification, Devices(), parasitics.load(), driver_table=DriverTable(HAND))
    least = caught.value.value * 1e6
    paths = {"spec": str(narrow), "driver": str(HAND), "devices": None, "parasitics": None}
    above = trade_plot.search_at((least + 0.005, paths))
    assert above["area_um2"] < 150000 / 1.1 and above["clock_ua"] <= least + 0.005
    assert above["worst_corner"] == "ff_cold" and above["best_without_a_point"] == ""
    under = trade_plot.search_at((least - 0.005, paths))
    assert under["area_um2"] == "none" and under["clock_ua"] == ""
    assert under["best_without_a_point"] == f"clock current {least:.4g} uA at ff_cold"


@pytest.mark.parametrize("arguments, code, message", [
    (["--ceilings", "60", "50", "2"], 2, "--ceilings takes a positive first value"),
    (["--ceilings", "45", "75", "0"], 2, "--ceilings takes a positive first value"),
    (["--driver", str(CASES / "driver" / "sizes.json")], 1, "the driver table has no sizes"),
    (["--driver", str(ROOT / "data" / "nodriver.json")], 1, "no driver table"),
    (["--driver", str(HAND), "--sizes", str(CASES / "stage_sizes.json")], 1, "stage_sizes.json has no report.area_um2"),
])
def test_trade_refuses_and_writes_nothing(arguments, code, message, tmp_path, capsys):
    outputs = ["--out", str(tmp_path / "trade.png"), "--table", str(tmp_path / "trade.csv")]
    try:
        status = trade_plot.main([*arguments, *outputs])
    except SystemExit as stop:
        status = stop.code
    assert status == code
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []

