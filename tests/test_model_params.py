"""Tests of the model's parameters from block bench figures."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402
from model.plant import DcoTable, ModelError  # noqa: E402

TABLE = DcoTable([2.24e-12, 1.95e-12, 1.69e-12, 1.48e-12], [154.7, 153.6, 152.6, 151.0], 16.24, 0.049)
# what dco.bands measures: slow and fast ends, band ends at mid fine, and the widest leg's four
CODES = [(0, 0, 0), (3, 31, 64)] + [(leg, cap, 32) for leg in range(4) for cap in (0, 31)] \
    + [(3, 15, 32), (3, 16, 32), (3, 15, 0), (3, 15, 64)]


def _points(table=TABLE):
    return {code: table.frequency(*code) for code in CODES}


def test_fit_recovers_a_table_of_its_own_form():
    table, fit = params.fit_dco(_points())
    assert fit["error_max_pct"] < 1e-9
    assert table.msb_weight == pytest.approx(16.24, rel=1e-6)
    assert table.fine_weight == pytest.approx(0.049, rel=1e-6)
    assert table.resistance == pytest.approx(TABLE.resistance, rel=1e-6)
    for code in ((1, 23, 42), (2, 5, 0), (0, 31, 64)):
        assert table.frequency(*code) == pytest.approx(TABLE.frequency(*code), rel=1e-9)


@pytest.mark.parametrize("code, factor", [((3, 16, 32), 1.002), ((0, 0, 0), 0.997)])
def test_fit_reports_a_point_off_its_form(code, factor):
    points = _points()
    points[code] *= factor
    _, fit = params.fit_dco(points)
    assert 0.03 < fit["error_max_pct"] < 100 * abs(factor - 1)
    assert abs(fit["errors_pct"][code]) > 0.03


def test_fit_refuses_missing_or_garbled_points():
    for drop in ((1, 0, 32), (3, 15, 64)):
        points = _points()
        del points[drop]
        with pytest.raises(ModelError):
            params.fit_dco(points)
    for bad in (math.nan, -4e9, "fast"):
        points = _points()
        points[2, 31, 32] = bad
        with pytest.raises(ModelError):
            params.fit_dco(points)
    with pytest.raises(ModelError):
        params.fit_dco({**_points(), (4, 0, 32): 4e9})
    with pytest.raises(ModelError):
        params.fit_dco({**_points(), "l0c0": 4e9})


def _figures():
    bands = {"points_hz": _points()}
    converter = {"transitions_ps": [10 + 7 * k for k in range(16)], "lsb_ps": 7.0}
    counts = {"start_cycles": 1, "delay_ps": 66.3}
    retime = {"ckr_delay_max_ps": 41.0, "margin_ps": 160.0}
    return bands, converter, counts, retime


def test_plant_params_take_every_block_figure():
    plant = params.plant_params(*_figures())
    assert plant.dco.frequency(1, 23, 42) == pytest.approx(TABLE.frequency(1, 23, 42), rel=1e-9)
    assert plant.tdc.transitions[7] == pytest.approx(59e-12)
    assert plant.tdc.lsb == pytest.approx(7e-12)
    assert (plant.start_cycles, plant.div_delay, plant.ckr_delay) == (1, pytest.approx(66.3e-12),
                                                                      pytest.approx(41e-12))


@pytest.mark.parametrize("which, key, value", [
    (0, "points_hz", None), (1, "transitions_ps", [10 + 7 * k for k in range(15)]),
    (1, "transitions_ps", [10] * 16), (1, "transitions_ps", None), (2, "start_cycles", 1.5),
    (2, "delay_ps", None), (2, "delay_ps", "slow"), (3, "ckr_delay_max_ps", None),
    (3, "ckr_delay_max_ps", math.inf),
])
def test_plant_params_refuse_a_missing_or_garbled_figure(which, key, value):
    figures = _figures()
    if value is None:
        del figures[which][key]
    else:
        figures[which][key] = value
    with pytest.raises(ModelError):
        params.plant_params(*figures)


def test_divider_params_alone():
    _, _, counts, retime = _figures()
    assert params.divider_params(counts, retime) == {
        "start_cycles": 1, "div_delay": pytest.approx(66.3e-12), "ckr_delay": pytest.approx(41e-12)}


@pytest.mark.parametrize("which, key, value", [
    (0, "start_cycles", 0), (0, "start_cycles", "one"), (0, "delay_ps", -5.0),
    (1, "ckr_delay_max_ps", None),
])
def test_divider_params_refuse_a_missing_or_garbled_figure(which, key, value):
    figures = list(_figures()[2:])
    if value is None:
        del figures[which][key]
    else:
        figures[which][key] = value
    with pytest.raises(ModelError):
        params.divider_params(*figures)
