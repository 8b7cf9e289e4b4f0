import re

from . import DartpumpError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def value(text, name="value"):
    """A number with an optional SPICE scale suffix, such as 150p or 12.5meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise DartpumpError(f"{name}: cannot read {text!r} as a number")
    number = float(match.group(1))
    if match.group(2):
        number *= SUFFIX[match.group(2).lower()]
    return number


def assignments(items, names, name):
    """Values for each name from 'X' (all names) or 'NAME=X' items, comma separated or repeated."""
    result = {}
    for item in items or []:
        for part in item.split(","):
            if "=" in part:
                key, text = part.split("=", 1)
                key = key.strip()
                if key not in names:
                    raise DartpumpError(f"{name}: unknown name {key}; expected one of {', '.join(names)}")
                result[key] = value(text, f"{name} {key}")
            else:
                number = value(part, name)
                for key in names:
                    result.setdefault(key, number)
    return result


def si(number, unit):
    """A number with an engineering prefix, for reports."""
    if number == 0:
        return f"0 {unit}"
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
                          (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(number) >= scale * 0.9995:
            return f"{number / scale:.4g} {prefix}{unit}"
    return f"{number:.3e} {unit}"
