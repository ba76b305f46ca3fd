import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cells import opamp
from conftest import model_cards
from vibrant_tiles.opamp import sizing
from vibrant_tiles.ngspice import SimulationError
from vibrant_tiles.operating import Corner
from vibrant_tiles.opamp.sizing import Schematic, SizingError
from vibrant_tiles.tech import kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sizing"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
CONFIG = ROOT / "signoff" / "opamp.toml"
TT_27 = Corner("tt_27", "tt", 27)
LEVEL = 0.9
AGREEMENT = 0.30

# stand-in op-amps for the offset form: the netlist, its follower's input
# level, the gm3/gm1 it is built for, and a fixed seed
SKEWED = {
    "mirror_strong": (CASES / "mirror_strong.spice", 1.3, 3.0, 11),
    "mirror_weak": (CASES / "mirror_weak.spice", 0.9, 0.3, 12),
}
SAMPLES = 200


def within(value, target, fraction=AGREEMENT):
    return abs(value - target) <= fraction * abs(target)


@pytest.fixture(scope="session")
def netlist(tmp_path_factory):
    """The op-amp's netlist, built fresh from the cells."""
    return opamp.netlist(tmp_path_factory.mktemp("opamp"))


@pytest.fixture(scope="session")
def typical(netlist, tmp_path_factory):
    """The design and its faults at tt_27 and 0.9 V, with ngspice's own figures for the same point."""
    work = tmp_path_factory.mktemp("typical")
    found = sizing.size(netlist, [TT_27], work / "sizing", levels=(LEVEL,), faults=sizing.spec_faults(CONFIG, ROOT),
                        root=ROOT, passive=())
    schematic = found.schematic
    variant = found.variants[0]
    tasks = {
        "loop": lambda: sizing.loop_response(schematic, variant, LEVEL, work / "loop"),
        "no_rz": lambda: sizing.loop_response(schematic, variant, LEVEL, work / "no_rz", without_nulling=True),
        "noise": lambda: sizing.follower_noise(schematic, variant, LEVEL, work / "noise"),
        "offset": lambda: sizing.follower_offset(schematic, variant, LEVEL, work / "offset"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        result = {name: future.result() for name, future in futures.items()}
    return {"sizing": found, "figures": found.at("dut", variant, LEVEL), "work": work, **result}


@pytest.fixture(scope="session")
def roots(typical):
    """p2, p3, the zeros, the pole pair and RZ's pole of the typical loop in MHz, from fits of its .ac responses."""
    found = sizing.compensation_roots(sizing.fitted_roots(*typical["loop"]), sizing.fitted_roots(*typical["no_rz"]))
    return {name: value / 1e6 for name, value in found.items()}


@pytest.fixture(scope="session")
def extremes(netlist, tmp_path_factory):
    """The design at ff_m40 and at its passive extremes, without noise runs."""
    corner = Corner("ff_m40", "ff", -40)
    return sizing.size(netlist, [corner], tmp_path_factory.mktemp("extremes"), levels=(LEVEL,), passive=("ff_m40",),
                       noise=False)


@pytest.fixture(scope="session")
def made_faults(tmp_path_factory):
    """Each spec fault's op-amp netlist as make netlists writes it in a patched copy of the tracked sources."""
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    made = {}
    for name, patch in sizing.spec_faults(CONFIG, ROOT).items():
        copy = tmp_path_factory.mktemp(f"made_{name}")
        for file in filter(None, listing.stdout.split("\0")):
            if (ROOT / file).is_file():
                (copy / file).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(ROOT / file, copy / file)
        (copy / ".venv").symlink_to(Path(sys.prefix), target_is_directory=True)
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, capture_output=True,
                       check=True)
        # the venv's target depends on pyproject.toml, and the copy must not reinstall into the shared venv
        done = subprocess.run(["make", "-o", ".venv/installed", "netlists"], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "pip" not in done.stdout + done.stderr
        made[name] = copy / "build" / "netlist" / "opamp.spice"
    return made


def damaged(source, tmp_path, keep):
    """A copy of an ngspice output cut to its first `keep` bytes."""
    target = tmp_path / source.name
    target.write_bytes(source.read_bytes()[:keep])
    return target


# the lecture's gain partition

def test_gain_partition_example():
    # a gain of 1000 into 1 kOhm
    assert sizing.single_stage_gm(1000, 1e-3) == pytest.approx(1.0)
    total, second = sizing.two_stage_gm(1000, 1e-3, first_gain=100, gm1=2e-3)
    assert second == pytest.approx(10e-3)
    assert total == pytest.approx(12e-3)


def test_gain_partition_refuses_a_first_stage_above_the_gain():
    with pytest.raises(SizingError):
        sizing.two_stage_gm(1000, 1e-3, first_gain=2000, gm1=2e-3)


# gain and unity-gain frequency

def test_gain_and_unity_gain_frequency_against_the_open_loop(typical):
    loop = sizing.loop_figures(*typical["loop"])
    found = typical["figures"]
    assert within(10 ** (found.gain_db / 20), loop["gain"])
    assert within(found.ugf_mhz, loop["unity_hz"] / 1e6)


def test_open_loop_reader_refuses_missing_and_garbled_output(typical, tmp_path):
    raw = typical["work"] / "loop" / "loop.raw"
    with pytest.raises(SimulationError):
        sizing.read_loop(tmp_path / "absent.raw")
    with pytest.raises(SimulationError):
        sizing.read_loop(damaged(raw, tmp_path, raw.stat().st_size // 2))
    with pytest.raises(SimulationError):
        sizing.read_loop(damaged(raw, tmp_path, 40))


def test_open_loop_figures_refuse_a_response_that_is_not_finite(typical):
    frequency, response = typical["loop"]
    broken = response.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(SizingError):
        sizing.loop_figures(frequency, broken)


# second pole

def test_second_pole_against_the_open_loop(typical):
    measured, _, _ = sizing.second_pole(*typical["no_rz"])
    assert within(typical["figures"].p2_mhz, measured / 1e6)


def test_crossover_of_the_pole_zero_model_against_the_open_loop(typical):
    loop = sizing.loop_figures(*typical["loop"])
    assert within(typical["figures"].crossover_mhz, loop["unity_hz"] / 1e6)


# poles and zeros

def test_mirror_pole_against_the_open_loop_fit(typical, roots):
    assert within(typical["figures"].p3_mhz, roots["p3"])


def test_right_half_plane_zero_against_the_open_loop_fit(typical, roots):
    assert within(typical["figures"].z1_mhz, roots["z1"])


def test_zero_moved_by_rz_against_the_open_loop_fit(typical, roots):
    assert within(typical["figures"].zero_mhz, roots["zero"])


def test_pole_pair_against_the_open_loop_fit(typical, roots):
    found = typical["figures"]
    assert within(math.sqrt(found.p2_mhz * found.rz_pole_mhz), roots["pair"])


@pytest.mark.xfail(strict=True, reason="1/(RZ C1) is 277 MHz against 445 MHz, the pole pair's product over p2 in "
                                       "the fits of the open loop at tt_27 and 0.9 V; C1 (0.70 pF) is not small beside C "
                                       "(1.43 pF) and CL (2.17 pF), and (1/C1 + 1/C + 1/CL)/RZ gives 500 MHz")
def test_pole_added_by_rz_against_the_open_loop_fit(typical, roots):
    assert within(typical["figures"].rz_pole_mhz, roots["rz_pole"])


def test_fitted_roots_of_a_known_response():
    frequency = np.logspace(0, 10, 401)
    # dominant pole, a doublet at 20 and 21 MHz, p2, the mirror's pole, a right-half-plane zero, and a zero
    # past twice the fitted band (4 x 90 MHz), which is left out
    response = known_response(frequency, [3e4, 20e6, 150e6, 450e6], [-21e6, 480e6, -2000e6])
    poles, zeros = sizing.fitted_roots(frequency, response)
    assert sorted(abs(poles) / (2 * np.pi)) == pytest.approx([3e4, 20e6, 150e6, 450e6], rel=0.02)
    assert sorted(zeros.real / (2 * np.pi), key=abs) == pytest.approx([-21e6, 480e6], rel=0.02)
    found = sizing.compensation_roots((poles, zeros), (poles, zeros))
    assert found["p2"] == pytest.approx(150e6, rel=0.02) and found["p3"] == pytest.approx(450e6, rel=0.02)
    assert found["z1"] == pytest.approx(480e6, rel=0.02)


def test_fitted_roots_refuse_a_response_that_is_not_finite(typical):
    frequency, response = typical["no_rz"]
    broken = response.copy()
    broken[len(broken) // 3] = np.nan
    with pytest.raises(SizingError):
        sizing.fitted_roots(frequency, broken)


def known_roots(order):
    """Roots in rad/s like those of the op-amp's loop with RZ and with RZ shorted, listed in the given order.

    Each has the bench's roots near 0 Hz, the dominant pole and the bias
    node's doublet below the roots that count.
    """
    megahertz = 2e6 * np.pi
    with_rz = ([0, -3e-12, -0.025, -10.8, complex(-225, 144), complex(-225, -144), -550, -1262],
               [0, -11.0, -160, -729])
    shorted = ([0, -3e-12, -0.025, -10.8, -165, -546, -1261], [0, -11.0, 427, -737])
    return tuple((np.array(poles[::order], dtype=complex) * megahertz,
                  np.array(zeros[::order], dtype=complex) * megahertz) for poles, zeros in (with_rz, shorted))


@pytest.mark.parametrize("order", [1, -1])
def test_compensation_roots_of_known_roots_in_either_order(order):
    with_rz, shorted = known_roots(order)
    found = sizing.compensation_roots(with_rz, shorted)
    pair = abs(complex(225, 144))
    expected = {"p2": 165, "p3": 546, "z1": 427, "zero": -160, "pair": pair, "rz_pole": pair ** 2 / 165}
    assert found == pytest.approx({name: value * 1e6 for name, value in expected.items()}, rel=1e-9)


def test_significant_roots_just_past_the_floor_and_the_doublet():
    hertz = 2 * np.pi
    poles = np.array([-0.99, -1.01, -100.0, -1000.0]) * hertz
    zeros = np.array([-119.9, -1201.0]) * hertz
    kept, left = sizing.significant(poles, zeros)
    assert kept == pytest.approx([-1.01 * hertz, -1000.0 * hertz])
    assert left == pytest.approx([-1201.0 * hertz])


def test_compensation_roots_refuse_a_loop_without_its_poles_or_zeros():
    with_rz, (poles, zeros) = known_roots(1)
    with pytest.raises(SizingError, match="not the dominant pole and two more"):
        sizing.compensation_roots(with_rz, (poles[:5], zeros))
    with pytest.raises(SizingError, match="no zero"):
        sizing.compensation_roots(with_rz, (poles, zeros[:2]))
    twisted = poles.copy()
    twisted[5] = twisted[5] * complex(1, 0.5)
    with pytest.raises(SizingError, match="p3 of the open loop is complex"):
        sizing.compensation_roots(with_rz, (twisted, zeros))


def known_response(frequency, poles, zeros, gain=3000.0):
    s = 2j * np.pi * frequency
    response = np.full(len(frequency), gain, dtype=complex)
    for pole in poles:
        response /= 1 + s / (2 * np.pi * pole)
    for zero in zeros:
        response *= 1 - s / (2 * np.pi * zero)
    return response


def test_second_pole_of_a_known_response_passes_over_its_doublet():
    frequency = np.logspace(0, 10, 401)
    # dominant pole, a doublet at 70 and 76 MHz, the second pole, a right-half-plane zero
    response = known_response(frequency, [3e4, 70e6, 150e6, 900e6], [-76e6, 400e6])
    measured, _, _ = sizing.second_pole(frequency, response)
    assert measured == pytest.approx(150e6, rel=0.01)


def test_second_pole_reader_refuses_garbled_output(typical, tmp_path):
    raw = typical["work"] / "no_rz" / "loop.raw"
    with pytest.raises(SimulationError):
        sizing.second_pole(*sizing.read_loop(damaged(raw, tmp_path, raw.stat().st_size - 100)))


# noise

def test_noise_against_the_follower_at_its_flattest(typical):
    noise = typical["noise"]
    index = sizing.flattest(noise["frequency"], noise["density"], noise["flicker_share"], noise["gain"])
    assert noise["flicker_share"][index] < 0.10
    assert within(typical["figures"].noise_nv, noise["density"][index] * 1e9)


def test_noise_reader_refuses_missing_and_garbled_output(typical, tmp_path):
    raw = typical["work"] / "noise" / "noise.raw"
    schematic = typical["sizing"].schematic
    with pytest.raises(SimulationError):
        sizing.read_noise(tmp_path / "absent.raw", schematic)
    with pytest.raises(SimulationError):
        sizing.read_noise(damaged(raw, tmp_path, raw.stat().st_size // 3), schematic)


def test_flattest_takes_the_flattest_point_with_little_flicker():
    frequency = np.logspace(3, 9, 61)
    density = 1e-8 * (1 + (1e6 / frequency) ** 0.5) * (1 + (frequency / 3e8) ** 2)
    flicker = (1e6 / frequency) / (1 + 1e6 / frequency)
    gain = 1 / np.sqrt(1 + (frequency / 2e8) ** 2)
    index = sizing.flattest(frequency, density, flicker, gain)
    assert flicker[index] < 0.10
    assert gain[index] >= 1 / math.sqrt(2)
    slope = np.abs(np.gradient(np.log(density), np.log(frequency)))
    allowed = (flicker < 0.10) & (gain >= 1 / math.sqrt(2))
    assert slope[index] == pytest.approx(slope[1:-1][allowed[1:-1]].min())


def test_flattest_refuses_a_band_where_flicker_never_falls_under_a_tenth():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(SizingError):
        sizing.flattest(frequency, 1e-8 * np.ones(41), np.full(41, 0.10), np.ones(41))


def test_noise_floor_fit():
    low, high = 2e-24 + 1e-16 / 1e9, 2e-24 + 1e-16 / 1e10
    assert sizing.noise_floor(low, high) == pytest.approx(2e-24, rel=1e-9)
    with pytest.raises(SizingError):
        sizing.noise_floor(1e-24, 5e-26)


# systematic offset

@pytest.mark.xfail(strict=True, reason="the -Vin/A term takes the output to rest at 0 V with no input difference; "
                                       "it rests near the level where M11 and M12 copy their references, so the "
                                       "term overstates the follower's gain error about twofold at 0.9 V")
def test_systematic_offset_with_the_finite_gain_term_against_the_follower(typical):
    assert within(typical["figures"].offset_gain_term_mv, typical["offset"] * 1e3)


def test_systematic_offset_from_the_resting_level_against_the_follower(typical):
    assert within(typical["figures"].offset_rest_mv, typical["offset"] * 1e3)


def test_follower_offset_reader_refuses_missing_and_garbled_output(typical):
    output = (typical["work"] / "offset" / "ngspice.log").read_text()
    assert sizing.read_follower_offset(output) == pytest.approx(typical["offset"])
    missing = "\n".join(line for line in output.splitlines() if not line.startswith("v(out_dut)"))
    with pytest.raises(SimulationError):
        sizing.read_follower_offset(missing)
    garbled = output.replace("v(out_dut) = ", "v(out_dut) = 0.9.1")
    with pytest.raises(SimulationError):
        sizing.read_follower_offset(garbled)


# offset sigma and its form

@pytest.mark.parametrize("case", sorted(SKEWED))
def test_offset_sigma_sides_with_gm3_over_gm1(case, tmp_path):
    """The Monte Carlo agrees with sigma_VT12^2 + (gm3/gm1)^2 sigma_VT34^2, not with the board's (gm1/gm3)^2."""
    path, level, ratio, seed = SKEWED[case]
    found = sizing.size(path, [TT_27], tmp_path / "sizing", levels=(level,), faults=(), passive=(), noise=False)
    figures = found.at("dut", found.variants[0], level)
    gm = figures.values["gm"]
    assert within(gm["M3"] / gm["M1"], ratio, 0.25)
    assert not figures.saturation

    offsets = sizing.offset_samples(found.schematic, TT_27, level, SAMPLES, seed, tmp_path / "samples")
    spread = float(np.std(offsets, ddof=1)) * 1e3
    assert within(figures.offset_sigma_mv, spread)
    assert not within(figures.offset_board_mv, spread)
    assert abs(math.log(spread / figures.offset_sigma_mv)) < abs(math.log(spread / figures.offset_board_mv))


def test_offset_samples_reader_refuses_missing_and_garbled_output():
    lines = [f"v(out_s{sample}) = {0.9 + 1e-3 * sample}" for sample in range(4)] + ["v(inp) = 0.9"]
    offsets = sizing.read_offsets("\n".join(lines), 4)
    assert offsets == pytest.approx([0, 1e-3, 2e-3, 3e-3])
    with pytest.raises(SimulationError):
        sizing.read_offsets("\n".join(lines[1:]), 4)
    with pytest.raises(SimulationError):
        sizing.read_offsets("\n".join(lines).replace("v(out_s2) = 0.902", "v(out_s2) = nan"), 4)


def test_finger_sigma_reader_refuses_missing_and_garbled_output():
    names = {("sky130_fd_pr__nfet_01v8", 5.0, 1.0): [f"@m.xmc0_{sample}.msky130_fd_pr__nfet_01v8[delvto]"
                                                      for sample in range(3)]}
    group = names["sky130_fd_pr__nfet_01v8", 5.0, 1.0]
    lines = [f"{name} = {value}" for name, value in zip(group, (1e-3, -1e-3, 0.0))]
    assert sizing.read_finger_sigma("\n".join(lines), names)["sky130_fd_pr__nfet_01v8", 5.0, 1.0] == \
        pytest.approx(1e-3)
    with pytest.raises(SimulationError):
        sizing.read_finger_sigma("\n".join(lines[:2]), names)
    with pytest.raises(SimulationError):
        sizing.read_finger_sigma("\n".join(f"{name} = 0.0" for name in group), names)
    with pytest.raises(SimulationError):
        sizing.read_finger_sigma("\n".join(lines).replace("= 0.0", "= 0.0.0"), names)


def test_device_sigma_averages_fingers(netlist):
    schematic = Schematic.read(netlist)
    sigma = sizing.device_sigma(schematic, {shape: 2e-3 for shape in schematic.shapes()})
    for device in ("M1", "M2", "M3", "M4"):
        assert sigma[device] == pytest.approx(2e-3 / math.sqrt(len(schematic.fingers(device))))


def test_device_sigma_refuses_a_missing_shape(netlist):
    schematic = Schematic.read(netlist)
    with pytest.raises(SizingError):
        sizing.device_sigma(schematic, {})


# planted faults

def test_spec_faults_are_the_distinct_patches_of_the_configuration():
    assert sizing.spec_faults(CONFIG, ROOT) == {"miller_third": ROOT / "tests" / "faults" / "miller_third.patch",
                                                "tail_half": ROOT / "tests" / "faults" / "tail_half.patch"}


def fault_entry(fails, patch=None, name=None):
    lines = ["[[fault]]"] + [f'{key} = "{value}"' for key, value in (("name", name), ("patch", patch),
                                                                       ("fails", fails)) if value]
    return "\n".join(lines) + "\n"


def test_spec_faults_leave_out_other_faults_and_repeats(tmp_path):
    path = tmp_path / "opamp.toml"
    path.write_text(fault_entry("rebuilt", "tests/faults/stale_view.patch")
                    + fault_entry("spec:gbw", "tests/faults/tail_half.patch", "tail_half_gbw")
                    + fault_entry("spec:phase_margin", "tests/faults/miller_third.patch")
                    + fault_entry("spec:settling", "tests/faults/tail_half.patch", "tail_half_settling"))
    assert list(sizing.spec_faults(path, ROOT)) == ["tail_half", "miller_third"]


@pytest.mark.parametrize("text, says", [
    (fault_entry("rebuilt", "tests/faults/stale_view.patch"), "no \\[\\[fault\\]\\]"),
    (fault_entry("spec:gbw"), "has no patch"),
    (fault_entry("spec:gbw", "tests/faults/Tail-Half.patch"), "not a patch name"),
    (fault_entry("spec:gbw", "tests/faults/tail_half.patch") + fault_entry("spec:gbw", "other/tail_half.patch"),
     "two patches"),
    ("[[fault]\npatch = ", "garbled"),
    ("fault = 3\n", "not a list"),
])
def test_spec_faults_refuse_a_garbled_configuration(text, says, tmp_path):
    path = tmp_path / "opamp.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=says):
        sizing.spec_faults(path, ROOT)


def test_spec_faults_refuse_a_missing_configuration(tmp_path):
    with pytest.raises(SizingError, match="no configuration"):
        sizing.spec_faults(tmp_path / "absent.toml", ROOT)


@pytest.mark.parametrize("fault", ["miller_third", "tail_half"])
def test_fault_netlist_is_what_make_writes_from_the_patched_sources(fault, typical, made_faults, netlist):
    predicted = typical["sizing"].netlists[fault].read_text()
    assert predicted == made_faults[fault].read_text()
    assert predicted != Path(netlist).read_text()


def test_faults_cut_the_miller_array_and_the_tail(typical):
    found = typical["sizing"]
    design, third, half = (found.at(circuit, found.variants[0], LEVEL) for circuit in ("dut", "miller_third",
                                                                                         "tail_half"))
    schematics = {circuit: Schematic.read(path) for circuit, path in found.netlists.items()}
    assert len(schematics["miller_third"].fingers("CC")) * 3 == len(schematics["dut"].fingers("CC"))
    assert len(schematics["tail_half"].fingers("M0")) * 2 == len(schematics["dut"].fingers("M0"))
    assert third.values["CC"] == pytest.approx(design.values["CC"] / 3, rel=1e-9)
    assert third.values["Cgd"] == pytest.approx(design.values["Cgd"], rel=1e-6)
    assert third.values["id"]["M0"] == pytest.approx(design.values["id"]["M0"], rel=1e-6)
    assert half.values["id"]["M0"] < 0.75 * design.values["id"]["M0"]
    assert third.pm_deg < design.pm_deg
    assert half.crossover_mhz < design.crossover_mhz


def test_fault_copies_rename_every_subcircuit(typical):
    found = typical["sizing"]
    copy = Schematic.read(typical["work"] / "sizing" / "netlists" / "miller_third.spice", top="miller_third_opamp")
    assert len(copy.fingers("CC")) * 3 == len(found.schematic.fingers("CC"))
    assert all(name.startswith("miller_third_") for name in copy.subcircuits)


def test_fault_that_does_not_apply_is_refused(netlist, tmp_path):
    with pytest.raises(SizingError, match="miller_stale.patch does not apply"):
        sizing.fault_netlists(netlist, {"miller_stale": CASES / "miller_stale.patch"}, ROOT, tmp_path)


def test_fault_that_leaves_the_netlist_unchanged_is_refused(netlist, tmp_path):
    with pytest.raises(SizingError, match="spare_module.patch leaves the opamp netlist unchanged"):
        sizing.fault_netlists(netlist, {"spare_module": CASES / "spare_module.patch"}, ROOT, tmp_path)
    assert (tmp_path / "spare_module" / "cells" / "spare.py").is_file()


def test_fault_that_is_not_a_patch_or_is_missing_is_refused(netlist, tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("deliberate test bug\nno hunk at all\n")
    with pytest.raises(SizingError, match="garbled.patch does not apply"):
        sizing.fault_netlists(netlist, {"garbled": garbled}, ROOT, tmp_path / "garbled")
    with pytest.raises(SizingError, match="no patch"):
        sizing.fault_netlists(netlist, {"absent": tmp_path / "absent.patch"}, ROOT, tmp_path / "absent")


def test_faults_refuse_a_design_that_the_sources_do_not_write(tmp_path):
    with pytest.raises(SizingError, match="is not the netlist that the sources"):
        sizing.fault_netlists(SKEWED["mirror_strong"][0], sizing.spec_faults(CONFIG, ROOT), ROOT, tmp_path)


def test_faults_refuse_to_run_without_the_patch_tool(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SizingError, match="patch is not on PATH"):
        sizing.fault_netlists(netlist, sizing.spec_faults(CONFIG, ROOT), ROOT, tmp_path)


def test_nulling_resistor_taken_out_joins_its_ends(netlist, tmp_path):
    schematic = Schematic.read(netlist)
    nets = schematic.nets
    text = schematic.text(without_nulling=True)
    top = text[text.index(f".subckt {schematic.top} "):]
    assert "rnull" not in top.split(f".ends {schematic.top}")[0].split("\n", 1)[1]
    assert f" {nets['nz']} " not in top


# passive extremes

def test_passive_extremes_move_rz_and_the_miller_capacitor(extremes):
    nominal, high, low = (extremes.figures["dut", name, LEVEL].values for name in ("ff_m40", "ff_m40_hh", "ff_m40_ll"))
    assert high["RZ"] > nominal["RZ"] > low["RZ"]
    assert high["C"] > nominal["C"] > low["C"]
    assert high["gm"]["M1"] == pytest.approx(nominal["gm"]["M1"], rel=1e-6)


def test_passive_sections_swap_only_the_res_and_cap_lines():
    lines = sizing.library_lines(kit().model_lib, "ff", "hh")
    text = "\n".join(lines)
    assert "parameters_fet_ff.spice" in text and "corners/ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "_nom.spice" not in text and "res_typical" not in text
    assert sizing.library_lines(kit().model_lib, "ss", "ll") != sizing.library_lines(kit().model_lib, "ss", "hh")


def test_passive_sections_refuse_an_unknown_section():
    with pytest.raises(SizingError):
        sizing.library_lines(kit().model_lib, "nokit", "hh")
    with pytest.raises(SizingError):
        sizing.variants_of([TT_27], ("ff_m40",))


# loop model

def test_margin_of_two_poles_with_the_second_at_the_gain_bandwidth():
    gain, unity = 1000.0, 2 * math.pi * 100e6
    denominator = np.polynomial.polynomial.polymul([1, gain / unity], [1, 1 / unity])
    omega, degrees = sizing.margin(np.array([gain]), denominator, unity / gain / 10)
    # |L| = 1 where x^2 (1 + x^2) = 1, x = omega / unity
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert omega == pytest.approx(x * unity, rel=1e-3)
    assert degrees == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.1)


def test_settling_of_one_pole_with_and_without_slewing():
    unity = 2 * math.pi * 100e6
    numerator, denominator = np.array([1e6]), np.array([1.0, 1e6 / unity])
    fast = sizing.settling(numerator, denominator, unity, slew=1e12)
    assert fast == pytest.approx(math.log(0.4 / 0.4e-3) / unity, rel=0.01)
    slow = sizing.settling(numerator, denominator, unity, slew=40e6)
    linear = 40e6 / unity
    assert slow == pytest.approx((0.4 - linear) / 40e6 + math.log(linear / 0.4e-3) / unity, rel=0.01)


def test_settling_of_a_loop_without_margin_is_unbounded():
    unity = 2 * math.pi * 100e6
    polymul = np.polynomial.polynomial.polymul
    # two poles at a third of the unity-gain frequency leave no phase margin
    denominator = polymul(polymul([1, 1e5 / unity], [1, 3 / unity]), [1, 3 / unity])
    omega, degrees = sizing.margin(np.array([1e5]), denominator, unity / 1e6)
    assert degrees < 0
    assert sizing.settling(np.array([1e5]), denominator, omega, slew=1e12) == math.inf


# specification rows

def test_limits_are_read_from_the_limits_file():
    rows = sizing.limits(LIMITS)
    assert rows["dc_gain"][0] == "min" and rows["settling"][0] == "max"


def test_limits_refuse_a_missing_row_and_a_row_with_two_bounds(tmp_path):
    text = LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('name = "phase_margin"', 'name = "phase_margins"'))
    with pytest.raises(SizingError):
        sizing.limits(path)
    path.write_text(text.replace('figure = "loop.gbw_mhz"\nmin = 40', 'figure = "loop.gbw_mhz"\nmin = 40\nmax = 900'))
    with pytest.raises(SizingError):
        sizing.limits(path)
    path.write_text(text[:200])
    with pytest.raises(SizingError):
        sizing.limits(path)


def test_rows_fail_just_past_their_limits():
    assert not sizing.fails(55.0, ("min", 55))
    assert sizing.fails(54.99, ("min", 55))
    assert not sizing.fails(60.0, ("max", 60))
    assert sizing.fails(60.01, ("max", 60))


def test_worst_picks_by_the_limit_in_either_order():
    low, high = ("ss_m40", 41.0), ("ff_m40", 90.0)
    assert sizing.worst([low, high], ("min", 40)) == low
    assert sizing.worst([high, low], ("min", 40)) == low
    assert sizing.worst([low, high], ("max", 60)) == high
    assert sizing.worst([high, low], ("max", 60)) == high
    with pytest.raises(SizingError):
        sizing.worst([], ("min", 40))


def test_rows_take_the_worst_level_in_either_order():
    from types import SimpleNamespace

    def figures(gain, crossover, margin, settle):
        return SimpleNamespace(gain_db=gain, crossover_mhz=crossover, pm_deg=margin, settle_ns=settle)

    low = figures(67.0, 41.0, 56.0, 59.0)
    high = figures(72.0, 90.0, 70.0, 20.0)
    middle = figures(70.0, 60.0, 60.0, 80.0)
    for order in ((low, middle, high), (high, middle, low)):
        table = dict(zip((0.7, 0.9, 1.1), order))
        fake = SimpleNamespace(levels=(0.7, 0.9, 1.1), at=lambda circuit, variant, level: table[level])
        found = sizing.rows(fake, "dut", None)
        assert found == {"dc_gain": 67.0, "gbw": 41.0, "phase_margin": 56.0, "settling": 59.0}


def test_saturation_just_past_the_margin():
    assert sizing.out_of_saturation(0.249, 0.2)
    assert not sizing.out_of_saturation(0.251, 0.2)


# reading the netlist and the runs

def test_corner_output_refuses_missing_and_repeated_levels():
    assert sizing.segments("sizing level 0\na = 1\nsizing level 1\na = 2\n", 2) == ["a = 1", "a = 2"]
    with pytest.raises(SizingError):
        sizing.segments("sizing level 0\na = 1\n", 2)
    with pytest.raises(SizingError):
        sizing.segments("sizing level 0\nsizing level 0\nsizing level 1\n", 2)


def test_corner_output_refuses_a_garbled_value(typical):
    output = (typical["work"] / "sizing" / "tt_27" / "ngspice.log").read_text()
    schematic = typical["sizing"].schematic
    circuits = {"dut": (schematic, schematic.path, "")}
    _, names, replicas = sizing.corner_deck(circuits, typical["sizing"].variants[0], kit().model_lib, (LEVEL,))
    vector = names[0]
    line = next(line for line in output.splitlines() if line.startswith(vector + " = "))
    for broken in (output.replace(line + "\n", ""), output.replace(line, f"{vector} = inf")):
        with pytest.raises(SimulationError):
            sizing.read_corner(broken, circuits, typical["sizing"].variants[0], (LEVEL,), names, replicas)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(".ends opamp\n", ""), "no .ends"),
    (lambda text: text.replace(".ends rnull\n", ""), "inside rnull"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8 L=0.5 W=60", "sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=60"),
     "cannot read"),
    (lambda text: text.replace("XM4_1 N2 N1 VDD VDD", "XM4_1 N2 N2 VDD VDD"), "M4 does not mirror"),
    (lambda text: text.replace("L=8 W=3", "L=8 W=three"), "not a plain number"),
    (lambda text: text.replace("XM12_2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2\n", "")
     .replace("XM12_1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2\n", ""), "no M12"),
])
def test_netlist_reader_refuses_garbled_netlists(change, says, tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text(change(SKEWED["mirror_strong"][0].read_text()))
    with pytest.raises(SizingError, match=says):
        Schematic.read(path)


def test_netlist_reader_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(SizingError):
        Schematic.read(tmp_path / "absent.spice")


def test_netlist_reader_takes_the_devices_of_the_built_op_amp(netlist):
    schematic = Schematic.read(netlist)
    assert schematic.nets == {"n1": "N1", "n2": "N2", "out": "OUT", "tail": "TAIL", "nz": "NZ"}
    finger = schematic.fingers("M1")[0]
    assert finger.vector("dut", "gm") == "@m.xdut.xpair.xm1_1.msky130_fd_pr__nfet_01v8[gm]"


# report

def test_report_holds_every_figure_and_each_fault(typical):
    text = sizing.report(typical["sizing"], sizing.limits(LIMITS))
    for heading in ("design at every corner", "fault miller_third", "fault tail_half", "gm1/C MHz", "PM deg",
                    "vn fit nV", "out of saturation"):
        assert heading in text


def test_report_prints_the_passive_extremes_apart(extremes):
    sections = {section.split("\n", 1)[0]: section.splitlines()[3:]
                for section in sizing.report(extremes, sizing.limits(LIMITS)).split("\n\n")}
    [title] = [title for title in sections if title.startswith("design at the passive extremes")]
    assert [row.split()[:3] for row in sections[title]] == [["ff_m40", "hh", "0.9"], ["ff_m40", "ll", "0.9"]]
    for row, name in zip(sections[title], ("ff_m40_hh", "ff_m40_ll")):
        found = extremes.at("dut", name, LEVEL)
        assert row.split()[3:3 + len(sizing.COLUMNS)] == [show(found) for _, _, show in sizing.COLUMNS]
    assert [row.split()[:2] for row in sections["design at every corner"]] == [["ff_m40", "0.9"]]
    predicted = "design: predicted rows (worst input level at each corner)"
    assert [row.split()[0] for row in sections[predicted][:-len(sizing.SPEC_ROWS)]] == ["ff_m40"]


def test_command_line_fails_on_a_garbled_limits_file(tmp_path, capsys):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    assert sizing.main(["--limits", str(path), "--work", str(tmp_path / "work")]) == 1
    assert "FAIL" in capsys.readouterr().err


# the stretch benches on the schematic at tt_27, against the sizing module and a second simulation

BENCHES = ROOT / "benches" / "opamp"


def bench_output(name, netlist, folder, edit=lambda text: text):
    """A bench run on the schematic at tt_27 and 1.8 V, with the cdac6 array of the cell sources."""
    from cells import cdac6
    from vibrant_tiles.ngspice import simulate

    cdac6.netlist(folder)
    text = edit((BENCHES / f"{name}.spice").read_text())
    title, _, body = text.partition("\n")
    deck = "\n".join([title, *model_cards("tt"), ".temp 27", f".include {Path(netlist).resolve()}",
                      f".include {(folder / 'netlist' / 'cdac6.spice').resolve()}", body.replace("{vdd}", "1.8")])
    return simulate(deck, folder / name)


def printed(output, name):
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.split("=")[0].strip() == name]
    assert len(values) == 1, f"{name} is printed {len(values)} times"
    return values[0]


def test_noise_bench_against_the_thermal_floor_and_the_flicker_share(typical, netlist, tmp_path):
    # the sizing module's thermal floor, with the flicker share that the follower's own run finds at 1 MHz
    noise = typical["noise"]
    index = int(np.argmin(np.abs(noise["frequency"] - 1e6)))
    assert noise["frequency"][index] == pytest.approx(1e6, rel=0.01)
    hand = typical["figures"].noise_nv / math.sqrt(1 - noise["flicker_share"][index])
    found = printed(bench_output("noise", netlist, tmp_path), "vn_1mhz_nv")
    assert within(found, hand)


def test_psrr_bench_against_a_tone_on_the_supply(netlist, tmp_path):
    def tone(text):
        text = text.replace("VSUPPLY vdd 0 DC {vdd} AC 0", "VSUPPLY vdd 0 DC {vdd} SIN({vdd} 1m 1meg)")
        control = ("tran 0.5n 6u 0 0.5n\nmeas tran top max v(out) from=4u to=6u\nmeas tran bottom min v(out) "
                   "from=4u to=6u\nlet tone_db = db(2m/(top - bottom))\nprint tone_db\n.endc")
        text = text.replace("LLOOP out inn 1e9\nCLOOP inn drive 1e3\nVDRIVE drive 0 DC 0 AC 0\n", "")
        text = text.replace("XDUT vdd 0 inp inn out ibias opamp", "XDUT vdd 0 inp out out ibias opamp")
        return text[:text.index(".control")] + ".control\nset num_threads=1\n" + control + "\n.end\n"

    rejection = printed(bench_output("psrr", netlist, tmp_path), "psrr_1mhz_db")
    follower = printed(bench_output("psrr", netlist, tmp_path / "tone", tone), "tone_db")
    # the follower's supply gain is the open loop's over 1 + A, and A is about 40 dB at 1 MHz
    assert rejection == pytest.approx(follower, abs=1.0)


def test_swing_bench_against_a_sweep_four_times_slower(netlist, tmp_path):
    # the sweeps are slow transients, so a sweep four times slower at the same step
    # shows how far the open loop's dominant pole moves the edges
    def slower(text):
        pairs = {"PWL(0 0 0.25m -1m 8.25m 1m)": "PWL(0 0 0.25m -1m 32.25m 1m)",
                 "PWL(0 0.9 0.25m 0 8.25m 1.8)": "PWL(0 0.9 0.25m 0 32.25m 1.8)",
                 "tran 16u 8.25m 0 16u": "tran 16u 32.25m 0 16u"}
        for old, new in pairs.items():
            assert text.count(old) == 1
            text = text.replace(old, new)
        return text

    bench = bench_output("swing", netlist, tmp_path)
    slow = bench_output("swing", netlist, tmp_path / "slow", slower)
    for name in ("out_min_v", "out_max_v"):
        assert printed(bench, name) == pytest.approx(printed(slow, name), abs=4e-3)
    for name in ("cm_min_v", "cm_max_v"):
        assert printed(bench, name) == pytest.approx(printed(slow, name), abs=1e-3)
    # at tt_27 every edge lies inside the supply, so each criterion was met, not defaulted,
    # and the output swings wider than the follower's input
    edges = [printed(bench, name) for name in ("out_min_v", "cm_min_v", "cm_max_v", "out_max_v")]
    assert 0.1 < edges[0] < edges[1] < edges[2] < edges[3] < 1.7
