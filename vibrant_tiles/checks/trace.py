import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..devices import DUMMY_NAME
from ..tech import DBU, LAYERS
from .common import CheckError, unit_shapes

# conductors in order from the diffusion up, and the cut between each pair
STACK = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
LABELS = ("li1.label", "met1.label", "met2.label", "met3.label", "met4.label")

# how far past a gate edge the diffusion is probed, in um
PROBE = 0.02

INSTANCE = re.compile(r"^X(?P<device>\S+?)_(?P<finger>\d+)\s+(?P<nets>(?:[^\s=]+\s+)+?)(?P<model>sky130_fd_pr__\S+)"
                      r"(?:\s+\w+=\S+)*\s*$")

# terminal names of each model, in netlist order
PINS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("top", "bottom"),
    "sky130_fd_pr__res_high_po_0p35": ("r0", "r1", "b"),
}


@dataclass
class Schematic:
    name: str
    ports: list
    devices: dict       # device name -> {terminal: net}
    dummy_nets: set     # nets on a dummy's gate or plates
    # a resistor of segments in series -> its end nets, each segment reaching one of them or an inner net
    series: dict = field(default_factory=dict)


@dataclass
class TracedUnit:
    label: str          # device name from the shape's property
    group: str
    device: str         # device name from the traced nets, DUMMY_NAME, or "" when none matches
    nets: dict          # gate and strips of a gate, or top and bottom of a capacitor
    area: int
    centre: tuple
    box: db.Box

    def describe(self):
        if "gate" in self.nets:
            return f"gate {self.nets['gate'] or 'no net'}, strips {self.nets['left'] or '?'}/{self.nets['right'] or '?'}"
        if "top" in self.nets:
            return f"top {self.nets['top'] or 'no net'}, bottom {self.nets['bottom'] or 'no net'}"
        return f"ends {self.nets['low'] or 'no net'}/{self.nets['high'] or 'no net'}"

    def off_on(self, supply):
        """A dummy is off when its gate, or both of its plates or ends, are on the supply."""
        if "gate" in self.nets:
            return self.nets["gate"] == supply
        return all(net == supply for net in self.nets.values())


SUBCIRCUIT = re.compile(r"^X(?P<name>\S+)\s+(?P<nets>(?:[^\s=]+\s+)*?)(?P<cell>[^\s=]+)\s*$")


def read_schematic(path):
    """Device terminals of a netlister subcircuit, or of a block through the subcircuits of its cells.

    The block is the one subcircuit that no other instantiates; its cells'
    devices take the block's nets. Any line that cannot be parsed fails.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no netlist")
    subcircuits = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        lower = text.lower()
        if lower.startswith(".subckt"):
            words = text.split()
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            if current is not None:
                raise CheckError(f"{path}:{number}: .subckt inside .subckt {current}")
            if words[1] in subcircuits:
                raise CheckError(f"{path}:{number}: a second .subckt {words[1]}")
            current = words[1]
            subcircuits[current] = (words[2:], [])
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise CheckError(f"{path}:{number}: .ends without a .subckt")
            current = None
            continue
        if current is None:
            raise CheckError(f"{path}:{number}: cannot read '{text}'")
        subcircuits[current][1].append((number, text))
    if current is not None or not subcircuits:
        raise CheckError(f"{path}: no complete .subckt")

    used = {match["cell"] for _, lines in subcircuits.values() for _, text in lines
            for match in [SUBCIRCUIT.match(text)] if match and match["cell"] in subcircuits}
    tops = [name for name in subcircuits if name not in used]
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} subcircuits that no other instantiates, not one")
    devices = {}
    dummy_nets = set()

    def expand(name, joined, stack):
        ports, lines = subcircuits[name]
        local = dict(zip(ports, joined)) if joined is not None else {}

        def net_name(net):
            # the block's own nets keep their names, a cell's inner nets take its path
            return local.get(net, net if joined is None else f"{'/'.join(stack)}/{net}")

        for number, text in lines:
            block = SUBCIRCUIT.match(text)
            if block and block["cell"] in subcircuits:
                inner_ports = subcircuits[block["cell"]][0]
                nets = block["nets"].split()
                if len(nets) != len(inner_ports) or block["cell"] in stack:
                    raise CheckError(f"{path}:{number}: cannot read '{text}'")
                expand(block["cell"], [net_name(net) for net in nets], stack + (block["cell"],))
                continue
            match = INSTANCE.match(text)
            if not match or match["model"] not in PINS:
                raise CheckError(f"{path}:{number}: cannot read '{text}'")
            nets = match["nets"].split()
            pins = PINS[match["model"]]
            if len(nets) != len(pins):
                raise CheckError(f"{path}:{number}: {len(nets)} nets for the {len(pins)} pins of {match['model']}")
            terminals = {pin: net_name(net) for pin, net in zip(pins, nets)}
            device = match["device"]
            if device == "DUM":
                dummy_nets.add(terminals.get("g", terminals.get("top", terminals.get("r0"))))
                continue
            for net in terminals.values():
                reach.setdefault(net, set()).add(device)
            if "r0" in terminals:
                segments.setdefault(device, []).append((number, terminals))
            known = devices.setdefault(device, terminals)
            if same(known) != same(terminals) and "r0" not in terminals:
                raise CheckError(f"{path}:{number}: fingers of {device} have different nets")

    top = tops[0]
    segments, reach = {}, {}
    expand(top, None, (top,))
    if not devices:
        raise CheckError(f"{path}: no devices")
    series = series_ends(path, segments, reach, set(subcircuits[top][0]))
    for device, ends in series.items():
        devices[device] = dict(zip(("r0", "r1"), sorted(ends)), b=devices[device]["b"])
    return Schematic(top, subcircuits[top][0], devices, dummy_nets, series)


def series_ends(path, segments, reach, ports):
    """The two end nets of each resistor whose segments stand in series.

    A net that is no port, that no other device reaches and that two of the
    device's segments end on joins them inside it. The rest must be two nets,
    the device's ends.
    """
    series = {}
    for device, entries in segments.items():
        if len({same(terminals) for _, terminals in entries}) == 1:
            continue
        counts = {}
        for _, terminals in entries:
            for net in (terminals["r0"], terminals["r1"]):
                counts[net] = counts.get(net, 0) + 1
        inner = {net for net, count in counts.items() if count == 2 and reach[net] == {device} and net not in ports}
        ends = set(counts) - inner
        if len(ends) != 2:
            raise CheckError(f"{path}:{entries[0][0]}: fingers of {device} have different nets")
        series[device] = frozenset(ends)
    return series


def same(terminals):
    """What two fingers of one device share: drain and source may swap."""
    if "g" in terminals:
        return terminals["g"], frozenset((terminals["d"], terminals["s"]))
    if "r0" in terminals:
        return frozenset((terminals["r0"], terminals["r1"]))
    return terminals["top"], terminals["bottom"]


def connectivity(layout, cell):
    """A LayoutToNetlist of the cell's conductors, named by its labels, and its diffusion and poly layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        return index

    # a resistor body is not a conductor, so its two heads stay apart
    drawn_poly = l2n.make_layer(layer("poly"), "drawn_poly")
    bodies = l2n.make_layer(layer("poly.res"), "bodies")
    poly = drawn_poly - bodies
    l2n.register(poly, "poly")
    diff = l2n.make_layer(layer("diff"), "diff")
    tap = l2n.make_layer(layer("tap"), "tap")
    licon = l2n.make_layer(layer("licon"), "licon")
    capm = l2n.make_layer(layer("capm"), "capm")
    strips = diff - poly
    l2n.register(strips, "strips")
    conductors = [l2n.make_layer(layer(name), name) for name in STACK]
    by_name = dict(zip(STACK, conductors))

    # a via3 on a capm joins the top plate to met4, not the met3 plate below it
    plate_contacts = by_name["via3"] & capm
    l2n.register(plate_contacts, "plate_contacts")
    plain_via3 = by_name["via3"] - capm
    l2n.register(plain_via3, "plain_via3")
    for item in [poly, strips, tap, licon, capm, plate_contacts, plain_via3] + conductors:
        l2n.connect(item)
    for item in (poly, strips, tap):
        l2n.connect(item, licon)
    l2n.connect(licon, conductors[0])
    for lower, upper in zip(STACK, STACK[1:]):
        if "via3" not in (lower, upper):
            l2n.connect(by_name[lower], by_name[upper])
    l2n.connect(by_name["met3"], plain_via3)
    l2n.connect(plain_via3, by_name["met4"])
    l2n.connect(capm, plate_contacts)
    l2n.connect(plate_contacts, by_name["met4"])
    for name in LABELS:
        text = l2n.make_text_layer(layer(name), name.replace(".", "_"))
        l2n.connect(by_name[name.split(".")[0]], text)
    l2n.extract_netlist()
    return l2n, {"poly": poly, "strips": strips, "capm": capm, "met3": by_name["met3"], "bodies": bodies}


def net_name(l2n, region, x, y):
    net = l2n.probe_net(region, db.DPoint(x, y))
    return net.expanded_name() if net is not None else ""


def flat_block(layout, cell):
    """A flat copy of a block whose nets carry its own labels only; a cell without children as it is.

    The labels inside a block's cells name the cells' ports (D1 of the pair
    is N1 of the op-amp), so they are taken out before the block is traced.
    """
    if not cell.child_cells():
        return layout, cell
    copy = layout.dup()
    top = copy.cell(cell.name)
    labels = [copy.find_layer(*LAYERS[name]) for name in LABELS]
    for child in copy.each_cell():
        if child.cell_index() != top.cell_index():
            for index in labels:
                if index is not None:
                    child.shapes(index).clear()
    top.flatten(True)
    return copy, top


def trace_units(layout, cell, schematic):
    """Every gate, capm or resistor body with a device property, with the device that its traced nets belong to.

    A resistor body runs along y, so its heads are probed above and below it.
    """
    layout, cell = flat_block(layout, cell)
    units = unit_shapes(layout, cell)
    others = sorted({unit.layer for unit in units if unit.layer not in ("poly", "capm")})
    if others:
        raise CheckError(f"units on {', '.join(others)} cannot be traced yet")
    if not units:
        raise CheckError("no gate, capm or resistor body carries a device property")
    l2n, regions = connectivity(layout, cell)
    traced = []
    for unit in units:
        box = unit.box
        cx = (box.left + box.right) / 2 * DBU
        cy = (box.bottom + box.top) / 2 * DBU
        body = unit.layer == "poly" and not regions["bodies"].interacting(db.Region(box)).is_empty()
        if body:
            nets = {
                "low": net_name(l2n, regions["poly"], cx, box.bottom * DBU - PROBE),
                "high": net_name(l2n, regions["poly"], cx, box.top * DBU + PROBE),
            }
            key = frozenset((nets["low"], nets["high"]))
            dummy = nets["low"] if nets["low"] == nets["high"] else None
        elif unit.layer == "poly":
            nets = {
                "gate": net_name(l2n, regions["poly"], cx, cy),
                "left": net_name(l2n, regions["strips"], box.left * DBU - PROBE, cy),
                "right": net_name(l2n, regions["strips"], box.right * DBU + PROBE, cy),
            }
            key = nets["gate"], frozenset((nets["left"], nets["right"]))
            dummy = nets["gate"]
        else:
            nets = {
                "top": net_name(l2n, regions["capm"], cx, cy),
                "bottom": net_name(l2n, regions["met3"], cx, cy),
            }
            key = nets["top"], nets["bottom"]
            dummy = nets["top"] if nets["top"] == nets["bottom"] else None
        matches = [name for name, terms in schematic.devices.items() if key == same(terms)]
        if not matches and "low" in nets:
            # a segment inside a series leg reaches an end of its device or an unlabelled inner net
            matches = [name for name, ends in schematic.series.items()
                       if "" not in key and all(net in ends or net.startswith("$") for net in key)]
        device = matches[0] if matches else DUMMY_NAME if dummy in schematic.dummy_nets else ""
        traced.append(TracedUnit(unit.name, unit.group, device, nets, unit.area, unit.centre, box))
    return traced
