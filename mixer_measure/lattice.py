"""Reach of the two trim codes from the IF lattice bench's log."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

from . import figures
from .waveform import MeasurementError

CODES = 32
MID = 16
LINE = re.compile(r"^lattice (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def read_lattice(path):
    """Q/I ratio of the network for every code pair, relative to mid-scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    ratios = {}
    for match in LINE.finditer(path.read_text()):
        phase, gain = int(match.group(1)), int(match.group(2))
        try:
            values = [float(match.group(k)) for k in range(3, 7)]
        except ValueError:
            raise MeasurementError(f"{path.name}: unreadable line {match.group(0)!r}") from None
        from_i, from_q = complex(*values[:2]), complex(*values[2:])
        if from_i == 0:
            raise MeasurementError(f"{path.name}: no I response at codes {phase}, {gain}")
        ratios[(phase, gain)] = from_q / from_i
    missing = [(p, g) for p in range(CODES) for g in range(CODES) if (p, g) not in ratios]
    if missing:
        raise MeasurementError(f"{path.name}: {len(missing)} code pairs missing, first {missing[0]}")
    middle = ratios[(MID, MID)]
    return {code: ratio / middle for code, ratio in ratios.items()}


def imbalance_after(amplitude_db, phase_deg, step):
    """Imbalance left when the codes move the Q/I ratio by step."""
    ratio = 10 ** (amplitude_db / 20) * cmath.exp(1j * math.radians(phase_deg)) * step
    return figures.magnitude_db(ratio), math.degrees(cmath.phase(ratio))


def best_code(lattice, amplitude_db, phase_deg):
    """Code pair with the highest rejection for a mid-scale imbalance, and that rejection."""
    scored = {code: figures.rejection_from_imbalance_db(
        *imbalance_after(amplitude_db, phase_deg, step)) for code, step in lattice.items()}
    code = max(sorted(scored), key=lambda key: scored[key])
    return code, scored[code]


def worst_in_box(lattice, amplitude_db, phase_deg, amplitude_step=0.25, phase_step=0.5):
    """Lowest best-code rejection over a grid of imbalances within +-amplitude_db, +-phase_deg."""
    amplitudes = round(amplitude_db / amplitude_step)
    phases = round(phase_deg / phase_step)
    worst = math.inf
    for i in range(-amplitudes, amplitudes + 1):
        for j in range(-phases, phases + 1):
            worst = min(worst, best_code(lattice, i * amplitude_step, j * phase_step)[1])
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mixer_measure.lattice",
        description="Print the trim codes' reach and the best code for given imbalances.")
    parser.add_argument("log", type=Path, help="run.log of the IF lattice bench")
    parser.add_argument("--imbalance", action="append", default=[], metavar="DB,DEG",
                        help="a mid-scale imbalance to trim (amplitude in dB, phase in degrees)")
    options = parser.parse_args(argv)
    try:
        lattice = read_lattice(options.log)
        phase_steps = [math.degrees(cmath.phase(lattice[(code, MID)])) for code in range(CODES)]
        gain_steps = [figures.magnitude_db(lattice[(MID, code)]) for code in range(CODES)]
        print(f"phase_reach_deg = {min(phase_steps):.3f} to {max(phase_steps):.3f}")
        print(f"gain_reach_db = {min(gain_steps):.3f} to {max(gain_steps):.3f}")
        for box in ((1.5, 6.0), (1.5, 8.0)):
            print(f"worst_best_db_within_{box[0]}db_{box[1]:.0f}deg = {worst_in_box(lattice, *box):.2f}")
        for text in options.imbalance:
            amplitude, phase = (float(value) for value in text.split(","))
            code, rejection = best_code(lattice, amplitude, phase)
            print(f"imbalance {amplitude:+.3f} dB {phase:+.3f} deg gives "
                  f"{figures.rejection_from_imbalance_db(amplitude, phase):.2f} dB, best code "
                  f"{code[0]} {code[1]} gives {rejection:.2f} dB")
    except (MeasurementError, ValueError) as error:
        print(f"mixer_measure.lattice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
