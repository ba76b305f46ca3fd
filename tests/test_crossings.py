from pathlib import Path

import pytest

from vibrant_tiles.opamp import crossings
from vibrant_tiles.opamp.crossings import CrossingError

CASES = Path(__file__).parent / "cases" / "crossings"


def spec(tmp_path, change=lambda text: text):
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    (folder / "table.md").write_text(change((CASES / "table.md").read_text()))
    return folder


def load(tmp_path, values):
    folder = tmp_path / "load"
    for corner, text in values.items():
        (folder / "load" / corner).mkdir(parents=True, exist_ok=True)
        (folder / "load" / corner / "run.log").write_text(text)
    return folder


def test_a_met_table_has_no_misses(tmp_path):
    lines, misses = crossings.spec_table(spec(tmp_path))
    assert misses == [] and lines[0].startswith("| Row |") and len(lines) == 8


def test_a_missed_row_is_named(tmp_path):
    folder = spec(tmp_path, lambda text: text.replace("| 59.749 | deg | ss_125_rc_low | 59.749 | 85.691 | met |",
                                                      "| 54.9 | deg | ss_125_rc_low | 54.9 | 85.691 | missed |"))
    _, misses = crossings.spec_table(folder)
    assert misses == ["phase margin by a loop-gain probe: missed, 54.9 deg at ss_125_rc_low"]


@pytest.mark.parametrize("change, words", [
    (lambda text: "", "not a table"),
    (lambda text: text.replace("| Status |", "| State |"), "no Status"),
    (lambda text: text.replace("| dB | sf_m40 |", "| dB |"), "garbled row"),
])
def test_a_garbled_table_fails(tmp_path, change, words):
    with pytest.raises(CrossingError, match=words):
        crossings.spec_table(spec(tmp_path, change))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CrossingError, match="no table"):
        crossings.spec_table(tmp_path)


@pytest.mark.parametrize("order", [("a_rc_high", "b_rc_low"), ("b_rc_low", "a_rc_high")])
def test_load_at_the_limit_misses_and_the_largest_is_named(tmp_path, order):
    values = dict(zip(order, ("array_pf = 1.9999\n", "array_pf = 2.0\n")))
    text, misses = crossings.report(spec(tmp_path), load(tmp_path, values), "a test")
    over = order[1]
    assert misses == [f"cdac6 load: 2.0000 pF at {over}, not below 2 pF"]
    assert f"largest 2.0000 pF at {over}" in text


def test_loads_below_the_limit_pass(tmp_path):
    text, misses = crossings.report(spec(tmp_path), load(tmp_path, {"x": "array_pf = 1.65\n"}), "commit abc")
    assert misses == [] and "from commit abc" in text and "| x | 1.6500 |" in text


@pytest.mark.parametrize("log, words", [
    ("nothing here\n", "no single array_pf"),
    ("array_pf = 1.6\narray_pf = 1.7\n", "no single array_pf"),
    ("array_pf = -1.6\n", "not a capacitance"),
    ("array_pf = 0\n", "not a capacitance"),
    ("array_pf = abc\n", "not a number"),
])
def test_a_garbled_load_run_fails(tmp_path, log, words):
    with pytest.raises(crossings.BinnedError, match=words):
        crossings.loads(load(tmp_path, {"x": log}))


def test_no_load_runs_fail(tmp_path):
    with pytest.raises(CrossingError, match="no load runs"):
        crossings.loads(tmp_path)
