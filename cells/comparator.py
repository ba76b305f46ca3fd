import sys
from pathlib import Path

from cells import comparator_parts
from cells.comparator_parts import LATCH_N, LATCH_P, LOGIC_N, LOGIC_P, PAIR, PRECHARGE, TAIL
from cells.opamp import PIN, edge_pin, feeds_of, ring_edge
from vibrant_tiles import electromigration, router
from vibrant_tiles.assembly import AREA, CUTS, SPACE, WIDTH, Assembly, TrackChannel, pin_end
from vibrant_tiles.block import write_netlist
from vibrant_tiles.build import load_currents
from vibrant_tiles.primitive import Block
from vibrant_tiles.tech import kit, snap
from vibrant_tiles.views import write_views

# INP pulls XP down, so LP falls, SP rises and sets OUTP
COMPARATOR = Block(
    name="comparator",
    primitives=[TAIL, PAIR, LATCH_N, LOGIC_N, LOGIC_P, LATCH_P, PRECHARGE],
    nets={
        "comparator_tail.CLK": "CLK", "comparator_tail.TAIL": "TAIL", "comparator_tail.VSS": "VSS",
        "comparator_pair.INN": "INN", "comparator_pair.INP": "INP", "comparator_pair.TAIL": "TAIL",
        "comparator_pair.XN": "XN", "comparator_pair.XP": "XP", "comparator_pair.VSS": "VSS",
        "comparator_latch_n.LN": "LN", "comparator_latch_n.LP": "LP", "comparator_latch_n.XN": "XN",
        "comparator_latch_n.XP": "XP", "comparator_latch_n.VSS": "VSS",
        "comparator_logic_n.LN": "LN", "comparator_logic_n.LP": "LP", "comparator_logic_n.OUTN": "OUTN",
        "comparator_logic_n.OUTP": "OUTP", "comparator_logic_n.SN": "SN", "comparator_logic_n.SP": "SP",
        "comparator_logic_n.VSS": "VSS",
        "comparator_logic_p.LN": "LN", "comparator_logic_p.LP": "LP", "comparator_logic_p.NA": "NA",
        "comparator_logic_p.NB": "NB", "comparator_logic_p.OUTN": "OUTN", "comparator_logic_p.OUTP": "OUTP",
        "comparator_logic_p.SN": "SN", "comparator_logic_p.SP": "SP", "comparator_logic_p.VDD": "VDD",
        "comparator_latch_p.LN": "LN", "comparator_latch_p.LP": "LP", "comparator_latch_p.VDD": "VDD",
        "comparator_precharge.CLK": "CLK", "comparator_precharge.LN": "LN", "comparator_precharge.LP": "LP",
        "comparator_precharge.XN": "XN", "comparator_precharge.XP": "XP", "comparator_precharge.VDD": "VDD",
    },
    spec="comparator",
    ports=("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN"),
)

CURRENTS = Path(__file__).parent / "currents" / "comparator.json"

# the cells stand in one column, centred on the pair's centre line, the nfet
# cells below and the pfet cells above, each pair of neighbours joined across
# the gap between them; nets that pass a cell rise on met4 spines outside the
# column, each the mirror image of its twin
STACK = ("comparator_tail", "comparator_pair", "comparator_latch_n", "comparator_logic_n",
         "comparator_logic_p", "comparator_latch_p", "comparator_precharge")
GAP = 6.0               # between neighbouring cells' boundaries
EDGE = 4.0              # block edge to the cells and spines
SUPPLY = 1.0            # met1 that joins the rings
SPINE_CLEAR = 1.5       # widest cell to the first spine
SPINE_PITCH = 1.4
# extra space between a gap's tracks: the cells' pins stand 0.5 um apart, so
# two nets' drops can meet one x on neighbouring tracks
SPREAD = 0.5
# spines from the column outward, each net of the INP side on the left and its twin on the right
SPINES = (("LP", "LN"), ("XP", "XN"), ("OUTN", "OUTP"), ("CLK", "CLK"))
TWIN = {"XP": "XN", "LP": "LN", "SP": "SN", "OUTN": "OUTP", "INP": "INN", "TAIL": "TAIL", "CLK": "CLK"}
TWIN.update({twin: net for net, twin in list(TWIN.items())})


def netlist(build_dir="build"):
    return write_netlist(COMPARATOR, build_dir)


def build(build_dir="build"):
    build_dir = Path(build_dir)
    for name in STACK:
        comparator_parts.build(name, build_dir)
        write_views(name, build_dir)
    netlist(build_dir)

    currents = load_currents(CURRENTS)
    sizer = router.Sizer(currents, electromigration.read_limits(kit().tech_lef))
    block = Assembly("comparator", sizer, build_dir)

    def feeds(cell, device, terminal):
        return feeds_of(currents, cell, device, terminal)

    # what each net carries: the tail's current on TAIL and each side's on its
    # integration and latch nodes, the logic's on its own nets
    carries = {
        "TAIL": feeds("comparator_tail", "M0", "d"),
        "XP": feeds("comparator_pair", "M1", "d"), "XN": feeds("comparator_pair", "M2", "d"),
        "LP": feeds("comparator_latch_n", "M3", "d"), "LN": feeds("comparator_latch_n", "M4", "d"),
        "SP": feeds("comparator_logic_n", "M11", "d"), "SN": feeds("comparator_logic_n", "M12", "d"),
        "OUTN": feeds("comparator_logic_n", "M13", "d") + feeds("comparator_logic_n", "M14", "d"),
        "OUTP": feeds("comparator_logic_n", "M15", "d") + feeds("comparator_logic_n", "M16", "d"),
        "INP": feeds("comparator_pair", "M1", "g"), "INN": feeds("comparator_pair", "M2", "g"),
        "CLK": feeds("comparator_tail", "M0", "g") + feeds("comparator_precharge", "M7", "g"),
        "VSS": feeds("comparator_tail", "M0", "s") + feeds("comparator_logic_n", "M11", "s")
        + feeds("comparator_logic_n", "M12", "s"),
        "VDD": feeds("comparator_precharge", "M7", "s") + feeds("comparator_precharge", "M8", "s")
        + feeds("comparator_precharge", "M9", "s") + feeds("comparator_precharge", "M10", "s")
        + feeds("comparator_latch_p", "M5", "s") + feeds("comparator_latch_p", "M6", "s"),
    }

    # the column, each cell centred on x = 0
    placed = {}
    y = EDGE
    for name in STACK:
        _, box, _ = block.footprint(name)
        placed[name] = block.place(name, snap(-box.width() / 2), snap(y))
        y = snap(placed[name].boundary.top + GAP)
    half = max(max(-cell.boundary.left, cell.boundary.right) for cell in placed.values())
    spine_x = {}
    for index, (left, right) in enumerate(SPINES):
        offset = snap(half + SPINE_CLEAR + index * SPINE_PITCH)
        spine_x[left, "left"] = -offset
        spine_x[right, "right"] = offset

    # each gap: the nets joined across it, and those of them that also meet a spine there
    cells = [placed[name] for name in STACK]
    gaps = [(None, cells[0])] + list(zip(cells, cells[1:])) + [(cells[-1], None)]
    plans = (
        (["CLK"], ["CLK"]),
        (["TAIL"], []),
        (["XP"], ["XP"]),
        (["LP"], ["LP"]),
        (["SP", "OUTN", "LP"], ["LP", "OUTN"]),
        (["LP"], ["LP"]),
        (["XP", "LP"], ["XP", "LP"]),
        (["CLK"], ["CLK"]),
    )
    levels = []
    spans = {}
    drops = {}
    for index, ((below, above), (nets, spined)) in enumerate(zip(gaps, plans)):
        bottom = below.boundary.top if below else snap(above.boundary.bottom - GAP)
        top = above.boundary.bottom if above else snap(below.boundary.top + GAP)
        channel = TrackChannel(f"gap{index}", snap(bottom), snap(top))
        for net in nets:
            for name in (net, TWIN[net]) if TWIN[net] != net else (net,):
                for cell, side in ((below, "top"), (above, "bottom")):
                    for x, pin_y, width in pin_ends(cell, name, side):
                        channel.add(name, x, pin_y, width, carries[name])
                        drops.setdefault((index, name), []).append(x)
        for net in spined:
            for name, side in ((net, "left"), (TWIN[net], "right")):
                channel.tap(name, spine_x[name, side], carries[name])
                spans.setdefault((name, side), []).append(index)
        tracks = [[net, TWIN[net]] if TWIN[net] != net else [net] for net in nets]
        levels.append(channel.route(block, tracks, spread=SPREAD))
        fill_pads(block, drops, index, levels[index])

    # spines, each from its lowest tap to its highest, with OUTP and OUTN on to the top edge
    outline_top = snap(cells[-1].boundary.top + GAP + EDGE)
    for (net, side), indices in spans.items():
        x = spine_x[net, side]
        ys = [levels[index][net] for index in indices]
        for level in ys:
            block.stack(net, x, level, "met3", "met4", carries[net], along="y")
        end = outline_top if net in ("OUTP", "OUTN") else max(ys)
        block.wire(net, "met4", [(x, min(ys)), (x, end)], 0.0, carries[net])
        if net in ("OUTP", "OUTN"):
            width = block.sizer.width("met4", carries[net], WIDTH["met4"])
            block.drawing.label(net, "met4", x - width / 2, end - PIN, x + width / 2, end)

    # inner nets named on their tracks, for the own checks, LVS and the benches' probes
    for index, net in ((1, "TAIL"), (2, "XP"), (2, "XN"), (3, "LP"), (3, "LN"), (4, "SP"), (4, "SN")):
        x = min(drops[index, net], key=abs)
        block.name_net(net, "met3", x, levels[index][net])
    for net in ("NA", "NB"):
        box = placed["comparator_logic_p"].pin(net, "met1")[0][1]
        block.name_net(net, "met1", box.center().x, box.center().y)

    # INP and INN straight down past the tail, CLK from its track's middle, to the bottom edge
    outline_left = snap(min(spine_x.values()) - EDGE)
    outline = (outline_left, 0.0, -outline_left, outline_top)
    for net, which in (("INP", "left"), ("INN", "right")):
        x, pin_y, width = pin_end(placed["comparator_pair"], net, "met2", "bottom", which)
        edge_pin(block, net, "met2", x, pin_y, outline, "bottom", width, carries[net])
    block.stack("CLK", 0.0, levels[0]["CLK"], "met2", "met3", carries["CLK"], along="y")
    edge_pin(block, "CLK", "met2", 0.0, levels[0]["CLK"], outline, "bottom", 0.0, carries["CLK"])

    # supplies: neighbouring rings of one supply joined on both sides, VSS to the bottom edge, VDD to the top
    for below, above in zip(cells, cells[1:]):
        supply = ring_supply(below)
        if supply != ring_supply(above):
            continue
        reach = snap(min(-below.ring.left, below.ring.right, -above.ring.left, above.ring.right) - SUPPLY)
        for x in (-reach, reach):
            block.wire(supply, "met1", [(x, ring_edge(below, "top")), (x, ring_edge(above, "bottom"))], SUPPLY,
                       carries[supply])
    tail = placed["comparator_tail"]
    reach = snap(tail.ring.right - SUPPLY)
    for x in (-reach, reach):
        edge_pin(block, "VSS", "met1", x, ring_edge(tail, "bottom"), outline, "bottom", SUPPLY, carries["VSS"])
    precharge = placed["comparator_precharge"]
    edge_pin(block, "VDD", "met1", 0.0, ring_edge(precharge, "top"), outline, "top", SUPPLY, carries["VDD"])

    block.drawing.box("boundary", *outline)
    block.write(build_dir / "gds")
    return block


def pin_ends(cell, net, side):
    """Every end of the cell's met2 pins of a net that stands on the given edge of the cell."""
    if cell is None or net not in cell.pins:
        return []
    edge = cell.boundary.top if side == "top" else cell.boundary.bottom
    ends = []
    for which in ("left", "right"):
        try:
            found = pin_end(cell, net, "met2", side, which)
        except router.RoutingError:
            continue
        if found not in ends and abs(found[1] - edge) < 1e-6:
            ends.append(found)
    return ends


def fill_pads(block, drops, index, levels):
    """met3 over the notch between the cut pads of two drops of one net that stand close on its track."""
    rule = CUTS["via2"]
    half_x = rule["size"] / 2 + rule["enclose_above"][0]
    half_y = AREA["met3"] / (2 * half_x) / 2
    for (gap, net), xs in drops.items():
        if gap != index:
            continue
        xs = sorted(set(xs))
        for left, right in zip(xs, xs[1:]):
            if right - left < 2 * half_x + SPACE["met3"] + 0.5:
                block.drawing.box("met3", left - half_x, levels[net] - half_y, right + half_x, levels[net] + half_y)


def ring_supply(placed):
    return "VDD" if placed.name in ("comparator_logic_p", "comparator_latch_p", "comparator_precharge") else "VSS"


if __name__ == "__main__":
    build(*sys.argv[1:])
