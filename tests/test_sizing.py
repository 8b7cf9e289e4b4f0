import json
import tomllib

import pytest

from dartpump import DartpumpError, cli, parasitics, sizes, sizing, spec
from dartpump.devices import Devices
from dartpump.driver import DriverTable
from dartpump.layout import power_stage

from .conftest import CASES, ROOT

SPECS = CASES / "spec"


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
    # the device table holds tapers 6, 7 and 8 alone; every other axis must leave room on both sides
    edges = json.loads(sized.read_text())["report"]["edges"]
    assert edges == [{"axis": "taper", "end": "upper", "value": 8, "first": 6, "last": 8, "allowed": True}]
