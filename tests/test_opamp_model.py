import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import model_cards
from tests.test_benches import figures
from vibrant_tiles import ngspice
from vibrant_tiles.opamp import model as opamp_model
from vibrant_tiles.ngspice import SimulationError
from vibrant_tiles.opamp.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
ARRAY = Path(__file__).parent / "cases" / "benches" / "array.spice"

PARAMETERS = {"gm1_low": 1e-3, "gm1_mid": 1e-3, "gm1_high": 1e-3, "r1_low": 1e5, "r1_mid": 1e5, "r1_high": 1e5,
              "gm2_low": 3e-3, "gm2_mid": 3e-3, "gm2_high": 3e-3, "c1": 0.7e-12, "cc": 1.41e-12, "rz": 950.0,
              "r2": 1e4, "source": 1.6e-3, "sink": 400e-6, "rise_current": 100e-6, "fall_current": 65e-6,
              "bias_kick_low": 0.02, "bias_kick_mid": math.sqrt(0.02 * 0.01), "bias_kick_high": 0.01, "bias_tau": 9e-9,
              "out_min": 0.25, "out_max": 1.5, "cm_low": 0.55, "cm_high": 1.4, "cm_width": 0.02, "offset": 0.2e-3,
              "supply": 480e-6, "noise": 15e-9}
# gm1 r1 gm2 r2 of PARAMETERS
GAIN = 3000.0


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
    title, _, body = (ROOT / "benches" / "opamp" / f"{bench}.spice").read_text().partition("\n")
    text = "\n".join([title, *model_cards("tt"), f".include {tmp_path / 'card.spice'}",
                      f".include {ARRAY}", body.replace("{vdd}", "1.8")])
    output = ngspice.simulate(text, tmp_path / bench, osdi=[osdi])
    return figures(output, counts)


# the model's own equations against ngspice running it

def test_loop_of_the_model_against_its_equations(tmp_path, osdi):
    found = model_run(tmp_path, osdi, "loop", {"gain_db": 3, "gbw_mhz": 3, "pm_deg": 3})
    design = {name: PARAMETERS[name] for name in ("c1", "cc", "rz", "r2", "bias_tau")}
    for index, (level, name) in enumerate(zip((0.7, 0.9, 1.1), ("low", "mid", "high"))):
        resting = dict(design, r2=1e4 * opamp_model.clip_slope(level, 0.25, 1.5))
        gm2 = 3e-3 * opamp_model.drive_slope(level, 0.25, 1.5, 1e4, 1.6e-3, 400e-6)
        gm1 = 1e-3 * opamp_model.window(level, 0.55, 1.4) * (1 + opamp_model.LEAK)
        gain, unity, margin = opamp_model.loop_figures(gm1, 1e5, gm2,
                                                       resting, PARAMETERS[f"bias_kick_{name}"])
        assert found["gain_db"][index] == pytest.approx(gain, abs=0.01)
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
    parameters["cm_low"], parameters["cm_high"] = opamp_model.common_edges(0.6, 1.35, GAIN, GAIN, 0.2, 0.25, 1.5)
    found = model_run(tmp_path, osdi, "swing", {"out_min_v": 1, "out_max_v": 1, "cm_min_v": 1, "cm_max_v": 1},
                      parameters)
    assert found["out_min_v"][0] == pytest.approx(0.25, abs=5e-3)
    assert found["out_max_v"][0] == pytest.approx(1.5, abs=5e-3)
    assert found["cm_min_v"][0] == pytest.approx(0.6, abs=5e-3)
    assert found["cm_max_v"][0] == pytest.approx(1.35, abs=5e-3)


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(SimulationError, match="no compiled model"):
        ngspice.simulate("* empty\n.end\n", tmp_path, osdi=[tmp_path / "absent.osdi"])


# the step benches' overshoot, on stand-ins of known response

SECOND_ORDER = """* follower of a series RLC, zeta = {zeta}
.subckt opamp VDD VSS INP INN OUT IBIAS
E1 drive VSS INP VSS 1
R1 drive mid {resistance}
L1 mid OUT 100n
C1 OUT VSS 0.25n
IQ VDD VSS 400u
VB IBIAS VSS 0.6
.ends opamp
"""


def stand_in_step(tmp_path, bench, amplifier):
    (tmp_path / "amplifier.spice").write_text(amplifier)
    title, _, body = (ROOT / "benches" / "opamp" / f"{bench}.spice").read_text().partition("\n")
    text = "\n".join([title, f".include {tmp_path / 'amplifier.spice'}", f".include {ARRAY}",
                      body.replace("{vdd}", "1.8").replace("{cload}", "2p")])
    return figures(ngspice.simulate(text, tmp_path / "run"), {"overshoot_rise_mv": 1, "overshoot_fall_mv": 1})


@pytest.mark.parametrize("bench", ["step", "step_load"])
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_overshoot_of_a_known_second_order_step(tmp_path, bench, zeta):
    # a 32 MHz tank whose ringing has died to 0.1% by the end of each 140 ns plateau; the load
    # adds under 1% to its 0.25 nF
    resistance = 2 * zeta * math.sqrt(1e-7 / 0.25e-9)
    found = stand_in_step(tmp_path, bench, SECOND_ORDER.format(zeta=zeta, resistance=resistance))
    expected = 400 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert found["overshoot_rise_mv"][0] == pytest.approx(expected, rel=0.05)
    assert found["overshoot_fall_mv"][0] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("bench", ["step", "step_load"])
def test_first_order_step_does_not_overshoot(tmp_path, bench):
    found = stand_in_step(tmp_path, bench, (ARRAY.parent / "rise_slower.spice").read_text())
    assert 0 <= found["overshoot_rise_mv"][0] < 0.01 and 0 <= found["overshoot_fall_mv"][0] < 0.01


# the fit's small-signal solution

@pytest.mark.parametrize("gain, gbw, margin, kick", [(73, 100, 70, 0.01), (71, 45, 58, 0.02), (75, 140, 80, 0.0)])
def test_solved_stages_give_the_figures_back(gain, gbw, margin, kick):
    gm1, r1, gm2 = opamp_model.solve_level(gain, gbw, margin, opamp_model.DESIGN, kick)
    assert opamp_model.loop_figures(gm1, r1, gm2, opamp_model.DESIGN, kick) == pytest.approx((gain, gbw, margin),
                                                                                           rel=1e-6)


def test_phase_margin_that_no_second_stage_gives_fails():
    with pytest.raises(ModelError, match="no first and second stage give"):
        opamp_model.solve_level(73, 100, 170, opamp_model.DESIGN, 0.01)


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(ModelError, match="never crosses unity"):
        opamp_model.loop_figures(1e-6, 1e3, 1e-4, opamp_model.DESIGN)


def test_load_moves_the_second_pole():
    # a heavier load lowers the phase margin, as it lowers the transistors' own second pole
    gm1, r1, gm2 = opamp_model.solve_level(73, 100, 70, opamp_model.DESIGN, 0.01)
    margins = [opamp_model.loop_figures(gm1, r1, gm2, opamp_model.DESIGN, 0.01, load)[2]
               for load in (0.5e-12, 2e-12, 10e-12)]
    assert margins[0] - margins[1] > 5 and margins[1] - margins[2] > 5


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


# the fit

def test_trial_whose_loop_cannot_be_solved_runs_nothing_and_stands_far_off(tmp_path):
    figures = {"gain_db": [73.0, 73.0, 71.0], "gbw_mhz": [70.0, 100.0, 103.0], "pm_deg": [74.0, 170.0, 69.0]}
    fixed = {name: PARAMETERS[name] for name in ("cm_low", "cm_high", "out_min", "out_max")}
    trial = {name: PARAMETERS[name] for name in opamp_model.FITTED}
    benches = [(tmp_path / "absent.sp", "", opamp_model.STEP_FIGURES, [1.0] * 7, opamp_model.STEP_WEIGHTS)]
    residuals = opamp_model.trial_residuals(trial, fixed, figures, benches, str, tmp_path / "trial",
                                            tmp_path / "absent.osdi")
    assert list(residuals) == [opamp_model.PENALTY] * 7
    assert not (tmp_path / "trial").exists()


def spec_of_the_model(root, osdi, parameters):
    """A signoff spec folder at tt_27 whose loop and step figures are the model's own with these parameters."""
    cells = ARRAY.read_text()
    for bench in ("loop", "step"):
        folder = root / bench / "tt_27"
        folder.mkdir(parents=True)
        title, _, body = (ROOT / "benches" / "opamp" / f"{bench}.spice").read_text().partition("\n")
        (folder / "run.sp").write_text("\n".join([title, ".include cells.spice", body.replace("{vdd}", "1.8")]))
        (folder / "cells.spice").write_text(cells)
        output = opamp_model.run_model(folder / "run.sp", opamp_model.card("tt_27", parameters, "a test"), cells,
                                       root / "made" / bench, osdi)
        (folder / "run.log").write_text("\n".join(f"{name} = {value}" for name, values in output.items()
                                                  for value in values) + "\n")
    write_runs(root, "tt_27", {name: text for name, text in extraction_logs().items()
                               if name in ("dc", "noise", "swing")})
    (root / "swing" / "tt_27" / "run.log").write_text("out_min_v = 0.25\nout_max_v = 1.5\ncm_min_v = 0.45\n"
                                                       "cm_max_v = 1.6\n")


def test_fit_finds_the_parameters_that_made_its_figures(tmp_path, osdi):
    known = dict(PARAMETERS, cm_low=0.3, cm_high=1.8, rz=950.0)
    known.update({name: opamp_model.DESIGN[name] for name in ("c1", "cc", "r2", "source", "sink")})
    spec_of_the_model(tmp_path / "spec", osdi, known)
    start = {name: known[name] * factor for name, factor in zip(opamp_model.FITTED, (1.15, 0.9, 1.2, 0.85, 1.15, 0.9))}
    parameters, figures, result = opamp_model.fit_corner(tmp_path / "spec", "tt_27", osdi, tmp_path / "work",
                                                         "a test", evaluations=12, start=start)
    assert max(abs(result.fun)) < 0.01
    for name in opamp_model.FITTED:
        assert parameters[name] == pytest.approx(known[name], rel=0.03), name
    for name in ("gm1_mid", "r1_mid", "gm2_mid"):
        assert parameters[name] == pytest.approx(known[name], rel=0.03), name


def test_fit_refuses_loads_without_the_extraction_at_them(tmp_path):
    with pytest.raises(ModelError, match="no runs of the extraction"):
        opamp_model.fit_corner(tmp_path, "tt_27", tmp_path / "absent.osdi", tmp_path, "a test", loads=["1p"])


@pytest.mark.parametrize("text, says", [
    ("settle_ns = 36.8\novershoot_rise_mv = 2.0\n", "no overshoot_fall_mv"),
    ("settle_ns = 36.8\novershoot_rise_mv = 2.0\novershoot_fall_mv = 2.7\nsettle_ns = 36.9\n", "printed 2 times"),
    ("settle_ns = 36.8\novershoot_rise_mv = 2.0\novershoot_fall_mv = -\n", "not a number"),
])
def test_load_figures_refuse_garbled_logs(tmp_path, text, says):
    write_loads(tmp_path, {"1p": text})
    with pytest.raises(ModelError, match=says):
        opamp_model.load_figures(tmp_path, "tt_27", "1p")


def test_load_figures_read_one_load(tmp_path):
    write_loads(tmp_path, {"1p": "settle_ns = 36.8\novershoot_rise_mv = 2.0\novershoot_fall_mv = 2.7\n"})
    assert opamp_model.load_figures(tmp_path, "tt_27", "1p") == {"settle_ns": 36.8, "overshoot_rise_mv": 2.0,
                                                                 "overshoot_fall_mv": 2.7}


# reading the extraction's figures

def write_runs(root, corner, logs):
    for bench, text in logs.items():
        folder = root / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def extraction_logs(**changes):
    logs = {"loop": "gain_db = 73\ngbw_mhz = 70\npm_deg = 74\ngain_db = 73\ngbw_mhz = 99\npm_deg = 70\n"
                    "gain_db = 71\ngbw_mhz = 103\npm_deg = 69\n",
            "step": "rise_ns = 27\nfall_ns = 36\nsettle_ns = 36\nslew_rise_vus = 64\nslew_fall_vus = 42\n"
                    "overshoot_rise_mv = 4.0\novershoot_fall_mv = 3.9\n",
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
    ("step", "rise_ns = 27\nfall_ns = 36\nsettle_ns = 36\nslew_rise_vus = 64\nslew_fall_vus = 42\n",
     "no overshoot_rise_mv, overshoot_fall_mv"),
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
    assert text.splitlines()[0].endswith("generated by python -m vibrant_tiles.opamp.model fit")


# the comparison

@pytest.mark.parametrize("name, extracted, inside, outside", [
    ("gain_db", 70.0, 70.99, 71.01), ("gain_db", 70.0, 69.01, 68.99),
    ("gbw_mhz", 100.0, 109.9, 110.1), ("gbw_mhz", 100.0, 90.1, 89.9),
    ("pm_deg", 60.0, 62.99, 63.01), ("pm_deg", 60.0, 57.01, 56.99),
    ("settle_ns", 40.0, 43.96, 44.04), ("settle_ns", 40.0, 36.04, 35.96),
    ("overshoot_rise_mv", 3.0, 4.99, 5.01), ("overshoot_rise_mv", 3.0, 1.01, 0.99),
    ("overshoot_fall_mv", 0.5, 2.49, 2.51), ("overshoot_fall_mv", 3.0, 1.01, 0.99),
])
def test_tolerance_just_inside_and_just_past(name, extracted, inside, outside):
    assert opamp_model.within(name, inside, extracted)
    assert not opamp_model.within(name, outside, extracted)


VALUES = ("row,where,value,unit,netlist\n"
          "dc_gain,tt_27,73.5,dB,layout\ndc_gain,tt_27,73.1,dB,layout\ndc_gain,tt_27,70.9,dB,layout\n"
          "gbw,tt_27,67.4,MHz,layout\ngbw,tt_27,99.5,MHz,layout\ngbw,tt_27,103.2,MHz,layout\n"
          "phase_margin,tt_27,74.5,deg,layout\nphase_margin,tt_27,70.1,deg,layout\nphase_margin,tt_27,69.4,deg,layout\n"
          "settling,tt_27,36.8,ns,layout\n")
EXTRACTED_STEP = "settle_ns = 36.8\novershoot_rise_mv = 3.99\novershoot_fall_mv = 3.94\n"
MODEL_LOGS = {"loop": "gain_db = 73.6\ngbw_mhz = 67.4\npm_deg = 74.4\ngain_db = 73.1\ngbw_mhz = 99.6\npm_deg = 70.0\n"
                      "gain_db = 70.9\ngbw_mhz = 103.2\npm_deg = 69.3\n",
              "step": "settle_ns = 34.0\novershoot_rise_mv = 3.5\novershoot_fall_mv = 4.2\n"}
LOAD_LOGS = {"1p": "settle_ns = 36.7\n", "3p": "settle_ns = 36.8\n"}
EXTRACTED_LOADS = {"1p": "settle_ns = 36.8\n", "3p": "settle_ns = 36.75\n"}


def write_loads(root, logs):
    for load, text in logs.items():
        folder = root / "step_load" / f"tt_27_cload_{load}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def comparison(tmp_path, values=VALUES, logs=MODEL_LOGS, pending="", extracted_step=EXTRACTED_STEP,
               loads=LOAD_LOGS, extracted_loads=EXTRACTED_LOADS):
    tmp_path.mkdir(parents=True, exist_ok=True)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "values.csv").write_text(values)
    write_runs(extracted, "tt_27", {"step": extracted_step})
    write_runs(tmp_path / "runs" / "tt_27" / "spec", "tt_27", logs)
    write_loads(tmp_path / "runs" / "loads" / "spec", loads)
    write_loads(tmp_path / "extracted_loads", extracted_loads)
    (tmp_path / "pending").write_text(pending)
    rows = opamp_model.compare(tmp_path / "runs", extracted, ["tt_27"], ["1p", "3p"], "tt_27",
                               tmp_path / "extracted_loads")
    return opamp_model.judge(rows, opamp_model.listed_misses(tmp_path / "pending"))


def test_comparison_within_every_tolerance_passes(tmp_path):
    lines, passed = comparison(tmp_path)
    assert passed and len(lines) == 15 and lines[-1].endswith("PASS")
    assert "tt_27 overshoot_fall_mv[0]: model 4.2, extraction 3.94, tolerance 2 mV: within" in lines
    assert "tt_27_cload_3p settle_ns[0]: model 36.8, extraction 36.75, tolerance 10%: within" in lines


def test_comparison_with_a_miss_fails_unless_listed(tmp_path):
    logs = dict(MODEL_LOGS, step="settle_ns = 30.0\novershoot_rise_mv = 3.5\novershoot_fall_mv = 4.2\n")
    lines, passed = comparison(tmp_path, logs=logs)
    assert not passed and any("settle_ns[0]" in line and line.endswith(": MISS") for line in lines)
    lines, passed = comparison(tmp_path / "listed", logs=logs,
                               pending="vibrant-tiles:model:tt_27:settle_ns  30 ns against 36.8 ns\n")
    assert passed and any(line.endswith("MISS (listed)") for line in lines)


@pytest.mark.parametrize("model, extracted, held", [("5.99", "3.99", True), ("6.01", "3.99", False),
                                                    ("3.99", "6.01", False), ("3.99", "5.99", True)])
def test_overshoot_just_inside_and_just_past_in_both_orders(tmp_path, model, extracted, held):
    logs = dict(MODEL_LOGS, step=f"settle_ns = 36.8\novershoot_rise_mv = {model}\novershoot_fall_mv = 3.9\n")
    step = f"settle_ns = 36.8\novershoot_rise_mv = {extracted}\novershoot_fall_mv = 3.9\n"
    lines, passed = comparison(tmp_path, logs=logs, extracted_step=step)
    line = next(line for line in lines if line.startswith("tt_27 overshoot_rise_mv[0]"))
    assert passed == held and line.endswith(": within" if held else ": MISS")


def test_settling_at_a_second_load_misses_in_both_directions(tmp_path):
    for index, settle in enumerate(("40.49", "33.11")):
        lines, passed = comparison(tmp_path / str(index), loads=dict(LOAD_LOGS, **{"1p": f"settle_ns = {settle}\n"}))
        assert not passed and "tt_27_cload_1p settle_ns[0]: model " + settle[:4] in lines[-3]
    lines, passed = comparison(tmp_path / "listed", loads=dict(LOAD_LOGS, **{"1p": "settle_ns = 40.49\n"}),
                               pending="vibrant-tiles:model:tt_27_cload_1p:settle_ns  40.49 ns against 36.8 ns\n")
    assert passed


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


@pytest.mark.parametrize("changes, says", [
    ({"extracted_step": "settle_ns = 36.8\novershoot_rise_mv = 3.99\n"}, "no overshoot_fall_mv printed"),
    ({"extracted_step": "settle_ns = 36.8\novershoot_rise_mv = 3.99x\novershoot_fall_mv = 3.9\n"}, "not a number"),
    ({"logs": dict(MODEL_LOGS, step="settle_ns = 34.0\novershoot_rise_mv = 3.5\n")}, "no overshoot_fall_mv"),
    ({"extracted_loads": {"1p": "settle_ns = 36.8\n"}}, "no run log"),
    ({"loads": dict(LOAD_LOGS, **{"3p": "settle_ns = nan\n"})}, "not finite"),
    ({"loads": dict(LOAD_LOGS, **{"3p": "settle_ns = 36.8\nsettle_ns = 36.9\n"})}, "2 model values against 1"),
])
def test_comparison_refuses_missing_or_garbled_figures(tmp_path, changes, says):
    with pytest.raises(ModelError, match=says):
        comparison(tmp_path, **changes)


def test_comparison_refuses_loads_without_the_extraction_at_them(tmp_path):
    with pytest.raises(ModelError, match="no runs of the extraction"):
        opamp_model.compare(tmp_path, tmp_path, [], ["1p"], "tt_27", None)


def test_comparison_refuses_a_missing_model_run(tmp_path):
    with pytest.raises(ModelError, match="no run log"):
        comparison(tmp_path, logs={"loop": MODEL_LOGS["loop"]})


def test_command_line_fails_on_missing_values(tmp_path, capsys):
    assert opamp_model.main(["compare", str(tmp_path), str(tmp_path / "absent"), "--corners", "tt_27",
                             "--pending", str(tmp_path / "pending")]) == 1
    assert "FAIL" in capsys.readouterr().err
