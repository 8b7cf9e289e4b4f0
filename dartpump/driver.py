import math
from dataclasses import dataclass, field

from . import DartpumpError

# INVERTERS
# The NMOS of every inverter is half the PMOS, and no finger is narrower than one contact.
SMALLEST_NMOS = 0.3
P_OVER_N = 2.0

# CHAINS
# Each chain starts from a delayed phase signal: D1 is low while phase 1 conducts, D2 while
# phase 2 does. The parity is that of the inversions from there to the load.
CHAINS = {
    "in": ("D1", "even"),          # G_IN low in phase 1
    "bot": ("D1", "even"),         # drive of G_BOT, low in phase 1
    "botb": ("D1", "odd"),         # drive of the complement of G_BOT
    "gnd": ("D2", "odd"),          # G_GND high in phase 2
    "top": ("D2", "odd"),          # drive of G_TOP, high in phase 2
    "topb": ("D2", "even"),        # drive of the complement of G_TOP
}


@dataclass
class Chain:
    name: str
    source: str
    stages: list                    # (NMOS, PMOS) width in um of each inverter, first to last
    load: float                     # charge in C that the last stage moves each edge

    @property
    def width(self):
        return sum(wn + wp for wn, wp in self.stages)


@dataclass
class DriverPlan:
    chains: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)        # F, typical, of each boosted gate's capacitor
    complement: dict = field(default_factory=dict)      # F, typical, of each complement capacitor
    clamps: dict = field(default_factory=dict)          # um of each clamp device
    rest: dict = field(default_factory=dict)            # um of each rest switch
    delay_stages: int = 0


def chain(name, load, input_charge_um, taper):
    """Inverters tapered by about taper from the smallest one up to a load that moves load coulombs.

    input_charge_um is the charge of one um of inverter width (NMOS plus PMOS) over one edge.
    The stage count is the least that reaches the load with the chain's parity, and the taper is
    then spread evenly over the stages.
    """
    if load <= 0 or input_charge_um <= 0 or taper <= 1:
        raise DartpumpError(f"chain {name}: the load, input charge and taper must be positive, taper above 1")
    source, parity = CHAINS[name]
    smallest = SMALLEST_NMOS * (1 + P_OVER_N)
    total = load / input_charge_um          # width that the load would be as an inverter input
    count = max(1, math.ceil(math.log(total / smallest) / math.log(taper) - 1e-9))
    if (count % 2 == 0) != (parity == "even"):
        count += 1
    step = (total / smallest) ** (1.0 / count)
    stages = []
    for index in range(count):
        width = max(smallest, smallest * step ** index)
        wn = round(width / (1 + P_OVER_N), 2)
        stages.append((max(SMALLEST_NMOS, wn), round(max(SMALLEST_NMOS, wn) * P_OVER_N, 2)))
    return Chain(name=name, source=source, stages=stages, load=load)
