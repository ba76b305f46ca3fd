import argparse
import csv
import math
import re
import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from ..ngspice import SimulationError, read_values, simulate
from ..opamp.sizing import (CHARGES, EXTRINSIC, MISMATCH_SAMPLES, SizingError, finger_sigma, join, library_lines,
                            read_raw, table)
from ..tech import kit
from . import cnoise

CELL = cnoise.CELL
CORNER = "tt_27"
PROCESS = "tt"
TEMP = 27
VDD = 1.8
COMMON_MODE = cnoise.COMMON_MODE
AGREEMENT = 0.30
SAMPLES = 40

# each device by its polarity and its drain, gate and source nets
ROLES = {
    "M1": ("n", "xp", "inp", "tail"),
    "M2": ("n", "xn", "inn", "tail"),
    "M3": ("n", "lp", "ln", "xp"),
    "M4": ("n", "ln", "lp", "xn"),
    "M5": ("p", "lp", "ln", "vdd"),
    "M6": ("p", "ln", "lp", "vdd"),
}
PAIR = ("M1", "M2")
LATCH_N = ("M3", "M4")
LATCH_P = ("M5", "M6")
SUPPLIES = ("vdd", "vss")
# nets that a decision charges from VDD; TAIL floats in reset, so its level
# there comes from the reset's length and not from an operating point
CHARGED = ("xp", "xn", "lp", "ln", "sp", "sn", "outp", "outn", "na", "nb")
OPERATING = ("gm", "gds", "id", "vth", "vds", "vdsat")
QUANTITIES = OPERATING + CHARGES + tuple(EXTRINSIC)

# the decide bench's cases in print order, by INP against INN at the common mode
DECIDE_CASES = (("0.4 mV", 0.9004), ("-0.4 mV", 0.8996), ("INP 0.7 V", 0.7), ("INP 1.1 V", 1.1))
# each decided net's level as a fraction of VDD after a decision with INP above INN
DECIDED = {"lp": 0, "ln": 1, "xp": 0, "xn": 0, "sp": 1, "sn": 0, "outp": 1, "outn": 0}
MIRROR = {"lp": "ln", "ln": "lp", "xp": "xn", "xn": "xp", "sp": "sn", "sn": "sp", "outp": "outn", "outn": "outp",
          "na": "nb", "nb": "na"}

# balanced start of the regeneration run: the ties open at TIE_OPEN, then a
# charge of KICK_CURRENT for KICK_WIDTH goes into LP
TIE_RESISTANCE = 1.0
TIE_OPEN = 20e-12
KICK_START = 50e-12
KICK_CURRENT = 1e-6
KICK_WIDTH = 2e-12
REGENERATION_STOP = 1e-9
REGENERATION_STEP = 0.2e-12
# ln|LP - LN| is fitted where LP - LN lies between these, and must stay this close to its line
FIT_WINDOW = (1e-3, 20e-3)
FIT_RESIDUAL = 0.05
FIT_POINTS = 20

DECIDE_BENCH = Path("benches") / "comparator" / "decide.spice"
# the pfet latch's cell, and the source that meters its supply in the decide run
LATCH_CELL = "comparator_latch_p"
LATCH_SUPPLY = "VLATCH_P"

OFFSET_VALUES = Path("build") / "signoff" / "comparator.sim.offset" / "spec" / "values.csv"
OFFSET_ROW = "offset_sigma"
OFFSET_COMMAND = (f"signoff sim signoff/comparator.toml offset --schematic --samples {SAMPLES} --corner {CORNER} "
                  "-j 2")


# netlist

def shape(device):
    """Model, W and L in um of one finger."""
    params = {}
    for word in device.params:
        key, _, value = word.partition("=")
        try:
            params[key.upper()] = cnoise.spice_number(value, device.name)
        except SimulationError as error:
            raise SizingError(str(error)) from None
    if "W" not in params or "L" not in params:
        raise SizingError(f"{device.name}: no W or L")
    return device.model, params["W"], params["L"]


@dataclass
class Cell:
    """The comparator's fingers, with the pair's and the latches' fingers by device."""

    netlist: cnoise.Netlist
    groups: dict

    @classmethod
    def read(cls, path):
        try:
            netlist = cnoise.read_netlist(path, CELL)
        except SimulationError as error:
            raise SizingError(str(error)) from None
        groups = {}
        for role, (polarity, drain, gate, source) in ROLES.items():
            found = [device for device in netlist.devices if device.polarity == polarity
                     and (device.net("d"), device.net("g"), device.net("s")) == (drain, gate, source)]
            if not found:
                raise SizingError(f"{path}: no {polarity}fet {role} from {drain.upper()} to {source.upper()} "
                                  f"with its gate on {gate.upper()}")
            if len({shape(device) for device in found}) != 1:
                raise SizingError(f"{path}: the fingers of {role} differ in shape")
            groups[role] = found
        for first, second in (PAIR, LATCH_N, LATCH_P):
            if shape(groups[first][0]) != shape(groups[second][0]) or len(groups[first]) != len(groups[second]):
                raise SizingError(f"{path}: {first} and {second} are not alike")
        return cls(netlist, groups)

    @property
    def path(self):
        return self.netlist.path

    @property
    def devices(self):
        return self.netlist.devices

    def shapes(self):
        return sorted({shape(self.groups[role][0]) for role in ROLES})

    def device_sigma(self, finger):
        """VT sigma of each device, its fingers averaging their own."""
        sigma = {}
        for role, fingers in self.groups.items():
            key = shape(fingers[0])
            if key not in finger:
                raise SizingError(f"no mismatch run of {key[0]} {key[1]:g}/{key[2]:g} for {role}")
            sigma[role] = finger[key] / math.sqrt(len(fingers))
        return sigma

    @cached_property
    def representatives(self):
        """One finger of each set that shares its model, nets and shape, and so its operating point."""
        found = {}
        for device in self.devices:
            found.setdefault((device.model, device.nets, device.params), device)
        return found

    def nets(self):
        return sorted({net for device in self.devices for net in device.nets})


# operating points

def header(model_lib, process=PROCESS, temp=TEMP):
    return [*library_lines(model_lib, process), f".temp {temp}"]


def state_deck(cell, model_lib, clock, difference=0.0, tie=False, nodeset=None, title="state"):
    """The comparator at one DC state, with each finger's small-signal values and capacitances printed.

    A tie joins LP to LN and XP to XN through TIE_RESISTANCE, which holds the
    latch at its balanced point, and carries no current in a symmetric cell.
    """
    lines = [f"* comparator sizing, {title}", *header(model_lib), f".include {cell.path.resolve()}",
             f"VDD vdd 0 {VDD}", f"VCLK clk 0 {clock}", f"VINP inp 0 {COMMON_MODE + difference}",
             f"VINN inn 0 {COMMON_MODE}", cell.netlist.dut]
    if tie:
        lines += [f"RTIE_L xdut.lp xdut.ln {TIE_RESISTANCE}", f"RTIE_X xdut.xp xdut.xn {TIE_RESISTANCE}"]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({cnoise.node(net)})={value:g}" for net, value in nodeset.items()))
    voltages = [f"v({cnoise.node(net)})" for net in cell.nets() if cnoise.node(net) != "0"]
    vectors = [device.vector(quantity) for device in cell.representatives.values()
               if not set(device.nets) <= set(SUPPLIES) for quantity in QUANTITIES]
    names = voltages + vectors
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += cnoise.chunked(names)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


@dataclass
class State:
    """One DC state of the comparator."""

    name: str
    cell: Cell
    values: dict

    def value(self, device, quantity):
        representative = self.cell.representatives[device.model, device.nets, device.params]
        return self.values[representative.vector(quantity)]

    def total(self, role, quantity):
        return sum(self.value(device, quantity) for device in self.cell.groups[role])

    def voltage(self, net):
        name = cnoise.node(net)
        if name == "0":
            return 0.0
        return self.values[f"v({name})"]

    def capacitances(self):
        """Net-to-net capacitance matrix, whose diagonal holds each net's capacitance with every other net held."""
        matrix = defaultdict(float)
        for device in self.cell.devices:
            if set(device.nets) <= set(SUPPLIES):
                continue
            terminal_net = dict(zip("dgsb", device.nets))
            for row in "gdsb":
                for column in "gdsb":
                    matrix[terminal_net[row], terminal_net[column]] += self.value(device, f"c{row}{column}")
            for quantity, (first, second) in EXTRINSIC.items():
                join(matrix, terminal_net[first], terminal_net[second], self.value(device, quantity))
        for first, second, value in self.cell.netlist.capacitors:
            join(matrix, first, second, value)
        return matrix


def run_state(cell, model_lib, folder, name, **settings):
    deck, names = state_deck(cell, model_lib, title=name, **settings)
    output = simulate(deck, folder)
    try:
        return State(name, cell, read_values(output, names))
    except SimulationError as error:
        raise SizingError(f"{folder}: {error}") from None


def decided_levels(sign):
    """Each decided net's level in V after a decision of one sign."""
    levels = {net: level * VDD for net, level in DECIDED.items()}
    return levels if sign > 0 else {MIRROR[net]: level for net, level in levels.items()}


def reset_name(outp_high):
    return "reset_outp_high" if outp_high else "reset_outp_low"


def case_states(index):
    """The reset before a case's decision, the decision and the reset after it, by state name."""
    _, level = DECIDE_CASES[index]
    positive = level > COMMON_MODE
    return reset_name(not positive), f"decided_{index}", reset_name(positive)


def state_settings():
    """The states that the figures read: the balanced point, a reset with either output high, and each case decided."""
    settings = {"balanced": {"clock": VDD, "tie": True}}
    for outp_high in (False, True):
        settings[reset_name(outp_high)] = {"clock": 0, "nodeset": {"outp": VDD * outp_high,
                                                                   "outn": VDD * (not outp_high)}}
    for index, (_, level) in enumerate(DECIDE_CASES):
        settings[f"decided_{index}"] = {"clock": VDD, "difference": level - COMMON_MODE,
                                        "nodeset": decided_levels(1 if level > COMMON_MODE else -1)}
    return settings


def check_states(states):
    """Each state must be the one that it was set up to be, not one that the solver fell into."""
    balanced = states["balanced"]
    for first, second in (("lp", "ln"), ("xp", "xn")):
        difference = balanced.voltage(first) - balanced.voltage(second)
        if abs(difference) > 1e-3:
            raise SizingError(f"{first.upper()} and {second.upper()} differ by {difference * 1e3:.2f} mV at the "
                              "balanced point")
    expected = {}
    for outp_high in (False, True):
        expected[reset_name(outp_high)] = {**{net: VDD for net in cnoise.PRECHARGED},
                                           "outp": VDD * outp_high, "outn": VDD * (not outp_high)}
    for index, (_, level) in enumerate(DECIDE_CASES):
        expected[f"decided_{index}"] = decided_levels(1 if level > COMMON_MODE else -1)
    for name, levels in expected.items():
        for net, level in levels.items():
            value = states[name].voltage(net)
            if abs(value - level) > cnoise.VALID * VDD:
                raise SizingError(f"{net.upper()} is at {value:.3f} V in state {name}, not {level:g} V")


# hand figures

def offset_sigma(sigma, terms):
    """Input-referred offset sigma (V) and its terms.

    The pair's VT mismatch is at the input. Each latch device's VT mismatch
    is divided by the integration gain A = gm1 V_thn / I_D, the gain from
    the input to XP - XN when the nfet latch turns on, with gm1, V_thn and
    I_D from the noise bench's integration point.
    """
    gain = terms["gm1"] * terms["v_thn"] / terms["id"]
    if not gain > 0:
        raise SizingError(f"the integration gain is {gain:.3g}")
    pair = math.hypot(*(sigma[role] for role in PAIR))
    latch_n = math.hypot(*(sigma[role] for role in LATCH_N))
    latch_p = math.hypot(*(sigma[role] for role in LATCH_P))
    latch = math.hypot(latch_n, latch_p) / gain
    return math.hypot(pair, latch), {"gain": gain, "pair": pair, "latch_n": latch_n, "latch_p": latch_p,
                                     "latch_referred": latch}


def regeneration(state):
    """tau = C / (gm3 + gm5) at the balanced point, C being LP's capacitance with LN moving against it."""
    matrix = state.capacitances()
    capacitance = matrix["lp", "lp"] - matrix["lp", "ln"]
    gm3, gm5 = state.total("M3", "gm"), state.total("M5", "gm")
    if not (capacitance > 0 and gm3 > 0 and gm5 > 0):
        raise SizingError(f"the balanced point has C {capacitance:.3g} F, gm3 {gm3:.3g} S and gm5 {gm5:.3g} S, "
                          "which are not all positive")
    return capacitance / (gm3 + gm5), {"C": capacitance, "gm3": gm3, "gm5": gm5}


def swing_charge(states, matrices, names, net):
    """Charge (C) that VDD gives a net in one decision.

    names are the reset before the decision, the decision and the reset
    after it. A net rises either in the evaluation or in the reset that
    follows, and each rise is charged through the net's capacitance at the
    mean of its two ends.
    """
    total = 0.0
    for start, end in zip(names, names[1:]):
        rise = states[end].voltage(net) - states[start].voltage(net)
        if rise > 0:
            total += (matrices[start][net, net] + matrices[end][net, net]) / 2 * rise
    return total


def decision_energy(states, cell, index):
    """C V^2 of one case's decision (J), and each net's share."""
    names = case_states(index)
    matrices = {name: states[name].capacitances() for name in names}
    missing = [net for net in CHARGED if net not in cell.nets()]
    if missing:
        raise SizingError(f"{cell.path}: no net {', '.join(net.upper() for net in missing)} in {CELL}")
    shares = {net: swing_charge(states, matrices, names, net) * VDD for net in CHARGED}
    return sum(shares.values()), shares


# ngspice's own figures

def regeneration_deck(cell, model_lib):
    lines = ["* comparator sizing, regeneration from the balanced point", *header(model_lib),
             f".include {cell.path.resolve()}", f"VDD vdd 0 {VDD}", f"VCLK clk 0 {VDD}",
             f"VINP inp 0 {COMMON_MODE}", f"VINN inn 0 {COMMON_MODE}", cell.netlist.dut,
             f"VTIE tie 0 pwl(0 1 {TIE_OPEN:g} 1 {TIE_OPEN + 1e-12:g} 0)",
             "STIE_L xdut.lp xdut.ln tie 0 tie_switch", "STIE_X xdut.xp xdut.xn tie 0 tie_switch",
             f".model tie_switch sw(vt=0.5 vh=0 ron={TIE_RESISTANCE:g} roff=1e15)",
             f"IKICK 0 xdut.lp pulse(0 {KICK_CURRENT:g} {KICK_START:g} 0.1p 0.1p {KICK_WIDTH:g} 1)",
             ".control", "set num_threads=1",
             f"tran {REGENERATION_STEP:g} {REGENERATION_STOP:g} 0 {REGENERATION_STEP:g}",
             "write regeneration.raw v(xdut.lp) v(xdut.ln)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_growth(time_points, difference, window=FIT_WINDOW, residual=FIT_RESIDUAL):
    """Time constant (s) of the exponential growth of a difference, and the times that its fit spans.

    The fit takes ln|difference| from its first reach of the window's low
    end to its first reach of the high end.
    """
    time_points = np.asarray(time_points, dtype=float)
    magnitude = np.abs(np.asarray(difference, dtype=float))
    if time_points.shape != magnitude.shape or time_points.ndim != 1:
        raise SizingError("the times and the difference are not two runs of one length")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(magnitude))):
        raise SizingError("a time or difference that is not finite")
    low, high = window
    above = np.nonzero(magnitude >= low)[0]
    top = np.nonzero(magnitude >= high)[0]
    if not len(above) or not len(top):
        raise SizingError(f"the difference never grows from {low * 1e3:g} mV to {high * 1e3:g} mV")
    first, last = above[0], top[0]
    if np.any(magnitude[first:last + 1] < low):
        raise SizingError(f"the difference falls back under {low * 1e3:g} mV before it reaches {high * 1e3:g} mV")
    if last - first + 1 < FIT_POINTS:
        raise SizingError(f"only {last - first + 1} points between {low * 1e3:g} mV and {high * 1e3:g} mV, "
                          f"fewer than {FIT_POINTS}")
    span = time_points[first:last + 1]
    logarithm = np.log(magnitude[first:last + 1])
    slope, intercept = np.polyfit(span, logarithm, 1)
    if not slope > 0:
        raise SizingError("the difference does not grow")
    misfit = float(np.max(np.abs(logarithm - (slope * span + intercept))))
    if misfit > residual:
        raise SizingError(f"ln|LP - LN| lies up to {misfit:.3f} off its line, so its growth is not exponential")
    return 1 / slope, (float(span[0]), float(span[-1]))


def simulated_regeneration(cell, model_lib, folder):
    folder = Path(folder)
    simulate(regeneration_deck(cell, model_lib), folder)
    return read_regeneration(folder / "regeneration.raw")


def read_regeneration(path):
    waves = read_raw(path, ["time", "v(xdut.lp)", "v(xdut.ln)"])
    return fit_growth(np.real(waves["time"]), np.real(waves["v(xdut.lp)"] - waves["v(xdut.ln)"]))


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(output, name, count):
    """Every value printed as 'name = number', which must appear exactly count times."""
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() != name:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SizingError(f"{name}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SizingError(f"{name}: {match[2]!r} is not a finite number")
        found.append(value)
    if len(found) != count:
        raise SizingError(f"{name} is printed {len(found)} times, not {count}")
    return found


def latch_metered(cell, folder):
    """A copy of the netlist whose pfet latch draws VDD through a zero-volt source of its own inside the cell."""
    lines = []
    inside = False
    found = 0
    for line in cell.path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
        elif inside and words and words[0].lower() == ".ends":
            lines.append(f"{LATCH_SUPPLY} VDD latch_p_vdd 0")
            inside = False
        elif inside and words and words[-1].lower() == LATCH_CELL:
            words = [words[0], *("latch_p_vdd" if word.lower() == "vdd" else word for word in words[1:-1]), words[-1]]
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise SizingError(f"{cell.path}: {found} instances of {LATCH_CELL} in {CELL}, not one")
    path = Path(folder) / "metered.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def decide_deck(bench, netlist, model_lib):
    """The decide bench at tt_27, which also prints the energy that the pfet latch draws in each of its cases.

    The added lines take the run that the bench chose for each case and
    integrate the latch's supply power over the same period as the bench's
    energy_fj.
    """
    bench = Path(bench)
    if not bench.is_file():
        raise SizingError(f"{bench}: no decide bench")
    title, _, body = bench.read_text().partition("\n")
    head, marker, tail = body.replace("{vdd}", f"{VDD:g}").rpartition(".endc")
    if not marker:
        raise SizingError(f"{bench}: no .endc")
    metering = [
        f"foreach case {' '.join(str(index) for index in range(len(DECIDE_CASES)))}",
        "  let run = chosen[$case]",
        "  let start = run*10n + 5n",
        "  meas tran latch_edge when v(clk)=half rise=1 from=$&start",
        "  let latch_end = latch_edge + 10n",
        f"  let latch_power = v(vdd)*i(v.xdut.{LATCH_SUPPLY.lower()})",
        "  meas tran latch_drawn integ latch_power from=$&latch_edge to=$&latch_end",
        "  let latch_fj = latch_drawn*1e15",
        "  print latch_fj",
        "end",
    ]
    return "\n".join([title, *header(model_lib), f".include {Path(netlist).resolve()}", head.rstrip(), *metering,
                      marker + tail])


def simulated_energy(cell, model_lib, folder, bench=DECIDE_BENCH):
    """The decide bench's energy of each case and the share that the pfet latch draws, in J."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = simulate(decide_deck(bench, latch_metered(cell, folder), model_lib), folder)
    return read_energy(output)


def read_energy(output):
    energy = printed(output, "energy_fj", len(DECIDE_CASES))
    latch = printed(output, "latch_fj", len(DECIDE_CASES))
    for value in energy:
        if not value > 0:
            raise SizingError(f"the decide bench prints an energy of {value} fJ")
    return [value * 1e-15 for value in energy], [value * 1e-15 for value in latch]


def read_offset_sigma(path, samples=SAMPLES, corner=CORNER):
    """The offset sigma (V) that signoff sim left in its values table for the schematic at one corner."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no values table ({OFFSET_COMMAND} writes it)")
    try:
        rows = list(csv.DictReader(path.read_text().splitlines(), strict=True))
    except (csv.Error, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: garbled values table ({error})") from None
    found = [row for row in rows if row.get("row") == OFFSET_ROW]
    if len(found) != 1:
        raise SizingError(f"{path}: {len(found)} {OFFSET_ROW} rows, not one")
    row = found[0]
    where = f"{corner}, sigma of {samples} samples"
    checks = [(row.get("where") == where, f"is at {row.get('where')!r}, not {where!r}"),
              (row.get("unit") == "mV", f"is in {row.get('unit')!r}, not mV"),
              (row.get("netlist") == "schematic", f"is of the {row.get('netlist')!r} netlist, not the schematic")]
    for good, message in checks:
        if not good:
            raise SizingError(f"{path}: {OFFSET_ROW} {message}")
    try:
        value = float(row.get("value") or "")
    except ValueError:
        raise SizingError(f"{path}: {OFFSET_ROW} value {row.get('value')!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SizingError(f"{path}: {OFFSET_ROW} value {value} is not a positive number")
    return value * 1e-3


# comparison

def agrees(hand, simulated, fraction=AGREEMENT):
    """Whether a hand figure lies within the fraction of ngspice's."""
    return abs(hand - simulated) <= fraction * abs(simulated)


@dataclass
class Comparison:
    netlist: Path
    offset_values: Path
    offset: tuple
    tau: tuple
    energy: list
    terms: dict
    states: dict
    samples: int
    seconds: float


def compare(netlist, offset_values, work, jobs=2, model_lib=None, samples=MISMATCH_SAMPLES, bench=DECIDE_BENCH):
    """Each hand figure at tt_27 beside ngspice's, as (hand, ngspice) pairs; energy has one per decide case."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SizingError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    started = time.monotonic()
    work = Path(work)
    model_lib = Path(model_lib or kit().model_lib)
    cell = Cell.read(netlist)
    simulated_offset = read_offset_sigma(offset_values)
    work.mkdir(parents=True, exist_ok=True)
    header_path = work / "header.spice"
    header_path.write_text("\n".join(header(model_lib)) + "\n")

    tasks = {
        "energy": lambda: simulated_energy(cell, model_lib, work / "energy", bench),
        "regeneration": lambda: simulated_regeneration(cell, model_lib, work / "regeneration"),
        "mismatch": lambda: finger_sigma(cell.shapes(), work / "mismatch", model_lib, PROCESS, samples),
        "integration": lambda: cnoise.operate(header_path, cell.netlist, VDD, work / "integration",
                                              cnoise.PRECHARGED),
    }
    for name, settings in state_settings().items():
        tasks[name] = lambda name=name, settings=settings: run_state(cell, model_lib, work / name, name, **settings)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        errors = []
        result = {}
        for name, future in futures.items():
            try:
                result[name] = future.result()
            except SimulationError as error:
                errors.append(f"{name}: {error}")
    if errors:
        raise SizingError(f"{len(errors)} of {len(tasks)} runs failed\n  " + "\n  ".join(errors))

    states = {name: result[name] for name in state_settings()}
    check_states(states)
    _, integration = cnoise.hand_figure(cell.netlist, result["integration"])
    sigma = cell.device_sigma(result["mismatch"])
    offset, offset_terms = offset_sigma(sigma, integration)
    tau, tau_terms = regeneration(states["balanced"])
    simulated_tau, span = result["regeneration"]
    bench_energy, latch_energy = result["energy"]
    energy, shares = [], []
    for index in range(len(DECIDE_CASES)):
        hand, share = decision_energy(states, cell, index)
        energy.append((hand, bench_energy[index]))
        shares.append(share)
    terms = {"sigma": sigma, "integration": integration, "offset": offset_terms, "tau": tau_terms, "span": span,
             "shares": shares, "latch_energy": latch_energy}
    return Comparison(Path(netlist), Path(offset_values), (offset, simulated_offset), (tau, simulated_tau), energy,
                      terms, states, samples, time.monotonic() - started)


# report

def line(name, hand, simulated, unit, scale):
    return [name, f"{hand * scale:.4g}", f"{simulated * scale:.4g}", unit, f"{hand / simulated:.2f}",
            "yes" if agrees(hand, simulated) else "no"]


def report(comparison):
    found = comparison
    terms = found.terms
    offset = terms["offset"]
    integration = terms["integration"]
    sigma = terms["sigma"]
    tau = terms["tau"]
    rows = [line("offset sigma", *found.offset, "mV", 1e3),
            line("regeneration tau", *found.tau, "ps", 1e12)]
    rows += [line(f"energy, {label}", hand, simulated, "fJ", 1e15)
             for (label, _), (hand, simulated) in zip(DECIDE_CASES, found.energy)]
    net_rows = [[net.upper(), *(f"{share[net] * 1e15:.1f}" for share in terms["shares"])] for net in CHARGED]
    crowbar = [[label, f"{(simulated - hand) * 1e15:.1f}", f"{latch * 1e15:.1f}"]
               for (label, _), (hand, simulated), latch in zip(DECIDE_CASES, found.energy, terms["latch_energy"])]
    device = ", ".join(f"{role} {sigma[role] * 1e3:.2f} mV" for role in ROLES)
    start, end = terms["span"]
    out = [
        f"comparator sizing of {found.netlist} at {CORNER}, generated by python -m vibrant_tiles.adc.comparator_sizing",
        "",
        f"Every hand figure takes its small-signal values and capacitances from ngspice operating points of the "
        f"schematic at {CORNER} (VDD {VDD:g} V, inputs about {COMMON_MODE:g} V). A figure agrees with ngspice when "
        f"it lies within {AGREEMENT:.0%} of it.",
        "",
        table(["figure", "hand", "ngspice", "unit", "hand/ngspice", f"within {AGREEMENT:.0%}"], rows),
        "",
        "Offset",
        "",
        f"sigma_in^2 = sigma_pair^2 + (sigma_M3M4^2 + sigma_M5M6^2) / A^2, with A = gm1 V_thn / I_D the integration "
        f"gain at the first instant of evaluation (precharged nets held at VDD). VT sigma of each device from a "
        f"one-device Monte Carlo of the kit's {PROCESS}_mm section, {found.samples} samples per finger shape, its "
        f"fingers averaged: {device}.",
        f"gm1 {integration['gm1'] * 1e3:.3f} mS, I_D {integration['id'] * 1e6:.1f} uA and V_thn "
        f"{integration['v_thn']:.3f} V give A = {offset['gain']:.2f}. sigma_pair {offset['pair'] * 1e3:.2f} mV, "
        f"sigma_M3M4 {offset['latch_n'] * 1e3:.2f} mV, sigma_M5M6 {offset['latch_p'] * 1e3:.2f} mV, latch referred "
        f"to the input {offset['latch_referred'] * 1e3:.2f} mV.",
        f"ngspice's figure is the sigma of the offset bench's vos_mv over {SAMPLES} fixed-seed mismatch samples of "
        f"the schematic, read from {found.offset_values} ({OFFSET_COMMAND} writes it). A sigma of {SAMPLES} samples "
        f"has a sampling spread of {1 / math.sqrt(2 * (SAMPLES - 1)):.0%} (1 sigma).",
        "",
        "Regeneration",
        "",
        f"tau = C / (gm3 + gm5) at the balanced point (CLK high, inputs equal, LP tied to LN and XP to XN through "
        f"{TIE_RESISTANCE:g} ohm). C is LP's capacitance with LN moving against it, {tau['C'] * 1e15:.2f} fF, and "
        f"gm3 {tau['gm3'] * 1e3:.3f} mS and gm5 {tau['gm5'] * 1e3:.3f} mS are M3's and M5's, each over its fingers.",
        f"ngspice's figure is the inverse slope of ln|LP - LN| in a transient from the same point, the ties opened at "
        f"{TIE_OPEN * 1e12:g} ps and {KICK_CURRENT * KICK_WIDTH * 1e18:g} aC put into LP at {KICK_START * 1e12:g} ps, "
        f"fitted from {FIT_WINDOW[0] * 1e3:g} mV to {FIT_WINDOW[1] * 1e3:g} mV ({start * 1e12:.0f} ps to "
        f"{end * 1e12:.0f} ps).",
        "",
        "Energy",
        "",
        "E = VDD sum C_n dV_n over the nets that a decision charges from VDD, each rise (in the evaluation, "
        "or in the reset that follows it) taken through the net's capacitance at the mean of its two ends. The ends "
        "are operating points of the reset with the previous decision's outputs, the decision at the case's input "
        "and the reset after it. TAIL is left out because it floats in reset.",
        "ngspice's figure is the decide bench's energy_fj of each case. The energy that the pfet latch (M5, M6) draws "
        "over the same period is the crowbar current of regeneration with the recharge of the winning node's dip, "
        "which the hand figure leaves out.",
        "",
        "share of each net (fJ)",
        table(["net", *(label for label, _ in DECIDE_CASES)], net_rows),
        "",
        "difference and the pfet latch's share (fJ)",
        table(["case", "ngspice - hand", "pfet latch"], crowbar),
        "",
        f"runs took {found.seconds:.0f} s",
    ]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.adc.comparator_sizing",
                                     description="The comparator's hand figures beside ngspice's at tt_27.")
    parser.add_argument("--netlist", default="build/netlist/comparator.spice", help="the comparator's built netlist")
    parser.add_argument("--offset", default=str(OFFSET_VALUES),
                        help=f"values table of the offset run ({OFFSET_COMMAND} writes it)")
    parser.add_argument("--work", default="build/comparator_sizing", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    arguments = parser.parse_args(argv)
    try:
        print(report(compare(arguments.netlist, arguments.offset, arguments.work, arguments.jobs)))
    except (SimulationError, ValueError) as error:
        print(f"comparator sizing: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
