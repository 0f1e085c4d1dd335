"""Loop gain, CKR delay and the z-domain figures at every channel and channel change of one corner."""

import dataclasses
import itertools

from . import zdomain
from .plant import CAP_MAX, FINE_MAX, LEGS, LocalDco, ModelError, Plant, Reference

F_REF = 250e6
CHANNELS = range(14, 19)
TRIM_ERROR = 0.03
# LEGSEL compares the legs at this code
LEG_CODE = (16, 32)


def codes(dco, n, f_ref=F_REF):
    """Leg, cap and fine for n times the reference: the leg that puts it nearest mid band,
    the cap code below it and the fine code nearest it."""
    target = n * f_ref
    best = None
    for leg in range(LEGS):
        low, high = dco.frequency(leg, 0, FINE_MAX // 2), dco.frequency(leg, CAP_MAX, FINE_MAX // 2)
        position = (1 / low - 1 / target) / (1 / low - 1 / high)
        if 0 <= position <= 1 and (best is None or abs(position - 0.5) < abs(best[1] - 0.5)):
            best = (leg, position)
    if best is None:
        raise ModelError(f"no band reaches {target / 1e9:.4g} GHz")
    leg = best[0]
    cap = min(range(CAP_MAX + 1), key=lambda c: abs(dco.frequency(leg, c, FINE_MAX // 2) - target))
    fine = min(range(FINE_MAX + 1), key=lambda f: abs(dco.frequency(leg, cap, f) - target))
    return leg, cap, fine


def loop_gain(dco, lsb, leg, cap, fine, n, f_ref=F_REF):
    """g: TDC LSB per fine LSB per reference cycle."""
    f = n * f_ref
    return n * dco.fine_gain(leg, cap, fine) / (f * f * lsb)


def late(params, leg, cap, fine, n, f_ref=F_REF):
    """CKR delay after REFB in lock, as a share of the reference period."""
    reference = Reference(1 / f_ref, first=10e-9)
    exact = LocalDco(leg, cap, fine, n * f_ref, 1.0)
    plant = Plant.running(dataclasses.replace(params, dco=exact), reference, leg, cap, fine, n - 14,
                          reference.edge(0) - params.tdc.lock_interval())
    sample = plant.refb(True, False, n - 14)
    if sample.ckr is None:
        raise ModelError(f"no CKR in lock at N = {n}")
    return (sample.ckr - sample.refb) * f_ref


@dataclasses.dataclass
class Case:
    """One start-up or channel change: the loop gain after trim or scaling, and its figures."""

    start: int
    end: int
    trim: float
    loop_gain: float
    late: float
    bandwidth: float = 0.0
    peaking: float = 0.0


def cases(params, trim_error=TRIM_ERROR, f_ref=F_REF):
    """Start-up at every channel with the trim trim_error high and low, and every ordered change.

    A trim sets GAIN to 1/g in sixteenths within trim_error. A change scales it by the
    ratio of N and by the frequency ratio of the two legs at LEG_CODE, as LEGSEL counts
    them, and rounds again.
    """
    dco, lsb = params.dco, params.tdc.lsb
    setting, gain, delay = {}, {}, {}
    for n in CHANNELS:
        setting[n] = codes(dco, n, f_ref)
        gain[n] = loop_gain(dco, lsb, *setting[n], n, f_ref)
        delay[n] = late(params, *setting[n], n, f_ref)

    found = []
    for trim in (1 - trim_error, 1 + trim_error):
        trimmed = {n: round(16 / gain[n] * trim) for n in CHANNELS}
        for n in CHANNELS:
            found.append(Case(n, n, trim, gain[n] * trimmed[n] / 16, delay[n]))
        for start, end in itertools.permutations(CHANNELS, 2):
            legs = setting[start][0], setting[end][0]
            ratio = dco.frequency(legs[1], *LEG_CODE) / dco.frequency(legs[0], *LEG_CODE)
            scaled = round(trimmed[start] * start / end * ratio)
            found.append(Case(start, end, trim, gain[end] * scaled / 16, delay[end]))
    return found


def figures(params, kp_code, ki_code, trim_error=TRIM_ERROR):
    """Bandwidth and peaking of every case, and the spread over them."""
    found = cases(params, trim_error)
    for case in found:
        kp, ki = zdomain.gains(kp_code, ki_code, case.loop_gain)
        case.bandwidth, case.peaking = zdomain.response(kp, ki, late=case.late)
    return {
        "cases": found,
        "loop_gain_min": min(c.loop_gain for c in found),
        "loop_gain_max": max(c.loop_gain for c in found),
        "late_min": min(c.late for c in found),
        "late_max": max(c.late for c in found),
        "bw_min_mhz": min(c.bandwidth for c in found) / 1e6,
        "bw_max_mhz": max(c.bandwidth for c in found) / 1e6,
        "peaking_db": max(c.peaking for c in found),
    }

