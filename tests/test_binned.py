import math
from pathlib import Path

import pytest

from cells import opamp
from vibrant_tiles import tech
from vibrant_tiles.opamp import binned
from vibrant_tiles.opamp.binned import BinnedError, Run
from vibrant_tiles.ngspice import SimulationError, simulate

KIT = "/opt/pdk/sky130A"
HEADER = f"""* run at ff, 1.8 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {KIT}/libs.tech/combined/continuous/parameters_fet_ff.spice
.include {KIT}/libs.tech/combined/continuous/models_fet.spice
.include {KIT}/libs.tech/combined/corners/ff.spice
.include {KIT}/libs.tech/combined/rescap/res_high__cap_high.spice
.include {KIT}/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 klu
.temp -40
.include cells.spice
.control
op
.endc
.end
"""

ROWS = [("phase_margin", "loop", "pm_deg", 55, None, "deg"), ("settling", "step", "settle_ns", None, 60, "ns")]


def test_corner_is_read_from_the_continuous_includes():
    assert binned.corner_of(HEADER) == ("ff", ("high", "high"))


def test_deck_without_the_continuous_includes_is_refused():
    with pytest.raises(BinnedError, match="no continuous process"):
        binned.corner_of("* deck\n.include cells.spice\n.end\n", "loop/tt_27")
    without_passives = "\n".join(line for line in HEADER.splitlines() if "rescap" not in line)
    with pytest.raises(BinnedError):
        binned.corner_of(without_passives)


def test_binned_library_takes_the_place_of_the_continuous_models():
    root = tech.kit().root
    text = binned.rebind(HEADER, root)
    lines = text.splitlines()
    assert not [line for line in lines if "libs.tech/combined" in line]
    assert not [line for line in lines if "corner_factor" in line or "mismatch_factor" in line]
    includes = [line for line in lines if line.startswith(".include") and line != ".include cells.spice"]
    assert includes == [f".include {root}/libs.tech/ngspice/corners/ff.spice",
                        f".include {root}/libs.tech/ngspice/r+c/res_high__cap_high.spice",
                        f".include {root}/libs.tech/ngspice/r+c/res_high__cap_high__lin.spice",
                        f".include {root}/libs.tech/ngspice/corners/ff/specialized_cells.spice"]
    # the rest of the deck stays in its order
    assert lines.index(includes[-1]) < lines.index(".option seed=1 klu") < lines.index(".include cells.spice")
    assert ".param MC_MM_SWITCH=0" in lines


@pytest.mark.parametrize("res, cap", [("high", "low"), ("low", "high")])
def test_mixed_passives_keep_res_and_cap_apart_in_every_include(res, cap):
    root = tech.kit().root
    deck = HEADER.replace("res_high__cap_high", f"res_{res}__cap_{cap}")
    assert binned.corner_of(deck) == ("ff", (res, cap))
    includes = [line for line in binned.rebind(deck, root).splitlines() if "/r+c/" in line]
    assert includes == [f".include {root}/libs.tech/ngspice/r+c/res_{res}__cap_{cap}.spice",
                        f".include {root}/libs.tech/ngspice/r+c/res_{res}__cap_{cap}__lin.spice"]


def test_kit_without_the_binned_files_is_refused(tmp_path):
    with pytest.raises(BinnedError, match="lacks"):
        binned.rebind(HEADER, tmp_path)


def test_step_measures_go_before_the_one_endc():
    text = binned.with_step_measures(HEADER)
    lines = text.splitlines()
    assert lines.index("print overshoot_rise_pct overshoot_fall_pct") < lines.index(".endc")
    with pytest.raises(BinnedError, match="2 .endc"):
        binned.with_step_measures(HEADER + ".control\n.endc\n")


def test_figures_are_read_in_printed_order():
    output = "gain_db             =  7.3e+01\ngbw_mhz = 1.5e+02\nNote: x = y z\ngain_db = 7.0e+01\n"
    assert binned.read_figures(output) == {"gain_db": [73.0, 70.0], "gbw_mhz": [150.0]}


@pytest.mark.parametrize("line", ["pm_deg = nan", "pm_deg = inf", "pm_deg = 5.0e+0x"])
def test_garbled_figure_fails(line):
    with pytest.raises(BinnedError, match="pm_deg"):
        binned.read_figures(line + "\n")


@pytest.mark.parametrize("values", [[61.0, 54.0, 70.0], [70.0, 61.0, 54.0]])
def test_worst_against_a_minimum_is_the_least(values):
    assert binned.worst(values, 55, None) == 54.0


@pytest.mark.parametrize("values", [[44.0, 61.0], [61.0, 44.0]])
def test_worst_against_a_maximum_is_the_greatest(values):
    assert binned.worst(values, None, 60) == 61.0


@pytest.mark.parametrize("values", [[-0.2, 0.35], [0.35, -0.2], [-0.4, 0.1]])
def test_worst_against_a_window_is_the_farthest_out(values):
    assert binned.worst(values, -0.3, 0.3) == max(values, key=abs)


def runs(pm, settle, overshoot=(5.0, 5.0), error=""):
    found = []
    for models in binned.MODEL_SETS:
        found.append(Run("loop", "ff_m40", models, {"pm_deg": [70.0, pm[models]]}))
        found.append(Run("step", "ff_m40", models, {"settle_ns": [settle[models]],
                                                    "overshoot_rise_pct": [overshoot[0]],
                                                    "overshoot_fall_pct": [overshoot[1]]}, error if models == "binned" else ""))
    return found


def test_a_figure_just_past_its_limit_is_a_miss():
    lines, misses = binned.judge(runs({"continuous": 55.0, "binned": 54.99}, {"continuous": 60.0, "binned": 60.01}),
                                 ROWS)
    assert misses == ["phase_margin at ff_m40 (binned): 54.99 deg", "settling at ff_m40 (binned): 60.01 ns"]
    assert lines[0] == "| ff_m40 | phase_margin | at least 55 deg | 55 | 54.99 (miss) |"


def test_overshoot_just_past_the_ringing_bound_is_a_miss():
    met = {"continuous": 60.0, "binned": 60.0}
    _, misses = binned.judge(runs({"continuous": 60.0, "binned": 60.0}, met, (10.0, 10.01)), ROWS)
    assert misses == ["ringing at ff_m40 (continuous): the fall overshoots by 10.0%",
                      "ringing at ff_m40 (binned): the fall overshoots by 10.0%"]


def test_failed_run_is_a_miss_and_a_missing_figure_fails():
    met = {"continuous": 60.0, "binned": 60.0}
    _, misses = binned.judge(runs(met, {"continuous": 40.0, "binned": 40.0}, error="exited with 1"), ROWS)
    assert misses == ["settling at ff_m40 (binned): the run failed: exited with 1"]
    found = runs(met, {"continuous": 40.0, "binned": 40.0})
    del found[0].figures["pm_deg"]
    with pytest.raises(BinnedError, match="printed no pm_deg"):
        binned.judge(found, ROWS)
    with pytest.raises(BinnedError, match="no loop run"):
        binned.judge(found[1:], ROWS)


def test_run_folders_must_hold_their_cells(tmp_path):
    with pytest.raises(BinnedError, match="no run folders"):
        binned.runs_under(tmp_path)
    folder = tmp_path / "loop" / "tt_27"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(HEADER)
    with pytest.raises(BinnedError, match="no cells.spice"):
        binned.runs_under(tmp_path)


def test_rows_come_from_the_specification():
    rows = binned.spec_rows("signoff/opamp.limits.toml", {"loop", "step"})
    assert [row[0] for row in rows] == ["dc_gain", "gbw", "phase_margin", "settling"]
    with pytest.raises(BinnedError):
        binned.spec_rows("signoff/opamp.limits.toml", {"noise"})


def test_rows_of_a_configuration_take_its_included_limits_first():
    rows = binned.spec_rows("signoff/opamp.toml", {"loop", "step", "startup"})
    assert [row[0] for row in rows] == ["dc_gain", "gbw", "phase_margin", "settling", "startup_reached"]
    assert rows[-1][1:] == ("startup", "reached_mv", None, 1, "mV")


def started(start, late, models_failing="binned"):
    found = runs({"continuous": 60.0, "binned": 60.0}, {"continuous": 40.0, "binned": 40.0})
    for models in binned.MODEL_SETS:
        figures = {"start_ns": [1000.0], "start_late_ns": [1400.0], "reached_mv": [0.2]}
        if models == models_failing:
            figures = {"start_ns": [start], "start_late_ns": [late], "reached_mv": [0.2]}
        found.append(Run("startup", "ff_m40", models, figures))
    return found


@pytest.mark.parametrize("start, late, says", [
    (2500.0, 2500.0, []),
    (2500.1, 1400.0, ["no settled start-up at ff_m40 (binned), together: the output left 1 mV of its final value at 2500 ns"]),
    (1000.0, 2500.1, ["no settled start-up at ff_m40 (binned), with IBIAS late: the output left 1 mV of its final value at 2500 ns"]),
])
def test_start_up_just_past_its_bound_is_a_miss(start, late, says):
    _, misses = binned.judge(started(start, late), ROWS)
    assert misses == says


def test_start_up_without_its_times_fails():
    found = started(1000.0, 1400.0)
    del found[-1].figures["start_late_ns"]
    with pytest.raises(BinnedError, match="printed no start_late_ns"):
        binned.judge(found, ROWS)


def test_report_has_a_start_up_table():
    text, misses = binned.report(started(1000.0, 1400.0), ROWS, "commit 0000000")
    assert not misses and "| ff_m40 | binned | 1000.0 | 1400.0 | 0.200 |" in text
    assert text.rstrip().endswith("every start-up settles.")


# a second-order step of known damping, measured as the op-amp's step deck measures it
SECOND_ORDER = """* series RLC step, zeta = {zeta}
VIN inp 0 PWL(0 0.7 10n 0.7 10.1n 1.1 150n 1.1 150.1n 0.7 292n 0.7)
R1 inp mid {resistance}
L1 mid out 100n
C1 out 0 0.25n
.control
tran 0.05n 292n 0 0.05n
meas tran out_start find v(out) at=10n
meas tran out_high find v(out) at=150n
meas tran out_low find v(out) at=290n
.endc
.end
"""


@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_overshoot_of_a_known_second_order_step(tmp_path, zeta):
    # R = 2 zeta sqrt(L/C) for L = 100 nH and C = 0.25 nF: a 32 MHz tank, whose
    # ringing has died to 0.1% by the end of each 140 ns plateau
    resistance = 2 * zeta * math.sqrt(1e-7 / 0.25e-9)
    deck = binned.with_step_measures(SECOND_ORDER.format(zeta=zeta, resistance=resistance))
    cells = tmp_path / "cells.spice"
    cells.write_text("* none\n")
    figures = binned.read_figures(binned.run_deck(deck, cells, tmp_path / "run"))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["overshoot_rise_pct"][0] == pytest.approx(expected, rel=0.03)
    assert figures["overshoot_fall_pct"][0] == pytest.approx(expected, rel=0.03)


def test_printed_error_figures_are_not_errors_but_a_failing_deck_is(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* none\n")
    deck = "* figures\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet error_low_mv = v(a)\nprint error_low_mv\n.endc\n.end\n"
    assert binned.read_figures(binned.run_deck(deck, cells, tmp_path / "good")) == {"error_low_mv": [1.0]}
    broken = deck.replace("R1 a 0 1k", "R1 a 0 1k\nX1 a nosuchcell")
    with pytest.raises(SimulationError):
        binned.run_deck(broken, cells, tmp_path / "bad")


def test_rerun_must_print_what_signoff_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = 6.0837800000e+01\npm_deg = 5.8476900000e+01\n")
    binned.agrees({"pm_deg": [60.8378, 58.4769], "overshoot_rise_pct": [1.0]}, log)
    with pytest.raises(BinnedError, match="pm_deg reads"):
        binned.agrees({"pm_deg": [60.8378, 58.48]}, log)
    with pytest.raises(BinnedError, match="pm_deg reads"):
        binned.agrees({"pm_deg": [58.4769, 60.8378]}, log)
    with pytest.raises(BinnedError, match="no figure in common"):
        binned.agrees({"gbw_mhz": [44.0]}, log)
    with pytest.raises(BinnedError, match="no signoff log"):
        binned.agrees({"pm_deg": [1.0]}, tmp_path / "missing.log")


# mismatch samples

CASES = Path(__file__).parent / "cases" / "binned"
SAMPLE_HEADER = f"""* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {KIT}/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {KIT}/libs.tech/combined/continuous/parameters_res_nom.spice
.include {KIT}/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {KIT}/libs.tech/combined/continuous/models_global.spice
.include {KIT}/libs.tech/combined/continuous/models_fet.spice
.include {KIT}/libs.tech/combined/corners/tt.spice
.include {KIT}/libs.tech/combined/corners/tt/specialized_cells.spice
.include {KIT}/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include {KIT}/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=3 klu
.temp 27
.param vdd=1.8
"""
SAMPLE_DECK = SAMPLE_HEADER + """.include cells.spice
.control
op
.endc
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.end
"""
SIGMA_ROWS = [("offset_sigma", "dc", "vos_mv", 2.5, "mV")]


@pytest.mark.parametrize("name, expected", [("tt_27_sample_12", ("tt_27", 12)), ("ss_m40", ("ss_m40", 0)),
                                            ("fs_125_sample_1", ("fs_125", 1))])
def test_sample_is_read_from_the_folder_name(name, expected):
    assert binned.sample_of(name) == expected


def test_the_last_mismatch_switch_counts():
    assert binned.mismatch_switch(SAMPLE_DECK) == 1
    assert binned.mismatch_switch(SAMPLE_DECK + ".param MC_MM_SWITCH=0\n") == 0
    assert binned.mismatch_switch("* deck\n.end\n") == 0
    with pytest.raises(BinnedError, match="not a number"):
        binned.mismatch_switch(".param MC_MM_SWITCH=one\n")


def test_a_sample_keeps_its_mismatch_under_the_binned_library():
    root = tech.kit().root
    text = binned.rebind(SAMPLE_DECK, root, "dc/tt_27_sample_3")
    assert binned.mismatch_switch(text) == 1
    assert ".option seed=3 klu" in text.splitlines()
    assert not [line for line in text.splitlines() if "mismatch_factor" in line or "libs.tech/combined" in line]


def fake_kit(tmp_path, corner_text, model_text):
    corners = tmp_path / "libs.tech/ngspice/corners"
    (corners / "tt").mkdir(parents=True)
    (corners / "tt.spice").write_text(corner_text)
    (corners / "tt/specialized_cells.spice").write_text("* none\n")
    rc = tmp_path / "libs.tech/ngspice/r+c"
    rc.mkdir()
    for name in ("res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"):
        (rc / name).write_text("* none\n")
    models = tmp_path / "libs.ref/sky130_fd_pr/spice"
    models.mkdir(parents=True)
    for device in ("nfet_01v8", "pfet_01v8"):
        (models / f"sky130_fd_pr__{device}__tt.pm3.spice").write_text(model_text)
    return tmp_path


WITH_MISMATCH = ('.include "sky130_fd_pr__nfet_01v8__mismatch.corner.spice"\n'
                 '.include "sky130_fd_pr__pfet_01v8__mismatch.corner.spice"\n')
DRAWN = "+ vth0 = {0.5+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(slope/sqrt(l*w*mult))}\n"


@pytest.mark.parametrize("corner_text, model_text, says", [
    ('.include "sky130_fd_pr__nfet_01v8__mismatch.corner.spice"\n', DRAWN, "loads no sky130_fd_pr__pfet_01v8"),
    (WITH_MISMATCH, "+ vth0 = 0.5\n", "draws no mismatch"),
])
def test_a_binned_corner_without_mismatch_is_refused_for_a_sample(tmp_path, corner_text, model_text, says):
    root = fake_kit(tmp_path, corner_text, model_text)
    with pytest.raises(BinnedError, match=says):
        binned.rebind(SAMPLE_DECK, root, "dc/tt_27_sample_3")
    # a run without mismatch needs none
    binned.rebind(SAMPLE_DECK.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), root)
    binned.rebind(SAMPLE_DECK, fake_kit(tmp_path / "good", WITH_MISMATCH, DRAWN))


def test_a_sample_folder_whose_deck_runs_without_mismatch_fails(tmp_path):
    folder = tmp_path / "dc" / "tt_27_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(SAMPLE_DECK.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    (folder / "cells.spice").write_text("* none\n")
    with pytest.raises(BinnedError, match="does not set MC_MM_SWITCH = 1"):
        binned.rerun_tasks(tmp_path, tmp_path / "out", tech.kit().root)


def test_the_kit_section_takes_the_place_of_the_files_at_typical_passives_only():
    root = tech.kit().root
    text = binned.rebind(SAMPLE_DECK, root, section="tt_mm")
    assert f".lib {root}/libs.tech/ngspice/sky130.lib.spice tt_mm" in text.splitlines()
    assert "/corners/tt.spice" not in text
    with pytest.raises(BinnedError, match="typical passives"):
        binned.rebind(HEADER, root, section="ff_mm")


def test_sigma_takes_n_minus_one():
    assert binned.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(BinnedError, match="two samples"):
        binned.sigma([1.0])


def samples(continuous, binned_values, corner="fs_125", errors=()):
    found = []
    for models, values in (("continuous", continuous), ("binned", binned_values)):
        for index, value in enumerate(values, 1):
            error = "exited with 1" if (models, index) in errors else ""
            found.append(Run("dc", corner, models, {} if error else {"vos_mv": [value]}, error, index))
    return found


def spread(target):
    """Three samples whose sigma is target."""
    return [-target, 0.0, target]


@pytest.mark.parametrize("value, says", [
    (1.999, []),
    (2.001, ["offset_sigma at fs_125 (binned): sigma 2.001 mV over 3 samples, above the goal of 2 mV"]),
    (2.501, ["offset_sigma at fs_125 (binned): sigma 2.501 mV over 3 samples",
             "offset_sigma at fs_125 (binned): sigma 2.501 mV over 3 samples, above the goal of 2 mV"]),
])
def test_binned_sigma_just_past_the_goal_or_the_limit_is_a_miss(value, says):
    lines, misses, sigmas = binned.judge_sigma(samples(spread(1.25), spread(value)), SIGMA_ROWS)
    assert misses == says
    assert sigmas["fs_125", "offset_sigma"]["continuous"] == pytest.approx(1.25)
    assert lines[0].startswith("| fs_125 | offset_sigma | at most 2.5 mV | 3 | 1.250 |")


def test_continuous_sigma_past_the_limit_is_a_miss():
    _, misses, _ = binned.judge_sigma(samples(spread(2.501), spread(1.0)), SIGMA_ROWS)
    assert misses == ["offset_sigma at fs_125 (continuous): sigma 2.501 mV over 3 samples"]


@pytest.mark.parametrize("models", binned.MODEL_SETS)
def test_samples_without_spread_fail(models):
    flat = [0.4, 0.4, 0.4]
    found = samples(flat, spread(1.0)) if models == "continuous" else samples(spread(1.0), flat)
    with pytest.raises(BinnedError, match=f"\\({models}\\).*carry no mismatch"):
        binned.judge_sigma(found, SIGMA_ROWS)


def test_sigma_over_other_samples_or_without_a_figure_fails():
    with pytest.raises(BinnedError, match="different samples"):
        binned.judge_sigma(samples(spread(1.0), spread(1.0)[:2]), SIGMA_ROWS)
    found = samples(spread(1.0), spread(1.0))
    del found[-1].figures["vos_mv"]
    with pytest.raises(BinnedError, match="printed vos_mv 0 times"):
        binned.judge_sigma(found, SIGMA_ROWS)
    with pytest.raises(BinnedError, match="no mismatch samples"):
        binned.judge_sigma([run for run in found if not run.sample], SIGMA_ROWS)


def test_a_failed_sample_is_a_miss():
    lines, misses, sigmas = binned.judge_sigma(samples(spread(1.0), spread(1.0), errors={("binned", 2)}), SIGMA_ROWS)
    assert misses == ["offset_sigma at fs_125: 1 sample runs failed, first binned, sample 2: exited with 1"]
    assert "failed" in lines[0] and not sigmas


def test_sigma_rows_come_from_the_specification():
    rows = binned.sigma_rows("signoff/opamp.toml")
    assert [row[:3] for row in rows] == [("offset_sigma", "dc", "vos_mv"), ("offset_sigma_low", "dc", "vos_low_mv"),
                                         ("offset_sigma_high", "dc", "vos_high_mv")]
    assert {row[3] for row in rows} == {2.5}


def test_continuous_sigma_must_be_signoffs():
    sigmas = {("fs_125", "offset_sigma"): {"continuous": 1.25, "binned": 2.0}}
    binned.sigma_agrees(sigmas, CASES / "values.csv")
    with pytest.raises(BinnedError, match="1.2501 here against 1.25"):
        binned.sigma_agrees({("fs_125", "offset_sigma"): {"continuous": 1.2501, "binned": 2.0}}, CASES / "values.csv")
    with pytest.raises(BinnedError, match="no sigma of offset_sigma_high"):
        binned.sigma_agrees({("fs_125", "offset_sigma_high"): {"continuous": 1.0}}, CASES / "values.csv")


@pytest.mark.parametrize("name, says", [("garbled.csv", "unreadable"), ("without_sigma.csv", "no sigma over samples"),
                                        ("missing.csv", "no values.csv")])
def test_a_missing_or_garbled_values_file_fails(name, says):
    with pytest.raises(BinnedError, match=says):
        binned.signoff_sigmas(CASES / name)


def section_runs(values):
    return [Run("dc", "fs_125", "section", {"vos_mv": [value]}, sample=index) for index, value in enumerate(values, 1)]


@pytest.mark.parametrize("offsets", [[0.0, 0.00005], [0.00005, 0.0]])
def test_kit_section_agrees_and_the_greatest_difference_is_kept(offsets):
    found = samples(spread(1.0), spread(1.5))
    binned_values = spread(1.5)
    count, corner, largest = binned.cross_check(section_runs([binned_values[0] + offsets[0],
                                                              binned_values[1] + offsets[1]]), found)
    assert (count, corner) == (2, "fs_125") and largest == pytest.approx(0.00005)


@pytest.mark.parametrize("offsets", [[0.0, 0.00011], [0.00011, 0.0]])
def test_kit_section_past_its_tolerance_fails(offsets):
    found = samples(spread(1.0), spread(1.5))
    values = [value + offset for value, offset in zip(spread(1.5), offsets)]
    with pytest.raises(BinnedError, match="under the kit's section against"):
        binned.cross_check(section_runs(values), found)


def test_kit_section_without_its_binned_twin_fails():
    with pytest.raises(BinnedError, match="no binned run"):
        binned.cross_check(section_runs([0.1]), samples(spread(1.0), spread(1.0))[:3])
    with pytest.raises(BinnedError, match="no samples under"):
        binned.cross_check([], samples(spread(1.0), spread(1.0)))


# one-device runs

def test_devices_are_the_pair_and_the_load_at_their_share_of_the_tail(tmp_path):
    devices = binned.devices_of(opamp.netlist(tmp_path))
    assert [(device.role, device.model, device.width, device.length, device.fingers) for device in devices] == [
        ("M1", "sky130_fd_pr__nfet_01v8", 5.0, 0.5, 16), ("M3", "sky130_fd_pr__pfet_01v8", 3.75, 0.5, 8)]
    # 100 uA in the tail, half of it in each side
    assert [device.current for device in devices] == pytest.approx([50e-6 / 16, 50e-6 / 8])


def test_header_is_every_line_before_the_cells():
    assert binned.header_of(SAMPLE_DECK) == SAMPLE_HEADER.splitlines()
    with pytest.raises(BinnedError, match="0 lines include cells.spice"):
        binned.header_of(SAMPLE_HEADER)


NFET = binned.Device("M1", "sky130_fd_pr__nfet_01v8", 5.0, 0.5, 16, 3.125e-6)
PFET = binned.Device("M3", "sky130_fd_pr__pfet_01v8", 3.75, 0.5, 8, 6.25e-6)


def device_output(gates, thresholds, role="M1"):
    names = binned.device_names(NFET if role == "M1" else PFET, len(gates))
    return "".join(f"{gate} = {g}\n{threshold} = {t}\n" for (gate, threshold), g, t in zip(names, gates, thresholds))


def test_device_sigma_is_read_per_finger():
    found = binned.read_devices(device_output([0.61, 0.62, 0.63], [0.60, 0.60, 0.62]), [NFET], 3)
    assert found["M1"] == pytest.approx((0.02 / math.sqrt(3), 0.01))


@pytest.mark.parametrize("output, says", [
    (device_output([0.61, 0.61, 0.61], [0.60, 0.60, 0.60]), "no mismatch"),
    (device_output([0.61, 0.62], [0.60, 0.61]), "no value printed"),
    (device_output([0.61, 0.62, 0.63], [0.60, 0.61, 0.62]).replace("0.63", "0.6x3"), "not a number"),
])
def test_device_runs_without_spread_or_values_fail(output, says):
    with pytest.raises(BinnedError, match=says):
        binned.read_devices(output, [NFET], 3)


def test_device_table_divides_by_the_finger_count():
    results = [("tt_27", "continuous", {"M1": (0.004, 0.004)}), ("tt_27", "binned", {"M1": (0.004, 0.008)})]
    assert binned.device_lines(results, [NFET]) == [
        "| tt_27 | M1 (input pair) | 16 x 5/0.5 | 3.12 | 1.000 | 1.000 | 1.000 | 2.000 | 2.00 |"]
    with pytest.raises(BinnedError, match="no one-device run at tt_27 under the binned"):
        binned.device_lines(results[:1], [NFET])


# The finger's VT sigma against the kit's own figure, slope/sqrt(W L) with W and L in um:
# the binned nfet 5/0.5 and pfet 3.75/0.5 take the bins of L from 0.5 um to 1 um, whose
# vth0_slope is 3.356 and 5.856 mV um; the continuous pfet takes sw_mm_vth0 (5.856 mV um)
# with no size factor, and the continuous nfet sw_mm_vth0 (3.356 mV um) times the size
# factor of its delvto
def continuous_nfet_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


@pytest.mark.parametrize("models, device, slope", [
    ("binned", NFET, 3.356e-3), ("binned", PFET, 5.856e-3), ("continuous", PFET, 5.856e-3),
    ("continuous", NFET, 3.356e-3 * continuous_nfet_factor(5.0, 0.5))])
def test_one_device_vt_sigma_against_the_kits_slope(tmp_path, models, device, slope):
    root = tech.kit().root
    header = SAMPLE_HEADER.replace(KIT, str(root))
    if models == "binned":
        header = binned.rebind(header, root)
    count = 300
    output = simulate(binned.device_deck(header.splitlines(), [device], count), tmp_path, name="run.sp")
    threshold, _ = binned.read_devices(output, [device], count)[device.role]
    # 300 samples leave a sigma within 8% of the true one in 95% of seeds; the binned
    # models' spread of oxide thickness adds a few percent
    assert threshold == pytest.approx(slope / math.sqrt(device.width * device.length), rel=0.15)


def test_a_samples_continuous_figures_are_signoffs_own(tmp_path):
    folder = tmp_path / "dc" / "tt_27_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(SAMPLE_DECK)
    (folder / "cells.spice").write_text("* none\n")
    tasks = binned.rerun_tasks(tmp_path, tmp_path / "out", tech.kit().root)
    assert [(task[0].models, task[0].sample, task[1] is None) for task in tasks] == [("continuous", 1, True),
                                                                                       ("binned", 1, False)]
    assert "no signoff log" in binned.run_one(tasks[0]).error
    (folder / "run.log").write_text("vos_mv = 1.5e-01\n")
    assert binned.run_one(tasks[0]).figures == {"vos_mv": [0.15]}


def test_report_gives_both_sigmas_and_the_devices():
    found = samples(spread(1.25), spread(2.001))
    mismatch = binned.Mismatch(found, SIGMA_ROWS, section_runs(spread(2.001)[:2]), [NFET],
                               [("fs_125", "continuous", {"M1": (0.0026, 0.0026)}),
                                ("fs_125", "binned", {"M1": (0.0024, 0.0045)})], CASES / "values.csv")
    text, misses = binned.report(started(1000.0, 1400.0), ROWS, "commit 0000000", mismatch)
    assert "| fs_125 | offset_sigma | at most 2.5 mV | 3 | 1.250 | 2.001 | 1.60 |" in text
    assert "| fs_125 | M1 (input pair) | 16 x 5/0.5 | 3.12 | 0.650 | 0.600 | 0.650 | 1.125 | 1.73 |" in text
    assert "The first 2 samples at fs_125" in text and "same to every printed digit" in text
    assert misses == ["offset_sigma at fs_125 (binned): sigma 2.001 mV over 3 samples, above the goal of 2 mV"]
    assert text.rstrip().endswith("above the goal of 2 mV")
