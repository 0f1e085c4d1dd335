"""Tests of the model's analog plant, and of its interface driven as a bench would drive it."""

import pathlib
import sys
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import datapath  # noqa: E402
from model.plant import DcoTable, LocalDco, ModelError, Params, Plant, Reference, Tdc  # noqa: E402

T_REF = 4e-9
# close to the tt fit: leg 1, cap 23 and fine 42 give about 4.0 GHz
TABLE = DcoTable([2.2416e-12, 1.9485e-12, 1.6927e-12, 1.4773e-12], [154.7, 153.6, 152.6, 151.0], 16.24, 0.049)
LSB = 7e-12
DIV_DELAY = 66e-12
CKR_DELAY = 40e-12


def _params(dco=TABLE, tdc=None, start=1):
    return Params(dco, tdc or Tdc.uniform(LSB, 60e-12), start, DIV_DELAY, CKR_DELAY)


def _exact(n=16, fine=32):
    """A DCO at exactly n times the reference at (1, 23, fine)."""
    return LocalDco(1, 23, fine, n / T_REF, 1.5e6)


# DCO table

def test_table_period_is_linear_in_the_switched_load():
    r, c = TABLE.resistance[2], TABLE.load[2]
    assert TABLE.frequency(2, 0, 0) == pytest.approx(1 / (r * c))
    assert TABLE.frequency(2, 17, 10) == pytest.approx(1 / (r * (c - 1 - 16.24 - 0.49)))
    assert TABLE.frequency(2, 16, 0) > TABLE.frequency(2, 15, 0)


def test_table_fine_gain_is_the_slope():
    slope = (TABLE.frequency(1, 23, 43) - TABLE.frequency(1, 23, 41)) / 2
    assert TABLE.fine_gain(1, 23, 42) == pytest.approx(slope, rel=1e-3)
    assert 1.3e6 < slope < 1.8e6


def test_table_refuses_codes_outside_the_banks():
    for codes in ((4, 0, 0), (0, 32, 0), (0, 0, 65), (0, -1, 0), (0, 1.5, 0)):
        with pytest.raises(ModelError):
            TABLE.frequency(*codes)


def test_local_dco_knows_one_band():
    dco = LocalDco(1, 20, 30, 4e9, 2e6)
    assert dco.frequency(1, 20, 30) == pytest.approx(4e9, rel=1e-12)
    assert dco.frequency(1, 20, 31) - dco.frequency(1, 20, 29) == pytest.approx(4e6, rel=1e-3)
    with pytest.raises(ModelError):
        dco.frequency(1, 21, 30)


# TDC

def test_tdc_code_counts_transitions_before_the_delay():
    # code 4 is 1.9 LSB wide and code 5 0.1 LSB
    transitions = [10e-12 + k * LSB for k in range(16)]
    transitions[4] += 0.9 * LSB
    tdc = Tdc(transitions)
    for delay, code in ((5e-12, 0), (10e-12, 1), (10e-12 + 3.5 * LSB, 4), (10e-12 + 4.5 * LSB, 4),
                        (10e-12 + 4.95 * LSB, 5), (10e-12 + 5.5 * LSB, 6), (10e-12 + 15 * LSB, 16), (1e-9, 16)):
        word = tdc.word(lambda back: int(back <= delay))
        assert datapath.decode(word)[0] + 8 == code, delay


def test_tdc_word_has_the_transistor_polarity():
    tdc = Tdc.uniform(LSB, 60e-12)
    assert tdc.word(lambda back: 0) == 0x5555
    assert tdc.word(lambda back: 1) == 0xAAAA
    assert tdc.lock_interval() == pytest.approx(60e-12 + 0.5 * LSB)


def test_tdc_refuses_transitions_that_do_not_rise():
    with pytest.raises(ModelError):
        Tdc([10e-12] * 16)
    with pytest.raises(ModelError):
        Tdc([k * LSB for k in range(15)])


# divider and CKR

def _gate_divider(s, edges):
    """presc23 and swallow gate by gate: DCO edge numbers of the DIV rising and falling edges."""
    a = b = 0
    count, div = 6, 0
    rises, falls = [], []
    for edge in range(1, edges + 1):
        mc = count < s
        a, b, rose = int(not (a or (b and mc))), a, not a
        if a and rose:
            count = (count + 1) % 7
            if int(count < 3) != div:
                div = 1 - div
                (rises if div else falls).append(edge)
    return rises, falls


def _started(params, s, cycles, leg=1, cap=23, fine=32):
    """Reset, then en, two cycles of sync, release on REFB and run with fixed codes."""
    reference = Reference(T_REF, first=2e-9)
    plant = Plant(params, reference, leg, cap, fine)
    samples = []
    for k in range(cycles):
        sync = 2 <= k < 4
        sample = plant.refb(k >= 1, sync, s)
        if sample.ckr is not None:
            plant.ckr(leg, cap, fine)
        samples.append(sample)
    return plant, samples


@pytest.mark.parametrize("s", [0, 1, 2, 3, 4])
def test_divider_swallows_s_cycles_and_keeps_its_duty(s):
    params = _params(_exact(14 + s))
    plant, samples = _started(params, s, 12)
    f = (14 + s) / T_REF
    enable = samples[1].refb
    release = samples[4].refb
    first = int(np.floor(0.5 + f * (release - enable))) + 1

    rises, falls = _gate_divider(s, 200)
    expected_rises = [enable + (first - 1 + e - 0.5) / f + DIV_DELAY for e in rises]
    expected_falls = [enable + (first - 1 + e - 0.5) / f + DIV_DELAY for e in falls]
    got_rises = [t for t in plant.div_rises() if t > release]
    got_falls = [t for t, level in plant.div_edges if level == 0 and t > release]
    assert len(got_rises) >= 6 and len(got_falls) >= 6
    assert np.allclose(got_rises, expected_rises[:len(got_rises)], atol=1e-15)
    assert np.allclose(got_falls, expected_falls[:len(got_falls)], atol=1e-15)
    assert np.allclose(np.diff(got_rises), (14 + s) / f)
    high = sum(3 if c < s else 2 for c in range(3))
    assert got_falls[0] - got_rises[0] == pytest.approx(high / f)


def test_divider_honours_the_bench_start_cycles():
    one, _ = _started(_params(_exact(), start=1), 2, 8)
    three, _ = _started(_params(_exact(), start=3), 2, 8)
    assert three.div_rises()[1] - one.div_rises()[1] == pytest.approx(2 * T_REF / 16)


def test_ckr_follows_the_first_pclk_fall_after_refb_and_cnt_is_the_count_there():
    plant, samples = _started(_params(TABLE), 2, 40, fine=40)
    f = TABLE.frequency(1, 23, 40)
    release = samples[4].refb
    rises = [t for t in plant.div_rises() if t > release]
    for sample in samples[6:-2]:
        assert sample.ckr is not None
        wait = sample.ckr - CKR_DELAY - sample.refb
        assert 0 <= wait < 3 / f
        # cnt[2:0] from the PCLK periods since the last DIV rise: 3, 3, then 2s for s = 2
        launch = max(t for t in rises if t - DIV_DELAY < sample.ckr - CKR_DELAY) - DIV_DELAY
        cycles = round((sample.ckr - CKR_DELAY - launch) * f) - 1
        boundaries = np.cumsum([0, 3, 3, 2, 2, 2, 2, 2])
        count = int(np.searchsorted(boundaries, cycles, side="right") - 1)
        assert sample.cnt & 7 == count
        # DIV count leaves 3 on the first rise after the release
        div_count = sum(1 for t in rises if t - DIV_DELAY <= launch) + 3
        assert sample.cnt >> 3 == div_count % 4


def test_no_ckr_while_the_ring_is_stopped_or_the_divider_held():
    plant, samples = _started(_params(TABLE), 2, 10)
    assert samples[0].ckr is None
    assert samples[5].ckr is not None

    # held: cnt reads count 6 and DIV count 3, then nothing clocks
    sample = plant.refb(True, True, 2)
    if sample.ckr is not None:
        assert sample.cnt == 6 | 3 << 3
        plant.ckr(1, 23, 32)
    edges = len(plant.div_edges)
    assert plant.div_edges[-1][1] == 0
    assert all(plant.refb(True, True, 2).ckr is None for _ in range(3))
    assert len(plant.div_edges) == edges

    # stopped: DIV stands still, and CKR comes back after en
    for en in (True, False, False, False):
        sample = plant.refb(en, False, 2)
        if sample.ckr is not None:
            plant.ckr(1, 23, 32)
    edges = len(plant.div_edges)
    assert all(plant.refb(False, False, 2).ckr is None for _ in range(3))
    assert len(plant.div_edges) == edges
    back = []
    for _ in range(3):
        back.append(plant.refb(True, False, 2))
        if back[-1].ckr is not None:
            plant.ckr(1, 23, 32)
    assert back[-1].ckr is not None


def test_interface_refuses_a_missed_or_spare_ckr():
    plant, _ = _started(_params(TABLE), 2, 8)
    with pytest.raises(ModelError):
        plant.ckr(1, 23, 32)
    sample = plant.refb(True, False, 2)
    assert sample.ckr is not None
    with pytest.raises(ModelError):
        plant.refb(True, False, 2)
    with pytest.raises(ModelError):
        plant.ckr(1, 23, 65)


# reference phase

@pytest.mark.parametrize("steps", [3, -2])
def test_reference_step_moves_the_tdc_code_by_its_size_in_lsb(steps):
    reference = Reference(T_REF, first=2e-9)
    reference.step(10, steps * LSB)
    params = _params(_exact())
    tdc = params.tdc
    plant = Plant.running(params, reference, 1, 23, 32, 2, reference.edge(0) - tdc.lock_interval())
    errors = []
    for _ in range(14):
        sample = plant.refb(True, False, 2)
        plant.ckr(1, 23, 32)
        errors.append(datapath.decode(sample.q)[0])
    assert errors[:10] == [0] * 10
    assert errors[10:] == [steps] * 4


# the interface around the PI filter, as a bench drives it

def _lock(params, cycles, kp=17, ki=10, fine=32, phase=0.0):
    """Reset, START, ALIGN and tracking, with the datapath in place of the RTL."""
    g = 16 * params.dco.fine_gain(1, 23, 42) / ((16 / T_REF) ** 2 * LSB)
    gain = round(16 / g)
    reference = Reference(T_REF, first=2e-9 + phase)
    plant = Plant(params, reference, 1, 23, 32)
    path = datapath.Datapath()
    settings = {"gain": gain, "kp": kp, "ki": ki}
    errors = []
    for k in range(cycles):
        en, sync, run = k >= 1, 3 <= k < 5, k >= 6
        sample = plant.refb(en, sync, 2)
        if sample.ckr is None:
            continue
        code = path.clock(sample.q, run=run, load=k == 1, preset_fine=fine, **settings)
        plant.ckr(1, 23, code)
        if run:
            errors.append(path.error)
    return plant, errors


def test_the_loop_locks_around_the_plant():
    plant, errors = _lock(_params(TABLE), 600)
    assert all(abs(e) <= 1 for e in errors[-300:])
    rises = np.array(plant.div_rises())
    assert np.mean(np.diff(rises[-200:])) == pytest.approx(T_REF, rel=1e-6)


def test_a_start_up_of_600_cycles_is_fast():
    start = time.process_time()
    _lock(_params(TABLE), 600)
    assert time.process_time() - start < 0.5
