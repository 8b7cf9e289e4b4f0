import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import DartpumpError, resources
from .kit import mim_capacitance

TABLE = "data/driver.json"

# INVERTERS
# The NMOS of every inverter is half the PMOS, and no finger is narrower than one contact.
SMALLEST_NMOS = 0.3
P_OVER_N = 2.0
SOURCE_FANOUT = 4           # smallest inverters that a delayed phase drives in one chain, at most

# CHAINS
# Each chain starts from a delayed phase signal: D1 is low while phase 1 conducts, D2 while
# phase 2 does. The parity is that of the inversions from there to the load. A gated chain
# starts with a NAND2 of EN, so that its output rests low (even) or high (odd) while EN is low.
CHAINS = {
    "in": ("D1", "even", False),    # G_IN, low in phase 1
    "bot": ("D1", "even", False),   # drive of G_BOT, low in phase 1
    "botb": ("D1", "odd", True),    # drive of the complement of G_BOT, high in phase 1 and at rest
    "gnd": ("D2", "odd", False),    # G_GND, high in phase 2
    "top": ("D2", "odd", False),    # drive of G_TOP, high in phase 2
    "topb": ("D2", "even", True),   # drive of the complement of G_TOP, low in phase 2 and at rest
}

# NON-OVERLAP
# Each side delays its NAND output through an even number of inverters of a longer channel. The
# cross-coupled NANDs pull up through narrow PMOS of a longer channel, because a fast rise of
# N1 or N2 lifted the first delay inverter's output above VDD through its Miller charge, and the
# inverters after the EN gates are wider, so that the clock's edge lifts X1 and X2 less.
DELAY_LENGTH = 0.25
DELAY_STAGES = 2
LOGIC = (0.3, 0.6)              # NMOS and PMOS of the logic gates
PAIR = (0.3, 0.3)               # the cross-coupled NANDs
PAIR_LENGTH = 0.18
GATED_INVERTER = (0.45, 0.9)    # after the NANDs that gate the clock with EN
EN_INVERTER = (1.0, 2.0)        # in the boosted block, beside the inverter that ENB drives

# BOOSTED GATES
# Clamp pairs and complement capacitors as the boosted-drive probe sized them, and the switches
# that hold every boosted node at VOUT while EN is low.
CLAMPS = {"top": 2.0, "topb": 0.5, "bot": 2.0, "botb": 0.5}
REST = {"top": 1.0, "topb": 0.5, "bot": 2.0, "botb": 1.0}
REST_INVERTER = (0.6, 0.6)
COMPLEMENT_SWING = 0.8          # complement capacitor over its node's capacitance, plus one
NODE_WIRING = 10e-15            # wiring at a complement node with its capacitor's fringe, above the 8.6 fF extracted,
                                # so that the complement swing holds 0.7 on the mismatch samples at ss_hot
TYPICAL_SUPPLY = 1.2


@dataclass
class Chain:
    name: str
    source: str
    gated: bool
    stages: list                    # (NMOS, PMOS) width in um of each stage, first to last
    load: float                     # charge in C that the last stage moves each edge


@dataclass
class DriverPlan:
    chains: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)        # side in um of each square cap_cmim
    delay_stages: int = DELAY_STAGES
    delay_length: float = DELAY_LENGTH

    def capacitance(self, name, density):
        side = self.coupling[name]
        return mim_capacitance(side, side, density)


def chain(name, load, input_charge_um, taper):
    """Stages tapered by taper from the load back, down to the smallest inverter.

    input_charge_um is the charge of one um of inverter width (NMOS plus PMOS) over one edge.
    Each stage is taper times smaller than the next, down to the last one that is not under the
    smallest inverter. A smallest inverter goes in front of a first stage that would load the
    delayed phase with more than SOURCE_FANOUT of them, and one more sets the parity where needed.
    """
    if name not in CHAINS:
        raise DartpumpError(f"no chain {name}")
    if not (load > 0 and input_charge_um > 0 and taper > 1):
        raise DartpumpError(f"chain {name}: load and input charge must be positive and the taper above 1")
    source, parity, gated = CHAINS[name]
    smallest = SMALLEST_NMOS * (1 + P_OVER_N)
    widths = []
    width = load / input_charge_um / taper
    while width >= smallest or not widths:
        widths.append(max(width, smallest))
        width /= taper
    if widths[-1] > smallest * SOURCE_FANOUT:
        widths.append(smallest)
    if (len(widths) % 2 == 0) != (parity == "even"):
        widths.append(smallest)
    stages = []
    for width in reversed(widths):
        wn = max(SMALLEST_NMOS, round(width / (1 + P_OVER_N), 2))
        stages.append((wn, round(wn * P_OVER_N, 2)))
    return Chain(name=name, source=source, gated=gated, stages=stages, load=load)


def complement_capacitance(name):
    """Complement capacitor that swings its node by COMPLEMENT_SWING of the supply."""
    side = name[:-1]
    node = (CLAMPS[name] + CLAMPS[side] + REST[name]) * 1.5e-15 + NODE_WIRING
    return node * COMPLEMENT_SWING / (1 - COMPLEMENT_SWING)


def plan(loads, coupling, input_charge_um, taper, density):
    """The driver for the gate loads (C per edge of each chain name) and coupling capacitances (F).

    density is the kit's MIM area and perimeter density at the typical corner.
    """
    from .layout.power_stage import unit_side

    result = DriverPlan()
    for name in CHAINS:
        if name in ("topb", "botb"):
            load = complement_capacitance(name) * (1 - COMPLEMENT_SWING) * TYPICAL_SUPPLY
        else:
            load = loads[name]
        result.chains[name] = chain(name, load, input_charge_um, taper)
    for name in ("top", "bot"):
        result.coupling[name] = unit_side(coupling[name], density)
    for name in ("topb", "botb"):
        result.coupling[name] = unit_side(complement_capacitance(name), density)
    return result


# CHARACTERISED FIGURES OF THE DRAWN CELL

BOOSTED = ("SW_TOP", "SW_BOT")
SWITCHES = ("SW_IN", "SW_TOP", "SW_BOT", "SW_GND")

# PARTS OF THE SUPPLY CHARGE
# Each chain is measured with the gate or coupling capacitor that it drives and is scaled with
# that switch. The complement chains, the non-overlap logic, the rest devices and the rail's
# coupling to other nets stay as measured.
CHAIN_PARTS = {"in": "SW_IN", "gnd": "SW_GND", "top": "SW_TOP", "bot": "SW_BOT"}
FIXED_PARTS = ("topb", "botb", "logic", "rest", "coupled")
PARTS = (*CHAIN_PARTS, *FIXED_PARTS)
NEGLIGIBLE_FC = 1.0             # 0.05 uA at 51 MHz, under 0.1 % of the driver


class DriverTable:
    """Gap, boosted swings and VDD charge of the drawn phase driver on the drawn power stage, after extraction."""

    def __init__(self, path=None):
        self.label = TABLE if path is None else str(path)
        path = resources.path(TABLE) if path is None else Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise DartpumpError(f"{path}: no driver table") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise DartpumpError(f"{path}: not a driver table ({error})") from None
        if not isinstance(data, dict):
            raise DartpumpError(f"{path}: not a driver table")
        for key in ("sizes", "corners"):
            if not isinstance(data.get(key), dict):
                raise DartpumpError(f"{path}: the driver table has no {key}")
        self.path = path
        self.sizes = data["sizes"]
        self.ratio = self.number(self.sizes, "coupling_ratio", "sizes.coupling_ratio")
        self.taper = self.number(self.sizes, "taper", "sizes.taper")
        self.area = self.number(data, "area_um2", "area_um2")
        widths = self.sizes.get("switch_width_um")
        self.widths = {switch: self.number(widths, switch, f"sizes.switch_width_um.{switch}")
                       for switch in SWITCHES}
        self.corners = {}
        for name, entry in data["corners"].items():
            if not isinstance(entry, dict) or not isinstance(entry.get("swing"), dict):
                raise DartpumpError(f"{path}: corner {name} of the driver table has no swing")
            gap = self.number(entry, "gap_ps", f"corners.{name}.gap_ps")
            swing = {switch: self.number(entry["swing"], switch, f"corners.{name}.swing.{switch}")
                     for switch in BOOSTED}
            if any(value >= 1 for value in swing.values()):
                raise DartpumpError(f"{path}: a swing of corner {name} is not below 1")
            vout = self.number(entry, "vout_v", f"corners.{name}.vout_v")
            frequency, charge = self.supply(entry, name)
            self.corners[name] = {"gap": gap * 1e-12, "swing": swing, "vout": vout, "frequency": frequency,
                                  "charge": charge}

    def number(self, table, key, where):
        value = table.get(key) if isinstance(table, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DartpumpError(f"{self.path}: {where} must be a positive number, got {value!r}")
        return float(value)

    def supply(self, entry, corner):
        """Clock of the measurement in Hz, and the VDD charge of each part per period in C."""
        where = f"corners.{corner}.supply"
        if "supply" not in entry:
            raise DartpumpError(f"{self.path}: corner {corner} of the driver table has no supply, the VDD charge "
                                f"of each part of the driver, which tools/driver.py measures")
        supply = entry["supply"]
        if not isinstance(supply, dict) or not isinstance(supply.get("charge_fc"), dict):
            raise DartpumpError(f"{self.path}: {where} must hold frequency_mhz and a table charge_fc, "
                                f"got {supply!r}")
        frequency = self.number(supply, "frequency_mhz", f"{where}.frequency_mhz") * 1e6
        measured = supply["charge_fc"]
        unknown = sorted(set(measured) - set(PARTS))
        if unknown:
            raise DartpumpError(f"{self.path}: {where}.charge_fc has a part {unknown[0]} that the sizer does not "
                                f"know; the parts are {', '.join(PARTS)}")
        charge = {}
        for part in PARTS:
            if part not in measured:
                raise DartpumpError(f"{self.path}: {where}.charge_fc has no part {part}")
            value = measured[part]

            # The rest devices while running, and the coupling, which is the rail's charge less that of
            # every device, draw next to nothing and read within 1 fC of zero, either side.
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < -NEGLIGIBLE_FC:
                raise DartpumpError(f"{self.path}: {where}.charge_fc.{part} must be a number of zero or more, "
                                    f"or at least -{NEGLIGIBLE_FC:g} fC of noise, got {value!r}")
            charge[part] = value * 1e-15
        return frequency, charge

    def entry(self, corner):
        try:
            return self.corners[corner]
        except KeyError:
            raise DartpumpError(f"corner {corner} is not in the driver table {self.path}, which holds "
                                f"{', '.join(self.corners)}") from None

    def gap(self, corner):
        return self.entry(corner)["gap"]

    def swing(self, corner, switch):
        return self.entry(corner)["swing"][switch]

    def vout(self, corner):
        """Average output of the gap bench, where the charge was measured."""
        return self.entry(corner)["vout"]

    def charge(self, corner):
        """VDD charge of each part of the drawn driver per clock period, in C."""
        return dict(self.entry(corner)["charge"])

    def frequency(self, corner):
        return self.entry(corner)["frequency"]

    def drawn_for(self, ratio, widths):
        """Whether the table was made from a cell of this coupling ratio and these switch widths."""
        drawn = self.sizes.get("switch_width_um", {})
        return abs(self.ratio - ratio) < 1e-9 and all(
            isinstance(drawn.get(name), (int, float)) and abs(drawn[name] - width) < 1e-6
            for name, width in widths.items())
