import bisect
import json
from pathlib import Path

from . import DartpumpError, resources
from .kit import models_digest

TABLE = "data/devices.json"
BOOSTED = ("SW_TOP", "SW_BOT")
PLAIN = ("SW_IN", "SW_GND")
EPSILON = 1e-9


class Devices:
    """The characterisation table, looked up toward the pessimistic neighbour.

    Between grid points a resistance or a charge takes the higher neighbour and a
    capacitance density the lower one. A request off the grid or for a corner that the
    table does not hold is an error.
    """

    def __init__(self, path=None, check_models=True):
        path = resources.path(TABLE) if path is None else Path(path)
        try:
            self.data = json.loads(path.read_text())
        except FileNotFoundError:
            raise DartpumpError(f"{path}: no device table") from None
        except json.JSONDecodeError as error:
            raise DartpumpError(f"{path}: not a device table ({error})") from None
        for key in ("kit", "drives", "sources", "tapers", "corners", "models_sha256"):
            if key not in self.data:
                raise DartpumpError(f"{path}: the device table has no {key}")
        if check_models and self.data["models_sha256"] != models_digest(self.data["kit"]):
            raise DartpumpError(f"{path} was made from other model files than those of the kit {self.data['kit']} "
                                f"under PDK_ROOT (the repository's tools/characterize.py makes it again)")
        self.drives = self.data["drives"]
        self.sources = self.data["sources"]
        self.path = path

    def corner(self, name):
        try:
            return self.data["corners"][name]
        except KeyError:
            raise DartpumpError(f"corner {name} is not in the device table {self.path}, which holds "
                                f"{', '.join(self.data['corners'])}") from None

    @property
    def corners(self):
        return list(self.data["corners"])

    def supply(self, corner):
        return self.corner(corner)["vdd"]

    # GRID LOOKUP

    def bracket(self, grid, value, what):
        if value < grid[0] - EPSILON or value > grid[-1] + EPSILON:
            raise DartpumpError(f"{what} {value:g} is off the grid {grid[0]:g} to {grid[-1]:g}")
        index = bisect.bisect_left(grid, value - EPSILON)
        if abs(grid[index] - value) <= EPSILON:
            return [index]
        return [index - 1, index]

    def grid_value(self, table, drive, source, pick):
        rows = self.bracket(self.sources, source, "source voltage")
        columns = self.bracket(self.drives, drive, "gate drive")
        return pick(table[r][c] for r in rows for c in columns)

    def switch_value(self, entry, corner, switch, drive, source):
        data = self.corner(corner)[entry]
        if switch in BOOSTED:
            return self.grid_value(data[switch], drive, source, max)
        if switch in PLAIN:
            if abs(drive - 1.0) > EPSILON:
                raise DartpumpError(f"{switch} is characterised at full drive only, not {drive:g}")
            return data[switch]
        raise DartpumpError(f"no switch {switch} in the device table")

    def ron_um(self, corner, switch, drive=1.0, source=None):
        """On-resistance times width in Ohm um, at a gate drive over the supply and a source voltage."""
        return self.switch_value("ron_um", corner, switch, drive, source)

    def gate_charge_um(self, corner, switch, drive=1.0, source=None):
        """Gate charge in C/um from off to on, at the gate swing over the supply."""
        return self.switch_value("gate_charge_um", corner, switch, drive, source)

    def output_cap_density(self, corner, vout):
        """Gate capacitance per um2 of the output capacitor at an output voltage."""
        table = self.corner(corner)["output_cap_density"]
        return min(table[i] for i in self.bracket(self.sources, vout, "output voltage"))

    # DRIVERS AND PASSIVES

    def chain(self, corner, taper):
        """Input charge per um of inverter, self-loading and crowbar of a chain of this taper."""
        data = self.corner(corner)["inverter"]
        key = str(int(taper)) if float(taper).is_integer() else str(taper)
        if key not in data["crowbar"]:
            raise DartpumpError(f"taper {taper:g} is not in the device table {self.path}")
        return data["input_charge_um"], data["self_loading"], data["crowbar"][key]

    def mim(self, corner):
        data = self.corner(corner)["mim"]
        return data["area"], data["perimeter"], data["bottom_plate"]

    # THRESHOLDS

    def threshold(self, corner, switch, source=None):
        """Magnitude of a switch's threshold, 100 nA W/L at 50 mV, boosted ones at their source voltage."""
        data = self.corner(corner).get("threshold_v")
        if data is None:
            raise DartpumpError(f"the device table {self.path} has no thresholds")
        if switch in PLAIN:
            return data[switch]
        if switch not in BOOSTED:
            raise DartpumpError(f"no switch {switch} in the device table")
        if source is None:
            raise DartpumpError(f"the threshold of {switch} needs its source voltage")
        grid = self.data.get("threshold_sources")
        if not isinstance(grid, list) or len(grid) != len(data[switch]):
            raise DartpumpError(f"the device table {self.path} has no source grid for its thresholds")
        rows = self.bracket(grid, source, "source voltage")
        if len(rows) == 1:
            return data[switch][rows[0]]
        low, high = rows
        share = (source - grid[low]) / (grid[high] - grid[low])
        return data[switch][low] + share * (data[switch][high] - data[switch][low])
