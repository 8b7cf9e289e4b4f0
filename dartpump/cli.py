import argparse
import sys
from pathlib import Path

from . import DartpumpError, netlist, sizes
from .layout import power_stage

START = "spec/power_stage.start.toml"


def command_netlist(arguments):
    plan = power_stage.plan(sizes.load(arguments.sizes))
    text = netlist.render("power_stage", netlist.power_stage_values(plan))
    netlist.write(text, Path(arguments.out) / "power_stage.spice")


def command_layout(arguments):
    plan = power_stage.plan(sizes.load(arguments.sizes))
    power_stage.write(plan, Path(arguments.out) / "power_stage.gds")


def parser():
    top = argparse.ArgumentParser(prog="dartpump", description="switched-capacitor converter sizing tool")
    commands = top.add_subparsers(dest="command", required=True)

    item = commands.add_parser("netlist", help="write the schematics")
    item.add_argument("--sizes", default=START)
    item.add_argument("--out", default="build/cells")
    item.set_defaults(run=command_netlist)

    item = commands.add_parser("layout", help="write the layouts")
    item.add_argument("--sizes", default=START)
    item.add_argument("--out", default="build/gds")
    item.set_defaults(run=command_layout)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except DartpumpError as error:
        print(f"dartpump: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
