from dataclasses import dataclass, field

from . import tech

TERMINALS = {"nfet_01v8": {"d", "g", "s"}, "pfet_01v8": {"d", "g", "s"}, "cap_mim_m3_1": {"top", "bottom"},
             "res_high_po_0p35": {"r0", "r1"}}
# body width that each fixed-width resistor device is drawn and modelled at
RESISTORS = {"res_high_po_0p35": 0.35}
# Magic takes this much of the marked body into the head at each end, and what
# is left must be no narrower than the body is wide (P+ poly.1a)
HEAD_OVERLAP = 0.08
RING_TYPES = ("ptap", "ntap")
DUMMY = "D"


class DefinitionError(ValueError):
    def __init__(self, owner, field_name, message):
        super().__init__(f"{owner}: {field_name}: {message}")
        self.field = field_name


@dataclass(frozen=True)
class Device:
    """One device of a primitive and the nets on its terminals."""

    name: str
    nets: dict

    def net(self, terminal):
        return self.nets[terminal]


@dataclass
class Primitive:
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
        tech.kit(self.kit)
        self._check()

    def _fail(self, field_name, message):
        raise DefinitionError(f"primitive {self.name}", field_name, message)

    def _check(self):
        if self.device not in tech.MODELS:
            self._fail("device", f"unknown device {self.device!r}, known devices are {', '.join(tech.MODELS)}")
        if self.ring not in RING_TYPES:
            self._fail("ring", f"unknown ring type {self.ring!r}, use ptap or ntap")
        if not isinstance(self.dummies, int) or self.dummies < 0:
            self._fail("dummies", f"dummy count must be a whole number of zero or more, not {self.dummies!r}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            self._fail("fingers", f"finger count must be a whole number of one or more, not {self.fingers!r}")
        for name, value in (("w", self.w), ("l", self.l)):
            if not value > 0:
                self._fail(name, f"must be positive, not {value!r}")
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
        if self.device in RESISTORS:
            self._check_resistor(rows)

    def _check_resistor(self, rows):
        width = RESISTORS[self.device]
        if abs(self.w - width) > 1e-9:
            self._fail("w", f"{self.device} has the fixed width {width} um, not {self.w!r}")
        if abs(tech.snap(self.l) - self.l) > 1e-9:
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
