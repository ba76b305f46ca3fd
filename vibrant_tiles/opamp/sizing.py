import argparse
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy import signal
from spicelib import RawRead

from .. import ngspice
from ..ngspice import SimulationError, read_values, simulate
from ..operating import Corner, corners
from ..tech import MODELS, kit

BOLTZMANN = 1.380649e-23
VDD = 1.8
IBIAS = 20e-6
LOAD = 2e-12
LEVELS = (0.7, 0.9, 1.1)
# a device whose vds is within this of its vdsat counts as out of saturation
SATURATION_MARGIN = 0.05
# process corners that are also run at the kit's passive extremes, and those
# extremes by the name of the kit's section that selects them
PASSIVE_CORNERS = ("ff_m40", "ss_125", "sf_125")
PASSIVE_SECTIONS = {"hh": "res and cap high", "ll": "res and cap low"}
STEP = 0.4
SETTLE_BAND = 0.4e-3
# the one-device runs fit their white floor between these two frequencies
NOISE_FIT = (1e9, 1e10)
MISMATCH_SAMPLES = 500
RZ_TEST_VOLTAGE = 0.01
SPEC_ROWS = ("dc_gain", "gbw", "phase_margin", "settling")
# the block whose netlist is sized, and the packages that write it
BLOCK = "opamp"
SOURCES = ("cells", "vibrant_tiles")

POLARITY = {MODELS["nfet_01v8"]: 1, MODELS["pfet_01v8"]: -1}
CAPACITOR = MODELS["cap_mim_m3_1"]
RESISTOR = MODELS["res_high_po_0p35"]
TERMINAL_COUNT = {**{model: 4 for model in POLARITY}, CAPACITOR: 2, RESISTOR: 3}
OPERATING = ("gm", "gds", "id", "vds", "vgs", "vbs", "vdsat")
CHARGES = tuple(f"c{row}{column}" for row in "gdsb" for column in "gdsb")
# capacitances that ngspice reports apart from the intrinsic matrix, and the
# terminals that each one joins
EXTRINSIC = {"cgso": "gs", "cgdo": "gd", "cgbo": "gb", "capbd": "bd", "capbs": "bs"}
MOS_QUANTITIES = OPERATING + CHARGES + tuple(EXTRINSIC)
ROLES = ("M1", "M2", "M3", "M4", "M11", "MB", "M0", "M12")
NOISE_ROLES = ("M1", "M3")
PRINT_CHUNK = 16

# open-loop response and its rational fit
LOOP_INDUCTANCE = 1e9
LOOP_CAPACITANCE = 1e3
FIT_ORDERS = ((1, 2), (1, 3), (2, 3), (2, 4), (3, 4), (3, 5), (4, 5), (4, 6))
FIT_MISFIT = 1e-3
# a real pole with a real zero this close is a doublet, not the second pole
DOUBLET = 0.2
# roots below this (Hz) come from the loop bench's LLOOP and CLOOP
ROOT_FLOOR = 1.0
FLICKER_SHARE = 0.10


class SizingError(SimulationError):
    """A netlist, run or figure that the sizing module could not use."""


# netlist

@dataclass(frozen=True)
class Element:
    """One finger, unit or segment of the op-amp, seen from the op-amp's nets."""

    path: tuple
    device: str
    model: str
    nets: tuple
    params: tuple

    def param(self, name):
        for key, value in self.params:
            if key == name.upper():
                return value
        raise SizingError(f"{'.'.join(self.path)}: no {name} parameter")

    @property
    def is_mos(self):
        return self.model in POLARITY

    @property
    def key(self):
        return self.device, self.model, self.nets, self.params

    def net(self, terminal):
        return self.nets["dgsb".index(terminal)]

    def vector(self, circuit, quantity):
        hierarchy = ".".join(self.path)
        if self.is_mos:
            return f"@m.x{circuit}.{hierarchy}.m{self.model}[{quantity}]"
        if self.model == CAPACITOR:
            return f"@c.x{circuit}.{hierarchy}.c1[{quantity}]"
        raise SizingError(f"{hierarchy}: no vector for a {self.model}")


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple


def split_instance(words):
    params = tuple(tuple(word.split("=", 1)) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise SizingError(f"instance {' '.join(words)!r} is too short")
    return positional[0], tuple(positional[1:-1]), positional[-1], params


def positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {text!r} is not a plain number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {text!r} is not a positive number")
    return value


@dataclass
class Schematic:
    """The op-amp's netlist, flattened to its fingers, with its signal nets."""

    path: Path
    top: str
    subcircuits: dict

    def __post_init__(self):
        if self.top not in self.subcircuits:
            raise SizingError(f"{self.path}: no subcircuit {self.top}")
        self.elements = self.flatten()
        self.twins = {}
        for element in self.elements:
            self.twins.setdefault(element.key, element)
        self.nets = self.topology()

    @classmethod
    def read(cls, path, top=BLOCK):
        path = Path(path)
        if not path.is_file():
            raise SizingError(f"{path}: no netlist")
        joined = []
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)

        subcircuits = {}
        current = None
        for index, line in enumerate(joined, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise SizingError(f"{path}:{index}: .subckt inside {current[0]}")
                if len(words) < 2:
                    raise SizingError(f"{path}:{index}: .subckt without a name")
                current = (words[1], tuple(words[2:]), [])
            elif keyword == ".ends":
                if current is None:
                    raise SizingError(f"{path}:{index}: .ends without .subckt")
                if current[0] in subcircuits:
                    raise SizingError(f"{path}: subcircuit {current[0]} defined twice")
                subcircuits[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
                current = None
            elif current is not None and keyword.startswith("x"):
                current[2].append(tuple(words))
            else:
                raise SizingError(f"{path}:{index}: {words[0]} is not a line this reader takes")
        if current is not None:
            raise SizingError(f"{path}: subcircuit {current[0]} has no .ends")
        return cls(path, top, subcircuits)

    @property
    def ports(self):
        return self.subcircuits[self.top].ports

    def flatten(self):
        found = []
        for words in self.subcircuits[self.top].lines:
            name, nets, kind, _ = split_instance(words)
            if kind not in self.subcircuits:
                raise SizingError(f"{self.path}: {name} in {self.top} is a {kind}, not a primitive subcircuit")
            inner = self.subcircuits[kind]
            if len(nets) != len(inner.ports):
                raise SizingError(f"{self.path}: {name} has {len(nets)} nets for {len(inner.ports)} ports of {kind}")
            joined = dict(zip(inner.ports, nets))
            for finger_words in inner.lines:
                finger, finger_nets, model, params = split_instance(finger_words)
                where = f"{self.path}: {finger} in {kind}"
                if model not in TERMINAL_COUNT:
                    raise SizingError(f"{where} is a {model}, which the sizing cannot read")
                if len(finger_nets) != TERMINAL_COUNT[model]:
                    raise SizingError(f"{where} has {len(finger_nets)} terminals")
                match = re.fullmatch(r"x([a-z]\w*?)_\d+", finger, re.IGNORECASE)
                if not match:
                    raise SizingError(f"{where} is not named DEVICE_NUMBER")
                values = tuple((key.upper(), positive(value, where)) for key, value in params)
                found.append(Element((name.lower(), finger.lower()), match.group(1).upper(), model,
                                     tuple(joined.get(net, f"{name}.{net}") for net in finger_nets), values))
        return found

    def fingers(self, device):
        return [element for element in self.elements if element.device == device]

    def representative(self, element):
        """The first finger with the same device, nets and shape, which shares its operating point."""
        try:
            return self.twins[element.key]
        except KeyError:
            raise SizingError(f"{self.path}: {'.'.join(element.path)} is not in the netlist") from None

    def representatives(self):
        return list(dict.fromkeys(self.representative(element) for element in self.elements))

    def topology(self):
        """The op-amp's signal nets, found from its devices' terminals."""
        missing = [device for device in ROLES + ("CC", "R") if not self.fingers(device)]
        if missing:
            raise SizingError(f"{self.path}: no {', '.join(missing)} in {self.top}")

        def one(device, terminal):
            nets = {element.net(terminal) for element in self.fingers(device)}
            if len(nets) != 1:
                raise SizingError(f"{self.path}: the fingers of {device} differ in their {terminal} net")
            return nets.pop()

        nets = {"n1": one("M1", "d"), "n2": one("M2", "d"), "out": one("M11", "d"), "tail": one("M0", "d")}
        plates = {element.nets for element in self.fingers("CC")}
        if len(plates) != 1 or nets["out"] not in next(iter(plates)):
            raise SizingError(f"{self.path}: the Miller units do not all join OUT to one net")
        nets["nz"] = next(net for net in next(iter(plates)) if net != nets["out"])
        ends = {net for element in self.fingers("R") for net in element.nets[:2]}
        checks = [
            (one("M3", "d") == nets["n1"] and one("M3", "g") == nets["n1"], "M3 is not the diode on M1's drain"),
            (one("M4", "d") == nets["n2"] and one("M4", "g") == nets["n1"], "M4 does not mirror M3 into M2's drain"),
            (one("M11", "g") == nets["n2"], "M11's gate is not on the first stage's output"),
            (one("M12", "d") == nets["out"], "M12 does not feed OUT"),
            (one("M1", "s") == nets["tail"] and one("M2", "s") == nets["tail"], "the pair is not on M0's drain"),
            (one("M12", "g") == one("MB", "g") == one("M0", "g") == one("MB", "d"), "MB does not bias M0 and M12"),
            ({nets["n2"], nets["nz"]} <= ends and len({self.owner(element) for element in self.fingers("R")}) == 1,
             "RZ does not run from the first stage's output to the Miller capacitor in one primitive"),
        ]
        for good, message in checks:
            if not good:
                raise SizingError(f"{self.path}: {message}")
        return nets

    def owner(self, element):
        """The primitive subcircuit that holds an element."""
        for words in self.subcircuits[self.top].lines:
            if words[0].lower() == element.path[0]:
                return split_instance(words)[2]
        raise SizingError(f"{self.path}: no instance {element.path[0]}")

    def without(self, removed):
        """A copy with the given elements taken out of their primitives."""
        dropped = {(self.owner(element), element.path[1]) for element in removed}
        subcircuits = {
            name: replace(subcircuit, lines=tuple(words for words in subcircuit.lines
                                                  if (name, words[0].lower()) not in dropped))
            for name, subcircuit in self.subcircuits.items()
        }
        return Schematic(self.path, self.top, subcircuits)

    def without_idle(self):
        """A copy without the dummies that have every terminal on a supply, which carry no current or signal."""
        return self.without([element for element in self.fingers("DUM") if set(element.nets) <= {"VDD", "VSS"}])

    def text(self, prefix="", without_nulling=False):
        """The netlist with every subcircuit renamed by the prefix, or with RZ shorted out of the top."""
        nets = self.nets
        nulling = self.owner(self.fingers("R")[0])
        lines = [f"* {prefix}{self.top}, written by vibrant_tiles.opamp.sizing from {self.path.name}"]
        for name, subcircuit in self.subcircuits.items():
            lines.append(f".subckt {prefix}{name} {' '.join(subcircuit.ports)}")
            for words in subcircuit.lines:
                _, _, kind, _ = split_instance(words)
                if name == self.top and without_nulling:
                    if kind == nulling:
                        continue
                    words = [nets["n2"] if word == nets["nz"] else word for word in words]
                if kind in self.subcircuits:
                    words = [prefix + word if word == kind else word for word in words]
                lines.append(" ".join(words))
            lines.append(f".ends {prefix}{name}")
        return "\n".join(lines) + "\n"

    def device_ratio(self, device):
        """W/L of a device whose fingers share one L."""
        fingers = self.fingers(device)
        lengths = {element.param("L") for element in fingers}
        if len(lengths) != 1:
            raise SizingError(f"{self.path}: the fingers of {device} differ in L")
        return sum(element.param("W") for element in fingers) / lengths.pop()

    def shapes(self, devices=("M1", "M2", "M3", "M4")):
        return sorted({(element.model, element.param("W"), element.param("L"))
                       for device in devices for element in self.fingers(device)})


# planted faults

def spec_faults(config, root="."):
    """Each distinct patch of the configuration's faults that a spec row must catch, named by the patch's stem."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no configuration") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: garbled configuration ({error})") from None
    entries = data.get("fault", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SizingError(f"{path}: fault is not a list of [[fault]] tables")
    found = {}
    for entry in entries:
        fails = entry.get("fails")
        if not (isinstance(fails, str) and fails.startswith("spec:")):
            continue
        patch = entry.get("patch")
        if not isinstance(patch, str) or not patch:
            raise SizingError(f"{path}: the fault that {fails} must catch has no patch")
        patch = Path(root) / patch
        # the stem names the copy's subcircuits and ngspice's vectors, which are lower case
        if not re.fullmatch(r"[a-z][a-z0-9_]*", patch.stem) or patch.stem == "dut":
            raise SizingError(f"{path}: {patch.name} is not a patch name the sizing can give to a circuit")
        if found.setdefault(patch.stem, patch) != patch:
            raise SizingError(f"{path}: two patches are named {patch.stem}")
    if not found:
        raise SizingError(f"{path}: no [[fault]] with a patch fails a spec: row")
    return found


def source_netlist(root, folder, patch=None):
    """The op-amp netlist that the project's sources write in a private copy, with a patch applied if given."""
    root, folder = Path(root), Path(folder)
    if patch is not None:
        patch = Path(patch).resolve()
        if not patch.is_file():
            raise SizingError(f"{patch}: no patch")
    if folder.exists():
        shutil.rmtree(folder)
    for package in SOURCES:
        if not (root / package).is_dir():
            raise SizingError(f"{root}: no {package} folder to copy")
        shutil.copytree(root / package, folder / package, ignore=shutil.ignore_patterns("__pycache__"))

    commands = [["patch", "-p1", "--batch", "--forward", "-i", str(patch)]] if patch else []
    commands.append([sys.executable, "-m", "cells", "--netlists", "build", BLOCK])
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise SizingError(f"{command[0]} is not on PATH") from None
        if done.returncode:
            said = " ".join((done.stdout + done.stderr).split()[-30:])
            if command[0] == "patch":
                raise SizingError(f"{patch.name} does not apply to the sources in {folder}: {said}")
            raise SizingError(f"the sources in {folder} do not write the {BLOCK} netlist: {said}")
    netlist = folder / "build" / "netlist" / f"{BLOCK}.spice"
    if not netlist.is_file():
        raise SizingError(f"the sources in {folder} wrote no {netlist.name}")
    return netlist


def fault_netlists(design, faults, root, folder):
    """Each fault's op-amp netlist, from the project's sources with the fault's patch applied.

    The design must be the netlist that the unpatched sources write, and
    every patch must change it.
    """
    folder = Path(folder)
    clean = source_netlist(root, folder / "design").read_text()
    if Path(design).read_text() != clean:
        raise SizingError(f"{design} is not the netlist that the sources in {root} write, so the faults would be "
                          f"planted in another design")
    found = {}
    for name, patch in faults.items():
        found[name] = source_netlist(root, folder / name, patch)
        if found[name].read_text() == clean:
            raise SizingError(f"{Path(patch).name} leaves the {BLOCK} netlist unchanged")
    return found


# model library

def library_lines(model_lib, process, passive=None):
    """Lines that load one process corner, with the kit's passive section swapped in if asked.

    Every process section of the kit loads nominal resistors and capacitors.
    The hh and ll sections differ from tt only in their res and cap lines, so
    those lines replace the nominal ones in a copy of the process section.
    """
    try:
        if passive is None:
            return ngspice.library_cards(model_lib, process)
        base, nominal, extreme = [ngspice.library_cards(model_lib, name) for name in (process, "tt", passive)]
    except SimulationError as error:
        raise SizingError(str(error)) from error
    if not len(base) == len(nominal) == len(extreme):
        raise SizingError(f"{model_lib}: sections {process}, tt and {passive} differ in length")
    lines = []
    for ours, typical, swapped in zip(base, nominal, extreme):
        if typical != swapped:
            if ours != typical:
                raise SizingError(f"{model_lib}: {process} does not load the nominal passives of tt ({ours})")
            ours = swapped
        lines.append(ours)
    return lines


# operating-point runs

@dataclass(frozen=True)
class Variant:
    """A process corner as it is run, optionally at a passive extreme."""

    corner: Corner
    passive: str = None

    @property
    def name(self):
        return self.corner.name + (f"_{self.passive}" if self.passive else "")

    @property
    def label(self):
        return self.corner.name + (f" {self.passive}" if self.passive else "")


def bench_ports(circuit, follower=True):
    inverting = f"out_{circuit}" if follower else f"inn_{circuit}"
    return {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": inverting, "OUT": f"out_{circuit}",
            "IBIAS": f"ibias_{circuit}"}


def bench_nets(schematic, circuit, follower=True):
    named = bench_ports(circuit, follower)
    missing = [port for port in schematic.ports if port not in named]
    if missing:
        raise SizingError(f"{schematic.path}: {schematic.top} has ports {', '.join(missing)} that no bench drives")
    return " ".join(named[port] for port in schematic.ports)


def voltage(schematic, circuit, net):
    """The deck's expression for the voltage of one of the op-amp's nets."""
    name = bench_ports(circuit)[net] if net in schematic.ports else f"x{circuit}.{net.lower()}"
    return "0" if name == "0" else f"v({name})"


def printed(schematic, circuit):
    """The follower's vectors: one finger of each kind off the supplies, and every Miller unit."""
    supplies = {"VDD", "VSS"}
    names = []
    for element in schematic.representatives():
        if element.is_mos and not set(element.nets) <= supplies:
            names += [element.vector(circuit, quantity) for quantity in MOS_QUANTITIES]
        elif element.model == CAPACITOR:
            names.append(element.vector(circuit, "capacitance"))
    return names + [f"v(out_{circuit})", f"i(vrz_{circuit})"]


def nulling_replica(schematic, circuit, prefix):
    """The nulling resistor's primitive alone with a small voltage across it.

    The kit reports the resistance at its nominal temperature, so RZ is taken
    from this replica's current instead.
    """
    nets = schematic.nets
    owner = schematic.owner(schematic.fingers("R")[0])
    for words in schematic.subcircuits[schematic.top].lines:
        _, instance_nets, kind, _ = split_instance(words)
        if kind == owner:
            joined = " ".join(f"rz_{circuit}" if net == nets["n2"] else "0" for net in instance_nets)
            return [f"Xrz_{circuit} {joined} {prefix}{kind}", f"Vrz_{circuit} rz_{circuit} 0 {RZ_TEST_VOLTAGE}"]
    raise SizingError(f"{schematic.path}: no instance of {owner}")


def noise_replica(schematic, role):
    """One finger of a device alone, biased later to the follower's operating point."""
    finger = schematic.fingers(role)[0]
    name = f"noise_{role.lower()}"
    params = " ".join(f"{key}={value:g}" for key, value in finger.params)
    return name, finger, [
        f"X{name} {name}_d {name}_g 0 {name}_b {finger.model} {params}",
        f"V{name}_g {name}_g 0 dc 0 ac 1",
        f"V{name}_b {name}_b 0 0",
        f"V{name}_i {name}_d {name}_dd 0",
        f"V{name}_d {name}_dd 0 0",
        f"H{name} {name}_out 0 V{name}_i 1",
    ]


def corner_deck(circuits, variant, model_lib, levels=LEVELS, noise=True):
    """Every circuit as a follower at every input level of one corner, with the noise replicas of the first.

    Each circuit is its schematic, the netlist that holds it and the prefix
    of that netlist's subcircuit names.
    """
    corner = variant.corner
    lines = [f"* sizing operating points, {variant.label}"]
    lines += library_lines(model_lib, corner.process, variant.passive)
    for _, netlist, _ in circuits.values():
        lines.append(f".include {Path(netlist).resolve()}")
    lines += [f".temp {corner.temp}", f"VDD vdd 0 {VDD}", f"VIN inp 0 {levels[0]}"]

    replicas = []
    for index, (circuit, (schematic, _, prefix)) in enumerate(circuits.items()):
        lines += [
            f"X{circuit} {bench_nets(schematic, circuit)} {prefix}{schematic.top}",
            f"I{circuit} vdd ibias_{circuit} {IBIAS:g}",
            f"C{circuit} out_{circuit} 0 {LOAD:g}",
        ]
        lines += nulling_replica(schematic, circuit, prefix)
        if index == 0 and noise:
            for role in NOISE_ROLES:
                name, finger, text = noise_replica(schematic, role)
                replicas.append((name, finger, circuit))
                lines += text

    names = [name for circuit, (schematic, _, _) in circuits.items() for name in printed(schematic, circuit)]
    names.append("v(inp)")
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    for index, level in enumerate(levels):
        lines += [f"alter vin dc = {level}", "op", f"echo \"sizing level {index}\""]
        lines += ["print " + " ".join(names[start:start + PRINT_CHUNK]) for start in range(0, len(names), PRINT_CHUNK)]
        if not replicas:
            continue
        # the replica takes the finger's terminal voltages, not its reported
        # vgs and vds, which lie inside the source and drain resistances
        for name, finger, circuit in replicas:
            schematic = circuits[circuit][0]
            source = voltage(schematic, circuit, finger.net("s"))
            for terminal in "gdb":
                lines += [f"let bias = {voltage(schematic, circuit, finger.net(terminal))} - {source}",
                          f"alter v{name}_{terminal} dc = $&bias"]
        for name, _, _ in replicas:
            lines += [f"noise v({name}_out) v{name}_g dec 1 {NOISE_FIT[0]:g} {NOISE_FIT[1]:g}",
                      "setplot previous",
                      f"let {name}_low = onoise_spectrum[0]",
                      f"let {name}_high = onoise_spectrum[1]",
                      f"let {name}_frequency = frequency[1]",
                      f"print {name}_low {name}_high {name}_frequency"]
        # the noise runs leave every device at the operating point they solved
        lines.append("print " + " ".join(f"@m.x{name}.m{finger.model}[{quantity}]"
                                         for name, finger, _ in replicas for quantity in ("gm", "vgs", "vds")))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, replicas


def segments(output, count):
    """The printed lines after each level's marker."""
    parts = {}
    current = None
    for line in output.splitlines():
        match = re.fullmatch(r"sizing level (\d+)", line.strip())
        if match:
            current = int(match.group(1))
            if current in parts:
                raise SizingError(f"level marker {current} printed twice")
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    if sorted(parts) != list(range(count)):
        raise SizingError(f"the run printed {len(parts)} of {count} levels")
    return ["\n".join(parts[index]) for index in range(count)]


@dataclass
class Point:
    """A follower's operating point at one corner and input level."""

    circuit: str
    variant: Variant
    level: float
    schematic: Schematic
    values: dict
    rz: float
    gamma: dict

    def finger_value(self, element, quantity):
        return self.values[self.schematic.representative(element).vector(self.circuit, quantity)]

    def total(self, device, quantity):
        return sum(self.finger_value(element, quantity) for element in self.schematic.fingers(device))

    def first(self, device, quantity):
        return self.finger_value(self.schematic.fingers(device)[0], quantity)

    @property
    def out(self):
        return self.values[f"v(out_{self.circuit})"]

    def capacitances(self):
        """Net-to-net capacitance matrix; the diagonal holds each net's capacitance with every other net held."""
        matrix = defaultdict(float)
        for element in self.schematic.elements:
            if element.is_mos:
                if self.schematic.representative(element).vector(self.circuit, "cgg") not in self.values:
                    continue
                terminal_net = dict(zip("dgsb", element.nets))
                for row in "gdsb":
                    for column in "gdsb":
                        value = self.finger_value(element, f"c{row}{column}")
                        matrix[terminal_net[row], terminal_net[column]] += value
                for quantity, (first, second) in EXTRINSIC.items():
                    join(matrix, terminal_net[first], terminal_net[second], self.finger_value(element, quantity))
            elif element.model == CAPACITOR:
                join(matrix, element.nets[0], element.nets[1], self.finger_value(element, "capacitance"))
        return matrix

    def saturation(self, margin=SATURATION_MARGIN):
        """Devices with a finger whose vds is below its vdsat plus the margin."""
        return [device for device in ROLES
                if any(out_of_saturation(self.finger_value(element, "vds"), self.finger_value(element, "vdsat"), margin)
                       for element in self.schematic.fingers(device))]


def out_of_saturation(vds, vdsat, margin=SATURATION_MARGIN):
    return vds < vdsat + margin


def join(matrix, first, second, value):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


def noise_floor(low, high, frequencies=NOISE_FIT):
    """White floor of a density from two points, with the rest taken as 1/f."""
    f_low, f_high = frequencies
    floor = (high * f_high - low * f_low) / (f_high - f_low)
    if not math.isfinite(floor) or floor <= 0:
        raise SizingError(f"no white floor in the one-device noise ({low:.3g} and {high:.3g} A2/Hz)")
    return floor


def read_corner(output, circuits, variant, levels, names, replicas):
    """The points of one corner run, from what ngspice printed."""
    points = {}
    temperature = variant.corner.temp + 273.15
    for index, (level, text) in enumerate(zip(levels, segments(output, len(levels)))):
        values = read_values(text, names)
        if abs(values["v(inp)"] - level) > 1e-6:
            raise SizingError(f"level {index} ran at {values['v(inp)']} V, not {level} V")
        gamma = {}
        if replicas:
            replica_names = [f"@m.x{name}.m{finger.model}[{quantity}]"
                             for name, finger, _ in replicas for quantity in ("gm", "vgs", "vds")]
            noise_names = [f"{name}_{part}" for name, _, _ in replicas for part in ("low", "high", "frequency")]
            found = read_values(text, replica_names + noise_names)
            for name, finger, circuit in replicas:
                for quantity in ("vgs", "vds"):
                    ours = found[f"@m.x{name}.m{finger.model}[{quantity}]"]
                    theirs = values[finger.vector(circuit, quantity)]
                    if abs(ours - theirs) > 1e-5:
                        raise SizingError(f"the {finger.device} noise replica sits at {quantity} {ours:.5f} V, "
                                          f"not {theirs:.5f} V")
                if abs(found[f"{name}_frequency"] / NOISE_FIT[1] - 1) > 1e-3:
                    raise SizingError(f"the {finger.device} noise run did not end at {NOISE_FIT[1]:g} Hz")
                floor = noise_floor(found[f"{name}_low"] ** 2, found[f"{name}_high"] ** 2)
                gm = found[f"@m.x{name}.m{finger.model}[gm]"]
                if not gm > 0:
                    raise SizingError(f"the {finger.device} noise replica has gm {gm}")
                gamma[finger.device] = floor / (4 * BOLTZMANN * temperature * gm)
        for position, (circuit, (schematic, _, _)) in enumerate(circuits.items()):
            current = -values[f"i(vrz_{circuit})"]
            if not current > 0:
                raise SizingError(f"the RZ replica of {circuit} carries {current} A")
            points[circuit, level] = Point(circuit, variant, level, schematic, values, RZ_TEST_VOLTAGE / current,
                                           gamma if position == 0 else {})
    return points


def run_variant(circuits, variant, folder, model_lib, levels=LEVELS, noise=True):
    """Every circuit's follower points at every level of one corner."""
    deck, names, replicas = corner_deck(circuits, variant, model_lib, levels, noise)
    output = simulate(deck, folder)
    try:
        return read_corner(output, circuits, variant, levels, names, replicas)
    except SimulationError as error:
        raise SizingError(f"{folder}: {error}") from None


# hand figures

@dataclass
class Figures:
    gain_db: float
    ugf_mhz: float
    crossover_mhz: float
    pm_deg: float
    p2_mhz: float
    p3_mhz: float
    z2_mhz: float
    z1_mhz: float
    zero_mhz: float
    rz_pole_mhz: float
    noise_long_nv: float
    noise_nv: float
    offset_sigma_mv: float
    offset_board_mv: float
    systematic_mv: float
    offset_gain_term_mv: float
    offset_rest_mv: float
    settle_ns: float
    slew_vus: float
    saturation: list
    simulated_offset_mv: float
    values: dict


def loop_gain(gm1, gm11, g1, g2, c1, cl, cc, cgd, rz, p3, z2):
    """Numerator and denominator, in ascending powers of s, of the follower's loop gain.

    The two nodes N2 and OUT are joined by CC in series with RZ and by M11's
    gate-drain capacitance, and the mirror's pole and zero multiply the
    first stage's transconductance as in the lecture.
    """
    series = np.array([1.0, rz * cc])
    branch = np.array([0.0, cc + cgd, cgd * rz * cc])
    product = poly.polymul
    first = poly.polyadd(product([g1, c1], series), branch)
    second = poly.polyadd(product([g2, cl], series), branch)
    forward = poly.polysub(gm11 * series, branch)
    numerator = product(gm1 * product(series, forward), [1.0, 1 / z2])
    denominator = product(poly.polyadd(product(first, second), product(branch, forward)), [1.0, 1 / p3])
    return numerator, denominator


def margin(numerator, denominator, low):
    """Unity loop-gain frequency (rad/s) and phase margin (degrees) of a loop gain, searched upwards from low."""
    def response(omega):
        s = 1j * np.asarray(omega)
        return poly.polyval(s, numerator) / poly.polyval(s, denominator)

    grid = np.logspace(math.log10(low), math.log10(low) + 9, 4000)
    values = response(grid)
    below = np.nonzero(np.abs(values) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError("the loop gain does not cross unity within nine decades of its first pole")
    lower, upper = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(lower * upper)
        lower, upper = (middle, upper) if abs(response(middle)) > 1 else (lower, middle)
    omega = math.sqrt(lower * upper)
    phase = np.unwrap(np.angle(np.append(values[:below[0]], response(omega))))
    return omega, 180 + math.degrees(phase[-1])


def settling(numerator, denominator, omega, slew, step=STEP, band=SETTLE_BAND):
    """Settling time in s of the closed loop after a slewing start, from the loop gain's step response.

    The output slews at the slew rate until the step left is the one whose
    linear response starts at that rate, and the rest settles as the linear
    closed loop does. A loop that has not settled after a microsecond gives
    infinity.
    """
    linear = min(step, slew / omega)
    slewing = (step - linear) / slew
    # time in units of 1/omega, so that the polynomial coefficients stay in range
    scale = omega ** np.arange(max(len(numerator), len(denominator)))
    closed = poly.polyadd(numerator, denominator)
    system = signal.lti((numerator * scale[:len(numerator)])[::-1], (closed * scale[:len(closed)])[::-1])
    times = np.linspace(0, 1e-6 * omega, 20001)
    _, response = signal.step(system, T=times)
    final = numerator[0] / closed[0]
    outside = np.nonzero(np.abs(response - final) > band / linear)[0]
    if len(outside) and outside[-1] == len(times) - 1:
        return math.inf
    return slewing + (times[outside[-1] + 1] if len(outside) else 0.0) / omega


def figures(point, sigma, wiring=None):
    """The lecture's figures at one operating point; sigma holds each input and load device's VT sigma in V.

    wiring maps pairs of the op-amp's nets to capacitance in F that the
    netlist does not hold, such as an extraction's wiring; size() refuses
    a pair that names no net of the op-amp.
    """
    schematic = point.schematic
    nets = schematic.nets
    gm = {device: point.total(device, "gm") for device in ROLES}
    gds = {device: point.total(device, "gds") for device in ROLES}
    current = {device: abs(point.total(device, "id")) for device in ROLES}
    matrix = point.capacitances()
    for (first, second), value in (wiring or {}).items():
        join(matrix, first, second, value)

    def coupling(first, second):
        return -matrix[first, second]

    # C is N2 to OUT, through RZ or directly (M11's gate-drain capacitance)
    n1, n2, out, nz = nets["n1"], nets["n2"], nets["out"], nets["nz"]
    miller = coupling(n2, out) + coupling(nz, out)
    c1 = matrix[n2, n2] - coupling(n2, out) - coupling(n2, nz)
    cl = LOAD + matrix[out, out] - coupling(n2, out) - coupling(nz, out)
    cd3 = matrix[n1, n1]
    for name, value in (("C", miller), ("C1", c1), ("CL", cl), ("Cd3", cd3)):
        if not value > 0:
            raise SizingError(f"{point.variant.label} at {point.level} V: {name} is {value:.3g} F")

    first = gm["M1"] / (gds["M1"] + gds["M3"])
    second = gm["M11"] / (gds["M11"] + gds["M12"])
    gain = first * second
    go2 = gds["M11"] + gds["M12"]
    omega_u = gm["M1"] / miller
    p2 = (gm["M11"] * miller / (miller + c1) + go2) / (miller * c1 / (miller + c1) + cl)
    p3 = gm["M3"] / cd3
    z2 = 2 * p3
    z1 = gm["M11"] / miller
    zero = 1 / (miller * (1 / gm["M11"] - point.rz))
    rz_pole = 1 / (point.rz * c1)
    numerator, denominator = loop_gain(gm["M1"], gm["M11"], gds["M1"] + gds["M3"], go2, c1, cl,
                                       coupling(nz, out), coupling(n2, out), point.rz, p3, z2)
    omega_c, pm = margin(numerator, denominator, omega_u / gain / 10)

    kt = BOLTZMANN * (point.variant.corner.temp + 273.15)
    long_channel = 16 / 3 * kt / gm["M1"] * (1 + gm["M3"] / gm["M1"])
    fitted = math.nan
    if point.gamma:
        fitted = 8 * kt * (point.gamma["M1"] / gm["M1"] + point.gamma["M3"] * gm["M3"] / gm["M1"] ** 2)

    pair = math.hypot(sigma["M1"], sigma["M2"])
    mirror = math.hypot(sigma["M3"], sigma["M4"])
    offset = math.hypot(pair, gm["M3"] / gm["M1"] * mirror)
    board = math.hypot(pair, gm["M1"] / gm["M3"] * mirror)

    # the square-law VSG that M11 needs for I12 against the VSG that M3 has
    # at I0/2, which the first stage must make up at its input
    density = (current["M12"] / schematic.device_ratio("M11")) / (current["M0"] / 2 / schematic.device_ratio("M3"))
    shift = 2 * current["M3"] / gm["M3"] * (math.sqrt(density) - 1)
    systematic = -shift / first
    # With matched densities OUT rests where M11's drain current equals
    # M12's, each copying its reference at its own vds, not at 0 V, so the
    # follower's gain error is taken from that level.
    vsg3 = point.first("M3", "vgs")
    vgs_bias = point.first("MB", "vgs")
    rest = (gds["M11"] * (VDD - vsg3) + gds["M12"] * vgs_bias) / (gds["M11"] + gds["M12"])

    slew = min(current["M0"] / miller, (current["M12"] - current["M0"]) / cl)
    if not slew > 0:
        raise SizingError(f"{point.variant.label} at {point.level} V: M12 carries no more than the tail")

    two_pi = 2 * math.pi
    return Figures(
        gain_db=20 * math.log10(gain), ugf_mhz=omega_u / two_pi / 1e6, crossover_mhz=omega_c / two_pi / 1e6,
        pm_deg=pm, p2_mhz=p2 / two_pi / 1e6, p3_mhz=p3 / two_pi / 1e6, z2_mhz=z2 / two_pi / 1e6,
        z1_mhz=z1 / two_pi / 1e6, zero_mhz=zero / two_pi / 1e6, rz_pole_mhz=rz_pole / two_pi / 1e6,
        noise_long_nv=math.sqrt(long_channel) * 1e9, noise_nv=math.sqrt(fitted) * 1e9,
        offset_sigma_mv=offset * 1e3, offset_board_mv=board * 1e3, systematic_mv=systematic * 1e3,
        offset_gain_term_mv=(systematic - point.level / gain) * 1e3,
        offset_rest_mv=(systematic + (rest - point.level) / gain) * 1e3,
        settle_ns=settling(numerator, denominator, omega_c, slew) * 1e9, slew_vus=slew / 1e6,
        saturation=point.saturation(), simulated_offset_mv=(point.out - point.level) * 1e3,
        values={"gm": gm, "gds": gds, "id": current, "C": miller, "CC": coupling(nz, out), "Cgd": coupling(n2, out),
                "C1": c1, "CL": cl, "Cd3": cd3, "RZ": point.rz,
                "gamma": dict(point.gamma), "A1": first, "A2": second, "rest": rest},
    )


# mismatch

def mismatch_deck(shapes, model_lib, process="tt", samples=MISMATCH_SAMPLES, seed=1):
    section = f"{process}_mm"
    lines = [f"* sizing one-device mismatch, {section}", *library_lines(model_lib, section),
             f".option seed={seed}", f"VDD vdd 0 {VDD}", "VMID mid 0 0.9"]
    names = {}
    for index, (model, width, length) in enumerate(shapes):
        supply = "0" if POLARITY[model] > 0 else "vdd"
        names[model, width, length] = []
        for sample in range(samples):
            name = f"mc{index}_{sample}"
            lines.append(f"X{name} mid mid {supply} {supply} {model} W={width:g} L={length:g}")
            names[model, width, length].append(f"@m.x{name}.m{model}[delvto]")
    every = [name for group in names.values() for name in group]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += ["print " + " ".join(every[start:start + PRINT_CHUNK]) for start in range(0, len(every), PRINT_CHUNK)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def finger_sigma(shapes, folder, model_lib, process="tt", samples=MISMATCH_SAMPLES, seed=1):
    """VT sigma of one finger of each (model, W, L), from the spread of the kit's sampled VT shift."""
    deck, names = mismatch_deck(shapes, model_lib, process, samples, seed)
    return read_finger_sigma(simulate(deck, folder), names, folder)


def read_finger_sigma(output, names, where=""):
    try:
        values = read_values(output, [name for group in names.values() for name in group])
    except SimulationError as error:
        raise SizingError(f"{where}: {error}") from None
    sigma = {}
    for shape, group in names.items():
        shifts = np.array([values[name] for name in group])
        if len(shifts) < 2 or np.ptp(shifts) == 0:
            raise SizingError(f"{where}: {shape[0]} {shape[1]:g}/{shape[2]:g} shows no mismatch")
        sigma[shape] = float(np.std(shifts, ddof=1))
    return sigma


def device_sigma(schematic, finger):
    """VT sigma of each input and load device, its fingers averaging their own."""
    sigma = {}
    for device in ("M1", "M2", "M3", "M4"):
        fingers = schematic.fingers(device)
        shapes = {(element.model, element.param("W"), element.param("L")) for element in fingers}
        if len(shapes) != 1:
            raise SizingError(f"{schematic.path}: the fingers of {device} differ in shape")
        shape = shapes.pop()
        if shape not in finger:
            raise SizingError(f"no mismatch run of {shape[0]} {shape[1]:g}/{shape[2]:g} for {device}")
        sigma[device] = finger[shape] / math.sqrt(len(fingers))
    return sigma


# the whole sizing

@dataclass
class Sizing:
    schematic: Schematic
    sigma: dict
    figures: dict
    variants: list
    circuits: list
    levels: tuple
    seconds: float
    samples: int
    netlists: dict

    def at(self, circuit, variant, level):
        return self.figures[circuit, variant.name if isinstance(variant, Variant) else variant, level]


def variants_of(corner_list, passive=PASSIVE_CORNERS):
    """Every corner, then the named ones again at each passive extreme."""
    found = [Variant(corner) for corner in corner_list]
    by_name = {corner.name: corner for corner in corner_list}
    missing = [name for name in passive if name not in by_name]
    if missing:
        raise SizingError(f"no corner {', '.join(missing)} for the passive extremes")
    return found + [Variant(by_name[name], section) for name in passive for section in PASSIVE_SECTIONS]


def size(netlist, corner_list, work, jobs=2, model_lib=None, levels=LEVELS, faults=(), root=".",
         passive=PASSIVE_CORNERS, noise=True, samples=MISMATCH_SAMPLES, wiring=None):
    """Hand figures of the op-amp and of its planted faults at every corner and level.

    faults maps each fault's name to its patch, which is applied to a copy of
    the project's sources under root. wiring adds capacitance between nets,
    as figures() takes it.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SizingError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    if not corner_list:
        raise SizingError("no corners to run")
    started = time.monotonic()
    work = Path(work)
    model_lib = Path(model_lib or kit().model_lib)
    schematic = Schematic.read(netlist)
    known = {net for element in schematic.elements for net in element.nets}
    strange = sorted({net for pair in (wiring or {}) for net in pair} - known)
    if strange:
        raise SizingError(f"wiring on {', '.join(strange)}, which are no nets of {schematic.top}")

    scratch = work / "netlists"
    scratch.mkdir(parents=True, exist_ok=True)
    circuits = {"dut": (schematic, Path(netlist), "")}
    netlists = {"dut": Path(netlist)}
    if faults:
        for fault, path in fault_netlists(netlist, dict(faults), root, work / "faults").items():
            changed = Schematic.read(path)
            renamed = scratch / f"{fault}.spice"
            renamed.write_text(changed.text(prefix=f"{fault}_"))
            circuits[fault] = (changed, renamed, f"{fault}_")
            netlists[fault] = path
    variant_list = variants_of(corner_list, passive)

    def one(task):
        try:
            if task is None:
                return finger_sigma(schematic.shapes(), work / "mismatch", model_lib, samples=samples), None
            return run_variant(circuits, task, work / task.name, model_lib, levels, noise), None
        except SimulationError as error:
            return None, f"{'mismatch' if task is None else task.label}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, [None] + variant_list))
    errors = [error for _, error in outcomes if error]
    if errors:
        raise SizingError(f"{len(errors)} of {len(outcomes)} runs failed\n  " + "\n  ".join(errors))

    finger = outcomes[0][0]
    found = {}
    for variant, (points, _) in zip(variant_list, outcomes[1:]):
        for (circuit, level), point in points.items():
            found[circuit, variant.name, level] = figures(point, device_sigma(point.schematic, finger), wiring)
    return Sizing(schematic, device_sigma(schematic, finger), found, variant_list, list(circuits), tuple(levels),
                  time.monotonic() - started, samples, netlists)


# the lecture's gain partition

def single_stage_gm(gain, load):
    """Transconductance that one stage needs for a DC gain into a load conductance."""
    return gain * load


def two_stage_gm(gain, load, first_gain, gm1):
    """Total and second-stage transconductance when the first stage gives first_gain with gm1 of its own."""
    if not 1 < first_gain < gain:
        raise SizingError(f"a first stage of gain {first_gain:g} leaves nothing or everything to the second")
    second = gain / first_gain * load
    return gm1 + second, second


# specification rows

def limits(path):
    """Minimum or maximum of each row that the fault prediction judges, from the limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: garbled limits file ({error})") from None
    rows = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    found = {}
    for name in SPEC_ROWS:
        entry = rows.get(name)
        if entry is None:
            raise SizingError(f"{path}: no [[spec]] {name}")
        bounds = [key for key in ("min", "max") if key in entry]
        if len(bounds) != 1:
            raise SizingError(f"{path}: {name} needs exactly one of min and max")
        value = entry[bounds[0]]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: {name} {bounds[0]} is not a number")
        found[name] = (bounds[0], float(value))
    return found


def fails(value, limit):
    kind, bound = limit
    return value < bound if kind == "min" else value > bound


def worst(values, limit):
    """The entry of (label, value) pairs that is worst against a limit; the first of equals."""
    if not values:
        raise SizingError("nothing to pick a worst from")
    kind, _ = limit
    pick = min if kind == "min" else max
    return pick(values, key=lambda entry: entry[1])


def rows(sizing, circuit, variant):
    """The specification rows that the hand figures predict for one circuit at one corner."""
    level_figures = [sizing.at(circuit, variant, level) for level in sizing.levels]
    ends = [sizing.at(circuit, variant, level) for level in (sizing.levels[0], sizing.levels[-1])]
    return {
        "dc_gain": min(figures.gain_db for figures in level_figures),
        "gbw": min(figures.crossover_mhz for figures in level_figures),
        "phase_margin": min(figures.pm_deg for figures in level_figures),
        "settling": max(figures.settle_ns for figures in ends),
    }


# checks against ngspice at one corner

def read_raw(path, names, also=lambda name: False):
    """Named vectors of an ngspice raw file, and those that also picks, each finite and of one length."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        available = raw.get_trace_names()
        missing = [name for name in names if name not in available]
        if missing:
            raise SizingError(f"{path}: no vector {', '.join(missing[:3])}")
        chosen = list(names) + [name for name in available if also(name) and name not in names]
        waves = {name: np.asarray(raw.get_trace(name).get_wave()) for name in chosen}
        points = int(raw.get_raw_property("No. Points"))
    except SizingError:
        raise
    except Exception as error:
        raise SizingError(f"{path}: unreadable raw file ({error})") from None
    for name, wave in waves.items():
        if len(wave) != points or points < 2 or not np.all(np.isfinite(wave)):
            raise SizingError(f"{path}: {name} has {len(wave)} of {points} points or a value that is not finite")
    return waves


def check_deck(title, netlist_text_path, variant, model_lib, bench, control):
    corner = variant.corner
    return "\n".join([f"* sizing check, {title}, {variant.label}",
                      *library_lines(model_lib, corner.process, variant.passive),
                      f".include {Path(netlist_text_path).resolve()}", f".temp {corner.temp}", *bench,
                      ".control", "set num_threads=1", "set numdgt=12", *control, ".endc", ".end"]) + "\n"


def loop_response(schematic, variant, level, folder, model_lib=None, without_nulling=False):
    """Open-loop response -v(out)/v(inn) of the follower, its loop closed at DC by a large L and opened by a large C.

    The idle dummies are left out to shorten the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "opamp.spice"
    netlist.write_text(schematic.without_idle().text(without_nulling=without_nulling))
    bench = [f"VDD vdd 0 {VDD}", f"VIN inp 0 {level}",
             f"Xdut {bench_nets(schematic, 'dut', follower=False)} {schematic.top}",
             f"Idut vdd ibias_dut {IBIAS:g}", f"CLOAD out_dut 0 {LOAD:g}",
             f"LLOOP out_dut inn_dut {LOOP_INDUCTANCE:g}", f"CLOOP inn_dut drive {LOOP_CAPACITANCE:g}",
             "VDRIVE drive 0 dc 0 ac 1"]
    control = ["op", "ac dec 40 1 1e10", "write loop.raw v(out_dut) v(inn_dut)"]
    simulate(check_deck("open loop", netlist, variant, model_lib or kit().model_lib, bench, control), folder)
    return read_loop(folder / "loop.raw")


def read_loop(path):
    waves = read_raw(path, ["frequency", "v(out_dut)", "v(inn_dut)"])
    frequency = np.real(waves["frequency"])
    if np.any(waves["v(inn_dut)"] == 0):
        raise SizingError(f"{path}: the loop's input is zero")
    return frequency, -waves["v(out_dut)"] / waves["v(inn_dut)"]


def crossing(frequency, values, target):
    """First frequency at which a falling positive curve reaches the target, interpolated on log scales."""
    below = np.nonzero(values < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError(f"the response does not fall through {target:.4g} within the sweep")
    index = below[0]
    x = np.log([frequency[index - 1], frequency[index]])
    y = np.log([values[index - 1], values[index]])
    return float(np.exp(x[0] + (math.log(target) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def loop_figures(frequency, response):
    """DC gain, dominant pole, unity-gain frequency and phase margin of an open-loop response."""
    if len(frequency) < 3 or not (np.all(np.isfinite(response)) and np.all(np.diff(frequency) > 0)):
        raise SizingError("the open-loop response is not a finite sweep of rising frequency")
    magnitude = np.abs(response)
    gain = float(magnitude[0])
    if abs(magnitude[1] / magnitude[0] - 1) > 1e-3:
        raise SizingError("the open-loop response is not flat at its first points")
    dominant = crossing(frequency, magnitude, gain / math.sqrt(2))
    unity = crossing(frequency, magnitude, 1.0)
    phase = np.degrees(np.unwrap(np.angle(response)))
    margin = 180 + float(np.interp(math.log(unity), np.log(frequency), phase))
    return {"gain": gain, "dominant_hz": dominant, "unity_hz": unity, "pm_deg": margin}


def rational_fit(frequency, response, zeros, poles, iterations=20):
    """Poles, zeros (rad/s) and largest relative misfit of a rational fit, by Sanathanan-Koerner iteration."""
    scale = 2 * np.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / scale
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = response / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1][::-1]
        denominator = np.concatenate([[1], solution[zeros + 1:]])[::-1]
        weight = np.abs(np.polyval(denominator, s))
    model = np.polyval(numerator, s) / np.polyval(denominator, s)
    misfit = float(np.max(np.abs(model / response - 1)))
    return np.roots(denominator) * scale, np.roots(numerator) * scale, misfit


def real(root):
    return abs(root.imag) < 1e-3 * abs(root)


def band_fit(frequency, response):
    """The open loop's figures, and the poles and zeros (rad/s) of a rational fit of its response.

    The dominant pole is divided out, and the rest is fitted between ten
    times that pole and four times the unity-gain frequency (the band's top,
    in Hz, is returned too).
    """
    loop = loop_figures(frequency, response)
    top = 4 * loop["unity_hz"]
    band = (frequency >= 10 * loop["dominant_hz"]) & (frequency <= top)
    if band.sum() < 20:
        raise SizingError("too few points between the dominant pole and four times the unity-gain frequency")
    residual = response[band] * (1 + 1j * frequency[band] / loop["dominant_hz"]) / loop["gain"]
    for zeros, poles in FIT_ORDERS:
        found, zero_list, misfit = rational_fit(frequency[band], residual, zeros, poles)
        if misfit < FIT_MISFIT:
            return loop, found, zero_list, top, (zeros, poles, misfit)
    raise SizingError(f"no rational fit of the open loop within {FIT_MISFIT:g}")


def second_pole(frequency, response):
    """The open loop's second pole in Hz (its magnitude, if a complex pair), from a fit of the .ac response.

    Pole-zero doublets and poles outside the fitted band are passed over.
    """
    _, found, zero_list, top, order = band_fit(frequency, response)
    real_zeros = [zero for zero in zero_list if zero.real < 0 and real(zero)]
    candidates = [pole for pole in found if pole.real < 0 and abs(pole) <= 2 * np.pi * top
                  and not (real(pole) and any(abs(zero / pole - 1) < DOUBLET for zero in real_zeros))]
    if not candidates:
        raise SizingError("the fit holds no second pole below four times the unity-gain frequency")
    pole = min(candidates, key=abs)
    return float(abs(pole) / (2 * np.pi)), pole, order


def fitted_roots(frequency, response):
    """Poles and zeros (rad/s) of the open loop: the dominant pole and the fit's roots up to twice its band.

    A root a little past the band still shapes the response inside it, so
    the fit places it up to about twice the band's top, and no further.
    ngspice's pole-zero analysis gave up on this loop after its iteration
    limit, with zeros that the .ac response does not show, so it is not used.
    """
    loop, found, zero_list, top, _ = band_fit(frequency, response)
    reach = 2 * np.pi * 2 * top
    poles = [complex(-2 * np.pi * loop["dominant_hz"])] + [pole for pole in found if abs(pole) <= reach]
    zeros = [zero for zero in zero_list if abs(zero) <= reach]
    return np.array(poles, dtype=complex), np.array(zeros, dtype=complex)


def significant(poles, zeros):
    """Poles and zeros above ROOT_FLOOR in order of magnitude, with each real pole-zero doublet passed over."""
    floor = 2 * np.pi * ROOT_FLOOR
    kept, left = [], sorted((zero for zero in zeros if abs(zero) >= floor), key=abs)
    for pole in sorted((pole for pole in poles if abs(pole) >= floor), key=abs):
        partners = [zero for zero in left if real(pole) and real(zero) and abs(zero / pole - 1) < DOUBLET]
        if partners:
            left.remove(min(partners, key=lambda zero: abs(zero / pole - 1)))
        else:
            kept.append(pole)
    return kept, left


def compensation_roots(with_rz, shorted):
    """p2, p3, z1, z(RZ), the pole pair and the pole that RZ adds, in Hz, from the open loop's roots.

    with_rz and shorted are the (poles, zeros) of the loop with RZ in place
    and with RZ shorted. After significant(), the first pole of each is the
    dominant one. With RZ shorted the next two are p2 and p3, and the first
    zero is z1. With RZ in place the two poles after the dominant one are
    the pair, and the first zero is the one RZ moves z1 to. The pole that RZ
    adds is the pair's product over p2. Zeros are signed, positive in the
    right half-plane.
    """
    shorted_poles, shorted_zeros = significant(*shorted)
    poles, zeros = significant(*with_rz)
    if len(shorted_poles) < 3 or len(poles) < 3:
        raise SizingError(f"the open loop has {len(shorted_poles)} poles with RZ shorted and {len(poles)} with RZ in "
                          f"place, not the dominant pole and two more")
    if not shorted_zeros or not zeros:
        raise SizingError("the open loop has no zero beside its doublets")
    named = {"p2": shorted_poles[1], "p3": shorted_poles[2], "z1": shorted_zeros[0], "z(RZ)": zeros[0]}
    for name, root in named.items():
        if not real(root):
            raise SizingError(f"{name} of the open loop is complex ({root / (2 * np.pi):.4g} Hz)")
    two_pi = 2 * math.pi
    p2 = float(abs(named["p2"]))
    pair = math.sqrt(abs(poles[1]) * abs(poles[2]))
    return {"p2": p2 / two_pi, "p3": float(abs(named["p3"])) / two_pi, "z1": float(named["z1"].real) / two_pi,
            "zero": float(named["z(RZ)"].real) / two_pi, "pair": pair / two_pi, "rz_pole": pair ** 2 / p2 / two_pi}


def follower_noise(schematic, variant, level, folder, model_lib=None):
    """Input-referred density of the follower, with the flicker share and the closed-loop gain at each frequency."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = [f"VDD vdd 0 {VDD}", f"VIN inp 0 dc {level} ac 1",
             f"Xdut {bench_nets(schematic, 'dut')} {schematic.top}",
             f"Idut vdd ibias_dut {IBIAS:g}", f"CLOAD out_dut 0 {LOAD:g}"]
    control = ["op", "noise v(out_dut) vin dec 20 1e3 1e10 1", "setplot previous", "write noise.raw"]
    simulate(check_deck("follower noise", schematic.path, variant, model_lib or kit().model_lib, bench, control),
             folder)
    return read_noise(folder / "noise.raw", schematic)


def read_noise(path, schematic):
    def flicker_vector(name):
        return name.startswith("onoise.") and name.endswith(".1overf")

    # each device's contributions are printed per noise source; .id is the channel's thermal noise
    channel = [f"onoise.m.xdut.{'.'.join(element.path)}.m{element.model}.id"
               for device in ("M1", "M2", "M3", "M4") for element in schematic.fingers(device)]
    waves = read_raw(path, ["frequency", "inoise_spectrum", "onoise_spectrum"] + channel, also=flicker_vector)
    flicker_names = [name for name in waves if flicker_vector(name)]
    if not flicker_names:
        raise SizingError(f"{path}: no flicker contributions")
    frequency = np.real(waves["frequency"])
    total = np.real(waves["onoise_spectrum"])
    referred = np.real(waves["inoise_spectrum"])
    if np.any(total <= 0) or np.any(referred <= 0):
        raise SizingError(f"{path}: a noise density that is not positive")
    flicker = sum(np.real(waves[name]) ** 2 for name in flicker_names) / total ** 2
    gain = total / referred
    first_stage = np.sqrt(sum(np.real(waves[name]) ** 2 for name in channel)) / gain
    return {"frequency": frequency, "density": referred, "flicker_share": flicker, "gain": gain,
            "first_stage": first_stage}


def flattest(frequency, density, flicker_share, gain, share=FLICKER_SHARE):
    """Index of the flattest point of a density inside the follower's -3 dB band with flicker under the share."""
    slope = np.gradient(np.log(density), np.log(frequency))
    allowed = (flicker_share < share) & (gain >= 1 / math.sqrt(2))
    allowed[0] = allowed[-1] = False
    if not allowed.any():
        raise SizingError(f"no frequency in the follower's band has flicker under {share:.0%} of the noise")
    candidates = np.nonzero(allowed)[0]
    return int(candidates[np.argmin(np.abs(slope[candidates]))])


def follower_offset(schematic, variant, level, folder, model_lib=None):
    """OUT minus INP of the follower at a DC operating point, in V."""
    bench = [f"VDD vdd 0 {VDD}", f"VIN inp 0 {level}", f"Xdut {bench_nets(schematic, 'dut')} {schematic.top}",
             f"Idut vdd ibias_dut {IBIAS:g}", f"CLOAD out_dut 0 {LOAD:g}"]
    control = ["op", "print v(out_dut) v(inp)"]
    output = simulate(check_deck("follower offset", schematic.path, variant, model_lib or kit().model_lib, bench,
                                 control), folder)
    return read_follower_offset(output, folder)


def read_follower_offset(output, where=""):
    try:
        values = read_values(output, ["v(out_dut)", "v(inp)"])
    except SimulationError as error:
        raise SizingError(f"{where}: {error}") from None
    return values["v(out_dut)"] - values["v(inp)"]


def offset_samples(schematic, corner, level, samples, seed, folder, model_lib=None):
    """The follower's OUT minus INP over mismatch samples, each a copy of the op-amp in one deck.

    The idle dummies are left out of the copies to keep the deck small.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "opamp.spice"
    netlist.write_text(schematic.without_idle().text())
    lines = [f"* sizing offset Monte Carlo, {corner.name}", *library_lines(model_lib or kit().model_lib,
                                                                          f"{corner.process}_mm"),
             f".option seed={seed}", f".include {netlist.resolve()}", f".temp {corner.temp}",
             f"VDD vdd 0 {VDD}", f"VIN inp 0 {level}"]
    names = []
    for sample in range(samples):
        circuit = f"s{sample}"
        lines += [f"X{circuit} {bench_nets(schematic, circuit)} {schematic.top}",
                  f"I{circuit} vdd ibias_{circuit} {IBIAS:g}"]
        names.append(f"v(out_{circuit})")
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += ["print " + " ".join(names[start:start + PRINT_CHUNK]) for start in range(0, len(names), PRINT_CHUNK)]
    lines += ["print v(inp)", ".endc", ".end"]
    output = simulate("\n".join(lines) + "\n", folder)
    return read_offsets(output, samples, folder)


def read_offsets(output, samples, where=""):
    names = [f"v(out_s{sample})" for sample in range(samples)]
    try:
        values = read_values(output, names + ["v(inp)"])
    except SimulationError as error:
        raise SizingError(f"{where}: {error}") from None
    return np.array([values[name] - values["v(inp)"] for name in names])


# report

COLUMNS = (
    ("gain", "dB", lambda f: f"{f.gain_db:.1f}"),
    ("gm1/C", "MHz", lambda f: f"{f.ugf_mhz:.1f}"),
    ("fc", "MHz", lambda f: f"{f.crossover_mhz:.1f}"),
    ("PM", "deg", lambda f: f"{f.pm_deg:.1f}"),
    ("p2", "MHz", lambda f: f"{f.p2_mhz:.0f}"),
    ("p3", "MHz", lambda f: f"{f.p3_mhz:.0f}"),
    ("z2", "MHz", lambda f: f"{f.z2_mhz:.0f}"),
    ("z1", "MHz", lambda f: f"{f.z1_mhz:.0f}"),
    ("z(RZ)", "MHz", lambda f: f"{f.zero_mhz:.0f}"),
    ("1/RZC1", "MHz", lambda f: f"{f.rz_pole_mhz:.0f}"),
    ("vn 2/3", "nV", lambda f: f"{f.noise_long_nv:.1f}"),
    ("vn fit", "nV", lambda f: f"{f.noise_nv:.1f}"),
    ("sigma", "mV", lambda f: f"{f.offset_sigma_mv:.2f}"),
    ("sys", "mV", lambda f: f"{f.systematic_mv:.2f}"),
    ("vos", "mV", lambda f: f"{f.offset_rest_mv:.2f}"),
    ("settle", "ns", lambda f: f"{f.settle_ns:.1f}"),
    ("slew", "V/us", lambda f: f"{f.slew_vus:.0f}"),
)


def table(header, lines):
    widths = [max(len(str(row[index])) for row in [header] + lines) for index in range(len(header))]
    text = ["  ".join(str(cell).rjust(width) if index else str(cell).ljust(width)
                      for index, (cell, width) in enumerate(zip(row, widths))).rstrip()
            for row in [header] + lines]
    return "\n".join([text[0], "  ".join("-" * width for width in widths)] + text[1:])


def figures_table(sizing, circuit, variants):
    header = ["corner", "in V"] + [f"{name} {unit}" for name, unit, _ in COLUMNS] + ["out of saturation"]
    lines = []
    for variant in variants:
        for level in sizing.levels:
            found = sizing.at(circuit, variant, level)
            lines.append([variant.label, f"{level:.1f}"] + [show(found) for _, _, show in COLUMNS]
                         + [" ".join(found.saturation) or "-"])
    return table(header, lines)


def rows_table(sizing, circuit, limit_rows):
    header = ["corner"] + [f"{name}" for name in SPEC_ROWS] + ["fails"]
    lines = []
    every = {name: [] for name in SPEC_ROWS}
    for variant in sizing.variants:
        if variant.passive:
            continue
        found = rows(sizing, circuit, variant)
        for name in SPEC_ROWS:
            every[name].append((variant.label, found[name]))
        failing = [name for name in SPEC_ROWS if fails(found[name], limit_rows[name])]
        lines.append([variant.label] + [f"{found[name]:.1f}" for name in SPEC_ROWS] + [" ".join(failing) or "-"])
    summary = []
    for name in SPEC_ROWS:
        label, value = worst(every[name], limit_rows[name])
        kind, bound = limit_rows[name]
        verdict = "fails" if fails(value, limit_rows[name]) else "holds"
        summary.append(f"  {name}: worst {value:.1f} at {label} against {kind} {bound:g}, {verdict}")
    return table(header, lines) + "\n" + "\n".join(summary)


def report(sizing, limit_rows):
    sigma = ", ".join(f"{device} {value * 1e3:.3f} mV" for device, value in sizing.sigma.items())
    out = [
        f"op-amp sizing of {sizing.schematic.path}, generated by python -m vibrant_tiles.opamp.sizing",
        "",
        "Every figure follows the lecture's equations, with gm, gds and capacitances from an ngspice operating point "
        f"of the unity-gain follower ({LOAD * 1e12:g} pF load, VDD {VDD:g} V, {IBIAS * 1e6:g} uA into IBIAS).",
        f"VT sigma from a one-device Monte Carlo of the kit's tt_mm section, {sizing.samples} samples per finger "
        f"shape: {sigma}.",
        "fc, PM and settle come from the loop gain of the two-node model with CC, RZ, M11's gate-drain capacitance "
        "and the mirror's pole and zero. z(RZ) is the zero that RZ moves z1 to, negative in the left half-plane.",
        "vn 2/3 is the long-channel noise and vn fit uses each device's thermal-noise factor from a one-device "
        ".noise run. sigma takes the mirror's share with (gm3/gm1)^2.",
        "sys is the lecture's systematic offset and vos the follower's OUT minus INP, with the output resting where "
        "M11 and M12 copy their references.",
        f"settle is the 0.4 V step to 0.4 mV after slewing. A device is out of saturation when vds < vdsat + "
        f"{SATURATION_MARGIN * 1e3:.0f} mV.",
        "",
        "design at every corner",
        figures_table(sizing, "dut", [variant for variant in sizing.variants if not variant.passive]),
    ]
    passive = [variant for variant in sizing.variants if variant.passive]
    if passive:
        names = ", ".join(f"{name} for {meaning}" for name, meaning in PASSIVE_SECTIONS.items())
        out += ["", f"design at the passive extremes ({names})", figures_table(sizing, "dut", passive)]
    for circuit in sizing.circuits:
        title = "design" if circuit == "dut" else f"fault {circuit}"
        out += ["", f"{title}: predicted rows (worst input level at each corner)",
                rows_table(sizing, circuit, limit_rows)]
    out += ["", f"{len(sizing.variants)} corners in {sizing.seconds:.0f} s"]
    return "\n".join(out)


def comparison(sizing, schematic, variant, level, work, jobs=2, model_lib=None, samples=40, seed=1):
    """Hand figures at one corner and level beside what ngspice gives for them, as table rows."""
    work = Path(work)
    tasks = {
        "loop": lambda: loop_response(schematic, variant, level, work / "loop", model_lib),
        "no_rz": lambda: loop_response(schematic, variant, level, work / "no_rz", model_lib, without_nulling=True),
        "noise": lambda: follower_noise(schematic, variant, level, work / "noise", model_lib),
        "offset": lambda: follower_offset(schematic, variant, level, work / "offset", model_lib),
        "samples": lambda: offset_samples(schematic, variant.corner, level, samples, seed, work / "samples",
                                          model_lib),
    }
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        result = {name: future.result() for name, future in futures.items()}

    found = sizing.at("dut", variant, level)
    loop = loop_figures(*result["loop"])
    p2, _, _ = second_pole(*result["no_rz"])
    pair, _, _ = second_pole(*result["loop"])
    roots = {name: value / 1e6 for name, value in compensation_roots(fitted_roots(*result["loop"]),
                                                                      fitted_roots(*result["no_rz"])).items()}
    noise = result["noise"]
    index = flattest(noise["frequency"], noise["density"], noise["flicker_share"], noise["gain"])
    offset = result["offset"] * 1e3
    spread = float(np.std(result["samples"], ddof=1)) * 1e3

    def line(name, hand, simulated, unit, note=""):
        return [name, f"{hand:.4g}", f"{simulated:.4g}", unit, f"{(hand / simulated - 1) * 100:+.0f}%", note]

    lines = [
        line("DC gain", 10 ** (found.gain_db / 20), loop["gain"], "V/V", f"{found.gain_db:.2f} dB hand"),
        line("unity-gain frequency, gm1/C", found.ugf_mhz, loop["unity_hz"] / 1e6, "MHz"),
        line("unity-gain frequency, pole-zero model", found.crossover_mhz, loop["unity_hz"] / 1e6, "MHz"),
        line("phase margin", found.pm_deg, loop["pm_deg"], "deg"),
        line("p2 (RZ shorted in ngspice)", found.p2_mhz, p2 / 1e6, "MHz",
             "fit of the .ac response"),
        line("sqrt(p2 / (RZ C1)), RZ in place", math.sqrt(found.p2_mhz * found.rz_pole_mhz), roots["pair"], "MHz",
             f"magnitude of the fitted pole pair"),
        line("1/(RZ C1)", found.rz_pole_mhz, roots["rz_pole"], "MHz", "pole pair squared over p2"),
        line("p3, gm3/Cd3", found.p3_mhz, roots["p3"], "MHz", "third pole with RZ shorted"),
        line("z1, gm11/C", found.z1_mhz, roots["z1"], "MHz", "zero with RZ shorted"),
        line("z(RZ)", found.zero_mhz, roots["zero"], "MHz", "zero with RZ in place"),
        line("noise, fitted factors", found.noise_nv, noise["density"][index] * 1e9, "nV/rtHz",
             f"at {noise['frequency'][index] / 1e6:.0f} MHz, flicker {noise['flicker_share'][index]:.1%}"),
        line("noise, long-channel 2/3", found.noise_long_nv, noise["density"][index] * 1e9, "nV/rtHz"),
        line("noise, fitted, against M1 to M4 channel noise", found.noise_nv, noise["first_stage"][index] * 1e9,
             "nV/rtHz"),
        line("OUT - INP, finite-gain term -Vin/A", found.offset_gain_term_mv, offset, "mV"),
        line("OUT - INP, output resting level", found.offset_rest_mv, offset, "mV"),
        line(f"offset sigma, (gm3/gm1)^2, {samples} samples", found.offset_sigma_mv, spread, "mV"),
        line(f"offset sigma, (gm1/gm3)^2, {samples} samples", found.offset_board_mv, spread, "mV"),
    ]
    return table(["figure", "hand", "ngspice", "unit", "hand/ngspice", "note"], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.opamp.sizing",
                                     description="The op-amp's hand figures from ngspice operating points.")
    parser.add_argument("--netlist", default="build/netlist/opamp.spice", help="the op-amp's built netlist")
    parser.add_argument("--limits", default="signoff/opamp.limits.toml", help="limits file with corners and rows")
    parser.add_argument("--config", default="signoff/opamp.toml",
                        help="sign-off configuration whose spec faults are predicted, with its patches and the cells "
                             "taken from the current folder")
    parser.add_argument("--work", default="build/sizing", help="run folder (default build/sizing)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--against-ngspice", action="store_true",
                        help="also compare the tt_27 figures at 0.9 V with ngspice's own")
    parser.add_argument("--samples", type=int, default=40, help="Monte Carlo samples of the comparison")
    arguments = parser.parse_args(argv)

    try:
        corner_list = corners(arguments.limits)
        limit_rows = limits(arguments.limits)
        faults = spec_faults(arguments.config)
        sizing = size(arguments.netlist, corner_list, arguments.work, arguments.jobs, faults=faults)
        print(report(sizing, limit_rows))
        if arguments.against_ngspice:
            [variant] = [variant for variant in sizing.variants if variant.name == "tt_27"]
            print()
            print("hand figures against ngspice, tt_27, 0.9 V")
            print(comparison(sizing, sizing.schematic, variant, 0.9, Path(arguments.work) / "check", arguments.jobs,
                             samples=arguments.samples))
    except (SimulationError, ValueError) as error:
        print(f"sizing: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
