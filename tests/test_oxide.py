import numpy as np
import pytest

from dartpump import DartpumpError, measure, oxide, parasitics

from .conftest import CASES, write_raw

CELLS = CASES / "oxide" / "cells.spice"
DECK = CASES / "oxide" / "deck.sp"
NS = 1e-9
PS = 1e-12
THRESHOLDS = {"nmos": 0.4, "pmos": 0.4}


# RAW FILES

def test_raw_round_trip(tmp_path):
    time = np.array([0.0, 1 * NS, 2 * NS])
    write_raw(tmp_path / "run.raw", time, {"vout": np.array([0.5, 0.6, 0.7]), "xd.enb": np.array([1.2, 0.0, 1.2])})
    read_time, vectors = measure.read_raw(tmp_path / "run.raw")
    assert read_time.tolist() == time.tolist()
    assert set(vectors) == {"vout", "xd.enb"}
    assert vectors["xd.enb"].tolist() == [1.2, 0.0, 1.2]


def rewrite(path, old, new):
    path.write_bytes(path.read_bytes().replace(old, new, 1))


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("text", "not a binary raw file"),
    ("complex", "must be real"),
    ("count", "does not hold 4 numbered variables"),
    ("points", "bytes of data"),
    ("cut", "bytes of data"),
    ("order", "first variable is v(vout)"),
    ("backwards", "do not rise"),
    ("nan", "not a finite number"),
])
def test_raw_refused(tmp_path, case, message):
    path = tmp_path / "run.raw"
    time = np.array([0.0, 1 * NS, 2 * NS])
    vectors = {"vout": np.array([0.5, 0.6, 0.7]), "en": np.array([1.2, 1.2, 0.0])}
    if case == "backwards":
        time = time[::-1].copy()
    if case == "nan":
        vectors["en"][1] = np.nan
    if case != "missing":
        write_raw(path, time, vectors, flags="complex" if case == "complex" else "real")
    if case == "text":
        rewrite(path, b"Binary:", b"Values:")
    elif case == "count":
        rewrite(path, b"No. Variables: 3", b"No. Variables: 4")
    elif case == "points":
        rewrite(path, b"No. Points: 3", b"No. Points: 4")
    elif case == "cut":
        path.write_bytes(path.read_bytes()[:-8])
    elif case == "order":
        rewrite(path, b"\t0\ttime\ttime\n\t1\tv(vout)", b"\t0\tv(vout)\ttime\n\t1\ttime")
    with pytest.raises(DartpumpError, match=message.replace("(", r"\(").replace(")", r"\)")):
        measure.read_raw(path)


# TIME ABOVE A LEVEL

@pytest.mark.parametrize("level, expected", [
    (1.0, 2.0),         # a triangle to 1.5 V over 4 ns, above 1 V for a third of its width
    (1.5, 0.0),         # touches the level only
    (1.49, 0.04),
    (0.0, 6.0),
])
def test_time_above(level, expected):
    time = np.array([0.0, 1.0, 4.0, 7.0]) * NS
    values = np.array([0.0, 0.0, 1.5, 0.0])
    assert measure.time_above(time, values, level) == pytest.approx(expected * NS, abs=1e-15)


def test_time_above_refused():
    with pytest.raises(DartpumpError, match="level must be a finite number"):
        measure.time_above([0.0, 1.0], [0.0, 1.0], np.nan)
    with pytest.raises(DartpumpError, match="one value for each time point"):
        measure.time_above([0.0, 1.0], [0.0], 0.5)


# CELLS AND DEVICES

def test_read_cells():
    cells = parasitics.read_cells(CELLS)
    assert list(cells) == ["phase_driver", "power_stage"]
    assert len(cells["phase_driver"].devices) == 5
    assert cells["power_stage"].ports == ["VIN", "VOUT", "VSS", "G_IN", "G_TOP", "G_BOT", "G_GND"]
    with pytest.raises(DartpumpError, match="a second .subckt; the extraction is flat"):
        parasitics.read(CELLS)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "name used before"),
    (".subckt a x\nR0 x y 1\n", "no complete .subckt"),
    ("R0 x y 1\n.subckt a x\n.ends\n", "outside the extracted subcircuit"),
    ("* nothing\n", "no complete .subckt"),
])
def test_read_cells_refused(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(DartpumpError, match=message):
        parasitics.read_cells(tmp_path / "cells.spice")


def test_devices_of_each_cell():
    found = {device.name: device for device in oxide.devices(CELLS, DECK)}
    assert set(found) == {"xd.X0", "xd.X1", "xd.X2", "xd.X3", "xs.X0", "xs.X1", "xs.X2"}
    assert found["xd.X0"].nodes == ("xd.clkb__a_1t0", "clk", "xd.vss__label1", "0")
    assert found["xs.X0"].nodes == ("xs.ct__1", "g_top", "vout", "0")
    assert found["xd.X2"].kind == "pmos"
    groups = {name: device.group for name, device in found.items()}
    assert groups == {"xd.X0": "logic", "xd.X1": "boosted", "xd.X2": "chains", "xd.X3": "other",
                      "xs.X0": "switches", "xs.X1": "switches", "xs.X2": "output_capacitor"}


def test_devices_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nXd clk en vdd 0 vout g_in g_top g_bot phase_driver\n.end\n")
    with pytest.raises(DartpumpError, match="xd has 8 nets, phase_driver has 9 ports"):
        oxide.devices(CELLS, deck)
    deck.write_text("* deck\nXq a b other_cell\n.end\n")
    with pytest.raises(DartpumpError, match="no instance of a cell"):
        oxide.devices(CELLS, deck)


# STRESS OF EACH DEVICE

def levels(time, **values):
    return {name: np.interp(time, *zip(*points)) if isinstance(points, list) else np.full(len(time), points)
            for name, points in values.items()}


@pytest.mark.parametrize("first, second, winner", [(1.40, 1.45, "xd.X1"), (1.45, 1.40, "xd.X0")])
def test_worst_of_each_class(first, second, winner):
    time = np.linspace(0.0, 10 * NS, 1001)
    # xd.X0 gate CLK, xd.X1 gate restn, each a pulse above its grounded source; the rest at rest
    vectors = levels(time, clk=[(0.0, 0.0), (4 * NS, 0.0), (5 * NS, first), (6 * NS, 0.0), (10 * NS, 0.0)],
                     **{"xd.restn": [(0.0, 0.0), (6 * NS, 0.0), (7 * NS, second), (8 * NS, 0.0), (10 * NS, 0.0)]},
                     **{"xd.clkb__a_1t0": 0.1},
                     **{name: 0.0 for name in ("xd.vss__label1", "xd.g_top__x1", "vout", "vdd",
                                               "xd.d1__a", "xd.in_0", "xd.spare", "xs.ct__1", "g_top",
                                               "xs.g_gnd__2", "xs.cb")})
    devices = oxide.devices(CELLS, DECK)
    found = oxide.stresses(time, vectors, devices, THRESHOLDS, 0.0, 10 * NS, run="one")
    assert oxide.worst(found).device.name == winner
    assert oxide.worst(found).voltage == pytest.approx(max(first, second), abs=1e-12)
    logic = oxide.worst(found, ["logic"])
    assert (logic.device.name, logic.across, logic.run) == ("xd.X0", "source", "one")
    assert logic.time == pytest.approx(5 * NS, abs=1e-18)
    # above 1.32 V for the part of the triangle's 2 ns base above 1.32/first of its height
    assert logic.above == pytest.approx(2 * NS * (1 - 1.32 / first), rel=1e-9)
    with pytest.raises(DartpumpError, match="no device of class nothing"):
        oxide.worst(found, ["nothing"])
