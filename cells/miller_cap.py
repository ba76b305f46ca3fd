import sys

from vibrant_tiles.mim import mim_primitive, write_netlist
from vibrant_tiles.primitive import Device, Primitive

# fifteen units (1.41 pF), so that the Miller capacitance can be cut to a third
# by units; a unit is 3.7 um wide because the kit allows no met3 plate wider
# than 4 um
MILLER_CAP = Primitive(
    name="miller_cap",
    device="cap_mim_m3_1",
    w=3.7,
    l=12.1,
    fingers=1,
    pattern="AAAAA/AAAAA/AAAAA",
    devices={"A": Device("CC", {"top": "TOP", "bottom": "BOT"})},
    dummies=1,
    ring="ptap",
)


def build(build_dir="build"):
    return mim_primitive(MILLER_CAP, build_dir)


def netlist(build_dir="build"):
    write_netlist(MILLER_CAP, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
