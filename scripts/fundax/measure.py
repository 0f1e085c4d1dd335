"""Waveform and edge-time measurements for the loop and block benches."""

import re

import numpy as np

# 4-term Blackman-Harris, sidelobes near -92 dB
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
PEAK_BINS = 2
MIN_OFFSET_PERIODS = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A waveform or edge list that cannot be measured."""


class Waveforms(dict):
    """Vectors of one wrdata file by name, raising MeasureError for a missing one."""

    def __missing__(self, name):
        raise MeasureError(f"no vector {name!r} in the file (have {', '.join(self)})")


def _increasing(t, what="time axis"):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or not np.all(np.isfinite(t)):
        raise MeasureError(f"{what} is not a finite 1-D sequence")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")
    return t


def _waveform(t, v):
    t = _increasing(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("waveform and time axis differ in length, are too short or not finite")
    return t, v


def read_table(path):
    """Column names and rows of numbers of an ngspice wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if re.fullmatch(NUMBER, names[0]):
        raise MeasureError(f"{path}: no vector names in the first line (set wr_vecnames)")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: row {number} has {len(row)} values for {len(names)} names")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return names, data


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = read_table(path)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names} (set wr_singlescale)")

    _increasing(data[:, 0], f"{path}: {names[0]}")
    return Waveforms(zip(names, data.T.copy()))


def crossings(t, v, level, direction=+1):
    """Times at which v crosses level rising (+1) or falling (-1), linearly interpolated."""
    t, v = _waveform(t, v)
    if direction not in (+1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")

    above = direction * (v - level)
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, times):
    """Value of the waveform at the first point after each time."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times >= t[-1]):
        raise MeasureError("sample time outside the record")
    return v[np.searchsorted(t, times, side="right")]


def mean_frequency(edges):
    """Mean frequency in Hz of a list of rising-edge times."""
    edges = _increasing(edges, "edge list")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edge(s), need at least 2")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycles_per_period(out_edges, div_edges):
    """Count of output rising edges in each DIV period [div_k, div_k+1)."""
    out_edges = _increasing(out_edges, "output edge list")
    div_edges = _increasing(div_edges, "DIV edge list")
    if len(div_edges) < 2:
        raise MeasureError("no complete DIV period")
    return np.diff(np.searchsorted(out_edges, div_edges, side="left"))


def count_ok(out_edges, div_edges, n):
    """True when every complete DIV period holds exactly n output edges."""
    return bool(np.all(cycles_per_period(out_edges, div_edges) == n))


def spur_dbc(t, v, f_carrier, f_offset):
    """Larger sideband at f_carrier +- f_offset relative to the carrier, in dBc."""
    t, v = _waveform(t, v)
    span = t[-1] - t[0]
    if span * f_offset < MIN_OFFSET_PERIODS:
        raise MeasureError(f"record of {span:.3g} s holds fewer than "
                           f"{MIN_OFFSET_PERIODS} periods of the {f_offset:.3g} Hz offset")

    # Uniform grid at the median step
    count = int(2 ** np.ceil(np.log2(span / np.median(np.diff(t)))))
    grid = t[0] + span * np.arange(count) / count
    lowest, highest = (f_carrier - f_offset) * span, (f_carrier + f_offset) * span
    if lowest <= PEAK_BINS or highest + PEAK_BINS >= count / 2:
        raise MeasureError("a sideband falls outside the spectrum of the resampled record")
    samples = np.interp(grid, t, v)

    phase = 2 * np.pi * np.arange(count) / count
    window = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window))

    # Lines between bins lose up to 0.8 dB to scalloping, so give it a whole number of
    # reference periods.
    def peak(frequency):
        center = int(round(frequency * span))
        return spectrum[center - PEAK_BINS:center + PEAK_BINS + 1].max()

    sideband = max(peak(f_carrier - f_offset), peak(f_carrier + f_offset))
    return 20 * np.log10(sideband / peak(f_carrier))


def lock_index(errors, window=64, tolerance=1):
    """Index just after the first run of window samples with |error| <= tolerance, or None."""
    errors = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        raise MeasureError("error sequence is not finite")

    run = 0
    for index, error in enumerate(errors):
        run = run + 1 if abs(error) <= tolerance else 0
        if run == window:
            return index + 1
    return None


def sign_ok(codes, step_index, direction):
    """True when the fine code moves in direction after the step, first and on average."""
    codes = np.asarray(codes, dtype=float)
    if direction not in (+1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    if not 1 <= step_index < len(codes) or not np.all(np.isfinite(codes)):
        raise MeasureError(f"step index {step_index} outside {len(codes)} finite codes")

    changes = np.diff(codes[step_index - 1:])
    moved = changes[changes != 0]
    if len(moved) == 0:
        return False
    deviation = np.sum(codes[step_index:] - codes[:step_index].mean())
    return bool(np.sign(moved[0]) == direction and np.sign(deviation) == direction)
