import argparse
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .ngspice import TIMEOUT, SimulationError, library_cards, read_values, simulate
from .tech import MODELS, kit

TERMINALS = ("d", "g", "s")

# +1 for n-channel, -1 for p-channel
POLARITY = {MODELS["nfet_01v8"]: 1, MODELS["pfet_01v8"]: -1}
PASSIVES = {MODELS["cap_mim_m3_1"], MODELS["res_high_po_0p35"]}

CHANNEL = ("id", "isub", "vds")
JUNCTION = ("ibd", "ibs", "igidl", "igisl")
GATE = ("igs", "igd", "igb", "igcs", "igcd")
QUANTITIES = CHANNEL + JUNCTION + GATE

OperatingError = SimulationError


class Corner(NamedTuple):
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Finger:
    """One MOS finger, by the instance names from the cell down to it."""

    path: tuple
    model: str

    @property
    def name(self):
        return "/".join(self.path)

    @property
    def polarity(self):
        return POLARITY[self.model]

    def vector(self, quantity):
        # the kit's device is a subcircuit around one BSIM4 instance named after the model
        hierarchy = ".".join(f"x{name.lower()}" for name in self.path)
        return f"@m.xdut.{hierarchy}.m{self.model}[{quantity}]"


def corners(limits_path):
    """The process and temperature corners of a limits file.

    A corner that sets res or cap is a passive crossing of a process corner.
    Only the process section is loaded here, and a transistor's operating
    point does not depend on the passives, so such a crossing is left out.
    """
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise OperatingError(f"{path}: no limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OperatingError(f"{path}: garbled limits file ({error})") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise OperatingError(f"{path}: no [[corner]] entries")

    found = []
    for index, entry in enumerate(entries, 1):
        if "res" in entry or "cap" in entry:
            continue
        missing = [key for key in Corner._fields if key not in entry]
        if missing:
            raise OperatingError(f"{path}: corner {index} has no {', '.join(missing)}")
        name, process, temp = (entry[key] for key in Corner._fields)
        if not isinstance(name, str) or not name or not isinstance(process, str) or not process:
            raise OperatingError(f"{path}: corner {index} needs a name and a process as strings")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise OperatingError(f"{path}: corner {name} has a temp that is not a number")
        found.append(Corner(name, process, temp))

    if not found:
        raise OperatingError(f"{path}: every [[corner]] is a passive crossing")
    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise OperatingError(f"{path}: corner names repeated: {', '.join(repeated)}")
    return found


def fingers(netlist_path, cell):
    """Every MOS finger of the cell's subcircuit in netlist order, through the subcircuits that it instantiates.

    The kit's MIM capacitors and resistors carry no current that the router
    sizes a wire for, so they are left out; any other model fails.
    """
    path = Path(netlist_path)
    if not path.is_file():
        raise OperatingError(f"{path}: no netlist")

    subcircuits = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = subcircuits.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.append((number, words))
    if cell not in subcircuits:
        raise OperatingError(f"{path}: no subcircuit {cell}")

    def expand(name, prefix, stack):
        found = []
        for number, words in subcircuits[name]:
            positional = [word for word in words if "=" not in word]
            if positional[-1] in subcircuits:
                if positional[-1] in stack:
                    raise OperatingError(f"{path}:{number}: {positional[-1]} instantiates itself")
                found += expand(positional[-1], prefix + (words[0][1:],), stack + (positional[-1],))
                continue
            if len(words) < 6:
                raise OperatingError(f"{path}:{number}: instance line is too short")
            model = words[5] if words[5] in POLARITY else positional[-1]
            if model in PASSIVES:
                continue
            if model not in POLARITY:
                raise OperatingError(f"{path}:{number}: {words[0]} is a {model}, which this runner cannot read")
            found.append(Finger(prefix + (words[0][1:],), model))
        return found

    found = expand(cell, (), (cell,))
    if not found:
        raise OperatingError(f"{path}: subcircuit {cell} holds no instances")
    names = [finger.name.lower() for finger in found]
    if len(set(names)) != len(names):
        raise OperatingError(f"{path}: instance names repeated in {cell}")
    return found


def compose(cell, netlist, bench, model_lib, corner, members, also=()):
    lines = [
        f"* {cell} operating point, {corner.name}",
        *library_cards(model_lib, corner.process),
        f".include {Path(netlist).resolve()}",
        f".include {Path(bench).resolve()}",
        f".temp {corner.temp}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
    ]
    for finger in members:
        lines.append("print " + " ".join(finger.vector(quantity) for quantity in QUANTITIES))
    if also:
        lines.append("print " + " ".join(also))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def terminal_currents(finger, values):
    """Drain, gate and source current of one finger, positive into the terminal."""
    value = {quantity: values[finger.vector(quantity)] for quantity in QUANTITIES}
    # Gate tunnelling is off in the kit's models (igcmod = igbmod = 0), so the
    # gate current is zero. A model with tunnelling is refused, not guessed at.
    leaking = [quantity for quantity in GATE if value[quantity] != 0]
    if leaking:
        raise OperatingError(f"{finger.name}: gate tunnelling ({', '.join(leaking)}) is not read by this runner")

    # The BSIM4 id is the channel current from the conducting drain to the
    # conducting source, positive for either polarity, so it is signed here by
    # the mode (vds, already in the polarity's sense) and by the polarity.
    # Impact ionisation leaves through the conducting drain, GIDL and GISL
    # through the physical drain and source, and ibd and ibs are the
    # body-to-drain and body-to-source junction currents.
    channel, impact = value["id"], value["isub"]
    if value["vds"] >= 0:
        drain, source = channel + impact, -channel
    else:
        drain, source = -channel, channel + impact
    sign = finger.polarity
    return {
        "d": sign * (drain + value["igidl"] - value["ibd"]),
        "g": 0.0,
        "s": sign * (source + value["igisl"] - value["ibs"]),
    }


def run_corner(cell, netlist, bench, corner, folder, model_lib=None, timeout=TIMEOUT):
    netlist, bench = Path(netlist), Path(bench)
    if not bench.is_file():
        raise OperatingError(f"{bench}: no bench")
    members = fingers(netlist, cell)
    model_lib = Path(model_lib or kit().model_lib)
    if not model_lib.is_file():
        raise OperatingError(f"{model_lib}: no model library")

    deck = compose(cell, netlist, bench, model_lib, corner, members)
    output = simulate(deck, folder, timeout)
    names = [finger.vector(quantity) for finger in members for quantity in QUANTITIES]
    try:
        values = read_values(output, names)
        terminals = {}
        for finger in members:
            for terminal, current in terminal_currents(finger, values).items():
                terminals[f"{finger.name}:{terminal}"] = current
    except OperatingError as error:
        raise OperatingError(f"{folder}: {error}") from None
    return terminals


def run(cell, netlist, bench, corner_list, work=None, jobs=2, model_lib=None, timeout=TIMEOUT):
    """Every corner of one cell over at most `jobs` ngspice runs at a time."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise OperatingError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    if not corner_list:
        raise OperatingError(f"{cell}: no corners to run")
    work = Path(work) if work is not None else Path("build/op/run") / cell
    fingers(netlist, cell)
    if not Path(bench).is_file():
        raise OperatingError(f"{bench}: no bench")
    model_lib = model_lib or kit().model_lib

    def one(corner):
        try:
            return run_corner(cell, netlist, bench, corner, work / corner.name, model_lib, timeout), None
        except OperatingError as error:
            return None, f"{corner.name}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, corner_list))

    errors = [error for _, error in outcomes if error]
    if errors:
        raise OperatingError(f"{cell}: {len(errors)} of {len(corner_list)} corners failed\n  " + "\n  ".join(errors))
    return {
        "cell": cell,
        "corners": {
            corner.name: {"process": corner.process, "temp": corner.temp, "terminals": terminals}
            for corner, (terminals, _) in zip(corner_list, outcomes)
        },
    }


def device_total(terminals, device, terminal="d"):
    """Sum of one device's finger currents at one terminal (M12 sums M12_1, M12_2 and so on)."""
    if terminal not in TERMINALS:
        raise OperatingError(f"unknown terminal {terminal!r}")
    pattern = re.compile(rf"{re.escape(device)}_\d+:{terminal}")
    currents = [current for name, current in terminals.items() if pattern.fullmatch(name)]
    if not currents:
        raise OperatingError(f"no fingers of {device} at terminal {terminal}")
    return sum(currents)


def largest(result):
    """Corner, terminal and current of the greatest terminal current in magnitude."""
    best = None
    for corner, entry in result["corners"].items():
        for terminal, current in entry["terminals"].items():
            if best is None or abs(current) > abs(best[2]):
                best = (corner, terminal, current)
    if best is None:
        raise OperatingError(f"{result.get('cell')}: no terminal currents")
    return best


def design_currents(result):
    """Each terminal's largest current magnitude at each corner temperature, which the router sizes for."""
    terminals = {}
    for entry in result["corners"].values():
        temp = str(float(entry["temp"]))
        for terminal, current in entry["terminals"].items():
            worst = terminals.setdefault(terminal, {})
            worst[temp] = max(worst.get(temp, 0.0), abs(current))
    if not terminals:
        raise OperatingError(f"{result.get('cell')}: no terminal currents")
    return {
        "generated_by": "make currents (python -m vibrant_tiles.operating --design cells/currents)",
        "cell": result["cell"],
        "terminals": {name: {temp: float(f"{value:.4g}") for temp, value in sorted(worst.items())}
                      for name, worst in sorted(terminals.items())},
    }


def write_design(design, path):
    """One line per terminal, to keep the committed file short."""
    lines = [f'{json.dumps(name)}: {json.dumps(values)}' for name, values in design["terminals"].items()]
    head = {key: value for key, value in design.items() if key != "terminals"}
    text = json.dumps(head, indent=1)[:-2] + ',\n "terminals": {\n  ' + ",\n  ".join(lines) + "\n }\n}\n"
    json.loads(text)
    Path(path).write_text(text)


def cell_design_currents(cell, netlist, bench, corner_list, work, jobs=2, out=None, op_out=None):
    """Design currents of any cell, in the form that build.mos_primitive takes.

    cell is the subcircuit's name in netlist, and bench the operating-point
    testbench that instantiates it as XDUT. corner_list is a list of Corner
    or the path of a TOML file with [[corner]] entries. Each corner runs in
    its own folder under work, at most jobs at a time. The result maps every
    finger terminal to its largest current magnitude in A at each corner
    temperature, rounded as the design file holds it. If out is given, the
    design file is written there, and build.load_currents reads it back to
    the same values. If op_out is given, the operating points are written
    there as OP_OUT/CELL.json, which the current-density check reads.
    """
    if isinstance(corner_list, (str, Path)):
        corner_list = corners(corner_list)
    if corner_list is None or isinstance(corner_list, (dict, bytes)):
        raise OperatingError(f"{cell}: corners must be a list of Corner or a corner file, not {corner_list!r}")
    corner_list = list(corner_list)
    strange = [corner for corner in corner_list if not isinstance(corner, Corner)]
    if strange:
        raise OperatingError(f"{cell}: corners must be Corner entries, not {strange[0]!r}")
    names = [corner.name for corner in corner_list]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise OperatingError(f"{cell}: corner names repeated: {', '.join(repeated)}")

    result = run(cell, netlist, bench, corner_list, work, jobs)
    if op_out is not None:
        write(result, op_out)
    design = design_currents(result)
    # the file names this call as its generator, not make currents
    design["generated_by"] = (f"vibrant_tiles.operating.cell_design_currents from {Path(netlist).name} "
                              f"and {Path(bench).name} at {', '.join(names)}")
    if out is not None:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        write_design(design, out)
    return {terminal: {float(temp): amps for temp, amps in values.items()}
            for terminal, values in design["terminals"].items()}


def write(result, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{result['cell']}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.operating",
                                     description="Terminal currents of every finger of a cell at every corner.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--out", default="build/op", help="output folder (default build/op)")
    parser.add_argument("--corners", "--limits", dest="corners", default="signoff/opamp.limits.toml",
                        help="a TOML file whose [[corner]] entries name the corners, such as a cell's own signoff "
                             "configuration (default signoff/opamp.limits.toml, the op-amp's locked limits)")
    parser.add_argument("--netlists", default="build/netlist", help="folder of the cells' netlists CELL.spice")
    parser.add_argument("--benches", default="benches",
                        help="folder of the operating-point testbenches op_CELL.spice, each placing the cell as XDUT")
    parser.add_argument("--design", help="also write each cell's design currents for the router to this folder")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    try:
        corner_list = corners(arguments.corners)
    except OperatingError as error:
        print(f"operating points: FAIL: {error}; pass --corners with a TOML file of [[corner]] entries "
              "(name, process, temp), such as the cell's own signoff configuration", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    failed = 0
    for cell in arguments.cells:
        try:
            result = run(cell, Path(arguments.netlists) / f"{cell}.spice",
                         Path(arguments.benches) / f"op_{cell}.spice", corner_list, out / "run" / cell, arguments.jobs)
            path = write(result, out)
            corner, terminal, current = largest(result)
            if arguments.design:
                design = Path(arguments.design)
                design.mkdir(parents=True, exist_ok=True)
                write_design(design_currents(result), design / f"{cell}.json")
        except OperatingError as error:
            print(f"{cell}: FAIL: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{cell}: {len(corner_list)} corners, largest {current * 1e6:.2f} uA at {terminal} "
              f"in {corner}, written to {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
