import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .devices import Drawing
from .router import Router, RoutingError, snap_up
from .tech import LAYERS, RULES, snap

# cut layers between the metals, with the cut's size and spacing and the
# enclosure (all round, and along the row) by the metal below and above
CUTS = {
    "via": {"below": "met1", "above": "met2", "size": RULES["via.1a"], "space": RULES["via.2"],
            "enclose_below": (RULES["via.4a"], RULES["via.5a"]), "enclose_above": (RULES["m2.4"], RULES["m2.5"])},
    "via2": {"below": "met2", "above": "met3", "size": RULES["via2.1a"], "space": RULES["via2.2"],
             "enclose_below": (0.04, RULES["via2.4a"]), "enclose_above": (0.065, 0.065)},
    "via3": {"below": "met3", "above": "met4", "size": RULES["via3.1a"], "space": RULES["via3.2"],
             "enclose_below": (0.06, 0.09), "enclose_above": (0.065, 0.065)},
}
METALS = ("met1", "met2", "met3", "met4")
WIDTH = {"met1": RULES["m1.1"], "met2": RULES["m2.1"], "met3": RULES["m3.1"], "met4": RULES["m4.1"]}
SPACE = {"met1": RULES["m1.2"], "met2": RULES["m2.2"], "met3": RULES["m3.2"], "met4": RULES["m4.2"]}
AREA = {"met1": RULES["m1.6"], "met2": RULES["m2.6"], "met3": 0.24, "met4": 0.24}
# a cell's pins read from its pin list, beside its GDS
PIN_LIST = "{build}/views/{cell}.pins"


class AssemblyError(RoutingError):
    pass


@dataclass
class Placed:
    """A cell placed in the block, with its boundary and pins in the block's coordinates."""

    name: str
    trans: db.DTrans
    boundary: db.DBox
    pins: dict          # net -> [(layer, DBox)]
    ring: db.DBox       # outer edge of the cell's guard ring

    def pin(self, net, layer=None):
        shapes = [(found, box) for found, box in self.pins.get(net, []) if layer in (None, found)]
        if not shapes:
            raise AssemblyError(f"{self.name} has no pin {net}{f' on {layer}' if layer else ''}")
        return shapes


def read_pins(path):
    """Pins of a cell's pin list: net -> [(layer, DBox)] in the cell's coordinates."""
    path = Path(path)
    if not path.is_file():
        raise AssemblyError(f"{path}: no pin list")
    pins = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) < 8 or (len(words) - 3) % 5:
            raise AssemblyError(f"{path}:{number}: cannot read '{line}'")
        shapes = []
        for index in range(3, len(words), 5):
            try:
                x0, y0, x1, y1 = (float(word) for word in words[index + 1:index + 5])
            except ValueError:
                raise AssemblyError(f"{path}:{number}: cannot read '{line}'") from None
            shapes.append((words[index], db.DBox(x0, y0, x1, y1)))
        pins[words[0]] = shapes
    return pins


class Assembly:
    """A block of placed cells, and the wiring between them with its routing record."""

    def __init__(self, name, sizer, build_dir):
        self.name = name
        self.drawing = Drawing(name)
        self.routes = Router(self.drawing, sizer)
        self.sizer = sizer
        self.build_dir = Path(build_dir)
        self.placed = {}

    def footprint(self, cell):
        """The built cell's boundary and pins in its own coordinates."""
        path = self.build_dir / "gds" / f"{cell}.gds"
        if not path.is_file():
            raise AssemblyError(f"{path}: not built")
        source = db.Layout()
        source.read(str(path))
        return source, boundary_of(source, source.top_cell(), path), \
            read_pins(PIN_LIST.format(build=self.build_dir, cell=cell))

    def place(self, cell, x, y, mirror=False):
        """The cell's built GDS as a child cell, its boundary's lower left corner at (x, y), mirrored in x if asked."""
        if cell in self.placed:
            raise AssemblyError(f"{cell} is placed twice")
        source, local, local_pins = self.footprint(cell)
        child = self.drawing.layout.create_cell(cell)
        child.copy_tree(source.top_cell())
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(snap(x + local.right), snap(y - local.bottom)))
        else:
            trans = db.DTrans(db.DVector(snap(x - local.left), snap(y - local.bottom)))
        self.drawing.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        pins = {net: [(layer, box.transformed(trans)) for layer, box in shapes] for net, shapes in local_pins.items()}
        # a cell without its ring is joined at its boundary, and the ring check fails on it
        taps = source.find_layer(*LAYERS["tap"])
        ring = source.top_cell().dbbox_per_layer(taps) if taps is not None else db.DBox()
        if ring.empty():
            ring = local
        placed = Placed(cell, trans, local.transformed(trans), pins, ring.transformed(trans))
        self.placed[cell] = placed
        return placed

    # wires and cuts

    def wire(self, net, layer, points, width, feeds):
        """A rectilinear wire through the points, one recorded segment a leg, at least as wide as its current needs."""
        if layer not in METALS:
            raise AssemblyError(f"{net}: no wiring on {layer}")
        width = max(snap_up(width), WIDTH[layer], self.sizer.width(layer, feeds, WIDTH[layer]))
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise AssemblyError(f"{net}: the {layer} leg from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.routes.segment(net, layer, snap(x0), snap(y0), snap(x1), snap(y1), width, feeds)
            # square ends, so that legs meet without a notch
            if x0 == x1:
                self.drawing.box(layer, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2,
                                 max(y0, y1) + width / 2)
            else:
                self.drawing.box(layer, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2,
                                 y0 + width / 2)
        return width

    def cuts(self, net, layer, x, y, count, feeds, along="x"):
        """A row of count cuts centred on (x, y), with the pads of the metals below and above."""
        rule = CUTS[layer]
        size, space = rule["size"], rule["space"]
        length = count * size + (count - 1) * space
        first = -length / 2 + size / 2
        centres = [(snap(x + first + index * (size + space)), snap(y)) if along == "x"
                   else (snap(x), snap(y + first + index * (size + space))) for index in range(count)]
        for cx, cy in centres:
            self.drawing.centred(layer, cx, cy, size, size)
        for metal, (side, end) in ((rule["below"], rule["enclose_below"]), (rule["above"], rule["enclose_above"])):
            long, short = length + 2 * end, size + 2 * side
            pad_w, pad_h = (long, short) if along == "x" else (short, long)
            pad_w, pad_h = max(pad_w, WIDTH[metal]), max(pad_h, WIDTH[metal])
            # a pad that stands alone must still meet the metal's area, so it grows along the row
            if pad_w * pad_h < AREA[metal]:
                if along == "x":
                    pad_w = AREA[metal] / pad_h
                else:
                    pad_h = AREA[metal] / pad_w
            self.drawing.centred(metal, x, y, snap_up(pad_w), snap_up(pad_h))
        half_w, half_h = ((length / 2, size / 2) if along == "x" else (size / 2, length / 2))
        self.routes.group(net, layer, count, (x - half_w, y - half_h, x + half_w, y + half_h), feeds)

    def stack(self, net, x, y, lower, upper, feeds, along="x"):
        """Cuts from the lower metal up to the upper one at (x, y), each sized for the feeds' current."""
        start, stop = METALS.index(lower), METALS.index(upper)
        if start >= stop:
            raise AssemblyError(f"{net}: no cuts from {lower} up to {upper}")
        for metal in METALS[start:stop]:
            layer = next(name for name, rule in CUTS.items() if rule["below"] == metal)
            self.cuts(net, layer, x, y, self.sizer.cuts(layer, feeds), feeds, along)

    def label(self, net, layer, box):
        self.drawing.label(net, layer, box.left, box.bottom, box.right, box.top)

    def name_net(self, net, layer, x, y):
        """A text on a wire of a net inside the block, which names it without making it a pin."""
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.drawing.cell.shapes(self.drawing.index[layer + ".label"]).insert(text)

    def write_grid(self, gds_dir):
        """The placement sidecar of the block: each placed primitive's grid, moved to where it stands."""
        primitives = []
        for placed in self.placed.values():
            path = self.build_dir / "gds" / f"{placed.name}.grid.json"
            if not path.is_file():
                raise AssemblyError(f"{path}: no grid")
            for entry in json.loads(path.read_text())["primitives"]:
                moved = dict(entry)
                moved["x"] = [snap((placed.trans * db.DPoint(x, 0)).x) for x in entry["x"]]
                moved["y"] = [snap((placed.trans * db.DPoint(0, y)).y) for y in entry["y"]]
                primitives.append(moved)
        path = Path(gds_dir) / f"{self.name}.grid.json"
        path.write_text(json.dumps({"cell": self.name, "primitives": primitives}, indent=1) + "\n")
        return path

    def finish(self, margin):
        """The block's boundary around everything drawn, with the margin."""
        box = db.DBox()
        for placed in self.placed.values():
            box += placed.boundary
        box += self.drawing.cell.dbbox()
        outer = (snap(box.left - margin), snap(box.bottom - margin), snap(box.right + margin), snap(box.top + margin))
        self.drawing.box("boundary", *outer)
        return outer

    def write(self, gds_dir):
        gds_dir = Path(gds_dir)
        gds_dir.mkdir(parents=True, exist_ok=True)
        self.drawing.write(gds_dir / f"{self.name}.gds")
        self.routes.record(gds_dir / f"{self.name}.routes.json")
        self.write_grid(gds_dir)


def boundary_of(layout, cell, path):
    index = layout.find_layer(235, 4)
    if index is None:
        raise AssemblyError(f"{path}: no boundary")
    box = cell.dbbox_per_layer(index)
    if box.empty():
        raise AssemblyError(f"{path}: no boundary")
    return box


@dataclass
class Drop:
    """A pin on the edge of a channel, and the current that its drop to the track carries."""

    net: str
    x: float
    y: float            # the pin's end at the channel's edge
    width: float
    feeds: list


@dataclass
class TrackChannel:
    """met3 tracks across the gap between two rows of cells, met2 drops from the cells' pins onto them.

    Tracks stack up from the bottom in the order given, and a track may hold
    several nets whose drops lie apart in x, such as two nets that mirror
    each other about a centre line.
    """

    name: str
    bottom: float
    top: float
    drops: list = field(default_factory=list)

    def add(self, net, x, y, width, feeds):
        if self.bottom < y < self.top:
            raise AssemblyError(f"{self.name}: the pin of {net} at ({x}, {y}) lies inside the channel")
        self.drops.append(Drop(net, snap(x), snap(y), width, list(feeds)))

    def feeds(self, net):
        return [feed for drop in self.drops if drop.net == net for feed in drop.feeds]

    def tap(self, net, x, feeds):
        """A point on the net's track that a wire of the caller's own leaves from, with no drop."""
        self.drops.append(Drop(net, snap(x), None, 0.0, list(feeds)))

    def route(self, assembly, tracks, clearance=0.4, stretch=None, spread=0.0):
        """Draw the tracks, bottom first, each a list of the nets that share it; returns each net's track y.

        stretch carries a net's track on to an x beyond its pins, as the
        mirror image of another net's reach. spread adds to the space between
        tracks, for drops of two nets that stand at one x on neighbouring
        tracks, whose cut pads grow along the drop to meet the metal's area.
        """
        stretch = stretch or {}
        placed_nets = [net for track in tracks for net in track]
        missing = sorted({drop.net for drop in self.drops} - set(placed_nets))
        if missing:
            raise AssemblyError(f"{self.name}: no track for {', '.join(missing)}")
        sizer = assembly.sizer
        widths = {net: max(sizer.width("met3", self.feeds(net), WIDTH["met3"]),
                           snap_up(CUTS["via2"]["size"] + 2 * CUTS["via2"]["enclose_above"][0]))
                  for net in placed_nets}
        y = self.bottom + clearance
        levels = {}
        spans = {}
        for track in tracks:
            height = max(max(widths[net], pad_length(sizer.cuts("via2", self.feeds(net)))) for net in track)
            centre = snap(y + height / 2)
            taken = []
            for net in track:
                xs = [drop.x for drop in self.drops if drop.net == net]
                if not xs:
                    raise AssemblyError(f"{self.name}: {net} has no pin on the channel")
                # the track's square ends cover the pads of the cuts at its ends
                xs += [stretch[net]] if net in stretch else []
                span = (min(xs), max(xs))
                reach = widths[net] / 2 + SPACE["met3"]
                for other, (low, high) in taken:
                    if span[0] - reach < high + widths[other] / 2 and low - widths[other] / 2 < span[1] + reach:
                        raise AssemblyError(f"{self.name}: {net} and {other} overlap on one track")
                taken.append((net, span))
                levels[net] = centre
                spans[net] = span
            y = centre + height / 2 + 2 * SPACE["met3"] + spread
        if y + clearance - 2 * SPACE["met3"] - spread > self.top:
            raise AssemblyError(f"{self.name}: the tracks need {y - self.bottom:.2f} um, the channel has "
                                f"{self.top - self.bottom:.2f} um")

        for net in placed_nets:
            level = levels[net]
            # drops that meet at one x join in their cuts' pads, with no track between them
            if spans[net][0] == spans[net][1]:
                continue
            assembly.wire(net, "met3", [(spans[net][0], level), (spans[net][1], level)], widths[net], self.feeds(net))
        for drop in self.drops:
            if drop.y is not None:
                width = max(drop.width, assembly.sizer.width("met2", drop.feeds, WIDTH["met2"]))
                assembly.wire(drop.net, "met2", [(drop.x, drop.y), (drop.x, levels[drop.net])], width, drop.feeds)
            assembly.stack(drop.net, drop.x, levels[drop.net], "met2", "met3", drop.feeds, along="y")
        return levels


def pad_length(count, layer="via2"):
    """Length of the lower metal's pad around a row of cuts."""
    rule = CUTS[layer]
    return snap_up(count * rule["size"] + (count - 1) * rule["space"] + 2 * rule["enclose_below"][1])


def pin_end(placed, net, layer, side, which=None):
    """The middle of a pin's edge that faces out of the cell on the given side, and the pin's width.

    Of several pins on that side, which picks the "left" or the "right" one.
    """
    shapes = [box for found, box in placed.pin(net, layer)]
    edge = max(box.top for box in shapes) if side == "top" else min(box.bottom for box in shapes)
    shapes = [box for box in shapes if (box.top if side == "top" else box.bottom) == edge]
    if len(shapes) > 1:
        if which not in ("left", "right"):
            raise AssemblyError(f"{placed.name} has {len(shapes)} {net} pins at its {side}; say which")
        shapes = [min(shapes, key=lambda box: box.left) if which == "left" else max(shapes, key=lambda box: box.left)]
    box = shapes[0]
    return snap(box.center().x), snap(edge), snap(box.width())
