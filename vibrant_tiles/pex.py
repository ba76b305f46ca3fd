import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import linalg

from .tech import MODELS

MOS = {MODELS["nfet_01v8"], MODELS["pfet_01v8"]}
SUPPLIES = ("VDD", "VSS")
GENERATOR = "python -m vibrant_tiles.pex"

# The resistors dropped from one net may lower its conductance, seen from any
# pattern of node voltages, by at most this share. The bound is loose: on the
# extracted op-amp at tt_27, fs_m40 and ss_125 with res and cap low, 10% moved
# the phase margin by at most 0.002 degree, the GBW by 0.04%, the settling by
# 0.01 ns and the offset by 2 uV, and left 5,057 of Magic's 18,194 resistors
# (8,116 at 1%).
RATIO = 0.1

# a net of more nodes keeps its weak resistors, because the dense eigenproblem
# that bounds their drop grows with the cube of its size
DENSE_NODES = 4000

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


class PexError(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise PexError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def on_supply(node, supplies):
    """Whether an extracted node lies on a supply net; Magic names a net's other pieces NET__..."""
    return node.split("__", 1)[0] in supplies


@dataclass
class Extraction:
    """One subcircuit of an extracted netlist, its lines kept in order."""
    source: Path
    lines: list
    name: str = ""
    ports: tuple = ()
    devices: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)

    def terminals(self):
        """Every node that a device, a capacitor or a port holds, each with the number of device terminals on it."""
        count = defaultdict(int)
        for nodes, _ in self.devices.values():
            for node in nodes:
                count[node] += 1
        for first, second, _ in self.capacitors.values():
            count.setdefault(first, 0)
            count.setdefault(second, 0)
        for port in self.ports:
            count.setdefault(port, 0)
        return count


def read(source):
    source = Path(source)
    if not source.is_file():
        raise PexError(f"{source}: no extracted netlist")
    lines = []
    for line in source.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    netlist = Extraction(source, lines)
    ends = 0
    for index, line in enumerate(lines):
        words = line.split()
        where = f"{source}:{index + 1}"
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            if netlist.name:
                raise PexError(f"{where}: a second .subckt")
            if len(words) < 2:
                raise PexError(f"{where}: a .subckt without a name")
            netlist.name, netlist.ports = words[1], tuple(words[2:])
        elif words[0].lower() == ".ends":
            ends += 1
        elif not netlist.name or ends:
            raise PexError(f"{where}: {words[0]} outside the subcircuit")
        elif kind == "X":
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3:
                raise PexError(f"{where}: a device without nodes and model")
            netlist.devices[index] = (tuple(positional[1:-1]), positional[-1])
        elif kind in "RC":
            if len(words) != 4:
                raise PexError(f"{where}: {len(words)} fields on {words[0]}, not name, two nodes and a value")
            amount = value(words[3], where)
            if amount <= 0:
                raise PexError(f"{where}: {words[0]} of {words[3]}")
            (netlist.resistors if kind == "R" else netlist.capacitors)[index] = (words[1], words[2], amount)
        else:
            raise PexError(f"{where}: unparsed line {line.strip()!r}")
    if not netlist.name:
        raise PexError(f"{source}: no .subckt")
    if ends != 1:
        raise PexError(f"{source}: {ends} .ends lines, not one")
    return netlist


def drop_idle(netlist, supplies=SUPPLIES):
    """Remove the transistors whose every terminal lies on one supply net.

    Such a dummy has no voltage across it and carries no current, so the
    simulation loses nothing, and the benches parse about half the devices.
    A transistor between two supplies may leak, and stays. Returns the counts
    of dropped and of all transistors.
    """
    dropped = devices = 0
    for index, (nodes, model) in list(netlist.devices.items()):
        if model not in MOS:
            continue
        if len(nodes) != 4:
            raise PexError(f"{netlist.source}:{index + 1}: {len(nodes)} terminals on a {model}")
        devices += 1
        if any(all(on_supply(node, (supply,)) for node in nodes) for supply in supplies):
            del netlist.devices[index]
            dropped += 1
    if devices == dropped:
        raise PexError(f"{netlist.source}: no transistor off the supplies is left")
    return dropped, devices


class Forest:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return False
        self.parent[max(first, second)] = min(first, second)
        return True


def floating(netlist):
    """The device terminals whose net reaches no other device terminal and no port."""
    forest = Forest()
    for first, second, _ in netlist.resistors.values():
        forest.join(first, second)
    held = netlist.terminals()
    count, ports = defaultdict(int), set()
    for node, terminals in held.items():
        count[forest.find(node)] += terminals
    for port in netlist.ports:
        ports.add(forest.find(port))
    return sorted(node for node, terminals in held.items()
                  if terminals and count[forest.find(node)] < 2 and forest.find(node) not in ports)


def conductances(resistors):
    """Conductance between each pair of distinct nodes, parallel resistors merged; a resistor on one node carries nothing."""
    graph = defaultdict(dict)
    for first, second, ohms in resistors:
        if first == second:
            continue
        siemens = 1.0 / ohms
        graph[first][second] = graph[first].get(second, 0.0) + siemens
        graph[second][first] = graph[second].get(first, 0.0) + siemens
    return graph


def edges(graph):
    return sorted((first, second, siemens) for first in graph for second, siemens in graph[first].items() if first < second)


def components(graph):
    forest = Forest()
    for first, second, _ in edges(graph):
        forest.join(first, second)
    groups = defaultdict(list)
    for node in sorted(graph):
        groups[forest.find(node)].append(node)
    return list(groups.values())


def laplacian(size, index, links):
    matrix = numpy.zeros((size, size))
    if links:
        first = numpy.array([index[a] for a, _, _ in links])
        second = numpy.array([index[b] for _, b, _ in links])
        siemens = numpy.array([g for _, _, g in links])
        numpy.add.at(matrix, (first, first), siemens)
        numpy.add.at(matrix, (second, second), siemens)
        numpy.add.at(matrix, (first, second), -siemens)
        numpy.add.at(matrix, (second, first), -siemens)
    return matrix


def spectral_share(size, index, links, grounded):
    """The largest share of the net's conductance that the links carry, over every pattern of node voltages."""
    if not links:
        return 0.0
    part = laplacian(size, index, links)[1:, 1:]
    return float(linalg.eigh(part, grounded, eigvals_only=True, subset_by_index=[size - 2, size - 2])[0])


def weak(graph, nodes, ratio):
    """The resistors of one connected net that can go together while its conductance keeps within the ratio.

    Each resistor off the spanning tree of greatest conductance is a
    candidate, taken in order of its leverage (its conductance times the
    effective resistance between its ends, the share of a current between
    them that it carries). The longest run of candidates whose joint share,
    the largest generalized eigenvalue of their Laplacian against the net's,
    stays within the ratio is dropped, so every resistance and every
    conductance seen between the net's nodes rises or falls by at most that
    ratio, and the tree keeps the net joined.
    """
    index = {node: number for number, node in enumerate(nodes)}
    links = [link for link in edges(graph) if link[0] in index]
    forest, tree = Forest(), set()
    for first, second, siemens in sorted(links, key=lambda link: (-link[2], link[0], link[1])):
        if forest.join(first, second):
            tree.add((first, second))
    others = [link for link in links if (link[0], link[1]) not in tree]
    if not others or len(nodes) > DENSE_NODES:
        return [], 0.0
    grounded = laplacian(len(nodes), index, links)[1:, 1:]
    inverse = numpy.zeros((len(nodes), len(nodes)))
    inverse[1:, 1:] = linalg.cho_solve(linalg.cho_factor(grounded), numpy.eye(len(nodes) - 1))
    first = numpy.array([index[a] for a, _, _ in others])
    second = numpy.array([index[b] for _, b, _ in others])
    siemens = numpy.array([g for _, _, g in others])
    leverage = siemens * (inverse[first, first] + inverse[second, second] - 2 * inverse[first, second])
    order = sorted(range(len(others)), key=lambda number: (leverage[number], others[number][0], others[number][1]))
    ranked = [others[number] for number in order]
    low, high = 0, len(ranked)
    while low < high:
        middle = (low + high + 1) // 2
        if spectral_share(len(nodes), index, ranked[:middle], grounded) <= ratio:
            low = middle
        else:
            high = middle - 1
    return ranked[:low], spectral_share(len(nodes), index, ranked[:low], grounded)


def eliminate(graph, held):
    """Remove the nodes that hold nothing, where that does not add resistors, by the exact star-to-mesh step.

    A node of one resistor carries no current and goes with it; a node of
    two is a series merge; a node of more goes where the mesh between its
    neighbours, merged with the resistors already between them, has no more
    resistors than the star. Returns the number of nodes removed.
    """
    removed = 0
    changed = True
    while changed:
        changed = False
        for node in sorted((node for node in graph if node not in held), key=lambda node: (len(graph[node]), node)):
            if node not in graph:
                continue
            neighbours = sorted(graph[node].items())
            added = sum(1 for number, (first, _) in enumerate(neighbours)
                        for second, _ in neighbours[number + 1:] if second not in graph[first])
            if added > len(neighbours):
                continue
            total = sum(siemens for _, siemens in neighbours)
            for first, _ in neighbours:
                del graph[first][node]
            for number, (first, one) in enumerate(neighbours):
                for second, other in neighbours[number + 1:]:
                    siemens = one * other / total
                    graph[first][second] = graph[first].get(second, 0.0) + siemens
                    graph[second][first] = graph[second].get(first, 0.0) + siemens
            del graph[node]
            removed += 1
            changed = True
    for node in [node for node in graph if not graph[node]]:
        del graph[node]
    return removed


@dataclass
class Reduction:
    resistors: list
    dropped: int = 0
    eliminated: int = 0
    share: float = 0.0
    kept_dense: list = field(default_factory=list)


def reduce_network(resistors, held, ratio=RATIO):
    """A smaller resistor network that every node in held sees as the given one, within the ratio.

    Resistors that stand beside a path of much lower resistance are dropped
    first (see weak), then nodes that hold no capacitance, no device terminal
    and no port are eliminated exactly. Returns the network as (node, node,
    ohms) in a fixed order.
    """
    graph = conductances(resistors)
    groups = components(graph)
    result = Reduction([])
    for nodes in groups:
        if len(nodes) > DENSE_NODES:
            result.kept_dense.append(nodes[0])
            continue
        links, share = weak(graph, nodes, ratio)
        result.share = max(result.share, share)
        for first, second, _ in links:
            del graph[first][second], graph[second][first]
        result.dropped += len(links)
    result.eliminated = eliminate(graph, set(held))

    # each net's held nodes must still be joined as they were
    forest = Forest()
    for first, second, _ in edges(graph):
        forest.join(first, second)
    for nodes in groups:
        kept = [node for node in nodes if node in held]
        if len(kept) > 1 and len({forest.find(node) for node in kept}) > 1:
            raise PexError(f"the reduction split the net of {nodes[0]}")
    result.resistors = [(first, second, 1.0 / siemens) for first, second, siemens in edges(graph)]
    return result


def nodes_of(resistors):
    return len({node for first, second, _ in resistors for node in (first, second)})


def short_out(resistors, below):
    """Each node's stand-in once the resistors under below ohms are shorted, and the resistors that are left.

    A group of nodes so joined is named after its net where one of them is,
    and after its first node otherwise; parallel resistors that the merge
    makes are joined into one.
    """
    forest = Forest()
    nodes = set()
    for first, second, ohms in resistors:
        nodes |= {first, second}
        if ohms < below:
            forest.join(first, second)
    groups = defaultdict(list)
    for node in sorted(nodes):
        groups[forest.find(node)].append(node)
    rename = {}
    for members in groups.values():
        named = [node for node in members if "__" not in node]
        if len(named) > 1:
            raise PexError(f"shorting resistors under {below} ohm joins the nets {' and '.join(named)}")
        for node in members:
            rename[node] = named[0] if named else members[0]
    joined = defaultdict(float)
    for first, second, ohms in resistors:
        first, second = sorted((rename[first], rename[second]))
        if ohms >= below and first != second:
            joined[first, second] += 1.0 / ohms
    return rename, [(first, second, 1.0 / siemens) for (first, second), siemens in sorted(joined.items())]


def reduce_extraction(source, target, ratio=RATIO, supplies=SUPPLIES, short=0.0):
    """Magic's extracted netlist without its idle dummies, its resistor network reduced, every capacitance kept.

    Where short is given, resistors under that many ohms are shorted and their
    nodes merged, with every capacitance moved onto the merged node. Returns
    the lines to print about it.
    """
    netlist = read(source)
    dropped, devices = drop_idle(netlist, supplies)
    loose = floating(netlist)
    if loose:
        raise PexError(f"{netlist.source}: device terminals on no wire to another terminal or a port: {', '.join(loose[:5])}")
    before = list(netlist.resistors.values())

    # a node named after its net is where a bench probes it, as in the schematic
    held = set(netlist.terminals())
    held |= {node for first, second, _ in before for node in (first, second) if "__" not in node}
    reduction = reduce_network(before, held, ratio)
    rename = {}
    if short > 0:
        rename, reduction.resistors = short_out(reduction.resistors, short)

    # the reduced resistors stand where Magic's first one stood
    kept = [f"* {Path(source).name} without its idle dummies and with its resistor network reduced, generated by {GENERATOR}"]
    first = min(netlist.resistors, default=None)
    for index, line in enumerate(netlist.lines):
        if index in netlist.resistors:
            if index == first:
                kept += [f"Rr{number} {a} {b} {ohms:.6g}" for number, (a, b, ohms) in enumerate(reduction.resistors)]
            continue
        words = line.split()
        if words and words[0][:1].upper() == "X" and index not in netlist.devices:
            continue
        if rename and index in netlist.capacitors:
            first, second, _ = netlist.capacitors[index]
            first, second = rename.get(first, first), rename.get(second, second)
            if first == second:
                continue
            line = " ".join([words[0], first, second, words[3]])
        elif rename and index in netlist.devices:
            count = len(netlist.devices[index][0])
            line = " ".join([words[0]] + [rename.get(node, node) for node in words[1:count + 1]] + words[count + 1:])
        kept.append(line)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(kept) + "\n")

    report = [f"pex: {dropped} of {devices} transistors dropped, every terminal on one supply",
              f"pex: {len(before)} resistors on {nodes_of(before)} nodes reduced to {len(reduction.resistors)} on "
              f"{nodes_of(reduction.resistors)}, {len(netlist.capacitors)} capacitors kept, into {target}",
              f"pex: {reduction.dropped} weak resistors dropped (every net within {reduction.share:.2%} of its "
              f"conductance, limit {ratio:.0%}), {reduction.eliminated} nodes eliminated exactly"]
    if short > 0:
        report.append(f"pex: resistors under {short:g} ohm shorted, {len(set(rename.values()))} nodes left")
    if reduction.kept_dense:
        report.append(f"pex: note: {len(reduction.kept_dense)} nets above {DENSE_NODES} nodes keep their weak resistors "
                      f"({', '.join(reduction.kept_dense[:3])})")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="An extracted netlist without its idle dummies, its wiring reduced.")
    parser.add_argument("source", help="the netlist that signoff extract wrote")
    parser.add_argument("target")
    parser.add_argument("--ratio", type=float, default=RATIO, help="largest share of a net's conductance that may be dropped")
    parser.add_argument("--short", type=float, default=0.0,
                        help="short the resistors under this many ohms, merging their nodes (default 0, none)")
    arguments = parser.parse_args(argv)
    try:
        report = reduce_extraction(arguments.source, arguments.target, arguments.ratio, short=arguments.short)
    except PexError as error:
        print(f"pex: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
