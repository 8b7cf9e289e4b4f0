import importlib.util
import json
import os
import re
import subprocess
import sys
import time

import numpy as np
import pytest

from dartpump import DartpumpError, cli
from dartpump.kit import model_dir

from .conftest import CASES, ROOT, START, need

SIZES = CASES / "stage_sizes.json"
NO_WIRING = CASES / "parasitics_none.json"
FIGURES = {"vout_v", "vout_pred_v", "vout_err_mv", "ripple_mv", "ripple_pred_mv", "rout_ohm",
           "rout_pred_ohm", "rout_err_pct", "drift_mv"}
PREDICTION = {"vout_exact_v": 0.55, "rout_exact_ohm": 50.0, "ripple_exact_v": 3e-3}


@pytest.fixture(scope="module")
def stage():
    spec = importlib.util.spec_from_file_location("stage", ROOT / "benches" / "stage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner(folder, netlist):
    """A typical corner as signoff sets it up, with the schematic in place of the extracted stage."""
    models = model_dir("ihp-sg13g2")
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n")
    run = folder / "run"
    run.mkdir()
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
            "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "DARTPUMP_SIZES": str(SIZES), "DARTPUMP_PARASITICS": str(NO_WIRING)}


def sizes_with(folder, change):
    data = json.loads(SIZES.read_text())
    change(data)
    path = folder / "sizes.json"
    path.write_text(json.dumps(data))
    return path


# WHOLE BENCH

def test_bench_on_schematic(tmp_path, capsys):
    need("ngspice")
    assert cli.main(["netlist", "--sizes", str(START), "--out", str(tmp_path)]) == 0
    environment = dict(os.environ, **corner(tmp_path, tmp_path / "power_stage.spice"))

    started = time.monotonic()
    result = subprocess.run([sys.executable, "benches/stage.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    seconds = time.monotonic() - started
    assert result.returncode == 0, result.stderr

    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    with capsys.disabled():
        print(f"\nstage bench on the schematic at tt, {seconds:.1f} s:\n{result.stdout}", end="")
    assert set(values) == FIGURES
    # The tool leaves out the schematic's junction and overlap capacitances, which cost
    # 0.32 mV here, so the bound is 1 mV.
    assert abs(values["vout_v"] - values["vout_pred_v"]) <= 1e-3
    assert abs(values["drift_mv"]) < 0.1


# PARTS

def test_sizes_of_case_match_schematic():
    from dartpump import sizes

    assert sizes.load(SIZES) == sizes.load(START)


def test_drive_from_sizes(stage):
    kit, gap, swing, start = stage.drive(SIZES, "tt", 1.2)
    assert (kit, gap, swing, start) == ("ihp-sg13g2", pytest.approx(250e-12), {"SW_TOP": 0.9, "SW_BOT": 0.9},
                                        0.5579)


@pytest.mark.parametrize("key, value, accepted", [
    ("gap_ps", 0, True),
    ("gap_ps", -1e-3, False),
    ("gap_ps", 9899.999, True),
    ("gap_ps", 9900, False),
    ("SW_TOP", 1.0, True),
    ("SW_TOP", 1.0001, False),
    ("SW_BOT", 1e-6, True),
    ("SW_BOT", 0.0, False),
    ("vout_exact_v", 1e-6, True),
    ("vout_exact_v", 0.0, False),
    ("vout_exact_v", 1.1999, True),
    ("vout_exact_v", 1.2, False),
    ("vout_exact_v", "0.55", False),
])
def test_drive_limits(stage, tmp_path, key, value, accepted):
    def change(data):
        typical = data["report"]["corners"]["tt"]
        table = {"gap_ps": data["driver"]["gap_ps"], "vout_exact_v": typical}.get(key, typical["swing"])
        table["tt" if key == "gap_ps" else key] = value

    path = sizes_with(tmp_path, change)
    if accepted:
        stage.drive(path, "tt", 1.2)
    else:
        with pytest.raises(DartpumpError, match=key if key != "gap_ps" else "driver.gap_ps.tt"):
            stage.drive(path, "tt", 1.2)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["driver"].pop("gap_ps"), "has no driver.gap_ps"),
    (lambda data: data["driver"]["gap_ps"].pop("tt"), "has no driver.gap_ps.tt"),
    (lambda data: data["report"]["corners"]["tt"]["swing"].pop("SW_BOT"), "has no report.corners.tt.swing.SW_BOT"),
    (lambda data: data["report"].pop("corners"), "has no report.corners"),
    (lambda data: data.pop("kit"), "has no kit"),
])
def test_drive_missing_key(stage, tmp_path, change, message):
    with pytest.raises(DartpumpError, match=message):
        stage.drive(sizes_with(tmp_path, change), "tt", 1.2)


def test_drive_corner_not_in_sizes(stage):
    with pytest.raises(DartpumpError, match="has no report.corners.ss_hot"):
        stage.drive(SIZES, "ss_hot", 1.14)


def test_drive_bad_file(stage, tmp_path):
    with pytest.raises(DartpumpError, match="no such file"):
        stage.drive(tmp_path / "missing.json", "tt", 1.2)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"kit": "ihp-sg13g2",')
    with pytest.raises(DartpumpError, match="garbled.json"):
        stage.drive(garbled, "tt", 1.2)


@pytest.mark.parametrize("vout, accepted", [(0.5496, True), (0.5494, False), (0.5504, True), (0.5506, False)])
def test_prediction_at_corner_supply(stage, vout, accepted):
    # 1.2 V / 2 - 50 Ohm * 1 mA = 0.55 V, with 0.5 mV of slack either way
    prediction = dict(PREDICTION, vout_exact_v=vout)
    if accepted:
        stage.check_prediction(prediction, 1.2)
    else:
        with pytest.raises(DartpumpError, match="is not that of 1.2 V"):
            stage.check_prediction(prediction, 1.2)


@pytest.mark.parametrize("rout, ripple, message", [
    (0.0, 3e-3, "Rout must be positive"),
    (1e-9, -1e-9, "ripple must not be negative"),
])
def test_prediction_limits(stage, rout, ripple, message):
    # Rout of 1 nOhm and no ripple pass, each just past is refused
    stage.check_prediction({"vout_exact_v": 0.6, "rout_exact_ohm": 1e-9, "ripple_exact_v": 0.0}, 1.2)
    with pytest.raises(DartpumpError, match=message):
        stage.check_prediction({"vout_exact_v": 0.6, "rout_exact_ohm": rout, "ripple_exact_v": ripple}, 1.2)


def test_prediction_refused_for_unknown_corner(stage):
    with pytest.raises(DartpumpError, match="dartpump predict"):
        stage.predict(SIZES, "no_corner", 250e-12, {"SW_TOP": 0.9, "SW_BOT": 0.9})


@pytest.mark.parametrize("level, error", [(0.548, -2.0), (0.552, 2.0)])
def test_figures_both_sides_of_prediction(stage, level, error):
    # a flat output 2 mV below or above the prediction: Rout 52 or 48 Ohm against 50 Ohm
    period = 1 / stage.FS
    time = np.linspace(0.0, 10 * period, 1001)
    values = dict(stage.figures(time, np.full_like(time, level), PREDICTION, 1.2))
    assert float(values["vout_err_mv"]) == pytest.approx(error)
    assert float(values["rout_ohm"]) == pytest.approx(50 - error)
    assert float(values["rout_err_pct"]) == pytest.approx(4.0)
    assert float(values["ripple_mv"]) == 0.0
    assert float(values["drift_mv"]) == 0.0


def test_failed_simulation_refused(stage, tmp_path):
    need("ngspice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no power_stage here\n")
    environment = corner(tmp_path, empty)
    run = tmp_path / "run"
    stage.write_deck(run, "tt", environment["SIGNOFF_HEADER"], empty, 250e-12,
                     {"SW_TOP": 0.9, "SW_BOT": 0.9}, 0.55)
    with pytest.raises(DartpumpError, match="ngspice failed"):
        stage.simulate(run, "ihp-sg13g2")


@pytest.mark.parametrize("shortfall, accepted", [(19e-12, True), (21e-12, False), (-21e-12, False)])
def test_run_end(stage, shortfall, accepted):
    # a run must end within 1/1000 of a period (20 ps) of its 10 periods
    end = stage.PERIODS / stage.FS - shortfall
    time = np.linspace(0.0, end, 101)
    if accepted:
        stage.check_end(time)
    else:
        with pytest.raises(DartpumpError, match="the run ended at"):
            stage.check_end(time)


def test_missing_setting_refused(stage, tmp_path, monkeypatch, capsys):
    environment = corner(tmp_path, tmp_path / "power_stage.spice")
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert stage.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", ["0", "1.2 V"])
def test_bad_supply_refused(stage, tmp_path, monkeypatch, capsys, vdd):
    for name, value in corner(tmp_path, tmp_path / "power_stage.spice").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert stage.main() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_sized_design_on_schematic_at_the_tools_swing(tmp_path, capsys):
    # Both boosted gates swing by the tool's own swing times VDD, taken from the sizes file, and
    # the schematic has no wiring, so the tool is asked without the layout's parasitics. The
    # tool leaves out the schematic's junction and overlap capacitances, so we allow 2 mV.
    need("ngspice")
    assert cli.main(["size", str(ROOT / "spec" / "dartpump.toml"), "--out", str(tmp_path)]) == 0
    sized = tmp_path / "dartpump.json"
    assert cli.main(["netlist", "--sizes", str(sized), "--out", str(tmp_path)]) == 0
    environment = dict(os.environ, **corner(tmp_path, tmp_path / "power_stage.spice"))
    environment["DARTPUMP_SIZES"] = str(sized)
    result = subprocess.run([sys.executable, "benches/stage.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    with capsys.disabled():
        print(f"\nsized design on the schematic at tt: {values['vout_v']:.5f} V, tool {values['vout_pred_v']:.5f} V")
    swing = json.loads(sized.read_text())["report"]["corners"]["tt"]["swing"]
    deck = (tmp_path / "run" / "stage.sp").read_text()
    assert f"k_top={swing['SW_TOP']:.9g}" in deck and f"k_bot={swing['SW_BOT']:.9g}" in deck
    assert abs(values["vout_v"] - values["vout_pred_v"]) <= 2e-3
