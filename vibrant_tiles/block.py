from pathlib import Path

from . import build, mim, resistor
from .primitive import DefinitionError

WRITERS = {
    "nfet_01v8": build.write_netlist,
    "pfet_01v8": build.write_netlist,
    "cap_mim_m3_1": mim.write_netlist,
    "res_high_po_0p35": resistor.write_netlist,
}


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise DefinitionError(f"netlist {path}", "subckt", f"no .subckt {name}")


def write_netlist(block, build_dir="build"):
    """The block's subcircuit, after the subcircuits of its primitives, in build/netlist/BLOCK.spice.

    Every port of every primitive must be joined to a net of the block.
    """
    folder = Path(build_dir) / "netlist"
    texts = []
    lines = [f".subckt {block.name} {' '.join(block.ports)}"]
    used = set()
    for primitive in block.primitives:
        WRITERS[primitive.device](primitive, build_dir)
        path = folder / f"{primitive.name}.spice"
        texts.append(path.read_text())
        nets = []
        for port in subckt_ports(path, primitive.name):
            key = f"{primitive.name}.{port}"
            if key not in block.nets:
                raise DefinitionError(f"block {block.name}", "nets", f"{key} is joined to no net")
            nets.append(block.nets[key])
            used.add(key)
        lines.append(f"X{primitive.name} {' '.join(nets)} {primitive.name}")
    extra = sorted(set(block.nets) - used)
    if extra:
        raise DefinitionError(f"block {block.name}", "nets", f"{', '.join(extra)} name no port")
    missing = sorted(set(block.ports) - set(block.nets.values()))
    if missing:
        raise DefinitionError(f"block {block.name}", "ports", f"{', '.join(missing)} reach no primitive")
    lines.append(f".ends {block.name}")
    text = f"* {block.name}, written by vibrant_tiles.block\n" + "".join(texts) + "\n".join(lines) + "\n"
    (folder / f"{block.name}.spice").write_text(text)
    return folder / f"{block.name}.spice"
