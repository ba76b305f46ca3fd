import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import grid_positions
from vibrant_tiles.checks.__main__ import main

ROOT = Path(__file__).parent.parent
USAGE = "usage: python -m vibrant_tiles.checks [--only centroid,dummies,ring,current] BUILD_DIR CELL ..."


def build_dir(files):
    return str(files["gds"].parent.parent)


def move_gate(files, editor):
    """Move one M1 finger of the pair by 120 nm in x, which moves its centroid by 7.5 nm."""
    xs, ys = grid_positions(files)
    gds = editor(files["gds"])
    shape, name, group = gds.unit_at(xs[1], ys[1])
    assert name == "M1"
    shape.transform(db.DTrans(db.DVector(0.12, 0)))
    gds.write()


@pytest.mark.parametrize("argv", [[], ["build"], ["--only"], ["--only", "centroid"], ["--only", "centroid", "build"]])
def test_too_few_arguments(argv, capsys):
    assert main(argv) == 2
    output = capsys.readouterr()
    assert output.err == USAGE + "\n"
    assert output.out == ""


def test_too_few_arguments_from_the_command_line():
    result = subprocess.run([sys.executable, "-m", "vibrant_tiles.checks"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert result.returncode == 2
    assert result.stderr == USAGE + "\n"


def test_clean_pair(pair_copy, capsys):
    assert main([build_dir(pair_copy), "pair"]) == 0
    lines = capsys.readouterr().out.splitlines()
    for check in ("centroid", "dummies", "ring"):
        assert f"{check} pair: PASS" in lines
    assert lines[-1] == "own checks: PASS"


@pytest.mark.parametrize("names", ["centroid,ring", "ring,centroid"])
def test_failing_pair(pair_copy, editor, capsys, names):
    move_gate(pair_copy, editor)
    assert main(["--only", names, build_dir(pair_copy), "pair"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "centroid pair: FAIL" in lines
    assert "ring pair: PASS" in lines
    assert lines[-1] == "own checks: FAIL"


@pytest.mark.parametrize("damage", [
    lambda files: files["gds"].unlink(),
    lambda files: files["gds"].write_text("not a layout"),
    lambda files: files["netlist"].unlink(),
    lambda files: files["grid"].write_text("{"),
])
def test_unreadable_pair(pair_copy, capsys, damage):
    damage(pair_copy)
    assert main([build_dir(pair_copy), "pair"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("cannot check pair: ")
    assert lines[-1] == "own checks: FAIL"


@pytest.mark.parametrize("cells", [["pair", "nocell"], ["nocell", "pair"]])
def test_one_missing_cell_fails_the_run(pair_copy, capsys, cells):
    assert main(["--only", "centroid", build_dir(pair_copy), *cells]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "centroid pair: PASS" in lines
    assert any(line.startswith("cannot check nocell: ") for line in lines)
    assert lines[-1] == "own checks: FAIL"


def test_unknown_check_fails(pair_copy, capsys):
    assert main(["--only", "centroid,nocheck", build_dir(pair_copy), "pair"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "cannot check pair: no check named nocheck"
    assert lines[-1] == "own checks: FAIL"
