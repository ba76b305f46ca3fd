import math
from dataclasses import dataclass, field

import klayout.db as db

from .tech import GRID, LAYERS, RULES, snap

NAME_KEY = 1
GROUP_KEY = 2
DUMMY_NAME = "dummy"

# contact strip between gates: one licon column with its diff enclosure
STRIP = snap(RULES["licon.1"] + 2 * RULES["licon.5c"])
# poly head band from the diff edge: licon spacing, licon, poly enclosure; the
# pfet's psdm around its diffusion sets the larger spacing, used for both types
HEAD_LICON = max(RULES["licon.14"], snap(RULES["licon.9"] + RULES["psd.5a"]))
HEAD_TOP = snap(HEAD_LICON + RULES["licon.1"] + RULES["licon.8a"])
GATE_PAD_M1 = (0.38, 0.32)
LI_PAD = snap(RULES["licon.1"] + 2 * RULES["li.5"])
STRAP = snap(RULES["via.1a"] + 2 * RULES["via.4a"])
# gate to gate, so that the met1 gate pad clears the strip's met1 by m1.2
MIN_PITCH = 0.93


class Drawing:
    """A klayout cell with the kit's layers, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1, properties=None):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        shapes = self.cell.shapes(self.index[layer])
        if properties:
            return shapes.insert(box, self.layout.properties_id(properties))
        return shapes.insert(box)

    def centred(self, layer, x, y, width, height, properties=None):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, properties)

    def label(self, net, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer + ".pin", x0, y0, x1, y1)
        text = db.DText(net, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        self.cell.shapes(self.index[layer + ".label"]).insert(text)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def write(self, path):
        self.layout.write(str(path))


def cut_column(size, space, start, stop, margin):
    """Centres of cuts of one size spread evenly over [start, stop] inside a margin.

    The centres are placed in whole grid steps, so that rounding can never
    bring a cut closer to its neighbour or to the margin than the rules allow.
    """
    low = math.ceil(round((start + margin + size / 2) / GRID, 6))
    high = math.floor(round((stop - margin - size / 2) / GRID, 6))
    pitch = round((size + space) / GRID)
    count = max(1, (high - low) // pitch + 1)
    first = low + max(0, high - low - (count - 1) * pitch) // 2
    return [snap((first + index * pitch) * GRID) for index in range(count)]


@dataclass
class Contacts:
    """What one contact strip or gate head holds: cut groups and conductors, as boxes in um."""

    cuts: list = field(default_factory=list)        # (layer, count, box)
    conductors: list = field(default_factory=list)  # (layer, width, from, to)


def cut_group(drawing, layer, size, xs, ys):
    for x in xs:
        for y in ys:
            drawing.centred(layer, x, y, size, size)
    half = size / 2
    box = (snap(min(xs) - half), snap(min(ys) - half), snap(max(xs) + half), snap(max(ys) + half))
    return (layer, len(xs) * len(ys), box)


def licon_stack(drawing, x, y0, y1, metal=True, vias=False):
    """Contact strip over diffusion: licon column, li1, and optionally mcon, met1 and via1."""
    contacts = Contacts()
    size = RULES["licon.1"]
    ys = cut_column(size, RULES["licon.2"], y0, y1, RULES["licon.5c"])
    contacts.cuts.append(cut_group(drawing, "licon", size, [x], ys))
    bottom = snap(y0 + RULES["licon.5c"] - RULES["li.5"])
    top = snap(y1 - RULES["licon.5c"] + RULES["li.5"])
    drawing.box("li1", x - size / 2, bottom, x + size / 2, top)
    contacts.conductors.append(("li1", size, (x, bottom), (x, top)))
    if not metal:
        return contacts
    mcon = RULES["ct.1"]
    ys = cut_column(mcon, RULES["ct.2"], y0, y1, RULES["m1.5"])
    contacts.cuts.append(cut_group(drawing, "mcon", mcon, [x], ys))
    drawing.box("met1", x - STRAP / 2, y0, x + STRAP / 2, y1)
    contacts.conductors.append(("met1", STRAP, (x, y0), (x, y1)))
    if vias:
        via = RULES["via.1a"]
        ys = cut_column(via, RULES["via.2"], y0, y1, RULES["via.5a"])
        contacts.cuts.append(cut_group(drawing, "via", via, [x], ys))
    return contacts


@dataclass
class Finger:
    """One gate of a row, with where its head and strips lie."""

    row: int
    col: int
    name: str
    group: str
    gate: tuple
    pad: tuple
    strips: tuple
    head: Contacts


def gate_pitch(length):
    return max(snap(length + STRIP), MIN_PITCH)


def strip_width(length):
    """Diffusion between two gates of a row, which every contact strip fills."""
    return snap(gate_pitch(length) - length)


@dataclass
class MosRow:
    """A row of gates on one continuous diffusion."""

    x0: float
    y0: float
    count: int
    w: float
    l: float
    heads: str
    pitch: float = field(init=False)
    strip: float = field(init=False)

    def __post_init__(self):
        self.pitch = gate_pitch(self.l)
        self.strip = strip_width(self.l)

    @property
    def x1(self):
        return snap(self.x0 + self.count * self.pitch + self.strip)

    @property
    def y1(self):
        return snap(self.y0 + self.w)

    def strip_x(self, index):
        return snap(self.x0 + index * self.pitch + self.strip / 2)

    def gate_x(self, index):
        return snap(self.x0 + index * self.pitch + self.strip + self.l / 2)

    def head_y(self):
        """Centre of the poly contact on each gate's head."""
        half = RULES["licon.1"] / 2
        if self.heads == "up":
            return snap(self.y1 + HEAD_LICON + half)
        return snap(self.y0 - HEAD_LICON - half)

    def head_extent(self):
        """Outer edge of the head band (poly and li1)."""
        return snap(self.y1 + HEAD_TOP) if self.heads == "up" else snap(self.y0 - HEAD_TOP)


def draw_mos_row(drawing, row, names, group, metal=True, row_index=0):
    """Diffusion, gates with heads and contact strips of one row; returns its fingers and strips.

    names holds the device name of each gate (DUMMY_NAME for a dummy). Gate
    shapes carry the device name and the matched group as GDS properties.
    """
    drawing.box("diff", row.x0, row.y0, row.x1, row.y1)
    size = RULES["licon.1"]
    head_w = max(row.l, snap(size + 2 * RULES["licon.8"]))
    head_y = row.head_y()
    endcap = RULES["poly.8"]
    fingers = []
    for index, name in enumerate(names):
        x = row.gate_x(index)
        properties = {NAME_KEY: name, GROUP_KEY: group}
        drawing.box("poly", x - row.l / 2, row.y0, x + row.l / 2, row.y1, properties)
        # a head wider than the gate starts poly.4 clear of the diffusion, on
        # a neck as wide as the gate, so that the gate is drawn at its L
        neck = RULES["poly.4"] if head_w > row.l else 0.0
        if row.heads == "up":
            drawing.box("poly", x - row.l / 2, row.y0 - endcap, x + row.l / 2, row.y0)
            if neck:
                drawing.box("poly", x - row.l / 2, row.y1, x + row.l / 2, row.y1 + neck)
            drawing.box("poly", x - head_w / 2, row.y1 + neck, x + head_w / 2, row.head_extent())
        else:
            drawing.box("poly", x - row.l / 2, row.y1, x + row.l / 2, row.y1 + endcap)
            if neck:
                drawing.box("poly", x - row.l / 2, row.y0 - neck, x + row.l / 2, row.y0)
            drawing.box("poly", x - head_w / 2, row.head_extent(), x + head_w / 2, row.y0 - neck)
        head = Contacts()
        head.cuts.append(cut_group(drawing, "licon", size, [x], [head_y]))
        enclosure = RULES["npc.enc"]
        drawing.centred("npc", x, head_y, size + 2 * enclosure, size + 2 * enclosure)
        drawing.centred("li1", x, head_y, LI_PAD, LI_PAD)
        if metal:
            head.cuts.append(cut_group(drawing, "mcon", RULES["ct.1"], [x], [head_y]))
            drawing.centred("met1", x, head_y, *GATE_PAD_M1)
            head.cuts.append(cut_group(drawing, "via", RULES["via.1a"], [x], [head_y]))
        gate = (snap(x - row.l / 2), row.y0, snap(x + row.l / 2), row.y1)
        fingers.append(Finger(row_index, index, name, group, gate, (x, head_y), (index, index + 1), head))
    strips = [licon_stack(drawing, row.strip_x(index), row.y0, row.y1, metal=metal, vias=metal)
              for index in range(row.count + 1)]
    return fingers, strips
