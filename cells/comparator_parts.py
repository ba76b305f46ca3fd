from pathlib import Path

from vibrant_tiles.build import load_currents, mos_primitive, write_netlist
from vibrant_tiles.cross import cross_coupled
from vibrant_tiles.primitive import Device, Primitive

# The StrongARM's cells, each in its own ring. Every pattern is the mirror
# image of itself about the cell's centre line, or of its other row, and the
# nets of the INP side (XP, LP, SP, OUTN) take the left buses, their twins the
# right ones, so that the block can mirror its wiring.

# 40/0.5 a side, 20 um2 for the offset, and wide drains for the integration
# nodes' capacitance, which sets the noise
PAIR = Primitive(
    name="comparator_pair",
    device="nfet_01v8",
    w=40,
    l=0.5,
    fingers=8,
    pattern="ABBAABBA/BAABBAAB",
    devices={
        "A": Device("M1", {"d": "XP", "g": "INP", "s": "TAIL"}),
        "B": Device("M2", {"d": "XN", "g": "INN", "s": "TAIL"}),
    },
    dummies=1,
    ring="ptap",
)

TAIL = Primitive(
    name="comparator_tail",
    device="nfet_01v8",
    w=4,
    l=0.15,
    fingers=4,
    pattern="AAAA/AAAA",
    devices={"A": Device("M0", {"d": "TAIL", "g": "CLK", "s": "VSS"})},
    dummies=1,
    ring="ptap",
)

LATCH_N = cross_coupled(name="comparator_latch_n", device="nfet_01v8", w=2, l=0.3, fingers=2, pattern="AADBB/BBDAA",
                       drains=("LP", "LN"), sources=("XP", "XN"), devices=("M3", "M4"))

LATCH_P = cross_coupled(name="comparator_latch_p", device="pfet_01v8", w=1, l=0.15, fingers=2, pattern="ABBA/BAAB",
                       drains=("LP", "LN"), sources=("VDD", "VDD"), devices=("M5", "M6"))

# the four precharge devices, each on one centroid with the others
PRECHARGE = Primitive(
    name="comparator_precharge",
    device="pfet_01v8",
    w=1,
    l=0.15,
    fingers=2,
    pattern="CCAABBEE/EEBBAACC",
    devices={
        "A": Device("M7", {"d": "LP", "g": "CLK", "s": "VDD"}),
        "B": Device("M8", {"d": "LN", "g": "CLK", "s": "VDD"}),
        "C": Device("M9", {"d": "XP", "g": "CLK", "s": "VDD"}),
        "E": Device("M10", {"d": "XN", "g": "CLK", "s": "VDD"}),
    },
    dummies=1,
    ring="ntap",
)

# the inverters from the latch nodes and the NOR set-reset latch. The
# inverters give both latch nodes one load whatever the latch holds: a NAND
# latch on LP and LN loaded them unequally and moved the trip point. The nfet
# row holds a dummy in its middle so that both cells are seven columns wide
# and their buses stand above one another.
LOGIC_N = Primitive(
    name="comparator_logic_n",
    device="nfet_01v8",
    w=0.5,
    l=0.15,
    fingers=1,
    pattern="ABCDEFG/GFEDCBA",
    devices={
        "A": Device("M11", {"d": "SP", "g": "LP", "s": "VSS"}),
        "B": Device("M13", {"d": "OUTN", "g": "SP", "s": "VSS"}),
        "C": Device("M14", {"d": "OUTN", "g": "OUTP", "s": "VSS"}),
        "E": Device("M16", {"d": "OUTP", "g": "OUTN", "s": "VSS"}),
        "F": Device("M15", {"d": "OUTP", "g": "SN", "s": "VSS"}),
        "G": Device("M12", {"d": "SN", "g": "LN", "s": "VSS"}),
    },
    dummies=1,
    ring="ptap",
)

LOGIC_P = Primitive(
    name="comparator_logic_p",
    device="pfet_01v8",
    w=0.5,
    l=0.15,
    fingers=1,
    pattern="ABCDEFG/GFEDCBA",
    devices={
        "A": Device("M17", {"d": "SP", "g": "LP", "s": "VDD"}),
        "B": Device("M19", {"d": "NA", "g": "SP", "s": "VDD"}),
        "C": Device("M20", {"d": "OUTN", "g": "OUTP", "s": "NA"}),
        "E": Device("M22", {"d": "OUTP", "g": "OUTN", "s": "NB"}),
        "F": Device("M21", {"d": "NB", "g": "SN", "s": "VDD"}),
        "G": Device("M18", {"d": "SN", "g": "LN", "s": "VDD"}),
    },
    dummies=1,
    ring="ntap",
)

# buses a side, and exits: (net, side, end)
LEFT_RIGHT = {
    "comparator_tail": ({"left": ["TAIL", "CLK"], "right": ["TAIL", "CLK"]},
                        (("TAIL", "left", "top"), ("TAIL", "right", "top"),
                         ("CLK", "left", "bottom"), ("CLK", "right", "bottom"))),
    "comparator_pair": ({"left": ["TAIL", "XP", "INP"], "right": ["TAIL", "XN", "INN"]},
                        (("XP", "left", "top"), ("XN", "right", "top"), ("TAIL", "left", "bottom"),
                         ("TAIL", "right", "bottom"), ("INP", "left", "bottom"), ("INN", "right", "bottom"))),
    "comparator_latch_n": ({"left": ["LP", "XP"], "right": ["LN", "XN"]},
                          (("XP", "left", "bottom"), ("XN", "right", "bottom"),
                           ("LP", "left", "top"), ("LN", "right", "top"))),
    "comparator_logic_n": ({"left": ["LP", "SP", "OUTN"], "right": ["LN", "SN", "OUTP"]},
                           (("LP", "left", "bottom"), ("LN", "right", "bottom"), ("SP", "left", "top"),
                            ("SN", "right", "top"), ("OUTN", "left", "top"), ("OUTP", "right", "top"))),
    "comparator_logic_p": ({"left": ["LP", "SP", "OUTN", "NA"], "right": ["LN", "SN", "OUTP", "NB"]},
                           (("LP", "left", "bottom"), ("LN", "right", "bottom"), ("SP", "left", "bottom"),
                            ("SN", "right", "bottom"), ("OUTN", "left", "bottom"), ("OUTP", "right", "bottom"))),
    "comparator_latch_p": ({"left": ["LP"], "right": ["LN"]},
                          (("LP", "left", "bottom"), ("LN", "right", "bottom"))),
    "comparator_precharge": ({"left": ["XP", "LP", "CLK"], "right": ["XN", "LN", "CLK"]},
                             (("XP", "left", "bottom"), ("XN", "right", "bottom"), ("LP", "left", "bottom"),
                              ("LN", "right", "bottom"), ("CLK", "left", "top"), ("CLK", "right", "top"))),
}

# track orders of the channels in turn, each from its row outward; every
# other channel swaps the twins, so that both sides cross the same tracks
SWAP = str.maketrans({"P": "N", "N": "P"})
FIRST_ORDERS = {
    "comparator_tail": ["CLK", "TAIL"],
    "comparator_pair": ["INP", "XP", "TAIL", "XN", "INN"],
    "comparator_latch_n": ["XP", "LP", "LN", "XN"],
    "comparator_latch_p": ["LP", "LN"],
    "comparator_precharge": ["CLK", "XP", "LP", "LN", "XN"],
    "comparator_logic_n": ["LP", "SP", "OUTN", "OUTP", "SN", "LN"],
    "comparator_logic_p": ["LP", "SP", "OUTN", "OUTP", "SN", "LN"],
}


def twin(net):
    return net if net in ("CLK", "TAIL") else net[:-1] + net[-1].translate(SWAP)


ORDERS = {name: (order, [twin(net) for net in order]) for name, order in FIRST_ORDERS.items()}

PARTS = {primitive.name: primitive for primitive in (TAIL, PAIR, LATCH_N, LATCH_P, PRECHARGE, LOGIC_N, LOGIC_P)}

CURRENTS = Path(__file__).parent / "currents"


def build(name, build_dir="build"):
    buses, exits = LEFT_RIGHT[name]
    return mos_primitive(PARTS[name], build_dir, load_currents(CURRENTS / f"{name}.json"), buses, ORDERS[name],
                         exits)


def netlist(name, build_dir="build"):
    write_netlist(PARTS[name], build_dir)
