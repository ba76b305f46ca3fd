import json
from pathlib import Path

from . import netlister, router
from .devices import DUMMY_NAME, LI_PAD, MosRow, Drawing, draw_mos_row
from .ring import WIDTH as RING_WIDTH, draw_ring
from .tech import RULES, snap
from .tiler import strip_nets, tile

ROW_GAP = 0.5          # diff to diff between rows that face away from each other
RING_GAP = 0.6         # diff to ring tap
TRACK_CLEAR = 0.6      # diff edge to the first track
CHANNEL_TAIL = 0.3     # last track to the next row's diff
BUS_GAP = 0.45


def mos_primitive(primitive, build_dir):
    """Draw a MOS primitive as a cell of its own, with its netlist, grid and routing record.

    Pattern rows alternate between a channel above and a channel below, so
    that each channel is fed from one side only. Dummy rows face the ring and
    tie to it in li1.
    """
    tiling = tile(primitive)
    drawing = Drawing(primitive.name)
    devices = primitive.devices
    supply = primitive.supply
    edge = tiling.dummies
    length = primitive.l
    width = primitive.unit_w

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

    # nets of each row's strips and gates
    letters = {row: [unit.letter for unit in tiling.row(row)] for row in range(tiling.rows)}
    wired = {row: list(letters[row]) for row in letters}
    strips = {row: strip_nets(wired[row], devices, supply) for row in wired}
    gates = {row: [devices[letter].net("g") if letter in devices else supply for letter in wired[row]]
             for row in wired}

    # channel heights
    def channel_nets(row):
        return list(dict.fromkeys([net for net in strips[row] + gates[row]]))

    channel_height = {}
    for row, face in enumerate(faces):
        if face in ("up", "down"):
            count = len(channel_nets(row))
            channel_height[row] = snap(TRACK_CLEAR + (count - 1) * router.TRACK_PITCH + router.TRACK + CHANNEL_TAIL)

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
        elif row > 0:
            above = faces[row - 1]
            y += ROW_GAP if not (face == "ring_down" and above == "ring_down") else ROW_GAP
    top = rows[0]
    bottom = rows[tiling.rows - 1]
    array = (top.x0, bottom.y0, top.x1, top.y1)

    # draw rows
    fingers = []
    instances = []
    counters = {}
    for row in range(tiling.rows):
        metal = faces[row] in ("up", "down")
        names = []
        for unit in tiling.row(row):
            names.append(devices[unit.letter].name if unit.letter in devices else DUMMY_NAME)
        fingers += draw_mos_row(drawing, rows[row], names, primitive.name, metal=metal, row_index=row)
        for col, letter in enumerate(wired[row]):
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
            instances.append(netlister.Instance(f"{base}_{counters[base]}", primitive.device,
                                                (drain, gate, source, supply),
                                                {"L": length, "W": width}))

    # strip and gate terminals fed by each strap
    terminal_names = {}
    for index, instance in enumerate(instances):
        terminal_names[(index // tiling.cols, index % tiling.cols)] = instance.name

    # dummy rows: li1 from every strip and head out to the ring
    ring_inner = (array[0] - RING_GAP, array[1] - RING_GAP, array[2] + RING_GAP, array[3] + RING_GAP)

    channels = []
    for row, face in enumerate(faces):
        mos = rows[row]
        if face in ("ring_up", "ring_down"):
            target = ring_inner[3] if face == "ring_up" else ring_inner[1]
            for index in range(tiling.cols + 1):
                x = mos.strip_x(index)
                half = RULES["licon.1"] / 2
                if face == "ring_up":
                    drawing.box("li1", x - half, mos.y1 - 0.1, x + half, target + 0.01)
                else:
                    drawing.box("li1", x - half, target - 0.01, x + half, mos.y0 + 0.1)
            for index in range(tiling.cols):
                x = mos.gate_x(index)
                half = LI_PAD / 2
                head = mos.head_y()
                if face == "ring_up":
                    drawing.box("li1", x - half, head, x + half, target + 0.01)
                else:
                    drawing.box("li1", x - half, target - 0.01, x + half, head)
            continue
        up = face == "up"
        edge_y = mos.y1 + TRACK_CLEAR if up else mos.y0 - TRACK_CLEAR
        channel = router.Channel(f"row{row}", snap(edge_y), 1 if up else -1)
        for index, net in enumerate(strips[row]):
            feeds = []
            for col in (index - 1, index):
                if 0 <= col < tiling.cols:
                    feeds.append(f"{terminal_names[(row, col)]}:{'d' if instances[row * tiling.cols + col].nets[0] == net else 's'}")
            channel.add(net, mos.strip_x(index), mos.y0, mos.y1, feeds)
        for index, net in enumerate(gates[row]):
            pad = mos.head_y()
            channel.add(net, mos.gate_x(index), pad - router.VIA_END, pad + router.VIA_END,
                        [f"{terminal_names[(row, index)]}:g"])
        channels.append(channel)

    # nets in several channels get a bus on the right; the supply runs into the ring
    counts = {}
    for channel in channels:
        for net in channel.nets:
            counts[net] = counts.get(net, 0) + 1
    joins = [net for net in counts if counts[net] > 1 and net != supply]
    routes = router.Router(drawing)
    bus_x0 = snap(array[2] + BUS_GAP)
    bus_end = routes.route(channels, bus_x0, joins, extend={})
    if joins:
        ring_inner = (ring_inner[0], ring_inner[1], snap(max(ring_inner[2], bus_end + BUS_GAP)), ring_inner[3])
    for channel in channels:
        if supply in channel.nets:
            y = channel.track_y(supply)
            drawing.box("met1", ring_inner[0] - 0.01, y - router.TRACK / 2, ring_inner[2] + 0.01, y + router.TRACK / 2)

    # implant and ring
    enclosure = RULES["nsd.enc"]
    implant = "nsdm" if primitive.device == "nfet_01v8" else "psdm"
    drawing.box(implant, array[0] - enclosure, array[1] - enclosure, array[2] + enclosure, array[3] + enclosure)
    outer = draw_ring(drawing, ring_inner, primitive.ring, supply)

    # port labels on the first track of each net
    ports = []
    for channel in channels:
        for net in channel.nets:
            if net == supply or net in ports:
                continue
            ports.append(net)
            y = channel.track_y(net)
            xs = [strap.x for strap in channel.straps if strap.net == net]
            x = min(xs)
            drawing.label(net, "met1", x - 0.13, y - router.TRACK / 2, x + 0.13, y + router.TRACK / 2)
    ports = sorted(ports) + [supply]

    build_dir = Path(build_dir)
    gds_dir = build_dir / "gds"
    netlist_dir = build_dir / "netlist"
    gds_dir.mkdir(parents=True, exist_ok=True)
    netlist_dir.mkdir(parents=True, exist_ok=True)
    drawing.box("boundary", *outer)
    drawing.write(gds_dir / f"{primitive.name}.gds")
    routes.record(gds_dir / f"{primitive.name}.routes.json")
    netlister.write(netlist_dir / f"{primitive.name}.spice", primitive.name, ports, instances)
    grid = {
        "cell": primitive.name,
        "primitives": [{
            "name": primitive.name,
            "device": primitive.device,
            "ring": primitive.ring,
            "supply": supply,
            "dummies": edge,
            "rows": tiling.rows,
            "cols": tiling.cols,
            "x": [rows[0].gate_x(col) for col in range(tiling.cols)],
            "y": [snap((rows[row].y0 + rows[row].y1) / 2) for row in range(tiling.rows)],
            "pitch": [rows[0].pitch, width],
            "devices": {device.name: letter for letter, device in devices.items()},
            "centroids": {devices[letter].name: list(value) for letter, value in tiling.centroids().items()},
        }],
    }
    with open(gds_dir / f"{primitive.name}.grid.json", "w") as handle:
        json.dump(grid, handle, indent=1)
        handle.write("\n")
    return drawing, ports
