import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import DartpumpError, measure
from .parasitics import net, read_cells

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RULE = 1.32                 # V, greatest voltage across a gate oxide

# DEVICE CLASSES
# A device belongs to the class of the first net of its channel that is not a rail, or of its
# gate where both ends of the channel are rails (a MOS capacitor).
RAILS = {"VDD", "VIN", "VSS", "VOUT", "0"}
LOGIC_NETS = r"CLKB|CLKE|CLKBE|X\d+|NE\d+_M|NA\d+_M|N\d+|DL\d+_\d+|D\d+"     # non-overlap logic and delay
CLASSES = {
    "power_stage": [
        ("switches", r"CT|CB"),
        ("output_capacitor", r"VOUT"),
    ],
    "phase_driver": [
        ("logic", LOGIC_NETS),
        ("chains", r"IN_\d+|G_IN|GND_\d+|G_GND|TOP_\d+|TOPD|TOPB\d*_M|TOPB_\d+|TOPDB"
                   r"|BOT_\d+|BOTD|BOTB\d*_M|BOTB_\d+|BOTDB"),
        ("boosted", r"G_TOP|G_TOPB|G_BOT|G_BOTB|RESTN|RESTP|ENB"),
    ],
}
OTHER = "other"


@dataclass
class Device:
    name: str               # instance and extracted name, such as xd.X12
    cell: str
    kind: str               # nmos or pmos
    nodes: tuple            # vectors of drain, gate, source and bulk
    nets: tuple             # nets of drain, gate, source and bulk in the cell
    group: str              # class of the device


@dataclass
class Stress:
    device: Device
    voltage: float          # V, greatest over the window
    time: float             # s
    across: str             # drain, source or bulk
    above: float            # s spent above the rule
    run: str = ""           # run that the waveforms came from


def channel_net(nets):
    """The first net of a device's channel that is not a rail, or its gate where both ends are rails."""
    drain, gate, source, _ = nets
    channel = [name for name in (drain, source) if name not in RAILS]
    return channel[0] if channel else gate


def classify(cell, nets):
    key = channel_net(nets)
    for group, pattern in CLASSES.get(cell, []):
        if re.fullmatch(pattern, key):
            return group
    return OTHER


def instances(deck):
    """Instances of subcircuits in a deck: name, subcircuit and nets, top-level lines only."""
    found = []
    depth = 0
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif head.startswith("x") and depth == 0:
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) >= 2:
                found.append((words[0].lower(), terms[-1], [term.lower() for term in terms[:-1]]))
    return found


def devices(cells_path, deck):
    """Every MOS device of every extracted cell that the deck instantiates, with its vectors."""
    cells = read_cells(cells_path)
    found = []
    for instance, cell, nets in instances(deck):
        if cell not in cells:
            continue
        extracted = cells[cell]
        if len(nets) != len(extracted.ports):
            raise DartpumpError(f"{deck}: {instance} has {len(nets)} nets, {cell} has {len(extracted.ports)} ports")
        ports = {port: top for port, top in zip(extracted.ports, nets)}
        for device in extracted.devices:
            if device.model not in KINDS:
                continue
            if len(device.nodes) != 4:
                raise DartpumpError(f"{cell}: device {device.name} has {len(device.nodes)} terminals, not 4")
            nodes = tuple(ports.get(node, f"{instance}.{node}".lower()) for node in device.nodes)
            nets = tuple(net(node) for node in device.nodes)
            found.append(Device(name=f"{instance}.{device.name}", cell=cell, kind=KINDS[device.model],
                                nodes=nodes, nets=nets, group=classify(cell, nets)))
    if not found:
        raise DartpumpError(f"{deck}: no instance of a cell of {cells_path} holds a MOS device")
    return found


def stresses(time, vectors, devices, thresholds, start, end, rule=RULE, run=""):
    """Greatest oxide voltage of each device from start to end, and its time above the rule.

    vectors maps each node of the devices to its waveform, with node 0 at ground, and
    thresholds maps nmos and pmos to the magnitude of their threshold voltage.
    """
    time = np.asarray(time, dtype=float)
    waves = dict(vectors)
    waves.setdefault("0", np.zeros_like(time))
    result = []
    for device in devices:
        drain, gate, source, bulk = device.nodes
        row = (device.name, device.kind, drain, gate, source, bulk, thresholds[device.kind])
        window, voltage, across = measure.oxide_voltage(time, waves, row, start, end)
        point = int(np.argmax(voltage))
        result.append(Stress(device=device, voltage=float(voltage[point]), time=float(window[point]),
                             across=str(across[point]), above=measure.time_above(window, voltage, rule), run=run))
    return result


def worst(found, groups=None):
    """The stress of greatest voltage, of the given classes or of all."""
    chosen = [stress for stress in found if groups is None or stress.device.group in groups]
    if not chosen:
        raise DartpumpError(f"no device of class {', '.join(groups)}")
    return max(chosen, key=lambda stress: stress.voltage)


def describe(stress):
    device = stress.device
    drain, gate, source, _ = device.nets
    return (f"{stress.voltage:.4f} V on {device.kind} {device.name} of {device.cell} (gate {gate}, "
            f"channel {drain} to {source}) across its {stress.across} at {stress.time * 1e9:.3f} ns, "
            f"{stress.above * 1e12:.0f} ps above {RULE:g} V")
