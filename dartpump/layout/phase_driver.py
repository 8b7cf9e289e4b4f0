from dataclasses import dataclass, field

import gdstk

from .. import driver
from . import logic, rules
from .geometry import Box, LayoutError, pin, rect, snap, via_stack

PORTS = ("CLK", "EN", "VDD", "VSS", "VOUT", "G_IN", "G_TOP", "G_BOT", "G_GND")


@dataclass
class GateSpec:
    name: str
    kind: str               # inv or nand2
    inputs: list            # nets, A then B for a nand2
    output: str
    wn: float
    wp: float
    length: float = rules.GAT_A


# STRUCTURE

def inverter(name, net_in, net_out, size, length=rules.GAT_A):
    return GateSpec(name, "inv", [net_in], net_out, size[0], size[1], length)


def chain_gates(chain, output):
    """The gates of one chain from its delayed phase to its output net."""
    gates, net = [], chain.source
    for index, size in enumerate(chain.stages):
        out = output if index == len(chain.stages) - 1 else f"{chain.name}_{index}"
        if index == 0 and chain.gated:
            gates.append(GateSpec(f"{chain.name}{index}", "nand2", [net, "EN"], out, size[0], size[1]))
        else:
            gates.append(inverter(f"{chain.name}{index}", net, out, size))
        net = out
    return gates


CHAIN_OUTPUT = {"in": "G_IN", "bot": "BOTD", "botb": "BOTDB", "gnd": "G_GND", "top": "TOPD", "topb": "TOPDB"}


def rows(plan):
    """Logic in the middle row, the chains from D1 above it and those from D2 below it."""
    delay = []
    for side, source, output in (("dl1", "N1", "D1"), ("dl2", "N2", "D2")):
        net = source
        stages = []
        for index in range(plan.delay_stages):
            out = output if index == plan.delay_stages - 1 else f"{side}_{index}"
            stages.append(inverter(f"{side}{index}", net, out, driver.LOGIC, plan.delay_length))
            net = out
        delay.append(stages)

    # CLKB goes straight into the gate beside it, so that no riser of CLK runs along it
    logic_row = [
        GateSpec("ne1", "nand2", ["CLK", "EN"], "X1", *driver.LOGIC),
        inverter("ie1", "X1", "CLKE", driver.GATED_INVERTER),
        GateSpec("na1", "nand2", ["CLKE", "D2"], "N1", *driver.PAIR, driver.PAIR_LENGTH),
        *delay[0],
        inverter("iclk", "CLK", "CLKB", driver.LOGIC),
        GateSpec("ne2", "nand2", ["CLKB", "EN"], "X2", *driver.LOGIC),
        inverter("ie2", "X2", "CLKBE", driver.GATED_INVERTER),
        GateSpec("na2", "nand2", ["CLKBE", "D1"], "N2", *driver.PAIR, driver.PAIR_LENGTH),
        *delay[1],
    ]
    upper = [gate for name in ("in", "botb", "bot") for gate in chain_gates(plan.chains[name], CHAIN_OUTPUT[name])]
    lower = [gate for name in ("gnd", "topb", "top") for gate in chain_gates(plan.chains[name], CHAIN_OUTPUT[name])]
    return {"lower": lower, "logic": logic_row, "upper": upper}


# SCHEMATIC

def gate_netlist(gate):
    size = f"l={gate.length:g}u"
    if gate.kind == "inv":
        count, fn, fp = logic.inverter_fingers(gate.wn, gate.wp)
        return (f"X{gate.name}_n {gate.output} {gate.inputs[0]} VSS VSS sg13_lv_nmos w={count * fn:.6g}u {size} ng={count}\n"
                f"X{gate.name}_p {gate.output} {gate.inputs[0]} VDD VDD sg13_lv_pmos w={count * fp:.6g}u {size} ng={count}\n")
    a, b = gate.inputs
    middle = f"{gate.name}_m"
    return (f"X{gate.name}_na {middle} {a} VSS VSS sg13_lv_nmos w={gate.wn:.6g}u {size} ng=1\n"
            f"X{gate.name}_nb {gate.output} {b} {middle} VSS sg13_lv_nmos w={gate.wn:.6g}u {size} ng=1\n"
            f"X{gate.name}_pa {gate.output} {a} VDD VDD sg13_lv_pmos w={gate.wp:.6g}u {size} ng=1\n"
            f"X{gate.name}_pb {gate.output} {b} VDD VDD sg13_lv_pmos w={gate.wp:.6g}u {size} ng=1\n")


def netlist_values(plan):
    from . import boost

    structure = rows(plan)
    gates = "".join(gate_netlist(gate) for row in ("logic", "upper", "lower") for gate in structure[row])
    return {"gates": gates.rstrip("\n"), "boost": boost.boost_netlist(plan).rstrip("\n")}


# DRAWING

ROW_GAP = 1.0               # between a row's rail and a channel's first track
EDGE = 3.0                  # supply straps and the EN riser at the left of the rows
SUPPLY_STRAP = 0.6
RISER_SPACE = rules.MN_B


def place(cell, row, gates):
    """Gates left to right on a row; returns the drawn gates by name."""
    drawn = {}
    x = row.x0 + EDGE
    previous = None
    for spec in gates:
        if previous is not None:
            x += placed_gap(previous[0], spec) - logic.GATE_SPACE
        draw = logic.draw_inverter if spec.kind == "inv" else logic.draw_nand2
        gate = draw(cell, row, x, spec.wn, spec.wp, spec.length)
        if previous is not None and spec.inputs[0] == previous[0].output:
            logic.join(cell, previous[1].output, gate.inputs[0])
        drawn[spec.name] = (spec, gate)
        previous = (spec, gate)
        x = gate.x1 + logic.GATE_SPACE
    return drawn


def placed_gap(previous, spec):
    """Space before a gate, wider where its first input and the output beside it are APART."""
    if previous is not None and frozenset((previous.output, spec.inputs[0])) in APART:
        return logic.GATE_SPACE + APART_SPACE
    return logic.GATE_SPACE


@dataclass
class Floor:
    rows: dict
    drawn: dict = field(default_factory=dict)       # gate name to (spec, Gate)
    pins: dict = field(default_factory=dict)        # net to [(row name, Pin)]


# nets that leave the rows: to the boosted block, or to the cell's own pins
BOOST_NETS = ("EN", "TOPD", "TOPDB", "BOTD", "BOTDB")
OUTPUT_NETS = ("G_IN", "G_GND")
INPUT_NETS = ("CLK", "EN")


def collect_pins(structure, drawn):
    """Every connector and strap that a channel track must reach, by net."""
    pins = {}
    consumers = {}
    for row_name, gates in structure.items():
        previous = None
        for spec in gates:
            gate = drawn[spec.name][1]
            for index, net in enumerate(spec.inputs):
                joined = index == 0 and previous is not None and previous.output == net
                consumers.setdefault(net, []).append(joined)
                if not joined:
                    connector = gate.inputs[index]
                    pins.setdefault(net, []).append(
                        (row_name, logic.Pin(connector.xc, logic.pin_y(connector), "Metal1")))
            previous = spec
    for row_name, gates in structure.items():
        for spec in gates:
            net = spec.output
            remote = [joined for joined in consumers.get(net, []) if not joined]
            if remote or net in BOOST_NETS or net in OUTPUT_NETS:
                strap = drawn[spec.name][1].output
                pins.setdefault(net, []).append(
                    (row_name, logic.Pin(strap.xc, logic.pin_y(drawn[spec.name][1].inputs[0]), "Metal2")))
    return pins


# Nets that switch in opposite senses at the same edge, or where one couples an overshoot past
# the rails into the other, never lie side by side on tracks or risers.
APART = {frozenset(pair) for pair in (
    ("CLK", "CLKB"), ("CLK", "D1"), ("CLK", "D2"), ("EN", "D1"), ("EN", "D2"), ("BOTD", "BOTDB"),
    ("TOPD", "TOPDB"), ("G_IN", "BOTDB"), ("G_GND", "TOPDB"), ("N1", "DL1_0"), ("N2", "DL2_0"))}
APART_SPACE = 1.0           # more between gates of a row where the output beside an input is APART

CHANNELS = {
    "D": (None, "lower"),       # below the lower row: the lower row's outputs
    "B": ("lower", "logic"),
    "A": ("logic", "upper"),
    "C": ("upper", None),       # above the upper row: the upper row's outputs
}
OUTWARD = {"lower": "D", "upper": "C"}


def assign(pins):
    """The channel of each net, and the pins that it reaches there."""
    members = {key: {} for key in CHANNELS}
    for net, where in pins.items():
        rows_of = {row for row, _ in where}
        if net in BOOST_NETS[1:] or net in OUTPUT_NETS:
            members[OUTWARD[where[0][0]]][net] = where
        elif net == "EN":
            members["A"][net] = [p for p in where if p[0] != "lower"]
            members["B"][net] = [p for p in where if p[0] == "lower"]
        elif "upper" in rows_of:
            members["A"][net] = where
        else:
            members["B"][net] = where
    return members


def order(members, channel):
    """Nets of a channel from its lowest track up, with None for a spare track.

    Nets with pins only below take the lowest tracks and those with pins only above the highest.
    A riser from below and one from above at the same x would overlap where the track of the one
    from below lies higher, which can only happen among the nets with pins on both sides. Of the
    orders that avoid it, the one with the fewest pairs of APART side by side is taken, and a
    spare track goes between each pair that is left.
    """
    import itertools

    below, above = CHANNELS[channel]
    classes = {0: [], 1: [], 2: []}
    for net in sorted(members):
        rows_of = {row for row, _ in members[net]}
        classes[0 if above not in rows_of else 2 if below not in rows_of else 1].append(net)

    def crossing(middle):
        ordered = classes[0] + list(middle) + classes[2]
        track = {net: index for index, net in enumerate(ordered)}
        risers = [(net, row, pin.x) for net in ordered for row, pin in members[net]]
        return any(a != b and ra == below and rb == above and abs(xa - xb) < logic.WIRE + RISER_SPACE
                   and track[b] < track[a] for a, ra, xa in risers for b, rb, xb in risers)

    middles = [middle for middle in itertools.permutations(classes[1]) if not crossing(middle)]
    if not middles:
        raise LayoutError(f"no order of the tracks of channel {channel} keeps its risers apart")
    best = None
    for first in itertools.permutations(classes[0]):
        for middle in middles:
            for last in itertools.permutations(classes[2]):
                ordered = [*first, *middle, *last]
                clashes = sum(frozenset(pair) in APART for pair in zip(ordered, ordered[1:]))
                if best is None or clashes < best[0]:
                    best = (clashes, ordered)
    return spaced(best[1])


def spaced(nets):
    """The nets in their order with None, a spare track or riser, between each pair of APART."""
    result = []
    for net in nets:
        if result and frozenset((result[-1], net)) in APART:
            result.append(None)
        result.append(net)
    return result


def channel_height(count):
    return 2 * ROW_GAP + max(1, count) * logic.TRACK_PITCH


@dataclass
class Rows:
    box: Box
    tracks: dict            # net to (channel, Box of its Metal3 track), for nets that leave the rows
    rows: dict
    straps: dict            # VSS and VDD Metal2 straps on the left


def draw_rows(cell, plan, x0=0.0, y0=0.0):
    """The three rows of gates with their channels; returns the tracks that leave them."""
    structure = rows(plan)

    # place once in a scratch cell to learn the pins of each channel
    scratch = gdstk.Cell("scratch")
    drawn = {}
    for name, gates in structure.items():
        drawn.update(place(scratch, logic.Row(x0=x0, y0=0.0), gates))
    members = assign(collect_pins(structure, drawn))
    heights = {key: channel_height(len(order(members[key], key))) for key in CHANNELS}

    # rows and channels from the bottom up
    bottom = {}
    y = y0
    for key, row in (("D", None), (None, "lower"), ("B", None), (None, "logic"), ("A", None),
                     (None, "upper"), ("C", None)):
        if key:
            bottom[key] = y
            y += heights[key]
        else:
            bottom[row] = y
            y += logic.HEIGHT
    top = y

    row_objects = {}
    drawn = {}
    for name, gates in structure.items():
        row = logic.Row(x0=x0, y0=bottom[name])
        drawn.update(place(cell, row, gates))
        row_objects[name] = row
    right = max(row.x1 for row in row_objects.values()) + logic.GATE_SPACE
    for row in row_objects.values():
        row.x1 = right
        logic.rails(cell, row)

    # tracks
    pins = collect_pins(structure, drawn)
    members = assign(pins)
    tracks = {}
    tracks_lower = {}
    for key in CHANNELS:
        for index, net in enumerate(order(members[key], key)):
            if net is None:
                continue
            track_y = snap(bottom[key] + ROW_GAP + index * logic.TRACK_PITCH + (logic.PAD - logic.WIRE) / 2)
            where = members[key][net]
            real = [p for _, p in where]
            if not real:
                continue
            logic.route(cell, real, track_y)
            xs = [p.x for p in real]
            box = Box(min(xs) - logic.WIRE / 2, track_y, max(xs) + logic.WIRE / 2, track_y + logic.WIRE)
            if net == "EN" and key == "B":
                tracks_lower["EN"] = box
            else:
                tracks[net] = (key, box)
    # supply straps joining the rails on the left, VSS then VDD
    straps = {}
    for index, (net, rails) in enumerate((("VSS", [row.vss for row in row_objects.values()]),
                                          ("VDD", [row.vdd for row in row_objects.values()]))):
        sx = x0 + 0.2 + index * (SUPPLY_STRAP + 0.4)
        strap = rect(cell, "Metal2", Box(sx, min(r.y0 for r in rails), sx + SUPPLY_STRAP, max(r.y1 for r in rails)))
        for rail in rails:
            via_stack(cell, Box(strap.x0, rail.y0, strap.x1, rail.y1), "Metal1", "Metal2")
        straps[net] = strap

    # the two EN tracks joined on the left, and the inputs' tracks run out to the edge
    riser_x = x0 + 0.2 + 2 * (SUPPLY_STRAP + 0.4) + logic.WIRE / 2
    for net in INPUT_NETS:
        key, track = tracks[net]
        tracks[net] = (key, rect(cell, "Metal3", Box(x0, track.y0, track.x1, track.y1)))
    en_lower = tracks_lower.get("EN")
    if en_lower is not None:
        rect(cell, "Metal3", Box(riser_x - logic.WIRE / 2, en_lower.y0, en_lower.x1, en_lower.y1))
        upper = tracks["EN"][1]
        for track in (upper, en_lower):
            logic.stack(cell, riser_x, track.y0 + (logic.WIRE - logic.PAD) / 2, "Metal3", "Metal4")
        rect(cell, "Metal4", Box(riser_x - logic.WIRE / 2, en_lower.y0 + (logic.WIRE - logic.PAD) / 2,
                                 riser_x + logic.WIRE / 2, upper.y1 - (logic.WIRE - logic.PAD) / 2))

    rows_box = Box(x0, y0, right, top)
    return Rows(box=rows_box, tracks=tracks, rows=row_objects, straps=straps)


# THE CELL
# The rows sit on the left and the boosted block on the right. Between them a column of Metal4
# risers takes each net that leaves the rows from its channel track to the block's port, or up
# to the cell's top edge, and two Metal2 straps carry the rails to the block's supply ports.
FAN_PITCH = 1.5
FAN_MARGIN = 1.0
RIGHT_STRAPS = ("VSS", "VDD")
TO_BLOCK = ("TOPD", "TOPDB", "BOTD", "BOTDB", "EN")
TO_TOP = ("G_IN", "G_GND")
FAN = ("TOPDB", "EN", "TOPD", "G_GND", "G_IN", "BOTD", "BOTDB")     # left to right, nets of one edge together
CLEARANCE = 0.5             # between a channel's highest track and a port of the block


def apart(shapes):
    """Refuse Metal3 of the fan that touches, or comes within spacing of, another net's."""
    for index, (net, box) in enumerate(shapes):
        for other, near in shapes[index + 1:]:
            if other != net and box.x0 < near.x1 + rules.MN_B and near.x0 < box.x1 + rules.MN_B \
                    and box.y0 < near.y1 + rules.MN_B and near.y0 < box.y1 + rules.MN_B:
                raise LayoutError(f"the fan's Metal3 of {net} at {box} runs into that of {other} at {near}")


def draw(plan, name="phase_driver"):
    from . import boost

    cell = gdstk.Cell(name)
    placed = draw_rows(cell, plan)
    rows_box = placed.box

    # the block, high enough that its drive lines clear channel D and its straps clear channel C
    scratch = gdstk.Cell("scratch")
    probe = boost.draw_boost(scratch, 0.0, 0.0, plan)
    lowest_drive = min(probe.ports[net].y0 for net in ("TOPD", "TOPDB", "BOTD", "BOTDB"))
    lowest_strap = min(probe.ports[net].y0 for net in ("VDD", "VSS", "EN", "ENB", "VOUT"))
    channel_d = max(track.y1 for key, track in placed.tracks.values() if key == "D")
    channel_c = max(track.y1 for key, track in placed.tracks.values() if key == "C")
    lift = snap(max(channel_d + logic.PAD + CLEARANCE - lowest_drive,
                    channel_c + logic.PAD + CLEARANCE - lowest_strap, 0.0))
    straps_x = rows_box.x1 + FAN_MARGIN
    fan_x = straps_x + len(RIGHT_STRAPS) * (SUPPLY_STRAP + 0.4) + FAN_MARGIN
    risers = spaced(FAN)
    block_x = snap(fan_x + len(risers) * FAN_PITCH + FAN_MARGIN)
    block = boost.draw_boost(cell, block_x, lift, plan)
    top = max(rows_box.y1, block.bbox.y1)

    # rails out to two straps on the right, and from them to the block's supply ports
    for index, net in enumerate(RIGHT_STRAPS):
        sx = straps_x + index * (SUPPLY_STRAP + 0.4)
        rails = [row.vss if net == "VSS" else row.vdd for row in placed.rows.values()]
        port = block.ports[net]
        strap = rect(cell, "Metal2", Box(sx, min(r.y0 for r in rails), sx + SUPPLY_STRAP,
                                         max(max(r.y1 for r in rails), port.y1)))
        for rail in rails:
            rect(cell, "Metal1", Box(rail.x1 - 0.1, rail.y0, strap.x1, rail.y1))
            via_stack(cell, Box(strap.x0, rail.y0, strap.x1, rail.y1), "Metal1", "Metal2")
        rect(cell, "Metal3", Box(strap.x0, port.y0, port.x0 + 0.5, port.y1))
        via_stack(cell, Box(strap.x0, port.y0, strap.x1, port.y1), "Metal2", "Metal3")

    # risers from the channel tracks to the block's ports and to the top edge
    fan = []
    for index, net in enumerate(risers):
        if net is None:
            continue
        x = fan_x + (index + 0.5) * FAN_PITCH
        key, track = placed.tracks[net]
        fan.append((net, rect(cell, "Metal3", Box(track.x0, track.y0, x + logic.WIRE / 2, track.y1))))
        low = logic.stack(cell, x, track.y0 + (logic.WIRE - logic.PAD) / 2, "Metal3", "Metal4")
        fan.append((net, low))
        if net in TO_BLOCK:
            port = block.ports[net]
            end = logic.stack(cell, x, port.yc - logic.PAD / 2, "Metal3", "Metal4")
            fan.append((net, end))
            fan.append((net, rect(cell, "Metal3", Box(end.x0, port.y0, port.x0 + 0.5, port.y1))))
        else:
            end = Box(x - logic.WIRE / 2, top - 1.0, x + logic.WIRE / 2, top)
            pin(cell, "Metal4", end, net)
        rect(cell, "Metal4", Box(low.x0, min(low.y0, end.y0), low.x1, max(low.y1, end.y1)))

    apart(fan)

    # pins
    for net in INPUT_NETS:
        track = placed.tracks[net][1]
        pin(cell, "Metal3", Box(track.x0, track.y0, track.x0 + 1.0, track.y1), net)
    for net in ("VOUT", "VSS", "VDD"):
        port = block.ports[net]
        pin(cell, "Metal3", Box(port.x0, port.y0, port.x0 + 2.0, port.y1), net)
    for net in ("G_TOP", "G_BOT"):
        port = block.ports[net]
        pin(cell, "Metal3", Box(port.x0, port.y1 - 1.0, port.x1, port.y1), net)
    if block.bbox.y1 < top:
        raise LayoutError("the rows stand higher than the boosted block, so G_TOP and G_BOT are not on the top edge")
    return cell


def write(plan, path, cell=None):
    """Draw the phase driver, unless cell is given drawn, and write its GDS; nothing is written if drawing fails."""
    from ..files import publish

    cell = cell or draw(plan)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    publish(path, lambda partial: library.write_gds(str(partial)))
