import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..devices import GROUP_KEY, NAME_KEY
from ..tech import LAYERS

GRID_DBU = 5


class CheckError(Exception):
    """A check that could not read what it judges."""


@dataclass
class Result:
    check: str
    cell: str
    passed: bool
    lines: list = field(default_factory=list)

    def report(self):
        verdict = "PASS" if self.passed else "FAIL"
        head = f"{self.check} {self.cell}: {verdict}"
        return "\n".join([head] + [f"  {line}" for line in self.lines])


@dataclass
class UnitShape:
    """A shape that carries a device property: a gate, a capm plate or a resistor body."""

    layer: str
    name: str
    group: str
    box: db.Box
    area: int
    centre: tuple


def load(path):
    """The layout and its one top cell; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: garbled {what} ({error})") from None


def layer_index(layout, name):
    return layout.find_layer(*LAYERS[name])


def region(layout, cell, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def unit_shapes(layout, cell, layers=("poly", "capm")):
    """Every shape on the given layers that carries a device name property."""
    found = []
    for name in layers:
        index = layer_index(layout, name)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.prop_id:
                properties = dict(layout.properties_hash(shape.prop_id)) if hasattr(layout, "properties_hash") \
                    else dict(layout.properties(shape.prop_id))
                device = properties.get(NAME_KEY)
                if device is not None:
                    polygon = shape.polygon.transformed(iterator.trans())
                    box = polygon.bbox()
                    centre = polygon_centroid(polygon)
                    found.append(UnitShape(name, str(device), str(properties.get(GROUP_KEY, "")), box,
                                           polygon.area(), centre))
            iterator.next()
    return found


def polygon_centroid(polygon):
    """Area centroid of a polygon in dbu, as floats."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area2 = 0
    cx = 0
    cy = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if area2 == 0:
        box = polygon.bbox()
        return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
    return (cx / (3 * area2), cy / (3 * area2))
