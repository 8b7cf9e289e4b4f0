import os
import sys
from dataclasses import dataclass
from pathlib import Path

from dartpump import DartpumpError, measure
from dartpump.devices import Devices

NODES = ("CLK", "VIN", "VOUT", "G_IN", "G_TOP", "G_BOT", "G_GND", "G_TOPB", "G_BOTB")
PERIOD = 20e-9
MEASURED = 1                # last periods of the run


def thresholds(corner, vout, table=None):
    """Each switch's threshold from the device table, the boosted ones at the average output."""
    table = table or Devices()
    return {switch: table.threshold(corner, switch, vout) for switch in measure.SWITCHES}


@dataclass
class Figures:
    levels: dict                # measure.Boost of each boosted node
    gaps: object                # measure.Gaps, or None where a switch never crosses its threshold
    why: str = ""               # why there is no gap
    vout: float = 0.0


def figures(path, corner, table=None):
    """Swings, off levels and the gap of a run's waveforms, each switch at its own threshold."""
    time, vectors = measure.read_wrdata(path)
    if vectors.shape[1] != len(NODES):
        raise DartpumpError(f"{path} holds {vectors.shape[1]} vectors, not {len(NODES)}")
    nodes = dict(zip(NODES, vectors.T))
    supply = float(nodes["VIN"][-1])
    start, end = time[-1] - MEASURED * PERIOD, time[-1]
    vout = measure.mean(time, nodes["VOUT"], start, end)
    levels = measure.boosted_levels(time, nodes, supply, start, end)
    limits = thresholds(corner, vout, table)

    # A switch that never crosses its threshold leaves no gap, while the swings still show why.
    try:
        return Figures(levels, measure.phase_gaps(time, nodes, limits, supply, start, end), vout=vout)
    except measure.TransitionError as error:
        return Figures(levels, None, str(error), vout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise DartpumpError("SIGNOFF_CORNER is not set, so the thresholds are unknown")
        found = figures(folder / "gap.txt", corner)
    except DartpumpError as error:
        print(f"gap: {error}", file=sys.stderr)
        return 1

    levels = found.levels
    print(f"swing_top = {levels['G_TOP'].swing:.4f}")
    print(f"swing_bot = {levels['G_BOT'].swing:.4f}")
    print(f"swing_min = {min(levels['G_TOP'].swing, levels['G_BOT'].swing):.4f}")
    print(f"off_level_mv = {max(abs(levels[g].off) for g in ('G_TOP', 'G_BOT')) * 1e3:.2f}")
    print(f"complement_min = {min(levels['G_TOPB'].swing, levels['G_BOTB'].swing):.4f}")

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
