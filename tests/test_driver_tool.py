import json
import sys
from pathlib import Path

import pytest

from dartpump import DartpumpError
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
