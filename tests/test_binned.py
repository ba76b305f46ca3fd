import math

import pytest

from vibrant_tiles import binned, tech
from vibrant_tiles.binned import BinnedError, Run
from vibrant_tiles.ngspice import SimulationError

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
