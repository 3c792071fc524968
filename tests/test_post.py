import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mixer_measure import post
from synthetic import simulator_grid, tone, write_wrdata

ROOT = Path(__file__).resolve().parent.parent

F_RF = 24.1e9
F_IMAGE = 23.9e9
F_LO = 24.0e9
F_IF = 100e6
T_STOP = 12e-9


def mixer_columns(time, f_rf, rf_amplitude, if_amplitude, if_phase=0.0):
    return {
        "time": time,
        "rf": tone(time, rf_amplitude, f_rf, 0.2) + tone(time, 0.02, F_LO),
        "if": (1.1 + tone(time, if_amplitude, F_IF, if_phase) + tone(time, 0.01, F_LO)
               + tone(time, 4e-3, f_rf) + tone(time, 0.01, 3 * F_IF)),
    }


def run(folder, *arguments, capsys):
    status = post.main([*arguments, "--dir", str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_of(text):
    return {name: float(value)
            for name, value in re.findall(r"^([A-Za-z0-9_]+) = (\S+)$", text, re.MULTILINE)}


def write_conversion(folder, time=None, drop=None):
    time = simulator_grid(T_STOP, seed=5, shortest=0.3e-12) if time is None else time
    columns = mixer_columns(time, F_RF, 7.95e-3, 7.95e-3 * 10 ** (12.5 / 20), 1.0)
    columns.update({
        "vdd": 2.5 + tone(time, 2e-3, F_IF),
        "idd": 8.6e-3 + tone(time, 0.3e-3, F_LO),
        "vce_xi_xcore_q1": 1.15 + tone(time, 0.1, F_LO),
        "vce_xbuf_q2": 1.35 + tone(time, 0.05, F_IF),
        "vce_xbias_q3": np.full_like(time, 0.9),
    })
    if drop:
        del columns[drop]
    return write_wrdata(folder / "conversion.dat", columns)


def test_conversion(tmp_path, capsys):
    write_conversion(tmp_path)
    status, out, err = run(tmp_path, "conversion", capsys=capsys)
    assert status == 0, err
    values = figures_of(out)
    assert values["gain_db"] == pytest.approx(12.5, abs=0.01)
    assert values["power_mw"] == pytest.approx(21.5, abs=1e-3)
    assert values["vce_max_v"] == pytest.approx(1.40, abs=1e-4)
    assert "* worst vce: xbuf_q2\n" in out
    assert values["vce_xi_xcore_q1_v"] == pytest.approx(1.25, abs=1e-4)
    assert values["vce_xbias_q3_v"] == pytest.approx(0.9)
    assert set(values) == {"gain_db", "power_mw", "vce_max_v", "vce_xbias_q3_v",
                           "vce_xbuf_q2_v", "vce_xi_xcore_q1_v"}


def test_compression(tmp_path, capsys):
    time = simulator_grid(T_STOP, seed=5, shortest=0.3e-12)
    write_wrdata(tmp_path / "small.dat", mixer_columns(time, F_RF, 7.95e-3, 31.6e-3))
    write_wrdata(tmp_path / "large.dat", mixer_columns(time, F_RF, 44.7e-3, 0.9 * 31.6e-3 * 44.7 / 7.95))
    status, out, err = run(tmp_path, "compression", capsys=capsys)
    assert status == 0, err
    values = figures_of(out)
    assert values["gain_small_db"] == pytest.approx(20 * math.log10(31.6 / 7.95), abs=1e-3)
    assert values["compression_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-3)


def write_wanted_and_image_tones(folder, time, wanted, image):
    # wanted.dat is written, and the image tone's columns are returned for more columns
    write_wrdata(folder / "wanted.dat", mixer_columns(time, F_RF, 7.95e-3, wanted, 0.3))
    return mixer_columns(time, F_IMAGE, 7.95e-3, image, -2.0)


def arm_columns(time, amplitude_db, phase_deg):
    # two arms of 2.2 and 1.8 kohm into a summing node loaded by 50 kohm, Q off by the imbalance
    conductance_i, conductance_q, load = 1 / 2.2e3, 1 / 1.8e3, 1 / 50e3
    source_i = 0.03 * cmath.exp(0.5j)
    ratio = -(10 ** (amplitude_db / 20)) * cmath.exp(1j * math.radians(phase_deg))
    source_q = ratio * conductance_i * source_i / conductance_q
    summing = (conductance_i * source_i + conductance_q * source_q) / (
        conductance_i + conductance_q + load)
    phasors = {
        "arm_i": source_i, "arm_q": source_q, "summing": summing,
        "current_i": conductance_i * (source_i - summing),
        "current_q": conductance_q * (source_q - summing),
    }
    return {name: tone(time, abs(value), F_IF, cmath.phase(value)) + tone(time, 1e-3 * abs(value), F_LO)
            for name, value in phasors.items()}


def write_trim(folder, crossed=True, imbalance=(0.2, -1.5), drop=None):
    # image at 40 dB below the wanted tone; without the Q crossing the two swap
    time = simulator_grid(T_STOP, seed=5, shortest=0.3e-12)
    high, low = 40e-3, 0.4e-3
    wanted, image = (high, low) if crossed else (low, high)
    columns = write_wanted_and_image_tones(folder, time, wanted, image)
    columns.update(arm_columns(time, *imbalance))
    if drop:
        del columns[drop]
    write_wrdata(folder / "image.dat", columns)


def test_trim(tmp_path, capsys):
    write_trim(tmp_path)
    status, out, err = run(tmp_path, "trim", capsys=capsys)
    assert status == 0, err
    values = figures_of(out)
    assert values["irr_untrimmed_db"] == pytest.approx(40.0, abs=0.01)
    assert values["gain_wanted_db"] == pytest.approx(20 * math.log10(40 / 7.95), abs=1e-3)
    assert "irr_db" not in values

    assert values["imbalance_db"] == pytest.approx(0.2, abs=1e-3)
    assert values["imbalance_deg"] == pytest.approx(-1.5, abs=1e-3)

    status, out, err = run(tmp_path, "trim", "--figure", "irr_db", capsys=capsys)
    assert figures_of(out)["irr_db"] == pytest.approx(40.0, abs=0.01)
    assert "irr_untrimmed_db" not in figures_of(out)


@pytest.mark.parametrize("imbalance", [(0.5, 3.0), (-0.5, -3.0), (1.0, 0.0), (0.0, 4.0)])
def test_trim_imbalance_signs(tmp_path, capsys, imbalance):
    write_trim(tmp_path, imbalance=imbalance)
    status, out, err = run(tmp_path, "trim", capsys=capsys)
    assert status == 0, err
    values = figures_of(out)
    assert values["imbalance_db"] == pytest.approx(imbalance[0], abs=1e-3)
    assert values["imbalance_deg"] == pytest.approx(imbalance[1], abs=1e-3)


@pytest.mark.parametrize("drop", ["arm_q", "current_i", "summing"])
def test_trim_without_arm_probe_fails(tmp_path, capsys, drop):
    write_trim(tmp_path, drop=drop)
    status, out, err = run(tmp_path, "trim", capsys=capsys)
    assert status == 1
    assert f"no column '{drop}'" in err
    assert out == ""


def test_trim_swapped_sign(tmp_path, capsys):
    write_trim(tmp_path, crossed=False)
    status, out, err = run(tmp_path, "trim", capsys=capsys)
    assert status == 0, err
    assert figures_of(out)["irr_untrimmed_db"] == pytest.approx(-40.0, abs=0.01)


def test_longer_window(tmp_path, capsys):
    # two periods from time zero, ending ahead of the last time point
    write_conversion(tmp_path, time=simulator_grid(20.5e-9, seed=5, shortest=0.7e-12))
    status, out, err = run(tmp_path, "conversion", "--periods", "2", "--t-stop", "20e-9",
                           capsys=capsys)
    assert status == 0, err
    assert figures_of(out)["gain_db"] == pytest.approx(12.5, abs=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["--t-stop", "25e-9"], "truncated"),
    (["--periods", "2"], "truncated"),
])
def test_truncated_run_fails(tmp_path, capsys, arguments, message):
    write_conversion(tmp_path)
    status, out, err = run(tmp_path, "conversion", *arguments, capsys=capsys)
    assert status == 1
    assert message in err
    assert out == ""


@pytest.mark.parametrize("drop, message", [
    ("idd", "no column 'idd'"),
    ("rf", "no column 'rf'"),
])
def test_missing_column_fails(tmp_path, capsys, drop, message):
    write_conversion(tmp_path, drop=drop)
    status, out, err = run(tmp_path, "conversion", capsys=capsys)
    assert status == 1 and message in err and out == ""


def test_missing_vce_fails(tmp_path, capsys):
    time = simulator_grid(T_STOP, seed=5, shortest=0.3e-12)
    columns = mixer_columns(time, F_RF, 7.95e-3, 30e-3)
    columns.update({"vdd": np.full_like(time, 2.5), "idd": np.full_like(time, 8e-3)})
    write_wrdata(tmp_path / "conversion.dat", columns)
    status, out, err = run(tmp_path, "conversion", capsys=capsys)
    assert status == 1 and "no vce_<device> columns" in err


def test_reversed_supply_current_fails(tmp_path, capsys):
    time = simulator_grid(T_STOP, seed=5, shortest=0.3e-12)
    columns = mixer_columns(time, F_RF, 7.95e-3, 30e-3)
    columns.update({"vdd": np.full_like(time, 2.5), "idd": np.full_like(time, -8e-3),
                    "vce_q1": np.full_like(time, 1.2)})
    write_wrdata(tmp_path / "conversion.dat", columns)
    status, out, err = run(tmp_path, "conversion", capsys=capsys)
    assert status == 1 and "not positive" in err


def test_missing_file_fails(tmp_path, capsys):
    time = simulator_grid(T_STOP, seed=5, shortest=0.3e-12)
    write_wrdata(tmp_path / "wanted.dat", mixer_columns(time, F_RF, 7.95e-3, 40e-3))
    status, out, err = run(tmp_path, "trim", capsys=capsys)
    assert status == 1 and "image.dat: file not found" in err and out == ""


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.insert(500, "Error: timestep too small"), "fields for"),
    (lambda lines: lines.__setitem__(500, lines[500].replace("e-", "x-", 1)), "non-numeric"),
    (lambda lines: lines.__setitem__(500, lines[498]), "does not increase"),
])
def test_garbled_file_fails(tmp_path, capsys, damage, message):
    write_trim(tmp_path)
    path = tmp_path / "image.dat"
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(tmp_path, "trim", capsys=capsys)
    assert status == 1 and "image.dat line" in err and message in err


def test_run_folder_from_environment(tmp_path, monkeypatch, capsys):
    write_trim(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["trim"]) == 0
    assert figures_of(capsys.readouterr().out)["irr_untrimmed_db"] == pytest.approx(40.0, abs=0.01)


def test_module_exit_status(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "mixer_measure.post", "compression"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"{tmp_path}/small.dat: file not found" in result.stderr


def write_settling(folder, stop_ns=50, residue_until_ns=22, residue=1e-3):
    # a start-up tone on the image output that ends at residue_until_ns
    time = simulator_grid(stop_ns * 1e-9, seed=7, shortest=0.5e-12)
    columns = write_wanted_and_image_tones(folder, time, 40e-3, 0.4e-3)
    columns["if"] = columns["if"] + np.where(
        time < residue_until_ns * 1e-9, tone(time, residue, F_IF, 1.0), 0.0)
    write_wrdata(folder / "image.dat", columns)


def test_settling_time_of_known_residue(tmp_path, capsys):
    write_settling(tmp_path)
    status, out, err = run(tmp_path, "settling", capsys=capsys)
    assert status == 0, err
    values = figures_of(out)
    # windows that end 10 ns after the residue stops are clean
    assert values["settle_ns"] == pytest.approx(32.0)
    assert values["image_residue_db_35ns"] < -100
    assert values["image_residue_db_30ns"] > -70
    assert values["gain_wanted_db"] - values["gain_image_db"] == pytest.approx(40.0, abs=0.01)


def test_settling_bound_moves_the_time(tmp_path, capsys):
    # a residue 1e-6 of the wanted tone already meets -70 dB
    write_settling(tmp_path, residue=40e-9)
    status, out, err = run(tmp_path, "settling", capsys=capsys)
    assert status == 0, err
    assert figures_of(out)["settle_ns"] == pytest.approx(10.0)


def test_unsettled_run_fails(tmp_path, capsys):
    write_settling(tmp_path, stop_ns=30, residue_until_ns=25)
    status, out, err = run(tmp_path, "settling", capsys=capsys)
    assert status == 1
    assert "still above" in err
