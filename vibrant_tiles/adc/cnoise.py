import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, special

from ..ngspice import SimulationError, read_values, simulate
from ..opamp.sizing import BOLTZMANN

CELL = "comparator"
PORTS = ("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN")
BENCH_NODES = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "clk": "clk", "outp": "outp", "outn": "outn"}
COMMON_MODE = 0.9
INPUT_CAP = 2e-12
INN_RESISTANCE = 50
SWITCH_ON = 10

# clock: reset first, then evaluation; every time is a whole number of samples
SAMPLE = 50e-12
EDGE = 100e-12
LOW = 400e-12
HIGH = 800e-12
PERIOD = LOW + 2 * EDGE + HIGH
# the input switch opens this long before the clock starts to rise
GUARD = 50e-12

# Each noise source holds a Gaussian value for STEP. Its one-sided density is
# 2 sigma^2 STEP times sinc^2(pi f STEP), 3 dB down at 22 GHz, and an
# integration of 100 ps loses about STEP / (3 x 100 ps) = 7% of its variance.
# With 900 decisions on the schematic at tt_27, steps of 20 ps and of 10 ps
# both gave 340 uV, the latter in twice the time.
STEP = 20e-12
# The sources step 5 ps off the 10 ps grid that every clock and level corner
# lies on. ngspice stopped with too small a time step where two sources'
# steps nearly met. A current source with a trrandom delay stayed at zero in
# ngspice 45, so each source is a unit voltage driving a transconductance.
STEP_DELAY = 5e-12
NOISE_FREQUENCY = 1e6
# below this drain current a device counts as off
OFF_CURRENT = 1e-9
# nets held at VDD for the first instant of evaluation
PRECHARGED = ("xp", "xn", "lp", "ln")
# the replica's gm must match the device's to this fraction
REPLICA_MATCH = 1e-3

SEARCH = 20e-3
SEARCH_STEPS = 15
# the pilot's levels about the centre, and the main run's in units of the pilot's sigma
PILOT_LEVELS = (-0.8e-3, -0.4e-3, -0.2e-3, -0.1e-3, 0.1e-3, 0.2e-3, 0.4e-3, 0.8e-3)
PILOT_EACH = 10
MAIN_MULTIPLES = (-1.8, -1.2, -0.6, 0.6, 1.2, 1.8)
MAIN_EACH = 70
LEVEL_SEED = 7
SEED = 1

# a fit needs this many ones and zeros in all, and this many levels with both
MIN_EACH = 10
MIN_MIXED = 2
VALID = 0.1

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)
PASSIVE = re.compile(r"sky130_fd_pr__(res|cap)_\w+", re.IGNORECASE)
QUANTITIES = ("gm", "id", "vth", "cdd", "css", "cgdo", "cgso", "capbd", "capbs")
PRINT_CHUNK = 16


class NoiseError(SimulationError):
    """A netlist, run or count that the noise bench could not use."""


# netlist

@dataclass(frozen=True)
class Device:
    """One MOS instance of the cell, with its nets as ngspice names them below the bench's XDUT."""

    path: tuple
    model: str
    nets: tuple
    params: tuple

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def polarity(self):
        return MOS.fullmatch(self.model).group(1).lower()

    def net(self, terminal):
        return self.nets["dgsb".index(terminal)]

    def vector(self, quantity):
        return f"@m.xdut.{self.name}.m{self.model.lower()}[{quantity}]"


@dataclass
class Netlist:
    path: Path
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    @property
    def dut(self):
        """XDUT's line, with the bench's nodes in the order of the cell's ports."""
        return "XDUT " + " ".join(BENCH_NODES[port] for port in self.ports) + f" {CELL}"

    @property
    def include(self):
        return f".include {self.path.resolve()}"


def base(net):
    """The net that an extracted piece (NET__*) belongs to."""
    return net.split("__")[0]


def node(net):
    """The bench's node for one of the cell's nets."""
    return BENCH_NODES.get(net, f"xdut.{net}")


def joined_lines(path):
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, cell=CELL):
    """Every MOS device and capacitor of the cell, through the subcircuits that it instantiates."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no netlist")
    subcircuits = {}
    current = None
    for number, line in enumerate(joined_lines(path), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NoiseError(f"{path}:{number}: .subckt without a name")
            current = subcircuits.setdefault(words[1].lower(), ([word.lower() for word in words[2:]], []))
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[1].append((number, words))
    if cell.lower() not in subcircuits:
        raise NoiseError(f"{path}: no subcircuit {cell}")
    ports = subcircuits[cell.lower()][0]
    if sorted(ports) != sorted(port.lower() for port in PORTS):
        raise NoiseError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    found = Netlist(path, ports)

    def expand(name, prefix, outer, stack):
        def net(word):
            word = word.lower()
            return outer.get(word, ".".join(prefix + (word,)))

        for number, words in subcircuits[name][1]:
            kind = words[0][0].lower()
            positional = [word for word in words if "=" not in word]
            where = f"{path}:{number}"
            if kind not in "cmx" or words[0].startswith("."):
                continue
            if kind == "c":
                if len(positional) < 3:
                    raise NoiseError(f"{where}: capacitor line is too short")
                found.capacitors.append((net(positional[1]), net(positional[2]), spice_number(positional[3], where)
                                         if len(positional) > 3 else 0.0))
                continue
            if kind == "m":
                raise NoiseError(f"{where}: {words[0]} is a bare MOS model, not one of the kit's devices")
            model = positional[-1].lower()
            instance = prefix + (words[0].lower(),)
            if model in subcircuits:
                if model in stack:
                    raise NoiseError(f"{where}: {model} instantiates itself")
                inner = subcircuits[model][0]
                if len(positional) - 2 != len(inner):
                    raise NoiseError(f"{where}: {words[0]} has {len(positional) - 2} nets for {len(inner)} ports")
                expand(model, instance, dict(zip(inner, map(net, positional[1:-1]))), stack + (model,))
            elif MOS.fullmatch(model):
                if len(positional) != 6:
                    raise NoiseError(f"{where}: {words[0]} has {len(positional) - 2} terminals, not 4")
                params = tuple(word for word in words if "=" in word)
                found.devices.append(Device(instance, model, tuple(map(net, positional[1:5])), params))
            elif not PASSIVE.fullmatch(model):
                raise NoiseError(f"{where}: {words[0]} is a {model}, which this bench cannot read")

    expand(cell.lower(), (), {port: port for port in ports}, (cell.lower(),))
    if not found.devices:
        raise NoiseError(f"{path}: {cell} holds no MOS device")
    return found


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.lower())
    if not match:
        raise NoiseError(f"{where}: {text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# operating point and source sizing

def header_lines(header):
    header = Path(header)
    if not header.is_file():
        raise NoiseError(f"{header}: no header")
    # ngspice keeps the first seed option, so the header's seed wins when it has one
    return [f".include {header.resolve()}", f".option seed={SEED}"]


def replica_name(index):
    return f"xcr{index}"


def operating_deck(header, netlist, vdd, held=()):
    """The cell with CLK high and both inputs at 0.9 V, and a replica of each device fed with its terminal voltages.

    The replicas sit at 0 V until the operating point has been read, then take
    the device's terminal voltages, and a noise run reads each one's channel
    thermal noise as the current into its drain source. Nets in `held` are
    tied to VDD.
    """
    devices = netlist.devices
    lines = ["* cnoise operating point", *header_lines(header), netlist.include,
             f"VDD vdd 0 {vdd}", f"VCLK clk 0 {vdd}", f"VINP inp 0 {COMMON_MODE}", f"VINN inn 0 {COMMON_MODE}",
             netlist.dut, "Rcnoise_out cnoise_out 0 1"]
    lines += [f"VCNOISE_HOLD_{net.upper()} xdut.{net} 0 {vdd}" for net in held]
    # The balanced point is unstable, and without this tie the operating
    # point of the schematic at ff_m40 fell to a decision. A symmetric cell
    # draws no current through it.
    nets = {net for device in devices for net in device.nets}
    if not held and {"lp", "ln"} <= nets:
        lines.append("VCNOISE_TIE xdut.lp xdut.ln 0")
    for index, device in enumerate(devices):
        name = replica_name(index)
        lines += [f"{name.upper()} {name}_d {name}_g 0 {name}_b {device.model} {' '.join(device.params)}",
                  f"V{name}_g {name}_g 0 dc 0" + (" ac 1" if index == 0 else ""),
                  f"V{name}_b {name}_b 0 0",
                  f"V{name}_d {name}_dd 0 0",
                  f"V{name}_i {name}_dd {name}_d 0",
                  f"F{name} 0 cnoise_out V{name}_i 1"]

    nodes = sorted({node(net) for device in devices for net in device.nets} - {"0"})
    voltages = [f"v({name})" for name in nodes]
    vectors = [device.vector(quantity) for device in devices for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += chunked(voltages + vectors)
    for index, device in enumerate(devices):
        source = voltage(device.net("s"))
        for terminal in "gdb":
            lines += [f"let bias = {voltage(device.net(terminal))} - {source}",
                      f"alter v{replica_name(index)}_{terminal} dc = $&bias"]
    lines += [f"noise v(cnoise_out) v{replica_name(0)}_g lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
              "setplot noise1"]
    for index, device in enumerate(devices):
        lines += [f"let cnoise_id{index} = onoise.m.{replica_name(index)}.m{device.model.lower()}.id"]
    lines += chunked([f"cnoise_id{index}" for index in range(len(devices))])
    lines += ["setplot op1"]
    lines += chunked([replica_vector(index, device, "gm") for index, device in enumerate(devices)])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", voltages + vectors


def replica_vector(index, device, quantity):
    return f"@m.{replica_name(index)}.m{device.model.lower()}[{quantity}]"


def voltage(net):
    name = node(net)
    return "0" if name == "0" else f"v({name})"


def chunked(names):
    return ["print " + " ".join(names[start:start + PRINT_CHUNK]) for start in range(0, len(names), PRINT_CHUNK)]


@dataclass
class Point:
    """The cell's operating point, each device's drain noise density (A^2/Hz) and the temperature (C)."""

    values: dict
    density: list
    temp: float

    def value(self, device, quantity):
        return self.values[device.vector(quantity)]


def temperature(output):
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)}
    if len(found) != 1:
        raise NoiseError(f"the run names {len(found)} temperatures, not one")
    return found.pop()


def read_point(output, devices, names):
    values = read_values(output, names)
    noise = read_values(output, [f"cnoise_id{index}" for index in range(len(devices))])
    replicas = read_values(output, [replica_vector(index, device, "gm") for index, device in enumerate(devices)])
    density = []
    for index, device in enumerate(devices):
        ours, theirs = replicas[replica_vector(index, device, "gm")], values[device.vector("gm")]
        if abs(ours - theirs) > REPLICA_MATCH * max(abs(theirs), 1e-9):
            raise NoiseError(f"the replica of {device.name} has gm {ours:.4g} S, not the device's {theirs:.4g} S")
        density.append(noise[f"cnoise_id{index}"] ** 2)
    return Point(values, density, temperature(output))


def operate(header, netlist, vdd, folder, held=()):
    deck, names = operating_deck(header, netlist, vdd, held)
    output = simulate(deck, folder, name="operating.spice")
    try:
        return read_point(output, netlist.devices, names)
    except SimulationError as error:
        raise NoiseError(f"{folder}: {error}") from None


@dataclass(frozen=True)
class Source:
    """A channel noise current between two nodes of the bench, lumped over the devices that share them."""

    drain: str
    source: str
    density: float
    devices: tuple

    @property
    def sigma(self):
        return math.sqrt(self.density / (2 * STEP))


def size_sources(devices, point):
    """The noise sources and, by reason, the devices left out."""
    lumps = {}
    left_out = {"shorted": [], "off": []}
    for device, density in zip(devices, point.density):
        if base(device.net("d")) == base(device.net("s")):
            left_out["shorted"].append(device.name)
            continue
        if abs(point.value(device, "id")) < OFF_CURRENT:
            left_out["off"].append(device.name)
            continue
        key = (node(device.net("d")), node(device.net("s")))
        if key[::-1] in lumps:
            key = key[::-1]
        total, names = lumps.get(key, (0.0, ()))
        lumps[key] = (total + density, names + (device.name,))
    if not lumps:
        raise NoiseError("no device conducts at the balanced point, so there is no noise to place")
    return [Source(drain, source, total, names) for (drain, source), (total, names) in lumps.items()], left_out


def check_balanced(point, vdd):
    """The latch must sit at its balanced point, not at a decision that the operating point fell into."""
    for first, second in (("xp", "xn"),):
        names = [f"v(xdut.{first})", f"v(xdut.{second})"]
        missing = [name for name in names if name not in point.values]
        if missing:
            raise NoiseError(f"the operating point has no {' or '.join(missing)}")
        difference = point.values[names[0]] - point.values[names[1]]
        if abs(difference) > VALID * vdd:
            raise NoiseError(f"{first.upper()} and {second.upper()} differ by {difference:.3f} V at the balanced "
                             "point, so the operating point took a side")


def gamma(device, point, density):
    return density / (4 * BOLTZMANN * (point.temp + 273.15) * point.value(device, "gm"))


# hand figure

def hand_figure(netlist, point):
    """Input-referred sigma (V) of the integration phase, sigma^2 = 2 x 2 kT gamma / (gm1 T_int).

    The pair's drain current I_D runs down the integration node's C_X until
    the nfet latch turns on, after T_int = C_X V_thn / I_D. gm1, gamma and
    I_D are one side's, as the mean of the two sides, C_X is every device's
    own capacitance on XP with the capacitors that join XP to another net,
    and V_thn is the threshold of the nfets whose source is XP.

    The point should be the first instant of evaluation (PRECHARGED held at
    VDD), where the pair is saturated. At the balanced point the pair of the
    schematic sits in triode with 13 mV across it, and the same form read
    there gave 2.6 times the bench's figure.
    """
    devices = netlist.devices
    density = dict(zip(devices, point.density))

    def side(gate, drain):
        pair = [device for device in devices if device.polarity == "n" and base(device.net("g")) == gate
                and base(device.net("d")) == drain and base(device.net("s")) == "tail"]
        if not pair:
            raise NoiseError(f"no nfet from {drain.upper()} to TAIL with its gate on {gate.upper()}")
        return (sum(point.value(device, "gm") for device in pair), sum(point.value(device, "id") for device in pair),
                sum(density[device] for device in pair))

    sides = [side("inp", "xp"), side("inn", "xn")]
    gm1, current, noise = (sum(values) / 2 for values in zip(*sides))
    latch = [device for device in devices if device.polarity == "n" and base(device.net("s")) == "xp"
             and base(device.net("d")) == "lp"]
    if not latch:
        raise NoiseError("no nfet latch device from LP to XP")
    threshold = sum(point.value(device, "vth") for device in latch) / len(latch)

    capacitance = 0.0
    for device in devices:
        if base(device.net("d")) == "xp":
            capacitance += sum(point.value(device, quantity) for quantity in ("cdd", "cgdo", "capbd"))
        if base(device.net("s")) == "xp":
            capacitance += sum(point.value(device, quantity) for quantity in ("css", "cgso", "capbs"))
    for first, second, value in netlist.capacitors:
        if (base(first) == "xp") != (base(second) == "xp"):
            capacitance += value

    kt = BOLTZMANN * (point.temp + 273.15)
    pair_gamma = noise / (4 * kt * gm1)
    integration = capacitance * threshold / current
    if not (gm1 > 0 and current > 0 and capacitance > 0 and threshold > 0):
        raise NoiseError(f"the hand figure has gm1 {gm1:.3g} S, I_D {current:.3g} A, C_X {capacitance:.3g} F "
                         f"and V_thn {threshold:.3g} V, which are not all positive")
    sigma = math.sqrt(2 * 2 * kt * pair_gamma / (gm1 * integration))
    return sigma, {"gm1": gm1, "id": current, "gamma": pair_gamma, "c_x": capacitance, "v_thn": threshold,
                   "t_int": integration}


# decisions

def input_network(vdd, level):
    """INP on 2 pF, joined to its level through a switch in reset; INN on 0.9 V through 50 ohm."""
    width = PERIOD - (LOW - GUARD) - 2e-12
    return [f"VCLK clk 0 pulse(0 {vdd} {LOW:g} {EDGE:g} {EDGE:g} {HIGH:g} {PERIOD:g})",
            f"VCNOISE_CONTROL cnoise_control 0 pulse({vdd} 0 {LOW - GUARD:g} 1p 1p {width:g} {PERIOD:g})",
            f"VCNOISE_LEVEL cnoise_level 0 {level}",
            "SCNOISE cnoise_level inp cnoise_control 0 cnoise_switch",
            f".model cnoise_switch sw(vt={vdd / 2:g} vh=0.1 ron={SWITCH_ON} roff=1e12)",
            f"CCNOISE inp 0 {INPUT_CAP:g}",
            f"VCNOISE_INN cnoise_inn 0 {COMMON_MODE}",
            f"RCNOISE_INN cnoise_inn inn {INN_RESISTANCE}"]


def search_deck(header, netlist, vdd):
    """A noiseless bisection for the input that splits the decisions.

    Each step decides in its second cycle. The first cycle leaves TAIL where
    every later reset leaves it, far below where the operating point puts it,
    and a first decision's threshold was 5.6 mV away from the later ones' on
    the schematic at tt_27.
    """
    stop = PERIOD + LOW + EDGE + HIGH
    decision = "v(xdut.sp)[length(time)-1] - v(xdut.sn)[length(time)-1]"
    lines = ["* cnoise centre", *header_lines(header), netlist.include,
             f"VDD vdd 0 {vdd}", *input_network(vdd, COMMON_MODE), netlist.dut,
             ".control", "set num_threads=1", "set numdgt=12"]
    for name, level in (("low", -SEARCH), ("high", SEARCH)):
        lines += [f"alter vcnoise_level dc = {COMMON_MODE + level}", f"tran {SAMPLE:g} {stop:g}",
                  f"let cnoise_{name}_end = {decision}", f"print cnoise_{name}_end", "destroy all"]
    lines += [f"set lo = {-SEARCH}", f"set hi = {SEARCH}"]
    for step in range(SEARCH_STEPS):
        lines += ["let mid = ($lo + $hi) / 2", f"let level = {COMMON_MODE} + mid",
                  "alter vcnoise_level dc = $&level", f"tran {SAMPLE:g} {stop:g}",
                  f"let cnoise_mid{step} = mid", f"let cnoise_step{step} = {decision}",
                  f"print cnoise_mid{step} cnoise_step{step}",
                  f"if cnoise_step{step} > 0", "set hi = \"$&mid\"", "else", "set lo = \"$&mid\"", "end",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_search(output, vdd):
    """The centre (V) that the bisection reached, with every step's decision checked."""
    names = ["cnoise_low_end", "cnoise_high_end"]
    names += [f"cnoise_{kind}{step}" for step in range(SEARCH_STEPS) for kind in ("mid", "step")]
    values = read_values(output, names)
    for name in names:
        if not name.startswith("cnoise_mid") and abs(values[name]) < (1 - 2 * VALID) * vdd:
            raise NoiseError(f"{name} ended at {values[name]:.3g} V between SP and SN, which is no valid decision")
    if values["cnoise_low_end"] > 0 or values["cnoise_high_end"] < 0:
        raise NoiseError(f"the decisions do not change sign within {SEARCH * 1e3:g} mV of the common mode")
    low, high = -SEARCH, SEARCH
    for step in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if abs(values[f"cnoise_mid{step}"] - middle) > 1e-6 * SEARCH:
            raise NoiseError(f"step {step} of the search ran at {values[f'cnoise_mid{step}']} V, not {middle} V")
        if values[f"cnoise_step{step}"] > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def centre(header, netlist, vdd, folder):
    output = simulate(search_deck(header, netlist, vdd), folder, name="centre.spice")
    try:
        return read_search(output, vdd)
    except SimulationError as error:
        raise NoiseError(f"{folder}: {error}") from None


def schedule(levels, each, seed=LEVEL_SEED):
    """Every level `each` times, in a fixed shuffled order."""
    order = np.repeat(np.asarray(levels, dtype=float), each)
    return np.random.default_rng(seed).permutation(order)


def source_lines(index, source):
    """The source's current, from drain to source through the element, as a unit Gaussian times sigma."""
    return [f"VCNOISE_UNIT{index} cnoise_unit{index} 0 dc 0 trrandom(2 {STEP:g} {STEP_DELAY:g} 1 0)",
            f"GCNOISE{index} {source.drain} {source.source} cnoise_unit{index} 0 {source.sigma:.6e}"]


def decision_deck(header, netlist, vdd, sources, offsets, first):
    """One transient of a warm-up cycle at `first` and one decision at each offset, with the noise sources."""
    points = [f"0 {COMMON_MODE + first:.9f}"]
    for cycle, offset in enumerate(offsets, 1):
        change = cycle * PERIOD - EDGE / 2
        before = COMMON_MODE + (first if cycle == 1 else offsets[cycle - 2])
        points += [f"{change - 10e-12:.6e} {before:.9f}", f"{change:.6e} {COMMON_MODE + offset:.9f}"]
    network = input_network(vdd, COMMON_MODE)
    network[2] = "VCNOISE_LEVEL cnoise_level 0 pwl(" + " ".join(points) + ")"
    stop = (len(offsets) + 1) * PERIOD
    lines = ["* cnoise decisions", *header_lines(header), netlist.include, f"VDD vdd 0 {vdd}", *network, netlist.dut]
    for index, source in enumerate(sources):
        lines += source_lines(index, source)
    lines += [".options interp", ".save v(xdut.sp) v(xdut.sn) v(outp) v(outn)", ".control", "set num_threads=1",
              f"tran {SAMPLE:g} {stop:g}", "set wr_singlescale", "set wr_vecnames", "set wr_precision=6",
              "wrdata decisions.txt v(xdut.sp) v(xdut.sn) v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_decisions(path, count, vdd):
    """One 0/1 a cycle after the warm-up, with every reset and every decision checked for valid levels."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no waveform file")
    text = path.read_text().splitlines()
    if not text or text[0].split() != ["time", "v(xdut.sp)", "v(xdut.sn)", "v(outp)", "v(outn)"]:
        raise NoiseError(f"{path}: the first line is not the expected column names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in text[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: a line is not five numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: the waveform is not five finite columns")

    def row(moment):
        index = int(round(moment / SAMPLE))
        if index >= len(data) or abs(data[index, 0] - moment) > 1e-13:
            raise NoiseError(f"{path}: no sample at {moment:.4g} s")
        return data[index, 1:]

    high, low = (1 - VALID) * vdd, VALID * vdd
    decisions = []
    for cycle in range(count + 1):
        start = cycle * PERIOD
        sp, sn, _, _ = row(start + LOW - GUARD)
        if sp > low or sn > low:
            raise NoiseError(f"cycle {cycle} did not reset: SP {sp:.3f} V, SN {sn:.3f} V")
        sp, sn, outp, outn = row(start + LOW + EDGE + HIGH - SAMPLE)
        if sp > high and sn < low and outp > high and outn < low:
            decisions.append(1)
        elif sn > high and sp < low and outn > high and outp < low:
            decisions.append(0)
        else:
            raise NoiseError(f"cycle {cycle} reached no valid decision: SP {sp:.3f} V, SN {sn:.3f} V, "
                             f"OUTP {outp:.3f} V, OUTN {outn:.3f} V")
    return np.array(decisions[1:])


def decide(header, netlist, vdd, sources, offsets, first, folder):
    deck = decision_deck(header, netlist, vdd, sources, offsets, first)
    simulate(deck, folder, name="decisions.spice")
    return read_decisions(Path(folder) / "decisions.txt", len(offsets), vdd)


def counts(offsets, decisions):
    levels = np.unique(offsets)
    trials = np.array([np.sum(offsets == level) for level in levels])
    ones = np.array([np.sum(decisions[offsets == level]) for level in levels])
    return levels, trials, ones


# S-curve fit

@dataclass(frozen=True)
class Fit:
    mean: float
    sigma: float
    mean_error: float
    sigma_error: float


def fit(levels, trials, ones):
    """Maximum-likelihood probit fit of P(one) = Phi((level - mean) / sigma), errors from the Fisher information."""
    levels, trials, ones = (np.asarray(values, dtype=float) for values in (levels, trials, ones))
    if not (levels.ndim == trials.ndim == ones.ndim == 1 and len(levels) == len(trials) == len(ones)):
        raise NoiseError("levels, trials and ones differ in length")
    if not np.all(np.isfinite(levels)) or np.any(trials < 1) or np.any(ones < 0) or np.any(ones > trials):
        raise NoiseError("the counts are not whole numbers of ones within each level's trials")
    if len(set(levels.tolist())) != len(levels):
        raise NoiseError("a level is given twice")
    total_ones, total_zeros = ones.sum(), (trials - ones).sum()
    if total_ones < MIN_EACH or total_zeros < MIN_EACH:
        raise NoiseError(f"{int(total_ones)} ones and {int(total_zeros)} zeros, fewer than {MIN_EACH} of each to fit")
    mixed = np.sum((ones > 0) & (ones < trials))
    if mixed < MIN_MIXED:
        raise NoiseError(f"{mixed} levels hold both ones and zeros, fewer than {MIN_MIXED} to fit a sigma")

    span = levels.max() - levels.min()

    def cost(parameters):
        mean, log_sigma = parameters
        z = (levels - mean) / (span * math.exp(log_sigma))
        return -np.sum(ones * special.log_ndtr(z) + (trials - ones) * special.log_ndtr(-z))

    middle = np.interp(0.5, (ones / trials)[np.argsort(levels)], np.sort(levels)) if mixed else levels.mean()
    starts = [(middle, math.log(scale)) for scale in (0.03, 0.1, 0.3, 1.0)]
    best = min((optimize.minimize(cost, start, method="Nelder-Mead",
                                  options={"xatol": 1e-10 * span, "fatol": 1e-12, "maxiter": 4000})
                for start in starts), key=lambda result: result.fun)
    if not best.success:
        raise NoiseError(f"the S-curve fit did not converge: {best.message}")
    mean, sigma = best.x[0], span * math.exp(best.x[1])

    z = (levels - mean) / sigma
    probability = special.ndtr(z)
    weight = trials * np.exp(-z * z) / (2 * math.pi) / np.maximum(probability * (1 - probability), 1e-300)
    information = np.array([[np.sum(weight), np.sum(weight * z)], [np.sum(weight * z), np.sum(weight * z * z)]])
    information /= sigma * sigma
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise NoiseError("the S-curve's information matrix is singular") from None
    if not (np.all(np.isfinite(covariance)) and covariance[0, 0] > 0 and covariance[1, 1] > 0):
        raise NoiseError("the S-curve's information matrix gives no errors")
    return Fit(mean, sigma, math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1]))


# bench

@dataclass
class Result:
    fit: Fit
    centre: float
    hand: float
    hand_terms: dict
    sources: list
    left_out: dict
    decisions: int
    seconds: dict
    pilot: Fit
    counts: tuple


def processor_seconds():
    """CPU time of this process and of the ngspice runs that it has waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def run(header, netlist, vdd, folder, cell=CELL, main_each=MAIN_EACH, pilot_each=PILOT_EACH):
    folder = Path(folder)
    seconds = {}

    started = processor_seconds()
    parsed = read_netlist(netlist, cell)
    # The sources are sized at the balanced point of evaluation, which a close
    # decision passes through while the latch regenerates, so the pair, both
    # latch pairs and the tail all conduct there and the precharge devices are off.
    point = operate(header, parsed, vdd, folder / "operating")
    check_balanced(point, vdd)
    sources, left_out = size_sources(parsed.devices, point)
    start = operate(header, parsed, vdd, folder / "integration", PRECHARGED)
    hand, terms = hand_figure(parsed, start)
    seconds["operating"] = processor_seconds() - started

    started = processor_seconds()
    middle = centre(header, parsed, vdd, folder / "centre")
    seconds["centre"] = processor_seconds() - started

    started = processor_seconds()
    offsets = middle + schedule(PILOT_LEVELS, pilot_each)
    pilot = fit(*counts(offsets, decide(header, parsed, vdd, sources, offsets, middle, folder / "pilot")))
    seconds["pilot"] = processor_seconds() - started

    # The main run draws the pilot's noise again from the same seed, so the
    # pilot only places the levels and is left out of the fit.
    started = processor_seconds()
    offsets = pilot.mean + pilot.sigma * schedule(MAIN_MULTIPLES, main_each)
    found = counts(offsets, decide(header, parsed, vdd, sources, offsets, pilot.mean, folder / "main"))
    main = fit(*found)
    seconds["main"] = processor_seconds() - started
    return Result(main, middle, hand, terms, sources, left_out, len(offsets), seconds, pilot, found)


def environment(name, given):
    value = given if given is not None else os.environ.get(name)
    if not value:
        raise NoiseError(f"no {name} and no option in its place")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.adc.cnoise",
                                     description="Input-referred rms noise of the comparator from its S-curve.")
    parser.add_argument("--header", help="models and temperature (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cell's netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--folder", help="working folder (default $SIGNOFF_DIR/cnoise)")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--each", type=int, default=MAIN_EACH, help="decisions at each level of the main run")
    arguments = parser.parse_args(argv)

    try:
        header = environment("SIGNOFF_HEADER", arguments.header)
        netlist = environment("SIGNOFF_NETLIST", arguments.netlist)
        try:
            vdd = float(environment("SIGNOFF_VDD", arguments.vdd))
        except ValueError:
            raise NoiseError("the supply is not a number") from None
        if not math.isfinite(vdd) or vdd <= 0:
            raise NoiseError(f"the supply {vdd} V is not positive")
        folder = arguments.folder or str(Path(environment("SIGNOFF_DIR", None)) / "cnoise")
        if arguments.each < 1:
            raise NoiseError(f"--each must be at least 1, not {arguments.each}")
        result = run(header, netlist, vdd, folder, arguments.cell, arguments.each)
    except SimulationError as error:
        print(f"cnoise: FAIL: {error}", file=sys.stderr)
        return 1

    for lump in result.sources:
        print(f"# source {lump.drain} to {lump.source}: {lump.sigma * 1e6:.4g} uA rms, "
              f"{math.sqrt(lump.density) * 1e12:.4g} pA/rtHz from {' '.join(lump.devices)}")
    for reason, names in result.left_out.items():
        print(f"# left out, {reason}: {' '.join(names) or 'none'}")
    terms = result.hand_terms
    print(f"# hand terms: gm1 {terms['gm1'] * 1e3:.4g} mS, I_D {terms['id'] * 1e6:.4g} uA, gamma {terms['gamma']:.3g}, "
          f"C_X {terms['c_x'] * 1e15:.4g} fF, V_thn {terms['v_thn']:.3g} V, T_int {terms['t_int'] * 1e12:.4g} ps")
    print(f"# centre {result.centre * 1e3:.4f} mV, pilot mean {result.pilot.mean * 1e3:.4f} mV "
          f"and sigma {result.pilot.sigma * 1e6:.1f} uV")
    print("# main counts: " + ", ".join(f"{(level - result.pilot.mean) * 1e6:+.0f} uV {int(ones)}/{int(trials)}"
                                        for level, trials, ones in zip(*result.counts)))
    print("# run seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in result.seconds.items()))
    print(f"noise_uv = {result.fit.sigma * 1e6:.2f}")
    print(f"noise_spread_uv = {result.fit.sigma_error * 1e6:.2f}")
    print(f"noise_hand_uv = {result.hand * 1e6:.2f}")
    print(f"noise_centre_mv = {result.fit.mean * 1e3:.4f}")
    print(f"noise_decisions = {result.decisions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
