import contextlib
import importlib
import io
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import permutations
from pathlib import Path

import pytest

from vibrant_tiles import operating
from vibrant_tiles.build import load_currents
from vibrant_tiles.operating import Corner, OperatingError, device_total

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "operating"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
TT_27 = Corner("tt_27", "tt", 27)
PROBE_BENCH = CASES / "op_probe.spice"

FAKE_NGSPICE = """#!{python}
import os, sys, time
time.sleep(float(os.environ.get("FAKE_SLEEP", "0")))
with open(os.environ["FAKE_OUTPUT"]) as handle:
    sys.stdout.write(handle.read())
sys.exit(int(os.environ.get("FAKE_STATUS", "0")))
"""


# the cells' own netlists, written fresh once per session under its own folder
CELLS = ("pair", "bias_mirror", "load_mirror")
BUILT = {}
SCRATCH = {}


@pytest.fixture(scope="session", autouse=True)
def netlist_folder(tmp_path_factory):
    SCRATCH["netlists"] = tmp_path_factory.mktemp("netlists")


def netlist(cell):
    if cell not in CELLS:
        return CASES / f"{cell}.spice"
    if cell not in BUILT:
        folder = SCRATCH["netlists"] / cell
        importlib.import_module(f"cells.{cell}").netlist(folder)
        BUILT[cell] = folder / "netlist" / f"{cell}.spice"
    return BUILT[cell]


def bench(cell):
    return ROOT / "benches" / f"op_{cell}.spice"


def within(value, target, fraction):
    return abs(value - target) <= fraction * abs(target)


def run_tt_27(cell, folder):
    return operating.run(cell, netlist(cell), bench(cell), [TT_27], folder / cell)["corners"]["tt_27"]["terminals"]


@pytest.fixture(scope="module")
def pair_points(tmp_path_factory):
    """The pair at tt_27 and ff_m40, through the command line with two workers."""
    folder = tmp_path_factory.mktemp("pair_points")
    (folder / "build" / "netlist").mkdir(parents=True)
    (folder / "benches").mkdir()
    shutil.copy(netlist("pair"), folder / "build" / "netlist" / "pair.spice")
    shutil.copy(bench("pair"), folder / "benches" / "op_pair.spice")
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.chdir(folder)
        status = operating.main(["--jobs", "2", "--out", "op", "--limits", str(CASES / "two_corners.toml"), "pair"])
    return {
        "status": status,
        "printed": printed.getvalue(),
        "data": json.loads((folder / "op" / "pair.json").read_text()),
        "runs": folder / "op" / "run" / "pair",
    }


@pytest.fixture(scope="module")
def mirror_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_points")
    with ThreadPoolExecutor(max_workers=2) as pool:
        bias, load = pool.map(lambda cell: run_tt_27(cell, folder), ["bias_mirror", "load_mirror"])
    return {"bias_mirror": bias, "load_mirror": load}


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a stand-in ngspice, and nothing else, on PATH; it prints the given text."""
    folder = tmp_path / "fake_bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))

    def install(text, status=0, sleep=0):
        output = tmp_path / "fake_output.txt"
        output.write_text(text)
        monkeypatch.setenv("FAKE_OUTPUT", str(output))
        monkeypatch.setenv("FAKE_STATUS", str(status))
        monkeypatch.setenv("FAKE_SLEEP", str(sleep))

    return install


def probe_output(values=None):
    """What ngspice prints for the probe cell, every quantity zero unless given."""
    values = values or {}
    lines = ["No. of Data Rows : 1"]
    for finger in operating.fingers(netlist("probe"), "probe"):
        for quantity in operating.QUANTITIES:
            text = values.get((finger.name, quantity), "0.000000000000e+00")
            lines.append(f"{finger.vector(quantity)} = {text}")
    return "\n".join(lines) + "\n"


def run_probe(folder, timeout=operating.TIMEOUT):
    return operating.run_corner("probe", netlist("probe"), PROBE_BENCH, TT_27, folder, timeout=timeout)


# corners

def test_corners_of_the_limits_file():
    found = operating.corners(LIMITS)
    assert len(found) == 15
    assert found[0] == ("tt_m40", "tt", -40)
    assert found[-1] == ("fs_125", "fs", 125)
    assert Corner("tt_27", "tt", 27) in found
    assert {corner.process for corner in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {corner.temp for corner in found} == {-40, 27, 125}


def test_passive_crossings_of_the_limits_file_are_left_out(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "ss_125_rc_low"\nprocess = "ss"\ntemp = 125\nres = "low"\ncap = "low"\n\n'
                    '[[corner]]\nname = "ss_125"\nprocess = "ss"\ntemp = 125\n')
    assert operating.corners(path) == [Corner("ss_125", "ss", 125)]
    path.write_text('[[corner]]\nname = "ss_125_rc_low"\nprocess = "ss"\ntemp = 125\nres = "low"\ncap = "low"\n')
    with pytest.raises(OperatingError, match="every \\[\\[corner\\]\\] is a passive crossing"):
        operating.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(OperatingError, match="no limits file"):
        operating.corners(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]\nname = "tt_27\n')
    with pytest.raises(OperatingError, match="garbled"):
        operating.corners(path)


@pytest.mark.parametrize("key", ["name", "process", "temp"])
def test_corner_without_a_key_fails(tmp_path, key):
    entry = {"name": '"tt_27"', "process": '"tt"', "temp": "27"}
    del entry[key]
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\n" + "".join(f"{name} = {value}\n" for name, value in entry.items()))
    with pytest.raises(OperatingError, match=f"has no {key}"):
        operating.corners(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(OperatingError, match="no \\[\\[corner\\]\\]"):
        operating.corners(path)


def test_corner_with_a_text_temp_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = "hot"\n')
    with pytest.raises(OperatingError, match="not a number"):
        operating.corners(path)


# netlist and bench

def test_fingers_of_the_pair():
    names = [finger.name for finger in operating.fingers(netlist("pair"), "pair")]
    assert len(names) == 72
    assert sorted(name for name in names if not name.startswith("DUM_")) == sorted(
        [f"M{device}_{finger}" for device in (1, 2) for finger in range(1, 17)])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OperatingError, match="no netlist"):
        operating.run("pair", tmp_path / "pair.spice", bench("pair"), [TT_27], tmp_path / "run")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(OperatingError, match="no bench"):
        operating.run("pair", netlist("pair"), tmp_path / "op_pair.spice", [TT_27], tmp_path / "run")


def test_netlist_of_another_cell_fails():
    with pytest.raises(OperatingError, match="no subcircuit other"):
        operating.fingers(netlist("pair"), "other")


# ngspice output

def test_stand_in_output_is_read(tmp_path, fake_ngspice):
    fake_ngspice(probe_output({("A_1", "id"): "1.0e-05", ("A_1", "vds"): "0.5",
                               ("C_1", "id"): "2.0e-05", ("C_1", "vds"): "0.5"}))
    terminals = run_probe(tmp_path / "run")
    assert terminals["A_1:d"] == pytest.approx(1e-5)
    assert terminals["A_1:s"] == pytest.approx(-1e-5)
    assert terminals["C_1:d"] == pytest.approx(-2e-5)
    assert terminals["C_1:s"] == pytest.approx(2e-5)
    assert len(terminals) == 15


def test_output_without_a_value_fails(tmp_path, fake_ngspice):
    dropped = operating.fingers(netlist("probe"), "probe")[1].vector("ibs")
    fake_ngspice("\n".join(line for line in probe_output().splitlines() if not line.startswith(dropped)))
    with pytest.raises(OperatingError, match=r"no value printed for @m\.xdut\.xb_1\..*\[ibs\]"):
        run_probe(tmp_path / "run")


@pytest.mark.parametrize("garbage", ["garbage", "1.0e-05uA", "nan", ""])
def test_output_with_garbage_for_a_number_fails(tmp_path, fake_ngspice, garbage):
    fake_ngspice(probe_output({("B_1", "id"): garbage}))
    with pytest.raises(OperatingError, match="not a"):
        run_probe(tmp_path / "run")


def test_output_with_a_value_twice_fails(tmp_path, fake_ngspice):
    fake_ngspice(probe_output() * 2)
    with pytest.raises(OperatingError, match="printed twice"):
        run_probe(tmp_path / "run")


def test_error_line_fails(tmp_path, fake_ngspice):
    fake_ngspice("Error: no such parameter ibs.\n" + probe_output())
    with pytest.raises(OperatingError, match="no such parameter"):
        run_probe(tmp_path / "run")


def test_failed_convergence_fails(tmp_path, fake_ngspice):
    fake_ngspice("Warning: singular matrix:  check node as\nWarning: source stepping failed\n" + probe_output())
    with pytest.raises(OperatingError, match="singular matrix"):
        run_probe(tmp_path / "run")


def test_non_zero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice(probe_output() + "ERROR: fatal error in ngspice, exit(1)\n", status=1)
    with pytest.raises(OperatingError, match="exited with 1"):
        run_probe(tmp_path / "run")


def test_time_out_fails(tmp_path, fake_ngspice):
    fake_ngspice(probe_output(), sleep=5)
    with pytest.raises(OperatingError, match="time-out"):
        run_probe(tmp_path / "run", timeout=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(OperatingError, match="ngspice is not on PATH"):
        run_probe(tmp_path / "run")


def test_gate_tunnelling_fails(tmp_path, fake_ngspice):
    fake_ngspice(probe_output({("C_1", "igb"): "1.0e-15"}))
    with pytest.raises(OperatingError, match="gate tunnelling"):
        run_probe(tmp_path / "run")


def test_a_failed_corner_fails_the_cell(tmp_path, fake_ngspice):
    fake_ngspice(probe_output(), status=1)
    with pytest.raises(OperatingError, match="1 of 1 corners failed"):
        operating.run("probe", netlist("probe"), PROBE_BENCH, [TT_27], tmp_path / "run")


def test_jobs_below_one_fail(tmp_path):
    with pytest.raises(OperatingError, match="jobs"):
        operating.run("pair", netlist("pair"), bench("pair"), [TT_27], tmp_path / "run", jobs=0)


# sums and extremes

def test_device_total_takes_only_its_own_fingers():
    terminals = {"M1_1:d": 1e-6, "M1_2:d": 2e-6, "M12_1:d": 4e-6, "M1_1:s": -1e-6}
    assert device_total(terminals, "M1") == pytest.approx(3e-6)
    assert device_total(terminals, "M12") == pytest.approx(4e-6)
    assert device_total(terminals, "M1", "s") == pytest.approx(-1e-6)


def test_device_total_of_an_absent_device_fails():
    with pytest.raises(OperatingError, match="no fingers of M3"):
        device_total({"M1_1:d": 1e-6}, "M3")
    with pytest.raises(OperatingError, match="unknown terminal"):
        device_total({"M1_1:d": 1e-6}, "M1", "b")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_picks_the_greatest_magnitude_in_either_order(order):
    corners = {
        "a": {"terminals": {"M1_1:d": 3e-6, "M1_1:s": -3e-6}},
        "b": {"terminals": {"M1_1:d": -5e-6, "M1_1:s": 4e-6}},
    }
    result = {"cell": "pair", "corners": {name: corners[name] for name in order}}
    assert operating.largest(result) == ("b", "M1_1:d", -5e-6)


def test_largest_of_nothing_fails():
    with pytest.raises(OperatingError):
        operating.largest({"cell": "pair", "corners": {}})


@pytest.mark.parametrize("order", list(permutations(("a", "b", "c"))))
def test_design_currents_take_the_greatest_magnitude_in_either_order(order):
    corners = {
        "a": {"temp": 125, "terminals": {"M1_1:d": 3e-6, "M1_1:s": -3e-6}},
        "b": {"temp": 125, "terminals": {"M1_1:d": -5e-6, "M1_1:s": 4e-6}},
        "c": {"temp": 27, "terminals": {"M1_1:d": 7e-6, "M1_1:s": -7e-6}},
    }
    result = {"cell": "pair", "corners": {name: corners[name] for name in order}}
    assert operating.design_currents(result)["terminals"] == {
        "M1_1:d": {"125.0": 5e-6, "27.0": 7e-6},
        "M1_1:s": {"125.0": 4e-6, "27.0": 7e-6},
    }


def test_design_currents_of_nothing_fail():
    with pytest.raises(OperatingError):
        operating.design_currents({"cell": "pair", "corners": {}})


# against ngspice

def test_terminal_currents_match_sources_on_every_port(tmp_path):
    members = operating.fingers(netlist("probe"), "probe")
    sources = [f"v{finger.name[0].lower()}{terminal}#branch" for finger in members for terminal in "dgs"]
    deck = operating.compose("probe", netlist("probe"), PROBE_BENCH, operating.kit().model_lib, TT_27,
                             members, also=sources)
    output = operating.simulate(deck, tmp_path / "run")
    names = [finger.vector(quantity) for finger in members for quantity in operating.QUANTITIES]
    values = operating.read_values(output, names + sources)

    for finger in members:
        currents = operating.terminal_currents(finger, values)
        for terminal in "dgs":
            # a source's branch current flows into its positive node, so out of the port
            drawn = -values[f"v{finger.name[0].lower()}{terminal}#branch"]
            assert currents[terminal] == pytest.approx(drawn, rel=1e-7, abs=1e-16), f"{finger.name}:{terminal}"

    # the off p-channel fingers carry GIDL and GISL, well above the solver's 1 pA
    assert abs(values[members[3].vector("igidl")]) > 1e-11
    assert abs(values[members[4].vector("igisl")]) > 1e-11


def test_pair_sides_sum_to_the_tail(pair_points):
    terminals = pair_points["data"]["corners"]["tt_27"]["terminals"]
    left, right = device_total(terminals, "M1"), device_total(terminals, "M2")
    assert within(left + right, 100e-6, 0.01)
    assert within(left, 50e-6, 0.05)
    assert within(right, 50e-6, 0.05)


def test_pair_runs_both_corners_from_the_command_line(pair_points):
    assert pair_points["status"] == 0
    data = pair_points["data"]
    assert data["cell"] == "pair"
    assert list(data["corners"]) == ["tt_27", "ff_m40"]
    assert data["corners"]["ff_m40"]["process"] == "ff"
    assert data["corners"]["ff_m40"]["temp"] == -40
    for entry in data["corners"].values():
        assert len(entry["terminals"]) == 3 * 72
        assert all(isinstance(current, float) for current in entry["terminals"].values())
    assert (pair_points["runs"] / "tt_27" / "deck.spice").is_file()
    assert (pair_points["runs"] / "ff_m40" / "deck.spice").is_file()
    assert pair_points["printed"].startswith("pair: 2 corners, largest ")


def test_command_line_fails_for_a_cell_without_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert operating.main(["--limits", str(CASES / "two_corners.toml"), "pair"]) == 1
    assert "pair: FAIL" in capsys.readouterr().err


def test_command_line_runs_an_own_cell_from_its_own_folders(tmp_path, monkeypatch, capsys):
    (tmp_path / "mine").mkdir()
    shutil.copy(netlist("pair"), tmp_path / "mine" / "pair.spice")
    shutil.copy(bench("pair"), tmp_path / "mine" / "op_pair.spice")
    monkeypatch.chdir(tmp_path)
    assert operating.main(["--corners", str(CASES / "two_corners.toml"), "--netlists", "mine", "--benches", "mine",
                           "--out", "op", "pair"]) == 0
    assert set(json.loads((tmp_path / "op" / "pair.json").read_text())["corners"]) == {"tt_27", "ff_m40"}


def test_command_line_without_its_corners_file_says_what_to_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert operating.main(["pair"]) == 1
    error = capsys.readouterr().err
    assert "signoff/opamp.limits.toml: no limits file" in error and "pass --corners" in error


def test_bias_reference_reaches_the_diode(mirror_points):
    assert within(device_total(mirror_points["bias_mirror"], "MB"), 20e-6, 0.01)


def test_bias_mirror_tail_is_five_references(mirror_points):
    assert within(device_total(mirror_points["bias_mirror"], "M0"), 5 * 20e-6, 0.05)


def test_bias_mirror_output_is_twenty_references(mirror_points):
    assert within(device_total(mirror_points["bias_mirror"], "M12"), 20 * 20e-6, 0.05)


def test_load_mirror_copies_the_diode(mirror_points):
    terminals = mirror_points["load_mirror"]
    diode = device_total(terminals, "M3")
    assert within(diode, -50e-6, 0.01)
    assert within(device_total(terminals, "M4"), diode, 0.05)
    assert within(device_total(terminals, "M11"), 8 * diode, 0.05)


# design currents of any cell

CORNER_NGSPICE = """#!{python}
import os, sys
with open(sys.argv[-1]) as deck:
    corner = deck.readline().rsplit(",", 1)[1].strip()
with open(os.path.join(os.environ["FAKE_OUTPUTS"], corner + ".txt")) as handle:
    sys.stdout.write(handle.read())
"""

# two corners at 125 C with the larger current on a different finger in each
HOT_TT = Corner("tt_125", "tt", 125)
HOT_SS = Corner("ss_125", "ss", 125)
COLD_FF = Corner("ff_m40", "ff", -40)
CORNER_CURRENTS = {
    "tt_125": {"A_1": "3.0e-06", "C_1": "1.0e-06"},
    "ss_125": {"A_1": "2.0e-06", "C_1": "4.0e-06"},
    "ff_m40": {"A_1": "7.0e-06", "C_1": "5.0e-07"},
    "tt_27": {"A_1": "6.0e-06", "C_1": "8.0e-07"},
}


@pytest.fixture
def corner_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that prints the probe's currents of the corner in its deck."""
    folder = tmp_path / "corner_bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(CORNER_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    outputs = tmp_path / "corner_outputs"
    outputs.mkdir()
    for corner, currents in CORNER_CURRENTS.items():
        values = {}
        for finger, current in currents.items():
            values[(finger, "id")] = current
            values[(finger, "vds")] = "0.5"
        (outputs / f"{corner}.txt").write_text(probe_output(values))
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("FAKE_OUTPUTS", str(outputs))


def probe_design(corner_list, work, out=None):
    return operating.cell_design_currents("probe", netlist("probe"), PROBE_BENCH, corner_list, work, jobs=2, out=out)


@pytest.mark.parametrize("order", list(permutations((HOT_TT, HOT_SS, COLD_FF))))
def test_cell_design_currents_take_the_larger_magnitude_at_each_temperature(tmp_path, corner_ngspice, order):
    currents = probe_design(list(order), tmp_path / "run")
    assert currents["A_1:d"] == {125.0: 3e-6, -40.0: 7e-6}
    assert currents["A_1:s"] == {125.0: 3e-6, -40.0: 7e-6}
    assert currents["C_1:d"] == {125.0: 4e-6, -40.0: 5e-7}
    assert currents["C_1:s"] == {125.0: 4e-6, -40.0: 5e-7}
    assert currents["B_1:d"] == {125.0: 0.0, -40.0: 0.0}
    assert len(currents) == 15
    assert {corner.name for corner in order} == {folder.name for folder in (tmp_path / "run").iterdir()}


def test_cell_design_currents_read_back_through_load_currents(tmp_path, corner_ngspice):
    out = tmp_path / "design" / "probe.json"
    currents = probe_design([HOT_TT, HOT_SS, COLD_FF], tmp_path / "run", out)
    assert load_currents(out) == currents
    written = json.loads(out.read_text())
    assert written["cell"] == "probe"
    assert written["generated_by"].startswith("vibrant_tiles.operating.cell_design_currents")


def test_cell_design_currents_take_corners_from_a_file(tmp_path, corner_ngspice):
    currents = probe_design(CASES / "two_corners.toml", tmp_path / "run")
    assert currents["A_1:d"] == {27.0: 6e-6, -40.0: 7e-6}


def test_cell_design_currents_without_a_netlist_fail(tmp_path):
    with pytest.raises(OperatingError, match="no netlist"):
        operating.cell_design_currents("probe", tmp_path / "probe.spice", PROBE_BENCH, [TT_27], tmp_path / "run")


def test_cell_design_currents_without_a_bench_fail(tmp_path):
    out = tmp_path / "probe.json"
    with pytest.raises(OperatingError, match="no bench"):
        operating.cell_design_currents("probe", netlist("probe"), tmp_path / "op_probe.spice", [TT_27],
                                       tmp_path / "run", out=out)
    assert not out.exists()


def test_cell_design_currents_without_corners_fail(tmp_path):
    with pytest.raises(OperatingError, match="no corners"):
        probe_design([], tmp_path / "run")


def test_cell_design_currents_from_a_file_without_corners_fail(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(OperatingError, match="no \\[\\[corner\\]\\]"):
        probe_design(path, tmp_path / "run")


def test_cell_design_currents_from_a_missing_file_fail(tmp_path):
    with pytest.raises(OperatingError, match="no limits file"):
        probe_design(tmp_path / "absent.toml", tmp_path / "run")


def test_cell_design_currents_with_a_plain_tuple_for_a_corner_fail(tmp_path):
    with pytest.raises(OperatingError, match="Corner entries"):
        probe_design([TT_27, ("ss_125", "ss", 125)], tmp_path / "run")


@pytest.mark.parametrize("garbled", [None, {"tt_27": TT_27}])
def test_cell_design_currents_with_no_corner_list_fail(tmp_path, garbled):
    with pytest.raises(OperatingError, match="list of Corner"):
        probe_design(garbled, tmp_path / "run")


def test_cell_design_currents_with_a_corner_twice_fail(tmp_path):
    with pytest.raises(OperatingError, match="repeated: tt_27"):
        probe_design([TT_27, COLD_FF, TT_27], tmp_path / "run")
