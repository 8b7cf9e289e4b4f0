import tempfile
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


# OUTPUT

def check_folder(folder, names=()):
    """Refuse an output folder, before any work, when it is a file or cannot be written."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise DartpumpError(f"{folder} is a file; --out takes a folder")
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise DartpumpError(f"cannot make the folder {folder}, because {existing} is a file")

    # Root passes every permission test, so a file is made and dropped where the output will go.
    try:
        with tempfile.TemporaryFile(dir=existing):
            pass
    except OSError as error:
        if existing == folder:
            raise DartpumpError(f"cannot write into {folder}: no file can be made there ({error.strerror})") from None
        raise DartpumpError(f"cannot make the folder {folder}: no file can be made in {existing} "
                            f"({error.strerror})") from None
    for name in names:
        if (folder / name).is_dir():
            raise DartpumpError(f"{folder / name} is a folder, so the file cannot be written")
    return folder


def publish(path, write):
    """Write a file through a partial copy beside it, so that a failure leaves neither."""
    path = Path(path)
    partial = path.with_name(f"{path.stem}.partial{path.suffix}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        write(partial)
        partial.replace(path)
    except OSError as error:
        raise DartpumpError(f"cannot write {path} ({error.strerror})") from None
    finally:
        partial.unlink(missing_ok=True)
    return path
