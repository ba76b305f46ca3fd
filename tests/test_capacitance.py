import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from cells import cdac6
from vibrant_tiles import capacitance
from vibrant_tiles.mim import mim_primitive, write_netlist
from vibrant_tiles.tech import LAYERS

BOTTOMS = ["B0", "B1", "B2", "B3", "B4", "B5", "BT"]
CASES = Path(__file__).parent / "cases" / "capacitance"


def netlist(folder, side):
    write_netlist(dataclasses.replace(cdac6.CDAC6, w=side, l=side), folder)
    return folder / "netlist" / "cdac6.spice"


@pytest.fixture(scope="module")
def drawing(tmp_path_factory):
    """The schematic and layout of cdac6 with 2.2 um units."""
    folder = tmp_path_factory.mktemp("cdac6")
    mim_primitive(dataclasses.replace(cdac6.CDAC6, w=2.2, l=2.2), folder)
    return folder / "netlist" / "cdac6.spice", folder / "gds" / "cdac6.gds"


def hand_figure(schematic, gds):
    units, _ = capacitance.mim_figure(schematic, "cdac6", set(BOTTOMS))
    return units + capacitance.wiring_figure(gds, set(BOTTOMS))


def test_measurement_of_the_units_matches_the_hand_figure(tmp_path):
    path = netlist(tmp_path, 2.2)
    measured = capacitance.measure(path, "cdac6", BOTTOMS, "TOP", folder=tmp_path / "run")
    hand, units = capacitance.mim_figure(path, "cdac6", set(BOTTOMS))
    assert units == 128
    # 128 x 2 fF/um2 x 2.35 um x 2.35 um
    assert hand == pytest.approx(1.41376e-12, rel=1e-4)
    assert measured == pytest.approx(hand, rel=0.01)


def test_only_the_driven_plates_count(tmp_path):
    path = netlist(tmp_path, 2.2)
    measured = capacitance.measure(path, "cdac6", ["B5"], "TOP", folder=tmp_path / "run")
    assert measured == pytest.approx(64 * 2e-15 * 2.35 ** 2, rel=0.01)


@pytest.mark.parametrize("side, status", [(2.55, 0), (2.7, 1)])
def test_array_past_the_load_fails(tmp_path, side, status, capsys):
    # 128 units of 2.7 um give 2.08 pF, of 2.55 um 1.87 pF; the schematic has
    # no wiring, so it is measured against the load alone
    path = netlist(tmp_path, side)
    assert capacitance.main(["--out", str(tmp_path / "run"), str(path)]) == status
    assert ("FAIL" in capsys.readouterr().out) == bool(status)


def test_measurement_far_from_the_hand_figure_fails(tmp_path, drawing, capsys):
    # 1.87 pF of 2.55 um units against the 1.63 pF hand figure of the 2.2 um drawing
    measured = netlist(tmp_path, 2.55)
    schematic, gds = drawing
    arguments = ["--out", str(tmp_path / "run"), "--schematic", str(schematic), "--gds", str(gds), str(measured)]
    assert capacitance.main(arguments) == 1
    assert "within 10%: FAIL" in capsys.readouterr().out


# steps of 0.01% and 1e-9 either side of the limit; the limit itself is not a
# case because hand x 1.1 in double precision lies above 10% and fails
@pytest.mark.parametrize("factor, status", [
    (1.0999, 0), (1.1001, 1), (0.9001, 0), (0.8999, 1),
    (1.1 - 1e-9, 0), (1.1 + 1e-9, 1), (0.9 + 1e-9, 0), (0.9 - 1e-9, 1),
])
def test_agreement_limit_either_side(drawing, monkeypatch, capsys, factor, status):
    schematic, gds = drawing
    hand = hand_figure(schematic, gds)
    monkeypatch.setattr(capacitance, "measure", lambda *args, **keywords: hand * factor)
    assert capacitance.main(["--schematic", str(schematic), "--gds", str(gds), str(schematic)]) == status
    output = capsys.readouterr().out
    assert "hand figure 1.6322 pF" in output
    assert ("within 10%: FAIL" in output) == bool(status)


@pytest.mark.parametrize("limits, message", [
    ("no_tt_27.toml", "no corner tt_27"),
    ("tt_27_at_ss.toml", "corner tt_27 is not tt at 27 C"),
])
def test_hand_figure_without_a_nominal_corner_fails(drawing, monkeypatch, capsys, limits, message):
    schematic, gds = drawing
    monkeypatch.setattr(capacitance, "measure", lambda *args, **keywords: hand_figure(schematic, gds))
    arguments = ["--limits", str(CASES / limits), "--schematic", str(schematic), "--gds", str(gds), str(schematic)]
    assert capacitance.main(arguments) == 1
    output = capsys.readouterr().out
    assert f"FAIL: {CASES / limits}: {message}" in output
    assert "measured at" not in output


def test_corners_without_tt_27_serve_the_load_alone(drawing, monkeypatch, capsys):
    schematic, _ = drawing
    monkeypatch.setattr(capacitance, "measure", lambda *args, **keywords: 1.6e-12)
    assert capacitance.main(["--limits", str(CASES / "no_tt_27.toml"), str(schematic)]) == 0
    assert "ss_125: 1.6000 pF" in capsys.readouterr().out


@pytest.mark.parametrize("given", ["--schematic", "--gds"])
def test_hand_figure_needs_both_schematic_and_gds(drawing, monkeypatch, capsys, given):
    schematic, gds = drawing
    monkeypatch.setattr(capacitance, "measure", lambda *args, **keywords: hand_figure(schematic, gds))
    path = schematic if given == "--schematic" else gds
    assert capacitance.main([given, str(path), str(schematic)]) == 1
    assert "FAIL: the hand figure needs both --schematic and --gds" in capsys.readouterr().out


GARBLED = {
    "resistor": "R1 B0 VSS 1k",
    "other model": "XG TOP B0 no_such_model W=2.2 L=2.2",
    "no L": "XG TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2.2",
    "L with a unit": "XG TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2u",
    "multiplier": "XG TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 M=2",
    "dummy without W": "XG VSS VSS sky130_fd_pr__cap_mim_m3_1 L=2.2",
    "continuation": "+ M=2",
}


@pytest.mark.parametrize("line", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_line_in_the_schematic_fails(tmp_path, drawing, monkeypatch, capsys, line):
    schematic, gds = drawing
    monkeypatch.setattr(capacitance, "measure", lambda *args, **keywords: hand_figure(schematic, gds))
    lines = schematic.read_text().splitlines()
    assert lines[1].startswith(".subckt cdac6 ")
    garbled = tmp_path / "cdac6.spice"
    garbled.write_text("\n".join(lines[:2] + [line] + lines[2:]) + "\n")
    assert capacitance.main(["--schematic", str(garbled), "--gds", str(gds), str(schematic)]) == 1
    assert f"FAIL: {garbled}:3: " in capsys.readouterr().out


def test_schematic_without_ends_fails(tmp_path, drawing):
    schematic, _ = drawing
    lines = schematic.read_text().splitlines()
    assert lines[-1].startswith(".ends")
    garbled = tmp_path / "cdac6.spice"
    garbled.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(capacitance.CapacitanceError, match="has no .ends"):
        capacitance.mim_figure(garbled, "cdac6", set(BOTTOMS))


def test_comments_and_blank_lines_in_the_schematic_are_read(tmp_path, drawing):
    schematic, _ = drawing
    lines = schematic.read_text().splitlines()
    commented = tmp_path / "cdac6.spice"
    commented.write_text("\n".join(lines[:2] + ["* bottom plates", ""] + lines[2:]) + "\n")
    assert capacitance.mim_figure(commented, "cdac6", set(BOTTOMS)) == capacitance.mim_figure(
        schematic, "cdac6", set(BOTTOMS))


def test_wiring_figure_counts_the_driven_net_on_every_metal(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("wires")

    def draw(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top_edge))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, x, y))

    # B0: an L of two overlapping met1 boxes, met2 on a via, met3 on a via2
    draw("met1", 0, 0, 4, 1)
    draw("met1", 0, 0, 1, 3)
    draw("via", 0.4, 0.4, 0.55, 0.55)
    draw("met2", 0, 0, 1, 5)
    draw("via2", 0.4, 4.0, 0.6, 4.2)
    draw("met3", 0, 3, 2, 9)
    label("met1.label", "B0", 3.5, 0.5)

    # TOP: one met2 box that must not count
    draw("met2", 6, 0, 8, 2)
    label("met2.label", "TOP", 7, 1)

    gds = tmp_path / "wires.gds"
    layout.write(str(gds))

    # area in um2 and perimeter in um of each metal of B0
    drawn = {"met1": (6, 14), "met2": (5, 12), "met3": (12, 16)}
    expected = 1e-18 * sum(area * capacitance.METAL_TO_SUBSTRATE[layer][0]
                           + perimeter * capacitance.METAL_TO_SUBSTRATE[layer][1]
                           for layer, (area, perimeter) in drawn.items())
    assert expected == pytest.approx(2.06756e-15, rel=1e-9)
    assert capacitance.wiring_figure(gds, {"B0"}) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(capacitance.CapacitanceError, match="no net B9"):
        capacitance.wiring_figure(gds, {"B0", "B9"})


def test_missing_netlist_fails(tmp_path, capsys):
    assert capacitance.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().out


def test_garbled_netlist_fails(tmp_path, capsys):
    path = netlist(tmp_path, 2.2)
    path.write_text(path.read_text().replace("sky130_fd_pr__cap_mim_m3_1", "no_such_model", 3))
    assert capacitance.main(["--out", str(tmp_path / "run"), str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_cell_without_the_driven_port_fails(tmp_path):
    path = netlist(tmp_path, 2.2)
    with pytest.raises(capacitance.CapacitanceError, match="no port B9"):
        capacitance.measure(path, "cdac6", ["B9"], "TOP", folder=tmp_path / "run")


@pytest.mark.parametrize("figures", [(1.5e-12, 2.1e-12), (2.1e-12, 1.5e-12)])
def test_largest_corner_is_held_against_the_load_in_either_order(tmp_path, monkeypatch, capsys, figures):
    path = netlist(tmp_path, 2.2)
    by_temp = dict(zip((27, -40), figures))
    monkeypatch.setattr(capacitance, "measure", lambda *args, temp, **keywords: by_temp[temp])
    limits = Path(__file__).parent / "cases" / "operating" / "two_corners.toml"
    assert capacitance.main(["--limits", str(limits), str(path)]) == 1
    assert "largest 2.1000 pF" in capsys.readouterr().out
