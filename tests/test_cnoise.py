import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from conftest import model_cards
from vibrant_tiles.adc import cnoise
from vibrant_tiles.adc.cnoise import Device, NoiseError, Point, Source
from vibrant_tiles.ngspice import SimulationError, simulate
from vibrant_tiles.opamp.sizing import noise_floor

CASES = Path(__file__).parent / "cases" / "cnoise"
VDD = 1.8
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("cnoise") / "header.spice"
    path.write_text("\n".join(model_cards("tt")) + "\n.temp 27\n.param vdd=1.8\n")
    return path


def expected_ones(levels, trials, mean, sigma):
    return trials * special.ndtr((np.asarray(levels) - mean) / sigma)


# S-curve fit

def test_fit_recovers_exact_proportions():
    levels = np.array([-0.6, -0.3, -0.1, 0.1, 0.3, 0.6]) * 1e-3
    trials = np.full(6, 1e6)
    found = cnoise.fit(levels, trials, expected_ones(levels, trials, 0.05e-3, 0.3e-3))
    assert found.mean == pytest.approx(0.05e-3, abs=1e-7)
    assert found.sigma == pytest.approx(0.3e-3, rel=1e-3)


def test_fit_of_drawn_counts_lies_within_its_errors():
    rng = np.random.default_rng(3)
    levels = np.array([-0.54, -0.36, -0.18, 0.18, 0.36, 0.54]) * 1e-3
    trials = np.full(6, 100)
    ones = rng.binomial(trials, special.ndtr((levels + 0.02e-3) / 0.3e-3))
    found = cnoise.fit(levels, trials, ones)
    assert abs(found.mean + 0.02e-3) < 3 * found.mean_error
    assert abs(found.sigma - 0.3e-3) < 3 * found.sigma_error


def test_spread_matches_a_bootstrap():
    levels = np.array([-1.8, -1.2, -0.6, 0.6, 1.2, 1.8]) * 0.3e-3
    trials = np.full(6, 70)
    ones = np.round(expected_ones(levels, trials, 0.0, 0.3e-3))
    found = cnoise.fit(levels, trials, ones)
    rng = np.random.default_rng(11)
    probability = special.ndtr((levels - found.mean) / found.sigma)
    sigmas = [cnoise.fit(levels, trials, rng.binomial(trials, probability)).sigma for _ in range(300)]
    assert np.std(sigmas) == pytest.approx(found.sigma_error, rel=0.2)


@pytest.mark.parametrize("ones, fits", [([0, 3, 7], True), ([0, 3, 6], False)])
def test_fit_needs_ten_ones(ones, fits):
    levels, trials = [-1e-3, 0.0, 1e-3], [20, 20, 20]
    if fits:
        cnoise.fit(levels, trials, ones)
    else:
        with pytest.raises(NoiseError, match="9 ones and 51 zeros"):
            cnoise.fit(levels, trials, ones)


@pytest.mark.parametrize("ones, fits", [([13, 17, 20], True), ([14, 17, 20], False)])
def test_fit_needs_ten_zeros(ones, fits):
    levels, trials = [-1e-3, 0.0, 1e-3], [20, 20, 20]
    if fits:
        cnoise.fit(levels, trials, ones)
    else:
        with pytest.raises(NoiseError, match="51 ones and 9 zeros"):
            cnoise.fit(levels, trials, ones)


@pytest.mark.parametrize("mixed", [2, 1])
def test_fit_needs_two_mixed_levels(mixed):
    levels, trials = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3], [50] * 5
    ones = [0, 0, 25, 50, 50] if mixed == 1 else [0, 10, 40, 50, 50]
    if mixed == 2:
        cnoise.fit(levels, trials, ones)
    else:
        with pytest.raises(NoiseError, match="1 levels hold both"):
            cnoise.fit(levels, trials, ones)


@pytest.mark.parametrize("levels, trials, ones", [
    ([0.0, 1e-3], [50, 50], [20]),
    ([0.0, 1e-3, 2e-3], [50, 50, 50], [10, 60, 40]),
    ([0.0, 0.0, 1e-3], [50, 50, 50], [10, 20, 40]),
    ([0.0, float("nan"), 1e-3], [50, 50, 50], [10, 20, 40]),
])
def test_fit_refuses_garbled_counts(levels, trials, ones):
    with pytest.raises(NoiseError):
        cnoise.fit(levels, trials, ones)


def test_placement_takes_the_fit_where_there_is_one():
    levels = np.repeat([-0.6e-3, -0.3e-3, 0.0, 0.3e-3, 0.6e-3], 20)
    decisions = np.random.default_rng(3).random(100) < expected_ones(levels, 1, 0.1e-3, 0.3e-3)
    mean, sigma, fitted = cnoise.placement(levels, decisions.astype(float), 1e-3)
    found = cnoise.fit(*cnoise.counts(levels, decisions.astype(float)))
    assert fitted and (mean, sigma) == (found.mean, found.sigma)


@pytest.mark.parametrize("middle_ones, side", [(2, 0), (1, 1), (3, -1)])
def test_placement_holds_sigma_at_the_hand_figure_where_no_sigma_fits(middle_ones, side):
    levels = np.repeat([-0.4e-3, -0.2e-3, 0.0, 0.2e-3, 0.4e-3], 4)
    decisions = np.concatenate([np.zeros(8), np.arange(4) < middle_ones, np.ones(8)])
    mean, sigma, fitted = cnoise.placement(levels, decisions, 0.3e-3)
    assert not fitted and sigma == 0.3e-3
    # fewer ones at the middle level put the mean above it, more put it below
    assert np.sign(round(mean * 1e9)) == side


@pytest.mark.parametrize("ones", [0, 20])
def test_placement_needs_both_ones_and_zeros(ones):
    levels = np.repeat([-0.4e-3, -0.2e-3, 0.0, 0.2e-3, 0.4e-3], 4)
    with pytest.raises(NoiseError, match="no S-curve"):
        cnoise.placement(levels, np.full(20, ones / 20), 0.3e-3)


# the whole bench on a behavioural comparator

def test_bench_reads_the_known_noise_of_a_behavioural_comparator(header, tmp_path, capsys):
    text = (CASES / "behavioural.spice").read_text()
    sigma, offset = (float(re.search(rf"reference_{name}=(\S+)", text).group(1)) for name in ("sigma", "offset"))
    assert cnoise.main(["--header", str(header), "--netlist", str(CASES / "behavioural.spice"), "--vdd", str(VDD),
                        "--folder", str(tmp_path)]) == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    noise, spread = float(figures["noise_uv"]), float(figures["noise_spread_uv"])
    # 112 decisions give the sigma to about 14%
    assert 0 < spread < 0.2 * sigma * 1e6
    # two spreads either way, which a correct bench leaves in about 95 runs of 100
    assert abs(noise - sigma * 1e6) < 2 * spread
    # the stand-in's gates couple the clock and the stand-in's own noise into INP, which moved the centre by 0.24 mV
    assert float(figures["noise_centre_mv"]) == pytest.approx(offset * 1e3, abs=0.4)
    pilot = len(cnoise.PILOT_LEVELS) * cnoise.PILOT_EACH
    assert int(figures["noise_decisions"]) == pilot + cnoise.ROUNDS * len(cnoise.MAIN_MULTIPLES) * cnoise.MAIN_EACH


def test_search_holds_its_steps_far_from_the_common_mode(header, tmp_path):
    text = (CASES / "behavioural.spice").read_text()
    text = re.sub(r"reference_sigma=\S+", "reference_sigma=0", re.sub(r"reference_offset=\S+",
                                                                      "reference_offset=10.39e-3", text))
    (tmp_path / "offset.spice").write_text(text)
    netlist = cnoise.read_netlist(tmp_path / "offset.spice")
    # the search checks that each step ran where it should, and the stand-in's gates move the centre as above
    assert cnoise.centre(header, netlist, VDD, tmp_path / "centre") == pytest.approx(10.39e-3, abs=0.4e-3)


# the source's density against ngspice's own noise analysis

def drain_noise(header, folder, bias):
    """The nfet's drain current density (A^2/Hz) from a .noise run, its white floor as the op-amp's sizing fits it."""
    gate, drain = bias
    deck = "\n".join([
        "* one nfet's drain noise", f".include {header}",
        f"XM1 d g 0 0 {NFET} W=2 L=0.15 nf=2", f"VG g 0 dc {gate} ac 1", f"VD dd 0 {drain}", "VI dd d 0",
        "HOUT out 0 VI 1",
        ".control", "set num_threads=1", "op", f"noise v(out) vg dec 1 {cnoise_low:g} {cnoise_high:g}", "setplot noise1",
        "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]", "print low high", ".endc", ".end"])
    output = simulate(deck + "\n", folder)
    low, high = (float(re.search(rf"(?m)^{name} = (\S+)", output).group(1)) for name in ("low", "high"))
    return noise_floor(low ** 2, high ** 2)


cnoise_low, cnoise_high = 1e9, 1e10


def realised_density(folder, density, windows=300):
    """The density that the bench's own source line realises, from the spread of its charge over each window."""
    lines = cnoise.source_lines(0, Source("a", "0", density, ()), windows, np.random.default_rng(5))
    deck = "\n".join(["* the source alone", *lines, "R1 a 0 1", ".control", "set num_threads=1",
                      f"tran {cnoise.FINE_STEP:g} {windows * cnoise.PERIOD:g} 0 {cnoise.MAX_STEP:g}",
                      "set wr_singlescale", "wrdata values.txt v(a)", ".endc", ".end"])
    simulate(deck + "\n", folder)
    data = np.loadtxt(Path(folder) / "values.txt")
    corners = cnoise.corners()
    # every corner is a time point, so the trapezoids give the charge exactly
    charge = []
    for window in range(windows):
        start, stop = window * cnoise.PERIOD + corners[0], window * cnoise.PERIOD + corners[-1]
        inside = (data[:, 0] >= start - 1e-15) & (data[:, 0] <= stop + 1e-15)
        times, values = data[inside, 0], data[inside, 1]
        assert len(times) >= len(corners) and np.any(values != 0)
        charge.append(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    weights = (corners[2:] - corners[:-2]) / 2
    return 2 * np.var(charge) / weights.sum()


def test_source_density_matches_the_noise_analysis(header, tmp_path):
    netlist = cnoise.read_netlist(CASES / "one_nfet.spice")
    point = cnoise.operate(header, netlist, VDD, tmp_path / "operating")
    sources, left_out = cnoise.size_sources(netlist.devices, point, point)
    assert len(sources) == 1 and left_out == {"shorted": [], "off": []}
    reference = drain_noise(header, tmp_path / "noise", (cnoise.COMMON_MODE, VDD))
    # the kit's channel term alone sits 5% under the whole drain noise of the .noise run
    assert sources[0].density / reference == pytest.approx(1, rel=0.1)
    # 300 windows give the variance to about 8%
    assert realised_density(tmp_path / "source", sources[0].density) / reference == pytest.approx(1, rel=0.25)


def test_the_operating_point_runs_under_a_header_that_selects_klu(header, tmp_path):
    klu = tmp_path / "klu.spice"
    klu.write_text(header.read_text() + ".option klu\n")
    netlist = cnoise.read_netlist(CASES / "one_nfet.spice")
    plain = cnoise.operate(header, netlist, VDD, tmp_path / "plain")
    assert cnoise.operate(klu, netlist, VDD, tmp_path / "klu").density == pytest.approx(plain.density, rel=1e-6)


def test_corners_carry_the_density_of_white_noise():
    times = cnoise.corners()
    sigmas = cnoise.corner_sigmas(4e-24)
    weights = np.diff(times) / 2
    weights = weights[1:] + weights[:-1]
    assert sigmas[0] == sigmas[-1] == 0
    # the charge of a window has the variance of white noise of that density over the interior corners' weights
    assert np.sum(sigmas[1:-1] ** 2 * weights ** 2) == pytest.approx(4e-24 / 2 * weights.sum(), rel=1e-12)
    assert times[1] - times[0] == pytest.approx(cnoise.FINE_STEP)
    assert times[-1] - times[-2] == pytest.approx(cnoise.COARSE_STEP)
    assert times[-1] - times[0] == pytest.approx(cnoise.NOISE_WINDOW)


# sizing rules

def device(name, drain, source, gate="inp"):
    return Device((name,), NFET, (drain, gate, source, "vss"), ("W=1", "L=0.15"))


def point_of(devices, currents, densities):
    values = {}
    for each, current in zip(devices, currents):
        values[each.vector("id")] = current
        values[each.vector("gm")] = 1e-3
    return Point(values, densities, 27.0)


@pytest.mark.parametrize("current, off", [(1.01e-9, False), (0.99e-9, True)])
def test_a_device_below_a_nanoamp_is_off(current, off):
    devices = [device("xm1", "xp", "tail"), device("xm2", "xn", "tail")]
    point = point_of(devices, [current, 1e-6], [1e-24, 2e-24])
    sources, left_out = cnoise.size_sources(devices, point, point)
    assert left_out["off"] == (["xm1"] if off else [])
    assert len(sources) == (1 if off else 2)


@pytest.mark.parametrize("first, second", [(("xp", "tail"), ("tail", "xp")), (("tail", "xp"), ("xp", "tail"))])
def test_devices_on_the_same_two_nodes_are_lumped_either_way_round(first, second):
    devices = [device("xm1", *first), device("xm2", *second)]
    point = point_of(devices, [1e-6, 1e-6], [1e-24, 3e-24])
    sources, _ = cnoise.size_sources(devices, point, point)
    assert len(sources) == 1 and sources[0].density / 4e-24 == pytest.approx(1)
    assert sources[0].devices == ("xm1", "xm2")


def test_pieces_of_one_net_count_as_shorted_and_lump_on_the_named_nodes():
    devices = [device("x0", "vss__3", "vss"), device("x1", "xp__1", "tail__2"), device("x2", "tail__4", "xp__5")]
    point = point_of(devices, [1e-6, 1e-6, 1e-6], [1e-24, 2e-24, 3e-24])
    sources, left_out = cnoise.size_sources(devices, point, point)
    assert left_out["shorted"] == ["x0"]
    assert [(source.drain, source.source, source.devices) for source in sources] == [
        ("xdut.xp", "xdut.tail", ("x1", "x2"))]
    assert sources[0].density / 5e-24 == pytest.approx(1)


@pytest.mark.parametrize("pair_density, latch_density", [(1e-24, 5e-24), (5e-24, 1e-24)])
def test_pair_and_tail_are_sized_at_the_start_and_the_latch_at_the_balanced_point(pair_density, latch_density):
    devices = [device("pair", "xp", "tail"), device("tail", "tail", "vss", "clk"), device("latch", "lp", "xp", "ln")]
    balanced = point_of(devices, [1e-6, 1e-6, 1e-6], [7e-24, 7e-24, latch_density])
    start = point_of(devices, [1e-6, 1e-6, 1e-6], [pair_density, 2 * pair_density, 9e-24])
    sources, _ = cnoise.size_sources(devices, balanced, start)
    assert {source.devices[0]: source.density for source in sources} == {
        "pair": pair_density, "tail": 2 * pair_density, "latch": latch_density}


@pytest.mark.parametrize("start_current, balanced_current, kept", [(1e-6, 1e-12, True), (1e-12, 1e-6, False)])
def test_the_pair_counts_as_off_only_at_the_start(start_current, balanced_current, kept):
    devices = [device("pair", "xp", "tail"), device("latch", "lp", "xp", "ln")]
    balanced = point_of(devices, [balanced_current, 1e-6], [1e-24, 1e-24])
    start = point_of(devices, [start_current, 1e-12], [1e-24, 1e-24])
    sources, left_out = cnoise.size_sources(devices, balanced, start)
    assert left_out["off"] == ([] if kept else ["pair"])
    assert [source.devices for source in sources] == ([("pair",)] if kept else []) + [("latch",)]


def test_inert_devices_are_dropped_from_the_netlist_and_its_copy(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([
        "* two dummies, one on a continuation line, and two devices that conduct",
        ".subckt comparator VDD VSS INP INN CLK OUTP OUTN",
        f"XD1 VSS VSS VSS VSS {NFET} W=1 L=0.15",
        "XD2 vss VSS", f"+ Vss VSS {NFET} W=1 L=0.15",
        f"XM1 VSS VSS TAIL VSS {NFET} W=1 L=0.15",
        f"XM2 OUTP INP VSS VSS {NFET}", "+ W=1 L=0.15",
        ".ends"]) + "\n")
    netlist = cnoise.read_netlist(path)
    assert [each.name for each in netlist.devices] == ["xm1", "xm2"] and netlist.inert == 2
    copy = cnoise.write_active(path, tmp_path / "copy" / "cell.spice")
    assert [line.split()[0] for line in copy.read_text().splitlines()] == [
        "*", ".subckt", "XM1", "XM2", "+", ".ends"]
    assert cnoise.read_netlist(copy).inert == 0


@pytest.mark.parametrize("xp, xn, balanced", [
    (0.3, 0.3 - 0.17, True), (0.3 - 0.17, 0.3, True), (0.3, 0.3 - 0.19, False), (0.3 - 0.19, 0.3, False),
])
def test_the_latch_must_be_balanced(xp, xn, balanced):
    values = {"v(xdut.xp)": xp, "v(xdut.xn)": xn}
    point = Point(values, [], 27.0)
    if balanced:
        cnoise.check_balanced(point, VDD)
    else:
        with pytest.raises(NoiseError, match="took a side"):
            cnoise.check_balanced(point, VDD)


def test_the_balance_check_needs_the_latch_nets():
    with pytest.raises(NoiseError, match="no v\\(xdut.xn\\)"):
        cnoise.check_balanced(Point({"v(xdut.xp)": 0.1}, [], 27.0), VDD)


# hand figure

def hand_cell():
    """A pair (the INN side drawn the other way round), an nfet latch device on XP and a capacitor on XP."""
    devices = [device("m1", "xp", "tail", "inp"), device("m2", "tail", "xn", "inn"), device("m3", "lp", "xp", "ln")]
    netlist = cnoise.Netlist(Path("cell.spice"), [port.lower() for port in cnoise.PORTS], devices,
                             [("xp", "vss", 10e-15), ("xp", "xp", 5e-15)])
    values = {}
    for each in devices:
        for quantity in cnoise.QUANTITIES:
            values[each.vector(quantity)] = 0.0
    for each in devices[:2]:
        values[each.vector("gm")], values[each.vector("id")] = 2e-3, 200e-6
    values[devices[0].vector("cdd")] = 20e-15
    values[devices[2].vector("css")] = 10e-15
    values[devices[2].vector("vth")] = 0.8
    return netlist, Point(values, [8e-23, 8e-23, 1e-24], 27.0)


def step_sigma():
    # sigma^2 = S I_D / (gm1^2 C_X V_thn) with the XP-to-XP capacitor left out
    return math.sqrt(8e-23 * 200e-6 / (2e-3 ** 2 * 40e-15 * 0.8))


def ramp(ratio):
    """A sweep whose current rises linearly to the start's, with gm1 / I_D at `ratio` times the start's."""
    clock = np.linspace(0, VDD, 101)
    current = 200e-6 * clock / VDD
    return clock, 10 * current * ratio, current


def test_without_a_sweep_the_edge_is_a_step():
    netlist, point = hand_cell()
    sigma, terms = cnoise.hand_figure(netlist, point)
    assert sigma == pytest.approx(step_sigma(), rel=1e-9)
    assert terms["end"] == pytest.approx(40e-15 * 0.8 / 200e-6) and terms["edge_share"] == 0


def test_a_constant_gm_over_current_gives_the_step_figure_whatever_the_edge():
    netlist, point = hand_cell()
    clock, gm, current = ramp(1.0)
    gm[-1] = 2e-3
    sigma, terms = cnoise.hand_figure(netlist, point, (clock, gm, current))
    assert sigma == pytest.approx(step_sigma(), rel=1e-6)
    # the edge carries 200 uA x 50 ps = 10 fC of the 32 fC
    assert terms["edge_share"] == pytest.approx(10 / 32)
    assert terms["end"] == pytest.approx(cnoise.EDGE + 22e-15 / 200e-6)


def test_a_higher_gm_over_current_on_the_edge_lowers_the_figure():
    netlist, point = hand_cell()
    clock, gm, current = ramp(2.0)
    gm[-1] = 2e-3
    sigma, _ = cnoise.hand_figure(netlist, point, (clock, gm, current))
    # the edge's 10 fC count twice, so G is 42 / 32 of the step's, less the sweep's last step back to the start's gm1
    assert sigma == pytest.approx(step_sigma() * math.sqrt(32 / 42), rel=3e-3)


@pytest.mark.parametrize("quantity", [1, 2])
@pytest.mark.parametrize("ratio, matches", [(1 + 0.9e-3, True), (1 - 0.9e-3, True), (1 + 1.1e-3, False),
                                            (1 - 1.1e-3, False)])
def test_the_sweep_must_end_at_the_start(quantity, ratio, matches):
    netlist, point = hand_cell()
    swept = list(ramp(1.0))
    swept[1][-1] = 2e-3
    swept[quantity][-1] *= ratio
    if matches:
        cnoise.hand_figure(netlist, point, tuple(swept))
    else:
        with pytest.raises(NoiseError, match="sweep of CLK ends"):
            cnoise.hand_figure(netlist, point, tuple(swept))


def test_pair_sides_take_either_way_round_and_need_both():
    netlist, _ = hand_cell()
    assert [[each.name for each in side] for side in cnoise.pair_sides(netlist.devices)] == [["m1"], ["m2"]]
    with pytest.raises(NoiseError, match="between XN and TAIL"):
        cnoise.pair_sides(netlist.devices[:1] + netlist.devices[2:])


def ramp_file(tmp_path, rows, names=None):
    netlist, _ = hand_cell()
    sides = cnoise.pair_sides(netlist.devices)
    names = names or ["v-sweep"] + [each.vector(quantity) for side in sides for each in side
                                    for quantity in ("gm", "id")]
    path = tmp_path / "ramp.txt"
    path.write_text("\n".join([" ".join(names)] + [" ".join(map(str, row)) for row in rows]) + "\n")
    return path, sides


def test_the_sweep_is_read_as_the_mean_of_the_sides(tmp_path):
    path, sides = ramp_file(tmp_path, [(0, 0, 0, 0, 0), (0.9, 1e-3, 1e-4, 3e-3, -3e-4), (1.8, 2e-3, 2e-4, 2e-3, -2e-4)])
    clock, gm, current = cnoise.read_ramp(path, sides, VDD)
    assert clock.tolist() == [0, 0.9, 1.8]
    assert gm == pytest.approx([0, 2e-3, 2e-3]) and current == pytest.approx([0, 2e-4, 2e-4])


@pytest.mark.parametrize("rows, names, message", [
    ([(0, 0, 0, 0, 0), (1.8, 1, 1, 1, "nan")], None, "finite"),
    ([(0, 0, 0, 0, 0), (1.8, 1, 1, 1, "x")], None, "not 5 numbers"),
    ([(0, 0, 0, 0), (1.8, 1, 1, 1)], None, "not 5 finite columns"),
    ([(0, 0, 0, 0, 0), (1.7, 1, 1, 1, 1)], None, "does not rise"),
    ([(0.9, 0, 0, 0, 0), (0, 1, 1, 1, 1)], None, "does not rise"),
    ([(0, 0, 0, 0, 0), (1.8, 1, 1, 1, 1)], ["v-sweep", "a", "b", "c", "d"], "column names"),
])
def test_a_garbled_sweep_fails(tmp_path, rows, names, message):
    path, sides = ramp_file(tmp_path, rows, names)
    with pytest.raises(NoiseError, match=message):
        cnoise.read_ramp(path, sides, VDD)
    with pytest.raises(NoiseError, match="no sweep"):
        cnoise.read_ramp(tmp_path / "absent.txt", sides, VDD)


# reading ngspice's output

@pytest.mark.parametrize("ratio, matches", [(1 + 0.9e-3, True), (1 - 0.9e-3, True), (1 + 1.1e-3, False),
                                            (1 - 1.1e-3, False)])
def test_a_replica_must_share_its_device_gm(ratio, matches):
    one = device("xm1", "xp", "tail")
    names = [one.vector(quantity) for quantity in cnoise.QUANTITIES]
    lines = [f"{name} = 1e-3" for name in names]
    lines += ["cnoise_id0 = 2e-12", f"{cnoise.replica_vector(0, one, 'gm')} = {1e-3 * ratio}",
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    if matches:
        point = cnoise.read_point("\n".join(lines), [one], names)
        assert point.density[0] / 4e-24 == pytest.approx(1) and point.temp == 27.0
    else:
        with pytest.raises(NoiseError, match="replica of xm1"):
            cnoise.read_point("\n".join(lines), [one], names)


def waveform(tmp_path, rows):
    path = tmp_path / "decisions.txt"
    lines = ["time " + " ".join(cnoise.WAVEFORM)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


GRID = 50e-12


def cycles(decided, sp_high=VDD, settle=None, imbalance=None):
    """Samples of whole cycles on a 50 ps grid, each reset low and each decision at the given level.

    Cycle n decides `settle[n]` (1 ns unless given) after the middle of its
    rising edge, and its XP sits `imbalance[n]` above XN.
    """
    per_cycle = round(cnoise.PERIOD / GRID)
    rows = []
    for cycle, one in enumerate(decided):
        late = cnoise.LOW + cnoise.EDGE / 2 + (settle[cycle] if settle else 1e-9)
        xp = VDD + (imbalance[cycle] if imbalance else 0.0)
        for index in range(per_cycle):
            high = sp_high if index * GRID > late - 1e-15 else 0.0
            rows.append((cycle * cnoise.PERIOD + index * GRID, high if one else 0.0, 0.0 if one else high,
                         VDD if one else 0.0, 0.0 if one else VDD, xp, VDD))
    return rows


def test_decisions_are_read_after_the_warm_up(tmp_path):
    path = waveform(tmp_path, cycles([1, 0, 1, 1], imbalance=[0.0, 1e-4, -2e-4, 3e-4]))
    decisions, imbalance, settled = cnoise.read_decisions(path, 3, VDD)
    assert decisions.tolist() == [0, 1, 1]
    assert imbalance == pytest.approx([1e-4, -2e-4, 3e-4], abs=1e-9)
    assert settled == pytest.approx([1e-9] * 3)


@pytest.mark.parametrize("settle", [[1e-9, 1e-9, 3e-9], [1e-9, 3e-9, 1e-9]])
def test_each_decision_is_valid_from_its_own_time(tmp_path, settle):
    decisions, _, settled = cnoise.read_decisions(waveform(tmp_path, cycles([1, 0, 1], settle=settle)), 2, VDD)
    assert settled == pytest.approx(settle[1:])


@pytest.mark.parametrize("level, valid", [(0.9 * VDD + 1e-3, True), (0.9 * VDD - 1e-3, False)])
def test_a_decision_must_reach_ninety_percent(tmp_path, level, valid):
    path = waveform(tmp_path, cycles([1, 1, 0], sp_high=level))
    if valid:
        assert cnoise.read_decisions(path, 2, VDD)[0].tolist() == [1, 0]
    else:
        with pytest.raises(NoiseError, match="no valid decision"):
            cnoise.read_decisions(path, 2, VDD)


def test_a_cycle_that_does_not_reset_fails(tmp_path):
    rows = cycles([1, 1, 0])
    reset = round((cnoise.PERIOD + cnoise.LOW - cnoise.GUARD) / GRID)
    rows[reset] = (rows[reset][0], 0.5, *rows[reset][2:])
    with pytest.raises(NoiseError, match="did not reset"):
        cnoise.read_decisions(waveform(tmp_path, rows), 2, VDD)


def test_a_garbled_or_short_waveform_fails(tmp_path):
    path = waveform(tmp_path, cycles([1, 0, 1]))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + ["1.95e-09 1.8 0.0 garbled 0.0 1.8 1.8"] + lines[41:]) + "\n")
    with pytest.raises(NoiseError, match="not 7 numbers"):
        cnoise.read_decisions(path, 2, VDD)
    path.write_text("\n".join(lines[:40] + [lines[42], lines[41]] + lines[43:]) + "\n")
    with pytest.raises(NoiseError, match="go backwards"):
        cnoise.read_decisions(path, 2, VDD)
    path.write_text("\n".join(lines[:400]) + "\n")
    with pytest.raises(NoiseError, match="no sample"):
        cnoise.read_decisions(path, 2, VDD)
    path.write_text("\n".join(["time v(xdut.sp) v(xdut.sn) v(outp) v(outn)"] + lines[1:]) + "\n")
    with pytest.raises(NoiseError, match="column names"):
        cnoise.read_decisions(path, 2, VDD)
    with pytest.raises(NoiseError, match="no waveform"):
        cnoise.read_decisions(tmp_path / "absent.txt", 2, VDD)


@pytest.mark.parametrize("spread, erased", [(0.19e-3, True), (0.21e-3, False)])
@pytest.mark.parametrize("larger_first", [True, False])
def test_the_reset_must_erase_the_previous_decision(spread, erased, larger_first):
    imbalance = [0.5e-3 + spread, 0.5e-3, 0.1e-3, 0.1e-3]
    if not larger_first:
        imbalance[:2] = imbalance[1::-1]
    offsets = [1e-4, 1e-4, -1e-4, -1e-4]
    if erased:
        cnoise.check_memory(offsets, imbalance)
    else:
        with pytest.raises(NoiseError, match="does not erase"):
            cnoise.check_memory(offsets, imbalance)


def test_the_memory_check_needs_a_reset_for_each_offset():
    with pytest.raises(NoiseError, match="3 resets for 4 offsets"):
        cnoise.check_memory([1e-4, 1e-4, -1e-4, -1e-4], [0.0, 0.0, 0.0])


def search_output(decisions, low_end=-VDD, high_end=VDD):
    lines = [f"cnoise_low_end = {low_end}", f"cnoise_high_end = {high_end}"]
    low, high = -cnoise.SEARCH, cnoise.SEARCH
    for step, one in enumerate(decisions):
        middle = (low + high) / 2
        lines += [f"cnoise_mid{step} = {middle}", f"cnoise_step{step} = {VDD if one else -VDD}"]
        low, high = (low, middle) if one else (middle, high)
    return "\n".join(lines), (low + high) / 2


def test_search_follows_its_steps():
    decisions = [1, 0, 0, 1] + [0] * (cnoise.SEARCH_STEPS - 4)
    text, middle = search_output(decisions)
    assert cnoise.read_search(text, VDD) == pytest.approx(middle)


def test_search_fails_without_a_change_of_sign():
    text, _ = search_output([1] * cnoise.SEARCH_STEPS, low_end=VDD)
    with pytest.raises(NoiseError, match="do not change sign"):
        cnoise.read_search(text, VDD)


def test_search_fails_on_a_garbled_line():
    text, _ = search_output([1] * cnoise.SEARCH_STEPS)
    with pytest.raises(SimulationError, match="not a number"):
        cnoise.read_search(text.replace("cnoise_step3 = 1.8", "cnoise_step3 = 1.8.0"), VDD)


# missing or garbled inputs

def bench(header, netlist, tmp_path, *more):
    return cnoise.main(["--header", str(header), "--netlist", str(netlist), "--vdd", str(VDD),
                        "--folder", str(tmp_path / "run"), *more])


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "no netlist"),
    ("no_mos.spice", "holds no MOS device"),
    ("unknown_model.spice", "ngspice"),
])
def test_bench_fails_on_a_bad_netlist(header, tmp_path, capsys, netlist, message):
    assert bench(header, CASES / netlist, tmp_path) == 1
    assert message in capsys.readouterr().err


def test_bench_fails_without_a_header_or_supply(header, tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench(tmp_path / "absent.spice", CASES / "one_nfet.spice", tmp_path) == 1
    assert cnoise.main(["--header", str(header), "--netlist", str(CASES / "one_nfet.spice")]) == 1
    assert "no SIGNOFF_VDD" in capsys.readouterr().err


def test_bench_fails_on_an_unparsed_line(header, tmp_path, monkeypatch, capsys):
    def garbled(deck, folder, *arguments, **options):
        output = simulate(deck, folder, *arguments, **options)
        return re.sub(r"(?m)^(cnoise_id0 = ).*$", r"\1-nan", output)

    monkeypatch.setattr(cnoise, "simulate", garbled)
    assert bench(header, CASES / "one_nfet.spice", tmp_path) == 1
    assert "cnoise_id0" in capsys.readouterr().err


# the hand figure against the bench on the schematic that make cells writes

SCHEMATIC = Path(__file__).resolve().parents[1] / "build" / "netlist" / "comparator.spice"


def test_hand_figure_comes_within_thirty_percent_of_the_bench_on_the_schematic(header, tmp_path, capsys):
    if not SCHEMATIC.is_file():
        pytest.skip("build/netlist/comparator.spice is missing because the cells were not built (make cells)")
    assert cnoise.main(["--header", str(header), "--netlist", str(SCHEMATIC), "--vdd", str(VDD),
                        "--folder", str(tmp_path)]) == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    noise, hand = float(figures["noise_uv"]), float(figures["noise_hand_uv"])
    assert abs(hand / noise - 1) <= 0.3, f"hand {hand} uV against the bench's {noise} uV"
