import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import DartpumpError
from .files import read_toml
from .kit import KITS
from .topology import LIBRARY

# section, key and the lowest allowed value; None takes any number that is not negative
KEYS = {
    "supply": {"nominal_v": 0.0, "range_pct": None},
    "output": {"target_v": 0.0, "load_ma": 0.0},
    "clock": {"frequency_mhz": 0.0, "trim_top_mhz": 0.0},
    "margins": {"output_mv": None, "clock_current_ua": None, "efficiency_pct": None, "area_pct": None,
                "output_capacitor_ratio": 0.0, "boosted_swing": 0.0},
    "estimates": {"ring_current_ua": None, "other_area_um2": None},
}
# keys that a spec may give, for sizing without the characterised driver
OPTIONAL = {"estimates": {"gap_ps": None, "boosted_parasitic": None}}
SEARCH = {"flying_pf": 3, "nmos_width_um": 3, "coupling_ratio": 3, "taper": None}
EDGES = "allowed_at_edge"       # search axes where the chosen point may sit at an end

# LIMITS FILE
# figure of a [[spec]] row, its bound, and where the tool keeps it
ROWS = {
    "dartpump.area_um2": ("max", "limits", "area_um2"),
    "conv.iclk_ua": ("max", "limits", "clock_current_ua"),
    "conv.eff_pct": ("min", "limits", "efficiency_pct"),
    "conv.vout_v": ("min", "output", "minimum_v"),
}
CORNER_KEYS = {"name", "process", "vdd", "temp"}
CORNER_OPTIONS = {"cap", "res"}         # typical when not given
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPS = ("typ", "bcs", "wcs")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    res: str = "typ"


class Spec:
    def __init__(self, data, source, limits, limits_file):
        self.source = source
        self.limits_file = limits_file
        self.kit = data["kit"]
        self.topology = data["topology"]
        for section in KEYS:
            setattr(self, section, dict(data[section]))
        self.output["minimum_v"] = limits["output"]["minimum_v"]
        self.limits = limits["limits"]
        self.search = data["search"]
        self.corners = limits["corners"]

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
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load(path):
    return check(read_toml(path), str(path))


def check(data, source):
    def fail(message):
        raise DartpumpError(f"{source}: {message}")

    known = set(KEYS) | {"kit", "topology", "limits", "search"}
    for key in data:
        if key not in known:
            fail(f"unknown key {key}")
    if data.get("kit") not in KITS:
        fail(f"unknown kit {data.get('kit')!r}; the tool supports {', '.join(KITS)}")
    if data.get("topology") not in LIBRARY:
        fail(f"unknown topology {data.get('topology')!r}; the library holds {', '.join(LIBRARY)}")
    if "limits" not in data:
        fail("missing key limits")
    if isinstance(data["limits"], dict):
        fail("limits must name the limits file, not give the limits")
    if not isinstance(data["limits"], str):
        fail(f"limits must name the limits file, got {data['limits']!r}")

    for section, keys in KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            fail(f"missing section [{section}]")
        optional = OPTIONAL.get(section, {})
        for key in table:
            if key not in keys and key not in optional:
                fail(f"unknown key {section}.{key}")
        for key, lowest in {**keys, **optional}.items():
            if key not in table:
                if key in optional:
                    continue
                fail(f"missing key {section}.{key}")
            if not number(table[key]):
                fail(f"{section}.{key} must be a finite number, got {table[key]!r}")
            if lowest is not None and table[key] <= lowest:
                fail(f"{section}.{key} must be above {lowest}, got {table[key]}")
            if lowest is None and table[key] < 0:
                fail(f"{section}.{key} must not be negative, got {table[key]}")

    given = [key for key in OPTIONAL["estimates"] if key in data["estimates"]]
    if len(given) == 1:
        other = next(key for key in OPTIONAL["estimates"] if key not in given)
        fail(f"estimates.{given[0]} goes with estimates.{other}, which is missing")

    search = data.get("search")
    if not isinstance(search, dict):
        fail("missing section [search]")
    for key in search:
        if key not in SEARCH and key != EDGES:
            fail(f"unknown key search.{key}")
    for key, length in SEARCH.items():
        values = search.get(key)
        if not isinstance(values, list) or not values or not all(number(v) and v > 0 for v in values):
            fail(f"search.{key} must be a list of positive finite numbers")
        if length and (len(values) != length or values[0] > values[1] or values[2] <= 0):
            fail(f"search.{key} must be [first, last, step] with first at most last")
    allowed = search.get(EDGES, [])
    if not isinstance(allowed, list) or not all(isinstance(axis, str) for axis in allowed):
        fail(f"search.{EDGES} must be a list of search axes, got {allowed!r}")
    for axis in allowed:
        if axis not in SEARCH:
            fail(f"search.{EDGES} names {axis!r}, which is not a search axis; the axes are {', '.join(SEARCH)}")
        if allowed.count(axis) > 1:
            fail(f"search.{EDGES} names {axis} twice")

    limits_file = os.path.normpath(Path(source).parent / data["limits"])
    limits = check_limits(read_toml(limits_file), limits_file, data["kit"])

    nominal = data["supply"]["nominal_v"]
    spread = nominal * data["supply"]["range_pct"] / 100
    for corner in limits["corners"]:
        outside = abs(corner.vdd - nominal) - spread
        if outside > 1e-9:
            fail(f"corner {corner.name} of {limits_file} has {corner.vdd} V, {outside * 1e3:.3g} mV outside "
                 f"the supply range {nominal - spread:.5f} V to {nominal + spread:.5f} V")
    if data["clock"]["trim_top_mhz"] < data["clock"]["frequency_mhz"]:
        fail(f"clock.trim_top_mhz of {data['clock']['trim_top_mhz']} is below "
             f"clock.frequency_mhz of {data['clock']['frequency_mhz']}")
    floor = limits["output"]["minimum_v"]
    if floor > data["output"]["target_v"]:
        fail(f"the output floor of {floor} V in {limits_file} is above output.target_v of "
             f"{data['output']['target_v']} V")
    return Spec(data, source, limits, limits_file)


def check_limits(data, source, kit):
    """Corners and the limits that the sizer holds, from the specification's locked limits file."""
    def fail(message):
        raise DartpumpError(f"{source}: {message}")

    if "kit" in data and data["kit"] != kit:
        fail(f"the limits are for kit {data['kit']!r}, the specification for {kit!r}")

    # CORNERS
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        fail("no [[corner]]")
    found = []
    for corner in corners:
        if not isinstance(corner, dict) or not CORNER_KEYS <= set(corner) <= CORNER_KEYS | CORNER_OPTIONS:
            fail(f"each [[corner]] needs {', '.join(sorted(CORNER_KEYS))} and may give "
                 f"{' and '.join(sorted(CORNER_OPTIONS))}")
        name = corner["name"]
        if not isinstance(name, str) or not name:
            fail(f"a corner name must be text, got {name!r}")
        cap, res = corner.get("cap", "typ"), corner.get("res", "typ")
        if corner["process"] not in PROCESSES:
            fail(f"corner {name}: unknown process corner {corner['process']!r}; "
                 f"process takes one of {', '.join(PROCESSES)}")
        if cap not in CAPS:
            fail(f"corner {name}: unknown cap corner {cap!r}; cap takes one of {', '.join(CAPS)}")
        if res not in CAPS:
            fail(f"corner {name}: unknown res corner {res!r}; res takes one of {', '.join(CAPS)}")
        if not number(corner["vdd"]) or corner["vdd"] <= 0 or not number(corner["temp"]):
            fail(f"corner {name}: vdd and temp must be finite numbers, vdd positive")
        found.append(Corner(name, corner["process"], corner["vdd"], corner["temp"], cap, res))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        fail("a corner name is used twice")

    # ROWS
    rows = [row for row in data.get("spec", []) if isinstance(row, dict)]
    result = {"corners": found, "limits": {}, "output": {}}
    for figure, (bound, section, key) in ROWS.items():
        matching = [row for row in rows if row.get("figure") == figure]
        if len(matching) != 1:
            fail(f"expected one [[spec]] row of figure {figure}, found {len(matching)}")
        value = matching[0].get(bound)
        if value is None:
            fail(f"the [[spec]] row of figure {figure} has no {bound}")
        if not number(value) or value <= 0:
            fail(f"the {bound} of figure {figure} must be a positive finite number, got {value!r}")
        result[section][key] = value
    return result
