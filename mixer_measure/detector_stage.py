"""The image detector's stage of the model, fitted from the chain's and the comparator's benches."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import command, comparator, detector
from .waveform import MeasurementError

# Test tone at the RF pins, dBm available. Compression there is under 0.1 dB at every corner, so
# codes found with it hold at -35 dBm.
TONE_DBM = -20

SCALARS = ("floor_mv", "rssi_noise_mv", "ripple_mv", "pole1_ns", "pole2_ns", "enable_ns",
           "rssi_off_v", "offset_mv", "compare_noise_mv", "pedestal_mv", "droop_mv_per_us")
LEAST_POINTS = 4


def measure(folder, env):
    """The chain's and the comparator's benches side by side; their figures."""
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(detector.run, folder / "chain", env)
        compare = pool.submit(comparator.run, folder / "compare", env)
        return chain.result(), compare.result()


def write_stage(path, chain, compare, comment):
    lines = [f"# {comment}", "# written by python3 -m mixer_measure.detector_stage",
             *detector.parameter_lines(chain), *comparator.parameter_lines(compare)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_stage(path):
    """A detector parameter file as a dict, with its rssi points as a list of pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    stage = {"rssi_points": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path.name} line {number}: not a number in {line!r}") from None
        if words[0] == "rssi_point" and len(values) == 2:
            stage["rssi_points"].append(tuple(values))
        elif words[0] in SCALARS and len(values) == 1:
            if words[0] in stage:
                raise MeasurementError(f"{path.name} line {number}: {words[0]} given twice")
            stage[words[0]] = values[0]
        else:
            raise MeasurementError(f"{path.name} line {number}: unknown line {line!r}")
    missing = [name for name in SCALARS if name not in stage]
    if missing:
        raise MeasurementError(f"{path.name}: no {', '.join(missing)}")
    points = stage["rssi_points"]
    if len(points) < LEAST_POINTS:
        raise MeasurementError(f"{path.name}: {len(points)} rssi points, fewer than {LEAST_POINTS}")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])) or points[0][0] <= 0:
        raise MeasurementError(f"{path.name}: rssi points not in ascending positive amplitude")
    return stage


def settled_rssi(stage, amplitude_mv):
    """rssi for an image of this peak amplitude at the IF pins, floor included, interpolated in
    log amplitude and held at the table's ends."""
    effective = math.hypot(amplitude_mv, stage["floor_mv"])
    amplitudes, rssi = zip(*stage["rssi_points"])
    return float(np.interp(math.log(effective), np.log(amplitudes), rssi))


def fit_stage(folder, env):
    """Run the benches at this corner and write the stage's parameter file.

    Returns the file's path and the benches' figures, the comparison budget among them.
    """
    chain, compare = measure(folder, env)
    path = folder / "detector.params"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    write_stage(path, chain, compare, f"detector stage fitted at {corner}, mismatch seed {seed}")
    read_stage(path)
    figures = {name: chain[name] for name in detector.FIGURES}
    figures.update(compare)
    figures["chain_disabled_ua"] = chain["disabled_ua"] + compare["disabled_current_ua"]
    figures["compare_budget_db"] = comparator.budget_db(compare, chain["min_slope_mv_per_db"],
                                                        chain["ripple_mv"])
    return path, figures


def detector_search(folder, model_params, stage_params):
    """The search's detector mode in Icarus on the fitted model and detector stage."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ran = subprocess.run(["sh", "tb/run.sh", "detector", str(model_params), str(stage_params)],
                         cwd=command.ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "search.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise command.BenchError(f"detector search: {(ran.stdout + ran.stderr).strip()[-400:]}")
    values = command.figures_of(ran.stdout)
    needed = ("phase_code", "gain_code", "readings", "predicted_rejection_db", "best_rejection_db")
    missing = [name for name in needed if name not in values]
    if missing:
        raise command.BenchError(f"detector search printed no {', '.join(missing)}")
    return values


def environment():
    env = command.environment()
    env["SIGNOFF_TEMP"] = os.environ.get("SIGNOFF_TEMP", "")
    return env


def main(argv=None):
    """Fit the stage at the corner that the environment names and copy its file to a case."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m mixer_measure.detector_stage CASE_FILE", file=sys.stderr)
        return 2
    try:
        env = environment()
        path, _ = fit_stage(Path(env["SIGNOFF_DIR"]), env)
    except (command.BenchError, MeasurementError) as error:
        print(f"detector stage: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    text = path.read_text()
    Path(argv[0]).write_text(f"# generated by make detector-cases at {corner}, schematic\n{text}")
    print(f"{argv[0]} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
