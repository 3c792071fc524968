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


def sideband_share(phase, transfer):
    """Share of a source's noise, folded over the LO cycle, that lands in one first sideband.

    transfer is the source's complex gain to the cell's output near the RF with the LO frozen at
    each phase (radians, evenly spread over one cycle). A hard switch gives 4/pi^2, a sine 1/2.
    """
    phase = np.asarray(phase, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if phase.shape != transfer.shape or len(phase) < 2:
        raise MeasurementError("one transfer is needed at each of two or more LO phases")
    power = np.mean(np.abs(transfer) ** 2)
    if not power > 0:
        raise MeasurementError("the source reaches the cell's output at no LO phase")
    upper = np.mean(transfer * np.exp(-1j * phase))
    lower = np.mean(transfer * np.exp(1j * phase))
    return float((abs(upper) ** 2 + abs(lower) ** 2) / 2 / power)


def noise_parts(front, back, share, gain, source_ohm, temp_c, source="source"):
    """Each group's part of the noise factor, as (front end, IF side), in both sidebands at the
    wanted gain.

    front maps groups ahead of the IF to their noise at one cell's output near the RF (V^2/Hz,
    averaged over the LO cycle, the source resistors under the key source). back maps groups to
    their noise at the IF pins near the IF. share is sideband_share of the source, gain is
    |V_IF / V_source| of the wanted tone, the source being its open-circuit voltage.

    The cell's own factor counts the source at T0 in its two first sidebands. The I and Q
    cells' noise adds in power at the summer while their signal adds in amplitude, so the
    cell's factor counts half against the mixer's two sidebands at the wanted gain.
    """
    if source not in front or not front[source] > 0:
        raise MeasurementError("no source noise at the cell's output")
    if not 0 < share <= 0.5 + 1e-9:
        raise MeasurementError(f"sideband share {share:.6g} outside (0, 0.5]")
    if gain <= 0 or source_ohm <= 0:
        raise MeasurementError("gain and source resistance must be positive")
    if any(value < 0 for value in list(front.values()) + list(back.values())):
        raise MeasurementError("negative noise")

    source_t0 = front[source] * T0 / (temp_c + 273.15)
    front_scale = 2.0 * share * source_t0
    back_scale = 2.0 * gain ** 2 * 4.0 * BOLTZMANN * T0 * source_ohm
    parts = {}
    for group in list(front) + [name for name in back if name not in front]:
        own = 1.0 / (2.0 * share) if group == source else front.get(group, 0.0) / front_scale
        parts[group] = (own / 2.0, back.get(group, 0.0) / back_scale)
    return parts


def noise_figure_db(factor):
    if not factor > 0:
        raise MeasurementError(f"noise factor {factor:.6g} is not positive")
    return 10.0 * math.log10(factor)
