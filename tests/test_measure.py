"""Tests of the waveform and edge-time measurements."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import measure  # noqa: E402
from fundax.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = 4e9


def bessel_j(order, x):
    """Bessel function of the first kind from its power series."""
    return sum((-1) ** m * (x / 2) ** (2 * m + order) / (math.factorial(m) * math.factorial(m + order))
               for m in range(30))


def uneven_axis(span, step, seed=1):
    """Strictly increasing time axis with steps spread from 0.5 to 1.5 times step."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(span / step)) * step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * span / t[-1]


# read_wrdata

def test_read_wrdata_capture():
    data = measure.read_wrdata(CASES / "short.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert len(data["time"]) == 8
    assert data["time"][3] == pytest.approx(4e-13, rel=1e-9, abs=0)
    assert data["v(a)"][1] == pytest.approx(2.19911471e-04, rel=1e-9, abs=0)
    assert data["i(V1)"][7] == pytest.approx(-1.40255926e-05, rel=1e-9, abs=0)


def test_read_wrdata_missing_vector():
    data = measure.read_wrdata(CASES / "short.txt")
    with pytest.raises(MeasureError):
        data["v(div)"]


def test_read_wrdata_cut_row():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "garbled.txt")


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["text", "nan", "extra", "backwards", "repeat", "names", "empty"])
def test_read_wrdata_garbled(tmp_path, damage):
    lines = (CASES / "short.txt").read_text().splitlines()
    if damage == "text":
        lines[4] = lines[4].replace("e-04", "e-O4")
    elif damage == "nan":
        lines[4] = lines[4].replace(lines[4].split()[2], "nan")
    elif damage == "extra":
        lines[4] += " 1.0"
    elif damage == "backwards":
        lines[4], lines[5] = lines[5], lines[4]
    elif damage == "repeat":
        lines[5] = lines[4]
    elif damage == "names":
        lines = lines[1:]
    elif damage == "empty":
        lines = lines[:1]
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_one_scale_each(tmp_path):
    # Without wr_singlescale every vector brings its own time column
    path = tmp_path / "scales.txt"
    path.write_text(" time v(a) time v(b)\n 0 0 0 0\n 1e-12 1 1e-12 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# Edges and sampling

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, -1) == pytest.approx([1.75, 3.75])


def test_crossings_on_a_sample():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, -1) == pytest.approx([3.0])


def test_crossings_count_at_4ghz():
    t = uneven_axis(64e-9, 1e-12)
    v = 0.35 * (1 + np.tanh(np.sin(2 * np.pi * F_OUT * t + 0.3) / 0.15))
    edges = measure.crossings(t, v, 0.35)
    assert len(edges) == 256
    assert edges[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * F_OUT), abs=0.1e-12)


def test_crossings_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, direction=0)


def test_sample_at():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([10, 20, 30, 40])
    assert list(measure.sample_at(t, v, [0.5, 1.0, 2.9])) == [20, 30, 40]
    with pytest.raises(MeasureError):
        measure.sample_at(t, v, [3.0])
    with pytest.raises(MeasureError):
        measure.sample_at(t, v, [-0.1])


def test_mean_frequency():
    edges = np.arange(33) / F_OUT + 1.3e-9
    assert measure.mean_frequency(edges) == pytest.approx(F_OUT)
    with pytest.raises(MeasureError):
        measure.mean_frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.mean_frequency([])
    with pytest.raises(MeasureError):
        measure.mean_frequency([2e-9, 1e-9, 3e-9])


# Divider count

def test_cycles_per_period_aligned():
    # Output edges fall exactly on DIV edges, which must count in the period they open
    out = np.arange(64) * 0.25
    div = np.array([0.0, 4.0, 8.0, 12.0, 16.0])
    assert list(measure.cycles_per_period(out, div)) == [16, 16, 16, 16]
    assert measure.count_ok(out, div, 16)
    assert not measure.count_ok(out, div, 15)
    assert not measure.count_ok(out, div, 32)


def test_count_ok_missing_and_extra_edge():
    out = np.arange(65) * 0.25 + 0.1
    div = np.array([0.0, 4.0, 8.0, 12.0, 16.0])
    missing = np.delete(out, 20)
    extra = np.sort(np.append(out, 9.0))
    assert list(measure.cycles_per_period(missing, div)) == [16, 15, 16, 16]
    assert list(measure.cycles_per_period(extra, div)) == [16, 16, 17, 16]
    assert not measure.count_ok(missing, div, 16)
    assert not measure.count_ok(extra, div, 16)


def test_count_without_period():
    with pytest.raises(MeasureError):
        measure.count_ok(np.arange(10.0), [3.0], 16)


# Reference spur

def phase_modulated(t, index):
    phase = 2 * np.pi * F_OUT * t + index * np.sin(2 * np.pi * F_REF * t)
    return 0.35 * (1 + np.tanh(np.sin(phase) / 0.15))


@pytest.mark.parametrize("index", [0.05, 0.2])
def test_spur_phase_modulation(index):
    t = uneven_axis(16 * T_REF, 1e-12)
    expected = 20 * math.log10(bessel_j(1, index) / bessel_j(0, index))
    spur = measure.spur_dbc(t, phase_modulated(t, index), F_OUT, F_REF)
    assert spur == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("lower, upper", [(0.003, 0.01), (0.01, 0.003)])
def test_spur_picks_larger_side(lower, upper):
    t = uneven_axis(16 * T_REF, 1e-12)
    v = (np.sin(2 * np.pi * F_OUT * t)
         + lower * np.sin(2 * np.pi * (F_OUT - F_REF) * t)
         + upper * np.sin(2 * np.pi * (F_OUT + F_REF) * t))
    assert measure.spur_dbc(t, v, F_OUT, F_REF) == pytest.approx(-40.0, abs=0.1)


def test_spur_uneven_record():
    # The carrier and both sidebands fall between bins, which only the window keeps apart
    t = uneven_axis(16.1 * T_REF, 1e-12)
    v = (np.sin(2 * np.pi * F_OUT * t)
         + 0.003 * np.sin(2 * np.pi * (F_OUT - F_REF) * t)
         + 0.01 * np.sin(2 * np.pi * (F_OUT + F_REF) * t))
    assert measure.spur_dbc(t, v, F_OUT, F_REF) == pytest.approx(-40.0, abs=0.5)


def test_spur_short_record():
    t = uneven_axis(2 * T_REF, 1e-12)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, phase_modulated(t, 0.05), F_OUT, F_REF)


# Lock detection

def test_lock_index():
    errors = [5, 3] + [1, 0, -1] * 21 + [-2] + [0] * 64 + [3]
    assert measure.lock_index(errors) == 130
    assert measure.lock_index(errors, window=63) == 65
    assert measure.lock_index(errors, tolerance=2) == 66
    assert measure.lock_index(errors[:129]) is None


def test_lock_index_garbled():
    with pytest.raises(MeasureError):
        measure.lock_index([0] * 30 + [float("nan")] + [0] * 70)


# Correction sign

def test_sign_ok():
    before = [32, 33] * 8
    rising = before + [33, 34, 35, 36, 36, 35, 35, 35]
    falling = before + [32, 31, 30, 30, 30, 31, 31, 31]
    assert measure.sign_ok(rising, 16, +1)
    assert not measure.sign_ok(rising, 16, -1)
    assert measure.sign_ok(falling, 16, -1)
    assert not measure.sign_ok(falling, 16, +1)


def test_sign_ok_first_move_against_sum():
    wrong_start = [32] * 16 + [33, 31, 28, 28, 28]
    assert not measure.sign_ok(wrong_start, 16, +1)
    assert not measure.sign_ok(wrong_start, 16, -1)
    assert not measure.sign_ok([32] * 24, 16, +1)


def test_sign_ok_bad_input():
    with pytest.raises(MeasureError):
        measure.sign_ok([32] * 24, 16, 0)
    with pytest.raises(MeasureError):
        measure.sign_ok([32] * 24, 24, +1)
    with pytest.raises(MeasureError):
        measure.sign_ok([32] * 20 + [float("nan")] * 4, 16, +1)
