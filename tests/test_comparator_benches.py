import math
import re
from pathlib import Path

import pytest

from conftest import FigureError, figures, model_cards, tolerated
from vibrant_tiles import ngspice
from vibrant_tiles.ngspice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "comparator"
CASES = Path(__file__).parent / "cases" / "comparator"

SUPPLY = 1.8
TOP = 2e-12
COMMON = 0.9

# INP of each case in print order
LEVELS = (0.9004, 0.8996, 0.7, 1.1)

DECIDE = {"delay_ns": 4, "energy_fj": 4, "kickback_mv": 4,
          "delay_small_ns": 1, "delay_low_ns": 1, "delay_high_ns": 1}
OFFSET = {"vos_mv": 1}

# absolute and relative tolerance of each figure against its hand figure
TOLERANCES = {
    "delay_ns": (0.002, 0),
    "delay_small_ns": (0.002, 0),
    "delay_low_ns": (0.002, 0),
    "delay_high_ns": (0.002, 0),
    "energy_fj": (0, 0.001),
    "kickback_mv": (0, 0.001),
    "vos_mv": (0.05, 0),
}

mismatches = tolerated(TOLERANCES)

# the behavioural reference (delays in ns, swings in V, capacitances in F) and
# the stuck one (output levels as fractions of the supply)
REFERENCE = {
    "offset": 0, "rise_pos": 1.0, "fall_pos": 0.8, "rise_neg": 1.2, "fall_neg": 0.7, "regeneration": 0.05,
    "swing_pos": 1.8, "swing_neg": 1.2, "kick_cap": 20e-15, "supply_cap": 50e-15, "flip_cap": 10e-15,
    "cold_offset": 0, "outp_level": 0.5, "outn_level": 0.5,
}



def deck(bench, comparator="behavioural.spice", edit=None, **changes):
    """The bench's text at 1.8 V with the kit's typical models, the reference's parameters and the reference."""
    text = (BENCHES / f"{bench}.spice").read_text()
    if edit:
        text = edit(text)
    values = {**REFERENCE, **changes}
    title, _, body = text.partition("\n")
    return "\n".join([title, *model_cards("tt"), *(f".param {name}={value}" for name, value in values.items()),
                      f".include {CASES / comparator}", body.replace("{vdd}", str(SUPPLY))])


def run(tmp_path, bench, comparator="behavioural.spice", edit=None, **changes):
    output = ngspice.simulate(deck(bench, comparator, edit, **changes), tmp_path)
    return figures(output, DECIDE if bench == "decide" else OFFSET)


@pytest.fixture(scope="session")
def decide_run(tmp_path_factory):
    done = {}

    def result(**changes):
        key = tuple(sorted(changes.items()))
        if key not in done:
            done[key] = run(tmp_path_factory.mktemp("decide"), "decide", **changes)
        return done[key]

    return result


def decide_figures(**changes):
    """Hand figures of the behavioural reference, each case decided by the sign of its own overdrive."""
    values = {**REFERENCE, **changes}
    hand = {name: [] for name in ("delay_ns", "energy_fj", "kickback_mv")}
    for level in LEVELS:
        overdrive = level - COMMON - values["offset"]
        if overdrive > 0:
            slower, swing = max(values["rise_pos"], values["fall_pos"]), values["swing_pos"]
        else:
            slower, swing = max(values["rise_neg"], values["fall_neg"]), values["swing_neg"]
        # the later output crosses half the supply 70 ps after its delay
        hand["delay_ns"].append(slower + values["regeneration"] * math.log(0.2 / abs(overdrive)) + 0.07)
        # every run that the bench takes turns the outputs over
        hand["energy_fj"].append(SUPPLY ** 2 * (values["supply_cap"] + values["flip_cap"]) * 1e15)
        hand["kickback_mv"].append(values["kick_cap"] / (values["kick_cap"] + TOP) * swing * 1e3)
    plus, minus, low, high = hand["delay_ns"]
    hand |= {"delay_small_ns": [max(plus, minus)], "delay_low_ns": [low], "delay_high_ns": [high]}
    return hand


# decks

@pytest.mark.parametrize("bench", ["decide", "offset"])
def test_decks_are_plain_and_instantiate_the_comparator(bench):
    text = (BENCHES / f"{bench}.spice").read_text()
    assert text.startswith("* ")
    assert "{vdd}" in text
    assert not re.search(r"(?im)^\s*\.(lib|include|temp)\b", text)
    assert re.search(r"(?im)^xdut vdd 0 inp inn clk outp outn comparator$", text)


@pytest.mark.parametrize("output, message", [
    ("vos_mv = 1.2e+00\nvos_mv = 1.3e+00\n", "printed 2 times"),
    ("", "printed 0 times"),
    ("vos_mv = nan\n", "not a finite number"),
    ("vos_mv = failed\n", "not a number"),
])
def test_garbled_or_missing_figures_fail(output, message):
    with pytest.raises(FigureError, match=message):
        figures(output, OFFSET)


def test_a_missing_case_fails_the_reader():
    output = "".join(f"{name} = 1.0e+00\n" for name, count in DECIDE.items() for _ in range(count))
    figures(output, DECIDE)
    with pytest.raises(FigureError, match="delay_ns is printed 3 times, not 4"):
        figures(output.replace("delay_ns = 1.0e+00\n", "", 1), DECIDE)


# decide

# OUTP crosses last on a positive decision and OUTN on a negative one, and the
# 0.8996 V case is the slower; then the other way round, with an offset before
# the first evaluation that the cycle setting the outputs takes up
ORDERS = [
    {},
    {"rise_pos": 0.7, "fall_pos": 1.2, "rise_neg": 0.8, "fall_neg": 1.0, "cold_offset": 5e-3},
]


@pytest.mark.parametrize("changes", ORDERS)
def test_decide_matches_the_reference_in_either_order(decide_run, changes):
    found = decide_run(**changes)
    hand = decide_figures(**changes)
    assert mismatches(found, hand) == set()
    plus, minus = hand["delay_ns"][:2]
    assert abs(plus - minus) > 0.1
    assert found["delay_small_ns"] == [max(found["delay_ns"][:2])]


def test_decide_catches_twice_the_delays_kickback_and_charge(decide_run):
    doubled = {name: 2 * REFERENCE[name] for name in ("rise_pos", "fall_pos", "rise_neg", "fall_neg",
                                                      "kick_cap", "supply_cap", "flip_cap")}
    found = decide_run(**doubled)
    assert mismatches(found, decide_figures(**doubled)) == set()
    assert mismatches(found, decide_figures()) == set(TOLERANCES) - {"vos_mv"}


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_decide_takes_the_run_that_flips_when_the_offset_turns_a_small_case(decide_run, offset):
    # at +1 mV the 0.9004 V case decides negative, so it flips only after the
    # positive decision; at -1 mV the 0.8996 V case likewise decides positive
    found = decide_run(offset=offset)
    assert mismatches(found, decide_figures(offset=offset)) == set()
    turned = 0 if offset > 0 else 1
    swing = REFERENCE["swing_neg"] if offset > 0 else REFERENCE["swing_pos"]
    kick = REFERENCE["kick_cap"]
    assert found["kickback_mv"][turned] == pytest.approx(kick / (kick + TOP) * swing * 1e3, rel=1e-3)


def test_decide_delay_just_inside_the_evaluation(decide_run):
    # the clock starts to fall 4.95 ns after its mid-point; the energy is left
    # out, because the reference's flip charge has too little time to settle
    late = {"rise_pos": 4.8, "fall_pos": 4.8, "rise_neg": 4.8, "fall_neg": 4.8, "regeneration": 0}
    found = decide_run(**late)
    hand = decide_figures(**late)
    del hand["energy_fj"]
    assert mismatches(found, hand) == set()


# a case whose outputs never turn over prints the whole evaluation, 4.95 ns from the clock's
# mid-point to its fall, which fails the 3 ns row, and says so
EVALUATION_NS = 4.95
LIMIT_NS = 3


def undecided(tmp_path, comparator="behavioural.spice", **changes):
    output = ngspice.simulate(deck("decide", comparator, **changes), tmp_path)
    return output, figures(output, DECIDE)


def test_decide_outputs_settling_after_the_evaluation_fail(tmp_path):
    late = {"rise_pos": 4.9, "fall_pos": 4.9, "rise_neg": 4.9, "fall_neg": 4.9, "regeneration": 0}
    output, found = undecided(tmp_path, **late)
    assert "neither run turns the outputs over" in output
    assert found["delay_ns"] == pytest.approx([EVALUATION_NS] * 4, abs=0.005)
    assert min(found["delay_ns"]) > LIMIT_NS


def test_decide_outputs_that_never_move_fail(tmp_path):
    output, found = undecided(tmp_path, "stuck.spice")
    assert output.count("neither run turns the outputs over") == 4
    assert min(found["delay_ns"] + found["delay_small_ns"] + found["delay_low_ns"] + found["delay_high_ns"]) > LIMIT_NS


def test_decide_timed_from_the_start_of_the_clock_edge_misses_the_delays(tmp_path):
    def early(text):
        changed, count = re.subn(r"_cross - edge\)", "_cross - start)", text)
        assert count == 2
        return changed

    found = run(tmp_path, "decide", edit=early)
    assert mismatches(found, decide_figures()) == {"delay_ns", "delay_small_ns", "delay_low_ns", "delay_high_ns"}


def test_decide_timed_from_the_falling_clock_edge_misses_the_delays(tmp_path):
    def falling(text):
        changed, count = re.subn(r"when v\(clk\)=half rise=1", "when v(clk)=half fall=1", text)
        assert count == 1
        return changed

    found = run(tmp_path, "decide", edit=falling)
    assert {"delay_ns", "delay_small_ns", "delay_low_ns", "delay_high_ns"} <= mismatches(found, decide_figures())
    assert max(found["delay_ns"]) < 0


def test_decide_with_inp_held_through_the_evaluation_misses_the_kickback(tmp_path):
    def held(text):
        changed, count = re.subn(r"(?m)^VSAMPLE sample 0 .*$", "VSAMPLE sample 0 1", text)
        assert count == 1
        return changed

    found = run(tmp_path, "decide", edit=held)
    hand = decide_figures()
    assert mismatches(found, hand) == {"kickback_mv"}
    assert max(found["kickback_mv"]) < min(hand["kickback_mv"]) / 2


# offset

@pytest.mark.parametrize("offset", [3.21e-3, -7.77e-3, 12.1e-3, -12.1e-3])
def test_offset_finds_the_reference_offset(tmp_path, offset):
    found = run(tmp_path, "offset", offset=offset)
    assert mismatches(found, {"vos_mv": [offset * 1e3]}) == set()


def test_offset_is_read_after_a_decision_not_from_the_operating_point(tmp_path):
    found = run(tmp_path, "offset", offset=3.21e-3, cold_offset=3e-3)
    assert mismatches(found, {"vos_mv": [3.21]}) == set()


@pytest.mark.parametrize("offset", [12.9e-3, -12.9e-3])
def test_offset_outside_the_bracket_fails(tmp_path, offset):
    with pytest.raises(SimulationError, match="outside INN"):
        run(tmp_path, "offset", offset=offset)


def test_offset_of_outputs_that_never_move_fails(tmp_path):
    with pytest.raises(SimulationError, match="no valid decision"):
        run(tmp_path, "offset", "stuck.spice")


# a decision needs one output above 90% of the supply and the other below 10%;
# outputs stuck on a valid decision never move the bracket's other end
@pytest.mark.parametrize("outp_level, outn_level, message", [
    (0.91, 0.09, "below INN decides positive"),
    (0.89, 0.09, "no valid decision"),
    (0.91, 0.11, "no valid decision"),
    (0.09, 0.91, "outside INN"),
    (0.09, 0.89, "no valid decision"),
    (0.11, 0.91, "no valid decision"),
])
def test_offset_reads_a_decision_only_from_valid_levels(tmp_path, outp_level, outn_level, message):
    with pytest.raises(SimulationError, match=message):
        run(tmp_path, "offset", "stuck.spice", outp_level=outp_level, outn_level=outn_level)


def test_offset_of_outputs_settling_after_the_evaluation_fails(tmp_path):
    late = {"rise_pos": 3.9, "fall_pos": 3.9, "rise_neg": 3.9, "fall_neg": 3.9, "regeneration": 0}
    with pytest.raises(SimulationError, match="no valid decision"):
        run(tmp_path, "offset", **late)


def test_offset_takes_outputs_settling_just_inside_the_evaluation(tmp_path):
    # the window runs 3.8 ns from the clock's mid-point, and the outputs reach valid levels 0.11 ns after the delay
    inside = {"rise_pos": 3.6, "fall_pos": 3.6, "rise_neg": 3.6, "fall_neg": 3.6, "regeneration": 0}
    found = run(tmp_path, "offset", offset=3.21e-3, **inside)
    assert mismatches(found, {"vos_mv": [3.21]}) == set()


# a trial at the reference's trip point leaves its outputs at half the supply:
# 3.22265625 mV is the eighth trial's level, in a bracket under 0.4 mV, and
# 3.125 mV the third's, in one of 6.25 mV
def test_offset_takes_an_undecided_trial_in_a_narrow_bracket_as_the_trip_point(tmp_path):
    output = ngspice.simulate(deck("offset", offset=3.22265625e-3), tmp_path)
    assert "ends undecided" in output
    assert mismatches(figures(output, OFFSET), {"vos_mv": [3.22265625]}) == set()


def test_offset_fails_on_an_undecided_trial_in_a_wide_bracket(tmp_path):
    with pytest.raises(SimulationError, match="no valid decision"):
        run(tmp_path, "offset", offset=3.125e-3)
