import importlib.resources
import json
from importlib import metadata
from pathlib import Path

from . import DartpumpError

SOURCE = Path(__file__).resolve().parent.parent
SHIPPED = "shipped"         # folder of the wheel that holds the copies


def path(name):
    """A file that the commands read, named by its path in the repository (data/devices.json).

    A wheel carries a copy under dartpump/shipped, which the build makes. An editable
    install or a run from the source tree has no such folder and reads the repository.
    """
    shipped = importlib.resources.files(__package__) / SHIPPED
    if shipped.is_dir():
        found, where = shipped.joinpath(*name.split("/")), f"the installed package at {shipped}"
    else:
        found, where = SOURCE / name, f"the source tree at {SOURCE}"
    if not found.is_file():
        raise DartpumpError(f"{name} is missing from {where} ({installation()})")
    return found


def installation():
    try:
        distribution = metadata.distribution(__package__)
        origin = json.loads(distribution.read_text("direct_url.json") or "{}")
    except metadata.PackageNotFoundError:
        return "not installed"
    except json.JSONDecodeError:
        origin = {}
    if origin.get("dir_info", {}).get("editable"):
        return f"editable install of {origin.get('url', 'an unknown folder')}"
    installer = (distribution.read_text("INSTALLER") or "an unknown installer").strip()
    return f"dartpump {distribution.version} installed by {installer} from {origin.get('url', 'a package index')}"
