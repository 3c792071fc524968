"""make detector-check: the detector mode's choice ranked on transistors against the model."""

import math
import sys
from pathlib import Path

import numpy as np

from . import command, detector_stage, fit
from .post import print_figure
from .waveform import phasor, read_wrdata, tone_window

TONE_DBM = detector_stage.TONE_DBM
NO_RF_DBM = -200

# code pairs around the chosen one: centre first, then its four neighbours
NEIGHBOURS = ((0, 0), (-1, 0), (1, 0), (0, -1), (0, 1))

# The chain is enabled in the operating point, so its bias has settled at the start and only the
# rssi's rise from no signal remains: the IF's own start, then nine of the slower pole's time
# constants, which leave about 0.05 dB of a 0.4 V rise. The rssi is read as its mean over the last
# IF period, which takes out the 200 MHz ripple.
IF_START_NS = 20
SETTLE_POLES = 9

CHAIN = """\
.include {root}/benches/mixer_stimulus.spice
.include {root}/spice/image_detector_chain.spice
* detector enabled in the operating point, clocked at 100 MHz, hold low
Vdet_enable det_enable_source 0 {{vdd}}
Rdet_enable det_enable_source det_enable 1k
Vdet_clk det_clk_source 0 pulse(0 {{vdd}} 2n 200p 200p 4.8n 10n)
Rdet_clk det_clk_source det_clk 100
Vdet_hold det_hold_source 0 0
Rdet_hold det_hold_source det_hold 1k
xdetector vdd 0 if_p if_n vb_buf det_enable det_clk det_hold det_lower rssi image_detector_chain
Cdet_lower det_lower 0 10f
"""


def stop_ns(stage):
    slowest = max(stage["pole1_ns"], stage["pole2_ns"])
    return math.ceil((IF_START_NS + SETTLE_POLES * slowest) / 10.0) * 10


def control(phase_code, gain_code, stop, frequency=command.F_IMAGE, tone_dbm=TONE_DBM):
    return f"""save v(rssi) v(if_p) v(if_n)
alterparam frf={frequency:.6g}
alterparam prf_dbm={tone_dbm}
{command.lo_error()}alterparam phase_code={phase_code}
alterparam gain_code={gain_code}
reset
tran 1p {stop}n 0 1p
rusage tranpoints trantime
let rssi = v(rssi)
let if = v(if_p) - v(if_n)
wrdata check.dat rssi if
"""


def read_run(folder, stop):
    waveform = read_wrdata(folder / "check.dat", ("rssi", "if"))
    start, end = tone_window(waveform.time, command.F_IF, t_stop=stop * 1e-9)
    inside = (waveform.time >= start) & (waveform.time <= end)
    amplitude_mv = 1e3 * abs(phasor(waveform.time, waveform["if"], command.F_IF, start, end))
    return {"rssi_v": float(np.mean(waveform["rssi"][inside])), "image_mv": amplitude_mv}


def model_rssi(stage, image_db, tone_dbm=TONE_DBM):
    """The detector stage's settled rssi for the model's image level at the test tone."""
    amplitude_mv = 1e3 * 10 ** ((image_db + tone_dbm + 35.0) / 20.0)
    return detector_stage.settled_rssi(stage, amplitude_mv), amplitude_mv


def check(env):
    base = Path(env["SIGNOFF_DIR"])
    params, _ = command.fit_model(base, env, "detector-check")
    stage_file, _ = detector_stage.fit_stage(base / "detector", env)
    stage = detector_stage.read_stage(stage_file)
    chosen = detector_stage.detector_search(base / "search", params, stage_file)
    centre = int(chosen["phase_code"]), int(chosen["gain_code"])

    codes = [(centre[0] + dp, centre[1] + dg) for dp, dg in NEIGHBOURS
             if 0 <= centre[0] + dp < 2 ** fit.BITS and 0 <= centre[1] + dg < 2 ** fit.BITS]
    stop = stop_ns(stage)
    fixture = CHAIN.format(root=command.ROOT)
    jobs = [(base / f"check_{phase}_{gain}",
             command.deck(f"detector-check: image tone at {TONE_DBM} dBm, codes {phase} {gain}",
                          env, control(phase, gain, stop), fixture))
            for phase, gain in codes]
    # the floor with the LO running and no RF; devices are silent in transient, so this holds the
    # LO's and the mixer's deterministic residues only
    floor_folder = base / "floor"
    jobs.append((floor_folder, command.deck("detector-check: LO alone, no RF", env,
                                            control(fit.MID, fit.MID, stop, tone_dbm=NO_RF_DBM),
                                            fixture)))
    command.run_parallel(jobs)

    rows = []
    for (phase, gain), (folder, _) in zip(codes, jobs):
        measured = read_run(folder, stop)
        model = command.model_point(folder / "model", params, phase, gain)
        rssi, amplitude = model_rssi(stage, model["image_db"])
        rows.append((phase, gain, measured, rssi, amplitude))

    # each neighbour against the centre, as the comparator would decide with the centre held
    offset_v = stage["offset_mv"] * 1e-3
    agree = 0
    _, _, centre_measured, centre_model, _ = rows[0]
    print(f"{'codes':>8} {'image (mV)':>11} {'rssi (V)':>9} {'model image':>12} {'model rssi':>11}"
          f" {'lower':>6} {'model lower':>12}")
    for index, (phase, gain, measured, rssi, amplitude) in enumerate(rows):
        lower = measured["rssi_v"] + offset_v < centre_measured["rssi_v"]
        model_lower = rssi + offset_v < centre_model
        if index:
            agree += lower == model_lower
        print(f"{phase:>4} {gain:>3} {measured['image_mv']:>11.3f} {measured['rssi_v']:>9.4f}"
              f" {amplitude:>12.3f} {rssi:>11.4f} {'-' if not index else str(lower):>6}"
              f" {'-' if not index else str(model_lower):>12}")
    floor = read_run(floor_folder, stop)
    amplitudes, rssi = zip(*stage["rssi_points"])
    print_figure("floor_rssi_v", floor["rssi_v"])
    print_figure("floor_equivalent_mv", float(np.exp(np.interp(floor["rssi_v"], rssi,
                                                               np.log(amplitudes)))))
    print_figure("floor_if_mv", floor["image_mv"])
    print_figure("phase_code", centre[0])
    print_figure("gain_code", centre[1])
    print_figure("neighbours", len(rows) - 1)
    print_figure("decisions_agreeing", agree)
    print_figure("stop_ns", stop)


def main():
    try:
        check(detector_stage.environment())
    except (command.BenchError, ValueError) as error:
        print(f"detector-check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
