import json
import math
from dataclasses import dataclass, field

from . import electromigration
from .devices import STRAP
from .tech import GRID, RULES, snap

TRACK = STRAP
TRACK_SPACE = 0.16
TRACK_PITCH = snap(TRACK + TRACK_SPACE)
BUS_SPACE = 0.24
VIA = RULES["via.1a"]
VIA_END = snap(VIA / 2 + RULES["via.5a"])
# sizing headroom over the design currents, because mismatch and extraction move branch currents
MARGIN = 1.25


class RoutingError(ValueError):
    pass


def snap_up(value, step=2 * GRID):
    """Round up to a whole number of steps; widths are kept to 10 nm so that centre lines stay on the grid."""
    return round(math.ceil(round(value / step, 6)) * step, 6)


class Sizer:
    """Widths and cut counts for the largest current that a set of terminals draws at any corner.

    currents maps a terminal (M1_1:d) to its largest magnitude at each
    temperature of the corners, as {temperature: amperes}.
    """

    def __init__(self, currents, limits):
        self.currents = currents
        self.limits = limits

    def load(self, feeds):
        if not feeds:
            raise RoutingError("no terminals to size for, so the design current is unknown")
        total = {}
        for feed in set(feeds):
            if not self.currents.get(feed):
                raise RoutingError(f"no design current for {feed}")
            for temp, amps in self.currents[feed].items():
                total[temp] = total.get(temp, 0.0) + abs(amps)
        return total

    def width(self, layer, feeds, minimum=TRACK):
        need = max([MARGIN * amps / electromigration.limit(self.limits, layer, float(temp))
                    for temp, amps in self.load(feeds).items()])
        return max(minimum, snap_up(need))

    def cuts(self, layer, feeds):
        need = max([MARGIN * amps / electromigration.limit(self.limits, layer, float(temp))
                    for temp, amps in self.load(feeds).items()])
        return max(1, math.ceil(need))


@dataclass
class Strap:
    net: str
    x: float
    y0: float
    y1: float
    feeds: list


@dataclass
class Channel:
    """Horizontal met1 tracks between two rows, filled from one edge, each as wide as its current needs."""

    name: str
    edge: float
    direction: int
    nets: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)

    def offset(self, net):
        """Distance from the edge to the track's centre line."""
        index = self.nets.index(net)
        before = sum(self.widths.get(other, TRACK) + TRACK_SPACE for other in self.nets[:index])
        return snap(before + self.widths.get(net, TRACK) / 2)

    def track_y(self, net):
        return snap(self.edge + self.direction * self.offset(net))

    def width(self, net):
        return self.widths.get(net, TRACK)

    def add(self, net, x, y0, y1, feeds):
        if net not in self.nets:
            self.nets.append(net)
        self.straps.append(Strap(net, x, y0, y1, list(feeds)))

    def feeds(self, net):
        return [feed for strap in self.straps if strap.net == net for feed in strap.feeds]


def channel_depth(widths):
    """Edge to far edge of a channel whose tracks have these widths."""
    return snap(sum(widths) + TRACK_SPACE * (len(widths) - 1)) if widths else 0.0


def cut_row(count):
    """Length of a row of via cuts."""
    return snap(count * VIA + (count - 1) * RULES["via.2"])


class Router:
    """Straps, tracks and buses of one cell, with the routing record."""

    def __init__(self, drawing, sizer):
        self.drawing = drawing
        self.sizer = sizer
        self.segments = []
        self.vias = []

    def segment(self, net, layer, x0, y0, x1, y1, width, feeds, draw=True):
        if not feeds:
            raise RoutingError(f"{layer} segment of {net} from ({snap(x0)}, {snap(y0)}) to ({snap(x1)}, {snap(y1)}) "
                               f"feeds no terminal")
        if draw:
            if x0 == x1:
                self.drawing.box(layer, x0 - width / 2, min(y0, y1), x0 + width / 2, max(y0, y1))
            else:
                self.drawing.box(layer, min(x0, x1), y0 - width / 2, max(x0, x1), y0 + width / 2)
        self.segments.append({"net": net, "layer": layer, "width": snap(width),
                              "from": [snap(x0), snap(y0)], "to": [snap(x1), snap(y1)],
                              "feeds": sorted(set(feeds))})

    def group(self, net, layer, cuts, box, feeds):
        """Record cuts drawn elsewhere."""
        x0, y0, x1, y1 = box
        if not feeds:
            raise RoutingError(f"{layer} group of {net} at ({snap((x0 + x1) / 2)}, {snap((y0 + y1) / 2)}) "
                               f"feeds no terminal")
        self.vias.append({"net": net, "layer": layer, "cuts": cuts,
                          "at": [snap((x0 + x1) / 2), snap((y0 + y1) / 2)],
                          "box": [snap(x0), snap(y0), snap(x1), snap(y1)], "feeds": sorted(set(feeds))})

    def via_row(self, net, x, y, count, feeds):
        """A row of via1 cuts along x, centred on (x, y)."""
        length = cut_row(count)
        self.group(net, "via", count, (x - length / 2, y - VIA / 2, x + length / 2, y + VIA / 2), feeds)
        first = x - length / 2 + VIA / 2
        for index in range(count):
            self.drawing.centred("via", first + index * (VIA + RULES["via.2"]), y, VIA, VIA)

    def bus_widths(self, channels, joins):
        """Width of each bus: its current, and room for the cuts of its widest crossing."""
        widths = {}
        for net in joins:
            feeds = [feed for channel in channels for feed in channel.feeds(net)]
            cuts = max(self.sizer.cuts("via", channel.feeds(net)) for channel in channels if net in channel.nets)
            room = snap(cut_row(cuts) + 2 * RULES["m2.4"])
            widths[net] = max(self.sizer.width("met2", feeds, STRAP), room)
        return widths

    def route(self, channels, bus_x0, joins, left_x1=None, sides=None):
        """Draw every channel, then buses for the nets in several channels.

        sides lists the nets of each side ("left" and "right"), nearest the
        array first; a net may stand on both, and a net that neither lists
        goes to the right after the listed ones. Right buses stand from
        bus_x0 on, left ones from left_x1 down. Each bus is kept in
        self.buses by (net, side) as (x, bottom, top, width, feeds). Returns
        the right edge of the last right bus and the left edge of the last
        left bus.
        """
        sides = {side: list(nets) for side, nets in (sides or {}).items()}
        strange = sorted(set(sides) - {"left", "right"})
        if strange:
            raise RoutingError(f"buses stand on the left or the right side, not {', '.join(strange)}")
        listed = [net for nets in sides.values() for net in nets]
        unknown = sorted(set(listed) - set(joins))
        if unknown:
            raise RoutingError(f"{', '.join(unknown)} run in one channel only, so they have no bus to place")
        if sides.get("left") and left_x1 is None:
            raise RoutingError("left buses need the left edge of the array")
        order = {"left": sides.get("left", []),
                 "right": sides.get("right", []) + [net for net in joins if net not in listed]}
        widths = self.bus_widths(channels, joins)
        bus_x = {}
        right = bus_x0
        left = left_x1
        for net in order["right"]:
            bus_x[net, "right"] = snap(right + widths[net] / 2)
            right = snap(right + widths[net] + BUS_SPACE)
        for net in order["left"]:
            bus_x[net, "left"] = snap(left - widths[net] / 2)
            left = snap(left - widths[net] - BUS_SPACE)
        for channel in channels:
            for strap in channel.straps:
                y = channel.track_y(strap.net)
                if self.sizer.cuts("via", strap.feeds) > 1:
                    raise RoutingError(f"{channel.name}: the strap of {strap.net} at x = {strap.x} needs more "
                                       f"than one via1 cut; use more fingers")
                width = self.sizer.width("met2", strap.feeds, STRAP)
                if width > STRAP:
                    raise RoutingError(f"{channel.name}: the strap of {strap.net} at x = {strap.x} needs "
                                       f"{width} um of met2; use more fingers")
                y0 = min(strap.y0, y - VIA_END)
                y1 = max(strap.y1, y + VIA_END)
                self.segment(strap.net, "met2", strap.x, y0, strap.x, y1, STRAP, strap.feeds)
                self.via_row(strap.net, strap.x, y, 1, strap.feeds)
            for net in channel.nets:
                feeds = channel.feeds(net)
                xs = [strap.x for strap in channel.straps if strap.net == net]
                x0 = min(xs) - VIA_END
                x1 = max(xs) + VIA_END
                reach = cut_row(self.sizer.cuts("via", feeds)) / 2 + RULES["via.5a"]
                if (net, "right") in bus_x:
                    x1 = max(x1, bus_x[net, "right"] + reach)
                if (net, "left") in bus_x:
                    x0 = min(x0, bus_x[net, "left"] - reach)
                y = channel.track_y(net)
                self.segment(net, "met1", x0, y, x1, y, channel.width(net), feeds)
        self.buses = {}
        for (net, side), x in bus_x.items():
            crossings = [(channel, channel.track_y(net)) for channel in channels if net in channel.nets]
            ys = [y for _, y in crossings]
            feeds = [feed for channel, _ in crossings for feed in channel.feeds(net)]
            end = VIA / 2 + RULES["m2.5"]
            bottom, top = snap(min(ys) - end), snap(max(ys) + end)
            self.segment(net, "met2", x, bottom, x, top, widths[net], feeds)
            self.buses[net, side] = (x, bottom, top, widths[net], sorted(set(feeds)))
            for channel, y in crossings:
                self.via_row(net, x, y, self.sizer.cuts("via", channel.feeds(net)), channel.feeds(net))
        rights = [x for (_, side), x in bus_x.items() if side == "right"]
        lefts = [x for (_, side), x in bus_x.items() if side == "left"]
        return (snap(right - BUS_SPACE) if rights else bus_x0), (snap(left + BUS_SPACE) if lefts else left_x1)

    def record(self, path):
        with open(path, "w") as handle:
            json.dump({"segments": self.segments, "vias": self.vias}, handle, indent=1)
            handle.write("\n")
