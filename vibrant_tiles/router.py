import json
from dataclasses import dataclass, field

from .devices import STRAP
from .tech import RULES, snap

TRACK = STRAP
TRACK_PITCH = 0.42
VIA_END = snap(RULES["via.1a"] / 2 + RULES["via.5a"])


@dataclass
class Strap:
    net: str
    x: float
    y0: float
    y1: float
    feeds: list


@dataclass
class Channel:
    """Horizontal met1 tracks between two rows, filled from one edge."""

    name: str
    edge: float
    direction: int
    nets: list = field(default_factory=list)
    straps: list = field(default_factory=list)

    def track_y(self, net):
        index = self.nets.index(net)
        return snap(self.edge + self.direction * (index * TRACK_PITCH + TRACK / 2))

    @property
    def far_edge(self):
        return snap(self.edge + self.direction * (len(self.nets) * TRACK_PITCH - TRACK_PITCH + TRACK))

    def add(self, net, x, y0, y1, feeds):
        if net not in self.nets:
            self.nets.append(net)
        self.straps.append(Strap(net, x, y0, y1, list(feeds)))


class Router:
    """Straps, tracks and buses of one cell, with the routing record."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.segments = []
        self.vias = []

    def _segment(self, net, layer, x0, y0, x1, y1, width, feeds):
        if x0 == x1:
            self.drawing.box(layer, x0 - width / 2, min(y0, y1), x0 + width / 2, max(y0, y1))
        else:
            self.drawing.box(layer, min(x0, x1), y0 - width / 2, max(x0, x1), y0 + width / 2)
        self.segments.append({"net": net, "layer": layer, "width": width,
                              "from": [snap(x0), snap(y0)], "to": [snap(x1), snap(y1)],
                              "feeds": sorted(set(feeds))})

    def via(self, net, x, y, feeds, cuts=1):
        size = RULES["via.1a"]
        self.drawing.centred("via", x, y, size, size)
        self.vias.append({"net": net, "layer": "via", "cuts": cuts, "at": [snap(x), snap(y)],
                          "feeds": sorted(set(feeds))})

    def route(self, channels, bus_x0, joins, extend=None):
        """Draw every channel, then buses at bus_x0 and beyond for nets in several channels.

        joins lists the nets that need a bus; extend maps a net to the x range
        that its tracks must span (the ring's supply runs into the ring).
        """
        extend = extend or {}
        bus_x = {}
        x = bus_x0
        for net in joins:
            bus_x[net] = snap(x + STRAP / 2)
            x += TRACK_PITCH + 0.08
        for channel in channels:
            for strap in channel.straps:
                y = channel.track_y(strap.net)
                y0 = min(strap.y0, y - VIA_END)
                y1 = max(strap.y1, y + VIA_END)
                self._segment(strap.net, "met2", strap.x, y0, strap.x, y1, STRAP, strap.feeds)
                self.via(strap.net, strap.x, y, strap.feeds)
            for net in channel.nets:
                straps = [strap for strap in channel.straps if strap.net == net]
                feeds = [feed for strap in straps for feed in strap.feeds]
                xs = [strap.x for strap in straps]
                if net in bus_x:
                    xs.append(bus_x[net])
                x0 = min(xs) - VIA_END
                x1 = max(xs) + VIA_END
                if net in extend:
                    x0 = min(x0, extend[net][0])
                    x1 = max(x1, extend[net][1])
                y = channel.track_y(net)
                self._segment(net, "met1", x0, y, x1, y, TRACK, feeds)
        for net, x in bus_x.items():
            ys = [channel.track_y(net) for channel in channels if net in channel.nets]
            feeds = [feed for channel in channels for strap in channel.straps if strap.net == net
                     for feed in strap.feeds]
            self._segment(net, "met2", x, min(ys) - VIA_END, x, max(ys) + VIA_END, STRAP, feeds)
            for y in ys:
                self.via(net, x, y, feeds)
        return x

    def record(self, path):
        with open(path, "w") as handle:
            json.dump({"segments": self.segments, "vias": self.vias}, handle, indent=1)
            handle.write("\n")
