import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import model_cards
from tests.test_benches import figures
from vibrant_tiles import ngspice, opamp_model
from vibrant_tiles.ngspice import SimulationError
from vibrant_tiles.opamp_model import ModelError

ROOT = Path(__file__).resolve().parent.parent
ARRAY = Path(__file__).parent / "cases" / "benches" / "array.spice"

PARAMETERS = {"gain_low": 3000.0, "gain_mid": 3000.0, "gain_high": 3000.0, "pole1_low": 20e3, "pole1_mid": 20e3,
              "pole1_high": 20e3, "pole2_low": 150e6, "pole2_mid": 150e6, "pole2_high": 150e6, "zero": 400e6,
              "slew_rise": 60e6, "slew_fall": 40e6, "out_min": 0.25, "out_max": 1.5, "cm_low": 0.55,
              "cm_high": 1.4, "cm_width": 0.02, "offset": 0.2e-3, "supply": 480e-6, "noise": 15e-9}


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("model") / "opamp.osdi"
    subprocess.run(["openvaf", str(ROOT / "models" / "opamp.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


def model_run(tmp_path, osdi, bench, counts, parameters=PARAMETERS):
    """A bench on the model card of parameters, with the reference array as load."""
    (tmp_path / "card.spice").write_text(opamp_model.card("tt_27", parameters, "a test"))
    title, _, body = (ROOT / "benches" / f"{bench}.spice").read_text().partition("\n")
    text = "\n".join([title, *model_cards("tt"), f".include {tmp_path / 'card.spice'}",
                      f".include {ARRAY}", body.replace("{vdd}", "1.8")])
    output = ngspice.simulate(text, tmp_path / bench, osdi=[osdi])
    return figures(output, counts)


# the model's own equations against ngspice running it

def test_loop_of_the_model_against_its_equations(tmp_path, osdi):
    found = model_run(tmp_path, osdi, "loop", {"gain_db": 3, "gbw_mhz": 3, "pm_deg": 3})
    for index, level in enumerate((0.7, 0.9, 1.1)):
        scale = opamp_model.window(level, 0.55, 1.4) * opamp_model.clip_slope(level, 0.25, 1.5)
        unity, margin = opamp_model.loop_figures(3000 * scale, 20e3, 150e6, 400e6)
        assert found["gain_db"][index] == pytest.approx(20 * math.log10(3000 * scale), abs=0.01)
        assert found["gbw_mhz"][index] == pytest.approx(unity, rel=0.005)
        assert found["pm_deg"][index] == pytest.approx(margin, abs=0.2)


def test_dc_and_noise_of_the_model_against_its_parameters(tmp_path, osdi):
    found = model_run(tmp_path, osdi, "dc", {"vos_mv": 1, "idd_ua": 3, "vos_low_mv": 1, "vos_high_mv": 1})
    assert found["vos_mv"][0] == pytest.approx(0.2, abs=0.01)
    assert found["idd_ua"][1] == pytest.approx(480 + opamp_model.BIAS_UA, rel=1e-3)
    noise = model_run(tmp_path, osdi, "noise", {"vn_1mhz_nv": 1})
    assert noise["vn_1mhz_nv"][0] == pytest.approx(15, rel=0.01)


def test_swing_of_the_model_against_its_parameters(tmp_path, osdi):
    parameters = dict(PARAMETERS)
    parameters["cm_low"], parameters["cm_high"] = opamp_model.common_edges(0.6, 1.35, 3000, 3000, 0.2, 0.25, 1.5)
    found = model_run(tmp_path, osdi, "swing", {"out_min_v": 1, "out_max_v": 1, "cm_min_v": 1, "cm_max_v": 1},
                      parameters)
    assert found["out_min_v"][0] == pytest.approx(0.25, abs=5e-3)
    assert found["out_max_v"][0] == pytest.approx(1.5, abs=5e-3)
    assert found["cm_min_v"][0] == pytest.approx(0.6, abs=5e-3)
    assert found["cm_max_v"][0] == pytest.approx(1.35, abs=5e-3)


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(SimulationError, match="no compiled model"):
        ngspice.simulate("* empty\n.end\n", tmp_path, osdi=[tmp_path / "absent.osdi"])


# the fit's small-signal solution

@pytest.mark.parametrize("gbw, margin, zero", [(100, 70, 50e6), (45, 58, 300e6), (140, 80, 1e9)])
def test_solved_poles_give_the_figures_back(gbw, margin, zero):
    pole1, pole2 = opamp_model.solve_poles(3000, gbw, margin, zero)
    assert opamp_model.loop_figures(3000, pole1, pole2, zero) == pytest.approx((gbw, margin), rel=1e-6)


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(ModelError, match="never crosses unity"):
        opamp_model.loop_figures(0.5, 20e3, 150e6, 400e6)


def test_output_beyond_the_swing_fails():
    with pytest.raises(ModelError, match="beyond the model's swing"):
        # the slope halves at 1.5 V and reaches nought at 0.9 V + sqrt(2) 0.6 V
        opamp_model.clip_slope(1.75, 0.25, 1.5)


@pytest.mark.parametrize("cm_min, cm_max", [(0.6, 1.35), (0.7, 1.2)])
def test_window_edges_put_the_departure_at_the_input_swing(cm_min, cm_max):
    low, high = opamp_model.common_edges(cm_min, cm_max, 3000, 2500, -0.1, 0.25, 1.5)

    def departure(level, gain):
        return abs(opamp_model.follower_error(level, gain, low, high, -0.1, 0.25, 1.5)
                   - opamp_model.follower_error(0.9, gain, low, high, -0.1, 0.25, 1.5))

    # each edge alone sets its departure, and the window's centres lie inside the swing
    assert departure(cm_min, 3000) == pytest.approx(1e-3, rel=0.05)
    assert departure(cm_max, 2500) == pytest.approx(1e-3, rel=0.05)
    assert cm_min < low < high < cm_max


# reading the extraction's figures

def write_runs(root, corner, logs):
    for bench, text in logs.items():
        folder = root / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def extraction_logs(**changes):
    logs = {"loop": "gain_db = 73\ngbw_mhz = 70\npm_deg = 74\ngain_db = 73\ngbw_mhz = 99\npm_deg = 70\n"
                    "gain_db = 71\ngbw_mhz = 103\npm_deg = 69\n",
            "step": "rise_ns = 27\nfall_ns = 36\nsettle_ns = 36\nslew_rise_vus = 64\nslew_fall_vus = 42\n",
            "dc": "vos_low_mv = -0.2\nidd_ua = 500\nvos_mv = -0.1\nidd_ua = 529\nvos_high_mv = -0.1\nidd_ua = 530\n",
            "noise": "vn_1mhz_nv = 13.9\n",
            "swing": "out_min_v = 0.26\nout_max_v = 1.52\ncm_min_v = 0.61\ncm_max_v = 1.34\n"}
    logs.update(changes)
    return logs


def test_corner_figures_read_every_bench(tmp_path):
    write_runs(tmp_path, "tt_27", extraction_logs())
    found = opamp_model.corner_figures(tmp_path, "tt_27")
    assert found["gbw_mhz"] == [70, 99, 103] and found["idd_ua"][1] == 529
    fixed = opamp_model.static_parameters(found)
    assert fixed["supply"] == pytest.approx(509e-6) and fixed["offset"] == pytest.approx(-0.1e-3)


@pytest.mark.parametrize("bench, text, says", [
    ("noise", "vn_1mhz_nv = 1.3e+01x\n", "not a number"),
    ("noise", "vn_1mhz_nv = nan\n", "not finite"),
    ("swing", "out_min_v = 0.26\n", "no out_max_v"),
    ("loop", "gain_db = 73\ngbw_mhz = 70\npm_deg = 74\n", "not once at each"),
])
def test_corner_figures_refuse_garbled_logs(tmp_path, bench, text, says):
    write_runs(tmp_path, "tt_27", extraction_logs(**{bench: text}))
    with pytest.raises(ModelError, match=says):
        opamp_model.corner_figures(tmp_path, "tt_27")


def test_corner_figures_refuse_a_missing_run(tmp_path):
    logs = extraction_logs()
    del logs["swing"]
    write_runs(tmp_path, "tt_27", logs)
    with pytest.raises(ModelError, match="no run log"):
        opamp_model.corner_figures(tmp_path, "tt_27")


def test_card_holds_every_parameter_and_says_it_is_generated():
    text = opamp_model.card("tt_27", PARAMETERS, "a test")
    written = {name: float(value) for name, value in re.findall(r"^\+ (\w+)=(\S+)$", text, re.MULTILINE)}
    assert written == pytest.approx(PARAMETERS, rel=1e-5)
    assert text.splitlines()[0].endswith("generated by python -m vibrant_tiles.opamp_model fit")


# the comparison

@pytest.mark.parametrize("name, extracted, inside, outside", [
    ("gain_db", 70.0, 70.99, 71.01), ("gain_db", 70.0, 69.01, 68.99),
    ("gbw_mhz", 100.0, 109.9, 110.1), ("gbw_mhz", 100.0, 90.1, 89.9),
    ("pm_deg", 60.0, 62.99, 63.01), ("pm_deg", 60.0, 57.01, 56.99),
    ("settle_ns", 40.0, 43.96, 44.04), ("settle_ns", 40.0, 36.04, 35.96),
])
def test_tolerance_just_inside_and_just_past(name, extracted, inside, outside):
    assert opamp_model.within(name, inside, extracted)
    assert not opamp_model.within(name, outside, extracted)


VALUES = ("row,where,value,unit,netlist\n"
          "dc_gain,tt_27,73.5,dB,layout\ndc_gain,tt_27,73.1,dB,layout\ndc_gain,tt_27,70.9,dB,layout\n"
          "gbw,tt_27,67.4,MHz,layout\ngbw,tt_27,99.5,MHz,layout\ngbw,tt_27,103.2,MHz,layout\n"
          "phase_margin,tt_27,74.5,deg,layout\nphase_margin,tt_27,70.1,deg,layout\nphase_margin,tt_27,69.4,deg,layout\n"
          "settling,tt_27,36.8,ns,layout\n")
MODEL_LOGS = {"loop": "gain_db = 73.6\ngbw_mhz = 67.4\npm_deg = 74.4\ngain_db = 73.1\ngbw_mhz = 99.6\npm_deg = 70.0\n"
                      "gain_db = 70.9\ngbw_mhz = 103.2\npm_deg = 69.3\n",
              "step": "settle_ns = 34.0\n"}


def comparison(tmp_path, values=VALUES, logs=MODEL_LOGS, pending=""):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "values.csv").write_text(values)
    write_runs(tmp_path / "runs" / "tt_27" / "spec", "tt_27", logs)
    (tmp_path / "pending").write_text(pending)
    rows = opamp_model.compare(tmp_path / "runs", tmp_path / "values.csv", ["tt_27"])
    return opamp_model.judge(rows, opamp_model.listed_misses(tmp_path / "pending"))


def test_comparison_within_every_tolerance_passes(tmp_path):
    lines, passed = comparison(tmp_path)
    assert passed and len(lines) == 11 and lines[-1].endswith("PASS")


def test_comparison_with_a_miss_fails_unless_listed(tmp_path):
    logs = dict(MODEL_LOGS, step="settle_ns = 30.0\n")
    lines, passed = comparison(tmp_path, logs=logs)
    assert not passed and any("settle_ns[0]" in line and line.endswith(": MISS") for line in lines)
    lines, passed = comparison(tmp_path / "listed", logs=logs,
                               pending="vibrant-tiles:model:tt_27:settle_ns  30 ns against 36.8 ns\n")
    assert passed and any(line.endswith("MISS (listed)") for line in lines)


def test_comparison_with_a_listed_miss_that_holds_fails(tmp_path):
    lines, passed = comparison(tmp_path, pending="vibrant-tiles:model:tt_27:pm_deg  listed\n")
    assert not passed and "within tolerance: FAIL" in lines[-2]


@pytest.mark.parametrize("values, says", [
    (VALUES.replace("settling,tt_27,36.8,ns,layout\n", ""), "no settling at tt_27"),
    (VALUES.replace("36.8", "x36"), "not a number"),
    (VALUES.replace("gbw,tt_27,103.2,MHz,layout\n", ""), "2 of the extraction"),
    ("corner,figure\n", "the header is not row,where,value,unit,netlist"),
])
def test_comparison_refuses_garbled_values(tmp_path, values, says):
    with pytest.raises(ModelError, match=says):
        comparison(tmp_path, values=values)


def test_comparison_refuses_a_missing_model_run(tmp_path):
    with pytest.raises(ModelError, match="no run log"):
        comparison(tmp_path, logs={"loop": MODEL_LOGS["loop"]})


def test_command_line_fails_on_missing_values(tmp_path, capsys):
    assert opamp_model.main(["compare", str(tmp_path), str(tmp_path / "absent.csv"), "--corners", "tt_27",
                             "--pending", str(tmp_path / "pending")]) == 1
    assert "FAIL" in capsys.readouterr().err
