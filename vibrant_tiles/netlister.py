from dataclasses import dataclass

from .tech import MODELS


@dataclass
class Instance:
    name: str
    device: str
    nets: tuple
    params: dict


def format_value(value):
    text = f"{value:.6g}"
    return text


def subcircuit(cell, ports, instances):
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for instance in instances:
        params = " ".join(f"{key}={format_value(value)}" for key, value in instance.params.items())
        lines.append(f"X{instance.name} {' '.join(instance.nets)} {MODELS[instance.device]} {params}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write(path, cell, ports, instances):
    used = {net for instance in instances for net in instance.nets}
    unused = [port for port in ports if port not in used]
    if unused:
        raise ValueError(f"netlist {cell}: ports {', '.join(unused)} reach no device")
    with open(path, "w") as handle:
        handle.write(f"* {cell}, written by vibrant_tiles.netlister\n")
        handle.write(subcircuit(cell, ports, instances))
