from .devices import cut_column
from .tech import RULES, snap

WIDTH = snap(RULES["licon.1"] + 2 * RULES["licon.7"])
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}


def sides(x0, y0, x1, y1, width):
    """The four sides of a loop whose inner edge is the given box."""
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def draw_ring(drawing, inner, kind, net, label=True):
    """Tap loop with licon, li1, mcon and met1 around the inner box; returns the outer box.

    An ntap ring also draws the nwell over everything it encloses.
    """
    x0, y0, x1, y1 = inner
    width = WIDTH
    for box in sides(x0, y0, x1, y1, width):
        drawing.box("tap", *box)
        drawing.box("li1", *box)
        drawing.box("met1", *box)
    enclosure = RULES["nsd.enc"]
    outer = (x0 - width - enclosure, y0 - width - enclosure, x1 + width + enclosure, y1 + width + enclosure)
    for box in sides(x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, width + 2 * enclosure):
        drawing.box(IMPLANT[kind], *box)
    if kind == "ntap":
        well = RULES["nwell.enc"]
        drawing.box("nwell", x0 - width - well, y0 - width - well, x1 + width + well, y1 + width + well)
    cuts = (("licon", RULES["licon.1"], RULES["licon.2"], RULES["licon.7"]),
            ("mcon", RULES["ct.1"], RULES["ct.2"], RULES["m1.5"]))
    for layer, size, space, margin in cuts:
        half = width / 2
        for y in (y0 - half, y1 + half):
            for x in cut_column(size, space, x0 - width, x1 + width, margin):
                drawing.centred(layer, x, y, size, size)
        for x in (x0 - half, x1 + half):
            for y in cut_column(size, space, y0, y1, margin + 0.05):
                drawing.centred(layer, x, y, size, size)
    if label:
        drawing.label(net, "met1", x0 - width, y0 - width, x0, y0 + 2 * width)
    return outer
