"""Synthetic waveforms on the simulator's kind of time grid, for the measurement tests."""

import math

import numpy as np


def simulator_grid(t_stop, seed=1, shortest=0.2e-12):
    # uneven steps up to 1 ps, as the simulator's own time points with a 1 ps limit
    steps = np.random.default_rng(seed).uniform(shortest, 1e-12, int(t_stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<18}" for name in names)
    row = "  ".join(["% .10e"] * len(names)) + " \n"
    path.write_text(header + "\n" + (row * len(data)) % tuple(data.ravel()))
    return path


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


def write_raw(path, plot, columns, kinds=None):
    # ngspice's ASCII raw layout: the first column is the scale, names may hold spaces
    names = list(columns)
    points = len(np.atleast_1d(columns[names[0]]))
    lines = ["Title: synthetic", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{(kinds or {}).get(name, 'notype')}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [float(np.atleast_1d(columns[name])[point]) for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path
