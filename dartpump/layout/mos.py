from dataclasses import dataclass

from . import rules
from .geometry import Box, LayoutError, cut_array, fit_count, rect, snap



def contact_span(columns):
    """Width of a row of contact columns in one S/D region."""
    return columns * rules.CNT_A + (columns - 1) * rules.CNT_B


def inner_diffusion(columns=1):
    """S/D region between two gates."""
    return 2 * rules.CNT_F + contact_span(columns)


def outer_diffusion(columns=1):
    """S/D region at an end of the Activ."""
    return rules.CNT_C + contact_span(columns) + rules.CNT_F


def active_width(fingers, length, columns=1):
    return 2 * outer_diffusion(columns) + fingers * length + (fingers - 1) * inner_diffusion(columns)


INNER_DIFFUSION = inner_diffusion()
OUTER_DIFFUSION = outer_diffusion()

# smallest contacted finger
MIN_FINGER_WIDTH = rules.CNT_A + 2 * rules.CNT_C

# M1 strip wide enough to land Via1, in one or two columns
STRIP_WIDTH = rules.V1_A + 2 * rules.V1_C
WIDE_STRIP_WIDTH = 2 * rules.V1_A + rules.V1_B + 2 * rules.V1_C

# gate bar below or above the Activ, with its contacts and Metal1
BAR_GAP = 0.30
BAR_HEIGHT = rules.CNT_A + 2 * rules.CNT_D


@dataclass
class Fingers:
    active: Box
    strips: list        # Metal1 over each S/D region, left to right
    gates: list         # GatPoly of each finger over the Activ
    gate_bus: Box       # Metal1 over the gate bar
    poly: Box           # extent of all GatPoly

    @property
    def bbox(self):
        return self.active.union(self.poly).union(self.gate_bus)


def check_size(finger_width, fingers, length):
    if fingers < 1 or int(fingers) != fingers:
        raise LayoutError(f"finger count must be a positive integer, got {fingers}")
    if finger_width < MIN_FINGER_WIDTH - 1e-9:
        raise LayoutError(
            f"finger width {finger_width} um is under the contacted minimum of {MIN_FINGER_WIDTH:.2f} um")
    if length < rules.GAT_A - 1e-9:
        raise LayoutError(f"gate length {length} um is under Gat.a ({rules.GAT_A} um)")
    for value in (finger_width, length):
        if abs(snap(value) - value) > 1e-9:
            raise LayoutError(f"size {value} um is off the {rules.GRID} um grid")


def draw_fingers(cell, kind, x, y, finger_width, fingers, length, gate_side="bottom",
                 strip_width=STRIP_WIDTH, draw_bar=True, columns=1):
    """Multi-finger thin-oxide MOS with its Activ lower left at (x, y).

    Gates are joined by a contacted poly bar on gate_side. The S/D regions get
    columns of contacts under a Metal1 strip each, and no well or tap is drawn here.
    Without draw_bar the fingers only reach the bar, for two rows that share one.
    """
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"unknown device kind {kind}")
    check_size(finger_width, fingers, length)

    outer, inner = outer_diffusion(columns), inner_diffusion(columns)
    pitch = length + inner
    width = active_width(fingers, length, columns)
    active = rect(cell, "Activ", Box(x, y, x + width, y + finger_width))

    # gate fingers and the bar that joins them
    gate_lefts = [x + outer + i * pitch for i in range(fingers)]
    if gate_side == "bottom":
        bar = Box(gate_lefts[0], y - BAR_GAP - BAR_HEIGHT, gate_lefts[-1] + length, y - BAR_GAP)
        poly_span = (bar.y0, y + finger_width + rules.GAT_C)
    elif gate_side == "top":
        top = y + finger_width
        bar = Box(gate_lefts[0], top + BAR_GAP, gate_lefts[-1] + length, top + BAR_GAP + BAR_HEIGHT)
        poly_span = (y - rules.GAT_C, bar.y1)
    else:
        raise LayoutError(f"gate side must be bottom or top, got {gate_side}")

    gates = []
    for left in gate_lefts:
        rect(cell, "GatPoly", Box(left, poly_span[0], left + length, poly_span[1]))
        gates.append(Box(left, y, left + length, y + finger_width))

    # a gate narrower than a contact needs the bar to widen around the end contacts
    overhang = max(0.0, (rules.CNT_A + 2 * rules.CNT_D - length) / 2)
    bar = Box(bar.x0 - overhang, bar.y0, bar.x1 + overhang, bar.y1)
    first = gate_lefts[0] + length / 2 - rules.CNT_A / 2 - rules.M1_C1
    last = gate_lefts[-1] + length / 2 + rules.CNT_A / 2 + rules.M1_C1
    gate_bus = Box(first, bar.y0, last, bar.y1).snapped()
    if draw_bar:
        rect(cell, "GatPoly", bar)
        contact_y = bar.yc - rules.CNT_A / 2
        for left in gate_lefts:
            centre = left + length / 2
            rect(cell, "Cont", Box(centre - rules.CNT_A / 2, contact_y,
                                   centre + rules.CNT_A / 2, contact_y + rules.CNT_A))
        rect(cell, "Metal1", gate_bus)

    # S/D contacts and their Metal1
    span = contact_span(columns)
    starts = [x + rules.CNT_C] + [left + length + rules.CNT_F for left in gate_lefts]
    count = fit_count(finger_width, rules.CNT_A, rules.CNT_B, rules.CNT_C)
    column = Box(0, y + rules.CNT_C, 0, y + finger_width - rules.CNT_C)
    height = count * rules.CNT_A + (count - 1) * rules.CNT_B
    y_start = snap(column.yc - height / 2)
    strips = []
    for start in starts:
        for i in range(columns):
            x0 = start + i * (rules.CNT_A + rules.CNT_B)
            for j in range(count):
                y0 = y_start + j * (rules.CNT_A + rules.CNT_B)
                rect(cell, "Cont", Box(x0, y0, x0 + rules.CNT_A, y0 + rules.CNT_A))
        centre = start + span / 2
        strip = Box(centre - strip_width / 2, y_start - rules.M1_C1,
                    centre + strip_width / 2, y_start + height + rules.M1_C1)
        strips.append(rect(cell, "Metal1", strip))

    if kind == "pmos":
        implant = active.grow(rules.PSD_C, rules.PSD_I).union(bar.grow(rules.PSD_C))
        rect(cell, "pSD", implant)

    poly = Box(bar.x0, poly_span[0], bar.x1, poly_span[1])
    return Fingers(active=active, strips=strips, gates=gates, gate_bus=gate_bus, poly=poly)


def draw_tap(cell, kind, box):
    """Contacted tap strip on an Activ box: ptap to the substrate or ntap to an NWell."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"unknown tap kind {kind}")
    if box.height < MIN_FINGER_WIDTH - 1e-9 or box.width < MIN_FINGER_WIDTH - 1e-9:
        raise LayoutError(f"tap {box} is too small for a contact")
    rect(cell, "Activ", box)
    cut_array(cell, "Cont", box, rules.CNT_A, rules.CNT_B, rules.CNT_C)
    metal = rect(cell, "Metal1", box)
    if kind == "ptap":
        rect(cell, "pSD", box.grow(rules.PSD_C1))
    return metal


@dataclass
class Switch:
    fingers: Fingers
    upper: Box          # Metal2 joining the even S/D regions, counted from the left
    lower: Box          # Metal2 joining the odd S/D regions

    @property
    def bbox(self):
        return self.fingers.bbox.union(self.upper).union(self.lower)


# The metal stacked over each bus is wide, so the buses keep the wide-metal space.
BUS_SPACE = rules.MN_F
SWITCH_COLUMNS = 2


def draw_switch(cell, kind, x, y, finger_width, fingers, length):
    """Switch transistor with its gate bar below and two Metal2 buses over the Activ.

    The even S/D regions join the upper bus and the odd ones the lower bus, so an
    even finger count puts the same terminal at both ends. Each S/D region has two
    contact columns and two Via1 columns, because a single column of each costs
    about as much as the wiring budget of the smallest switch.
    """
    device = draw_fingers(cell, kind, x, y, finger_width, fingers, length, gate_side="bottom",
                          strip_width=WIDE_STRIP_WIDTH, columns=SWITCH_COLUMNS)
    strip_low = min(strip.y0 for strip in device.strips)
    strip_high = max(strip.y1 for strip in device.strips)
    middle = (strip_low + strip_high) / 2
    upper = Box(device.active.x0, middle + BUS_SPACE / 2, device.active.x1, strip_high)
    lower = Box(device.active.x0, strip_low, device.active.x1, middle - BUS_SPACE / 2)
    if upper.height < rules.V1_A + 2 * rules.V1_C1:
        raise LayoutError(f"finger width {finger_width} um leaves no room for two Metal2 buses")
    upper = rect(cell, "Metal2", upper)
    lower = rect(cell, "Metal2", lower)
    for index, strip in enumerate(device.strips):
        bus = upper if index % 2 == 0 else lower
        landing = Box(strip.x0, max(strip.y0, bus.y0), strip.x1, min(strip.y1, bus.y1))
        cut_array(cell, "Via1", landing, rules.V1_A, rules.V1_B, rules.V1_C, rules.V1_C1)
    return Switch(fingers=device, upper=upper, lower=lower)
