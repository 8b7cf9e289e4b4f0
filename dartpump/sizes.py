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


def load_driver(path):
    """The phase driver's sizes from the sizes file, or None when it has no driver section with chains."""
    from .driver import CHAINS, DriverPlan, Chain

    path = Path(path)
    data = read_toml(path) if path.suffix != ".json" else written(path)
    section = data.get("driver")
    if not isinstance(section, dict) or "chains" not in section:
        return None

    def number(value, key, lowest=0.0):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= lowest:
            raise DartpumpError(f"{path}: driver.{key} must be a finite number above {lowest:g}, got {value!r}")
        return float(value)

    plan = DriverPlan()
    chains = section["chains"]
    if not isinstance(chains, dict) or set(chains) != set(CHAINS):
        raise DartpumpError(f"{path}: driver.chains must give exactly the chains {', '.join(CHAINS)}")
    for name, stages in chains.items():
        if not isinstance(stages, list) or not stages:
            raise DartpumpError(f"{path}: driver.chains.{name} must be a list of [NMOS, PMOS] widths")
        sizes = []
        for index, stage in enumerate(stages):
            if not isinstance(stage, list) or len(stage) != 2:
                raise DartpumpError(f"{path}: driver.chains.{name}[{index}] must be [NMOS, PMOS] in um")
            sizes.append(tuple(number(value, f"chains.{name}[{index}]") for value in stage))
        source, parity, gated = CHAINS[name]
        if (len(sizes) % 2 == 0) != (parity == "even"):
            raise DartpumpError(f"{path}: driver.chains.{name} needs an {parity} number of stages")
        plan.chains[name] = Chain(name=name, source=source, gated=gated, stages=sizes, load=0.0)
    coupling = section.get("coupling_um")
    if not isinstance(coupling, dict) or set(coupling) != {"top", "bot", "topb", "botb"}:
        raise DartpumpError(f"{path}: driver.coupling_um must give the sides of top, bot, topb and botb")
    plan.coupling = {name: number(value, f"coupling_um.{name}") for name, value in coupling.items()}
    stages = section.get("delay_stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2 or stages % 2:
        raise DartpumpError(f"{path}: driver.delay_stages must be an even whole number of 2 or more, got {stages!r}")
    plan.delay_stages = stages
    plan.delay_length = number(section.get("delay_length_um"), "delay_length_um")
    return plan
