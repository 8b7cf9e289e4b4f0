import importlib.util
import re
import shutil
import sys

import numpy as np
import pytest

from dartpump import DartpumpError, measure, sizing
from dartpump.devices import Devices

from .conftest import CASES, ROOT, write_raw

NS = 1e-9
PS = 1e-12
VDD = 1.2
VOUT = 0.55
RAMP = 100 * PS
RISES = [5 * NS, 25 * NS, 45 * NS]
FALLS = [15 * NS, 35 * NS, 55 * NS]
END = 60 * NS
SWING = 0.92
COMPLEMENT = 0.75

# SUPPLY
# The driver draws 20 uA and a triangle of 200 fC after every clock edge, 800 fC a period, and the
# power stage 0.6 mA from VIN.
DRIVER_BASE = 20e-6
PULSE = 2e-3                # A at the peak of each 200 ps triangle
VIN_CURRENT = 0.6e-3
CHARGE = 800e-15
TRIM_TOP = 51e6
PREDICTED = 40e-6
SIZES = CASES / "driver" / "sizes.json"


@pytest.fixture(scope="module")
def benches():
    # rout.py and gap.py put benches/ on the path and import gap and enoff from it, so both are
    # undone afterwards
    path, imported = list(sys.path), {name for name in ("gap", "enoff") if name in sys.modules}
    loaded = {}
    for name in ("gap", "rout", "enoff"):
        spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
        loaded[name] = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(loaded[name])
    yield loaded
    sys.path[:] = path
    for name in {"gap", "enoff"} - imported:
        sys.modules.pop(name, None)


@pytest.fixture
def predicted(monkeypatch):
    """A stand-in of the sizer's driver current, which records the calls it answers."""
    calls = []

    def stand_in(sizes, corner, vout):
        calls.append((str(sizes), corner, vout))
        return PREDICTED

    monkeypatch.setattr(sizing, "predicted_driver_current", stand_in, raising=False)
    monkeypatch.setenv("DARTPUMP_SIZES", str(SIZES))
    return calls


@pytest.fixture(scope="module")
def limits():
    table = Devices()
    return {"SW_IN": table.threshold("tt", "SW_IN"), "SW_GND": table.threshold("tt", "SW_GND"),
            "SW_TOP": table.threshold("tt", "SW_TOP", VOUT), "SW_BOT": table.threshold("tt", "SW_BOT", VOUT)}


def run(module, folder, monkeypatch, capsys, corner="tt"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if corner:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    else:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status = module.main()
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    return status, out, err, figures


def write(path, time, vectors):
    """A wrdata file, each vector beside its own copy of the time."""
    columns = [column for vector in vectors for column in (time, vector)]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def build(shapes):
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in shapes.values()]))
    return grid, {name: np.interp(grid, *zip(*points)) for name, points in shapes.items()}


# GATE WAVEFORMS

def gate(two, one, level, into_one, into_two):
    """Corners of a gate that crosses level this long after every rising and every falling clock edge."""
    points = [(0.0, two)]
    for rise, fall in zip(RISES, FALLS):
        for edge, delay, start, finish in ((rise, into_one, two, one), (fall, into_two, one, two)):
            begin = edge + delay - RAMP * (level - start) / (finish - start)
            points += [(begin, start), (begin + RAMP, finish)]
    return points + [(END, two)]


def driver(limits, gap_rising, gap_falling, **shapes):
    """The gap bench's nine vectors over three periods at tt.

    At the rising edge SW_GND turns off 150 ps after it, SW_TOP at 200 ps, and SW_BOT and SW_IN
    turn on gap_rising and gap_rising plus 50 ps later. The falling edge does the same with
    SW_IN, SW_BOT, SW_GND and SW_TOP.
    """
    swing, complement = SWING * VDD, COMPLEMENT * VDD
    clock = [(0.0, 0.0)]
    for rise, fall in zip(RISES, FALLS):
        clock += [(rise - 10 * PS, 0.0), (rise + 10 * PS, VDD), (fall - 10 * PS, VDD), (fall + 10 * PS, 0.0)]
    corners = {
        "CLK": clock + [(END, 0.0)],
        "VIN": [(0.0, VDD), (END, VDD)],
        "VOUT": [(0.0, VOUT), (END, VOUT)],
        "G_IN": gate(VDD, 0.0, VDD - limits["SW_IN"], 250 * PS + gap_rising, 150 * PS),
        "G_TOP": gate(VOUT + swing, VOUT, VOUT + limits["SW_TOP"], 200 * PS, 250 * PS + gap_falling),
        "G_BOT": gate(VOUT, VOUT - swing, VOUT - limits["SW_BOT"], 200 * PS + gap_rising, 200 * PS),
        "G_GND": gate(VDD, 0.0, limits["SW_GND"], 150 * PS, 200 * PS + gap_falling),
        "G_TOPB": gate(VOUT, VOUT + complement, VOUT + complement / 2, 300 * PS, 300 * PS),
        "G_BOTB": gate(VOUT - complement, VOUT, VOUT - complement / 2, 300 * PS, 300 * PS),
    }
    pulses = [(0.0, -DRIVER_BASE)]
    for edge in sorted(RISES + FALLS):
        pulses += [(edge + 100 * PS, -DRIVER_BASE), (edge + 200 * PS, -DRIVER_BASE - PULSE),
                   (edge + 300 * PS, -DRIVER_BASE)]
    corners.update({
        "VDD": [(0.0, VDD), (END, VDD)],
        "I_VDD": pulses + [(END, -DRIVER_BASE)],
        "I_VIN": [(0.0, -VIN_CURRENT), (END, -VIN_CURRENT)],
    })
    corners.update(shapes)
    return build(corners)


def gap_raw(folder, **spikes):
    """The raw file of the gap bench over the nodes of the hand-built cells, with spikes on some."""
    shapes = {"vdd": [(0.0, VDD), (END, VDD)], "vout": [(0.0, VOUT), (END, VOUT)]}
    for node, level in QUIET.items():
        shapes.setdefault(node, [(0.0, level), (END, level)])
    for node, (base, peak, at) in spikes.items():
        shapes[node] = [(0.0, base), (at - 1 * NS, base), (at, peak), (at + 1 * NS, base), (END, base)]
    time = np.unique(np.concatenate([np.linspace(0.0, END, 6001)] + [[at for at, _ in points]
                                                                      for points in shapes.values()]))
    write_raw(folder / "gap.raw", time, {node: np.interp(time, *zip(*points)) for node, points in shapes.items()})


def write_gap(folder, limits, gap_rising=300 * PS, gap_falling=400 * PS, nodes=None, spikes=None, **shapes):
    time, waves = driver(limits, gap_rising, gap_falling, **shapes)
    write(folder / "gap.txt", time, [waves[node] for node in nodes or waves])
    shutil.copy(OXIDE / "cells.spice", folder / "cells.spice")
    shutil.copy(OXIDE / "deck.sp", folder / "run.sp")
    gap_raw(folder, **(spikes or {}))


# GAP BENCH

@pytest.mark.parametrize("gap_rising, gap_falling, worst", [
    (300, 400, "at the edge of 45.000 ns into phase 1: SW_TOP off last, SW_BOT on first"),
    (400, 300, "at the edge of 55.000 ns into phase 2: SW_BOT off last, SW_GND on first"),
])
def test_gap_figures(benches, limits, predicted, tmp_path, monkeypatch, capsys, gap_rising, gap_falling, worst):
    write_gap(tmp_path, limits, gap_rising * PS, gap_falling * PS)
    status, out, err, figures = run(benches["gap"], tmp_path, monkeypatch, capsys)

    assert status == 0, err
    assert err == ""
    assert figures["gap_min_ps"] == pytest.approx(300, abs=1)
    assert worst in out
    assert figures["swing_top"] == pytest.approx(SWING, abs=1e-3)
    assert figures["swing_bot"] == pytest.approx(SWING, abs=1e-3)
    assert figures["swing_min"] == pytest.approx(SWING, abs=1e-3)
    assert figures["complement_min"] == pytest.approx(COMPLEMENT, abs=1e-3)
    assert abs(figures["off_level_mv"]) < 0.01


def test_gap_supply_figures(benches, limits, predicted, tmp_path, monkeypatch, capsys):
    write_gap(tmp_path, limits)
    status, out, err, figures = run(benches["gap"], tmp_path, monkeypatch, capsys)

    # 800 fC a period at 51 MHz; the stage has not settled in three periods, so no efficiency
    assert status == 0, err
    assert figures["driver_ua"] == pytest.approx(40.8, abs=1e-3)
    assert figures["driver_predicted_ua"] == pytest.approx(PREDICTED * 1e6, abs=1e-3)
    assert figures["driver_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert "efficiency_pct" not in figures
    assert predicted == [(str(SIZES), "tt", pytest.approx(VOUT, abs=1e-9))]


def test_gap_supply_hand_numbers(benches, limits):
    time, waves = driver(limits, 300 * PS, 400 * PS)
    found = benches["gap"].supplied(time, waves, 40 * NS, END)
    assert found.charge == pytest.approx(CHARGE, rel=1e-9)
    assert found.vin_current == pytest.approx(VIN_CURRENT, rel=1e-9)
    assert found.efficiency == pytest.approx(VOUT * 1e-3 / (VDD * VIN_CURRENT + VDD * CHARGE / (20 * NS)), rel=1e-9)

    # the window of the two periods before takes the pulses of the edges at 25 and 35 ns alone
    assert benches["gap"].supplied(time, waves, 20 * NS, 40 * NS).charge == pytest.approx(CHARGE, rel=1e-9)


@pytest.mark.parametrize("missing", ["I_VDD", "I_VIN", "VDD"])
def test_gap_supply_without_vector(benches, limits, missing):
    time, waves = driver(limits, 300 * PS, 400 * PS)
    del waves[missing]
    with pytest.raises(DartpumpError, match=f"no waveform for node {missing}"):
        benches["gap"].supplied(time, waves, 40 * NS, END)


def test_gap_supply_window_outside_run(benches, limits):
    time, waves = driver(limits, 300 * PS, 400 * PS)
    with pytest.raises(DartpumpError, match="must be a rising span inside the waveform"):
        benches["gap"].supplied(time, waves, 45 * NS, 65 * NS)
    with pytest.raises(DartpumpError, match="must be a rising span inside the waveform"):
        benches["gap"].supplied(time, waves, 45 * NS, 45 * NS)


def test_trim_top_read_from_spec(benches, tmp_path):
    text = (ROOT / "spec" / "dartpump.toml").read_text().replace('"../signoff/', f'"{ROOT}/signoff/')
    assert "trim_top_mhz = 51.0" in text
    path = tmp_path / "dartpump.toml"
    path.write_text(text.replace("trim_top_mhz = 51.0", "trim_top_mhz = 52.5"))
    assert benches["gap"].trim_top(path) == pytest.approx(52.5e6)
    assert benches["gap"].trim_top() == pytest.approx(TRIM_TOP)


@pytest.mark.parametrize("boosted, switch", [(1.40, 1.45), (1.45, 1.40)])
def test_gap_running_oxide(benches, limits, predicted, tmp_path, monkeypatch, capsys, boosted, switch):
    # G_TOP's rest device of the driver at 50 ns and SW_GND's source in the stage at 52 ns, both in
    # the last period, and a higher spike on the spare device at 30 ns, before it
    write_gap(tmp_path, limits, spikes={"xd.g_top__x1": (0.0, boosted, 50 * NS), "xs.cb": (0.0, switch, 52 * NS),
                                        "xd.spare": (0.0, 1.6, 30 * NS)})
    status, out, err, figures = run(benches["gap"], tmp_path, monkeypatch, capsys)

    assert status == 0, err
    assert figures["oxide_v"] == pytest.approx(max(boosted, switch), abs=1e-6)
    if boosted > switch:
        assert "on nmos xd.X1 of phase_driver (gate RESTN, channel G_TOP to VOUT) across its drain at 50.000 ns" in out
        assert "class boosted" in out
    else:
        assert "on nmos xs.X1 of power_stage (gate G_GND, channel VSS to CB) across its source at 52.000 ns" in out
        assert "class switches" in out
    assert not (tmp_path / "gap.raw").exists()


def test_gap_without_prediction(benches, limits, tmp_path, monkeypatch, capsys):
    # the model row fails for want of its figures, while the bench's own figures are still judged
    monkeypatch.delattr(sizing, "predicted_driver_current", raising=False)
    write_gap(tmp_path, limits)
    status, out, err, figures = run(benches["gap"], tmp_path, monkeypatch, capsys)

    assert status == 0
    assert "no prediction of the driver current" in err and "predicted_driver_current" in err
    assert "driver_predicted_ua" not in figures and "driver_error_pct" not in figures
    assert figures["driver_ua"] == pytest.approx(40.8, abs=1e-3)
    assert figures["gap_min_ps"] == pytest.approx(300, abs=1)


def test_gap_when_bottom_switch_never_turns_on(benches, limits, predicted, tmp_path, monkeypatch, capsys):
    write_gap(tmp_path, limits, G_BOT=[(0.0, VOUT), (END, VOUT)])
    status, out, err, figures = run(benches["gap"], tmp_path, monkeypatch, capsys)

    # signoff fails the gap rows for want of a value, while the swings still show the cause
    assert status == 0
    assert "gap_min_ps" not in figures
    assert "no gap" in err and "SW_BOT" in err
    assert figures["swing_bot"] == pytest.approx(0.0, abs=1e-3)
    assert figures["swing_top"] == pytest.approx(SWING, abs=1e-3)
    assert figures["swing_min"] == pytest.approx(0.0, abs=1e-3)


def garble(path):
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, message", [
    ("missing", "gap.txt: no such file"),
    ("garbled", "line 11: not a row of numbers"),
    ("eleven vectors", "holds 11 vectors, not 12"),
    ("no corner", "SIGNOFF_CORNER is not set"),
    ("no raw", "gap.raw: no such file"),
    ("garbled raw", "gap.raw: not a binary raw file"),
    ("raw without node", "no waveform for node xs.cb"),
    ("no netlist", "cells.spice"),
    ("short run", "must be a rising span inside the waveform"),
    ("no driver current", "the driver draws 0 fC from VDD"),
    ("no input current", "the power stage draws 0 uA from VIN"),
])
def test_gap_refused(benches, limits, predicted, tmp_path, monkeypatch, capsys, case, message):
    if case == "eleven vectors":
        write_gap(tmp_path, limits, nodes=benches["gap"].NODES[:-1])
    elif case == "no driver current":
        write_gap(tmp_path, limits, I_VDD=[(0.0, 0.0), (END, 0.0)])
    elif case == "no input current":
        write_gap(tmp_path, limits, I_VIN=[(0.0, 0.0), (END, 0.0)])
    elif case != "missing":
        write_gap(tmp_path, limits)
    if case == "garbled":
        garble(tmp_path / "gap.txt")
    elif case == "no raw":
        (tmp_path / "gap.raw").unlink()
    elif case == "garbled raw":
        path = tmp_path / "gap.raw"
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Bytes:", 1))
    elif case == "raw without node":
        time, vectors = measure.read_raw(tmp_path / "gap.raw")
        del vectors["xs.cb"]
        write_raw(tmp_path / "gap.raw", time, vectors)
    elif case == "no netlist":
        (tmp_path / "cells.spice").unlink()
    elif case == "short run":
        time, vectors = measure.read_wrdata(tmp_path / "gap.txt")
        keep = time >= END - 15 * NS
        write(tmp_path / "gap.txt", time[keep], list(vectors[keep].T))
    status, out, err, _ = run(benches["gap"], tmp_path, monkeypatch, capsys,
                              corner=None if case == "no corner" else "tt")

    assert status == 1
    assert out == ""
    assert err.startswith("gap: ") and err.count("\n") == 1
    assert message in err


# ENOFF BENCH
# The hand-built cells hold one device of each class and one of no class. EN falls at 70 ns,
# VOUT runs down by 500 ns and EN rises at 1300 ns, and each stress is a triangle of 2 ns.

OXIDE = CASES / "oxide"
FALL, RISE, END_OFF = 70 * NS, 1300 * NS, 1450 * NS
QUIET = {"xd.clkb__a_1t0": 0.0, "xd.vss__label1": 0.0, "xd.g_top__x1": 0.0, "xd.restn": 0.0, "vout": 0.0,
         "xd.d1__a": VDD, "xd.in_0": VDD, "xd.spare": 0.0, "xs.ct__1": 0.0, "g_top": 0.0, "xs.g_gnd__2": 0.0,
         "xs.cb": 0.0, "clk": 0.0}


def spike(base, peak, at, width=2 * NS):
    return [(0.0, base), (at - width / 2, base), (at, peak), (at + width / 2, base), (END_OFF * 2, base)]


def enoff_run(folder, name="enoff_1.raw", end=END_OFF, **spikes):
    """A raw file of the enoff bench with the named nodes spiking over their quiet level."""
    shapes = {"en": [(0.0, VDD), (FALL, VDD), (FALL + 50 * PS, 0.0), (RISE, 0.0), (RISE + 50 * PS, VDD),
                     (END_OFF * 2, VDD)],
              "vdd": [(0.0, VDD), (END_OFF * 2, VDD)],
              "vout": [(0.0, VOUT), (FALL, VOUT), (500 * NS, 0.0), (RISE, 0.0), (RISE + 20 * NS, VOUT),
                       (END_OFF * 2, VOUT)]}
    shapes.update(spikes)
    for node, level in QUIET.items():
        shapes.setdefault(node, [(0.0, level), (END_OFF * 2, level)])
    time = np.unique(np.concatenate([np.linspace(0.0, end, 29001)] +
                                    [[at for at, _ in points if at <= end] for points in shapes.values()]))
    write_raw(folder / name, time, {node: np.interp(time, *zip(*points)) for node, points in shapes.items()})


def enoff_folder(folder, **spikes):
    shutil.copy(OXIDE / "cells.spice", folder / "cells.spice")
    shutil.copy(OXIDE / "deck.sp", folder / "run.sp")
    enoff_run(folder, "enoff_1.raw", **spikes)
    enoff_run(folder, "enoff_2.raw")


@pytest.mark.parametrize("switch, logic, running", [(1.38, 1.40, 1.30), (1.42, 1.40, 1.30), (1.38, 1.40, 1.50)])
def test_enoff_figures(benches, tmp_path, monkeypatch, capsys, switch, logic, running):
    # running: the logic and the spare device at 30 ns; resting: SW_TOP's gate at 900 ns, long
    # after VOUT ran down; restart: SW_TOP's gate at 1400 ns and the logic's gate on the run's
    # last point
    enoff_folder(tmp_path,
                 clk=spike(0.0, running, 30 * NS)[:4] + spike(0.0, logic, END_OFF, 4 * NS)[1:3],
                 g_top=spike(0.0, 1.35, 900 * NS)[:4] + spike(0.0, switch, 1400 * NS)[1:])
    status, out, err, figures = run(benches["enoff"], tmp_path, monkeypatch, capsys)

    assert status == 0, err
    assert figures["oxide_v"] == pytest.approx(max(running, 1.35), abs=1e-6)
    assert figures["oxide_boosted_v"] == pytest.approx(1.35, abs=1e-6)
    assert figures["restart_v"] == pytest.approx(max(switch, logic), abs=1e-6)
    assert figures["restart_block_v"] == pytest.approx(logic, abs=1e-6)
    assert figures["running_other_v"] == pytest.approx(running, abs=1e-6)
    assert figures["resting_switches_v"] == pytest.approx(1.35, abs=1e-6)
    assert figures["restart_logic_v"] == pytest.approx(logic, abs=1e-6)
    # above 1.32 V over the share of each triangle's base that lies above it
    assert figures["resting_switches_ps"] == pytest.approx(2000 * (1 - 1.32 / 1.35), abs=0.1)
    assert figures["restart_logic_ps"] == pytest.approx(2000 * (1 - 1.32 / logic), abs=0.1)
    assert figures["running_other_ps"] == pytest.approx(2000 * max(0, 1 - 1.32 / running), abs=0.1)
    assert "7 devices of phase_driver, power_stage" in out
    assert "restart, logic: 1.4000 V on nmos xd.X0 of phase_driver (gate CLK, channel CLKB to VSS)" in out
    assert not list(tmp_path.glob("*.raw"))


@pytest.mark.parametrize("before, window", [(0.6, "restart"), (1.4, "resting")])
def test_enoff_restart_from_first_clock_edge(benches, tmp_path, monkeypatch, capsys, before, window):
    # CLK starts again 3 ns before EN reaches half the supply, and SW_TOP's gate spikes inside or
    # outside the 1 ns guard before CLK's edge
    enoff_folder(tmp_path, clk=[(0.0, 0.0), (RISE - 3 * NS, 0.0), (RISE - 2.99 * NS, VDD), (END_OFF * 2, VDD)],
                 g_top=spike(0.0, 1.36, RISE - (3 + before) * NS, 0.2 * NS))
    status, out, err, figures = run(benches["enoff"], tmp_path, monkeypatch, capsys)

    assert status == 0, err
    other = {"restart": "resting", "resting": "restart"}[window]
    assert figures[f"{window}_switches_v"] == pytest.approx(1.36, abs=1e-6)
    assert figures[f"{other}_switches_v"] < 1.0
    assert figures["oxide_v"] == pytest.approx(1.36 if window == "resting" else VOUT, abs=1e-6)


def test_enoff_without_corner(benches, tmp_path, monkeypatch, capsys):
    status, out, err, _ = run(benches["enoff"], tmp_path, monkeypatch, capsys, corner=None)
    assert (status, out) == (1, "")
    assert "SIGNOFF_CORNER is not set" in err


def test_enoff_without_run(benches, tmp_path, monkeypatch, capsys):
    shutil.copy(OXIDE / "cells.spice", tmp_path / "cells.spice")
    shutil.copy(OXIDE / "deck.sp", tmp_path / "run.sp")
    status, out, err, _ = run(benches["enoff"], tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "enoff_1.raw: no such file" in err


@pytest.mark.parametrize("case, message", [
    ("no netlist", "cells.spice"),
    ("short", "enoff_1.raw: the run ends 100.0 ns after EN rises"),
    ("never down", "enoff_1.raw: VOUT is not below 50 mV before the restart"),
    ("no vout", "enoff_1.raw has no vector vout"),
    ("garbled", "enoff_1.raw: not a binary raw file"),
])
def test_enoff_refused(benches, tmp_path, monkeypatch, capsys, case, message):
    enoff_folder(tmp_path)
    if case == "no netlist":
        (tmp_path / "cells.spice").unlink()
    elif case == "short":
        enoff_run(tmp_path, end=RISE + 100 * NS)
    elif case == "never down":
        enoff_run(tmp_path, vout=[(0.0, VOUT), (END_OFF * 2, VOUT)])
    elif case == "no vout":
        time, vectors = measure.read_raw(tmp_path / "enoff_1.raw")
        del vectors["vout"]
        write_raw(tmp_path / "enoff_1.raw", time, vectors)
    elif case == "garbled":
        path = tmp_path / "enoff_1.raw"
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Bytes:", 1))
    status, out, err, _ = run(benches["enoff"], tmp_path, monkeypatch, capsys)

    assert (status, out) == (1, "")
    assert err.startswith("enoff: ") and message in err


# ROUT BENCH
# Each run is a hand-built driver at its own clock with VOUT on a straight line, so that the
# average over the last period and the drift over it are known exactly.

ROUT_PERIODS = {"low": 4, "mid": 5, "high": 6}
ROUT_SIZES = CASES / "stage_sizes.json"


ROUT_STAGE = 0.55e-3           # A from VIN
ROUT_DRIVER = 45e-6             # A from VDD


def rout_gate(period, periods, two, one, level, into_one, into_two):
    points = [(0.0, two)]
    for index in range(periods):
        for edge, delay, start, finish in (((index + 0.25) * period, into_one, two, one),
                                           ((index + 0.75) * period, into_two, one, two)):
            begin = edge + delay - RAMP * (level - start) / (finish - start)
            points += [(begin, start), (begin + RAMP, finish)]
    return points + [(periods * period, two)]


def rout_run(folder, name, fs, vout, slope, gap_rising, gap_falling):
    """One run's vectors, and the gap and the average output of its last period."""
    period, periods = 1 / fs, ROUT_PERIODS[name]
    end = periods * period
    average = vout + slope * (end - period / 2)
    table = Devices()
    limits = {"SW_IN": table.threshold("tt", "SW_IN"), "SW_GND": table.threshold("tt", "SW_GND"),
              "SW_TOP": table.threshold("tt", "SW_TOP", average), "SW_BOT": table.threshold("tt", "SW_BOT", average)}
    swing = SWING * VDD
    clock = [(0.0, 0.0)]
    for index in range(periods):
        rise, fall = (index + 0.25) * period, (index + 0.75) * period
        clock += [(rise - 10 * PS, 0.0), (rise + 10 * PS, VDD), (fall - 10 * PS, VDD), (fall + 10 * PS, 0.0)]
    shapes = {
        "CLK": clock + [(end, 0.0)],
        "VIN": [(0.0, VDD), (end, VDD)],
        "G_IN": rout_gate(period, periods, VDD, 0.0, VDD - limits["SW_IN"], 250 * PS + gap_rising, 150 * PS),
        "G_TOP": rout_gate(period, periods, swing, 0.0, limits["SW_TOP"], 200 * PS, 250 * PS + gap_falling),
        "G_BOT": rout_gate(period, periods, 0.0, -swing, -limits["SW_BOT"], 200 * PS + gap_rising, 200 * PS),
        "G_GND": rout_gate(period, periods, VDD, 0.0, limits["SW_GND"], 150 * PS, 200 * PS + gap_falling),
    }
    time, waves = build(shapes)
    line = vout + slope * time
    waves["VOUT"] = line
    waves["G_TOP"] = waves["G_TOP"] + line
    waves["G_BOT"] = waves["G_BOT"] + line
    waves["VDD"] = np.full_like(time, VDD)
    waves["I_VDD"] = np.full_like(time, -ROUT_DRIVER)
    waves["I_VIN"] = np.full_like(time, -ROUT_STAGE)
    write(folder / f"rout_{name}.txt", time, [waves[node] for node in ("CLK", "VIN", "VOUT", "G_IN", "G_TOP", "G_BOT",
                                                                          "G_GND", "VDD", "I_VDD", "I_VIN")])
    return min(gap_rising, gap_falling), average


def rout_folder(folder, slope=0.0, gaps=(300 * PS, 400 * PS)):
    runs = {}
    for name, fs in (("low", 12.5e6), ("mid", 50e6), ("high", 100e6)):
        runs[name] = (fs,) + rout_run(folder, name, fs, VOUT, slope * fs, *gaps)
    return runs


@pytest.mark.parametrize("slope, gaps", [
    (0.0, (300 * PS, 400 * PS)),
    (0.0, (400 * PS, 300 * PS)),
    (0.3e-3, (300 * PS, 400 * PS)),         # still settling by 0.3 mV a period
    (-0.3e-3, (400 * PS, 250 * PS)),
])
def test_rout_figures(benches, tmp_path, monkeypatch, capsys, slope, gaps):
    monkeypatch.setenv("DARTPUMP_SIZES", str(ROUT_SIZES))
    runs = rout_folder(tmp_path, slope, gaps)
    status, out, err, figures = run(benches["rout"], tmp_path, monkeypatch, capsys)

    assert status == 0, err
    for name, (fs, gap, average) in runs.items():
        measured = (VDD / 2 - average) / 1e-3
        predicted = benches["rout"].predict(ROUT_SIZES, "tt", gap, {"SW_TOP": SWING, "SW_BOT": SWING},
                                            fs)["rout_exact_ohm"]
        assert figures[f"rout_{name}_ohm"] == pytest.approx(measured, abs=1e-4)
        assert figures[f"rout_{name}_pred_ohm"] == pytest.approx(predicted, abs=2e-3)
        assert figures[f"err_{name}_pct"] == pytest.approx(abs(measured - predicted) / predicted * 100, abs=2e-3)
        assert figures[f"gap_{name}_ps"] == pytest.approx(gap / PS, abs=0.01)
        assert figures[f"swing_{name}_top"] == pytest.approx(SWING, abs=1e-4)
        assert figures[f"swing_{name}_bot"] == pytest.approx(SWING, abs=1e-4)
        assert figures[f"drift_{name}_mv"] == pytest.approx(slope * 1e3, abs=1e-4)
        assert figures[f"drift_{name}_pct"] == pytest.approx(abs(slope) / (VDD / 2 - average) * 100, abs=1e-4)
        assert figures[f"efficiency_{name}_pct"] == pytest.approx(
            average * 1e-3 / (VDD * (ROUT_STAGE + ROUT_DRIVER)) * 100, abs=1e-3)
    assert figures["drift_pct"] == pytest.approx(max(figures[f"drift_{name}_pct"] for name in runs), abs=1e-4)


def test_rout_without_run(benches, tmp_path, monkeypatch, capsys):
    status, out, err, _ = run(benches["rout"], tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "rout_low.txt" in err


def test_rout_without_corner(benches, tmp_path, monkeypatch, capsys):
    status, out, err, _ = run(benches["rout"], tmp_path, monkeypatch, capsys, corner=None)
    assert (status, out) == (1, "")
    assert "SIGNOFF_CORNER" in err


@pytest.mark.parametrize("case, message", [
    ("nine vectors", "rout_mid.txt holds 9 vectors, not 10"),
    ("garbled", "rout_mid.txt, line 11: not a row of numbers"),
    ("above half", "rout_mid.txt: the output 0.6100 V is not below half the input"),
    ("one period", "a window of 1 periods (2e-08 s) is longer than the waveform"),
])
def test_rout_refused(benches, tmp_path, monkeypatch, capsys, case, message):
    monkeypatch.setenv("DARTPUMP_SIZES", str(ROUT_SIZES))
    rout_folder(tmp_path)
    path = tmp_path / "rout_mid.txt"
    if case == "nine vectors":
        time, vectors = measure.read_wrdata(path)
        write(path, time, list(vectors.T[:9]))
    elif case == "garbled":
        garble(path)
    elif case == "above half":
        time, vectors = measure.read_wrdata(path)
        write(path, time, [vector + (0.06 if index in (2, 4, 5) else 0.0) for index, vector in enumerate(vectors.T)])
    elif case == "one period":
        time, vectors = measure.read_wrdata(path)
        keep = time >= time[-1] - 1 / 50e6 * 0.9
        write(path, time[keep], list(vectors[keep].T))
    status, out, err, _ = run(benches["rout"], tmp_path, monkeypatch, capsys)

    assert (status, out) == (1, "")
    assert err.startswith("rout: ") and message in err
