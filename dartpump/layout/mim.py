import math
from dataclasses import dataclass

from . import rules
from .geometry import Box, LayoutError, cut_array, rect, snap_down

# Vmim cuts, as square and as sparse as the kit's own MIM cells
VMIM_SIZE = rules.TV1_A
VMIM_SPACE = 0.84

# TopMetal1 past the MIM edge, which with the Vmim margin meets TV1.d
TOP_OVERHANG = 0.04
VMIM_MARGIN = max(rules.MIM_D, rules.TV1_D - TOP_OVERHANG)

# Space between units; the Metal5 plate runs on under it
UNIT_GAP = 1.2

LARGEST_SIDE = math.floor(math.sqrt(rules.MIM_G) / rules.GRID + 1e-6) * rules.GRID


@dataclass
class MimArray:
    units: list         # MIM box of each unit
    plate: Box          # Metal5, the bottom plates
    top: Box            # TopMetal1, the top plates

    @property
    def bbox(self):
        return self.plate.union(self.top)


def check_unit(side):
    if side <= 0:
        raise LayoutError(f"MIM unit side must be positive, got {side} um")
    if side < rules.MIM_A - 1e-9:
        raise LayoutError(f"MIM unit side {side} um is under MIM.a ({rules.MIM_A} um)")
    if side * side > rules.MIM_G + 1e-9:
        raise LayoutError(
            f"MIM unit of {side} um on a side is {side * side:.1f} um2, over MIM.g ({rules.MIM_G:.0f} um2)")


def draw_unit(cell, x, y, side):
    """One cap_cmim unit at (x, y): MIM and its Vmim field."""
    check_unit(side)
    unit = rect(cell, "MIM", Box(x, y, x + side, y + side))
    cut_array(cell, "Vmim", unit, VMIM_SIZE, VMIM_SPACE, VMIM_MARGIN)
    return unit


def array_shape(units):
    """Columns and rows of an array about twice as wide as high."""
    if units < 1 or int(units) != units:
        raise LayoutError(f"MIM unit count must be a positive integer, got {units}")
    rows = max(1, round(math.sqrt(units / 2)))
    columns = math.ceil(units / rows)
    return columns, rows


def array_size(units, side):
    columns, rows = array_shape(units)
    width = columns * side + (columns - 1) * UNIT_GAP + 2 * rules.MIM_C
    height = rows * side + (rows - 1) * UNIT_GAP + 2 * rules.MIM_C
    return width, height


def draw_array(cell, x, y, units, side):
    """MIM units on a Metal5 plate under a TopMetal1 plate, plate corner at (x, y).

    Each row gets its own plates, joined to the next row across the gap, so that a
    short last row leaves no bare plate wider than the slit rule allows.
    """
    columns, rows = array_shape(units)
    pitch = side + UNIT_GAP
    boxes = []
    for index in range(units):
        column, row = index % columns, index // columns
        ux = snap_down(x + rules.MIM_C + column * pitch)
        uy = snap_down(y + rules.MIM_C + row * pitch)
        boxes.append(draw_unit(cell, ux, uy, side))

    plate = top = None
    for row in range(rows):
        members = boxes[row * columns:(row + 1) * columns]
        extent = Box(members[0].x0, members[0].y0, members[-1].x1, members[-1].y1)
        below = UNIT_GAP / 2 if row > 0 else TOP_OVERHANG
        above = UNIT_GAP / 2 if row < rows - 1 else TOP_OVERHANG
        row_plate = rect(cell, "Metal5", extent.grow(rules.MIM_C))
        row_top = rect(cell, "TopMetal1", Box(extent.x0 - TOP_OVERHANG, extent.y0 - below,
                                             extent.x1 + TOP_OVERHANG, extent.y1 + above))
        plate = row_plate if plate is None else plate.union(row_plate)
        top = row_top if top is None else top.union(row_top)
    return MimArray(units=boxes, plate=plate, top=top)
