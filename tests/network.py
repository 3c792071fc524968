"""A made-up IF network solved node by node, as a known answer for the fit and the model."""

import cmath
import math

import numpy as np

from mixer_measure import fit

OMEGA = 2 * math.pi * 100e6


def capacitor(farad):
    return 1j * OMEGA * farad


# differential element values, roughly those of the real network
ELEMENTS = {
    "core_i_admittance": 3.5e-4 + capacitor(70e-15),
    "core_q_admittance": 3.4e-4 + capacitor(75e-15),
    "rc_input": capacitor(0.3e-15),
    "rc_series": 2.5e-4,
    "rc_output": 1.2e-5 + capacitor(510e-15),
    "rc_summing": 6.3e-5,
    "rc_summing_shunt": capacitor(1.1e-15),
    "cr_input": capacitor(3.7e-15),
    "cr_series": 1e-6 + capacitor(115e-15),
    "cr_output": 6.3e-5 + capacitor(44e-15),
    "cr_summing": 5.5e-5,
    "cr_summing_shunt": capacitor(21e-15),
    "summing_node": capacitor(7e-15),
}
BUFFER_GAIN = 0.99 - 0.04j

# each bit's step, bit k twice bit k-1 as the binary units are
PHASE_STEPS = {"input": capacitor(0.25e-15), "series": -2e-8 + capacitor(-2.8e-15),
               "output": 4e-7 + capacitor(-1.5e-15)}
GAIN_STEPS = {"output": capacitor(-2e-15), "summing": -1e-6 + capacitor(2.7e-15),
              "shunt": capacitor(1.3e-15)}


def bit_steps():
    steps = {}
    for k in range(fit.BITS):
        for name, step in PHASE_STEPS.items():
            steps[f"phase_bit{k}_{name}"] = step * 2 ** k
        for name, step in GAIN_STEPS.items():
            steps[f"gain_bit{k}_{name}"] = step * 2 ** k
    return steps


def elements_at(phase_code, gain_code, elements=ELEMENTS):
    """Element values at the codes: mid-scale plus each differing bit's step."""
    values = dict(elements)
    steps = bit_steps()
    for k in range(fit.BITS):
        phase_sign = ((phase_code >> k) & 1) - ((fit.MID >> k) & 1)
        gain_sign = ((gain_code >> k) & 1) - ((fit.MID >> k) & 1)
        for name in ("input", "series", "output"):
            values[f"cr_{name}"] += phase_sign * steps[f"phase_bit{k}_{name}"]
        values["cr_output"] += gain_sign * steps[f"gain_bit{k}_output"]
        values["cr_summing"] += gain_sign * steps[f"gain_bit{k}_summing"]
        values["cr_summing_shunt"] += gain_sign * steps[f"gain_bit{k}_shunt"]
    return values


def solve(values, source_i, source_q):
    """Node voltages and probe currents (differential) for currents driven into the core nodes."""
    y = values
    # nodes: core i, arm end i, core q, arm end q, summing
    matrix = np.zeros((5, 5), dtype=complex)
    for arm, core, end in (("rc", 0, 1), ("cr", 2, 3)):
        side = "i" if arm == "rc" else "q"
        matrix[core, core] += y[f"core_{side}_admittance"] + y[f"{arm}_input"] + y[f"{arm}_series"]
        matrix[core, end] -= y[f"{arm}_series"]
        matrix[end, core] -= y[f"{arm}_series"]
        matrix[end, end] += y[f"{arm}_series"] + y[f"{arm}_output"] + y[f"{arm}_summing"]
        matrix[end, 4] -= y[f"{arm}_summing"]
        matrix[4, end] -= y[f"{arm}_summing"]
        matrix[4, 4] += y[f"{arm}_summing"] + y[f"{arm}_summing_shunt"]
    matrix[4, 4] += y["summing_node"]
    voltage = np.linalg.solve(matrix, np.array([source_i, 0, source_q, 0, 0]))

    point = {"summing": voltage[4], "if": BUFFER_GAIN * voltage[4]}
    for arm, side, core, end in (("rc", "i", 0, 1), ("cr", "q", 2, 3)):
        network = y[f"{arm}_input"] * voltage[core] + y[f"{arm}_series"] * (voltage[core] - voltage[end])
        current = y[f"{arm}_summing"] * (voltage[end] - voltage[4]) - y[f"{arm}_summing_shunt"] * voltage[4]
        point.update({f"core_{side}": voltage[core], f"arm_{side}": voltage[end],
                      f"network_{side}": network, f"current_{side}": current})
    return point


def as_printed(point):
    """The point as the benches print it: currents p minus n, twice the differential current."""
    return {name: 2 * value if name.startswith(("network", "current")) else value
            for name, value in point.items()}


def ac_states(elements=ELEMENTS):
    """Every AC state of the fit, each with an injection at the I core and one at the Q core."""
    states = {}
    for state, phase_code, gain_code in fit.STATES:
        values = elements_at(phase_code, gain_code, elements)
        states[state] = {"i": solve(values, fit.INJECTION, 0), "q": solve(values, 0, fit.INJECTION)}
    return states


def imbalance(point):
    """Q over I of the currents scaled to a short, as the trim bench takes them."""
    short = {side: point[f"current_{side}"] * point[f"arm_{side}"]
             / (point[f"arm_{side}"] - point["summing"]) for side in ("i", "q")}
    ratio = short["q"] / short["i"]
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(-ratio))
