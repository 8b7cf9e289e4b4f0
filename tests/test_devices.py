import json

import pytest

from dartpump import DartpumpError, resources
from dartpump.devices import Devices, TABLE

DRIVES = [0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00]
SOURCES = [round(0.400 + 0.025 * i, 3) for i in range(11)]


def table(tmp_path, ron, charge=None, density=None):
    """A small table whose values differ so that the pick of a neighbour shows."""
    corner = {
        "process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ",
        "ron_um": {"SW_TOP": ron, "SW_BOT": ron, "SW_IN": 2000.0, "SW_GND": 600.0},
        "gate_charge_um": {"SW_TOP": charge or ron, "SW_BOT": charge or ron, "SW_IN": 1.6e-15,
                           "SW_GND": 1.8e-15},
        "inverter": {"input_charge_um": 2e-15, "self_loading": 0.5, "crowbar": {"8": 0.01}},
        "output_cap_density": density or [11e-15 + i * 1e-16 for i in range(len(SOURCES))],
        "mim": {"area": 1.5e-15, "perimeter": 4e-17, "bottom_plate": 0.0067},
    }
    data = {"kit": "ihp-sg13g2", "models_sha256": "none", "drives": DRIVES, "sources": SOURCES,
            "tapers": [8], "corners": {"tt": corner}}
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    return Devices(path, check_models=False)


def rising(rows, columns, by_source, by_drive):
    return [[1000 + by_source * r + by_drive * c for c in range(columns)] for r in range(rows)]


@pytest.mark.parametrize("by_source, by_drive", [(10, -50), (-10, 50), (10, 50), (-10, -50)])
def test_between_grid_points_takes_higher_resistance(tmp_path, by_source, by_drive):
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), by_source, by_drive))
    # between 0.90 and 0.95 of drive and between 0.550 and 0.575 V at the source
    value = devices.ron_um("tt", "SW_TOP", 0.925, 0.5625)
    corners = [1000 + by_source * r + by_drive * c for r in (6, 7) for c in (4, 5)]
    assert value == max(corners)


@pytest.mark.parametrize("drive", [0.9001, 0.8999])
def test_both_sides_of_a_grid_point(tmp_path, drive):
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50))
    above, below = 1000 - 50 * 4, 1000 - 50 * 3
    expected = above if drive > 0.9 else below
    assert devices.ron_um("tt", "SW_TOP", drive, 0.55) == expected
    assert devices.ron_um("tt", "SW_TOP", 0.90, 0.55) == above


def test_between_grid_points_takes_higher_charge(tmp_path):
    charge = rising(len(SOURCES), len(DRIVES), 0, 50)
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50), charge=charge)
    assert devices.gate_charge_um("tt", "SW_BOT", 0.925, 0.55) == 1000 + 50 * 5


def test_between_grid_points_takes_lower_capacitance(tmp_path):
    falling = [12e-15 - i * 1e-16 for i in range(len(SOURCES))]
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50), density=falling)
    assert devices.output_cap_density("tt", 0.5625) == pytest.approx(falling[7])
    rising_density = [11e-15 + i * 1e-16 for i in range(len(SOURCES))]
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50), density=rising_density)
    assert devices.output_cap_density("tt", 0.5625) == pytest.approx(rising_density[6])


@pytest.mark.parametrize("drive, source, message", [
    (0.65, 0.55, "gate drive 0.65 is off the grid"),
    (1.05, 0.55, "gate drive 1.05 is off the grid"),
    (0.9, 0.375, "source voltage 0.375 is off the grid"),
    (0.9, 0.675, "source voltage 0.675 is off the grid"),
])
def test_off_grid_fails(tmp_path, drive, source, message):
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50))
    with pytest.raises(DartpumpError, match=message):
        devices.ron_um("tt", "SW_TOP", drive, source)


def test_plain_switch_only_at_full_drive(tmp_path):
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50))
    assert devices.ron_um("tt", "SW_GND") == 600.0
    with pytest.raises(DartpumpError, match="full drive only"):
        devices.ron_um("tt", "SW_GND", 0.9)


def test_missing_corner_fails(tmp_path):
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50))
    with pytest.raises(DartpumpError, match="corner ss_hot is not in the device table"):
        devices.ron_um("ss_hot", "SW_GND")


def test_missing_taper_fails(tmp_path):
    devices = table(tmp_path, rising(len(SOURCES), len(DRIVES), 0, -50))
    with pytest.raises(DartpumpError, match="taper 6 is not in the device table"):
        devices.chain("tt", 6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text("{ not json")
    with pytest.raises(DartpumpError, match="not a device table"):
        Devices(path)
    path.write_text(json.dumps({"kit": "ihp-sg13g2"}))
    with pytest.raises(DartpumpError, match="has no drives"):
        Devices(path)
    with pytest.raises(DartpumpError, match="no device table"):
        Devices(tmp_path / "none.json")


def test_table_from_other_models_fails(tmp_path):
    data = json.loads(resources.path(TABLE).read_text())
    data["models_sha256"] = "0" * 64
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DartpumpError, match="other model files"):
        Devices(path)


def test_committed_table_matches_the_kit():
    devices = Devices()
    assert set(devices.corners) == {"tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low", "ss_hot_wcs",
                                    "ff_cold_bcs"}
