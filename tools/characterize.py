import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dartpump import DartpumpError, spice  # noqa: E402
from dartpump.kit import kit_root, mim_density, models_digest  # noqa: E402

LIMITS = [ROOT / "signoff" / "dartpump.limits.toml", ROOT / "signoff" / "dartpump_crossings.limits.toml"]
OUTPUT = ROOT / "data" / "devices.json"

# GRIDS
DRIVES = [0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00]
SOURCES = [round(0.400 + 0.025 * i, 3) for i in range(11)]
THRESHOLD_SOURCES = [round(0.300 + 0.025 * i, 3) for i in range(17)]    # VOUT of a bench at 12.5 MHz too
TAPERS = [6, 7, 8, 10, 12, 16, 20, 24]

# Devices as the switches are drawn: fingers of 5 um at the shortest length
FINGER = 5.0
FINGERS = 2
LENGTH = 0.13
WIDTH = FINGER * FINGERS
DROP = 0.01                     # drain to source for the on-resistance
RAMP = 1e-9                     # gate ramp for the gate charge, slow enough to be quasi-static
THRESHOLD_CURRENT = 100e-9      # per square, the constant-current threshold
THRESHOLD_DROP = 0.05
INVERTER_N, INVERTER_P = 1.0, 2.0
CAP_LENGTH, CAP_FINGER, CAP_FINGERS = 4.0, 10.0, 40

MODEL = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


def corners():
    """Every corner of the locked limits files, by name."""
    found = {}
    for path in LIMITS:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
        for corner in data["corner"]:
            entry = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                     "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
            if corner["name"] in found and found[corner["name"]] != entry:
                raise DartpumpError(f"corner {corner['name']} differs between the limits files")
            found[corner["name"]] = entry
    return found


def header(corner):
    return (f"* characterisation\n.lib cornerMOSlv.lib {MODEL[corner['process']]}\n"
            f".temp {corner['temp']}\n")


def device(name, kind, drain, gate, source, bulk, width=WIDTH, fingers=FINGERS, length=LENGTH):
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={width}u l={length}u ng={fingers}\n"


# ON-RESISTANCE

def ron_boosted(corner, kind):
    """Ron W over gate drive and source voltage, with the bulk as drawn: VSS for the NMOS, source for the PMOS."""
    vdd = corner["vdd"]
    sign = 1 if kind == "nmos" else -1
    bulk = "0" if kind == "nmos" else "s"
    deck = header(corner)
    deck += "Vs s 0 0.5\nVgs g s 1.0\nVds d s 0.01\n"
    deck += device("m", kind, "d", "g", "s", bulk)
    deck += ".control\n"
    lines = []
    for i, vs in enumerate(SOURCES):
        for j, drive in enumerate(DRIVES):
            lines.append(f"alter Vs dc = {vs}\nalter Vgs dc = {sign * drive * vdd}\n"
                         f"alter Vds dc = {-sign * DROP}\nop\nlet r_{i}_{j} = {DROP} / abs(i(Vds))\n"
                         f"print r_{i}_{j}\n")
    deck += "".join(lines) + ".endc\n.end\n"
    values = spice.run(deck)
    return [[values[f"r_{i}_{j}"] * WIDTH for j in range(len(DRIVES))] for i in range(len(SOURCES))]


def ron_plain(corner, kind):
    """Ron W at full drive, the NMOS with its source at VSS and the PMOS with its source at VIN."""
    vdd = corner["vdd"]
    deck = header(corner)
    if kind == "nmos":
        deck += f"Vg g 0 {vdd}\nVd d 0 {DROP}\n" + device("m", kind, "d", "g", "0", "0")
    else:
        deck += f"Vin vin 0 {vdd}\nVg g 0 0\nVd d 0 {vdd - DROP}\n" + device("m", kind, "d", "g", "vin", "vin")
    deck += f".control\nop\nlet r = {DROP} / abs(i(Vd))\nprint r\n.endc\n.end\n"
    return spice.run(deck)["r"] * WIDTH


# GATE CHARGE

def gate_charge_boosted(corner, kind):
    """Gate charge per um from off to on, for each drive and source voltage, drain at the source."""
    vdd = corner["vdd"]
    sign = 1 if kind == "nmos" else -1
    deck = header(corner)
    for i, vs in enumerate(SOURCES):
        bulk = "0" if kind == "nmos" else f"s{i}"
        deck += f"Vs{i} s{i} 0 {vs}\n"
        deck += f"Vg{i} g{i} s{i} pwl(0 0 {RAMP} {sign * vdd})\n"
        deck += device(f"m{i}", kind, f"s{i}", f"g{i}", f"s{i}", bulk)
    deck += f".tran {RAMP / 2000} {RAMP}\n.control\nrun\n"
    for i in range(len(SOURCES)):
        for j, drive in enumerate(DRIVES):
            deck += f"meas tran q_{i}_{j} integ i(Vg{i}) from=0 to={drive * RAMP}\n"
    deck += ".endc\n.end\n"
    values = spice.run(deck)
    return [[abs(values[f"q_{i}_{j}"]) / WIDTH for j in range(len(DRIVES))] for i in range(len(SOURCES))]


def gate_charge_plain(corner, kind):
    vdd = corner["vdd"]
    deck = header(corner)
    if kind == "nmos":
        deck += f"Vg g 0 pwl(0 0 {RAMP} {vdd})\n" + device("m", kind, "0", "g", "0", "0")
    else:
        deck += f"Vin vin 0 {vdd}\nVg g 0 pwl(0 {vdd} {RAMP} 0)\n" + device("m", kind, "vin", "g", "vin", "vin")
    deck += f".tran {RAMP / 2000} {RAMP}\n.control\nrun\nmeas tran q integ i(Vg) from=0 to={RAMP}\n.endc\n.end\n"
    return abs(spice.run(deck)["q"]) / WIDTH


# THRESHOLDS

def threshold_boosted(corner, kind):
    """Gate to source voltage drawing 100 nA W/L with 50 mV across, for each source voltage, bulk as drawn."""
    vdd = corner["vdd"]
    sign = 1 if kind == "nmos" else -1
    bulk = "0" if kind == "nmos" else "s"
    current = THRESHOLD_CURRENT * WIDTH / LENGTH
    deck = header(corner)
    deck += f"Vs s 0 0.5\nVgs g s 0\nVds d s {sign * THRESHOLD_DROP}\n"
    deck += device("m", kind, "d", "g", "s", bulk)
    deck += ".control\n"
    for i, vs in enumerate(THRESHOLD_SOURCES):
        deck += (f"alter Vs dc = {vs}\ndc Vgs 0 {sign * vdd} {sign * 1e-3}\n"
                 f"meas dc vt_{i} when i(Vds)={-sign * current}\nprint vt_{i}\n")
    deck += ".endc\n.end\n"
    values = spice.run(deck)
    return [abs(values[f"vt_{i}"]) for i in range(len(THRESHOLD_SOURCES))]


def threshold_plain(corner, kind):
    """The same for SW_GND with its source at VSS and SW_IN with its source at VIN."""
    vdd = corner["vdd"]
    current = THRESHOLD_CURRENT * WIDTH / LENGTH
    deck = header(corner)
    if kind == "nmos":
        deck += f"Vg g 0 0\nVd d 0 {THRESHOLD_DROP}\n" + device("m", kind, "d", "g", "0", "0")
        deck += f".control\ndc Vg 0 {vdd} 1e-3\nmeas dc vt when i(Vd)={-current}\nprint vt\n.endc\n.end\n"
    else:
        deck += f"Vin vin 0 {vdd}\nVg g vin 0\nVd d vin {-THRESHOLD_DROP}\n"
        deck += device("m", kind, "d", "g", "vin", "vin")
        deck += f".control\ndc Vg 0 {-vdd} -1e-3\nmeas dc vt when i(Vd)={current}\nprint vt\n.endc\n.end\n"
    return abs(spice.run(deck)["vt"])


# DRIVER CHAINS

def inverter(name, size, node_in, node_out, supply="vdd"):
    """Inverter of size times the unit, one finger of the unit per size step, as a chain is drawn."""
    return (device(f"n{name}", "nmos", node_out, node_in, "0", "0", width=INVERTER_N * size, fingers=size)
            + device(f"p{name}", "pmos", node_out, node_in, supply, supply, width=INVERTER_P * size,
                     fingers=size))


def inverter_charges(corner):
    """Input charge per um of inverter width, and the self-loading: supply charge per cycle over it.

    Sharp input edges keep the crowbar current out of the self-loading.
    """
    vdd = corner["vdd"]
    period = 2e-9
    deck = header(corner)
    deck += f"Vdd vdd 0 {vdd}\nVin in 0 pulse(0 {vdd} 0 5p 5p {period / 2} {period})\n"
    deck += inverter("1", 40, "in", "out")
    deck += (f".tran 1p {3 * period}\n.control\nrun\n"
             f"meas tran qin integ i(Vin) from={period} to={1.5 * period}\n"
             f"meas tran qdd integ i(Vdd) from={period} to={2 * period}\n.endc\n.end\n")
    values = spice.run(deck)
    width = 40 * (INVERTER_N + INVERTER_P)
    q_in = abs(values["qin"]) / width
    return q_in, abs(values["qdd"]) / width / q_in


def crowbar(corner, taper, q_in, self_loading):
    """Supply charge of a four-stage chain over its capacitive charge, less one.

    The chain drives an inverter of the next size on a supply of its own, so that its
    measured input charge is the load.
    """
    vdd = corner["vdd"]
    period = 4e-9
    deck = header(corner)
    deck += f"Vdd vdd 0 {vdd}\nVload vload 0 {vdd}\nVin n0 0 pulse(0 {vdd} 0 40p 40p {period / 2} {period})\n"
    sizes = [taper ** i for i in range(4)]
    for i, size in enumerate(sizes):
        deck += inverter(str(i), size, f"n{i}", f"n{i + 1}")
    deck += "Vsense n4 load 0\n" + inverter("load", taper ** 4, "load", "out", supply="vload")
    deck += (f".tran 1p {3 * period}\n.control\nrun\n"
             f"meas tran qdd integ i(Vdd) from={period} to={2 * period}\n"
             f"meas tran qload integ i(Vsense) from={period} to={1.5 * period}\n.endc\n.end\n")
    values = spice.run(deck)
    unit = INVERTER_N + INVERTER_P
    capacitive = abs(values["qload"])
    capacitive += sum(q_in * unit * size for size in sizes[1:])
    capacitive += sum(self_loading * q_in * unit * size for size in sizes)
    return abs(values["qdd"]) / capacitive - 1


# OUTPUT CAPACITOR

def cap_density(corner):
    """Gate capacitance of the output capacitor's device per um2 at each output voltage."""
    deck = header(corner)
    width = CAP_FINGER * CAP_FINGERS
    for i, vs in enumerate(SOURCES):
        deck += f"V{i} g{i} 0 dc {vs} ac 1\n"
        deck += device(f"c{i}", "nmos", "0", f"g{i}", "0", "0", width=width, fingers=CAP_FINGERS,
                       length=CAP_LENGTH)
    deck += ".control\nac lin 1 1meg 1meg\n"
    for i in range(len(SOURCES)):
        deck += f"let c_{i} = -imag(i(V{i})) / (2 * pi * 1e6)\nprint c_{i}\n"
    deck += ".endc\n.end\n"
    values = spice.run(deck)
    return [values[f"c_{i}"] / (width * CAP_LENGTH) for i in range(len(SOURCES))]


# PASSIVES FROM THE KIT

def bottom_plate_coupling():
    """Metal5 area capacitance to Metal1 in F/um2, from Magic's extraction rules."""
    path = kit_root("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    match = re.search(r"^\s*defaultoverlap\s+allm5 metal5 allm1 metal1\s+([0-9.]+)", path.read_text(), re.M)
    if not match:
        raise DartpumpError(f"{path} has no Metal5 to Metal1 overlap capacitance")
    return float(match.group(1)) * 1e-18


# ONE CORNER

def characterize(item):
    name, corner = item
    q_in, self_loading = inverter_charges(corner)
    area, perimeter = mim_density("ihp-sg13g2", corner["cap"])
    typical, _ = mim_density("ihp-sg13g2", "typ")
    return name, {
        **corner,
        "ron_um": {
            "SW_TOP": ron_boosted(corner, "nmos"),
            "SW_BOT": ron_boosted(corner, "pmos"),
            "SW_IN": ron_plain(corner, "pmos"),
            "SW_GND": ron_plain(corner, "nmos"),
        },
        "gate_charge_um": {
            "SW_TOP": gate_charge_boosted(corner, "nmos"),
            "SW_BOT": gate_charge_boosted(corner, "pmos"),
            "SW_IN": gate_charge_plain(corner, "pmos"),
            "SW_GND": gate_charge_plain(corner, "nmos"),
        },
        "threshold_v": {
            "SW_TOP": threshold_boosted(corner, "nmos"),
            "SW_BOT": threshold_boosted(corner, "pmos"),
            "SW_IN": threshold_plain(corner, "pmos"),
            "SW_GND": threshold_plain(corner, "nmos"),
        },
        "inverter": {"input_charge_um": q_in, "self_loading": self_loading,
                     "crowbar": {str(f): crowbar(corner, f, q_in, self_loading) for f in TAPERS}},
        "output_cap_density": cap_density(corner),
        "mim": {"area": area, "perimeter": perimeter,
                "bottom_plate": bottom_plate_coupling() / typical},
    }


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return match.group(1) if match else "unknown"


def main():
    parser = argparse.ArgumentParser(description="characterise the kit's devices for the sizing tool")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs side by side")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args()

    found = corners()
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = dict(pool.map(characterize, found.items()))
    data = {
        "generated_by": "tools/characterize.py, from ngspice runs of the kit's models; do not edit",
        "kit": "ihp-sg13g2",
        "models_sha256": models_digest("ihp-sg13g2"),
        "ngspice": ngspice_version(),
        "units": {"ron_um": "Ohm um", "gate_charge_um": "C/um", "input_charge_um": "C/um",
                  "output_cap_density": "F/um2", "threshold_v": "V, 100 nA W/L at 50 mV",
                  "mim.area": "F/um2", "mim.perimeter": "F/um"},
        "device": {"finger_um": FINGER, "fingers": FINGERS, "length_um": LENGTH, "drop_v": DROP,
                   "output_cap_length_um": CAP_LENGTH},
        "drives": DRIVES,
        "sources": SOURCES,
        "threshold_sources": THRESHOLD_SOURCES,
        "tapers": TAPERS,
        "corners": {name: results[name] for name in found},
    }
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}: {len(found)} corners")


if __name__ == "__main__":
    try:
        main()
    except DartpumpError as error:
        print(f"characterize: {error}", file=sys.stderr)
        sys.exit(1)
