import klayout.db as db

from ..tech import DBU
from .common import CheckError, Result, layer_index, load, read_json, region, unit_shapes

KINDS = {
    "ptap": {"implant": "psdm", "other": "nsdm", "well": False},
    "ntap": {"implant": "nsdm", "other": "psdm", "well": True},
}


def entries(grid, path):
    if not isinstance(grid, dict) or not isinstance(grid.get("primitives"), list) or not grid["primitives"]:
        raise CheckError(f"{path}: no primitives in the grid")
    for entry in grid["primitives"]:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) for key in ("name", "ring", "supply")):
            raise CheckError(f"{path}: a primitive without a readable name, ring or supply")
        if entry["ring"] not in KINDS:
            raise CheckError(f"{path}: {entry['name']} has the unknown ring type '{entry['ring']}'")
    return grid["primitives"]


def where(box):
    return f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f}; {box.right * DBU:.3f}, {box.top * DBU:.3f})"


def find_loop(taps, units):
    """The tap polygon whose hole holds every unit of the group, with that hole."""
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon([point for point in polygon.each_point_hole(index)]))
            if units.not_inside(hole).is_empty():
                return polygon, hole
    return None, None


def sides(loop, hole):
    """The four bands of a loop between its outer edge and its hole, as regions of tap."""
    outside = loop.bbox()
    inside = hole.bbox()
    bands = {
        "bottom": db.Box(outside.left, outside.bottom, outside.right, inside.bottom),
        "top": db.Box(outside.left, inside.top, outside.right, outside.top),
        "left": db.Box(outside.left, outside.bottom, inside.left, outside.top),
        "right": db.Box(inside.right, outside.bottom, outside.right, outside.top),
    }
    body = db.Region(loop)
    return {name: body & db.Region(box) for name, box in bands.items()}


def check_primitive(entry, units, layers, texts):
    name = entry["name"]
    kind = KINDS[entry["ring"]]
    lines = []
    loop, hole = find_loop(layers["tap"], units)
    if loop is None:
        return [f"{name}: no closed tap loop encloses its devices"], False
    passed = True
    if loop.holes() != 1:
        passed = False
        lines.append(f"{name}: the tap loop has {loop.holes()} holes, not one")
    body = db.Region(loop)

    # every diff, poly and capm shape that touches the group's units lies inside the loop
    for layer in ("diff", "poly", "capm"):
        touching = layers[layer].interacting(units)
        for polygon in touching.not_inside(hole).each():
            passed = False
            lines.append(f"{name}: {layer} at {where(polygon.bbox())} is not inside its ring")

    # li1 and met1 over the whole loop, cuts on every side
    for layer in ("li1", "met1"):
        bare = body - layers[layer]
        if not bare.is_empty():
            passed = False
            lines.append(f"{name}: {layer} leaves the tap loop bare at {where(bare.bbox())}")
    for side, band in sides(loop, hole).items():
        for layer in ("licon", "mcon"):
            if layers[layer].inside(band).is_empty():
                passed = False
                lines.append(f"{name}: no {layer} on the {side} side of the ring")

    # implant and well of the stated type
    if not (body - layers[kind["implant"]]).is_empty():
        passed = False
        lines.append(f"{name}: {entry['ring']} ring not covered by {kind['implant']}")
    if not (body & layers[kind["other"]]).is_empty():
        passed = False
        lines.append(f"{name}: {kind['other']} over the {entry['ring']} ring")
    well = layers["nwell"]
    if kind["well"] and not (body - well).is_empty():
        passed = False
        lines.append(f"{name}: ntap ring outside the nwell")
    if not kind["well"] and not (body & well).is_empty():
        passed = False
        lines.append(f"{name}: nwell over the ptap ring")

    # supply label on the ring's met1
    labels = [text.string for text in texts if loop.inside(db.Point(text.x, text.y))]
    if entry["supply"] not in labels:
        passed = False
        lines.append(f"{name}: no {entry['supply']} label on the ring (found {', '.join(labels) or 'none'})")
    lines.append(f"{name}: {entry['ring']} loop {where(loop.bbox())} on {entry['supply']}")
    return lines, passed


def check(gds, grid_path):
    layout, cell = load(gds)
    grid = entries(read_json(grid_path, "grid"), grid_path)
    layers = {name: region(layout, cell, name).merged()
              for name in ("tap", "diff", "poly", "capm", "li1", "met1", "licon", "mcon", "psdm", "nsdm", "nwell")}
    texts = []
    index = layer_index(layout, "met1.label")
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            if iterator.shape().is_text():
                texts.append(iterator.shape().text.transformed(iterator.trans()))
            iterator.next()
    shapes = unit_shapes(layout, cell, layers=("poly", "capm"))
    lines = []
    passed = True
    holes = db.Region()
    for entry in grid:
        units = db.Region([shape.box for shape in shapes if shape.group == entry["name"]])
        if units.is_empty():
            raise CheckError(f"no unit of {entry['name']} in the GDS")
        entry_lines, entry_passed = check_primitive(entry, units, layers, texts)
        lines += entry_lines
        passed &= entry_passed
        loop, hole = find_loop(layers["tap"], units)
        if hole is not None:
            holes += hole

    # no diffusion, poly or capacitor outside every ring
    for layer in ("diff", "poly", "capm"):
        for polygon in layers[layer].not_inside(holes).each():
            passed = False
            lines.append(f"{layer} at {where(polygon.bbox())} lies in no ring")
    return Result("ring", cell.name, passed, lines)
