import argparse
import importlib
import math
import sys
from pathlib import Path

# wiring still to come between the cells, as metres of route per net at a
# figure per um: a 0.14 um met2 track is 0.08 fF/um to substrate by the kit's
# Magic rules (17.5 aF/um2 and 37.76 aF/um a side), doubled for its neighbours
ROUTE_F_PER_UM = 0.16e-15
ROUTE_UM = {"N1": 150, "N2": 150, "NZ": 100, "OUT": 200}
# the nwell's own net in an extracted cell, which is the substrate of the block
SUBSTRATE_NETS = ("untied_substrate",)


class ParasiticError(ValueError):
    pass


def read_capacitors(path):
    """Every capacitor of an extracted cell as (first net, second net, farads), with the cell's ports."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"{path}: no extracted netlist")
    ports = None
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise ParasiticError(f"{path}:{number}: a second .subckt")
            ports = words[2:]
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise ParasiticError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                value = float(words[3])
            except ValueError:
                raise ParasiticError(f"{path}:{number}: {words[3]!r} is not a capacitance") from None
            if not math.isfinite(value) or value < 0:
                raise ParasiticError(f"{path}:{number}: {words[3]!r} is not a capacitance")
            found.append((words[1], words[2], value))
    if ports is None:
        raise ParasiticError(f"{path}: no .subckt")
    if not found:
        raise ParasiticError(f"{path}: no wiring capacitance")
    return ports, found


def lumped(block, extracted, substrate="VSS"):
    """Wiring capacitance of every cell of the block, summed between the block's nets."""
    totals = {}
    for primitive in block.primitives:
        path = Path(extracted) / f"{primitive.name}.spice"
        ports, capacitors = read_capacitors(path)
        joined = {}
        for port in ports:
            key = f"{primitive.name}.{port}"
            if key not in block.nets:
                raise ParasiticError(f"{path}: port {port} is joined to no net of {block.name}")
            joined[port] = block.nets[key]
        for net in SUBSTRATE_NETS:
            joined.setdefault(net, substrate)
        for first, second, value in capacitors:
            inner = [net for net in (first, second) if net not in joined]
            if inner:
                raise ParasiticError(f"{path}: net {inner[0]} is no port of {primitive.name}")
            pair = tuple(sorted((joined[first], joined[second])))
            if pair[0] != pair[1]:
                totals[pair] = totals.get(pair, 0.0) + value
    for net, length in ROUTE_UM.items():
        if net not in set(block.nets.values()):
            raise ParasiticError(f"block {block.name} has no net {net} for its route allowance")
        pair = tuple(sorted((net, substrate)))
        totals[pair] = totals.get(pair, 0.0) + length * ROUTE_F_PER_UM
    return dict(sorted(totals.items()))


def block_capacitors(path, nets, substrate="VSS"):
    """Wiring capacitance between the nets of a block's own extraction, its pieces (N2__label8xt20) joined by name."""
    ports, capacitors = read_capacitors(path)
    known = {net.lower(): net for net in nets}
    totals = {}
    for first, second, value in capacitors:
        pair = []
        for piece in (first, second):
            name = piece.split("__", 1)[0].lower()
            if name in SUBSTRATE_NETS:
                name = substrate.lower()
            if name not in known:
                raise ParasiticError(f"{path}: capacitor on {piece}, which is a piece of no net of the block")
            pair.append(known[name])
        pair = tuple(sorted(pair))
        if pair[0] != pair[1]:
            totals[pair] = totals.get(pair, 0.0) + value
    return dict(sorted(totals.items()))


def net_totals(capacitors):
    totals = {}
    for (first, second), value in capacitors.items():
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def write_variant(block, netlist, extracted, out, substrate="VSS"):
    """The block's netlist with the lumped wiring added inside its own subcircuit."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ParasiticError(f"{netlist}: no netlist")
    capacitors = lumped(block, extracted, substrate)
    lines = netlist.read_text().splitlines()
    end = f".ends {block.name}"
    if lines.count(end) != 1:
        raise ParasiticError(f"{netlist}: no single '{end}'")
    added = [f"Cwire{index} {first} {second} {value:.6g}"
             for index, ((first, second), value) in enumerate(capacitors.items())]
    position = lines.index(end)
    text = [f"* {block.name} with the wiring of its extracted cells and an allowance for the routes between them,",
            f"* generated by vibrant_tiles.parasitics from {netlist.name} and the cells' extracted netlists"]
    text += lines[:position] + added + lines[position:]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return capacitors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.parasitics",
                                     description="A block's netlist with its cells' extracted wiring lumped on its nets.")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the cells' extracted netlists")
    parser.add_argument("block", help="MODULE:NAME of the block, for example cells.opamp:OPAMP")
    parser.add_argument("netlist", help="the block's netlist")
    parser.add_argument("out", help="the variant to write")
    arguments = parser.parse_args(argv)
    module, _, name = arguments.block.partition(":")
    try:
        block = getattr(importlib.import_module(module), name)
        capacitors = write_variant(block, arguments.netlist, arguments.extracted, arguments.out)
    except (ParasiticError, ImportError, AttributeError) as error:
        print(f"parasitics: FAIL: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(net_totals(capacitors).items()):
        print(f"{net}: {value * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
