"""Element values of the phasor model from the whole mixer's AC runs and tone transients."""

import math
import re
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, NUMBER, phasor, read_wrdata, tone_window

# differential voltages, and currents into the network or the summing node (p minus n)
AC_COLUMNS = ("core_i", "network_i", "arm_i", "current_i",
              "core_q", "network_q", "arm_q", "current_q", "summing", "if")
TONE_COLUMNS = ("rf", "if", "arm_i", "arm_q", "summing", "current_i", "current_q",
                "core_i", "network_i", "core_q", "network_q")

MID = 16
BITS = 5

# one AC state a code bit: that bit flipped from mid-scale
STATES = (("mid", MID, MID),
          *((f"phase_bit{k}", MID ^ (1 << k), MID) for k in range(BITS)),
          *((f"gain_bit{k}", MID, MID ^ (1 << k)) for k in range(BITS)))

INJECTIONS = ("i", "q")

# differential current that each AC run injects at one core's output
INJECTION = 1e-3


def read_ac(path, frequency):
    """Complex values of one AC point from a wrdata file, whose columns come in re, im pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text().strip().splitlines()
    if len(lines) != 2:
        raise MeasurementError(f"{path.name}: {len(lines)} lines, expected a header and one point")
    names = lines[0].split()
    values = lines[1].split()
    if names[:1] != ["frequency"] or len(names) % 2 == 0 or len(values) != len(names):
        raise MeasurementError(f"{path.name}: not one AC point in re, im columns")
    for value in values:
        if not re.fullmatch(NUMBER, value):
            raise MeasurementError(f"{path.name}: non-numeric value {value!r}")
    numbers = [float(value) for value in values]
    if not math.isclose(numbers[0], frequency, rel_tol=1e-6):
        raise MeasurementError(f"{path.name}: point at {numbers[0]:.6g} Hz, not {frequency:.6g} Hz")

    point = {}
    for index in range(1, len(names), 2):
        if names[index] != names[index + 1]:
            raise MeasurementError(f"{path.name}: column {names[index]} has no imaginary part")
        point[names[index]] = complex(numbers[index], numbers[index + 1])
    missing = [name for name in AC_COLUMNS if name not in point]
    if missing:
        raise MeasurementError(f"{path.name}: no column {', '.join(missing)}")
    return differential(point)


def differential(point):
    # voltages are p minus n; a current p minus n is twice the differential current
    return {name: value / 2 if name.startswith(("network", "current")) else value
            for name, value in point.items()}


def tone_phasors(path, f_rf, f_if, t_stop=None):
    """IF phasors of every column of a tone transient, over the IF period that ends at t_stop."""
    waveform = read_wrdata(path, TONE_COLUMNS)
    window = tone_window(waveform.time, f_if, t_stop=t_stop)
    tone = {name: phasor(waveform.time, waveform[name], f_if, *window)
            for name in TONE_COLUMNS if name != "rf"}
    tone["rf"] = phasor(waveform.time, waveform["rf"], f_rf, *window)
    return differential(tone)


def balanced_sources(ac):
    """Core sources, per volt of RF, that cancel the image exactly at mid-scale.

    The I core's image source is one AC injection, and the Q core's is the multiple of it that
    leaves no voltage on the summing node. The wanted sources turn the Q source over, so that
    they add. The phase code's turns about these sources are the network's alone.
    """
    mid = ac["mid"]
    if mid["q"]["summing"] == 0:
        raise MeasurementError("the Q injection puts no voltage on the summing node")
    ratio = -mid["i"]["summing"] / mid["q"]["summing"]
    return {"rf_amplitude": 1.0,
            "core_i_wanted": INJECTION, "core_i_image": INJECTION,
            "core_q_wanted": -ratio * INJECTION, "core_q_image": ratio * INJECTION}


def core_admittance(own, side):
    """Admittance of a core with its output wiring: what the injected current loses to it."""
    return (INJECTION - own[f"network_{side}"]) / own[f"core_{side}"]


def arm_elements(excitations, side):
    """Input shunt, series element and output shunt of one arm, then its summing resistor with
    the shunt at the resistor's summing end.

    Each excitation gives the arm's voltages and currents: the current into the network at the
    core node, the voltage at the arm's end, and the summing resistor's current at the summing
    node. Every unknown enters linearly, so two excitations fix all five by least squares.
    """
    rows, right = [], []
    for point in excitations:
        core, end, summing = point[f"core_{side}"], point[f"arm_{side}"], point["summing"]
        network, current = point[f"network_{side}"], point[f"current_{side}"]
        # into the network at the core node
        rows.append([core, core - end, 0, 0, 0])
        right.append(network)
        # at the arm's end
        rows.append([0, core - end, -end, summing - end, 0])
        right.append(0)
        # out of the summing resistor into the summing node
        rows.append([0, 0, 0, end - summing, -summing])
        right.append(current)
    rows, right = np.array(rows), np.array(right)
    weight = 1 / np.abs(rows).max(axis=1)
    solution, _, rank, _ = np.linalg.lstsq(rows * weight[:, None], right * weight, rcond=None)
    if rank < 5:
        raise MeasurementError(f"arm {side}: the excitations do not fix its elements")
    names = ("input", "series", "output", "summing", "summing_shunt")
    return dict(zip(names, (complex(value) for value in solution)))


def network(ac):
    """Element values at mid-scale and each bit's step, from ac[state][injection]."""
    values = {}
    mid = ac["mid"]
    values["core_i_admittance"] = core_admittance(mid["i"], "i")
    values["core_q_admittance"] = core_admittance(mid["q"], "q")

    elements = {}
    for state, _, _ in STATES:
        elements[state] = {
            "rc": arm_elements([ac[state]["i"], ac[state]["q"]], "i"),
            "cr": arm_elements([ac[state]["q"], ac[state]["i"]], "q"),
            "node": sum(ac[state]["i"][f"current_{side}"] for side in INJECTIONS)
                    / ac[state]["i"]["summing"],
        }
    for arm in ("rc", "cr"):
        for name, value in elements["mid"][arm].items():
            values[f"{arm}_{name}"] = value
    values["summing_node"] = elements["mid"]["node"]
    values["buffer_gain"] = mid["i"]["if"] / mid["i"]["summing"]

    # a step is the element with its bit set less the element with it cleared
    for state, phase_code, gain_code in STATES[1:]:
        kind, bit = state.split("_bit")
        code = phase_code if kind == "phase" else gain_code
        sign = 1 if code & (1 << int(bit)) else -1
        flipped, base = elements[state], elements["mid"]
        if kind == "phase":
            steps = {"input": flipped["cr"]["input"] - base["cr"]["input"],
                     "series": flipped["cr"]["series"] - base["cr"]["series"],
                     "output": flipped["cr"]["output"] - base["cr"]["output"]}
        else:
            steps = {"output": flipped["cr"]["output"] - base["cr"]["output"],
                     "summing": flipped["cr"]["summing"] - base["cr"]["summing"],
                     "shunt": flipped["cr"]["summing_shunt"] - base["cr"]["summing_shunt"]}
        for name, step in steps.items():
            values[f"{state}_{name}"] = sign * step
    return values


def sources(tones, admittances):
    """Each core's Norton current for each tone, per volt of RF at the pins."""
    values = {}
    for tone_name, tone in tones.items():
        rf = abs(tone["rf"])
        if rf == 0:
            raise MeasurementError(f"{tone_name} tone: no RF at the pins")
        for side in INJECTIONS:
            current = admittances[side] * tone[f"core_{side}"] + tone[f"network_{side}"]
            values[f"core_{side}_{tone_name}"] = current / rf
    return values


def fit(ac, wanted, image, f_if):
    values = {"rf_amplitude": abs(image["rf"]), "if_frequency": f_if}
    values.update(network(ac))
    values.update(sources({"wanted": wanted, "image": image},
                          {side: values[f"core_{side}_admittance"] for side in INJECTIONS}))
    return values


def write_params(path, values, comment):
    lines = [f"# {comment}", "# written by python3 -m mixer_measure.command; name, real and imaginary part"]
    for name, value in values.items():
        value = complex(value)
        lines.append(f"{name} {value.real:.12e} {value.imag:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")
