import argparse
import re
import sys
from importlib import metadata

from . import DartpumpError, netlist, sizes
from .files import check_folder
from .layout import power_stage
from .units import assignments, si, value

SIZES = "build/sizing/dartpump.json"
DEVICES_HELP = "the device table, by default the tool's own data/devices.json"
PARASITICS_HELP = ("wiring and plate capacitances of the drawn power stage, "
                   "by default the tool's own data/parasitics.json")
DRIVER_HELP = ("gap, boosted swings and supply charge of the drawn phase driver, "
               "by default the tool's own data/driver.json")
SPEC_HELP = ("the specification that gives the ring estimate and the trim window, "
             "by default the project's spec/dartpump.toml")

# EXIT STATUS
FAILED = 1                  # any error, and a collapsed output in predict
USAGE = 2                   # a command line that cannot be read
RATIOS_DIFFER = 3           # ratios found differ from the published row
RATIOS_UNREADABLE = 4       # the published row cannot be read
INTERRUPTED = 130

# defaults of the design options, which plot names leave out
DEFAULTS = {"vin": "1.2", "vdd": "1.2", "iout": "1m", "bottom_plate": "0", "iclk": "0", "chain_overhead": "0",
            "fmin": "1meg", "fmax": "1g", "points": 13}
PLOTTED = ("cfly", "cap", "cout", "ron", "width", "ron_um", "qg", "qg_um", "gap", "swing", "vin", "vdd", "iout",
           "bottom_plate", "iclk", "chain_overhead", "fmin", "fmax", "points")

# a value that starts with a minus, such as -5meg, which argparse would take for an option
NEGATIVE = re.compile(r"^-\.?\d")


# SCHEMATICS AND LAYOUTS

def command_netlist(arguments):
    from .devices import Devices

    from .layout import phase_driver

    out = check_folder(arguments.out, ["power_stage.spice", "phase_driver.spice"])
    plan = power_stage.plan(sizes.load(arguments.sizes), Devices(arguments.devices))
    driver = sizes.load_driver(arguments.sizes)
    texts = {"power_stage": netlist.render("power_stage", netlist.power_stage_values(plan))}
    if driver is not None:
        texts["phase_driver"] = netlist.render("phase_driver", phase_driver.netlist_values(driver))
    for name, text in texts.items():
        netlist.write(text, out / f"{name}.spice")


def command_layout(arguments):
    from .devices import Devices

    from .layout import phase_driver

    out = check_folder(arguments.out, ["power_stage.gds", "phase_driver.gds"])
    plan = power_stage.plan(sizes.load(arguments.sizes), Devices(arguments.devices))
    driver = sizes.load_driver(arguments.sizes)

    # both cells drawn before either is written
    drawn = phase_driver.draw(driver) if driver is not None else None
    power_stage.write(plan, out / "power_stage.gds")
    if driver is not None:
        phase_driver.write(driver, out / "phase_driver.gds", drawn)


# SIZING

def command_size(arguments):
    import json

    from . import driver, parasitics, sizing, spec
    from .devices import Devices
    from .progress import Progress

    out = check_folder(arguments.out, ["dartpump.json"])
    specification = spec.load(arguments.spec)

    # a spec that gives the driver's estimates is sized with them, and one that does not with the table
    estimated = "gap_ps" in specification.estimates
    if estimated and arguments.driver:
        raise DartpumpError(f"{arguments.spec} gives estimates.gap_ps and estimates.boosted_parasitic, "
                            f"which exclude --driver")
    table = None if estimated else driver.DriverTable(arguments.driver)
    result = sizing.search(specification, Devices(arguments.devices), parasitics.load(arguments.parasitics),
                           Progress("dartpump size"), table)
    chosen, text = sizing.report(result)
    print(text)

    # Sizes at a refused edge are not written, so that make cannot build from them on its next run.
    refused = sizing.edge_error(result)
    if refused:
        raise DartpumpError(refused)
    netlist.write(json.dumps(chosen, indent=1) + "\n", out / "dartpump.json")


# RATIOS

def command_ratios(arguments):
    from . import ratios
    from .progress import Progress
    from .published import Table

    ratios.check_caps(arguments.caps)
    table = Table(arguments.fixture)
    try:
        published = table.row(arguments.caps)
        unreadable = None
    except DartpumpError as error:
        published, unreadable = None, str(error)
    result = ratios.enumerate_ratios(arguments.caps, Progress("dartpump ratios"))

    def listing(values):
        return " ".join(ratios.text(v) for v in values) if values else "none"

    found = result.ratios
    lines = [
        f"floating capacitors: {result.caps}",
        f"single-phase patterns: {result.patterns}",
        f"patterns with no floating capacitor: {result.kept}",
        f"distinct constraint spaces: {result.spaces}",
        f"classes under relabelling and flipping the capacitors: {result.classes}",
        f"pairs intersected: {result.pairs}",
        f"run time: {result.seconds:.2f} s",
        "",
        f"ratios found ({len(found)}): {listing(found)}",
    ]
    if unreadable:
        status = RATIOS_UNREADABLE
        verdict = f"published row unreadable: {unreadable}"
    elif published is None:
        status = 0
        verdict = f"no published row: the table has no row for {result.caps} capacitors"
    else:
        extra = sorted(set(found) - set(published))
        missing = sorted(set(published) - set(found))
        lines += [
            f"published row ({len(published)}): {listing(published)}",
            f"found and not published: {listing(extra)}",
            f"published and not found: {listing(missing)}",
        ]
        if extra or missing:
            status = RATIOS_DIFFER
            verdict = (f"published row differs: {len(extra)} found and not published, "
                       f"{len(missing)} published and not found")
        else:
            status = 0
            verdict = "published row matches"
    lines += ["", "example networks:"]
    for value in found:
        first, second = result.examples[value]
        lines.append(f"  {ratios.text(value)}: phase 1 {ratios.describe(result.caps, first)}; "
                     f"phase 2 {ratios.describe(result.caps, second)}")
    lines += ["", verdict]
    print("\n".join(lines))
    return status


# MODEL

def positive(text, option):
    number = value(text, option)
    if number <= 0:
        raise DartpumpError(f"{option} must be positive, got {text}")
    return number


def design_from(arguments, fs=None):
    from .model import Design, share_capacitance
    from .topology import load

    topology = load(arguments.topology)
    switches = [s.name for s in topology.switches]
    flying = [c.name for c in topology.flying]

    resistance = assignments(arguments.ron, switches, "--ron")
    widths = assignments(arguments.width, switches, "--width")
    if widths:
        per_width = assignments(arguments.ron_um, switches, "--ron-um")
        for name in switches:
            if name in widths and name not in resistance:
                if name not in per_width:
                    raise DartpumpError(f"--width of {name} needs --ron-um")
                if widths[name] <= 0:
                    raise DartpumpError(f"--width of {name} must be positive, got {widths[name]}")
                resistance[name] = per_width[name] / widths[name]

    gate_charge = assignments(arguments.qg, switches, "--qg")
    if arguments.qg_um:
        per_width = assignments(arguments.qg_um, switches, "--qg-um")
        for name in switches:
            if name not in gate_charge:
                if name not in widths:
                    raise DartpumpError(f"--qg-um of {name} needs its --width")
                gate_charge[name] = per_width[name] * widths[name]

    if arguments.cap:
        capacitance = assignments(arguments.cap, flying, "--cap")
    elif arguments.cfly is not None:
        capacitance = share_capacitance(topology, value(arguments.cfly, "--cfly"))
    else:
        raise DartpumpError("give the flying capacitance with --cfly or --cap")

    if arguments.cout is None:
        raise DartpumpError("give the output capacitance with --cout")
    swing = arguments.swing or ["1"]
    if len(swing) > 1 or "=" in swing[0]:
        raise DartpumpError("--swing takes one value, or one for each boosted switch with --sizes")
    boosted = value(swing[0], "--swing")
    if not 0 < boosted <= 1:
        raise DartpumpError(f"--swing is the boosted gate swing over VDD, above 0 and at most 1, got {swing[0]}")
    return Design(
        topology=topology,
        fs=positive(arguments.fs, "--fs") if fs is None else fs,
        resistance=resistance,
        capacitance=capacitance,
        cout=value(arguments.cout, "--cout"),
        vin=value(arguments.vin, "--vin"),
        vdd=value(arguments.vdd, "--vdd"),
        iout=value(arguments.iout, "--iout"),
        gap=value(arguments.gap or "0", "--gap"),
        swing=boosted,
        gate_charge=gate_charge,
        bottom_plate=value(arguments.bottom_plate, "--bottom-plate"),
        clock_current=value(arguments.iclk, "--iclk"),
        chain_overhead=value(arguments.chain_overhead, "--chain-overhead"),
    )


def sized_prediction(arguments):
    """Design and exact solution of the built sizes at one corner of the device table."""
    from . import parasitics
    from .devices import Devices
    from .kit import mim_density
    from .stage import BOOSTED, Stage
    from .topology import load

    if not arguments.corner:
        raise DartpumpError("--sizes needs --corner")
    for option in ("cfly", "cap", "cout", "ron", "width", "ron_um", "qg", "qg_um"):
        if getattr(arguments, option):
            raise DartpumpError(f"--{option.replace('_', '-')} does not go with --sizes, which sets it")
    chosen = sizes.load(arguments.sizes)
    written = sizes.written(arguments.sizes)
    devices = Devices(arguments.devices)
    corner = arguments.corner
    devices.corner(corner)
    vdd = devices.supply(corner)

    swing = assignments(arguments.swing, BOOSTED, "--swing")
    for name in BOOSTED:
        if name not in swing:
            swing[name] = sizes.figure(written, ["report", "corners", corner, "swing", name], arguments.sizes)
        if not 0 < swing[name] <= 1:
            raise DartpumpError(f"--swing of {name} must be above 0 and at most 1, got {swing[name]:g}")
    if arguments.gap is not None:
        gap = value(arguments.gap, "--gap")
    else:
        gap = sizes.figure(written, ["driver", "gap_ps", corner], arguments.sizes) * 1e-12
    fs = positive(arguments.fs, "--fs")
    iout = value(arguments.iout, "--iout")

    units = chosen["flying.units"]
    side = power_stage.unit_side(chosen["flying.capacitance_pf"] * 1e-12 / units, mim_density(chosen["kit"]))
    widths = {name: sizes.switch_width(chosen, name) for name in sizes.SWITCHES}
    stage = Stage(chosen["kit"], load("2:1"), devices, parasitics.load(arguments.parasitics), units, side,
                  widths, chosen["output.length_um"])
    return stage.settle(corner, stage.clamp(0.5 * vdd),
                        lambda vout: stage.design(corner, vout, fs, swing, gap, iout), ripple=True)


def sized_driver(arguments, design, solution):
    """The design with the driver's loss, the sizer and the driver current of the built sizes at the solved output.

    A sizes file that gives no phase driver, such as one of the power stage alone, gives None.
    """
    import dataclasses

    from . import sizing

    section = sizes.written(arguments.sizes).get("driver")
    if not (isinstance(section, dict) and {"coupling_ratio", "taper"} & set(section)):
        for option in ("spec", "driver"):
            if getattr(arguments, option):
                raise DartpumpError(f"--{option} needs a sizes file with a phase driver (driver.coupling_ratio "
                                    f"and driver.taper), which {arguments.sizes} does not give")
        return None
    sizer = sizing.built_sizer(arguments.spec, arguments.devices, arguments.driver, arguments.parasitics)
    switches, ratio, taper = sizing.built_point(arguments.sizes)
    point = (arguments.corner, switches, ratio, taper, solution.vout, design.fs)
    design = dataclasses.replace(design, **sizer.driver_terms(*point))
    return design, sizer, sizer.driver_current(*point)


def command_predict(arguments):
    import json

    from . import exact
    from .model import predict

    priced = None
    if arguments.sizes:
        design, solution = sized_prediction(arguments)
        priced = sized_driver(arguments, design, solution)
        if priced is not None:
            design, sizer, driver_current = priced
    else:
        for option in ("spec", "driver"):
            if getattr(arguments, option):
                raise DartpumpError(f"--{option} goes with --sizes")
        design = design_from(arguments)
        solution = exact.solve(design)
    result = predict(design)
    analysis = design.analysis
    difference = (result.rout - solution.rout) / solution.rout * 100
    collapsed = not (result.vout > 0 and solution.vout > 0)
    failure = (f"the output collapses at a clock of {si(design.fs, 'Hz')} (exact {solution.vout:.4g} V, "
               f"averaged {result.vout:.4g} V, Rout {si(solution.rout, 'Ohm')})")

    if arguments.json:
        figures = {
            "vout_exact_v": float(solution.vout), "rout_exact_ohm": float(solution.rout),
            "ripple_exact_v": float(solution.ripple),
            "vout_averaged_v": result.vout, "rout_averaged_ohm": result.rout, "r_ssl_ohm": result.r_ssl,
            "r_fsl_ohm": result.r_fsl, "output_factor": result.factor, "corner_hz": result.corner,
            "resistance_ohm": design.resistance, "flying_f": design.flying_capacitance,
            "output_f": design.cout, "losses_w": result.losses, "efficiency": result.efficiency,
            "collapsed": collapsed,
        }
        if arguments.sizes:
            figures.update(driver_current_a=None, clock_current_a=None)
        if priced is not None:
            figures.update(driver_current_a=driver_current, clock_current_a=driver_current + sizer.ring)
        print(json.dumps(figures, indent=1))
        if collapsed:
            raise DartpumpError(failure)
        return
    if collapsed:
        raise DartpumpError(failure)

    lines = [
        f"topology {design.topology.name}: M = {analysis.ratio}, m = {analysis.m}, p = {analysis.p}",
        "flying capacitor voltages: " + ", ".join(f"{name} {value} VIN" for name, value
                                                   in analysis.capacitor_voltage.items()),
        f"clock {si(design.fs, 'Hz')}, gap {si(design.gap, 's')}, "
        f"each phase conducts {result.conduction:.4f} of the period",
        "",
        f"{'R_SSL':<22}{si(result.r_ssl, 'Ohm')}",
        f"{'output-cap factor':<22}{result.factor:.4f}",
        f"{'R_FSL':<22}{si(result.r_fsl, 'Ohm')} (worst phase {result.worst_phase})",
        f"{'Rout averaged':<22}{si(result.rout, 'Ohm')}",
        f"{'Rout exact':<22}{si(solution.rout, 'Ohm')} (averaged {difference:+.2f} %)",
        f"{'corner frequency':<22}{si(result.corner, 'Hz')}",
        f"{'Vout averaged':<22}{result.vout:.4f} V",
        f"{'Vout exact':<22}{solution.vout:.4f} V",
        f"{'ripple exact':<22}{si(solution.ripple, 'V')}",
        "",
    ]
    for name, loss in result.losses.items():
        lines.append(f"{name + ' loss':<22}{si(loss, 'W')}")
    lines += [
        f"{'efficiency':<22}{result.efficiency * 100:.2f} %",
        f"{'ideal bound':<22}{result.bound * 100:.2f} % (Vo / (M Vin))",
    ]
    if arguments.sizes and priced is None:
        lines.append(f"driver and ring left out: {arguments.sizes} gives no phase driver "
                     f"(driver.coupling_ratio and driver.taper)")
    elif arguments.sizes:
        if sizer.driver is None:
            source = "its chains priced from the gate charges by the formula"
        else:
            source = f"measured on the drawn driver of {sizer.driver.label}, its chains scaled to these sizes"
        lines += [
            "",
            f"{'driver current':<22}{si(driver_current, 'A')} at {arguments.corner}, {source}",
            f"{'clock current':<22}{si(driver_current + sizer.ring, 'A')} with the ring estimate of "
            f"{si(sizer.ring, 'A')} from {sizer.spec.source}",
        ]
    print("\n".join(lines))


def command_model(arguments):
    import numpy as np

    from . import exact
    from .model import corner_frequency, predict
    from .plot import file_name, rout_plot

    base = design_from(arguments, fs=1.0)
    name = file_name(base.topology.name, differing(arguments, PLOTTED))
    out = check_folder(arguments.out, [name]) / name
    fmin, fmax = value(arguments.fmin, "--fmin"), value(arguments.fmax, "--fmax")
    if not 0 < fmin < fmax:
        raise DartpumpError(f"--fmin must be positive and below --fmax, got {fmin} and {fmax}")
    if arguments.points < 2:
        raise DartpumpError(f"--points must be at least 2, got {arguments.points}")
    if fmax * base.gap >= 0.5:
        raise DartpumpError(f"a gap of {base.gap:.3g} s leaves no conduction at --fmax")
    curve = np.geomspace(fmin, fmax, 200)
    points = np.geomspace(fmin, fmax, arguments.points)
    averaged = [predict(design_from(arguments, fs=f)) for f in curve]
    solved = [exact.solve(design_from(arguments, fs=f)).rout for f in points]
    corner = corner_frequency(base)
    replaced = out.exists()
    rout_plot(out, base.topology.name, curve, averaged, points, solved, corner)
    print(f"wrote {out}" + (", replacing the plot of the same name" if replaced else ""))


def differing(arguments, options):
    """The option and text of each value that differs from its default, in the order of the options."""
    pairs = []
    for option in options:
        given = getattr(arguments, option)
        if given is None or given == DEFAULTS.get(option):
            continue
        pairs.append((option.replace("_", ""), ",".join(given) if isinstance(given, list) else str(given)))
    return pairs


# COMMAND LINE

def design_options(item, with_fs=True):
    item.add_argument("--topology", default="2:1", help="library name or a TOML netlist")
    if with_fs:
        item.add_argument("--fs", required=True, help="clock frequency, Hz")
    item.add_argument("--cfly", help="flying capacitance, shared in proportion to the charge")
    item.add_argument("--cap", action="append", help="NAME=F for each flying capacitor")
    item.add_argument("--cout", help="output capacitance")
    item.add_argument("--ron", action="append", help="switch resistance, X or NAME=X")
    item.add_argument("--width", action="append", help="switch width in um, X or NAME=X")
    item.add_argument("--ron-um", action="append", help="resistance times width, Ohm um")
    item.add_argument("--qg", action="append", help="gate charge at a full swing, C")
    item.add_argument("--qg-um", action="append", help="gate charge per um of width, C/um")
    item.add_argument("--gap", help="non-overlap time at each phase change, s (default 0, or the sizes file's)")
    item.add_argument("--swing", action="append",
                      help="boosted gate swing over VDD, X or with --sizes NAME=X (default 1, or the sizes file's)")
    item.add_argument("--vin", default=DEFAULTS["vin"])
    item.add_argument("--vdd", default=DEFAULTS["vdd"])
    item.add_argument("--iout", default=DEFAULTS["iout"], help="load current, A")
    item.add_argument("--bottom-plate", default=DEFAULTS["bottom_plate"],
                      help="bottom-plate over flying capacitance")
    item.add_argument("--iclk", default=DEFAULTS["iclk"], help="ring and bias current from VDD, A")
    item.add_argument("--chain-overhead", default=DEFAULTS["chain_overhead"],
                      help="driver chains over the switch gate drive")


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(USAGE, f"dartpump: {message}\n")


class Version(argparse.Action):
    def __init__(self, option_strings, dest, **options):
        super().__init__(option_strings, dest, nargs=0, help="print the version and exit")

    def __call__(self, parser, namespace, values, option_string=None):
        try:
            version = metadata.version("dartpump")
        except metadata.PackageNotFoundError:
            parser.exit(FAILED, "dartpump: the version is not known, because the package is not installed\n")
        print(f"dartpump {version}")
        parser.exit()


def parser():
    top = OneLineParser(prog="dartpump", description="switched-capacitor converter sizing tool")
    top.add_argument("--version", action=Version)
    commands = top.add_subparsers(dest="command", metavar="COMMAND", parser_class=OneLineParser)

    item = commands.add_parser("netlist", help="write the schematics")
    item.add_argument("--sizes", default=SIZES)
    item.add_argument("--devices", help=DEVICES_HELP)
    item.add_argument("--out", default="build/cells")
    item.set_defaults(run=command_netlist)

    item = commands.add_parser("layout", help="write the layouts")
    item.add_argument("--sizes", default=SIZES)
    item.add_argument("--devices", help=DEVICES_HELP)
    item.add_argument("--out", default="build/gds")
    item.set_defaults(run=command_layout)

    item = commands.add_parser("size", help="size the converter against its specification")
    item.add_argument("spec")
    item.add_argument("--devices", help=DEVICES_HELP)
    item.add_argument("--parasitics", help=PARASITICS_HELP)
    item.add_argument("--driver", help=DRIVER_HELP + ", for a spec without the driver's estimates")
    item.add_argument("--out", default="build/sizing")
    item.set_defaults(run=command_size)

    item = commands.add_parser("ratios", help="conversion ratios reachable with K floating capacitors")
    item.add_argument("--caps", type=int, required=True)
    item.add_argument("--fixture",
                      help="the published table, by default the tool's own tests/fixtures/published_ratios.txt")
    item.set_defaults(run=command_ratios)

    item = commands.add_parser("predict", help="Rout, losses and efficiency of one design")
    design_options(item)
    item.add_argument("--sizes", help="the built sizes, priced at --corner with the layout's parasitics "
                                      "and the drawn driver")
    item.add_argument("--corner", help="a corner of the device table, with --sizes")
    item.add_argument("--devices", help=DEVICES_HELP)
    item.add_argument("--parasitics", help=PARASITICS_HELP)
    item.add_argument("--driver", help=DRIVER_HELP + ", with --sizes and a spec without the driver's estimates")
    item.add_argument("--spec", help=SPEC_HELP + ", with --sizes")
    item.add_argument("--json", action="store_true", help="print the figures as one JSON object")
    item.set_defaults(run=command_predict)

    item = commands.add_parser("model", help="plot Rout against the clock frequency")
    design_options(item, with_fs=False)
    item.add_argument("--fmin", default=DEFAULTS["fmin"])
    item.add_argument("--fmax", default=DEFAULTS["fmax"])
    item.add_argument("--points", type=int, default=DEFAULTS["points"], help="exact-solver points")
    item.add_argument("--out", default="build/plots")
    item.set_defaults(run=command_model)
    top.commands = list(commands.choices)
    return top


def joined(argv):
    """The arguments with each value that starts with a minus joined to its option, as --fs=-5meg."""
    result = []
    for item in argv:
        if result and NEGATIVE.match(item) and result[-1].startswith("--") and result[-1] != "--" \
                and "=" not in result[-1]:
            result[-1] = f"{result[-1]}={item}"
        else:
            result.append(item)
    return result


def main(argv=None):
    top = parser()
    arguments = top.parse_args(joined(sys.argv[1:] if argv is None else argv))
    if arguments.command is None:
        top.error(f"give a command, one of {', '.join(top.commands)}; dartpump COMMAND --help lists its options")
    try:
        status = arguments.run(arguments)
    except DartpumpError as error:
        print(f"dartpump: {error}", file=sys.stderr)
        return FAILED
    except OSError as error:
        place = f"{error.filename}: " if error.filename else ""
        print(f"dartpump: {place}{error.strerror or error}", file=sys.stderr)
        return FAILED
    except KeyboardInterrupt:
        print("dartpump: interrupted", file=sys.stderr)
        return INTERRUPTED
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
