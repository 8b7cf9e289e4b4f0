import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import DartpumpError, resources

# extracted netlist of the power stage
SWITCH_NETS = {"SW_IN": ("VIN", "CT"), "SW_TOP": ("VOUT", "CT"), "SW_BOT": ("VOUT", "CB"),
               "SW_GND": ("VSS", "CB")}
SWITCH_MODEL = {"SW_IN": "sg13_lv_pmos", "SW_TOP": "sg13_lv_nmos", "SW_BOT": "sg13_lv_pmos",
                "SW_GND": "sg13_lv_nmos"}
PLATE = {"CT": 0, "CB": 1}          # terminal of cap_cmim on each plate
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")

TABLE = "data/parasitics.json"

# The kit's model of parasitic wiring gives aluminium this temperature coefficient, per K from 27 C.
WIRE_TC = 3.53e-3
WIRE_NOMINAL_C = 27.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise DartpumpError(f"{where}: cannot read {text!r} as a number")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def net(node):
    """Net of an extracted node: VSS__label4xt755 and VSS are both on VSS, ct__x on CT."""
    return node.split("__")[0].upper()


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    parameters: dict


@dataclass
class Extracted:
    ports: list
    resistors: list = field(default_factory=list)       # (a, b, ohm)
    capacitors: list = field(default_factory=list)      # (a, b, farad)
    devices: list = field(default_factory=list)

    def switch_fingers(self, switch):
        """The extracted fingers of one switch, found by model and the nets of drain and source."""
        nets = set(SWITCH_NETS[switch])
        found = [d for d in self.devices if d.model == SWITCH_MODEL[switch]
                 and {net(d.nodes[0]), net(d.nodes[2])} == nets]
        if not found:
            raise DartpumpError(f"the extracted netlist has no finger of {switch}")
        return found

    def mim_units(self):
        found = [d for d in self.devices if d.model == "cap_cmim"]
        if not found:
            raise DartpumpError("the extracted netlist has no cap_cmim")
        return found


def read(path):
    """The flat extracted subcircuit of the power stage: resistors, capacitors and devices."""
    cells = parse(path, flat=True)
    if not cells:
        raise DartpumpError(f"{path}: no complete .subckt")
    return next(iter(cells.values()))


def read_cells(path):
    """Every flat subcircuit of a netlist that holds several extracted cells, by name."""
    cells = parse(path, flat=False)
    if not cells:
        raise DartpumpError(f"{path}: no complete .subckt")
    return cells


def parse(path, flat):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DartpumpError(f"{path}: {error.strerror}") from None
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number_, line))

    cells = {}
    extracted = None
    for number_, line in lines:
        where = f"{path}:{number_}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if extracted is not None or (flat and cells):
                raise DartpumpError(f"{where}: a second .subckt; the extraction is flat")
            if len(words) < 2 or words[1] in cells:
                raise DartpumpError(f"{where}: a .subckt with no name or a name used before")
            extracted = Extracted(ports=words[2:])
            cells[words[1]] = extracted
            continue
        if extracted is None:
            raise DartpumpError(f"{where}: {words[0]} outside the extracted subcircuit")
        if head == ".ends":
            extracted = None
        elif head[0] == "r" and len(words) == 4:
            extracted.resistors.append((words[1], words[2], number(words[3], where)))
        elif head[0] == "c" and len(words) == 4:
            extracted.capacitors.append((words[1], words[2], number(words[3], where)))
        elif head[0] == "x":
            position = next((i for i, word in enumerate(words) if "=" in word), len(words))
            if position < 4:
                raise DartpumpError(f"{where}: cannot read the device {line!r}")
            parameters = {}
            for word in words[position:]:
                key, _, value = word.partition("=")
                if not value:
                    raise DartpumpError(f"{where}: cannot read the parameter {word!r}")
                parameters[key.lower()] = value
            extracted.devices.append(Device(words[0], words[position - 1], words[1:position - 1], parameters))
        else:
            raise DartpumpError(f"{where}: cannot read {line!r}")
    if extracted is not None:
        raise DartpumpError(f"{path}: no complete .subckt")
    for cell in cells.values():
        for resistor in cell.resistors:
            if resistor[2] <= 0:
                raise DartpumpError(f"{path}: resistor from {resistor[0]} to {resistor[1]} is not positive")
    return cells


# NETWORK

class Network:
    """Conductances between nodes, solved for the resistance seen by a current that spreads."""

    def __init__(self):
        self.index = {}
        self.branches = []

    def node(self, name):
        return self.index.setdefault(name, len(self.index))

    def add(self, a, b, ohm):
        if ohm <= 0:
            raise DartpumpError(f"resistance from {a} to {b} must be positive, got {ohm}")
        self.branches.append((self.node(a), self.node(b), 1.0 / ohm))

    def resistance(self, source, sinks):
        """Resistance from source to sinks that each take an equal share of the current.

        It is the power dissipated for one ampere, so a sink set of one node gives the
        plain two-point resistance.
        """
        return self.resistances(source, [sinks])[0]

    def resistances(self, source, sink_sets):
        """The resistance of resistance() for each set of sinks, from one factorisation."""
        if source not in self.index:
            raise DartpumpError(f"node {source} is not in the network")
        for sinks in sink_sets:
            missing = [s for s in sinks if s not in self.index]
            if missing or not sinks:
                raise DartpumpError(f"sink node {missing[0] if missing else 'none'} is not in the network")

        # the part of the network that the source reaches
        neighbours = {i: [] for i in range(len(self.index))}
        for a, b, _ in self.branches:
            neighbours[a].append(b)
            neighbours[b].append(a)
        reached, frontier = {self.index[source]}, [self.index[source]]
        while frontier:
            for other in neighbours[frontier.pop()]:
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        for sinks in sink_sets:
            apart = [s for s in sinks if self.index[s] not in reached]
            if apart:
                raise DartpumpError(f"node {apart[0]} is not connected to {source}")

        # nodal equations with the source grounded; each sink set draws one ampere in all
        order = sorted(reached - {self.index[source]})
        position = {node: i for i, node in enumerate(order)}
        matrix = np.zeros((len(order), len(order)))
        for a, b, g in self.branches:
            for x, y in ((a, b), (b, a)):
                if x in position:
                    matrix[position[x], position[x]] += g
                    if y in position:
                        matrix[position[x], position[y]] -= g
        currents = np.zeros((len(order), len(sink_sets)))
        for column, sinks in enumerate(sink_sets):
            for sink in sinks:
                if sink != source:
                    currents[position[self.index[sink]], column] -= 1.0 / len(sinks)
        if not order:
            return [0.0 for _ in sink_sets]
        voltages = np.linalg.solve(matrix, currents)
        return [float(currents[:, k] @ voltages[:, k]) for k in range(len(sink_sets))]


def wiring_network(extracted, nets):
    """Every extracted resistor whose both ends lie on the given nets."""
    network = Network()
    for a, b, ohm in extracted.resistors:
        if net(a) in nets and net(b) in nets:
            network.add(a, b, ohm)
    return network


def finger_width(device):
    if "w" not in device.parameters:
        raise DartpumpError(f"device {device.name} has no width")
    width = number(device.parameters["w"], device.name) * 1e6
    if not width > 0:
        raise DartpumpError(f"device {device.name} has a width of {width:g} um")
    return width


def switch_path(extracted, switch, ron_um):
    """Resistance from the pin through every finger of a switch to the MIM units of its plate.

    Each finger is a resistor of ron_um over its width. Returns the whole path and the
    switch alone, so that their difference is the wiring in series with the switch.
    """
    pin, plate = SWITCH_NETS[switch]
    network = wiring_network(extracted, {pin, plate})
    fingers = extracted.switch_fingers(switch)
    conductance = 0.0
    for finger in fingers:
        width = finger_width(finger)
        network.add(finger.nodes[0], finger.nodes[2], ron_um / width)
        conductance += width / ron_um
    port = next((p for p in extracted.ports if p.upper() == pin), None)
    if port is None:
        raise DartpumpError(f"the extracted netlist has no port {pin}")
    sinks = [unit.nodes[PLATE[plate]] for unit in extracted.mim_units()]
    return network.resistance(port, sinks), 1.0 / conductance


def output_gate_spread(extracted):
    """Two-point resistance from the VOUT pin to the gate of each output capacitor device."""
    gates = [d.nodes[1] for d in extracted.devices if d.model in MOSFETS and net(d.nodes[1]) == "VOUT"]
    if not gates:
        raise DartpumpError("the extracted netlist has no output capacitor device")
    network = wiring_network(extracted, {"VOUT"})
    port = next((p for p in extracted.ports if p.upper() == "VOUT"), None)
    if port is None:
        raise DartpumpError("the extracted netlist has no port VOUT")
    return network.resistances(port, [[gate] for gate in gates])


def plate_capacitance(extracted, plate):
    """Extracted capacitance from one plate to every net but the other plate."""
    if plate not in PLATE:
        raise DartpumpError(f"no plate {plate}; the plates are {', '.join(PLATE)}")
    other = "CB" if plate == "CT" else "CT"
    total = 0.0
    for a, b, farad in extracted.capacitors:
        nets = {net(a), net(b)}
        if plate in nets and other not in nets and len(nets) == 2:
            total += farad
    return total


# TABLE

def load(path=None):
    path = resources.path(TABLE) if path is None else Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DartpumpError(f"{path}: no parasitics table") from None
    except json.JSONDecodeError as error:
        raise DartpumpError(f"{path}: not a parasitics table ({error})") from None
    for key in ("wiring_ohm", "switch_width_um", "bottom_plate_ratio", "top_plate_ratio", "sizes"):
        if key not in data:
            raise DartpumpError(f"{path}: the parasitics table has no {key}")
    for name in SWITCH_NETS:
        for key in ("wiring_ohm", "switch_width_um"):
            value = data[key].get(name) if isinstance(data[key], dict) else None
            if not isinstance(value, (int, float)) or value < 0 or value != value:
                raise DartpumpError(f"{path}: {key} of {name} must be a number, got {value!r}")
    return data


def wire_factor(temperature):
    return 1.0 + WIRE_TC * (temperature - WIRE_NOMINAL_C)
