import os
import sys
from pathlib import Path

from dartpump import DartpumpError, measure

NODES = ("CLK", "VIN", "VOUT", "G_IN", "G_TOP", "G_BOT", "G_GND", "VDD", "I_VDD", "I_VIN")
RUNS = {"low": 12.5e6, "mid": 50e6, "high": 100e6}
RATIO = 0.5

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gap import supplied, thresholds  # noqa: E402
from stage import LOAD, SIZES, predict  # noqa: E402


def figures(path, corner, fs, sizes):
    """Rout, its prediction and the settling of one run, each over the run's last period."""
    time, vectors = measure.read_wrdata(path)
    if vectors.shape[1] != len(NODES):
        raise DartpumpError(f"{path.name} holds {vectors.shape[1]} vectors, not {len(NODES)}")
    nodes = dict(zip(NODES, vectors.T))
    period = 1 / fs
    supply = float(nodes["VIN"][-1])
    start, end = time[-1] - period, time[-1]
    vout = measure.average(time, nodes["VOUT"], period, 1)
    drift = measure.drift(time, nodes["VOUT"], period)
    levels = measure.boosted_levels(time, nodes, supply, start, end, gates=("G_TOP", "G_BOT"))
    limits = thresholds(corner, measure.mean(time, nodes["VOUT"], start, end))
    gaps = measure.phase_gaps(time, nodes, limits, supply, start, end)
    swing = {"SW_TOP": levels["G_TOP"].swing, "SW_BOT": levels["G_BOT"].swing}
    power = supplied(time, nodes, start, end)
    drop = RATIO * supply - vout
    if not drop > 0:
        raise DartpumpError(f"{path.name}: the output {vout:.4f} V is not below half the input")
    measured = drop / LOAD
    predicted = predict(sizes, corner, max(gaps.least, 0.0), swing, fs)["rout_exact_ohm"]
    return {
        "ohm": measured,
        "pred_ohm": predicted,
        "err_pct": abs(measured - predicted) / predicted * 100,
        "top": swing["SW_TOP"],
        "bot": swing["SW_BOT"],
        "gap_ps": gaps.least * 1e12,
        "drift_mv": drift * 1e3,
        "drift_pct": abs(drift) / drop * 100,
        "efficiency_pct": power.efficiency * 100,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sizes = os.environ.get("DARTPUMP_SIZES") or SIZES
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise DartpumpError("SIGNOFF_CORNER is not set, so the thresholds and the prediction are unknown")
        found = {name: figures(folder / f"rout_{name}.txt", corner, fs, sizes) for name, fs in RUNS.items()}
    except DartpumpError as error:
        print(f"rout: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        print(f"rout_{name}_ohm = {values['ohm']:.4f}")
        print(f"rout_{name}_pred_ohm = {values['pred_ohm']:.4f}")
        print(f"err_{name}_pct = {values['err_pct']:.3f}")
        print(f"swing_{name}_top = {values['top']:.4f}")
        print(f"swing_{name}_bot = {values['bot']:.4f}")
        print(f"gap_{name}_ps = {values['gap_ps']:.2f}")
        print(f"drift_{name}_mv = {values['drift_mv']:.4f}")
        print(f"drift_{name}_pct = {values['drift_pct']:.4f}")
        print(f"efficiency_{name}_pct = {values['efficiency_pct']:.3f}")
    print(f"drift_pct = {max(values['drift_pct'] for values in found.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
