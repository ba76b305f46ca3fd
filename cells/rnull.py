import sys

from vibrant_tiles.primitive import Device, Primitive
from vibrant_tiles.resistor import resistor_primitive, write_netlist

# two legs of one 2.0 kOhm segment in parallel give RZ of 1.0 kOhm; each
# segment adds about 960 Ohm of head in the kit's model, which sets how low
# one segment can go
RNULL = Primitive(
    name="rnull",
    device="res_high_po_0p35",
    w=0.35,
    l=1.04,
    fingers=1,
    pattern="RR",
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
