import re
import unicodedata
from fractions import Fraction
from pathlib import Path

from . import DartpumpError, resources

FIXTURE = "tests/fixtures/published_ratios.txt"

INTEGER = re.compile(r"^\d+$")
PLAIN = re.compile(r"^(\d+)\s*/\s*(\d+)$")
LATEX = re.compile(r"^\\frac\{\s*(\d+)\s*\}\{\s*(\d+)\s*\}$")


def value(token):
    """A ratio written as an integer, a/b, a unicode vulgar fraction, or \\frac{a}{b}."""
    if INTEGER.match(token):
        return Fraction(int(token))
    match = PLAIN.match(token) or LATEX.match(token)
    if match:
        numerator, denominator = int(match.group(1)), int(match.group(2))
        if denominator == 0:
            raise ValueError(f"zero denominator in {token!r}")
        return Fraction(numerator, denominator)
    if len(token) == 1 and unicodedata.category(token) == "No":
        return Fraction(unicodedata.numeric(token)).limit_denominator(100)
    raise ValueError(f"cannot read {token!r}")


def parse_cell(cell):
    """The ratios of one cell of the table, in the order written."""
    text = cell.strip()
    if text.count("$") % 2:
        raise ValueError("unbalanced $")
    text = text.replace("$", "")
    tokens = [token.strip() for token in text.split(";")]
    if not tokens or any(not token for token in tokens):
        raise ValueError("empty entry")
    return [value(token) for token in tokens]


class Table:
    """The published rows of feasible ratios, read from the fixture; each row is parsed when asked for."""

    def __init__(self, path=None):
        path = resources.path(FIXTURE) if path is None else Path(path)
        try:
            lines = path.read_text(encoding="utf-8").splitlines()
        except FileNotFoundError:
            raise DartpumpError(f"{path}: no such fixture") from None
        except UnicodeDecodeError:
            raise DartpumpError(f"{path}: not UTF-8 text") from None
        self.path = path
        self.cells = {}
        for number, line in enumerate(lines, 1):
            if not line.strip() or line.startswith("#"):
                continue
            match = re.match(r"^(\d+)\t(.+)$", line)
            if not match:
                raise DartpumpError(f"{path}:{number}: expected a number of capacitors, a tab and a cell")
            caps = int(match.group(1))
            if caps in self.cells:
                raise DartpumpError(f"{path}:{number}: a second row for {caps} capacitors")
            self.cells[caps] = (number, match.group(2))
        if not self.cells:
            raise DartpumpError(f"{path}: no row")

    def row(self, caps):
        """The published ratios for a number of capacitors, None when the table has no row for it."""
        if caps not in self.cells:
            return None
        number, cell = self.cells[caps]
        try:
            values = parse_cell(cell)
        except ValueError as error:
            raise DartpumpError(f"{self.path}:{number}: the row for {caps} capacitors cannot be read: {error}") from None
        if len(set(values)) != len(values):
            raise DartpumpError(f"{self.path}:{number}: the row for {caps} capacitors repeats a ratio")
        return sorted(values)
