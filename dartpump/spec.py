from dataclasses import dataclass

from . import DartpumpError
from .files import read_toml
from .kit import KITS
from .topology import LIBRARY

# section, key and the lowest allowed value; None takes any number
KEYS = {
    "supply": {"nominal_v": 0.0, "range_pct": None},
    "output": {"target_v": 0.0, "minimum_v": 0.0, "load_ma": 0.0},
    "clock": {"frequency_mhz": 0.0, "trim_top_mhz": 0.0},
    "limits": {"area_um2": 0.0, "clock_current_ua": 0.0, "efficiency_pct": 0.0},
    "margins": {"output_mv": None, "clock_current_ua": None, "efficiency_pct": None, "area_pct": None,
                "output_capacitor_ratio": 0.0, "boosted_swing": 0.0},
    "estimates": {"gap_ps": None, "ring_current_ua": None, "boosted_parasitic": None,
                  "other_area_um2": None},
}
SEARCH = {"flying_pf": 3, "nmos_width_um": 3, "coupling_ratio": 3, "taper": None}
CORNER_KEYS = {"name", "process", "vdd", "temp", "cap"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPS = ("typ", "bcs", "wcs")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str


class Spec:
    def __init__(self, data, source):
        self.source = source
        self.kit = data["kit"]
        self.topology = data["topology"]
        for section in KEYS:
            setattr(self, section, data[section])
        self.search = data["search"]
        self.corners = [Corner(**corner) for corner in data["corner"]]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise DartpumpError(f"{self.source}: no corner {name}")

    @property
    def output_floor(self):
        return self.output["minimum_v"] + self.margins["output_mv"] * 1e-3

    @property
    def current_ceiling(self):
        return (self.limits["clock_current_ua"] - self.margins["clock_current_ua"]) * 1e-6

    @property
    def efficiency_floor(self):
        return (self.limits["efficiency_pct"] + self.margins["efficiency_pct"]) / 100

    @property
    def area_ceiling(self):
        return self.limits["area_um2"] / (1 + self.margins["area_pct"] / 100)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load(path):
    return check(read_toml(path), str(path))


def check(data, source):
    def fail(message):
        raise DartpumpError(f"{source}: {message}")

    known = set(KEYS) | {"kit", "topology", "search", "corner"}
    for key in data:
        if key not in known:
            fail(f"unknown key {key}")
    if data.get("kit") not in KITS:
        fail(f"unknown kit {data.get('kit')!r}; the tool supports {', '.join(KITS)}")
    if data.get("topology") not in LIBRARY:
        fail(f"unknown topology {data.get('topology')!r}; the library holds {', '.join(LIBRARY)}")

    for section, keys in KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            fail(f"missing section [{section}]")
        for key in table:
            if key not in keys:
                fail(f"unknown key {section}.{key}")
        for key, lowest in keys.items():
            if key not in table:
                fail(f"missing key {section}.{key}")
            if not number(table[key]):
                fail(f"{section}.{key} must be a number, got {table[key]!r}")
            if lowest is not None and table[key] <= lowest:
                fail(f"{section}.{key} must be above {lowest}, got {table[key]}")
            if lowest is None and table[key] < 0:
                fail(f"{section}.{key} must not be negative, got {table[key]}")

    search = data.get("search")
    if not isinstance(search, dict):
        fail("missing section [search]")
    for key in search:
        if key not in SEARCH:
            fail(f"unknown key search.{key}")
    for key, length in SEARCH.items():
        values = search.get(key)
        if not isinstance(values, list) or not values or not all(number(v) and v > 0 for v in values):
            fail(f"search.{key} must be a list of positive numbers")
        if length and (len(values) != length or values[0] > values[1] or values[2] <= 0):
            fail(f"search.{key} must be [first, last, step] with first at most last")

    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        fail("no [[corner]]")
    names = []
    for corner in corners:
        if not isinstance(corner, dict) or set(corner) != CORNER_KEYS:
            fail(f"each [[corner]] needs exactly {', '.join(sorted(CORNER_KEYS))}")
        if corner["process"] not in PROCESSES or corner["cap"] not in CAPS:
            fail(f"corner {corner['name']}: unknown process or cap corner")
        if not number(corner["vdd"]) or corner["vdd"] <= 0 or not number(corner["temp"]):
            fail(f"corner {corner['name']}: vdd and temp must be numbers, vdd positive")
        names.append(corner["name"])
    if len(set(names)) != len(names):
        fail("a corner name is used twice")

    nominal = data["supply"]["nominal_v"]
    spread = nominal * data["supply"]["range_pct"] / 100
    for corner in corners:
        if abs(corner["vdd"] - nominal) > spread + 1e-9:
            fail(f"corner {corner['name']} has {corner['vdd']} V, outside the supply range")
    if data["clock"]["trim_top_mhz"] < data["clock"]["frequency_mhz"]:
        fail("clock.trim_top_mhz must not be below clock.frequency_mhz")
    if data["output"]["minimum_v"] > data["output"]["target_v"]:
        fail("output.minimum_v must not be above output.target_v")
    return Spec(data, source)
