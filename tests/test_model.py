import cmath
import math

import pytest

from mixer_measure import command, fit

import network

RF = 0.01


def output(values, source_i, source_q):
    return network.BUFFER_GAIN * network.solve(values, source_i, source_q)["summing"]


def cancelling_q(values, source_i):
    """The Q source that nulls the output for this I source at these element values."""
    return -output(values, source_i, 0) / output(values, 0, 1.0)


def sources(error=1.0):
    """Quadrature sources whose image cancels at mid-scale when error is 1; the error scales
    and turns the Q source of both tones alike, which keeps the wanted tone at 1 + error."""
    mid = network.elements_at(fit.MID, fit.MID)
    i = 1e-4 - 0.5e-4j
    q = cancelling_q(mid, i)
    return {"core_i_wanted": i, "core_q_wanted": -q * error, "core_i_image": i,
            "core_q_image": q * error}


def write_params(path, source):
    values = {"rf_amplitude": RF, "if_frequency": 100e6}
    values.update({name: value / RF for name, value in source.items()})
    values.update(network.ELEMENTS)
    values["buffer_gain"] = network.BUFFER_GAIN
    values.update(network.bit_steps())
    fit.write_params(path, values, "made-up network for the model's tests")
    return path


def run(tmp_path, source, phase_code=fit.MID, gain_code=fit.MID):
    params = write_params(tmp_path / "model.params", source)
    return command.model_point(tmp_path / "run", params, phase_code, gain_code)


@pytest.mark.parametrize("phase_code, gain_code", [(16, 16), (3, 27), (29, 5)])
def test_model_matches_node_by_node_solution(tmp_path, phase_code, gain_code):
    source = sources(error=1.02 * complex(math.cos(0.03), math.sin(0.03)))
    model = run(tmp_path, source, phase_code, gain_code)

    values = network.elements_at(phase_code, gain_code)
    wanted = output(values, source["core_i_wanted"], source["core_q_wanted"]) / RF
    image = output(values, source["core_i_image"], source["core_q_image"]) / RF
    point = network.solve(values, source["core_i_image"], source["core_q_image"])
    amplitude_db, phase_deg = network.imbalance(point)

    assert model["gain_db"] == pytest.approx(20 * math.log10(abs(wanted)), abs=1e-4)
    assert model["rejection_db"] == pytest.approx(20 * math.log10(abs(wanted / image)), abs=1e-4)
    assert model["image_db"] == pytest.approx(20 * math.log10(abs(image) * RF), abs=1e-4)
    turn = (model["image_deg"] - math.degrees(cmath.phase(image)) + 180) % 360 - 180
    assert turn == pytest.approx(0, abs=1e-3)
    assert model["imbalance_db"] == pytest.approx(amplitude_db, abs=1e-5)
    assert model["imbalance_deg"] == pytest.approx(phase_deg, abs=1e-4)


def test_cancelled_image_gives_deep_rejection_at_mid_scale_only(tmp_path):
    model = run(tmp_path, sources())
    assert model["rejection_db"] > 100
    assert model["best_phase_code"] == 16 and model["best_gain_code"] == 16
    assert abs(model["imbalance_db"]) < 1e-6 and abs(model["imbalance_deg"]) < 1e-5
    assert run(tmp_path, sources(), 17, 16)["rejection_db"] < 60


def test_swapped_q_sign_inverts_the_rejection(tmp_path):
    source = sources(error=1.05)
    swapped = {name: -value if "_q_" in name else value for name, value in source.items()}
    straight = run(tmp_path, source)["rejection_db"]
    assert straight > 20
    assert run(tmp_path, swapped)["rejection_db"] == pytest.approx(-straight, abs=1e-6)


def test_phase_error_of_known_size(tmp_path):
    # a 2 degree turn of the Q image source leaves a 2 degree imbalance and its rejection
    turned = sources(error=complex(math.cos(math.radians(2)), math.sin(math.radians(2))))
    model = run(tmp_path, turned)
    expected = 10 * math.log10((1 + math.cos(math.radians(2))) / (1 - math.cos(math.radians(2))))
    assert model["rejection_db"] == pytest.approx(expected, abs=1e-4)
    # the summing node no longer sits still, so the short-circuit currents read a little high
    assert 2.0 < model["imbalance_deg"] < 2.3


def test_missing_parameter_fails(tmp_path):
    params = write_params(tmp_path / "model.params", sources())
    params.write_text("".join(line for line in params.read_text().splitlines(keepends=True)
                              if not line.startswith("cr_series ")))
    with pytest.raises(command.BenchError, match="missing"):
        command.model_point(tmp_path / "run", params, 16, 16)


def test_garbled_parameter_fails(tmp_path):
    params = write_params(tmp_path / "model.params", sources())
    params.write_text(params.read_text().replace("rc_series ", "rc_series x"))
    with pytest.raises(command.BenchError):
        command.model_point(tmp_path / "run", params, 16, 16)


def test_phase_turns_of_the_network_alone(tmp_path):
    # the reach bench's chain: AC states, fitted network, balanced sources, the model
    states = {state: {side: fit.differential(network.as_printed(point))
                      for side, point in sides.items()}
              for state, sides in network.ac_states().items()}
    params = tmp_path / "network.params"
    fit.write_params(params, command.network_values(states), "made-up network")
    mid, *ends = command.phase_turns(tmp_path / "run", params)
    assert mid["imbalance_db"] == pytest.approx(0.0, abs=1e-6)
    assert mid["imbalance_deg"] == pytest.approx(0.0, abs=1e-5)

    sources = fit.balanced_sources(states)
    for code, end in zip((0, 31), ends):
        point = network.solve(network.elements_at(code, fit.MID), sources["core_i_image"],
                              sources["core_q_image"])
        assert end == pytest.approx(network.imbalance(point)[1], abs=1e-4)
    # the two ends turn the Q arm in opposite directions
    assert ends[0] * ends[1] < 0
