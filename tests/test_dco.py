"""Tests of the DCO band arithmetic."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import dco  # noqa: E402

GHZ = 1e9


def ghz(*pairs):
    return [(low * GHZ, high * GHZ) for low, high in pairs]


# band overlap

def test_overlap_known_answer():
    bands = ghz((3.0, 3.9), (3.4, 4.35), (3.8, 4.8), (4.2, 5.2))
    assert dco.band_overlap_pct(bands) == pytest.approx(100 * 0.5 / 0.95, abs=1e-6)


def test_overlap_picks_the_worst_pair_in_either_place():
    first_worst = ghz((3.0, 4.0), (3.5, 4.5), (3.6, 4.6))
    last_worst = ghz((3.0, 4.0), (3.1, 4.1), (3.6, 4.6))
    assert dco.band_overlap_pct(first_worst) == pytest.approx(50, abs=1e-6)
    assert dco.band_overlap_pct(last_worst) == pytest.approx(50, abs=1e-6)


def test_overlap_divides_by_the_wider_band_in_either_order():
    assert dco.band_overlap_pct(ghz((3.0, 4.0), (3.5, 5.5))) == pytest.approx(25, abs=1e-6)
    assert dco.band_overlap_pct(ghz((3.0, 5.0), (4.5, 5.0))) == pytest.approx(25, abs=1e-6)


def test_gap_is_negative():
    assert dco.band_overlap_pct(ghz((3.0, 3.6), (3.7, 4.6))) == pytest.approx(-100 * 0.1 / 0.9, abs=1e-6)


def test_pairs_outside_the_window_do_not_count():
    bands = ghz((3.0, 4.0), (3.9, 4.9), (4.85, 5.2))
    assert dco.band_overlap_pct(bands) == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("bands", [
    [],
    ghz((3.0, 4.0)),
    ghz((3.0, 4.0), (4.6, 3.9)),
    ghz((3.0, 4.0), (3.5, 3.5)),
    [(3.0e9, 4.0e9), (math.nan, 4.5e9)],
    [(3.0e9, 4.0e9), (3.5e9, 4.5e9, 5.0e9)],
    [(3.0e9, 4.0e9), ("3.5 GHz", 4.5e9)],
    [(-3.0e9, 4.0e9), (3.5e9, 4.5e9)],
    ghz((5.0, 6.0), (5.5, 6.5)),
])
def test_garbled_bands_raise(bands):
    with pytest.raises(ValueError):
        dco.band_overlap_pct(bands)


# worst over the nominal netlist and the seeds

def test_worst_overlap_in_both_orders():
    figures = {"nominal": 40.0, "seed1": 35.0, "seed2": 38.0}
    assert dco.worst_overlap(figures) == ("seed1", 35.0)
    assert dco.worst_overlap(dict(reversed(list(figures.items())))) == ("seed1", 35.0)
    assert dco.worst_overlap({"nominal": 30.0, "seed1": 45.0}) == ("nominal", 30.0)


@pytest.mark.parametrize("figures", [{}, {"nominal": 40.0, "seed1": math.nan}, {"seed1": "none"}])
def test_worst_overlap_garbled(figures):
    with pytest.raises(ValueError):
        dco.worst_overlap(figures)


# fine fit and code checks

def test_fine_quadratic_known_answer():
    a, b, c = 4.0e9, 1.9e6, 2.0e3
    points = [a + b * code + c * code ** 2 for code in (0, 32, 64)]
    assert dco.fine_quadratic(*points) == pytest.approx((a, b, c), rel=1e-9)


def test_fine_quadratic_garbled():
    with pytest.raises(ValueError):
        dco.fine_quadratic(4.0e9, math.inf, 4.1e9)
    with pytest.raises(ValueError):
        dco.fine_quadratic(4.0e9, 0.0, 4.1e9)


def test_cap_position_mid_band():
    low, high = 3.0e9, 4.0e9
    middle = 2 / (1 / low + 1 / high)
    assert dco._inverse_position(low, high, middle) == pytest.approx(15.5)
    assert dco._inverse_position(low, high, low) == pytest.approx(0)
    assert dco._inverse_position(low, high, high) == pytest.approx(31)


@pytest.mark.parametrize("codes", [(4, 0, 0), (0, 32, 0), (0, 0, 65), (-1, 0, 0), (0, 1.5, 0)])
def test_codes_out_of_range_raise_before_a_run(tmp_path, codes):
    with pytest.raises(ValueError):
        dco.measure(None, tmp_path, *codes)
