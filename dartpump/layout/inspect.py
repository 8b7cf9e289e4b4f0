from pathlib import Path

import gdstk

from .. import DartpumpError
from .layers import LAYERS, METALS, VIA_BELOW


def read_layers(path, names):
    """Polygons of the named layers in the top cell of a GDS, flattened."""
    path = Path(path)
    if not path.is_file():
        raise DartpumpError(f"{path}: no such layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise DartpumpError(f"{path}: cannot read the GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise DartpumpError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0].copy(tops[0].name + "_flat").flatten()
    shapes = {name: [] for name in names}
    wanted = {LAYERS[name]: name for name in names}
    for polygon in top.polygons:
        name = wanted.get((polygon.layer, polygon.datatype))
        if name:
            shapes[name].append(polygon)
    return shapes


def shapes_under(path, metals=("Metal2", "Metal3", "Metal4"), cover="MIM"):
    """Metal shapes that overlap a MIM unit, as (layer, bounding box, overlap area)."""
    shapes = read_layers(path, list(metals) + [cover])
    if not shapes[cover]:
        raise DartpumpError(f"{path}: no {cover} shape")
    found = []
    for metal in metals:
        for polygon in shapes[metal]:
            overlap = gdstk.boolean(polygon, shapes[cover], "and")
            area = sum(piece.area() for piece in overlap)
            if area > 0:
                found.append((metal, polygon.bounding_box(), area))
    return found


def single_cuts(path):
    """Junctions between two metals that rest on one via, as (via layer, x, y).

    Each metal is merged into its connected pieces first, and the vias are counted
    for each pair of pieces they join.
    """
    vias = [VIA_BELOW[metal] for metal in METALS[1:]]
    shapes = read_layers(path, METALS + vias)
    pieces = {metal: gdstk.boolean(shapes[metal], [], "or") for metal in METALS}
    found = []
    for lower, upper in zip(METALS, METALS[1:]):
        via = VIA_BELOW[upper]
        counts = {}
        for cut in shapes[via]:
            centre = tuple(sum(point) / len(cut.points) for point in zip(*cut.points))

            def owner(metal):
                for index, piece in enumerate(pieces[metal]):
                    if piece.contain(centre):
                        return index
                raise DartpumpError(f"{path}: {via} at {centre} has no {metal} around it")

            key = (owner(lower), owner(upper))
            counts.setdefault(key, []).append(centre)
        found += [(via, *cuts[0]) for cuts in counts.values() if len(cuts) == 1]
    return found

