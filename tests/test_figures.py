import cmath
import math

import numpy as np
import pytest

from mixer_measure import figures
from mixer_measure.waveform import MeasurementError, phasor, tone_window
from synthetic import simulator_grid, tone

F_RF = 24.1e9
F_IMAGE = 23.9e9
F_LO = 24.0e9
F_IF = 100e6

# LO quadrature error of the bench (Q lags by 93 degrees and is 0.5 dB small)
LO_PHASE_ERROR = math.radians(3.0)
LO_GAIN = 10 ** (-0.5 / 20)


def hartley_if(f_rf, crossed=True):
    """IF phasor per unit RF of an ideal Hartley mixer with the bench's LO error."""
    offset = f_rf - F_LO
    side = 1 if offset > 0 else -1

    # Each mixer gives half the RF times its LO; the Q LO lags by 90 degrees plus the error.
    # Below the LO the product comes out conjugated, which is what separates the image.
    i_arm = 0.5
    q_arm = 0.5 * LO_GAIN * cmath.exp(side * 1j * (math.pi / 2 + LO_PHASE_ERROR))

    # CR arm leads by 90 degrees; the top level crosses the Q IF into it
    q_arm *= 1j * (-1 if crossed else 1)
    return i_arm + q_arm


def measured_gain_db(time, rf, output, f_rf):
    window = tone_window(time, F_IF)
    return figures.conversion_gain_db(
        phasor(time, rf, f_rf, *window), phasor(time, output, F_IF, *window))


def mixer_waveforms(time, f_rf, rf_amplitude, if_phasor):
    rf = tone(time, rf_amplitude, f_rf, 0.4) + tone(time, 0.02, F_LO) + tone(time, 1e-3, F_IF)
    output = (1.2 + tone(time, abs(if_phasor), F_IF, cmath.phase(if_phasor) + 0.4)
              + tone(time, 0.01, F_LO, 1.0) + tone(time, 5e-3, f_rf) + tone(time, 0.01, 2 * F_IF))
    return rf, output


def test_known_gain():
    time = simulator_grid(12e-9, seed=3)
    rf, output = mixer_waveforms(time, F_RF, 10e-3, 31.6e-3)
    gain = measured_gain_db(time, rf, output, F_RF)
    assert gain == pytest.approx(10.0, abs=0.01)
    assert gain == pytest.approx(20 * math.log10(3.16), abs=1e-3)


def test_gain_tracks_amplitude():
    time = simulator_grid(12e-9, seed=3)
    rf, output = mixer_waveforms(time, F_RF, 7.95e-3, 2 * 31.6e-3)
    gain = measured_gain_db(time, rf, output, F_RF)
    assert gain == pytest.approx(20 * math.log10(2 * 31.6 / 7.95), abs=1e-3)


def irr_from_waveforms(crossed):
    time = simulator_grid(12e-9, seed=3)
    wanted = mixer_waveforms(time, F_RF, 7.95e-3, 4 * 7.95e-3 * hartley_if(F_RF, crossed))
    image = mixer_waveforms(time, F_IMAGE, 7.95e-3, 4 * 7.95e-3 * hartley_if(F_IMAGE, crossed))
    return figures.image_rejection_db(measured_gain_db(time, *wanted, F_RF),
                                      measured_gain_db(time, *image, F_IMAGE))


def test_known_image_rejection():
    quadrature = LO_GAIN * cmath.exp(1j * LO_PHASE_ERROR)
    expected = 20 * math.log10(abs(1 + quadrature) / abs(1 - quadrature))
    assert expected == pytest.approx(28.2, abs=0.01)
    assert irr_from_waveforms(crossed=True) == pytest.approx(expected, abs=0.01)


def test_swapped_iq_sign_inverts_rejection():
    normal = irr_from_waveforms(crossed=True)
    swapped = irr_from_waveforms(crossed=False)
    assert normal > 25
    assert swapped == pytest.approx(-normal, abs=0.01)


def test_compression():
    assert figures.compression_db(12.0, 11.4) == pytest.approx(0.6)
    assert figures.compression_db(11.4, 12.0) == pytest.approx(-0.6)


def test_average_power():
    time = simulator_grid(12e-9, seed=3)
    vdd = 2.5 + tone(time, 0.01, F_IF)
    idd = 8.6e-3 + tone(time, 1e-3, F_IF) + tone(time, 2e-3, F_LO)
    power = figures.average_power_mw(time, vdd, idd, *tone_window(time, F_IF))
    assert power == pytest.approx(21.5 + 0.005, abs=1e-4)


def vce_set(time):
    quiet = 1.1 + tone(time, 0.05, F_LO)
    loud = 1.2 + tone(time, 0.3, F_IF)

    # start-up spike ahead of the window, which must not count
    spike = quiet + np.where(time < 1.5e-9, 0.6, 0.0)
    return {"xi_q3": quiet, "xbuf_q1": loud, "xq_q2": spike}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_vce_either_order(reverse):
    time = simulator_grid(12e-9, seed=3)
    devices = vce_set(time)
    if reverse:
        devices = dict(reversed(list(devices.items())))
    name, value = figures.worst_vce(time, devices, *tone_window(time, F_IF))
    assert name == "xbuf_q1"
    assert value == pytest.approx(1.5, abs=1e-4)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_vce_of_two(order):
    time = simulator_grid(12e-9, seed=3)
    levels = {"a": 1.30, "b": 1.31}
    devices = {name: np.full_like(time, levels[name]) for name in order}
    assert figures.worst_vce(time, devices, 2e-9, 12e-9) == ("b", pytest.approx(1.31))


def test_worst_vce_needs_devices():
    with pytest.raises(MeasurementError):
        figures.worst_vce(np.array([0.0, 1.0]), {}, 0.0, 1.0)


def two_arm_network(source_i, source_q, conductance_i, conductance_q, conductance_load):
    """Arm and summing-node voltages and probe currents of two arms into one node."""
    summing = ((conductance_i * source_i + conductance_q * source_q)
               / (conductance_i + conductance_q + conductance_load))
    current_i = conductance_i * (source_i - summing)
    current_q = conductance_q * (source_q - summing)
    return summing, current_i, current_q


def test_known_imbalance():
    ratio = -(10 ** (0.2 / 20)) * cmath.exp(1j * math.radians(2.0))
    conductance_i, conductance_q = 1 / 2.2e3, 1 / 1.8e3
    source_i = 0.03 * cmath.exp(0.5j)
    source_q = ratio * conductance_i * source_i / conductance_q
    summing, current_i, current_q = two_arm_network(
        source_i, source_q, conductance_i, conductance_q, 1 / 50e3)

    short_i = figures.arm_short_circuit_current(current_i, source_i, summing)
    short_q = figures.arm_short_circuit_current(current_q, source_q, summing)
    amplitude, phase = figures.iq_imbalance(short_i, short_q)
    assert amplitude == pytest.approx(0.2, abs=1e-9)
    assert phase == pytest.approx(2.0, abs=1e-9)


def test_probe_currents_alone_hide_imbalance():
    # with nothing else on the summing node the two probe currents are forced opposite
    conductance_i, conductance_q = 1 / 2.2e3, 1 / 1.8e3
    summing, current_i, current_q = two_arm_network(0.03, -0.025j, conductance_i, conductance_q, 0.0)
    assert figures.iq_imbalance(current_i, current_q) == (pytest.approx(0.0, abs=1e-9),
                                                          pytest.approx(0.0, abs=1e-9))
    short_i = figures.arm_short_circuit_current(current_i, 0.03, summing)
    short_q = figures.arm_short_circuit_current(current_q, -0.025j, summing)
    amplitude, phase = figures.iq_imbalance(short_i, short_q)
    assert amplitude == pytest.approx(20 * math.log10(0.025 * 2.2 / (0.03 * 1.8)), abs=1e-9)
    assert phase == pytest.approx(90.0, abs=1e-9)


def test_imbalance_from_arm_waveforms():
    time = simulator_grid(12e-9, seed=3)
    window = tone_window(time, F_IF)
    arm_i = tone(time, 40e-6, F_IF, 0.3) + tone(time, 5e-6, F_LO)
    arm_q = tone(time, 40e-6 * 10 ** (-0.3 / 20), F_IF, 0.3 + math.pi - math.radians(1.5))
    amplitude, phase = figures.iq_imbalance(phasor(time, arm_i, F_IF, *window),
                                            phasor(time, arm_q, F_IF, *window))
    assert amplitude == pytest.approx(-0.3, abs=1e-4)
    assert phase == pytest.approx(-1.5, abs=1e-3)


def test_cancelling_pair():
    current = 25e-6 * cmath.exp(-0.8j)
    assert figures.iq_imbalance(current, -current) == (0.0, 0.0)


@pytest.mark.parametrize("angle, folded", [
    (0.0, 0.0), (180.0, 180.0), (-180.0, 180.0), (190.0, -170.0), (-190.0, 170.0),
    (359.0, -1.0), (-359.0, 1.0), (540.0, 180.0)])
def test_phase_fold(angle, folded):
    assert figures.wrap_degrees(angle) == pytest.approx(folded)


def test_in_phase_pair_reads_180_degrees():
    assert figures.iq_imbalance(1e-5, 1e-5) == (pytest.approx(0.0), pytest.approx(180.0))


def test_zero_input_refused():
    with pytest.raises(MeasurementError):
        figures.conversion_gain_db(0j, 1e-3)
    with pytest.raises(MeasurementError):
        figures.iq_imbalance(0j, 1e-5)


LO_PHASES = 2 * math.pi * (np.arange(32) + 0.5) / 32


def test_sideband_share_of_hard_and_soft_switches():
    hard = np.sign(np.cos(LO_PHASES)) * 0.2
    assert figures.sideband_share(LO_PHASES, hard) == pytest.approx(4 / math.pi ** 2, rel=5e-3)
    assert figures.sideband_share(LO_PHASES, np.cos(LO_PHASES)) == pytest.approx(0.5, rel=1e-9)

    # the sign, a fixed phase and the LO's own phase do not matter
    shifted = -0.3j * np.cos(LO_PHASES - 1.1)
    assert figures.sideband_share(LO_PHASES, shifted) == pytest.approx(0.5, rel=1e-9)

    # a cell that does not switch converts nothing
    assert figures.sideband_share(LO_PHASES, np.full(32, 0.2)) == pytest.approx(0, abs=1e-12)


def test_sideband_share_refuses_silence_and_mismatched_lengths():
    with pytest.raises(MeasurementError):
        figures.sideband_share(LO_PHASES, np.zeros(32))
    with pytest.raises(MeasurementError):
        figures.sideband_share(LO_PHASES, np.ones(31))


def test_noiseless_mixer_counts_the_source_alone():
    # hard switch: the source folds pi^2/8 into the cell, and the two cells halve it
    parts = figures.noise_parts({"source": 1e-18}, {}, 4 / math.pi ** 2, 3.0, 100.0, 16.85)
    assert parts == {"source": (pytest.approx(math.pi ** 2 / 16), 0.0)}


def test_noise_parts_known_answer():
    gain = 3.0
    source_dsb = 2 * gain ** 2 * 4 * figures.BOLTZMANN * figures.T0 * 100.0
    front = {"source": 1e-18, "gm": 3e-18, "quad": 1e-18}
    back = {"summer": 2 * source_dsb, "quad": source_dsb}
    parts = figures.noise_parts(front, back, 0.5, gain, 100.0, 16.85)

    assert parts["source"] == (pytest.approx(0.5), 0.0)
    assert parts["gm"] == (pytest.approx(1.5), 0.0)
    assert parts["quad"] == (pytest.approx(0.5), pytest.approx(1.0))
    assert parts["summer"] == (0.0, pytest.approx(2.0))
    factor = sum(sum(part) for part in parts.values())
    assert figures.noise_figure_db(factor) == pytest.approx(10 * math.log10(5.5), abs=1e-9)

    # the source simulated at 300 K is taken at T0, so the devices count more
    warm = figures.noise_parts(front, {}, 0.5, gain, 100.0, 26.85)
    assert warm["gm"][0] == pytest.approx(1.5 * 300 / 290)

    # a factor of 2 more IF noise must show
    worse = figures.noise_parts(front, {"summer": 4 * source_dsb, "quad": source_dsb}, 0.5,
                                gain, 100.0, 16.85)
    assert sum(sum(part) for part in worse.values()) - factor == pytest.approx(2.0)


@pytest.mark.parametrize("front, back, share, gain", [
    ({"gm": 1e-18}, {}, 0.5, 3.0),
    ({"source": 0.0}, {}, 0.5, 3.0),
    ({"source": 1e-18}, {"summer": -1e-18}, 0.5, 3.0),
    ({"source": 1e-18}, {}, 0.0, 3.0),
    ({"source": 1e-18}, {}, 0.6, 3.0),
    ({"source": 1e-18}, {}, 0.5, 0.0),
])
def test_noise_parts_refuse_impossible_inputs(front, back, share, gain):
    with pytest.raises(MeasurementError):
        figures.noise_parts(front, back, share, gain, 100.0, 27.0)


def test_noise_figure_of_no_noise_fails():
    with pytest.raises(MeasurementError):
        figures.noise_figure_db(0.0)
