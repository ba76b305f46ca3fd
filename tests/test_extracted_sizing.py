from pathlib import Path

import pytest

from vibrant_tiles.opamp.binned import BinnedError
from vibrant_tiles.opamp.extracted_sizing import one_level
from vibrant_tiles.parasitics import ParasiticError, block_capacitors

CASES = Path(__file__).parent / "cases" / "parasitics"
NETS = {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "N1", "N2", "NZ", "TAIL"}
LOOP = Path(__file__).parent.parent / "benches" / "opamp" / "loop.spice"


def test_pieces_are_joined_to_their_nets():
    found = block_capacitors(CASES / "block.spice", NETS)
    assert found == pytest.approx({("N2", "OUT"): 1.5e-15, ("N2", "VSS"): 2.5e-15, ("NZ", "VSS"): 4.0e-15})


def test_a_piece_of_no_net_fails(tmp_path):
    case = tmp_path / "block.spice"
    case.write_text((CASES / "block.spice").read_text().replace("nz__label6xt0", "a_12_34#"))
    with pytest.raises(ParasiticError, match="a_12_34#"):
        block_capacitors(case, NETS)


def test_a_garbled_capacitor_fails(tmp_path):
    case = tmp_path / "block.spice"
    case.write_text((CASES / "block.spice").read_text().replace("4.0e-15", "4.0x"))
    with pytest.raises(ParasiticError, match="not a capacitance"):
        block_capacitors(case, NETS)


def test_the_loop_deck_runs_at_one_level_and_writes_its_gain():
    text = one_level(LOOP.read_text(), 0.9)
    assert "foreach level 0.9\n" in text and "foreach level 0.7" not in text
    lines = text.splitlines()
    at = next(index for index, line in enumerate(lines) if line.strip().startswith("let loop_gain ="))
    assert lines[at + 1].strip() == "write loop.raw loop_gain"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("foreach level 0.7 0.9 1.1", "alter vin dc = 0.9"),
    lambda text: text + "\nlet loop_gain = 1\n",
])
def test_a_loop_deck_of_another_form_fails(change):
    with pytest.raises(BinnedError, match="no single"):
        one_level(change(LOOP.read_text()))


def test_wiring_on_no_net_of_the_op_amp_fails(tmp_path):
    from cells import opamp
    from vibrant_tiles.opamp import sizing
    from vibrant_tiles.operating import Corner

    netlist = opamp.netlist(tmp_path)
    with pytest.raises(sizing.SizingError, match="wiring on N3"):
        sizing.size(netlist, [Corner("tt_27", "tt", 27)], tmp_path / "work", passive=(), wiring={("N2", "N3"): 1e-15})


def test_block_nets_are_the_op_amp_definition_nets(tmp_path):
    from cells import opamp
    from vibrant_tiles.opamp.extracted_sizing import block_nets

    opamp.netlist(tmp_path)
    assert block_nets(tmp_path / "netlist" / "opamp.spice") == set(opamp.OPAMP.nets.values()) | set(opamp.OPAMP.ports)


def test_block_nets_of_a_missing_schematic_fail(tmp_path):
    from vibrant_tiles.opamp.extracted_sizing import block_nets

    with pytest.raises(ParasiticError, match="no netlist"):
        block_nets(tmp_path / "absent.spice")
