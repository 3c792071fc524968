"""Per-device .noise results from ngspice's ASCII raw files, summed by block."""

import math
import re
from pathlib import Path

import numpy as np

from .waveform import NUMBER, MeasurementError

SPECTRUM = "onoise_spectrum"
PREFIX = "onoise_"

# Share by which the device totals may miss the spectrum that ngspice prints beside them
SUM_TOLERANCE = 1e-6

# blocks of the mixer by instance name, and the bench's own elements
BLOCKS = {
    "xrf": "termination",
    "xbias": "bias",
    "xloi": "lo_input",
    "xloq": "lo_input",
    "xnet": "if_network",
    "xsum": "summer",
    "xbuf": "buffer",
}
CELLS = ("xi", "xq")
SOURCE = "source"
SOURCE_RESISTORS = ("rrf_p", "rrf_n")

# groups ahead of the switch and the switch itself; the rest make noise only at the IF
FRONT_GROUPS = ("source", "termination", "gm", "bleeders", "quad", "tank", "lo_input", "bias",
                "bench", "core_other")
GROUPS = FRONT_GROUPS + ("loads", "if_network", "summer", "buffer", "detector_input")

# the image detector's input network, which every whole-mixer bench carries on the IF pins
DETECTOR_INPUT = "xdetector_input"

# the Gilbert core's ports, which every role below is traced from
RF_PORTS = {"rf_p", "rf_n"}
LO_PORTS = {"lo_p", "lo_n"}
IF_PORTS = {"if_p", "if_n"}
TANK_PORTS = {"tank_p", "tank_n"}

# ties that sign-off puts on a floating net of the extracted core
FLOAT_TIE_OHM = 1e12


class Raw:
    def __init__(self, path, plot, names, data):
        self.path = Path(path)
        self.plot = plot
        self.names = names
        self.data = data

    def __getitem__(self, name):
        if name not in self.data:
            raise MeasurementError(f"{self.path.name}: no vector '{name}'")
        return self.data[name]


def header_value(path, lines, key):
    found = [line[len(key):].strip() for line in lines if line.startswith(key)]
    if len(found) != 1:
        raise MeasurementError(f"{path.name}: {len(found)} '{key}' lines, 1 needed")
    return found[0]


def read_raw(path):
    """One plot of an ASCII raw file written by ngspice's write command."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    if "Values:" not in lines or "Variables:" not in lines:
        raise MeasurementError(f"{path.name}: not an ASCII raw file")
    flags = header_value(path, lines, "Flags:")
    if flags.split()[0] != "real":
        raise MeasurementError(f"{path.name}: flags '{flags}', only real data is read")
    try:
        count = int(header_value(path, lines, "No. Variables:"))
        points = int(header_value(path, lines, "No. Points:"))
    except ValueError:
        raise MeasurementError(f"{path.name}: unreadable variable or point count") from None
    if count < 1 or points < 1:
        raise MeasurementError(f"{path.name}: {count} variables, {points} points")

    # names may hold spaces, so the fields are split on tabs
    start = lines.index("Variables:") + 1
    names = []
    for offset, line in enumerate(lines[start:start + count]):
        fields = line.strip("\n").split("\t")
        if len(fields) < 4 or fields[1] != str(offset):
            raise MeasurementError(f"{path.name}: variable line {offset} reads {line!r}")
        names.append(fields[2])
    if len(names) != count or lines[start + count] != "Values:":
        raise MeasurementError(f"{path.name}: variable list does not match its count {count}")

    # each point starts with its index, then one value a line
    values = [line.split() for line in lines[start + count + 1:] if line.strip()]
    if len(values) != count * points:
        raise MeasurementError(
            f"{path.name}: {len(values)} values for {count} variables at {points} points")
    number = re.compile(NUMBER)
    data = np.empty((points, count))
    for index, fields in enumerate(values):
        point, column = divmod(index, count)
        expected = 2 if column == 0 else 1
        if len(fields) != expected or (column == 0 and fields[0] != str(point)):
            raise MeasurementError(f"{path.name}: value {index} of point {point} reads {fields}")
        if not number.fullmatch(fields[-1]):
            raise MeasurementError(f"{path.name}: non-numeric value {fields[-1]!r}")
        data[point, column] = float(fields[-1])
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: value out of range")

    plot = header_value(path, lines, "Plotname:")
    return Raw(path, plot, names, {name: data[:, index] for index, name in enumerate(names)})


def device_noise(raw, frequency):
    """Each device's total output noise (V^2/Hz) at the one frequency of a .noise summary."""
    frequency_found = raw["frequency"]
    if len(frequency_found) != 1 or not math.isclose(frequency_found[0], frequency, rel_tol=1e-9):
        raise MeasurementError(
            f"{raw.path.name}: noise at {list(frequency_found)} Hz, one point at {frequency:.6g} "
            "needed")
    spectrum = raw[SPECTRUM][0]

    # a device's own lines extend its total's name by an underscore and a suffix
    names = {name for name in raw.names if name.startswith(PREFIX) and name != SPECTRUM}
    totals = {}
    for name in names:
        ends = [index for index, char in enumerate(name) if char == "_" and index > len(PREFIX)]
        if not any(name[:index] in names for index in ends):
            totals[name[len(PREFIX):]] = float(raw[name][0])
    if not totals:
        raise MeasurementError(f"{raw.path.name}: no device noise (was the summary requested?)")
    if any(value < 0 for value in totals.values()):
        raise MeasurementError(f"{raw.path.name}: negative device noise")
    if not math.isclose(sum(totals.values()), spectrum, rel_tol=SUM_TOLERANCE):
        raise MeasurementError(
            f"{raw.path.name}: device noise adds up to {sum(totals.values()):.6g}, "
            f"the spectrum is {spectrum:.6g}")
    return totals


def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined, in lower case."""
    lines = []
    inside = False
    for line in text.lower().splitlines():
        line = line.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            if inside or lines:
                raise MeasurementError(f"subcircuit {name} defined twice")
            inside = True
            continue
        if inside and fields[0].startswith(".ends"):
            return lines
        if inside and not line.startswith("*"):
            lines.append(line)
    raise MeasurementError(f"no complete subcircuit {name} in the netlist")


def element(line):
    """Name, nodes and model of an instance line."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[0], fields[1:-1], fields[-1]


def core_roles(text, name="gilbert_core"):
    """Group of each element of the Gilbert core, traced from its ports."""
    lines = subckt_lines(text, name)
    instances = [element(line) for line in lines if line[0] == "x"]

    # the gm pair's emitters and the bleeders' own nets
    emitters = set()
    bleeder_nets = set()
    for _, nodes, model in instances:
        if model.startswith("npn") and len(nodes) >= 3 and nodes[1] in RF_PORTS:
            emitters.add(nodes[2])
        if model.endswith("pmos") and len(nodes) == 4 and nodes[1] == "vb_bleed":
            bleeder_nets |= {nodes[0], nodes[2]} - {"vdd"}

    roles = {}
    for instance, nodes, model in instances:
        roles[instance] = instance_role(instance, nodes, model, emitters, bleeder_nets)

    # plain resistors: only sign-off's ties on floating nets are expected
    for line in lines:
        if line[0] != "r":
            continue
        fields = line.split()
        try:
            ohm = float(fields[3])
        except (IndexError, ValueError):
            ohm = 0.0
        if ohm < FLOAT_TIE_OHM:
            raise MeasurementError(f"{name}: resistor of unknown role: {line}")
        roles[fields[0]] = "core_other"
    return roles


def instance_role(instance, nodes, model, emitters, bleeder_nets):
    where = f"{instance} ({' '.join(nodes)} {model})"
    if model.startswith("npn"):
        if len(nodes) >= 3 and nodes[1] in RF_PORTS:
            return "gm"
        if len(nodes) >= 3 and nodes[1] in LO_PORTS:
            return "quad"
    elif model.endswith("pmos"):
        if len(nodes) == 4 and nodes[1] == "vb_bleed":
            return "bleeders"
    elif model in ("rppd", "rhigh", "rsil"):
        ends = set(nodes[:2])
        if len(ends) == 1:
            return "core_other"
        if ends & emitters:
            return "gm"
        if ends & bleeder_nets and ends & TANK_PORTS:
            return "bleeders"
        if "vdd" in ends and ends & IF_PORTS:
            return "loads"
    elif model.startswith("cap_"):
        return "loads" if set(nodes[:2]) & IF_PORTS else "core_other"
    raise MeasurementError(f"Gilbert core device of unknown role: {where}")


def device_group(device, roles):
    """Group of a device named as ngspice names its noise (type letter, then the path)."""
    parts = device.split(".")
    if len(parts) == 1:
        return SOURCE if device in SOURCE_RESISTORS else "bench"
    path = parts[1:]
    if path[0] == DETECTOR_INPUT:
        return "detector_input"
    if len(path) >= 2 and path[0] == "xdut":
        if path[1] in BLOCKS:
            return BLOCKS[path[1]]
        if path[1] in CELLS and len(path) >= 3:
            if path[2] == "xtank":
                return "tank"
            if path[2] == "xcore" and len(path) >= 4 and path[3] in roles:
                return roles[path[3]]
    raise MeasurementError(f"device {device} belongs to no group")


def group_noise(raw, frequency, roles):
    groups = dict.fromkeys(GROUPS, 0.0)
    for device, value in device_noise(raw, frequency).items():
        groups[device_group(device, roles)] += value
    return groups
