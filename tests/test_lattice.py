import cmath
import math

import pytest

from mixer_measure import figures, lattice
from mixer_measure.waveform import MeasurementError


def write_log(path, phase_step_deg=1.0, gain_step_db=0.1, skip=None):
    # an ideal lattice: each phase code turns Q by phase_step_deg, each gain code scales it
    lines = ["some ngspice chatter"]
    for phase in range(32):
        for gain in range(32):
            if (phase, gain) == skip:
                continue
            from_i = 0.25 * cmath.exp(0.3j)
            step = 10 ** ((gain - 16) * gain_step_db / 20) * cmath.exp(
                1j * math.radians((phase - 16) * phase_step_deg))
            from_q = 1j * from_i * step
            lines.append(f"lattice {phase} {gain} {from_i.real:.12e} {from_i.imag:.12e} "
                         f"{from_q.real:.12e} {from_q.imag:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rejection_of_the_lo_error_alone():
    # 0.5 dB and 3 degrees leave 28.2 dB, whichever way each goes
    for amplitude, phase in ((0.5, 3.0), (-0.5, 3.0), (0.5, -3.0), (-0.5, -3.0)):
        assert figures.rejection_from_imbalance_db(amplitude, phase) == pytest.approx(28.2, abs=0.05)
    assert figures.rejection_from_imbalance_db(0.0, 0.0) == math.inf
    assert figures.rejection_from_imbalance_db(0.0, 1.0) == pytest.approx(41.2, abs=0.05)


def test_best_code_cancels_a_reachable_imbalance(tmp_path):
    steps = lattice.read_lattice(write_log(tmp_path / "run.log"))
    code, rejection = lattice.best_code(steps, 0.3, -4.0)
    assert code == (20, 13)
    assert rejection > 80


def test_best_code_saturates_outside_the_reach(tmp_path):
    steps = lattice.read_lattice(write_log(tmp_path / "run.log"))
    code, rejection = lattice.best_code(steps, 0.0, -20.0)
    assert code == (31, 16)
    assert rejection == pytest.approx(figures.rejection_from_imbalance_db(0.0, -5.0), abs=1e-6)


def test_reach_printed(tmp_path, capsys):
    log = write_log(tmp_path / "run.log")
    assert lattice.main([str(log), "--imbalance=-0.2,3"]) == 0
    out = capsys.readouterr().out
    assert "phase_reach_deg = -16.000 to 15.000" in out
    assert "gain_reach_db = -1.600 to 1.500" in out
    assert "best code 13 18" in out


def test_missing_code_pair_fails(tmp_path, capsys):
    log = write_log(tmp_path / "run.log", skip=(23, 5))
    with pytest.raises(MeasurementError, match="1 code pairs missing"):
        lattice.read_lattice(log)
    assert lattice.main([str(log)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    log = write_log(tmp_path / "run.log")
    log.write_text(log.read_text().replace("lattice 3 4 ", "lattice 3 4 nan", 1))
    with pytest.raises(MeasurementError):
        lattice.read_lattice(log)
