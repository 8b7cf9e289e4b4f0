import functools

from . import DartpumpError, exact
from .kit import mim_capacitance, mim_density
from .layout import mim as mim_layout, power_stage
from .model import Design
from .parasitics import SWITCH_NETS, wire_factor

BOOSTED = ("SW_TOP", "SW_BOT")
SETTLE_STEPS = 8
SETTLED_V = 1e-4


@functools.lru_cache(maxsize=None)
def density(kit, cap):
    return mim_density(kit, cap)


@functools.lru_cache(maxsize=None)
def output_gate_area(units, side, length):
    width, height = mim_layout.array_size(units, side)
    return power_stage.plan_output(width, height, length).gate_area


class Stage:
    """One set of power stage sizes, priced at a corner of the device table.

    The switch resistances take the drawn cell's wiring from the parasitics table,
    scaled to each switch's width and to the corner's temperature, and the plate
    capacitances take its extracted ratios.
    """

    def __init__(self, kit, topology, devices, parasitics, units, side, widths, output_length):
        self.kit = kit
        self.topology = topology
        self.devices = devices
        self.parasitics = parasitics
        self.units = units
        self.side = side
        self.widths = widths
        self.output_length = output_length

    def clamp(self, vout):
        sources = self.devices.sources
        return min(max(vout, sources[0]), sources[-1])

    def mim_density(self, corner):
        return density(self.kit, self.devices.corner(corner)["cap"])

    def flying(self, corner):
        return self.units * mim_capacitance(self.side, self.side, self.mim_density(corner))

    def output_capacitance(self, corner, vout):
        area = output_gate_area(self.units, self.side, self.output_length)
        return area * self.devices.output_cap_density(corner, self.clamp(vout))

    def wiring(self, corner, name):
        drawn = self.parasitics["switch_width_um"][name] / self.widths[name]
        return self.parasitics["wiring_ohm"][name] * drawn * wire_factor(self.devices.corner(corner)["temp"])

    def resistance(self, corner, name, drive, vout):
        on = self.devices.ron_um(corner, name, drive, self.clamp(vout)) / self.widths[name]
        return on + self.wiring(corner, name)

    def design(self, corner, vout, fs, swing, gap, iout, scale=1.0, gate_charge=None, clock_current=0.0,
               chain_overhead=0.0):
        """The converter at one corner and output voltage, with swing the drive of each boosted switch.

        scale multiplies the flying and the output capacitance, as a fault that shrinks the
        array under which the output capacitor lies.
        """
        vdd = self.devices.supply(corner)
        resistance = {name: self.resistance(corner, name, swing[name] if name in BOOSTED else 1.0, vout)
                      for name in SWITCH_NETS}
        flying = self.topology.flying[0]
        capacitance = self.flying(corner) * scale
        plates = {flying.top: self.parasitics["top_plate_ratio"] * capacitance,
                  flying.bottom: self.parasitics["bottom_plate_ratio"] * capacitance}
        return Design(topology=self.topology, fs=fs, resistance=resistance,
                      capacitance={flying.name: capacitance}, plates=plates,
                      cout=self.output_capacitance(corner, vout) * scale, vin=vdd, vdd=vdd, iout=iout, gap=gap,
                      swing=1.0, gate_charge=gate_charge or {},
                      bottom_plate=self.parasitics["bottom_plate_ratio"],
                      top_plate=self.parasitics["top_plate_ratio"], clock_current=clock_current,
                      chain_overhead=chain_overhead)

    def straddles(self, first, second):
        """Whether a point of the table's source grid lies between two output voltages."""
        low, high = sorted((first, second))
        return any(low < point < high for point in self.devices.sources)

    def settle(self, corner, start, build, ripple=False):
        """Exact solution with the lookups at the output voltage it gives, repeated until that settles.

        build(vout) makes the design at an output voltage. An output below the device
        table's grid ends the search there, since no lookup can follow it.
        """
        vout = start
        tried = []
        for _ in range(SETTLE_STEPS):
            design = build(vout)
            solution = exact.solve(design, ripple=ripple)
            if solution.vout < self.devices.sources[0]:
                return design, solution
            if abs(self.clamp(solution.vout) - self.clamp(vout)) < SETTLED_V:
                return design, solution

            # The lookups jump to the higher neighbour as the output crosses a grid point, so the
            # steps can alternate about it with no fixed point. The lower output stands.
            tried.append((solution.vout, design, solution))
            if len(tried) >= 3 and abs(tried[-1][0] - tried[-3][0]) < SETTLED_V \
                    and self.straddles(tried[-1][0], tried[-2][0]):
                _, design, solution = min(tried[-2:], key=lambda entry: entry[0])
                return design, solution
            vout = solution.vout
        raise DartpumpError(f"the output voltage at {corner} did not settle to {SETTLED_V * 1e3:g} mV "
                            f"in {SETTLE_STEPS} steps")
