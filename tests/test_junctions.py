import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import model_cards
from vibrant_tiles.ngspice import read_values, simulate
from vibrant_tiles.tech import LAYERS, MODELS

ROOT = Path(__file__).parent.parent
MODEL = MODELS["nfet_01v8"]


def instances(path):
    """Nets and upper-case parameters of every finger, by instance name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[5] == MODEL:
            found[words[0]] = (words[1:5], {key.upper(): float(value)
                                            for key, value in (word.split("=", 1) for word in words[6:])})
    return found


def drawn_strips(gds):
    """Area (um2), perimeter (um) and bordering gate count of each piece of diffusion between gates."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    gates = diff & poly
    strips = []
    for polygon in (diff - poly).each():
        bordering = gates.interacting(db.Region(polygon.sized(1))).count()
        strips.append((polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu, bordering))
    return strips


def test_inner_finger_of_the_pair_against_the_drawn_strips(pair_build):
    # a gate pitch of 0.93 um at L = 0.5 um leaves strips 0.43 um wide, 5 um tall,
    # and an inner finger takes half of the strip on each side
    nets, params = instances(pair_build / "netlist" / "pair.spice")["XM1_2"]
    assert nets[:3] == ["D1", "G1", "S"] or nets[:3] == ["S", "G1", "D1"]
    for key, value in (("AD", 1.075), ("AS", 1.075), ("PD", 5.43), ("PS", 5.43)):
        assert params[key] == pytest.approx(value, abs=1e-9), key


def test_every_finger_takes_its_share_of_the_drawn_strips(pair_build):
    strips = drawn_strips(pair_build / "gds" / "pair.gds")
    assert {bordering for _, _, bordering in strips} == {1, 2}
    shares = Counter()
    for area, perimeter, bordering in strips:
        shares[round(area / bordering, 4), round(perimeter / bordering, 4)] += bordering
    written = Counter()
    for _, params in instances(pair_build / "netlist" / "pair.spice").values():
        written[round(params["AD"], 4), round(params["PD"], 4)] += 1
        written[round(params["AS"], 4), round(params["PS"], 4)] += 1
    assert written == shares


def junction_capacitance(netlist, net, folder):
    """Drain and source junction capacitance on one net of the pair at its operating point, tt and 27 C."""
    terminals = []
    for name, (nets, _) in instances(netlist).items():
        for terminal, quantity in (("d", "capbd"), ("s", "capbs")):
            if nets["dgsb".index(terminal)] == net:
                terminals.append(f"@m.xdut.{name.lower()}.m{MODEL}[{quantity}]")
    assert terminals
    deck = "\n".join([f"* pair junctions on {net}", *model_cards("tt"), f".include {Path(netlist).resolve()}",
                      f".include {ROOT / 'benches' / 'op_pair.spice'}", ".temp 27", ".control", "op",
                      *(f"print {name}" for name in terminals), ".endc", ".end"]) + "\n"
    values = read_values(simulate(deck, folder), terminals)
    return sum(values.values())


def test_drain_junction_against_the_extracted_pair(pair_build, tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    for name in ("opamp.toml", "opamp.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, project / "signoff" / name)
    shutil.copytree(pair_build, project / "build")
    done = subprocess.run(["signoff", "extract", "signoff/opamp.toml", "pair"], cwd=project, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = project / "build" / "extracted" / "pair.spice"
    assert re.search(r"^X\S* .* ad=", extracted.read_text(), re.M)

    schematic = junction_capacitance(pair_build / "netlist" / "pair.spice", "D1", tmp_path / "schematic")
    layout = junction_capacitance(extracted, "D1", tmp_path / "extracted")
    assert schematic == pytest.approx(layout, rel=0.02)
    # without the areas ngspice takes none, and D1 shows well under half of it
    assert schematic > 2 * junction_capacitance(strip_areas(pair_build / "netlist" / "pair.spice", tmp_path), "D1",
                                                tmp_path / "bare")


def strip_areas(netlist, folder):
    bare = folder / "bare.spice"
    bare.write_text(re.sub(r" (AD|AS|PD|PS)=\S+", "", Path(netlist).read_text()))
    return bare
