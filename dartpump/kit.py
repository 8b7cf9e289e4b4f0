import hashlib
import os
import re
from pathlib import Path

from . import DartpumpError

KITS = ("ihp-sg13g2",)


def kit_root(name):
    if name not in KITS:
        raise DartpumpError(f"unknown kit {name!r}; the tool supports {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DartpumpError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise DartpumpError(f"kit {name} is not installed under {pdk_root}")
    return root


def model_dir(name):
    return kit_root(name) / "libs.tech" / "ngspice" / "models"


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DartpumpError(f"cannot read {path}: {error.strerror}") from None


def mim_density(name, corner="typ"):
    """Area and perimeter capacitance of cap_cmim in F/um2 and F/um, from the kit's models."""
    models = model_dir(name)
    text = _read(models / "cornerCAP.lib")
    section = re.search(rf"^\.LIB cap_{corner}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not section:
        raise DartpumpError(f"cornerCAP.lib has no section cap_{corner}")
    area = re.search(r"^\.param cap_carea\s*=\s*([0-9.eE*+-]+)", section.group(1), re.M)
    if not area:
        raise DartpumpError(f"cornerCAP.lib section cap_{corner} sets no cap_carea")
    area_density = _product(area.group(1))

    text = _read(models / "capacitors_mod.lib")
    perimeter = re.search(r"^\.model cmim_core C \(.*CJSW=([0-9.eE+-]+)", text, re.M)
    if not perimeter:
        raise DartpumpError("capacitors_mod.lib has no cmim_core model with CJSW")
    return area_density, float(perimeter.group(1))


def _product(expression):
    value = 1.0
    for factor in expression.split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise DartpumpError(f"cannot read the kit value {expression!r}") from None
    return value


def mim_capacitance(width, length, density):
    """Capacitance in F of one cap_cmim of width and length in um, as the kit's model sums it."""
    area, perimeter = density
    return area * width * length + perimeter * 2 * (width + length)


# model files that the characterisation reads
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "cornerCAP.lib",
               "capacitors_mod.lib")


def models_digest(name):
    """SHA-256 over the kit's model files that the device table was made from."""
    digest = hashlib.sha256()
    for file in MODEL_FILES:
        path = model_dir(name) / file
        try:
            digest.update(path.read_bytes())
        except OSError as error:
            raise DartpumpError(f"cannot read {path}: {error.strerror}") from None
    return digest.hexdigest()
