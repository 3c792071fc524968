"""The rssi_compare benches: threshold, hold, one decision a cycle and noise."""

import math
from pathlib import Path

from . import command
from .command import BenchError, ROOT

DECKS = ("threshold", "hold", "cycle", "noise")
BOLTZMANN = 1.380649e-23

# Cx and Cy, 11 um square of cap_cmim at 1.5 fF/um2, taken 10% low as at its low corner
INPUT_CAPACITANCE = 0.9 * 1.5e-15 * 11 ** 2

# a reading every 110 ns, so nine readings hold the value for about 1 us
READING_US = 0.11

NEEDED = {
    "threshold": ("offset_1v0_mv", "offset_1v5_mv", "pedestal_1v0_mv", "pedestal_1v5_mv",
                  "hysteresis_1v0_mv", "hysteresis_1v5_mv", "coupling_1v0", "coupling_1v5"),
    "hold": ("pedestal_0v5_mv", "pedestal_1v8_mv", "droop_0v5_mv_per_us", "droop_1v8_mv_per_us",
             "step_error_0v5_mv", "step_error_1v8_mv", "disabled_current_ua", "enabled_power_uw"),
    "cycle": ("wrong_decisions", "decision_delay_ns"),
    "noise": ("preamplifier_noise_mv", "noise_coupling", "preamplifier_gain"),
}


def deck(name, env):
    """Title, the sign-off's header and netlist, then the deck's body."""
    lines = (ROOT / "benches" / "compare" / f"{name}.sp").read_text().splitlines(keepends=True)
    return (f"{lines[0]}.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            + "".join(lines[1:]))


def read_figures(name, text):
    """The deck's printed figures; a missing or unparsed one fails."""
    values = command.figures_of(text)
    missing = [figure for figure in NEEDED[name] if figure not in values]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")
    bad = [figure for figure in NEEDED[name] if not math.isfinite(values[figure])]
    if bad:
        raise BenchError(f"{name} printed no number for {', '.join(bad)}")
    return {figure: values[figure] for figure in NEEDED[name]}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick the worst from")
    return max(values, key=abs)


def input_ktc_mv(coupling, temperature_c):
    """kT/C of both input capacitors referred to rssi; the coupling is rssi to x - y."""
    if not 0 < coupling <= 1:
        raise BenchError(f"coupling from rssi to x - y out of range: {coupling}")
    kelvin = temperature_c + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin / (INPUT_CAPACITANCE * coupling)) * 1e3


def combine(read, temperature_c):
    """The comparator's figures from the four decks' printed values."""
    threshold, hold, cycle, noise = (read[name] for name in DECKS)
    ktc = input_ktc_mv(noise["noise_coupling"], temperature_c)
    return {
        "offset_mv": worst((threshold["offset_1v0_mv"], threshold["offset_1v5_mv"])),
        "pedestal_mv": worst((threshold["pedestal_1v0_mv"], threshold["pedestal_1v5_mv"],
                              hold["pedestal_0v5_mv"], hold["pedestal_1v8_mv"])),
        "droop_mv_per_us": worst((hold["droop_0v5_mv_per_us"], hold["droop_1v8_mv_per_us"])),
        "step_error_mv": worst((hold["step_error_0v5_mv"], hold["step_error_1v8_mv"])),
        "compare_noise_mv": math.hypot(noise["preamplifier_noise_mv"], ktc),
        "preamplifier_noise_mv": noise["preamplifier_noise_mv"],
        "ktc_noise_mv": ktc,
        "hysteresis_mv": worst((threshold["hysteresis_1v0_mv"], threshold["hysteresis_1v5_mv"])),
        "coupling": min(threshold["coupling_1v0"], threshold["coupling_1v5"]),
        "wrong_decisions": cycle["wrong_decisions"],
        "decision_delay_ns": cycle["decision_delay_ns"],
        "disabled_current_ua": hold["disabled_current_ua"],
        "enabled_power_uw": hold["enabled_power_uw"],
    }


def run(base, env):
    """Run the four decks, two at a time, and return the comparator's figures."""
    base = Path(base)
    jobs = [(base / name, deck(name, env)) for name in DECKS]
    logs = command.run_parallel(jobs[:2]) + command.run_parallel(jobs[2:])
    read = {name: read_figures(name, log) for name, log in zip(DECKS, logs)}
    try:
        temperature_c = float(env.get("SIGNOFF_TEMP", ""))
    except ValueError:
        raise BenchError("SIGNOFF_TEMP is not set to a temperature") from None
    return combine(read, temperature_c)


def budget_db(figures, slope_mv_per_db, ripple_mv, readings=9):
    """The comparator's error over a held value's life in dB of image power.

    Offset, pedestal, droop over the readings and ripple add as magnitudes, with three times
    the rms noise.
    """
    if not slope_mv_per_db > 0:
        raise BenchError(f"rssi slope must be positive: {slope_mv_per_db} mV/dB")
    error_mv = (abs(figures["offset_mv"]) + abs(figures["pedestal_mv"])
                + abs(figures["droop_mv_per_us"]) * readings * READING_US
                + abs(ripple_mv) + 3 * abs(figures["compare_noise_mv"]))
    return error_mv / slope_mv_per_db


def parameter_lines(figures):
    """The comparator's lines of the detector stage's parameter file."""
    return [f"{name} {figures[name]:.4g}"
            for name in ("offset_mv", "compare_noise_mv", "pedestal_mv", "droop_mv_per_us")]
