import math
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .tech import LAYERS

GENERATOR = "vibrant_tiles.views"

# metals that may carry pins, bottom up, with their sky130 LEF names
PIN_METALS = ("met1", "met2", "met3", "met4")
# metals that the abstract covers with a PIN or an OBS; li1 is among them because
# the sign-off's lef check counts li1 as metal
ROUTING = ("li1", "met1", "met2", "met3", "met4")

USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTION = "INOUT"

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
SYMBOL_PITCH = 20
SYMBOL_STUB = 20

# folders that are built and then committed under the same name
COMMITTED = (("netlist", ".spice"), ("views", ".pins"), ("lef", ".lef"), ("symbols", ".sym"))


class ViewError(Exception):
    """A layout or netlist that no view can be written from."""


@dataclass
class Pin:
    name: str
    use: str
    shapes: list = field(default_factory=list)  # (layer, db.Polygon) in dbu


@dataclass
class Abstract:
    cell: str
    units: int              # dbu per um
    boundary: db.Box
    pins: list
    obstructions: dict      # layer -> list of db.Polygon


def read_ports(path, cell):
    """Port names of the one .subckt CELL in a SPICE netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ViewError(f"{path}: garbled netlist (not text)") from None

    # join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))

    # a block's netlist holds its cells' subcircuits before its own
    ports = None
    ended = False
    current = None
    names = []
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ViewError(f"{path}:{number}: .subckt inside .subckt {current}")
            if len(words) < 3:
                raise ViewError(f"{path}:{number}: .subckt without a name or ports")
            current = words[1]
            names.append(current)
            if current != cell:
                continue
            if ports is not None:
                raise ViewError(f"{path}:{number}: a second .subckt {cell}")
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
        elif keyword == ".ends":
            if current is None:
                raise ViewError(f"{path}:{number}: .ends without a .subckt")
            ended |= current == cell
            current = None
    if ports is None and len(names) == 1:
        raise ViewError(f"{path}: .subckt {names[0]}, expected {cell}")
    if ports is None or not ended:
        raise ViewError(f"{path}: no complete .subckt {cell}")
    if not ports:
        raise ViewError(f"{path}: .subckt {cell} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise ViewError(f"{path}: .subckt {cell} repeats ports {', '.join(repeated)}")
    return ports


def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ViewError(f"{path}: cannot read GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ViewError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].name != cell:
        raise ViewError(f"{path}: top cell is {tops[0].name}, expected {cell}")
    return layout, tops[0]


def region(layout, top, name, own=False):
    """Shapes of one layer through the hierarchy, or of the top cell alone if own is set."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    if own:
        return db.Region(top.shapes(index))
    return db.Region(top.begin_shapes_rec(index))


def texts(layout, top, name):
    """(string, point) of every text on a layer, in top-cell coordinates."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    found = []
    # a block's pins are its own; the labels of the cells placed in it name their ports, not the block's
    iterator = top.begin_shapes_rec(index)
    iterator.max_depth = 0
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return found


def pieces(shapes):
    """Rectangles (or trapezoids off Manhattan) of a region, in a fixed order."""
    merged = shapes.merged()
    parts = list(merged.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
    return sorted(parts, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left,
                                              polygon.bbox().top, polygon.bbox().right, str(polygon)))


def own_region(shapes, metal):
    found = db.Region()
    for layer, polygon in shapes:
        if layer == metal:
            found.insert(polygon)
    return found


def read_abstract(cell, gds, netlist):
    ports = read_ports(netlist, cell)
    layout, top = read_layout(gds, cell)
    units = round(1 / layout.dbu)

    boundary = region(layout, top, "boundary").merged()
    if boundary.is_empty():
        raise ViewError(f"{gds}: no boundary shape on {LAYERS['boundary'][0]}/{LAYERS['boundary'][1]}")
    if boundary.count() != 1 or not boundary.is_box():
        raise ViewError(f"{gds}: the boundary is not one rectangle")
    boundary = boundary.bbox()

    # pin shapes and the labels inside them
    pins = {port: Pin(port, USES.get(port, "SIGNAL")) for port in ports}
    pin_regions = {}
    for metal in PIN_METALS:
        shapes = region(layout, top, f"{metal}.pin", own=True).merged()
        if shapes.is_empty():
            continue
        pin_regions[metal] = shapes
        stray = shapes - region(layout, top, metal)
        if not stray.is_empty():
            box = stray.bbox()
            raise ViewError(f"{gds}: {metal}.pin reaches past the {metal} drawing at {format_box(box, units)}")
        labels = texts(layout, top, f"{metal}.label")
        for polygon in shapes.each():
            names = sorted({string for string, point in labels if polygon.inside(point)})
            where = format_box(polygon.bbox(), units)
            if not names:
                raise ViewError(f"{gds}: {metal}.pin shape at {where} has no {metal}.label text")
            if len(names) > 1:
                raise ViewError(f"{gds}: {metal}.pin shape at {where} carries labels {', '.join(names)}")
            if names[0] not in pins:
                raise ViewError(f"{gds}: {metal}.pin shape at {where} is labelled {names[0]}, "
                                f"which is no port of .subckt {cell}")
            pins[names[0]].shapes.append((metal, polygon))
    bare = [port for port in ports if not pins[port].shapes]
    if bare:
        raise ViewError(f"{gds}: no pin shape for {', '.join(bare)} (each port needs a .label text "
                        f"of its name on a .pin shape of the same metal)")
    for pin in pins.values():
        pin.shapes = [(metal, polygon) for metal in PIN_METALS
                      for polygon in pieces(own_region(pin.shapes, metal))]

    # all other metal
    obstructions = {}
    for metal in ROUTING:
        metal_region = region(layout, top, metal)
        if metal in pin_regions:
            metal_region -= pin_regions[metal]
        parts = pieces(metal_region)
        if parts:
            obstructions[metal] = parts

    # MIM units lie between met3 and met4, and met5 over them is kept clear too
    plates = region(layout, top, "capm")
    if not plates.is_empty():
        obstructions["met5"] = pieces(db.Region(plates.bbox()))

    return Abstract(cell, units, boundary, [pins[port] for port in ports], obstructions)


def number(value, units):
    decimals = math.ceil(math.log10(units))
    return f"{value / units:.{decimals}f}"


def format_box(box, units):
    return " ".join(number(value, units) for value in (box.left, box.bottom, box.right, box.top))


def format_polygon(polygon, units):
    if polygon.is_box():
        return "RECT " + format_box(polygon.bbox(), units)
    points = " ".join(f"{number(point.x, units)} {number(point.y, units)}" for point in polygon.each_point_hull())
    return "POLYGON " + points


def source_note(cell):
    return f"generated by {GENERATOR} from gds/{cell}.gds and netlist/{cell}.spice"


def pin_list(abstract):
    lines = [f"# {abstract.cell} pins, {source_note(abstract.cell)}",
             "# port direction use, then layer x0 y0 x1 y1 in um for each pin rectangle"]
    for pin in abstract.pins:
        words = [pin.name, DIRECTION, pin.use]
        for metal, polygon in pin.shapes:
            words += [metal, format_box(polygon.bbox(), abstract.units)]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def lef(abstract):
    units = abstract.units
    box = abstract.boundary
    cell = abstract.cell
    lines = [
        f"# {cell} abstract, {source_note(cell)}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {units} ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} ;",
        f"  ORIGIN {number(-box.left, units)} {number(-box.bottom, units)} ;",
        f"  SIZE {number(box.width(), units)} BY {number(box.height(), units)} ;",
    ]
    for pin in abstract.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {DIRECTION} ;", f"    USE {pin.use} ;", "    PORT"]
        layer = None
        for metal, polygon in pin.shapes:
            if metal != layer:
                lines.append(f"      LAYER {metal} ;")
                layer = metal
            lines.append(f"        {format_polygon(polygon, units)} ;")
        lines += ["    END", f"  END {pin.name}"]
    if abstract.obstructions:
        lines.append("  OBS")
        for metal, polygons in abstract.obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {format_polygon(polygon, units)} ;" for polygon in polygons]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def symbol(abstract):
    cell = abstract.cell
    names = [pin.name for pin in abstract.pins]
    signals = [pin.name for pin in abstract.pins if pin.use == "SIGNAL"]
    powers = [pin.name for pin in abstract.pins if pin.use == "POWER"]
    grounds = [pin.name for pin in abstract.pins if pin.use == "GROUND"]

    # signals on the left, supplies above and below, in xschem units on a grid of ten
    half_height = max(40, 10 * math.ceil((len(signals) * SYMBOL_PITCH / 2 + 10) / 10))
    half_width = max(60, SYMBOL_PITCH * max(len(powers), len(grounds)) + 20)
    places = {}
    for index, name in enumerate(signals):
        y = (2 * index - (len(signals) - 1)) * SYMBOL_PITCH // 2
        places[name] = ("left", -half_width - SYMBOL_STUB, y)
    for side, row, y in (("top", powers, -half_height - SYMBOL_STUB),
                         ("bottom", grounds, half_height + SYMBOL_STUB)):
        for index, name in enumerate(row):
            x = (2 * index - (len(row) - 1)) * SYMBOL_PITCH
            places[name] = (side, x, y)

    terminals = " ".join(f"@@{name}" for name in names)
    lines = [
        f"v {{{XSCHEM_VERSION}",
        f"* {cell} symbol, {source_note(cell)}",
        "}",
        "G {}",
        "K {type=subcircuit",
        f'format="@name {terminals} @symname"',
        'template="name=x1"',
        # the cell has no schematic, so an empty .subckt would shadow its netlist
        f'spice_sym_def="* {cell}: include netlist/{cell}.spice"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-half_width} {-half_height} {half_width} {-half_height} {{}}",
        f"L 4 {half_width} {-half_height} {half_width} {half_height} {{}}",
        f"L 4 {half_width} {half_height} {-half_width} {half_height} {{}}",
        f"L 4 {-half_width} {half_height} {-half_width} {-half_height} {{}}",
    ]
    for name in names:
        side, x, y = places[name]
        if side == "left":
            lines.append(f"L 4 {x} {y} {x + SYMBOL_STUB} {y} {{}}")
        elif side == "top":
            lines.append(f"L 4 {x} {y} {x} {y + SYMBOL_STUB} {{}}")
        else:
            lines.append(f"L 4 {x} {y - SYMBOL_STUB} {x} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")
        if side == "left":
            lines.append(f"T {{{name}}} {x + SYMBOL_STUB + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"T {{{name}}} {x} {y + SYMBOL_STUB + 4} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            lines.append(f"T {{{name}}} {x} {y - SYMBOL_STUB - 16} 0 0 0.2 0.2 {{hcenter=true}}")
    lines += [
        f"T {{@symname}} {-half_width} {-half_height - 16} 0 0 0.2 0.2 {{}}",
        f"T {{@name}} {half_width} {-half_height - 16} 0 1 0.2 0.2 {{}}",
    ]
    return "\n".join(lines) + "\n"


def write_views(cell, build_dir="build"):
    """Pin list, LEF abstract and xschem symbol of one built cell; returns their paths."""
    build_dir = Path(build_dir)
    abstract = read_abstract(cell, build_dir / "gds" / f"{cell}.gds", build_dir / "netlist" / f"{cell}.spice")
    written = {}
    for folder, suffix, text in (("views", ".pins", pin_list(abstract)),
                                 ("lef", ".lef", lef(abstract)),
                                 ("symbols", ".sym", symbol(abstract))):
        path = build_dir / folder / f"{cell}{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="\n") as handle:
            handle.write(text)
        written[folder] = path
    return written


def commit(cell, build_dir="build", root="."):
    """Copy the built netlist and views of a cell into the committed folders under root."""
    build_dir = Path(build_dir)
    copied = []
    for folder, suffix in COMMITTED:
        source = build_dir / folder / f"{cell}{suffix}"
        if not source.is_file():
            raise ViewError(f"{source}: not built")
        target = Path(root) / folder / f"{cell}{suffix}"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        copied.append(target)
    return copied


def main(argv):
    """python -m vibrant_tiles.views [--commit] BUILD_DIR CELL ..."""
    committing = argv[:1] == ["--commit"]
    if committing:
        argv = argv[1:]
    if len(argv) < 2:
        print("usage: python -m vibrant_tiles.views [--commit] BUILD_DIR CELL ...", file=sys.stderr)
        return 2
    build_dir, cells = argv[0], argv[1:]
    failed = 0
    for cell in cells:
        try:
            write_views(cell, build_dir)
            if committing:
                commit(cell, build_dir)
        except ViewError as error:
            print(f"views {cell}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
