import os
import sys
from pathlib import Path

from dartpump import DartpumpError, measure

NODES = ("CLK", "VIN", "VOUT", "G_IN", "G_TOP", "G_BOT", "G_GND")
RUNS = {"low": 12.5e6, "mid": 50e6, "high": 100e6}
MEASURED = 2                # last periods of each run
RATIO = 0.5

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gap import thresholds  # noqa: E402
from stage import LOAD, SIZES, predict  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sizes = os.environ.get("DARTPUMP_SIZES") or SIZES
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise DartpumpError("SIGNOFF_CORNER is not set, so the thresholds and the prediction are unknown")
        lines = []
        for name, fs in RUNS.items():
            time, vectors = measure.read_wrdata(folder / f"rout_{name}.txt")
            if vectors.shape[1] != len(NODES):
                raise DartpumpError(f"rout_{name}.txt holds {vectors.shape[1]} vectors, not {len(NODES)}")
            nodes = dict(zip(NODES, vectors.T))
            period = 1 / fs
            supply = float(nodes["VIN"][-1])
            start, end = time[-1] - MEASURED * period, time[-1]
            vout = measure.average(time, nodes["VOUT"], period, MEASURED)
            drift = measure.drift(time, nodes["VOUT"], period)
            levels = measure.boosted_levels(time, nodes, supply, start, end, gates=("G_TOP", "G_BOT"))
            limits = thresholds(corner, measure.mean(time, nodes["VOUT"], start, end))
            gaps = measure.phase_gaps(time, nodes, limits, supply, start, end)
            swing = {"SW_TOP": levels["G_TOP"].swing, "SW_BOT": levels["G_BOT"].swing}
            measured = (RATIO * supply - vout) / LOAD
            predicted = predict(sizes, corner, max(gaps.least, 0.0), swing, fs)["rout_exact_ohm"]
            lines += [
                f"rout_{name}_ohm = {measured:.4f}",
                f"rout_{name}_pred_ohm = {predicted:.4f}",
                f"err_{name}_pct = {abs(measured - predicted) / predicted * 100:.3f}",
                f"swing_{name}_top = {swing['SW_TOP']:.4f}",
                f"swing_{name}_bot = {swing['SW_BOT']:.4f}",
                f"gap_{name}_ps = {gaps.least * 1e12:.2f}",
                f"drift_{name}_mv = {drift * 1e3:.4f}",
            ]
    except DartpumpError as error:
        print(f"rout: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
