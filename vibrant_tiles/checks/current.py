import math
import re
from dataclasses import dataclass

import klayout.db as db

from ..devices import DUMMY_NAME
from ..electromigration import ACTIVATION_EV, EXPONENT, REFERENCE_C, LimitError, derate, limit, read_limits
from ..tech import LAYERS
from .common import CheckError, Result, load, read_json, region, unit_shapes

# no kit figure for these, so they are held to the finger rule
STRIP_LAYERS = {"segments": "li1", "vias": "licon"}

FEED = re.compile(r"^[^:\s]+:[dgs]$")

# the netlister names every dummy DUM_1, DUM_2 and so on
DUMMY_FEED = re.compile(r"^DUM_\d+:")

# a gate borders a contact strip within this gap, in um: the widest gap that the
# rows draw (minimum pitch, shortest gate) is 0.305, and the next gate out is
# always at least a strip and a gate length further
BORDER = 0.35


@dataclass
class Item:
    kind: str           # "segments" or "vias"
    index: int
    net: str
    layer: str
    feeds: list
    size: float         # width in um, or cut count
    box: db.Box         # drawn rectangle or the group's box, in dbu; None for a group without a box
    where: str

    @property
    def name(self):
        noun = "segment" if self.kind == "segments" else "group"
        return f"{self.layer} {noun} {self.index} (net {self.net}, {self.where})"


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def point(value):
    return isinstance(value, list) and len(value) == 2 and all(number(part) for part in value)


def outward(box_um, dbu):
    """A box in um as dbu, rounded outward so that any part off the database grid still counts."""
    x0, y0, x1, y1 = (value / dbu for value in box_um)
    return db.Box(math.floor(x0 + 1e-6), math.floor(y0 + 1e-6), math.ceil(x1 - 1e-6), math.ceil(y1 - 1e-6))


def um(value):
    return f"{value:.3f}"


def read_items(path, dbu):
    record = read_json(path, "routing record")
    if not isinstance(record, dict) or not all(isinstance(record.get(kind), list) for kind in STRIP_LAYERS):
        raise CheckError(f"{path}: routing record without lists of segments and vias")
    if not record["segments"] and not record["vias"]:
        raise CheckError(f"{path}: empty routing record")

    items = []
    for kind in STRIP_LAYERS:
        for index, entry in enumerate(record[kind]):
            problem = f"{path}: {kind} entry {index}"
            if not isinstance(entry, dict) or not isinstance(entry.get("net"), str) \
                    or not isinstance(entry.get("layer"), str):
                raise CheckError(f"{problem} has no readable net or layer")
            feeds = entry.get("feeds")
            if not isinstance(feeds, list) or not all(isinstance(feed, str) and FEED.match(feed) for feed in feeds):
                raise CheckError(f"{problem} has feeds that are not INSTANCE:d, g or s")
            feeds = list(dict.fromkeys(feeds))
            if kind == "segments":
                item = read_segment(entry, index, feeds, problem, dbu)
            else:
                item = read_group(entry, index, feeds, problem, dbu)
            if not feeds:
                raise CheckError(f"{path}: {item.name} feeds no terminal, so its current is unknown")
            items.append(item)
    return items


def read_segment(entry, index, feeds, problem, dbu):
    start, end, width = entry.get("from"), entry.get("to"), entry.get("width")
    if not point(start) or not point(end) or not number(width) or width <= 0:
        raise CheckError(f"{problem} has no readable end points and width")
    (x0, y0), (x1, y1) = start, end
    half = width / 2
    if y0 == y1 and x0 != x1:
        box = (min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    elif x0 == x1 and y0 != y1:
        box = (x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    else:
        raise CheckError(f"{problem} is neither horizontal nor vertical")
    where = f"({um(x0)}, {um(y0)}) to ({um(x1)}, {um(y1)})"
    return Item("segments", index, entry["net"], entry["layer"], feeds, width, outward(box, dbu), where)


def read_group(entry, index, feeds, problem, dbu):
    cuts, at = entry.get("cuts"), entry.get("at")
    if not isinstance(cuts, int) or isinstance(cuts, bool) or cuts < 1 or not point(at):
        raise CheckError(f"{problem} has no readable cut count and place")
    box = None
    if "box" in entry:
        corners = entry["box"]
        if not isinstance(corners, list) or len(corners) != 4 or not all(number(value) for value in corners) \
                or corners[0] >= corners[2] or corners[1] >= corners[3]:
            raise CheckError(f"{problem} has a box that is not [x0, y0, x1, y1]")
        box = outward(corners, dbu)
    where = f"at ({um(at[0])}, {um(at[1])}), {cuts} cut{'s' if cuts > 1 else ''}"
    return Item("vias", index, entry["net"], entry["layer"], feeds, cuts, box, where)


def read_corners(path, cell):
    data = read_json(path, "operating points")
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise CheckError(f"{path}: operating points without corners")
    if data.get("cell") != cell:
        raise CheckError(f"{path}: operating points of cell {data.get('cell')!r}, not {cell!r}")
    for name, corner in data["corners"].items():
        if not isinstance(corner, dict) or not number(corner.get("temp")) \
                or not isinstance(corner.get("terminals"), dict):
            raise CheckError(f"{path}: corner {name} has no readable temp and terminals")
        if not all(number(current) for current in corner["terminals"].values()):
            raise CheckError(f"{path}: corner {name} has a terminal current that is not a number")
    return data["corners"]


def bordering(box, gates, gap):
    """How many gate edges of fingers, and how many of dummies, a contact strip's box borders."""
    fingers = dummies = 0
    for gate, dummy in gates:
        overlaps = gate.bottom < box.top and box.bottom < gate.top
        if overlaps and max(gate.left - box.right, box.left - gate.right) <= gap:
            if dummy:
                dummies += 1
            else:
                fingers += 1
    return fingers, dummies


def split(terminals):
    """A strip's feed currents of fingers and of dummies."""
    fingers = {feed: amps for feed, amps in terminals.items() if not DUMMY_FEED.match(feed)}
    dummies = {feed: amps for feed, amps in terminals.items() if DUMMY_FEED.match(feed)}
    return fingers, dummies


def drawn(layout, cell, items):
    """Lines for every recorded item that the GDS does not hold."""
    lines = []
    shapes = {}
    for item in items:
        if item.layer not in LAYERS:
            lines.append(f"{item.name} is on a layer that the kit's layer map lacks")
            continue
        if item.layer not in shapes:
            shapes[item.layer] = region(layout, cell, item.layer)
        if item.kind == "segments":
            bare = db.Region(item.box) - shapes[item.layer]
            if not bare.is_empty():
                box = bare.bbox()
                lines.append(f"{item.name} is not drawn in full: no {item.layer} over "
                             f"({um(box.left * layout.dbu)}, {um(box.bottom * layout.dbu)}; "
                             f"{um(box.right * layout.dbu)}, {um(box.top * layout.dbu)})")
        elif item.box is None:
            lines.append(f"{item.name} has no box in the routing record, so it cannot be found in the GDS")
        else:
            found = shapes[item.layer].inside(db.Region(item.box)).count()
            if found < item.size:
                lines.append(f"{item.name} has {found} {item.layer} cuts in the GDS inside its box, "
                             f"not {item.size}")
    return lines


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def capacity(item, limits, temp, currents, edges):
    """What the item may carry at one corner, and how that figure is made."""
    if item.layer == STRIP_LAYERS[item.kind]:
        fingers, dummies = edges
        active, idle = split(currents)
        finger = max(active.values(), default=0.0)
        allowed = fingers * finger
        figures = f"{plural(fingers, 'gate edge')} x {finger * 1e6:.1f} uA"
        if dummies and idle:
            leakage = sum(idle.values())
            allowed += leakage
            figures += f" + {leakage * 1e6:.2g} uA through {plural(dummies, 'dummy edge')}"
        return allowed, figures
    per = limit(limits, item.layer, temp)
    if item.kind == "segments":
        return item.size * per, f"{item.size:.3f} um x {per * 1e3:.3f} mA/um"
    return item.size * per, f"{item.size} cut{'s' if item.size > 1 else ''} x {per * 1e3:.3f} mA per cut"


def judged(item, limits):
    """Whether the item's layer has a figure or a rule for its kind of item."""
    if item.layer == STRIP_LAYERS[item.kind]:
        return True
    return item.layer in limits and (item.layer in limits.cuts) == (item.kind == "vias")


def check(gds, routes, currents, lef):
    layout, cell = load(gds)
    items = read_items(routes, layout.dbu)
    corners = read_corners(currents, cell.name)
    try:
        limits = read_limits(lef)
    except LimitError as error:
        raise CheckError(str(error)) from None

    for name, corner in corners.items():
        missing = sorted({feed for item in items for feed in item.feeds} - set(corner["terminals"]))
        if missing:
            raise CheckError(f"{currents}: corner {name} has no current for {', '.join(missing)}")

    gates = [(unit.box, unit.name == DUMMY_NAME) for unit in unit_shapes(layout, cell, layers=("poly",))]
    gap = round(BORDER / layout.dbu)
    lines = [
        "li1 and licon have no figure in the kit's LEF: an li1 segment or licon group may carry one finger's "
        "current (its largest single terminal) for each gate edge of a finger that it borders, plus the leakage "
        "of the dummies whose gates it borders, and nothing without a gate beside it",
        f"limits are the LEF's DCCURRENTDENSITY AVERAGE at Tj = {REFERENCE_C:.0f} C, derated above it by "
        f"Black's law with n = {EXPONENT} and Ea = {ACTIVATION_EV} eV",
    ]
    for name, corner in corners.items():
        lines.append(f"{name} at {corner['temp']:g} C: limits x {derate(corner['temp']):.4f}")

    failures = drawn(layout, cell, items)
    worst = {}
    for item in items:
        if not judged(item, limits):
            failures.append(f"{item.name} is on a layer with no current limit for it")
            continue
        edges = None
        if item.layer == STRIP_LAYERS[item.kind]:
            if item.box is None:
                continue
            edges = bordering(item.box, gates, gap)
        heaviest = None
        for name, corner in corners.items():
            terminals = {feed: abs(corner["terminals"][feed]) for feed in item.feeds}
            allowed, figures = capacity(item, limits, corner["temp"], terminals, edges)
            # dummies are added last, as capacity adds them, so that a strip at exactly its
            # allowance is not put over it by rounding
            active, idle = split(terminals)
            current = sum(active.values()) + sum(idle.values())
            ratio = current / allowed if allowed > 0 else (math.inf if current > 0 else 0.0)
            reading = (current > allowed, ratio, current, name, allowed, figures)
            if heaviest is None or reading[:4] > heaviest[:4]:
                heaviest = reading
        over, ratio, current, name, allowed, figures = heaviest
        if over and edges == (0, 0):
            failures.append(f"{item.name} carries {current * 1e6:.1f} uA at {name} but borders no gate "
                            f"({item.layer} used as routing)")
        elif over and edges is not None and edges[0] == 0:
            failures.append(f"{item.name} carries {current * 1e6:.1f} uA at {name} but borders no gate of a "
                            f"finger, only {plural(edges[1], 'dummy edge')}")
        elif over:
            failures.append(f"{item.name} carries {current * 1e6:.1f} uA at {name}, above its limit of "
                            f"{allowed * 1e6:.1f} uA ({figures})")
        if item.layer not in worst or heaviest[:4] > worst[item.layer][1][:4]:
            worst[item.layer] = (item, heaviest)

    for layer in sorted(worst):
        item, (over, ratio, current, name, allowed, figures) = worst[layer]
        share = f"{ratio:.3f} of its limit" if math.isfinite(ratio) else "no limit"
        lines.append(f"{layer}: worst {share} at {name}, {item.name}, "
                     f"{current * 1e6:.1f} uA against {allowed * 1e6:.1f} uA ({figures})")
    return Result("current", cell.name, not failures, lines + failures)
