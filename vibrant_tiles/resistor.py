import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlister
from .devices import DUMMY_NAME, GROUP_KEY, NAME_KEY, Drawing, cut_column
from .ngspice import SimulationError, library_cards, read_values, simulate
from .ring import draw_ring
from .tech import MODELS, RULES, snap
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


# resistance measurement
FORCED_CURRENT = 1e-6
# a sweep point further off the fitted line than this fraction of its own
# resistance is refused: the kit's res_high_po is a head plus a body linear in
# L, so such a point is a bad run or a bad row
LINE_TOLERANCE = 0.001
SWEEP_COLUMNS = ("process", "temp", "l", "ohms")


class SweepError(ValueError):
    """A sweep file or a fit of resistance against L that cannot be used."""


def resistance_deck(title, element, model_lib, process="tt", temp=27, include=None):
    """A deck that forces FORCED_CURRENT into node ra, through the element to ground, and prints v(ra)."""
    lines = [f"* {title}", *library_cards(model_lib, process)]
    if include is not None:
        lines.append(f".include {include}")
    lines += [element, f"IFORCE 0 ra dc {FORCED_CURRENT:g}", f".temp {temp:g}",
              ".control", "op", "print v(ra)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def segment_deck(length, model_lib, process="tt", temp=27, device="res_high_po_0p35"):
    """One segment of the kit's resistor from ra to ground, its substrate on ground."""
    title = f"{device} segment of L = {length:g} um at {process} and {temp:g} C"
    return resistance_deck(title, f"XSEG ra 0 0 {MODELS[device]} l={length:g}", model_lib, process, temp)


def cell_deck(primitive, netlist, model_lib, process="tt", temp=27):
    """The primitive's netlist from its first end to ground, its other end and its supply on ground."""
    first = ports(primitive)[0]
    nets = " ".join("ra" if port == first else "0" for port in ports(primitive))
    title = f"{primitive.name} resistance at {process} and {temp:g} C"
    return resistance_deck(title, f"XCELL {nets} {primitive.name}", model_lib, process, temp,
                           include=Path(netlist).resolve())


def read_resistance(output):
    """Ohms from the printed v(ra) at FORCED_CURRENT."""
    volts = read_values(output, ["v(ra)"])["v(ra)"]
    if not volts > 0:
        raise SimulationError(f"v(ra) = {volts} is no resistor drop")
    return volts / FORCED_CURRENT


def measure(deck, folder):
    return read_resistance(simulate(deck, folder))


# fit against L
@dataclass(frozen=True)
class Fit:
    """Resistance of one segment as a head plus a body proportional to L."""

    head: float
    body_per_um: float

    def resistance(self, length):
        return self.head + self.body_per_um * length

    def body_share(self, length):
        if not length > 0:
            raise SweepError(f"L = {length} um is no segment length")
        body = self.body_per_um * length
        return body / (body + self.head)

    def length_for_share(self, share):
        """The L at which the body makes up the given share of the segment."""
        if not 0 < share < 1:
            raise SweepError(f"a body share of {share} is not between 0 and 1")
        return share * self.head / ((1 - share) * self.body_per_um)


def fit(lengths, ohms):
    """Least-squares head and body per um of points (L in um, ohms)."""
    lengths = np.asarray(lengths, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if lengths.shape != ohms.shape or lengths.ndim != 1:
        raise SweepError(f"{lengths.size} lengths against {ohms.size} resistances")
    distinct = np.unique(lengths).size
    if distinct < 3:
        # two lengths fix a line exactly and leave nothing to judge it by
        raise SweepError(f"{distinct} distinct lengths, a fit needs at least 3")
    body_per_um, head = np.polyfit(lengths, ohms, 1)
    if not body_per_um > 0:
        raise SweepError(f"resistance does not rise with L ({body_per_um:.4g} Ohm per um)")

    off = [f"L = {length:g} um ({value:.7g} Ohm, {value / (head + body_per_um * length) - 1:+.2%})"
           for length, value in zip(lengths, ohms)
           if abs(value - head - body_per_um * length) > LINE_TOLERANCE * abs(value)]
    if off:
        raise SweepError(f"off the fitted line by more than {LINE_TOLERANCE:.1%}: {', '.join(off)}")
    return Fit(float(head), float(body_per_um))


def hand_resistance(primitive, segment_fit):
    """End-to-end ohms of a resistor primitive: legs of series segments in parallel."""
    legs = len(primitive.pattern) // primitive.fingers
    return primitive.fingers * segment_fit.resistance(primitive.l) / legs


# sweep files
def write_sweep(path, rows, generated_by):
    """Rows of (process, temp, L, ohms) under a first line naming the generator."""
    lines = [f"# generated by {generated_by}", ",".join(SWEEP_COLUMNS)]
    lines += [f"{process},{temp:g},{length:g},{ohms:.7g}" for process, temp, length, ohms in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Points of the sweep file by (process, temp), each a list of (L, ohms) in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise SweepError(f"{path}: no sweep file") from None

    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or tuple(word.strip() for word in lines[0][1].split(",")) != SWEEP_COLUMNS:
        raise SweepError(f"{path}: the first row is not the header {','.join(SWEEP_COLUMNS)}")

    points = {}
    seen = set()
    for number, line in lines[1:]:
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(SWEEP_COLUMNS):
            raise SweepError(f"{path}:{number}: {len(words)} fields, not {len(SWEEP_COLUMNS)}")
        process = words[0]
        try:
            temp, length, ohms = (float(word) for word in words[1:])
        except ValueError:
            raise SweepError(f"{path}:{number}: {line!r} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in (temp, length, ohms)):
            raise SweepError(f"{path}:{number}: {line!r} holds a field that is not finite")
        if not process or not length > 0 or not ohms > 0:
            raise SweepError(f"{path}:{number}: {line!r} needs a process, a positive L and positive ohms")
        if (process, temp, length) in seen:
            raise SweepError(f"{path}:{number}: L = {length:g} um at {process} and {temp:g} C is repeated")
        seen.add((process, temp, length))
        points.setdefault((process, temp), []).append((length, ohms))
    if not points:
        raise SweepError(f"{path}: no rows")
    return points


def fit_sweep(path, process="tt", temp=27):
    """The fit of one process and temperature of a sweep file."""
    points = read_sweep(path)
    if (process, temp) not in points:
        raise SweepError(f"{path}: no rows at {process} and {temp:g} C")
    lengths, ohms = zip(*points[process, temp])
    return fit(lengths, ohms)
