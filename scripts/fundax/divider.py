"""Divider (presc23, swallow) and retiming-flop benches."""

import pathlib

import numpy as np

from . import measure, ngspice
from .measure import MeasureError

N_VALUES = range(14, 19)
F_TOP = 6.9e9       # 1.15 times the DCO's highest frequency at tt, rounded up
F_POWER = 4.5e9
F_RETIME = 6.0e9    # the DCO's highest frequency at tt
TSTEP = 1e-12
SYNC_HOLD = 400e-12
# The model takes its start-up and DIV delay from the power run, so that run records a
# third DIV period, and a first edge up to a whole period late still leaves two.
POWER_PERIODS = 3


def s_bits(n):
    if n not in N_VALUES:
        raise ValueError(f"N = {n} is outside 14 to 18")
    s = n - 14
    return {"sbit0": s & 1, "sbit1": (s >> 1) & 1, "sbit2": (s >> 2) & 1}


def release_time(f_in, phase=0.25):
    """Sync falls this fraction of a period after an input edge, a quarter by default,
    where the release is far from the prescaler's sampling edge."""
    period = 1 / f_in
    return (np.ceil(SYNC_HOLD / period) + phase) * period


# Edge-list arithmetic

def _edge_list(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} is empty or not a finite 1-D sequence")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")
    return edges


def launch_edges(clock_edges, pclk_edges, div_edges):
    """Input edge that launched each DIV edge, through the PCLK edge before it."""
    clock_edges = _edge_list(clock_edges, "input edge list")
    pclk_edges = _edge_list(pclk_edges, "PCLK edge list")
    div_edges = _edge_list(div_edges, "DIV edge list")

    pclk_index = np.searchsorted(pclk_edges, div_edges, side="right") - 1
    if np.any(pclk_index < 0):
        raise MeasureError("a DIV edge comes before any PCLK edge")
    launch = pclk_edges[pclk_index]
    clock_index = np.searchsorted(clock_edges, launch, side="right") - 1
    if np.any(clock_index < 0):
        raise MeasureError("a PCLK edge comes before any input edge")
    return clock_edges[clock_index]


def start_cycles(clock_edges, release, launch):
    """Input edges after the sync release up to and including the one that launched DIV."""
    clock_edges = _edge_list(clock_edges, "input edge list")
    if not release < launch:
        raise MeasureError("the first DIV edge was launched before sync was released")
    return int(np.count_nonzero((clock_edges > release) & (clock_edges <= launch)))


def sample_margins(sample_edges, change_edges):
    """Least time from a change to the next sample edge, and from a sample edge to the next change.

    Only sample edges with a change on both sides count, because the counter stands still
    until sync is released.
    """
    sample_edges = _edge_list(sample_edges, "sample edge list")
    changes = np.sort(np.asarray(change_edges, dtype=float))
    if changes.ndim != 1 or len(changes) < 2 or not np.all(np.isfinite(changes)):
        raise MeasureError("fewer than two finite change edges")

    inside = sample_edges[(sample_edges > changes[0]) & (sample_edges < changes[-1])]
    if len(inside) == 0:
        raise MeasureError("no sample edge between the first and last change")
    after = np.searchsorted(changes, inside, side="right")
    setup = inside - changes[after - 1]
    hold = changes[after] - inside
    return {"setup": float(setup.min()), "hold": float(hold.min()), "samples": len(inside)}


def low_peak(t, v, level, guard=100e-12):
    """Highest level of v while it is low, from each fall to the next rise, leaving out
    guard on either side of the edges."""
    rises = measure.crossings(t, v, level, +1)
    falls = measure.crossings(t, v, level, -1)
    peaks = []
    for fall in falls:
        later = rises[rises > fall]
        if not len(later):
            break
        inside = (t > fall + guard) & (t < later[0] - guard)
        if np.any(inside):
            peaks.append(float(np.max(v[inside])))
    if not peaks:
        raise MeasureError("no low interval longer than the guards")
    return max(peaks)


# Benches

def _edges(waves, name, level, direction=+1):
    return measure.crossings(waves["time"], waves[name], level, direction)


def division(waves, n, level):
    """Cycles per DIV period, launch delays and start-up from div_waves.txt.

    The release is the last falling edge of sync at the pins. PCLK and DIV edges before it
    are dropped, because the benches start without an operating point and the outputs can
    twitch while the supplies settle.
    """
    releases = _edges(waves, "v(sync)", level, -1)
    if len(releases) == 0:
        raise MeasureError("sync never falls")
    release = releases[-1]
    clock = _edges(waves, "v(clk)", level)
    pclk = _edges(waves, "v(pclk)", level)
    div = _edges(waves, "v(div)", level)
    pclk, div = pclk[pclk > release], div[div > release]
    cycles = measure.cycles_per_period(clock, div)
    if len(cycles) < 2:
        raise MeasureError(f"{len(cycles)} DIV period(s) in the record, expected 2")
    launch = launch_edges(clock, pclk, div)
    delay = div - launch
    after = waves["time"] > release
    return {
        "cycles": [int(c) for c in cycles],
        "exact": bool(np.all(cycles == n)),
        "delay_ps": float(delay[1] * 1e12),
        "start_cycles": start_cycles(clock, release, launch[0]),
        "start_delay_ps": float(delay[0] * 1e12),
        "low_peak_v": low_peak(waves["time"][after], waves["v(div)"][after], level),
    }


def count(design, workdir, n, f_in, release_phase=0.25, periods=2):
    """Division, duty, delay, start-up and power at one N and input frequency, with a record of
    periods DIV periods after the release."""
    workdir = pathlib.Path(workdir)
    period = 1 / f_in
    release = release_time(f_in, release_phase)
    window = release + 0.6e-9
    params = dict(fin=f_in, fref=250e6, tref=100e-12, tsync=release, tstep=TSTEP,
                  pfrom=window, pto=window + n * period,
                  tstop=release + 0.45e-9 + periods * n * period, **s_bits(n))
    figures = ngspice.run("benches/div.sp", workdir, design, params,
                          expected=["div_cycles", "div_duty", "div_delay", "div_power_uw", "rt_power_uw"])
    result = division(measure.read_wrdata(workdir / "div_waves.txt"), n, design.corner.vdd / 2)

    # The deck folds its delay into one input period, so the two agree only below a period.
    delay = result["delay_ps"] * 1e-12
    if delay < period and abs(delay - figures["div_delay"]) > 1e-12:
        raise MeasureError(f"delay {delay:.4g} s from edges against {figures['div_delay']:.4g} s from the deck")

    result.update(duty=figures["div_duty"], power_mw=figures["div_power_uw"] * 1e-3,
                  rtflop_power_mw=figures["rt_power_uw"] * 1e-3)
    return result


def power_count(design, workdir):
    """The run at N = 18 and 4.5 GHz that gives the power and the model's start-up and delay."""
    return count(design, workdir, 18, F_POWER, periods=POWER_PERIODS)


def counts(design, workdir, f_top=F_TOP):
    """Figures for the blocks bench: every N at the top frequency, power at 4.5 GHz and N = 18."""
    workdir = pathlib.Path(workdir)
    top = {n: count(design, workdir / f"n{n}", n, f_top) for n in N_VALUES}
    power = power_count(design, workdir / "power")
    duties = [result["duty"] for result in top.values()]
    # A pulse on DIV while it is low reaches the TDC's start line.
    runt = max(result["low_peak_v"] for result in [*top.values(), power]) / design.corner.vdd
    return {
        "count_ok": int(all(result["exact"] for result in top.values())),
        "top_ghz": f_top * 1e-9,
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "runt_pct": 100 * runt,
        "delay_ps": power["delay_ps"],
        "start_cycles": power["start_cycles"],
        "power_mw": power["power_mw"],
        "rtflop_power_mw": power["rtflop_power_mw"],
    }


def retime_figures(waves, level, release, flops=4):
    """Setup and hold of every cnt bit at the CKR rising edges after the release (see division)."""
    changes = np.concatenate([_edges(waves, f"v(cnt{bit})", level, direction)
                              for bit in range(5) for direction in (+1, -1)])
    pclk_falls = _edges(waves, "v(pclk)", level, -1)
    setup, hold, samples, ckr_delay = [], [], 0, []
    for k in range(flops):
        ckr = _edges(waves, f"v(ckr{k})", level)
        ckr = ckr[ckr > release]
        result = sample_margins(ckr, changes)
        setup.append(result["setup"])
        hold.append(result["hold"])
        samples += result["samples"]
        before = np.searchsorted(pclk_falls, ckr, side="right") - 1
        if np.any(before < 0):
            raise MeasureError("a CKR edge comes before any PCLK falling edge")
        ckr_delay.append(np.max(ckr - pclk_falls[before]))
    return {
        "setup_ps": min(setup) * 1e12,
        "hold_ps": min(hold) * 1e12,
        "margin_ps": min(setup + hold) * 1e12,
        "samples": samples,
        "ckr_delay_max_ps": max(ckr_delay) * 1e12,
    }


def retime(design, workdir, n=18, f_in=F_RETIME, periods=12):
    """cnt against CKR with REFB phases spread over two input periods.

    Four rtflops take REFB copies a quarter of the vernier step apart, and the REFB period
    is six input periods plus a sixth, so the rising edges walk over two input periods in
    steps of T/24.
    """
    workdir = pathlib.Path(workdir)
    period = 1 / f_in
    release = release_time(f_in)
    step = period / 6
    first = release + 0.5e-9
    params = dict(fin=f_in, tsync=release, tstep=TSTEP, tref=first, pref=6 * period + step,
                  dref=step / 4, tstop=first + periods * (6 * period + step) + 2 * period, **s_bits(n))
    ngspice.run("benches/retime.sp", workdir, design, params,
                expected=[f"ckr{k}_last" for k in range(4)])
    return retime_figures(measure.read_wrdata(workdir / "retime_waves.txt"), design.corner.vdd / 2, release)


def retime_margin(design, workdir):
    """Least time in ps between a cnt change and a CKR rising edge."""
    return retime(design, workdir)["margin_ps"]
