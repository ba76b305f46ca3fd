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

# clock: reset first, then evaluation
EDGE = 100e-12
# On the extraction at ss_125, XP less XN at the end of a reset of 3 ns
# still differed by 0.14 mV between cycles after a one and after a zero.
LOW = 3.5e-9
# The slowest of 112 decisions on the extraction at ss_125 was valid 3.5 ns
# after the middle of the rising edge.
HIGH = 5e-9
PERIOD = LOW + 2 * EDGE + HIGH
# the input switch opens this long before the clock starts to rise
GUARD = 50e-12

# Each noise source is a piecewise-linear current through independent
# Gaussian values at its corners, zero outside a window of each cycle that
# opens STEP_DELAY after the clock starts to rise. The corners lie FINE_STEP
# apart for FINE, through the integration, and COARSE_STEP apart for the rest
# of the window, through the regeneration. Each corner costs ngspice about
# five time steps. The window's corners lie off the clock's, because ngspice
# stopped with too small a time step where two corners nearly met.
FINE_STEP = 20e-12
FINE = 400e-12
COARSE_STEP = 50e-12
# With 40 decisions on the extraction at ss_125 and corners 20 ps apart
# throughout, sources that acted until the end of the evaluation changed none
# of them against a window of 900 ps and two against one of 600 ps.
NOISE_WINDOW = 900e-12
STEP_DELAY = 5e-12
# time step limit and tolerance of the decision runs
MAX_STEP = 200e-12
RELTOL = 1e-4
# XP less XN at the end of each reset may spread this much among the cycles of one level
MEMORY = 0.2e-3
NOISE_FREQUENCY = 1e6
# below this drain current a device counts as off
OFF_CURRENT = 1e-9
# steps of the sweep of CLK for the hand figure
RAMP_STEPS = 100
# nets held at VDD for the first instant of evaluation
PRECHARGED = ("xp", "xn", "lp", "ln")
TAIL = "tail"
# the replica's gm must match the device's to this fraction
REPLICA_MATCH = 1e-3

SEARCH = 20e-3
SEARCH_STEPS = 10
# the pilot's levels about the centre, and each later round's in units of the sigma fitted before it
PILOT_LEVELS = tuple(step * 0.1e-3 for step in range(-5, 6))
PILOT_EACH = 4
MAIN_MULTIPLES = (-1.8, -1.2, 1.2, 1.8)
# 6 a later level leaves 92 decisions and a spread of about a sixth of sigma; 9 gave 116 and about
# a seventh. Two a pilot level left the behavioural reference with no level of both ones and zeros.
MAIN_EACH = 6
ROUNDS = 2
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
    inert: int = 0
    simulated: Path = None

    @property
    def dut(self):
        """XDUT's line, with the bench's nodes in the order of the cell's ports."""
        return "XDUT " + " ".join(BENCH_NODES[port] for port in self.ports) + f" {CELL}"

    @property
    def include(self):
        return f".include {(self.simulated or self.path).resolve()}"


def base(net):
    """The net that an extracted piece (NET__*) belongs to."""
    return net.split("__")[0]


def node(net):
    """The bench's node for one of the cell's nets."""
    return BENCH_NODES.get(net, f"xdut.{net}")


def line_groups(path):
    """Each line of the file with its continuation lines."""
    groups = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def joined_lines(path):
    return [" ".join([group[0]] + [line[1:] for line in group[1:]]) for group in line_groups(path)]


def inert(words):
    """A kit MOS instance whose four terminals share one net, which carries no current and holds no charge."""
    positional = [word for word in words if "=" not in word]
    return (len(positional) == 6 and words[0][0] in "xX" and MOS.fullmatch(positional[-1]) is not None
            and len({word.lower() for word in positional[1:5]}) == 1)


def write_active(path, copy):
    """A copy of the netlist without its inert devices, which doubled the time of each step on the schematic."""
    groups = line_groups(Path(path))
    kept = [line for group, joined in zip(groups, joined_lines(Path(path))) if not inert(joined.split())
            for line in group]
    copy = Path(copy)
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join(kept) + "\n")
    return copy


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
            elif inert(words):
                found.inert += 1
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


def operating_deck(header, netlist, vdd, held=(), swept=()):
    """The cell with CLK high and both inputs at 0.9 V, and a replica of each device fed with its terminal voltages.

    The replicas sit at 0 V until the operating point has been read, then take
    the device's terminal voltages, and a noise run reads each one's channel
    thermal noise as the current into its drain source. Nets in `held` are
    tied to VDD. The gm and drain current of the `swept` devices are written
    to ramp.txt over a sweep of CLK from 0 to VDD.
    """
    devices = netlist.devices
    lines = ["* cnoise operating point", *header_lines(header), netlist.include,
             f"VDD vdd 0 {vdd}", f"VCLK clk 0 {vdd}", f"VINP inp 0 {COMMON_MODE}", f"VINN inn 0 {COMMON_MODE}",
             netlist.dut, "Rcnoise_out cnoise_out 0 1"]
    lines += [f"VCNOISE_HOLD_{net.upper()} xdut.{net} 0 {vdd}" for net in held]
    # The balanced point is unstable, and without this tie the operating
    # point of the schematic at ff_m40 fell to a decision. A symmetric cell
    # draws no current through it.
    nets = {base(net) for device in devices for net in device.nets}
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

    # an extraction's named node of a net need not be a device terminal
    named = {node(net) for net in nets & set(PRECHARGED)}
    nodes = sorted(({node(net) for device in devices for net in device.nets} | named) - {"0"})
    voltages = [f"v({name})" for name in nodes]
    vectors = [device.vector(quantity) for device in devices for quantity in QUANTITIES]
    # ngspice 45 runs no noise analysis with KLU, which the sign-off's header selects
    lines += [".options sparse", ".control", "set num_threads=1", "set numdgt=12", "op"]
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
    if swept:
        quantities = [device.vector(quantity) for device in swept for quantity in ("gm", "id")]
        lines += ["save " + " ".join(quantities), f"dc vclk 0 {vdd} {vdd / RAMP_STEPS:g}", "set wr_singlescale",
                  "set wr_vecnames", "wrdata ramp.txt " + " ".join(quantities)]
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


def operate(header, netlist, vdd, folder, held=(), swept=()):
    deck, names = operating_deck(header, netlist, vdd, held, swept)
    output = simulate(deck, folder, name="operating.spice")
    try:
        return read_point(output, netlist.devices, names)
    except SimulationError as error:
        raise NoiseError(f"{folder}: {error}") from None


def read_ramp(path, sides, vdd):
    """CLK (V) and the mean over the two sides of each side's gm (S) and drain current (A) along the sweep."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no sweep of CLK")
    text = path.read_text().splitlines()
    names = ["v-sweep"] + [device.vector(quantity) for side in sides for device in side for quantity in ("gm", "id")]
    if not text or text[0].lower().split() != names:
        raise NoiseError(f"{path}: the first line is not the expected column names")
    columns = len(names)
    try:
        data = np.array([[float(word) for word in line.split()] for line in text[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: a line is not {columns} numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: the sweep is not {columns} finite columns")
    clock = data[:, 0]
    if np.any(np.diff(clock) <= 0) or abs(clock[0]) > 1e-9 or abs(clock[-1] - vdd) > 1e-9:
        raise NoiseError(f"{path}: CLK does not rise from 0 to {vdd} V")
    gm, current, column = 0.0, 0.0, 1
    for side in sides:
        gm = gm + data[:, column:column + 2 * len(side):2].sum(axis=1) / len(sides)
        current = current + np.abs(data[:, column + 1:column + 2 * len(side):2]).sum(axis=1) / len(sides)
        column += 2 * len(side)
    return clock, gm, current


@dataclass(frozen=True)
class Source:
    """A channel noise current between two nodes of the bench, lumped over the devices that share them."""

    drain: str
    source: str
    density: float
    devices: tuple


def input_stage(device):
    """The pair and the tail, whose channels end on TAIL."""
    return TAIL in (base(device.net("d")), base(device.net("s")))


def size_sources(devices, balanced, start):
    """The noise sources and, by reason, the devices left out.

    The pair and the tail are sized at the start of integration, where the
    pair is saturated and its noise counts, and every other device at the
    balanced point, which a close decision passes through while the latch
    regenerates. At the balanced point the pair sits in deep triode, and on
    the schematic at tt_27 each side gave 8.9 pA/rtHz there against 10.9
    pA/rtHz at the start of integration.
    """
    lumps = {}
    left_out = {"shorted": [], "off": []}
    for index, device in enumerate(devices):
        point = start if input_stage(device) else balanced
        if base(device.net("d")) == base(device.net("s")):
            left_out["shorted"].append(device.name)
            continue
        if abs(point.value(device, "id")) < OFF_CURRENT:
            left_out["off"].append(device.name)
            continue
        # The lumps join the named nodes of the nets, not the extraction's
        # pieces, which gave the pair 16 sources in place of two.
        key = (node(base(device.net("d"))), node(base(device.net("s"))))
        if key[::-1] in lumps:
            key = key[::-1]
        total, names = lumps.get(key, (0.0, ()))
        lumps[key] = (total + point.density[index], names + (device.name,))
    if not lumps:
        raise NoiseError("no device conducts where its noise is sized, so there is no noise to place")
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

def pair_sides(devices):
    """The pair's nfets from XP to TAIL with the gate on INP, and from XN to TAIL with the gate on INN, either way round."""
    def side(gate, drain):
        found = [device for device in devices if device.polarity == "n" and base(device.net("g")) == gate
                 and {base(device.net("d")), base(device.net("s"))} == {drain, TAIL}]
        if not found:
            raise NoiseError(f"no nfet between {drain.upper()} and TAIL with its gate on {gate.upper()}")
        return found

    return side("inp", "xp"), side("inn", "xn")


def hand_figure(netlist, point, ramp=None):
    """Input-referred sigma (V) of the integration, sigma^2 = 4 kT gamma / G with G the integral of gm1 over it.

    gm1 and I_D are one side's (the mean of the two sides) and follow the
    clock's rising edge of EDGE, linear from 0 to VDD and then at VDD. The
    integration ends when the charge of I_D reaches C_X V_thn. Over it each
    side's channel noise, of density 4 kT gamma gm1, leaves a charge of
    variance 2 kT gamma G on its X node, so the two sides differ by a charge
    of variance 4 kT gamma G, against G for each volt between the inputs. The
    form rests on these assumptions:

    - the pair alone adds noise, white and with gamma as read at the start of
      integration, and the tail's noise is common to both sides;
    - at each instant of the edge the pair carries the current of the DC point
      at that CLK with XP, XN, LP and LN held at VDD (the sweep in `ramp`), so
      the charge that TAIL itself holds is neglected;
    - C_X is every device's own capacitance on XP with the capacitors that
      join XP to another net, V_thn the threshold of the nfets whose source is
      XP, both at the start of integration, and XP falls by V_thn before the
      nfet latch conducts.

    Without a sweep the edge is taken as a step, and the form becomes
    4 kT gamma / (gm1 T_int) with T_int = C_X V_thn / I_D. On the extraction
    at tt_27 the edge carries an eighth of C_X V_thn and the two forms agree
    within 1%, and on the schematic the sweep gives 3% less. The point should
    be the first instant of evaluation (PRECHARGED held at VDD), where the
    pair is saturated.
    """
    devices = netlist.devices
    density = dict(zip(devices, point.density))
    sides = pair_sides(devices)
    gm1, current, noise = (sum(values) / 2 for values in zip(*[
        (sum(point.value(device, "gm") for device in side), sum(abs(point.value(device, "id")) for device in side),
         sum(density[device] for device in side)) for side in sides]))
    latch = [device for device in devices if device.polarity == "n"
             and {base(device.net("d")), base(device.net("s"))} == {"lp", "xp"} and base(device.net("g")) == "ln"]
    if not latch:
        raise NoiseError("no nfet latch device between LP and XP with its gate on LN")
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
    if not (gm1 > 0 and current > 0 and capacitance > 0 and threshold > 0):
        raise NoiseError(f"the hand figure has gm1 {gm1:.3g} S, I_D {current:.3g} A, C_X {capacitance:.3g} F "
                         f"and V_thn {threshold:.3g} V, which are not all positive")

    if ramp is None:
        edge, clock, swept_gm, swept_current = 0.0, np.array([0.0, 1.0]), np.zeros(2), np.zeros(2)
    else:
        edge, (clock, swept_gm, swept_current) = EDGE, ramp
        for name, swept, held in (("gm1", swept_gm, gm1), ("I_D", swept_current, current)):
            if abs(swept[-1] - held) > REPLICA_MATCH * held:
                raise NoiseError(f"the sweep of CLK ends at {name} {swept[-1]:.4g}, not the start's {held:.4g}")
    times = edge * clock / clock[-1]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(times) * (swept_current[1:] + swept_current[:-1]) / 2)])
    integral = np.concatenate([[0.0], np.cumsum(np.diff(times) * (swept_gm[1:] + swept_gm[:-1]) / 2)])
    total = capacitance * threshold
    if charge[-1] >= total:
        end, transconductance = np.interp(total, charge, times), np.interp(total, charge, integral)
    else:
        end = edge + (total - charge[-1]) / current
        transconductance = integral[-1] + gm1 * (end - edge)

    kt = BOLTZMANN * (point.temp + 273.15)
    pair_gamma = noise / (4 * kt * gm1)
    sigma = math.sqrt(4 * kt * pair_gamma / transconductance)
    return sigma, {"gm1": gm1, "id": current, "gamma": pair_gamma, "c_x": capacitance, "v_thn": threshold,
                   "end": end, "edge_share": min(charge[-1] / total, 1.0)}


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
             *transient(stop)[:-1], "set numdgt=12"]
    run = transient(stop)[-1]
    for name, level in (("low", -SEARCH), ("high", SEARCH)):
        lines += [f"alter vcnoise_level dc = {COMMON_MODE + level}", run,
                  f"let cnoise_{name}_end = {decision}", f"print cnoise_{name}_end", "destroy all"]
    # The bounds are vectors of the const plot, which destroy leaves. As
    # shell variables they kept six digits, and the search drifted off its
    # steps 10 mV from the common mode.
    lines += ["setplot const", f"let lo = {-SEARCH}", f"let hi = {SEARCH}"]
    for step in range(SEARCH_STEPS):
        lines += ["let mid = (lo + hi) / 2", f"let level = {COMMON_MODE} + mid",
                  "alter vcnoise_level dc = level", run,
                  f"let cnoise_mid{step} = mid", f"let cnoise_step{step} = {decision}",
                  f"print cnoise_mid{step} cnoise_step{step}",
                  f"if cnoise_step{step} > 0", "setplot const", "let hi = mid", "else", "setplot const", "let lo = mid",
                  "end",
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


def transient(stop):
    return [f".options klu reltol={RELTOL:g}", ".control", "set num_threads=1",
            f"tran {FINE_STEP:g} {stop:g} 0 {MAX_STEP:g}"]


def corners():
    """The corners of a noise window (s) from the start of its cycle."""
    fine = np.arange(round(FINE / FINE_STEP)) * FINE_STEP
    coarse = FINE + np.arange(round((NOISE_WINDOW - FINE) / COARSE_STEP) + 1) * COARSE_STEP
    return np.concatenate([fine, coarse]) + LOW + STEP_DELAY


def corner_sigmas(density):
    """The rms value (A) at each corner that gives the source its one-sided density at low frequencies.

    The charge of a piecewise-linear current is the sum of its corners'
    values, each weighted by half the time between its neighbours, so a
    corner of weight w carries sqrt(density / (2 w)). The first and last
    corners are zero.
    """
    times = corners()
    weights = (times[2:] - times[:-2]) / 2
    return np.concatenate([[0.0], np.sqrt(density / (2 * weights)), [0.0]])


def source_lines(index, source, cycles, rng):
    """The source's current, from drain to source through the element, random at the corners of every cycle."""
    times = (np.arange(cycles)[:, None] * PERIOD + corners()).ravel()
    values = (rng.standard_normal((cycles, len(corners()))) * corner_sigmas(source.density)).ravel()
    pairs = [f"{round(time * 1e15)}f {value:.4e}" for time, value in zip(times, values)]
    lines = [f"ICNOISE{index} {source.drain} {source.source} pwl(0 0"]
    lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return lines + ["+ )"]


WAVEFORM = ("v(xdut.sp)", "v(xdut.sn)", "v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)")


def decision_deck(header, netlist, vdd, sources, offsets, first, seed=SEED):
    """One transient of a warm-up cycle at `first` and one decision at each offset, with the noise sources."""
    points = [f"0 {COMMON_MODE + first:.9f}"]
    for cycle, offset in enumerate(offsets, 1):
        change = cycle * PERIOD - EDGE / 2
        before = COMMON_MODE + (first if cycle == 1 else offsets[cycle - 2])
        points += [f"{change - 10e-12:.6e} {before:.9f}", f"{change:.6e} {COMMON_MODE + offset:.9f}"]
    network = input_network(vdd, COMMON_MODE)
    network[2] = "VCNOISE_LEVEL cnoise_level 0 pwl(" + " ".join(points) + ")"
    cycles = len(offsets) + 1
    lines = ["* cnoise decisions", *header_lines(header), netlist.include, f"VDD vdd 0 {vdd}", *network, netlist.dut]
    rng = np.random.default_rng(seed)
    for index, source in enumerate(sources):
        lines += source_lines(index, source, cycles, rng)
    lines += [".save " + " ".join(WAVEFORM), *transient(cycles * PERIOD), "set wr_singlescale", "set wr_vecnames",
              "set wr_precision=6", "wrdata decisions.txt " + " ".join(WAVEFORM), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_decisions(path, count, vdd):
    """One 0/1 a cycle after the warm-up, XP less XN at the end of its reset (V), and when it became valid (s).

    Every reset and every decision is checked for valid levels. Both are read
    where the clock or the input switch has a corner, so ngspice has a time
    point there. A decision becomes valid at the last time point after the
    middle of the rising edge from which on it is valid.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no waveform file")
    text = path.read_text().splitlines()
    if not text or text[0].split() != ["time", *WAVEFORM]:
        raise NoiseError(f"{path}: the first line is not the expected column names")
    columns = len(WAVEFORM) + 1
    try:
        data = np.array([[float(word) for word in line.split()] for line in text[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: a line is not {columns} numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: the waveform is not {columns} finite columns")
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise NoiseError(f"{path}: the times go backwards")

    def at(moment):
        if not times[0] <= moment <= times[-1]:
            raise NoiseError(f"{path}: no sample at {moment:.4g} s")
        return [np.interp(moment, times, data[:, column]) for column in range(1, columns)]

    high, low = (1 - VALID) * vdd, VALID * vdd

    def valid(levels, one):
        first, second = (levels[..., 0], levels[..., 2]), (levels[..., 1], levels[..., 3])
        up, down = (first, second) if one else (second, first)
        return (up[0] > high) & (down[0] < low) & (up[1] > high) & (down[1] < low)

    decisions, imbalance, settled = [], [], []
    for cycle in range(count + 1):
        start = cycle * PERIOD
        sp, sn, _, _, xp, xn = at(start + LOW - GUARD)
        if sp > low or sn > low:
            raise NoiseError(f"cycle {cycle} did not reset: SP {sp:.3f} V, SN {sn:.3f} V")
        imbalance.append(xp - xn)
        read = start + LOW + EDGE + HIGH
        levels = np.array(at(read))
        if valid(levels, True):
            decisions.append(1)
        elif valid(levels, False):
            decisions.append(0)
        else:
            raise NoiseError(f"cycle {cycle} reached no valid decision: SP {levels[0]:.3f} V, SN {levels[1]:.3f} V, "
                             f"OUTP {levels[2]:.3f} V, OUTN {levels[3]:.3f} V")
        middle = start + LOW + EDGE / 2
        span = np.flatnonzero((times >= middle) & (times < read))
        late = span[~valid(data[span, 1:], decisions[-1] == 1)]
        settled.append((times[late[-1] + 1] if len(late) else middle) - middle)
    return np.array(decisions[1:]), np.array(imbalance[1:]), np.array(settled[1:])


def check_memory(offsets, imbalance):
    """XP less XN at the end of the reset must not depend on the earlier decisions."""
    offsets, imbalance = np.asarray(offsets), np.asarray(imbalance)
    if offsets.shape != imbalance.shape:
        raise NoiseError(f"{len(imbalance)} resets for {len(offsets)} offsets")
    for level in np.unique(offsets):
        values = imbalance[offsets == level]
        spread = values.max() - values.min()
        if spread > MEMORY:
            raise NoiseError(f"XP less XN at the end of the reset spreads {spread * 1e3:.3f} mV among the cycles at "
                             f"{level * 1e3:.4f} mV, so the reset does not erase the previous decision")


def decide(header, netlist, vdd, sources, offsets, first, folder, seed=SEED):
    """The decisions and the time that the slowest took to become valid (s)."""
    deck = decision_deck(header, netlist, vdd, sources, offsets, first, seed)
    simulate(deck, folder, name="decisions.spice")
    decisions, imbalance, settled = read_decisions(Path(folder) / "decisions.txt", len(offsets), vdd)
    check_memory(offsets, imbalance)
    return decisions, settled.max()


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


def placement(offsets, decisions, hand):
    """Mean and sigma (V) about which a round places its levels, and whether the S-curve fit gave them.

    The pilot's few decisions at each level can leave a single level with
    both ones and zeros, which no sigma can be fitted to. The levels are then
    placed about the mean fitted with sigma held at the hand figure.
    """
    found = counts(offsets, decisions)
    try:
        fitted = fit(*found)
        return fitted.mean, fitted.sigma, True
    except NoiseError as error:
        levels, trials, ones = found
        if ones.sum() == 0 or ones.sum() == trials.sum():
            raise NoiseError(f"no S-curve to place the levels by: {error}") from None

    def cost(mean):
        z = (levels - mean) / hand
        return -np.sum(ones * special.log_ndtr(z) + (trials - ones) * special.log_ndtr(-z))

    best = optimize.minimize_scalar(cost, bounds=(levels.min() - 3 * hand, levels.max() + 3 * hand),
                                    method="bounded", options={"xatol": 1e-6 * hand})
    return best.x, hand, False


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
    pilot: tuple
    counts: tuple
    slowest: float


def processor_seconds():
    """CPU time of this process and of the ngspice runs that it has waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def run(header, netlist, vdd, folder, cell=CELL, main_each=MAIN_EACH, pilot_each=PILOT_EACH):
    folder = Path(folder)
    seconds = {}

    started = processor_seconds()
    parsed = read_netlist(netlist, cell)
    parsed.simulated = write_active(parsed.path, folder / "cell.spice")
    balanced = operate(header, parsed, vdd, folder / "operating")
    check_balanced(balanced, vdd)
    sides = pair_sides(parsed.devices)
    start = operate(header, parsed, vdd, folder / "integration", PRECHARGED, sides[0] + sides[1])
    sources, left_out = size_sources(parsed.devices, balanced, start)
    ramp = read_ramp(folder / "integration" / "ramp.txt", sides, vdd)
    hand, terms = hand_figure(parsed, start, ramp)
    seconds["operating"] = processor_seconds() - started

    started = processor_seconds()
    middle = centre(header, parsed, vdd, folder / "centre")
    seconds["centre"] = processor_seconds() - started

    started = processor_seconds()
    offsets = middle + schedule(PILOT_LEVELS, pilot_each)
    decisions, slowest = decide(header, parsed, vdd, sources, offsets, middle, folder / "pilot", SEED)
    pilot = placement(offsets, decisions, hand)
    seconds["pilot"] = processor_seconds() - started

    # Each round places its levels by the fit of every decision so far and
    # draws its noise from a seed of its own, so every decision joins the fit.
    # With one round placed by a pilot of 48 decisions on the extraction, the
    # pilot's sigma came out 1.35 to 1.55 times the final one at the three
    # corners.
    started = processor_seconds()
    mean, sigma, _ = pilot
    for number in range(1, ROUNDS + 1):
        levels = mean + sigma * schedule(MAIN_MULTIPLES, main_each, LEVEL_SEED + number)
        more, late = decide(header, parsed, vdd, sources, levels, mean, folder / f"round{number}", SEED + number)
        offsets, decisions = np.concatenate([offsets, levels]), np.concatenate([decisions, more])
        slowest = max(slowest, late)
        if number < ROUNDS:
            mean, sigma, _ = placement(offsets, decisions, hand)
    seconds["rounds"] = processor_seconds() - started
    found = counts(offsets, decisions)
    return Result(fit(*found), middle, hand, terms, sources, left_out, len(offsets), seconds, pilot, found, slowest)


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
    parser.add_argument("--each", type=int, default=MAIN_EACH,
                        help="decisions at each level of each round after the pilot")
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
        print(f"# source {lump.drain} to {lump.source}: {math.sqrt(lump.density) * 1e12:.4g} pA/rtHz "
              f"from {' '.join(lump.devices)}")
    for reason, names in result.left_out.items():
        print(f"# left out, {reason}: {' '.join(names) or 'none'}")
    terms = result.hand_terms
    print(f"# hand terms: gm1 {terms['gm1'] * 1e3:.4g} mS, I_D {terms['id'] * 1e6:.4g} uA, gamma {terms['gamma']:.3g}, "
          f"C_X {terms['c_x'] * 1e15:.4g} fF, V_thn {terms['v_thn']:.3g} V, integration ends "
          f"{terms['end'] * 1e12:.4g} ps after the edge starts, {terms['edge_share'] * 100:.0f}% of its charge "
          "in the edge")
    mean, sigma, fitted = result.pilot
    print(f"# centre {result.centre * 1e3:.4f} mV, pilot mean {mean * 1e3:.4f} mV and sigma {sigma * 1e6:.1f} uV"
          + ("" if fitted else ", the hand figure's, as the pilot gave no sigma"))
    print("# counts: " + ", ".join(f"{(level - result.fit.mean) * 1e6:+.0f} uV {int(ones)}/{int(trials)}"
                                   for level, trials, ones in zip(*result.counts)))
    print(f"# slowest decision valid {result.slowest * 1e9:.2f} ns after the middle of the rising edge, "
          f"read at {(HIGH + EDGE / 2) * 1e9:.2f} ns")
    print("# run seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in result.seconds.items()))
    print(f"noise_uv = {result.fit.sigma * 1e6:.2f}")
    print(f"noise_spread_uv = {result.fit.sigma_error * 1e6:.2f}")
    print(f"noise_hand_uv = {result.hand * 1e6:.2f}")
    print(f"noise_centre_mv = {result.fit.mean * 1e3:.4f}")
    print(f"noise_decisions = {result.decisions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
