import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

# one thread for numpy, which reads these as it is imported
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dartpump import DartpumpError, parasitics, sizes as sizes_file  # noqa: E402
from dartpump.devices import Devices  # noqa: E402
from dartpump.files import publish  # noqa: E402
from dartpump.kit import mim_capacitance, mim_density  # noqa: E402

CELL = "power_stage"
CONFIG = ROOT / "signoff" / "dartpump.toml"
EXTRACTED = ROOT / "build" / "extracted"
SIZES = ROOT / "build" / "sizing" / "dartpump.json"
OUTPUT = ROOT / parasitics.TABLE
CORNER = "tt"
BOOSTED = ("SW_TOP", "SW_BOT")
EXTRACT_TIMEOUT = 900           # seconds; the extraction takes about a minute
WIDTH_TOLERANCE = 1e-6          # relative, between the extracted fingers and the sizes file


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"parasitics: {message}\n")


# EXTRACTION

def extract(cell=CELL):
    """Run signoff's extraction of a built cell and return the netlist it wrote."""
    if shutil.which("signoff") is None:
        raise DartpumpError("signoff is not on the PATH")
    netlist = EXTRACTED / f"{cell}.spice"
    started = time.time()
    try:
        result = subprocess.run(["signoff", "extract", str(CONFIG), cell], cwd=ROOT, capture_output=True,
                                text=True, timeout=EXTRACT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DartpumpError(f"signoff extract of {cell} took over {EXTRACT_TIMEOUT} s") from None
    if result.returncode != 0:
        lines = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise DartpumpError(f"signoff extract of {cell} failed with status {result.returncode}: "
                            f"{lines[-1] if lines else 'no output'}")

    # A netlist older than this run is left over from an earlier build.
    if not netlist.is_file() or netlist.stat().st_mtime < started - 1:
        raise DartpumpError(f"signoff extract of {cell} did not write {netlist}")
    return netlist


def write(data, out):
    """The table as JSON, through a partial copy, so that a failure leaves the old table whole."""
    publish(out, lambda partial: partial.write_text(json.dumps(data, indent=1) + "\n"))


# SIZES AND ON-RESISTANCE

def read_sizes(path):
    """The sizes the cell was built from, and the report of the typical corner beside them."""
    sizes = sizes_file.load(path)
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError:
        raise DartpumpError(f"{path}: not the JSON that dartpump size writes") from None
    report = data.get("report")
    corners = report.get("corners") if isinstance(report, dict) else None
    report = corners.get(CORNER) if isinstance(corners, dict) else None
    if not isinstance(report, dict):
        raise DartpumpError(f"{path}: no report of corner {CORNER}; run dartpump size")
    return sizes, report


def report_number(report, key, path):
    value = report.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DartpumpError(f"{path}: the report of corner {CORNER} has no number {key}")
    return float(value)


def on_resistance(devices, report, path):
    """Ron W of each switch at tt, the boosted ones at their swing and the output voltage."""
    vout = report_number(report, "vout_exact_v", path)
    source = min(max(vout, devices.sources[0]), devices.sources[-1])
    swing = report.get("swing")
    result = {}
    for name in parasitics.SWITCH_NETS:
        if name in BOOSTED:
            if isinstance(swing, dict) and name in swing:
                drive = report_number(swing, name, path)
            else:
                drive = report_number(report, "boosted_swing", path)
            result[name] = devices.ron_um(CORNER, name, drive, source)
        else:
            result[name] = devices.ron_um(CORNER, name)
    return result


# TABLE

def drawn_width(extracted, name):
    return sum(parasitics.finger_width(finger) for finger in extracted.switch_fingers(name))


def table(extracted, sizes, ron_um):
    switches = list(parasitics.SWITCH_NETS)
    widths = {name: drawn_width(extracted, name) for name in switches}
    for name in switches:
        sized = sizes_file.switch_width(sizes, name)
        if abs(widths[name] - sized) > WIDTH_TOLERANCE * sized:
            raise DartpumpError(f"the extracted fingers of {name} add up to {widths[name]:g} um against "
                                f"{sized:g} um in the sizes file; extract the cell built from these sizes")
    units = extracted.mim_units()
    if len(units) != sizes["flying.units"]:
        raise DartpumpError(f"the extracted cell has {len(units)} cap_cmim units against "
                            f"{sizes['flying.units']} in the sizes file")

    switch_ohm, wiring_ohm = {}, {}
    for name in switches:
        path, alone = parasitics.switch_path(extracted, name, ron_um[name])
        switch_ohm[name] = alone
        wiring_ohm[name] = path - alone

    density = mim_density(sizes["kit"])
    flying = 0.0
    for unit in units:
        sides = []
        for key in ("w", "l"):
            if key not in unit.parameters:
                raise DartpumpError(f"the cap_cmim {unit.name} has no parameter {key}")
            sides.append(parasitics.number(unit.parameters[key], unit.name) * 1e6)
            if sides[-1] <= 0:
                raise DartpumpError(f"the cap_cmim {unit.name} has {key} of {sides[-1]:g} um")
        flying += mim_capacitance(*sides, density)
    bottom = parasitics.plate_capacitance(extracted, "CB")
    top = parasitics.plate_capacitance(extracted, "CT")

    # Both plates always couple to something, so a zero means an extraction without capacitance.
    for plate, farad in (("CB", bottom), ("CT", top)):
        if farad <= 0:
            raise DartpumpError(f"the extracted netlist has no capacitance from {plate} to another net")
    spread = parasitics.output_gate_spread(extracted)

    return {
        "generated_by": "Generated by tools/parasitics.py from signoff's extraction of the built power_stage "
                        "cell, not to be edited by hand.",
        "sizes": {
            "flying_units": sizes["flying.units"],
            "flying_pf": float(sizes["flying.capacitance_pf"]),
            "switch_width_um": {name: float(sizes_file.switch_width(sizes, name)) for name in switches},
            "output_length_um": float(sizes["output.length_um"]),
        },
        "corner": CORNER,
        "ron_um": ron_um,
        "switch_width_um": widths,
        "switch_ohm": switch_ohm,
        "wiring_ohm": wiring_ohm,
        "wiring_pct": {name: 100 * wiring_ohm[name] / switch_ohm[name] for name in switches},
        "flying_f": flying,
        "bottom_plate_f": bottom,
        "top_plate_f": top,
        "bottom_plate_ratio": bottom / flying,
        "top_plate_ratio": top / flying,
        "output_gate_ohm": {"least": min(spread), "greatest": max(spread), "mean": sum(spread) / len(spread)},
        "output_devices": len(spread),
    }


def main(argv=None):
    parser = OneLineParser(description="tabulate the wiring and plate capacitances of the extracted power stage")
    parser.add_argument("--sizes", default=str(SIZES), help="the sizes the cell was built from")
    parser.add_argument("--netlist", help="an extracted netlist to read instead of running signoff extract")
    parser.add_argument("--devices", default=str(ROOT / "data" / "devices.json"))
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)

    try:
        sizes, report = read_sizes(arguments.sizes)
        devices = Devices(arguments.devices)
        ron_um = on_resistance(devices, report, arguments.sizes)
        netlist = Path(arguments.netlist) if arguments.netlist else extract()
        data = table(parasitics.read(netlist), sizes, ron_um)
        out = Path(arguments.out)
        write(data, out)
    except (DartpumpError, OSError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1

    print(f"wrote {out}")
    print(f"{'switch':8} {'width um':>9} {'switch ohm':>11} {'wiring ohm':>11} {'wiring %':>9}")
    for name in parasitics.SWITCH_NETS:
        print(f"{name:8} {data['switch_width_um'][name]:9.2f} {data['switch_ohm'][name]:11.3f} "
              f"{data['wiring_ohm'][name]:11.3f} {data['wiring_pct'][name]:9.2f}")
    print(f"flying capacitor {data['flying_f'] * 1e12:.2f} pF, bottom plate {100 * data['bottom_plate_ratio']:.3f} %, "
          f"top plate {100 * data['top_plate_ratio']:.3f} %")
    spread = data["output_gate_ohm"]
    print(f"output capacitor {data['output_devices']} devices, {spread['least']:.3f} to {spread['greatest']:.3f} ohm "
          f"from VOUT to a gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
