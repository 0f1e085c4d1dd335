"""Tests of the divider and retiming edge arithmetic."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import divider  # noqa: E402
from fundax.measure import MeasureError, Waveforms  # noqa: E402

PS = 1e-12
VDD = 0.7


def square(t, rises, falls):
    """0/VDD waveform on axis t, with 2 ps linear edges centred on the given times."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / (2 * PS) + 0.5, 0, 1)
    for fall in falls:
        v -= np.clip((t - fall) / (2 * PS) + 0.5, 0, 1)
    return VDD * v


def divided(n, period, delay_pclk, delay_div, release_edge=3, periods=3, glitch=None):
    """Ideal divide-by-n waveforms, sync falling a quarter period before the release edge."""
    t = np.arange(0, (release_edge + 2 + periods * n) * period, 0.25 * PS)
    clock = np.arange(release_edge + 2 + periods * n) * period
    lengths = [3 if k < n - 14 else 2 for k in range(7)]
    pclk, div, edge = [], [], release_edge
    for _ in range(periods):
        div.append(clock[edge] + delay_pclk + delay_div)
        for length in lengths:
            pclk.append(clock[edge] + delay_pclk)
            edge += length
    div.append(clock[edge] + delay_pclk + delay_div)
    div_falls = list(np.array(div[:-1]) + period * n / 2)
    if glitch is not None:
        div, div_falls = [glitch] + div, [glitch + 10 * PS] + div_falls
    waves = Waveforms(time=t,
                      **{"v(clk)": square(t, clock, clock + period / 2),
                         "v(pclk)": square(t, pclk, np.array(pclk) + period),
                         "v(div)": square(t, div, div_falls),
                         "v(sync)": VDD - square(t, [clock[release_edge] - period / 4], [])})
    return waves, clock


# Division ratio

def test_s_bits():
    assert divider.s_bits(14) == {"sbit0": 0, "sbit1": 0, "sbit2": 0}
    assert divider.s_bits(17) == {"sbit0": 1, "sbit1": 1, "sbit2": 0}
    assert divider.s_bits(18) == {"sbit0": 0, "sbit1": 0, "sbit2": 1}
    for n in (13, 19, 22):
        with pytest.raises(ValueError):
            divider.s_bits(n)


def test_release_is_a_quarter_period_after_an_edge():
    for f_in in (4.0e9, 6.0e9, 6.9e9):
        release = divider.release_time(f_in)
        assert release >= divider.SYNC_HOLD
        assert (release * f_in) % 1 == pytest.approx(0.25)


# Launch edges and start-up

def test_launch_edges_follow_pclk_back_to_the_input():
    clock = np.arange(10) * 200 * PS
    pclk = clock[[1, 3, 6]] + 30 * PS
    div = pclk[[0, 2]] + 40 * PS
    launch = divider.launch_edges(clock, pclk, div)
    assert launch == pytest.approx(clock[[1, 6]])
    assert div - launch == pytest.approx([70 * PS, 70 * PS])


def test_launch_edge_when_the_delay_exceeds_a_period():
    clock = np.arange(10) * 100 * PS
    pclk = clock[[2, 5]] + 60 * PS
    div = pclk + 90 * PS
    assert divider.launch_edges(clock, pclk, div) == pytest.approx(clock[[2, 5]])


def test_launch_edges_refuse_bad_lists():
    clock = np.arange(5) * 200 * PS
    with pytest.raises(MeasureError):
        divider.launch_edges(clock, [300 * PS], [100 * PS])
    with pytest.raises(MeasureError):
        divider.launch_edges(clock, [], [100 * PS])
    with pytest.raises(MeasureError):
        divider.launch_edges(clock[::-1], [300 * PS], [400 * PS])
    with pytest.raises(MeasureError):
        divider.launch_edges(clock, [np.nan], [400 * PS])


def test_start_cycles():
    clock = np.arange(10) * 200 * PS
    assert divider.start_cycles(clock, 250 * PS, clock[2]) == 1
    assert divider.start_cycles(clock, 250 * PS, clock[4]) == 3
    with pytest.raises(MeasureError):
        divider.start_cycles(clock, 900 * PS, clock[4])


# Whole division from waveforms

@pytest.mark.parametrize("n", [14, 16, 18])
def test_division_known_answer(n):
    period = 1 / 5.7e9
    waves, clock = divided(n, period, 25 * PS, 45 * PS)
    result = divider.division(waves, n, VDD / 2)
    assert result["cycles"] == [n, n, n]
    assert result["exact"]
    assert result["delay_ps"] == pytest.approx(70, abs=0.1)
    assert result["start_cycles"] == 1


def test_division_catches_a_wrong_count():
    period = 1 / 5.7e9
    waves, clock = divided(16, period, 25 * PS, 45 * PS)
    result = divider.division(waves, 15, VDD / 2)
    assert result["cycles"] == [16, 16, 16]
    assert not result["exact"]


def test_division_drops_edges_before_release():
    period = 1 / 5.7e9
    waves, clock = divided(16, period, 25 * PS, 45 * PS, glitch=10 * PS)
    assert divider.division(waves, 16, VDD / 2)["cycles"] == [16, 16, 16]
    waves["v(sync)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError):
        divider.division(waves, 16, VDD / 2)


def test_division_counts_start_from_the_sync_pin():
    period = 1 / 5.7e9
    waves, clock = divided(16, period, 25 * PS, 45 * PS, release_edge=5)
    assert divider.division(waves, 16, VDD / 2)["start_cycles"] == 1
    waves["v(sync)"] = VDD - square(waves["time"], [clock[3] - period / 4], [])
    assert divider.division(waves, 16, VDD / 2)["start_cycles"] == 3


def bumped(t, at, height):
    """A 0/VDD waveform low from 100 to 900 ps, with triangular bumps of the given heights."""
    v = square(t, [0, 900 * PS], [100 * PS])
    for when, top in zip(at, height):
        v += top * np.clip(1 - np.abs(t - when) / (20 * PS), 0, None)
    return v


def test_low_peak_known_answer():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    v = bumped(t, [500 * PS], [0.2])
    assert divider.low_peak(t, v, VDD / 2) == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("heights", [(0.1, 0.25), (0.25, 0.1)])
def test_low_peak_takes_the_highest_bump_in_either_order(heights):
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    v = bumped(t, [400 * PS, 600 * PS], heights)
    assert divider.low_peak(t, v, VDD / 2) == pytest.approx(0.25, abs=1e-3)


def test_low_peak_leaves_out_the_edges():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    v = bumped(t, [150 * PS], [0.3])
    assert divider.low_peak(t, v, VDD / 2) == pytest.approx(0.0, abs=1e-3)
    assert divider.low_peak(t, v, VDD / 2, guard=10 * PS) == pytest.approx(0.3, abs=1e-3)


def test_low_peak_refuses_a_record_without_a_low_interval():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    with pytest.raises(MeasureError):
        divider.low_peak(t, np.full_like(t, VDD), VDD / 2)
    v = bumped(t, [500 * PS], [0.2])
    v[100] = np.nan
    with pytest.raises(MeasureError):
        divider.low_peak(t, v, VDD / 2)


def test_division_reads_the_level_while_low():
    period = 1 / 5.7e9
    waves, clock = divided(16, period, 25 * PS, 45 * PS)
    assert divider.division(waves, 16, VDD / 2)["low_peak_v"] == pytest.approx(0.0, abs=1e-6)


def test_division_needs_two_periods():
    period = 1 / 5.7e9
    waves, clock = divided(16, period, 25 * PS, 45 * PS, periods=1)
    with pytest.raises(MeasureError):
        divider.division(waves, 16, VDD / 2)


def test_division_needs_every_vector():
    period = 1 / 5.7e9
    waves, clock = divided(16, period, 25 * PS, 45 * PS)
    del waves["v(pclk)"]
    with pytest.raises(MeasureError):
        divider.division(waves, 16, VDD / 2)


# Setup and hold at the sample edges

def test_sample_margins_known_answer():
    changes = np.array([0, 100, 200, 300]) * PS
    result = divider.sample_margins(np.array([150, 260]) * PS, changes)
    assert result["setup"] == pytest.approx(50 * PS)
    assert result["hold"] == pytest.approx(40 * PS)
    assert result["samples"] == 2


def test_sample_margins_pick_the_worst_in_either_order():
    changes = np.array([0, 100, 200, 300]) * PS
    first = divider.sample_margins(np.array([110, 260]) * PS, changes)
    second = divider.sample_margins(np.array([140, 210]) * PS, changes)
    assert first["setup"] == pytest.approx(10 * PS)
    assert first["hold"] == pytest.approx(40 * PS)
    assert second["setup"] == pytest.approx(10 * PS)
    assert second["hold"] == pytest.approx(60 * PS)


def test_sample_margins_ignore_edges_outside_the_changes():
    changes = np.array([100, 200]) * PS
    result = divider.sample_margins(np.array([20, 130, 290]) * PS, changes)
    assert result["samples"] == 1
    assert result["setup"] == pytest.approx(30 * PS)


def test_sample_margins_refuse_bad_input():
    with pytest.raises(MeasureError):
        divider.sample_margins(np.array([20, 30]) * PS, np.array([100, 200]) * PS)
    with pytest.raises(MeasureError):
        divider.sample_margins(np.array([150]) * PS, np.array([100]) * PS)
    with pytest.raises(MeasureError):
        divider.sample_margins(np.array([150]) * PS, np.array([100, np.nan]) * PS)
    with pytest.raises(MeasureError):
        divider.sample_margins(np.array([150, 140]) * PS, np.array([100, 200]) * PS)


def retimed(glitch=None):
    """cnt changes 40 ps after each PCLK rise, and CKR rises 30 ps after each PCLK fall."""
    period = 200 * PS
    t = np.arange(0, 4000 * PS, 0.25 * PS)
    rises = np.arange(2, 18) * period
    falls = rises + period / 2
    count = np.arange(len(rises))
    waves = Waveforms(time=t, **{"v(pclk)": square(t, rises, falls)})
    for bit in range(5):
        high = ((count >> bit) & 1).astype(bool)
        start = np.flatnonzero(high[1:] & ~high[:-1]) + 1
        stop = np.flatnonzero(~high[1:] & high[:-1]) + 1
        waves[f"v(cnt{bit})"] = square(t, rises[start] + 40 * PS, rises[stop] + 40 * PS)
    for k in range(4):
        ckr = falls[k::4] + 30 * PS
        if glitch is not None and k == 0:
            ckr = np.concatenate([[glitch], ckr])
        waves[f"v(ckr{k})"] = square(t, ckr, ckr + period)
    return waves


def test_retime_figures_known_answer():
    result = divider.retime_figures(retimed(), VDD / 2, 0.0)
    assert result["setup_ps"] == pytest.approx(90, abs=0.1)
    assert result["hold_ps"] == pytest.approx(110, abs=0.1)
    assert result["margin_ps"] == pytest.approx(90, abs=0.1)
    assert result["ckr_delay_max_ps"] == pytest.approx(30, abs=0.1)


def test_retime_figures_drop_edges_before_release():
    waves = retimed(glitch=20 * PS)
    assert divider.retime_figures(waves, VDD / 2, 100 * PS)["margin_ps"] == pytest.approx(90, abs=0.1)
    with pytest.raises(MeasureError):
        divider.retime_figures(waves, VDD / 2, 0.0)


def test_retime_figures_need_every_flop():
    waves = retimed()
    del waves["v(ckr3)"]
    with pytest.raises(MeasureError):
        divider.retime_figures(waves, VDD / 2, 0.0)


def test_division_reads_a_start_several_periods_late():
    period = 1 / 4.5e9
    waves, clock = divided(18, period, 25 * PS, 45 * PS, release_edge=12, periods=2)
    waves["v(sync)"] = VDD - square(waves["time"], [clock[3] - period / 4], [])
    result = divider.division(waves, 18, VDD / 2)
    assert result["start_cycles"] == 10
    assert result["cycles"] == [18, 18]
    assert result["delay_ps"] == pytest.approx(70, abs=0.1)
