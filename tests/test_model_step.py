"""Tests of the phase-step measurement and of the model's repeat of a locked run's step."""

import dataclasses
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import loop  # noqa: E402
from model import step  # noqa: E402
from model.plant import Tdc  # noqa: E402

T_REF = 4e-9
HOLD = 16


# A DCO integrating a one-pole filtered phase error: 12 % overshoot and 8 cycles into +-20 %
# at gain 0.2075 and pole 0.77, 26 % and 12 cycles at twice the gain. The faster loop at pole
# 0.495 gives 12 % and 8 cycles into +-5 % at gain 0.54.
GAIN, POLE = 0.2075, 0.77
FAST_GAIN, FAST_POLE = 0.54, 0.495


def loop_edges(gain, pole, step_s, before=HOLD, after=32):
    """DIV and REFB edges of that loop, REFB moving by step_s at edge number before."""
    phase, frequency, response = 0.0, 0.0, []
    for _ in range(after):
        response.append(phase)
        frequency = pole * frequency + (1 - pole) * gain * (1 - phase)
        phase += frequency
    cycles = np.arange(before + after)
    t_ref = cycles * T_REF + 1e-9
    t_ref[before:] += step_s
    t_div = cycles * T_REF + 1e-9 + 3e-12
    t_div[before:] += step_s * np.array(response)
    return t_div, t_ref


def _closed_form(gain, pole=POLE, band=0.2):
    """Overshoot, peak cycle and last entry into 1 +- band from the loop's two poles."""
    roots = np.roots([1, -(1 + pole - (1 - pole) * gain), pole]).astype(complex)
    weights = np.linalg.solve(np.array([[1, 1], roots]), np.array([-1, (1 - pole) * gain - 1], dtype=complex))

    def response(k):
        return (1 + weights[0] * roots[0] ** k + weights[1] * roots[1] ** k).real

    cycles = response(np.arange(32.0))
    dense = np.arange(0, 32, 1e-4)
    settle = dense[np.nonzero(np.abs(response(dense) - 1) > band)[0][-1]]
    return (cycles.max() - 1) * 100, int(np.argmax(cycles)), settle


def test_synthetic_loops_have_the_intended_figures():
    overshoot, _, settle = _closed_form(GAIN)
    assert overshoot == pytest.approx(12, abs=0.1) and settle == pytest.approx(8, abs=0.1)
    overshoot, _, settle = _closed_form(2 * GAIN)
    assert overshoot > 25 and settle > 11
    overshoot, _, settle = _closed_form(FAST_GAIN, FAST_POLE, band=0.05)
    assert overshoot == pytest.approx(12, abs=0.1) and settle == pytest.approx(8, abs=0.1)
    assert _closed_form(2 * FAST_GAIN, FAST_POLE, band=0.05)[0] > 25


@pytest.mark.parametrize("gain", [GAIN, 2 * GAIN])
@pytest.mark.parametrize("step_ps", [35, -35])
def test_step_figures_read_back_within_two_percent(gain, step_ps):
    overshoot, peak, settle = _closed_form(gain)
    figures = step.figures(*loop_edges(gain, POLE, step_ps * 1e-12), HOLD, step_ps * 1e-12)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, rel=0.02)
    assert figures["settle_cycles"] == pytest.approx(settle, rel=0.02)
    assert figures["peak_cycle"] == peak


@pytest.mark.parametrize("gain", [FAST_GAIN, 2 * FAST_GAIN])
@pytest.mark.parametrize("step_ps", [50, -50])
def test_step_figures_take_a_narrower_band(gain, step_ps):
    overshoot, peak, settle = _closed_form(gain, FAST_POLE, band=0.05)
    edges = loop_edges(gain, FAST_POLE, step_ps * 1e-12)
    figures = step.figures(*edges, HOLD, step_ps * 1e-12, band=0.05)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, rel=0.02)
    assert figures["settle_cycles"] == pytest.approx(settle, rel=0.02)
    assert figures["peak_cycle"] == peak
    wide = step.figures(*edges, HOLD, step_ps * 1e-12)["settle_cycles"]
    assert wide == pytest.approx(_closed_form(gain, FAST_POLE)[2], rel=0.02)
    assert wide < 0.7 * settle


def test_settling_is_the_last_entry_into_the_band():
    # inside the band at cycle 5, out again at 9 and back for good at 12
    r = np.array([0, 0.5, 0.7, 0.85, 0.9, 0.95, 1.0, 1.1, 1.19, 1.25, 1.22, 1.21, 1.1, 1.0, 1.0, 1.0,
                  1.0, 1.0])
    t_ref = np.arange(HOLD + len(r)) * T_REF
    t_ref[HOLD:] += 30e-12
    t_div = t_ref - 60e-12
    t_div[HOLD:] -= 30e-12 * (1 - r)
    figures = step.figures(t_div, t_ref, HOLD, 30e-12)
    assert figures["settle_cycles"] == pytest.approx(11 + 0.01 / 0.11)
    assert figures["peak_cycle"] == 9
    assert figures["overshoot_pct"] == pytest.approx(25)


def _edges_of(r, step_s=30e-12):
    t_ref = np.arange(HOLD + len(r)) * T_REF
    t_ref[HOLD:] += step_s
    t_div = t_ref - 60e-12
    t_div[HOLD:] -= step_s * (1 - np.asarray(r))
    return t_div, t_ref


def test_a_response_outside_the_band_at_the_end_has_overshoot_but_no_settling():
    r = [0, 0.5, 0.9, 1.3, 1.1, 1.0, 0.95, 1.0, 1.05, 1.1, 1.0, 0.98, 1.25]
    figures = step.figures(*_edges_of(r), HOLD, 30e-12)
    assert figures["settle_cycles"] is None
    assert figures["overshoot_pct"] == pytest.approx(30)
    assert figures["peak_cycle"] == 3


def test_a_record_that_ends_at_its_peak_raises():
    with pytest.raises(step.StepError):
        step.figures(*_edges_of([0, 0.5, 0.9, 1.1, 1.25, 1.3]), HOLD, 30e-12)


# back inside the band after a peak of 1.15 at cycle 6, then flat
TRUNCATED = [0, 0.4, 0.7, 0.9, 1.05, 1.12, 1.15, 1.12, 1.08, 1.04, 1.02, 1.01] + [1.0] * 6


@pytest.mark.parametrize("cut", [7, 8, 10, 14])
def test_a_peak_in_the_last_eight_cycles_is_no_peak(cut):
    # the maximum sits 0 to 7 cycles from the end, inside the band there
    with pytest.raises(step.LatePeak):
        step.figures(*_edges_of(TRUNCATED[:cut]), HOLD, 30e-12)


@pytest.mark.parametrize("cut", [15, len(TRUNCATED)])
def test_a_peak_eight_cycles_before_the_end_is_read(cut):
    figures = step.figures(*_edges_of(TRUNCATED[:cut]), HOLD, 30e-12)
    assert figures["peak_cycle"] == 6
    assert figures["overshoot_pct"] == pytest.approx(15)
    assert figures["settle_cycles"] == pytest.approx(2 + 0.1 / 0.2)


@pytest.mark.parametrize("model_settle, transistor_settle", [(None, 12.0), (12.0, None), (None, None)])
def test_settling_is_compared_only_where_both_settled(model_settle, transistor_settle):
    figures = step.compare({"settle_cycles": model_settle, "overshoot_pct": 12.0},
                           {"settle_cycles": transistor_settle, "overshoot_pct": 10.0})
    assert figures == {"overshoot_err_pct": pytest.approx(20.0)}


def test_step_figures_refuse_garbled_edges():
    t_div, t_ref = loop_edges(GAIN, POLE, 35e-12)
    with pytest.raises(step.StepError):
        step.figures(t_div, t_ref, HOLD, -35e-12)
    with pytest.raises(step.StepError):
        step.figures(t_div, t_ref, HOLD, 70e-12)
    with pytest.raises(step.StepError):
        step.figures(t_div, t_ref, HOLD, 35)
    with pytest.raises(step.StepError):
        step.figures(t_div[:-1], t_ref, HOLD, 35e-12)
    with pytest.raises(step.StepError):
        step.figures(t_div, t_ref, 1, 35e-12)
    with pytest.raises(step.StepError):
        step.figures(t_div, t_ref, HOLD, 0.0)
    garbled = t_div.copy()
    garbled[20] = np.nan
    with pytest.raises(step.StepError):
        step.figures(garbled, t_ref, HOLD, 35e-12)
    with pytest.raises(step.StepError):
        step.figures(*loop_edges(GAIN, POLE, 35e-12, after=5), HOLD, 35e-12)


@pytest.mark.parametrize("model, transistor, expected", [(9.0, 10.0, 10.0), (10.0, 9.0, 100 / 9)])
def test_error_is_a_share_of_the_transistor_figure_in_both_orders(model, transistor, expected):
    figures = step.compare({"settle_cycles": model, "overshoot_pct": 2 * model},
                           {"settle_cycles": transistor, "overshoot_pct": 2 * transistor})
    assert figures == {"settle_err_pct": pytest.approx(expected), "overshoot_err_pct": pytest.approx(expected)}


def test_error_of_a_transistor_figure_of_zero_raises():
    with pytest.raises(step.StepError):
        step.compare({"settle_cycles": 8, "overshoot_pct": 3}, {"settle_cycles": 8, "overshoot_pct": 0})


def test_pairs_take_the_last_div_edge_before_each_refb_edge():
    assert list(step.pairs([0.5, 1.5, 2.5, 2.9], [1, 2, 3])) == [0.5, 1.5, 2.9]
    with pytest.raises(step.StepError):
        step.pairs([1.5, 2.5], [1, 2, 3])


# the model's repeat of a locked run, on a run that the model itself made

LSB = 7e-12
KFINE = 1.45e6
# the loop deck's parameters that the model reads back
PARAMS = {"preset_band": 1 * 32 + 23, "preset_fine": 34, "preset_gain": 72, "dco_kfine": 0.9 * KFINE,
          "dco_kfine_step": KFINE,
          "divide": 16, "tdc_lsb": LSB, "tdc_offset": 60e-12 - 8 * LSB, "div_delay": 66e-12,
          "kp": loop.KP, "ki": loop.KI, "step": 20 * LSB}


def _run(f_hz, ckr_delay, early=0, tdc_shift=0.0, kfine_hz=KFINE):
    """A record as loop.transistor_figures gives it, made by the model with its own DCO and a
    TDC tdc_shift away from the figures in PARAMS."""
    refb = 3e-9 + T_REF * np.arange(HOLD + 56)
    refb[HOLD:] += PARAMS["step"]
    start = step.Start(refb=refb, div_first=refb[0] - 60e-12 - 3.5e-12, leg=1, cap=23, fine=34, s=2,
                       f_hz=f_hz, kfine_hz=kfine_hz, tdc=Tdc.uniform(LSB, 60e-12 + tdc_shift), div_delay=66e-12,
                       ckr_delay=ckr_delay, gain=72, kp=loop.KP, ki=loop.KI,
                       run_from=loop.RUN_EDGE - 1 - early)
    run = step.replay(start)
    ckr = np.concatenate([[refb[0] - 3.9e-9] * early, run["ckr"]])
    return {"refb": run["refb"], "div": run["div"], "ckr": ckr, "codes": run["codes"][:-1],
            "errors": run["errors"][:-1], "step_index": HOLD, "params": PARAMS}


@pytest.mark.parametrize("offset_codes", [0.3, -0.3])
def test_model_repeats_its_own_run_exactly(offset_codes):
    f_hz = 4.0e9 + offset_codes * KFINE
    record = _run(f_hz, 41e-12)
    assert len(set(record["codes"][:HOLD])) > 1 or offset_codes == 0
    start = loop.model_start(record, 41e-12)
    assert start.f_hz == pytest.approx(f_hz, abs=2e3)
    figures = loop.model_step(record)
    assert figures["model_ckr_delay_ps"] == pytest.approx(41, abs=0.01)
    assert figures["model_locked_codes_agree"] == HOLD
    assert figures["model_tdc_agree"] == figures["model_tdc_cycles"] == len(record["errors"])
    assert figures["settle_err_pct"] < 0.1 and figures["overshoot_err_pct"] < 0.5


def _cut(record, cycles):
    """The record with only the first cycles after the step."""
    end = HOLD + cycles
    return dict(record, refb=record["refb"][:end], div=record["div"][:end], codes=record["codes"][:end - 1],
                errors=record["errors"][:end - 1], ckr=record["ckr"][:end])


def test_model_step_leaves_out_a_transistor_run_that_ends_near_its_peak(capsys):
    # the response peaks about 31 cycles after the step
    figures = loop.model_step(_cut(_run(4.0e9 + 0.3 * KFINE, 41e-12), 34))
    assert "settle_err_pct" not in figures and "overshoot_err_pct" not in figures
    assert figures["model_locked_codes_agree"] == HOLD
    assert "not compared: the response peaks" in capsys.readouterr().out


def test_model_step_continues_a_model_that_peaks_after_the_run(monkeypatch, capsys):
    record = _run(4.0e9 + 0.3 * KFINE, 41e-12)
    whole = loop.model_step(record)
    # the transistor run as recorded peaks 3 cycles before the model does
    early = record["div"].copy()
    early[HOLD + whole["model_peak_cycle"] - 3] += 0.1 * PARAMS["step"]
    cut = _cut(dict(record, div=early), whole["model_peak_cycle"] + 6)
    figures = loop.model_step(cut)
    assert "continued on ideal REFB edges" in capsys.readouterr().out
    assert figures["model_peak_cycle"] == whole["model_peak_cycle"]
    assert figures["model_overshoot_pct"] == pytest.approx(whole["model_overshoot_pct"], rel=1e-6)
    assert "overshoot_err_pct" in figures


def test_model_step_leaves_out_a_comparison_that_cannot_be_made(monkeypatch):
    def refuse(model, transistor):
        raise step.StepError("overshoot of the transistor run is 0, so no share of it can be taken")
    monkeypatch.setattr(step, "compare", refuse)
    figures = loop.model_step(_run(4.0e9 + 0.3 * KFINE, 41e-12))
    assert "settle_err_pct" not in figures and "overshoot_err_pct" not in figures
    assert figures["model_locked_codes_agree"] == HOLD


def test_model_start_counts_the_ckr_edges_before_the_first_comparison():
    assert loop.model_start(_run(4.0e9, 41e-12), 0.0).run_from == loop.RUN_EDGE - 1
    assert loop.model_start(_run(4.0e9, 41e-12, early=1), 0.0).run_from == loop.RUN_EDGE - 2


def test_model_step_tells_a_different_dco_apart():
    record = _run(4.0e9 + 0.3 * KFINE, 41e-12)
    other = dataclasses.replace(loop.model_start(record, 41e-12), kfine_hz=2 * KFINE)
    run = step.replay(other)
    model = step.figures(run["div"], run["refb"], HOLD, PARAMS["step"])
    tran = step.figures(record["div"], record["refb"], HOLD, PARAMS["step"])
    assert step.compare(model, tran)["settle_err_pct"] > 20


def test_weighted_code_holds_each_code_from_its_ckr_edge():
    record = {"refb": np.array([0.5]), "ckr": np.array([0.2, 1.0, 3.0, 4.0, 6.0]),
              "codes": np.array([30, 32, 31, 29])}
    # 33 until 1, 30 until 3, 32 until 4, then 31 until 5
    assert loop._weighted_code(record, 33, 0.0, 5.0) == pytest.approx((33 + 60 + 32 + 31) / 5)
    assert loop._weighted_code(record, 33, 3.5, 4.5) == pytest.approx(31.5)
    with pytest.raises(loop.LoopError):
        loop._weighted_code(dict(record, codes=np.array([30, 32])), 33, 0.0, 5.0)


def test_shown_fine_gain_reads_the_dco_slope_over_the_step():
    record = _run(4.0e9 + 0.3 * KFINE, 41e-12)
    assert np.ptp(record["codes"]) >= 5
    assert loop.shown_fine_gain(record, 34) == pytest.approx(KFINE, rel=0.03)
    doubled = _run(4.0e9 + 0.3 * KFINE, 41e-12, kfine_hz=2 * KFINE)
    assert loop.shown_fine_gain(doubled, 34) == pytest.approx(2 * KFINE, rel=0.03)
    still = _cut(_run(4.0e9, 41e-12), 0)
    assert loop.shown_fine_gain(still, 34) is None


def test_model_takes_the_fine_gain_over_the_step_codes():
    record = _run(4.0e9 + 0.3 * KFINE, 41e-12)
    assert loop.model_start(record, 41e-12).kfine_hz == PARAMS["dco_kfine_step"]
    figures = loop.model_step(record)
    assert figures["model_kfine_mhz"] == pytest.approx(KFINE / 1e6)
    # the preset's average gain would move the model off its own run
    average = dict(record, params=dict(PARAMS, dco_kfine_step=PARAMS["dco_kfine"]))
    assert loop.model_step(average)["settle_err_pct"] > 2


def _settled(design, workdir, preset):
    # a settling run whose TDC reads as the bench's figures say
    delays = np.linspace(30e-12, 100e-12, 141)
    errors = np.searchsorted(np.array(Tdc.uniform(LSB, 60e-12).transitions), delays, side="right") - 8
    return {"locked": 1, "record": {"delays": delays, "errors": errors}}


def _stepped(design, workdir, preset):
    return {"count_ok": 1, "record": _run(4.0e9 + 0.3 * KFINE, 41e-12)}


def test_loop_bench_prints_the_comparison_and_not_the_record(monkeypatch, capsys, tmp_path):
    from fundax import benches, preset

    # the bench's pool forks, so the stand-ins live at module level
    codes = {"leg": 1, "cap": 23, "fine": 34, "f_hz": 4e9, "kfine_hz": KFINE, "kfine_step_hz": KFINE}
    monkeypatch.setattr(preset, "loop_preset", lambda design, workdir: codes)
    monkeypatch.setattr(loop, "settle", _settled)
    monkeypatch.setattr(loop, "transistor", _stepped)
    benches.loop(None, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert abs(float(printed["step_model_tdc_shift_ps"])) < 0.3
    assert int(printed["step_model_tdc_settle_apart"]) == 0
    assert float(printed["step_settle_err_pct"]) < 0.1
    assert float(printed["step_overshoot_err_pct"]) < 0.5
    assert "tran_count_ok" in printed and "settle_locked" in printed
    assert float(printed["step_model_spread_overshoot_pct"]) < loop.CONDITION_LIMIT_PCT
    assert float(printed["step_model_spread_settle_pct"]) < loop.CONDITION_LIMIT_PCT
    assert int(printed["step_model_smallest_step_lsb"]) in loop.CONDITION_STEPS
    assert float(printed["preset_kfine_step_mhz"]) == pytest.approx(KFINE / 1e6)
    assert not any("record" in name for name in printed)


def test_recorded_reads_a_finished_run_back(tmp_path):
    (tmp_path / "params.sp").write_text(".param kp=17\n.param step=3.5e-11\n")
    (tmp_path / "run.log").write_text("loop_shift = 1e-10\nloop_step_time = 7e-8\nloop_hold = 16\nloop_done = 1\n")
    (tmp_path / "loop.dat").write_text("time v(div)\n0 0\n1e-12 0.7\n2e-12 0.7\n")
    waves, params = loop.recorded(tmp_path, 0.7)
    assert params == {"kp": 17.0, "step": 3.5e-11}
    assert waves.figures["loop_step_time"] == 7e-8 and waves.vdd == 0.7
    assert list(waves["v(div)"]) == [0, 0.7, 0.7]


def test_recorded_refuses_a_garbled_missing_or_failed_run(tmp_path):
    from fundax import ngspice

    (tmp_path / "params.sp").write_text(".param kp=17\nkp 17\n")
    (tmp_path / "run.log").write_text("loop_shift = 1e-10\nloop_step_time = 7e-8\nloop_hold = 16\nloop_done = 1\n")
    (tmp_path / "loop.dat").write_text("time v(div)\n0 0\n1e-12 0.7\n")
    with pytest.raises(loop.LoopError):
        loop.recorded(tmp_path, 0.7)
    (tmp_path / "params.sp").write_text(".param kp=17\n")
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\nloop_done = 1\n")
    with pytest.raises(ngspice.SimError):
        loop.recorded(tmp_path, 0.7)
    with pytest.raises(loop.LoopError):
        loop.recorded(tmp_path / "none", 0.7)


def test_replay_with_the_gear_takes_larger_first_steps():
    record = _run(4.0e9, 41e-12)
    plain = loop.model_start(record, 41e-12)
    geared = dataclasses.replace(plain, gear=True)
    # the first code after the step answers comparison HOLD, inside the gear's 32 cycles
    moves = [np.diff(step.replay(start)["codes"][HOLD:HOLD + 2])[0] for start in (plain, geared)]
    assert moves[0] < 0 and moves[1] < 1.5 * moves[0]


@pytest.mark.parametrize("true_shift", [-2.3e-12, 1.1e-12])
def test_tdc_shift_finds_the_thresholds_that_read_the_run(true_shift):
    tdc = Tdc.uniform(LSB, 60e-12)
    delays = np.linspace(20e-12, 100e-12, 161)
    errors = np.searchsorted(np.array(tdc.transitions) + true_shift, delays, side="right") - 8
    shift, apart = step.tdc_shift(delays, errors, tdc)
    assert apart == 0
    assert shift == pytest.approx(true_shift, abs=0.25e-12)


def test_tdc_shift_leaves_what_no_shift_explains_and_refuses_garbled_input():
    tdc = Tdc.uniform(LSB, 60e-12)
    # code 7 at 55 ps and code 8 at 58 and 64 ps put the transitions 2 to 3 ps early
    delays = np.array([55e-12, 58e-12, 64e-12])
    shift, apart = step.tdc_shift(delays, [-1, 0, 0], tdc)
    assert apart == 0 and -3e-12 < shift < -2e-12
    assert step.tdc_shift(delays, [0, -1, 0], tdc)[1] == 1
    with pytest.raises(step.StepError):
        step.tdc_shift(delays[:2], [0, 0, 0], tdc)
    with pytest.raises(step.StepError):
        step.tdc_shift([np.nan, 1e-12, 2e-12], [0, 0, 0], tdc)


def test_model_step_takes_the_tdc_shift_that_the_settling_run_shows():
    record = _run(4.0e9 - 0.3 * KFINE, 41e-12, tdc_shift=-2.1e-12)
    delays = np.linspace(30e-12, 100e-12, 701)
    check = {"delays": delays, "errors": np.searchsorted(
        np.array(Tdc.uniform(LSB, 60e-12 - 2.1e-12).transitions), delays, side="right") - 8}
    plain = loop.model_step(record)
    shifted = loop.model_step(record, check)
    assert shifted["model_tdc_shift_ps"] == pytest.approx(-2.1, abs=0.1)
    assert shifted["model_tdc_agree"] == shifted["model_tdc_cycles"]
    assert plain["model_tdc_agree"] < plain["model_tdc_cycles"]
    assert shifted["settle_err_pct"] < 1 and shifted["overshoot_err_pct"] < 2


def test_ideal_step_and_continued_edges():
    refb = np.array([0.0, 4.0, 8.0, 12.0, 16.3, 20.3])
    assert list(loop.ideal_step(refb, 4, 0.3, 3)) == pytest.approx([0, 4, 8, 12, 16.3, 20.3, 24.3])
    assert list(loop.continued(refb, 4, 8)) == pytest.approx([0, 4, 8, 12, 16.3, 20.3, 24.3, 28.3])


@pytest.mark.parametrize("values, middle, share", [
    ([1.0, 2.0, 3.0], 2.0, 50.0), ([3.0, 2.0, 1.0], 2.0, 50.0), ([10.0, 12.0, 11.0], 12.0, 100 / 12),
    ([1.0, None, 3.0], None, None), ([1.0, 0.0, 3.0], 0.0, None)])
def test_spread_is_half_the_range_as_a_share_of_the_middle(values, middle, share):
    got_middle, got_share = loop.spread(values)
    assert got_middle == middle
    assert got_share == (pytest.approx(share) if share is not None else None)


def test_perturbed_moves_every_threshold_or_the_ring():
    start = loop.model_start(_run(4.0e9, 41e-12), 41e-12)
    moved = loop.perturbed(start, "thresholds", 1e-12)
    assert np.array(moved.tdc.transitions) - np.array(start.tdc.transitions) == pytest.approx(1e-12)
    assert moved.f_hz == start.f_hz
    faster = loop.perturbed(start, "ring", 25e-6)
    assert faster.f_hz == pytest.approx(start.f_hz * 1.000025) and faster.tdc == start.tdc


def _table(spreads):
    """A conditioning table with the given spread of overshoot and settling for each step."""
    return {(size, kind): {"overshoot_pct": (15.0, spreads[size]), "settle_cycles": (14.0, spreads[size] / 2),
                           "settle_narrow_cycles": (None, None), "failed": 0}
            for size in spreads for kind in loop.PERTURBATIONS}


def test_conditioned_needs_every_spread_within_the_limit():
    table = _table({16: 9.0, 20: 7.9})
    assert not loop.conditioned(table, 16) and loop.conditioned(table, 20)
    table[20, "ring"]["settle_cycles"] = (14.0, 8.5)
    assert not loop.conditioned(table, 20)
    table[20, "ring"]["settle_cycles"] = (14.0, None)
    assert not loop.conditioned(table, 20)


def test_conditioning_of_a_larger_step_is_tighter():
    start = loop.model_start(_run(4.0e9 + 0.3 * KFINE, 41e-12), 41e-12)
    table = loop.conditioning(start, HOLD, LSB, steps=(5, 20))
    assert table[5, "thresholds"]["overshoot_pct"][1] is None or \
        table[5, "thresholds"]["overshoot_pct"][1] > table[20, "thresholds"]["overshoot_pct"][1]
    for kind in loop.PERTURBATIONS:
        assert table[20, kind]["failed"] == 0
        assert table[20, kind]["settle_cycles"][1] < 4
    # the middle value is the unperturbed model on the same ideal edges
    base = dataclasses.replace(start, refb=loop.ideal_step(start.refb, HOLD, 20 * LSB, loop.STEP_CYCLES))
    run = step.replay(base)
    own = step.figures(run["div"], run["refb"], HOLD, 20 * LSB)
    assert table[20, "ring"]["overshoot_pct"][0] == pytest.approx(own["overshoot_pct"])
    assert table[20, "thresholds"]["settle_cycles"][0] == pytest.approx(own["settle_cycles"])


def test_model_step_prints_its_conditioning(monkeypatch, capsys):
    record = _run(4.0e9 + 0.3 * KFINE, 41e-12)
    figures = loop.model_step(record)
    out = capsys.readouterr().out
    assert out.count("# step conditioning: ") == 2 * len(loop.CONDITION_STEPS)
    assert figures["model_spread_overshoot_pct"] < loop.CONDITION_LIMIT_PCT
    assert figures["model_smallest_step_lsb"] <= loop.STEP_LSB

    # a perturbed response that cannot be read is counted, and leaves its step unconditioned
    figures_of = step.figures
    calls = []

    def refuse_one(*args, **kwargs):
        calls.append(1)
        if len(calls) == 3:
            raise step.StepError("response has not come back from its peak by the end of the record")
        return figures_of(*args, **kwargs)

    monkeypatch.setattr(step, "figures", refuse_one)
    figures = loop.model_step(record)
    out = capsys.readouterr().out
    assert "8 LSB, TDC thresholds -1 to +1 ps" in out and "1 of 11 not read" in out


def test_model_step_says_when_the_run_took_another_step(capsys):
    record = _run(4.0e9 + 0.3 * KFINE, 41e-12)
    record = dict(record, params=dict(PARAMS, step=19.5 * LSB))
    figures = loop.model_step(record)
    assert "model_spread_overshoot_pct" not in figures
    assert "not among" in capsys.readouterr().out


def test_replay_reads_both_runs_of_a_loop_folder(monkeypatch, tmp_path):
    record = _run(4.0e9 - 0.3 * KFINE, 41e-12, tdc_shift=-2.1e-12)
    delays = np.linspace(30e-12, 100e-12, 701)
    check = {"delays": delays, "errors": np.searchsorted(
        np.array(Tdc.uniform(LSB, 60e-12 - 2.1e-12).transitions), delays, side="right") - 8}
    read = []

    def recorded(workdir, vdd):
        read.append((pathlib.Path(workdir).name, vdd))
        return pathlib.Path(workdir).name, {}

    monkeypatch.setattr(loop, "recorded", recorded)
    monkeypatch.setattr(loop, "transistor_figures", lambda waves, params: {"record": record})
    monkeypatch.setattr(loop, "_first_comparison", lambda waves: (0.0, 0.0, 1e-9))
    monkeypatch.setattr(loop, "_comparisons", lambda waves, first: check if waves == "settle" else None)
    result, comparison = loop.replay(tmp_path, 0.7)
    assert read == [("tran", 0.7), ("settle", 0.7)]
    assert result["record"] is record
    assert comparison["model_tdc_shift_ps"] == pytest.approx(-2.1, abs=0.1)


def test_replay_refuses_a_folder_without_its_runs(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.replay(tmp_path, 0.7)
    (tmp_path / "tran").mkdir()
    (tmp_path / "tran" / "params.sp").write_text(".param kp=17\n")
    (tmp_path / "tran" / "run.log").write_text("loop_shift = 1e-10\nloop_step_time = 7e-8\nloop_hold = 16\n")
    (tmp_path / "tran" / "loop.dat").write_text("time v(div)\n0 0\n1e-12 0.7\n2e-12 0.7\n")
    from fundax import ngspice
    with pytest.raises(ngspice.SimError):
        loop.replay(tmp_path, 0.7)


def test_step_bench_prints_the_figures_and_not_the_record(monkeypatch, capsys, tmp_path):
    from fundax import benches, ngspice

    record = _run(4.0e9 + 0.3 * KFINE, 41e-12)
    folders = []

    def replay(workdir, vdd):
        folders.append((workdir, vdd))
        return {"overshoot_pct": 7.5, "record": record}, {"overshoot_err_pct": 12.0}

    monkeypatch.setattr(loop, "replay", replay)
    corner = ngspice.corners()["tt_0p70v_25c"]
    benches.step(corner, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert folders == [(tmp_path, corner.vdd)]
    assert printed == {"tran_overshoot_pct": "7.5", "step_overshoot_err_pct": "12"}
