from pathlib import Path

import pytest

from mixer_measure import placement

CASES = Path(__file__).resolve().parent / "cases"
TABLE = (CASES / "placement_table.txt").read_text()
NETLIST = CASES / "placement_netlist.spice"


def run(tmp_path, capsys, table=TABLE, netlist=NETLIST):
    path = tmp_path / "positions.txt"
    path.write_text(table)
    status = placement.main([str(path), str(netlist)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values, captured.err


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


def test_known_placement(tmp_path, capsys):
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    for name in ("gm_centroid_um", "quad_centroid_um", "load_mirror_um", "degeneration_mirror_um",
                 "isolation_mirror_um", "bleeder_mirror_um"):
        assert values[name] == pytest.approx(0.0, abs=1e-9)
    assert values["via_cuts_min"] == 4
    assert values["rf_p_ff"] == pytest.approx(2.0)
    assert values["rf_n_ff"] == pytest.approx(1.0)
    assert values["rf_imbalance_pct"] == pytest.approx(200.0 / 3.0)
    assert values["emit_imbalance_pct"] == pytest.approx(40.0)
    assert values["lo_imbalance_pct"] == pytest.approx(0.0)


def test_swapped_gm_units(tmp_path, capsys):
    # units at -7 and -5 change sides: p at -5 -1 3 5, n at -7 -3 1 7
    table = edit(TABLE, "device 1 unit npn -7 5", "device 1 unit npn -5 5")
    table = edit(table, "device 2 unit npn -5 5", "device 2 unit npn -7 5")
    status, values, _ = run(tmp_path, capsys, table)
    assert status == 0
    assert values["gm_centroid_um"] == pytest.approx(1.0)


def test_swapped_quad_pair(tmp_path, capsys):
    # the if_p diagonal becomes the left column: centroids (-2, 11) and (2, 11)
    table = edit(TABLE, "device 12 unit npn 2 12 if_p", "device 12 unit npn -2 12 if_p")
    table = edit(table, "device 10 unit npn -2 12 if_n", "device 10 unit npn 2 12 if_n")
    status, values, _ = run(tmp_path, capsys, table)
    assert status == 0
    assert values["quad_centroid_um"] == pytest.approx(4.0)


@pytest.mark.parametrize("moved", ["device 22 load resistor 1 16", "device 21 load resistor -1 16"])
def test_mirror_error_either_side(tmp_path, capsys, moved):
    shifted = {"device 22 load resistor 1 16": "device 22 load resistor 1.3 16.4",
               "device 21 load resistor -1 16": "device 21 load resistor -1.3 16.4"}[moved]
    status, values, _ = run(tmp_path, capsys, edit(TABLE, moved, shifted))
    assert status == 0
    assert values["load_mirror_um"] == pytest.approx(0.5)
    assert values["degeneration_mirror_um"] == pytest.approx(0.0, abs=1e-9)


def test_mirror_about_the_cell_axis(tmp_path, capsys):
    # a cell box that is not centred on x = 0 moves the axis to x = 1
    status, values, _ = run(tmp_path, capsys, edit(TABLE, "cell core -10 0 10 20", "cell core -8 0 10 20"))
    assert status == 0
    assert values["bleeder_mirror_um"] == pytest.approx(2.0)


def test_fewest_cuts_in_both_orders(tmp_path, capsys):
    lines = TABLE.splitlines()
    vias = [line for line in lines if line.startswith("via")]
    others = [line for line in lines if not line.startswith("via")]
    for order in (vias, vias[::-1]):
        status, values, _ = run(tmp_path, capsys, "\n".join(others + order) + "\n")
        assert status == 0
        # the 2-cut array sits on rf_p, which carries no DC and is not listed
        assert values["via_cuts_min"] == 4


def test_load_not_taken_from_the_capacitor(tmp_path, capsys):
    table = edit(TABLE, "device 21 load resistor -1 16 if_p,vdd\n", "")
    status, _, error = run(tmp_path, capsys, table)
    assert status == 1
    assert "load between vdd and if_p" in error


def test_missing_table_fails(tmp_path, capsys):
    status = placement.main([str(tmp_path / "none.txt"), str(NETLIST)])
    assert status == 1
    assert "no device table" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, netlist=tmp_path / "none.spice")
    assert status == 1
    assert "no extracted netlist" in error


@pytest.mark.parametrize("old, new", [
    ("device 5 unit npn 1 5", "device 5 unit npn one 5"),
    ("via Via1 -3 3 4 $1", "via Via1 -3 3 four $1"),
    ("device 25 capacitor capacitor", "device 25 capacitor inductor"),
    ("cell core -10 0 10 20", "cell core -10 0 10"),
])
def test_garbled_line_fails(tmp_path, capsys, old, new):
    status, _, error = run(tmp_path, capsys, edit(TABLE, old, new))
    assert status == 1
    assert "placement:" in error


def test_truncated_table_fails(tmp_path, capsys):
    status, _, _ = run(tmp_path, capsys, TABLE[: TABLE.index("device 13")])
    assert status == 1


def test_netlist_disagreeing_with_the_layout_fails(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(edit(NETLIST.read_text(), "X8 tank_n rf_n emit_n", "X8 tank_p rf_p emit_p"))
    status, _, error = run(tmp_path, capsys, netlist=netlist)
    assert status == 1
    assert "gm_p" in error
