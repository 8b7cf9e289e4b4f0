import math
from dataclasses import dataclass, field

import gdstk

from .. import DartpumpError
from ..files import publish
from ..kit import mim_capacitance, mim_density
from ..sizes import SWITCHES, switch_width
from . import rules
from .geometry import Box, LayoutError, cut_array, label, pin, rect, snap, snap_down, via_stack
from .mim import array_size, check_unit, draw_array
from .mos import (SWITCH_COLUMNS, active_width, check_size, draw_switch, draw_tap, inner_diffusion,
                  outer_diffusion)

# SWITCHES
# A finger under 1.35 um has no room for a Via1 on each of its two Metal2 buses.
SWITCH_FINGER_MIN = 1.35
SWITCH_FINGER_MAX = 5.0
SWITCH_KIND = {"SW_IN": "pmos", "SW_TOP": "nmos", "SW_BOT": "pmos", "SW_GND": "nmos"}
GATE_PIN = {"SW_IN": "G_IN", "SW_TOP": "G_TOP", "SW_BOT": "G_BOT", "SW_GND": "G_GND"}

# OUTPUT CAPACITOR
# Gate fingers run the height of the array, so that the extraction gives few devices.
# Tap columns between groups of fingers keep every part of the N+ Activ within LU.b.
CAP_EDGE = 1.0              # field inset from the plate's sides
CAP_TAP_WIDTH = rules.CNT_A + 2 * rules.CNT_C
CAP_TAP_SPACE = rules.PSD_C1 + rules.PSD_D
CAP_STRIP_WIDTH = 1.0       # Metal1 over each S/D region
CAP_SPINE_WIDTH = 2.4       # Metal1 VOUT spine over each gate
CAP_POLY_BAR = 0.8          # poly joining a group's gates at each end
CAP_BOTTOM = 1.3            # Activ over the plate's lower edge
CAP_TOP_MARGIN = 0.2
CAP_CONTACT_SPACE = 0.84    # S/D and tap contacts on a 1 um pitch

# STRIP BELOW THE ARRAY
GATE_STUB_WIDTH = 0.8       # two Via1 on the gate bus
GATE_STUB_REACH = 1.4
DEVICE_SPACE = 3.0
RAIL_Y = 2.0
RAIL_HEIGHT = 1.0
DEVICE_Y = 10.0
WELL_TAP_GAP = 0.35         # PMOS Activ to its well tap
LOWER_BUS_Y = 4.5           # lower buses reach down to here, for larger via stacks
BAR_CLEARANCE = 1.5         # devices to the VOUT bar
VOUT_BAR_HEIGHT = 4.0
BUS_GAP = 1.0
VSS_BUS_HEIGHT = 4.0
VOUT_STRAP_WIDTH = 4.0
VSS_STRAP_WIDTH = 4.0
WIDE_SPACE = rules.MN_F
VIA_FIELD_GAP = 0.3         # between via arrays drawn apart on one piece of metal
TAP_HEIGHT = rules.CNT_A + 2 * rules.CNT_C


@dataclass
class SwitchPlan:
    name: str
    kind: str
    fingers: int
    finger_width: float
    length: float

    @property
    def width(self):
        return round(self.fingers * self.finger_width, 6)


@dataclass
class CapPlan:
    groups: list            # x0 of each group's Activ over the plate's left edge, and its fingers
    taps: list              # x0 of each tap column
    finger_width: float
    length: float
    active_y: float         # Activ lower edge over the plate's lower edge
    density: float = 0.0    # F/um2, set by plan()

    @property
    def total_fingers(self):
        return sum(fingers for _, fingers in self.groups)

    @property
    def gate_area(self):
        return self.total_fingers * self.finger_width * self.length

    @property
    def capacitance(self):
        return self.gate_area * self.density


@dataclass
class Plan:
    kit: str
    flying_target: float
    units: int
    unit_side: float
    unit_capacitance: float
    switches: dict = field(default_factory=dict)
    output: CapPlan = None
    ratio_min: float = 0.0

    @property
    def flying_capacitance(self):
        return self.units * self.unit_capacitance


def unit_side(capacitance, density):
    """Side in um of a square cap_cmim of the given capacitance in F."""
    area, perimeter = density
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return snap(side)


def plan_switch(name, width, length):
    if width <= 0:
        raise LayoutError(f"{name} width must be positive, got {width} um")
    fingers = 2 * math.ceil(width / SWITCH_FINGER_MAX / 2)
    finger_width = width / fingers
    if abs(snap(finger_width) - finger_width) > 1e-9:
        raise LayoutError(
            f"{name} width {width} um does not split into {fingers} fingers on the {rules.GRID} um grid")
    if finger_width < SWITCH_FINGER_MIN - 1e-9:
        raise LayoutError(f"{name} finger of {finger_width:g} um is under the switch minimum of "
                          f"{SWITCH_FINGER_MIN} um")
    check_size(snap(finger_width), fingers, length)
    return SwitchPlan(name, SWITCH_KIND[name], fingers, snap(finger_width), length)


def cap_group_limit(length):
    """Most fingers in one group whose middle lies within LU.b of a tap column."""
    fingers = 1
    while active_width(fingers + 1, length) / 2 + CAP_TAP_SPACE <= rules.LU_B:
        fingers += 1
    return fingers


def plan_output(width, height, length):
    """Groups of full-height gate fingers under a plate of width by height um, with tap columns between."""
    check_size(CAP_STRIP_WIDTH, 1, length)
    limit = cap_group_limit(length)
    room = width - 2 * CAP_EDGE
    best = None
    for groups in range(1, 1 + int(room // length)):
        available = (room - (groups + 1) * CAP_TAP_WIDTH - 2 * groups * CAP_TAP_SPACE) / groups
        fingers = min(limit, math.floor((available - 2 * OUTER_DIFFUSION + INNER_DIFFUSION)
                                        / (length + INNER_DIFFUSION) + 1e-9))
        if fingers < 1:
            break
        if best is None or groups * fingers > best[0] * best[1]:
            best = (groups, fingers)
    if best is None:
        raise LayoutError(f"no MOS capacitor finger of {length} um fits under the flying capacitor array")
    groups, fingers = best
    group_width = active_width(fingers, length)
    used = (groups + 1) * CAP_TAP_WIDTH + 2 * groups * CAP_TAP_SPACE + groups * group_width
    x = snap_down((width - used) / 2)
    taps, placed = [], []
    for _ in range(groups):
        taps.append(x)
        x = snap(x + CAP_TAP_WIDTH + CAP_TAP_SPACE)
        placed.append((x, fingers))
        x = snap(x + group_width + CAP_TAP_SPACE)
    taps.append(x)

    finger_width = snap_down(height - CAP_TOP_MARGIN - CAP_POLY_BAR - rules.GAT_C - CAP_BOTTOM)
    if finger_width < CAP_STRIP_WIDTH:
        raise LayoutError("the flying capacitor array is too low for the MOS capacitor")
    return CapPlan(groups=placed, taps=taps, finger_width=finger_width, length=length, active_y=CAP_BOTTOM)


def plan(sizes, devices=None):
    from ..devices import Devices

    devices = devices or Devices()
    density = mim_density(sizes["kit"])
    units = sizes["flying.units"]
    target = sizes["flying.capacitance_pf"] * 1e-12
    side = unit_side(target / units, density)
    check_unit(side)
    result = Plan(kit=sizes["kit"], flying_target=target, units=units, unit_side=side,
                  unit_capacitance=mim_capacitance(side, side, density),
                  ratio_min=sizes["output.ratio_min"])
    length = sizes["switches.length_um"]
    for name in SWITCHES:
        result.switches[name] = plan_switch(name, switch_width(sizes, name), length)
    width, height = array_size(units, side)
    result.output = plan_output(width, height, sizes["output.length_um"])
    # The ratio check takes the lowest density of the device table at the specification's output floor.
    floor = sizes["output.minimum_v"]
    result.output.density = min(devices.output_cap_density(corner, floor) for corner in devices.corners)
    ratio = result.output.capacitance / result.flying_capacitance
    if ratio < result.ratio_min:
        raise DartpumpError(
            f"the MOS capacitor under the array gives {ratio:.2f} times the flying capacitance, "
            f"under the required {result.ratio_min}")
    return result


# DRAWING

INNER_DIFFUSION = inner_diffusion()
OUTER_DIFFUSION = outer_diffusion()


def draw_output(cell, cap, plate, vss_bus, vout_bar):
    """The MOS capacitor under the plate, its VSS strips down to vss_bus and its gates to vout_bar.

    A poly bar joins the gates of a group at each end, and a Metal1 spine over every
    gate contacts both bars, so each gate is fed from both ends.
    """
    active_y0 = plate.y0 + cap.active_y
    active_y1 = active_y0 + cap.finger_width
    bottom_bar = (active_y0 - rules.GAT_C - CAP_POLY_BAR, active_y0 - rules.GAT_C)
    top_bar = (active_y1 + rules.GAT_C, active_y1 + rules.GAT_C + CAP_POLY_BAR)
    strip_top = active_y1 - rules.CNT_C + rules.M1_C1

    def strip(x0, x1):
        box = rect(cell, "Metal1", Box(x0, vss_bus.y0, x1, strip_top))
        landing = Box(box.x0, vss_bus.y0, box.x1, vss_bus.y1)
        cut_array(cell, "Via1", landing, rules.V1_A, rules.V1_B, rules.V1_C, rules.V1_C1)

    def contacts(x):
        cut_array(cell, "Cont", Box(x, active_y0, x + rules.CNT_A, active_y1), rules.CNT_A,
                  CAP_CONTACT_SPACE, 0.0, rules.CNT_C)

    # tap columns, each with the outer S/D regions beside it under one strip
    half = CAP_STRIP_WIDTH / 2
    for x in cap.taps:
        tap = Box(plate.x0 + x, active_y0, plate.x0 + x + CAP_TAP_WIDTH, active_y1)
        rect(cell, "Activ", tap)
        rect(cell, "pSD", tap.grow(rules.PSD_C1))
        contacts(tap.x0 + rules.CNT_C)
        left = x - CAP_TAP_SPACE - rules.CNT_C - rules.CNT_A / 2
        right = x + CAP_TAP_WIDTH + CAP_TAP_SPACE + rules.CNT_C + rules.CNT_A / 2
        x0 = plate.x0 + (left - half if x != cap.taps[0] else x)
        x1 = plate.x0 + (right + half if x != cap.taps[-1] else x + CAP_TAP_WIDTH)
        strip(x0, x1)

    pitch = cap.length + INNER_DIFFUSION
    for x0, fingers in cap.groups:
        x0 += plate.x0
        x1 = x0 + active_width(fingers, cap.length)
        rect(cell, "Activ", Box(x0, active_y0, x1, active_y1))
        contacts(x0 + rules.CNT_C)
        contacts(x1 - rules.CNT_C - rules.CNT_A)
        lefts = [x0 + OUTER_DIFFUSION + i * pitch for i in range(fingers)]
        for y0, y1 in (bottom_bar, top_bar):
            rect(cell, "GatPoly", Box(lefts[0], y0, lefts[-1] + cap.length, y1))
        for i, left in enumerate(lefts):
            centre = left + cap.length / 2
            rect(cell, "GatPoly", Box(left, bottom_bar[0], left + cap.length, top_bar[1]))
            spine = Box(centre - CAP_SPINE_WIDTH / 2, vout_bar.y0, centre + CAP_SPINE_WIDTH / 2, top_bar[1])
            rect(cell, "Metal1", spine)
            for y0, y1 in (bottom_bar, top_bar):
                cut_array(cell, "Cont", Box(spine.x0, y0, spine.x1, y1), rules.CNT_A, rules.CNT_B,
                          rules.CNT_D)
            if i < fingers - 1:
                region = left + cap.length + rules.CNT_F
                contacts(region)
                strip(region + rules.CNT_A / 2 - half, region + rules.CNT_A / 2 + half)


def span(switch):
    return active_width(switch.fingers, switch.length, SWITCH_COLUMNS)


def stub_room():
    return GATE_STUB_REACH + GATE_STUB_WIDTH


def place_switches(switches, width):
    """Left edge of each switch's Activ, out from the VOUT strap in the middle of the cell.

    Returns the places and the box of the VSS strap, right of SW_GND.
    """
    centre = snap(width / 2)
    x = {}
    x["SW_TOP"] = snap(centre - VOUT_STRAP_WIDTH / 2 - DEVICE_SPACE - span(switches["SW_TOP"]))
    x["SW_IN"] = snap(x["SW_TOP"] - stub_room() - DEVICE_SPACE - span(switches["SW_IN"]))
    x["SW_BOT"] = snap(centre + VOUT_STRAP_WIDTH / 2 + DEVICE_SPACE + stub_room())
    x["SW_GND"] = snap(x["SW_BOT"] + span(switches["SW_BOT"]) + DEVICE_SPACE + stub_room())
    vss = snap(x["SW_GND"] + span(switches["SW_GND"]) + DEVICE_SPACE)
    if x["SW_IN"] - stub_room() < DEVICE_SPACE or vss + VSS_STRAP_WIDTH > width - DEVICE_SPACE:
        raise LayoutError("the switches are wider than the flying capacitor array")
    return x, vss


def device_top(switches):
    """Top of the switch row, with the well tap above SW_BOT."""
    tap = WELL_TAP_GAP + TAP_HEIGHT + rules.NW_E + 0.06
    return DEVICE_Y + max(s.finger_width for s in switches.values()) + tap


def rows(switches):
    """y of the VOUT bar, the VSS bus and the plate, from the switch row up."""
    vout = snap(device_top(switches) + BAR_CLEARANCE)
    vss = snap(vout + VOUT_BAR_HEIGHT + BUS_GAP)
    return vout, vss, snap(vss + VSS_BUS_HEIGHT)


def footprint(units, side, switches):
    """Width and height in um of the power stage cell."""
    width, height = array_size(units, side)
    return width, rows(switches)[2] + height


def draw(plan_, name="power_stage"):
    cell = gdstk.Cell(name)
    width, _ = array_size(plan_.units, plan_.unit_side)
    switches = plan_.switches
    top = device_top(switches)
    vout_y, vss_y, plate_y = rows(switches)

    # FLYING CAPACITOR AND OUTPUT CAPACITOR
    array = draw_array(cell, 0.0, plate_y, plan_.units, plan_.unit_side)
    plate = array.plate
    vout_bar = Box(plate.x0, vout_y, plate.x1, vout_y + VOUT_BAR_HEIGHT)
    vss_bus = Box(plate.x0, vss_y, plate.x1, vss_y + VSS_BUS_HEIGHT)
    draw_output(cell, plan_.output, plate, vss_bus, vout_bar)
    via_stack(cell, vout_bar, "Metal1", "Metal2")
    via_stack(cell, vss_bus, "Metal2", "Metal4")

    # SWITCHES, OUT FROM THE VOUT STRAP IN THE MIDDLE
    x, vss_x = place_switches(switches, width)
    devices = {}
    for name, s in switches.items():
        devices[name] = draw_switch(cell, s.kind, x[name], DEVICE_Y, s.finger_width, s.fingers, s.length)

    # gate stubs down to the pins
    for name, device in devices.items():
        bus = device.fingers.gate_bus
        stub = Box(bus.x0 - stub_room(), bus.y0, bus.x0 - GATE_STUB_REACH, bus.y1)
        rect(cell, "Metal1", Box(stub.x0, bus.y0, bus.x1, bus.y1))
        via_stack(cell, stub, "Metal1", "Metal2")
        rect(cell, "Metal2", Box(stub.x0, 0.0, stub.x1, bus.y1))
        pin(cell, "Metal2", Box(stub.x0, 0.0, stub.x1, 1.0), GATE_PIN[name])

    # wells and well taps: below SW_IN on VIN, above SW_BOT on VOUT
    well_taps = {}
    for name in ("SW_IN", "SW_BOT"):
        fingers = devices[name].fingers
        active = fingers.active
        if name == "SW_IN":
            tap_y = DEVICE_Y - 1.5
        else:
            tap_y = active.y1 + WELL_TAP_GAP
        tap = Box(active.x0, tap_y, active.x1, tap_y + TAP_HEIGHT)
        draw_tap(cell, "ntap", tap)
        well_taps[name] = tap
        well = active.grow(rules.NW_C + 0.2).union(tap.grow(rules.NW_E + 0.06))
        well = well.union(Box(well.x0, fingers.poly.y0 - 0.2, well.x1, fingers.poly.y1 + 0.2))
        rect(cell, "NWell", well)

    # buses widened past the Activ: lower ones down, upper ones up to the VOUT bar
    lower, upper = {}, {}
    for name, device in devices.items():
        lower[name] = rect(cell, "Metal2", Box(device.lower.x0, LOWER_BUS_Y, device.lower.x1, device.lower.y1))
        reach = vout_bar.y1 if name in ("SW_TOP", "SW_BOT") else vout_bar.y0 - WIDE_SPACE
        upper[name] = rect(cell, "Metal2", Box(device.upper.x0, device.upper.y0, device.upper.x1, reach))

    # VIN: SW_IN's lower bus down to its pin, with the well tap
    via_stack(cell, lower["SW_IN"], "Metal2", "Metal4")
    vin = Box(lower["SW_IN"].x0, 0.0, lower["SW_IN"].x1, lower["SW_IN"].y1)
    for metal in ("Metal3", "Metal4"):
        rect(cell, metal, vin)
    via_stack(cell, well_taps["SW_IN"], "Metal1", "Metal2")
    pin(cell, "Metal4", Box(vin.x0, 0.0, vin.x1, 1.0), "VIN")

    # VOUT: upper buses of SW_TOP and SW_BOT into the bar, joined to the strap down to the pin
    centre = snap(width / 2)
    vout_strap = Box(centre - VOUT_STRAP_WIDTH / 2, 0.0, centre + VOUT_STRAP_WIDTH / 2, vout_bar.y1)
    for name in ("SW_TOP", "SW_BOT"):
        below = upper[name]
        via_stack(cell, Box(below.x0, below.y0, below.x1, vout_bar.y0 - VIA_FIELD_GAP), "Metal2", "Metal4")
    via_stack(cell, well_taps["SW_BOT"], "Metal1", "Metal2")
    bridge = Box(upper["SW_TOP"].x0, max(upper["SW_TOP"].y0, upper["SW_BOT"].y0), upper["SW_BOT"].x1,
                 vout_bar.y1)
    for metal in ("Metal3", "Metal4"):
        rect(cell, metal, vout_strap)
        rect(cell, metal, bridge)
    pin(cell, "Metal4", Box(vout_strap.x0, 0.0, vout_strap.x1, 1.0), "VOUT")

    # VSS: SW_GND's upper bus and the strap right of it, up across the VOUT bar to the bus
    via_stack(cell, upper["SW_GND"], "Metal2", "Metal4")
    vss_strap = Box(vss_x, 0.0, vss_x + VSS_STRAP_WIDTH, vss_bus.y1)
    vss_region = Box(upper["SW_GND"].x0, upper["SW_GND"].y0, vss_strap.x1, vss_bus.y1)
    for metal in ("Metal3", "Metal4"):
        rect(cell, metal, vss_strap)
        rect(cell, metal, vss_region)
    pin(cell, "Metal4", Box(vss_strap.x0, 0.0, vss_strap.x1, 1.0), "VSS")

    # the VOUT bar on Metal3 and Metal4 too, apart from where VSS crosses it
    for x0, x1 in ((vout_bar.x0, vss_region.x0 - WIDE_SPACE), (vss_region.x1 + WIDE_SPACE, vout_bar.x1)):
        if x1 - x0 > 2 * WIDE_SPACE:
            via_stack(cell, Box(x0, vout_bar.y0, x1, vout_bar.y1), "Metal2", "Metal4")

    # substrate rail under the switches, tied to the VSS strap
    rail = Box(x["SW_IN"] - stub_room() - 1.0, RAIL_Y, vss_strap.x1, RAIL_Y + RAIL_HEIGHT)
    draw_tap(cell, "ptap", Box(rail.x0 + 0.5, rail.yc - TAP_HEIGHT / 2, rail.x1 - 0.5,
                               rail.yc + TAP_HEIGHT / 2))
    rect(cell, "Metal1", rail)
    via_stack(cell, Box(vss_strap.x0, rail.y0, vss_strap.x1, rail.y1), "Metal1", "Metal4")

    # CT: SW_IN's upper bus and SW_TOP's lower bus to a Metal5 island, TopMetal1 down from the array
    via_stack(cell, upper["SW_IN"], "Metal2", "Metal5")
    via_stack(cell, lower["SW_TOP"], "Metal2", "Metal5")
    island = Box(upper["SW_IN"].x0, LOWER_BUS_Y, lower["SW_TOP"].x1, plate.y0 - WIDE_SPACE)
    rect(cell, "Metal5", island)
    field = Box(island.x0, top + 0.2, island.x1, island.y1)
    via_stack(cell, field, "Metal5", "TopMetal1")
    rect(cell, "TopMetal1", Box(field.x0, field.y0, field.x1, array.top.y0))
    label(cell, "TopMetal1", field.xc, field.yc, "CT")

    # CB: the lower buses of SW_BOT and SW_GND up into the plate
    via_stack(cell, lower["SW_BOT"], "Metal2", "Metal5")
    via_stack(cell, lower["SW_GND"], "Metal2", "Metal5")
    cb = Box(lower["SW_BOT"].x0, LOWER_BUS_Y, lower["SW_GND"].x1, plate.y0)
    rect(cell, "Metal5", cb)
    label(cell, "Metal5", cb.xc, (top + plate.y0) / 2, "CB")
    return cell


def write(plan_, path):
    """Draw the power stage and write its GDS; nothing is written if drawing fails."""
    cell = draw(plan_)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    publish(path, lambda partial: library.write_gds(str(partial)))
