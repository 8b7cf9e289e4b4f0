import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import DartpumpError

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

# relative slack on a window that spans the whole waveform, for the rounding of the period sums
SLACK = 1e-9


# WAVEFORM FILES

def read_wrdata(path):
    """Times and vectors of an ngspice wrdata file, as an array and an array of one column per vector.

    wrdata writes each vector beside its own copy of the time, so a line holds pairs of numbers,
    and the copies must agree.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DartpumpError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DartpumpError(f"{path}: cannot read it ({error})") from None

    rows = []
    width = None
    for count, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if not all(NUMBER.match(word) for word in words):
            raise DartpumpError(f"{path}, line {count}: not a row of numbers: {line.strip()[:80]!r}")
        row = [float(word) for word in words]
        if len(row) % 2 or (width is not None and len(row) != width):
            raise DartpumpError(f"{path}, line {count}: {len(row)} columns where "
                                f"{width or 'pairs of time and value'} were expected")
        width = len(row)
        if any(time != row[0] for time in row[2::2]):
            raise DartpumpError(f"{path}, line {count}: the time columns differ")
        if rows and row[0] <= rows[-1][0]:
            raise DartpumpError(f"{path}, line {count}: time {row[0]:.12g} s does not follow "
                                f"{rows[-1][0]:.12g} s")
        rows.append(row)
    if not rows:
        raise DartpumpError(f"{path}: no data")

    table = np.array(rows)
    return table[:, 0], table[:, 1::2]


def read_raw(path):
    """Times and every vector of a binary ngspice raw file of one real analysis, by name.

    Node voltages are named as in the deck, in lower case and without v(), such as xd.enb.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DartpumpError(f"{path}: no such file") from None
    except OSError as error:
        raise DartpumpError(f"{path}: cannot read it ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DartpumpError(f"{path}: not a binary raw file")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise DartpumpError(f"{path}: the header is not text") from None

    fields = {}
    names = []
    for position, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split() for row in header[position + 1:]]
            break
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise DartpumpError(f"{path}: the analysis must be real, got flags {fields.get('Flags')!r}")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise DartpumpError(f"{path}: the header does not give the number of variables and points") from None
    if len(names) != count or any(len(row) != 3 or row[0] != str(index) for index, row in enumerate(names)):
        raise DartpumpError(f"{path}: the variable list does not hold {count} numbered variables")
    if names[0][1] != "time":
        raise DartpumpError(f"{path}: the first variable is {names[0][1]}, not time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise DartpumpError(f"{path}: {len(body)} bytes of data where {count} variables at {points} "
                            f"points take {count * points * 8}")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for column, (_, name, _) in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = table[:, column]
    time = vectors.pop("time")
    waveform(time, time)
    if not np.all(np.isfinite(table)):
        raise DartpumpError(f"{path}: a value is not a finite number")
    return time, vectors


# WINDOWS OF WHOLE PERIODS

def average(time, values, period, periods=2):
    """Average over the last whole periods of a waveform, ending at its last time point."""
    time, values = waveform(time, values)
    end = time[-1]
    return mean(time, values, end - span(time, period, periods), end)


def ripple(time, values, period, periods=2):
    """Peak-to-peak value over the same window as average."""
    time, values = waveform(time, values)
    end = time[-1]
    _, window = cut(time, values, end - span(time, period, periods), end)
    return float(window.max() - window.min())


def drift(time, values, period):
    """Average over the last period less the average over the period before it."""
    time, values = waveform(time, values)
    end = time[-1]
    start = end - span(time, period, 2)
    middle = end - span(time, period, 1)
    return mean(time, values, middle, end) - mean(time, values, start, middle)


# CROSSINGS

def crossings(time, values, level, rising):
    """Times at which a waveform crosses a level in one sense, interpolated linearly.

    A run of points exactly at the level counts once, at its first point, and a waveform that
    touches the level and turns back does not cross it.
    """
    time, values = waveform(time, values)
    level = finite(level, "the level")
    if not isinstance(rising, (bool, np.bool_)):
        raise DartpumpError(f"the sense of a crossing must be rising or falling, got {rising!r}")

    side = np.sign(values - level)
    known = np.flatnonzero(side)
    before, after = known[:-1], known[1:]
    sense = 1 if rising else -1
    found = (side[before] == -sense) & (side[after] == sense)
    before, after = before[found], after[found]

    share = (level - values[before]) / (values[after] - values[before])
    times = time[before] + share * (time[after] - time[before])
    flat = after - before > 1
    times[flat] = time[before[flat] + 1]
    return times


# PHASE GAP

# switch: phase in which it conducts, gate, node its gate is referred to, sign of the drive
SWITCHES = {
    "SW_IN": (1, "G_IN", "VIN", -1),
    "SW_BOT": (1, "G_BOT", "VOUT", -1),
    "SW_TOP": (2, "G_TOP", "VOUT", 1),
    "SW_GND": (2, "G_GND", None, 1),
}


class TransitionError(DartpumpError):
    """A switch that does not turn on or off exactly once after a clock edge, so there is no gap."""


@dataclass
class Transition:
    edge: float             # s, clock edge that starts the new phase
    phase: int              # the new phase
    gap: float              # s, negative where the phases overlap
    last_off: str           # switch of the old phase that turned off last
    first_on: str           # switch of the new phase that turned on first
    off: dict               # s, turn-off time of each switch of the old phase
    on: dict                # s, turn-on time of each switch of the new phase


@dataclass
class Gaps:
    least: float            # s
    transitions: list

    @property
    def worst(self):
        return min(self.transitions, key=lambda transition: transition.gap)


def phase_gaps(time, nodes, thresholds, supply, start, end):
    """Gap between the phases at every clock edge from start to end, at each switch's own threshold.

    nodes maps CLK, VIN, VOUT, G_IN, G_BOT, G_TOP and G_GND to waveforms, and thresholds maps
    each switch to the magnitude of its threshold voltage. Each edge is paired with the switches
    that it turns off and on before the next clock edge, or before the end of the waveform
    after the last one.
    """
    time = np.asarray(time, dtype=float)
    needed = ["CLK", "VIN", "VOUT"] + [gate for _, gate, _, _ in SWITCHES.values()]
    waves = pick(time, nodes, needed)
    supply = positive(supply, "the supply")
    start, end = window(time, start, end)
    levels = threshold_table(thresholds)

    # turn-on and turn-off of every switch
    times = {}
    for switch, (_, gate, reference, sign) in SWITCHES.items():
        drive = sign * (waves[gate] - (waves[reference] if reference else 0.0)) - levels[switch]
        times[switch] = {sense: crossings(time, drive, 0.0, sense) for sense in (True, False)}

    edges, rising = clock_edges(time, waves["CLK"], supply)
    chosen = np.flatnonzero((edges >= start) & (edges < end))
    if not len(chosen):
        raise DartpumpError(f"the clock has no edge from {start:.6g} s to {end:.6g} s")

    transitions = []
    for index in chosen:
        edge = edges[index]
        after = edges[index + 1] if index + 1 < len(edges) else np.inf
        phase = 1 if rising[index] else 2
        sense = "rising" if rising[index] else "falling"
        off, on = {}, {}
        for switch, (conducts, _, _, _) in SWITCHES.items():
            turn_on = conducts == phase
            found = {sense: moments[(moments >= edge) & (moments < after)]
                     for sense, moments in times[switch].items()}
            wanted, other = found[turn_on], found[not turn_on]
            if len(wanted) != 1 or len(other):
                raise TransitionError(edge_fault(switch, turn_on, len(wanted), len(other), sense, edge))
            (on if turn_on else off)[switch] = float(wanted[0])

        last_off = max(off, key=off.get)
        first_on = min(on, key=on.get)
        transitions.append(Transition(edge=float(edge), phase=phase, gap=on[first_on] - off[last_off],
                                      last_off=last_off, first_on=first_on, off=off, on=on))

    return Gaps(least=min(transition.gap for transition in transitions), transitions=transitions)


def edge_fault(switch, turn_on, wanted, other, sense, edge):
    want, unwanted = ("on", "off") if turn_on else ("off", "on")
    where = f"after the {sense} clock edge at {edge:.6g} s"
    if not wanted and not other:
        return f"{switch} does not turn {want} {where}"
    if not wanted:
        return f"{switch} turns {unwanted} instead of {want} {where}"
    return (f"{switch} crosses its threshold {wanted + other} times {where}, "
            f"where it must turn {want} exactly once")


def threshold_table(thresholds):
    try:
        names = set(thresholds)
    except TypeError:
        raise DartpumpError("the thresholds must map each switch to a voltage") from None
    if names != set(SWITCHES):
        missing = sorted(set(SWITCHES) - names)
        unknown = sorted(names - set(SWITCHES), key=str)
        raise DartpumpError(f"the thresholds must name exactly {', '.join(SWITCHES)}"
                            + (f"; missing {', '.join(missing)}" if missing else "")
                            + (f"; unknown {', '.join(map(str, unknown))}" if unknown else ""))
    return {switch: positive(thresholds[switch], f"the threshold of {switch}") for switch in SWITCHES}


# BOOSTED GATES

# gate: phase at whose end it is high, and whether its clamp holds its low or its high level at VOUT
BOOSTED = {
    "G_TOP": (2, "low"),
    "G_TOPB": (1, "low"),
    "G_BOT": (2, "high"),
    "G_BOTB": (1, "high"),
}
GUARD = 0.2e-9


@dataclass
class Boost:
    swing: float            # least swing over the supply
    swing_edge: float       # s, clock edge at the end of the later phase of that swing
    off: float              # V, clamped level less VOUT of greatest magnitude, signed
    off_edge: float         # s, clock edge that the off level was sampled before


def boosted_levels(time, nodes, supply, start, end, guard=GUARD, gates=tuple(BOOSTED)):
    """Least swing and largest off level of each boosted gate, sampled guard before each clock edge.

    A sample before a rising clock edge is taken at the end of phase 2, and one before a falling
    edge at the end of phase 1. The swing of each pair of neighbouring samples is the gate's
    level against VOUT at the end of its high phase less that at the end of its low phase, over
    the supply. The off level is the gate's level against VOUT at the end of the phase in which
    its clamp holds it at VOUT.
    """
    time = np.asarray(time, dtype=float)
    unknown = [gate for gate in gates if gate not in BOOSTED]
    if unknown or not len(gates):
        raise DartpumpError(f"the boosted gates are {', '.join(BOOSTED)}, "
                            f"got {', '.join(map(str, gates)) or 'none'}")
    waves = pick(time, nodes, ["CLK", "VOUT"] + list(gates))
    supply = positive(supply, "the supply")
    start, end = window(time, start, end)
    guard = positive(guard, "the guard")

    # sample times
    edges, rising = clock_edges(time, waves["CLK"], supply)
    chosen = np.flatnonzero((edges >= start) & (edges < end))
    if len(chosen) < 2:
        raise DartpumpError(f"the clock has {len(chosen)} edges from {start:.6g} s to {end:.6g} s, "
                            f"and a swing needs at least two")
    for index in chosen:
        sample = edges[index] - guard
        if sample < time[0] or (index > 0 and edges[index - 1] >= sample):
            raise DartpumpError(f"the sample {guard:.6g} s before the clock edge at {edges[index]:.6g} s "
                                f"is not inside the phase that the edge ends")
    edges, ended = edges[chosen], np.where(rising[chosen], 2, 1)
    samples = edges - guard
    vout = np.interp(samples, time, waves["VOUT"])

    results = {}
    for gate in gates:
        high_phase, clamped = BOOSTED[gate]
        level = np.interp(samples, time, waves[gate]) - vout
        high = ended == high_phase
        sign = np.where(high[1:], 1.0, -1.0)
        swings = sign * (level[1:] - level[:-1]) / supply
        worst = int(np.argmin(swings))

        held = np.flatnonzero(high if clamped == "high" else ~high)
        peak = held[int(np.argmax(np.abs(level[held])))]
        results[gate] = Boost(swing=float(swings[worst]), swing_edge=float(edges[worst + 1]),
                              off=float(level[peak]), off_edge=float(edges[peak]))
    return results


# GATE OXIDE

@dataclass
class Oxide:
    voltage: float          # V
    device: str
    time: float             # s
    across: str             # terminal that the gate sees it against: drain, source or bulk


def oxide_peak(time, nodes, devices, start, end):
    """Greatest voltage across any gate oxide of the devices from start to end.

    Each device is (name, kind, drain, gate, source, bulk, threshold), with kind nmos or pmos and
    the magnitude of its threshold voltage. The gate is taken against drain and source always,
    and against the bulk only where the channel is not inverted, because an inverted channel
    screens the bulk from the gate.
    """
    devices = list(devices)
    if not devices:
        raise DartpumpError("no device to measure the oxide voltage of")
    best = None
    for device in devices:
        window_time, voltage, across = oxide_voltage(time, nodes, device, start, end)
        point = int(np.argmax(voltage))
        if best is None or voltage[point] > best.voltage:
            best = Oxide(voltage=float(voltage[point]), device=device[0], time=float(window_time[point]),
                         across=str(across[point]))
    return best


def oxide_voltage(time, nodes, device, start, end):
    """Voltage across one device's gate oxide from start to end, and the terminal it is against.

    The device is a tuple as for oxide_peak. Returns the window's time points, the voltage at
    each, and the name of the terminal (drain, source or bulk) that sets it.
    """
    time = np.asarray(time, dtype=float)
    if not isinstance(device, (tuple, list)) or len(device) != 7:
        raise DartpumpError(f"a device is (name, kind, drain, gate, source, bulk, threshold), got {device!r}")
    name, kind, drain, gate, source, bulk, threshold = device
    if kind not in ("nmos", "pmos"):
        raise DartpumpError(f"device {name}: the kind must be nmos or pmos, got {kind!r}")
    missing = [node for node in (drain, gate, source, bulk) if node not in nodes]
    if missing:
        raise DartpumpError(f"device {name}: no waveform for node {', '.join(map(str, missing))}")
    threshold = positive(threshold, f"the threshold of device {name}")
    waves = pick(time, nodes, sorted({drain, gate, source, bulk}, key=str))
    start, end = window(time, start, end)
    window_time = cut(time, time, start, end)[0]
    vd, vg, vs, vb = (cut(time, waves[node], start, end)[1] for node in (drain, gate, source, bulk))

    if kind == "nmos":
        inverted = vg - np.minimum(vd, vs) > threshold
    else:
        inverted = np.maximum(vd, vs) - vg > threshold
    voltages = np.stack([np.abs(vg - vd), np.abs(vg - vs), np.where(inverted, -np.inf, np.abs(vg - vb))])
    terminal = np.argmax(voltages, axis=0)
    across = np.array(["drain", "source", "bulk"])[terminal]
    return window_time, voltages[terminal, np.arange(len(window_time))], across


def time_above(time, values, level):
    """Time a waveform spends above a level, with each crossing interpolated linearly."""
    time, values = waveform(time, values)
    level = finite(level, "the level")
    above = values - level
    before, after, step = above[:-1], above[1:], np.diff(time)
    whole = (before > 0) & (after > 0)
    part = (before > 0) != (after > 0)
    share = np.maximum(before[part], after[part]) / np.abs(after[part] - before[part])
    return float(step[whole].sum() + (step[part] * share).sum())


# HELPERS

def waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise DartpumpError(f"a waveform needs one value for each time point, got {values.shape} "
                            f"values for {time.shape} times")
    if len(time) < 2:
        raise DartpumpError(f"a waveform needs at least two time points, got {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DartpumpError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise DartpumpError("the time points of the waveform do not rise")
    return time, values


def span(time, period, periods):
    """Length of a window of whole periods, checked against the waveform."""
    if isinstance(period, bool) or not isinstance(period, numbers.Real) or not period > 0:
        raise DartpumpError(f"the period must be positive, got {period}")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral):
        raise DartpumpError(f"the window must be a whole number of periods, got {periods}")
    if periods < 1:
        raise DartpumpError(f"the window must hold at least one period, got {periods}")
    length = periods * period
    duration = time[-1] - time[0]
    if length > duration * (1 + SLACK):
        raise DartpumpError(f"a window of {periods} periods ({length:.6g} s) is longer than "
                            f"the waveform ({duration:.6g} s)")
    if not time[-1] - length < time[-1]:
        raise DartpumpError(f"a window of {periods} periods ({length:.6g} s) is too short to be "
                            f"told apart from its end at {time[-1]:.6g} s")
    return min(length, duration)


def cut(time, values, start, end):
    """The points strictly inside a window, with the values interpolated at both of its ends."""
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def mean(time, values, start, end):
    window_time, window = cut(time, values, start, end)
    return float(np.trapezoid(window, window_time) / (end - start))


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value):
        raise DartpumpError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def positive(value, what):
    value = finite(value, what)
    if not value > 0:
        raise DartpumpError(f"{what} must be positive, got {value:g}")
    return value


def pick(time, nodes, names):
    """The named waveforms, each checked against the time points."""
    waves = {}
    for name in names:
        if name not in nodes:
            raise DartpumpError(f"no waveform for node {name}")
        try:
            _, waves[name] = waveform(time, nodes[name])
        except DartpumpError as error:
            raise DartpumpError(f"node {name}: {error}") from None
    return waves


def window(time, start, end):
    """A window inside the waveform, with ends that overshoot it by rounding drawn back to it."""
    start, end = finite(start, "the window start"), finite(end, "the window end")
    slack = SLACK * (time[-1] - time[0])
    if not (time[0] - slack <= start < end <= time[-1] + slack):
        raise DartpumpError(f"the window from {start:.6g} s to {end:.6g} s must be a rising span "
                            f"inside the waveform, which runs from {time[0]:.6g} s to {time[-1]:.6g} s")
    return max(start, time[0]), min(end, time[-1])


def clock_edges(time, clock, supply):
    """Times of every clock edge at half the supply, and whether each one rises."""
    up = crossings(time, clock, supply / 2, True)
    down = crossings(time, clock, supply / 2, False)
    edges = np.concatenate((up, down))
    order = np.argsort(edges, kind="stable")
    return edges[order], np.concatenate((np.ones(len(up), bool), np.zeros(len(down), bool)))[order]
