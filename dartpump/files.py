import tomllib
from pathlib import Path

from . import DartpumpError


def read_toml(path):
    """A TOML file as a dict, with a one-line error for a missing or unreadable file."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DartpumpError(f"{path}: no such file") from None
    except OSError as error:
        raise DartpumpError(f"{path}: cannot read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DartpumpError(f"{path}: {error}") from None
