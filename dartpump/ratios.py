import itertools
import math
import time
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np

from . import DartpumpError
from .rational import row_reduce

SOURCES = ("VIN", "VOUT", "VSS")

# Four capacitors took 236 s over 372939 patterns. Five give 16360786 patterns, 44 times as
# many, which scales to about three hours, and the pairs grow faster still.
MAX_CAPS = 4


# PATTERNS OF ONE PHASE

def partitions(size):
    """Set partitions of range(size), as restricted growth strings."""
    if size == 0:
        yield ()
        return
    string = [0] * size

    def grow(position, highest):
        if position == size:
            yield tuple(string)
            return
        for block in range(highest + 2):
            string[position] = block
            yield from grow(position + 1, max(highest, block))

    yield from grow(1, 0)


def patterns(caps):
    """Every connection of one phase.

    The 2K capacitor terminals, top then bottom of each capacitor, are split into nodes.
    Each node is VIN, VOUT or VSS, each of them at most once, or an unnamed internal node.
    A pattern is (blocks, labels): the node of each terminal and the name of each node.
    """
    for blocks in partitions(2 * caps):
        count = max(blocks) + 1 if blocks else 0
        for named in range(min(count, len(SOURCES)) + 1):
            for chosen in itertools.combinations(range(count), named):
                for names in itertools.permutations(SOURCES, named):
                    labels = [None] * count
                    for node, name in zip(chosen, names):
                        labels[node] = name
                    yield blocks, tuple(labels)


def pattern_count(caps):
    """Patterns of one phase, counted without enumerating them.

    Over the partitions of the 2K terminals into m nodes, j of the nodes named in
    C(m, j) 3!/(3 - j)! ways.
    """
    size = 2 * caps
    stirling = [[0] * (size + 1) for _ in range(size + 1)]
    stirling[0][0] = 1
    for n in range(1, size + 1):
        for m in range(1, n + 1):
            stirling[n][m] = m * stirling[n - 1][m] + stirling[n - 1][m - 1]
    named = len(SOURCES)
    return sum(stirling[size][m] * sum(math.comb(m, j) * math.perm(named, j) for j in range(min(m, named) + 1))
               for m in range(size + 1))


def check_caps(caps):
    if isinstance(caps, bool) or not isinstance(caps, int) or caps < 1:
        raise DartpumpError(f"the number of floating capacitors must be a positive integer, got {caps!r}")
    if caps > MAX_CAPS:
        raise DartpumpError(f"--caps {caps} is past the limit of {MAX_CAPS}: {caps} capacitors give "
                            f"{pattern_count(caps)} patterns of one phase, against {pattern_count(MAX_CAPS)} "
                            f"for {MAX_CAPS}, which took 236 s")


@dataclass(frozen=True)
class Space:
    """Linear constraints of one phase on the capacitor voltages and M, in reduced form.

    Each row holds the coefficients of v1 to vK and M, then the right-hand side, with VIN = 1.
    """
    rows: tuple
    caps: int

    @property
    def shorted(self):
        """Capacitors held at zero volts: a row that reads vk = 0."""
        mask = 0
        for row in self.rows:
            nonzero = [i for i, value in enumerate(row[:-1]) if value != 0]
            if len(nonzero) == 1 and nonzero[0] < self.caps and row[-1] == 0:
                mask |= 1 << nonzero[0]
        return mask

    @property
    def floating(self):
        """Capacitors that no row mentions: no loop through them carries charge."""
        return [k for k in range(self.caps) if all(row[k] == 0 for row in self.rows)]


def reduce_rows(rows, columns):
    """Canonical rows of a consistent system, or None when it has no solution."""
    if not rows:
        return ()
    matrix, pivots = row_reduce(rows, columns)
    for row in matrix[len(pivots):]:
        if row[-1] != 0:
            return None
    return tuple(tuple(row) for row in matrix[:len(pivots)])


def constraint_space(caps, pattern):
    """The constraints that a pattern puts on v1 to vK and M, internal potentials eliminated."""
    blocks, labels = pattern
    internal = [node for node, name in enumerate(labels) if name is None]
    column = {node: i for i, node in enumerate(internal)}
    offset = len(internal)
    width = offset + caps + 1
    rows = []
    for k in range(caps):
        row = [0] * (width + 1)
        row[offset + k] = 1
        for terminal, sign in ((blocks[2 * k], -1), (blocks[2 * k + 1], 1)):
            name = labels[terminal]
            if name is None:
                row[column[terminal]] += sign
            elif name == "VIN":
                row[-1] -= sign
            elif name == "VOUT":
                row[offset + caps] += sign
        rows.append(row)
    matrix, pivots = row_reduce(rows, width)
    kept = [list(row[offset:]) for row, pivot in zip(matrix, pivots) if pivot >= offset]
    kept += [list(row[offset:]) for row in matrix[len(pivots):]]
    reduced = reduce_rows([row for row in kept if any(row)], caps + 1)
    if reduced is None:
        return None
    return Space(reduced, caps)


# SYMMETRY

def transforms(caps):
    """Relabelling and flipping of the capacitors, which keep every ratio."""
    for order in itertools.permutations(range(caps)):
        for signs in itertools.product((1, -1), repeat=caps):
            yield order, signs


def transformed(space, order, signs):
    """The space with capacitor i renamed order[i] and turned over where signs[i] is -1."""
    caps = space.caps
    rows = []
    for row in space.rows:
        new = [Fraction(0)] * (caps + 2)
        for i in range(caps):
            new[order[i]] = row[i] * signs[i]
        new[caps] = row[caps]
        new[caps + 1] = row[caps + 1]
        rows.append(new)
    return Space(reduce_rows(rows, caps + 1), caps)


# PAIRS OF PHASES

def ratio(first, second):
    """M of two phases together, when it is set uniquely and is positive, else None."""
    if first.shorted & second.shorted:
        return None
    caps = first.caps
    reduced = reduce_rows([list(row) for row in first.rows + second.rows], caps + 1)
    if reduced is None:
        return None
    for row in reduced:
        if row[caps] != 0:
            if any(row[i] != 0 for i in range(caps)):
                return None
            value = row[-1] / row[caps]
            return value if value > 0 else None
    return None


@dataclass
class Enumeration:
    caps: int
    patterns: int = 0
    kept: int = 0                   # patterns with no floating capacitor
    spaces: int = 0                 # distinct constraint spaces among them
    classes: int = 0                # spaces up to relabelling and flipping the capacitors
    pairs: int = 0
    seconds: float = 0.0
    examples: dict = field(default_factory=dict)    # ratio to (pattern of phase 1, pattern of phase 2)

    @property
    def ratios(self):
        return sorted(self.examples)


def enumerate_ratios(caps, progress=None):
    check_caps(caps)
    start = time.perf_counter()
    result = Enumeration(caps)
    example = {}
    total = pattern_count(caps)
    for pattern in patterns(caps):
        if progress is not None and progress.due():
            progress.say(f"{result.patterns} of {total} patterns reduced")
        result.patterns += 1
        space = constraint_space(caps, pattern)
        if space is None or space.floating:
            continue
        result.kept += 1
        example.setdefault(space, pattern)
    spaces = sorted(example, key=lambda s: s.rows)
    result.spaces = len(spaces)

    # one space of each class meets every space
    group = list(transforms(caps))
    seen = set()
    representatives = []
    for space in spaces:
        if space in seen:
            continue
        representatives.append(space)
        seen.update(transformed(space, order, signs) for order, signs in group)
    result.classes = len(representatives)

    # Matrix ranks in floating point pick the pairs where M can be unique; each of those is
    # then solved exactly. The ranks of these small rational systems are far from the tolerance.
    matrix = np.zeros((len(spaces), caps + 1, caps + 2))
    for index, space in enumerate(spaces):
        for row, values in enumerate(space.rows):
            matrix[index, row] = [float(value) for value in values]
    unit = np.zeros((len(spaces), 1, caps + 1))
    unit[:, 0, caps] = 1.0
    shorted = np.array([space.shorted for space in spaces])
    for done, first in enumerate(representatives):
        if progress is not None and progress.due():
            progress.say(f"{total} patterns reduced, {done} of {len(representatives)} classes intersected")
        stacked = np.concatenate([np.broadcast_to(matrix[spaces.index(first)], matrix.shape), matrix], axis=1)
        linear = stacked[:, :, :caps + 1]
        rank = np.linalg.matrix_rank(linear)
        with_m = np.linalg.matrix_rank(np.concatenate([linear, unit], axis=1))
        whole = np.linalg.matrix_rank(stacked)
        candidates = np.nonzero((rank == with_m) & (whole == rank) & ((shorted & first.shorted) == 0))[0]
        result.pairs += len(spaces)
        for index in candidates:
            second = spaces[index]
            value = ratio(first, second)
            if value is not None and value not in result.examples:
                result.examples[value] = (example[first], example[second])
    result.seconds = time.perf_counter() - start
    return result


# REPORT

def describe(caps, pattern):
    """A pattern in words: where each capacitor's top and bottom connect."""
    blocks, labels = pattern
    names, internal = {}, 0
    for node, name in enumerate(labels):
        if name is None:
            internal += 1
            names[node] = f"n{internal}"
        else:
            names[node] = name
    return ", ".join(f"C{k + 1} {names[blocks[2 * k]]}-{names[blocks[2 * k + 1]]}" for k in range(caps))


def text(fraction):
    return str(fraction.numerator) if fraction.denominator == 1 else f"{fraction.numerator}/{fraction.denominator}"
