import functools
import json
import math
import re
import shutil

import klayout.db as db
import pytest

from cells import pair
from vibrant_tiles.devices import GROUP_KEY, NAME_KEY
from vibrant_tiles.ngspice import library_cards
from vibrant_tiles.tech import LAYERS, kit


@functools.cache
def model_cards(section):
    """The cards of one section of the kit's model library, which load in a fraction of the time of a .lib card."""
    return tuple(library_cards(kit().model_lib, section))


@pytest.fixture(scope="session")
def pair_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    pair.build(folder)
    return folder


@pytest.fixture
def pair_copy(pair_build, tmp_path):
    """A private copy of the built pair that a test may damage."""
    shutil.copytree(pair_build, tmp_path / "build")
    folder = tmp_path / "build"
    return {
        "gds": folder / "gds" / "pair.gds",
        "grid": folder / "gds" / "pair.grid.json",
        "netlist": folder / "netlist" / "pair.spice",
    }


class Editor:
    """Opens a GDS, lets a test change it in um, and writes it back."""

    def __init__(self, path):
        self.path = path
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def shapes(self, name):
        return self.cell.shapes(self.layer(name))

    def units(self):
        """Gate shapes with their properties, in file order."""
        found = []
        for shape in self.shapes("poly").each():
            if shape.prop_id:
                properties = dict(self.layout.properties(shape.prop_id))
                found.append((shape, properties.get(NAME_KEY), properties.get(GROUP_KEY)))
        return found

    def unit_at(self, x, y):
        for shape, name, group in self.units():
            box = shape.dbox
            if box.left <= x <= box.right and box.bottom <= y <= box.top:
                return shape, name, group
        raise LookupError(f"no unit at {x}, {y}")

    def relabel(self, shape, name, group):
        shape.prop_id = self.layout.properties_id({NAME_KEY: name, GROUP_KEY: group})

    def cut(self, name, x0, y0, x1, y1):
        merged = db.Region(self.shapes(name)) - db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        self.shapes(name).clear()
        self.shapes(name).insert(merged)

    def add(self, name, x0, y0, x1, y1):
        self.shapes(name).insert(db.DBox(x0, y0, x1, y1))

    def write(self):
        self.layout.write(str(self.path))


@pytest.fixture
def editor():
    return Editor


def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def grid_positions(files):
    """Column and row centres of the pair's grid, in um."""
    entry = json.loads(files["grid"].read_text())["primitives"][0]
    return entry["x"], entry["y"]


def ring_edges(files):
    """Outer and inner edge of the ring's tap loop, in um."""
    layout = db.Layout()
    layout.read(str(files["gds"]))
    taps = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["tap"]))).merged()
    polygon = next(iter(taps.each()))
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    outer = polygon.bbox()
    scale = layout.dbu
    return ((outer.left * scale, outer.bottom * scale, outer.right * scale, outer.top * scale),
            (hole.left * scale, hole.bottom * scale, hole.right * scale, hole.top * scale))


# the figures that a bench prints as "name = number"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def figures(output, counts):
    """The values printed as 'name = number' for each name, which must appear exactly count times."""
    found = {name: [] for name in counts}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in found:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FigureError(f"{match[1]}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{match[1]}: {match[2]!r} is not a finite number")
        found[match[1].lower()].append(value)
    for name, count in counts.items():
        if len(found[name]) != count:
            raise FigureError(f"{name} is printed {len(found[name])} times, not {count}")
    return found


def tolerated(tolerances):
    """The check of printed figures against their hand figures, each name within its (absolute, relative) tolerance.

    It returns the names whose values fall outside.
    """
    def mismatches(found, hand):
        wrong = set()
        for name, expected in hand.items():
            absolute, relative = tolerances[name]
            if not all(math.isclose(value, figure, rel_tol=relative, abs_tol=absolute)
                       for value, figure in zip(found[name], expected, strict=True)):
                wrong.add(name)
        return wrong

    return mismatches

