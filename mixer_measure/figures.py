"""Mixer figures from tone phasors and windowed waveforms."""

import cmath
import math

import numpy as np

from .waveform import MeasurementError, trapezoid, window_samples


def magnitude_db(ratio):
    if ratio == 0 or not cmath.isfinite(ratio):
        raise MeasurementError(f"cannot take the level of {ratio}")
    return 20.0 * math.log10(abs(ratio))


def conversion_gain_db(rf_phasor, if_phasor):
    if rf_phasor == 0:
        raise MeasurementError("no RF tone at the input")
    return magnitude_db(if_phasor / rf_phasor)


def image_rejection_db(gain_wanted_db, gain_image_db):
    return gain_wanted_db - gain_image_db


def compression_db(gain_small_db, gain_large_db):
    return gain_small_db - gain_large_db


def average_power_mw(time, vdd, idd, t_start, t_stop):
    """Mean of vdd*idd over the window, idd being the current drawn from the supply."""
    t, voltage = window_samples(time, vdd, t_start, t_stop)
    _, current = window_samples(time, idd, t_start, t_stop)
    return 1e3 * trapezoid(voltage * current, t) / (t_stop - t_start)


def peak_values(time, waveforms, t_start, t_stop):
    return {name: float(np.max(window_samples(time, values, t_start, t_stop)[1]))
            for name, values in waveforms.items()}


def worst_vce(time, vce, t_start, t_stop):
    """Name and value of the device whose Vce peaks highest in the window."""
    if not vce:
        raise MeasurementError("no Vce waveforms")
    peaks = peak_values(time, vce, t_start, t_stop)

    # ties go to the first name in sorted order so the pick does not depend on column order
    worst = max(sorted(peaks), key=lambda name: peaks[name])
    return worst, peaks[worst]


def arm_short_circuit_current(current, arm_voltage, sum_voltage):
    """G*V of one arm from its probed current and the voltages across its summing resistor."""
    drop = arm_voltage - sum_voltage
    if abs(drop) <= 1e-12 * max(abs(arm_voltage), abs(sum_voltage)):
        raise MeasurementError("no voltage across the summing resistor")
    return current * arm_voltage / drop


def wrap_degrees(angle):
    """Angle in degrees folded into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def iq_imbalance(current_i, current_q):
    """Amplitude (dB) and phase (degrees) imbalance; the ratio is -1 when the image cancels."""
    if current_i == 0:
        raise MeasurementError("no current in the I arm")
    ratio = current_q / current_i
    amplitude_db = magnitude_db(ratio)
    phase_deg = wrap_degrees(math.degrees(cmath.phase(ratio)) - 180.0)
    return amplitude_db, phase_deg


def rejection_from_imbalance_db(amplitude_db, phase_deg):
    """Image rejection of a Hartley summer whose arms differ by this amplitude and phase."""
    gain = 10.0 ** (amplitude_db / 20.0)
    cross = 2.0 * gain * math.cos(math.radians(phase_deg))
    residue = 1.0 - cross + gain * gain
    if residue <= 0.0:
        return math.inf
    return 10.0 * math.log10((1.0 + cross + gain * gain) / residue)


BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_dsb_db(front_total, front_source, back_total, gain, source_ohm, temp_c):
    """Double-sideband noise figure pieced together from two .noise runs and a transient.

    front_total and front_source are the noise at the cell's tank near the RF (V^2/Hz), all of
    it and the source resistors' share, at the simulation temperature. back_total is the output
    noise near the IF from everything behind the tank. gain is |V_IF / V_source| of the wanted
    tone, the source being its open-circuit voltage. Square-wave switching folds the white
    front noise of every LO harmonic into the IF, which is pi^2/8 of the two first sidebands.
    """
    if front_source <= 0 or front_total < front_source:
        raise MeasurementError(
            f"front noise {front_total:.4g} V^2/Hz with a source share of {front_source:.4g}")
    if back_total < 0 or gain <= 0 or source_ohm <= 0:
        raise MeasurementError("output noise, gain and source resistance must be positive")

    # the source's share referred to T0, as a noise factor is defined
    source_t0 = front_source * T0 / (temp_c + 273.15)
    factor_front = 1.0 + (front_total - front_source) / source_t0
    source_dsb = 2.0 * gain ** 2 * 4.0 * BOLTZMANN * T0 * source_ohm
    factor = factor_front * math.pi ** 2 / 8.0 + back_total / source_dsb
    return 10.0 * math.log10(factor)
