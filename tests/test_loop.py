"""Tests of the loop scripts and of the datapath's arithmetic."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import loop, measure, ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# gain and z-domain response

def test_gain_code_planning_numbers():
    assert loop.gain_code(4.0e9, 2e6, 8e-12) == 64


def test_gain_code_scales_inversely_with_dco_gain_and_with_lsb():
    assert loop.gain_code(4.0e9, 4e6, 8e-12) == 32
    assert loop.gain_code(4.0e9, 2e6, 16e-12) == 128
    assert loop.gain_code(4.0e9, 2e6, 8e-12, divide=32) == 32


def test_gain_code_outside_register_raises():
    with pytest.raises(loop.LoopError):
        loop.gain_code(4.0e9, 1e4, 8e-12)
    with pytest.raises(loop.LoopError):
        loop.gain_code(4.0e9, -2e6, 8e-12)


def test_response_of_first_order_loop():
    # H = kp z^-1 / (1 - (1 - kp) z^-1) falls 3 dB where |1 - (1 - kp) e^-jw|^2 = 2 kp^2
    kp = 0.1
    expected = math.acos((1 + (1 - kp) ** 2 - 2 * kp ** 2) / (2 * (1 - kp))) / (2 * math.pi) * loop.F_REF
    bandwidth, peaking = loop.response(kp, 0.0, latency=0, late=0.0)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert peaking == 0.0


def test_response_of_design_gains():
    bandwidth, peaking = loop.response(loop.KP / 128, loop.KI / 4096)
    assert 7.5e6 < bandwidth < 8.5e6
    assert 0.5 < peaking < 1.5


def test_response_peaks_more_with_more_latency():
    _, short = loop.response(loop.KP / 128, loop.KI / 4096, latency=1)
    _, long = loop.response(loop.KP / 128, loop.KI / 4096, latency=2)
    assert long > short + 0.05


# waveform records

def _write(path, rows, names="time v(a)"):
    path.write_text(names + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows) + "\n")
    return path


def test_read_keeps_last_row_of_repeated_time(tmp_path):
    path = _write(tmp_path / "a.dat", [(0, 0.0), (1e-12, 0.1), (1e-12, 0.5), (2e-12, 0.7)])
    waves = loop._read(path)
    assert list(waves["time"]) == [0, 1e-12, 2e-12]
    assert list(waves["v(a)"]) == [0.0, 0.5, 0.7]


def test_read_refuses_time_running_backwards(tmp_path):
    path = _write(tmp_path / "a.dat", [(0, 0.0), (2e-12, 0.1), (1e-12, 0.5)])
    with pytest.raises(loop.LoopError):
        loop._read(path)


def test_read_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v(a)\n0 0\nx1 0.3\n2e-12 0.4\n")
    with pytest.raises(loop.LoopError):
        loop._read(path)
    path.write_text("time v(a)\n0 0\n1e-12\n2e-12 0.4\n")
    with pytest.raises(measure.MeasureError):
        loop._read(path)
    with pytest.raises(loop.LoopError):
        loop._read(tmp_path / "none.dat")


def _square(t, edges, width, vdd=0.7, ramp=10e-12):
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, np.clip((t - edge) / ramp, 0, 1) * np.clip((edge + width - t) / ramp, 0, 1))
    return v * vdd


def _record(div_offsets, error_values, vdd=0.7):
    """Waves with sync released at 10 ns and DIV leading each REFB edge by div_offsets."""
    t = np.arange(0, 40e-9, 1e-12)
    refb_edges = 2e-9 + 4e-9 * np.arange(10)
    waves = loop._Waves({"time": t})
    waves.vdd = vdd
    waves["v(refb)"] = _square(t, refb_edges, 2e-9)
    waves["v(div)"] = _square(t, refb_edges[3:3 + len(div_offsets)] - np.array(div_offsets), 2e-9)
    waves["v(sync)"] = vdd * ((t < 1e-9) | ((t > 5e-9) & (t < 10.05e-9)))
    error = np.zeros_like(t)
    for k, value in enumerate(error_values):
        error[t > refb_edges[3 + k] + 0.2e-9] = value
    waves["v(phase_error)"] = error
    waves["v(fine_code)"] = np.full_like(t, 32.0)
    return waves, refb_edges


def test_first_comparison_is_the_second_refb_edge_after_release():
    waves, refb = _record([70e-12, 60e-12, 50e-12], [1, 0, -1])
    release, div_first, ref_first = loop._first_comparison(waves)
    assert release == pytest.approx(10.05e-9, abs=2e-12)
    assert ref_first == pytest.approx(refb[4] + 5e-12, abs=1e-12)  # half the 10 ps ramp
    assert ref_first - div_first == pytest.approx(60e-12, abs=1e-12)


def test_first_comparison_takes_the_last_div_edge_before_it():
    waves, refb = _record([70e-12, 60e-12], [1, 0])
    t = waves["time"]
    waves["v(div)"] = np.maximum(waves["v(div)"], _square(t, [15.0e-9], 1.5e-9))
    _, div_first, ref_first = loop._first_comparison(waves)
    assert ref_first - div_first == pytest.approx(60e-12, abs=1e-12)


def test_first_comparison_needs_two_refb_edges_after_release():
    waves, _ = _record([70e-12], [1])
    t = waves["time"]
    waves["v(refb)"] = np.where(t < 16e-9, waves["v(refb)"], 0.0)
    with pytest.raises(loop.LoopError):
        loop._first_comparison(waves)


def test_pairs_take_the_last_div_edge_before_each_refb_edge():
    waves, refb = _record([70e-12, 60e-12, 50e-12], [1, 0, -1])
    ref, div = loop._pairs(waves, refb[3] + 5e-12)
    assert np.allclose(ref[:3] - div[:3], [70e-12, 60e-12, 50e-12], atol=1e-12)


def test_per_cycle_reads_error_before_next_edge():
    waves, refb = _record([70e-12, 60e-12, 50e-12, 40e-12], [2, -3, 1, 0])
    _, errors, codes = loop._per_cycle(waves, refb[3])
    assert list(errors[:4]) == [2, -3, 1, 0]
    assert np.all(codes == 32)


def test_per_cycle_refuses_a_level_between_codes():
    waves, refb = _record([70e-12, 60e-12], [2.5, 0])
    with pytest.raises(loop.LoopError):
        loop._per_cycle(waves, refb[3])


def test_release_needs_both_sync_falls():
    waves, _ = _record([70e-12], [0])
    waves["v(sync)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.LoopError):
        loop._release(waves)


# runs that cannot start

def _standalone(tmp_path):
    return ngspice.Design.standalone("tt_0p70v_25c", tmp_path / "design")


def test_settle_without_libraries_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "COSIM", tmp_path / "nothing")
    with pytest.raises(loop.LoopError):
        loop.settle(_standalone(tmp_path), tmp_path / "run", {"leg": 1, "cap": 16, "fine": 32,
                                                              "f_hz": 4e9, "kfine_hz": 2e6,
                                                              "kfine_step_hz": 2.2e6})


def test_settle_with_failed_simulation_raises(tmp_path, monkeypatch):
    for name in loop.LIBRARIES:
        (tmp_path / name).write_text("")
    monkeypatch.setattr(loop, "COSIM", tmp_path)

    def failed(*args, **kwargs):
        raise ngspice.SimError("timestep too small")

    monkeypatch.setattr(ngspice, "run", failed)
    with pytest.raises(ngspice.SimError):
        loop.settle(_standalone(tmp_path), tmp_path / "run", {"leg": 1, "cap": 16, "fine": 32,
                                                              "f_hz": 4e9, "kfine_hz": 2e6,
                                                              "kfine_step_hz": 2.2e6})


def test_preset_without_codes_raises(tmp_path):
    design = _standalone(tmp_path)
    with pytest.raises(loop.LoopError):
        loop._params(design, {"leg": 1, "cap": 16, "f_hz": 4e9, "kfine_hz": 2e6}, loop.PLANNING)
    with pytest.raises(loop.LoopError):
        loop._params(design, {"leg": 1, "cap": 40, "fine": 32, "f_hz": 4e9, "kfine_hz": 2e6},
                     loop.PLANNING)


# datapath arithmetic in Icarus

def _word(code):
    """TDC word with code ones in the alternating-polarity thermometer."""
    return 0x5555 ^ ((1 << code) - 1)


def _filter(errors, kp, ki, gain, fine, gear=False):
    """Float reference of the PI step, clamped to the bank."""
    level, previous, levels = float(fine), 0, []
    for k, error in enumerate(errors):
        p, i = kp / 128, ki / 4096
        if gear and k < 32:
            p, i = 2 * p, 4 * i
        level -= gain / 16 * (p * (error - previous) + i * error)
        level = min(max(level, 0.0), 64.0)
        previous = error
        levels.append(level)
    return levels


def _datapath(tmp_path, header, words):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "datapath.in").write_text(header + "\n" + "".join(f"{w:04x}\n" for w in words))
    sources = [ROOT / "rtl" / name for name in ("pll_pkg.sv", "tdc_decode.sv", "loop_filter.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "datapath_tb", "-o", str(tmp_path / "tb.vvp"),
                    *map(str, sources), str(CASES / "datapath_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith("cycle"):
            fields = line.split()
            rows.append({fields[i]: int(fields[i + 1]) for i in range(0, len(fields), 2)})
    if len(rows) != len(words) - 1:
        raise AssertionError(f"testbench printed {len(rows)} cycles for {len(words)} words")
    return rows


def test_decode_counts_ones_and_flags_the_ends(tmp_path):
    codes = [8, 0, 16, 3, 12, 8]
    words = [_word(c) for c in codes]
    words.append(_word(9) ^ (1 << 4))  # a bubble in a code-9 word reads as 8
    rows = _datapath(tmp_path, "17 10 64 32 0", words)
    assert [row["error"] for row in rows] == [-8, 8, -5, 4, 0, 0]
    assert [row["saturated"] for row in rows] == [1, 1, 0, 0, 0, 0]


def test_filter_steps_match_the_documented_units(tmp_path):
    codes = [12, 12, 10, 9, 8, 7, 6, 8, 8, 9, 8]
    errors = [c - 8 for c in codes]
    rows = _datapath(tmp_path, "17 10 64 32 0", [_word(c) for c in codes])
    expected = _filter(errors, 17, 10, 64, 32)
    levels = [row["level"] / 65536 for row in rows]
    assert levels == pytest.approx(expected[:len(levels)], abs=2 ** -14)
    assert levels[0] < 32  # DIV early, so the fine code falls


def test_filter_gear_and_clamp(tmp_path):
    codes = [0] * 40
    rows = _datapath(tmp_path, "100 60 255 60 1", [_word(c) for c in codes])
    expected = _filter([c - 8 for c in codes], 100, 60, 255, 60, gear=True)
    levels = [row["level"] / 65536 for row in rows]
    assert levels == pytest.approx(expected[:len(levels)], abs=2 ** -14)
    assert levels[-1] == 64 and rows[-1]["high"] == 1 and rows[-1]["fine"] == 64


def test_transistor_deck_count_is_the_same_with_inline_cells(tmp_path):
    from fundax import ngspice as spice

    standalone = spice.Design.standalone("tt_0p70v_25c", tmp_path / "standalone")
    inline = tmp_path / "inline.spice"
    inline.write_text("".join((spice.ROOT / "analog" / f"{leaf}.sp").read_text() + "\n"
                              for leaf in spice.LEAVES))
    signoff_like = spice.Design(standalone.header, inline, standalone.corner)
    count = loop.device_count(standalone, tmp_path / "a")
    assert count > 1000
    assert loop.device_count(signoff_like, tmp_path / "b") == count


# end of the stepped record

# a 20 LSB step: saturated, down through 0, an overshoot to -3, back to -2 at cycle 21
STEPPED = [8] * 12 + [6, 4, 2, 1, 0, -1, -2, -3, -3, -2, -2, -1, -1, 0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_record_ends_eight_comparisons_after_the_error_comes_back():
    assert loop.record_end(STEPPED, +1) == (29, 21)
    assert loop.record_end([-e for e in STEPPED], -1) == (29, 21)


def test_record_end_waits_for_the_error_to_cross_zero():
    # a dip while still positive is no overshoot
    errors = [8, 8, 3, 2, 4, 1, 0, 0, -1, 0]
    assert loop.record_end(errors, +1) == (17, 9)
    assert loop.record_end([3, 0, 1], +1) == (10, 2)


def test_record_end_is_capped():
    assert loop.record_end(STEPPED, +1, cap=24) == (24, 21)
    assert loop.record_end([8] * 60, +1) == (56, None)


def _stepped_figures(after, back):
    log = f"loop_shift = 1e-10\nloop_hold = 10\nloop_after = {after}\nloop_back = {back}\nloop_done = 1\n"
    return ngspice.check_log(log, loop.FIGURES[:1])


def test_step_record_takes_the_deck_figures_that_the_errors_bear_out():
    errors = np.array([0] * 10 + STEPPED[:29])
    assert loop.step_record(_stepped_figures(29, 21), errors, 10, 80e-12, 56) == (29, 21)
    flat = np.array([0] * 10 + [8] * 56)
    assert loop.step_record(_stepped_figures(56, -1), flat, 10, 80e-12, 56) == (56, None)


@pytest.mark.parametrize("after, back", [(30, 21), (29, 22), (29, -1), (28, 20), ("x", 21), (29, "nan"),
                                         (29.5, 21), (29, -2)])
def test_step_record_refuses_a_garbled_or_inconsistent_figure(after, back):
    errors = np.array([0] * 10 + STEPPED[:29])
    with pytest.raises(loop.LoopError):
        loop.step_record(_stepped_figures(after, back), errors, 10, 80e-12, 56)


def test_step_record_refuses_missing_figures_and_the_wrong_sign():
    errors = np.array([0] * 10 + STEPPED[:29])
    figures = _stepped_figures(29, 21)
    for name in loop.STEP_FIGURES:
        with pytest.raises(loop.LoopError):
            loop.step_record({key: value for key, value in figures.items() if key != name}, errors, 10,
                             80e-12, 56)
    with pytest.raises(loop.LoopError):
        loop.step_record(figures, errors, 10, -80e-12, 56)
