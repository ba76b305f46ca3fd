from pathlib import Path

from vibrant_tiles.build import load_currents, mos_primitive, write_netlist
from vibrant_tiles.primitive import Device, Primitive

# definitions that the generators once drew wrong, kept as cells of their own so
# that the sign-off judges them in the kit's DRC and LVS beside the library:
# short gates, whose heads are wider than the gate, and two or three dummy rows
# on each edge, whose heads face the next dummy row
PAIR_DEVICES = {
    "A": Device("M1", {"d": "D1", "g": "G1", "s": "S"}),
    "B": Device("M2", {"d": "D2", "g": "G2", "s": "S"}),
}
PAIR_BUSES = {"left": ["S", "D1", "G1"], "right": ["S", "D2", "G2"]}
PAIR_EXITS = (("D1", "left", "top"), ("D2", "right", "top"), ("S", "left", "top"),
              ("G1", "left", "bottom"), ("G2", "right", "bottom"))

DEMOS = {
    "demo_npair": (
        Primitive(name="demo_npair", device="nfet_01v8", w=4, l=0.15, fingers=4, pattern="ABBA/BAAB",
                  devices=PAIR_DEVICES, dummies=2, ring="ptap"),
        PAIR_BUSES, PAIR_EXITS,
    ),
    "demo_ppair": (
        Primitive(name="demo_ppair", device="pfet_01v8", w=8, l=0.2, fingers=4, pattern="ABBA/BAAB",
                  devices=PAIR_DEVICES, dummies=3, ring="ntap"),
        PAIR_BUSES, PAIR_EXITS,
    ),
    # three rows, so that the last row's channel lies above it and the dummy
    # rows below face away from the array
    "demo_nmirror": (
        Primitive(name="demo_nmirror", device="nfet_01v8", w=6, l=0.25, fingers=6,
                  pattern="BBAABB/BBAABB/BBAABB",
                  devices={"A": Device("MA", {"d": "IREF", "g": "IREF", "s": "VSS"}),
                           "B": Device("MB", {"d": "OUT", "g": "IREF", "s": "VSS"})},
                  dummies=2, ring="ptap"),
        {"left": ["IREF"], "right": ["OUT"]},
        (("IREF", "left", "bottom"), ("OUT", "right", "top")),
    ),
}

CURRENTS = Path(__file__).parent / "currents"


def build(name, build_dir="build"):
    primitive, buses, exits = DEMOS[name]
    return mos_primitive(primitive, build_dir, load_currents(CURRENTS / f"{name}.json"), buses, exits=exits)


def netlist(name, build_dir="build"):
    write_netlist(DEMOS[name][0], build_dir)
