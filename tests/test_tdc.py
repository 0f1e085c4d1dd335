import math
import pathlib
import re

import pytest

from fundax import ngspice, tdc

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "tdc"


def word(code):
    """q[0..15] for a clean thermometer of the given code."""
    return [(1 if k < code else 0) ^ (1 - k % 2) for k in range(16)]


def test_ends_follow_the_interface():
    assert tdc.decode([1, 0] * 8) == 0
    assert tdc.decode([0, 1] * 8) == 16


def test_every_clean_code():
    for code in range(17):
        assert tdc.decode(word(code)) == code
        assert tdc.thermometer_ok(word(code))


def test_lock_point_word():
    # 0x5555 ^ 0x00ff
    q = [(0x55AA >> k) & 1 for k in range(16)]
    assert tdc.decode(q) == 8


def test_single_bubble_counts_ones():
    q = word(9)
    q[6] ^= 1
    assert tdc.decode(q) == 8
    assert not tdc.thermometer_ok(q)


def test_bools_are_bits():
    assert tdc.decode([bool(b) for b in word(5)]) == 5


@pytest.mark.parametrize("bad", [word(4)[:15], word(4) + [0], []])
def test_wrong_length_raises(bad):
    with pytest.raises(ValueError):
        tdc.decode(bad)


@pytest.mark.parametrize("value", [2, -1, 0.5, None, "1"])
def test_non_binary_raises(value):
    q = word(4)
    q[3] = value
    with pytest.raises(ValueError):
        tdc.decode(q)


def test_string_raises():
    with pytest.raises(TypeError):
        tdc.decode("1010101010101010")


def test_levels_between_rails_raise():
    with pytest.raises(ValueError):
        tdc.read_bits([0.7] * 15 + [0.35], 0.7)
    assert tdc.read_bits([0.69, 0.01] * 8, 0.7) == [1, 0] * 8


def ramp(lsb, offset, step=1.0):
    """Code against delay for an ideal TDC whose code 7/8 boundary sits at offset."""
    table = []
    delay = offset - 12 * lsb
    while delay < offset + 12 * lsb:
        code = min(16, max(0, int((delay - offset) // lsb) + 8))
        table.append((delay, code))
        delay += step
    return table


def test_linearity_of_an_ideal_ramp():
    result = tdc.linearity(ramp(8.0, 40.0, step=0.5))
    assert result["lsb_ps"] == pytest.approx(8.0, abs=0.05)
    assert result["offset_ps"] == pytest.approx(40.0, abs=0.3)
    assert result["range_ps"] == pytest.approx(120.0, abs=0.5)
    assert result["dnl_max_lsb"] < 0.1
    assert result["monotonic"] == 1


def test_negative_offset_keeps_its_sign():
    assert tdc.linearity(ramp(6.0, -20.0, step=0.5))["offset_ps"] == pytest.approx(-20.0, abs=0.3)


def test_wide_code_shows_in_dnl():
    table = ramp(8.0, 40.0, step=0.5)
    # code 5 twice as wide: shift every later sample down one code for 8 ps
    widened = [(d, c - 1 if 16 > c > 5 and d < 24.0 + 8.0 * (c - 5) else c) for d, c in table]
    result = tdc.linearity(widened)
    assert result["dnl_max_lsb"] > 0.8


def test_non_monotonic_is_flagged():
    table = ramp(8.0, 40.0)
    table[30] = (table[30][0], table[30][1] + 3)
    assert tdc.linearity(table)["monotonic"] == 0


def test_sweep_that_never_saturates_raises():
    table = [(d, c) for d, c in ramp(8.0, 40.0) if c < 16]
    with pytest.raises(ValueError):
        tdc.linearity(table)


def test_parse_sweep_missing_bit_raises():
    values = {"delay_1": 1e-11}
    values.update({f"q{k}_1": 0.7 * ((1 - k % 2)) for k in range(15)})
    with pytest.raises(Exception):
        tdc.parse_sweep(values, 1, 0.7)


def test_parse_sweep_reads_codes():
    values = {}
    for n, code in ((1, 0), (2, 9)):
        values[f"delay_{n}"] = n * 1e-11
        values.update({f"q{k}_{n}": 0.7 * bit for k, bit in enumerate(word(code))})
    table, bubbles = tdc.parse_sweep(values, 2, 0.7)
    assert table == [(pytest.approx(10.0), 0), (pytest.approx(20.0), 9)]
    assert bubbles == 0


# mismatch sweep

def nominal_ramp(lsb=8.0, first=10.0, step=2.0):
    return {"transitions_ps": [first + lsb * c for c in range(16)], "lsb_ps": lsb, "step_ps": step}


def test_plan_spans_the_transitions_at_the_chosen_step():
    plan = tdc.slide_plan(nominal_ramp(), step_lsb=0.4, margin_lsb=1.0)
    delays = plan["delays_ps"]
    assert plan["step_ps"] == pytest.approx(3.2)
    assert delays[0] == pytest.approx(2.0)
    assert 138.0 <= delays[-1] < 138.0 + 3.2
    assert all(b - a == pytest.approx(3.2) for a, b in zip(delays, delays[1:]))


def test_plan_period_holds_the_longest_sample():
    plan = tdc.slide_plan(nominal_ramp(), step_lsb=0.4, margin_lsb=1.0)
    # DIV falls 5 LSB after REFB and is low 10 LSB before the next rise
    assert plan["fall_ps"] == pytest.approx(40.0)
    assert plan["period_ps"] == math.ceil(40.0 + plan["delays_ps"][-1] + 80.0)


@pytest.mark.parametrize("nominal", [
    {"transitions_ps": [10.0 + 8 * c for c in range(15)], "lsb_ps": 8.0},
    {"transitions_ps": [10.0] * 16, "lsb_ps": 0.0},
    {"transitions_ps": [10.0 + 8 * c for c in range(16)], "lsb_ps": float("nan")},
    {"lsb_ps": 8.0},
])
def test_plan_refuses_a_garbled_nominal(nominal):
    with pytest.raises((ValueError, KeyError)):
        tdc.slide_plan(nominal)


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t.rstrip("p")), float(v)) for t, v in zip(words[::2], words[1::2])]


def crossings(points, level, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


def test_div_leads_refb_by_each_planned_delay():
    plan = {"delays_ps": [-6.0, 30.0, 90.0], "period_ps": 200.0, "fall_ps": 40.0, "step_ps": 36.0}
    divider = pwl_points(tdc.div_edges(plan, 0.7, 55.0), "Vdiv")
    clocks = [tdc.SLIDE_START * 1e12 + 55.0 + 200.0 * n for n in range(3)]
    rises = crossings(divider, 0.35, True)
    falls = crossings(divider, 0.35, False)
    assert [clock - rise for clock, rise in zip(clocks, rises)] == pytest.approx(plan["delays_ps"])
    assert [fall - clock for clock, fall in zip(clocks, falls)] == pytest.approx([40.0] * 3)
    assert max(v for _, v in divider) == pytest.approx(0.7)


def test_div_pulses_that_do_not_fit_raise():
    plan = {"delays_ps": [10.0, 150.0], "period_ps": 150.0, "fall_ps": 40.0, "step_ps": 140.0}
    with pytest.raises(ValueError):
        tdc.div_edges(plan, 0.7, 55.0)


def slide_values(codes, vdd=0.7, delays=None):
    """Measures of the mismatch bench for clean words of the given codes."""
    values = {}
    for n, code in enumerate(codes, start=1):
        values[f"delay_{n}"] = (delays[n - 1] if delays else 10.0 * n) * 1e-12
        for k, bit in enumerate(word(code)):
            values[f"q{k}_{n}"] = vdd * bit
            values[f"pp{k}_{n}"] = values[f"pn{k}_{n}"] = vdd
            # the side that pulls low sets q on even flops and qb on odd ones
            pulled_n = bit if k % 2 == 0 else 1 - bit
            values[f"sp{k}_{n}"] = vdd * pulled_n
            values[f"sn{k}_{n}"] = vdd * (1 - pulled_n)
    return values


def test_parse_slide_reads_codes_and_delays():
    table, bubbles = tdc.parse_slide(slide_values([0, 5, 16], delays=[-3.0, 40.0, 125.0]), 3, 0.7)
    assert table == [(pytest.approx(-3.0), 0), (pytest.approx(40.0), 5), (pytest.approx(125.0), 16)]
    assert bubbles == 0


def test_bench_log_reads_three_codes():
    # A tt run of benches/tdc_mismatch.sp below, inside and above the converter's range
    values = ngspice.check_log((CASES / "slide_tt.log").read_text(), ["delay_1", "delay_3", "q15_3"])
    table, bubbles = tdc.parse_slide(values, 3, 0.7)
    assert [code for _, code in table] == [0, 8, 16]
    assert [delay for delay, _ in table] == pytest.approx([4.112, 65.43, 123.684], abs=0.001)
    assert bubbles == 0


def test_truncated_bench_log_fails():
    values = ngspice.check_log((CASES / "slide_truncated.log").read_text())
    with pytest.raises(ngspice.SimError):
        tdc.parse_slide(values, 3, 0.7)


def test_garbled_bench_log_fails():
    text = (CASES / "slide_tt.log").read_text()
    garbled = re.sub(r"^q3_2 = .*$", "q3_2 = nan", text, flags=re.MULTILINE)
    assert garbled != text
    with pytest.raises(ngspice.SimError):
        tdc.parse_slide(ngspice.check_log(garbled), 3, 0.7)


@pytest.mark.parametrize("flop", [0, 1, 8, 15])
def test_parse_slide_refuses_a_swapped_sense_core(flop):
    values = slide_values([4, 9])
    values[f"sp{flop}_2"], values[f"sn{flop}_2"] = values[f"sn{flop}_2"], values[f"sp{flop}_2"]
    with pytest.raises(ValueError, match="does not match"):
        tdc.parse_slide(values, 2, 0.7)


@pytest.mark.parametrize("levels", [(0.35, 0.7), (0.7, 0.35), (0.7, 0.7), (0.0, 0.0)])
def test_parse_slide_refuses_an_undecided_core(levels):
    values = slide_values([4, 9])
    values["sp6_2"], values["sn6_2"] = levels
    with pytest.raises(ValueError, match="not decided"):
        tdc.parse_slide(values, 2, 0.7)


@pytest.mark.parametrize("key", ["pp3_1", "pn3_1"])
def test_parse_slide_refuses_a_core_not_precharged(key):
    values = slide_values([4, 9])
    values[key] = 0.4
    with pytest.raises(ValueError, match="not precharged"):
        tdc.parse_slide(values, 2, 0.7)


def test_parse_slide_refuses_a_mid_rail_q():
    values = slide_values([4, 9])
    values["q2_1"] = 0.3
    with pytest.raises(ValueError):
        tdc.parse_slide(values, 2, 0.7)


@pytest.mark.parametrize("key", ["delay_2", "q15_2", "sp0_1", "pn7_2"])
def test_parse_slide_missing_measure_raises(key):
    values = slide_values([4, 9])
    del values[key]
    with pytest.raises(ngspice.SimError):
        tdc.parse_slide(values, 2, 0.7)


@pytest.mark.parametrize("places", [(3, 12), (12, 3)])
def test_agreement_takes_the_worst_transition(places):
    nominal = nominal_ramp(step=2.0)
    moved = list(nominal["transitions_ps"])
    moved[places[0]] += 1.5
    moved[places[1]] -= 2.5
    worst, common, bound = tdc.agreement(nominal, {"transitions_ps": moved}, {"step_ps": 3.2})
    assert worst == pytest.approx(2.5)
    assert common == pytest.approx(-1.0 / 16)
    assert bound == pytest.approx(0.5 * (2.0 + 3.2) + 0.1 * 8.0)


def test_agreement_sees_a_late_transition():
    nominal = nominal_ramp(step=2.0)
    check = {"transitions_ps": [t + (3.0 if c == 15 else 0.0) for c, t in enumerate(nominal["transitions_ps"])]}
    worst, common, _ = tdc.agreement(nominal, check, {"step_ps": 3.2})
    assert worst == pytest.approx(3.0)
    assert common == pytest.approx(3.0 / 16)


def test_agreement_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        tdc.agreement(nominal_ramp(), {"transitions_ps": [10.0] * 15}, {"step_ps": 3.2})


class Corner:
    vdd = 0.7


class Design:
    corner = Corner()


class Simulator:
    """ngspice.run stand-in whose first runs abort with the given log line."""

    def __init__(self, failures):
        self.failures = list(failures)
        self.steps = []

    def __call__(self, deck, workdir, design, params=None, expected=()):
        self.steps.append(params["tran_max"])
        if self.failures:
            (workdir / "run.log").write_text(self.failures.pop(0) + "\n")
            raise ngspice.SimError("ngspice failed")
        return slide_values([3] * params["cycles"])


def test_slide_repeats_a_timestep_abort_at_the_fine_step(monkeypatch, tmp_path):
    simulator = Simulator(["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"])
    monkeypatch.setattr(ngspice, "run", simulator)
    plan = {"delays_ps": [10.0, 20.0], "period_ps": 200.0, "fall_ps": 40.0, "step_ps": 10.0}
    table, _, _, step = tdc.slide(Design(), tmp_path, plan)
    assert simulator.steps == [tdc.TRAN_MAX, tdc.TRAN_MAX_FINE]
    assert step == tdc.TRAN_MAX_FINE
    assert [code for _, code in table] == [3, 3]


@pytest.mark.parametrize("failures", [
    ["Error: measure tfall failed"],
    ["Timestep too small", "Timestep too small"],
])
def test_slide_raises_other_failures_and_a_second_abort(monkeypatch, tmp_path, failures):
    monkeypatch.setattr(ngspice, "run", Simulator(failures))
    plan = {"delays_ps": [10.0, 20.0], "period_ps": 200.0, "fall_ps": 40.0, "step_ps": 10.0}
    with pytest.raises(ngspice.SimError):
        tdc.slide(Design(), tmp_path, plan)


def code_at(delay, lsb, first, wide=None):
    """Ideal TDC code at a delay; code `wide` is 1.5 LSB wider than the rest."""
    edges = [first + lsb * c for c in range(16)]
    if wide is not None:
        edges = [edge + (1.5 * lsb if c > wide else 0.0) for c, edge in enumerate(edges)]
    return sum(1 for edge in edges if edge <= delay)


class FakeBench:
    """Stands in for ngspice: REFB lands lag_error ps later than the first guess."""

    def __init__(self, seeds, lag_error=4.0, check_shift=0.0):
        self.seeds = seeds
        self.lag_error = lag_error
        self.check_shift = check_shift
        self.lags = {}

    def __call__(self, design, workdir, plan, seed=None, lag_ps=None):
        lag = tdc.reference_lag() if lag_ps is None else lag_ps
        self.lags[seed] = lag
        shape = self.seeds.get(seed, {"lsb": 8.0, "first": 10.0 + self.check_shift})
        table = []
        for planned in plan["delays_ps"]:
            delay = planned + tdc.reference_lag() + self.lag_error - lag
            table.append((delay, code_at(delay, shape["lsb"], shape["first"], shape.get("wide"))))
        if shape.get("glitch"):
            delay, code = table[len(table) // 2]
            table[len(table) // 2] = (delay, code + 3)
        return table, 0, 1.0, tdc.TRAN_MAX


SEED_SHAPES = {
    "narrow": {"lsb": 7.6, "first": 12.0},
    "wide": {"lsb": 8.0, "first": 6.0, "wide": 6},
    "glitch": {"lsb": 8.0, "first": 10.0, "glitch": True},
}


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_mismatch_takes_the_worst_seed_in_either_order(monkeypatch, tmp_path, order):
    bench = FakeBench({seed: SEED_SHAPES[seed] for seed in order})
    monkeypatch.setattr(tdc, "slide", bench)
    result = tdc.mismatch(None, tmp_path, nominal_ramp(), seeds=order)
    assert result["lsb_min_ps"] == pytest.approx(7.6, abs=0.25)
    assert result["lsb_max_ps"] == pytest.approx(132.0 / 15, abs=0.25)
    assert result["offset_min_ps"] == pytest.approx(12.0 + 7 * 7.6, abs=1.7)
    assert result["offset_max_ps"] == pytest.approx(6.0 + 7 * 8.0 + 12.0, abs=1.7)
    assert result["dnl_max_lsb"] > 0.85
    assert result["monotonic"] == 1
    assert result["step_lsb"] == pytest.approx(0.4)
    assert result["cpu_s"] == pytest.approx(2 + len(order))


@pytest.mark.parametrize("order", [("narrow", "glitch"), ("glitch", "narrow")])
def test_mismatch_flags_a_non_monotonic_seed_in_either_order(monkeypatch, tmp_path, order):
    monkeypatch.setattr(tdc, "slide", FakeBench({seed: SEED_SHAPES[seed] for seed in order}))
    result = tdc.mismatch(None, tmp_path, nominal_ramp(), seeds=order)
    assert result["monotonic"] == 0


def test_mismatch_places_div_with_the_measured_lag(monkeypatch, tmp_path):
    bench = FakeBench({1: {"lsb": 8.0, "first": 10.0}}, lag_error=4.0)
    monkeypatch.setattr(tdc, "slide", bench)
    tdc.mismatch(None, tmp_path, nominal_ramp(), seeds=[1])
    assert bench.lags[1] == pytest.approx(tdc.reference_lag() + 4.0)


def test_mismatch_fails_when_the_fast_sweep_disagrees(monkeypatch, tmp_path):
    monkeypatch.setattr(tdc, "slide", FakeBench({1: {"lsb": 8.0, "first": 10.0}}, check_shift=6.0))
    with pytest.raises(ValueError, match="fast sweep"):
        tdc.mismatch(None, tmp_path, nominal_ramp(), seeds=[1])


def test_mismatch_fails_when_a_seed_leaves_the_window(monkeypatch, tmp_path):
    monkeypatch.setattr(tdc, "slide", FakeBench({1: {"lsb": 8.0, "first": 1.0}}))
    with pytest.raises(ValueError, match="does not cross"):
        tdc.mismatch(None, tmp_path, nominal_ramp(), seeds=[1])


def test_mismatch_without_seeds_raises(tmp_path):
    with pytest.raises(ValueError):
        tdc.mismatch(None, tmp_path, nominal_ramp(), seeds=[])
