import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from dartpump import DartpumpError, spice  # noqa: E402
from dartpump.files import publish  # noqa: E402
from stage import predict  # noqa: E402  benches/stage.py, which the rout bench also uses

RUNS = ROOT / "build" / "signoff" / "dartpump" / "spec" / "rout"
SIZES = ROOT / "build" / "sizing" / "dartpump.json"
OUTPUT = ROOT / "doc" / "phase_driver_rout.png"
CORNERS = {"tt": "black", "ss_hot": "tab:blue", "ff_cold": "tab:red"}
RUN_CLOCKS = {"low": 12.5e6, "mid": 50e6, "high": 100e6}
SWEEP = [5e6 * (40 ** (index / 24)) for index in range(25)]     # 5 to 200 MHz


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"rout_plot: {message}\n")


def figures(corner):
    """What the rout bench's post script printed at a corner."""
    path = RUNS / corner / "post.log"
    try:
        text = path.read_text()
    except OSError:
        raise DartpumpError(f"{path}: no figures of the rout bench; run signoff first") from None
    values = {}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in RUN_CLOCKS:
        for key in (f"rout_{name}_ohm", f"rout_{name}_pred_ohm", f"swing_{name}_top", f"swing_{name}_bot",
                    f"gap_{name}_ps"):
            if key not in values:
                raise DartpumpError(f"{path} has no {key}")
    return values


def main(argv=None):
    parser = OneLineParser(description="measured and predicted Rout of the extracted pair against frequency")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--run", required=True, help="the commit of the signoff run, for the title")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    try:
        for corner, colour in CORNERS.items():
            values = figures(corner)

            # the tool along the sweep, at the swing and gap measured at 50 MHz
            swing = {"SW_TOP": values["swing_mid_top"], "SW_BOT": values["swing_mid_bot"]}
            gap = values["gap_mid_ps"] * 1e-12
            curve = [predict(arguments.sizes, corner, gap, swing, fs)["rout_exact_ohm"] for fs in SWEEP]
            axes.loglog([fs / 1e6 for fs in SWEEP], curve, color=colour, linewidth=1.0,
                        label=f"{corner}, predicted")
            clocks = [fs / 1e6 for fs in RUN_CLOCKS.values()]
            axes.loglog(clocks, [values[f"rout_{name}_ohm"] for name in RUN_CLOCKS], "o", color=colour,
                        label=f"{corner}, measured")
            axes.loglog(clocks, [values[f"rout_{name}_pred_ohm"] for name in RUN_CLOCKS], "x", color=colour,
                        markersize=8)
    except DartpumpError as error:
        plt.close(figure)
        print(f"rout_plot: {error}", file=sys.stderr)
        return 1
    axes.set_xlabel("clock frequency (MHz)")
    axes.set_ylabel("Rout at 1 mA (Ohm)")
    axes.set_title(f"extracted phase_driver and power_stage, signoff run at {arguments.run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    try:
        publish(Path(arguments.out), lambda partial: figure.savefig(partial, dpi=110, format="png"))
    finally:
        plt.close(figure)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
