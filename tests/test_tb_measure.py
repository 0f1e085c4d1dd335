"""Tests of the lock-time measure that the logic and blocks benches read from the testbench."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tb.measure import MeasureError, lock_time, settled_at, worst  # noqa: E402

T_REF = 4e-9


def _record(errors, first=10e-9):
    return [first + k * T_REF for k in range(len(errors))], errors


def _acquisition(excursion=2, at=40, length=200):
    # saturated both ways while acquiring, then small errors with one excursion
    errors = [8 if k % 2 else -8 for k in range(30)]
    errors += [(k % 3) - 1 for k in range(30, length)]
    errors[at] = excursion
    return errors


def test_lock_time_ends_64_cycles_after_the_last_excursion():
    times, errors = _record(_acquisition())
    assert settled_at(errors) == 104
    # the window's last edge is at 10 ns + 104 cycles, counted from 6 ns
    assert lock_time(times, errors, 6e-9) == pytest.approx(420e-9, abs=1e-15)


def test_half_the_window_or_a_wider_bound_gives_another_answer():
    times, errors = _record(_acquisition())
    assert settled_at(errors, window=32) == 72
    assert settled_at(errors, bound=2) == 93
    assert lock_time(times, errors, 6e-9, window=32) == pytest.approx(292e-9, abs=1e-15)


def test_an_excursion_counts_with_either_sign():
    assert settled_at(_acquisition(excursion=-2)) == settled_at(_acquisition(excursion=2)) == 104
    assert settled_at(_acquisition(excursion=-1)) == 93


def test_a_window_that_breaks_later_is_not_lock():
    errors = [0] * 70 + [5] + [0] * 10
    assert settled_at(errors) is None
    times, _ = _record(errors)
    assert lock_time(times, errors, 0.0) is None


def test_a_record_that_ends_inside_the_window_has_no_lock():
    assert settled_at([8] * 10 + [0] * 63) is None
    assert settled_at([8] * 10 + [0] * 64) == 73


def test_worst_is_the_longest_in_either_order():
    assert worst({"14 to 18": 1.2e-6, "18 to 14": 0.9e-6}) == ("14 to 18", 1.2e-6)
    assert worst({"18 to 14": 0.9e-6, "14 to 18": 1.2e-6}) == ("14 to 18", 1.2e-6)


def test_a_case_that_never_locked_is_the_worst():
    assert worst({"a": 2.0e-6, "b": None, "c": 1.0e-6}) == ("b", None)
    assert worst({"b": None, "a": 2.0e-6}) == ("b", None)


@pytest.mark.parametrize("errors", [[], None, [0, 1, None], [0, 0.5, 1], [0, "1"], [True, 0]])
def test_garbled_errors_fail(errors):
    with pytest.raises(MeasureError):
        settled_at(errors)


def test_garbled_times_fail():
    times, errors = _record([0] * 70)
    with pytest.raises(MeasureError):
        lock_time(times[:-1], errors, 0.0)
    with pytest.raises(MeasureError):
        lock_time(list(reversed(times)), errors, 0.0)
    with pytest.raises(MeasureError):
        lock_time(times[:-1] + [float("nan")], errors, 0.0)
    with pytest.raises(MeasureError):
        lock_time(times, errors, times[-1] + 1e-9)


def test_worst_of_nothing_or_of_text_fails():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": "1.2 us"})


# loop figures at the GAIN in use

def _plant():
    from tb import plantfile
    return plantfile.load(pathlib.Path(__file__).resolve().parent / "cases" / "tb_plant.json")


def test_loop_gain_is_g_times_gain_over_16():
    from tb.figures import loop_response

    params = _plant()
    leg, cap, fine = 1, 23, 42
    f = params.dco.frequency(leg, cap, fine)
    kfine = (params.dco.frequency(leg, cap, fine + 1) - params.dco.frequency(leg, cap, fine - 1)) / 2
    g = 16 * kfine / (f * f * params.tdc.lsb)
    once = loop_response(params, 16, leg, cap, fine, 73, 17, 16)
    twice = loop_response(params, 16, leg, cap, fine, 146, 17, 16)
    assert once["ideal_gain"] == pytest.approx(16 / g, rel=2e-3)
    assert once["loop_gain"] == pytest.approx(g * 73 / 16, rel=2e-3)
    assert twice["loop_gain"] == pytest.approx(2 * once["loop_gain"], rel=1e-9)


def test_bandwidth_at_unit_loop_gain_is_the_design_point():
    from tb.figures import loop_response

    # KP 17 and KI 16 at a loop gain of 1 give 8.3 MHz and 1.3 dB
    figures = loop_response(_plant(), 16, 1, 23, 42, 73, 17, 16)
    assert figures["bandwidth"] == pytest.approx(8.3e6, rel=0.02)
    assert figures["peaking"] == pytest.approx(1.3, abs=0.05)
    assert 0.02 < figures["late"] < 0.06
