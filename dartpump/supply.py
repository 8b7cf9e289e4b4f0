import re
from dataclasses import dataclass

import numpy as np

from . import DartpumpError, measure
from .oxide import LOGIC_NETS, channel_net
from .parasitics import net

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")

# PARTS OF THE PHASE DRIVER
# A device belongs to the part of the first net of its channel that is not a rail, as in the
# oxide classes: each chain by its stage nets and its output, the non-overlap logic with its
# delay, and the rest devices with the EN inverter of the boosted block.
PARTS = (
    ("in", r"IN_\d+|G_IN"),
    ("gnd", r"GND_\d+|G_GND"),
    ("top", r"TOP_\d+|TOPD"),
    ("topb", r"TOPB\d*_M|TOPB_\d+|TOPDB"),
    ("bot", r"BOT_\d+|BOTD"),
    ("botb", r"BOTB\d*_M|BOTB_\d+|BOTDB"),
    ("logic", LOGIC_NETS),
    ("rest", r"RESTN|RESTP|ENB"),
)
NAMES = tuple(name for name, _ in PARTS)
COUPLED = "coupled"         # what the rail draws through its capacitance to other nets


@dataclass(frozen=True)
class Sense:
    source: str             # name of the zero-volt source inside the cell
    device: str
    terminal: str           # drain, gate, source or bulk
    part: str


def part_of(nets):
    """The part of a device from the nets of drain, gate, source and bulk."""
    key = channel_net(nets)
    for name, pattern in PARTS:
        if re.fullmatch(pattern, key):
            return name
    raise DartpumpError(f"no part of the phase driver holds a device on net {key}")


def sensed(text, cell="phase_driver", rail="VDD"):
    """The netlist with a zero-volt source between the rail and each MOS terminal on it.

    Returns the new text and the senses, so that the current of each source is the current that
    its device draws from the rail through that terminal.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, senses = [], []
    inside = False
    found = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        if not (inside and head.startswith("x")):
            out.append(line)
            continue
        terms = [word for word in words[1:] if "=" not in word]
        if not any(term in MOSFETS for term in terms):
            out.append(line)
            continue
        if len(terms) != 5 or terms[4] not in MOSFETS:
            raise DartpumpError(f"{cell}: device {words[0]} is not four nets and a MOS model")
        nodes = terms[:4]
        nets = tuple(net(node) for node in nodes)
        added = []
        for index, terminal in enumerate(TERMINALS):
            if nets[index] != rail:
                continue
            source = f"Vsense{len(senses)}"
            inner = f"{nodes[index]}__sense{len(senses)}"
            added.append(f"{source} {nodes[index]} {inner} 0")
            senses.append(Sense(source=source, device=words[0], terminal=terminal, part=part_of(nets)))
            nodes[index] = inner
        parameters = [word for word in words[1:] if "=" in word]
        out.append(" ".join([words[0], *nodes, terms[4], *parameters]))
        out.extend(added)
    if not found:
        raise DartpumpError(f"the netlist has no subcircuit {cell}")
    if not senses:
        raise DartpumpError(f"no device of {cell} has a terminal on {rail}")
    return "\n".join(out) + "\n", senses


def charge(time, current, start, end):
    """Charge of a current from start to end, by the trapezoid rule on the simulator's points."""
    time, current = measure.waveform(time, current)
    if time[0] > start + 1e-15 or time[-1] < end - 1e-15 or end <= start:
        raise DartpumpError(f"the window {start:g} to {end:g} s is not inside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def breakdown(time, total, currents, senses, start, end):
    """Charge drawn from the rail by each part from start to end, and through its capacitance to other nets.

    total is the current out of the rail's source, currents maps each sense source to its current.
    """
    parts = {name: 0.0 for name in NAMES}
    for sense in senses:
        if sense.source not in currents:
            raise DartpumpError(f"no current of {sense.source}")
        parts[sense.part] += charge(time, currents[sense.source], start, end)
    parts[COUPLED] = charge(time, total, start, end) - sum(parts.values())
    return parts
