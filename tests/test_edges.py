import json
import tomllib

import pytest

from dartpump import cli, parasitics, sizing, spec
from dartpump.devices import Devices

from .conftest import CASES

SPECS = CASES / "spec"


def size(case, tmp_path, capsys):
    out = tmp_path / "sizing"
    code = cli.main(["size", str(SPECS / case), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err, out


# EDGES OF THE SEARCH GRID

@pytest.mark.parametrize("case, axis, text", [
    ("edge_flying_lower.toml", "flying_pf", "flying capacitance 80 pF at the lower end of search.flying_pf, "
                                            "80 to 200 pF"),
    ("edge_flying_upper.toml", "flying_pf", "flying capacitance 120 pF at the upper end of search.flying_pf, "
                                            "80 to 120 pF"),
    ("edge_width_lower.toml", "nmos_width_um", "SW_GND width 60 um at the lower end of search.nmos_width_um, "
                                               "60 to 120 um"),
    ("edge_width_upper.toml", "nmos_width_um", "SW_GND width 60 um at the upper end of search.nmos_width_um, "
                                               "20 to 60 um"),
    ("edge_ratio_lower.toml", "coupling_ratio", "coupling ratio 13 at the lower end of search.coupling_ratio, "
                                                "13 to 15"),
    ("edge_ratio_upper.toml", "coupling_ratio", "coupling ratio 13 at the upper end of search.coupling_ratio, "
                                                "11 to 13"),
    ("edge_taper_upper.toml", "taper", "driver taper 7 at the upper end of search.taper, 6 to 7"),
    ("edge_taper_only.toml", "taper", "driver taper 7, the only value of search.taper"),
])
def test_sizes_at_a_refused_edge_fail(case, axis, text, tmp_path, capsys):
    code, report, error, out = size(case, tmp_path, capsys)
    assert code == 1
    assert error.startswith("dartpump: the chosen point sits at an edge of the search grid")
    assert text in error
    assert len(error.strip().splitlines()) == 1
    assert f"search edge        {text}, NOT allowed" in report
    refused = [name for name in sizing.AXES if f"search.{name}," in error or f"search.{name}." in error]
    assert refused == [axis]
    assert not out.exists()


def test_sizes_at_an_allowed_edge_are_written(tmp_path, capsys):
    code, report, error, out = size("edge_allowed.toml", tmp_path, capsys)
    assert code == 0, error
    assert error == ""
    assert ("search edge        flying capacitance 80 pF at the lower end of search.flying_pf, 80 to 200 pF, "
            "allowed by search.allowed_at_edge") in report
    assert "search edge        driver taper 8 at the upper end of search.taper, 6 to 8, allowed" in report
    edges = json.loads((out / "dartpump.json").read_text())["report"]["edges"]
    assert edges == [
        {"axis": "flying_pf", "end": "lower", "value": 80, "first": 80, "last": 200, "allowed": True},
        {"axis": "taper", "end": "upper", "value": 8, "first": 6, "last": 8, "allowed": True},
    ]


def test_wider_grid_moves_the_flying_capacitance_off_its_edge():
    # edge_flying_lower.toml as it is, then with its flying grid taken down to 40 pF
    data = tomllib.loads((SPECS / "edge_flying_lower.toml").read_text())
    devices, table = Devices(), parasitics.load()
    at_edge = sizing.search(spec.check(data, str(SPECS / "edge_flying_lower.toml")), devices, table)
    data["search"]["flying_pf"] = [40, 200, 20]
    wider = sizing.search(spec.check(data, str(SPECS / "edge_flying_lower.toml")), devices, table)
    assert at_edge.point.flying == pytest.approx(80e-12)
    assert wider.point.flying == pytest.approx(60e-12)
    assert wider.point.area < 0.9 * at_edge.point.area
    assert [edge["axis"] for edge in wider.edges] == ["taper"]


def test_sizes_inside_the_grid_name_the_allowed_taper_alone(tmp_path, capsys):
    code, report, error, out = size("edge_inside.toml", tmp_path, capsys)
    assert code == 0, error
    edges = json.loads((out / "dartpump.json").read_text())["report"]["edges"]
    assert [(edge["axis"], edge["end"], edge["allowed"]) for edge in edges] == [("taper", "upper", True)]


class Chosen:
    """The fields of a point that the edge check reads."""

    def __init__(self, flying_pf=120, reference=60, ratio=13, taper=7):
        self.flying = flying_pf * 1e-12
        self.reference = reference
        self.ratio = ratio
        self.taper = taper


def grid_spec(**search):
    data = tomllib.loads((SPECS / "edge_inside.toml").read_text())
    data["search"] = {"flying_pf": [80, 200, 20], "nmos_width_um": [40, 120, 20], "coupling_ratio": [11, 15, 2],
                      "taper": [6, 7, 8], **search}
    return spec.check(data, str(SPECS / "edge_inside.toml"))


@pytest.mark.parametrize("point, expected", [
    (Chosen(), []),
    (Chosen(flying_pf=100), []),                      # one step inside either end
    (Chosen(flying_pf=180), []),
    (Chosen(flying_pf=80), [("flying_pf", "lower")]),
    (Chosen(flying_pf=200), [("flying_pf", "upper")]),
    (Chosen(reference=40), [("nmos_width_um", "lower")]),
    (Chosen(reference=120), [("nmos_width_um", "upper")]),
    (Chosen(ratio=11), [("coupling_ratio", "lower")]),
    (Chosen(ratio=15), [("coupling_ratio", "upper")]),
    (Chosen(taper=6), [("taper", "lower")]),
    (Chosen(taper=8), [("taper", "upper")]),
    (Chosen(flying_pf=80, taper=8), [("flying_pf", "lower"), ("taper", "upper")]),
])
def test_edges_of_hand_points(point, expected):
    found = sizing.edges(grid_spec(), point)
    assert [(edge["axis"], edge["end"]) for edge in found] == expected
    assert not any(edge["allowed"] for edge in found)


@pytest.mark.parametrize("tapers", [[6, 8], [8, 6]])
def test_taper_ends_in_both_orders(tapers):
    lower = sizing.edges(grid_spec(taper=tapers), Chosen(taper=6))
    upper = sizing.edges(grid_spec(taper=tapers), Chosen(taper=8))
    assert [(edge["end"], edge["first"], edge["last"]) for edge in lower] == [("lower", 6, 8)]
    assert [(edge["end"], edge["first"], edge["last"]) for edge in upper] == [("upper", 6, 8)]


def test_grid_of_one_value_is_both_ends():
    found = sizing.edges(grid_spec(coupling_ratio=[13, 13, 1]), Chosen())
    assert [(edge["axis"], edge["end"]) for edge in found] == [("coupling_ratio", "both")]


def test_allowed_axis_is_marked_and_passes():
    found = sizing.edges(grid_spec(allowed_at_edge=["taper"]), Chosen(flying_pf=200, taper=8))
    assert [(edge["axis"], edge["allowed"]) for edge in found] == [("flying_pf", False), ("taper", True)]
    assert sizing.edge_error(sizing.Result(point=None, sizer=None, evaluated=0, edges=found)).count("search.") == 2
    allowed = [edge for edge in found if edge["allowed"]]
    assert sizing.edge_error(sizing.Result(point=None, sizer=None, evaluated=0, edges=allowed)) is None


@pytest.mark.parametrize("case, message", [
    ("edge_unknown_axis.toml", "search.allowed_at_edge names 'gap_ps', which is not a search axis; the axes are "
                               "flying_pf, nmos_width_um, coupling_ratio, taper"),
    ("edge_not_a_list.toml", "search.allowed_at_edge must be a list of search axes, got 'taper'"),
    ("edge_not_text.toml", "search.allowed_at_edge must be a list of search axes, got [4]"),
    ("edge_twice.toml", "search.allowed_at_edge names taper twice"),
])
def test_garbled_allowed_edges_fail(case, message, tmp_path, capsys):
    code, _, error, out = size(case, tmp_path, capsys)
    assert code == 1
    assert message in error
    assert len(error.strip().splitlines()) == 1
    assert not out.exists()


def test_locked_spec_allows_the_taper_alone():
    specification = spec.load(CASES.parent.parent / "spec" / "dartpump.toml")
    assert specification.search["allowed_at_edge"] == ["taper"]


# WHERE AN INFEASIBLE ROW WAS EVALUATED

@pytest.mark.parametrize("case, where", [
    ("current_just_past.toml", "uA at ff_cold, 1.26 V and 51 MHz, the top of the trim window "
                               "(clock.trim_top_mhz), against 50.73 uA with margin"),
    ("clock_25_trim_51.toml", "is 65.88 uA at ff_cold, 1.26 V and 51 MHz, the top of the trim window "
                              "(clock.trim_top_mhz), against 57 uA with margin"),
    ("output_just_past.toml", "V at ss_hot, 1.14 V and 50 MHz, the bottom of the trim window "
                              "(clock.frequency_mhz), against"),
    ("efficiency_just_past.toml", "% at ss_hot, 1.14 V and 50 MHz, against"),
    ("ratio_just_past.toml", "times C at ss_hot_wcs, 1.14 V and an output of 0.5 V, against"),
    ("swing_just_past.toml", "of VDD at ff_cold_bcs, 1.26 V, against"),
    ("area_just_past.toml", "is 98855 um2, against 98855 um2 with margin"),
])
def test_infeasible_row_names_where_it_was_evaluated(case, where, tmp_path, capsys):
    code, _, error, out = size(case, tmp_path, capsys)
    assert code == 1
    assert where in error
    assert len(error.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("values, lowest, expected", [
    ({"tt": 0.55, "ss_hot": 0.51}, True, (0.51, "ss_hot")),
    ({"ss_hot": 0.51, "tt": 0.55}, True, (0.51, "ss_hot")),
    ({"tt": 44.0, "ff_cold": 49.0}, False, (49.0, "ff_cold")),
    ({"ff_cold": 49.0, "tt": 44.0}, False, (49.0, "ff_cold")),
    ({}, True, None),
])
def test_worst_figure_keeps_its_corner_in_both_orders(values, lowest, expected):
    assert sizing.worst_figure(values, lowest) == expected


@pytest.mark.parametrize("row, first, second, expected", [
    ("output voltage", (0.49, "ss_hot"), (0.50, "tt"), (0.50, "tt")),
    ("output voltage", (0.50, "tt"), (0.49, "ss_hot"), (0.50, "tt")),
    ("clock current", (58e-6, "ff_cold"), (59e-6, "tt"), (58e-6, "ff_cold")),
    ("clock current", (59e-6, "tt"), (58e-6, "ff_cold"), (58e-6, "ff_cold")),
    ("area", (99000.0, None), (98000.0, None), (98000.0, None)),
    ("area", (98000.0, None), (99000.0, None), (98000.0, None)),
])
def test_best_figure_over_points_in_both_orders(row, first, second, expected):
    table = {}
    sizing.keep(table, row, first)
    sizing.keep(table, row, second)
    assert table == {row: expected}
