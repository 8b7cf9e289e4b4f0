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

from dartpump import DartpumpError, driver, measure, sizes as sizes_file, spice, supply  # noqa: E402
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
SUPPLY = "supply.txt"           # currents of Vvdd and of the senses
CHARGE_SLACK = 1e-6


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


def deck_body(senses):
    """The gap bench without its title line, with the project's root put in as signoff puts it.

    The currents of Vvdd and of every sense source of the driver are written to supply.txt.
    """
    try:
        lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    except OSError as error:
        raise DartpumpError(f"{DECK}: {error}") from None
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise DartpumpError(f"{DECK} holds {len(ends)} .endc lines, not one")

    # KLU stalls on the sense sources at the PMOS bulks (0.3 ns of the run in 70 s at ff_cold), so
    # the default solver runs it. Against the plain netlist with KLU the gap moved by 0.001 ps at
    # ff_cold and tt and by 0.4 ps at ss_hot, where feeding VIN and the clock stand-in from their own
    # sources moved it by as much.
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".option":
            lines[index] = " ".join(word for word in words if word.lower() != "klu")
    vectors = ["i(vvdd)"] + [f"i(v.xd.{sense.source.lower()})" for sense in senses]
    lines.insert(ends[0], f"wrdata {SUPPLY} " + " ".join(vectors))
    return "\n".join(lines[1:]) + "\n"


def charges(path, senses):
    """Charge of each part of the driver over the bench's last period, in C."""
    times, vectors = measure.read_wrdata(path)
    if vectors.shape[1] != len(senses) + 1:
        raise DartpumpError(f"{path.name} holds {vectors.shape[1]} vectors, not {len(senses) + 1}")
    currents = {sense.source: vectors[:, index + 1] for index, sense in enumerate(senses)}
    end = times[-1]
    return supply.breakdown(times, -vectors[:, 0], currents, senses, end - gap.MEASURED * gap.PERIOD, end)


def run_corner(item):
    """Gap, swings, off levels, complement swings and the driver's charge by part at one corner.

    The driver's netlist has a zero-volt source on each MOS terminal on VDD, so that one run of
    the gap bench gives both the figures and the charge that each part draws.
    """
    name, corner, netlists, devices = item
    driver_netlist, stage_netlist = netlists
    try:
        text, senses = supply.sensed(Path(driver_netlist).read_text())
    except OSError as error:
        raise DartpumpError(f"{driver_netlist}: {error}") from None
    with tempfile.TemporaryDirectory(prefix=f"driver-{name}-") as folder:
        folder = Path(folder)
        sensed = folder / "phase_driver_sensed.spice"
        sensed.write_text(text)
        deck = f"* gap bench at {name}\n" + header(corner)
        deck += f".include {sensed}\n.include {stage_netlist}\n" + deck_body(senses)
        started = time.time()
        spice.run(deck, timeout=RUN_TIMEOUT, folder=folder)
        seconds = time.time() - started
        found = gap.figures(folder / "gap.txt", name, Devices(devices))
        parts = charges(folder / SUPPLY, senses)
    if found.gaps is None:
        raise DartpumpError(f"{name}: no gap, because {found.why}")

    # gap.txt and supply.txt hold the same current of Vvdd, so only their digits may differ
    total = sum(parts.values())
    if abs(total - found.drawn.charge) > CHARGE_SLACK * found.drawn.charge:
        raise DartpumpError(f"{name}: the parts draw {total * 1e15:.4f} fC, Vvdd "
                            f"{found.drawn.charge * 1e15:.4f} fC")
    levels = found.levels
    return name, {
        "gap_ps": found.gaps.least * 1e12,
        "swing": {"SW_TOP": levels["G_TOP"].swing, "SW_BOT": levels["G_BOT"].swing},
        "off_level_mv": {"SW_TOP": levels["G_TOP"].off * 1e3, "SW_BOT": levels["G_BOT"].off * 1e3},
        "complement_swing": {"SW_TOP": levels["G_TOPB"].swing, "SW_BOT": levels["G_BOTB"].swing},
        "vout_v": found.vout,
        "supply": {
            "frequency_mhz": 1e-6 / gap.PERIOD,
            "charge_fc": {part: charge * 1e15 for part, charge in parts.items()},
            "vin_ua": found.drawn.vin_current * 1e6,
        },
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
    parser.add_argument("--layout", default=str(LAYOUT), help="the built phase driver's GDS, for its area")
    parser.add_argument("--devices", default=str(ROOT / "data" / "devices.json"))
    parser.add_argument("--corners", help="a comma-separated subset of the table's corners")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs side by side")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)

    try:
        top = gap.trim_top()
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
            "area_um2": drawn_area(Path(arguments.layout)),
            "corners": {name: results[name] for name in corners},
        }
        out = Path(arguments.out)
        write(data, out)
    except (DartpumpError, OSError) as error:
        print(f"driver: {error}", file=sys.stderr)
        return 1

    print(f"wrote {out}")
    print(f"VDD uA: the driver's current at the top of the trim window, {top * 1e-6:g} MHz")
    print(f"{'corner':12} {'gap ps':>8} {'SW_TOP':>7} {'SW_BOT':>7} {'VDD uA':>7} {'run s':>6}")
    for name, entry in data["corners"].items():
        current = sum(entry["supply"]["charge_fc"].values()) * 1e-15 * top * 1e6
        print(f"{name:12} {entry['gap_ps']:8.1f} {entry['swing']['SW_TOP']:7.4f} {entry['swing']['SW_BOT']:7.4f} "
              f"{current:7.2f} {entry['run_s']:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
