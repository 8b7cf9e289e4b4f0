import math
from dataclasses import dataclass, field

import gdstk

from .. import DartpumpError
from ..kit import mim_capacitance, mim_density
from ..sizes import SWITCHES, switch_width
from . import rules
from .geometry import Box, LayoutError, pin, rect, snap, snap_down, via_stack, label
from .mim import array_size, check_unit, draw_array
from .mos import (INNER_DIFFUSION, OUTER_DIFFUSION, check_size, draw_fingers,
                  draw_switch, draw_tap)

# SWITCHES
# A finger under 1 um has no room for a Via1 on each of its two Metal2 buses.
SWITCH_FINGER_MIN = 1.0
SWITCH_FINGER_MAX = 5.0
SWITCH_KIND = {"SW_IN": "pmos", "SW_TOP": "nmos", "SW_BOT": "pmos", "SW_GND": "nmos"}
GATE_PIN = {"SW_IN": "G_IN", "SW_TOP": "G_TOP", "SW_BOT": "G_BOT", "SW_GND": "G_GND"}

# OUTPUT CAPACITOR
# Spines alternate VSS and VOUT from the left edge, so the middle one is VOUT.
SPINES = 7
SPINE_WIDTH = 4.0
SPINE_CLEARANCE = 1.0
SPINE_GAP = rules.M1_F
CAP_FINGER_TARGET = 10.0
TAP_HEIGHT = rules.CNT_A + 2 * rules.CNT_C
TAP_TO_ACTIVE = rules.PSD_C1 + rules.PSD_J + 0.01
BAR_ZONE = 0.9
BOTTOM_BAR = 1.0
TOP_BAR = 1.0

# The ratio check of the output capacitor takes the lowest density of the device table at
# this output voltage, the specification's minimum.
OUTPUT_FLOOR = 0.50

# STRIP BELOW THE ARRAY
STRAP_WIDTH = 2.0
GATE_STUB_WIDTH = 0.5
GATE_STUB_REACH = 1.4
DEVICE_SPACE = 3.0
RAIL_Y = 2.0
RAIL_HEIGHT = 1.0
VOUT_BAR_Y = 5.0
VOUT_BAR_HEIGHT = 2.0
DEVICE_Y = 10.0
ARRAY_CLEARANCE = 4.0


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
    segments: list          # (x0, x1, VOUT spine on the right) of each finger field
    spines: list            # x0 of each spine
    fingers: list           # fingers in each segment's rows
    rows: int
    finger_width: float
    length: float
    period: float
    first_tap: float        # y of the lowest tap over the plate's lower edge
    density: float = 0.0    # F/um2, set by plan()

    @property
    def gate_area(self):
        return sum(self.fingers) * self.rows * self.finger_width * self.length

    @property
    def total_fingers(self):
        return sum(self.fingers) * self.rows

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


def spine_positions(width):
    """x0 of each Metal1 spine of the output capacitor under an array of this width."""
    field_width = (width - SPINES * SPINE_WIDTH) / (SPINES - 1)
    return [snap(i * (field_width + SPINE_WIDTH)) for i in range(SPINES)]


def plan_output(width, height, length):
    """Rows and fingers of the MOS capacitor under a plate of width by height um."""
    check_size(CAP_FINGER_TARGET, 1, length)
    pitch = length + INNER_DIFFUSION
    spines = spine_positions(width)
    segments, fingers = [], []
    for i in range(SPINES - 1):
        x0 = spines[i] + SPINE_WIDTH + SPINE_CLEARANCE
        x1 = spines[i + 1] - SPINE_CLEARANCE
        count = math.floor((x1 - x0 - 2 * OUTER_DIFFUSION + INNER_DIFFUSION) / pitch + 1e-9)
        if count < 1:
            raise LayoutError(f"no MOS capacitor finger of {length} um fits between the spines")
        segments.append((snap(x0), snap(x1), i % 2 == 0))
        fingers.append(count)

    # two mirrored rows share a gate bar, and each tap serves the rows beside it
    first_tap = BOTTOM_BAR - TAP_HEIGHT
    room = height - first_tap - TAP_HEIGHT - SPINE_GAP - TOP_BAR
    overhead = 2 * TAP_TO_ACTIVE + BAR_ZONE + TAP_HEIGHT
    pairs = math.floor(room / (2 * CAP_FINGER_TARGET + overhead))
    if pairs < 1:
        raise LayoutError("the flying capacitor array is too low for the MOS capacitor rows")
    finger_width = snap_down((room / pairs - overhead) / 2)
    period = 2 * finger_width + overhead
    return CapPlan(segments=segments, spines=spines, fingers=fingers, rows=2 * pairs,
                   finger_width=finger_width, length=length, period=snap(period),
                   first_tap=first_tap)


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
    result.output.density = min(devices.output_cap_density(corner, OUTPUT_FLOOR) for corner in devices.corners)
    ratio = result.output.capacitance / result.flying_capacitance
    if ratio < result.ratio_min:
        raise DartpumpError(
            f"the MOS capacitor under the array gives {ratio:.2f} times the flying capacitance, "
            f"under the required {result.ratio_min}")
    return result


# DRAWING

def draw_output(cell, plan_, plate):
    cap = plan_.output
    centre = cap.spines[SPINES // 2]
    vout_spines = [x for i, x in enumerate(cap.spines) if i % 2 == 1]
    vss_spines = [x for i, x in enumerate(cap.spines) if i % 2 == 0]
    y0 = plate.y0
    top_bar = Box(plate.x0, plate.y1 - TOP_BAR, plate.x1, plate.y1)
    rect(cell, "Metal1", top_bar)

    # bottom bar, split round the middle VOUT spine
    taps = [y0 + cap.first_tap + k * cap.period for k in range(cap.rows // 2 + 1)]
    bottom = taps[0] + TAP_HEIGHT
    rect(cell, "Metal1", Box(plate.x0, y0, centre - SPINE_GAP, bottom))
    rect(cell, "Metal1", Box(centre + SPINE_WIDTH + SPINE_GAP, y0, plate.x1, bottom))

    # spines
    last_tap_top = taps[-1] + TAP_HEIGHT
    for x in vss_spines:
        rect(cell, "Metal1", Box(x, y0, x + SPINE_WIDTH, last_tap_top))
    for x in vout_spines:
        start = y0 if x == centre else bottom + SPINE_GAP
        rect(cell, "Metal1", Box(x, start, x + SPINE_WIDTH, plate.y1))

    # rows
    for (x0, x1, vout_right), fingers in zip(cap.segments, cap.fingers):
        used = 2 * OUTER_DIFFUSION + fingers * cap.length + (fingers - 1) * INNER_DIFFUSION
        xa = snap_down((x0 + x1 - used) / 2)
        vout_edge = x1 + SPINE_CLEARANCE if vout_right else x0 - SPINE_CLEARANCE
        vss_edge = x0 - SPINE_CLEARANCE if vout_right else x1 + SPINE_CLEARANCE
        for tap in taps:
            draw_tap(cell, "ptap", Box(xa, tap, xa + used, tap + TAP_HEIGHT))
            rect(cell, "Metal1", Box(min(vss_edge, xa), tap, max(vss_edge, xa + used), tap + TAP_HEIGHT))
        for pair in range(cap.rows // 2):
            tap = taps[pair]
            lower_y = tap + TAP_HEIGHT + TAP_TO_ACTIVE
            lower = draw_fingers(cell, "nmos", xa, lower_y, cap.finger_width, fingers, cap.length,
                                 gate_side="top", strip_width=rules.CNT_A)
            upper_y = lower.active.y1 + BAR_ZONE
            upper = draw_fingers(cell, "nmos", xa, upper_y, cap.finger_width, fingers, cap.length,
                                 gate_side="bottom", strip_width=rules.CNT_A, draw_bar=False)
            for strip in lower.strips:
                rect(cell, "Metal1", Box(strip.x0, tap, strip.x1, strip.y1))
            next_tap = taps[pair + 1]
            for strip in upper.strips:
                rect(cell, "Metal1", Box(strip.x0, strip.y0, strip.x1, next_tap + TAP_HEIGHT))
            bus = lower.gate_bus
            rect(cell, "Metal1", Box(min(vout_edge, bus.x0), bus.y0, max(vout_edge, bus.x1), bus.y1))
    return centre


def span(switch):
    return 2 * OUTER_DIFFUSION + switch.fingers * switch.length + (switch.fingers - 1) * INNER_DIFFUSION


def place_switches(switches, centre, width):
    """Left edge of each switch's Activ, out from the middle VOUT spine at centre."""
    stub_room = GATE_STUB_REACH + GATE_STUB_WIDTH
    x = {}
    x["SW_TOP"] = snap(centre - DEVICE_SPACE - span(switches["SW_TOP"]))
    x["SW_IN"] = snap(x["SW_TOP"] - stub_room - DEVICE_SPACE - span(switches["SW_IN"]))
    x["SW_BOT"] = snap(centre + SPINE_WIDTH + DEVICE_SPACE + stub_room)
    x["SW_GND"] = snap(x["SW_BOT"] + span(switches["SW_BOT"]) + DEVICE_SPACE + stub_room)
    if x["SW_IN"] - stub_room < SPINE_WIDTH + DEVICE_SPACE:
        raise LayoutError("the switches are wider than the flying capacitor array")
    if x["SW_GND"] + span(switches["SW_GND"]) > width - SPINE_WIDTH - DEVICE_SPACE:
        raise LayoutError("the switches are wider than the flying capacitor array")
    return x


def device_top(switches):
    return DEVICE_Y + max(s.finger_width for s in switches.values())


def footprint(units, side, switches):
    """Width and height in um of the power stage cell."""
    width, height = array_size(units, side)
    return width, snap(device_top(switches) + ARRAY_CLEARANCE) + height


def middle_spine(width):
    return spine_positions(width)[SPINES // 2]


def draw(plan_, name="power_stage"):
    cell = gdstk.Cell(name)
    width, _ = array_size(plan_.units, plan_.unit_side)
    switches = plan_.switches
    top = device_top(switches)
    plate_y = snap(top + ARRAY_CLEARANCE)

    # FLYING CAPACITOR AND OUTPUT CAPACITOR
    array = draw_array(cell, 0.0, plate_y, plan_.units, plan_.unit_side)
    centre = draw_output(cell, plan_, array.plate)
    middle = centre + SPINE_WIDTH / 2

    # SWITCHES, PLACED OUT FROM THE MIDDLE VOUT SPINE
    x = place_switches(switches, centre, width)
    devices = {}
    for name, s in switches.items():
        devices[name] = draw_switch(cell, s.kind, x[name], DEVICE_Y, s.finger_width, s.fingers, s.length)

    # gate stubs down to the pins
    for name, device in devices.items():
        bus = device.fingers.gate_bus
        stub = Box(bus.x0 - GATE_STUB_REACH - GATE_STUB_WIDTH, bus.y0,
                   bus.x0 - GATE_STUB_REACH, bus.y1)
        rect(cell, "Metal1", Box(stub.x0, bus.y0, bus.x1, bus.y1))
        via_stack(cell, stub, "Metal1", "Metal2")
        rect(cell, "Metal2", Box(stub.x0, 0.0, stub.x1, bus.y1))
        pin(cell, "Metal2", Box(stub.x0, 0.0, stub.x1, 1.0), GATE_PIN[name])

    # wells and well taps of the PMOS switches
    tap_y = DEVICE_Y - 1.5
    well_taps = {}
    for name in ("SW_IN", "SW_BOT"):
        active = devices[name].fingers.active
        tap = Box(active.x0, tap_y, active.x1, tap_y + TAP_HEIGHT)
        draw_tap(cell, "ntap", tap)
        well_taps[name] = tap
        well = active.grow(rules.NW_C + 0.2).union(tap.grow(rules.NW_E + 0.06))
        well = well.union(Box(well.x0, well.y0, well.x1, devices[name].fingers.poly.y1 + 0.2))
        rect(cell, "NWell", well)

    # substrate rail with VSS on Metal1 and Metal3
    plate = array.plate
    rail = Box(plate.x0, RAIL_Y, plate.x1, RAIL_Y + RAIL_HEIGHT)
    draw_tap(cell, "ptap", Box(rail.x0 + 0.5, rail.yc - TAP_HEIGHT / 2, rail.x1 - 0.5,
                               rail.yc + TAP_HEIGHT / 2))
    rect(cell, "Metal1", rail)
    rect(cell, "Metal3", rail)
    for x0 in (plate.x0, plate.x1 - SPINE_WIDTH):
        via_stack(cell, Box(x0, rail.y0, x0 + SPINE_WIDTH, rail.y1), "Metal1", "Metal3")
        rect(cell, "Metal1", Box(x0, rail.y0, x0 + SPINE_WIDTH, plate.y0))
    pin(cell, "Metal3", Box(plate.x1 - SPINE_WIDTH, rail.y0, plate.x1, rail.y1), "VSS")

    # lower buses: VIN, VOUT and VSS
    def strap(name, top_metal, bottom_y):
        device = devices[name]
        via_stack(cell, device.lower, "Metal2", top_metal)
        xc = device.lower.xc
        box = Box(xc - STRAP_WIDTH / 2, bottom_y, xc + STRAP_WIDTH / 2, device.lower.y1)
        rect(cell, top_metal, box)
        return box

    vin = strap("SW_IN", "Metal4", 0.0)
    pin(cell, "Metal4", Box(vin.x0, 0.0, vin.x1, 1.0), "VIN")
    top_strap = strap("SW_TOP", "Metal4", VOUT_BAR_Y)
    bot_strap = strap("SW_BOT", "Metal4", VOUT_BAR_Y)
    strap("SW_GND", "Metal3", RAIL_Y)
    for name, box in (("SW_IN", vin), ("SW_BOT", bot_strap)):
        tap = well_taps[name]
        via_stack(cell, Box(box.x0, tap.y0, box.x1, tap.y1), "Metal1", "Metal4")

    # VOUT bar, middle spine landing and pin
    bar = Box(top_strap.x0, VOUT_BAR_Y, bot_strap.x1, VOUT_BAR_Y + VOUT_BAR_HEIGHT)
    rect(cell, "Metal4", bar)
    landing = Box(centre, VOUT_BAR_Y, centre + SPINE_WIDTH, VOUT_BAR_Y + VOUT_BAR_HEIGHT)
    rect(cell, "Metal1", Box(centre, VOUT_BAR_Y, centre + SPINE_WIDTH, plate.y0))
    via_stack(cell, landing, "Metal1", "Metal4")
    vout = Box(middle - STRAP_WIDTH / 2, 0.0, middle + STRAP_WIDTH / 2, VOUT_BAR_Y)
    rect(cell, "Metal4", vout)
    pin(cell, "Metal4", Box(vout.x0, 0.0, vout.x1, 1.0), "VOUT")

    # CT: upper buses up to a Metal5 island and TopMetal1 down from the array
    for name in SWITCHES:
        via_stack(cell, devices[name].upper, "Metal2", "Metal5")
    left = devices["SW_IN"].upper.union(devices["SW_TOP"].upper)
    island = Box(left.x0, left.y0, left.x1, plate.y0 - rules.MN_F)
    rect(cell, "Metal5", island)
    field = Box(island.x0, top + 0.2, island.x1, island.y1)
    via_stack(cell, field, "Metal5", "TopMetal1")
    rect(cell, "TopMetal1", Box(field.x0, field.y0, field.x1, array.top.y0))
    label(cell, "TopMetal1", field.xc, field.yc, "CT")

    # CB: the plate comes down over the other two
    right = devices["SW_BOT"].upper.union(devices["SW_GND"].upper)
    rect(cell, "Metal5", Box(right.x0, right.y0, right.x1, plate.y0))
    label(cell, "Metal5", right.xc, (right.y1 + plate.y0) / 2, "CB")
    return cell


def write(plan_, path):
    """Draw the power stage and write its GDS; nothing is written if drawing fails."""
    cell = draw(plan_)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    library.write_gds(str(partial))
    partial.replace(path)
