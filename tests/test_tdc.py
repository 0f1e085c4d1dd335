import pytest

from fundax import tdc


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


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_mismatch_picks_the_worst_in_either_order(monkeypatch, tmp_path, order):
    canned = {
        1: {"lsb_ps": 6.5, "offset_ps": 50.0, "dnl_max_lsb": 0.1, "monotonic": 1, "cpu_s": 1.0},
        2: {"lsb_ps": 7.5, "offset_ps": 58.0, "dnl_max_lsb": 0.4, "monotonic": 0, "cpu_s": 2.0},
    }
    monkeypatch.setattr(tdc, "characterise", lambda design, workdir, seed, **window: canned[seed])
    nominal = {"transitions_ps": [10.0, 130.0]}
    result = tdc.mismatch(None, tmp_path, nominal, seeds=order)
    assert (result["lsb_min_ps"], result["lsb_max_ps"]) == (6.5, 7.5)
    assert (result["offset_min_ps"], result["offset_max_ps"]) == (50.0, 58.0)
    assert result["dnl_max_lsb"] == 0.4
    assert result["monotonic"] == 0


def test_mismatch_without_seeds_raises(tmp_path):
    with pytest.raises(ValueError):
        tdc.mismatch(None, tmp_path, {"transitions_ps": [0.0, 1.0]}, seeds=[])
