import math
from dataclasses import dataclass, field

import gdstk

from ..driver import CLAMPS, EN_INVERTER, REST, REST_INVERTER
from ..netlist import number
from . import rules
from .geometry import Box, LayoutError, cut_array, rect, snap, via_stack
from .mim import TOP_OVERHANG, check_unit, draw_unit
from .mos import STRIP_WIDTH, active_width, check_size, draw_fingers, draw_tap

# DEVICES
# Up to 1 um a device has one finger. Wider ones get an even count, so that the drain on the
# boosted node is an inner region shared by two fingers.
LENGTH = rules.GAT_A
SINGLE_FINGER_MAX = 1.0
FINGER_MAX = 2.0


@dataclass(frozen=True)
class Device:
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float

    @property
    def fingers(self):
        if self.width <= SINGLE_FINGER_MAX + 1e-9:
            return 1
        return 2 * math.ceil(self.width / (2 * FINGER_MAX) - 1e-9)

    @property
    def finger_width(self):
        finger = self.width / self.fingers
        if abs(snap(finger) - finger) > 1e-9:
            raise LayoutError(f"width {self.width} um does not split into {self.fingers} fingers on the "
                              f"{rules.GRID} um grid")
        check_size(snap(finger), self.fingers, LENGTH)
        return snap(finger)


def devices():
    n, p = "nmos", "pmos"
    return {
        "Xclt": Device(n, "G_TOP", "G_TOPB", "VOUT", "VSS", CLAMPS["top"]),
        "Xcltb": Device(n, "G_TOPB", "G_TOP", "VOUT", "VSS", CLAMPS["topb"]),
        "Xclb": Device(p, "G_BOT", "G_BOTB", "VOUT", "VOUT", CLAMPS["bot"]),
        "Xclbb": Device(p, "G_BOTB", "G_BOT", "VOUT", "VOUT", CLAMPS["botb"]),
        "Xr1": Device(n, "G_TOP", "RESTN", "VOUT", "VSS", REST["top"]),
        "Xr2": Device(n, "G_TOPB", "RESTN", "VOUT", "VSS", REST["topb"]),
        "Xr3": Device(p, "G_BOT", "RESTP", "VOUT", "VOUT", REST["bot"]),
        "Xr4": Device(p, "G_BOTB", "RESTP", "VOUT", "VOUT", REST["botb"]),
        "Xrn_p": Device(p, "RESTN", "EN", "VDD", "VDD", REST_INVERTER[1]),
        "Xrn_n": Device(n, "RESTN", "EN", "VOUT", "VSS", REST_INVERTER[0]),
        "Xrp_p": Device(p, "RESTP", "ENB", "VOUT", "VOUT", REST_INVERTER[1]),
        "Xrp_n": Device(n, "RESTP", "ENB", "VSS", "VSS", REST_INVERTER[0]),
        "Xien_p": Device(p, "ENB", "EN", "VDD", "VDD", EN_INVERTER[1]),
        "Xien_n": Device(n, "ENB", "EN", "VSS", "VSS", EN_INVERTER[0]),
    }


# instance, side in plan.coupling, top plate, bottom plate; drawn left to right
CAPACITORS = (
    ("Xcct", "top", "G_TOP", "TOPD"),
    ("Xcctb", "topb", "G_TOPB", "TOPDB"),
    ("Xccb", "bot", "G_BOT", "BOTD"),
    ("Xccbb", "botb", "G_BOTB", "BOTDB"),
)


def boost_netlist(plan):
    lines = []
    for name, side, top, bottom in CAPACITORS:
        value = number(coupling_side(plan, side))
        lines.append(f"{name} {top} {bottom} cap_cmim w={value}u l={value}u")
    for name, device in devices().items():
        model = f"sg13_lv_{device.kind}"
        lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {model} "
                     f"w={number(device.width)}u l={number(LENGTH)}u ng={device.fingers}")
    return "\n".join(lines) + "\n"


def coupling_side(plan, name):
    try:
        side = plan.coupling[name]
    except KeyError:
        raise LayoutError(f"the driver plan has no coupling capacitor {name}") from None
    if not isinstance(side, (int, float)) or not math.isfinite(side):
        raise LayoutError(f"coupling capacitor {name}: side must be a finite number, got {side!r}")
    check_unit(side)
    return side


# ROWS
# An item is a device, a ptap (VSS) or an ntap with the net of the NWell it sits in, or a stack
# that takes a top plate down from TopMetal1 to the Metal2 track of its net. The clamp pair sits
# between the two stacks, because a femtofarad on the complement costs more swing than on the
# main node.
ROWS = (
    (("ntap", "VDD"), ("Xrn_p", "VDD"), ("Xien_p", "VDD"), ("Xrn_n", None), ("Xien_n", None), ("ptap", None),
     ("stack", "G_TOP"),
     ("Xr1", None), ("Xclt", None), ("Xcltb", None), ("Xr2", None), ("stack", "G_TOPB")),
    (("ptap", None), ("Xrp_n", None), ("ntap", "VOUT"), ("Xrp_p", "VOUT"), ("stack", "G_BOT"),
     ("Xr3", "VOUT"), ("Xclb", "VOUT"), ("Xclbb", "VOUT"), ("Xr4", "VOUT"), ("stack", "G_BOTB")),
)

# Metal2 tracks of each row, nearest the devices first. The static rest net keeps a boosted node's
# track apart from its complement's.
TRACKS = (("G_TOP", "RESTN", "G_TOPB"), ("G_BOT", "RESTP", "G_BOTB"))

# Metal3 straps to the left edge, nearest the tracks first, with their heights. A supply strap
# runs between EN and ENB, because side by side they coupled a third of the EN edge onto ENB.
STRAPS = (("VOUT", 2.0), ("EN", 1.0), ("VSS", 2.0), ("ENB", 1.0), ("VDD", 2.0))

# Drive lines to the left edge, nearest the capacitors first. No line lies beside the line that
# switches the other way at the same edge, because such a pair draws twice its coupling's charge.
LINES = ("TOPD", "BOTD", "TOPDB", "BOTDB")

DROP = STRIP_WIDTH          # Metal1 from every terminal down to its track or strap
RISER_GAP = 0.25            # Activ to the gate riser on its left
ITEM_GAP = 1.0              # Activ to Activ in a row, with a riser between
WELL_GAP = 2.0              # Activ to Activ across an NWell edge
WELL_MARGIN = 0.6           # NWell past the Activ inside
TAP_WIDTH = rules.CNT_A + 2 * rules.CNT_C
TAP_HEIGHT = 1.0
STACK_WIDTH = 1.7           # one TopVia1 across, over TM1.a
STACK_HEIGHT = 2.1          # two TopVia1 along
STACK_GAP = 1.5             # stack to the Activ beside it
ROW_GAP = 2.0               # between the two rows
PAD_WIDTH = 1.0             # Metal3 from a stack up to the top edge
TRACK_HEIGHT = 0.8          # two Via1 along a drop
TRACK_SPACE = 0.3
TRACK_END = 0.1
DEVICE_CLEARANCE = 0.4      # Activ to the nearest track

# PLATES AND LINES
PLATE_MARGIN = 1.0          # left edge to the first plate
PLATE_GAP = 1.0             # Metal5 to Metal5 between capacitors
TAB_WIDTH = 1.2             # Metal5 from a bottom plate down to its drive line
LINE_HEIGHT = 0.7
LINE_SPACE = 1.2
LINE_CLEARANCE = 1.0        # top drive line to the lowest plate
STRAP_SPACE = 0.6
STRAP_CLEARANCE = 1.0       # plate tops to the lowest strap, and top strap to the tracks
STRAP_END = 0.5


@dataclass
class Boost:
    bbox: Box
    ports: dict = field(default_factory=dict)     # Metal3 of each port of the block


@dataclass
class Placed:
    name: str
    well: str               # or the net of a stack
    x: float
    width: float


def item_width(name):
    if name == "stack":
        return STACK_WIDTH
    if name in ("ptap", "ntap"):
        return TAP_WIDTH
    device = devices()[name]
    return active_width(device.fingers, LENGTH)


def place_row(items, x):
    """Left edge of each item, from x; returns the items and the right end of the last."""
    placed = []
    for name, well in items:
        if placed:
            if "stack" in (name, placed[-1].name):
                x += STACK_GAP
            else:
                x += WELL_GAP if well != placed[-1].well else ITEM_GAP
        width = item_width(name)
        placed.append(Placed(name, well, snap(x), width))
        x += width
    return placed, snap(x)


def row_width(items):
    return place_row(items, 0.0)[1]


class Router:
    """Drops from terminals to Metal2 tracks or Metal3 straps, and the extent each track and strap needs."""

    def __init__(self, cell, tracks, straps):
        self.cell = cell
        self.tracks = tracks        # net: (y0, y1)
        self.straps = straps
        self.reach = {}             # net: (x0, x1) of the landings

    def bottom(self, net):
        if net in self.tracks:
            return self.tracks[net][0]
        if net in self.straps:
            return self.straps[net][0]
        raise LayoutError(f"net {net} has no track or strap in the boosted-gate block")

    def drop(self, x0, x1, y1, net):
        """Metal1 from y1 down to the net's track or strap, with two vias at least."""
        cell = self.cell
        rect(cell, "Metal1", Box(x0, self.bottom(net), x1, y1))
        if net in self.tracks:
            y0, y1 = self.tracks[net]
            cut_array(cell, "Via1", Box(x0, y0, x1, y1), rules.V1_A, rules.V1_B, rules.V1_C, rules.V1_C1)
        else:
            y0, y1 = self.straps[net]
            landing = rect(cell, "Metal2", Box(x0, y0, x1, y1))
            cut_array(cell, "Via1", landing, rules.V1_A, rules.V1_B, rules.V1_C, rules.V1_C1)
            cut_array(cell, "Via2", landing, rules.VN_A, rules.VN_B, rules.VN_C, rules.VN_C1)
        low, high = self.reach.get(net, (x0, x1))
        self.reach[net] = (min(low, x0), max(high, x1))


def draw_row(cell, router, items, x, active_bottom):
    """One row of devices, taps and stacks from x; returns the stacks' boxes by net.

    A stack stands on the track of its net and reaches up into the row, so that the tracks
    below its own pass under it.
    """
    stacks, wells = {}, {}
    for item in place_row(items, x)[0]:
        if item.name == "stack":
            y0 = router.tracks[item.well][0]
            stacks[item.well] = Box(item.x, y0, item.x + STACK_WIDTH, snap(y0 + STACK_HEIGHT))
            continue
        if item.name in ("ptap", "ntap"):
            tap = Box(item.x, active_bottom, item.x + item.width, active_bottom + TAP_HEIGHT)
            draw_tap(cell, item.name, tap)
            router.drop(tap.xc - DROP / 2, tap.xc + DROP / 2, tap.y1, item.well or "VSS")
            area = tap
        else:
            device = devices()[item.name]
            finger = device.finger_width
            drawn = draw_fingers(cell, device.kind, item.x, active_bottom, finger, device.fingers, LENGTH,
                                 gate_side="top")
            for index, strip in enumerate(drawn.strips):
                net = device.drain if index % 2 else device.source
                router.drop(strip.x0, strip.x1, strip.y1, net)

            # gate riser left of the Activ
            bus = drawn.gate_bus
            riser_x1 = drawn.active.x0 - RISER_GAP
            rect(cell, "Metal1", Box(riser_x1 - DROP, bus.y0, bus.x1, bus.y1))
            router.drop(riser_x1 - DROP, riser_x1, bus.y1, device.gate)
            area = drawn.active.union(drawn.gate_bus)
        if item.well:
            wells[item.well] = wells[item.well].union(area) if item.well in wells else area

    for well in wells.values():
        rect(cell, "NWell", well.grow(WELL_MARGIN))
    return stacks


def draw_capacitor(cell, x, top, side):
    """A cap_cmim with its Metal5 plate's upper left corner at (x, top); returns MIM, plate and top plate."""
    unit = draw_unit(cell, x + rules.MIM_C, top - rules.MIM_C - side, side)
    plate = rect(cell, "Metal5", unit.grow(rules.MIM_C))
    upper = rect(cell, "TopMetal1", unit.grow(TOP_OVERHANG))
    return unit, plate, upper


def draw_block(cell, plan):
    sides = {name: coupling_side(plan, name) for _, name, _, _ in CAPACITORS}
    ports = {}

    # DRIVE LINES, THEN PLATES ALIGNED AT THEIR TOPS
    line_y = {}
    for index, net in enumerate(reversed(LINES)):
        line_y[net] = snap(index * (LINE_HEIGHT + LINE_SPACE))
    lowest = line_y[LINES[0]] + LINE_HEIGHT + LINE_CLEARANCE
    plate_top = snap(lowest + max(sides.values()) + 2 * rules.MIM_C)

    caps = {}
    x = PLATE_MARGIN
    for name, side_name, top_net, bottom_net in CAPACITORS:
        unit, plate, upper = draw_capacitor(cell, x, plate_top, sides[side_name])
        caps[top_net] = (unit, plate, upper)
        tab = Box(unit.x0, line_y[bottom_net], unit.x0 + TAB_WIDTH, plate.y0 + rules.MIM_C / 2)
        rect(cell, "Metal5", tab)
        line = rect(cell, "Metal3", Box(0.0, line_y[bottom_net], tab.x1, line_y[bottom_net] + LINE_HEIGHT))
        via_stack(cell, Box(tab.x0, line.y0, tab.x1, line.y1), "Metal3", "Metal5")
        ports[bottom_net] = line
        x = plate.x1 + PLATE_GAP

    # STRAPS, TRACKS AND THE DEVICE ROW
    straps = {}
    y = plate_top + STRAP_CLEARANCE
    for net, height in reversed(STRAPS):
        straps[net] = (y, snap(y + height))
        y = snap(y + height + STRAP_SPACE)
    band = snap(y - STRAP_SPACE + STRAP_CLEARANCE)
    tracks = {}
    for names in TRACKS:
        y = band
        for net in reversed(names):
            tracks[net] = (y, snap(y + TRACK_HEIGHT))
            y = snap(y + TRACK_HEIGHT + TRACK_SPACE)
    active_bottom = snap(y - TRACK_SPACE + DEVICE_CLEARANCE)

    router = Router(cell, tracks, straps)

    # each row ends in the stack over its complement capacitor
    stacks, spans = {}, []
    for items in ROWS:
        _, _, upper = caps[items[-1][1]]
        x1 = snap(upper.xc + STACK_WIDTH / 2)
        x0 = snap(x1 - row_width(items))
        stacks.update(draw_row(cell, router, items, x0, active_bottom))
        spans.append((x0, x1))
    for net, stack in stacks.items():
        upper = caps[net][2]
        if stack.x0 < upper.x0 or stack.x1 > upper.x1:
            raise LayoutError(f"the {net} stack at x {stack.x0:g} um is not over its capacitor")
    spans.sort()
    for (_, end), (start, _) in zip(spans, spans[1:]):
        if start - end < ROW_GAP:
            raise LayoutError("the two device rows overlap; the capacitors are too small for them")

    # stacks from Metal2 to TopMetal1, each joined to the top plate below it
    for net, stack in stacks.items():
        via_stack(cell, stack, "Metal2", "TopMetal1")
        rect(cell, "TopMetal1", Box(stack.x0, caps[net][2].y1 - rules.TM1_A, stack.x1, stack.y1))

    # tracks, into the stack of their net and clear of the others
    for net, (y0, y1) in tracks.items():
        if net not in router.reach:
            raise LayoutError(f"track {net} has no terminal on it")
        low, high = router.reach[net]
        box = Box(low - TRACK_END, y0, high + TRACK_END, y1)
        if net in stacks:
            box = box.union(Box(stacks[net].x0, y0, stacks[net].x1, y1))
        for other, stack in stacks.items():
            apart = max(stack.x0 - box.x1, box.x0 - stack.x1, stack.y0 - box.y1, box.y0 - stack.y1)
            if other != net and apart < rules.MN_E - 1e-9:
                raise LayoutError(f"track {net} runs into the {other} stack")
        rect(cell, "Metal2", box)

    for net, (y0, y1) in straps.items():
        if net not in router.reach:
            raise LayoutError(f"strap {net} has no terminal on it")
        ports[net] = rect(cell, "Metal3", Box(0.0, y0, router.reach[net][1] + STRAP_END, y1))

    # G_TOP AND G_BOT UP TO THE TOP EDGE
    top = cell.bounding_box()[1][1]
    for net in ("G_TOP", "G_BOT"):
        stack = stacks[net]
        pad = Box(stack.xc - PAD_WIDTH / 2, stack.yc, stack.xc + PAD_WIDTH / 2, top)
        ports[net] = rect(cell, "Metal3", pad)
    return ports


def draw_boost(cell, x, y, plan):
    """The boosted-gate block with its lower left corner at (x, y)."""
    scratch = gdstk.Cell("boost")
    ports = draw_block(scratch, plan)
    (x0, y0), (x1, y1) = scratch.bounding_box()
    if abs(x0) > 1e-9 or abs(y0) > 1e-9:
        raise LayoutError(f"the boosted-gate block starts at ({x0:g}, {y0:g}), not at its corner")
    x, y = snap(x), snap(y)
    for polygon in scratch.polygons:
        polygon.translate(x, y)
        cell.add(polygon)
    moved = {net: Box(box.x0 + x, box.y0 + y, box.x1 + x, box.y1 + y).snapped() for net, box in ports.items()}
    return Boost(bbox=Box(x, y, snap(x + x1), snap(y + y1)), ports=moved)
