import math
from dataclasses import dataclass, field
from types import SimpleNamespace

from . import DartpumpError, driver, parasitics, resources, sizes as sizes_file, spec as spec_file
from .devices import Devices
from .kit import mim_capacitance, mim_density
from .layout import geometry, mim as mim_layout, power_stage
from .model import predict
from .spec import EDGES
from .stage import Stage
from .topology import analyse, load as load_topology

SPEC = "spec/dartpump.toml"
SWITCH_LENGTH = 0.13
OUTPUT_LENGTH = 4.0
REFERENCE = "SW_GND"
BOOSTED = ("SW_TOP", "SW_BOT")

# A point must save this share of the area to replace the cell that the parasitics table was
# extracted from, because the table holds exactly only for that cell. Without it, two points
# of nearly equal area can each win with the other's parasitics, and sizing never settles.
DRAWN_PREFERENCE = 0.01

ROWS = ("output voltage", "clock current", "efficiency", "area", "output capacitor", "boosted swing")

# search axis, its name in the report and its unit
AXES = {
    "flying_pf": ("flying capacitance", " pF"),
    "nmos_width_um": ("SW_GND width", " um"),
    "coupling_ratio": ("coupling ratio", ""),
    "taper": ("driver taper", ""),
}


def grid(first, last, step):
    count = int(math.floor((last - first) / step + 1e-9)) + 1
    return [round(first + i * step, 6) for i in range(count)]


def worst(values, lowest=True):
    """Corner of the worst figure in a dict by corner: the least one, or the greatest."""
    if not values:
        raise DartpumpError("no figure to pick a worst from")
    pick = min if lowest else max
    return pick(values, key=values.get)


@dataclass
class Point:
    """One candidate design and its figures at every corner."""
    flying: float
    units: int
    side: float
    switches: dict
    ratio: float
    taper: int
    reference: float = 0.0                              # SW_GND width of the grid, before fingering
    coupling: dict = field(default_factory=dict)        # coupling capacitance of each boosted gate
    swing: dict = field(default_factory=dict)           # corner to the least boosted swing
    vout: dict = field(default_factory=dict)
    current: dict = field(default_factory=dict)         # clock current at the top of the trim window
    efficiency: dict = field(default_factory=dict)
    output_ratio: dict = field(default_factory=dict)
    area: float = 0.0


class Sizer:
    def __init__(self, spec, devices, parasitics, driver_table=None):
        self.spec = spec
        self.devices = devices
        self.parasitics = parasitics
        self.driver = driver_table
        self.topology = load_topology(spec.topology)
        if {s.name for s in self.topology.switches} != set(power_stage.SWITCH_KIND):
            raise DartpumpError(f"the sizing tool sizes the switches of the 2:1 stage, not of {spec.topology}")
        typical = [c.name for c in spec.corners if c.process == "tt" and c.cap == "typ"]
        if not typical:
            raise DartpumpError(f"{spec.source} has no typical corner (tt with typical MIM)")
        self.typical = typical[0]
        for corner in spec.corners:
            table = devices.corner(corner.name)
            if abs(table["vdd"] - corner.vdd) > 1e-9 or table["process"] != corner.process \
                    or table["temp"] != corner.temp or table["cap"] != corner.cap or table["res"] != corner.res:
                raise DartpumpError(f"corner {corner.name} of {spec.limits_file} "
                                    f"differs from the device table")
        # the swing and output capacitor rows hold at every corner of the table, crossings included
        self.rule_corners = devices.corners
        self.density = {name: mim_density(spec.kit, devices.corner(name)["cap"]) for name in self.rule_corners}
        self.typical_density = mim_density(spec.kit, "typ")
        self.target = self.clamp(spec.output["target_v"])
        self.iout = spec.output["load_ma"] * 1e-3
        if driver_table is None:
            missing = [key for key in ("gap_ps", "boosted_parasitic") if key not in spec.estimates]
            if missing:
                raise DartpumpError(f"{spec.source} has no estimates.{missing[0]}, which sizing without "
                                    f"the driver table needs")
            self.gap_estimate = spec.estimates["gap_ps"] * 1e-12
            self.parasitic_estimate = spec.estimates["boosted_parasitic"]
        else:
            for corner in self.rule_corners:
                driver_table.entry(corner)
        self.parasitic_found = {}
        self.drawn_found = {}
        self.ring = spec.estimates["ring_current_ua"] * 1e-6
        self.fs = spec.clock["frequency_mhz"] * 1e6
        self.fs_top = spec.clock["trim_top_mhz"] * 1e6
        self.analysis = analyse(self.topology)
        self.charge = {name: float(a) for name, a in self.analysis.switch_charge.items()}
        self.solved = {}

    def clamp(self, vout):
        sources = self.devices.sources
        return min(max(vout, sources[0]), sources[-1])

    # SWITCHES AND GATE DRIVE

    def widths(self, reference, ratio):
        """Switch widths for a reference NMOS width, in the ratio that minimises R_FSL per gate charge."""
        corner = self.typical
        weight = {}
        for switch in self.topology.switches:
            drive = self.swing(corner, switch.name, ratio) if switch.name in BOOSTED else 1.0
            rho = self.devices.ron_um(corner, switch.name, drive, self.target)
            charge = self.devices.gate_charge_um(corner, switch.name, drive, self.target)
            weight[switch.name] = self.charge[switch.name] * math.sqrt(rho / charge)
        plans = {}
        for name, value in weight.items():
            width = reference * value / weight[REFERENCE]
            fingers = 2 * math.ceil(width / power_stage.SWITCH_FINGER_MAX / 2)
            finger = max(power_stage.SWITCH_FINGER_MIN, round(width / fingers, 2))
            plans[name] = power_stage.plan_switch(name, round(finger * fingers, 6), SWITCH_LENGTH)
        return plans

    def gate_capacitance(self, corner, name, width):
        """Gate capacitance at full swing, in F, at the target output voltage."""
        vdd = self.devices.supply(corner)
        return self.devices.gate_charge_um(corner, name, 1.0, self.target) * width / vdd

    # DRAWN DRIVER

    def gap(self, corner):
        """The gap of the drawn driver at a corner, or the estimate without a driver table."""
        return self.gap_estimate if self.driver is None else self.driver.gap(corner)

    def parasitic(self, corner, name):
        """Load at a boosted gate beside the switch, over its gate capacitance.

        From the driver table it is the load that gives the swing measured on the drawn pair with
        the drawn coupling ratio, so that the swing formula reproduces that measurement.
        """
        if self.driver is None:
            return self.parasitic_estimate
        key = (corner, name)
        if key not in self.parasitic_found:
            mim = self.density[corner][0] / self.typical_density[0]
            coupling = self.driver.ratio * self.gate_capacitance(self.typical, name, 1.0) * mim
            swing = self.driver.swing(corner, name)
            self.parasitic_found[key] = coupling * (1 / swing - 1) / self.gate_capacitance(corner, name, 1.0) - 1
        return self.parasitic_found[key]

    def coupling_capacitance(self, name, width, ratio):
        return ratio * self.gate_capacitance(self.typical, name, width)

    def swing(self, corner, name, ratio, width=1.0):
        """Boosted swing over the supply, from the coupling capacitor sharing charge with the gate."""
        mim = self.density[corner][0] / self.typical_density[0]
        coupling = self.coupling_capacitance(name, width, ratio) * mim
        gate = self.gate_capacitance(corner, name, width) * (1 + self.parasitic(corner, name))
        return coupling / (coupling + gate)

    def on_grid(self, ratio):
        """Whether every boosted swing of a coupling ratio lies on the device grid.

        The lookups then take the higher resistance and the higher charge between grid points.
        """
        return all(self.swing(c.name, name, ratio) >= self.devices.drives[0]
                   for c in self.spec.corners for name in BOOSTED)

    def gate_charges(self, corner, switches, ratio, vout):
        """Charge drawn from VDD per cycle by each switch gate, boosted ones through their coupling capacitor."""
        vdd = self.devices.supply(corner)
        bottom_plate = self.devices.mim(corner)[2]
        mim = self.density[corner][0] / self.typical_density[0]
        charges = {}
        for name, switch in switches.items():
            if name in BOOSTED:
                drive = self.swing(corner, name, ratio)
                charge = self.devices.gate_charge_um(corner, name, drive, self.clamp(vout)) * switch.width
                coupling = self.coupling_capacitance(name, switch.width, ratio) * mim
                charges[name] = charge * (1 + self.parasitic(corner, name)) + bottom_plate * coupling * vdd
            else:
                charges[name] = self.devices.gate_charge_um(corner, name) * switch.width
        return charges

    def chain_factor(self, corner, taper):
        """Supply charge of a tapered chain and its load, over the load's charge."""
        _, self_loading, crowbar = self.devices.chain(corner, taper)
        return (1 + (1 + self_loading) / (taper - 1)) * (1 + crowbar)

    # SUPPLY OF THE PHASE DRIVER

    def chain_charges(self, corner, switches, ratio, taper, vout):
        """VDD charge per period of each switch's chain with its load, by the formula."""
        factor = self.chain_factor(corner, taper)
        return {name: charge * factor for name, charge in self.gate_charges(corner, switches, ratio, vout).items()}

    def drawn_charges(self, corner):
        """The same for the drawn cell of the driver table, at the output of its measurement."""
        if corner not in self.drawn_found:
            table = self.driver
            switches = {name: SimpleNamespace(width=width) for name, width in table.widths.items()}
            self.drawn_found[corner] = self.chain_charges(corner, switches, table.ratio, table.taper,
                                                          table.vout(corner))
        return self.drawn_found[corner]

    def driver_charges(self, corner, switches, ratio, taper, vout):
        """VDD charge per period of each part of the phase driver.

        With a driver table each chain takes its measured charge times the formula's charge of the
        candidate's chain over the drawn one's, and the other parts stay as measured. Without one
        the four chains are the formula's and the driver has no other part.
        """
        ours = self.chain_charges(corner, switches, ratio, taper, vout)
        if self.driver is None:
            return {part: ours[switch] for part, switch in driver.CHAIN_PARTS.items()}
        drawn = self.drawn_charges(corner)
        charges = self.driver.charge(corner)
        for part, switch in driver.CHAIN_PARTS.items():
            charges[part] *= ours[switch] / drawn[switch]
        return charges

    def driver_current(self, corner, switches, ratio, taper, vout, fs):
        """Average VDD current of the phase driver alone, in A."""
        return fs * sum(self.driver_charges(corner, switches, ratio, taper, vout).values())

    def clock_current(self, corner, switches, ratio, taper, vout, fs):
        return self.driver_current(corner, switches, ratio, taper, vout, fs) + self.ring

    def clock_parts(self, corner, switches, ratio, taper, vout, fs):
        """The clock current of each part of the driver, and of the ring, in A."""
        charges = self.driver_charges(corner, switches, ratio, taper, vout)
        return {**{part: fs * charge for part, charge in charges.items()}, "ring": self.ring}

    def driver_terms(self, corner, switches, ratio, taper, vout, fs):
        """Gate charge, VDD current and chain overhead of a design, which price the driver's loss.

        Without a driver table the gates take their own charge and the chains an overhead over it.
        With one each gate takes the charge of its whole chain, and the other parts of the driver
        draw their current beside the ring, so that the driver costs VDD times its current at fs.
        """
        if self.driver is None:
            return {"gate_charge": self.gate_charges(corner, switches, ratio, vout), "clock_current": self.ring,
                    "chain_overhead": self.chain_factor(corner, taper) - 1}
        charges = self.driver_charges(corner, switches, ratio, taper, vout)
        gates = {switch: charges[part] for part, switch in driver.CHAIN_PARTS.items()}
        rest = sum(charges[part] for part in driver.FIXED_PARTS)
        return {"gate_charge": gates, "clock_current": self.ring + fs * rest, "chain_overhead": 0.0}

    # POWER STAGE

    def stage(self, point):
        widths = {name: switch.width for name, switch in point.switches.items()}
        return Stage(self.spec.kit, self.topology, self.devices, self.parasitics, point.units, point.side,
                     widths, OUTPUT_LENGTH)

    def flying(self, corner, units, side):
        return units * mim_capacitance(side, side, self.density[corner])

    def output_capacitance(self, corner, units, side, vout):
        return Stage(self.spec.kit, self.topology, self.devices, self.parasitics, units, side, {},
                     OUTPUT_LENGTH).output_capacitance(corner, vout)

    def design(self, corner, point, vout, fs, scale=1.0):
        swing = {name: self.swing(corner, name, point.ratio) for name in BOOSTED}
        terms = self.driver_terms(corner, point.switches, point.ratio, point.taper, vout, fs)
        return self.stage(point).design(corner, vout, fs, swing, self.gap(corner), self.iout, scale=scale, **terms)

    def output_voltage(self, corner, point, fs=None, scale=1.0):
        """Average output from the exact solver, with the device lookups at the output it gives.

        The driver taper does not enter, so points that differ only in it share one solution.
        """
        fs = fs or self.fs
        key = (corner, point.units, point.side, point.ratio, tuple(s.width for s in point.switches.values()),
               fs, scale)
        if key not in self.solved:
            _, solution = self.stage(point).settle(
                corner, self.target, lambda vout: self.design(corner, point, vout, fs, scale))
            self.solved[key] = solution.vout
        return self.solved[key]

    def coupling_area(self, value):
        area = value / self.typical_density[0]
        pieces = math.ceil(area / mim_layout.rules.MIM_G)
        side = math.sqrt(area / pieces)
        return pieces * (side + 2 * mim_layout.rules.MIM_C) ** 2

    def area_parts(self, point):
        """Power stage, phase driver and the estimate of the rest.

        With a driver table the driver is the drawn cell, with its coupling capacitors changed to
        the point's. Without one it is its coupling capacitors alone, the rest being in the estimate.
        """
        width, height = power_stage.footprint(point.units, point.side, point.switches)
        couplings = sum(self.coupling_area(value) for value in point.coupling.values())
        if self.driver is None:
            driver = couplings
        else:
            widths = self.driver.sizes["switch_width_um"]
            drawn = sum(self.coupling_area(self.coupling_capacitance(name, widths[name], self.driver.ratio))
                        for name in BOOSTED)
            driver = self.driver.area + couplings - drawn
        return {"power stage": width * height, "phase driver": driver,
                "other": self.spec.estimates["other_area_um2"]}

    def area(self, point):
        return sum(self.area_parts(point).values())

    def fits(self, point):
        width, _ = mim_layout.array_size(point.units, point.side)
        try:
            power_stage.place_switches(point.switches, width)
        except geometry.LayoutError:
            return False
        return True

    def array(self, flying):
        """Unit count and side of a flying capacitance in F at the typical corner."""
        units = math.ceil(flying / mim_capacitance(mim_layout.LARGEST_SIDE, mim_layout.LARGEST_SIDE,
                                                   self.typical_density))
        side = power_stage.unit_side(flying / units, self.typical_density)
        return units, side

    def point(self, flying, switches, ratio, taper, swing=None, reference=0.0):
        """A candidate of a flying capacitance in F, switch plans, coupling ratio and taper."""
        units, side = self.array(flying)
        point = Point(flying=flying, units=units, side=side, switches=switches, ratio=ratio, taper=taper,
                      reference=reference, swing=dict(swing) if swing else self.swings(ratio))
        point.coupling = {name: self.coupling_capacitance(name, switches[name].width, ratio) for name in BOOSTED}
        return point

    # EVALUATION

    def evaluate(self, point, everything=True):
        """Fill the figures of a point at every corner; stops at the first failed output voltage."""
        spec = self.spec
        order = sorted(spec.corners, key=lambda c: c.vdd)
        for corner in order:
            vout = self.output_voltage(corner.name, point)
            point.vout[corner.name] = vout
            if vout < spec.output_floor and not everything:
                return False
        for corner in spec.corners:
            name = corner.name
            vout = point.vout[name]
            if vout < self.devices.sources[0]:
                continue
            point.current[name] = self.clock_current(name, point.switches, point.ratio, point.taper,
                                                     vout, self.fs_top)
            point.efficiency[name] = self.efficiency(name, point, vout)
        point.output_ratio = self.output_ratios(point.units, point.side)
        point.area = self.area(point)
        return True

    def output_ratios(self, units, side):
        """Output over flying capacitance at every corner of the table, at the least output voltage."""
        minimum = self.spec.output["minimum_v"]
        return {name: self.output_capacitance(name, units, side, minimum) / self.flying(name, units, side)
                for name in self.rule_corners}

    def swings(self, ratio):
        """The least boosted swing of a coupling ratio at every corner of the table."""
        return {name: min(self.swing(name, switch, ratio) for switch in BOOSTED) for name in self.rule_corners}

    def efficiency(self, corner, point, vout):
        """Output power over input power, with the exact output and the model's switching losses."""
        result = predict(self.design(corner, point, vout, self.fs))
        vin = self.devices.supply(corner)
        output = vout * self.iout
        conduction = (float(self.analysis.ratio) * vin - vout) * self.iout
        losses = conduction + sum(result.losses[name] for name in ("gate drive", "bottom plate", "top plate", "clock"))
        return output / (output + losses)

    def margins(self, point):
        """Margin of each row, positive when met, scaled so that rows compare."""
        spec = self.spec
        if len(point.current) < len(spec.corners):
            return {"output voltage": (min(point.vout.values()) - spec.output_floor) / spec.output_floor}
        return {
            "output voltage": (min(point.vout.values()) - spec.output_floor) / spec.output_floor,
            "clock current": (spec.current_ceiling - max(point.current.values())) / spec.current_ceiling,
            "efficiency": (min(point.efficiency.values()) - spec.efficiency_floor) / spec.efficiency_floor,
            "area": (spec.area_ceiling - point.area) / spec.area_ceiling,
            "output capacitor": (min(point.output_ratio.values()) - spec.margins["output_capacitor_ratio"])
            / spec.margins["output_capacitor_ratio"],
            "boosted swing": (min(point.swing.values()) - spec.margins["boosted_swing"])
            / spec.margins["boosted_swing"],
        }


@dataclass
class Result:
    point: Point
    sizer: Sizer
    evaluated: int
    edges: list = field(default_factory=list)       # search axes where the point sits at an end


class Infeasible(DartpumpError):
    """No point meets every row. The row named, its best value and that value's corner are kept."""

    def __init__(self, message, row=None, value=None, corner=None):
        super().__init__(message)
        self.row, self.value, self.corner = row, value, corner


LOWER_IS_BETTER = ("clock current", "area")


def describe(row, value):
    units = {"output voltage": ("V", 1), "clock current": ("uA", 1e6), "efficiency": ("%", 100),
             "area": ("um2", 1), "output capacitor": ("times C", 1), "boosted swing": ("of VDD", 1)}
    unit, scale = units[row]
    return f"{value * scale:.0f} {unit}" if row == "area" else f"{value * scale:.4g} {unit}"


def evaluated_at(sizer, row, corner):
    """Where the figure of a row was taken: corner, supply and clock or output voltage."""
    if corner is None:
        return ""
    place = f" at {corner}, {sizer.devices.supply(corner):g} V"
    if row == "output voltage":
        return f"{place} and {sizer.fs / 1e6:g} MHz, the bottom of the trim window (clock.frequency_mhz)"
    if row == "clock current":
        return f"{place} and {sizer.fs_top / 1e6:g} MHz, the top of the trim window (clock.trim_top_mhz)"
    if row == "efficiency":
        return f"{place} and {sizer.fs / 1e6:g} MHz"
    if row == "output capacitor":
        return f"{place} and an output of {sizer.spec.output['minimum_v']:g} V"
    return place


def worst_figure(values, lowest=True):
    """The worst figure of a dict by corner and its corner, or None for an empty dict."""
    if not values:
        return None
    corner = worst(values, lowest)
    return values[corner], corner


def keep(table, row, figure):
    """Keep in a table the better of a row's figure there and a new one, each a value and its corner."""
    if row not in table:
        table[row] = figure
    elif figure[0] < table[row][0] if row in LOWER_IS_BETTER else figure[0] > table[row][0]:
        table[row] = figure


def search(spec, devices, parasitics, progress=None, driver_table=None):
    """Grid search for the least area, then the least clock current, that meets every row."""
    sizer = Sizer(spec, devices, parasitics, driver_table)
    flying_grid = [value * 1e-12 for value in axis_values(spec, "flying_pf")]
    widths = axis_values(spec, "nmos_width_um")
    ratios = axis_values(spec, "coupling_ratio")
    tapers = axis_values(spec, "taper")

    best_values = {}          # best figure of each row over every point, with its corner
    alone = {}                # the same over the points that fail that row alone
    best = None
    evaluated = 0

    def record(point):
        figures = {
            "output voltage": worst_figure(point.vout),
            "clock current": worst_figure(point.current, lowest=False),
            "efficiency": worst_figure(point.efficiency),
            "area": (point.area, None) if point.area else None,
            "output capacitor": worst_figure(point.output_ratio),
            "boosted swing": worst_figure(point.swing),
        }
        for row, figure in figures.items():
            if figure is not None:
                keep(best_values, row, figure)
        margins = sizer.margins(point)
        failed = [row for row, margin in margins.items() if margin < 0]
        if len(margins) == len(ROWS) and len(failed) == 1:
            keep(alone, failed[0], figures[failed[0]])
        return margins

    def report_progress(stage):
        if progress is not None and progress.due():
            progress.say(f"{stage}, {evaluated} points evaluated")

    for index, ratio in enumerate(ratios):
        swing = sizer.swings(ratio)
        if not sizer.on_grid(ratio):
            keep(best_values, "boosted swing", worst_figure(swing))
            continue
        for reference in widths:
            report_progress(f"coupling ratio {ratio:g}, {index + 1} of {len(ratios)}")
            try:
                switches = sizer.widths(reference, ratio)
            except geometry.LayoutError:
                continue

            def candidate(flying, taper):
                return sizer.point(flying, switches, ratio, taper, swing, reference)

            # the least flying capacitance that holds the output, by bisection over its grid
            low, high = 0, len(flying_grid) - 1
            top = candidate(flying_grid[high], tapers[0])
            if not sizer.fits(top):
                continue
            evaluated += 1
            if not sizer.evaluate(top, everything=False):
                record(top)
                continue
            while low < high:
                middle = (low + high) // 2
                trial = candidate(flying_grid[middle], tapers[0])
                evaluated += 1
                if sizer.fits(trial) and sizer.evaluate(trial, everything=False):
                    high = middle
                else:
                    low = middle + 1

            # from there up, the first capacitance where every row holds, for each taper
            for taper in tapers:
                for flying in flying_grid[low:]:
                    point = candidate(flying, taper)
                    if not sizer.fits(point):
                        continue
                    evaluated += 1
                    sizer.evaluate(point)
                    margins = record(point)
                    if len(margins) == len(ROWS) and all(m >= 0 for m in margins.values()):
                        key = (round(point.area, 3), max(point.current.values()))
                        if best is None or key < best[0]:
                            best = (key, point)
                        break
                    if margins.get("clock current", 0) < 0 or margins.get("boosted swing", 0) < 0:
                        break

    # the drawn cell, where the search grid holds it
    report_progress("the drawn cell")
    drawn = None
    drawn_flying = sizer.parasitics["sizes"]["flying_pf"] * 1e-12
    on_grid = any(abs(value - drawn_flying) < 1e-18 for value in flying_grid)
    for ratio in ratios:
        if not on_grid or not sizer.on_grid(ratio):
            continue
        for reference in widths:
            try:
                switches = sizer.widths(reference, ratio)
            except geometry.LayoutError:
                continue
            if not drawn_from(sizer.parasitics, Point(flying=drawn_flying, units=0, side=0.0,
                                                      switches=switches, ratio=ratio, taper=0), units=False):
                continue
            for taper in tapers:
                point = sizer.point(drawn_flying, switches, ratio, taper, reference=reference)
                if not sizer.fits(point):
                    continue
                evaluated += 1
                sizer.evaluate(point)
                margins = sizer.margins(point)
                if len(margins) == len(ROWS) and all(m >= 0 for m in margins.values()):
                    key = (round(point.area, 3), max(point.current.values()))
                    if drawn is None or key < drawn[0]:
                        drawn = (key, point)
    if drawn and (best is None or drawn[1].area <= best[1].area * (1 + DRAWN_PREFERENCE)):
        best = drawn

    if best is None:
        limits = {"output voltage": spec.output_floor, "clock current": spec.current_ceiling,
                  "efficiency": spec.efficiency_floor, "area": spec.area_ceiling,
                  "output capacitor": spec.margins["output_capacitor_ratio"],
                  "boosted swing": spec.margins["boosted_swing"]}
        # of the rows that some point fails alone, the one missed by the least
        if alone:
            row = min(alone, key=lambda name: (abs(alone[name][0] - limits[name]) / limits[name],
                                                ROWS.index(name)))
            value, corner = alone[row]
            raise Infeasible(f"the {row} row cannot be met: the best value found, with every other "
                             f"row met, is {describe(row, value)}{evaluated_at(sizer, row, corner)}, "
                             f"against {describe(row, limits[row])} with margin", row, value, corner)
        for row in ROWS:
            if row not in best_values:
                raise Infeasible(f"the {row} row cannot be met: no point of the search reached it", row)
            value, corner = best_values[row]
            if value > limits[row] if row in LOWER_IS_BETTER else value < limits[row]:
                raise Infeasible(f"the {row} row cannot be met: the best value found is "
                                 f"{describe(row, value)}{evaluated_at(sizer, row, corner)}, "
                                 f"against {describe(row, limits[row])} with margin", row, value, corner)
        raise Infeasible("the rows cannot all be met together, although each is met by some point")
    return Result(point=best[1], sizer=sizer, evaluated=evaluated, edges=edges(spec, best[1]))


# EDGES OF THE SEARCH GRID

def axis_values(spec, axis):
    if axis == "taper":
        return sorted(spec.search["taper"])
    return grid(*spec.search[axis])


def edges(spec, point):
    """The search axes on which a point takes the first or the last value."""
    allowed = spec.search.get(EDGES, [])
    chosen = {"flying_pf": point.flying * 1e12, "nmos_width_um": point.reference,
              "coupling_ratio": point.ratio, "taper": point.taper}
    found = []
    for axis, value in chosen.items():
        values = axis_values(spec, axis)
        ends = [end for end, edge in (("lower", values[0]), ("upper", values[-1])) if abs(value - edge) < 1e-6]
        if ends:
            found.append({"axis": axis, "end": "both" if len(ends) == 2 else ends[0], "value": round(value, 6),
                          "first": values[0], "last": values[-1], "allowed": axis in allowed})
    return found


def edge_text(edge):
    name, unit = AXES[edge["axis"]]
    if edge["end"] == "both":
        return f"{name} {edge['value']:g}{unit}, the only value of search.{edge['axis']}"
    return (f"{name} {edge['value']:g}{unit} at the {edge['end']} end of search.{edge['axis']}, "
            f"{edge['first']:g} to {edge['last']:g}{unit}")


def edge_error(result):
    """One line on the axes where the chosen point sits at an edge that the specification does not allow."""
    refused = [edge for edge in result.edges if not edge["allowed"]]
    if not refused:
        return None
    return (f"the chosen point sits at an edge of the search grid, where a wider grid may size a smaller "
            f"design: {'; '.join(edge_text(edge) for edge in refused)}. Widen the axis, or list it in "
            f"search.{EDGES} with the reason in a comment")


# REPORT

def driver_plan(sizer, point):
    """The phase driver for a point: chains for its gate loads at tt, and its coupling capacitors."""
    devices = sizer.devices
    vout = point.vout.get(sizer.typical, sizer.target)
    charges = sizer.gate_charges(sizer.typical, point.switches, point.ratio, vout)
    loads = {"in": charges["SW_IN"], "gnd": charges["SW_GND"], "top": charges["SW_TOP"], "bot": charges["SW_BOT"]}
    input_charge = devices.chain(sizer.typical, point.taper)[0]
    coupling = {"top": point.coupling["SW_TOP"], "bot": point.coupling["SW_BOT"]}
    return driver.plan(loads, coupling, input_charge, point.taper, sizer.typical_density)


def clock_by_corner(sizer, point):
    """Clock current of each part at the top of the trim window, at every corner of the device table.

    A corner outside the specification has no output voltage of the point, so it is solved there.
    """
    found = {}
    for name in sizer.rule_corners:
        vout = point.vout[name] if name in point.vout else sizer.output_voltage(name, point)
        found[name] = sizer.clock_parts(name, point.switches, point.ratio, point.taper, vout, sizer.fs_top)
    return found


def drawn_from(table, point, units=True):
    """Whether the parasitics table was extracted from a cell of the point's sizes."""
    drawn = table["sizes"]
    widths = drawn.get("switch_width_um", {})
    return ((drawn.get("flying_units") == point.units or not units)
            and abs(drawn.get("flying_pf", 0) - point.flying * 1e12) < 1e-6
            and all(abs(widths.get(name, 0) - switch.width) < 1e-6 for name, switch in point.switches.items()))


def report(result):
    """The chosen sizes as a dict for build/sizing, and the report as text."""
    sizer, point, spec = result.sizer, result.point, result.sizer.spec
    lines = [f"dartpump size {spec.source}: {result.evaluated} points evaluated", ""]
    switches = point.switches
    lines.append(f"flying capacitor   {point.flying * 1e12:.0f} pF in {point.units} units of "
                 f"{point.side:g} um")
    for name, switch in switches.items():
        lines.append(f"{name:<18} {switch.width:g} um in {switch.fingers} fingers of {switch.finger_width:g} um")
    lines.append(f"coupling ratio     {point.ratio:g}, {', '.join(f'{n} {c * 1e15:.0f} fF' for n, c in point.coupling.items())}")
    lines.append(f"driver taper       {point.taper}")
    lines.append(f"area               {point.area:.0f} um2, limit {spec.area_ceiling:.0f} um2 with margin")
    parts = sizer.area_parts(point)
    lines.append(f"  power stage {parts['power stage']:.0f}, phase driver {parts['phase driver']:.0f} "
                 + ("(the drawn cell)" if sizer.driver is not None else "(its coupling capacitors)")
                 + f", other {parts['other']:.0f} (estimate) um2")
    for edge in result.edges:
        lines.append(f"search edge        {edge_text(edge)}, "
                     + (f"allowed by search.{EDGES}" if edge["allowed"] else "NOT allowed"))
    if not result.edges:
        lines.append("search edge        none, the sizes lie inside every axis of the grid")
    lines.append("")

    corners = {}
    header = f"{'corner':<10}{'Rout':>9}{'R_SSL':>9}{'R_FSL':>9}{'factor':>8}{'f_c':>9}" \
             f"{'cond':>8}{'gate':>8}{'bottom':>8}{'top':>8}{'clock':>8}{'eff':>8}{'bound':>8}{'I_clk':>8}" \
             f"{'Vout':>8}"
    lines.append("At the bottom of the trim window; clock current at its top. Powers in uW, currents in uA.")
    if sizer.driver is None:
        lines.append("gate drives the four switch gates, clock is the ring and the chains beyond their gates.")
    else:
        lines.append("gate is the four chains with the gates they drive, measured and scaled to these sizes, "
                     "clock the ring and the rest of the driver.")
    lines.append(header)
    for corner in spec.corners:
        name = corner.name
        vout = point.vout[name]
        model = predict(sizer.design(name, point, vout, sizer.fs))
        corners[name] = {
            "rout_ohm": model.rout, "r_ssl_ohm": model.r_ssl, "r_fsl_ohm": model.r_fsl,
            "output_factor": model.factor, "corner_mhz": model.corner / 1e6,
            "losses_uw": {key: value * 1e6 for key, value in model.losses.items()},
            "efficiency_pct": 100 * model.efficiency, "bound_pct": 100 * model.bound,
            "efficiency_exact_pct": 100 * point.efficiency[name],
            "clock_current_ua": point.current[name] * 1e6,
            "driver_current_ua": (point.current[name] - sizer.ring) * 1e6,
            "vout_exact_v": vout, "boosted_swing": point.swing[name],
            "swing": {switch: sizer.swing(name, switch, point.ratio) for switch in BOOSTED},
            "output_ratio": point.output_ratio[name],
        }
        losses = model.losses
        lines.append(f"{name:<10}{model.rout:9.2f}{model.r_ssl:9.2f}{model.r_fsl:9.2f}{model.factor:8.3f}"
                     f"{model.corner / 1e6:9.1f}{losses['conduction'] * 1e6:8.1f}"
                     f"{losses['gate drive'] * 1e6:8.1f}{losses['bottom plate'] * 1e6:8.1f}"
                     f"{losses['top plate'] * 1e6:8.1f}"
                     f"{losses['clock'] * 1e6:8.1f}{100 * model.efficiency:8.1f}{100 * model.bound:8.1f}"
                     f"{point.current[name] * 1e6:8.1f}{vout:8.4f}")
    lines.append("")

    low = worst(point.vout)
    high = worst(point.current, lowest=False)
    lines.append(f"output voltage, exact: {point.vout[low]:.4f} V at {low}, floor "
                 f"{spec.output_floor:.3f} V with margin")
    lines.append(f"clock current: {point.current[high] * 1e6:.1f} uA at {high} and "
                 f"{sizer.fs_top / 1e6:g} MHz, ceiling {spec.current_ceiling * 1e6:.0f} uA with margin")
    eff = worst(point.efficiency)
    lines.append(f"efficiency, exact output: {100 * point.efficiency[eff]:.1f} % at {eff}, floor "
                 f"{100 * spec.efficiency_floor:.0f} % with margin")
    swing = worst(point.swing)
    ratio = worst(point.output_ratio)
    lines.append(f"boosted swing: {point.swing[swing]:.3f} of VDD at {swing}, floor "
                 f"{spec.margins['boosted_swing']:g}; output capacitor {point.output_ratio[ratio]:.2f} times C "
                 f"at {ratio} and {spec.output['minimum_v']:g} V, floor {spec.margins['output_capacitor_ratio']:g}")
    lines.append(f"  both at every corner of the device table: {', '.join(sizer.rule_corners)}")

    # the clock current by part at every corner of the table, crossings included
    clock = clock_by_corner(sizer, point)
    names = list(clock[sizer.rule_corners[0]])
    if sizer.driver is None:
        source = "the chains priced from the gate charges by the formula"
    else:
        source = (f"the driver measured at {sizer.driver.frequency(sizer.typical) / 1e6:g} MHz in "
                  f"{sizer.driver.label} and its chains scaled to these sizes")
    lines.append(f"clock current by part at {sizer.fs_top / 1e6:g} MHz in uA, with {source}, and the ring estimate")
    lines.append(f"{'corner':<12}{'total':>7}" + "".join(f"{name:>8}" for name in names) + "  largest")
    totals = {}
    for corner, parts in clock.items():
        totals[corner] = sum(parts.values())
        largest = max(parts, key=parts.get)
        lines.append(f"{corner:<12}{totals[corner] * 1e6:7.1f}"
                     + "".join(f"{parts[name] * 1e6:8.1f}" for name in names)
                     + f"  {largest}, {100 * parts[largest] / totals[corner]:.0f} %")
    greatest = worst(totals, lowest=False)
    lines.append(f"  greatest {totals[greatest] * 1e6:.1f} uA at {greatest}; the row is held at the corners of the "
                 f"specification")

    # the halved flying capacitor, where its fault is caught
    halved = {corner.name: sizer.output_voltage(corner.name, point, fs=sizer.fs_top, scale=0.5)
              for corner in spec.corners}
    slow = worst(halved)
    minimum = spec.output["minimum_v"]
    caught = halved[slow] < minimum
    lines.append(f"halved flying capacitor, {point.flying * 0.5e12:g} pF with the output capacitor halved too, "
                 f"at {sizer.fs_top / 1e6:g} MHz: least {halved[slow]:.4f} V at {slow}, "
                 + (f"caught by {(minimum - halved[slow]) * 1e3:.1f} mV" if caught
                    else f"NOT caught, {(halved[slow] - minimum) * 1e3:.1f} mV above the floor"))

    # the phase driver that drives this stage
    plan = driver_plan(sizer, point)
    for name, chain in plan.chains.items():
        stages = [f"{wn:g}/{wp:g}" for wn, wp in chain.stages]
        if chain.gated:
            stages[0] = f"NAND2 {stages[0]} with EN"
        lines.append(f"chain {name:<12}{', '.join(stages)} from {chain.source}, NMOS/PMOS in um")
    lines.append(f"coupling capacitors {', '.join(f'{name} {side:g} um' for name, side in plan.coupling.items())} "
                 f"square; non-overlap delay {plan.delay_stages} inverters of L {plan.delay_length:g} um a side")

    # where the layout's parasitics come from
    table = sizer.parasitics
    drawn = table["sizes"]
    same = drawn_from(table, point)
    lines.append("layout parasitics at tt: wiring " + ", ".join(
        f"{name} {table['wiring_ohm'][name]:.2f}" for name in table["wiring_ohm"]) +
        f" Ohm, plates {100 * table['bottom_plate_ratio']:.2f} % (bottom) and "
        f"{100 * table['top_plate_ratio']:.2f} % (top) of C")
    lines.append(f"drawn cell of the parasitics table: {drawn['flying_pf']:g} pF in {drawn['flying_units']} units, "
                 + ("the chosen sizes" if same else "other sizes than those chosen, so extract the built cell "
                    "again (tools/parasitics.py in the repository) and size again"))

    # where the gap and the boosted gates' load come from
    widths = {name: switch.width for name, switch in switches.items()}
    corner_names = [c.name for c in spec.corners]
    if sizer.driver is None:
        lines.append(f"gap and gate load  estimates of the spec: gap {sizer.gap_estimate * 1e12:g} ps, "
                     f"boosted gate load {sizer.parasitic_estimate:g} of the switch's gate")
        driver_source = {"table": None, "of_these_sizes": False}
    else:
        drawn_driver = sizer.driver
        same = drawn_driver.drawn_for(point.ratio, widths)
        lines.append(f"gap and gate load  {drawn_driver.label}, the drawn phase_driver on the drawn power_stage "
                     f"after extraction, " + ("of these sizes" if same else
                     f"of other sizes (coupling ratio {drawn_driver.ratio:g}), so build, characterise again "
                     f"(tools/driver.py in the repository) and size again"))
        lines.append("gap               " + ", ".join(f"{name} {sizer.gap(name) * 1e12:.0f} ps"
                                                      for name in corner_names))
        for name in BOOSTED:
            loads = {corner: sizer.parasitic(corner, name) for corner in sizer.rule_corners}
            low, high = worst(loads), worst(loads, lowest=False)
            lines.append(f"{name} gate load   {loads[low]:.3f} ({low}) to {loads[high]:.3f} ({high}) of its gate, "
                         f"from the swing measured at each corner of the table")
        driver_source = {"table": drawn_driver.label, "of_these_sizes": same}

    sizes = {
        "generated_by": f"dartpump size {spec.source}",
        "kit": spec.kit,
        "topology": spec.topology,
        "flying": {"capacitance_pf": round(point.flying * 1e12, 6), "units": point.units},
        "switches": {"length_um": SWITCH_LENGTH,
                     **{f"{name.lower()}_width_um": switch.width for name, switch in switches.items()}},
        "output": {"ratio_min": spec.margins["output_capacitor_ratio"], "minimum_v": spec.output["minimum_v"],
                   "length_um": OUTPUT_LENGTH},
        "driver": {"coupling_ratio": point.ratio, "taper": point.taper, "source": driver_source,
                   "gap_ps": {name: sizer.gap(name) * 1e12 for name in sizer.rule_corners},
                   "coupling_ff": {name: value * 1e15 for name, value in point.coupling.items()},
                   "chains": {name: [list(stage) for stage in chain.stages] for name, chain in plan.chains.items()},
                   "coupling_um": plan.coupling, "delay_stages": plan.delay_stages,
                   "delay_length_um": plan.delay_length},
        "report": {"area_um2": point.area, "corners": corners, "parasitics_of_these_sizes": same,
                   "edges": result.edges,
                   "halved": {"corner": slow, "flying_pf": point.flying * 0.5e12, "output_halved": True,
                              "vout_v": halved[slow], "vout_by_corner_v": halved, "caught": bool(caught)},
                   "table_corners": {name: {"boosted_swing": point.swing[name],
                                            "output_ratio": point.output_ratio[name],
                                            "clock_current_ua": totals[name] * 1e6,
                                            "clock_parts_ua": {part: value * 1e6
                                                               for part, value in clock[name].items()}}
                                     for name in sizer.rule_corners}},
    }
    return sizes, "\n".join(lines)


# PREDICTION FOR BUILT SIZES

def built_sizer(spec_path=None, devices_path=None, table_path=None, parasitics_path=None):
    """A sizer of a specification, by default the project's, with the driver table it sizes with."""
    specification = spec_file.load(resources.path(SPEC) if spec_path is None else spec_path)
    estimated = "gap_ps" in specification.estimates
    if estimated and table_path is not None:
        raise DartpumpError(f"{specification.source} gives estimates.gap_ps and estimates.boosted_parasitic, "
                            f"which exclude the driver table {table_path}")
    table = None if estimated else driver.DriverTable(table_path)
    return Sizer(specification, Devices(devices_path), parasitics.load(parasitics_path), table)


def built_point(path):
    """Switch plans, coupling ratio and driver taper of a sizes file that dartpump size wrote."""
    chosen = sizes_file.load(path)
    written = sizes_file.written(path)
    ratio = sizes_file.figure(written, ["driver", "coupling_ratio"], path)
    taper = sizes_file.figure(written, ["driver", "taper"], path)
    switches = {name: power_stage.plan_switch(name, sizes_file.switch_width(chosen, name), SWITCH_LENGTH)
                for name in sizes_file.SWITCHES}
    return switches, ratio, taper


def predicted_driver_current(sizes_path, corner, vout, fs=None, spec_path=None, devices_path=None,
                             table_path=None):
    """Driver current in A of the built sizes at a corner and output voltage, at fs or the top of the trim window."""
    sizer = built_sizer(spec_path, devices_path, table_path)
    switches, ratio, taper = built_point(sizes_path)
    sizer.devices.corner(corner)
    return sizer.driver_current(corner, switches, ratio, taper, vout, sizer.fs_top if fs is None else fs)
