import sys

from vibrant_tiles.primitive import Device, Primitive
from vibrant_tiles.resistor import resistor_primitive, write_netlist

# six segments of 4 um in parallel give RZ of 0.82 kOhm at tt_27. A long body
# keeps the head, whose resistance the kit's two model sets disagree on (the
# binned one reads it 1.6 times higher at -40 C with res high), to a fifth of
# each segment, so RZ spans 0.69 to 1.02 kOhm over the corners under both.
# Above about 1 kOhm at -40 C the zero falls below the crossover and the
# phase margin collapses, and below about 0.7 kOhm at 125 C it rises too far
# to help.
RNULL = Primitive(
    name="rnull",
    device="res_high_po_0p35",
    w=0.35,
    l=4,
    fingers=1,
    pattern="RRRRRR",
    devices={"R": Device("R", {"r0": "RA", "r1": "RB"})},
    dummies=1,
    ring="ptap",
)


def build(build_dir="build"):
    return resistor_primitive(RNULL, build_dir)


def netlist(build_dir="build"):
    write_netlist(RNULL, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
