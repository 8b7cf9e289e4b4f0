from dataclasses import dataclass, field
from fractions import Fraction

from . import DartpumpError
from .files import read_toml
from .rational import solve

SOURCES = ("VIN", "VOUT", "VSS")
PHASES = (1, 2)


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str        # first terminal, the top plate
    bottom: str
    kind: str = "flying"


@dataclass(frozen=True)
class Switch:
    name: str
    a: str
    b: str
    phase: int
    drive: str = "plain"    # plain or boosted


@dataclass
class Topology:
    name: str
    nodes: list             # internal nodes
    capacitors: list
    switches: list

    @property
    def flying(self):
        return [c for c in self.capacitors if c.kind == "flying"]

    @property
    def output(self):
        outputs = [c for c in self.capacitors if c.kind == "output"]
        return outputs[0] if outputs else None


@dataclass
class Analysis:
    ratio: Fraction                         # M, VOUT over VIN
    capacitor_charge: dict                  # a_c of each flying capacitor
    switch_charge: dict                     # a_r of each switch
    phase_voltage: dict                     # node voltage over VIN, by (node, phase)
    capacitor_voltage: dict                 # over VIN
    tied_to_output: list = field(default_factory=list)

    @property
    def m(self):
        return sum(abs(a) for a in self.capacitor_charge.values()) ** 2

    @property
    def p(self):
        return 2 * sum(a * a for a in self.switch_charge.values())

    def swing(self, node):
        """Change of a node's voltage between the phases, over VIN."""
        return abs(self.phase_voltage[(node, 1)] - self.phase_voltage[(node, 2)])


# LIBRARY

def series_parallel(stages):
    """Series-parallel step-down of ratio 1 : (stages + 1), with an output capacitor.

    In phase 1 the flying capacitors sit in series with the output between VIN and
    VSS, and in phase 2 each sits in parallel with the output. The switch names of
    one stage are those of the power stage.
    """
    nodes, capacitors, switches = [], [], []
    for k in range(1, stages + 1):
        suffix = "" if stages == 1 else str(k)
        top, bottom = f"CT{suffix}", f"CB{suffix}"
        nodes += [top, bottom]
        capacitors.append(Capacitor(f"CF{suffix}", top, bottom))
        above = "VIN" if k == 1 else f"CB{k - 1}"
        if k == 1:
            switches.append(Switch(f"SW_IN{suffix}", "VIN", top, 1))
        else:
            switches.append(Switch(f"SW_MID{suffix}", above, top, 1))
        switches.append(Switch(f"SW_TOP{suffix}", top, "VOUT", 2, "boosted"))
        switches.append(Switch(f"SW_GND{suffix}", bottom, "VSS", 2))
    switches.append(Switch("SW_BOT", f"CB{'' if stages == 1 else stages}", "VOUT", 1, "boosted"))
    capacitors.append(Capacitor("CO", "VOUT", "VSS", "output"))
    names = {1: "2:1", 2: "3:1"}
    return Topology(names.get(stages, f"{stages + 1}:1"), nodes, capacitors, switches)


LIBRARY = {
    "2:1": lambda: series_parallel(1),
    "3:1": lambda: series_parallel(2),
}


def load(name):
    """A topology from the library by name, or from a TOML file."""
    if name in LIBRARY:
        return check(LIBRARY[name]())
    if not name.endswith(".toml"):
        raise DartpumpError(f"unknown topology {name!r}; the library holds {', '.join(LIBRARY)}")
    return check(parse(read_toml(name), name))


def parse(data, source):
    def table_list(key):
        items = data.get(key, [])
        if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
            raise DartpumpError(f"{source}: {key} must be a list of tables")
        return items

    extra = set(data) - {"name", "nodes", "capacitor", "switch"}
    if extra:
        raise DartpumpError(f"{source}: unknown key {sorted(extra)[0]}")
    nodes = data.get("nodes", [])
    if not isinstance(nodes, list) or not all(isinstance(node, str) for node in nodes):
        raise DartpumpError(f"{source}: nodes must be a list of names")

    capacitors, switches = [], []
    for item in table_list("capacitor"):
        extra = set(item) - {"name", "nodes", "kind"}
        if extra:
            raise DartpumpError(f"{source}: unknown capacitor key {sorted(extra)[0]}")
        pair = item.get("nodes")
        if not isinstance(pair, list) or len(pair) != 2 or "name" not in item:
            raise DartpumpError(f"{source}: a capacitor needs a name and two nodes")
        capacitors.append(Capacitor(item["name"], pair[0], pair[1], item.get("kind", "flying")))
    for item in table_list("switch"):
        extra = set(item) - {"name", "nodes", "phase", "drive"}
        if extra:
            raise DartpumpError(f"{source}: unknown switch key {sorted(extra)[0]}")
        pair = item.get("nodes")
        if not isinstance(pair, list) or len(pair) != 2 or "name" not in item or "phase" not in item:
            raise DartpumpError(f"{source}: a switch needs a name, two nodes and a phase")
        switches.append(Switch(item["name"], pair[0], pair[1], item["phase"], item.get("drive", "plain")))
    return Topology(data.get("name", source), nodes, capacitors, switches)


# CHECKS

class Groups:
    """Nodes joined by elements, by union and find."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def check(topology):
    known = set(topology.nodes) | set(SOURCES)
    names = [item.name for item in topology.capacitors + topology.switches]
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        raise DartpumpError(f"topology {topology.name}: name {sorted(duplicates)[0]} is used twice")
    for node in topology.nodes:
        if node in SOURCES:
            raise DartpumpError(f"topology {topology.name}: {node} is a terminal, not an internal node")
    for item in topology.capacitors:
        if item.kind not in ("flying", "output"):
            raise DartpumpError(f"capacitor {item.name}: kind must be flying or output, got {item.kind!r}")
        for node in (item.top, item.bottom):
            if node not in known:
                raise DartpumpError(f"capacitor {item.name} connects to undefined node {node}")
        if item.top == item.bottom:
            raise DartpumpError(f"capacitor {item.name} has both plates on {item.top}")
    outputs = [c for c in topology.capacitors if c.kind == "output"]
    if len(outputs) > 1 or (outputs and {outputs[0].top, outputs[0].bottom} != {"VOUT", "VSS"}):
        raise DartpumpError(f"topology {topology.name}: the one output capacitor must join VOUT and VSS")
    if not topology.flying:
        raise DartpumpError(f"topology {topology.name} has no flying capacitor")
    for item in topology.switches:
        for node in (item.a, item.b):
            if node not in known:
                raise DartpumpError(f"switch {item.name} connects to undefined node {node}")
        if item.phase not in PHASES:
            raise DartpumpError(f"switch {item.name}: phase must be 1 or 2, got {item.phase!r}")
        if item.drive not in ("plain", "boosted"):
            raise DartpumpError(f"switch {item.name}: drive must be plain or boosted, got {item.drive!r}")

    for phase in PHASES:
        closed = [s for s in topology.switches if s.phase == phase]
        shorts = Groups()
        for item in closed:
            shorts.join(item.a, item.b)
        for i, first in enumerate(SOURCES):
            for second in SOURCES[i + 1:]:
                if shorts.find(first) == shorts.find(second):
                    raise DartpumpError(f"phase {phase} shorts {first} to {second} through switches")
        for item in topology.flying:
            if shorts.find(item.top) == shorts.find(item.bottom):
                raise DartpumpError(f"capacitor {item.name} is shorted by switches in phase {phase}")

        # every flying capacitor must reach a terminal through the elements of the phase
        joined = Groups()
        for item in closed:
            joined.join(item.a, item.b)
        for item in topology.flying:
            joined.join(item.top, item.bottom)
        terminals = {joined.find(node) for node in SOURCES}
        for item in topology.flying:
            if joined.find(item.top) not in terminals:
                raise DartpumpError(f"capacitor {item.name} floats in phase {phase}")
            for node in (item.top, item.bottom):
                touching = [s for s in closed if node in (s.a, s.b)]
                touching += [c for c in topology.flying if c is not item and node in (c.top, c.bottom)]
                if node not in SOURCES and not touching:
                    raise DartpumpError(f"capacitor {item.name} floats in phase {phase}: "
                                        f"nothing else touches {node}")
    return topology


# ANALYSIS

def charge_flow(topology):
    """Charge through every flying capacitor and switch for unit output charge per period."""
    unknowns = []
    for phase in PHASES:
        unknowns += [("cap", c.name, phase) for c in topology.flying]
        unknowns += [("load", phase)]
    unknowns += [("switch", s.name) for s in topology.switches]
    index = {key: i for i, key in enumerate(unknowns)}
    width = len(unknowns)

    rows = []
    for phase in PHASES:
        for node in topology.nodes + ["VOUT"]:
            row = [0] * (width + 1)
            for c in topology.flying:
                if c.top == node:
                    row[index[("cap", c.name, phase)]] -= 1
                if c.bottom == node:
                    row[index[("cap", c.name, phase)]] += 1
            for s in topology.switches:
                if s.phase != phase:
                    continue
                if s.a == node:
                    row[index[("switch", s.name)]] -= 1
                if s.b == node:
                    row[index[("switch", s.name)]] += 1
            if node == "VOUT":
                row[index[("load", phase)]] -= 1
            rows.append(row)
    for c in topology.flying:
        row = [0] * (width + 1)
        row[index[("cap", c.name, 1)]] = 1
        row[index[("cap", c.name, 2)]] = 1
        rows.append(row)
    row = [0] * (width + 1)
    row[index[("load", 1)]] = row[index[("load", 2)]] = 1
    row[-1] = 1
    rows.append(row)

    try:
        values, free = solve(rows, width)
    except ValueError:
        raise DartpumpError(f"topology {topology.name} cannot deliver charge to VOUT") from None
    undetermined = [unknowns[i] for i in free] + [key for key in unknowns if index[key] not in values]
    if undetermined:
        raise DartpumpError(f"topology {topology.name}: the charge of {undetermined[0][1]} "
                            f"is not set by the network")
    capacitors = {c.name: values[index[("cap", c.name, 1)]] for c in topology.flying}
    switches = {s.name: values[index[("switch", s.name)]] for s in topology.switches}
    for name, charge in list(capacitors.items()) + list(switches.items()):
        if charge == 0:
            raise DartpumpError(f"topology {topology.name}: {name} carries no charge")
    return capacitors, switches


def voltages(topology):
    """Ideal ratio, capacitor voltages and node voltages of each phase, over VIN."""
    unknowns = [("ratio",)] + [("cap", c.name) for c in topology.flying]
    unknowns += [("node", n, phase) for phase in PHASES for n in topology.nodes]
    index = {key: i for i, key in enumerate(unknowns)}
    width = len(unknowns)

    def term(node, phase):
        if node == "VIN":
            return None, 1
        if node == "VSS":
            return None, 0
        if node == "VOUT":
            return index[("ratio",)], 0
        return index[("node", node, phase)], 0

    rows = []
    for phase in PHASES:
        pairs = [(s.a, s.b, None) for s in topology.switches if s.phase == phase]
        pairs += [(c.top, c.bottom, c.name) for c in topology.flying]
        for a, b, capacitor in pairs:
            row = [Fraction(0)] * (width + 1)
            for node, sign in ((a, 1), (b, -1)):
                column, constant = term(node, phase)
                if column is None:
                    row[-1] -= sign * constant
                else:
                    row[column] += sign
            if capacitor:
                row[index[("cap", capacitor)]] -= 1
            rows.append(row)
    try:
        values, _ = solve(rows, width)
    except ValueError:
        raise DartpumpError(f"topology {topology.name}: the phases contradict each other") from None
    if index[("ratio",)] not in values:
        raise DartpumpError(f"topology {topology.name} leaves the conversion ratio undetermined")
    ratio = values[index[("ratio",)]]
    if ratio <= 0:
        raise DartpumpError(f"topology {topology.name} gives a conversion ratio of {ratio}")
    capacitor_voltage = {c.name: values.get(index[("cap", c.name)]) for c in topology.flying}
    phase_voltage = {("VIN", p): Fraction(1) for p in PHASES}
    phase_voltage.update({("VSS", p): Fraction(0) for p in PHASES})
    phase_voltage.update({("VOUT", p): ratio for p in PHASES})
    for phase in PHASES:
        for node in topology.nodes:
            phase_voltage[(node, phase)] = values.get(index[("node", node, phase)])
    return ratio, capacitor_voltage, phase_voltage


def tied_to_output(topology):
    """Flying capacitors that switches join to VOUT in both phases."""
    tied = []
    for capacitor in topology.flying:
        both = True
        for phase in PHASES:
            groups = Groups()
            for s in topology.switches:
                if s.phase == phase:
                    groups.join(s.a, s.b)
            if groups.find("VOUT") not in (groups.find(capacitor.top), groups.find(capacitor.bottom)):
                both = False
        if both:
            tied.append(capacitor.name)
    return tied


def analyse(topology):
    """Charge multipliers and phase voltages, kept on the topology after the first call."""
    cached = getattr(topology, "_analysis", None)
    if cached is not None:
        return cached
    capacitors, switches = charge_flow(topology)
    ratio, capacitor_voltage, phase_voltage = voltages(topology)
    topology._analysis = Analysis(ratio=ratio, capacitor_charge={k: abs(v) for k, v in capacitors.items()},
                                  switch_charge={k: abs(v) for k, v in switches.items()},
                                  phase_voltage=phase_voltage, capacitor_voltage=capacitor_voltage,
                                  tied_to_output=tied_to_output(topology))
    return topology._analysis
