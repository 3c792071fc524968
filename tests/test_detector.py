import math

import numpy as np
import pytest

from mixer_measure import detector
from mixer_measure.waveform import MeasurementError, read_wrdata
from synthetic import tone, write_wrdata

AMPLITUDES_MV = np.array([0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0, 16.0, 20.0, 28.0,
                          40.0])


def log_law(amplitude_mv, slope_mv_per_db=20.0, intercept_v=0.5):
    return intercept_v + 1e-3 * slope_mv_per_db * 20 * np.log10(amplitude_mv)


# sweep

def test_sweep_log_law():
    figures = detector.sweep_figures(AMPLITUDES_MV, log_law(AMPLITUDES_MV))
    assert figures["min_slope_mv_per_db"] == pytest.approx(20.0, rel=1e-9)
    assert figures["non_increasing_steps"] == 0
    assert figures["rssi_low_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["rssi_high_v"] == pytest.approx(0.5 + 0.02 * 20 * math.log10(20), abs=1e-9)


@pytest.mark.parametrize("shallow, steep", [(4, 9), (9, 4)])
def test_sweep_picks_the_shallower_step_in_either_place(shallow, steep):
    steps_db = 20 * np.log10(AMPLITUDES_MV[1:] / AMPLITUDES_MV[:-1])
    slopes = np.full(steps_db.size, 20.0)
    slopes[shallow] = 12.0
    slopes[steep] = 15.0
    rssi = 0.5 + np.concatenate(([0.0], np.cumsum(1e-3 * slopes * steps_db)))
    figures = detector.sweep_figures(AMPLITUDES_MV, rssi)
    assert figures["min_slope_mv_per_db"] == pytest.approx(12.0, rel=1e-9)


@pytest.mark.parametrize("flat, counted", [(1, 0), (5, 1), (10, 1), (13, 0)])
def test_sweep_counts_flat_steps_inside_the_range_only(flat, counted):
    rssi = log_law(AMPLITUDES_MV)
    rssi[flat + 1:] -= rssi[flat + 1] - rssi[flat]
    figures = detector.sweep_figures(AMPLITUDES_MV, rssi)
    assert figures["non_increasing_steps"] == counted
    if counted:
        assert figures["min_slope_mv_per_db"] == pytest.approx(0.0, abs=1e-9)


def test_sweep_falling_step_is_negative_slope():
    rssi = log_law(AMPLITUDES_MV)
    rssi[8] = rssi[7] - 0.01
    figures = detector.sweep_figures(AMPLITUDES_MV, rssi)
    assert figures["non_increasing_steps"] == 1
    assert figures["min_slope_mv_per_db"] < 0


@pytest.mark.parametrize("amplitude", [AMPLITUDES_MV[:10], AMPLITUDES_MV[5:], AMPLITUDES_MV[::-1]])
def test_sweep_refuses_short_or_unsorted_readings(amplitude):
    with pytest.raises(MeasurementError):
        detector.sweep_figures(amplitude, log_law(np.sort(amplitude)))


def test_sweep_refuses_nan():
    rssi = log_law(AMPLITUDES_MV)
    rssi[6] = math.nan
    with pytest.raises(MeasurementError):
        detector.sweep_figures(AMPLITUDES_MV, rssi)


def test_ripple_through_local_slope():
    ripple = np.full(AMPLITUDES_MV.size, 9.0)
    ripple[7] = 1.5
    figures = detector.ripple_figures(AMPLITUDES_MV, log_law(AMPLITUDES_MV, 25.0), ripple)
    assert figures["ripple_at_mv"] == 4.0
    assert figures["ripple_mv"] == 1.5
    assert figures["ripple_db"] == pytest.approx(1.5 / 25.0, rel=1e-9)


# step and enable

def two_pole(t, slow, fast):
    return (slow * np.exp(-t / slow) - fast * np.exp(-t / fast)) / (slow - fast)


def window_gain(tau, window=10e-9):
    """An exponential's mean over a centred window, against its value at the centre."""
    return 2 * tau / window * math.sinh(window / (2 * tau))


def two_pole_mean(t, slow, fast):
    return (slow * window_gain(slow) * np.exp(-t / slow)
            - fast * window_gain(fast) * np.exp(-t / fast)) / (slow - fast)


def ripple(time, millivolts):
    """100 and 200 MHz ripple, which a 10 ns mean removes exactly."""
    return 1e-3 * millivolts * (np.cos(2 * math.pi * 100e6 * time + 0.3)
                                + np.cos(2 * math.pi * 200e6 * time))


def step_response(time, low, high, slow, fast):
    rssi = np.full_like(time, low)
    up = (time > detector.STEP_UP) & (time <= detector.STEP_DOWN)
    down = time > detector.STEP_DOWN
    rssi[up] = high - (high - low) * two_pole(time[up] - detector.STEP_UP, slow, fast)
    rssi[down] = low + (high - low) * two_pole(time[down] - detector.STEP_DOWN, slow, fast)
    return rssi


def crossing(function, target, lower, upper):
    for _ in range(200):
        middle = (lower + upper) / 2
        lower, upper = (middle, upper) if function(middle) > target else (lower, middle)
    return lower


@pytest.mark.parametrize("slow, fast", [(14e-9, 6e-9), (6e-9, 14e-9)])
def test_step_known_poles_and_settling(slow, fast):
    time = np.linspace(0, detector.STEP_END, 26001)
    rssi = step_response(time, 1.0, 1.4, slow, fast)
    figures = detector.step_figures(time, rssi)
    assert figures["pole1_ns"] == pytest.approx(14.0, abs=0.2)
    assert figures["pole2_ns"] == pytest.approx(6.0, abs=0.2)
    assert figures["step_slope_mv_per_db"] == pytest.approx(20.0, rel=1e-3)
    # 0.1 dB at 20 mV/dB is 2 mV of the 400 mV step
    expected = crossing(lambda t: 0.4 * two_pole_mean(t, slow, fast), 2e-3, 0, 200e-9)
    assert figures["settle_up_ns"] == pytest.approx(1e9 * expected, abs=0.1)
    assert figures["settle_down_ns"] == pytest.approx(1e9 * expected, abs=0.1)


def test_step_settling_ignores_ripple():
    """3 mV of ripple never stays inside the 2 mV band; the mean settles as without it."""
    time = np.linspace(0, detector.STEP_END, 26001)
    clean = detector.step_figures(time, step_response(time, 1.0, 1.4, 14e-9, 6e-9))
    rippled = step_response(time, 1.0, 1.4, 14e-9, 6e-9) + ripple(time, 3.0)
    figures = detector.step_figures(time, rippled)
    assert figures["settle_up_ns"] == pytest.approx(clean["settle_up_ns"], abs=0.1)
    assert figures["settle_down_ns"] == pytest.approx(clean["settle_down_ns"], abs=0.1)
    with pytest.raises(MeasurementError):
        detector.settle_time(time, rippled, detector.STEP_UP, detector.STEP_DOWN, 1.4, 2e-3)


def test_moving_mean_known():
    time = np.linspace(0, 100e-9, 10001)
    values = 2e6 * time + ripple(time, 5.0)
    grid, mean = detector.moving_mean(time, values, 20e-9, 80e-9)
    assert grid[0] == pytest.approx(20e-9)
    assert grid[-1] == pytest.approx(75e-9, abs=0.06e-9)
    assert np.allclose(mean, 2e6 * grid, atol=1e-6)


@pytest.mark.parametrize("start, stop", [(2e-9, 80e-9), (20e-9, 101e-9), (20e-9, 24e-9)])
def test_moving_mean_outside_the_samples_fails(start, stop):
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        detector.moving_mean(time, np.ones_like(time), start, stop)


def test_moving_mean_garbled_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        detector.moving_mean(time[::-1], np.ones_like(time), 20e-9, 80e-9)
    with pytest.raises(MeasurementError):
        detector.moving_mean(time, np.ones(10), 20e-9, 80e-9)


def test_step_unsettled_fails():
    time = np.linspace(0, detector.STEP_END, 6501)
    rssi = step_response(time, 1.0, 1.4, 200e-9, 10e-9)
    with pytest.raises(MeasurementError):
        detector.step_figures(time, rssi)


def test_step_falling_response_fails():
    time = np.linspace(0, detector.STEP_END, 6501)
    with pytest.raises(MeasurementError):
        detector.step_figures(time, step_response(time, 1.4, 1.0, 14e-9, 6e-9))


def enable_run(time, tau):
    edge = 100e-9
    enable = np.clip((time - edge) / 100e-12 + 0.5, 0, 1) * 2.5
    rssi = np.where(time > edge, 1.2 * (1 - np.exp(-(time - edge) / tau)), 0.01)
    rssi = rssi + np.where(time > 400e-9, 0.025, 0.0)
    return enable, rssi


def test_enable_known_time():
    time = np.linspace(0, 500e-9, 50001)
    enable, rssi = enable_run(time, 20e-9)
    figures = detector.enable_figures(time, rssi, enable, 2.5)
    # band 0.1 of the 25 mV that 1 dB adds, 2.5 mV of 1.2 V, on the 10 ns mean
    expected = 20 * math.log(1.2 * window_gain(20e-9) / 2.5e-3)
    assert figures["enable_ns"] == pytest.approx(expected, abs=0.05)
    assert figures["rssi_off_v"] == pytest.approx(0.01, abs=1e-9)


def test_enable_never_rising_fails():
    time = np.linspace(0, 500e-9, 5001)
    _, rssi = enable_run(time, 20e-9)
    with pytest.raises(MeasurementError):
        detector.enable_figures(time, rssi, np.zeros_like(time), 2.5)


# disabled

def test_disabled_known_ratios(tmp_path):
    time = np.linspace(0, 300e-9, 30001)
    path = write_wrdata(tmp_path / "disabled.dat", {
        "time": time,
        "chain": tone(time, 10e-3 * 10 ** (-0.004 / 20), 100e6, 0.3),
        "network": tone(time, 10e-3 * 10 ** (-0.03 / 20), 100e6, 0.2),
        "bare": tone(time, 10e-3, 100e6),
        "supply": np.full_like(time, 0.2e-6) + tone(time, 1e-6, 100e6),
    })
    figures = detector.disabled_figures(read_wrdata(path, ("chain", "network", "bare", "supply")))
    assert figures["disabled_ua"] == pytest.approx(0.2, abs=1e-3)
    assert figures["chain_vs_network_db"] == pytest.approx(0.026, abs=1e-4)
    assert figures["network_vs_bare_db"] == pytest.approx(-0.03, abs=1e-4)


def test_disabled_truncated_fails(tmp_path):
    time = np.linspace(0, 250e-9, 2501)
    path = write_wrdata(tmp_path / "disabled.dat", {
        "time": time, "chain": tone(time, 1, 100e6), "network": tone(time, 1, 100e6),
        "bare": tone(time, 1, 100e6), "supply": np.zeros_like(time)})
    with pytest.raises(MeasurementError):
        detector.disabled_figures(read_wrdata(path, ("chain", "network", "bare", "supply")))


# noise

def box_band(frequency, gain, low=50e6, high=150e6):
    return np.where((frequency >= low) & (frequency <= high), gain, 0.0)


def test_noise_floor_of_a_box_band():
    frequency = np.linspace(1e6, 1e9, 999001)
    band = box_band(frequency, 1e5)
    zero = np.zeros_like(frequency)
    figures = detector.noise_figures(frequency, band, zero, zero, 24e-9)
    assert figures["band_hz"] == pytest.approx(100e6, rel=1e-4)
    assert figures["floor_v"] == pytest.approx(math.sqrt(2) * 24e-9 * 1e4, rel=1e-4)
    assert figures["own_rssi_noise_v"] == 0


def test_noise_adds_the_detector_own():
    frequency = np.linspace(1e6, 1e9, 999001)
    band = box_band(frequency, 1e5)
    # own noise equal to the mixer's at the input doubles the power
    own = band * (24e-9) ** 2
    rssi = np.where(frequency <= 26e6, (1e-6) ** 2 / 25e6, 0.0)
    figures = detector.noise_figures(frequency, band, own, rssi, 24e-9)
    assert figures["floor_v"] == pytest.approx(2 * 24e-9 * 1e4, rel=1e-4)
    assert figures["input_psd"] == pytest.approx(2 * (24e-9) ** 2, rel=1e-9)
    assert figures["own_rssi_noise_v"] == pytest.approx(1e-6, rel=1e-4)


@pytest.mark.parametrize("column", ["band", "stage", "rssi"])
def test_noise_garbled_column_fails(column):
    frequency = np.linspace(1e6, 1e9, 1001)
    columns = {"band": box_band(frequency, 1e5), "stage": np.zeros_like(frequency),
               "rssi": np.zeros_like(frequency)}
    columns[column] = columns[column].copy()
    columns[column][10] = math.nan
    with pytest.raises(MeasurementError):
        detector.noise_figures(frequency, columns["band"], columns["stage"], columns["rssi"], 24e-9)


def test_reading_noise_known():
    # two 10 ns poles: 12.5 MHz of noise bandwidth
    sigma = math.sqrt(2 * (24e-9) ** 2 * 12.5e6)
    expected = 20.0e-3 * 20 / math.log(10) * sigma / 1e-3
    assert detector.reading_noise_v(0.0, (24e-9) ** 2, 20.0, 1e-3, 10e-9, 10e-9) == pytest.approx(
        expected, rel=1e-9)
    assert detector.reading_noise_v(3e-3, (24e-9) ** 2, 20.0, 1e-3, 10e-9, 10e-9) == pytest.approx(
        math.hypot(3e-3, expected), rel=1e-9)


# parameter file and inputs

def values():
    figures = {"amplitude_mv": list(AMPLITUDES_MV), "rssi_v": list(log_law(AMPLITUDES_MV))}
    figures.update(floor_mv=0.5, rssi_noise_mv=3.0, ripple_mv=1.2, pole1_ns=13.0, pole2_ns=9.0,
                   enable_ns=120.0, rssi_off_v=0.0)
    return figures


def test_parameter_lines():
    lines = detector.parameter_lines(values())
    assert lines[0] == "rssi_point 0.3 " + f"{log_law(0.3):.6g}"
    assert len([line for line in lines if line.startswith("rssi_point ")]) == 15
    assert "pole1_ns 13" in lines and "enable_ns 120" in lines and "rssi_off_v 0" in lines


def test_parameter_lines_refuse_short_sweep_and_nan():
    short = values()
    short["amplitude_mv"], short["rssi_v"] = short["amplitude_mv"][:9], short["rssi_v"][:9]
    with pytest.raises(MeasurementError):
        detector.parameter_lines(short)
    broken = values()
    broken["floor_mv"] = math.nan
    with pytest.raises(MeasurementError):
        detector.parameter_lines(broken)


def test_missing_outputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        detector.read_figures(tmp_path, 2.5, 1.97)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sweep").mkdir()
    (tmp_path / "sweep/steps.dat").write_text(
        " point amplitude_mv rssi_v ripple_mv\n 0 0.3 0.7 0.2\n 1 0.5 oops 0.3\n")
    with pytest.raises(MeasurementError):
        detector.read_figures(tmp_path, 2.5, 1.97)
