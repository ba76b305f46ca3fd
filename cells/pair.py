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

# each side's wiring is the other's mirror image about the pair's centre line:
# M1's nets on the left, M2's on the right, the tail on both, and the track
# order reversed from one row to the next so that both drains cross the same
# tracks. The drains leave at the top for the load and the gates at the bottom.
BUSES = {"left": ["S", "D1", "G1"], "right": ["S", "D2", "G2"]}
ORDER = (["G1", "D1", "S", "D2", "G2"], ["G2", "D2", "S", "D1", "G1"])
EXITS = (("D1", "left", "top"), ("D2", "right", "top"), ("S", "left", "top"), ("S", "right", "top"),
         ("G1", "left", "bottom"), ("G2", "right", "bottom"))


def build(build_dir="build"):
    return mos_primitive(PAIR, build_dir, load_currents(CURRENTS), BUSES, ORDER, EXITS)


def netlist(build_dir="build"):
    write_netlist(PAIR, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
