import math

import pytest

from mixer_measure import comparator
from mixer_measure.command import BenchError

THRESHOLD_LOG = """\
offset_1v0_mv = -0.2
offset_1v5_mv = 0.5
pedestal_1v0_mv = 0.3
pedestal_1v5_mv = 0.4
hysteresis_1v0_mv = 0.25
hysteresis_1v5_mv = 0.24
coupling_1v0 = 0.8
coupling_1v5 = 0.81
"""
HOLD_LOG = """\
disabled_current_ua = 0.002
enabled_power_uw = 160
pedestal_0v5_mv = -0.6
pedestal_1v8_mv = 0.1
droop_0v5_mv_per_us = 0.01
droop_1v8_mv_per_us = -0.03
step_error_0v5_mv = 0.4
step_error_1v8_mv = -0.5
"""
CYCLE_LOG = "wrong_decisions = 0\ndecision_delay_ns = 1.2\n"
NOISE_LOG = "preamplifier_noise_mv = 0.3\nnoise_coupling = 0.8\npreamplifier_gain = 28\n"


def read_all(**changed):
    logs = {"threshold": THRESHOLD_LOG, "hold": HOLD_LOG, "cycle": CYCLE_LOG, "noise": NOISE_LOG}
    logs.update(changed)
    return {name: comparator.read_figures(name, text) for name, text in logs.items()}


@pytest.mark.parametrize("values, expected", [
    ((-0.2, 0.5), 0.5), ((0.5, -0.2), 0.5), ((0.3, -0.7), -0.7), ((-0.7, 0.3), -0.7),
])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert comparator.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        comparator.worst(())


def test_combine_picks_worst_and_adds_ktc():
    figures = comparator.combine(read_all(), 27.0)
    assert figures["offset_mv"] == 0.5
    assert figures["pedestal_mv"] == -0.6
    assert figures["droop_mv_per_us"] == -0.03
    assert figures["step_error_mv"] == -0.5
    # kT/C of two 163 fF capacitors at 300 K over a coupling of 0.8: 0.252 mV
    assert figures["ktc_noise_mv"] == pytest.approx(0.2521, rel=2e-3)
    assert figures["compare_noise_mv"] == pytest.approx(math.hypot(0.3, 0.2521), rel=2e-3)


def test_budget_known_answer():
    figures = {"offset_mv": -0.5, "pedestal_mv": 0.3, "droop_mv_per_us": -0.1, "compare_noise_mv": 0.2}
    # 0.5 + 0.3 + 0.1 * 9 * 0.11 + 0.4 + 3 * 0.2 = 1.899 mV over 10 mV/dB
    assert comparator.budget_db(figures, 10.0, 0.4) == pytest.approx(0.1899)
    assert comparator.budget_db(figures, 20.0, 0.4, readings=0) == pytest.approx(1.8 / 20)


def test_budget_refuses_a_flat_slope():
    figures = {"offset_mv": 0, "pedestal_mv": 0, "droop_mv_per_us": 0, "compare_noise_mv": 0}
    with pytest.raises(BenchError):
        comparator.budget_db(figures, 0.0, 0.0)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="offset_1v5_mv"):
        read_all(threshold=THRESHOLD_LOG.replace("offset_1v5_mv = 0.5\n", ""))


def test_failed_measure_fails():
    # a failed meas leaves the echo without a number
    with pytest.raises(BenchError, match="pedestal_0v5_mv"):
        read_all(hold=HOLD_LOG.replace("pedestal_0v5_mv = -0.6", "pedestal_0v5_mv = "))


def test_garbled_number_fails():
    with pytest.raises(BenchError):
        read_all(noise=NOISE_LOG.replace("0.3", "nan"))


def test_coupling_out_of_range_fails():
    with pytest.raises(BenchError):
        comparator.input_ktc_mv(0.0, 27.0)


def test_parameter_lines():
    figures = {"offset_mv": 0.12345, "compare_noise_mv": 0.3, "pedestal_mv": -0.25, "droop_mv_per_us": 0.001}
    assert comparator.parameter_lines(figures) == [
        "offset_mv 0.1235", "compare_noise_mv 0.3", "pedestal_mv -0.25", "droop_mv_per_us 0.001"]
