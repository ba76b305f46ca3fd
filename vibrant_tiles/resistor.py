from dataclasses import dataclass
from pathlib import Path

from . import netlister
from .devices import DUMMY_NAME, GROUP_KEY, NAME_KEY, Drawing, cut_column
from .ring import draw_ring
from .tech import RULES, snap
from .tiler import write_grid

DUMMY_BASE = "DUM"

# poly head past the resistor marker at each end: the slotted licon, then its
# poly enclosure. Magic counts 0.08 of the marked poly at each end as head and
# adds the 0.16 back to L, so the extracted L is the marker's length.
HEAD = snap(RULES["licon.1c"] + RULES["licon.8a"])
# segment to segment, so that the slotted licons of neighbours keep licon.2c
PITCH = snap(RULES["licon.1b"] + RULES["licon.2c"])
LI_PAD = snap(RULES["licon.1b"] + 2 * RULES["li.5"])
M1_PAD = snap(RULES["ct.1"] + 2 * RULES["m1.5"])
# resistor poly to the ring's tap
RING_GAP = RULES["poly.9"]


@dataclass
class Segment:
    """One straight resistor segment and the nets on its bottom and top heads."""

    col: int
    x: float
    label: str
    bottom: str
    top: str
    instance: netlister.Instance


def segments(primitive):
    """Every segment of the row, dummies included, in column order.

    The device's segments form legs of `fingers` segments in series, each leg
    from r0 on its first segment's bottom head, joined at the top and bottom
    heads in turn, to r1; the legs stand side by side, in parallel.
    """
    [device] = primitive.devices.values()
    supply = primitive.supply
    count = len(primitive.pattern)
    per_leg = primitive.fingers
    edge = primitive.dummies
    params = {"L": primitive.l}
    found = []
    for index in range(edge):
        found.append((DUMMY_BASE, index + 1, DUMMY_NAME, supply, supply))
    for index in range(count):
        step = index % per_leg
        entry = device.net("r0") if step == 0 else f"{device.name}_MID{index}"
        leaving = device.net("r1") if step == per_leg - 1 else f"{device.name}_MID{index + 1}"
        bottom, top = (entry, leaving) if step % 2 == 0 else (leaving, entry)
        found.append((device.name, index + 1, device.name, bottom, top))
    for index in range(edge):
        found.append((DUMMY_BASE, edge + index + 1, DUMMY_NAME, supply, supply))
    return [Segment(col, snap(col * PITCH), label, bottom, top,
                    netlister.Instance(f"{base}_{number}", primitive.device, (bottom, top, supply), params))
            for col, (base, number, label, bottom, top) in enumerate(found)]


def ports(primitive):
    """The device's end nets, sorted, with the ring's supply last."""
    [device] = primitive.devices.values()
    ends = {device.net("r0"), device.net("r1")} - {primitive.supply}
    return sorted(ends) + [primitive.supply]


def write_netlist(primitive, build_dir):
    folder = Path(build_dir) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    instances = [segment.instance for segment in segments(primitive)]
    netlister.write(folder / f"{primitive.name}.spice", primitive.name, ports(primitive), instances)


def resistor_primitive(primitive, build_dir):
    """Draw a resistor primitive as a cell of its own, with its netlist and grid.

    Segments stand side by side, each a poly bar whose marked body carries the
    device name and the primitive name as GDS properties, with a slotted licon
    under li1 in the head at either end. Neighbouring heads on one net are
    joined in li1, heads on the ring's supply run out to the ring in li1, and
    the device's ends get a met1 pad with the port label.
    """
    drawing = Drawing(primitive.name)
    supply = primitive.supply
    length = primitive.l
    half = snap(primitive.w / 2)
    units = segments(primitive)

    # poly bars, markers and head contacts
    ends = {"bottom": (snap(-HEAD), 0.0), "top": (length, snap(length + HEAD))}
    for segment in units:
        x = segment.x
        properties = {NAME_KEY: segment.label, GROUP_KEY: primitive.name}
        drawing.box("poly", x - half, 0.0, x + half, length, properties)
        drawing.box("poly.res", x - half, 0.0, x + half, length)
        for y0, y1 in ends.values():
            drawing.box("poly", x - half, y0, x + half, y1)
            drawing.box("li1", x - LI_PAD / 2, y0, x + LI_PAD / 2, y1)
        slot = RULES["licon.1b"] / 2
        drawing.box("licon", x - slot, -RULES["licon.1c"], x + slot, 0.0)
        drawing.box("licon", x - slot, length, x + slot, length + RULES["licon.1c"])

    array = (snap(units[0].x - half), snap(-HEAD), snap(units[-1].x + half), snap(length + HEAD))
    for layer, enclosure in (("rpm", RULES["rpm.3"]), ("npc", RULES["rpm.5"])):
        drawing.box(layer, array[0] - enclosure, array[1] - enclosure, array[2] + enclosure, array[3] + enclosure)
    widen = snap(max(0.0, RULES["rpm.1a"] - (array[2] - array[0]) - 2 * RULES["rpm.3"]) / 2)
    if widen:
        # a lone segment is narrower than rpm.1a allows
        drawing.box("rpm", array[0] - RULES["rpm.3"] - widen, array[1] - RULES["rpm.3"],
                    array[2] + RULES["rpm.3"] + widen, array[3] + RULES["rpm.3"])

    # psdm fills the ring so that it merges with the ring's own and leaves no
    # slot narrower than psd spacing between the two
    inner = (array[0] - RING_GAP, array[1] - RING_GAP, array[2] + RING_GAP, array[3] + RING_GAP)
    drawing.box("psdm", *inner)

    # joins, ties to the ring and port pads
    labelled = set()
    port_nets = set(ports(primitive)) - {supply}
    for side, (y0, y1) in ends.items():
        nets = [getattr(segment, side) for segment in units]
        for left, right in zip(units, units[1:]):
            if getattr(left, side) == getattr(right, side) != supply:
                drawing.box("li1", left.x - LI_PAD / 2, y0, right.x + LI_PAD / 2, y1)
        for segment, net in zip(units, nets):
            x = segment.x
            if net == supply:
                target = inner[3] + 0.01 if side == "top" else inner[1] - 0.01
                drawing.box("li1", x - LI_PAD / 2, y0 if side == "top" else y1, x + LI_PAD / 2, target)
            elif net in port_nets and net not in labelled:
                labelled.add(net)
                for y in cut_column(RULES["ct.1"], RULES["ct.2"], y0, y1, RULES["m1.5"]):
                    drawing.centred("mcon", x, y, RULES["ct.1"], RULES["ct.1"])
                drawing.label(net, "met1", x - M1_PAD / 2, y0, x + M1_PAD / 2, y1)

    outer = draw_ring(drawing, inner, primitive.ring, supply)

    build_dir = Path(build_dir)
    gds_dir = build_dir / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    drawing.box("boundary", *outer)
    drawing.write(gds_dir / f"{primitive.name}.gds")
    write_netlist(primitive, build_dir)

    [device] = primitive.devices.values()
    columns = [segment.col for segment in units if segment.label != DUMMY_NAME]
    write_grid(gds_dir, primitive, [segment.x for segment in units], [snap(length / 2)], [PITCH, length],
               {device.name: [sum(columns) / len(columns), 0.0]}, dummy_rows=0)
    return drawing, ports(primitive)
