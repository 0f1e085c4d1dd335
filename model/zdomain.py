"""Linear view of the loop at the reference rate, in units where the trimmed loop gain is 1."""

import math

import numpy as np

F_REF = 250e6
POINTS = 6000


class ZDomainError(ValueError):
    """A loop whose response cannot be read."""


def gains(kp_code, ki_code, loop_gain=1.0, geared=False, kp_shift=1, ki_shift=2):
    """Normalised kp and ki from the register codes, scaled by the loop gain g * GAIN / 16."""
    kp = kp_code / 128 * loop_gain
    ki = ki_code / 4096 * loop_gain
    if geared:
        kp *= 2 ** kp_shift
        ki *= 2 ** ki_shift
    return kp, ki


def delay(z, latency=1, late=0.15):
    """Comparison to DIV phase: latency cycles, then the code changes a share late into the cycle."""
    return ((1 - late) / z + late / z ** 2) / z ** latency


def open_loop(kp, ki, z, latency=1, late=0.15):
    return (kp + ki / (1 - 1 / z)) * delay(z, latency, late) / (1 - 1 / z)


def transfers(kp, ki, frequency, latency=1, late=0.15, f_ref=F_REF):
    """Closed-loop transfer functions at frequency (Hz), as complex arrays.

    reference: reference or TDC phase to DIV phase (the low-pass H).
    dco: DCO phase to DIV phase (1 - H).
    code: fine-code error in LSB to DIV phase in TDC LSB, per unit loop gain.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    loop = open_loop(kp, ki, z, latency, late)
    return {
        "reference": loop / (1 + loop),
        "dco": 1 / (1 + loop),
        "code": delay(z, latency, late) / (1 - 1 / z) / (1 + loop),
    }


def response(kp, ki, latency=1, late=0.15, f_ref=F_REF):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the normalised PI loop.

    kp and ki act on the TDC error in units where the loop gain g is 1. The code
    reaches the DCO latency cycles after its comparison plus a share late of the next
    cycle, which is the CKR delay after REFB.
    """
    if not stable(kp, ki, latency, late):
        raise ZDomainError(f"loop with kp {kp:.4g}, ki {ki:.4g} is unstable")
    frequency = np.logspace(3, math.log10(0.499 * f_ref), POINTS)
    closed = transfers(kp, ki, frequency, latency, late, f_ref)["reference"]
    gain_db = 20 * np.log10(np.abs(closed))
    below = np.nonzero(gain_db < -3)[0]
    if not len(below):
        raise ZDomainError("closed loop never falls 3 dB below its DC gain")
    return float(frequency[below[0]]), float(max(gain_db.max(), 0.0))


def stable(kp, ki, latency=1, late=0.15):
    """True when every closed-loop pole lies inside the unit circle."""
    # 1 + L = 0 as a polynomial in 1/z, times the integrators' (1 - 1/z); without ki
    # the integral pole at z = 1 is cancelled, so it is left out.
    path = np.zeros(latency + 3)
    path[latency + 1] = 1 - late
    path[latency + 2] = late
    if ki:
        forward = np.convolve([kp + ki, -kp], path)
        integrators = [1.0, -2.0, 1.0]
    else:
        forward = kp * path
        integrators = [1.0, -1.0]
    characteristic = np.zeros(max(len(forward), len(integrators)))
    characteristic[:len(forward)] += forward
    characteristic[:len(integrators)] += integrators
    return bool(np.all(np.abs(np.roots(np.trim_zeros(characteristic, "b"))) < 1))


def step(kp, ki, cycles=48, latency=1, late=0.15):
    """DIV phase at each comparison after a unit reference phase step at comparison 0.

    The response is 0 at the step's own comparison and tends to 1. The filter output
    from comparison j reaches the DCO late into the cycle that ends at comparison
    j + latency + 1, and fully in the one after.
    """
    pad = latency + 2
    outputs = [0.0] * (cycles + pad)
    phase = 0.0
    previous = 0.0
    out = []
    for k in range(cycles):
        phase += (1 - late) * outputs[k - latency - 1 + pad] + late * outputs[k - latency - 2 + pad]
        error = 1.0 - phase
        outputs[k + pad] = outputs[k - 1 + pad] + kp * (error - previous) + ki * error
        previous = error
        out.append(phase)
    return np.array(out)
