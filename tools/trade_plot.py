import argparse
import csv
import io
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# one thread for numpy, which reads these as it is imported
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dartpump import DartpumpError, parasitics, sizes as sizes_file, sizing, spec  # noqa: E402
from dartpump.devices import Devices  # noqa: E402
from dartpump.driver import TABLE, DriverTable  # noqa: E402
from dartpump.files import publish  # noqa: E402

SPEC = ROOT / "spec" / "dartpump.toml"
SIZES = ROOT / "build" / "sizing" / "dartpump.json"
PLOT = ROOT / "doc" / "sizing_trade.png"
TABLE_OUT = ROOT / "doc" / "sizing_trade.csv"
CORNER = "ff_cold"          # where the clock current row binds
FIELDS = ("ceiling_ua", "area_um2", "clock_ua", "worst_corner", "flying_pf", "sw_gnd_um", "coupling_ratio",
          "taper", "edges", "best_without_a_point")


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"trade_plot: {message}\n")


# ONE SEARCH

def search_at(item):
    """The least area that the search finds under one clock current ceiling, in uA with margin."""
    ceiling, paths = item
    specification = spec.load(paths["spec"])
    specification.limits["clock_current_ua"] = ceiling + specification.margins["clock_current_ua"]
    table = None if "gap_ps" in specification.estimates else DriverTable(paths["driver"])
    row = dict.fromkeys(FIELDS, "")
    row["ceiling_ua"] = ceiling
    try:
        result = sizing.search(specification, Devices(paths["devices"]), parasitics.load(paths["parasitics"]),
                               driver_table=table)
    except sizing.Infeasible as error:
        row["area_um2"] = "none"
        if error.value is None:
            row["best_without_a_point"] = str(error)
        else:
            row["best_without_a_point"] = (f"{error.row} {sizing.describe(error.row, error.value)}"
                                           + (f" at {error.corner}" if error.corner else ""))
        return row
    point = result.point
    row.update(area_um2=round(point.area, 1), clock_ua=round(point.current[CORNER] * 1e6, 3),
               worst_corner=sizing.worst(point.current, lowest=False), flying_pf=round(point.flying * 1e12, 3),
               sw_gnd_um=point.reference, coupling_ratio=point.ratio, taper=point.taper,
               edges="; ".join(sizing.edge_text(edge) + (", allowed" if edge["allowed"] else ", NOT allowed")
                               for edge in result.edges))
    return row


# THE BUILT SIZES

def built(paths):
    """Area and clock current at the corner of the built sizes, priced as the sizes file did and again."""
    path = paths["sizes"]
    written = sizes_file.written(path)
    area = sizes_file.figure(written, ["report", "area_um2"], path)
    vout = sizes_file.figure(written, ["report", "corners", CORNER, "vout_exact_v"], path)
    recorded = sizes_file.figure(written, ["report", "corners", CORNER, "clock_current_ua"], path)
    sizer = sizing.built_sizer(paths["spec"], paths["devices"], paths["driver"], paths["parasitics"])
    driver = sizing.predicted_driver_current(path, CORNER, vout, spec_path=paths["spec"],
                                             devices_path=paths["devices"], table_path=paths["driver"])
    return area, (driver + sizer.ring) * 1e6, recorded


# OUTPUT

def shown(path):
    """A path as the repository names it, where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table_text(rows, header):
    out = io.StringIO()
    for line in header:
        out.write(f"# {line}\n")
    writer = csv.DictWriter(out, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return out.getvalue()


def plot(path, rows, specification, chosen, title):
    found = [row for row in rows if row["area_um2"] != "none"]
    missing = [row["ceiling_ua"] for row in rows if row["area_um2"] == "none"]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    if found:
        axes.plot([row["clock_ua"] for row in found], [row["area_um2"] for row in found], "o-", color="black",
                  markersize=4, linewidth=0.8, label="least area found under each ceiling")
    if missing:
        bottom = blended_transform_factory(axes.transData, axes.transAxes)
        axes.plot(missing, [0.04] * len(missing), "x", color="grey", transform=bottom,
                  label="ceiling where no point meets every row")
    axes.axvline(specification.current_ceiling * 1e6, color="tab:red", linewidth=1.0,
                 label=f"clock current ceiling, {specification.current_ceiling * 1e6:g} uA with margin")
    axes.axhline(specification.area_ceiling, color="tab:blue", linewidth=1.0,
                 label=f"area limit, {specification.area_ceiling:.0f} um2 with margin")
    area, repriced, recorded = chosen
    axes.plot([repriced], [area], "*", color="tab:green", markersize=12,
              label="built sizes, priced from the driver table")
    axes.plot([recorded], [area], "*", markerfacecolor="none", color="tab:green", markersize=12,
              label="built sizes, as their sizes file priced them")
    axes.set_ylim(0.9 * min([row["area_um2"] for row in found] + [area]), 1.04 * specification.area_ceiling)
    axes.set_xlabel(f"clock current at {CORNER} and {specification.clock['trim_top_mhz']:g} MHz (uA)")
    axes.set_ylabel("area (um2)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    try:
        publish(path, lambda partial: figure.savefig(partial, dpi=110, format="png"))
    finally:
        plt.close(figure)


def main(argv=None):
    parser = OneLineParser(description="least area that the sizer finds against the clock current ceiling")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--driver", help=f"the driver table, by default {TABLE}")
    parser.add_argument("--devices", help="the device table, by default data/devices.json")
    parser.add_argument("--parasitics", help="the parasitics table, by default data/parasitics.json")
    parser.add_argument("--sizes", default=str(SIZES), help="the built sizes, marked on the plot")
    parser.add_argument("--ceilings", nargs=3, type=float, default=[45.0, 75.0, 2.0], metavar=("FIRST", "LAST", "STEP"),
                        help="clock current ceilings with margin in uA (default 45 75 2)")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1), help="searches side by side")
    parser.add_argument("--out", default=str(PLOT))
    parser.add_argument("--table", default=str(TABLE_OUT))
    arguments = parser.parse_args(argv)

    paths = {"spec": arguments.spec, "driver": arguments.driver, "devices": arguments.devices,
             "parasitics": arguments.parasitics, "sizes": arguments.sizes}
    first, last, step = arguments.ceilings
    if not (0 < first <= last and step > 0):
        parser.error("--ceilings takes a positive first value, a last value not below it and a positive step")
    try:
        specification = spec.load(arguments.spec)
        name, label = "the spec's estimates", "the spec's estimates"
        if "gap_ps" not in specification.estimates:
            table = DriverTable(arguments.driver)
            name, label = table.path.name, shown(table.path)
            origin = json.loads(table.path.read_text()).get("generated_by", "")
            if origin:
                label += f" ({origin.split('. ')[0].rstrip('.')})"
        chosen = built(paths)
        ceilings = sizing.grid(first, last, step)
        started = time.perf_counter()
        with ProcessPoolExecutor(max_workers=max(1, min(arguments.jobs, len(ceilings)))) as pool:
            rows = list(pool.map(search_at, [(ceiling, paths) for ceiling in ceilings]))
        seconds = time.perf_counter() - started
    except (DartpumpError, OSError) as error:
        print(f"trade_plot: {error}", file=sys.stderr)
        return 1

    area, repriced, recorded = chosen
    header = [
        f"Generated by tools/trade_plot.py from dartpump size searches of {shown(arguments.spec)} with the clock "
        f"current ceiling swept, not to be edited by hand.",
        f"Driver table: {label}. Ceilings and currents are in uA at {CORNER} and "
        f"{specification.clock['trim_top_mhz']:g} MHz, with margin. A ceiling with no point has area none.",
        f"Built sizes {shown(arguments.sizes)}: {area:.0f} um2, clock current {repriced:.2f} uA from the driver table, "
        f"{recorded:.2f} uA as the sizes file priced it.",
        "Search grid: " + ", ".join(f"{axis} {specification.search[axis]}" for axis in sizing.AXES) + ".",
        f"{len(ceilings)} searches in {seconds:.0f} s with {arguments.jobs} side by side.",
    ]
    title = f"least area against the clock current ceiling, driver from {name}"
    try:
        publish(Path(arguments.table), lambda partial: Path(partial).write_text(table_text(rows, header)))
        plot(Path(arguments.out), rows, specification, chosen, title)
    except DartpumpError as error:
        print(f"trade_plot: {error}", file=sys.stderr)
        return 1

    print(f"wrote {arguments.out} and {arguments.table}")
    print(f"{'ceiling uA':>10} {'area um2':>9} {'clock uA':>9}  best without a point")
    for row in rows:
        area_text = row["area_um2"] if row["area_um2"] == "none" else f"{row['area_um2']:.0f}"
        clock_text = f"{row['clock_ua']:.2f}" if row["clock_ua"] != "" else ""
        print(f"{row['ceiling_ua']:10g} {area_text:>9} {clock_text:>9}  {row['best_without_a_point']}")
    print(f"built sizes: {area:.0f} um2 at {repriced:.2f} uA from the driver table, {recorded:.2f} uA as priced "
          f"in the sizes file")
    print(f"{len(ceilings)} searches in {seconds:.1f} s, {arguments.jobs} side by side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
