import math
from dataclasses import dataclass

import gdstk

from .. import DartpumpError
from . import rules
from .layers import LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE, VIA_BELOW


class LayoutError(DartpumpError):
    pass


def snap(value):
    return round(round(value / rules.GRID) * rules.GRID, 3)


def snap_down(value):
    return round(math.floor(value / rules.GRID + 1e-6) * rules.GRID, 3)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"box with negative size: {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def snapped(self):
        return Box(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


def rect(cell, layer, box):
    layer_number, datatype = LAYERS[layer]
    box = box.snapped()
    if box.width <= 0 or box.height <= 0:
        raise LayoutError(f"empty {layer} shape at {box}")
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                             layer=layer_number, datatype=datatype))
    return box


def pin(cell, layer, box, name):
    """Pin shape and its text on a metal, in the top cell."""
    layer_number, _ = LAYERS[layer]
    box = box.snapped()
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                             layer=layer_number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(name, (snap(box.xc), snap(box.yc)),
                         layer=layer_number, texttype=TEXT_DATATYPE))


def label(cell, layer, x, y, name):
    layer_number, _ = LAYERS[layer]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer_number,
                         texttype=TEXT_DATATYPE))


def fit_count(length, size, space, margin):
    """Cuts of one size and space that fit in a length, with a margin at each end."""
    room = length - 2 * margin
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-6)) + 1


def cut_array(cell, layer, box, size, space, margin_x, margin_y=None):
    """Square cuts centred in a box, at least the margins from its edges."""
    margin_y = margin_x if margin_y is None else margin_y
    columns = fit_count(box.width, size, space, margin_x)
    rows = fit_count(box.height, size, space, margin_y)
    if columns == 0 or rows == 0:
        raise LayoutError(f"no {layer} fits in {box}")

    # a large array needs the wider space of rules Cnt.b1 and Vn.b1
    wide_space = {"Cont": (rules.CNT_B1, 4), "Via1": (rules.V1_B1, 3), "Via2": (rules.VN_B1, 3),
                  "Via3": (rules.VN_B1, 3), "Via4": (rules.VN_B1, 3)}
    if layer in wide_space and columns > wide_space[layer][1] and rows > wide_space[layer][1]:
        space = max(space, wide_space[layer][0])
        columns = fit_count(box.width, size, space, margin_x)
        rows = fit_count(box.height, size, space, margin_y)
    pitch = size + space
    x_start = snap_down(box.xc - ((columns - 1) * pitch + size) / 2)
    y_start = snap_down(box.yc - ((rows - 1) * pitch + size) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x_start + i * pitch
            y = y_start + j * pitch
            rect(cell, layer, Box(x, y, x + size, y + size))
    return columns * rows


VIA_RULES = {
    "Via1": (rules.V1_A, rules.V1_B, rules.V1_C1),
    "Via2": (rules.VN_A, rules.VN_B, rules.VN_C1),
    "Via3": (rules.VN_A, rules.VN_B, rules.VN_C1),
    "Via4": (rules.VN_A, rules.VN_B, rules.VN_C1),
    "TopVia1": (rules.TV1_A, rules.TV1_B, rules.TV1_D),
}


def via_stack(cell, box, bottom, top):
    """Metal on every layer from bottom to top over a box, with via arrays between."""
    first = METALS.index(bottom)
    last = METALS.index(top)
    if last <= first:
        raise LayoutError(f"via stack from {bottom} to {top}")
    for metal in METALS[first:last + 1]:
        rect(cell, metal, box)
    for metal in METALS[first + 1:last + 1]:
        via = VIA_BELOW[metal]
        size, space, margin = VIA_RULES[via]
        cut_array(cell, via, box, size, space, margin)
