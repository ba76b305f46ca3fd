import dataclasses
from pathlib import Path

import pytest

from cells import cdac6
from vibrant_tiles import capacitance
from vibrant_tiles.mim import write_netlist

BOTTOMS = ["B0", "B1", "B2", "B3", "B4", "B5", "BT"]


def netlist(folder, side):
    write_netlist(dataclasses.replace(cdac6.CDAC6, w=side, l=side), folder)
    return folder / "netlist" / "cdac6.spice"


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
    # 128 units of 2.7 um give 2.08 pF, of 2.55 um 1.87 pF
    path = netlist(tmp_path, side)
    assert capacitance.main(["--schematic", str(path), str(path)]) == status
    assert ("FAIL" in capsys.readouterr().out) == bool(status)


def test_measurement_far_from_the_hand_figure_fails(tmp_path, capsys):
    measured = netlist(tmp_path / "large", 2.55)
    hand = netlist(tmp_path / "small", 2.2)
    assert capacitance.main(["--schematic", str(hand), str(measured)]) == 1
    assert "within 10%: FAIL" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert capacitance.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().out


def test_garbled_netlist_fails(tmp_path, capsys):
    path = netlist(tmp_path, 2.2)
    path.write_text(path.read_text().replace("sky130_fd_pr__cap_mim_m3_1", "no_such_model", 3))
    assert capacitance.main([str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_cell_without_the_driven_port_fails(tmp_path):
    path = netlist(tmp_path, 2.2)
    with pytest.raises(capacitance.CapacitanceError, match="no port B9"):
        capacitance.measure(path, "cdac6", ["B9"], "TOP", folder=tmp_path / "run")


@pytest.mark.parametrize("figures", [(1.5e-12, 2.1e-12), (2.1e-12, 1.5e-12)])
def test_largest_corner_is_held_against_the_load_in_either_order(tmp_path, monkeypatch, capsys, figures):
    path = netlist(tmp_path, 2.2)
    by_temp = dict(zip((27, -40), figures))
    monkeypatch.setattr(capacitance, "measure", lambda *args, process, temp: by_temp[temp])
    limits = Path(__file__).parent / "cases" / "operating" / "two_corners.toml"
    assert capacitance.main(["--limits", str(limits), str(path)]) == 1
    assert "largest 2.1000 pF" in capsys.readouterr().out
