from pathlib import Path

from . import netlister
from .build import ports
from .devices import DUMMY_NAME, GROUP_KEY, NAME_KEY, Drawing, cut_column
from .ring import draw_ring
from .router import TRACK, TRACK_PITCH, VIA_END
from .tech import RULES, snap
from .tiler import tile, write_grid

# met3 bottom plate around the capm: 0.14 on three sides, and a tab below the
# capm that holds the via2 down to met2 (and, on a dummy, the via3 up to its
# top plate's met4), kept clear of the capm by the via2 and met2 spacings
PLATE = RULES["capm.3"]
TAB = 0.5
VIA2_Y = 0.33          # via2 centre below the capm
VIA2_X = 0.3           # via2 centre right of the capm's left edge
DUMMY_VIA3_X = 1.0     # a dummy's via3 to its own plate, right of the capm's left edge
PAD2 = snap(RULES["via2.1a"] + 2 * RULES["via2.4a"])
PAD4_GAP = 0.1         # met4 inset from the capm's edges
TOP_TRUNK = 0.3        # met4 trunk of each row's top plates, in the gap below the row
# capm to capm: Magic holds a capm 1.34 away from any met3 of another net
COLUMN_GAP = snap(RULES["capm.11"] + PLATE)
GAP_CLEAR = 0.2        # tab pads to the first track, and last track to the next row's plate
BUS_GAP = 0.6
SPINE = 1.0            # met4 spine that joins the rows' top plates


def via_grid(size, space, x0, y0, x1, y1, margin):
    """Centres of a square grid of cuts inside a box with the given margin."""
    return [(x, y) for x in cut_column(size, space, x0, x1, margin) for y in cut_column(size, space, y0, y1, margin)]


def mim_primitive(primitive, build_dir):
    """Draw a unit-capacitor array: capm units on met3 plates, tops to met4, bottoms down to met1 tracks.

    Each row's bottom plates drop through via2 to met2 stubs and via1 onto
    met1 tracks in the gap below the row, one track per net. The tracks run
    right to a met2 bus per net; the supply's tracks run into the ring. Top
    plates are joined in met4 along each row, and the rows by a met4 spine on
    the right. A dummy's top plate is tied in met4 and via3 to its own plate.
    """
    tiling = tile(primitive)
    drawing = Drawing(primitive.name)
    devices = primitive.devices
    supply = primitive.supply
    width, height = primitive.w, primitive.l
    top_net = next(iter(devices.values())).net("top")

    instances = unit_instances(primitive, tiling)

    # tracks under each row, in order of first use
    tracks = {}
    for row in range(tiling.rows):
        names = []
        for col in range(tiling.cols):
            net = instances[(row, col)].nets[1]
            if net not in names:
                names.append(net)
        tracks[row] = names
    depth = max(len(names) for names in tracks.values())
    gap = snap(max(TAB + PAD2 / 2 + GAP_CLEAR + depth * TRACK_PITCH + GAP_CLEAR + PLATE,
                   RULES["capm.11"] + TAB))
    pitch_x = snap(width + COLUMN_GAP)
    pitch_y = snap(height + gap)

    def corner(row, col):
        """Lower left corner of a unit's capm."""
        return snap(col * pitch_x), snap((tiling.rows - 1 - row) * pitch_y + gap)

    def track_y(row, net):
        x, y = corner(row, 0)
        return snap(y - TAB - PAD2 / 2 - GAP_CLEAR - TRACK / 2 - tracks[row].index(net) * TRACK_PITCH)

    # units
    array_right = snap((tiling.cols - 1) * pitch_x + width + PLATE)
    bus_names = [net for net in dict.fromkeys(net for names in tracks.values() for net in names) if net != supply]
    bus_x = {net: snap(array_right + BUS_GAP + TRACK / 2 + index * TRACK_PITCH) for index, net in enumerate(bus_names)}
    spine_x0 = snap((bus_x[bus_names[-1]] if bus_names else array_right) + BUS_GAP)
    for unit in tiling.units:
        row, col = unit.row, unit.col
        x, y = corner(row, col)
        instance = instances[(row, col)]
        top, bottom = instance.nets
        dummy = unit.letter not in devices
        name = DUMMY_NAME if dummy else devices[unit.letter].name
        drawing.box("capm", x, y, x + width, y + height, {NAME_KEY: name, GROUP_KEY: primitive.name})
        drawing.box("met3", x - PLATE, y - TAB, x + width + PLATE, y + height + PLATE)
        for cx, cy in via_grid(RULES["via3.1a"], RULES["via3.2"], x, y, x + width, y + height, 0.3):
            drawing.centred("via3", cx, cy, RULES["via3.1a"], RULES["via3.1a"])

        # bottom plate down to its track
        via2 = (snap(x + VIA2_X), snap(y - VIA2_Y))
        drawing.centred("via2", *via2, RULES["via2.1a"], RULES["via2.1a"])
        drawing.centred("met2", *via2, PAD2, PAD2)
        track = track_y(row, bottom)
        drawing.box("met2", via2[0] - TRACK / 2, track - VIA_END, via2[0] + TRACK / 2, via2[1])
        drawing.centred("via", via2[0], track, RULES["via.1a"], RULES["via.1a"])

        # top plate
        if dummy:
            drawing.centred("via3", x + DUMMY_VIA3_X, y - VIA2_Y, RULES["via3.1a"], RULES["via3.1a"])
            drawing.box("met4", x + PAD4_GAP, y - TAB + 0.005, x + width - PAD4_GAP, y + height - PAD4_GAP)
        else:
            drawing.box("met4", x + PAD4_GAP, y + PAD4_GAP, x + width - PAD4_GAP, y + height - PAD4_GAP)

    # top plates of each row, joined by a trunk in the gap below and the spine
    spine_rows = []
    for row in range(tiling.rows):
        cols = [col for col in range(tiling.cols) if tiling.row(row)[col].letter in devices]
        if not cols:
            continue
        x_first, y = corner(row, cols[0])
        x_last, _ = corner(row, cols[-1])
        drawing.box("met4", x_first + PAD4_GAP, y + PAD4_GAP, x_last + width - PAD4_GAP, y + height - PAD4_GAP)
        trunk_top = snap(y - TAB - RULES["m4.5b"])
        link_x = snap(x_last + width - PAD4_GAP - TOP_TRUNK)
        drawing.box("met4", link_x, trunk_top - TOP_TRUNK, x_last + width - PAD4_GAP, y + PAD4_GAP + 0.1)
        drawing.box("met4", link_x, trunk_top - TOP_TRUNK, spine_x0 + SPINE, trunk_top)
        spine_rows.append(trunk_top - TOP_TRUNK)
        spine_rows.append(trunk_top)
    if spine_rows:
        drawing.box("met4", spine_x0, min(spine_rows), spine_x0 + SPINE, max(spine_rows))
        drawing.label(top_net, "met4", spine_x0, min(spine_rows), spine_x0 + SPINE, min(spine_rows) + SPINE)

    # tracks, buses and the ring
    ring_inner = (snap(-PLATE - 0.6), snap(track_y(tiling.rows - 1, tracks[tiling.rows - 1][-1]) - TRACK / 2 - 0.6),
                  snap(spine_x0 + SPINE + 0.6), snap(corner(0, 0)[1] + height + PLATE + 0.6))
    bus_ends = {}
    for row in range(tiling.rows):
        for net in tracks[row]:
            y = track_y(row, net)
            xs = [corner(row, col)[0] + VIA2_X for col in range(tiling.cols) if instances[(row, col)].nets[1] == net]
            if net == supply:
                drawing.box("met1", ring_inner[0] - 0.01, y - TRACK / 2, ring_inner[2] + 0.01, y + TRACK / 2)
                continue
            drawing.box("met1", min(xs) - VIA_END, y - TRACK / 2, bus_x[net] + VIA_END, y + TRACK / 2)
            drawing.centred("via", bus_x[net], y, RULES["via.1a"], RULES["via.1a"])
            low, high = bus_ends.get(net, (y, y))
            bus_ends[net] = (min(low, y), max(high, y))
    for net, (low, high) in bus_ends.items():
        drawing.box("met2", bus_x[net] - TRACK / 2, low - VIA_END, bus_x[net] + TRACK / 2, high + VIA_END)
        drawing.label(net, "met2", bus_x[net] - TRACK / 2, low - TRACK / 2, bus_x[net] + TRACK / 2, low + TRACK / 2)
    outer = draw_ring(drawing, ring_inner, primitive.ring, supply)

    # files
    build_dir = Path(build_dir)
    gds_dir = build_dir / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    drawing.box("boundary", *outer)
    drawing.write(gds_dir / f"{primitive.name}.gds")
    write_netlist(primitive, build_dir, instances)
    write_grid(gds_dir, primitive,
               [snap(corner(0, col)[0] + width / 2) for col in range(tiling.cols)],
               [snap(corner(row, 0)[1] + height / 2) for row in range(tiling.rows)],
               [pitch_x, pitch_y],
               {devices[letter].name: list(value) for letter, value in tiling.centroids().items()})
    return drawing


def unit_instances(primitive, tiling):
    """Netlist instances of every unit, dummies with both plates on the supply, keyed by (row, column)."""
    counters = {}
    instances = {}
    for unit in tiling.units:
        if unit.letter in primitive.devices:
            device = primitive.devices[unit.letter]
            base, nets = device.name, (device.net("top"), device.net("bottom"))
        else:
            base, nets = "DUM", (primitive.supply, primitive.supply)
        counters[base] = counters.get(base, 0) + 1
        instances[(unit.row, unit.col)] = netlister.Instance(f"{base}_{counters[base]}", primitive.device, nets,
                                                             {"W": primitive.w, "L": primitive.l})
    return instances


def write_netlist(primitive, build_dir, instances=None):
    if instances is None:
        instances = unit_instances(primitive, tile(primitive))
    folder = Path(build_dir) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    ordered = [instances[key] for key in sorted(instances)]
    netlister.write(folder / f"{primitive.name}.spice", primitive.name, ports(primitive, instances), ordered)
