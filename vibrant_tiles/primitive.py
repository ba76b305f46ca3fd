import math
import re
from dataclasses import dataclass, field

from . import tech
from .definition import DUMMY, DefinitionError
from .tiler import strip_nets, tile

TERMINALS = {"nfet_01v8": {"d", "g", "s"}, "pfet_01v8": {"d", "g", "s"}, "cap_mim_m3_1": {"top", "bottom"},
             "res_high_po_0p35": {"r0", "r1"}}
# the ring whose tap suits each transistor: an nfet sits in the p substrate, a
# pfet in the nwell that an ntap ring draws over everything that it encloses
MOS_RINGS = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}
# the shortest and longest L and finger width, in um, that the kit draws and
# models for each transistor: L from poly.1a and W from difftap.2, and the
# bins of the kit's binned ngspice models (sky130_fd_pr__nfet_01v8__tt.pm3.spice
# and its pfet twin), which cover L 0.15 to 100 um and W 0.36 (nfet) and
# 0.42 um (pfet) to 100 um without a hole
MOS_SIZES = {
    "nfet_01v8": {"l": (0.15, 100.0), "w": (0.42, 100.0)},
    "pfet_01v8": {"l": (0.15, 100.0), "w": (0.42, 100.0)},
}
MOS_RULES = {"l": "poly.1a and the kit's model bins", "w": "difftap.2 and the kit's model bins"}
# the narrowest MIM unit that the kit draws (capm.1)
MIM_MINIMUM = 1.0
# body width that each fixed-width resistor device is drawn and modelled at
RESISTORS = {"res_high_po_0p35": 0.35}
# Magic takes this much of the marked body into the head at each end, and what
# is left must be no narrower than the body is wide (P+ poly.1a)
HEAD_OVERLAP = 0.08
RING_TYPES = ("ptap", "ntap")
OUTER_TERMINALS = ("d", "s")
# the base name of the netlist's dummy instances (DUM_1, DUM_2 and so on)
DUMMY_BASE = "DUM"
# a name that SPICE, GDS and xschem all take as it is written
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# net names that ngspice takes as its ground node, whatever the netlist means by them
GROUND_NAMES = {"0", "gnd", "gnd!"}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool)


@dataclass(frozen=True)
class Device:
    """One device of a primitive and the nets on its terminals.

    name is the device's SPICE name (M1, C1, R1). nets maps each terminal to
    its net: d, g and s for nfet_01v8 and pfet_01v8, top and bottom for
    cap_mim_m3_1, r0 and r1 for res_high_po_0p35. Drain and source must
    differ, and no net may be named GND or 0, which ngspice takes as ground.

    outer is the terminal, d or s, that a run of this transistor's fingers
    puts on its first strip where the row leaves the choice, so on both ends
    of an even run. The drain (d) is the default.
    """

    name: str
    nets: dict
    outer: str = "d"

    def net(self, terminal):
        return self.nets[terminal]


@dataclass
class Primitive:
    """A cell of one device type: its devices, their pattern, its dummies and its ring.

    name      the cell's name in the netlist and the GDS, a SPICE identifier
    device    nfet_01v8, pfet_01v8, cap_mim_m3_1 or res_high_po_0p35
    w         total width in um of one device of multiplier 1, split over its fingers;
              a MIM unit's side, or the resistor's fixed 0.35 um
    l         gate length, the other side of a MIM unit, or one resistor segment's length, in um
    fingers   gates of a device of multiplier 1, or segments in series in each resistor leg
    pattern   rows from the top separated by /, one letter a unit, D for a dummy inside
              the pattern; a letter that appears k x fingers times is a device of multiplier k
    devices   each pattern letter's Device
    dummies   dummy rows and columns on each edge, one or more
    ring      ptap (tied to VSS) for an nfet, a MIM array or a resistor, ntap (tied to VDD)
              for a pfet
    kit       sky130A

    A definition that cannot be drawn as stated raises DefinitionError, which
    names the primitive and the field. The README, "Own primitives", gives
    the calls that build it.
    """

    name: str
    device: str
    w: float
    l: float
    fingers: int
    pattern: str
    devices: dict
    dummies: int = 1
    ring: str = "ptap"
    kit: str = "sky130A"

    def __post_init__(self):
        self._check_types()
        tech.kit(self.kit)
        self._check()

    def _fail(self, field_name, message):
        raise DefinitionError(f"primitive {self.name}", field_name, message)

    def _check_types(self):
        """Fields of the wrong type are refused here, before any of them is used."""
        if not isinstance(self.name, str) or not IDENTIFIER.fullmatch(self.name):
            self._fail("name", f"{self.name!r} is not a SPICE identifier (a letter or _, then letters, digits or _), "
                               f"which the netlist's .subckt line and the GDS cell name need")
        for name in ("device", "pattern", "ring", "kit"):
            if not isinstance(getattr(self, name), str):
                self._fail(name, f"must be a string, not {getattr(self, name)!r}")
        for name in ("w", "l"):
            value = getattr(self, name)
            if not is_number(value):
                self._fail(name, f"must be a finite number of um, not {value!r}")
        for name in ("fingers", "dummies"):
            value = getattr(self, name)
            if not is_count(value):
                self._fail(name, f"must be a whole number, not {value!r}")
        if not isinstance(self.devices, dict) or not self.devices:
            self._fail("devices", f"must be a dict of pattern letters to Device, not {self.devices!r}")
        for letter, device in self.devices.items():
            if not isinstance(letter, str) or len(letter) != 1 or letter == "/":
                self._fail("devices", f"key {letter!r} is not one pattern letter")
            if not isinstance(device, Device):
                self._fail("devices", f"letter {letter} holds {device!r}, not a Device")
            if not isinstance(device.name, str) or not IDENTIFIER.fullmatch(device.name):
                self._fail("devices", f"device name {device.name!r} ({letter}) is not a SPICE identifier")
            if not isinstance(device.nets, dict):
                self._fail("devices", f"device {device.name} holds nets {device.nets!r}, not a dict")
            if device.outer not in OUTER_TERMINALS:
                self._fail("devices", f"device {device.name} has outer {device.outer!r}, not d or s")
            if device.outer != "d" and self.device not in MOS_RINGS:
                self._fail("devices", f"device {device.name} has outer {device.outer!r}, but a {self.device} "
                                      f"has no drain or source to put on the outer strips")
            for terminal, net in device.nets.items():
                if isinstance(net, str) and net.lower() in GROUND_NAMES:
                    self._fail("devices", f"device {device.name}: net {net!r} on {terminal} is ngspice's ground "
                                          f"node, so a testbench could not hold it apart; name it VSS or another net")
                if not isinstance(net, str) or not IDENTIFIER.fullmatch(net):
                    self._fail("devices", f"device {device.name}: net {net!r} on {terminal} is not a SPICE identifier")

    def _check(self):
        if self.device not in tech.MODELS:
            self._fail("device", f"unknown device {self.device!r}, known devices are {', '.join(tech.MODELS)}")
        if self.ring not in RING_TYPES:
            self._fail("ring", f"unknown ring type {self.ring!r}, use ptap or ntap")
        if self.dummies < 1:
            self._fail("dummies", f"dummy count must be one or more, not {self.dummies}: the dummies on each edge "
                                  f"carry the array's outer strips and heads to the ring")
        if self.fingers < 1:
            self._fail("fingers", f"finger count must be one or more, not {self.fingers}")
        for name, value in (("w", self.w), ("l", self.l)):
            if not value > 0:
                self._fail(name, f"must be positive, not {value!r}")
        spaces = [index for index, character in enumerate(self.pattern) if character.isspace()]
        if spaces:
            self._fail("pattern", f"{self.pattern!r} holds white space at position {spaces[0]}; "
                                  f"rows are letters only, separated by /")
        rows = self.rows
        if not rows or not all(rows):
            self._fail("pattern", f"empty row in {self.pattern!r}")
        if len({len(row) for row in rows}) != 1:
            lengths = ", ".join(str(len(row)) for row in rows)
            self._fail("pattern", f"rows of {self.pattern!r} differ in length ({lengths})")
        letters = set("".join(rows))
        if DUMMY in self.devices:
            self._fail("devices", f"letter {DUMMY} is reserved for dummies")
        for letter in sorted(letters - {DUMMY}):
            if letter not in self.devices:
                self._fail("pattern", f"letter {letter!r} has no device")
        seen = {}
        for letter, device in self.devices.items():
            key = device.name.lower()
            if key == DUMMY_BASE.lower():
                self._fail("devices", f"device name {device.name} ({letter}) is the dummies' own")
            if key in seen:
                self._fail("devices", f"letters {seen[key]} and {letter} both name device {device.name}; "
                                      f"SPICE names ignore case, and each letter needs a name of its own")
            seen[key] = letter
        for letter, device in self.devices.items():
            count = "".join(rows).count(letter)
            if count == 0:
                self._fail("devices", f"device {device.name} ({letter}) is not in the pattern")
            if count % self.fingers:
                self._fail("fingers", f"device {device.name} has {count} units, not a multiple of {self.fingers}")
        terminals = TERMINALS.get(self.device, set())
        if terminals:
            for device in self.devices.values():
                missing = terminals - set(device.nets)
                if missing:
                    self._fail("devices", f"device {device.name} lacks nets for {', '.join(sorted(missing))}")
                extra = set(device.nets) - terminals
                if extra:
                    self._fail("devices", f"device {device.name} has no terminal {', '.join(sorted(extra))}")
        if self.device in RESISTORS:
            self._check_resistor(rows)
        elif self.device in MOS_RINGS:
            self._check_mos()
        else:
            self._check_mim()

    def _check_mos(self):
        ring = MOS_RINGS[self.device]
        if self.ring != ring:
            if ring == "ntap":
                well = "in the nwell that an ntap ring draws"
            else:
                well = "in the p substrate, which an ntap ring would cover with nwell"
            self._fail("ring", f"a {self.device} takes a {ring} ring ({well}), not {self.ring}")
        sizes = MOS_SIZES[self.device]
        for name, value, what in (("l", self.l, "L"), ("w", self.w / self.fingers, "finger width W/fingers")):
            low, high = sizes[name]
            if not low - 1e-9 <= value <= high + 1e-9:
                self._fail(name, f"{what} {value:.6g} um is outside {low} to {high} um for {self.device} "
                                 f"({MOS_RULES[name]})")
            if not tech.on_grid(value):
                self._fail(name, f"{what} {value:.6g} um is off the {tech.GRID} um grid, and is not rounded")
        for device in self.devices.values():
            if device.net("d") == device.net("s"):
                self._fail("devices", f"device {device.name} has its drain and source on one net "
                                      f"({device.net('d')}), so it carries no current")
        self._check_sharing()

    def _check_sharing(self):
        tiling = tile(self)
        for row in range(tiling.rows):
            letters = [unit.letter for unit in tiling.row(row)]
            strip_nets(letters, self.devices, self.supply, owner=f"primitive {self.name}", row=row)

    def _check_mim(self):
        for name, value in (("w", self.w), ("l", self.l)):
            if not tech.on_grid(value):
                self._fail(name, f"unit side {value!r} um is off the {tech.GRID} um grid, and is not rounded")
            if value < MIM_MINIMUM - 1e-9:
                self._fail(name, f"unit side {value!r} um is under the {MIM_MINIMUM} um of capm.1")

    def _check_resistor(self, rows):
        width = RESISTORS[self.device]
        if abs(self.w - width) > 1e-9:
            self._fail("w", f"{self.device} has the fixed width {width} um, not {self.w!r}")
        if not tech.on_grid(self.l):
            self._fail("l", f"segment length {self.l!r} um is off the {tech.GRID} um grid")
        shortest = tech.snap(width + 2 * HEAD_OVERLAP)
        if self.l < shortest - 1e-9:
            self._fail("l", f"segment length {self.l!r} um is under the {shortest} um that {self.device} needs")
        if len(rows) != 1 or DUMMY in rows[0]:
            self._fail("pattern", f"resistor segments lie in one row and dummies come from the count, "
                                  f"not {self.pattern!r}")
        if len(self.devices) != 1:
            self._fail("devices", f"a resistor primitive holds one device, not {len(self.devices)}")
        if self.ring != "ptap":
            self._fail("ring", f"a resistor is drawn in a ptap ring, not {self.ring}")

    @property
    def rows(self):
        return self.pattern.split("/")

    @property
    def unit_w(self):
        return tech.snap(self.w / self.fingers)

    @property
    def supply(self):
        return "VSS" if self.ring == "ptap" else "VDD"

    def multiplier(self, letter):
        return "".join(self.rows).count(letter) // self.fingers


@dataclass
class Block:
    """Primitives and the nets that join their terminals."""

    name: str
    primitives: list
    nets: dict = field(default_factory=dict)
    spec: str = ""
    ports: tuple = ()

    def __post_init__(self):
        names = [primitive.name for primitive in self.primitives]
        duplicates = sorted({name for name in names if names.count(name) > 1})
        if duplicates:
            raise DefinitionError(f"block {self.name}", "primitives", f"repeated names {', '.join(duplicates)}")
        for key in self.nets:
            primitive, _, terminal = key.partition(".")
            if primitive not in names or not terminal:
                raise DefinitionError(f"block {self.name}", "nets", f"{key!r} names no primitive terminal")
