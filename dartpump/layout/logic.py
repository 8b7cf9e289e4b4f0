import math
from dataclasses import dataclass, field

from . import rules
from .geometry import Box, LayoutError, cut_array, rect, snap, via_stack
from .mos import BAR_GAP, BAR_HEIGHT, active_width, draw_fingers, draw_tap

# ROW OF GATES
# The NMOS hang down from one gate-bus line and the PMOS stand up from another, so that every
# input lands at the same heights. Drains join on Metal2 buses below the NMOS and above the
# PMOS, and sources run on Metal1 to the rails.
NMOS_FINGER = 2.0           # widest NMOS finger
PMOS_FINGER = 4.0           # widest PMOS finger
RAIL = 0.6                  # Metal1 rail over its tap
TAP = rules.CNT_A + 2 * rules.CNT_C
BUS = 0.4                   # Metal2 drain bus
LANDING = rules.V1_A + 2 * rules.V1_C1
GATE_SPACE = 0.8            # Activ to Activ between gates of a row
CONNECTOR = 0.3             # Metal1 input connector
MIN_STRIP = 0.45            # a Metal1 strip of 0.21 um of at least the area of rule M1.d

# heights over the row's lower edge
N_BUS = RAIL + 0.3
N_TOP = N_BUS + BUS + 0.5 + NMOS_FINGER
N_GATE = N_TOP + BAR_GAP    # lower edge of the NMOS gate bar
CHANNEL = 1.4               # between the two gate bars, for the input connectors and Metal2 jumps
P_GATE = N_GATE + BAR_HEIGHT + CHANNEL
P_BOTTOM = P_GATE + BAR_HEIGHT + BAR_GAP
P_BUS = P_BOTTOM + PMOS_FINGER + 0.5
HEIGHT = P_BUS + BUS + 0.3 + RAIL
MIDDLE = (N_GATE + BAR_HEIGHT + P_GATE) / 2


@dataclass
class Gate:
    """A drawn gate: its input connectors on Metal1 and its output strap on Metal2."""
    inputs: list
    output: Box
    x0: float
    x1: float


@dataclass
class Row:
    x0: float
    y0: float
    x1: float = 0.0
    gates: list = field(default_factory=list)

    @property
    def vss(self):
        return Box(self.x0, self.y0, self.x1, self.y0 + RAIL)

    @property
    def vdd(self):
        return Box(self.x0, self.y0 + HEIGHT - RAIL, self.x1, self.y0 + HEIGHT)


def fingers_of(width, widest):
    count = max(1, math.ceil(width / widest - 1e-9))
    finger = snap(width / count)
    return count, finger


def drain_bus(cell, device, bus_y0, bus_y1, drains, sources, rail_y0, rail_y1):
    """Drains down or up to a Metal2 bus, sources on to the rail."""
    for index, strip in enumerate(device.strips):
        if index in drains:
            reach = Box(strip.x0, min(strip.y0, bus_y0), strip.x1, max(strip.y1, bus_y1))
            rect(cell, "Metal1", reach)
            landing = Box(strip.x0, bus_y0, strip.x1, bus_y1)
            cut_array(cell, "Via1", landing, rules.V1_A, rules.V1_B, rules.V1_C, rules.V1_C1)
        elif index in sources:
            rect(cell, "Metal1", Box(strip.x0, min(strip.y0, rail_y0), strip.x1, max(strip.y1, rail_y1)))


def inverter_fingers(wn, wp):
    """Finger count and the NMOS and PMOS finger widths of an inverter, the same count in both."""
    count = max(fingers_of(wn, NMOS_FINGER)[0], fingers_of(wp, PMOS_FINGER)[0])
    return count, snap(wn / count), snap(wp / count)


def draw_inverter(cell, row, x, wn, wp, length=rules.GAT_A):
    """An inverter of any width, its fingers of the same count in both halves."""
    count, fn, fp = inverter_fingers(wn, wp)
    y = row.y0
    nmos = draw_fingers(cell, "nmos", x, y + N_TOP - fn, fn, count, length, gate_side="top")
    pmos = draw_fingers(cell, "pmos", x, y + P_BOTTOM, fp, count, length, gate_side="bottom")
    # even S/D regions are sources, counted from the left
    regions = range(count + 1)
    sources = {i for i in regions if i % 2 == 0}
    drains = set(regions) - sources
    drain_bus(cell, nmos, y + N_BUS, y + N_BUS + BUS, drains, sources, y, y + RAIL)
    drain_bus(cell, pmos, y + P_BUS, y + P_BUS + BUS, drains, sources, y + HEIGHT - RAIL, y + HEIGHT)
    return finish(cell, row, x, [nmos, pmos], [nmos.gates[0]])


def draw_nand2(cell, row, x, wn, wp, length=rules.GAT_A):
    """Two NMOS in series and two PMOS in parallel, one finger each, inputs A (left) and B."""
    y = row.y0
    nmos = draw_fingers(cell, "nmos", x, y + N_TOP - wn, wn, 2, length, gate_side="top", draw_bar=False)
    pmos = draw_fingers(cell, "pmos", x, y + P_BOTTOM, wp, 2, length, gate_side="bottom", draw_bar=False)
    for device, bar_y in ((nmos, y + N_GATE), (pmos, y + P_GATE)):
        for gate in device.gates:
            bar = Box(gate.x0, bar_y, gate.x1, bar_y + BAR_HEIGHT)
            pad = bar.grow(max(0.0, (rules.CNT_A + 2 * rules.CNT_D - gate.width) / 2), 0.0)
            rect(cell, "GatPoly", pad)
            contact = Box(pad.xc - rules.CNT_A / 2, pad.yc - rules.CNT_A / 2, pad.xc + rules.CNT_A / 2,
                          pad.yc + rules.CNT_A / 2)
            rect(cell, "Cont", contact)
            rect(cell, "Metal1", contact.grow(rules.M1_C1))
    # NMOS: source left to VSS, the middle region joins the two, drain right
    drain_bus(cell, nmos, y + N_BUS, y + N_BUS + BUS, {2}, {0}, y, y + RAIL)
    middle = nmos.strips[1]
    rect(cell, "Metal1", Box(middle.x0, min(middle.y0, middle.y1 - MIN_STRIP), middle.x1, middle.y1))
    # PMOS: drains at both ends, source in the middle
    drain_bus(cell, pmos, y + P_BUS, y + P_BUS + BUS, {0, 2}, {1}, y + HEIGHT - RAIL, y + HEIGHT)
    return finish(cell, row, x, [nmos, pmos], nmos.gates)


def finish(cell, row, x, devices, gates):
    """Input connectors over each gate, the drain buses and the output strap; adds the gate to the row."""
    nmos, pmos = devices
    y = row.y0
    inputs = []
    for gate in gates:
        centre = gate.xc
        connector = rect(cell, "Metal1", Box(centre - CONNECTOR / 2, y + N_GATE, centre + CONNECTOR / 2,
                                             y + P_GATE + BAR_HEIGHT))
        inputs.append(connector)
    # the strap stands clear of the last input connector, which a Metal2 jump may reach
    x1 = max(nmos.active.x1, pmos.active.x1) + LANDING
    right = Box(x1 - LANDING, y + N_BUS, x1, y + P_BUS + BUS)
    for device, bus_y in ((nmos, y + N_BUS), (pmos, y + P_BUS)):
        rect(cell, "Metal2", Box(device.active.x0, bus_y, x1, bus_y + BUS))
    output = rect(cell, "Metal2", right)
    gate = Gate(inputs=inputs, output=output, x0=x, x1=x1)
    row.gates.append(gate)
    row.x1 = max(row.x1, x1)
    return gate


def join(cell, source, target):
    """A gate's output strap to the next gate's input connector, low in the channel on Metal2.

    The upper part of each connector is left for a pad up to the routing tracks.
    """
    y0 = target.y0 + rules.V1_C1
    if source.x0 > target.x0:
        raise LayoutError("a jump on Metal2 runs left to right")
    rect(cell, "Metal2", Box(source.x0, y0, target.x1, y0 + LANDING))
    landing = Box(target.x0, y0, target.x1, y0 + LANDING)
    cut_array(cell, "Via1", landing, rules.V1_A, rules.V1_B, rules.V1_C1, rules.V1_C1)


def rails(cell, row, vdd_well=True):
    """Taps and Metal1 rails along the row, and the NWell over the PMOS half."""
    x0, x1, y = row.x0, row.x1, row.y0
    rect(cell, "Metal1", row.vss)
    draw_tap(cell, "ptap", Box(x0 + 0.2, y + (RAIL - TAP) / 2, x1 - 0.2, y + (RAIL + TAP) / 2))
    rect(cell, "Metal1", row.vdd)
    draw_tap(cell, "ntap", Box(x0 + 0.2, y + HEIGHT - (RAIL + TAP) / 2, x1 - 0.2, y + HEIGHT - (RAIL - TAP) / 2))
    if vdd_well:
        rect(cell, "NWell", Box(x0 - 0.3, y + MIDDLE, x1 + 0.3, y + HEIGHT + 0.3))


# ROUTING
# Inputs and outputs leave a row through a stack of two cuts on each level up to Metal4, which
# runs vertically to a Metal3 track of a channel between the rows.
PAD = 2 * rules.V1_A + rules.V1_B + 2 * rules.V1_C1   # two cuts one above the other
WIRE = 0.3
TRACK_PITCH = PAD + 0.3


def stack(cell, x, y, bottom="Metal1", top="Metal4"):
    """A pad of two cuts on each level from bottom to top, centred on x and starting at y."""
    box = Box(snap(x - WIRE / 2), snap(y), snap(x + WIRE / 2), snap(y + PAD))
    via_stack(cell, box, bottom, top)
    return box


def pin_y(connector):
    """Lower edge of the pad on an input connector, or at the same height on an output strap."""
    return snap(connector.y1 - PAD)


@dataclass
class Pin:
    x: float            # centre of the Metal4 riser
    y: float            # lower edge of its pad
    bottom: str         # metal of the pin itself


def route(cell, pins, track_y):
    """A Metal3 track at track_y over the pins' span, with a Metal4 riser from each pin to it."""
    xs = [pin.x for pin in pins]
    x0, x1 = min(xs) - WIRE / 2, max(xs) + WIRE / 2
    rect(cell, "Metal3", Box(x0, track_y, x1, track_y + WIRE))
    for pin in pins:
        pad = stack(cell, pin.x, pin.y, pin.bottom, "Metal4")
        landing = stack(cell, pin.x, track_y + (WIRE - PAD) / 2, "Metal3", "Metal4")
        rect(cell, "Metal4", Box(pad.x0, min(pad.y0, landing.y0), pad.x1, max(pad.y1, landing.y1)))
