import json
import sys
from pathlib import Path

import numpy as np
import pytest

from dartpump import DartpumpError, supply
from dartpump.devices import Devices

from .conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import driver as tool  # noqa: E402

SIZES = CASES / "driver" / "sizes.json"


def test_header_takes_every_model_corner_of_the_corner():
    # ff_cold_bcs: fast devices, low MIM, high resistance, fast diodes, at -40 C and 1.26 V
    text = tool.header(Devices().corner("ff_cold_bcs"))
    sections = {Path(line.split()[1]).name: line.split()[2] for line in text.splitlines() if line.startswith(".lib")}
    assert sections == {"cornerMOSlv.lib": "mos_ff", "cornerMOShv.lib": "mos_ff", "cornerRES.lib": "res_wcs",
                        "cornerCAP.lib": "cap_bcs", "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": "dio_ff"}
    assert ".temp -40" in text and ".param vdd=1.26" in text


def test_typical_process_takes_typical_diodes():
    assert "cornerDIO.lib dio_tt" in tool.header(Devices().corner("tt"))


def test_drawn_sizes_of_the_sizes_file():
    drawn = tool.drawn_sizes(SIZES)
    data = json.loads(SIZES.read_text())
    assert drawn["coupling_ratio"] == data["driver"]["coupling_ratio"]
    assert drawn["switch_width_um"]["SW_TOP"] == data["switches"]["sw_top_width_um"]
    assert drawn["coupling_um"] == data["driver"]["coupling_um"]
    assert drawn["delay_stages"] == data["driver"]["delay_stages"]


def test_sizes_without_driver_refused(tmp_path):
    data = json.loads(SIZES.read_text())
    data["driver"].pop("chains")
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DartpumpError, match="no driver section with chains"):
        tool.drawn_sizes(path)


def test_missing_layout_refused(tmp_path):
    with pytest.raises(DartpumpError, match="no layout of the phase driver"):
        tool.drawn_area(tmp_path / "phase_driver.gds")


def test_missing_netlist_refused(tmp_path, capsys):
    assert tool.main(["--sizes", str(SIZES), "--netlist", str(tmp_path / "a.spice"), str(tmp_path / "b.spice"),
                      "--out", str(tmp_path / "driver.json")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "driver.json").exists()


# SUPPLY BY PART

def senses():
    return [supply.Sense("Vsense0", "X0", "source", "in"), supply.Sense("Vsense1", "X1", "bulk", "logic")]


def test_deck_writes_the_sense_currents():
    lines = tool.deck_body(senses()).splitlines()
    written = [line for line in lines if line.startswith("wrdata supply.txt")]
    assert written == ["wrdata supply.txt i(vvdd) i(v.xd.vsense0) i(v.xd.vsense1)"]
    assert lines.index(written[0]) == lines.index(".endc") - 1
    assert not any("klu" in line.lower().split() for line in lines if line.lower().startswith(".option"))
    assert "trtol=1" in " ".join(lines)
    assert not any("$ROOT" in line for line in lines)


def test_deck_without_control_block_refused(tmp_path, monkeypatch):
    deck = tmp_path / "gap.sp"
    deck.write_text("* gap bench\nVvdd vdd 0 1.2\n.end\n")
    monkeypatch.setattr(tool, "DECK", deck)
    with pytest.raises(DartpumpError, match="holds 0 .endc lines, not one"):
        tool.deck_body(senses())


def write_supply(path, columns):
    time = np.array([0.0, 10, 20, 30, 40]) * 1e-9
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.15e")


def test_charges_of_the_last_period(tmp_path):
    # Vvdd delivers 5 uA, the G_IN chain draws 1 uA and the logic 3 uA over the last 20 ns
    flat = np.ones(5) * 1e-6
    write_supply(tmp_path / "supply.txt", [-5 * flat, flat, 3 * flat])
    found = tool.charges(tmp_path / "supply.txt", senses())
    assert found["in"] == pytest.approx(20e-15)
    assert found["logic"] == pytest.approx(60e-15)
    assert found["coupled"] == pytest.approx(20e-15)


def test_charges_without_a_sense_refused(tmp_path):
    flat = np.ones(5) * 1e-6
    write_supply(tmp_path / "supply.txt", [-5 * flat, flat])
    with pytest.raises(DartpumpError, match="supply.txt holds 2 vectors, not 3"):
        tool.charges(tmp_path / "supply.txt", senses())
