from fundax import crossings

GOOD = {"dco_fmin_ghz": 3.1, "dco_fmax_ghz": 4.9, "dco_overlap_pct": 30.0, "tdc_lsb_ps": 7.5,
        "tdc_monotonic": 1, "div_count_ok": 1, "div_retime_margin_ps": 40.0}


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and "crossing" not in line]


def test_all_rows_met_pass():
    text = crossings.table({"ff_0p665v_125c": dict(GOOD)})
    assert rows(text)[0].endswith("| pass |")


def test_range_high_miss_fails():
    text = crossings.table({"ss_0p735v_m40c": dict(GOOD, dco_fmax_ghz=4.31)})
    assert "4.31 (miss)" in text and rows(text)[0].endswith("| fail |")


def test_lsb_twice_too_large_fails():
    text = crossings.table({"ss_0p735v_m40c": dict(GOOD, tdc_lsb_ps=15.0)})
    assert "15 (miss)" in text


def test_missing_figure_and_error_fail():
    partial = {key: value for key, value in GOOD.items() if key != "div_count_ok"}
    text = crossings.table({"ss_0p665v_125c_fastrc": dict(partial, error="timestep too small")})
    assert "not run" in text and "fail: timestep too small" in text


def test_crossing_corner_takes_named_passives():
    corner = crossings.corner("ss_0p665v_125c_fastrc")
    assert corner.process == "ss" and corner.vdd == 0.665 and corner.temp == 125
    assert corner.params["rspread"] == 0.8 and corner.params["ref_rs"] == 160
