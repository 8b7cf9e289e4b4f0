import math

import numpy as np
import pytest

from dartpump import DartpumpError, measure

from .conftest import CASES

WAVEFORMS = CASES / "waveforms"
NS = 1e-9
PS = 1e-12
VDD = 1.2
VOUT = 0.55
RAMP = 120 * PS                 # every gate edge moves 10 mV/ps over the whole supply
THRESHOLDS = {"SW_IN": 0.38, "SW_BOT": 0.45, "SW_TOP": 0.42, "SW_GND": 0.35}
COLUMNS = ["CLK", "VIN", "VOUT", "G_IN", "G_BOT", "G_TOP", "G_GND"]


def sample(points, grid):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def toggle(first, second, starts, end, ramp=RAMP):
    """Corners of a level that ramps from first to second and back, starting at each time given."""
    levels = (first, second)
    points = [(0.0, first)]
    for index, start in enumerate(starts):
        points += [(start, levels[index % 2]), (start + ramp, levels[(index + 1) % 2])]
    return points + [(end, levels[len(starts) % 2])]


def clock(edges, end):
    """Corners of a clock that starts low and crosses half the supply at each edge, 20 ps a swing."""
    return toggle(0.0, VDD, [edge - 10 * PS for edge in edges], end, ramp=20 * PS)


def build(shapes):
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in shapes.values()]))
    return grid, {name: sample(points, grid) for name, points in shapes.items()}


# CROSSINGS

@pytest.mark.parametrize("values, rising, expected", [
    ([0.0, 1.2, 1.2, 1.2], True, [0.25]),           # 0.3 of 1.2 V is a quarter of the first segment
    ([1.2, 0.0, 0.0, 0.0], False, [0.75]),
    ([0.0, 0.3, 1.2, 1.2], True, [1.0]),            # a point at the level
    ([0.0, 0.3, 0.3, 1.2], True, [1.0]),            # a run of points at the level
    ([0.0, 0.3, 0.0, 0.0], True, []),               # touches and turns back
    ([0.0, 0.3, 0.0, 0.0], False, []),
    ([0.0, 1.2, 0.0, 1.2], True, [0.25, 2.25]),
    ([0.0, 1.2, 0.0, 1.2], False, [1.75]),
])
def test_crossings(values, rising, expected):
    times = measure.crossings(np.arange(4.0) * NS, values, 0.3, rising)
    assert times == pytest.approx(np.array(expected) * NS, abs=1e-24)


@pytest.mark.parametrize("level, rising, message", [
    (math.nan, True, "level must be a finite number"),
    (0.3, "up", "rising or falling"),
])
def test_crossings_refused(level, rising, message):
    with pytest.raises(DartpumpError, match=message):
        measure.crossings([0.0, NS], [0.0, 1.2], level, rising)


# PHASE GAP

# Ramp starts after each clock edge. At 10 mV/ps a switch turns on and off this long into its gate's
# ramp: 38 and 82 ps (SW_IN), 45 and 75 ps (SW_BOT), 42 and 78 ps (SW_TOP), 35 and 85 ps (SW_GND).
RISE = {"G_TOP": 200 * PS, "G_GND": 250 * PS, "G_BOT": 520 * PS, "G_IN": 600 * PS}
FALL = {"G_IN": 150 * PS, "G_BOT": 180 * PS, "G_TOP": 400 * PS, "G_GND": 500 * PS}
LEVELS = {"G_IN": (VDD, 0.0), "G_BOT": (VOUT, VOUT - VDD), "G_TOP": (VOUT + VDD, VOUT), "G_GND": (VDD, 0.0)}
EDGES = [5 * NS, 15 * NS, 25 * NS]
END = 30 * NS


def driver(rise=RISE, fall=FALL, **shapes):
    """Clock, supplies and gates over 30 ns, the clock rising at 5 and 25 ns and falling at 15 ns."""
    rise, fall = dict(RISE, **rise), dict(FALL, **fall)
    corners = {"CLK": clock(EDGES, END), "VIN": [(0.0, VDD), (END, VDD)], "VOUT": [(0.0, VOUT), (END, VOUT)]}
    for gate, (phase_two, phase_one) in LEVELS.items():
        starts = [EDGES[0] + rise[gate], EDGES[1] + fall[gate], EDGES[2] + rise[gate]]
        corners[gate] = toggle(phase_two, phase_one, starts, END)
    corners.update(shapes)
    return build(corners)


@pytest.mark.parametrize("fall, gaps", [
    # falling edge: SW_BOT off at 180 + 75 = 255 ps, SW_TOP on at 400 + 42 = 442 ps, gap 187 ps
    ({"G_TOP": 400 * PS, "G_GND": 500 * PS}, [230, 187]),
    # falling edge: SW_TOP on at 500 + 42 = 542 ps, gap 287 ps
    ({"G_TOP": 500 * PS, "G_GND": 600 * PS}, [230, 287]),
])
def test_gap_on_each_transition(fall, gaps):
    # rising edge: SW_GND off at 250 + 85 = 335 ps, SW_BOT on at 520 + 45 = 565 ps, gap 230 ps
    time, nodes = driver(fall=fall)
    result = measure.phase_gaps(time, nodes, THRESHOLDS, VDD, 0.0, 20 * NS)

    transitions = result.transitions
    assert [transition.edge for transition in transitions] == pytest.approx(EDGES[:2], abs=1e-18)
    assert [transition.phase for transition in transitions] == [1, 2]
    assert [transition.gap for transition in transitions] == pytest.approx(np.array(gaps) * PS, abs=1e-16)
    assert result.least == pytest.approx(min(gaps) * PS, abs=1e-16)
    assert result.worst.edge == pytest.approx(EDGES[gaps.index(min(gaps))], abs=1e-18)

    first, second = transitions
    assert (first.last_off, first.first_on) == ("SW_GND", "SW_BOT")
    assert (second.last_off, second.first_on) == ("SW_BOT", "SW_TOP")
    assert first.off == pytest.approx({"SW_TOP": 5.278 * NS, "SW_GND": 5.335 * NS}, abs=1e-16)
    assert first.on == pytest.approx({"SW_IN": 5.638 * NS, "SW_BOT": 5.565 * NS}, abs=1e-16)
    assert second.off == pytest.approx({"SW_IN": 15.232 * NS, "SW_BOT": 15.255 * NS}, abs=1e-16)
    assert second.on["SW_GND"] == pytest.approx(15 * NS + fall["G_GND"] + 35 * PS, abs=1e-16)


def test_last_edge_runs_to_end():
    # the rising edge at 25 ns has no edge after it and repeats the one at 5 ns; a window end
    # that overshoots the waveform by rounding is drawn back to it
    time, nodes = driver()
    result = measure.phase_gaps(time, nodes, THRESHOLDS, VDD, 20 * NS, END * (1 + 1e-12))
    assert len(result.transitions) == 1
    assert result.least == pytest.approx(230 * PS, abs=1e-16)


def test_edge_at_window_start():
    # The falling edge at 15 ns has the larger gap (287 ps), so a window that starts exactly on the
    # rising edge at 5 ns must keep that edge to read its 230 ps.
    time, nodes = driver(fall={"G_TOP": 500 * PS, "G_GND": 600 * PS})
    edge = measure.crossings(time, nodes["CLK"], VDD / 2, True)[0]
    assert edge == 5 * NS
    result = measure.phase_gaps(time, nodes, THRESHOLDS, VDD, edge, 20 * NS)
    assert [transition.edge for transition in result.transitions] == pytest.approx(EDGES[:2], abs=1e-18)
    assert result.least == pytest.approx(230 * PS, abs=1e-16)


@pytest.mark.parametrize("rise, fall, edge, gap, last_off, first_on", [
    # SW_BOT on at 100 + 45 = 145 ps, before SW_GND is off at 335 ps
    ({"G_BOT": 100 * PS, "G_IN": 150 * PS}, {}, 5 * NS, -190, "SW_GND", "SW_BOT"),
    # SW_TOP on at 100 + 42 = 142 ps, before SW_BOT is off at 255 ps
    ({}, {"G_TOP": 100 * PS}, 15 * NS, -113, "SW_BOT", "SW_TOP"),
])
def test_overlap_reads_negative(rise, fall, edge, gap, last_off, first_on):
    time, nodes = driver(rise=rise, fall=fall)
    result = measure.phase_gaps(time, nodes, THRESHOLDS, VDD, 0.0, 20 * NS)
    assert result.least == pytest.approx(gap * PS, abs=1e-16)
    assert (result.worst.edge, result.worst.last_off, result.worst.first_on) == (
        pytest.approx(edge, abs=1e-18), last_off, first_on)


def test_gate_referred_to_instantaneous_vout():
    # VOUT falls 1 mV/ps from 5.2 ns, so the drive of SW_TOP is 0.78 V less 9 mV/ps and it is off
    # 86.67 ps into its ramp, not 78 ps. SW_BOT then sees 0.45 V and turns on 55 ps into its ramp.
    vout = [(0.0, VOUT), (5.2 * NS, VOUT), (5.3 * NS, VOUT - 0.1), (END, VOUT - 0.1)]
    time, nodes = driver(VOUT=vout)
    first = measure.phase_gaps(time, nodes, THRESHOLDS, VDD, 0.0, 10 * NS).transitions[0]
    assert first.off["SW_TOP"] == pytest.approx(5.2 * NS + 0.78 / 0.009 * PS, abs=1e-16)
    assert first.on["SW_BOT"] == pytest.approx(5.575 * NS, abs=1e-16)


@pytest.mark.parametrize("shapes, message", [
    # SW_GND never turns off
    ({"G_GND": [(0.0, VDD), (END, VDD)]},
     r"SW_GND does not turn off after the rising clock edge at 5e-09 s"),
    # SW_IN never conducts
    ({"G_IN": [(0.0, VDD), (END, VDD)]},
     r"SW_IN does not turn on after the rising clock edge at 5e-09 s"),
    # SW_GND turns on at 15.535 ns and off again at 17.085 ns
    ({"G_GND": toggle(VDD, 0.0, [5.25 * NS, 15.5 * NS, 17 * NS], END)},
     r"SW_GND crosses its threshold 2 times after the falling clock edge at 1.5e-08 s, where it must turn on "
     r"exactly once"),
    # G_TOP starts at VOUT and rises in phase 1
    ({"G_TOP": toggle(VOUT, VOUT + VDD, [5.3 * NS], END)},
     r"SW_TOP turns on instead of off after the rising clock edge at 5e-09 s"),
    ({"CLK": [(0.0, 0.0), (END, 0.0)]}, "the clock has no edge"),
])
def test_broken_transition_refused(shapes, message):
    time, nodes = driver(**shapes)
    with pytest.raises(DartpumpError, match=message):
        measure.phase_gaps(time, nodes, THRESHOLDS, VDD, 0.0, 20 * NS)


@pytest.mark.parametrize("start, end", [(6 * NS, 14 * NS), (0.0, 4.99 * NS)])
def test_window_without_clock_edge_refused(start, end):
    time, nodes = driver()
    with pytest.raises(DartpumpError, match="the clock has no edge"):
        measure.phase_gaps(time, nodes, THRESHOLDS, VDD, start, end)


@pytest.mark.parametrize("thresholds, message", [
    ({"SW_IN": 0.38, "SW_BOT": 0.45, "SW_TOP": 0.42}, "missing SW_GND"),
    (dict(THRESHOLDS, SW_OUT=0.4), "unknown SW_OUT"),
    (dict(THRESHOLDS, SW_TOP=0.0), "threshold of SW_TOP must be positive"),
    (dict(THRESHOLDS, SW_BOT=-0.45), "threshold of SW_BOT must be positive"),
    (dict(THRESHOLDS, SW_IN=math.inf), "threshold of SW_IN must be a finite number"),
])
def test_thresholds_refused(thresholds, message):
    time, nodes = driver()
    with pytest.raises(DartpumpError, match=message):
        measure.phase_gaps(time, nodes, thresholds, VDD, 0.0, 20 * NS)


def test_gap_inputs_refused():
    time, nodes = driver()
    with pytest.raises(DartpumpError, match="no waveform for node VIN"):
        measure.phase_gaps(time, {name: nodes[name] for name in nodes if name != "VIN"},
                           THRESHOLDS, VDD, 0.0, 20 * NS)
    with pytest.raises(DartpumpError, match="node G_IN: a waveform needs one value"):
        measure.phase_gaps(time, dict(nodes, G_IN=nodes["G_IN"][:-1]), THRESHOLDS, VDD, 0.0, 20 * NS)
    with pytest.raises(DartpumpError, match="inside the waveform"):
        measure.phase_gaps(time, nodes, THRESHOLDS, VDD, 0.0, END * (1 + 1e-6))
    with pytest.raises(DartpumpError, match="supply must be positive"):
        measure.phase_gaps(time, nodes, THRESHOLDS, 0.0, 0.0, 20 * NS)


# WRDATA FILES OF THE DRIVER

def test_gap_from_wrdata():
    # one rising clock edge at 1 ns: SW_TOP off 1.2 + 0.078, SW_GND off 1.25 + 0.085,
    # SW_BOT on 1.52 + 0.045, SW_IN on 1.6 + 0.038 ns, so the gap is 1.565 - 1.335 = 0.23 ns
    time, vectors = measure.read_wrdata(WAVEFORMS / "driver_rising_edge.txt")
    assert vectors.shape == (12, len(COLUMNS))
    nodes = dict(zip(COLUMNS, vectors.T))
    result = measure.phase_gaps(time, nodes, THRESHOLDS, VDD, 0.0, 3 * NS)
    assert result.least == pytest.approx(230 * PS, abs=1e-16)
    assert result.transitions[0].off == pytest.approx({"SW_TOP": 1.278 * NS, "SW_GND": 1.335 * NS}, abs=1e-16)
    assert result.transitions[0].on == pytest.approx({"SW_IN": 1.638 * NS, "SW_BOT": 1.565 * NS}, abs=1e-16)


def test_bad_wrdata_refused(tmp_path):
    with pytest.raises(DartpumpError, match="driver_cut_short.txt, line 10: not a row of numbers"):
        measure.read_wrdata(WAVEFORMS / "driver_cut_short.txt")
    with pytest.raises(DartpumpError, match="driver.txt: no such file"):
        measure.read_wrdata(tmp_path / "driver.txt")


# BOOSTED GATES

# Each gate's level against VOUT at the end of the half periods 0-5, 5-15, 15-25, 25-35 and 35-50 ns,
# that is at the end of phase 2, 1, 2, 1 and 2. The gates move 0.3 ns after each clock edge.
BOOST_EDGES = [5 * NS, 15 * NS, 25 * NS, 35 * NS, 45 * NS]
BOOST_END = 50 * NS


def boosted(levels, end=BOOST_END):
    grid = np.linspace(0.0, end, 5001)
    vout = VOUT + 0.02 * np.sin(2 * np.pi * grid / (7.3 * NS))
    nodes = {"CLK": sample(clock(BOOST_EDGES, end), grid), "VOUT": vout}
    for gate, plateaus in levels.items():
        corners = [(0.0, plateaus[0])]
        for edge, before, after in zip(BOOST_EDGES, plateaus, plateaus[1:]):
            corners += [(edge + 0.3 * NS, before), (edge + 0.4 * NS, after)]
        nodes[gate] = vout + sample(corners + [(end, plateaus[-1])], grid)
    return grid, nodes


@pytest.mark.parametrize("levels, expected", [
    (
        {
            "G_TOP": [1.08, 0.0, 1.10, 0.012, 1.10],    # swings 1.08, 1.10, 1.088 V
            "G_BOT": [0.01, -1.09, 0.0, -1.07, 0.0],    # swings 1.10, 1.09, 1.07 V
            "G_TOPB": [0.003, 0.90, -0.004, 0.86, 0.0],  # swings 0.897, 0.904, 0.864 V
            "G_BOTB": [-0.88, 0.0, -0.90, 0.006, -0.9],  # swings 0.88, 0.90, 0.906 V
        },
        {
            "G_TOP": (1.08 / VDD, 15, 0.012, 35),
            "G_BOT": (1.07 / VDD, 35, 0.01, 5),
            "G_TOPB": (0.864 / VDD, 35, -0.004, 25),
            "G_BOTB": (0.88 / VDD, 15, 0.006, 35),
        },
    ),
    (
        {
            "G_TOP": [1.10, 0.0, 1.10, 0.02, 1.10],     # swings 1.10, 1.10, 1.08 V
            "G_BOT": [-0.003, -1.07, 0.0, -1.09, 0.0],  # swings 1.067, 1.07, 1.09 V
            "G_TOPB": [0.0, 0.86, 0.005, 0.90, 0.0],    # swings 0.86, 0.855, 0.895 V
            "G_BOTB": [-0.90, 0.0, -0.88, -0.004, -0.9],  # swings 0.90, 0.88, 0.876 V
        },
        {
            "G_TOP": (1.08 / VDD, 35, 0.02, 35),
            "G_BOT": (1.067 / VDD, 15, -0.003, 5),
            "G_TOPB": (0.855 / VDD, 25, 0.005, 25),
            "G_BOTB": (0.876 / VDD, 35, -0.004, 35),
        },
    ),
])
def test_boosted_levels(levels, expected):
    time, nodes = boosted(levels)
    result = measure.boosted_levels(time, nodes, VDD, 2 * NS, 40 * NS)
    for gate, (swing, swing_edge, off, off_edge) in expected.items():
        assert result[gate].swing == pytest.approx(swing, abs=1e-12), gate
        assert result[gate].swing_edge == pytest.approx(swing_edge * NS, abs=1e-18), gate
        assert result[gate].off == pytest.approx(off, abs=1e-12), gate
        assert result[gate].off_edge == pytest.approx(off_edge * NS, abs=1e-18), gate


@pytest.mark.parametrize("off_levels, edge", [((-0.051, 0.049), 15), ((0.049, -0.051), 35)])
def test_off_level_past_limit(off_levels, edge):
    # against a limit of 50 mV, the level just below VOUT must read past it and keep its sign
    first, second = off_levels
    time, nodes = boosted({"G_TOP": [1.1, first, 1.1, second, 1.1]})
    result = measure.boosted_levels(time, nodes, VDD, 2 * NS, 40 * NS, gates=("G_TOP",))["G_TOP"]
    assert abs(result.off) > 0.05
    assert result.off == pytest.approx(-0.051, abs=1e-12)
    assert result.off_edge == pytest.approx(edge * NS, abs=1e-18)


@pytest.mark.parametrize("start, guard, good", [
    (10 * NS, 9.99 * NS, True),      # samples 10 ps after the edges at 5, 15 and 25 ns
    (10 * NS, 10.01 * NS, False),    # the first sample lies before the edge at 5 ns
    (2 * NS, 4.99 * NS, True),
    (2 * NS, 5.01 * NS, False),      # the first sample lies before the waveform
    (2 * NS, 0.0, False),
])
def test_guard(start, guard, good):
    time, nodes = boosted({"G_TOP": [1.1, 0.0, 1.1, 0.0, 1.1]})
    if good:
        measure.boosted_levels(time, nodes, VDD, start, 40 * NS, guard=guard, gates=("G_TOP",))
    else:
        with pytest.raises(DartpumpError, match="guard must be positive|not inside the phase"):
            measure.boosted_levels(time, nodes, VDD, start, 40 * NS, guard=guard, gates=("G_TOP",))


def test_boosted_inputs_refused():
    time, nodes = boosted({"G_TOP": [1.1, 0.0, 1.1, 0.0, 1.1], "G_BOT": [0.0, -1.1, 0.0, -1.1, 0.0]})
    with pytest.raises(DartpumpError, match="1 edges from .* a swing needs at least two"):
        measure.boosted_levels(time, nodes, VDD, 10 * NS, 20 * NS, gates=("G_TOP",))
    with pytest.raises(DartpumpError, match="no waveform for node G_TOPB"):
        measure.boosted_levels(time, nodes, VDD, 2 * NS, 40 * NS)
    with pytest.raises(DartpumpError, match="the boosted gates are"):
        measure.boosted_levels(time, nodes, VDD, 2 * NS, 40 * NS, gates=("G_TOP", "G_IN"))
    assert set(measure.boosted_levels(time, nodes, VDD, 2 * NS, 40 * NS, gates=("G_TOP", "G_BOT"))) == {
        "G_TOP", "G_BOT"}


# GATE OXIDE

def flat(**levels):
    time = np.array([0.0, 20 * NS])
    return time, {name: np.full(2, value) for name, value in levels.items()}


@pytest.mark.parametrize("kind, levels, voltage, across", [
    # NMOS gate 1.7 V above the bulk, channel inverted at VOUT: gate to channel 1.15 V
    ("nmos", {"D": 0.55, "G": 1.7, "S": 0.55, "B": 0.0}, 1.15, "drain"),
    # channel 0.25 V below the gate, under the 0.4 V threshold: gate to bulk
    ("nmos", {"D": 1.45, "G": 1.7, "S": 1.45, "B": 0.0}, 1.7, "bulk"),
    # just past the threshold either way, with the source below the drain
    ("nmos", {"D": 1.45, "G": 1.7, "S": 1.7 - 0.401, "B": 0.0}, 0.401, "source"),
    ("nmos", {"D": 1.45, "G": 1.7, "S": 1.7 - 0.399, "B": 0.0}, 1.7, "bulk"),
    # PMOS of SW_BOT on: 1.2 V under VOUT, bulk at VOUT
    ("pmos", {"D": 0.55, "G": -0.65, "S": 0.55, "B": 0.55}, 1.2, "drain"),
    ("pmos", {"D": -0.6 + 0.399, "G": -0.6, "S": -0.4, "B": 0.55}, 1.15, "bulk"),
    ("pmos", {"D": -0.6 + 0.401, "G": -0.6, "S": -0.4, "B": 0.55}, 0.401, "drain"),
])
def test_oxide_of_one_device(kind, levels, voltage, across):
    time, nodes = flat(**levels)
    result = measure.oxide_peak(time, nodes, [("M1", kind, "D", "G", "S", "B", 0.4)], 0.0, 20 * NS)
    assert (result.voltage, result.device, result.across) == (pytest.approx(voltage, abs=1e-12), "M1", across)


@pytest.mark.parametrize("first, second, winner", [(1.1, 1.25, "M2"), (1.25, 1.1, "M1")])
@pytest.mark.parametrize("reverse", [False, True])
def test_oxide_greatest_device(first, second, winner, reverse):
    time, nodes = flat(G1=first, G2=second, Z=0.0)
    devices = [("M1", "nmos", "Z", "G1", "Z", "Z", 0.4), ("M2", "nmos", "Z", "G2", "Z", "Z", 0.4)]
    result = measure.oxide_peak(time, nodes, devices[::-1] if reverse else devices, 0.0, 20 * NS)
    assert (result.device, result.voltage) == (winner, pytest.approx(max(first, second), abs=1e-12))


@pytest.mark.parametrize("start, end, voltage, at", [
    (0.0, 20 * NS, 1.5, 11.9 * NS),
    (0.0, 11 * NS, 1.0, 0.0),
    (13 * NS, 20 * NS, 1.0, 13 * NS),
    (12.05 * NS, 20 * NS, 1.5, 12.05 * NS),     # starts on the peak's flat top
])
def test_oxide_window(start, end, voltage, at):
    # gate at 1 V with a 1.5 V pulse, flat from 11.9 to 12.1 ns
    time = np.array([0.0, 11.8, 11.9, 12.1, 12.2, 20.0]) * NS
    nodes = {"G": np.array([1.0, 1.0, 1.5, 1.5, 1.0, 1.0]), "Z": np.zeros(6)}
    result = measure.oxide_peak(time, nodes, [("M1", "nmos", "Z", "G", "Z", "Z", 0.4)], start, end)
    assert (result.voltage, result.time) == (pytest.approx(voltage, abs=1e-12), pytest.approx(at, abs=1e-18))


@pytest.mark.parametrize("devices, message", [
    ([("M1", "nmos", "Z", "G_TOPX", "Z", "Z", 0.4)], "device M1: no waveform for node G_TOPX"),
    ([("M1", "nfet", "Z", "G", "Z", "Z", 0.4)], "device M1: the kind must be nmos or pmos"),
    ([("M1", "nmos", "Z", "G", "Z", "Z", 0.0)], "threshold of device M1 must be positive"),
    ([("M1", "nmos", "Z", "G", "Z", 0.4)], "a device is"),
    ([], "no device"),
])
def test_oxide_devices_refused(devices, message):
    time, nodes = flat(G=1.0, Z=0.0)
    with pytest.raises(DartpumpError, match=message):
        measure.oxide_peak(time, nodes, devices, 0.0, 20 * NS)


def test_oxide_window_refused():
    time, nodes = flat(G=1.0, Z=0.0)
    with pytest.raises(DartpumpError, match="inside the waveform"):
        measure.oxide_peak(time, nodes, [("M1", "nmos", "Z", "G", "Z", "Z", 0.4)], 5 * NS, 5 * NS)
