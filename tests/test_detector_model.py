import math
import subprocess

import pytest

from mixer_measure import command

ROOT = command.ROOT
SOURCES = ("model/detector_model.sv", "tests/detector_probe.sv")

# made-up stage: 0.1 V an octave from 0.5 V at 0.25 mV, so the settled rssi is known in closed form
POINTS_MV = [0.25 * 2 ** k for k in range(10)]
SLOPE_V = 0.1
SETTINGS = {"floor_mv": 1.0, "rssi_noise_mv": 0.0, "ripple_mv": 2.0, "pole1_ns": 10.0,
            "pole2_ns": 8.0, "enable_ns": 200.0, "rssi_off_v": 0.3, "offset_mv": 1.0,
            "compare_noise_mv": 0.0, "pedestal_mv": 0.5, "droop_mv_per_us": 0.2}


def settled(amplitude_mv):
    effective = math.hypot(amplitude_mv, SETTINGS["floor_mv"])
    return 0.5 + SLOPE_V * math.log2(effective / POINTS_MV[0])


def amplitude_for(rssi_v):
    effective = POINTS_MV[0] * 2 ** ((rssi_v - 0.5) / SLOPE_V)
    return math.sqrt(effective ** 2 - SETTINGS["floor_mv"] ** 2)


def residue(time_ns, tau1=10.0, tau2=8.0):
    return (tau1 * math.exp(-time_ns / tau1) - tau2 * math.exp(-time_ns / tau2)) / (tau1 - tau2)


def write(path, settings=SETTINGS, points=POINTS_MV, extra=""):
    lines = ["# made-up detector stage for the model's tests"]
    lines += [f"rssi_point {mv:g} {0.5 + SLOPE_V * k:.6f}" for k, mv in enumerate(points)]
    lines += [f"{name} {value:g}" for name, value in settings.items()]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def probe(tmp_path, quiet, noisy=None):
    noisy = noisy or write(tmp_path / "noisy.params",
                           {**SETTINGS, "rssi_noise_mv": 0.3, "compare_noise_mv": 0.3})
    binary = tmp_path / "probe.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "detector_probe", "-o", str(binary),
                               f'-DQUIET="{quiet}"', f'-DNOISY="{noisy}"',
                               *(str(ROOT / source) for source in SOURCES)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    middle = math.sqrt(POINTS_MV[0] * POINTS_MV[-1])
    ran = subprocess.run(["vvp", "-n", str(binary),
                          f"+middle_mv={math.sqrt(middle ** 2 - SETTINGS['floor_mv'] ** 2)}",
                          f"+small_mv={amplitude_for(settled(1.0) - 0.3e-3)}",
                          f"+large_mv={amplitude_for(settled(1.0) - 2.0e-3)}"],
                         capture_output=True, text=True)
    failed = ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr
    return failed, command.figures_of(ran.stdout), ran.stdout + ran.stderr


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("detector")
    failed, values, text = probe(folder, write(folder / "quiet.params"))
    assert not failed, text
    return values


def test_settled_rssi_with_the_floor_in_log_amplitude(figures):
    assert figures["target_zero_v"] == pytest.approx(settled(0.0), abs=1e-9)
    assert figures["target_one_v"] == pytest.approx(0.75, abs=1e-9)
    assert figures["target_between_v"] == pytest.approx(settled(math.sqrt(8.0)), abs=1e-9)
    assert figures["target_above_v"] == pytest.approx(0.5 + 9 * SLOPE_V, abs=1e-9)


def test_ripple_follows_twice_the_angle_and_clock_phase(figures):
    assert figures["ripple_zero_v"] == pytest.approx(2.0e-3, abs=1e-9)
    assert figures["ripple_45_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ripple_90_v"] == pytest.approx(-2.0e-3, abs=1e-9)
    assert figures["ripple_turned_v"] == pytest.approx(-2.0e-3, abs=1e-9)


def test_enable_reaches_a_tenth_of_a_db_at_enable_time(figures):
    tolerance = SLOPE_V / (20 * math.log10(2)) * 0.1
    final = figures["final_v"]
    assert figures["rssi_in_delay_v"] == pytest.approx(SETTINGS["rssi_off_v"], abs=1e-12)
    assert final - figures["rssi_enabled_v"] == pytest.approx(tolerance, rel=1e-3)
    assert final - figures["rssi_early_v"] > 2 * tolerance


def test_step_through_two_poles(figures):
    high = settled(math.sqrt(POINTS_MV[0] * POINTS_MV[-1] - 1.0))
    expected = 0.75 + (high - 0.75) * residue(20.0)
    assert figures["rssi_step_v"] == pytest.approx(expected, abs=1e-9)


def test_comparator_against_the_held_value(figures):
    # one clock period of drift since the hold opened
    held = 0.75 + 2.0e-3 + 0.5e-3 + 0.2e-3 * 10.0 / 1000.0
    assert figures["held_v"] == pytest.approx(held, abs=1e-9)
    assert figures["lower_same"] == 0
    assert figures["lower_small"] == 0
    assert figures["lower_large"] == 1
    assert figures["lower_higher"] == 0
    assert figures["lower_disabled"] == 0
    assert figures["drift_per_us_v"] == pytest.approx(0.2e-3, rel=1e-6)


def test_noise_of_both_terms_decides_equal_images(figures):
    sigma = math.sqrt(2 * 0.3 ** 2 + 0.3 ** 2)
    expected = 0.5 * math.erfc((1.0 - 0.5) / sigma / math.sqrt(2))
    assert figures["noisy_lower_fraction"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("case", ["missing", "garbled", "descending", "short"])
def test_bad_parameter_file_fails(tmp_path, case):
    settings = dict(SETTINGS)
    points = POINTS_MV
    extra = ""
    if case == "missing":
        del settings["pedestal_mv"]
    elif case == "garbled":
        extra = "offset_mv one\n"
        del settings["offset_mv"]
    elif case == "descending":
        points = POINTS_MV[:5] + [POINTS_MV[3]] + POINTS_MV[5:]
    else:
        points = POINTS_MV[:-1]
    quiet = write(tmp_path / "bad.params", settings, points, extra)
    failed, _, text = probe(tmp_path, quiet)
    assert failed, text
