from pathlib import Path
from string import Template

from . import DartpumpError, resources
from .files import publish


def number(value):
    return f"{value:.6g}"


def power_stage_values(plan):
    values = {}
    for name, switch in plan.switches.items():
        values[f"{name}_w"] = number(switch.width)
        values[f"{name}_l"] = number(switch.length)
        values[f"{name}_ng"] = str(switch.fingers)
    side = number(plan.unit_side)
    values["flying"] = "\n".join(f"XCF{i + 1} CT CB cap_cmim w={side}u l={side}u"
                                 for i in range(plan.units))
    output = plan.output
    values["cout_w"] = number(output.total_fingers * output.finger_width)
    values["cout_l"] = number(output.length)
    values["cout_ng"] = str(output.total_fingers)
    return values


def render(cell, values, templates=None):
    path = resources.path(f"cells/{cell}.spice") if templates is None else Path(templates) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DartpumpError(f"cannot read the template {path}: {error.strerror}") from None
    try:
        return Template(text).substitute(values)
    except KeyError as error:
        raise DartpumpError(f"{path}: no value for {error.args[0]}") from None
    except ValueError as error:
        raise DartpumpError(f"{path}: {error}") from None


def write(text, path):
    publish(path, lambda partial: partial.write_text(text))
