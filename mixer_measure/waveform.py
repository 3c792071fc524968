"""Strict reader for ngspice wrdata files and tone phasors over whole IF periods."""

import io
import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"

# Cycles a tone may miss a whole count by and still count as whole
CYCLE_TOLERANCE = 1e-6

# Share of the window that the data may fall short of at either end, to absorb print rounding
COVER_TOLERANCE = 1e-6


class MeasurementError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, data, scale="time"):
        self.path = Path(path)
        self.scale = scale
        self.names = list(names)
        self._columns = {name: data[:, index] for index, name in enumerate(self.names)}

    @property
    def time(self):
        return self._columns[self.scale]

    def __getitem__(self, name):
        if name not in self._columns:
            raise MeasurementError(
                f"{self.path.name}: no column '{name}' (columns: {', '.join(self.names)})")
        return self._columns[name]


def read_wrdata(path, required=(), scale="time", min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasurementError(f"{path.name}: empty file")

    # header
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasurementError(
            f"{path.name} line 1: header must start with '{scale}', "
            f"found {lines[0].strip()[:60]!r}")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasurementError(f"{path.name} line 1: repeated column {', '.join(duplicates)}")
    for name in required:
        if name not in names:
            raise MeasurementError(
                f"{path.name}: no column '{name}' (columns: {', '.join(names)})")

    # rows
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasurementError(f"{path.name}: {len(rows)} data rows, at least {min_rows} needed")
    data = parse_rows(path, rows, len(names))

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path.name} line {row + 2}: time {data[row, 0]:.10g} does not increase "
            f"after {data[row - 1, 0]:.10g}")

    return Waveform(path, names, data, scale)


def parse_rows(path, rows, width):
    # numpy's parser is fast and strict but skips blank lines and takes nan and inf, so any
    # doubt sends us through the slow line-by-line check that names the offending line
    try:
        data = np.loadtxt(io.StringIO("\n".join(rows)), comments=None, ndmin=2, dtype=float)
    except ValueError:
        data = None
    if data is not None and data.shape == (len(rows), width) and np.all(np.isfinite(data)):
        return data

    row_pattern = re.compile(r"\s*" + r"\s+".join([NUMBER] * width) + r"\s*")
    number_pattern = re.compile(NUMBER)
    for index, line in enumerate(rows, start=2):
        if row_pattern.fullmatch(line):
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(
                f"{path.name} line {index}: {len(fields)} fields for {width} columns "
                f"({line.strip()[:60]!r})")
        bad = next(field for field in fields if not number_pattern.fullmatch(field))
        raise MeasurementError(f"{path.name} line {index}: non-numeric value {bad!r}")

    if data is None or data.shape != (len(rows), width):
        raise MeasurementError(f"{path.name}: unreadable data rows")
    row = int(np.argwhere(~np.isfinite(data))[0][0])
    raise MeasurementError(f"{path.name} line {row + 2}: value out of range")


def tone_window(time, f_if, periods=1, t_stop=None):
    """Window of whole IF periods ending at t_stop (default the last time point)."""
    if f_if <= 0:
        raise MeasurementError(f"IF frequency must be positive, got {f_if}")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"window must be a whole number of IF periods, got {periods}")
    if t_stop is None:
        t_stop = float(time[-1])
    t_start = t_stop - periods / f_if
    check_cover(time, t_start, t_stop)
    return t_start, t_stop


def check_cover(time, t_start, t_stop):
    if not t_stop > t_start:
        raise MeasurementError(f"empty window {t_start:.6g} s to {t_stop:.6g} s")
    slack = COVER_TOLERANCE * (t_stop - t_start)
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise MeasurementError(
            f"waveform covers {time[0]:.6g} s to {time[-1]:.6g} s, not the window "
            f"{t_start:.6g} s to {t_stop:.6g} s (truncated run?)")


def window_samples(time, values, t_start, t_stop):
    """Samples inside the window with both ends added by linear interpolation."""
    check_cover(time, t_start, t_stop)
    inside = (time > t_start) & (time < t_stop)
    ends = np.interp([t_start, t_stop], time, values)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    v = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return t, v


def trapezoid(values, t):
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(t))


def phasor(time, values, frequency, t_start, t_stop):
    """Peak complex amplitude of the tone at frequency, phase referred to t = 0."""
    length = t_stop - t_start
    cycles = frequency * length
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
        raise MeasurementError(
            f"{frequency:.6g} Hz makes {cycles:.6g} cycles in the {length:.6g} s window, "
            "not a whole number")
    t, v = window_samples(time, values, t_start, t_stop)
    rotated = v * np.exp(-2j * math.pi * frequency * t)
    return complex(2.0 / length * trapezoid(rotated, t))
