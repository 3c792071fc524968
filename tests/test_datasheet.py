import json
from pathlib import Path

import numpy as np
import pytest

from mixer_measure import datasheet
from mixer_measure.datasheet import DatasheetError
from synthetic import write_wrdata

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 2.625
temp = 85

[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 8
unit = "dB"
about = "conversion gain"

[[spec]]
name = "power"
figure = "conversion.power_mw"
max = 40
unit = "mW"
corners = ["tt"]
reason = "power is set at typical only"

[[spec]]
name = "irr_mismatch"
figure = "trim.irr_db"
min = 30
unit = "dB"
samples = 3
about = "rejection over mismatch"

[[spec]]
name = "nf"
figure = "noise.nf_dsb_db"
max = 12
unit = "dB"
stretch = true
about = "noise figure, an estimate from .noise"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"
"""

VALUES = """\
row,where,value,unit,netlist
gain,tt,11.0772,dB,schematic
gain,slow,9.5,dB,schematic
gain,fast,10.25,dB,schematic
power,tt,22.4354,mW,schematic
irr_mismatch,tt sample 1,41.5,dB,schematic
irr_mismatch,tt sample 2,33.25,dB,schematic
irr_mismatch,tt sample 3,38.0,dB,schematic
nf,tt,17.6,dB,schematic
nf,slow,18.5,dB,schematic
nf,fast,17.2,dB,schematic
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 8 | 9.5 | dB | slow | 9.5 | 11.077 | met on the schematic |
| power | at most 40 | 22.435 | mW | tt | 22.435 | 22.435 | met on the schematic |
| rejection over mismatch | at least 30 | 33.25 | dB | tt sample 2 | 33.25 | 41.5 | met on the schematic |
| noise figure, an estimate from .noise | at most 12 | 18.5 | dB | slow | 17.2 | 18.5 | missed on the schematic (stretch) |
| model_gain | at most 1 |  | dB |  |  |  | not measured |
"""

REPORT = {
    "version": "1.6c", "name": "mixer", "verdict": "OPEN", "not_run": [], "figures": {},
    "checks": {
        "spec": {"status": "open", "items": [
            {"name": "gain", "status": "pass", "text": "9.5 dB (at least 8) at slow"},
            {"name": "model_gain", "status": "fail", "text": "there is no [[bench]] named model yet",
             "pending": "the model is not built"}],
            "notes": ["stretch row nf, missed on the schematic: 18.5 dB (at most 12) at slow"]},
        "logic": {"status": "n/a", "items": [], "notes": ["no Liberty is given"]},
    },
}

EXTRACTED = "* The cells of bench x\n* gilbert_core, extracted by Magic\n.subckt gilbert_core\n"
SCHEMATIC = "* The cells of bench x\n* bias\n* gilbert_core\n.subckt gilbert_core\n"


def make_run(folder, values=VALUES, table=TABLE, report=REPORT, cells=EXTRACTED):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text(values)
    (folder / "spec/table.md").write_text(table)
    (folder / "report.json").write_text(json.dumps(report))
    for bench, points in (("conversion", ["tt", "slow", "fast"]), ("noise", ["tt", "slow", "fast"]),
                          ("trim", ["tt_sample_1", "tt_sample_2", "tt_sample_3"])):
        for point in points:
            (folder / "spec" / bench / point).mkdir(parents=True)
            (folder / "spec" / bench / point / "cells.spice").write_text(cells)
    config = folder / "mixer.toml"
    config.write_text(CONFIG)
    return folder, config


@pytest.fixture
def run(tmp_path):
    return datasheet.load_run(*make_run(tmp_path / "mixer"))


def test_row_table_lines(run):
    lines = datasheet.rows_table(run)
    assert lines[0] == ("| Row | Bench | Figure | Limit | tt | slow | fast | Unit | Source "
                        "| Status |")
    assert lines[2:] == [
        "| `gain` | conversion | conversion gain | at least 8 | 11.08 | 9.50 | 10.25 | dB "
        "| extracted core | met |",
        "| `power` | conversion | power | at most 40 | 22.44 |  |  | mW | extracted core | met |",
        "| `irr_mismatch` | trim | rejection over mismatch | at least 30 | worst 33.25 of 3 samples "
        "(33.25 to 41.50) |  |  | dB | extracted core | met |",
        "| `nf` | noise | noise figure, an estimate from .noise | at most 12 | 17.60 | 18.50 "
        "| 17.20 | dB | extracted core | missed (stretch) |",
        "| `model_gain` | model | model_gain | at most 1 | no value | no value | no value | dB |  "
        "| not measured |",
    ]


def test_noise_note_says_how_the_estimate_is_made(run):
    note = " ".join(" ".join(datasheet.noise_note(run)).split())
    assert "estimate from .noise" in note and "frozen at evenly spaced phases" in note
    assert "both sidebands" in note

    run.rows = [row for row in run.rows if row.bench != "noise"]
    assert datasheet.noise_note(run) == []


def test_worst_follows_the_limit_in_either_order(tmp_path):
    row_min = datasheet.Row("a", "trim.irr_db", minimum=30)
    row_max = datasheet.Row("b", "noise.nf_db", maximum=12)
    for numbers in ([41.5, 33.25, 38.0], [33.25, 41.5, 38.0], [38.0, 41.5, 33.25]):
        assert row_min.worst(numbers) == 33.25
        assert row_max.worst(numbers) == 41.5


def test_schematic_runs_are_labelled(tmp_path):
    run = datasheet.load_run(*make_run(tmp_path / "mixer", cells=SCHEMATIC))
    assert "| schematic | met |" in datasheet.rows_table(run)[2]


def test_open_rows_say_why(run):
    lines = datasheet.open_rows(run, {"nf": "the termination dominates"})
    assert [(row.name, status, said, reason) for row, status, said, reason in lines] == [
        ("nf", "missed (stretch)", "18.5 dB (at most 12) at slow", "the termination dominates"),
        ("model_gain", "not measured", "there is no [[bench]] named model yet",
         "the model is not built"),
    ]


def test_source_needs_a_told_core(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* bias\n")
    with pytest.raises(DatasheetError, match="extracted"):
        datasheet.source_of(tmp_path)
    with pytest.raises(DatasheetError, match="neither"):
        datasheet.source_of(tmp_path / "absent")


@pytest.mark.parametrize("values, message", [
    (VALUES.replace("gain,slow,9.5", "gain,slow,high"), "'high' is not a number"),
    (VALUES.replace("gain,slow,9.5", "gain,slow,nan"), "not finite"),
    (VALUES + "gain_extra,tt,1.0,dB,schematic\n", "unknown row 'gain_extra'"),
    (VALUES.replace("gain,fast", "gain,hot"), "unknown point 'hot'"),
    (VALUES.replace("power,tt,22.4354,mW", "power,tt,22.4354,W"), "in 'W'"),
    (VALUES + "gain,tt,11.0,dB,schematic\n", "a second value of gain at tt"),
    (VALUES.replace("row,where", "name,where"), "header"),
    (VALUES.replace(",dB,schematic\ngain,slow", ",dB\ngain,slow"), "4 fields"),
])
def test_garbled_values_fail(tmp_path, values, message):
    folder, config = make_run(tmp_path / "mixer", values=values)
    with pytest.raises(DatasheetError, match=message):
        datasheet.load_run(folder, config)


@pytest.mark.parametrize("table, message", [
    (TABLE.replace("| met on the schematic |\n| power", "| fine |\n| power"), "unknown status"),
    (TABLE.replace("at least 8", "at least 7"), "differs from its configuration"),
    (TABLE.replace("| power |", "| supply power |"), "no line for row power"),
    (TABLE.replace("| Row |", "| Name |"), "header"),
])
def test_garbled_table_fails(tmp_path, table, message):
    folder, config = make_run(tmp_path / "mixer", table=table)
    with pytest.raises(DatasheetError, match=message):
        datasheet.load_run(folder, config)


@pytest.mark.parametrize("name", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_input_fails(tmp_path, name):
    folder, config = make_run(tmp_path / "mixer")
    (folder / name).unlink()
    with pytest.raises(DatasheetError, match=name):
        datasheet.load_run(folder, config)


def test_report_without_checks_fails(tmp_path):
    folder, config = make_run(tmp_path / "mixer", report={"version": "1.6c", "name": "mixer"})
    with pytest.raises(DatasheetError, match="verdict, checks"):
        datasheet.load_run(folder, config)


def test_printed_figures_once_each(tmp_path):
    (tmp_path / "command.log").write_text("irr_db = 41.25\nphase_code = 15\n* a comment\n")
    assert datasheet.printed(tmp_path, ("irr_db", "phase_code")) == {"irr_db": 41.25,
                                                                     "phase_code": 15.0}
    with pytest.raises(DatasheetError, match="gain_code printed 0 times"):
        datasheet.printed(tmp_path, ("gain_code",))
    (tmp_path / "command.log").write_text("irr_db = 41.25\nirr_db = 40\n")
    with pytest.raises(DatasheetError, match="irr_db printed 2 times"):
        datasheet.printed(tmp_path, ("irr_db",))
    (tmp_path / "command.log").write_text("irr_db = nan\n")
    with pytest.raises(DatasheetError, match="not a finite number"):
        datasheet.printed(tmp_path, ("irr_db",))


def test_trim_folders_without_a_model_are_named(tmp_path, capsys):
    folder, config = make_run(tmp_path / "mixer")
    pending = tmp_path / "pending"
    pending.write_text("# open\nmixer:spec:model_gain   the model is not built\n")
    core, core_config = make_run(tmp_path / "core")
    status = datasheet.main(["--signoff", str(folder), "--core", str(core), "--config", str(config),
                             "--core-config", str(core_config), "--pending", str(pending),
                             "--out", str(tmp_path / "doc")])
    error = capsys.readouterr().err
    assert status == 1
    assert "mixer/spec/trim/tt_sample_2/model.params" in error
    assert "mixer/spec/model/tt/model.params" in error
    assert "conversion/tt/conversion.dat" in error
    assert not (tmp_path / "doc").exists()


def test_tank_columns_are_required(tmp_path):
    time = np.linspace(0, 1e-9, 2001)
    columns = {"time": time, "rf": 0 * time, "if": 0 * time}
    write_wrdata(tmp_path / "conversion.dat", columns)
    with pytest.raises(DatasheetError, match="tank_i_p or tank_i_n"):
        datasheet.read_tank(tmp_path)
    write_wrdata(tmp_path / "conversion.dat", {**columns, "tank_i_p": time, "tank_i_n": time})
    assert datasheet.read_tank(tmp_path).names[-1] == "tank_i_n"
    short = time[time < 50e-12]
    write_wrdata(tmp_path / "conversion.dat", {"time": short, "tank_i_p": short, "tank_i_n": short})
    with pytest.raises(DatasheetError, match="shorter than 3 LO periods"):
        datasheet.read_tank(tmp_path)


def test_sweep_meets_the_model_at_its_own_if(tmp_path):
    params = ROOT / "tests/cases/model/tt.params"
    band, lattice = datasheet.sweep(params, 15, 17, tmp_path)
    assert len(band) == datasheet.SWEEP_POINTS and len(lattice) == 1024
    # mid-scale of the fitted tt model, as model_point prints it
    assert lattice[16, 16] == pytest.approx(40.215233, abs=1e-4)
    assert band[100e6][1] == pytest.approx(lattice[15, 17], abs=1e-4)
    assert band[50e6][1] < band[100e6][1] - 10


def test_reach_row_names_the_network_model(run):
    row = datasheet.Row("phase_reach", "reach.phase_reach_deg", minimum=10)
    folder = run.run_folder("reach", datasheet.Point("tt"))
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    assert run.source(row, datasheet.Point("tt")) == \
        "model of the IF network from AC runs (extracted core)"


def test_trim_table_shows_the_model_error_at_the_codes(tmp_path):
    figures = {"irr_db": 45.7, "irr_untrimmed_db": 25.7, "phase_code": 18, "gain_code": 19,
               "predicted_irr_db": 46.0, "gain_db": 10.84, "trimmed_gain_error_db": 0.0123,
               "trimmed_amplitude_error_db": 0.003, "trimmed_phase_error_deg": 0.0081}
    point = datasheet.TrimPoint(datasheet.Point("slow"), figures, tmp_path, "extracted core",
                                tmp_path)
    assert datasheet.trim_table([point])[2] == (
        "| slow | 18 | 19 | 46.00 | 45.70 | 25.70 | 10.84 | 0.012 dB, 0.003 dB, 0.008 deg "
        "| extracted core |")


def test_detector_table_shows_both_searches_codes(tmp_path):
    figures = {"irr_db": 44.48, "phase_code": 18, "gain_code": 19, "detector_phase_code": 17,
               "detector_gain_code": 19, "detector_readings": 23, "irr_detector_db": 41.25,
               "compare_budget_db": 0.0963}
    point = datasheet.TrimPoint(datasheet.Point("slow"), figures, tmp_path, "extracted core",
                                tmp_path)
    assert datasheet.detector_table([point])[2] == (
        "| slow | 18, 19 | 17, 19 | 23 | 41.25 | 44.48 | 0.096 | extracted core |")


def test_detector_plot_needs_the_trim_runs_detector_files(tmp_path):
    figures = {"floor_mv": 0.43}
    point = datasheet.TrimPoint(datasheet.Point("tt"), figures, tmp_path, "schematic", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="file not found"):
        datasheet.plot_detector({"tt": point}, tmp_path / "detector.png")
