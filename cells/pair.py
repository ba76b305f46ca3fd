import sys
from pathlib import Path

from vibrant_tiles.build import load_currents, mos_primitive, write_netlist
from vibrant_tiles.primitive import Device, Primitive

# 80/0.5 per side, wide for the offset and for the tail's headroom at the
# bottom of the input range
PAIR = Primitive(
    name="pair",
    device="nfet_01v8",
    w=80,
    l=0.5,
    fingers=16,
    pattern="ABBAABBAABBAABBA/BAABBAABBAABBAAB",
    devices={
        "A": Device("M1", {"d": "D1", "g": "G1", "s": "S"}),
        "B": Device("M2", {"d": "D2", "g": "G2", "s": "S"}),
    },
    dummies=1,
    ring="ptap",
)


CURRENTS = Path(__file__).parent / "currents" / "pair.json"


def build(build_dir="build"):
    return mos_primitive(PAIR, build_dir, load_currents(CURRENTS))


def netlist(build_dir="build"):
    write_netlist(PAIR, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
