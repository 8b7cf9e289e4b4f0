import gdstk
import pytest

from dartpump import DartpumpError
from dartpump.kit import mim_capacitance, mim_density
from dartpump.layout import inspect
from dartpump.layout.layers import LAYERS


def layout(path, shapes, tops=1):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for index in range(tops):
        cell = library.new_cell(f"top{index}")
        for layer, (x0, y0, x1, y1) in shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


MIM = ("MIM", (0, 0, 20, 20))


def test_metal_just_under_mim_is_found(tmp_path):
    path = layout(tmp_path / "a.gds", [MIM, ("Metal3", (19.995, 5, 25, 6))])
    found = inspect.shapes_under(path)
    assert [metal for metal, _, _ in found] == ["Metal3"]
    assert found[0][2] == pytest.approx(0.005)


def test_metal_touching_mim_edge_is_not_under(tmp_path):
    path = layout(tmp_path / "a.gds", [MIM, ("Metal2", (20, 5, 25, 6)), ("Metal4", (-5, -5, 0, 0))])
    assert inspect.shapes_under(path) == []


def test_every_lower_metal_is_searched(tmp_path):
    shapes = [MIM] + [(metal, (1, 1, 2, 2)) for metal in ("Metal2", "Metal3", "Metal4")]
    shapes += [("Metal1", (1, 1, 2, 2)), ("Metal5", (1, 1, 2, 2))]
    found = inspect.shapes_under(layout(tmp_path / "a.gds", shapes))
    assert sorted(metal for metal, _, _ in found) == ["Metal2", "Metal3", "Metal4"]


def test_layout_without_mim_fails(tmp_path):
    with pytest.raises(DartpumpError, match="no MIM shape"):
        inspect.shapes_under(layout(tmp_path / "a.gds", [("Metal3", (0, 0, 1, 1))]))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(DartpumpError, match="no such layout"):
        inspect.shapes_under(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"this is not a GDS file")
    with pytest.raises(DartpumpError, match="cannot read the GDS"):
        inspect.shapes_under(path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(DartpumpError, match="expected one top cell, found 2"):
        inspect.shapes_under(layout(tmp_path / "a.gds", [MIM], tops=2))


def test_kit_density():
    area, perimeter = mim_density("ihp-sg13g2")
    assert area == pytest.approx(1.5e-15)
    assert perimeter == pytest.approx(40e-18)
    assert mim_density("ihp-sg13g2", "bcs")[0] == pytest.approx(0.9 * 1.5e-15)
    assert mim_capacitance(10, 10, (area, perimeter)) == pytest.approx(151.6e-15)


def test_unknown_kit_fails():
    with pytest.raises(DartpumpError, match="unknown kit 'nokit'"):
        mim_density("nokit")


def test_missing_corner_fails():
    with pytest.raises(DartpumpError, match="no section cap_nocorner"):
        mim_density("ihp-sg13g2", "nocorner")


# SINGLE CUTS

def test_junction_of_two_vias_passes(tmp_path):
    shapes = [("Metal1", (0, 0, 2, 1)), ("Metal2", (0, 0, 2, 1)),
              ("Via1", (0.2, 0.2, 0.39, 0.39)), ("Via1", (1.2, 0.2, 1.39, 0.39))]
    assert inspect.single_cuts(layout(tmp_path / "a.gds", shapes)) == []


def test_junction_of_one_via_is_found(tmp_path):
    shapes = [("Metal3", (0, 0, 2, 1)), ("Metal4", (0, 0, 2, 1)), ("Via3", (0.2, 0.2, 0.39, 0.39)),
              ("Metal3", (5, 0, 7, 1)), ("Metal4", (5, 0, 7, 1)),
              ("Via3", (5.2, 0.2, 5.39, 0.39)), ("Via3", (6.2, 0.2, 6.39, 0.39))]
    found = inspect.single_cuts(layout(tmp_path / "a.gds", shapes))
    assert [(via, round(x, 3)) for via, x, _ in found] == [("Via3", 0.295)]


def test_two_vias_on_separate_pieces_are_two_single_cuts(tmp_path):
    shapes = [("Metal1", (0, 0, 2, 1)), ("Metal2", (0, 0, 0.8, 1)), ("Metal2", (1.0, 0, 2, 1)),
              ("Via1", (0.2, 0.2, 0.39, 0.39)), ("Via1", (1.2, 0.2, 1.39, 0.39))]
    assert len(inspect.single_cuts(layout(tmp_path / "a.gds", shapes))) == 2


def test_via_without_metal_fails(tmp_path):
    shapes = [("Metal1", (0, 0, 2, 1)), ("Via1", (0.2, 0.2, 0.39, 0.39))]
    with pytest.raises(DartpumpError, match="has no Metal2 around it"):
        inspect.single_cuts(layout(tmp_path / "a.gds", shapes))
