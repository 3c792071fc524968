import math
from pathlib import Path

import numpy as np
import pytest

from mixer_measure.waveform import MeasurementError, phasor, read_wrdata, tone_window
from synthetic import simulator_grid, tone, write_wrdata

CASES = Path(__file__).parent / "cases"

F_RF = 24.1e9
F_LO = 24.0e9
F_IF = 100e6


def test_reads_ngspice_layout():
    waveform = read_wrdata(CASES / "wrdata_ngspice.dat", ("rf", "idd"))
    assert waveform.names == ["time", "rf", "v(b)", "idd"]
    assert len(waveform.time) == 5
    assert waveform.time[1] == pytest.approx(1e-14)
    assert waveform["v(b)"][4] == pytest.approx(2.0733882702e-08)


def test_phasor_separates_tones_on_uneven_grid(tmp_path):
    time = simulator_grid(12e-9)
    values = (0.05 + tone(time, 0.3, F_RF, 0.7) + tone(time, 0.2, F_LO, -1.0)
              + tone(time, 0.1, F_IF, 2.0) + tone(time, 0.04, 2 * F_IF))
    waveform = read_wrdata(write_wrdata(tmp_path / "mix.dat", {"time": time, "v": values}))
    window = tone_window(waveform.time, F_IF)
    assert window == pytest.approx((2e-9, 12e-9))

    rf = phasor(waveform.time, waveform["v"], F_RF, *window)
    lo = phasor(waveform.time, waveform["v"], F_LO, *window)
    low = phasor(waveform.time, waveform["v"], F_IF, *window)
    assert abs(rf - 0.3 * np.exp(0.7j)) < 1e-4
    assert abs(lo - 0.2 * np.exp(-1.0j)) < 1e-4
    assert abs(low - 0.1 * np.exp(2.0j)) < 1e-6


def test_window_between_time_points():
    time = simulator_grid(12e-9, seed=2)
    values = tone(time, 1.0, F_IF, 0.3) + tone(time, 0.5, 3 * F_IF)
    t_stop = 0.5 * (time[-40] + time[-39])
    window = tone_window(time, F_IF, 1, t_stop)
    assert abs(phasor(time, values, F_IF, *window) - np.exp(0.3j)) < 1e-6


def test_tone_must_fit_window():
    time = simulator_grid(12e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        phasor(time, tone(time, 1.0, F_RF), 24.05e9 + 1e6, 2e-9, 12e-9)


def test_truncated_waveform_fails(tmp_path):
    time = simulator_grid(8e-9)
    path = write_wrdata(tmp_path / "short.dat", {"time": time, "v": tone(time, 1.0, F_IF)})
    waveform = read_wrdata(path)
    with pytest.raises(MeasurementError, match="truncated"):
        tone_window(waveform.time, F_IF)
    with pytest.raises(MeasurementError, match="truncated"):
        tone_window(waveform.time, F_IF, 1, t_stop=8.5e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        phasor(waveform.time, waveform["v"], F_IF, 0.0, 10e-9)


def test_window_must_be_whole_periods():
    time = simulator_grid(30e-9)
    with pytest.raises(MeasurementError, match="whole number of IF periods"):
        tone_window(time, F_IF, 1.5)
    with pytest.raises(MeasurementError, match="whole number of IF periods"):
        tone_window(time, F_IF, 0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_column_fails(tmp_path):
    time = simulator_grid(1e-9)
    path = write_wrdata(tmp_path / "a.dat", {"time": time, "rf": tone(time, 1.0, F_RF)})
    with pytest.raises(MeasurementError, match="no column 'if'"):
        read_wrdata(path, ("rf", "if"))
    with pytest.raises(MeasurementError, match="no column 'vdd'"):
        read_wrdata(path)["vdd"]


GOOD = " time  v\n 0.0  1.0\n 1e-12  2.0\n 2e-12  3.0\n"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(" 1e-12  2.0", " 1e-12"), "line 3: 1 fields for 2 columns"),
    (GOOD.replace(" 1e-12  2.0", "Error: timestep too small"), "line 3: 4 fields"),
    (GOOD.replace(" 1e-12  2.0\n", " 1e-12  2.0\n\n"), "line 4: 0 fields"),
    (GOOD.replace("2.0", "2.0x"), "line 3: non-numeric value '2.0x'"),
    (GOOD.replace("2.0", "nan"), "line 3: non-numeric value 'nan'"),
    (GOOD.replace("2.0", "1e999"), "line 3: value out of range"),
    (GOOD.replace("2e-12", "1e-12"), "line 4: time 1e-12 does not increase"),
    (GOOD.replace("2e-12", "0.5e-12"), "line 4: time 5e-13 does not increase"),
    (GOOD.replace(" time  v", " v  time"), "line 1: header must start with 'time'"),
    (GOOD.replace(" time  v", " time  v  v"), "repeated column v"),
    (" time  v\n 0.0  1.0\n", "at least 2 needed"),
    ("", "empty file"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_good_text_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD + "\n")
    waveform = read_wrdata(path)
    assert list(waveform["v"]) == [1.0, 2.0, 3.0]
