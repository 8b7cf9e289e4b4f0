import math
from dataclasses import dataclass, field

from . import DartpumpError
from .topology import PHASES, analyse


@dataclass
class Design:
    """A converter of a given topology at one operating point. SI units throughout."""
    topology: object
    fs: float
    resistance: dict                # on-resistance of each switch
    capacitance: dict               # each flying capacitor
    cout: float
    vin: float = 1.2
    vdd: float = 1.2
    iout: float = 1e-3
    gap: float = 0.0                # non-overlap time at each phase change
    swing: float = 1.0              # boosted gate swing over VDD
    gate_charge: dict = field(default_factory=dict)     # at a full VDD swing
    bottom_plate: float = 0.0       # bottom-plate capacitance over flying capacitance
    top_plate: float = 0.0          # top-plate capacitance over flying capacitance
    plates: dict = field(default_factory=dict)     # capacitance to VSS at a node, for the exact solver
    clock_current: float = 0.0      # ring and bias, from VDD
    chain_overhead: float = 0.0     # driver chains, over the switch gate drive

    def __post_init__(self):
        self.analysis = analyse(self.topology)
        check(self)

    @property
    def flying_capacitance(self):
        return sum(self.capacitance.values())


def positive(name, value, allow_zero=False):
    if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
        raise DartpumpError(f"{name} must be a number, got {value!r}")
    if value < 0 or (value == 0 and not allow_zero):
        raise DartpumpError(f"{name} must be {'zero or more' if allow_zero else 'positive'}, got {value}")


def check(design):
    positive("the clock frequency", design.fs)
    positive("the output capacitance", design.cout)
    positive("the input voltage", design.vin)
    positive("the driver supply", design.vdd)
    positive("the load current", design.iout)
    positive("the non-overlap gap", design.gap, allow_zero=True)
    positive("the boosted swing", design.swing)
    positive("the bottom-plate ratio", design.bottom_plate, allow_zero=True)
    positive("the top-plate ratio", design.top_plate, allow_zero=True)
    positive("the clock current", design.clock_current, allow_zero=True)
    positive("the chain overhead", design.chain_overhead, allow_zero=True)
    if design.gap * design.fs >= 0.5:
        raise DartpumpError(f"a gap of {design.gap:.3g} s leaves no conduction at {design.fs:.3g} Hz")
    switches = {s.name for s in design.topology.switches}
    flying = {c.name for c in design.topology.flying}
    nodes = set(design.topology.nodes)
    for node, value in design.plates.items():
        if node not in nodes:
            raise DartpumpError(f"plate capacitance given at {node}, which is not an inner node of "
                                f"topology {design.topology.name}")
        positive(f"the plate capacitance at {node}", value, allow_zero=True)
    for name, table, known in (("resistance", design.resistance, switches),
                               ("capacitance", design.capacitance, flying),
                               ("gate charge", design.gate_charge, switches)):
        for key, value in table.items():
            if key not in known:
                raise DartpumpError(f"{name} given for {key}, which is not in topology {design.topology.name}")
            positive(f"the {name} of {key}", value, allow_zero=(name == "gate charge"))
    missing = sorted(switches - set(design.resistance))
    if missing:
        raise DartpumpError(f"no resistance given for switch {missing[0]}")
    missing = sorted(flying - set(design.capacitance))
    if missing:
        raise DartpumpError(f"no capacitance given for capacitor {missing[0]}")


def share_capacitance(topology, total):
    """Flying capacitance split in proportion to each capacitor's charge, which gives m / (fs C)."""
    positive("the flying capacitance", total)
    charges = analyse(topology).capacitor_charge
    whole = sum(charges.values())
    return {name: total * float(charge / whole) for name, charge in charges.items()}


@dataclass
class Prediction:
    ratio: float
    m: float
    p: float
    r_ssl: float
    r_fsl: float
    factor: float
    rout: float
    corner: float
    conduction: float
    phase_resistance: dict
    worst_phase: int
    vout: float
    losses: dict
    efficiency: float
    bound: float


def conduction_fraction(design):
    return 0.5 - design.gap * design.fs


def output_factor(design):
    """Co / (Co + C) over the flying capacitors tied to VOUT in both phases, else 1."""
    tied = sum(design.capacitance[name] for name in design.analysis.tied_to_output)
    return design.cout / (design.cout + tied) if tied else 1.0


def ssl_constant(design):
    """R_SSL times fs."""
    charges = design.analysis.capacitor_charge
    return sum(float(a) ** 2 / design.capacitance[name] for name, a in charges.items()) * output_factor(design)


def phase_sums(design):
    """Sum of a_r^2 R_i over the switches of each phase."""
    sums = {phase: 0.0 for phase in PHASES}
    for switch in design.topology.switches:
        a = float(design.analysis.switch_charge[switch.name])
        sums[switch.phase] += a * a * design.resistance[switch.name]
    return sums


def corner_frequency(design):
    """Frequency where R_SSL equals R_FSL, with the gap taken from each phase."""
    k = ssl_constant(design)
    total = sum(phase_sums(design).values())
    return 0.5 * k / (total + k * design.gap)


def predict(design):
    analysis = design.analysis
    duty = conduction_fraction(design)
    sums = phase_sums(design)
    phase_resistance = {phase: value / duty for phase, value in sums.items()}
    worst_phase = max(PHASES, key=lambda phase: (phase_resistance[phase], -phase))
    r_fsl = sum(phase_resistance.values())
    r_ssl = ssl_constant(design) / design.fs
    rout = math.hypot(r_ssl, r_fsl)

    ratio = float(analysis.ratio)
    vout = ratio * design.vin - design.iout * rout

    # losses, each in W
    gate = 0.0
    for switch in design.topology.switches:
        charge = design.gate_charge.get(switch.name, 0.0)
        gate += charge * (design.swing if switch.drive == "boosted" else 1.0)
    gate *= design.fs * design.vdd
    plates = {"bottom plate": 0.0, "top plate": 0.0}
    for capacitor in design.topology.flying:
        for name, node, share in (("bottom plate", capacitor.bottom, design.bottom_plate),
                                  ("top plate", capacitor.top, design.top_plate)):
            step = float(analysis.swing(node)) * design.vin
            plates[name] += design.fs * share * design.capacitance[capacitor.name] * step * step
    losses = {
        "conduction": design.iout ** 2 * rout,
        "gate drive": gate,
        **plates,
        "clock": design.vdd * design.clock_current + design.chain_overhead * gate,
    }
    # a collapsed output delivers nothing
    output = max(vout, 0.0) * design.iout
    efficiency = output / (output + sum(losses.values()))
    return Prediction(ratio=ratio, m=float(analysis.m), p=float(analysis.p), r_ssl=r_ssl,
                      r_fsl=r_fsl, factor=output_factor(design), rout=rout,
                      corner=corner_frequency(design), conduction=duty,
                      phase_resistance=phase_resistance, worst_phase=worst_phase, vout=vout,
                      losses=losses, efficiency=efficiency, bound=max(vout, 0.0) / (ratio * design.vin))
