"""Tests of the model's datapath against its units and against the RTL in Icarus."""

import pathlib
import random
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import tdc  # noqa: E402
from model import datapath  # noqa: E402
from test_loop import _datapath, _word  # noqa: E402


def test_decode_matches_the_word_convention():
    assert datapath.decode(0x5555) == (-8, True)
    assert datapath.decode(0x5555 ^ 0xFFFF) == (8, True)
    for code in range(17):
        word = _word(code)
        bits = [(word >> k) & 1 for k in range(16)]
        assert datapath.decode(word) == (code - 8, code in (0, 16))
        assert tdc.decode(bits) == code


def test_decode_tolerates_a_bubble_as_one_lsb():
    assert datapath.decode(_word(9) ^ (1 << 4))[0] == 0


def test_decode_refuses_a_wide_or_negative_word():
    for word in (-1, 1 << 16, 3.0, "0x5555"):
        with pytest.raises(ValueError):
            datapath.decode(word)


def test_filter_step_in_documented_units():
    # e = +2 from rest: GAIN/16 * (KP/128 * 2 + KI/4096 * 2) fine LSB down
    loop = datapath.LoopFilter()
    loop.clock(0, run=False, gain=64, kp=17, ki=10, load=True, preset_fine=32)
    loop.clock(0, run=False, gain=64, kp=17, ki=10)
    loop.clock(2, run=True, gain=64, kp=17, ki=10)
    assert loop.level / 65536 == pytest.approx(32 - 4 * (17 / 128 * 2 + 10 / 4096 * 2))
    assert loop.fine == 31


def test_filter_gear_doubles_kp_and_quadruples_ki():
    plain, geared = datapath.LoopFilter(), datapath.LoopFilter()
    for loop, gear in ((plain, False), (geared, True)):
        loop.clock(0, run=False, gain=16, kp=10, ki=10, load=True, preset_fine=32)
        loop.clock(0, run=False, gain=16, kp=10, ki=10, gear_enable=gear)
    plain.clock(1, run=True, gain=16, kp=20, ki=40)
    geared.clock(1, run=True, gain=16, kp=10, ki=10, gear_enable=True)
    assert geared.level == plain.level


def test_filter_refuses_codes_outside_the_registers():
    loop = datapath.LoopFilter()
    for kwargs in ({"kp": 128}, {"ki": 64}, {"gain": 256}, {"kp": -1}, {"gain": 1.5}):
        settings = {"gain": 64, "kp": 17, "ki": 10, **kwargs}
        with pytest.raises(ValueError):
            loop.clock(0, run=True, **settings)
    with pytest.raises(ValueError):
        loop.clock(9, run=True, gain=64, kp=17, ki=10)


def _replay(header, words):
    """The model through datapath_tb.sv's sequence: load, one idle edge, then run."""
    kp, ki, gain, preset, gear = header
    path = datapath.Datapath()
    settings = {"gain": gain, "kp": kp, "ki": ki, "gear_enable": bool(gear)}
    path.clock(0x5555, run=False, load=True, preset_fine=preset, **settings)
    path.clock(words[0], run=False, **settings)
    rows = []
    for word in words[1:]:
        fine = path.clock(word, run=True, **settings)
        loop = path.filter
        rows.append({"error": path.error, "level": loop.level, "fine": fine,
                     "low": int(loop.at_low), "high": int(loop.at_high)})
    return rows


def _compare(tmp_path, header, words):
    rtl = _datapath(tmp_path, " ".join(map(str, header)), words)
    model = _replay(header, words)
    assert len(rtl) == len(model) == len(words) - 1
    # The testbench prints fine_next, which the code register takes on the following edge.
    fields = ("error", "level", "low", "high")
    for cycle, (ours, theirs) in enumerate(zip(model, rtl)):
        assert {key: ours[key] for key in fields} == {key: theirs[key] for key in fields}, f"cycle {cycle}"
    assert [row["fine"] for row in model[1:]] == [row["fine"] for row in rtl[:-1]]
    return rtl


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_datapath_is_bit_exact_with_the_rtl(tmp_path, seed):
    draw = random.Random(seed)
    header = (draw.randint(1, 127), draw.randint(0, 63), draw.randint(1, 255), draw.randint(0, 64),
              draw.randint(0, 1))
    codes = []
    while len(codes) < 300:
        codes += [draw.choice([0, 4, 7, 8, 8, 9, 12, 16])] * draw.randint(1, 20)
    words = [_word(code) for code in codes[:300]]
    words[50] ^= 1 << 6
    _compare(tmp_path, header, words)


def test_datapath_clamps_as_the_rtl_does(tmp_path):
    codes = [0] * 40 + [16] * 60 + [8] * 5
    rtl = _compare(tmp_path, (100, 60, 255, 60, 1), [_word(code) for code in codes])
    assert any(row["high"] for row in rtl) and any(row["low"] for row in rtl)


def _geared_cycles(errors, long_gear=False):
    """Cycles geared in a run after load and one idle edge, as ACQUIRE does it."""
    loop = datapath.LoopFilter()
    settings = {"gain": 16, "kp": 17, "ki": 16, "gear_enable": True, "long_gear": long_gear}
    loop.clock(0, run=False, load=True, preset_fine=32, **settings)
    loop.clock(0, run=False, **settings)
    geared = []
    for error in errors:
        geared.append(loop.geared(True, long_gear))
        loop.clock(error, run=True, **settings)
    return geared


def test_short_gear_keeps_its_length_after_a_short_pull_in():
    geared = _geared_cycles([-8] * 10 + [1] * 60)
    assert geared == [True] * 32 + [False] * 38


def test_short_gear_outlasts_a_saturated_pull_in():
    # 30 saturated cycles, then 12 comparisons in range before the gear ends
    geared = _geared_cycles([-8] * 30 + [-3, 2, 5, 8, 8] + [1] * 35)
    in_range = [k for k in range(30, 70) if k not in (33, 34)]
    assert geared == [k < in_range[12] for k in range(70)]
    assert geared.count(True) == 44


def test_long_gear_counts_every_cycle():
    assert _geared_cycles([-8] * 80, long_gear=True) == [True] * 64 + [False] * 16


def test_datapath_holds_the_gear_as_the_rtl_does(tmp_path):
    codes = [0] * 40 + [4, 6, 8, 12, 16, 16, 12, 9] + [8] * 30
    _compare(tmp_path, (17, 16, 64, 32, 1), [_word(code) for code in codes])
