import os
import sys
from pathlib import Path

import numpy as np

from dartpump import DartpumpError, measure
from dartpump.devices import Devices

NODES = ("CLK", "EN", "VIN", "VOUT", "G_IN", "G_TOP", "G_BOT", "G_GND", "CT", "CB", "G_TOPB", "G_BOTB",
         "RESTN", "RESTP", "ENB")
RUNS = ("enoff_1.txt", "enoff_2.txt")
DISCHARGED = 0.05           # V, where VOUT has run down
RESTART = 150e-9            # s of the run after EN rises

# the power stage's switches, then the boosted block's devices: kind, drain, gate, source, bulk
SWITCHES = {
    "SW_IN": ("pmos", "CT", "G_IN", "VIN", "VIN"),
    "SW_TOP": ("nmos", "CT", "G_TOP", "VOUT", "VSS"),
    "SW_BOT": ("pmos", "CB", "G_BOT", "VOUT", "VOUT"),
    "SW_GND": ("nmos", "CB", "G_GND", "VSS", "VSS"),
}
BOOSTED = {
    "clamp_top": ("nmos", "G_TOP", "G_TOPB", "VOUT", "VSS"),
    "clamp_topb": ("nmos", "G_TOPB", "G_TOP", "VOUT", "VSS"),
    "clamp_bot": ("pmos", "G_BOT", "G_BOTB", "VOUT", "VOUT"),
    "clamp_botb": ("pmos", "G_BOTB", "G_BOT", "VOUT", "VOUT"),
    "rest_top": ("nmos", "G_TOP", "RESTN", "VOUT", "VSS"),
    "rest_topb": ("nmos", "G_TOPB", "RESTN", "VOUT", "VSS"),
    "rest_bot": ("pmos", "G_BOT", "RESTP", "VOUT", "VOUT"),
    "rest_botb": ("pmos", "G_BOTB", "RESTP", "VOUT", "VOUT"),
    "restn_p": ("pmos", "RESTN", "EN", "VIN", "VIN"),
    "restn_n": ("nmos", "RESTN", "EN", "VOUT", "VSS"),
    "restp_p": ("pmos", "RESTP", "ENB", "VOUT", "VOUT"),
    "restp_n": ("nmos", "RESTP", "ENB", "VSS", "VSS"),
    "en_p": ("pmos", "ENB", "EN", "VIN", "VIN"),
    "en_n": ("nmos", "ENB", "EN", "VSS", "VSS"),
}


def thresholds(corner):
    """Thresholds of each kind with its source at its rail, from the device table."""
    table = Devices()
    return {"vt_n": table.threshold(corner, "SW_GND"), "vt_p": table.threshold(corner, "SW_IN")}


def devices(table, limits):
    return [(name, kind, drain, gate, source, bulk, limits["vt_n" if kind == "nmos" else "vt_p"])
            for name, (kind, drain, gate, source, bulk) in table.items()]


def edges(time, en, supply):
    falls = measure.crossings(time, en, supply / 2, False)
    rises = measure.crossings(time, en, supply / 2, True)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise DartpumpError("EN must fall once and then rise once")
    return falls[0], rises[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise DartpumpError("SIGNOFF_CORNER is not set, so the thresholds are unknown")
        limits = thresholds(corner)
        everything = devices({**SWITCHES, **BOOSTED}, limits)
        block = devices(BOOSTED, limits)
        worst = {"fall": None, "restart": None, "restart_block": None}
        for run in RUNS:
            time, vectors = measure.read_wrdata(folder / run)
            if vectors.shape[1] != len(NODES):
                raise DartpumpError(f"{run} holds {vectors.shape[1]} vectors, not {len(NODES)}")
            nodes = dict(zip(NODES, vectors.T), VSS=np.zeros_like(time))
            supply = float(nodes["VIN"][0])
            fall, rise = edges(time, nodes["EN"], supply)
            low = measure.crossings(time, nodes["VOUT"], DISCHARGED, False)
            low = low[low > fall]
            if not len(low) or low[0] > rise:
                raise DartpumpError(f"{run}: VOUT is not below {DISCHARGED * 1e3:g} mV before EN rises")
            if time[-1] < rise + RESTART * 0.99:
                raise DartpumpError(f"{run}: the run ends {(time[-1] - rise) * 1e9:.1f} ns after EN rises")
            found = {"fall": measure.oxide_peak(time, nodes, everything, fall, low[0]),
                     "restart": measure.oxide_peak(time, nodes, everything, rise, time[-1]),
                     "restart_block": measure.oxide_peak(time, nodes, block, rise, time[-1])}
            for key, peak in found.items():
                if worst[key] is None or peak.voltage > worst[key][1].voltage:
                    worst[key] = (run, peak)
    except DartpumpError as error:
        print(f"enoff: {error}", file=sys.stderr)
        return 1
    for key, (run, peak) in worst.items():
        print(f"{key}: {peak.voltage:.3f} V on {peak.device} across its {peak.across} in {run} "
              f"at {peak.time * 1e9:.1f} ns")
    print(f"oxide_v = {worst['fall'][1].voltage:.4f}")
    print(f"restart_v = {worst['restart'][1].voltage:.4f}")
    print(f"restart_block_v = {worst['restart_block'][1].voltage:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
