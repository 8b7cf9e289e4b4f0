import importlib.util
import re
import sys

import numpy as np
import pytest

from dartpump.devices import Devices

from .conftest import ROOT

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


@pytest.fixture(scope="module")
def benches():
    # rout.py puts benches/ on the path and imports gap from it, so both are undone afterwards
    path, imported = list(sys.path), "gap" in sys.modules
    loaded = {}
    for name in ("gap", "rout", "enoff"):
        spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
        loaded[name] = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(loaded[name])
    yield loaded
    sys.path[:] = path
    if not imported:
        sys.modules.pop("gap", None)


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
    corners.update(shapes)
    return build(corners)


def write_gap(folder, limits, gap_rising=300 * PS, gap_falling=400 * PS, nodes=None, **shapes):
    time, waves = driver(limits, gap_rising, gap_falling, **shapes)
    write(folder / "gap.txt", time, [waves[node] for node in nodes or waves])


# GAP BENCH

@pytest.mark.parametrize("gap_rising, gap_falling, worst", [
    (300, 400, "at the edge of 45.000 ns into phase 1: SW_TOP off last, SW_BOT on first"),
    (400, 300, "at the edge of 55.000 ns into phase 2: SW_BOT off last, SW_GND on first"),
])
def test_gap_figures(benches, limits, tmp_path, monkeypatch, capsys, gap_rising, gap_falling, worst):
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


def test_gap_when_bottom_switch_never_turns_on(benches, limits, tmp_path, monkeypatch, capsys):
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
    ("missing", "no such file"),
    ("garbled", "line 11: not a row of numbers"),
    ("eight vectors", "holds 8 vectors, not 9"),
    ("no corner", "SIGNOFF_CORNER is not set"),
])
def test_gap_refused(benches, limits, tmp_path, monkeypatch, capsys, case, message):
    if case == "eight vectors":
        write_gap(tmp_path, limits, nodes=benches["gap"].NODES[:-1])
    elif case != "missing":
        write_gap(tmp_path, limits)
    if case == "garbled":
        garble(tmp_path / "gap.txt")
    status, out, err, _ = run(benches["gap"], tmp_path, monkeypatch, capsys,
                              corner=None if case == "no corner" else "tt")

    assert status == 1
    assert out == ""
    assert err.startswith("gap: ") and err.count("\n") == 1
    assert message in err


# ENOFF BENCH

def test_enoff_without_corner(benches, tmp_path, monkeypatch, capsys):
    status, out, err, _ = run(benches["enoff"], tmp_path, monkeypatch, capsys, corner=None)
    assert (status, out) == (1, "")
    assert "SIGNOFF_CORNER is not set" in err


def test_enoff_without_run(benches, tmp_path, monkeypatch, capsys):
    status, out, err, _ = run(benches["enoff"], tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "enoff_1.txt: no such file" in err


@pytest.mark.parametrize("vout", [
    [(0.0, VOUT), (400 * NS, VOUT)],                # never runs down
    [(0.0, VOUT), (300 * NS, 0.0), (400 * NS, 0.0)],  # below 50 mV only after EN rises at 200 ns
])
def test_enoff_output_not_run_down(benches, tmp_path, monkeypatch, capsys, vout):
    enable = [(0.0, VDD), (70 * NS, VDD), (70.05 * NS, 0.0), (200 * NS, 0.0), (200.05 * NS, VDD), (400 * NS, VDD)]
    time, waves = build({"EN": enable, "VIN": [(0.0, VDD), (400 * NS, VDD)], "VOUT": vout})
    vectors = [waves.get(node, np.zeros_like(time)) for node in benches["enoff"].NODES]
    write(tmp_path / "enoff_1.txt", time, vectors)
    status, out, err, _ = run(benches["enoff"], tmp_path, monkeypatch, capsys)

    assert (status, out) == (1, "")
    assert "enoff_1.txt: VOUT is not below 50 mV before EN rises" in err


# ROUT BENCH

def test_rout_without_run(benches, tmp_path, monkeypatch, capsys):
    status, out, err, _ = run(benches["rout"], tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "rout_low.txt" in err


def test_rout_without_corner(benches, tmp_path, monkeypatch, capsys):
    status, out, err, _ = run(benches["rout"], tmp_path, monkeypatch, capsys, corner=None)
    assert (status, out) == (1, "")
    assert "SIGNOFF_CORNER" in err
