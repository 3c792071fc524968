import subprocess
import sys

import pytest

from mixer_measure import command


@pytest.mark.parametrize("codes, count", [
    ((16, 16), 0), ((1, 30), 0), ((0, 16), 1), ((16, 31), 1), ((31, 0), 2), ((0, 31), 2),
])
def test_end_codes(codes, count):
    assert command.end_codes(*codes) == count


class Waited(Exception):
    pass


def starter(monkeypatch, tmp_path, running, cores):
    monkeypatch.setattr(command, "START_LOCK", tmp_path / "lock")
    monkeypatch.setattr(command, "running_ngspice", lambda: running)
    monkeypatch.setattr(command, "cores", lambda: cores)

    def sleep(seconds):
        raise Waited
    monkeypatch.setattr(command.time, "sleep", sleep)
    return command.Starter()


def test_first_run_of_a_bench_always_starts(monkeypatch, tmp_path):
    runs = starter(monkeypatch, tmp_path, running=9, cores=2)
    process = runs.start([sys.executable, "-c", "pass"], stdout=subprocess.DEVNULL)
    assert runs.finish(process)[0] == 0
    assert runs.own == 0


def test_further_runs_wait_for_a_free_core(monkeypatch, tmp_path):
    runs = starter(monkeypatch, tmp_path, running=2, cores=2)
    first = runs.start([sys.executable, "-c", "pass"])
    with pytest.raises(Waited):
        runs.start([sys.executable, "-c", "pass"])
    assert runs.own == 1
    runs.finish(first)

    # with one core free the second run starts at once
    runs = starter(monkeypatch, tmp_path, running=1, cores=2)
    first = runs.start([sys.executable, "-c", "pass"])
    second = runs.start([sys.executable, "-c", "exit(3)"])
    assert runs.own == 2
    assert runs.finish(second)[0] == 3
    assert runs.finish(first)[0] == 0
    assert runs.own == 0


def test_ngspice_count_is_a_count():
    assert command.running_ngspice() >= 0
    assert command.cores() >= 1
