import json
import re
import shutil
from pathlib import Path

import pytest

from vibrant_tiles.adc import comparator_datasheet as sheet
from vibrant_tiles.datasheet import DatasheetError

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "comparator_datasheet"
CONFIG = CASES / "comparator.toml"
RUN = "signoff run of commit abc1234"
COLUMNS = ["row", "about", "limit", "worst", "corner", "typical", "unit", "status", "run"]


@pytest.fixture
def run(tmp_path):
    """A private copy of the case's run and pending list that a test may damage."""
    shutil.copytree(CASES / "run", tmp_path / "run")
    shutil.copyfile(CASES / "pending", tmp_path / "pending")
    return tmp_path / "run"


def collect(run, out=None):
    out = out or run.parent / "data"
    return sheet.collect(run, "commit abc1234", out, CONFIG, run.parent / "pending", CASES)


def build(data):
    return sheet.compose(data, CONFIG, CASES)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path.name} holds {old!r} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


def spec_rows(text):
    found = {}
    for row in table_rows(text):
        if len(row) == len(COLUMNS) and row[0].startswith("``"):
            found[row[0].strip("`")] = dict(zip(COLUMNS, row))
    return found


def section(run):
    return build(collect(run))


# figures

def test_the_figures_come_from_the_run(run):
    rows = spec_rows(section(run))
    assert (rows["delay"]["worst"], rows["delay"]["corner"], rows["delay"]["typical"]) == ("2.06", "ss_m40", "1.62")
    assert rows["delay"]["limit"] == "at most 3" and rows["delay"]["status"] == "met"
    assert (rows["output_high"]["worst"], rows["output_high"]["corner"]) == ("1.74", "ss_m40")
    assert rows["output_high"]["typical"] == "1.78"
    assert (rows["energy"]["worst"], rows["energy"]["corner"], rows["energy"]["typical"]) == ("310", "ff_125", "262")
    assert rows["energy"]["status"] == "missed (stretch)"
    assert all(row["run"] == RUN for name, row in rows.items() if name != "noise")


def test_a_row_with_no_limit_shows_its_least_and_greatest(run):
    rows = spec_rows(section(run))
    kickback = rows["kickback"]
    assert (kickback["worst"], kickback["corner"]) == ("14.5 to 51.2", "ss_m40 to ff_125")
    assert kickback["typical"] == "27 to 45.7" and kickback["status"] == "measured (stretch)"
    assert rows["delay_small"]["typical"] == "1.62"


def test_the_offset_sigma_has_one_value_a_corner(run):
    text = section(run)
    row = spec_rows(text)["offset_sigma"]
    assert (row["worst"], row["corner"], row["typical"]) == ("1.91", "ff_125", "1.68")
    assert "holds one value at each corner, the sigma of 40 fixed-seed mismatch samples" in text


def worst_position(path, row, value):
    lines = [line for line in path.read_text().splitlines()[1:] if line.startswith(f"{row},")]
    return [line.split(",")[-3] for line in lines].index(value), len(lines)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_the_worst_least_and_greatest_do_not_follow_the_order(run, order):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    if order == "reversed":
        values.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    first = order == "as written"
    for row, value, written in (("delay", "2.06", "first"), ("output_high", "1.74", "last"),
                                ("kickback", "14.5", "first"), ("kickback", "51.2", "last")):
        position, count = worst_position(values, row, value)
        assert position == (0 if (written == "first") == first else count - 1)

    rows = spec_rows(section(run))
    assert (rows["delay"]["worst"], rows["delay"]["corner"]) == ("2.06", "ss_m40")
    assert (rows["output_high"]["worst"], rows["output_high"]["corner"]) == ("1.74", "ss_m40")
    assert (rows["kickback"]["worst"], rows["kickback"]["corner"]) == ("14.5 to 51.2", "ss_m40 to ff_125")
    assert rows["kickback"]["typical"] == "27 to 45.7"


@pytest.mark.parametrize("value, status", [("3", "met"), ("3.0001", "missed")])
def test_a_delay_just_past_its_limit_is_missed(run, value, status):
    edit(run / "spec" / "values.csv", "delay,ss_m40,2.06,", f"delay,ss_m40,{value},")
    edit(run / "spec" / "table.md", "| at most 3 | 2.06 | ns | ss_m40 | 1.05 | 2.06 | met |",
         f"| at most 3 | {value} | ns | ss_m40 | 1.05 | {value} | {status} |")
    row = spec_rows(section(run))["delay"]
    assert (row["worst"], row["status"]) == (value, status)


@pytest.mark.parametrize("value, status", [("1.7", "met"), ("1.6999", "missed")])
def test_a_level_just_under_its_minimum_is_missed(run, value, status):
    edit(run / "spec" / "values.csv", "output_high,ss_m40,1.74,", f"output_high,ss_m40,{value},")
    edit(run / "spec" / "table.md", "| at least 1.7 | 1.74 | V | ss_m40 | 1.74 | 1.79 | met |",
         f"| at least 1.7 | {value} | V | ss_m40 | {value} | 1.79 | {status} |")
    row = spec_rows(section(run))["output_high"]
    assert (row["worst"], row["status"]) == (value, status)


# open rows

def test_a_row_open_in_pending_is_shown_open(run):
    text = section(run)
    row = spec_rows(text)["noise"]
    assert (row["worst"], row["typical"], row["status"], row["run"]) == ("none", "none", "open", "none")
    assert "Open in this run: ``noise``." in text
    assert sheet.read_runs(run.parent / "data" / "runs.toml")[2] == ["noise"]


@pytest.mark.parametrize("key", ["comparator:spec:*", "comparator:spec", "*:spec:noise", "comparator:spec:no*"])
def test_other_pending_keys_open_the_row(run, key):
    (run.parent / "pending").write_text(f"{key}    a reason\n")
    assert spec_rows(section(run))["noise"]["status"] == "open"


@pytest.mark.parametrize("pending", ["", "opamp:spec:noise  another design\n", "comparator:faults:noise  a fault\n",
                                     "comparator:spec:delay  another row\n", "vibrant-tiles:spec:noise  own key\n"])
def test_a_row_without_values_and_not_open_fails(run, pending):
    (run.parent / "pending").write_text(pending)
    with pytest.raises(DatasheetError, match="row noise has no value at tt_27, ss_m40, and no open item"):
        collect(run)


def test_a_listed_row_that_is_measured_is_shown_measured(run):
    (run.parent / "pending").write_text("comparator:spec:*    every row\n")
    rows = spec_rows(section(run))
    assert rows["delay"]["status"] == "met" and rows["noise"]["status"] == "open"


@pytest.mark.parametrize("drop, words", [
    ("delay,ff_125,1.32,ns,layout\ndelay,ff_125,1.05,ns,layout\n", "row delay has no value at ff_125"),
    ('offset_sigma,"ff_125, sigma of 40 samples",1.91,mV,layout\n', "row offset_sigma has no value at ff_125"),
])
def test_a_row_missing_a_corner_fails(run, drop, words):
    edit(run / "spec" / "values.csv", drop, "")
    with pytest.raises(DatasheetError, match=words):
        collect(run)


@pytest.mark.parametrize("old, new, words", [
    ('"ff_125, sigma of 40 samples"', '"ff_125, sigma of 39 samples"', "sigma of 39 samples, not 40"),
    ('"ff_125, sigma of 40 samples"', "ff_125", "is not a sigma of samples"),
    ("output_high,ss_m40,", "output_high,ss_125,", "has a value at ss_125, which it does not name"),
    ("delay_small,tt_27,", "delay_tiny,tt_27,", "row delay_tiny is not in the specification"),
])
def test_values_at_the_wrong_corners_or_samples_fail(run, old, new, words):
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=words):
        collect(run)


# missing or garbled inputs

def test_a_run_without_its_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no report of a signoff run"):
        collect(run)
    assert not (run.parent / "data").exists()


@pytest.mark.parametrize("change, words", [
    ({"not_run": ["faults"]}, "not run: faults"),
    ({"verdict": "PARTIAL"}, "verdict PARTIAL"),
    ({"name": "opamp"}, "a run of 'opamp', not of 'comparator'"),
    ({"checks": {}}, "no pex item"),
])
def test_a_report_of_another_or_a_partial_run_fails(run, change, words):
    report = json.loads((run / "report.json").read_text())
    (run / "report.json").write_text(json.dumps(report | change))
    with pytest.raises(DatasheetError, match=re.escape(words)):
        collect(run)


@pytest.mark.parametrize("old, new, words", [
    ("delay,tt_27,1.62,ns,layout", "delay,tt_27,1.6x,ns,layout", "'1.6x' is not a number"),
    ("delay,tt_27,1.62,ns,layout", "delay,tt_27,1.62,ns", "4 fields, not 5"),
    ("delay,tt_27,1.62,ns,layout", "delay,tt_27,nan,ns,layout", "not a finite number"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "the header is not"),
    ("energy,ff_125,310,fJ", "energy,ff_125,310,pJ", "row energy is in 'pJ', not 'fJ'"),
])
def test_a_garbled_values_table_fails(run, old, new, words):
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=re.escape(words)):
        collect(run)


@pytest.mark.parametrize("old, new, words", [
    ("| 2.06 | ns | ss_m40 | 1.05 |", "| 2.07 | ns | ss_m40 | 1.05 |", "row delay has Worst '2.07'"),
    ("| 2.06 | ns | ss_m40 | 1.05 |", "| 2.06 | ns | tt_27 | 1.05 |", "row delay has Where 'tt_27'"),
    ("| 310 | fJ | ff_125 | 240 | 310 | missed (stretch) |", "| 310 | fJ | ff_125 | 240 | 310 | met (stretch) |",
     "row energy has Status 'met (stretch)'"),
    ("| no limit | 27 | mV | tt_27 | 14.5 |", "| no limit | 27 | mV | tt_27 | 14.4 |", "row kickback has Least"),
    ("| at most 450 |  | uV |", "| at most 400 |  | uV |", "row noise has limit 'at most 400'"),
    ("| at most 450 |  | uV |  |  |  | not measured |", "| at most 450 | 12 | uV | tt_27 | 12 | 12 | met |",
     "row noise has no value in values.csv"),
    ("| input-referred noise, rms |", "| input noise |", "the row 'input noise' is not in the specification"),
    ("| clock edge to a valid decision | at most 3 | 2.06 | ns | ss_m40 | 1.05 | 2.06 | met |\n", "",
     "no line for row delay"),
    ("| Row | Limit |", "| Rows | Limit |", "not signoff's table"),
])
def test_a_table_that_disagrees_with_the_values_fails(run, old, new, words):
    edit(run / "spec" / "table.md", old, new)
    with pytest.raises(DatasheetError, match=re.escape(words)):
        collect(run)


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_a_missing_signoff_file_fails(run, name):
    (run / "spec" / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        collect(run)


def test_a_missing_pending_list_fails(run):
    (run.parent / "pending").unlink()
    with pytest.raises(DatasheetError, match="pending: no such file"):
        collect(run)


def test_a_run_name_that_repeats_its_kind_fails(run):
    with pytest.raises(DatasheetError, match="give its commit alone"):
        sheet.collect(run, "signoff run of commit abc1234", run.parent / "data", CONFIG, run.parent / "pending", CASES)


# conditions

def test_the_conditions_come_from_the_decks_and_the_limits(run):
    text = section(run)
    rows = {row[0]: row[1:] for row in table_rows(text) if len(row) == 3}
    assert rows["Clock period"] == ["12 ns (83.3 MHz)", "6 ns (167 MHz)"]
    assert rows["Evaluation (CLK high)"] == ["6 ns", "3.9 ns"]
    assert rows["Clock edges"] == ["50 ps", "100 ps"]
    assert rows["INP"] == ["sampled onto 1.5 pF, floating while CLK is high", "each trial's level through 60 ohm"]
    assert rows["INN"] == ["0.85 V through 40 ohm", "0.85 V through 40 ohm"]
    assert rows["``offset_sigma``"] == ["tt_27, ff_125", "mismatch at two corners of the test case"]
    assert "``delay``" not in rows
    assert "3 corners (tt_27, ss_m40, ff_125), with VDD at 1.8 V" in text
    assert "RC extraction of the layout, whose wiring holds 120.5 fF and 40 resistors" in text


@pytest.mark.parametrize("folder, old, new, words", [
    ("decide/ss_m40", "5.95n 12n", "5.95n 11n", "decide/ss_m40: the deck's conditions differ from decide/ff_125's"),
    ("offset/tt_27_sample_2", "RLEVEL level inp 60", "RLEVEL level inp 6x", "is not a number"),
    ("decide/tt_27", "CTOP inp 0 1.5p\n", "", "0 lines like"),
    ("offset/ff_125_sample_1", "VCM cm 0 0.85\n", "VCM cm 0 0.85\nVCM cm 0 0.85\n", "2 lines like"),
    ("decide/ff_125", "5.95n 12n", "12.95n 12n", "the clock's pulse does not fit its period"),
])
def test_a_garbled_or_disagreeing_deck_fails(run, folder, old, new, words):
    edit(run / "spec" / folder / "run.sp", old, new)
    with pytest.raises(DatasheetError, match=re.escape(words)):
        collect(run)


def test_a_run_without_a_bench_s_decks_fails(run):
    shutil.rmtree(run / "spec" / "offset")
    with pytest.raises(DatasheetError, match="no run.sp of the offset bench"):
        collect(run)


# build

def test_collect_writes_the_run_s_files_and_its_name(run):
    data = collect(run)
    assert (data / "values.csv").read_text() == (run / "spec" / "values.csv").read_text()
    assert (data / "table.md").read_text() == (run / "spec" / "table.md").read_text()
    runs = (data / "runs.toml").read_text()
    assert runs.startswith(f"# generated by {sheet.COLLECT}\n")
    assert f'run = "{RUN}"' in runs


def test_the_section_says_how_it_is_generated(run):
    text = section(run)
    assert text.splitlines()[0] == f".. generated by {sheet.BUILD} from {run.parent / 'data'}, do not edit"
    assert f"Every figure below is read from the {RUN} (verdict OPEN)" in text
    assert "Missed in this run: ``energy`` (stretch). Open in this run: ``noise``." in text


@pytest.mark.parametrize("old, new, words", [
    ('open = ["noise"]', "open = []", "row noise has no value at tt_27, ss_m40"),
    ('open = ["noise"]', 'open = ["noise", "delay"]', "row delay is open but has a value at each of its corners"),
    ('open = ["noise"]', 'open = ["noise", "swing"]', "row swing is open but not in the specification"),
    ('open = ["noise"]', 'open = "noise"', "open is not a list of row names"),
    ("resistors = 40\n", "", "no 'resistors'"),
    ("period_ns = 12", 'period_ns = "12"', "not a number"),
    ('verdict = "OPEN"', 'verdict = "OPEN', "runs.toml"),
])
def test_build_fails_on_garbled_collected_data(run, old, new, words):
    data = collect(run)
    edit(data / "runs.toml", old, new)
    with pytest.raises(DatasheetError, match=re.escape(words)):
        build(data)


@pytest.mark.parametrize("name", ["runs.toml", "values.csv", "table.md"])
def test_build_fails_on_a_missing_file(run, name):
    data = collect(run)
    (data / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        build(data)


def test_build_fails_on_garbled_values(run):
    data = collect(run)
    edit(data / "values.csv", "energy,ss_m40,245,", "energy,ss_m40,24 5,")
    with pytest.raises(DatasheetError, match="is not a number"):
        build(data)


def test_the_command_fails_with_its_reason_and_writes_nothing(run, capsys):
    (run / "report.json").unlink()
    out = run.parent / "data"
    assert sheet.main(["collect", str(run), "--run", "commit abc1234", "--out", str(out),
                       "--config", str(CONFIG), "--pending", str(run.parent / "pending")]) == 1
    assert "comparator datasheet: FAIL: " in capsys.readouterr().err and not out.exists()
    assert sheet.main(["build", str(out), "--out", str(run.parent / "comparator.rst")]) == 1
    assert not (run.parent / "comparator.rst").exists()


def test_the_committed_section_is_built_from_the_committed_data(monkeypatch):
    monkeypatch.chdir(REPO)
    text = sheet.compose("doc/comparator", sheet.CONFIG, REPO)
    assert (REPO / "doc" / "comparator.rst").read_text() == text
    words = (text + (REPO / "doc" / "comparator" / "runs.toml").read_text()).split()
    assert not [word for word in words if word.startswith("/")]
