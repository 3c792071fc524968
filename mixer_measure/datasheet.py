"""The mixer's datasheet and its plots, from the figures of the last sign-off run."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LO_HZ = 24.0e9
RF_HZ = 24.1e9
MID = 16
CODES = 32

SWEEP_SOURCES = ("model/mixer_model.sv", "model/model_sweep.sv")
SWEEP_POINTS = 47

TRIM_FIGURES = ("irr_db", "irr_untrimmed_db", "phase_code", "gain_code", "predicted_irr_db",
                "gain_db", "trimmed_gain_error_db", "trimmed_amplitude_error_db",
                "trimmed_phase_error_deg")
MODEL_FIGURES = ("gain_error_db", "amplitude_error_db", "phase_error_deg",
                 "transistor_gain_db", "model_gain_db", "transistor_imbalance_db",
                 "model_imbalance_db", "transistor_imbalance_deg", "model_imbalance_deg")
DETECTOR_FIGURES = ("irr_detector_db", "detector_phase_code", "detector_gain_code",
                    "detector_readings", "detector_predicted_irr_db", "detector_codes_differ",
                    "min_slope_mv_per_db", "ripple_db", "settle_up_ns", "enable_ns", "floor_mv",
                    "offset_mv", "compare_budget_db")
TANK_COLUMNS = ("tank_i_p", "tank_i_n")
TANK_PERIODS = 3

EXTRACTED = "* gilbert_core, extracted by Magic"
SCHEMATIC = "* gilbert_core"
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(met|missed|measured|not measured)(?: on the schematic)?( \(stretch\))?")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

PLOTS = {"band": "mixer_band.png", "lattice": "trim_lattice_tt.png", "tank": "quad_tank_tt.png",
         "detector": "image_detector.png"}
LAYOUT_PICTURE = ROOT / "doc" / "gilbert_core_layout.png"


class DatasheetError(RuntimeError):
    pass


# Configuration

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    reason: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def label(self):
        return self.about or self.name

    def worst(self, numbers):
        return max(numbers) if self.minimum is None and self.maximum is not None else min(numbers)


@dataclass(frozen=True)
class Point:
    corner: str
    sample: int = 0

    def __str__(self):
        return self.corner + (f" sample {self.sample}" if self.sample else "")

    @property
    def folder(self):
        return str(self).replace(" ", "_")


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def read_config(path):
    """Corners and rows of a sign-off configuration, those of its included files first."""
    entries = read_toml(path)
    includes = entries.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(ROOT / include)
        corners += more_corners
        rows += more_rows
    try:
        corners += [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                           entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
                    for entry in entries.get("corner", [])]
        rows += [Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""),
                     entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                     list(entry.get("corners", [])), int(entry.get("samples", 0)),
                     entry.get("reason", ""))
                 for entry in entries.get("spec", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: incomplete corner or row ({error})") from None
    return corners, rows


def typical(corners):
    found = [corner.name for corner in corners if corner.process == "tt"]
    if not found:
        raise DatasheetError("the configuration has no corner of process tt")
    return found[0]


def points_of(row, corners):
    """The points at which signoff runs a row: its corners, or its samples at the typical corner."""
    names = row.corners or ([typical(corners)] if row.samples else [corner.name for corner in corners])
    if row.samples:
        return [Point(name, sample) for name in names for sample in range(1, row.samples + 1)]
    return [Point(name) for name in names]


# Run outputs

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def parse_point(where, corners, path, line):
    names = "|".join(re.escape(corner.name) for corner in corners)
    match = re.fullmatch(rf"({names})(?: sample (\d+))?", where)
    if not match:
        raise DatasheetError(f"{path} line {line}: unknown point {where!r}")
    return Point(match[1], int(match[2] or 0))


def read_values(path, rows, corners):
    """{row name: {point: value}} from a run's spec/values.csv."""
    known = {row.name: row for row in rows}
    lines = read_text(path).splitlines()
    table = csv.reader(lines)
    if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} line 1: not the header row,where,value,unit,netlist")
    values = {}
    for line, fields in enumerate(table, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {line}: {len(fields)} fields, 5 expected")
        name, where, text, unit, _ = fields
        if name not in known:
            raise DatasheetError(f"{path} line {line}: unknown row {name!r}, "
                                 "which the configuration does not hold")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line}: {name} value {text!r} "
                                 "is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {line}: {name} value {text!r} is not finite")
        if unit != known[name].unit:
            raise DatasheetError(f"{path} line {line}: {name} in {unit!r}, "
                                 f"the configuration gives {known[name].unit!r}")
        point = parse_point(where, corners, path, line)
        if point in values.setdefault(name, {}):
            raise DatasheetError(f"{path} line {line}: a second value of {name} at {point}")
        values[name][point] = value
    return values


@dataclass
class Status:
    limit: str
    word: str
    stretch: bool

    @property
    def text(self):
        return self.word + " (stretch)" * self.stretch


def read_table(path, rows):
    """{row name: Status} from a run's spec/table.md, held against the configuration's rows."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise DatasheetError(f"{path} line 1: not the specification table's header")
    found = {}
    for line, text in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", text.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path} line {line}: {len(cells)} columns, 8 expected")
        match = STATUS.fullmatch(cells[7])
        if not match:
            raise DatasheetError(f"{path} line {line}: unknown status {cells[7]!r}")
        if cells[0] in found:
            raise DatasheetError(f"{path} line {line}: a second row {cells[0]!r}")
        found[cells[0]] = Status(cells[1], match[1], bool(match[2]))

    statuses = {}
    for row in rows:
        status = found.pop(row.label, None)
        if status is None:
            raise DatasheetError(f"{path}: no line for row {row.name}; the run is older than "
                                 "its configuration, so run the sign-off again")
        limits = sorted(float(number) for number in NUMBER.findall(status.limit))
        wanted = sorted(bound for bound in (row.minimum, row.maximum) if bound is not None)
        if limits != wanted or status.stretch != row.stretch:
            raise DatasheetError(f"{path}: row {row.name} was run with {status.limit!r}"
                                 f"{' as a stretch row' * status.stretch}, which differs from "
                                 "its configuration, so run the sign-off again")
        statuses[row.name] = status
    if found:
        raise DatasheetError(f"{path}: rows the configuration does not hold: {', '.join(found)}")
    return statuses


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in ("version", "name", "verdict", "checks") if key not in report]
    if missing or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no {', '.join(missing) or 'checks'} in the report")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check:
            raise DatasheetError(f"{path}: check {name} has no status")
        for item in check.get("items", []):
            if "name" not in item or "status" not in item:
                raise DatasheetError(f"{path}: an item of check {name} has no name or status")
    return report


def read_pending(path):
    entries = {}
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        key, _, reason = text.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path} line {line}: {key} has no reason")
        entries[key] = reason.strip()
    return entries


def source_of(folder):
    """What a run simulated, from the cells it was given."""
    for name in ("cells.spice", "run.sp"):
        path = Path(folder) / name
        if path.is_file():
            lines = {line.strip() for line in read_text(path).splitlines()}
            if EXTRACTED in lines:
                return "extracted core"
            if SCHEMATIC in lines:
                return "schematic"
    raise DatasheetError(f"{folder}: neither cells.spice nor run.sp says whether the Gilbert core "
                         "was extracted")


def printed(folder, names):
    """The figures that a bench printed once each in its post or command log."""
    logs = [Path(folder) / name for name in ("post.log", "command.log")
            if (Path(folder) / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no post.log or command.log")
    lines = [line for log in logs for line in read_text(log).splitlines()]
    values = {}
    for name in names:
        found = [match[1] for line in lines
                 if (match := re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line))]
        if len(found) != 1:
            raise DatasheetError(f"{folder}: {name} printed {len(found)} times, once expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise DatasheetError(f"{folder}: {name} = {found[0]} is not a finite number")
    return values


def require(paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise DatasheetError("missing inputs:\n  " + "\n  ".join(missing))


# The run

@dataclass
class Run:
    folder: Path
    config: Path
    corners: list
    rows: list
    values: dict
    statuses: dict
    report: dict

    @property
    def command(self):
        return f"signoff run {shown(self.config)}"

    def run_folder(self, bench, point):
        return self.folder / "spec" / bench / point.folder

    def source(self, row, point):
        if row.bench == "search":
            return "model"
        if row.bench == "flow":
            return "routed search logic"
        label = source_of(self.run_folder(row.bench, point))
        if row.bench == "reach":
            return f"model of the IF network from AC runs ({label})"
        return f"model against {label}" if row.bench == "model" else label

    def item(self, name):
        items = self.report["checks"].get("spec", {}).get("items", [])
        return next((item for item in items if item["name"] == name), None)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load_run(folder, config):
    folder = Path(folder)
    corners, rows = read_config(config)
    require(folder / name for name in ("spec/values.csv", "spec/table.md", "report.json"))
    return Run(folder, Path(config), corners, rows,
               read_values(folder / "spec/values.csv", rows, corners),
               read_table(folder / "spec/table.md", rows), read_report(folder / "report.json"))


# Tables

def number(value):
    return f"{value:.2f}" if abs(value) >= 1 else f"{value:.3g}"


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100, break_on_hyphens=False) + "\n"


def table(header, lines):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(str(cell) for cell in line) + " |" for line in lines)]


def corner_cell(run, row, corner):
    points = [point for point in points_of(row, run.corners) if point.corner == corner.name]
    if not points:
        return ""
    measured = [value for point, value in run.values.get(row.name, {}).items()
                if point.corner == corner.name]
    if not measured:
        return "no value"
    if row.samples:
        return (f"worst {number(row.worst(measured))} of {len(measured)} samples "
                f"({number(min(measured))} to {number(max(measured))})")
    return number(measured[0])


def row_source(run, row):
    labels = dict.fromkeys(run.source(row, point) for point in run.values.get(row.name, {}))
    return ", ".join(labels)


def noise_note(run):
    if not any(row.bench == "noise" for row in run.rows):
        return []
    return [paragraph(
        "The noise figure is an estimate from .noise, because ngspice has no periodic noise",
        "analysis and its devices are silent in transient. The noise bench averages .noise runs",
        "with the LO frozen at evenly spaced phases of one cycle, and refers the noise at the IF",
        "pins to a 290 K source. The figure of the nf_dsb row is referred to both sidebands at",
        "the wanted gain, 3.01 dB under the double-sideband figure as defined, because the image",
        "gain is far below the wanted gain. Stretch rows are printed and gate nothing.")]


def rows_table(run, rows=None):
    header = ["Row", "Bench", "Figure", "Limit", *(corner.name for corner in run.corners), "Unit",
              "Source", "Status"]
    lines = [[f"`{row.name}`", row.bench, row.label, run.statuses[row.name].limit,
              *(corner_cell(run, row, corner) for corner in run.corners), row.unit,
              row_source(run, row), run.statuses[row.name].text]
             for row in (run.rows if rows is None else rows)]
    return table(header, lines)


def corners_table(corners):
    return table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors",
                  "HBT"],
                 [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res,
                   corner.cap, corner.hbt] for corner in corners])


# Trim and model benches

@dataclass
class TrimPoint:
    point: Point
    figures: dict
    params: Path
    source: str
    folder: Path


def bench_points(run, bench):
    rows = [row for row in run.rows if row.bench == bench]
    if not rows:
        raise DatasheetError(f"{run.config}: no row is measured by the {bench} bench")
    return list(dict.fromkeys(point for row in rows for point in points_of(row, run.corners)))


def trim_points(run):
    return [TrimPoint(point, printed(folder, TRIM_FIGURES + DETECTOR_FIGURES),
                      folder / "model.params", source_of(folder), folder)
            for point in bench_points(run, "trim")
            for folder in [run.run_folder("trim", point)]]


def model_points(run):
    return [(point, printed(folder, MODEL_FIGURES), source_of(folder))
            for point in bench_points(run, "model")
            for folder in [run.run_folder("model", point)]]


def inputs(run, core):
    """Every file read beyond the run's tables, so that all missing ones are named at once."""
    paths = [run.run_folder("conversion", Point(typical(run.corners))) / "conversion.dat",
             LAYOUT_PICTURE]
    paths += [folder / name
              for bench in ("trim", "model") for point in bench_points(run, bench)
              for folder in [run.run_folder(bench, point)]
              for name in ("model.params", "cells.spice")]
    paths += [Path(core) / name for name in ("spec/values.csv", "spec/table.md", "report.json")]
    return paths


def trim_table(points):
    return table(["Point", "Phase code", "Gain code", "Predicted by the model (dB)",
                  "Measured after trim (dB)", "Untrimmed (dB)", "Gain after trim (dB)",
                  "Model error at the codes: gain, amplitude, phase", "Source"],
                 [[str(trim.point), int(trim.figures["phase_code"]), int(trim.figures["gain_code"]),
                   f"{trim.figures['predicted_irr_db']:.2f}", f"{trim.figures['irr_db']:.2f}",
                   f"{trim.figures['irr_untrimmed_db']:.2f}", f"{trim.figures['gain_db']:.2f}",
                   f"{trim.figures['trimmed_gain_error_db']:.3f} dB, "
                   f"{trim.figures['trimmed_amplitude_error_db']:.3f} dB, "
                   f"{trim.figures['trimmed_phase_error_deg']:.3f} deg",
                   trim.source]
                  for trim in points])


def model_table(points):
    return table(["Corner", "Gain error (dB)", "Amplitude error (dB)", "Phase error (deg)",
                  "Imbalance, transistors", "Imbalance, model", "Source"],
                 [[str(point), f"{figures['gain_error_db']:.3f}",
                   f"{figures['amplitude_error_db']:.3f}", f"{figures['phase_error_deg']:.2f}",
                   f"{figures['transistor_imbalance_db']:+.2f} dB, "
                   f"{figures['transistor_imbalance_deg']:+.2f} deg",
                   f"{figures['model_imbalance_db']:+.2f} dB, "
                   f"{figures['model_imbalance_deg']:+.2f} deg",
                   f"model against {source}"]
                  for point, figures, source in points])


def detector_table(points):
    return table(["Point", "Codes, bench search", "Codes, detector mode", "Readings",
                  "Rejection at the detector mode's codes (dB)", "Bench search's (dB)",
                  "Comparison budget (dB)", "Source"],
                 [[str(trim.point), f"{int(trim.figures['phase_code'])}, {int(trim.figures['gain_code'])}",
                   f"{int(trim.figures['detector_phase_code'])}, "
                   f"{int(trim.figures['detector_gain_code'])}",
                   int(trim.figures["detector_readings"]), f"{trim.figures['irr_detector_db']:.2f}",
                   f"{trim.figures['irr_db']:.2f}", f"{trim.figures['compare_budget_db']:.3f}",
                   trim.source]
                  for trim in points])


def read_detector(folder):
    """The detector's sweep, step and enable runs of one trim run."""
    chain = Path(folder) / "detector" / "chain"
    try:
        return (read_wrdata(chain / "sweep" / "steps.dat", ("amplitude_mv", "rssi_v", "ripple_mv"),
                            scale="point"),
                read_wrdata(chain / "step" / "step.dat", ("v(rssi)",)),
                read_wrdata(chain / "enable" / "enable.dat", ("v(rssi)",)))
    except MeasurementError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def plot_detector(trims, path):
    runs = {corner: read_detector(trim.folder) for corner, trim in trims.items()}
    plt = pyplot()
    figure, (sweep_axes, step_axes, enable_axes) = plt.subplots(1, 3, figsize=(10.6, 3.6))
    for corner, trim in trims.items():
        steps, step, enable = runs[corner]
        line, = sweep_axes.semilogx(steps["amplitude_mv"], steps["rssi_v"], "o-", markersize=3,
                                    label=corner)
        sweep_axes.axvline(trim.figures["floor_mv"], color=line.get_color(), linestyle=":")
        step_axes.plot(step.time * 1e9, step["v(rssi)"], color=line.get_color(), label=corner)
        enable_axes.plot(enable.time * 1e9, enable["v(rssi)"], color=line.get_color(),
                         label=corner)
    sweep_axes.set_xlabel("image at the IF pins (mV peak differential)")
    step_axes.set_xlabel("time (ns), 20 dB steps up and down")
    enable_axes.set_xlabel("time (ns), det_enable rising")
    for axes in (sweep_axes, step_axes, enable_axes):
        axes.set_ylabel("rssi (V)")
        axes.grid(alpha=0.3)
    sweep_axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)


# Model sweeps in Icarus

def sweep(params, phase_code, gain_code, folder):
    """Gain and rejection across the IF band at one pair of codes, and the lattice at the fit's IF."""
    binary = Path(folder) / "model_sweep.vvp"
    if not binary.is_file():
        try:
            compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_sweep", "-o", str(binary),
                                       *(str(ROOT / source) for source in SWEEP_SOURCES)],
                                      capture_output=True, text=True)
        except FileNotFoundError:
            raise DatasheetError("iverilog not found") from None
        if compiled.returncode != 0:
            raise DatasheetError(f"iverilog model_sweep: {compiled.stderr.strip()[-400:]}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={Path(params).resolve()}",
                          f"+phase_code={phase_code}", f"+gain_code={gain_code}"],
                         capture_output=True, text=True, cwd=folder)
    output = ran.stdout + ran.stderr
    if ran.returncode != 0 or "FATAL" in output:
        raise DatasheetError(f"model_sweep on {params}: {output.strip()[-400:]}")

    band, lattice = {}, {}
    for line in ran.stdout.splitlines():
        words = line.split()
        try:
            if words[:1] == ["band"] and len(words) == 4:
                band[float(words[1])] = (float(words[2]), float(words[3]))
            elif words[:1] == ["lattice"] and len(words) == 4:
                lattice[int(words[1]), int(words[2])] = float(words[3])
        except ValueError:
            raise DatasheetError(f"model_sweep on {params}: unreadable line {line!r}") from None
    values = [value for pair in band.values() for value in pair] + list(lattice.values())
    complete = len(band) == SWEEP_POINTS and len(lattice) == CODES * CODES
    if not complete or not all(map(math.isfinite, values)):
        raise DatasheetError(f"model_sweep on {params}: {len(band)} band points and {len(lattice)} "
                             f"lattice points, {SWEEP_POINTS} and {CODES * CODES} finite ones expected")
    return band, lattice


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)


def plot_band(sweeps, trims, path):
    plt = pyplot()
    figure, (gain_axes, rejection_axes) = plt.subplots(1, 2, figsize=(8.6, 3.6))
    for corner, (band, _) in sweeps.items():
        frequencies = sorted(band)
        rf_ghz = [(LO_HZ + frequency) / 1e9 for frequency in frequencies]
        gain_line, = gain_axes.plot(rf_ghz, [band[f][0] for f in frequencies],
                                    label=f"{corner}, model")
        rejection_axes.plot(rf_ghz, [band[f][1] for f in frequencies], color=gain_line.get_color(),
                            label=f"{corner}, model")
        figures = trims[corner].figures
        gain_axes.plot(RF_HZ / 1e9, figures["gain_db"], "o", color=gain_line.get_color(),
                       label=f"{corner}, transistors")
        rejection_axes.plot(RF_HZ / 1e9, figures["irr_db"], "o", color=gain_line.get_color(),
                            label=f"{corner}, transistors")
    gain_axes.set_ylabel("conversion gain (dB)")
    rejection_axes.set_ylabel("image rejection (dB)")
    for axes in (gain_axes, rejection_axes):
        axes.set_xlabel("RF frequency (GHz), LO at 24.0 GHz")
        axes.grid(alpha=0.3)
    rejection_axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)


def plot_lattice(lattice, trim, path):
    import numpy as np
    plt = pyplot()
    grid = np.array([[lattice[phase, gain] for gain in range(CODES)] for phase in range(CODES)])
    figure, axes = plt.subplots(figsize=(6.4, 5.0))
    image = axes.imshow(grid, origin="lower", cmap="viridis", aspect="equal")
    figure.colorbar(image, ax=axes, label="image rejection (dB)")
    axes.plot(MID, MID, "s", markerfacecolor="none", markeredgecolor="white", markersize=9,
              label="mid-scale")
    axes.plot(trim.figures["gain_code"], trim.figures["phase_code"], "x", color="red",
              markersize=10, markeredgewidth=2, label="chosen by the search")
    axes.set_xlabel("gain code")
    axes.set_ylabel("phase code")
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    save(figure, path)


def plot_tank(waveform, path):
    import numpy as np
    plt = pyplot()
    time = waveform.time
    start = time[-1] - TANK_PERIODS / LO_HZ
    window = time >= start
    figure, axes = plt.subplots(figsize=(8.0, 3.4))
    for column, label in zip(TANK_COLUMNS, ("tank_p", "tank_n")):
        axes.plot((time[window] - start) * 1e12, np.asarray(waveform[column])[window] * 1e3,
                  label=label)
    axes.set_xlabel(f"time (ps) from {start * 1e9:.3f} ns")
    axes.set_ylabel("voltage (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)


def read_tank(folder):
    try:
        waveform = read_wrdata(folder / "conversion.dat")
    except MeasurementError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if not set(TANK_COLUMNS) <= set(waveform.names):
        raise DatasheetError(f"{folder}/conversion.dat has no {' or '.join(TANK_COLUMNS)} column; "
                             "the conversion bench must write v(xdut.xi.tank_p) and "
                             "v(xdut.xi.tank_n) under these names")
    if waveform.time[-1] - waveform.time[0] < TANK_PERIODS / LO_HZ:
        raise DatasheetError(f"{folder}/conversion.dat: shorter than {TANK_PERIODS} LO periods")
    return waveform


# Core

def core_checks(core):
    lines = []
    for name in ("drc", "lvs"):
        check = core.report["checks"].get(name)
        if check is None or not check.get("items"):
            raise DatasheetError(f"{core.folder}/report.json: no {name} items")
        lines += [[name.upper(), item["name"], item["status"], item.get("text", "")]
                  for item in check["items"]]
    return table(["Check", "Cell", "Status", "Result"], lines)


# The datasheet

INTRO = paragraph(
    "The mixer is a hard macro for the receiver of a 24 GHz ISM-band radio on IHP SG13G2.",
    "It converts RF at 24.1 GHz to a 100 MHz IF against a 24.0 GHz quadrature LO and rejects the",
    "image at 23.9 GHz. Each of the I and Q paths is a double-balanced Gilbert cell with current",
    "bleeding, in which an sg13_hv PMOS at each gm collector carries three quarters of the tail",
    "current, and a resonant inductor (Q of 20, outside the drawn core) tunes out the capacitance",
    "at that node. The two IF outputs meet in an RC-CR quadrature network of rppd and cap_cmim, a",
    "resistive summer and an emitter-follower buffer. A mirror bias network runs from a reference",
    "current that the system supplies.")

TRIM = paragraph(
    "Two static 5-bit codes trim the image rejection. The phase code switches cap_cmim units in the",
    "Q path's CR arm, so it moves the relative phase, and the gain code switches conductance into",
    "the Q path's summing resistor. The codes are chosen by the trim search, a SystemVerilog state",
    "machine that reads the IF image power and steps the codes by alternating coordinate descent.",
    "In sign-off it runs on the real-number model fitted at the same corner, and the chosen codes",
    "are then simulated on transistors.",
    "In production the search runs inside the chip in its detector mode. The tester applies an",
    "image tone alone at 23.9 GHz and -20 dBm, an on-chip image detector on the IF pins gives an",
    "rssi that rises with the image's amplitude, and a clocked comparator tells the search whether",
    "the present reading is lower than the best one held on a capacitor.")

PORTS = [
    ["vdd", "supply", "2.375 to 2.625 V"],
    ["gnd", "ground", "0 V"],
    ["rf_p, rf_n", "input", "RF at 24.1 GHz, differential, from 50 ohm a side, -35 dBm available "
     "(-20 dBm for the compression row)"],
    ["lo_i_p, lo_i_n", "input", "I LO at 24.0 GHz, differential, 0 dBm available from 50 ohm a side"],
    ["lo_q_p, lo_q_n", "input", "Q LO, 90 degrees behind the I LO, with the fixed 3 degree and "
     "0.5 dB quadrature error that the chip's LO generator would add"],
    ["iref", "input", "100 uA reference current into the pin, from a current source at vdd"],
    ["phase_code[4:0]", "input", "static CMOS level, 0 V or vdd (mid-scale 16)"],
    ["gain_code[4:0]", "input", "static CMOS level, 0 V or vdd (mid-scale 16)"],
    ["if_p, if_n", "output", "IF at 100 MHz, differential, each pin loaded by 1 pF"],
    ["det_enable", "input", "CMOS level; high enables the image detector, which draws under 1 uA "
     "when low"],
    ["det_clk", "input", "CMOS clock at 100 MHz, the trim search's own; the comparator decides "
     "on each rising edge"],
    ["det_hold", "input", "CMOS level from the trim search; high tracks the present rssi onto the "
     "hold capacitor, low holds it"],
    ["det_lower", "output", "CMOS level to the trim search, high when the present rssi is below "
     "the held one; valid from about 1.2 ns after det_clk rises to the next rising edge"],
]

SOURCES = paragraph(
    "The source column tells what was simulated. An extracted core is both Gilbert cores as their",
    "extracted layout (Magic) with every other block as its schematic and estimated wire loads",
    "between blocks, schematic is every block as its schematic, and model is the real-number",
    "SystemVerilog model. Note that the sign-off table writes schematic in its netlist column for",
    "every row of this configuration, so the source here is read from the cells that each run was",
    "given.")


def caption(index, *sentences):
    return paragraph(f"*Figure {index}.*", *sentences)


def escaped(text):
    return str(text).replace("|", "\\|")


def open_rows(run, pending):
    """Rows that the run did not meet, with what it printed and why each is open."""
    lines = []
    notes = run.report["checks"].get("spec", {}).get("notes", [])
    for row in run.rows:
        status = run.statuses[row.name]
        if status.word in ("met", "measured"):
            continue
        item = run.item(row.name)
        if item is not None:
            said, reason = item.get("text", ""), item.get("pending", "")
        else:
            prefix = f"stretch row {row.name}, "
            said = next((note[len(prefix):].split(": ", 1)[-1] for note in notes
                         if note.startswith(prefix)), "")
            reason = pending.get(row.name, "")
        if not said:
            raise DatasheetError(f"{run.folder}/report.json: nothing printed for row {row.name}, "
                                 f"which is {status.text}")
        lines.append([row, status.text, said, reason or "not listed in signoff/pending"])
    return lines


def other_checks(report):
    """Checks other than the rows that did not pass, those with the same reason on one line."""
    grouped = {}
    for name, check in report["checks"].items():
        if check["status"] == "pass" or name == "spec":
            continue
        reasons = check.get("notes", []) + [f"{item['name']}: {item.get('text', '')}"
                                           for item in check.get("items", [])
                                           if item["status"] != "pass"]
        said = " ".join(dict.fromkeys(reason.rstrip(".") + "." for reason in reasons))
        grouped.setdefault((check["status"], said), []).append(name)
    return [[", ".join(names), status, escaped(said)] for (status, said), names in grouped.items()]


def run_notes(run):
    """The spec check's notes that neither a row's reason nor a stretch row's result covers."""
    covered = tuple(f"{row.name}: " for row in run.rows) + ("stretch row ",)
    return [note for note in run.report["checks"].get("spec", {}).get("notes", [])
            if not note.startswith(covered)]


@dataclass
class Inputs:
    run: Run
    core: Run
    pending: dict
    trims: list
    models: list
    tank: object
    tank_source: str
    sweeps: dict


def gather(signoff, core, config, core_config, pending_path):
    """Read every input, and name every problem found before giving up."""
    problems = []

    def attempt(step, *arguments):
        try:
            return step(*arguments)
        except DatasheetError as error:
            problems.append(str(error))
            return None

    run = load_run(signoff, config)
    tt = typical(run.corners)
    conversion = run.run_folder("conversion", Point(tt))
    pending = attempt(read_pending, pending_path)
    core_run = attempt(load_run, core, core_config)
    paths = attempt(inputs, run, core)
    if paths is not None:
        attempt(require, paths)
    tank = attempt(read_tank, conversion) if (conversion / "conversion.dat").is_file() else None
    tank_source = attempt(source_of, conversion)
    if problems:
        raise DatasheetError("\n".join(problems))

    trims = trim_points(run)
    models = model_points(run)
    by_point = {trim.point: trim for trim in trims}
    sweeps = {}
    with tempfile.TemporaryDirectory(prefix="datasheet_") as scratch:
        for corner in run.corners:
            trim = by_point.get(Point(corner.name))
            if trim is None:
                raise DatasheetError(f"the trim bench has no run at {corner.name}")
            sweeps[corner.name] = sweep(trim.params, int(trim.figures["phase_code"]),
                                        int(trim.figures["gain_code"]), scratch)
    return Inputs(run, core_run, pending, trims, models, tank, tank_source, sweeps)


def build(signoff, core, out, config, core_config, pending_path):
    found = gather(signoff, core, config, core_config, pending_path)
    tt = typical(found.run.corners)
    corners = {trim.point.corner: trim for trim in found.trims if not trim.point.sample}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plot_band(found.sweeps, corners, out / PLOTS["band"])
    plot_lattice(found.sweeps[tt][1], corners[tt], out / PLOTS["lattice"])
    plot_tank(found.tank, out / PLOTS["tank"])
    plot_detector(corners, out / PLOTS["detector"])
    (out / "datasheet.md").write_text(render(found, out))
    return out / "datasheet.md"


def render(found, out):
    run, core, report = found.run, found.core, found.run.report
    tt = typical(run.corners)
    trim_source = ", ".join(dict.fromkeys(trim.source for trim in found.trims))
    samples = [trim for trim in found.trims if trim.point.sample]
    chosen = next(trim for trim in found.trims if trim.point == Point(tt))
    phase_code, gain_code = int(chosen.figures["phase_code"]), int(chosen.figures["gain_code"])
    lattice = found.sweeps[tt][1]
    layout = os.path.relpath(LAYOUT_PICTURE, out.resolve())
    area = core.report.get("figures", {}).get("gilbert_core.area_um2")

    lines = [
        "# 24 GHz image-reject down-conversion mixer",
        "",
        "This datasheet is generated by `make datasheet` from the last sign-off run and must not",
        "be edited by hand.",
        "",
        INTRO,
        TRIM,
        "## Ports",
        "",
        *table(["Pin", "Direction", "Level and use"], PORTS),
        "",
        paragraph("The trim pins are phase_code4 to phase_code0 and gain_code4 to gain_code0 in",
                  "the SPICE netlist. In both arrays a bit at vdd takes its unit out."),
        "## Operating conditions",
        "",
        paragraph("The mixer is specified from 2.375 to 2.625 V and from -40 to 85 C. The RF and LO",
                  "sources have 50 ohm a side, each IF pin drives a modelled 1 pF next-stage load,",
                  "and iref is 100 uA. Gain means voltage gain from the RF pins to the IF pins.",
                  "Every bench runs at the corners below."),
        *corners_table(run.corners),
        "",
        "## Results",
        "",
        paragraph(f"Every figure in this section comes from `{run.command}` (signoff",
                  f"{report['version']}), which ended SIGNOFF {report['verdict']}. Codes are at",
                  "mid-scale except in the rows after trim."),
        SOURCES,
        *rows_table(run),
        "",
    ]
    fewer = [row for row in run.rows if row.corners and row.reason]
    if fewer:
        lines += ["These rows hold at fewer corners than the others:", "",
                  *(f"- `{row.name}` at {', '.join(row.corners)}, because {row.reason}"
                    for row in fewer), ""]
    notes = run_notes(run)
    if notes:
        lines += ["The run also notes:", "", *(f"- {note}" for note in notes), ""]
    lines += noise_note(run)

    lines += [
        "## Trim",
        "",
        paragraph(f"At each corner and mismatch sample the trim bench of `{run.command}` fits the",
                  f"model to the mixer on transistors ({trim_source}), runs the search on that",
                  "model and simulates the chosen codes on transistors. The predicted rejection",
                  "is the model's at the chosen codes, and the untrimmed rejection is the",
                  "transistors' at mid-scale. The model's errors at the chosen codes are its",
                  "real test, because those transistor runs take no part in its fit."),
        paragraph("The codes hold the rejection only near the temperature at which the search",
                  "ran. Codes found at 27 C and held at -40 C or 85 C fail 35 dB at tt, slow and",
                  "fast process, so the search must run again at the operating temperature."),
        *trim_table(found.trims),
        "",
    ]
    if samples:
        measured = [trim.figures["irr_db"] for trim in samples]
        untrimmed = [trim.figures["irr_untrimmed_db"] for trim in samples]
        lines.append(paragraph(
            f"Over the {len(samples)} fixed-seed mismatch samples the rejection after trim is",
            f"{min(measured):.2f} dB at worst and {max(measured):.2f} dB at best, against",
            f"{min(untrimmed):.2f} to {max(untrimmed):.2f} dB untrimmed."))
    lines += [
        "## Trim through the image detector",
        "",
        paragraph(f"The trim bench of `{run.command}` also fits the model's detector stage at",
                  "each corner and sample from the detector's and the comparator's block benches",
                  "(rssi against amplitude, ripple, step and enable responses, the floor as an",
                  "estimate from .noise, offset, pedestal, droop and noise), runs the search's",
                  "detector mode on the model and that stage, and simulates its codes on",
                  "transistors where they differ from the bench search's. The image tone is",
                  f"-20 dBm, where compression is under 0.1 dB."),
        *detector_table(found.trims),
        "",
        paragraph(f"The comparison budget adds the comparator's offset, pedestal, droop over nine",
                  "readings, the rssi's ripple and three times the comparator's rms noise, over",
                  "the detector's smallest slope from 1 to 20 mV. The floor and the reading noise",
                  "are estimates from .noise, because devices are silent in transient."),
        f"![Image detector at each corner]({PLOTS['detector']})",
        "",
        caption(5, "The image detector in the trim bench of",
                f"`{run.command}` at each corner (schematic, on the real IF buffer and bias).",
                "Left, the settled rssi against the image's amplitude at the IF pins, with the",
                "floor estimate dotted. Middle, a 20 dB step of the image up and down. Right, the",
                "rssi after det_enable rises with an image at the pins."),
        paragraph(f"The model bench of `{run.command}` compares the fitted model with the",
                  "transistors at mid-scale codes. The errors are magnitudes of model minus",
                  "transistors, and the imbalance is the Q path against the I path at the image",
                  "tone. These rows are a closure check only: the cores' sources are fitted on",
                  "the same mid-scale runs, so the rows cannot see a change of circuit that moves",
                  "model and transistors alike."),
        *model_table(found.models),
        "",
        "## Plots",
        "",
        f"![Conversion gain and image rejection across the band]({PLOTS['band']})",
        "",
        caption(1, "Conversion gain and image rejection against RF frequency with the LO at",
                "24.0 GHz (IF 20 to 250 MHz). Lines are the model with the parameters that the trim",
                f"bench of `{run.command}` fitted at each corner, at the codes its search chose.",
                "The model holds the cores' wanted and image sources at their 100 MHz values, so",
                "the sweep keeps the cores' conversion flat and shows the IF network alone. Points",
                f"are the trim bench's transistor figures at 24.1 GHz ({trim_source}). A sweep this",
                "long is too slow for sign-off on transistors, so it comes from the model."),
        f"![Image rejection over the code lattice at {tt}]({PLOTS['lattice']})",
        "",
        caption(2, f"Image rejection of the model fitted at {tt} by the trim bench of",
                f"`{run.command}`, over all {CODES * CODES} code pairs at 100 MHz (model). The",
                f"search chose phase code {phase_code} and gain code {gain_code} (cross), where",
                f"the model gives {lattice[phase_code, gain_code]:.2f} dB. The best pair on the",
                f"lattice gives {max(lattice.values()):.2f} dB, and mid-scale (square) gives",
                f"{lattice[MID, MID]:.2f} dB."),
        f"![Tank nodes of the I core at {tt}]({PLOTS['tank']})",
        "",
        caption(3, "Common-emitter node of the I core's switching quad (v(xdut.xi.tank_p) and",
                f"tank_n) over the last {TANK_PERIODS} LO periods of the conversion bench of",
                f"`{run.command}` at {tt} ({found.tank_source}). The quad's switching makes the",
                "ripple at twice the LO frequency."),
        f"![Layout of the Gilbert core]({layout})",
        "",
        caption(4, "The drawn Gilbert core, one cell with its bleeders, as KLayout shows its GDS",
                f"(`make pictures`). This is the layout that `{core.command}` checks and",
                "extracts, and both the I and the Q core of the mixer are this cell."),
        "## Drawn core",
        "",
        paragraph(f"`{core.command}` (signoff {core.report['version']}) ended SIGNOFF",
                  f"{core.report['verdict']} on the drawn core"
                  + (f", which is {area:.0f} um2." if area is not None else ".")),
        *core_checks(core),
        "",
        *rows_table(core, [row for row in core.rows if row.name in core.values]),
        "",
    ]
    core_notes = list(dict.fromkeys(note for check in core.report["checks"].values()
                                    for note in check.get("notes", [])))
    if core_notes:
        lines += ["The core's run notes these limits of its checks:", "",
                  *(f"- {note}" for note in core_notes), ""]

    open_lines = open_rows(run, found.pending)
    lines += [
        "## Open items",
        "",
        paragraph(f"The rows below were not met in `{run.command}`. A binding row that is open",
                  "stands in signoff/pending, and no release is cut while one does."),
        *table(["Row", "Status", "What the run printed", "Why it is open"],
               [[f"`{row.name}`", status, escaped(said), escaped(reason)]
                for row, status, said, reason in open_lines]),
        "",
    ]
    if report.get("not_run"):
        lines.append(paragraph("The run left out", ", ".join(map(str, report["not_run"])) + "."))
    lines += [
        "These checks of the run had nothing to judge or did not pass.",
        "",
        *table(["Check", "Status", "Reason"], other_checks(report)),
        "",
    ]
    shown_rows = {row.name for row, *_ in open_lines}
    parts = {key: reason for key, reason in found.pending.items()
             if not key.startswith(f"{report['name']}:spec:") and key not in shown_rows}
    if parts:
        lines += ["signoff/pending also lists these open parts and figures.", "",
                  *table(["Item", "Reason"],
                         [[key, escaped(reason)] for key, reason in parts.items()]), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mixer_measure.datasheet",
                                     description="Write doc/datasheet.md and its plots from the "
                                                 "last sign-off run.")
    parser.add_argument("--signoff", default="build/signoff/mixer")
    parser.add_argument("--core", default="build/signoff/gilbert_core")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--config", default="signoff/mixer.toml")
    parser.add_argument("--core-config", default="signoff/gilbert_core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(argv)
    try:
        path = build(options.signoff, options.core, options.out, options.config,
                     options.core_config, options.pending)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
