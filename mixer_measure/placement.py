"""Matching and via figures of the drawn Gilbert core from its device table and extracted netlist."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Nets of the core's own drawing that carry DC, besides the emitter and bleeder nets,
# which have no label in the layout and are found through the devices
DC_NETS = ("gnd", "vdd", "tank_p", "tank_n", "if_p", "if_n")
PAIRS = ("rf", "lo", "tank", "if", "emit")
KINDS = ("npn", "resistor", "capacitor", "mos")


class PlacementError(Exception):
    pass


@dataclass
class Device:
    name: str
    cell: str
    kind: str
    x: float
    y: float
    nets: frozenset


@dataclass
class Via:
    layer: str
    x: float
    y: float
    cuts: int
    net: str


@dataclass
class Table:
    box: tuple
    devices: list
    vias: list

    @property
    def axis(self):
        return (self.box[0] + self.box[2]) / 2.0


def number(text, source, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlacementError(f"{source}:{line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlacementError(f"{source}:{line_number}: '{text}' is not finite")
    return value


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no device table")
    box, devices, vias = None, [], []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind == "cell" and len(fields) == 6:
            box = tuple(number(text, path, line_number) for text in fields[2:])
        elif kind == "device" and len(fields) == 7:
            nets = frozenset(fields[6].split(","))
            if "" in nets:
                raise PlacementError(f"{path}:{line_number}: empty net name")
            if fields[3] not in KINDS:
                raise PlacementError(f"{path}:{line_number}: unknown device kind '{fields[3]}'")
            devices.append(Device(fields[1], fields[2], fields[3], number(fields[4], path, line_number),
                                  number(fields[5], path, line_number), nets))
        elif kind == "via" and len(fields) == 6:
            cuts = number(fields[4], path, line_number)
            if cuts < 1 or cuts != int(cuts):
                raise PlacementError(f"{path}:{line_number}: {fields[4]} is no cut count")
            vias.append(Via(fields[1], number(fields[2], path, line_number),
                            number(fields[3], path, line_number), int(cuts), fields[5]))
        else:
            raise PlacementError(f"{path}:{line_number}: cannot read '{line.strip()}'")
    if box is None:
        raise PlacementError(f"{path}: no cell line")
    if box[2] <= box[0] or box[3] <= box[1]:
        raise PlacementError(f"{path}: cell box {box} is empty")
    if not devices:
        raise PlacementError(f"{path}: no devices")
    if not vias:
        raise PlacementError(f"{path}: no via arrays")
    return Table(box, devices, vias)


def touching(devices, net):
    return [device for device in devices if net in device.nets]


def only(found, what):
    if len(found) != 1:
        raise PlacementError(f"{what}: expected exactly one, found {len(found)}")
    return found[0]


def centroid(devices):
    return (sum(device.x for device in devices) / len(devices),
            sum(device.y for device in devices) / len(devices))


def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


def mirror_error(p_device, n_device, axis):
    """Distance of the p device from the n device's mirror image about x = axis."""
    return distance((p_device.x, p_device.y), (2.0 * axis - n_device.x, n_device.y))


def groups(table):
    """The core's matched groups, found from each device's kind and the nets that it touches."""
    npn = [device for device in table.devices if device.kind == "npn"]
    resistors = [device for device in table.devices if device.kind == "resistor"]
    mos = [device for device in table.devices if device.kind == "mos"]
    found = {}
    for side in ("p", "n"):
        gm = touching(npn, f"rf_{side}")
        if not gm:
            raise PlacementError(f"no gm unit touches rf_{side}")
        found[f"gm_{side}"] = gm

        # the emitter net is the one unlabelled net that every unit of the side shares
        shared = frozenset.intersection(*(unit.nets for unit in gm))
        emit = only([net for net in shared if net.startswith("$")], f"emitter net of gm_{side}")
        found[f"emit_{side}"] = emit
        found[f"degeneration_{side}"] = only(touching(resistors, emit), f"degeneration on emit_{side}")

    quad = [device for device in npn if device.nets & {"lo_p", "lo_n"}]
    for side in ("p", "n"):
        diagonal = touching(quad, f"if_{side}")
        if not diagonal:
            raise PlacementError(f"no quad device on if_{side}")
        found[f"diagonal_{side}"] = diagonal

    for side in ("p", "n"):
        isolation = only(touching(resistors, f"tank_{side}"), f"isolation resistor on tank_{side}")
        found[f"isolation_{side}"] = isolation
        bleed = only(sorted(isolation.nets - {f"tank_{side}"}), f"bleed net of isolation_{side}")
        found[f"bleed_{side}"] = bleed
        found[f"bleeder_{side}"] = only(touching(mos, bleed), f"bleeder on bleed_{side}")
        found[f"load_{side}"] = only([device for device in touching(resistors, f"if_{side}")
                                      if device.nets == {"vdd", f"if_{side}"}],
                                     f"load between vdd and if_{side}")
    return found


def fewest_cuts(table, found):
    nets = set(DC_NETS) | {found["emit_p"], found["emit_n"], found["bleed_p"], found["bleed_n"]}
    listed = [via for via in table.vias if via.net in nets]
    if not listed:
        raise PlacementError("no via array on any DC net")
    return min(listed, key=lambda via: via.cuts), len(listed)


def read_netlist(path):
    """Device lines (nodes and model) and wiring capacitances of Magic's extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no extracted netlist")
    devices, capacitance = [], {}
    inside = False
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside or head.startswith("+"):
            continue
        elif head.startswith("c") and len(fields) >= 4:
            value = number(fields[3], path, line_number)
            for node in fields[1:3]:
                capacitance[node] = capacitance.get(node, 0.0) + value
        elif head.startswith("x"):
            words = [word for word in fields[1:] if "=" not in word]
            if len(words) < 2:
                raise PlacementError(f"{path}:{line_number}: cannot read '{line.strip()}'")
            devices.append((words[-1].lower(), words[:-1]))
    if not devices:
        raise PlacementError(f"{path}: no devices in the extracted netlist")
    return devices, capacitance


def check_against_netlist(found, devices):
    """The groups found in the layout must be the devices that the extracted netlist holds."""
    def count(model, test):
        return sum(1 for kind, nodes in devices if kind == model and test(nodes))

    checks = []
    for side in ("p", "n"):
        checks += [
            (f"gm_{side}", count("npn13g2", lambda nodes: nodes[1] == f"rf_{side}")),
            (f"diagonal_{side}", count("npn13g2", lambda nodes: nodes[1] in ("lo_p", "lo_n")
                                       and nodes[0] == f"if_{side}")),
            (f"degeneration_{side}", count("rppd", lambda nodes: set(nodes[:2]) == {f"emit_{side}", "gnd"})),
            (f"isolation_{side}", count("rppd", lambda nodes: set(nodes[:2]) == {f"tank_{side}", f"bleed_{side}"})),
            (f"load_{side}", count("rppd", lambda nodes: set(nodes[:2]) == {"vdd", f"if_{side}"})),
        ]
    for name, extracted in checks:
        drawn = found[name]
        drawn = len(drawn) if isinstance(drawn, list) else 1
        if drawn != extracted:
            raise PlacementError(f"{name}: {drawn} in the layout's device table, "
                                 f"{extracted} in the extracted netlist")
    for side in ("p", "n"):
        if not count("sg13_hv_pmos", lambda nodes: f"bleed_{side}" in (nodes[0], nodes[2])):
            raise PlacementError(f"bleeder_{side}: no PMOS on bleed_{side} in the extracted netlist")


def figures(table, found):
    values = {
        "gm_centroid_um": distance(centroid(found["gm_p"]), centroid(found["gm_n"])),
        "quad_centroid_um": distance(centroid(found["diagonal_p"]), centroid(found["diagonal_n"])),
    }
    for pair in ("load", "degeneration", "isolation", "bleeder"):
        values[f"{pair}_mirror_um"] = mirror_error(found[f"{pair}_p"], found[f"{pair}_n"], table.axis)
    return values


def pair_capacitance(capacitance):
    values = {}
    for pair in PAIRS:
        p, n = capacitance.get(f"{pair}_p"), capacitance.get(f"{pair}_n")
        if p is None or n is None or p <= 0 or n <= 0:
            raise PlacementError(f"{pair}: no wiring capacitance on both nets of the pair")
        values[f"{pair}_p_ff"] = p * 1e15
        values[f"{pair}_n_ff"] = n * 1e15
        values[f"{pair}_imbalance_pct"] = 200.0 * abs(p - n) / (p + n)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="device table written by layout/positions.py")
    parser.add_argument("netlist", help="extracted netlist of the core")
    options = parser.parse_args(argv)
    try:
        table = read_table(options.table)
        found = groups(table)
        devices, capacitance = read_netlist(options.netlist)
        check_against_netlist(found, devices)
        values = figures(table, found)
        fewest, arrays = fewest_cuts(table, found)
        values["via_cuts_min"] = fewest.cuts
        values.update(pair_capacitance(capacitance))
    except PlacementError as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1

    print(f"# axis at x = {table.axis:.3f} um; {arrays} via arrays on DC nets, the smallest "
          f"{fewest.cuts} cuts of {fewest.layer} on {fewest.net} at ({fewest.x:.2f}, {fewest.y:.2f})")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
