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


# rough tt law

def test_guess_steps_with_each_code():
    assert dco.guess(0, 0, 32) == pytest.approx(2.98e9, rel=1e-3)
    assert dco.guess(1, 0, 32) / dco.guess(0, 0, 32) == pytest.approx(1.161, rel=1e-6)
    assert dco.guess(2, 31, 32) / dco.guess(2, 0, 32) == pytest.approx(dco.RATIO, rel=1e-6)
    assert dco.guess(0, 15, 64) > dco.guess(0, 15, 0)


# one run, with ngspice replaced

GOOD = {"dco_freq": 4.0e9, "dco_power": 2e-3, "outbuf_power": 1e-4, "divbuf_power": 1e-5,
        "stopped_level": 1.0}


def test_measure_refuses_a_ring_that_is_not_stopped_high(tmp_path, monkeypatch):
    monkeypatch.setattr(dco.ngspice, "run", lambda *args, **kwargs: {**GOOD, "stopped_level": 0.4})
    with pytest.raises(dco.DcoError):
        dco.measure(None, tmp_path, 0, 0, 0, fguess=4e9)


def test_measure_refines_the_step_after_an_abort(tmp_path, monkeypatch):
    calls = []

    def run(deck, workdir, design, params, expected):
        calls.append(dict(params))
        if len(calls) == 1:
            (workdir / "run.log").write_text("timestep too small\nmeasure tfirst: out of interval\n")
            raise dco.ngspice.SimError("measure tfirst failed")
        return GOOD

    monkeypatch.setattr(dco.ngspice, "run", run)
    result = dco.measure(None, tmp_path, 1, 2, 3, fguess=4e9, max_step=2e-12, divider=True)
    assert result["f_hz"] == 4.0e9
    assert float(calls[1]["tmax"]) == pytest.approx(2e-12 / 1.5, rel=1e-3)
    assert calls[1]["window"] == calls[0]["window"]
    assert calls[0]["divider"] == 1


def test_measure_gives_a_short_run_more_time(tmp_path, monkeypatch):
    calls = []

    def run(deck, workdir, design, params, expected):
        calls.append(dict(params))
        if len(calls) == 1:
            (workdir / "run.log").write_text("measure tlast: out of interval\n")
            raise dco.ngspice.SimError("measure tlast failed")
        return GOOD

    monkeypatch.setattr(dco.ngspice, "run", run)
    dco.measure(None, tmp_path, 0, 0, 0, fguess=4e9)
    assert float(calls[1]["window"]) < float(calls[0]["window"])
    assert calls[1]["tmax"] == calls[0]["tmax"]
    assert calls[0]["divider"] == 0


# preset against a synthetic ring

KFINE = 1.8e6


def synthetic(offset):
    """A ring whose loop-deck runs are `offset` faster than the band sweep's."""
    def measure(design, workdir, leg, cap, fine, fguess=None, cycles=dco.CYCLES, max_step=None,
                divider=False, **kwargs):
        f = dco.guess(leg, cap, dco.FINE_MID) + KFINE * (fine - dco.FINE_MID)
        if max_step:
            assert divider and max_step == dco.PRESET_MAX_STEP and cycles == dco.LOOP_CYCLES
            f *= 1 + offset
        return {"f_hz": f, "dco_w": 2e-3, "outbuf_w": 1e-4, "divbuf_w": 1e-5, "cpu_s": 0.0}
    return measure


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_preset_sets_fine_at_the_loop_step(tmp_path, monkeypatch, offset):
    monkeypatch.setattr(dco, "measure", synthetic(offset))
    table = [(dco.guess(leg, 0, 32), dco.guess(leg, 31, 32)) for leg in range(dco.LEGS)]
    codes = dco.preset(None, tmp_path, 4.0e9, table=table)
    assert abs(codes["f_hz"] - 4.0e9) <= KFINE * (1 + abs(offset)) / 2
    assert codes["kfine_hz"] == pytest.approx(KFINE, rel=1e-9)
    fast = dco.preset(None, tmp_path, 4.0e9, table=table, max_step=None)
    assert (codes["fine"] - fast["fine"]) * offset < 0
    assert abs(codes["fine"] - fast["fine"]) >= 3


@pytest.mark.parametrize("offset", [0.011, -0.011])
def test_preset_moves_the_cap_code_for_a_ring_a_cap_step_away(tmp_path, monkeypatch, offset):
    # 44 MHz is 24 fine codes, so the band sweep's cap code leaves the fine code outside 16 to 48
    monkeypatch.setattr(dco, "measure", synthetic(offset))
    table = [(dco.guess(leg, 0, 32), dco.guess(leg, 31, 32)) for leg in range(dco.LEGS)]
    codes = dco.preset(None, tmp_path, 4.0e9, table=table)
    sweep = dco.preset(None, tmp_path, 4.0e9, table=table, max_step=None)
    assert 16 <= codes["fine"] <= 48
    assert (codes["cap"] - sweep["cap"]) * offset < 0
    assert abs(codes["f_hz"] - 4.0e9) <= KFINE * (1 + abs(offset)) / 2


def test_preset_without_a_band_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "measure", synthetic(0.0))
    with pytest.raises(dco.DcoError):
        dco.preset(None, tmp_path, 9.0e9, table=[(3.0e9, 4.0e9), (3.5e9, 4.5e9)])


# channel coverage

def test_uncovered_known_answer():
    ends = [(2.9e9, 3.7e9), (3.4e9, 4.2e9), (3.9e9, 4.9e9), (4.5e9, 5.7e9)]
    assert dco.uncovered(ends) == []
    assert dco.uncovered(ends[:2]) == [4.25e9, 4.5e9]


def test_uncovered_finds_a_gap_and_the_top():
    assert dco.uncovered([(3.4e9, 3.8e9), (4.1e9, 4.377e9)]) == [4.0e9, 4.5e9]
    assert dco.uncovered([(4.1e9, 4.377e9), (3.4e9, 3.8e9)]) == [4.0e9, 4.5e9]


@pytest.mark.parametrize("ends", [[], [(3.0e9, float("nan"))], [(4.0e9, 3.0e9)], [(3.0e9,)], [(-1.0, 4.6e9)]])
def test_uncovered_refuses_a_bad_table(ends):
    with pytest.raises(dco.DcoError):
        dco.uncovered(ends)


# step-halving error

def test_step_codes_known_answer_in_both_orders():
    assert dco.step_codes(4.000e9, 4.004e9, 1.4e6) == pytest.approx(4 / 1.4, rel=1e-9)
    assert dco.step_codes(4.004e9, 4.000e9, 1.4e6) == pytest.approx(-4 / 1.4, rel=1e-9)
    assert dco.step_codes(4.0e9, 4.0e9, 1.4e6) == 0


@pytest.mark.parametrize("figures", [
    (4.000e9, 4.004e9, 0.0),
    (4.000e9, 4.004e9, -1.4e6),
    (math.nan, 4.004e9, 1.4e6),
    (4.000e9, math.nan, 1.4e6),
    (4.000e9, math.inf, 1.4e6),
    (0.0, 4.004e9, 1.4e6),
    (4.000e9, -4.004e9, 1.4e6),
    (4.000e9, 4.004e9, math.nan),
])
def test_step_codes_refuse_bad_figures(figures):
    with pytest.raises(dco.DcoError):
        dco.step_codes(*figures)


def test_fine_gain_carried_across_the_table():
    table = ghz((3.0, 3.8), (3.5, 4.4), (4.0, 5.1))
    assert dco.carried_fine_gain(table, 1.4e6, 2, 4.5e9, 2, 4.5e9) == pytest.approx(1.4e6)
    assert dco.carried_fine_gain(table, 1.4e6, 2, 4.5e9, 2, 4.0e9) == pytest.approx(1.4e6 * (4 / 4.5) ** 2)
    span = (1 / 3.5 - 1 / 4.4) / (1 / 4.0 - 1 / 5.1)
    assert dco.carried_fine_gain(table, 1.4e6, 2, 4.0e9, 1, 4.0e9) == pytest.approx(1.4e6 * span)
    with pytest.raises(dco.DcoError):
        dco.carried_fine_gain(table, 0.0, 2, 4.5e9, 1, 4.0e9)


def test_step_error_runs_the_preset_code_at_the_sweep_step_and_half(tmp_path, monkeypatch):
    calls = []

    def measure(design, workdir, leg, cap, fine, fguess=None, cycles=dco.CYCLES, max_step=None, **kwargs):
        calls.append((leg, cap, fine, fguess, cycles, max_step))
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "run.log").write_text("dco_freq = 4e9\n")
        f = 4.0e9 * (1 - 1e11 * max_step)
        return {"f_hz": f, "max_step_s": max_step}

    monkeypatch.setattr(dco, "measure", measure)
    table = [(dco.guess(leg, 0, 32), dco.guess(leg, 31, 32)) for leg in range(dco.LEGS)]
    leg, position = dco.nearest_band(table, 4.0e9)
    result = dco.step_error(None, tmp_path, table, 1.4e6, leg, 4.0e9)
    assert [call[:3] for call in calls] == [(leg, round(position), 32)] * 2
    assert calls[0][3] == calls[1][3] and calls[0][4] == calls[1][4] == dco.CYCLES
    assert calls[0][5] == pytest.approx(1 / (50 * calls[0][3]))
    assert calls[1][5] == pytest.approx(calls[0][5] / 2)
    assert result["codes"] > 0 and result["trtol"] == 7
    assert result["half_step_s"] == pytest.approx(result["step_s"] / 2)


def test_step_error_refuses_a_bench_at_trtol_1(tmp_path, monkeypatch):
    def measure(design, workdir, *args, max_step=None, **kwargs):
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "run.log").write_text("Reducing trtol to 1 for xspice 'A' devices\n")
        return {"f_hz": 4.0e9, "max_step_s": max_step}

    monkeypatch.setattr(dco, "measure", measure)
    table = [(dco.guess(leg, 0, 32), dco.guess(leg, 31, 32)) for leg in range(dco.LEGS)]
    with pytest.raises(dco.DcoError):
        dco.step_error(None, tmp_path, table, 1.4e6, 1, 4.0e9)
