import math
import re
from pathlib import Path

import pytest

from conftest import FigureError, figures, model_cards, tolerated
from vibrant_tiles import ngspice
from vibrant_tiles.ngspice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "opamp"
CASES = Path(__file__).parent / "cases" / "benches"

LEVELS = (0.7, 0.9, 1.1)
LOAD = 2e-12
BAND = 0.4e-3
EDGE = 0.1e-9

# absolute and relative tolerance of each figure against its hand figure
TOLERANCES = {
    "gain_db": (0.01, 0),
    "gbw_mhz": (0, 0.005),
    "pm_deg": (0.2, 0),
    "settle_ns": (0, 0.01),
    "rise_ns": (0, 0.01),
    "fall_ns": (0, 0.01),
    "slew_rise_vus": (0, 0.01),
    "slew_fall_vus": (0, 0.01),
    "error_low_mv": (0, 0.002),
    "error_high_mv": (0, 0.002),
    "vos_low_mv": (0, 0.002),
    "vos_mv": (0, 0.002),
    "vos_high_mv": (0, 0.002),
    "idd_ua": (0, 0.001),
}

mismatches = tolerated(TOLERANCES)

LOOP = {"gain_db": 3, "gbw_mhz": 3, "pm_deg": 3}
STEP = {name: 1 for name in ("settle_ns", "rise_ns", "fall_ns", "slew_rise_vus", "slew_fall_vus",
                             "error_low_mv", "error_high_mv")}
DC = {"vos_low_mv": 1, "vos_mv": 1, "vos_high_mv": 1, "idd_ua": 3}
PRINTS = {"loop": LOOP, "step": STEP, "dc": DC}



def simulate(text, folder):
    """Runs a deck as the project's runner does."""
    return ngspice.simulate(text, folder)


def deck(bench, amplifier, array, edit=None):
    """The bench's text at 1.8 V with the kit's typical models and the reference cells after its title."""
    text = (BENCHES / f"{bench}.spice").read_text()
    if edit:
        text = edit(text)
    title, _, body = text.partition("\n")
    return "\n".join([title, *model_cards("tt"), f".include {CASES / amplifier}",
                      f".include {CASES / array}", body.replace("{vdd}", "1.8")])


@pytest.fixture(scope="session")
def run_bench(tmp_path_factory):
    done = {}

    def run(name, amplifier, array="array.spice"):
        key = (name, amplifier, array)
        if key not in done:
            folder = tmp_path_factory.mktemp(f"{name}_{Path(amplifier).stem}_{Path(array).stem}")
            done[key] = figures(simulate(deck(name, amplifier, array), folder), PRINTS[name])
        return done[key]

    return run


def swap_nodes(text, element):
    changed, count = re.subn(rf"(?m)^({element}) (\S+) (\S+)", r"\1 \3 \2", text)
    assert count == 1, f"the deck has no single {element} line"
    return changed


# hand figures of the two-pole reference, whose first stage is 1 mS at 0.9 V in
# (1 mS/V up with the input level) into 100 kOhm and 30 pF, and whose second
# stage is 10 mS into 1 kOhm and the 2 pF load
def two_pole(scale=1):
    first, second = 1 / (100e3 * 30e-12), 1 / (1e3 * LOAD)
    hand = {name: [] for name in ("gain_db", "gbw_mhz", "pm_deg", "vos_mv", "idd_ua")}
    for level in LEVELS:
        gain = scale * (1e-3 + 1e-3 * (level - 0.9)) * 100e3 * 10e-3 * 1e3
        # |T(jw)| = 1 is a quadratic in w^2
        a = 1 / (first * second) ** 2
        b = 1 / first ** 2 + 1 / second ** 2
        c = 1 - gain ** 2
        unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
        hand["gain_db"].append(20 * math.log10(gain))
        hand["gbw_mhz"].append(unity / (2 * math.pi) / 1e6)
        hand["pm_deg"].append(180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)))
        hand["vos_mv"].append(-level / (1 + gain) * 1e3)
        # 400 uA drawn by the reference and the 20 uA bias
        hand["idd_ua"].append(420)
    return hand


def loop_figures(hand):
    return {name: hand[name] for name in LOOP}


def dc_figures(hand):
    low, middle, high = hand["vos_mv"]
    return {"vos_low_mv": [low], "vos_mv": [middle], "vos_high_mv": [high], "idd_ua": hand["idd_ua"]}


# hand figures of a single-pole reference, whose input stage has a gm that
# follows the input level, into 1 MOhm and the capacitance, and a unity buffer
def single_pole(gm, capacitance=5e-12):
    def stage(level):
        conductance = gm(level) + 1 / 1e6
        return capacitance / conductance, gm(level) / conductance

    def edge(start, stop):
        # the input ramps over the edge and the output then decays as K exp(-t / tau)
        _, gain_before = stage(start)
        tau, gain = stage(stop)
        initial, final = gain_before * start, gain * stop
        k = gain * (stop - start) * tau / EDGE * math.expm1(EDGE / tau) + gain * start - initial
        return tau * math.log(abs(k) / BAND) * 1e9, 0.8 * abs(final - initial) / (tau * math.log(9)) / 1e6

    rise, slew_rise = edge(0.7, 1.1)
    fall, slew_fall = edge(1.1, 0.7)
    return {
        "settle_ns": [max(rise, fall)],
        "rise_ns": [rise],
        "fall_ns": [fall],
        "slew_rise_vus": [slew_rise],
        "slew_fall_vus": [slew_fall],
        "error_low_mv": [(stage(0.7)[1] - 1) * 0.7e3],
        "error_high_mv": [(stage(1.1)[1] - 1) * 1.1e3],
    }


def rise_slower_gm(level):
    return 2e-3 - 2.5e-3 * (level - 0.7)


def fall_slower_gm(level):
    return 1e-3 + 2.5e-3 * (level - 0.7)


# decks

def test_decks_are_plain_and_instantiate_the_cells():
    for name in PRINTS:
        text = (BENCHES / f"{name}.spice").read_text()
        assert text.startswith("* "), name
        assert "{vdd}" in text, name
        assert not re.search(r"(?im)^\s*\.(lib|include|temp)\b", text), name
        assert re.search(r"(?im)^x\S* .* opamp$", text), name
        assert re.search(r"(?im)^x\S* .* cdac6$", text), name


# the dc bench takes its load as it is, because no capacitance changes a DC point
@pytest.mark.parametrize("name", ["loop", "step"])
def test_array_above_the_load_stops_the_deck(tmp_path, name):
    with pytest.raises(SimulationError, match="above the 2 pF load"):
        simulate(deck(name, "two_pole.spice", "array_over.spice"), tmp_path)
    log = (tmp_path / "ngspice.log").read_text()
    assert not any(re.search(rf"(?m)^\s*{figure}\s*=", log) for figure in PRINTS[name])


def test_array_without_capacitance_stops_the_deck(tmp_path):
    with pytest.raises(SimulationError, match="not a capacitance"):
        simulate(deck("loop", "two_pole.spice", "array_empty.spice"), tmp_path)


def test_deck_printing_nothing_fails(tmp_path):
    def silent(text):
        return re.sub(r"(?s)\.control.*?\.endc", ".control\nop\n.endc", text)

    output = simulate(deck("loop", "two_pole.spice", "array.spice", silent), tmp_path)
    with pytest.raises(FigureError, match="printed 0 times"):
        figures(output, LOOP)


@pytest.mark.parametrize("output, message", [
    ("gain_db = 6.0e+01\ngain_db = nan\ngain_db = 6.0e+01\n", "not a finite number"),
    ("gain_db = 6.0e+01\ngain_db = failed\ngain_db = 6.0e+01\n", "not a number"),
    ("gain_db = 6.0e+01\ngain_db = 6.0e+01\n", "printed 2 times"),
    ("gain_db = 6.0e+01\ngain_db = 6.0e+01\ngain_db = 6.0e+01\ngain_db = 6.0e+01\n", "printed 4 times"),
])
def test_garbled_figures_fail(output, message):
    with pytest.raises(FigureError, match=message):
        figures(output, {"gain_db": 3})


# loop

def test_loop_matches_the_two_pole_reference(run_bench):
    found = run_bench("loop", "two_pole.spice")
    assert mismatches(found, loop_figures(two_pole())) == set()


def test_loop_load_is_topped_up_to_2pf_just_inside_the_limit(run_bench):
    found = run_bench("loop", "two_pole.spice", "array_under.spice")
    assert mismatches(found, loop_figures(two_pole())) == set()


def test_loop_catches_twice_the_gain(run_bench):
    found = run_bench("loop", "two_pole_double.spice")
    assert mismatches(found, loop_figures(two_pole(scale=2))) == set()
    assert mismatches(found, loop_figures(two_pole())) == set(LOOP)


def test_loop_with_inverted_current_injection_misses_the_margin(tmp_path):
    text = deck("loop", "two_pole.spice", "array.spice", lambda text: swap_nodes(text, "IPROBE"))
    found = figures(simulate(text, tmp_path), LOOP)
    assert {"gbw_mhz", "pm_deg"} <= mismatches(found, loop_figures(two_pole()))


def test_loop_positive_at_dc_shows_no_margin(tmp_path):
    found = figures(simulate(deck("loop", "two_pole_inverted.spice", "array.spice"), tmp_path), LOOP)
    hand = loop_figures(two_pole())
    hand["pm_deg"] = [margin - 180 for margin in hand["pm_deg"]]
    assert mismatches(found, hand) == set()
    assert max(found["pm_deg"]) < 0


def test_loop_with_inverted_voltage_injection_finds_no_unity_gain(tmp_path):
    text = deck("loop", "two_pole.spice", "array.spice", lambda text: swap_nodes(text, "VPROBE"))
    with pytest.raises(SimulationError, match="unity_hz"):
        simulate(text, tmp_path)


# step

@pytest.mark.parametrize("amplifier, gm", [("rise_slower.spice", rise_slower_gm),
                                           ("fall_slower.spice", fall_slower_gm)])
def test_step_takes_the_slower_edge_in_either_order(run_bench, amplifier, gm):
    found = run_bench("step", amplifier)
    hand = single_pole(gm)
    assert mismatches(found, hand) == set()
    # about 6.91 time constants of 5 ns, and half the edge
    assert hand["settle_ns"][0] == pytest.approx(34.6, abs=0.1)


def test_step_catches_twice_the_time_constant(run_bench):
    found = run_bench("step", "rise_slower_double.spice")
    assert mismatches(found, single_pole(rise_slower_gm, capacitance=10e-12)) == set()
    assert {"settle_ns", "rise_ns", "fall_ns", "slew_rise_vus", "slew_fall_vus"} <= mismatches(
        found, single_pole(rise_slower_gm))


def test_step_catches_settling_timed_from_the_wrong_edge(tmp_path):
    starts = {"(rise_end - 10n)": "(rise_end - 150n)", "(fall_end - 150n)": "(fall_end - 10n)"}

    def swapped(text):
        return re.sub("|".join(map(re.escape, starts)), lambda match: starts[match[0]], text)

    text = deck("step", "fall_slower.spice", "array.spice", swapped)
    assert text.count("(rise_end - 150n)") == 1 and text.count("(fall_end - 10n)") == 1
    found = figures(simulate(text, tmp_path), STEP)
    assert {"settle_ns", "rise_ns", "fall_ns"} <= mismatches(found, single_pole(fall_slower_gm))


def test_step_of_an_output_that_never_moves_fails(tmp_path):
    with pytest.raises(SimulationError, match="rise_end|fall_end"):
        simulate(deck("step", "dead.spice", "array.spice"), tmp_path)


# dc

def test_dc_matches_the_two_pole_reference(run_bench):
    found = run_bench("dc", "two_pole.spice")
    assert mismatches(found, dc_figures(two_pole())) == set()


def test_dc_catches_twice_the_gain(run_bench):
    found = run_bench("dc", "two_pole_double.spice")
    assert mismatches(found, dc_figures(two_pole(scale=2))) == set()
    assert {"vos_low_mv", "vos_mv", "vos_high_mv"} <= mismatches(found, dc_figures(two_pole()))


def test_dc_sweep_of_other_than_three_levels_fails(tmp_path):
    text = deck("dc", "two_pole.spice", "array.spice", lambda text: text.replace("dc vin 0.7 1.1 0.2", "dc vin 0.7 1.1 0.1"))
    with pytest.raises(SimulationError, match="not 3"):
        simulate(text, tmp_path)


# the stretch benches, each on a reference amplifier with a known answer

BOLTZMANN = 1.380649e-23


def with_params(**values):
    """An edit that sets the reference amplifier's parameters after the deck's title."""
    def edit(text):
        title, _, body = text.partition("\n")
        return "\n".join([title, *(f".param {name}={value}" for name, value in values.items()), body])
    return edit


def stretch(tmp_path, name, amplifier, counts, **values):
    return figures(simulate(deck(name, amplifier, "array.spice", with_params(**values)), tmp_path), counts)


@pytest.mark.parametrize("resistance", [10e3, 40e3])
def test_noise_of_a_resistor_at_the_input(tmp_path, resistance):
    found = stretch(tmp_path, "noise", "noisy_input.spice", {"vn_1mhz_nv": 1}, rnoise=resistance)
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance) * 1e9
    assert found["vn_1mhz_nv"][0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("common, supply", [(0.1, 0.01), (0.01, 0.1)])
def test_rejection_of_known_common_mode_and_supply_gains(tmp_path, common, supply):
    found = stretch(tmp_path, "psrr", "leaky_supply.spice", {"psrr_1mhz_db": 1, "cmrr_1mhz_db": 1},
                    adm=1000, acm=common, add=supply)
    assert found["psrr_1mhz_db"][0] == pytest.approx(20 * math.log10(1000 / supply), abs=0.01)
    assert found["cmrr_1mhz_db"][0] == pytest.approx(20 * math.log10(1000 / common), abs=0.01)


def follower_error(level, gain, knee):
    """The clipping reference's follower error at one input level, from its own equation."""
    from scipy.optimize import brentq

    effective = gain * min(1.0, math.exp((level - knee) / 0.05))
    return brentq(lambda out: 0.9 + 0.7 * math.tanh(effective * (level - out) / 0.7) - out, -1, 3) - level


def departure_edges(gain, knee, step=0.005):
    levels = [index * step for index in range(int(round(1.8 / step)) + 1)]
    middle = follower_error(0.9, gain, knee)
    away = [abs(follower_error(level, gain, knee) - middle) > 1e-3 for level in levels]
    low = max((level for level, out in zip(levels, away) if out and level < 0.9), default=0.0)
    high = min((level for level, out in zip(levels, away) if out and level > 0.9), default=1.8)
    return low, high


@pytest.mark.parametrize("gain, knee", [(1000, 0.5), (3000, 0.3)])
def test_swing_of_a_soft_clipping_amplifier(tmp_path, gain, knee):
    counts = {"out_min_v": 1, "out_max_v": 1, "cm_min_v": 1, "cm_max_v": 1}
    found = stretch(tmp_path, "swing", "clipping.spice", counts, gain=gain, knee=knee)
    # the slope of 0.7 tanh(x) halves where tanh(x) is 1/sqrt(2)
    edge = 0.7 / math.sqrt(2)
    assert found["out_min_v"][0] == pytest.approx(0.9 - edge, abs=2e-3)
    assert found["out_max_v"][0] == pytest.approx(0.9 + edge, abs=2e-3)
    low, high = departure_edges(gain, knee)
    assert found["cm_min_v"][0] == pytest.approx(low, abs=5e-3)
    assert found["cm_max_v"][0] == pytest.approx(high, abs=5e-3)


def test_swing_of_an_amplifier_that_never_clips_fails(tmp_path):
    text = deck("swing", "two_pole.spice", "array.spice")
    with pytest.raises(SimulationError, match="out_high|out_low"):
        simulate(text, tmp_path)


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_start_of_a_single_pole_output(tmp_path, tau):
    found = stretch(tmp_path, "startup", "slow_start.spice",
                    {"start_ns": 1, "start_late_ns": 1, "final_a_mv": 1, "final_b_mv": 1, "reached_mv": 1}, tau=tau)
    # OUT follows half the supply ramp (0.9 V/us for 1 us) through tau and the
    # 2 pF load on 1 kOhm, and settles to 1 mV from the lag left at the ramp's end
    lag = tau + 1e3 * LOAD
    slope, ramp = 0.9e6, 1e-6
    expected = ramp + lag * math.log(slope * lag * (1 - math.exp(-ramp / lag)) / 1e-3)
    assert found["start_ns"][0] == pytest.approx(expected * 1e9, rel=2e-3)
    assert found["start_late_ns"][0] == pytest.approx(expected * 1e9, rel=2e-3)
    assert abs(found["final_a_mv"][0]) < 0.01 and abs(found["final_b_mv"][0]) < 0.01
    assert found["reached_mv"][0] < 0.01


def own_inputs(text, level_a, level_b):
    """The start-up deck with each follower held at a level of its own."""
    pairs = {"XA vdd 0 mid outa": f"VMIDA mida 0 {level_a}\nXA vdd 0 mida outa",
             "XB vdd 0 mid outb": f"VMIDB midb 0 {level_b}\nXB vdd 0 midb outb"}
    for old, new in pairs.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("level_a, level_b", [(0.9001, 0.9004), (0.9004, 0.9001), (0.8996, 0.9001)])
def test_start_reached_takes_the_greater_departure_in_either_order(tmp_path, level_a, level_b):
    text = deck("startup", "slow_follower.spice", "array.spice", lambda text: own_inputs(text, level_a, level_b))
    text = with_params(tau=100e-9)(text)
    found = figures(simulate(text, tmp_path), {"final_a_mv": 1, "final_b_mv": 1, "reached_mv": 1})
    assert found["final_a_mv"][0] == pytest.approx((level_a - 0.9) * 1e3, abs=1e-3)
    assert found["final_b_mv"][0] == pytest.approx((level_b - 0.9) * 1e3, abs=1e-3)
    assert found["reached_mv"][0] == pytest.approx(0.4, abs=1e-3)


def test_start_of_an_output_that_never_moves_fails(tmp_path):
    with pytest.raises(SimulationError, match="a_end|b_end"):
        simulate(deck("startup", "dead.spice", "array.spice"), tmp_path)
