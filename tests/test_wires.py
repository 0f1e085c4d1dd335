import math

import pytest

from fundax import wires


def run(tmp_path, name, text):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(text)
    return tmp_path / name


def test_movement_is_from_1x_to_2x():
    assert wires.movement(5.0, 4.0) == pytest.approx(-20.0)
    assert wires.movement(4.0, 5.0) == pytest.approx(25.0)
    assert wires.movement(-2.0, -1.0) == pytest.approx(50.0)
    assert wires.movement(None, 1.0) is None
    assert math.isinf(wires.movement(0.0, 1.0))


def test_table_marks_a_row_missed_at_2x(tmp_path):
    single = wires.values(run(tmp_path, "one", "row,where,value,unit,netlist\n"
                              "range_high,tt_0p70v_25c,5.8,GHz,schematic\n"))
    double = wires.values(run(tmp_path, "two", "row,where,value,unit,netlist\n"
                              "range_high,tt_0p70v_25c,4.35,GHz,schematic\n"))
    lines = wires.table(single, double).splitlines()
    line = next(text for text in lines if text.startswith("| range_high | tt_0p70v_25c"))
    assert "| 5.8 | 4.35 | -25.0 | missed |" in line
    line = next(text for text in lines if text.startswith("| range_high | ss_0p665v_125c"))
    assert "| no value | no value |  | no value |" in line


def test_stretch_row_is_labelled():
    text = wires.table({}, {})
    assert "| jitter_stretch | ss_0p665v_125c | at most 3.5 (stretch) |" in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(wires.WiresError):
        wires.values(tmp_path)


def test_garbled_value_fails(tmp_path):
    folder = run(tmp_path, "bad", "row,where,value\nrange_high,tt_0p70v_25c,fast\n")
    with pytest.raises(wires.WiresError):
        wires.values(folder)


def test_wrong_columns_fail(tmp_path):
    folder = run(tmp_path, "bad", "name,corner,figure\nrange_high,tt_0p70v_25c,5\n")
    with pytest.raises(wires.WiresError):
        wires.values(folder)


def log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_rows_left_out_of_values_come_from_the_logs(tmp_path):
    # values.csv drops a row whose other corner gave no value; the bench log still has it
    folder = run(tmp_path, "two", "row,where,value,unit,netlist\n"
                 "power,tt_0p70v_25c,2.6,mW,schematic\n")
    log(folder, "blocks", "ss_0p665v_125c", "# blocks at ss_0p665v_125c\ndco_fmax_ghz = 4.377\n")
    log(folder, "blocks", "tt_0p70v_25c", "dco_fmax_ghz = 5.79\nchain_power_mw = 9.9\n")
    found = wires.values(folder)
    assert found["range_high", "ss_0p665v_125c"] == pytest.approx(4.377)
    assert found["range_high", "tt_0p70v_25c"] == pytest.approx(5.79)
    assert found["power", "tt_0p70v_25c"] == pytest.approx(2.6)
    assert ("range_high", "ff_0p735v_m40c") not in found


def test_a_garbled_log_figure_is_no_value(tmp_path):
    folder = run(tmp_path, "two", "row,where,value,unit,netlist\n")
    log(folder, "blocks", "tt_0p70v_25c", "dco_fmax_ghz = nan\ndco_fmin_ghz = 2.9e\n")
    found = wires.values(folder)
    assert ("range_high", "tt_0p70v_25c") not in found
    line = next(text for text in wires.table({}, found).splitlines()
                if text.startswith("| range_high | tt_0p70v_25c"))
    assert line.endswith("| no value |")
