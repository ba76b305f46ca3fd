import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from vibrant_tiles.build import write_netlist
from vibrant_tiles.views import read_ports

EXAMPLES = Path(__file__).parent.parent / "examples"


@pytest.fixture(scope="module")
def example():
    spec = importlib.util.spec_from_file_location("pmos_mirror_example", EXAMPLES / "pmos_mirror.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def netlist(example, tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    write_netlist(example.PMOS_MIRROR, folder)
    return folder / "netlist" / "pmos_mirror.spice"


def instances(path):
    """Name, nets and W and L of every instance line."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words if "=" in word)
            found.append((words[0][1:], tuple(words[1:5]), float(sizes["W"]), float(sizes["L"])))
    return found


def test_definition_is_a_one_to_four_pfet_mirror(example):
    mirror = example.PMOS_MIRROR
    assert (mirror.device, mirror.ring, mirror.supply) == ("pfet_01v8", "ntap", "VDD")
    assert (mirror.multiplier("A"), mirror.multiplier("B")) == (1, 4)
    assert mirror.unit_w == 2 and mirror.l == 1


def test_netlist_ports(netlist):
    assert read_ports(netlist, "pmos_mirror") == ["IREF", "OUT", "VDD"]


def test_netlist_multipliers(netlist):
    found = instances(netlist)
    reference = [entry for entry in found if re.fullmatch(r"MA_\d+", entry[0])]
    output = [entry for entry in found if re.fullmatch(r"MB_\d+", entry[0])]
    assert len(reference) == 2
    assert len(output) == 8
    assert {nets for _, nets, _, _ in reference} == {("IREF", "IREF", "VDD", "VDD")}
    assert {nets for _, nets, _, _ in output} == {("OUT", "IREF", "VDD", "VDD")}
    assert {(w, l) for _, _, w, l in found} == {(2.0, 1.0)}
    assert len(found) == 4 * 7


def test_testbench_and_signoff_take_the_netlist_ports(netlist):
    ports = " ".join(read_ports(netlist, "pmos_mirror"))
    configuration = tomllib.loads((EXAMPLES / "pmos_mirror.toml").read_text())
    assert configuration["cell"] == [{"name": "pmos_mirror", "ports": ports}]
    for deck in ("op_pmos_mirror.spice", "ratio_pmos_mirror.spice"):
        assert f"XDUT {ports} pmos_mirror" in (EXAMPLES / deck).read_text().splitlines()


def test_script_without_a_build_folder_fails(example, capsys):
    assert example.main([]) == 2
    assert "usage" in capsys.readouterr().err


# an own pair whose pattern cannot share one centroid, as a new user might draw it
CASES = Path(__file__).parent / "cases" / "example"
PAIR_BUSES = {"left": ["S", "D1", "G1"], "right": ["S", "D2", "G2"]}
PAIR_EXITS = (("D1", "left", "top"), ("D2", "right", "top"), ("G1", "left", "bottom"), ("G2", "right", "bottom"))


def odd_pair(pattern):
    from vibrant_tiles.primitive import Device, Primitive
    return Primitive(name="odd_pair", device="nfet_01v8", w=3, l=0.5, fingers=3, pattern=pattern,
                     devices={"A": Device("M1", {"d": "D1", "g": "G1", "s": "S"}),
                              "B": Device("M2", {"d": "D2", "g": "G2", "s": "S"})},
                     dummies=1, ring="ptap")


def test_own_checks_fail_a_pair_whose_centroids_differ(example, tmp_path, capsys):
    example.build(tmp_path, odd_pair("ABB/BAA"), CASES / "op_odd_pair.spice", PAIR_BUSES, PAIR_EXITS)
    assert not example.check(tmp_path, "odd_pair")
    report = capsys.readouterr().out
    assert "centroid odd_pair: FAIL" in report
    assert "pattern as drawn ABB/BAA (A = M1, B = M2, rows from the top)" in report
    assert "only with dummies inside its pattern, as BDA/DAB/ABD does" in report


def test_own_checks_pass_the_same_pair_with_dummies_inside(example, tmp_path, capsys):
    example.build(tmp_path, odd_pair("BDA/DAB/ABD"), CASES / "op_odd_pair.spice", PAIR_BUSES, PAIR_EXITS)
    assert example.check(tmp_path, "odd_pair"), capsys.readouterr().out


# the README's capacitor and resistor example

def readme_block(word):
    blocks = re.findall(r"^```python\n(.*?)^```", (EXAMPLES.parent / "README.md").read_text(), re.S | re.M)
    [block] = [block for block in blocks if word in block]
    return block


def test_readme_capacitor_and_resistor_example_builds_cells_that_pass_the_own_checks(tmp_path, monkeypatch):
    from vibrant_tiles.checks import run
    from vibrant_tiles.views import write_views

    monkeypatch.chdir(tmp_path)
    exec(compile(readme_block("mim_primitive"), "README.md", "exec"), {})
    for name in ("my_cap", "my_res"):
        write_views(name, "build/mine")
        for result in run("build/mine", name, ["centroid", "dummies", "ring"]):
            assert result.passed, result.report()
