import os
import sys
from pathlib import Path

import numpy as np

from dartpump import DartpumpError, measure, oxide
from dartpump.devices import Devices

RUNS = ("enoff_1.raw", "enoff_2.raw")
DISCHARGED = 0.05           # V, where VOUT has run down
RESTART = 150e-9            # s of the run after EN rises
GUARD = 1e-9                # s of the rest taken into the restart
WINDOWS = ("running", "resting", "restart")
BOOSTED = ("switches", "output_capacitor", "boosted")     # the gates that the rest state guards


def thresholds(corner):
    """Thresholds of each kind with its source at its rail, from the device table."""
    table = Devices()
    return {"nmos": table.threshold(corner, "SW_GND"), "pmos": table.threshold(corner, "SW_IN")}


def edges(time, en, supply):
    falls = measure.crossings(time, en, supply / 2, False)
    rises = measure.crossings(time, en, supply / 2, True)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise DartpumpError("EN must fall once and then rise once")
    return falls[0], rises[0]


def windows(path):
    """Waveforms of a run and its three windows: running until EN falls, resting, and the restart.

    The restart starts a guard time before the first edge of CLK or EN after the rest, so that
    it takes in the whole of that edge.
    """
    time, vectors = measure.read_raw(path)
    for node in ("clk", "en", "vdd", "vout"):
        if node not in vectors:
            raise DartpumpError(f"{path.name} has no vector {node}")
    supply = float(vectors["vdd"][0])
    fall, rise = edges(time, vectors["en"], supply)
    clock = np.concatenate([measure.crossings(time, vectors["clk"], supply / 2, sense) for sense in (True, False)])
    clock = clock[clock > fall]
    restart = (min(rise, clock.min()) if len(clock) else rise) - GUARD
    low = measure.crossings(time, vectors["vout"], DISCHARGED, False)
    low = low[low > fall]
    if not len(low) or low[0] > restart:
        raise DartpumpError(f"{path.name}: VOUT is not below {DISCHARGED * 1e3:g} mV before the restart")
    if time[-1] < rise + RESTART * 0.99:
        raise DartpumpError(f"{path.name}: the run ends {(time[-1] - rise) * 1e9:.1f} ns after EN rises")
    return time, vectors, {"running": (time[0], fall), "resting": (fall, restart), "restart": (restart, time[-1])}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise DartpumpError("SIGNOFF_CORNER is not set, so the thresholds are unknown")
        limits = thresholds(corner)
        devices = oxide.devices(folder / "cells.spice", folder / "run.sp")
        found = {window: [] for window in WINDOWS}
        for run in RUNS:
            time, vectors, spans = windows(folder / run)
            for window, (start, end) in spans.items():
                found[window] += oxide.stresses(time, vectors, devices, limits, start, end, run=run)

            # every node of both cells is in the file, so it goes once read
            (folder / run).unlink()
    except DartpumpError as error:
        print(f"enoff: {error}", file=sys.stderr)
        return 1

    groups = sorted({device.group for device in devices})
    print(f"{len(devices)} devices of {', '.join(sorted({device.cell for device in devices}))}")
    for window in WINDOWS:
        for group in groups:
            worst = oxide.worst(found[window], [group])
            print(f"{window}, {group}: {oxide.describe(worst)} in {worst.run}")
            print(f"{window}_{group}_v = {worst.voltage:.4f}")
            print(f"{window}_{group}_ps = {worst.above * 1e12:.1f}")
    held = oxide.worst(found["running"] + found["resting"])
    driver = [stress for stress in found["restart"] if stress.device.cell == "phase_driver"]
    print(f"oxide_v = {held.voltage:.4f}")
    print(f"oxide_boosted_v = {oxide.worst(found['running'] + found['resting'], BOOSTED).voltage:.4f}")
    print(f"restart_v = {oxide.worst(found['restart']).voltage:.4f}")
    print(f"restart_block_v = {oxide.worst(driver).voltage:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
