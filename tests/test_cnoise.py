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


# the whole bench on a behavioural comparator

def test_bench_reads_the_known_noise_of_a_behavioural_comparator(header, tmp_path, capsys):
    text = (CASES / "behavioural.spice").read_text()
    sigma, offset = (float(re.search(rf"reference_{name}=(\S+)", text).group(1)) for name in ("sigma", "offset"))
    assert cnoise.main(["--header", str(header), "--netlist", str(CASES / "behavioural.spice"), "--vdd", str(VDD),
                        "--folder", str(tmp_path)]) == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    noise, spread = float(figures["noise_uv"]), float(figures["noise_spread_uv"])
    assert 0 < spread < 0.1 * sigma * 1e6
    # two spreads either way, which a correct bench leaves in about 95 runs of 100
    assert abs(noise - sigma * 1e6) < 2 * spread
    # the stand-in's gates couple the clock and the stand-in's own noise into INP, which moved the centre by 0.24 mV
    assert float(figures["noise_centre_mv"]) == pytest.approx(offset * 1e3, abs=0.4)
    assert int(figures["noise_decisions"]) == len(cnoise.MAIN_MULTIPLES) * cnoise.MAIN_EACH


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


def realised_density(header, folder, source, windows=300, steps=10):
    """The density of the bench's own source line, from the spread of its charge over windows of `steps` steps."""
    lines = cnoise.source_lines(0, Source("a", "0", source.density, source.devices))
    stop = (windows * steps + 1) * cnoise.STEP
    deck = "\n".join(["* the source alone", *lines, "R1 a 0 1", ".options interp", ".control", "set num_threads=1",
                      f"tran {cnoise.STEP:g} {stop:g}", "set wr_singlescale", "wrdata values.txt v(a)", ".endc", ".end"])
    simulate(deck + "\n", folder)
    data = np.loadtxt(Path(folder) / "values.txt")
    # the samples fall 5 ps before each step ends, inside the step, after the delay's first one
    values = data[1:windows * steps + 1, 1]
    assert np.all(values != 0)
    charge = values.reshape(windows, steps).sum(axis=1) * cnoise.STEP
    return 2 * np.var(charge) / (steps * cnoise.STEP)


def test_source_density_matches_the_noise_analysis(header, tmp_path):
    netlist = cnoise.read_netlist(CASES / "one_nfet.spice")
    point = cnoise.operate(header, netlist, VDD, tmp_path / "operating")
    sources, left_out = cnoise.size_sources(netlist.devices, point)
    assert len(sources) == 1 and left_out == {"shorted": [], "off": []}
    reference = drain_noise(header, tmp_path / "noise", (cnoise.COMMON_MODE, VDD))
    realised = realised_density(header, tmp_path / "source", sources[0])
    # the kit's channel term alone sits 5% under the whole drain noise of the .noise run
    assert 2 * sources[0].sigma ** 2 * cnoise.STEP / reference == pytest.approx(1, rel=0.1)
    # 300 windows give the variance to about 8%
    assert realised / reference == pytest.approx(1, rel=0.25)


# sizing rules

def device(name, drain, source):
    return Device((name,), NFET, (drain, "inp", source, "vss"), ("W=1", "L=0.15"))


def point_of(devices, currents, densities):
    values = {}
    for each, current in zip(devices, currents):
        values[each.vector("id")] = current
        values[each.vector("gm")] = 1e-3
    return Point(values, densities, 27.0)


@pytest.mark.parametrize("current, off", [(1.01e-9, False), (0.99e-9, True)])
def test_a_device_below_a_nanoamp_is_off(current, off):
    devices = [device("xm1", "xp", "tail"), device("xm2", "xn", "tail")]
    sources, left_out = cnoise.size_sources(devices, point_of(devices, [current, 1e-6], [1e-24, 2e-24]))
    assert left_out["off"] == (["xm1"] if off else [])
    assert len(sources) == (1 if off else 2)


@pytest.mark.parametrize("first, second", [(("xp", "tail"), ("tail", "xp")), (("tail", "xp"), ("xp", "tail"))])
def test_devices_on_the_same_two_nodes_are_lumped_either_way_round(first, second):
    devices = [device("xm1", *first), device("xm2", *second)]
    sources, _ = cnoise.size_sources(devices, point_of(devices, [1e-6, 1e-6], [1e-24, 3e-24]))
    assert len(sources) == 1 and sources[0].density / 4e-24 == pytest.approx(1)
    assert sources[0].devices == ("xm1", "xm2")


def test_pieces_of_one_net_count_as_shorted():
    devices = [device("x0", "vss__3", "vss"), device("x1", "xp__1", "tail__2")]
    sources, left_out = cnoise.size_sources(devices, point_of(devices, [1e-6, 1e-6], [1e-24, 2e-24]))
    assert left_out["shorted"] == ["x0"]
    assert [(source.drain, source.source) for source in sources] == [("xdut.xp__1", "xdut.tail__2")]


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
    lines = ["time v(xdut.sp) v(xdut.sn) v(outp) v(outn)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def cycles(decided, sp_high=VDD):
    """Samples of whole cycles, each reset low and each decision at the given levels."""
    per_cycle = round(cnoise.PERIOD / cnoise.SAMPLE)
    rows = []
    for cycle, one in enumerate(decided):
        for index in range(per_cycle):
            moment = (cycle * per_cycle + index) * cnoise.SAMPLE
            evaluating = moment - cycle * cnoise.PERIOD > cnoise.LOW + cnoise.EDGE / 2
            high = sp_high if evaluating else 0.0
            rows.append((moment, high if one else 0.0, 0.0 if one else high,
                         VDD if one else 0.0, 0.0 if one else VDD))
    return rows


def test_decisions_are_read_after_the_warm_up(tmp_path):
    path = waveform(tmp_path, cycles([1, 0, 1, 1]))
    assert cnoise.read_decisions(path, 3, VDD).tolist() == [0, 1, 1]


@pytest.mark.parametrize("level, valid", [(0.9 * VDD + 1e-3, True), (0.9 * VDD - 1e-3, False)])
def test_a_decision_must_reach_ninety_percent(tmp_path, level, valid):
    path = waveform(tmp_path, cycles([1, 1, 0], sp_high=level))
    if valid:
        assert cnoise.read_decisions(path, 2, VDD).tolist() == [1, 0]
    else:
        with pytest.raises(NoiseError, match="no valid decision"):
            cnoise.read_decisions(path, 2, VDD)


def test_a_cycle_that_does_not_reset_fails(tmp_path):
    rows = cycles([1, 1, 0])
    reset = round((cnoise.PERIOD + cnoise.LOW - cnoise.GUARD) / cnoise.SAMPLE)
    rows[reset] = (rows[reset][0], 0.5, 0.0, VDD, 0.0)
    with pytest.raises(NoiseError, match="did not reset"):
        cnoise.read_decisions(waveform(tmp_path, rows), 2, VDD)


def test_a_garbled_or_short_waveform_fails(tmp_path):
    path = waveform(tmp_path, cycles([1, 0, 1]))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + ["4.0e-10 1.8 0.0 garbled 0.0"] + lines[41:]) + "\n")
    with pytest.raises(NoiseError, match="not five numbers"):
        cnoise.read_decisions(path, 2, VDD)
    path.write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(NoiseError, match="no sample"):
        cnoise.read_decisions(path, 2, VDD)
    with pytest.raises(NoiseError, match="no waveform"):
        cnoise.read_decisions(tmp_path / "absent.txt", 2, VDD)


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
