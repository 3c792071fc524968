"""The image detector's command bench: its block decks, their figures and the model's detector stage."""

import math
import re
from pathlib import Path

import numpy as np

from . import command
from .command import BenchError
from .waveform import NUMBER, MeasurementError, phasor, read_wrdata, trapezoid, window_samples

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/detector"
FIXTURE_INCLUDE = ".include benches/detector/fixture.spice"
F_IF = 100e6

# the range the detector is held to, peak differential at the IF pins (mV)
RANGE_MV = (1.0, 20.0)
# readings within this share of a range end count as on it
RANGE_SLACK = 0.05
# amplitude at which the reading's noise is quoted, the bottom of the range (mV)
NOISE_REFERENCE_MV = 1.0
TOLERANCE_DB = 0.1

# timing of the decks' stimuli (s)
SUPPLY_WINDOW = (1300e-9, 1550e-9)
STEP_UP, STEP_DOWN, STEP_END = 150e-9, 400e-9, 650e-9
STEP_DB = 20.0
ENABLE_OFF = (50e-9, 100e-9)
ENABLE_FINAL = (380e-9, 400e-9)
ENABLE_STEPPED = (480e-9, 500e-9)
ENABLE_STEP_DB = 1.0
DISABLED_CURRENT = (100e-9, 300e-9)
DISABLED_TONE = (200e-9, 300e-9)
SETTLED_WINDOW = 20e-9
# Settling is judged on rssi's mean over one IF period, centred on each instant, because the
# ripple is budgeted on its own and would otherwise hold a reading outside a 0.1 dB band.
MEAN_WINDOW = 1 / F_IF
MEAN_POINTS_PER_WINDOW = 200

# grid of the two time constants' fit (ns)
POLE_GRID_NS = np.arange(1.0, 80.0, 1.0)
FIT_POINTS = 1000

COMMON_MODE_DECK = """\
.include {root}/spice/mixer.spice
.include {root}/benches/mixer_fixture.spice
.options method=gear reltol=1e-4
.control
op
let core_cm = (v(xdut.if_i_p) + v(xdut.if_i_n))/2
print core_cm
.endc
.end
"""


# sweep

def sweep_figures(amplitude_mv, rssi_v, low=RANGE_MV[0], high=RANGE_MV[1]):
    """Smallest slope (mV/dB) and non-rising steps over low to high, rssi at both ends."""
    amplitude = np.asarray(amplitude_mv, float)
    rssi = np.asarray(rssi_v, float)
    if amplitude.size != rssi.size or amplitude.size < 3:
        raise MeasurementError(f"sweep: {amplitude.size} amplitudes and {rssi.size} readings")
    if not np.all(np.isfinite(amplitude)) or not np.all(np.isfinite(rssi)):
        raise MeasurementError("sweep: reading not a number")
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise MeasurementError("sweep: amplitudes must be positive and ascending")
    if amplitude[0] > low * (1 + RANGE_SLACK) or amplitude[-1] < high * (1 - RANGE_SLACK):
        raise MeasurementError(
            f"sweep: readings from {amplitude[0]:.3g} to {amplitude[-1]:.3g} mV do not cover "
            f"{low:g} to {high:g} mV")

    steps_db = 20 * np.log10(amplitude[1:] / amplitude[:-1])
    slopes = 1e3 * np.diff(rssi) / steps_db
    inside = (amplitude[:-1] >= low * (1 - RANGE_SLACK)) & (amplitude[1:] <= high * (1 + RANGE_SLACK))
    if not np.any(inside):
        raise MeasurementError(f"sweep: no step inside {low:g} to {high:g} mV")
    return {
        "min_slope_mv_per_db": float(np.min(slopes[inside])),
        "non_increasing_steps": int(np.sum(np.diff(rssi)[inside] <= 0)),
        "rssi_low_v": rssi_at(amplitude, rssi, low),
        "rssi_high_v": rssi_at(amplitude, rssi, high),
    }


def rssi_at(amplitude_mv, rssi_v, target_mv):
    """rssi interpolated on the amplitude's logarithm."""
    amplitude = np.asarray(amplitude_mv, float)
    if not amplitude[0] <= target_mv <= amplitude[-1]:
        raise MeasurementError(f"sweep: {target_mv:g} mV outside the readings")
    return float(np.interp(math.log(target_mv), np.log(amplitude), rssi_v))


def local_slope(amplitude_mv, rssi_v, target_mv, span_db=6.0):
    """Slope (mV/dB) across span_db centred on target_mv."""
    factor = 10 ** (span_db / 40)
    lower = rssi_at(amplitude_mv, rssi_v, target_mv / factor)
    upper = rssi_at(amplitude_mv, rssi_v, target_mv * factor)
    return 1e3 * (upper - lower) / span_db


def ripple_figures(amplitude_mv, rssi_v, ripple_mv):
    """The ripple at the reading nearest mid-range in dB, through the slope across its neighbours."""
    amplitude = np.asarray(amplitude_mv, float)
    middle = math.sqrt(RANGE_MV[0] * RANGE_MV[1])
    index = int(np.argmin(np.abs(np.log(amplitude / middle))))
    if index == 0 or index == amplitude.size - 1:
        raise MeasurementError("sweep: the mid-range reading has no neighbour")
    slope = 1e3 * (rssi_v[index + 1] - rssi_v[index - 1]) / (
        20 * math.log10(amplitude[index + 1] / amplitude[index - 1]))
    if not slope > 0:
        raise MeasurementError(f"sweep: slope {slope:.3g} mV/dB at mid-range")
    ripple = float(ripple_mv[index])
    return {"ripple_mv": ripple, "ripple_db": ripple / slope, "ripple_at_mv": float(amplitude[index])}


def mean_over(time, values, window):
    t, v = window_samples(time, values, *window)
    return float(trapezoid(v, t) / (window[1] - window[0]))


# step and enable

def moving_mean(time, values, start, stop, window=MEAN_WINDOW):
    """The mean of values over window centred on each instant of an even grid from start to stop.

    The grid ends half a window before stop, so no mean reaches past it.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.size != values.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("moving mean: times must ascend, one value each")
    last = stop - window / 2
    if start - window / 2 < time[0] or last <= start or stop > time[-1]:
        raise MeasurementError(
            f"moving mean: {1e9 * start:.1f} to {1e9 * stop:.1f} ns with a "
            f"{1e9 * window:.0f} ns window is not covered by the samples")
    step = window / MEAN_POINTS_PER_WINDOW
    grid = start + step * np.arange(int((last - start) / step) + 1)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    upper = np.interp(grid + window / 2, time, integral)
    lower = np.interp(grid - window / 2, time, integral)
    return grid, (upper - lower) / window


def mean_settle_time(time, values, start, stop, final, tolerance):
    """As settle_time, on the mean over one IF period."""
    grid, mean = moving_mean(time, values, start, stop)
    return settle_time(grid, mean, start, grid[-1], final, tolerance)


def settle_time(time, values, start, stop, final, tolerance):
    """Time after start of the last sample before stop that lies outside final +- tolerance."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples after the step")
    outside = np.abs(values[inside] - final) > tolerance
    if outside[-1]:
        raise MeasurementError(f"not settled within {1e9 * (stop - start):.0f} ns")
    if not np.any(outside):
        return 0.0
    times = time[inside]
    last = int(np.nonzero(outside)[0][-1])
    return float(times[last + 1] - start)


def fit_poles(time, values, start, stop):
    """The two time constants (s), slower first, of c + a exp(-t/tau1) + b exp(-t/tau2).

    A 1 ns grid finds the pair and a 0.1 ns grid around it refines it, each pair's amplitudes
    by least squares on the response resampled evenly.
    """
    inside = (time > start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasurementError(f"{np.count_nonzero(inside)} samples to fit, 20 needed")
    t = np.linspace(0.0, stop - start, FIT_POINTS)
    y = np.interp(t + start, time, values)

    def residual(slow, fast):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / (slow * 1e-9)),
                                 np.exp(-t / (fast * 1e-9))])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return float(np.sum((basis @ coefficients - y) ** 2))

    def search(slows, fasts):
        pairs = [(slow, fast) for slow in slows for fast in fasts if fast < slow]
        return min(pairs, key=lambda pair: residual(*pair))

    slow, fast = search(POLE_GRID_NS, POLE_GRID_NS)
    if slow >= POLE_GRID_NS[-1] or fast <= POLE_GRID_NS[0]:
        raise MeasurementError(f"time constants {slow:g} and {fast:g} ns at the fit's limit")
    slow, fast = search(slow + np.arange(-1.0, 1.05, 0.1), fast + np.arange(-1.0, 1.05, 0.1))
    return slow * 1e-9, fast * 1e-9


def step_figures(time, rssi):
    """The mean's settling to 0.1 dB after the 20 dB step up and down, and the fitted time
    constants."""
    low = mean_over(time, rssi, (STEP_UP - SETTLED_WINDOW, STEP_UP))
    high = mean_over(time, rssi, (STEP_DOWN - SETTLED_WINDOW, STEP_DOWN))
    end = mean_over(time, rssi, (STEP_END - SETTLED_WINDOW, STEP_END))
    slope = 1e3 * (high - low) / STEP_DB
    if not slope > 0:
        raise MeasurementError(f"step: rssi falls from {low:.4g} to {high:.4g} V on the step up")
    tolerance = TOLERANCE_DB * slope * 1e-3
    slow, fast = fit_poles(time, rssi, STEP_UP, STEP_DOWN)
    return {
        "settle_up_ns": 1e9 * mean_settle_time(time, rssi, STEP_UP, STEP_DOWN, high, tolerance),
        "settle_down_ns": 1e9 * mean_settle_time(time, rssi, STEP_DOWN, STEP_END, end, tolerance),
        "step_slope_mv_per_db": slope,
        "pole1_ns": float(1e9 * slow),
        "pole2_ns": float(1e9 * fast),
    }


def rising_edge(time, values, level):
    above = values >= level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if crossings.size == 0:
        raise MeasurementError("det_enable never rises")
    k = int(crossings[0])
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def enable_figures(time, rssi, enable, vdd):
    """From det_enable's rising edge to rssi's mean within 0.1 dB, and rssi before it."""
    edge = rising_edge(time, enable, vdd / 2)
    off = mean_over(time, rssi, ENABLE_OFF)
    final = mean_over(time, rssi, ENABLE_FINAL)
    stepped = mean_over(time, rssi, ENABLE_STEPPED)
    if not stepped > final:
        raise MeasurementError(f"enable: rssi {final:.4g} V does not rise with the 1 dB step")
    tolerance = TOLERANCE_DB / ENABLE_STEP_DB * (stepped - final)
    return {"enable_ns": 1e9 * mean_settle_time(time, rssi, edge, ENABLE_FINAL[1], final, tolerance),
            "rssi_off_v": off}


# disabled

def disabled_figures(waveform):
    time = waveform.time
    tones = {name: abs(phasor(time, waveform[name], F_IF, *DISABLED_TONE))
             for name in ("chain", "network", "bare")}
    if min(tones.values()) <= 0:
        raise MeasurementError("disabled: no tone at the pins")
    return {
        "disabled_ua": 1e6 * mean_over(time, waveform["supply"], DISABLED_CURRENT),
        "chain_vs_network_db": 20 * math.log10(tones["chain"] / tones["network"]),
        "network_vs_bare_db": 20 * math.log10(tones["network"] / tones["bare"]),
    }


# noise

def integrate(frequency, psd):
    return float(trapezoid(np.asarray(psd, float), np.asarray(frequency, float)))


def noise_figures(frequency, band, stage_psd, rssi_psd, mixer_v_per_rthz):
    """Floor as an equivalent amplitude at the pins (V) and the detector's own rssi noise (V rms).

    band is the power gain from the pins to the last stage's output and stage_psd every bench
    device's noise there (V^2/Hz). A tone of amplitude A gives the power A^2/2, so the floor is
    sqrt(2) times the rms of the noise referred to the pins at 100 MHz.
    """
    frequency = np.asarray(frequency, float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise: frequencies must be ascending, at least 10")
    if not frequency[0] < F_IF < frequency[-1]:
        raise MeasurementError("noise: the spectrum does not span 100 MHz")
    for name, values in (("band", band), ("stage", stage_psd), ("rssi", rssi_psd)):
        values = np.asarray(values, float)
        if values.size != frequency.size or np.any(~np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError(f"noise: {name} column garbled")
    gain_if = float(np.interp(F_IF, frequency, band))
    if not gain_if > 0:
        raise MeasurementError("noise: no gain at 100 MHz")
    mixer_psd = mixer_v_per_rthz ** 2
    band_hz = integrate(frequency, band) / gain_if
    own_psd_if = float(np.interp(F_IF, frequency, stage_psd)) / gain_if
    floor = math.sqrt(2 * (mixer_psd * band_hz + integrate(frequency, stage_psd) / gain_if))
    return {"floor_v": floor, "band_hz": band_hz, "input_psd": mixer_psd + own_psd_if,
            "own_rssi_noise_v": math.sqrt(integrate(frequency, rssi_psd))}


def reading_noise_v(own_v, input_psd, slope_mv_per_db, amplitude_v, pole1_s, pole2_s):
    """rms of one rssi reading: the detector's own noise and the input noise's amplitude part.

    The input noise's in-phase part moves the amplitude by sqrt(2 S B) rms, B being the noise
    bandwidth of the two poles, 1 / (4 (tau1 + tau2)), and the slope turns it into volts.
    """
    if amplitude_v <= 0 or pole1_s <= 0 or pole2_s <= 0:
        raise MeasurementError("reading noise: amplitude and poles must be positive")
    bandwidth = 1 / (4 * (pole1_s + pole2_s))
    amplitude_db = 20 / math.log(10) * math.sqrt(2 * input_psd * bandwidth) / amplitude_v
    return math.hypot(own_v, 1e-3 * slope_mv_per_db * amplitude_db)


# decks

def deck_body(name):
    path = DECKS / f"{name}.sp"
    lines = path.read_text().splitlines()
    if FIXTURE_INCLUDE not in lines[1:]:
        raise BenchError(f"{path}: no '{FIXTURE_INCLUDE}' line")
    return lines[0], "\n".join(lines[1:]).replace(FIXTURE_INCLUDE, ".include fixture.spice")


def fixture_text(core_cm):
    text = (DECKS / "fixture.spice").read_text()
    text, count = re.subn(r"\.param core_cm=\S+", f".param core_cm={core_cm:.6g}", text)
    if count != 1:
        raise BenchError("fixture: no single '.param core_cm=' line")
    return text


def deck(title, env, body):
    return f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{body}\n"


def mixer_noise_v():
    text = (DECKS / "noise.sp").read_text()
    found = re.findall(r"^\.param mixer_nv=(\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError("noise deck: no single '.param mixer_nv=' line")
    return float(found[0]) * 1e-9


def common_mode(base, env):
    """The I core's output common mode from an operating point of the whole mixer."""
    title = "detector: the cores' common mode for the summer's Thevenin source"
    output = command.run_ngspice(base / "common_mode",
                                 deck(title, env, COMMON_MODE_DECK.format(root=ROOT)))
    found = re.findall(rf"^core_cm = ({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError("common mode: no 'core_cm' line from the operating point")
    return float(found[0])


def run(base, env):
    """Every detector deck at the corner, two at a time; the figures as a dict."""
    base = Path(base)
    core_cm = common_mode(base, env)
    fixture = fixture_text(core_cm)
    jobs = []
    for name in ("sweep", "step", "enable", "disabled", "noise"):
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "fixture.spice").write_text(fixture)
        title, body = deck_body(name)
        jobs.append((folder, deck(title, env, body)))
    for pair in (jobs[0:2], jobs[2:4], jobs[4:]):
        command.run_parallel(pair)
    return read_figures(base, float(env["SIGNOFF_VDD"]), core_cm)


def read_figures(base, vdd, core_cm):
    base = Path(base)
    table = read_wrdata(base / "sweep/steps.dat", ("amplitude_mv", "rssi_v", "ripple_mv"),
                        scale="point")
    amplitude, rssi = table["amplitude_mv"], table["rssi_v"]
    values = {"core_cm_v": core_cm, "amplitude_mv": list(amplitude), "rssi_v": list(rssi)}
    values.update(sweep_figures(amplitude, rssi))
    values.update(ripple_figures(amplitude, rssi, table["ripple_mv"]))
    supply = read_wrdata(base / "sweep/supply.dat", ("i(vdet)",))
    values["power_mw"] = 1e3 * vdd * mean_over(supply.time, supply["i(vdet)"], SUPPLY_WINDOW)

    step = read_wrdata(base / "step/step.dat", ("v(rssi)",))
    values.update(step_figures(step.time, step["v(rssi)"]))
    enable = read_wrdata(base / "enable/enable.dat", ("v(rssi)", "v(det_enable)"))
    values.update(enable_figures(enable.time, enable["v(rssi)"], enable["v(det_enable)"], vdd))
    values.update(disabled_figures(read_wrdata(base / "disabled/disabled.dat",
                                               ("chain", "network", "bare", "supply"))))

    spectra = read_wrdata(base / "noise/spectra.dat", ("h2", "stage_psd", "rssi_psd"),
                          scale="frequency")
    noise = noise_figures(spectra.time, spectra["h2"], spectra["stage_psd"], spectra["rssi_psd"],
                          mixer_noise_v())
    slope = local_slope(amplitude, rssi, NOISE_REFERENCE_MV)
    values["floor_mv"] = 1e3 * noise["floor_v"]
    values["band_mhz"] = 1e-6 * noise["band_hz"]
    values["own_rssi_noise_mv"] = 1e3 * noise["own_rssi_noise_v"]
    values["rssi_noise_mv"] = 1e3 * reading_noise_v(
        noise["own_rssi_noise_v"], noise["input_psd"], slope, 1e-3 * NOISE_REFERENCE_MV,
        1e-9 * values["pole1_ns"], 1e-9 * values["pole2_ns"])
    values["output_kohm"] = output_resistance(base / "noise/run.log")
    return values


def output_resistance(log):
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise MeasurementError(f"{log}: {error}") from None
    found = re.findall(r"^output_kohm = (\S+)", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{log}: no single 'output_kohm' line")
    return float(found[0])


# the model's detector stage

def parameter_lines(values):
    """The detector stage's parameter lines from the bench's figures."""
    amplitude, rssi = values["amplitude_mv"], values["rssi_v"]
    if len(amplitude) < 10 or len(amplitude) != len(rssi):
        raise MeasurementError(f"{len(amplitude)} rssi points, at least 10 needed")
    if amplitude[0] > 0.3 * (1 + RANGE_SLACK) or amplitude[-1] < 40 * (1 - RANGE_SLACK):
        raise MeasurementError("rssi points do not span 0.3 to 40 mV")
    if any(b <= a for a, b in zip(amplitude, amplitude[1:])):
        raise MeasurementError("rssi points not ascending")
    lines = [f"rssi_point {a:.6g} {r:.6g}" for a, r in zip(amplitude, rssi)]
    for name in ("floor_mv", "rssi_noise_mv", "ripple_mv", "pole1_ns", "pole2_ns", "enable_ns",
                 "rssi_off_v"):
        value = values[name]
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
        lines.append(f"{name} {value:.6g}")
    return lines


FIGURES = ("min_slope_mv_per_db", "non_increasing_steps", "power_mw", "disabled_ua", "rssi_low_v",
           "rssi_high_v", "output_kohm", "ripple_mv", "ripple_db", "settle_up_ns",
           "settle_down_ns", "pole1_ns", "pole2_ns", "enable_ns", "rssi_off_v", "floor_mv",
           "band_mhz", "own_rssi_noise_mv", "rssi_noise_mv", "chain_vs_network_db",
           "network_vs_bare_db", "core_cm_v")
