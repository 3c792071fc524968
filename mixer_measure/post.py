"""Figures of the whole-mixer benches from their wrdata files."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import figures
from .waveform import MeasurementError, phasor, read_wrdata, tone_window

F_RF = 24.1e9
F_IMAGE = 23.9e9
F_IF = 100e6

DEVICE_NAME = re.compile(r"[A-Za-z0-9_]+")


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def gain_db(waveform, f_rf, options):
    window = tone_window(waveform.time, options.f_if, options.periods, options.t_stop)
    rf = phasor(waveform.time, waveform["rf"], f_rf, *window)
    output = phasor(waveform.time, waveform["if"], options.f_if, *window)
    return figures.conversion_gain_db(rf, output)


def conversion(folder, options):
    waveform = read_wrdata(folder / "conversion.dat", ("rf", "if", "vdd", "idd"))
    window = tone_window(waveform.time, options.f_if, options.periods, options.t_stop)

    vce = {}
    for name in waveform.names:
        if not name.startswith("vce_"):
            continue
        device = name[len("vce_"):]
        if not DEVICE_NAME.fullmatch(device):
            raise MeasurementError(
                f"conversion.dat: column '{name}' does not make a figure name")
        vce[device] = waveform[name]
    if not vce:
        raise MeasurementError("conversion.dat: no vce_<device> columns")

    gain = gain_db(waveform, options.f_rf, options)
    power = figures.average_power_mw(
        waveform.time, waveform["vdd"], waveform["idd"], *window)

    # a negative mean would pass any power limit, and can only come from a reversed idd
    if power <= 0:
        raise MeasurementError(
            f"conversion.dat: supply power {power:.6g} mW is not positive "
            "(idd must be the current drawn from the supply)")
    # Vce over the whole transient, start-up included
    whole = (float(waveform.time[0]), window[1])
    worst, worst_value = figures.worst_vce(waveform.time, vce, *whole)
    peaks = figures.peak_values(waveform.time, vce, *whole)

    print_figure("gain_db", gain)
    print_figure("power_mw", power)
    print_figure("vce_max_v", worst_value)
    print(f"* worst vce: {worst}")
    for device in sorted(peaks):
        print_figure(f"vce_{device}_v", peaks[device])


def tone_gain_db(path, f_rf, options):
    return gain_db(read_wrdata(path, ("rf", "if")), f_rf, options)


def compression(folder, options):
    gain_small = tone_gain_db(folder / "small.dat", options.f_rf, options)
    gain_large = tone_gain_db(folder / "large.dat", options.f_rf, options)

    print_figure("gain_small_db", gain_small)
    print_figure("gain_large_db", gain_large)
    print_figure("compression_db", figures.compression_db(gain_small, gain_large))


IMAGE_COLUMNS = ("rf", "if", "arm_i", "arm_q", "summing", "current_i", "current_q")


def imbalance(waveform, options):
    """I/Q imbalance of the image tone from each arm's short-circuit current."""
    window = tone_window(waveform.time, options.f_if, options.periods, options.t_stop)
    tone = {name: phasor(waveform.time, waveform[name], options.f_if, *window)
            for name in IMAGE_COLUMNS[2:]}
    short_i = figures.arm_short_circuit_current(tone["current_i"], tone["arm_i"], tone["summing"])
    short_q = figures.arm_short_circuit_current(tone["current_q"], tone["arm_q"], tone["summing"])
    return figures.iq_imbalance(short_i, short_q)


def trim(folder, options):
    gain_wanted = tone_gain_db(folder / "wanted.dat", options.f_rf, options)
    image = read_wrdata(folder / "image.dat", IMAGE_COLUMNS)
    gain_image = gain_db(image, options.f_image, options)
    amplitude_db, phase_deg = imbalance(image, options)

    print_figure("gain_wanted_db", gain_wanted)
    print_figure("gain_image_db", gain_image)
    print_figure(options.figure, figures.image_rejection_db(gain_wanted, gain_image))
    print_figure("imbalance_db", amplitude_db)
    print_figure("imbalance_deg", phase_deg)


def noise(folder, options):
    gain = read_wrdata(folder / "gain.dat", ("rfs", "if"))
    front = read_wrdata(folder / "front.dat", ("total", "source"), "frequency", 1)
    back = read_wrdata(folder / "back.dat", ("total",), "frequency", 1)

    window = tone_window(gain.time, options.f_if, options.periods, options.t_stop)
    source = phasor(gain.time, gain["rfs"], options.f_rf, *window)
    output = phasor(gain.time, gain["if"], options.f_if, *window)
    voltage_gain = abs(output / source) if source else 0.0

    nf = figures.noise_figure_dsb_db(
        front["total"][0], front["source"][0], back["total"][0], voltage_gain,
        options.source_ohm, options.temp)

    print_figure("gain_source_db", figures.magnitude_db(voltage_gain))
    print_figure("front_factor", front["total"][0] / front["source"][0])
    print_figure("nf_dsb_db", nf)
    print("* nf_dsb_db is an estimate from .noise, not a periodic noise analysis")


def settling(folder, options):
    """Start-up residue of each tone against its last IF period, window by window."""
    wanted = read_wrdata(folder / "wanted.dat", ("rf", "if"))
    image = read_wrdata(folder / "image.dat", ("rf", "if"))
    period = options.periods / options.f_if
    last = min(float(wanted.time[-1]), float(image.time[-1]))
    final_wanted = phasor(wanted.time, wanted["if"], options.f_if, last - period, last)
    final_image = phasor(image.time, image["if"], options.f_if, last - period, last)

    # windows end on whole nanoseconds from one period after the start or the code step
    first = period + options.step_ns * 1e-9
    ends = np.arange(math.ceil(first * 1e9 - 1e-6), math.floor(last * 1e9 + 1e-6) + 1) * 1e-9
    if len(ends) < 2:
        raise MeasurementError(f"{last:.6g} s of waveform holds no settling windows")
    def residue_db(waveform, final, end):
        now = phasor(waveform.time, waveform["if"], options.f_if, end - period, end)
        return figures.magnitude_db((now - final) / final_wanted) if now != final else -math.inf

    residues = [(end, residue_db(image, final_image, end), residue_db(wanted, final_wanted, end))
                for end in ends]

    for end, image_db, wanted_db in residues:
        if round(end * 1e9) % 5 == 0 and end < last:
            print_figure(f"image_residue_db_{round(end * 1e9)}ns", image_db)
            print_figure(f"wanted_residue_db_{round(end * 1e9)}ns", wanted_db)

    # first window end after which the image residue stays under the bound
    settled = [end for index, (end, _, _) in enumerate(residues)
               if all(image_db <= options.residue_db for _, image_db, _ in residues[index:])]
    if settled[0] > last - period - 1e-12:
        raise MeasurementError(
            f"the image residue is still above {options.residue_db} dB one period before the end")
    print_figure("settle_ns", settled[0] * 1e9)
    if options.step_ns:
        print_figure("wait_after_step_ns", (settled[0] - first) * 1e9)
    print_figure("gain_wanted_db", figures.magnitude_db(final_wanted / phasor(
        wanted.time, wanted["rf"], options.f_rf, last - period, last)))
    print_figure("gain_image_db", figures.magnitude_db(final_image / phasor(
        image.time, image["rf"], options.f_image, last - period, last)))


BENCHES = {"conversion": conversion, "compression": compression, "trim": trim, "noise": noise,
           "settling": settling}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m mixer_measure.post",
        description="Print a bench's figures as 'name = number' lines from its wrdata files.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path,
                        help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--f-rf", type=float, default=F_RF, help="wanted RF tone in Hz")
    parser.add_argument("--f-image", type=float, default=F_IMAGE, help="image RF tone in Hz")
    parser.add_argument("--f-if", type=float, default=F_IF, help="IF tone in Hz")
    parser.add_argument("--periods", type=int, default=1,
                        help="IF periods in the window, which ends at --t-stop")
    parser.add_argument("--t-stop", type=float,
                        help="end of the transient in s; a file that stops short fails "
                             "(default the last time point)")
    parser.add_argument("--source-ohm", type=float, default=100.0,
                        help="differential source resistance of the noise bench")
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", 27)),
                        help="simulation temperature in C (default $SIGNOFF_TEMP, else 27)")
    parser.add_argument("--residue-db", type=float, default=-70.0,
                        help="settling bound of the image residue against the wanted tone")
    parser.add_argument("--step-ns", type=float, default=0.0,
                        help="time of a code step; settling windows start there")
    parser.add_argument("--figure", choices=("irr_untrimmed_db", "irr_db"),
                        default="irr_untrimmed_db", help="name of the trim bench's rejection")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse_arguments(argv)
    folder = options.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        BENCHES[options.bench](folder, options)
    except MeasurementError as error:
        print(f"mixer_measure.post {options.bench}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
