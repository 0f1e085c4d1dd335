"""Tests of the z-domain view of the loop."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import zdomain  # noqa: E402


def test_gains_follow_the_register_units_and_the_gear():
    assert zdomain.gains(64, 64) == (0.5, 1 / 64)
    assert zdomain.gains(64, 64, loop_gain=0.5, geared=True) == (0.5, 1 / 32)


def test_step_of_a_proportional_loop_without_latency():
    response = zdomain.step(0.3, 0.0, cycles=12, latency=0, late=0.0)
    assert np.allclose(response, 1 - 0.7 ** np.arange(12))


@pytest.mark.parametrize("latency, late", [(1, 0.15), (1, 0.4), (2, 0.0)])
def test_step_agrees_with_the_transfer_function(latency, late):
    kp, ki = 17 / 128, 14 / 4096
    points = 1 << 14
    frequency = np.arange(points) / points * zdomain.F_REF
    frequency[0] = 1e-3
    closed = zdomain.transfers(kp, ki, frequency, latency, late)["reference"]
    impulse = np.fft.ifft(closed).real
    assert np.allclose(zdomain.step(kp, ki, 80, latency, late), np.cumsum(impulse)[:80], atol=1e-6)


def test_step_ends_at_the_step_and_overshoots_with_integral_gain():
    response = zdomain.step(17 / 128, 14 / 4096, 400)
    assert response[:2].tolist() == [0.0, 0.0]
    assert response[-1] == pytest.approx(1, abs=1e-3)
    assert response.max() > 1.05
    assert zdomain.step(17 / 128, 0.0, 400).max() < 1 + 1e-9


def test_transfers_share_the_loop():
    frequency = np.array([1e5, 8e6, 60e6])
    parts = zdomain.transfers(0.13, 0.003, frequency)
    assert np.allclose(parts["reference"] + parts["dco"], 1)
    z = np.exp(2j * np.pi * frequency / zdomain.F_REF)
    assert np.allclose(parts["code"], zdomain.delay(z) / (1 - 1 / z) * parts["dco"])
    assert abs(parts["dco"][0]) < 0.01 and abs(parts["reference"][0]) == pytest.approx(1, abs=0.01)


def test_stability_of_known_loops():
    assert zdomain.stable(17 / 128, 10 / 4096)
    assert zdomain.stable(0.5, 0.0, latency=0, late=0.0)
    assert zdomain.stable(0.5, 0.01, latency=0, late=0.0)
    assert not zdomain.stable(2.5, 0.0, latency=0, late=0.0)
    assert not zdomain.stable(2.5, 0.01, latency=0, late=0.0)
    assert not zdomain.stable(1.2, 0.0, latency=1, late=0.15)


def test_response_raises_when_the_loop_never_falls_or_is_unstable():
    # kp z^-1 / (1 - (1 - kp) z^-1) is still above -3 dB at half the reference rate
    with pytest.raises(zdomain.ZDomainError):
        zdomain.response(0.99, 0.0, latency=0, late=0.0)
    with pytest.raises(zdomain.ZDomainError):
        zdomain.response(1.2, 0.01)
