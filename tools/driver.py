import argparse
import os
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# one thread for numpy, which reads these as it is imported
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dartpump import DartpumpError, driver, sizes as sizes_file, spice  # noqa: E402
from dartpump.devices import Devices  # noqa: E402
from dartpump.kit import kit_root, models_digest  # noqa: E402
from parasitics import extract, write  # noqa: E402  tools/parasitics.py, beside this file

sys.path.insert(0, str(ROOT / "benches"))
import gap  # noqa: E402  the gap bench's own measurement

CELLS = ("phase_driver", "power_stage")
SIZES = ROOT / "build" / "sizing" / "dartpump.json"
DECK = ROOT / "benches" / "gap.sp"
LAYOUT = ROOT / "build" / "gds" / "phase_driver.gds"
OUTPUT = ROOT / driver.TABLE
RUN_TIMEOUT = 1200              # seconds for one corner


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"driver: {message}\n")


# ONE CORNER

def header(corner):
    """The kit's model sections of a corner of the device table, as signoff loads them."""
    folder = kit_root("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner['res']}",
                "CAP": f"cap_{corner['cap']}", "HBT": "hbt_typ",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def deck_body():
    """The gap bench without its title line, with the project's root put in as signoff puts it."""
    try:
        lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    except OSError as error:
        raise DartpumpError(f"{DECK}: {error}") from None
    return "\n".join(lines[1:]) + "\n"


def run_corner(item):
    """Gap, swings, off levels and complement swings of one corner, from the gap bench's waveforms."""
    name, corner, netlists, devices = item
    deck = f"* gap bench at {name}\n" + header(corner)
    deck += "".join(f".include {path}\n" for path in netlists) + deck_body()
    with tempfile.TemporaryDirectory(prefix=f"driver-{name}-") as folder:
        started = time.time()
        spice.run(deck, timeout=RUN_TIMEOUT, folder=folder)
        seconds = time.time() - started
        found = gap.figures(Path(folder) / "gap.txt", name, Devices(devices))
    if found.gaps is None:
        raise DartpumpError(f"{name}: no gap, because {found.why}")
    levels = found.levels
    return name, {
        "gap_ps": found.gaps.least * 1e12,
        "swing": {"SW_TOP": levels["G_TOP"].swing, "SW_BOT": levels["G_BOT"].swing},
        "off_level_mv": {"SW_TOP": levels["G_TOP"].off * 1e3, "SW_BOT": levels["G_BOT"].off * 1e3},
        "complement_swing": {"SW_TOP": levels["G_TOPB"].swing, "SW_BOT": levels["G_BOTB"].swing},
        "vout_v": found.vout,
        "run_s": seconds,
    }


# TABLE

def drawn_sizes(path):
    """The sizes of the drawn pair that the sizer compares with its points."""
    sizes = sizes_file.load(path)
    plan = sizes_file.load_driver(path)
    if plan is None:
        raise DartpumpError(f"{path} has no driver section with chains; run dartpump size")
    section = sizes_file.written(path)["driver"]
    return {
        "flying_pf": float(sizes["flying.capacitance_pf"]),
        "switch_width_um": {name: float(sizes_file.switch_width(sizes, name)) for name in sizes_file.SWITCHES},
        "coupling_ratio": sizes_file.figure(section, ["coupling_ratio"], path),
        "taper": sizes_file.figure(section, ["taper"], path),
        "coupling_um": dict(plan.coupling),
        "delay_stages": plan.delay_stages,
        "delay_length_um": plan.delay_length,
    }


def drawn_area(path):
    """Area of the bounding box of the built phase driver."""
    import gdstk

    if not path.is_file():
        raise DartpumpError(f"{path}: no layout of the phase driver; run make")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if "phase_driver" not in cells:
        raise DartpumpError(f"{path} has no cell phase_driver")
    (x0, y0), (x1, y1) = cells["phase_driver"].bounding_box()
    return (x1 - x0) * (y1 - y0)


def main(argv=None):
    parser = OneLineParser(description="characterise the drawn phase driver on the drawn power stage, "
                                       "after extraction, at every corner of the device table")
    parser.add_argument("--sizes", default=str(SIZES), help="the sizes both cells were built from")
    parser.add_argument("--netlist", nargs=2, metavar=("DRIVER", "STAGE"),
                        help="extracted netlists to read instead of running signoff extract")
    parser.add_argument("--devices", default=str(ROOT / "data" / "devices.json"))
    parser.add_argument("--corners", help="a comma-separated subset of the table's corners")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs side by side")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)

    try:
        drawn = drawn_sizes(arguments.sizes)
        devices = Devices(arguments.devices)
        names = arguments.corners.split(",") if arguments.corners else devices.corners
        corners = {name: devices.corner(name) for name in names}
        if arguments.netlist:
            netlists = [Path(path).resolve() for path in arguments.netlist]
            for path in netlists:
                if not path.is_file():
                    raise DartpumpError(f"{path}: no such netlist")
        else:
            netlists = [extract(cell) for cell in CELLS]
        items = [(name, corner, netlists, arguments.devices) for name, corner in corners.items()]
        with ProcessPoolExecutor(max_workers=max(1, min(arguments.jobs, len(items)))) as pool:
            results = dict(pool.map(run_corner, items))
        data = {
            "generated_by": "Generated by tools/driver.py from ngspice runs of benches/gap.sp on signoff's "
                            "extraction of the built phase_driver and power_stage, not to be edited by hand.",
            "kit": "ihp-sg13g2",
            "models_sha256": models_digest("ihp-sg13g2"),
            "sizes": drawn,
            "area_um2": drawn_area(LAYOUT),
            "corners": {name: results[name] for name in corners},
        }
        out = Path(arguments.out)
        write(data, out)
    except (DartpumpError, OSError) as error:
        print(f"driver: {error}", file=sys.stderr)
        return 1

    print(f"wrote {out}")
    print(f"{'corner':12} {'gap ps':>8} {'SW_TOP':>7} {'SW_BOT':>7} {'run s':>6}")
    for name, entry in data["corners"].items():
        print(f"{name:12} {entry['gap_ps']:8.1f} {entry['swing']['SW_TOP']:7.4f} {entry['swing']['SW_BOT']:7.4f} "
              f"{entry['run_s']:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
