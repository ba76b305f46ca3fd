import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .ngspice import SimulationError, library_cards, read_values, simulate
from .operating import Corner, OperatingError, corners
from .tech import MODELS, kit

FREQUENCY = 1e6
TOP_BIAS = 0.9
# the op-amp's whole load; the array alone must stay below it
LOAD_LIMIT = 2e-12
# a hand figure and the measurement agree within this
AGREEMENT = 0.10
NOMINAL = Corner("tt_27", "tt", 27)

# hand figures: the kit's nominal MIM capacitance per um2 and its width bias,
# and the nominal area (aF/um2) and fringe (aF/um) capacitance to substrate of
# each metal in the kit's Magic extraction rules
MIM_PER_UM2 = 2e-15
MIM_BIAS_UM = 0.15
METAL_TO_SUBSTRATE = {"met1": (25.78, 40.57), "met2": (17.5, 37.76), "met3": (12.37, 40.99)}


class CapacitanceError(RuntimeError):
    pass


def ports_of(netlist, cell):
    """Ports of the cell's subcircuit in the netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CapacitanceError(f"{path}: no netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CapacitanceError(f"{path}: no .subckt {cell}")


def deck(netlist, cell, ports, driven, held, process, temp):
    """An AC run at one frequency: the driven ports together from 1 V, the held port at a DC level, the rest at 0 V."""
    nodes = []
    for port in ports:
        if port in driven:
            nodes.append("drive")
        elif port == held:
            nodes.append("held")
        else:
            nodes.append("0")
    return "\n".join([
        f"* {cell} capacitance at its driven node",
        *library_cards(kit().model_lib, process),
        f".include {Path(netlist).resolve()}",
        f"XDUT {' '.join(nodes)} {cell}",
        "VDRIVE drive 0 DC 0 AC 1",
        f"VHELD held 0 DC {TOP_BIAS}",
        f".temp {temp}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let current = -i(vdrive)",
        "let real_part = real(current)",
        "let imaginary_part = imag(current)",
        "print real_part imaginary_part",
        ".endc",
        ".end",
    ]) + "\n"


def measure(netlist, cell, driven, held, ground="VSS", process="tt", temp=27, folder="build/capacitance"):
    """Capacitance in F seen by the driven ports, tied together, with the held port at a DC level."""
    ports = ports_of(netlist, cell)
    missing = sorted((set(driven) | {held, ground}) - set(ports))
    if missing:
        raise CapacitanceError(f"{cell} has no port {', '.join(missing)}")
    text = deck(netlist, cell, ports, set(driven), held, process, temp)
    try:
        output = simulate(text, Path(folder) / f"{cell}_{process}_{temp}")
        values = read_values(output, ["real_part", "imaginary_part"])
    except SimulationError as error:
        raise CapacitanceError(str(error)) from None
    capacitance = values["imaginary_part"] / (2 * math.pi * FREQUENCY)
    if not capacitance > 0:
        raise CapacitanceError(f"{cell}: the driven node shows {capacitance:.4g} F, not a capacitance")
    return capacitance


def mim_figure(netlist, cell, driven):
    """Hand figure of the MIM units whose bottom plate is a driven net, from their drawn W and L.

    Every line of the subcircuit must be a unit of the kit's MIM model with W and L alone, driven or not,
    so a line that cannot be read fails instead of dropping out of the figure.
    """
    path = Path(netlist)
    if not path.is_file():
        raise CapacitanceError(f"{path}: no netlist")
    model = MODELS["cap_mim_m3_1"]
    total = 0.0
    units = 0
    inside = seen = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".subckt" and words[1:2] == [cell]:
                if seen:
                    raise CapacitanceError(f"{path}:{number}: a second .subckt {cell}")
                inside = seen = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not words or keyword.startswith("*"):
            continue
        if not keyword.startswith("x") or len(words) < 4 or words[3] != model:
            raise CapacitanceError(f"{path}:{number}: {cell} holds a line that is not a {model} unit: {line.strip()}")

        sizes = {}
        for word in words[4:]:
            key, equals, value = word.partition("=")
            key = key.lower()
            if not equals or key not in ("w", "l") or key in sizes:
                raise CapacitanceError(f"{path}:{number}: {words[0]} has a parameter other than one W and one L")
            sizes[key] = value
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise CapacitanceError(f"{path}:{number}: {words[0]} has no readable W and L") from None
        if not (0 < width < math.inf and 0 < length < math.inf):
            raise CapacitanceError(f"{path}:{number}: {words[0]} has no readable W and L")
        if words[2] in driven:
            total += MIM_PER_UM2 * (width + MIM_BIAS_UM) * (length + MIM_BIAS_UM)
            units += 1

    if not seen:
        raise CapacitanceError(f"{path}: no .subckt {cell}")
    if inside:
        raise CapacitanceError(f"{path}: .subckt {cell} has no .ends")
    if not units:
        raise CapacitanceError(f"{path}: no MIM unit of {cell} on {', '.join(sorted(driven))}")
    return total, units


def wiring_figure(gds, driven):
    """Hand figure of the driven nets' metal to substrate, by area and perimeter, in F."""
    from .checks.common import CheckError, load
    from .checks.trace import connectivity

    try:
        layout, top = load(gds)
        l2n, _ = connectivity(layout, top)
    except CheckError as error:
        raise CapacitanceError(str(error)) from None
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = set()
    total = 0.0
    for net in circuit.each_net():
        if net.expanded_name() not in driven:
            continue
        found.add(net.expanded_name())
        for layer, (area_cap, fringe_cap) in METAL_TO_SUBSTRATE.items():
            shapes = l2n.shapes_of_net(net, l2n.layer_by_name(layer), True).merged()
            area = shapes.area() * layout.dbu ** 2
            perimeter = shapes.perimeter() * layout.dbu
            total += (area * area_cap + perimeter * fringe_cap) * 1e-18
    missing = sorted(set(driven) - found)
    if missing:
        raise CapacitanceError(f"{gds}: no net {', '.join(missing)} in the layout")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.capacitance",
                                     description="Capacitance of a cell's bottom plates, tied together, "
                                                 "with its top plate held.")
    parser.add_argument("--cell", default="cdac6")
    parser.add_argument("--held", default="TOP")
    parser.add_argument("--limits", help="a limits file whose every corner is measured, in place of tt at 27 C")
    parser.add_argument("--schematic", help="the cell's schematic, for the hand figure of its units (needs --gds)")
    parser.add_argument("--gds", help="the cell's layout, for the hand figure of its wiring (needs --schematic)")
    parser.add_argument("--out", default="build/capacitance", help="folder for the ngspice runs")
    parser.add_argument("netlist")
    arguments = parser.parse_args(argv)
    try:
        if bool(arguments.schematic) != bool(arguments.gds):
            raise CapacitanceError("the hand figure needs both --schematic and --gds")
        ports = ports_of(arguments.netlist, arguments.cell)
        driven = [port for port in ports if port not in (arguments.held, "VSS")]
        corner_list = [NOMINAL]
        if arguments.limits:
            corner_list = corners(arguments.limits)

        # the hand figure is nominal, so it is held against tt_27 alone
        nominal = None
        if arguments.schematic:
            nominal = next((index for index, corner in enumerate(corner_list) if corner.name == NOMINAL.name), None)
            if nominal is None:
                raise CapacitanceError(f"{arguments.limits}: no corner {NOMINAL.name} to hold the hand figure against")
            if corner_list[nominal] != NOMINAL:
                raise CapacitanceError(f"{arguments.limits}: corner {NOMINAL.name} is not {NOMINAL.process} "
                                       f"at {NOMINAL.temp} C")

        with ThreadPoolExecutor(max_workers=2) as pool:
            values = list(pool.map(lambda corner: measure(arguments.netlist, arguments.cell, driven, arguments.held,
                                                          process=corner.process, temp=corner.temp,
                                                          folder=arguments.out),
                                   corner_list))
        worst = max(range(len(values)), key=lambda index: (values[index], index))
        value = values[worst]
        if arguments.schematic:
            units, count = mim_figure(arguments.schematic, arguments.cell, set(driven))
            wiring = wiring_figure(arguments.gds, set(driven))
            hand = units + wiring
    except (CapacitanceError, OperatingError) as error:
        print(f"capacitance {arguments.cell}: FAIL: {error}")
        return 1
    passed = value < LOAD_LIMIT
    for corner, figure in zip(corner_list, values):
        print(f"  {corner.name}: {figure * 1e12:.4f} pF")
    print(f"capacitance {arguments.cell}: largest {value * 1e12:.4f} pF at {' '.join(driven)} "
          f"({corner_list[worst].name}), limit below {LOAD_LIMIT * 1e12:g} pF{'' if passed else ': FAIL'}")
    if nominal is not None:
        agrees = abs(values[nominal] - hand) <= AGREEMENT * hand
        passed &= agrees
        print(f"  hand figure {hand * 1e12:.4f} pF: {count} units {units * 1e12:.4f} pF and wiring "
              f"{wiring * 1e12:.4f} pF; measured at {NOMINAL.name} {100 * (values[nominal] - hand) / hand:+.2f}%, "
              f"within {AGREEMENT:.0%}{'' if agrees else ': FAIL'}")
    print(f"capacitance {arguments.cell}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
