"""The model and trim benches: fit the phasor model on the whole mixer, search, and check."""

import argparse
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import figures, fit
from .post import print_figure
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
F_RF = 24.1e9
F_IMAGE = 23.9e9
F_IF = 100e6
STOP_NS = 35

# every command bench on the machine takes this lock to count ngspice runs and start one
START_LOCK = Path(tempfile.gettempdir()) / "mixer_measure_ngspice.lock"
START_POLL_S = 1.0

MODEL_SOURCES = ("model/mixer_model.sv", "model/model_point.sv")

INJECTION = """\
* zero-valued injection at each core's output, for the AC runs
Iinj_i_p 0 xdut.if_i_p dc 0 ac 0 0
Iinj_i_n 0 xdut.if_i_n dc 0 ac 0 180
Iinj_q_p 0 xdut.if_q_n dc 0 ac 0 0
Iinj_q_n 0 xdut.if_q_p dc 0 ac 0 180
"""

SAVES = """\
save v(rf_p) v(rf_n) v(if_p) v(if_n)
save v(xdut.if_i_p) v(xdut.if_i_n) v(xdut.if_q_p) v(xdut.if_q_n)
save v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n) v(xdut.sum_p) v(xdut.sum_n)
save i(v.xdut.vin_i_p) i(v.xdut.vin_i_n) i(v.xdut.vin_q_p) i(v.xdut.vin_q_n)
save i(v.xdut.xsum.vi_p) i(v.xdut.xsum.vi_n) i(v.xdut.xsum.vq_p) i(v.xdut.xsum.vq_n)
"""

# the Q core's output reaches the network crossed
VECTORS = """\
let if = v(if_p) - v(if_n)
let core_i = v(xdut.if_i_p) - v(xdut.if_i_n)
let core_q = v(xdut.if_q_n) - v(xdut.if_q_p)
let network_i = i(v.xdut.vin_i_p) - i(v.xdut.vin_i_n)
let network_q = i(v.xdut.vin_q_p) - i(v.xdut.vin_q_n)
let arm_i = v(xdut.ri_p) - v(xdut.ri_n)
let arm_q = v(xdut.rq_p) - v(xdut.rq_n)
let summing = v(xdut.sum_p) - v(xdut.sum_n)
let current_i = i(v.xdut.xsum.vi_p) - i(v.xdut.xsum.vi_n)
let current_q = i(v.xdut.xsum.vq_p) - i(v.xdut.xsum.vq_n)
"""


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines.append(f"setcs sourcepath = ( $sourcepath {models}/models {ROOT} )")
    return "\n".join(lines) + "\n"


def deck(title, env, control, fixture=None):
    fixture = fixture or f".include {ROOT}/benches/mixer_fixture.spice\n"
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/mixer.spice
{fixture}.options method=gear reltol=1e-4
{INJECTION}
.control
set wr_singlescale
set wr_vecnames
{control}.endc
.end
"""


def lo_error():
    """The LO's quadrature error in degrees when LO_PHASE_ERROR overrides the fixture's 3."""
    value = os.environ.get("LO_PHASE_ERROR", "")
    if value and not re.fullmatch(r"[+-]?\d+(\.\d*)?", value):
        raise BenchError(f"LO_PHASE_ERROR is not a number: {value!r}")
    return f"alterparam lo_phase_error={value}\n" if value else ""


def tone_control(name, frequency, phase_code, gain_code, stop_ns=STOP_NS):
    return f"""{SAVES}alterparam frf={frequency:.6g}
{lo_error()}alterparam phase_code={phase_code}
alterparam gain_code={gain_code}
reset
tran 1p {stop_ns}n 0 1p
rusage tranpoints trantime
let rf = v(rf_p) - v(rf_n)
{VECTORS}wrdata {name}.dat rf if arm_i arm_q summing current_i current_q core_i network_i core_q network_q
"""


def code_levels(prefix, code, vdd):
    return "".join(f"alter v{prefix}{k} = {vdd if code & (1 << k) else 0}\n" for k in range(5))


def ac_control(vdd):
    lines = ["* the RF source's own AC drive stays off\nalter @vrf_p[acmag] = 0\n"]
    amplitude = f"{fit.INJECTION:.6g}"
    for state, phase_code, gain_code in fit.STATES:
        lines.append(code_levels("pc", phase_code, vdd) + code_levels("gc", gain_code, vdd))
        for side in fit.INJECTIONS:
            other = "q" if side == "i" else "i"
            lines.append(
                f"alter @iinj_{side}_p[acmag] = {amplitude}\nalter @iinj_{side}_n[acmag] = {amplitude}\n"
                f"alter @iinj_{other}_p[acmag] = 0\nalter @iinj_{other}_n[acmag] = 0\n"
                f"ac lin 1 {F_IF:.6g} {F_IF:.6g}\n{VECTORS}"
                f"wrdata ac_{state}_{side}.dat {' '.join(fit.AC_COLUMNS)}\n"
                "destroy all\n")
    return "".join(lines)


def cores():
    return len(os.sched_getaffinity(0))


def running_ngspice():
    """ngspice processes now running on the machine, whoever started them."""
    count = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name, state = stat[stat.find("(") + 1:stat.rfind(")")], stat[stat.rfind(")") + 2:][:1]
        if name == "ngspice" and state != "Z":
            count += 1
    return count


class Starter:
    """Starts a bench's ngspice runs while the machine has a core free for each.

    signoff counts a command bench as one job, so its first run always starts. Every further
    run waits until fewer ngspice processes run on the whole machine than it has cores. A file
    lock makes the count and the start one step for all benches side by side.
    """

    def __init__(self):
        self.own = 0
        self.guard = threading.Lock()

    def start(self, command, **options):
        while True:
            with open(START_LOCK, "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                with self.guard:
                    if self.own == 0 or running_ngspice() < cores():
                        process = subprocess.Popen(command, **options)
                        self.own += 1
                        return process
            time.sleep(START_POLL_S)

    def finish(self, process):
        """Wait for the run; its exit status and CPU-seconds."""
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            with self.guard:
                self.own -= 1
        process.returncode = os.waitstatus_to_exitcode(status)
        return process.returncode, usage.ru_utime + usage.ru_stime


STARTER = Starter()


def run_ngspice(folder, text):
    """One deck in its own folder, one thread; a failed run or an ngspice error fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = STARTER.start(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
        status, cpu_s = STARTER.finish(process)
    print(f"* {folder.name}: ngspice took {cpu_s:.1f} CPU-s")
    output = (folder / "run.log").read_text()
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(Error|ERROR)\b|.*\berror:|.*simulation\(s\) aborted", line)]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed in {folder} (exit {status}): "
                         + "; ".join(errors[:3] or output.strip().splitlines()[-1:]))
    return output


def run_parallel(jobs):
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run_ngspice, folder, text) for folder, text in jobs]
        return [future.result() for future in futures]


def tone_jobs(base, env, phase_code, gain_code, title, fixture=None, stop_ns=STOP_NS):
    return [(base / name, deck(f"{title}: {name} tone, codes {phase_code} {gain_code}", env,
                               tone_control(name, frequency, phase_code, gain_code, stop_ns),
                               fixture))
            for name, frequency in (("wanted", F_RF), ("image", F_IMAGE))]


def ac_job(base, env, title):
    return (base / "ac", deck(f"{title}: AC runs of every code bit", env,
                              ac_control(float(env["SIGNOFF_VDD"]))))


def read_tones(base, stop_ns=STOP_NS):
    return {name: fit.tone_phasors(base / name / f"{name}.dat", frequency, F_IF, stop_ns * 1e-9)
            for name, frequency in (("wanted", F_RF), ("image", F_IMAGE))}


def read_ac(folder):
    return {state: {side: fit.read_ac(folder / f"ac_{state}_{side}.dat", F_IF)
                    for side in fit.INJECTIONS}
            for state, _, _ in fit.STATES}


def transistor_figures(tones):
    """Gain, rejection and imbalance of the mixer on transistors from its two tones."""
    wanted, image = tones["wanted"], tones["image"]
    gain = figures.conversion_gain_db(wanted["rf"], wanted["if"])
    image_gain = figures.conversion_gain_db(image["rf"], image["if"])
    short_i = figures.arm_short_circuit_current(image["current_i"], image["arm_i"], image["summing"])
    short_q = figures.arm_short_circuit_current(image["current_q"], image["arm_q"], image["summing"])
    amplitude_db, phase_deg = figures.iq_imbalance(short_i, short_q)
    return {"gain_db": gain, "rejection_db": figures.image_rejection_db(gain, image_gain),
            "imbalance_db": amplitude_db, "imbalance_deg": phase_deg}


def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def icarus(folder, sources, top, plusargs):
    """Compile and run one top in Icarus; its 'name = number' lines become a dict."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary),
                               *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog {top}: {compiled.stderr.strip()[-400:]}")
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                         cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr or "ERROR" in ran.stdout:
        raise BenchError(f"vvp {top}: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return figures_of(ran.stdout)


def model_point(folder, params, phase_code, gain_code):
    values = icarus(folder, MODEL_SOURCES, "model_point",
                    [f"+params={params}", f"+phase_code={phase_code}", f"+gain_code={gain_code}"])
    needed = ("gain_db", "rejection_db", "imbalance_db", "imbalance_deg",
              "best_phase_code", "best_gain_code", "best_rejection_db")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"model_point printed no {', '.join(missing)}")
    return values


def fit_model(base, env, title):
    """The mid-scale tones and the AC runs side by side, then the fitted parameter file."""
    run_parallel([*tone_jobs(base, env, fit.MID, fit.MID, title), ac_job(base, env, title)])
    tones = read_tones(base)
    values = fit.fit(read_ac(base / "ac"), tones["wanted"], tones["image"], F_IF)
    params = base / "model.params"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    fit.write_params(params, values, f"model parameters fitted at {corner}, mismatch seed {seed}")
    return params, tones


def model_bench(env):
    base = Path(env["SIGNOFF_DIR"])
    params, tones = fit_model(base, env, "model")
    measured = transistor_figures(tones)
    model = model_point(base / "model", params, fit.MID, fit.MID)

    print_figure("gain_error_db", abs(model["gain_db"] - measured["gain_db"]))
    print_figure("amplitude_error_db", abs(model["imbalance_db"] - measured["imbalance_db"]))
    print_figure("phase_error_deg", abs(model["imbalance_deg"] - measured["imbalance_deg"]))
    for name in ("gain_db", "rejection_db", "imbalance_db", "imbalance_deg"):
        print_figure(f"transistor_{name}", measured[name])
        print_figure(f"model_{name}", model[name])
    for name in ("best_phase_code", "best_gain_code", "best_rejection_db"):
        print_figure(f"model_{name}", model[name])


def network_values(ac):
    return {"if_frequency": F_IF, **fit.balanced_sources(ac), **fit.network(ac)}


def phase_turns(folder, params):
    """The model's imbalance at mid-scale, then at phase codes 0 and 31."""
    mid = model_point(folder, params, fit.MID, fit.MID)
    return [mid, *(model_point(folder, params, code, fit.MID)["imbalance_deg"] for code in (0, 31))]


def reach_bench(env):
    """The phase code's turn each way from mid-scale, on the model of the network alone.

    The network comes from the AC runs, and the cores' sources are those that cancel the image
    at mid-scale, so no transient is needed.
    """
    base = Path(env["SIGNOFF_DIR"])
    run_ngspice(*ac_job(base, env, "reach"))
    params = base / "network.params"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    fit.write_params(params, network_values(read_ac(base / "ac")),
                     f"network fitted at {corner} from AC runs, with balanced sources")

    mid, *ends = phase_turns(base / "model", params)
    turns = [end - mid["imbalance_deg"] for end in ends]
    print_figure("mid_imbalance_db", mid["imbalance_db"])
    print_figure("mid_imbalance_deg", mid["imbalance_deg"])
    print_figure("phase_turn_code0_deg", turns[0])
    print_figure("phase_turn_code31_deg", turns[1])
    print_figure("phase_reach_deg", min(abs(turn) for turn in turns))


def search(folder, params):
    """The trim search in Icarus on the fitted model; its chosen codes and readings."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ran = subprocess.run(["sh", "tb/run.sh", "run", str(params)], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "search.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"search: {(ran.stdout + ran.stderr).strip()[-400:]}")
    values = figures_of(ran.stdout)
    needed = ("phase_code", "gain_code", "readings", "predicted_rejection_db", "best_rejection_db")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"search printed no {', '.join(missing)}")
    return values


def end_codes(phase_code, gain_code):
    """How many of the two chosen codes sit at an end of their range, where the search ran out."""
    return sum(code in (0, 2 ** fit.BITS - 1) for code in (phase_code, gain_code))


def print_search(chosen):
    print_figure("phase_code", chosen["phase_code"])
    print_figure("gain_code", chosen["gain_code"])
    print_figure("readings", chosen["readings"])
    print_figure("predicted_irr_db", chosen["predicted_rejection_db"])
    print_figure("model_best_irr_db", chosen["best_rejection_db"])


def trim_bench(env):
    from . import detector_stage

    env = {**env, "SIGNOFF_TEMP": os.environ.get("SIGNOFF_TEMP", "")}

    # the model's fit and the detector stage's benches side by side
    base = Path(env["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        model_fit = pool.submit(fit_model, base, env, "trim")
        stage_fit = pool.submit(detector_stage.fit_stage, base / "detector", env)
        params, tones = model_fit.result()
        stage_params, stage = stage_fit.result()
    untrimmed = transistor_figures(tones)
    chosen = search(base / "search", params)
    phase_code, gain_code = int(chosen["phase_code"]), int(chosen["gain_code"])
    detected = detector_stage.detector_search(base / "detector_search", params, stage_params)
    detector_codes = int(detected["phase_code"]), int(detected["gain_code"])

    # the detector mode's codes on transistors too where they differ
    trimmed_folder = base / "trimmed"
    detector_folder = base / "detector_trimmed"
    jobs = tone_jobs(trimmed_folder, env, phase_code, gain_code, "trim at the chosen codes")
    differ = detector_codes != (phase_code, gain_code)
    if differ:
        jobs += tone_jobs(detector_folder, env, *detector_codes, "trim at the detector mode's codes")
    run_parallel(jobs)
    trimmed = transistor_figures(read_tones(trimmed_folder))
    detector_trimmed = transistor_figures(read_tones(detector_folder)) if differ else trimmed
    model = model_point(base / "model", params, phase_code, gain_code)

    print_figure("irr_db", trimmed["rejection_db"])
    print_figure("irr_untrimmed_db", untrimmed["rejection_db"])
    print_search(chosen)
    print_figure("gain_db", trimmed["gain_db"])
    print_figure("trimmed_imbalance_db", trimmed["imbalance_db"])
    print_figure("trimmed_imbalance_deg", trimmed["imbalance_deg"])
    print_figure("trimmed_gain_error_db", abs(model["gain_db"] - trimmed["gain_db"]))
    print_figure("trimmed_amplitude_error_db", abs(model["imbalance_db"] - trimmed["imbalance_db"]))
    print_figure("trimmed_phase_error_deg", abs(model["imbalance_deg"] - trimmed["imbalance_deg"]))
    print_figure("end_codes", end_codes(phase_code, gain_code))

    for name, value in stage.items():
        print_figure(name, value)
    print_figure("irr_detector_db", detector_trimmed["rejection_db"])
    print_figure("detector_phase_code", detector_codes[0])
    print_figure("detector_gain_code", detector_codes[1])
    print_figure("detector_readings", detected["readings"])
    print_figure("detector_predicted_irr_db", detected["predicted_rejection_db"])
    print_figure("detector_codes_differ", int(differ))


# the IF pins' load in the detector_load bench: nothing, the detector's input network that every
# other whole-mixer bench carries, and the whole detector disabled
DETECTOR_LOADS = {
    "none": f".include {ROOT}/benches/mixer_stimulus.spice\n",
    "network": f".include {ROOT}/benches/mixer_fixture.spice\n",
    "disabled": f"""\
.include {ROOT}/benches/mixer_stimulus.spice
.include {ROOT}/spice/image_detector_chain.spice
* enable, clock and hold held low through their drivers
Vdet_low det_low 0 0
Rdet_enable det_low det_enable 1k
Rdet_clk det_low det_clk 1k
Rdet_hold det_low det_hold 1k
xdetector vdd 0 if_p if_n vb_buf det_enable det_clk det_hold det_lower rssi image_detector_chain
Cdet_lower det_lower 0 10f
""",
}


def detector_load_bench(env):
    """Gain and rejection at mid-scale with each load of the IF pins."""
    base = Path(env["SIGNOFF_DIR"])
    jobs = []
    for load, fixture in DETECTOR_LOADS.items():
        jobs += tone_jobs(base / load, env, fit.MID, fit.MID, f"detector_load, {load}", fixture)
    run_parallel(jobs)
    measured = {load: transistor_figures(read_tones(base / load)) for load in DETECTOR_LOADS}

    for load, values in measured.items():
        print_figure(f"gain_{load}_db", values["gain_db"])
        print_figure(f"rejection_{load}_db", values["rejection_db"])
    disabled = measured["disabled"]
    for other in ("network", "none"):
        print_figure(f"gain_shift_{other}_db", abs(disabled["gain_db"] - measured[other]["gain_db"]))
        print_figure(f"rejection_shift_{other}_db",
                     abs(disabled["rejection_db"] - measured[other]["rejection_db"]))


def codes_target(env):
    """make trim: fit the model at the corner, search on it, and keep the chosen codes."""
    base = Path(env["SIGNOFF_DIR"])
    params, _ = fit_model(base, env, "make trim")
    chosen = search(base / "search", params)
    (base / "codes").write_text(f"{int(chosen['phase_code'])} {int(chosen['gain_code'])}\n")
    print_search(chosen)


def verify_target(env):
    """make verify-trim: the codes that make trim chose, on transistors."""
    base = Path(env["SIGNOFF_DIR"])
    try:
        phase_code, gain_code = (int(value) for value in (base / "codes").read_text().split())
    except (OSError, ValueError):
        raise BenchError(f"no codes in {base / 'codes'}: run make trim first") from None
    run_parallel(tone_jobs(base / "verify", env, phase_code, gain_code, "verify-trim"))
    measured = transistor_figures(read_tones(base / "verify"))
    print_figure("phase_code", phase_code)
    print_figure("gain_code", gain_code)
    print_figure("irr_db", measured["rejection_db"])
    print_figure("gain_db", measured["gain_db"])
    print_figure("imbalance_db", measured["imbalance_db"])
    print_figure("imbalance_deg", measured["imbalance_deg"])


BENCHES = {"model": model_bench, "reach": reach_bench, "trim": trim_bench, "codes": codes_target,
           "verify": verify_target, "detector_load": detector_load_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mixer_measure.command",
        description="Run the model, reach or trim bench under signoff and print its figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(argv)
    try:
        BENCHES[options.bench](environment())
    except (BenchError, MeasurementError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
