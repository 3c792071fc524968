import math

import numpy as np
import pytest

from mixer_measure import fit
from mixer_measure.waveform import MeasurementError

import network
from synthetic import simulator_grid, tone, write_wrdata


def printed_states():
    return {state: {side: fit.differential(network.as_printed(point))
                    for side, point in sides.items()}
            for state, sides in network.ac_states().items()}


def test_network_elements_come_back():
    values = fit.network(printed_states())
    for name, expected in network.ELEMENTS.items():
        assert values[name] == pytest.approx(expected, rel=1e-9, abs=1e-15), name
    assert values["buffer_gain"] == pytest.approx(network.BUFFER_GAIN, rel=1e-12)


def test_bit_steps_come_back_with_their_sign():
    values = fit.network(printed_states())
    for name, expected in network.bit_steps().items():
        assert values[name] == pytest.approx(expected, rel=1e-6, abs=1e-15), name
    # bit 4 is set at mid-scale, so its state clears it: the sign must still be set less cleared
    assert values["phase_bit4_series"] == pytest.approx(16 * network.PHASE_STEPS["series"], rel=1e-6)
    assert values["gain_bit4_summing"] == pytest.approx(16 * network.GAIN_STEPS["summing"], rel=1e-6)


def test_core_sources_per_rf_volt():
    values = network.elements_at(fit.MID, fit.MID)
    source = {"i": 2e-4 - 1e-4j, "q": -1e-4 - 2e-4j}
    point = network.solve(values, source["i"], source["q"])
    point["rf"] = 0.02j
    found = fit.sources({"image": point}, {side: values[f"core_{side}_admittance"]
                                           for side in ("i", "q")})
    assert found["core_i_image"] == pytest.approx(source["i"] / 0.02, rel=1e-12)
    assert found["core_q_image"] == pytest.approx(source["q"] / 0.02, rel=1e-12)


def test_single_excitation_does_not_fix_an_arm():
    states = printed_states()
    with pytest.raises(MeasurementError, match="do not fix"):
        fit.arm_elements([states["mid"]["i"]], "i")


def write_ac(path, point, frequency=100e6):
    names = ["frequency"] + [name for name in fit.AC_COLUMNS for _ in (0, 1)]
    values = [frequency] + [part for name in fit.AC_COLUMNS
                            for part in (point[name].real, point[name].imag)]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")
    return path


def test_ac_point_reads_back(tmp_path):
    point = network.as_printed(network.ac_states()["mid"]["i"])
    read = fit.read_ac(write_ac(tmp_path / "ac.dat", point), 100e6)
    assert read["network_i"] == pytest.approx(point["network_i"] / 2, rel=1e-9)
    assert read["arm_q"] == pytest.approx(point["arm_q"], rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("arm_q arm_q", "arm_x arm_x"), "no column arm_q"),
    (lambda text: text.rsplit(" ", 1)[0] + " nan\n", "non-numeric"),
    (lambda text: text.splitlines()[0] + "\n", "one point"),
    (lambda text: text.replace("1.0000000000e+08", "2.0000000000e+08", 1), "not 1e"),
])
def test_garbled_ac_point_fails(tmp_path, damage, message):
    point = network.as_printed(network.ac_states()["mid"]["i"])
    path = write_ac(tmp_path / "ac.dat", point)
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        fit.read_ac(path, 100e6)


def test_tone_phasors_from_a_transient(tmp_path):
    time = simulator_grid(20e-9)
    columns = {"time": time, "rf": tone(time, 0.01, 23.9e9)}
    for index, name in enumerate(fit.TONE_COLUMNS[1:]):
        columns[name] = tone(time, 0.1 * (index + 1), 100e6, 0.3 * index)
    tones = fit.tone_phasors(write_wrdata(tmp_path / "image.dat", columns), 23.9e9, 100e6)
    assert abs(tones["rf"]) == pytest.approx(0.01, rel=1e-3)
    # currents come back as differential currents, half of p minus n
    assert tones["network_i"] == pytest.approx(0.5 * 0.1 * 8 * np.exp(1j * 0.3 * 7), rel=1e-3)
    assert abs(tones["core_q"]) == pytest.approx(0.1 * 9, rel=1e-3)


def test_truncated_transient_fails(tmp_path):
    time = simulator_grid(20e-9)
    columns = {"time": time, **{name: tone(time, 0.1, 100e6) for name in fit.TONE_COLUMNS}}
    path = write_wrdata(tmp_path / "image.dat", columns)
    path.write_text("\n".join(path.read_text().splitlines()[:-200]))
    with pytest.raises(MeasurementError):
        fit.tone_phasors(path, 23.9e9, 100e6, t_stop=20e-9)


@pytest.mark.parametrize("phase_code", [0, 16, 31])
def test_balanced_sources_null_the_image_at_mid_scale(phase_code):
    sources = fit.balanced_sources(printed_states())
    values = network.elements_at(phase_code, fit.MID)
    image = network.solve(values, sources["core_i_image"], sources["core_q_image"])
    wanted = network.solve(values, sources["core_i_wanted"], sources["core_q_wanted"])
    if phase_code == fit.MID:
        assert abs(image["summing"]) < 1e-12 * abs(wanted["summing"])
        assert network.imbalance(image) == pytest.approx((0.0, 0.0), abs=1e-9)
    else:
        # off mid-scale the phase units turn the Q arm, and the image no longer cancels
        assert abs(network.imbalance(image)[1]) > 1.0


def test_balanced_sources_need_the_q_injection():
    states = printed_states()
    states["mid"]["q"] = dict(states["mid"]["q"], summing=0j)
    with pytest.raises(MeasurementError, match="no voltage"):
        fit.balanced_sources(states)
