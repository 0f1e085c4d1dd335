import pathlib
import re
import shutil

import pytest

from fundax import datasheet

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet"
RUN = "signoff run of commit abc1234"
DOUBLE_RUN = "signoff-2x run of commit abc1234"


def make(tmp_path, double=True, area=CASES / "area.md", allow_missing_area=False, sheet="datasheet.md",
         single=CASES / "one"):
    path = tmp_path / "datasheet.md"
    shutil.copy(CASES / sheet, path)
    datasheet.generate(single, RUN, CASES / "two" if double else None, DOUBLE_RUN if double else None,
                       path, area, allow_missing_area)
    return path.read_text()


def line(text, start):
    return next(entry for entry in text.splitlines() if entry.startswith(start))


def cells(entry):
    return [cell.strip() for cell in entry.strip().strip("|").split("|")]


def test_margin_of_a_min_row_and_a_max_row(tmp_path):
    text = make(tmp_path)
    high = cells(line(text, "| range_high | tt_0p70v_25c |"))
    assert high[2:6] == ["at least 4.5 GHz", "5.8 GHz", "+1.3 GHz (+28.9 %)", "met"]
    low = cells(line(text, "| range_low | tt_0p70v_25c |"))
    assert low[2:6] == ["at most 3.5 GHz", "2.9 GHz", "+0.6 GHz (+17.1 %)", "met"]
    missed = cells(line(text, "| range_high | ff_0p735v_m40c |"))
    assert missed[3:6] == ["4.4 GHz", "-0.1 GHz (-2.2 %)", "not met"]


def test_margin_of_a_two_sided_row_is_the_tighter_side():
    row = {"min": 3.996, "max": 4.004}
    assert datasheet.margin(row, 4.003) == pytest.approx((0.001, 100 * 0.001 / 4.004))
    assert datasheet.margin(row, 3.997) == pytest.approx((0.001, 100 * 0.001 / 3.996))
    assert datasheet.margin({"min": 0, "max": None}, 0.12) == pytest.approx((0.12, None))


def test_a_missing_corner_is_no_figure_and_not_met(tmp_path):
    text = make(tmp_path)
    entry = cells(line(text, "| range_high | ss_0p665v_125c |"))
    assert entry[3:6] == ["no figure", "", "not met"]
    assert re.search(r"^11 of the \d+ binding row and corner pairs are met", text, re.M)


def test_2x_movement_is_from_1x_to_2x(tmp_path):
    text = make(tmp_path)
    assert cells(line(text, "| range_high | tt_0p70v_25c |"))[7:] == ["5.51 GHz", "-5.0"]
    assert cells(line(text, "| range_low | tt_0p70v_25c |"))[7:] == ["3 GHz", "+3.4"]
    assert cells(line(text, "| range_high | ss_0p665v_m40c |"))[7:] == ["not run", ""]
    assert cells(line(text, "| DCO with its codebufs |")) == ["DCO with its codebufs", "2.692", "2.4", "-10.8"]
    assert cells(line(text, "| total |")) == ["total", "2.878", "3.2", "+11.2"]


def test_without_a_2x_run_the_column_says_so(tmp_path):
    text = make(tmp_path, double=False)
    assert cells(line(text, "| range_high | tt_0p70v_25c |"))[7] == "2x run not given"
    assert cells(line(text, "| total |"))[2] == "2x run not given"
    assert "The 2x run is not given" in text


def test_sources(tmp_path):
    text = make(tmp_path)
    assert cells(line(text, "| jitter | ss_0p665v_125c |"))[6] == datasheet.ESTIMATED
    assert cells(line(text, "| jitter_stretch | ss_0p665v_125c |"))[6] == datasheet.ESTIMATED
    assert cells(line(text, "| bandwidth_low | tt_0p70v_25c |"))[6] == "model"
    assert cells(line(text, "| model_settling | tt_0p70v_25c |"))[6] == "model against the transistor run"
    assert cells(line(text, "| flow_route | tt_0p70v_25c |"))[6] == "routed layout"
    assert cells(line(text, "| transistor_at_rest | tt_0p70v_25c |"))[3:7] == \
        ["0 LSB", "+1 LSB (+100.0 %)", "met", "schematic, transistor run"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("blocks.unknown_figure")


def test_area_columns_by_header_and_total_from_its_row(tmp_path):
    text = make(tmp_path)
    assert "| dco | 1000 | estimated |" in text
    assert "| analog total | 1050 | estimated |" in text
    assert "| pll_ctrl | 1234.5 | 5678 | routed layout |" in text


def test_area_from_the_blocks_table_and_the_whole_pll_column(tmp_path):
    text = make(tmp_path, area=CASES / "area_two_tables.md")
    assert "| codebuf | 15.1 | estimated |" in text
    assert "| analog total | 259.1 | estimated |" in text


def test_area_without_a_total_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no total"):
        make(tmp_path, area=CASES / "area_no_total.md", allow_missing_area=True)


def test_missing_area_fails_unless_allowed(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        make(tmp_path, area=tmp_path / "none.md")
    with pytest.raises(datasheet.DatasheetError, match="flow bench"):
        make(tmp_path, single=CASES / "two")
    text = make(tmp_path, area=tmp_path / "none.md", single=CASES / "two", allow_missing_area=True)
    assert "The analog area is not measured in this run." in text
    assert "The logic's routed area is not measured in this run." in text


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        make(tmp_path, single=CASES / "garbled_values")


def test_garbled_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="dco_fmax_ghz"):
        make(tmp_path, single=CASES / "garbled_log", allow_missing_area=True)


def test_a_datasheet_without_markers_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        make(tmp_path, sheet="no_markers.md")


def outside(text):
    return re.split(r"<!-- generated: \w+ begin [^\n]*-->\n.*?(?=<!-- generated: \w+ end -->)", text, flags=re.S)


def test_text_outside_the_markers_is_kept(tmp_path):
    before = (CASES / "datasheet.md").read_text()
    after = make(tmp_path)
    assert outside(after) == outside(before)
    assert len(outside(before)) == 4
    assert after.endswith("<!-- generated: area end -->\nLast line without a newline")
    assert "(scripts/fundax/datasheet.py from the signoff run of commit abc1234, 2x from the " \
           "signoff-2x run of commit abc1234) -->" in after
    again = tmp_path / "datasheet.md"
    datasheet.generate(CASES / "one", RUN, CASES / "two", DOUBLE_RUN, again, CASES / "area.md")
    assert again.read_text() == after
