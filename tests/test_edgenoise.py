"""Tests of the edge-noise spectra, integration, slew and snapshot arithmetic."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import edgenoise  # noqa: E402
from fundax.edgenoise import EdgeNoiseError, Stage  # noqa: E402
from fundax.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "edgenoise"
PS = 1e-12

# one_pole.txt: two stage devices with thermal plateaus 2e-16 and 1e-16 V^2/Hz and 1/f parts
# of the same size at 10 MHz, one outside device at 5e-15, every part rolled off by one pole.
# The first device also has gate shot noise with a 30 kHz pole far above its plateau, which
# must be left out, and a resistor has a 4e-19 plateau.
POLE = 5e9
PLATEAU = 3e-16
FLICKER_AT_10MHZ = 3e-16
STAGE = ("n.x1.nma", "n.x1.nmb")


def one_pole_variance(start, stop, plateau=PLATEAU, pole=POLE):
    return plateau * pole * (math.atan(stop / pole) - math.atan(start / pole))


def flicker_variance(start, stop):
    def primitive(f):
        return math.log(f) - 0.5 * math.log(1 + (f / POLE) ** 2)
    return FLICKER_AT_10MHZ * 1e7 * (primitive(stop) - primitive(start))


# Spectra

def test_one_pole_integral_and_bandwidth():
    columns = edgenoise.read_columns(CASES / "one_pole.txt")
    frequency, thermal, flicker = edgenoise.stage_spectra(columns, STAGE)
    sigma, stop = edgenoise.integrate(frequency, thermal)
    assert 1000 * POLE <= stop <= 1.3 * 1000 * POLE
    expected = math.sqrt(one_pole_variance(frequency[0], stop))
    assert sigma == pytest.approx(expected, rel=5e-3)
    assert sigma == pytest.approx(math.sqrt(PLATEAU * POLE * math.pi / 2), rel=5e-3)
    assert edgenoise.corner_frequency(frequency, thermal) == pytest.approx(POLE, rel=2e-2)


def test_stage_figures_divide_by_slew_and_keep_flicker_apart():
    columns = edgenoise.read_columns(CASES / "one_pole.txt")
    slew = -50e9
    figures = edgenoise.stage_figures(columns, STAGE, slew)
    sigma_v = math.sqrt(PLATEAU * POLE * math.pi / 2)
    assert figures["sigma_v"] == pytest.approx(sigma_v, rel=5e-3)
    assert figures["sigma_t"] == pytest.approx(sigma_v / 50e9, rel=5e-3)
    assert figures["sigma_t"] > 0
    flicker = math.sqrt(flicker_variance(1e4, 1e14))
    assert figures["flicker_v"] == pytest.approx(flicker, rel=1e-2)
    assert figures["gain"] == pytest.approx(2.0, rel=1e-9)


def test_only_the_named_devices_count():
    columns = edgenoise.read_columns(CASES / "one_pole.txt")
    frequency, alone, _ = edgenoise.stage_spectra(columns, ("n.x1.nma",))
    _, both, _ = edgenoise.stage_spectra(columns, STAGE)
    assert edgenoise.integrate(frequency, alone)[0] ** 2 == pytest.approx(
        edgenoise.integrate(frequency, both)[0] ** 2 * 2 / 3, rel=1e-3)


def test_resistor_thermal_noise():
    columns = edgenoise.read_columns(CASES / "one_pole.txt")
    frequency, thermal, _ = edgenoise.stage_spectra(columns, ("rsource",))
    sigma, _ = edgenoise.integrate(frequency, thermal)
    assert sigma == pytest.approx(math.sqrt(4e-19 * POLE * math.pi / 2), rel=5e-3)


def test_kept_vectors_name_every_source():
    assert edgenoise.kept_vectors(("rsource",)) == [
        "onoise_rsource", "onoise_rsource_1overf", "onoise_rsource_thermal"]
    assert "onoise_n.x1.nma_id" in edgenoise.kept_vectors(("n.x1.nma",))


@pytest.mark.parametrize("name", ["missing_flicker.txt", "silent_copy.txt", "garbled.txt",
                                  "short_row.txt", "no_fall.txt", "absent.txt"])
def test_bad_spectra_raise(name):
    with pytest.raises(EdgeNoiseError):
        edgenoise.stage_figures(edgenoise.read_columns(CASES / name), STAGE, 50e9)


def test_repeated_device_column_raises():
    columns = edgenoise.read_columns(CASES / "one_pole.txt")
    with pytest.raises(EdgeNoiseError):
        edgenoise.column(columns, "frequency")


def test_integrate_refuses_bad_axes():
    f = np.logspace(4, 14, 101)
    s = 1e-16 / (1 + (f / 1e9) ** 2)
    with pytest.raises(EdgeNoiseError):
        edgenoise.integrate(f[::-1], s[::-1])
    with pytest.raises(EdgeNoiseError):
        edgenoise.integrate(f, -s)
    with pytest.raises(EdgeNoiseError):
        edgenoise.integrate(f, np.zeros_like(f))
    with pytest.raises(EdgeNoiseError):
        edgenoise.integrate(f[:50], s)


# Edges and sums

def ramps(t, edges):
    """0.7 V swings: (centre, slew in V/s) each, alternating up and down from 0 V."""
    v = np.zeros_like(t)
    level = 0.0
    for centre, slew in edges:
        target = 0.7 if level == 0.0 else 0.0
        start = centre - 0.35 / abs(slew)
        ramp = np.clip((t - start) * abs(slew) / 0.7, 0, 1)
        v = np.where(t >= start, level + (target - level) * ramp, v)
        level = target
    return v


def test_ramp_crossing_and_slew():
    t = np.arange(0, 400e-12, 0.5e-12)
    v = ramps(t, [(100.2e-12, 50e9), (300.1e-12, 20e9)])
    time, slew = edgenoise.edge_at(t, v, 0.35, +1, after=0)
    assert time == pytest.approx(100.2e-12, abs=1e-15)
    assert slew == pytest.approx(50e9, rel=1e-6)
    time, slew = edgenoise.edge_at(t, v, 0.35, -1, before=400e-12)
    assert time == pytest.approx(300.1e-12, abs=1e-15)
    assert slew == pytest.approx(-20e9, rel=1e-6)
    with pytest.raises(MeasureError):
        edgenoise.edge_at(t, v, 0.35, -1, before=200e-12)


def test_timing_sigma():
    assert edgenoise.timing_sigma(1e-3, 50e9) == pytest.approx(20e-15)
    assert edgenoise.timing_sigma(1e-3, -50e9) == pytest.approx(20e-15)
    for bad in (0.0, float("nan")):
        with pytest.raises(EdgeNoiseError):
            edgenoise.timing_sigma(1e-3, bad)
    with pytest.raises(EdgeNoiseError):
        edgenoise.timing_sigma(-1e-3, 50e9)


def test_power_sum_either_order():
    assert edgenoise.power_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert edgenoise.power_sum([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(EdgeNoiseError):
        edgenoise.power_sum([])


def test_pair_weights():
    assert edgenoise.pair_weights(60e9, -20e9) == pytest.approx((0.75, 0.25))
    assert edgenoise.pair_weights(-20e9, 60e9) == pytest.approx((0.25, 0.75))
    with pytest.raises(EdgeNoiseError):
        edgenoise.pair_weights(60e9, 20e9)


def test_chain_stages_alternate_and_link():
    stages = edgenoise.chain_stages(3)
    names = [stage.name for stage in stages]
    assert names == ["tdc_split_true", "tdc_split_comp", "tdc_s0", "tdc_c0", "tdc_s1", "tdc_c1",
                     "tdc_s2", "tdc_c2"]
    by_name = {stage.name: stage for stage in stages}
    assert by_name["tdc_s0"].direction == -1 and by_name["tdc_c0"].direction == +1
    assert by_name["tdc_s1"].direction == +1 and by_name["tdc_s1"].inputs == ("xtdc.t0",)
    assert by_name["tdc_c2"].inputs == ("xtdc.c1",)
    last = edgenoise.tap_stages(3)
    assert last[0].direction == -by_name["tdc_s2"].direction


def test_chain_terms_weight_each_chain():
    chain = edgenoise.chain_stages(1)
    results = {"tdc_split_true": {"sigma_t": 10.0}, "tdc_split_comp": {"sigma_t": 20.0},
               "tdc_s0": {"sigma_t": 30.0}, "tdc_c0": {"sigma_t": 40.0}}
    assert edgenoise.chain_terms(chain, results, (0.75, 0.25)) == pytest.approx([7.5, 5.0, 22.5, 10.0])
    assert edgenoise.chain_terms(chain, results, (0.25, 0.75)) == pytest.approx([2.5, 15.0, 7.5, 30.0])


def test_walk_back_takes_the_launching_edges():
    t = np.arange(0, 600e-12, 0.5e-12)
    waves = {"time": t,
             "a": ramps(t, [(30e-12, 60e9), (60e-12, 60e9), (100e-12, 60e9), (310e-12, 60e9)]),
             "b": ramps(t, [(120e-12, 40e9), (330e-12, 40e9)]),
             "c": ramps(t, [(140e-12, 30e9), (350e-12, 30e9)])}
    stages = [Stage("sa", "x", "a", +1, ("in",), ("da",)),
              Stage("sb", "x", "b", +1, ("a",), ("db",)),
              Stage("sc", "x", "c", +1, ("b",), ("dc",))]
    edges = edgenoise.walk_back(waves, stages, 140e-12, 0.35)
    assert edges["sc"][0] == pytest.approx(140e-12, abs=1e-15)
    assert edges["sb"][0] == pytest.approx(120e-12, abs=1e-15)
    assert edges["sa"][0] == pytest.approx(100e-12, abs=1e-15)
    assert edges["sb"][1] == pytest.approx(40e9, rel=1e-6)


# Netlists

LIBRARY = """
.subckt inv a y vdd vss mis=0
Nmp y a vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025,1)} $ pull-up
Nmn y a vss vss nmos_lvt nfin=2 l=21n
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv mis={mis}
X2 m y vdd vss inv
Cm m vss {wiremult*cwire}
.ends pair
"""


def test_flatten_names_as_ngspice():
    library = edgenoise.subcircuits(LIBRARY)
    flat = edgenoise.flatten([["xp", "in", "out", "vdd", "0", "pair"]], library)
    names = [words[0] for words in flat]
    assert names == ["n.xp.x1.nmp", "n.xp.x1.nmn", "n.xp.x2.nmp", "n.xp.x2.nmn", "c.xp.cm"]
    assert flat[0][1:5] == ["xp.m", "in", "vdd", "vdd"]
    assert flat[3][1:5] == ["out", "xp.m", "0", "0"]
    assert flat[0][-1] == "delvtrand={mis*agauss(0,0.025,1)}"
    assert edgenoise.nodes_of(flat) == ["xp.m", "in", "vdd", "out"]


def test_flatten_refuses_bad_instances():
    library = edgenoise.subcircuits(LIBRARY)
    with pytest.raises(EdgeNoiseError):
        edgenoise.flatten([["xp", "in", "out", "vdd", "pair"]], library)
    with pytest.raises(EdgeNoiseError):
        edgenoise.flatten([["xp", "in", "out", "vdd", "0", "nokit_cell"]], library)
    with pytest.raises(EdgeNoiseError):
        edgenoise.subcircuits(".subckt open a b\nR1 a b 1k\n")


def test_snapshot_holds_every_node_and_drives_the_input():
    library = edgenoise.subcircuits(LIBRARY)
    flat = edgenoise.flatten([["vdd", "vdd", "0", "{vdd}"], ["vin", "in", "0", "pwl(0", "0)"],
                              ["xp", "in", "out", "vdd", "0", "pair"]], library)
    voltages = {"vdd": 0.7, "in": 0.31, "xp.m": 0.35, "out": 0.02}
    stage = Stage("first", "x", "xp.m", -1, ("in",), ("n.xp.x1.nmp", "n.xp.x1.nmn"))
    text = edgenoise.snapshot(flat, voltages, stage)
    lines = text.splitlines()
    assert "vdd vdd 0 dc 0.7" in lines
    assert "vnoisein in 0 dc 0.31 ac 1" in lines
    assert not any(line.startswith("vin ") for line in lines)
    held = {line.split()[1]: line.split()[2] for line in lines if line.startswith("lhold")}
    assert set(held) == {"xp.m", "out"}
    for node, source in held.items():
        assert f"v{source} {source} 0 dc {voltages[node]:.9g}" in lines
    assert "eprobe probe 0 xp.m 0 1" in lines

    pair = Stage("pair", "x", "out", +1, ("in", "xp.m"), ("n.xp.x2.nmp",), probe=("out", "xp.m"))
    lines = edgenoise.snapshot(flat, voltages, pair).splitlines()
    assert "vnoisein noisediff 0 dc -0.04 ac 1" in lines
    assert "vnoisecm noisecm 0 dc 0.33" in lines
    assert "eprobe probe 0 out xp.m 1" in lines


def test_snapshot_needs_every_voltage():
    library = edgenoise.subcircuits(LIBRARY)
    flat = edgenoise.flatten([["vdd", "vdd", "0", "{vdd}"], ["xp", "in", "out", "vdd", "0", "pair"]], library)
    with pytest.raises(KeyError):
        edgenoise.snapshot(flat, {"vdd": 0.7, "in": 0.3, "xp.m": 0.35},
                           Stage("s", "x", "xp.m", -1, ("in",), ("n.xp.x1.nmp",)))


def test_product_cells_flatten():
    library = edgenoise.cell_library()
    flat = edgenoise.flatten(edgenoise.reference_circuit(), library)
    names = {words[0] for words in flat}
    for stage in edgenoise.REFBUF_STAGES + edgenoise.tap_stages() + edgenoise.chain_stages():
        assert set(stage.devices) <= names, stage.name
    flat = edgenoise.flatten(edgenoise.divider_circuit(), library)
    names = {words[0] for words in flat}
    for stage in edgenoise.DIVIDER_STAGES:
        assert set(stage.devices) <= names, stage.name


# Balance search

def test_search_steps_then_follows_the_secant():
    assert edgenoise.next_guess([(10.0, 0.2)], 1.0) == pytest.approx(11.0)
    assert edgenoise.next_guess([(10.0, -0.2)], 1.0) == pytest.approx(9.0)
    # secant through the last two runs, in either order
    assert edgenoise.next_guess([(10.0, 0.2), (11.0, 0.3)], 1.0) == pytest.approx(8.0)
    assert edgenoise.next_guess([(11.0, 0.3), (10.0, 0.2)], 1.0) == pytest.approx(8.0)
    # a flat pair may not throw the search far away
    assert edgenoise.next_guess([(10.0, 0.2), (11.0, 0.2001)], 1.0) == pytest.approx(1.0)
    # bracketed: regula falsi, kept inside the pair
    assert edgenoise.next_guess([(0.0, -0.1), (1.0, 0.3), (5.0, 0.9)], 1.0) == pytest.approx(0.25)
    assert edgenoise.next_guess([(0.0, -0.001), (1.0, 0.3)], 1.0) == pytest.approx(0.1)
    with pytest.raises(EdgeNoiseError):
        edgenoise.next_guess([], 1.0)


def test_search_converges_on_a_curved_imbalance():
    def imbalance(start):
        return -0.4 * math.tanh(3.0 * (start - 2.37))
    points = [(0.0, imbalance(0.0))]
    for _ in range(12):
        start = edgenoise.next_guess(points, 1.0)
        points.append((start, imbalance(start)))
        if abs(points[-1][1]) < 1e-3:
            break
    assert points[-1][0] == pytest.approx(2.37, abs=1e-3)
    assert len(points) <= 10


def test_divider_record_holds_a_late_div_edge():
    # With 2x wires at ss_0p665v_125c the clock edge at 757.5 ps launches DIV at 927.5 ps,
    # which the earlier record, ending 350 ps after the release, missed.
    release, params = edgenoise._divider_params()
    t = np.arange(params["tran_start"], params["tran_stop"], 0.5 * PS)
    waves = {"time": t, "div": ramps(t, [(927.5 * PS, 27e9)])}
    assert edgenoise.divider_edge(waves, release, 0.35) == pytest.approx(927.5 * PS, abs=1e-15)

    short = t < release + 350 * PS
    with pytest.raises(EdgeNoiseError, match="record's end"):
        edgenoise.divider_edge({"time": t[short], "div": waves["div"][short]}, release, 0.35)
