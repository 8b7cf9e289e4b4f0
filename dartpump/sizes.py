import json
import math
from pathlib import Path

from . import DartpumpError
from .files import read_toml
from .kit import KITS

SWITCHES = ("SW_IN", "SW_TOP", "SW_BOT", "SW_GND")

# section, key, lowest allowed value
KEYS = {
    "flying": {"capacitance_pf": 0.0, "units": 0},
    "switches": {"length_um": 0.0, "sw_in_width_um": 0.0, "sw_top_width_um": 0.0,
                 "sw_bot_width_um": 0.0, "sw_gnd_width_um": 0.0},
    "output": {"ratio_min": 0.0, "minimum_v": 0.0, "length_um": 0.0},
}


# sections that the sizing tool writes beside the sizes
WRITTEN = {"generated_by", "topology", "driver", "report"}


def load(path):
    """Sizes from a TOML file we write by hand, or from the JSON that dartpump size writes."""
    path = Path(path)
    if path.suffix != ".json":
        return check(read_toml(path), str(path))
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DartpumpError(f"{path}: no such file") from None
    except OSError as error:
        raise DartpumpError(f"{path}: cannot read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DartpumpError(f"{path}: {error}") from None
    return check(data, str(path), WRITTEN)


def check(data, source, written=()):
    kit = data.get("kit")
    if kit is None:
        raise DartpumpError(f"{source}: missing key kit")
    if kit not in KITS:
        raise DartpumpError(f"{source}: unknown kit {kit!r}; the tool supports {', '.join(KITS)}")
    extra = set(data) - set(KEYS) - {"kit"} - set(written)
    if extra:
        raise DartpumpError(f"{source}: unknown section {sorted(extra)[0]}")

    sizes = {"kit": kit}
    for section, keys in KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DartpumpError(f"{source}: missing section [{section}]")
        extra = set(table) - set(keys)
        if extra:
            raise DartpumpError(f"{source}: unknown key {section}.{sorted(extra)[0]}")
        for key, lowest in keys.items():
            if key not in table:
                raise DartpumpError(f"{source}: missing key {section}.{key}")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DartpumpError(f"{source}: {section}.{key} must be a finite number, got {value!r}")
            if isinstance(lowest, int) and not isinstance(value, int):
                raise DartpumpError(f"{source}: {section}.{key} must be an integer, got {value!r}")
            if value <= lowest:
                raise DartpumpError(f"{source}: {section}.{key} must be above {lowest}, got {value}")
            sizes[f"{section}.{key}"] = value
    return sizes


def written(path):
    """The sections that dartpump size writes beside the sizes, from its JSON file; none for TOML."""
    path = Path(path)
    if path.suffix != ".json":
        return {}
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DartpumpError(f"{path}: {error}") from None
    return {key: data[key] for key in WRITTEN if key in data}


def figure(data, keys, source):
    """One number from nested sections, or an error naming the missing key."""
    for depth, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise DartpumpError(f"{source} has no {'.'.join(keys[:depth + 1])}")
        data = data[key]
    if isinstance(data, bool) or not isinstance(data, (int, float)) or not math.isfinite(data):
        raise DartpumpError(f"{source}: {'.'.join(keys)} must be a number, got {data!r}")
    return float(data)


def switch_width(sizes, name):
    return sizes[f"switches.{name.lower()}_width_um"]
