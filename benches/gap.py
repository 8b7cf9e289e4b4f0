import os
import sys
from pathlib import Path

from dartpump import DartpumpError, measure
from dartpump.devices import Devices

NODES = ("CLK", "VIN", "VOUT", "G_IN", "G_TOP", "G_BOT", "G_GND", "G_TOPB", "G_BOTB")
PERIOD = 20e-9
MEASURED = 1                # last periods of the run


def thresholds(corner, vout):
    """Each switch's threshold from the device table, the boosted ones at the average output."""
    table = Devices()
    return {switch: table.threshold(corner, switch, vout) for switch in measure.SWITCHES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, vectors = measure.read_wrdata(folder / "gap.txt")
        if vectors.shape[1] != len(NODES):
            raise DartpumpError(f"{folder / 'gap.txt'} holds {vectors.shape[1]} vectors, not {len(NODES)}")
        nodes = dict(zip(NODES, vectors.T))
        supply = float(nodes["VIN"][-1])
        start, end = time[-1] - MEASURED * PERIOD, time[-1]
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise DartpumpError("SIGNOFF_CORNER is not set, so the thresholds are unknown")
        vout = measure.mean(time, nodes["VOUT"], start, end)
        levels = measure.boosted_levels(time, nodes, supply, start, end)
        limits = thresholds(corner, vout)
    except DartpumpError as error:
        print(f"gap: {error}", file=sys.stderr)
        return 1

    print(f"swing_top = {levels['G_TOP'].swing:.4f}")
    print(f"swing_bot = {levels['G_BOT'].swing:.4f}")
    print(f"swing_min = {min(levels['G_TOP'].swing, levels['G_BOT'].swing):.4f}")
    print(f"off_level_mv = {max(abs(levels[g].off) for g in ('G_TOP', 'G_BOT')) * 1e3:.2f}")
    print(f"complement_min = {min(levels['G_TOPB'].swing, levels['G_BOTB'].swing):.4f}")

    # A switch that never crosses its threshold leaves no gap, so none is printed and the gap
    # rows fail for want of it, while the swings above still show why.
    try:
        gaps = measure.phase_gaps(time, nodes, limits, supply, start, end)
    except measure.TransitionError as error:
        print(f"gap: no gap, because {error}", file=sys.stderr)
        return 0
    except DartpumpError as error:
        print(f"gap: {error}", file=sys.stderr)
        return 1
    worst = gaps.worst
    print(f"least gap at the edge of {worst.edge * 1e9:.3f} ns into phase {worst.phase}: "
          f"{worst.last_off} off last, {worst.first_on} on first")
    print(f"gap_min_ps = {gaps.least * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
