"""Tests of the per-channel loop gains and of the loop filter's design gains."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import loop  # noqa: E402
from model import channels, zdomain  # noqa: E402
from model.plant import DcoTable, Params, Tdc  # noqa: E402

TABLE = DcoTable([2.24e-12, 1.95e-12, 1.69e-12, 1.48e-12], [154.7, 153.6, 152.6, 151.0], 16.24, 0.049)
LSB = 7e-12


def _params(div_delay=66e-12, ckr_delay=38e-12):
    return Params(TABLE, Tdc.uniform(LSB, 59e-12), 1, div_delay, ckr_delay)


def test_codes_land_within_half_a_fine_step_near_mid_band():
    for n in channels.CHANNELS:
        leg, cap, fine = channels.codes(TABLE, n)
        step = TABLE.fine_gain(leg, cap, fine)
        assert abs(TABLE.frequency(leg, cap, fine) - n * 250e6) <= 0.5 * step * 1.01
        assert 4 <= cap <= 27


def test_loop_gain_of_the_planning_numbers():
    leg, cap, fine = channels.codes(TABLE, 16)
    kfine = TABLE.fine_gain(leg, cap, fine)
    assert channels.loop_gain(TABLE, LSB, leg, cap, fine, 16) == pytest.approx(16 * kfine / (4e9 ** 2 * LSB))


@pytest.mark.parametrize("div_delay, ckr_delay", [(66e-12, 38e-12), (90e-12, 55e-12)])
def test_late_is_the_pclk_fall_after_refb_plus_the_rtflop(div_delay, ckr_delay):
    # DIV rises div_delay after the PCLK rise of count 0, and PCLK falls one DCO period later
    params = _params(div_delay, ckr_delay)
    lock = params.tdc.lock_interval()
    wait = 1 / 4e9 - div_delay - lock
    assert wait > 0
    late = channels.late(params, *channels.codes(TABLE, 16), 16)
    assert late == pytest.approx((wait + ckr_delay) * 250e6, rel=1e-6)


def test_cases_cover_every_start_and_change_at_both_trim_errors():
    cases = channels.cases(_params(), trim_error=0.03)
    assert len(cases) == 2 * (5 + 20)
    starts = [c for c in cases if c.start == c.end]
    assert all(abs(c.loop_gain / c.trim - 1) < 0.02 for c in starts)
    changes = [c.loop_gain for c in cases if c.start != c.end]
    assert 0.9 < min(changes) < 0.97 and 1.03 < max(changes) < 1.1


def test_design_gains_meet_the_bandwidth_and_peaking_rows_over_the_gain_spread():
    for loop_gain in (0.94, 1.0, 1.06):
        for late in (0.0, 0.1):
            bandwidth, peaking = zdomain.response(*zdomain.gains(loop.KP, loop.KI, loop_gain), late=late)
            assert 6.5e6 < bandwidth < 9.5e6
            assert peaking < 1.45


def test_design_gains_give_a_clear_overshoot_by_cycle_28():
    for loop_gain in (0.95, 1.05):
        response = zdomain.step(*zdomain.gains(loop.KP, loop.KI, loop_gain), cycles=64, late=0.05)
        assert response.max() > 1.12
        assert np.argmax(response) <= 28


def test_the_gear_stays_stable():
    for loop_gain in (0.7, 1.0, 1.5):
        assert zdomain.stable(*zdomain.gains(loop.KP, loop.KI, loop_gain, geared=True))


def test_figures_spread_on_a_corner():
    result = channels.figures(_params(), loop.KP, loop.KI)
    assert 7.0 < result["bw_min_mhz"] < result["bw_max_mhz"] < 9.5
    assert 1.2 < result["peaking_db"] < 1.45
