import os
import sys
from dataclasses import dataclass
from pathlib import Path

from dartpump import DartpumpError, measure, oxide, sizing, spec
from dartpump.devices import Devices

sys.path.insert(0, str(Path(__file__).resolve().parent))
from enoff import thresholds as oxide_thresholds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "dartpump.toml"
SIZES = "build/sizing/dartpump.json"
NODES = ("CLK", "VIN", "VOUT", "G_IN", "G_TOP", "G_BOT", "G_GND", "G_TOPB", "G_BOTB", "VDD", "I_VDD", "I_VIN")
RAW = "gap.raw"
PERIOD = 20e-9
MEASURED = 1                # last periods of the run
LOAD = 1e-3                 # A, Iload of the deck


def thresholds(corner, vout, table=None):
    """Each switch's threshold from the device table, the boosted ones at the average output."""
    table = table or Devices()
    return {switch: table.threshold(corner, switch, vout) for switch in measure.SWITCHES}


@dataclass
class Drawn:
    charge: float           # C, drawn from VDD by the driver over the window
    vin_current: float      # A, average drawn from VIN
    efficiency: float       # output power over the power from VIN and VDD


@dataclass
class Figures:
    levels: dict                # measure.Boost of each boosted node
    gaps: object                # measure.Gaps, or None where a switch never crosses its threshold
    why: str = ""               # why there is no gap
    vout: float = 0.0
    drawn: Drawn = None


def supplied(time, nodes, start, end):
    """The driver's charge from VDD, the average current from VIN and the efficiency from start to end.

    The sources' currents are those that ngspice writes, positive into the source, so the
    current drawn from a rail is the negative of it.
    """
    waves = measure.pick(time, nodes, ["VIN", "VDD", "VOUT", "I_VDD", "I_VIN"])
    start, end = measure.window(time, start, end)
    charge = -measure.mean(time, waves["I_VDD"], start, end) * (end - start)
    vin_current = -measure.mean(time, waves["I_VIN"], start, end)
    if not charge > 0:
        raise DartpumpError(f"the driver draws {charge * 1e15 + 0.0:.4g} fC from VDD over the last period")
    if not vin_current > 0:
        raise DartpumpError(f"the power stage draws {vin_current * 1e6 + 0.0:.4g} uA from VIN over the last period")
    power = -measure.mean(time, waves["VIN"] * waves["I_VIN"] + waves["VDD"] * waves["I_VDD"], start, end)
    output = measure.mean(time, waves["VOUT"], start, end) * LOAD
    return Drawn(charge=charge, vin_current=vin_current, efficiency=output / power)


def figures(path, corner, table=None):
    """Swings, off levels, supply and the gap of a run's waveforms, each switch at its own threshold."""
    time, vectors = measure.read_wrdata(path)
    if vectors.shape[1] != len(NODES):
        raise DartpumpError(f"{path} holds {vectors.shape[1]} vectors, not {len(NODES)}")
    nodes = dict(zip(NODES, vectors.T))
    supply = float(nodes["VIN"][-1])
    start, end = time[-1] - MEASURED * PERIOD, time[-1]
    vout = measure.mean(time, nodes["VOUT"], start, end)
    levels = measure.boosted_levels(time, nodes, supply, start, end)
    power = supplied(time, nodes, start, end)
    limits = thresholds(corner, vout, table)

    # A switch that never crosses its threshold leaves no gap, while the swings still show why.
    try:
        return Figures(levels, measure.phase_gaps(time, nodes, limits, supply, start, end), vout=vout,
                       drawn=power)
    except measure.TransitionError as error:
        return Figures(levels, None, str(error), vout, power)


def trim_top(path=SPEC):
    """Top of the clock's trim window in Hz."""
    return spec.load(path).clock["trim_top_mhz"] * 1e6


def predicted_current(sizes, corner, vout):
    """The sizer's driver current for the built sizes at the top of the trim window, in A."""
    predict = getattr(sizing, "predicted_driver_current", None)
    if predict is None:
        raise DartpumpError("dartpump.sizing has no predicted_driver_current, so the driver current "
                            "has no prediction")
    current = predict(sizes, corner, vout)
    if not measure.finite(current, "the predicted driver current") > 0:
        raise DartpumpError(f"the predicted driver current is {current:g} A")
    return float(current)


def running_oxide(folder, corner):
    """The greatest oxide voltage of every device of both cells over the last period of the run."""
    devices = oxide.devices(folder / "cells.spice", folder / "run.sp")
    time, vectors = measure.read_raw(folder / RAW)
    found = oxide.stresses(time, vectors, devices, oxide_thresholds(corner), time[-1] - MEASURED * PERIOD,
                           time[-1], run=RAW)

    # every node of both cells is in the file, so it goes once read
    (folder / RAW).unlink()
    return oxide.worst(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sizes = os.environ.get("DARTPUMP_SIZES") or SIZES
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise DartpumpError("SIGNOFF_CORNER is not set, so the thresholds are unknown")
        found = figures(folder / "gap.txt", corner)
        measured = found.drawn.charge * trim_top()
        worst = running_oxide(folder, corner)
    except DartpumpError as error:
        print(f"gap: {error}", file=sys.stderr)
        return 1

    # A prediction that fails leaves out its two figures, so that the driver_model row fails for
    # want of them while the rows of the bench's own figures are still judged.
    try:
        predicted = predicted_current(sizes, corner, found.vout)
    except DartpumpError as error:
        print(f"gap: no prediction of the driver current, because {error}", file=sys.stderr)
        predicted = None

    levels = found.levels
    print(f"swing_top = {levels['G_TOP'].swing:.4f}")
    print(f"swing_bot = {levels['G_BOT'].swing:.4f}")
    print(f"swing_min = {min(levels['G_TOP'].swing, levels['G_BOT'].swing):.4f}")
    print(f"off_level_mv = {max(abs(levels[g].off) for g in ('G_TOP', 'G_BOT')) * 1e3:.2f}")
    print(f"complement_min = {min(levels['G_TOPB'].swing, levels['G_BOTB'].swing):.4f}")
    print(f"driver_ua = {measured * 1e6:.3f}")
    if predicted is not None:
        print(f"driver_predicted_ua = {predicted * 1e6:.3f}")
        print(f"driver_error_pct = {(measured - predicted) / predicted * 100:.3f}")
    print(f"running oxide: {oxide.describe(worst)}, class {worst.device.group}")
    print(f"oxide_v = {worst.voltage:.4f}")

    # no gap is printed then, so that the gap rows fail for want of it
    if found.gaps is None:
        print(f"gap: no gap, because {found.why}", file=sys.stderr)
        return 0
    worst = found.gaps.worst
    print(f"least gap at the edge of {worst.edge * 1e9:.3f} ns into phase {worst.phase}: "
          f"{worst.last_off} off last, {worst.first_on} on first")
    print(f"gap_min_ps = {found.gaps.least * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
