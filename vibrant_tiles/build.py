import json
from pathlib import Path

from . import electromigration, netlister, router
from .devices import DUMMY_NAME, GATE_PAD_M1, HEAD_LICON, HEAD_TOP, LI_PAD, MosRow, Drawing, draw_mos_row, strip_width
from .ring import WIDTH as RING_WIDTH, draw_ring
from .tech import RULES, kit, snap
from .tiler import strip_nets, tile, write_grid

ROW_GAP = 0.5          # diff to diff between rows that face away from each other
# diff to ring tap: a dummy's poly contact must clear the ring's psdm-covered tap
RING_GAP = snap(HEAD_LICON + RULES["licon.1"] + RULES["licon.9"] + RULES["psd.5a"])
# diff to diff between two dummy rows whose heads face the same way: the inner
# row's poly contacts must clear the outer row's diffusion (licon.14) and, in a
# pfet, its p+ diffusion (licon.9 + psd.5a), and its heads the outer row's
# gate endcaps (poly.2)
DUMMY_GAP = max(snap(HEAD_LICON + RULES["licon.1"] + max(RULES["licon.14"], RULES["licon.9"] + RULES["psd.5a"])),
                snap(HEAD_TOP + RULES["poly.8"] + RULES["poly.2"]))
# diff edge to the first track: the gate's met1 pad, then met1 spacing
TRACK_CLEAR = snap(HEAD_LICON + RULES["licon.1"] / 2 + GATE_PAD_M1[1] / 2 + RULES["m1.2"])
CHANNEL_TAIL = 0.3     # last track to the next row's diff
BUS_GAP = 0.45
# length of the met2 pin at the end of a bus that leaves the cell
EXIT_PIN = 0.5


def load_currents(path):
    """Design currents of a cell: each terminal's largest magnitude at each corner temperature."""
    path = Path(path)
    if not path.is_file():
        raise router.RoutingError(f"{path}: no design currents; run make currents")
    data = json.loads(path.read_text())
    return {terminal: {float(temp): amps for temp, amps in values.items()}
            for terminal, values in data["terminals"].items()}


def wiring(primitive, tiling):
    """Strip nets of every row, and netlist instances keyed by (row, column)."""
    devices = primitive.devices
    supply = primitive.supply
    letters = {row: [unit.letter for unit in tiling.row(row)] for row in range(tiling.rows)}
    strips = {row: strip_nets(letters[row], devices, supply, f"primitive {primitive.name}", row)
              for row in letters}
    instances = {}
    counters = {}
    junction = strip_junction(primitive, tiling.cols)
    for row in range(tiling.rows):
        for col, letter in enumerate(letters[row]):
            left, right = strips[row][col], strips[row][col + 1]
            if letter in devices:
                device = devices[letter]
                base = device.name
                drain, source = (left, right) if left == device.net("d") else (right, left)
                gate = device.net("g")
            else:
                base = "DUM"
                drain, source, gate = left, right, supply
            counters[base] = counters.get(base, 0) + 1
            drain_side, source_side = (col, col + 1) if drain == left else (col + 1, col)
            area = {"AD": junction[drain_side][0], "AS": junction[source_side][0],
                    "PD": junction[drain_side][1], "PS": junction[source_side][1]}
            instances[(row, col)] = netlister.Instance(f"{base}_{counters[base]}", primitive.device,
                                                       (drain, gate, source, supply),
                                                       {"L": primitive.l, "W": primitive.unit_w, **area})
    return strips, instances


def strip_junction(primitive, cols):
    """Area (um2) and perimeter (um) of each contact strip that falls to one finger beside it.

    A strip between two gates is shared equally by both fingers, and a strip
    at a row end belongs to its one finger, as Magic's extraction shares them.
    """
    width = strip_width(primitive.l)
    height = primitive.unit_w
    shares = []
    for index in range(cols + 1):
        fingers = 1 if index in (0, cols) else 2
        shares.append((round(width * height / fingers, 6), round(2 * (width + height) / fingers, 6)))
    return shares


def ports(primitive, instances):
    """Every net of the cell, sorted, with the ring's supply last."""
    nets = {net for instance in instances.values() for net in instance.nets} - {primitive.supply}
    return sorted(nets) + [primitive.supply]


def write_netlist(primitive, build_dir, instances=None):
    if instances is None:
        instances = wiring(primitive, tile(primitive))[1]
    folder = Path(build_dir) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    ordered = [instances[key] for key in sorted(instances)]
    netlister.write(folder / f"{primitive.name}.spice", primitive.name, ports(primitive, instances), ordered)


def mos_primitive(primitive, build_dir, currents, buses=None, order=(), exits=()):
    """Draw a MOS primitive as a cell of its own, with its netlist, grid and routing record.

    Pattern rows alternate between a channel above and a channel below, so
    that each channel is fed from one side only. Dummy rows face the ring and
    tie to it in li1. Track, bus and via sizes follow the design currents.

    buses lists the nets whose bus stands on each side, as the router takes
    them. order holds track orders, each from its row outward, which the
    channels take in turn (nets that an order leaves out come after the
    others). Each exit (net,
    side, end) carries that bus on met2 through the ring to the top or
    bottom edge of the cell, where the port is labelled in place of its
    first track.
    """
    tiling = tile(primitive)
    drawing = Drawing(primitive.name)
    devices = primitive.devices
    supply = primitive.supply
    edge = tiling.dummies
    length = primitive.l
    width = primitive.unit_w
    sizer = router.Sizer(currents, electromigration.read_limits(kit(primitive.kit).tech_lef))

    # rows from the top, with the side their heads face
    faces = []
    for row in range(tiling.rows):
        inner = row - edge
        if inner < 0:
            faces.append("ring_up")
        elif row >= tiling.rows - edge:
            faces.append("ring_down")
        else:
            faces.append("up" if inner % 2 == 0 else "down")

    strips, instances = wiring(primitive, tiling)

    def strip_feeds(row, index):
        feeds = []
        for col in (index - 1, index):
            if 0 <= col < tiling.cols:
                instance = instances[(row, col)]
                terminal = "d" if instance.nets[0] == strips[row][index] else "s"
                feeds.append(f"{instance.name}:{terminal}")
        return feeds

    def gate_net(row, col):
        return instances[(row, col)].nets[1]

    # track widths of each channel from the current of its net
    channel_nets = {}
    channel_height = {}
    for row, face in enumerate(faces):
        if face not in ("up", "down"):
            continue
        feeds = {}
        for index, net in enumerate(strips[row]):
            feeds.setdefault(net, []).extend(strip_feeds(row, index))
        for col in range(tiling.cols):
            feeds.setdefault(gate_net(row, col), []).append(f"{instances[(row, col)].name}:g")
        channel_nets[row] = {net: sizer.width("met1", feeds[net]) for net in feeds}
        channel_height[row] = snap(TRACK_CLEAR + router.channel_depth(list(channel_nets[row].values()))
                                   + CHANNEL_TAIL)

    # place rows from the bottom up
    y = 0.0
    rows = {}
    for row in reversed(range(tiling.rows)):
        face = faces[row]
        if face == "down":
            y += channel_height[row]
        heads = "up" if face in ("up", "ring_up") else "down"
        rows[row] = MosRow(0.0, snap(y), tiling.cols, width, length, heads)
        y = rows[row].y1
        if face == "up":
            y += channel_height[row]
        elif row > 0 and (face == "ring_up" or faces[row - 1] == "ring_down"):
            # dummy rows on one edge all face the ring, each into the next
            y += max(ROW_GAP, DUMMY_GAP)
        elif row > 0:
            y += ROW_GAP
    top = rows[0]
    bottom = rows[tiling.rows - 1]
    array = (top.x0, bottom.y0, top.x1, top.y1)
    routes = router.Router(drawing, sizer)

    # draw rows, recording each contact strip and gate head
    for row in range(tiling.rows):
        metal = faces[row] in ("up", "down")
        names = [devices[unit.letter].name if unit.letter in devices else DUMMY_NAME for unit in tiling.row(row)]
        fingers, contacts = draw_mos_row(drawing, rows[row], names, primitive.name, metal=metal, row_index=row)
        for index, strip in enumerate(contacts):
            record(routes, strips[row][index], strip, strip_feeds(row, index))
        for col, finger in enumerate(fingers):
            record(routes, gate_net(row, col), finger.head, [f"{instances[(row, col)].name}:g"])

    # dummy rows: li1 from every strip and head out to the ring
    ring_inner = (array[0] - RING_GAP, array[1] - RING_GAP, array[2] + RING_GAP, array[3] + RING_GAP)
    channels = []
    for row, face in enumerate(faces):
        mos = rows[row]
        if face in ("ring_up", "ring_down"):
            target = ring_inner[3] + 0.01 if face == "ring_up" else ring_inner[1] - 0.01
            for index in range(tiling.cols + 1):
                start = mos.y1 - 0.1 if face == "ring_up" else mos.y0 + 0.1
                routes.segment(strips[row][index], "li1", mos.strip_x(index), start, mos.strip_x(index), target,
                               RULES["licon.1"], strip_feeds(row, index))
            for col in range(tiling.cols):
                routes.segment(supply, "li1", mos.gate_x(col), mos.head_y(), mos.gate_x(col), target, LI_PAD,
                               [f"{instances[(row, col)].name}:g"])
            continue
        up = face == "up"
        edge_y = mos.y1 + TRACK_CLEAR if up else mos.y0 - TRACK_CLEAR
        channel = router.Channel(f"row{row}", snap(edge_y), 1 if up else -1, widths=channel_nets[row])
        for index, net in enumerate(strips[row]):
            channel.add(net, mos.strip_x(index), mos.y0, mos.y1, strip_feeds(row, index))
        for col in range(tiling.cols):
            pad = mos.head_y()
            channel.add(gate_net(row, col), mos.gate_x(col), pad - router.VIA_END, pad + router.VIA_END,
                        [f"{instances[(row, col)].name}:g"])
        if order:
            rank = {net: index for index, net in enumerate(order[len(channels) % len(order)])}
            channel.nets.sort(key=lambda net: rank.get(net, len(rank)))
        channels.append(channel)

    # nets in several channels get a bus, on the right unless placed; the supply runs into the ring
    counts = {}
    for channel in channels:
        for net in channel.nets:
            counts[net] = counts.get(net, 0) + 1
    joins = [net for net in counts if counts[net] > 1 and net != supply]
    right, left = routes.route(channels, snap(array[2] + BUS_GAP), joins, snap(array[0] - BUS_GAP), buses)
    placed = {side for _, side in routes.buses}
    if "left" in placed:
        ring_inner = (snap(min(ring_inner[0], left - BUS_GAP)), *ring_inner[1:])
    if "right" in placed:
        ring_inner = (*ring_inner[:2], snap(max(ring_inner[2], right + BUS_GAP)), ring_inner[3])
    for channel in channels:
        if supply in channel.nets:
            y = channel.track_y(supply)
            routes.segment(supply, "met1", ring_inner[0] - 0.01, y, ring_inner[2] + 0.01, y,
                           channel.width(supply), channel.feeds(supply))

    # implant and ring
    enclosure = RULES["nsd.enc"]
    implant = "nsdm" if primitive.device == "nfet_01v8" else "psdm"
    drawing.box(implant, array[0] - enclosure, array[1] - enclosure, array[2] + enclosure, array[3] + enclosure)
    outer = draw_ring(drawing, ring_inner, primitive.ring, supply)

    # exits through the ring to the cell's edge, labelled as its ports there
    labelled = set()
    for net, side, end in exits:
        if (net, side) not in routes.buses:
            raise router.RoutingError(f"{primitive.name}: {net} has no {side} bus to leave the cell by")
        if end not in ("top", "bottom"):
            raise router.RoutingError(f"{primitive.name}: {net} leaves by the top or the bottom, not {end!r}")
        x, bus_bottom, bus_top, bus_width, feeds = routes.buses[net, side]
        start, stop = (bus_top, outer[3]) if end == "top" else (bus_bottom, outer[1])
        routes.segment(net, "met2", x, start, x, stop, bus_width, feeds)
        pin = min(EXIT_PIN, abs(stop - start))
        drawing.label(net, "met2", x - bus_width / 2, stop - pin if end == "top" else stop,
                      x + bus_width / 2, stop if end == "top" else stop + pin)
        labelled.add(net)

    # port labels on the first track of the other nets
    for channel in channels:
        for net in channel.nets:
            if net == supply or net in labelled:
                continue
            labelled.add(net)
            y = channel.track_y(net)
            half = channel.width(net) / 2
            x = min(strap.x for strap in channel.straps if strap.net == net)
            drawing.label(net, "met1", x - 0.13, y - half, x + 0.13, y + half)

    build_dir = Path(build_dir)
    gds_dir = build_dir / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    drawing.box("boundary", *outer)
    drawing.write(gds_dir / f"{primitive.name}.gds")
    routes.record(gds_dir / f"{primitive.name}.routes.json")
    write_netlist(primitive, build_dir, instances)
    write_grid(gds_dir, primitive,
               [rows[0].gate_x(col) for col in range(tiling.cols)],
               [snap((rows[row].y0 + rows[row].y1) / 2) for row in range(tiling.rows)],
               [rows[0].pitch, width],
               {devices[letter].name: list(value) for letter, value in tiling.centroids().items()})
    return drawing, ports(primitive, instances)


def record(routes, net, contacts, feeds):
    """Enter a strip's or head's cuts and conductors into the routing record."""
    for layer, cuts, box in contacts.cuts:
        routes.group(net, layer, cuts, box, feeds)
    for layer, width, start, end in contacts.conductors:
        routes.segment(net, layer, *start, *end, width, feeds, draw=False)
