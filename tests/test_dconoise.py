"""Tests of the DCO phase noise arithmetic: kick steps, noise spectra and their combination."""

import math

import numpy as np
import pytest

from fundax import dconoise

PERIOD = 240e-12
TWO_PI = 2 * math.pi


def synthetic_edges(steps, spacing=2, skip=1, offsets=(10e-12, 130e-12, 55e-12), disturb=3e-12):
    """Edge series of a ring kicked once every spacing + 1/len(steps) periods, with known steps.

    Edges inside each kick's settling window are pushed by disturb, so the fit must leave them out.
    """
    count = len(steps)
    interval = (spacing + 1 / count) * PERIOD
    kicks = 3 * PERIOD + 0.3e-12 + interval * np.arange(count)
    total = int((kicks[-1] + (spacing + 1) * PERIOD) / PERIOD)
    names = ["ring rise", "ring fall", "s2 rise"]
    series = {}
    for name, offset in zip(names, offsets):
        edges = offset + PERIOD * np.arange(total)
        shift = np.array([np.sum(np.asarray(steps)[kicks < edge]) for edge in edges])
        after = edges[:, None] - kicks[None, :]
        settling = np.any((after > 0) & (after <= skip * PERIOD), axis=1)
        series[name] = edges + shift + np.where(settling, disturb, 0.0)
    return series, kicks


# kick steps

def test_steps_period_and_phases_known_answer():
    steps = 1e-13 * np.array([1.0, -2.0, 3.5, 0.0, -0.5, 2.0, -4.0, 1.5])
    series, kicks = synthetic_edges(steps)
    fit = dconoise.kick_steps(series, kicks, 1.01 * PERIOD, reference="ring rise")
    assert fit["steps_s"] == pytest.approx(steps, abs=1e-18)
    assert fit["period_s"] == pytest.approx(PERIOD, rel=1e-9)
    assert fit["residual_rms_s"] < 1e-18

    # The kicks are 1/8 period apart in phase, from 0.3 ps after a rising edge of ring at 10 ps,
    # less the steps of the kicks before each one.
    earlier = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    expected = np.mod((kicks - 10e-12 - earlier) / PERIOD, 1.0)
    assert fit["phases"] == pytest.approx(expected, abs=1e-9)
    assert np.mod(fit["phases"][1] - fit["phases"][0], 1.0) == pytest.approx(1 / 8 - steps[0] / PERIOD, abs=1e-9)


def test_reference_series_sets_the_phase_origin():
    steps = np.full(4, 1e-13)
    series, kicks = synthetic_edges(steps)
    by_ring = dconoise.kick_steps(series, kicks, PERIOD, reference="ring rise")["phases"]
    by_s2 = dconoise.kick_steps(series, kicks, PERIOD, reference="s2 rise")["phases"]
    assert np.mod(by_ring - by_s2, 1.0) == pytest.approx(np.full(4, 45e-12 / PERIOD), abs=1e-9)


def test_later_edges_are_a_phase_lag():
    h = dconoise.sensitivity([-1e-13, 2e-13], 2.5e-10, 2e-15)
    assert h[0] == pytest.approx(TWO_PI * 1e-13 / (2.5e-10 * 2e-15), rel=1e-12)
    assert h[0] > 0 > h[1]
    assert h[1] == pytest.approx(-2 * h[0], rel=1e-12)
    assert dconoise.sensitivity([-1e-13], 2.5e-10, -2e-15)[0] == pytest.approx(-h[0], rel=1e-12)


def test_missing_edge_raises():
    series, kicks = synthetic_edges(1e-13 * np.ones(4))
    series["s2 rise"] = np.delete(series["s2 rise"], 7)
    with pytest.raises(dconoise.NoiseError, match="misses"):
        dconoise.kick_steps(series, kicks, PERIOD)


def test_kicks_without_settled_edges_raise():
    series, kicks = synthetic_edges(1e-13 * np.ones(4))
    crowded = np.sort(np.concatenate((kicks, kicks[1:2] + 0.2 * PERIOD)))
    with pytest.raises(dconoise.NoiseError, match="no settled edge"):
        dconoise.kick_steps(series, crowded, PERIOD)


@pytest.mark.parametrize("garble", ["empty", "nan", "no reference", "kicks backwards", "period"])
def test_garbled_edges_raise(garble):
    series, kicks = synthetic_edges(1e-13 * np.ones(4))
    period, reference = PERIOD, "ring rise"
    if garble == "empty":
        series["ring fall"] = np.array([])
    elif garble == "nan":
        series["ring fall"][5] = math.nan
    elif garble == "no reference":
        reference = "s3 rise"
    elif garble == "kicks backwards":
        kicks = kicks[::-1]
    else:
        period = -PERIOD
    with pytest.raises(dconoise.NoiseError):
        dconoise.kick_steps(series, kicks, period, reference=reference)


# noise spectra

def noise_raw(title, frequencies, sources):
    """An ngspice ASCII raw file of a .noise run, built from each source's known parts.

    sources: (name, white, flicker, with_id, at_last) with densities in V^2/Hz; at_last, when
    given, replaces the source's total at the last frequency (a peak at f0).
    """
    columns = [("inoise_spectrum", [1e-3] * len(frequencies))]
    total = np.zeros(len(frequencies))
    for name, white, flicker, with_id, at_last in sources:
        density = white + flicker / np.asarray(frequencies)
        if at_last is not None:
            density[-1] = at_last
        total += density
        columns.append((f"onoise_{name}", np.sqrt(density)))
        columns.append((f"onoise_{name}_1overf", np.sqrt(flicker / np.asarray(frequencies))))
        if with_id:
            columns.append((f"onoise_{name}_id", [math.sqrt(white)] * len(frequencies)))
    columns.append(("onoise_spectrum", np.sqrt(total)))
    lines = [f"Title: * {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(columns) + 1}", f"No. Points: {len(frequencies)}",
             "Variables:", "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(columns, start=1)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in columns]
    return "\n".join(lines) + "\n"


# three sources with known white and 1/f parts
NOISE_KNOWN = noise_raw("dco noise test case", [1e4, 1e5, 1e6, 1e7, 1e8], [
    ("n.xdco.nmp2", 1e-22, 1e-17, True, None),
    ("n.xdco.nmn2", 4e-22, 4e-18, True, None),
    ("rrleg0", 2e-26, 0.0, True, None)])

# a driver and a capacitor cell up to f0 = 4 GHz, where the cell's noise peaks
NOISE_F0 = noise_raw("dco noise test case at f0", [4e4, 4e5, 4e6, 4e7, 4e8, 4e9], [
    ("n.xdco.nmn2", 4e-22, 4e-18, False, None),
    ("n.xdco.xk2.nmn1", 1e-26, 0.0, False, 5e-23)])


def test_noise_file_known_answer():
    frequencies, devices = dconoise.read_noise_raw(NOISE_KNOWN)
    assert frequencies == pytest.approx([1e4, 1e5, 1e6, 1e7, 1e8])
    assert set(devices) == {"n.xdco.nmp2", "n.xdco.nmn2", "rrleg0"}
    for device, (white, flicker) in {"n.xdco.nmp2": (1e-22, 1e-17), "n.xdco.nmn2": (4e-22, 4e-18),
                                     "rrleg0": (2e-26, 0.0)}.items():
        w, f, error = dconoise.white_and_flicker(frequencies, devices[device])
        assert w == pytest.approx(white, rel=1e-9)
        assert f == pytest.approx(flicker, rel=1e-9, abs=1e-35)
        assert error < 1e-9


def test_flicker_corner_of_a_device():
    frequencies = np.array([1e4, 1e6, 1e8])
    white, flicker, _ = dconoise.white_and_flicker(frequencies, 3e-22 + 6e-16 / frequencies)
    assert flicker / white == pytest.approx(2e6, rel=1e-9)


def test_spectrum_that_is_not_white_plus_flicker_shows_in_the_fit_error():
    frequencies = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    density = 1e-22 + 1e-18 / frequencies
    density[2] *= 1.5
    assert dconoise.white_and_flicker(frequencies, density)[2] > 0.3


@pytest.mark.parametrize("garble", ["truncated", "no total", "values", "sum", "no values"])
def test_garbled_noise_file_raises(garble):
    text = NOISE_KNOWN
    if garble == "truncated":
        text = text.rsplit("\n", 3)[0] + "\n"
    elif garble == "no total":
        text = text.replace("\tonoise_n.xdco.nmn2\t", "\tonoise_n.xdco.nmn2_rs\t")
    elif garble == "values":
        text = text.replace("1.000000000000000e+06", "1.0000000000000x0e+06")
    elif garble == "sum":
        lines = text.splitlines()
        last = max(i for i, line in enumerate(lines) if line.startswith("\t"))
        lines[last] = "\t1.0e-9"
        text = "\n".join(lines) + "\n"
    else:
        text = text.split("Values:")[0]
    with pytest.raises(dconoise.NoiseError):
        dconoise.read_noise_raw(text)


@pytest.mark.parametrize("frequencies, density", [
    ([1e4], [1e-21]),
    ([1e4, 1e8], [1e-21]),
    ([1e8, 1e4], [1e-22, 1e-21]),
    ([1e4, 1e8], [1e-21, -1e-22]),
    ([1e4, 1e8], [1e-21, math.nan]),
])
def test_garbled_spectra_raise(frequencies, density):
    with pytest.raises(dconoise.NoiseError):
        dconoise.white_and_flicker(np.array(frequencies), np.array(density))


# combination

def cycle(count=40):
    phases = np.arange(count) / count
    return phases, np.cos(TWO_PI * phases)


def test_cyclostationary_thermal_known_answer():
    phases, cosine = cycle()
    h0, s0 = 3e12, 2e-22
    result = dconoise.combine({"s1": (phases, h0 * cosine)},
                              {"s1": (phases, {"n.xdco.nmn1": (s0 * (1 + cosine), np.zeros_like(phases))})})
    # mean of cos^2 (1 + cos) over a cycle is 1/2
    assert result["thermal"] == pytest.approx(h0 ** 2 * s0 / 2 / TWO_PI ** 2, rel=0.01)
    assert result["flicker"] == 0


def test_flicker_counts_the_cycle_mean_of_h_times_the_noise_amplitude():
    phases, cosine = cycle()
    h0, f0 = 3e12, 1e-16
    # amplitude (1 + cos): mean of cos (1 + cos) is 1/2, so b = (h0 sqrt(f0) / 2)^2 / (2 pi)^2
    result = dconoise.combine({"s2": (phases, h0 * cosine)},
                              {"s2": (phases, {"n.xdco.nmp2": (np.zeros_like(phases), f0 * (1 + cosine) ** 2)})})
    assert result["flicker"] == pytest.approx(h0 ** 2 * f0 / 4 / TWO_PI ** 2, rel=0.01)

    # with stationary noise only the dc of h counts, and h = cos has none
    flat = (np.zeros_like(phases), np.full_like(phases, f0))
    stationary = dconoise.combine({"s2": (phases, h0 * cosine)}, {"s2": (phases, {"n.xdco.nmp2": flat})})
    assert stationary["flicker"] < 1e-6 * result["flicker"]


def test_devices_add_in_power_and_groups_split():
    phases = np.arange(8) / 8
    h = np.full(8, 2e12)
    noise = (np.full(8, 1e-22), np.full(8, 1e-17))
    one = dconoise.combine({"s3": (phases, h)}, {"s3": (phases, {"n.xdco.nmp3": noise})})
    two = dconoise.combine({"s3": (phases, h)}, {"s3": (phases, {"n.xdco.nmp3": noise, "n.xdco.nmn3": noise})})
    assert one["flicker"] == pytest.approx((2e12) ** 2 * 1e-17 / TWO_PI ** 2, rel=1e-9)
    assert one["thermal"] == pytest.approx((2e12) ** 2 * 1e-22 / TWO_PI ** 2, rel=1e-9)
    assert two["flicker"] == pytest.approx(2 * one["flicker"], rel=1e-9)
    assert two["thermal"] == pytest.approx(2 * one["thermal"], rel=1e-9)
    assert set(two["sources"]) == {"s3 pull-up", "s3 pull-down"}
    assert two["sources"]["s3 pull-up"]["flicker"] == pytest.approx(one["flicker"], rel=1e-9)


def test_nodes_add():
    phases = np.arange(8) / 8
    noise = {"n.xdco.nmn1": (np.full(8, 1e-22), np.zeros(8))}
    single = dconoise.combine({"s1": (phases, np.full(8, 1e12))}, {"s1": (phases, noise)})
    both = dconoise.combine({"s1": (phases, np.full(8, 1e12)), "s2": (phases, np.full(8, 2e12))},
                            {"s1": (phases, noise), "s2": (phases, noise)})
    assert both["thermal"] == pytest.approx(5 * single["thermal"], rel=1e-9)


@pytest.mark.parametrize("garble", ["node missing", "phase out of range", "negative noise", "repeated phase",
                                    "no devices"])
def test_garbled_combination_raises(garble):
    phases = np.arange(8) / 8
    isf = {"s1": (phases, np.ones(8) * 1e12), "s2": (phases, np.ones(8) * 1e12)}
    noise = {node: (phases, {"n.xdco.nmn1": (np.full(8, 1e-22), np.full(8, 1e-17))}) for node in isf}
    if garble == "node missing":
        del noise["s2"]
    elif garble == "phase out of range":
        isf["s1"] = (phases + 0.5, isf["s1"][1])
    elif garble == "negative noise":
        noise["s2"] = (phases, {"n.xdco.nmn1": (np.full(8, -1e-22), np.full(8, 1e-17))})
    elif garble == "repeated phase":
        isf["s1"] = (np.zeros(8), isf["s1"][1])
    else:
        noise["s1"] = (phases, {})
    with pytest.raises(dconoise.NoiseError):
        dconoise.combine(isf, noise)


def test_phase_noise_and_corner():
    result = {"thermal": 2e-3, "flicker": 2e2}
    assert dconoise.phase_noise_dbc(result, 1e6) == pytest.approx(10 * math.log10((2e-15 + 2e-16) / 2), abs=1e-9)
    assert dconoise.phase_noise_dbc({"thermal": 2e-3, "flicker": 0.0}, 1e6) == pytest.approx(-150, abs=1e-9)
    assert dconoise.flicker_corner_hz(result) == pytest.approx(1e5)
    for thermal in (math.nan, -1.0, 0.0):
        bad = {"thermal": thermal, "flicker": 0.0}
        with pytest.raises(dconoise.NoiseError):
            dconoise.phase_noise_dbc(bad, 1e6)
    with pytest.raises(dconoise.NoiseError):
        dconoise.phase_noise_dbc(result, 0.0)


def test_roles():
    assert dconoise.role("n.xdco.nmp3l2") == "pull-up"
    assert dconoise.role("n.xdco.nmnen") == "pull-down"
    assert dconoise.role("n.xdco.xk1.nmn1") == "capacitor banks"
    assert dconoise.role("n.xdco.nmd1pe") == "leg decoder"
    assert dconoise.role("n.xleg0.nmp2") == "buffers and bench sources"


# bias point files

def bias_files(folder, count=2):
    text = NOISE_F0
    for point in range(count):
        for node in dconoise.NODES:
            (folder / f"noise_{point:02d}_{node}.raw").write_text(text)


def test_bias_points_take_the_white_level_at_f0(tmp_path):
    bias_files(tmp_path)
    noise, error, excess = dconoise.read_noise_points(tmp_path, 2, 4e9)
    assert set(noise) == set(dconoise.NODES)
    white, flicker = noise["s2"]["n.xdco.nmn2"]
    assert white == pytest.approx([4e-22, 4e-22], rel=1e-6)
    assert flicker == pytest.approx([4e-18, 4e-18], rel=1e-6)
    white, flicker = noise["ring"]["n.xdco.xk2.nmn1"]
    assert white == pytest.approx([5e-23, 5e-23], rel=1e-6)
    assert flicker == pytest.approx([0, 0], abs=1e-30)
    assert error < 1e-6
    assert excess == pytest.approx(4.5e-22 / (4e-22 + 1e-26), rel=1e-6)


def test_bias_points_at_another_frequency_or_missing_raise(tmp_path):
    bias_files(tmp_path)
    with pytest.raises(dconoise.NoiseError, match="frequencies"):
        dconoise.read_noise_points(tmp_path, 2, 4.5e9)
    (tmp_path / "noise_01_s3.raw").unlink()
    with pytest.raises(dconoise.NoiseError, match="cannot read"):
        dconoise.read_noise_points(tmp_path, 2, 4e9)
