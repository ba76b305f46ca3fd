import re
from dataclasses import dataclass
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

INSTANCE = re.compile(r"^X(?P<device>\S+?)_(?P<finger>\d+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)"
                      r"\s+(?P<model>\S+)(?:\s+\w+=\S+)*\s*$")


@dataclass
class Terminals:
    d: str
    g: str
    s: str


@dataclass
class Schematic:
    name: str
    ports: list
    devices: dict       # device name -> Terminals
    dummy_gates: set


@dataclass
class TracedUnit:
    label: str          # device name from the shape's property
    group: str
    device: str         # device name from the traced nets, DUMMY_NAME, or "" when none matches
    gate: str
    strips: tuple
    area: int
    centre: tuple
    box: db.Box


def read_schematic(path):
    """Device terminals from a netlister subcircuit; any line it cannot parse fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no netlist")
    name = None
    ports = []
    devices = {}
    dummy_gates = set()
    ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        lower = text.lower()
        if lower.startswith(".subckt"):
            if name is not None:
                raise CheckError(f"{path}:{number}: a second .subckt")
            words = text.split()
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            name, ports = words[1], words[2:]
            continue
        if lower.startswith(".ends"):
            ended = True
            continue
        match = INSTANCE.match(text)
        if name is None or ended or not match:
            raise CheckError(f"{path}:{number}: cannot read '{text}'")
        terminals = Terminals(match["d"], match["g"], match["s"])
        device = match["device"]
        if device == "DUM":
            dummy_gates.add(terminals.g)
            continue
        known = devices.setdefault(device, terminals)
        if {known.d, known.s} != {terminals.d, terminals.s} or known.g != terminals.g:
            raise CheckError(f"{path}:{number}: fingers of {device} have different nets")
    if name is None or not ended:
        raise CheckError(f"{path}: no complete .subckt")
    if not devices:
        raise CheckError(f"{path}: no devices")
    return Schematic(name, ports, devices, dummy_gates)


def connectivity(layout, cell):
    """A LayoutToNetlist of the cell's conductors, named by its labels, and its diffusion and poly layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        return index

    poly = l2n.make_layer(layer("poly"), "poly")
    diff = l2n.make_layer(layer("diff"), "diff")
    tap = l2n.make_layer(layer("tap"), "tap")
    licon = l2n.make_layer(layer("licon"), "licon")
    strips = diff - poly
    l2n.register(strips, "strips")
    conductors = [l2n.make_layer(layer(name), name) for name in STACK]
    for item in [poly, strips, tap, licon] + conductors:
        l2n.connect(item)
    for item in (poly, strips, tap):
        l2n.connect(item, licon)
    l2n.connect(licon, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    by_name = dict(zip(STACK, conductors))
    for name in LABELS:
        text = l2n.make_text_layer(layer(name), name.replace(".", "_"))
        l2n.connect(by_name[name.split(".")[0]], text)
    l2n.extract_netlist()
    return l2n, poly, strips


def net_name(l2n, region, x, y):
    net = l2n.probe_net(region, db.DPoint(x, y))
    return net.expanded_name() if net is not None else ""


def trace_units(layout, cell, schematic):
    """Every gate shape with a device property, with the device that its traced nets belong to.

    MIM and resistor units are not traced yet, so a cell holding them cannot be judged.
    """
    units = unit_shapes(layout, cell)
    others = sorted({unit.layer for unit in units if unit.layer != "poly"})
    if others:
        raise CheckError(f"units on {', '.join(others)} cannot be traced yet")
    if not units:
        raise CheckError("no gate shape carries a device property")
    l2n, poly, strips = connectivity(layout, cell)
    traced = []
    for unit in units:
        box = unit.box
        cy = (box.bottom + box.top) / 2 * DBU
        gate = net_name(l2n, poly, (box.left + box.right) / 2 * DBU, cy)
        left = net_name(l2n, strips, box.left * DBU - PROBE, cy)
        right = net_name(l2n, strips, box.right * DBU + PROBE, cy)
        device = ""
        if gate in schematic.dummy_gates and gate not in {terms.g for terms in schematic.devices.values()}:
            device = DUMMY_NAME
        for name, terms in schematic.devices.items():
            if gate == terms.g and {left, right} == {terms.d, terms.s}:
                device = name
        traced.append(TracedUnit(unit.name, unit.group, device, gate, (left, right), unit.area, unit.centre, box))
    return traced
