import math
import re

import gdstk
import pytest

from dartpump import DartpumpError
from dartpump.driver import CLAMPS, DriverPlan, EN_INVERTER, REST, REST_INVERTER, complement_capacitance
from dartpump.kit import mim_density
from dartpump.layout import boost, inspect, rules
from dartpump.layout.geometry import LayoutError
from dartpump.layout.layers import LAYERS, METALS, VIA_BELOW
from dartpump.layout.mim import LARGEST_SIDE
from dartpump.layout.power_stage import unit_side

# coupling capacitances of the sized design at the typical corner
COUPLING = {"top": 1476e-15, "bot": 2344e-15}

LEFT_PORTS = ("TOPD", "TOPDB", "BOTD", "BOTDB", "EN", "ENB", "VDD", "VSS", "VOUT")
TWO_VIAS = 2 * rules.VN_A + rules.VN_B + 2 * rules.VN_C1


def driver_plan(scale=1.0, **sides):
    density = mim_density("ihp-sg13g2")
    coupling = {name: unit_side(scale * value, density) for name, value in COUPLING.items()}
    for name in ("topb", "botb"):
        coupling[name] = unit_side(complement_capacitance(name), density)
    coupling.update(sides)
    return DriverPlan(coupling=coupling)


def write(plan, path, x=0.0, y=0.0):
    cell = gdstk.Cell("boost_test")
    block = boost.draw_boost(cell, x, y, plan)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return block


@pytest.fixture(scope="module", params=[1.0, 2.0], ids=["sized", "double"])
def drawn(request, tmp_path_factory):
    plan = driver_plan(request.param)
    path = tmp_path_factory.mktemp("boost") / "boost.gds"
    return plan, write(plan, path, 10.0, 20.0), path


# NETS FROM THE SHAPES

def centre(polygon):
    return tuple(sum(values) / len(polygon.points) for values in zip(*polygon.points))


def diffusion_on(path, layer, point):
    """Activ pieces that a contact joins to the net of the metal at point."""
    vias = [VIA_BELOW[metal] for metal in METALS[1:]]
    shapes = inspect.read_layers(path, METALS + vias + ["Cont", "Activ", "pSD", "NWell"])
    pieces = {metal: gdstk.boolean(shapes[metal], [], "or") for metal in METALS}

    def owner(metal, where):
        return next((index for index, piece in enumerate(pieces[metal]) if piece.contain(where)), None)

    links = {}
    for lower, upper in zip(METALS, METALS[1:]):
        for cut in shapes[VIA_BELOW[upper]]:
            ends = ((lower, owner(lower, centre(cut))), (upper, owner(upper, centre(cut))))
            if None not in (ends[0][1], ends[1][1]):
                links.setdefault(ends[0], set()).add(ends[1])
                links.setdefault(ends[1], set()).add(ends[0])

    start = (layer, owner(layer, point))
    if start[1] is None:
        raise DartpumpError(f"no {layer} at {point}")
    net, queue = {start}, [start]
    while queue:
        for neighbour in links.get(queue.pop(), ()):
            if neighbour not in net:
                net.add(neighbour)
                queue.append(neighbour)

    metal1 = [pieces["Metal1"][index] for metal, index in net if metal == "Metal1"]
    activ = gdstk.boolean(shapes["Activ"], [], "or")
    found = {}
    for cut in shapes["Cont"]:
        where = centre(cut)
        if any(piece.contain(where) for piece in metal1):
            for index, piece in enumerate(activ):
                if piece.contain(where):
                    found[index] = piece
    return list(found.values()), shapes


def n_diffusion_on(path, layer, point):
    """Contacted Activ of the net that is not wholly inside both pSD and NWell."""
    found, shapes = diffusion_on(path, layer, point)
    return [piece for piece in found
            if gdstk.boolean(piece, shapes["pSD"], "not") or gdstk.boolean(piece, shapes["NWell"], "not")]


def plate_centre(path, side):
    units = [polygon for polygon in inspect.read_layers(path, ["MIM"])["MIM"]
             if math.isclose(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0], side, abs_tol=1e-6)]
    assert len(units) == 1
    return centre(units[0])


def small_layout(path, shapes):
    cell = gdstk.Cell("probe")
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


CONTACTED = [("Metal1", (0, 0, 1, 1)), ("Cont", (0.42, 0.42, 0.58, 0.58)), ("Activ", (0.2, 0.2, 0.8, 0.8))]


@pytest.mark.parametrize("implant, well, found", [
    ((0.02, 0.02, 0.98, 0.98), (-1, -1, 2, 2), 0),
    ((0.205, 0.02, 0.98, 0.98), (-1, -1, 2, 2), 1),
    ((0.02, 0.02, 0.98, 0.98), (0.205, -1, 2, 2), 1),
    ((0.02, 0.02, 0.98, 0.98), None, 1),
])
def test_n_diffusion_check_by_hand(tmp_path, implant, well, found):
    shapes = CONTACTED + [("pSD", implant)] + ([("NWell", well)] if well else [])
    path = small_layout(tmp_path / "probe.gds", shapes)
    assert len(n_diffusion_on(path, "Metal1", (0.1, 0.1))) == found


def test_n_diffusion_check_needs_a_net(tmp_path):
    path = small_layout(tmp_path / "probe.gds", CONTACTED)
    with pytest.raises(DartpumpError, match="no Metal1 at"):
        n_diffusion_on(path, "Metal1", (5, 5))
    with pytest.raises(DartpumpError, match="no such layout"):
        n_diffusion_on(tmp_path / "none.gds", "Metal1", (0.1, 0.1))


# THE DRAWN BLOCK

def test_ports_on_their_edges(drawn):
    _, block, path = drawn
    box = block.bbox
    assert (box.x0, box.y0) == (10.0, 20.0)
    assert set(block.ports) == set(LEFT_PORTS) | {"G_TOP", "G_BOT"}
    metal3 = inspect.read_layers(path, ["Metal3"])["Metal3"]
    for net, port in block.ports.items():
        assert not gdstk.boolean(gdstk.rectangle((port.x0, port.y0), (port.x1, port.y1)), metal3, "not"), net
        if net in LEFT_PORTS:
            assert port.x0 == box.x0, net
            assert port.height >= (2.0 if net in ("VDD", "VSS", "VOUT") else TWO_VIAS) - 1e-9, net
        else:
            assert port.y1 == box.y1, net
            assert port.width >= TWO_VIAS, net


def test_no_lower_metal_under_mim(drawn):
    _, _, path = drawn
    assert len(inspect.read_layers(path, ["MIM"])["MIM"]) == 4
    assert inspect.shapes_under(path) == []


def test_every_junction_has_two_vias(drawn):
    _, _, path = drawn
    assert inspect.single_cuts(path) == []


def test_no_n_diffusion_on_the_negative_gates(drawn):
    plan, _, path = drawn
    for name in ("bot", "botb"):
        point = plate_centre(path, plan.coupling[name])
        assert diffusion_on(path, "TopMetal1", point)[0], name
        assert n_diffusion_on(path, "TopMetal1", point) == [], name
    # the same check finds the NMOS drains on G_TOP
    assert n_diffusion_on(path, "TopMetal1", plate_centre(path, plan.coupling["top"]))


def test_drawn_fingers_match_the_netlist(drawn):
    plan, _, path = drawn
    shapes = inspect.read_layers(path, ["GatPoly", "Activ"])
    channels = gdstk.boolean(shapes["GatPoly"], shapes["Activ"], "and")
    fingers = sum(int(count) for count in re.findall(r"ng=(\d+)", boost.boost_netlist(plan)))
    assert len(channels) == fingers


# NETLIST

def test_netlist_has_every_device_once():
    text = boost.boost_netlist(driver_plan())
    lines = text.strip().splitlines()
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names)) == 18
    assert not re.search(r"\bm\s*=", text)
    connections = sorted(" ".join(line.split()[1:6]) for line in lines if "sg13_lv" in line)
    assert connections == sorted([
        "G_TOP G_TOPB VOUT VSS sg13_lv_nmos", "G_TOPB G_TOP VOUT VSS sg13_lv_nmos",
        "G_BOT G_BOTB VOUT VOUT sg13_lv_pmos", "G_BOTB G_BOT VOUT VOUT sg13_lv_pmos",
        "G_TOP RESTN VOUT VSS sg13_lv_nmos", "G_TOPB RESTN VOUT VSS sg13_lv_nmos",
        "G_BOT RESTP VOUT VOUT sg13_lv_pmos", "G_BOTB RESTP VOUT VOUT sg13_lv_pmos",
        "RESTN EN VDD VDD sg13_lv_pmos", "RESTN EN VOUT VSS sg13_lv_nmos",
        "RESTP ENB VOUT VOUT sg13_lv_pmos", "RESTP ENB VSS VSS sg13_lv_nmos",
        "ENB EN VDD VDD sg13_lv_pmos", "ENB EN VSS VSS sg13_lv_nmos",
    ])
    widths = sorted(float(width) for width in re.findall(r"sg13_lv_\w+ w=([0-9.]+)u l=0.13u", text))
    assert widths == sorted(list(CLAMPS.values()) + list(REST.values()) + 2 * list(REST_INVERTER)
                           + list(EN_INVERTER))
    assert re.search(r"^Xccb G_BOT BOTD cap_cmim w=39.475u l=39.475u$", text, re.M)
    assert re.search(r"^Xcctb G_TOPB TOPDB cap_cmim w=6.165u l=6.165u$", text, re.M)


# LIMITS AND GARBLED PLANS

def test_largest_mim_unit_draws(tmp_path):
    write(driver_plan(bot=LARGEST_SIDE), tmp_path / "largest.gds")


def test_mim_unit_just_over_the_limit_fails(tmp_path):
    plan = driver_plan(bot=LARGEST_SIDE + 0.005)
    with pytest.raises(LayoutError, match="over MIM.g"):
        write(plan, tmp_path / "over.gds")
    with pytest.raises(LayoutError, match="over MIM.g"):
        boost.boost_netlist(plan)


def test_capacitor_too_small_for_its_row_fails(tmp_path):
    with pytest.raises(LayoutError, match="G_TOP stack .* is not over its capacitor"):
        write(driver_plan(top=4.0), tmp_path / "small.gds")


def test_narrowest_device_draws_and_one_step_less_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(CLAMPS, "topb", 0.3)
    write(driver_plan(), tmp_path / "narrow.gds")
    monkeypatch.setitem(CLAMPS, "topb", 0.295)
    with pytest.raises(LayoutError, match="under the contacted minimum"):
        write(driver_plan(), tmp_path / "narrower.gds")


@pytest.mark.parametrize("coupling, message", [
    ({"top": 31.315, "topb": 4.98, "bot": 39.475}, "no coupling capacitor botb"),
    ({"top": 31.315, "topb": 4.98, "bot": float("nan"), "botb": 6.055}, "must be a finite number"),
    ({"top": "31.315", "topb": 4.98, "bot": 39.475, "botb": 6.055}, "must be a finite number"),
])
def test_garbled_plan_fails(tmp_path, coupling, message):
    plan = DriverPlan(coupling=coupling)
    with pytest.raises(LayoutError, match=message):
        write(plan, tmp_path / "garbled.gds")
    with pytest.raises(LayoutError, match=message):
        boost.boost_netlist(plan)
