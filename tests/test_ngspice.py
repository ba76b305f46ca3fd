from pathlib import Path

import pytest

from vibrant_tiles.ngspice import SimulationError, library_cards, library_sections, read_values, simulate
from vibrant_tiles.tech import MODELS, kit

CASES = Path(__file__).parent / "cases" / "ngspice"


def test_cards_of_one_section_name_their_files_by_whole_path():
    cards = library_cards(CASES / "two_sections.lib.spice", "second")
    assert cards == [".param scale=2", f".include {(CASES / 'models' / 'second.spice').resolve()}"]
    first = library_cards(CASES / "two_sections.lib.spice", "first")
    assert first == [".param scale=1", f".include {(CASES / 'models' / 'first.spice').resolve()}"]


def test_cards_of_each_section_load_that_section_model(tmp_path):
    for section, ohms in (("first", 1000), ("second", 2000)):
        model = f"r{section}"
        deck = "\n".join([f"* one resistor of the {section} section", *library_cards(CASES / "two_sections.lib.spice",
                                                                                       section),
                          f"R1 a 0 {model} l=1 w=1", "I1 0 a 1m", ".control", "op", "print v(a)", ".endc", ".end"])
        values = read_values(simulate(deck + "\n", tmp_path / section), ["v(a)"])
        assert values["v(a)"] == pytest.approx(ohms * 1e-3, rel=1e-9)


@pytest.mark.parametrize("case, section", [
    ("two_sections.lib.spice", "nokit"),
    ("missing.lib.spice", "first"),
    ("unclosed.lib.spice", "first"),
    ("nested.lib.spice", "first"),
    ("no_file.lib.spice", "first"),
])
def test_unreadable_library_or_section_fails(case, section):
    with pytest.raises(SimulationError):
        library_cards(CASES / case, section)


def test_sections_of_the_kit_library_are_all_read():
    sections = library_sections(kit().model_lib)
    assert {"tt", "ff", "ss", "fs", "sf", "hh", "ll", "tt_mm"} <= set(sections)


def test_cards_give_the_same_operating_point_as_the_kit_lib_card(tmp_path):
    """One nfet at ss and 125 C prints the same drain current to every digit under both forms."""
    body = [f"XM1 d g 0 0 {MODELS['nfet_01v8']} w=1 l=0.15", "VD d 0 1.2", "VG g 0 0.8", ".temp 125",
            ".control", "set numdgt=12", "op", "print i(vd)", ".endc", ".end"]
    found = {}
    for form, models in (("lib", [f".lib {kit().model_lib} ss"]), ("cards", library_cards(kit().model_lib, "ss"))):
        deck = "\n".join([f"* one nfet under the {form} form", *models, *body]) + "\n"
        found[form] = read_values(simulate(deck, tmp_path / form), ["i(vd)"])["i(vd)"]
    assert found["cards"] != 0
    assert found["cards"] == found["lib"]
