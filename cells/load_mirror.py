import sys
from pathlib import Path

from vibrant_tiles.build import load_currents, mos_primitive, write_netlist
from vibrant_tiles.primitive import Device, Primitive

# M3 and M4 with M11 beside them at the same L and current per um, in 3.75/0.5
# unit fingers. Each row is symmetric about its centre, and M3 and M4 swap the
# outer and inner places between the rows, so that a gradient symmetric about
# the centre cancels as well as a linear one. The wide load keeps N2 high
# enough for M2 at the top of the input range, and no wider, because M11's
# gate capacitance sits on N2.
ROW = "CCCCAACCBB" + "C" * 20 + "BBCCAACCCC"

LOAD_MIRROR = Primitive(
    name="load_mirror",
    device="pfet_01v8",
    w=30,
    l=0.5,
    fingers=8,
    pattern=f"{ROW}/{ROW.translate(str.maketrans('AB', 'BA'))}",
    devices={
        "A": Device("M3", {"d": "N1", "g": "N1", "s": "VDD"}),
        "B": Device("M4", {"d": "N2", "g": "N1", "s": "VDD"}),
        "C": Device("M11", {"d": "OUT", "g": "N2", "s": "VDD"}),
    },
    dummies=1,
    ring="ntap",
)


CURRENTS = Path(__file__).parent / "currents" / "load_mirror.json"

# N1 and N2 on mirrored buses, to meet the pair's drains below; OUT leaves at
# the bottom for the bias mirror and the Miller capacitor and at the top for
# the op-amp's output pin
BUSES = {"left": ["N1"], "right": ["N2", "OUT"]}
ORDER = (["N1", "N2", "OUT"], ["N2", "N1", "OUT"])
EXITS = (("N1", "left", "bottom"), ("N2", "right", "bottom"), ("OUT", "right", "bottom"), ("OUT", "right", "top"))


def build(build_dir="build"):
    return mos_primitive(LOAD_MIRROR, build_dir, load_currents(CURRENTS), BUSES, ORDER, EXITS)


def netlist(build_dir="build"):
    write_netlist(LOAD_MIRROR, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
