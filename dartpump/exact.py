from dataclasses import dataclass

import numpy as np

from . import DartpumpError
from .model import conduction_fraction
from .topology import Capacitor

# Every node leaks this conductance to VSS, so that a node left floating in the
# dead time has a defined voltage. It moves Vout by far less than a microvolt.
LEAK = 1e-12

SAMPLES = 64

# A plate capacitance to VSS is reached through this resistance, because a capacitor straight
# from each plate to VSS would close a loop of capacitors with the flying one in the dead time.
PLATE_RESISTANCE = 1.0

PADE = [64764752532480000.0, 32382376266240000.0, 7771770303897600.0, 1187353796428800.0,
        129060195264000.0, 10559470521600.0, 670442572800.0, 33522128640.0, 1323241920.0,
        40840800.0, 960960.0, 16380.0, 182.0, 1.0]


def expm(matrix):
    """Matrix exponential by scaling and squaring with the degree-13 Pade approximant."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm / 5.371920351148152)))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    identity = np.eye(len(matrix))
    a2 = scaled @ scaled
    a4 = a2 @ a2
    a6 = a4 @ a2
    b = PADE
    u = scaled @ (a6 @ (b[13] * a6 + b[11] * a4 + b[9] * a2)
                  + b[7] * a6 + b[5] * a4 + b[3] * a2 + b[1] * identity)
    v = a6 @ (b[12] * a6 + b[10] * a4 + b[8] * a2) + b[6] * a6 + b[4] * a4 + b[2] * a2 + b[0] * identity
    result = np.linalg.solve(v - u, v + u)
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Solution:
    vout: float             # average over a period
    rout: float
    ripple: float           # peak to peak


def interval_system(design, phase):
    """dv/dt = A v + b of the capacitor voltages while the switches of one phase conduct.

    phase 0 is the dead time, with every switch open.
    """
    topology = design.topology
    plates = [(node, f"{node} plate") for node in sorted(design.plates) if design.plates[node] > 0]
    nodes = ["VIN", "VOUT"] + list(topology.nodes) + [inner for _, inner in plates]
    column = {node: i for i, node in enumerate(nodes)}
    capacitors = topology.flying + ([topology.output] if topology.output else [])
    capacitors += [Capacitor(inner, inner, "VSS", kind="plate") for _, inner in plates]
    values = dict(design.capacitance)
    if topology.output:
        values[topology.output.name] = design.cout
    for node, inner in plates:
        values[inner] = design.plates[node]
    sources = len(capacitors) + 1
    size = len(nodes) + sources
    system = np.zeros((size, size))
    for i in range(len(nodes)):
        system[i, i] += LEAK

    def conductance(a, b, g):
        for x, y in ((a, b), (b, a)):
            if x != "VSS":
                system[column[x], column[x]] += g
                if y != "VSS":
                    system[column[x], column[y]] -= g

    for switch in topology.switches:
        if switch.phase == phase:
            conductance(switch.a, switch.b, 1.0 / design.resistance[switch.name])
    for node, inner in plates:
        conductance(node, inner, 1.0 / PLATE_RESISTANCE)

    # voltage sources: each capacitor, then VIN
    terminals = [(c.top, c.bottom) for c in capacitors] + [("VIN", "VSS")]
    for k, (plus, minus) in enumerate(terminals):
        row = len(nodes) + k
        for node, sign in ((plus, 1.0), (minus, -1.0)):
            if node != "VSS":
                system[column[node], row] += sign
                system[row, column[node]] += sign

    # right-hand side as a map of the capacitor voltages plus a constant
    state_map = np.zeros((size, len(capacitors)))
    constant = np.zeros(size)
    for k in range(len(capacitors)):
        state_map[len(nodes) + k, k] = 1.0
    constant[len(nodes) + len(capacitors)] = design.vin
    constant[column["VOUT"]] -= design.iout

    try:
        inverse = np.linalg.inv(system)
    except np.linalg.LinAlgError:
        raise DartpumpError(f"the network of phase {phase} has a loop of capacitors") from None
    if not np.all(np.isfinite(inverse)) or np.linalg.cond(system) > 1e16:
        raise DartpumpError(f"the network of phase {phase} has a loop of capacitors")
    rows = [len(nodes) + k for k in range(len(capacitors))]
    scale = np.array([1.0 / values[c.name] for c in capacitors])
    matrix = scale[:, None] * (inverse[rows] @ state_map)
    offset = scale * (inverse[rows] @ constant)
    return matrix, offset, capacitors


def solve(design, ripple=True):
    """Periodic steady state of the switched network; Vout, Rout and, if asked, the ripple."""
    topology = design.topology
    if topology.output is None:
        raise DartpumpError(f"topology {topology.name} has no output capacitor for the exact solver")
    period = 1.0 / design.fs
    conducting = conduction_fraction(design) * period
    intervals = [(1, conducting), (0, design.gap), (2, conducting), (0, design.gap)]

    systems = {phase: interval_system(design, phase) for phase in (0, 1, 2)}
    capacitors = systems[1][2]
    count = len(capacitors)
    out = capacitors.index(topology.output)

    # augmented affine map over each interval, with its time integral
    maps, integrals = [], []
    for phase, duration in intervals:
        matrix, offset, _ = systems[phase]
        block = np.zeros((2 * count + 2, 2 * count + 2))
        block[:count + 1, :count + 1] = block_matrix(matrix, offset)
        block[:count + 1, count + 1:] = np.eye(count + 1)
        exponential = expm(block * duration)
        maps.append(exponential[:count + 1, :count + 1])
        integrals.append(exponential[:count + 1, count + 1:])

    whole = np.eye(count + 1)
    for step in maps:
        whole = step @ whole
    try:
        start = np.linalg.solve(np.eye(count) - whole[:count, :count], whole[:count, count])
    except np.linalg.LinAlgError:
        raise DartpumpError("the switched network has no periodic steady state") from None

    # average and ripple of Vout
    state = np.append(start, 1.0)
    area = 0.0
    samples = []
    for (phase, duration), step, integral in zip(intervals, maps, integrals):
        area += (integral @ state)[out]
        if ripple and duration > 0:
            small = expm(block_matrix(systems[phase][0], systems[phase][1]) * (duration / SAMPLES))
            point = state.copy()
            for _ in range(SAMPLES):
                point = small @ point
                samples.append(point[out])
        state = step @ state
    vout = area / period
    ratio = float(design.analysis.ratio)
    return Solution(vout=vout, rout=(ratio * design.vin - vout) / design.iout,
                    ripple=max(samples) - min(samples) if ripple else None)


def block_matrix(matrix, offset):
    count = len(offset)
    augmented = np.zeros((count + 1, count + 1))
    augmented[:count, :count] = matrix
    augmented[:count, count] = offset
    return augmented
