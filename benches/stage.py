import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dartpump import DartpumpError, measure
from dartpump.kit import kit_root

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).resolve().with_suffix(".sp")
SIZES = "build/sizing/dartpump.json"
TOOL = ROOT / ".venv" / "bin" / "dartpump"

FS = 50e6
EDGE = 50e-12
LOAD = 1e-3
RATIO = 0.5                 # conversion ratio of the 2:1 stage
BOOSTED = ("SW_TOP", "SW_BOT")

# The output settles with a time constant of 35 to 41 ns (Rout times the output capacitance), so
# about 2 % of the start error is left in the last two of 10 periods. Started from the prediction,
# that was under 0.1 mV, and the drift figure shows it.
PERIODS = 10
WINDOW = 2

# the prediction holds Vout = RATIO * VIN - Rout * I exactly, so a larger miss is another supply
SUPPLY_SLACK = 0.5e-3

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector", re.I | re.M)


# SETTINGS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise DartpumpError(f"{name} is not set")
    return value


def existing(name):
    path = Path(setting(name))
    if not path.exists():
        raise DartpumpError(f"{name} names {path}, which does not exist")
    return path


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise DartpumpError(f"{name}: cannot read {text!r} as a number") from None


def lookup(data, keys, source):
    for depth, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise DartpumpError(f"{source} has no {'.'.join(keys[:depth + 1])}")
        data = data[key]
    if isinstance(data, bool) or not isinstance(data, (int, float)):
        raise DartpumpError(f"{source}: {'.'.join(keys)} must be a number, got {data!r}")
    return float(data)


def drive(path, corner, vdd):
    """Kit, gap, boosted swings and start value of the corner, from the sizes file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DartpumpError(f"{path}: no such file") from None
    except (OSError, json.JSONDecodeError) as error:
        raise DartpumpError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("kit"), str):
        raise DartpumpError(f"{path} has no kit")

    gap = lookup(data, ["driver", "gap_ps", corner], path)
    longest = round((0.5 / FS - 2 * EDGE) * 1e12, 6)
    if not 0 <= gap < longest:
        raise DartpumpError(f"{path}: driver.gap_ps.{corner} must be at least 0 and below {longest:g}, got {gap:g}")
    swing = {}
    for name in BOOSTED:
        swing[name] = lookup(data, ["report", "corners", corner, "swing", name], path)
        if not 0 < swing[name] <= 1:
            raise DartpumpError(f"{path}: the swing of {name} at {corner} must be above 0 and at most 1, "
                                f"got {swing[name]:g}")
    start = lookup(data, ["report", "corners", corner, "vout_exact_v"], path)
    if not 0 < start < vdd:
        raise DartpumpError(f"{path}: vout_exact_v at {corner} must lie between 0 and {vdd:g} V, "
                            f"got {start:g}")
    return data["kit"], gap * 1e-12, swing, start


# SIMULATION

def write_deck(folder, corner, header, netlist, gap, swing, start):
    parameters = {"fs": FS, "gap": gap, "edge": EDGE, "k_top": swing["SW_TOP"], "k_bot": swing["SW_BOT"],
                  "vout0": start, "load": LOAD, "periods": PERIODS}
    lines = [
        f"* stage bench of power_stage at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()),
        DECK.read_text(),
    ]
    (folder / "stage.sp").write_text("\n".join(lines))


def simulate(folder, kit):
    """Run the deck on one thread and return the time and VOUT."""
    if shutil.which("ngspice") is None:
        raise DartpumpError("ngspice is not on the PATH")
    root = kit_root(kit)
    init = root / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = init.read_text()
    except OSError as error:
        raise DartpumpError(f"cannot read {init}: {error.strerror}") from None
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")

    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    found = ERRORS.search(log.read_text())
    if result.returncode != 0 or found:
        cause = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise DartpumpError(f"ngspice failed ({cause}); see {log}")

    time, vectors = measure.read_wrdata(folder / "vout.txt")
    if vectors.shape[1] != 1:
        raise DartpumpError(f"{folder / 'vout.txt'} holds {vectors.shape[1]} vectors, not VOUT alone")
    check_end(time)
    return time, vectors[:, 0]


def check_end(time):
    if abs(time[-1] - PERIODS / FS) > 1e-3 / FS:
        raise DartpumpError(f"the run ended at {time[-1]:.6g} s, not at {PERIODS / FS:.6g} s")


# PREDICTION

def predict(sizes, corner, gap, swing, fs=FS):
    """The tool's exact output, Rout and ripple for the built sizes at a corner, clock, gap and swings."""
    command = [str(TOOL), "predict", "--sizes", str(sizes), "--corner", corner, "--fs", f"{fs:.9g}",
               "--gap", f"{gap:.9g}", "--iout", f"{LOAD:g}", "--json"]
    if os.environ.get("DARTPUMP_PARASITICS"):
        command += ["--parasitics", os.environ["DARTPUMP_PARASITICS"]]
    for name in BOOSTED:
        command += ["--swing", f"{name}={swing[name]:.9g}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DartpumpError(f"cannot run {TOOL}: {error.strerror}") from None
    if result.returncode != 0:
        message = result.stderr.strip().splitlines()
        raise DartpumpError(f"dartpump predict failed: {message[-1] if message else result.returncode}")
    try:
        data = json.loads(result.stdout)
    except json.JSONDecodeError as error:
        raise DartpumpError(f"dartpump predict printed no JSON object: {error}") from None
    if not isinstance(data, dict):
        raise DartpumpError("dartpump predict printed no JSON object")
    return {key: lookup(data, [key], "the prediction")
            for key in ("vout_exact_v", "rout_exact_ohm", "ripple_exact_v")}


def check_prediction(prediction, vdd):
    """Refuse a prediction with no output resistance, or made at another supply than the corner's."""
    if not prediction["rout_exact_ohm"] > 0:
        raise DartpumpError(f"the predicted Rout must be positive, got {prediction['rout_exact_ohm']:g} Ohm")
    if prediction["ripple_exact_v"] < 0:
        raise DartpumpError(f"the predicted ripple must not be negative, got {prediction['ripple_exact_v']:g} V")
    implied = RATIO * vdd - prediction["rout_exact_ohm"] * LOAD
    if abs(prediction["vout_exact_v"] - implied) > SUPPLY_SLACK:
        raise DartpumpError(f"the predicted output {prediction['vout_exact_v']:.5f} V is not that of "
                            f"{vdd:g} V and {prediction['rout_exact_ohm']:.3f} Ohm ({implied:.5f} V)")


# FIGURES

def figures(time, vout, prediction, vdd):
    period = 1 / FS
    average = measure.average(time, vout, period, WINDOW)
    rout = (RATIO * vdd - average) / LOAD
    predicted = prediction["rout_exact_ohm"]
    return [
        ("vout_v", f"{average:.6f}"),
        ("vout_pred_v", f"{prediction['vout_exact_v']:.6f}"),
        ("vout_err_mv", f"{(average - prediction['vout_exact_v']) * 1e3:.4f}"),
        ("ripple_mv", f"{measure.ripple(time, vout, period, WINDOW) * 1e3:.4f}"),
        ("ripple_pred_mv", f"{prediction['ripple_exact_v'] * 1e3:.4f}"),
        ("rout_ohm", f"{rout:.4f}"),
        ("rout_pred_ohm", f"{predicted:.4f}"),
        ("rout_err_pct", f"{abs(rout - predicted) / predicted * 100:.3f}"),
        ("drift_mv", f"{measure.drift(time, vout, period) * 1e3:.5f}"),
    ]


def main():
    try:
        corner = setting("SIGNOFF_CORNER")
        vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
        if not vdd > 0:
            raise DartpumpError(f"SIGNOFF_VDD must be positive, got {vdd:g}")
        folder = existing("SIGNOFF_DIR").resolve()
        header = existing("SIGNOFF_HEADER").resolve()
        netlist = existing("SIGNOFF_NETLIST").resolve()
        sizes = os.environ.get("DARTPUMP_SIZES") or SIZES

        kit, gap, swing, start = drive(ROOT / sizes, corner, vdd)
        prediction = predict(sizes, corner, gap, swing)
        check_prediction(prediction, vdd)
        write_deck(folder, corner, header, netlist, gap, swing, start)
        time, vout = simulate(folder, kit)
        results = figures(time, vout, prediction, vdd)
    except DartpumpError as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
