"""Reference phase-step response from DIV and REFB edge times, and the same step in the model."""

import dataclasses
import math

import numpy as np

from .datapath import Datapath, decode
from .plant import LocalDco, Params, Plant, Tdc

SETTLE_BAND = 0.2
JUMP_TOLERANCE = 0.25
# A maximum this close to the end of a record may still be rising, so it is no peak.
PEAK_MARGIN = 8


class StepError(ValueError):
    """Edge lists from which no step response can be read."""


class LatePeak(StepError):
    """A response whose largest value falls in the last PEAK_MARGIN cycles of its record."""


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not len(edges) or not np.all(np.isfinite(edges)):
        raise StepError(f"{what} is empty or not a finite 1-D sequence")
    if np.any(np.diff(edges) <= 0):
        raise StepError(f"{what} is not strictly increasing")
    return edges


def pairs(div_rises, refb):
    """For every REFB edge, the last DIV rising edge before it."""
    div_rises = _edges(div_rises, "DIV edge list")
    refb = _edges(refb, "REFB edge list")
    index = np.searchsorted(div_rises, refb) - 1
    if np.any(index < 0):
        raise StepError("a REFB edge has no DIV edge before it")
    return div_rises[index]


def response(t_div, t_ref, step_index, step_s):
    """r[k] for the cycles from the step on: 0 while DIV has not moved, 1 once it follows fully.

    REFB moves by step_s at t_ref[step_index] (positive is later). With y = t_div - t_ref
    and y0 its mean before the step, r = 1 + (y - y0) / step_s.
    """
    t_div = _edges(t_div, "DIV edge list")
    t_ref = _edges(t_ref, "REFB edge list")
    if len(t_div) != len(t_ref):
        raise StepError(f"{len(t_div)} DIV edges against {len(t_ref)} REFB edges")
    if not 2 <= step_index < len(t_ref) - 1:
        raise StepError(f"step index {step_index} leaves no cycles on one side")
    if not math.isfinite(step_s) or step_s == 0:
        raise StepError(f"step of {step_s} s")

    period = np.mean(np.diff(t_ref[:step_index]))
    jump = t_ref[step_index] - t_ref[step_index - 1] - period
    if abs(jump - step_s) > JUMP_TOLERANCE * abs(step_s):
        raise StepError(f"REFB moved by {jump * 1e12:.1f} ps at the step, not {step_s * 1e12:.1f} ps")
    offset = t_div - t_ref
    return 1 + (offset[step_index:] - offset[:step_index].mean()) / step_s


def figures(t_div, t_ref, step_index, step_s, band=SETTLE_BAND):
    """Overshoot (percent of the step), the cycle of the peak and the settling time in cycles.

    Settling is the last entry into 1 +- band, interpolated linearly between cycles and
    counted from the step. A response outside the band at the last cycle has no settling
    time (None), because the record ends before it. The overshoot needs its peak at least
    PEAK_MARGIN cycles before the end and the response back inside the band after it, and a
    record that ends before either raises.
    """
    r = response(t_div, t_ref, step_index, step_s)
    peak = int(np.argmax(r))
    if peak >= len(r) - PEAK_MARGIN:
        raise LatePeak(f"the response peaks {len(r) - 1 - peak} cycle(s) before the end of its "
                       f"{len(r)}-cycle record")
    if not np.any(np.abs(r[peak:] - 1) <= band):
        raise StepError("response has not come back from its peak by the end of the record")
    outside = np.nonzero(np.abs(r - 1) > band)[0]
    settle = 0.0
    if len(outside) and outside[-1] == len(r) - 1:
        settle = None
    elif len(outside):
        last = outside[-1]
        edge = 1 + band if r[last] > 1 else 1 - band
        settle = float(last + (r[last] - edge) / (r[last] - r[last + 1]))
    return {"overshoot_pct": max(r[peak] - 1, 0.0) * 100, "peak_cycle": peak, "settle_cycles": settle}


def error_pct(model, reference, what):
    """|model - reference| as a percentage of the reference."""
    model, reference = float(model), float(reference)
    if not (math.isfinite(model) and math.isfinite(reference)):
        raise StepError(f"{what}: {model} against {reference}")
    if reference == 0:
        raise StepError(f"{what} of the transistor run is 0, so no share of it can be taken")
    return 100 * abs(model - reference) / abs(reference)


def compare(model, transistor):
    """Settling and overshoot of the model against the transistor run, in percent of the latter.

    Settling is compared only where both responses settled within their records.
    """
    result = {"overshoot_err_pct": error_pct(model["overshoot_pct"], transistor["overshoot_pct"],
                                             "overshoot")}
    if model["settle_cycles"] is not None and transistor["settle_cycles"] is not None:
        result["settle_err_pct"] = error_pct(model["settle_cycles"], transistor["settle_cycles"],
                                             "settling")
    return result


class Recorded:
    """A reference that replays recorded REFB edges."""

    def __init__(self, edges):
        self.edges = _edges(edges, "REFB edge list")
        self.high = 0.5 * float(np.mean(np.diff(self.edges)))

    def edge(self, cycle):
        if cycle >= len(self.edges):
            raise StepError(f"no recorded REFB edge {cycle}")
        return float(self.edges[cycle])


@dataclasses.dataclass
class Start:
    """A locked run's start as the model repeats it.

    refb holds the REFB edges from the first comparison on, div_first the DIV edge before
    the first of them, f_hz the DCO at the preset fine code, and run_from the CKR edge,
    counted from the first comparison's, on which the filter first runs, with its gear when
    gear is set (preset acquire rather than resume).
    """

    refb: np.ndarray
    div_first: float
    leg: int
    cap: int
    fine: int
    s: int
    f_hz: float
    kfine_hz: float
    tdc: Tdc
    div_delay: float
    ckr_delay: float
    gain: int
    kp: int
    ki: int
    run_from: int
    gear: bool = False


def replay(start):
    """The model from the same start, over the same REFB edges; edges, codes and errors."""
    dco = LocalDco(start.leg, start.cap, start.fine, start.f_hz, start.kfine_hz)
    params = Params(dco, start.tdc, 1, start.div_delay, start.ckr_delay)
    plant = Plant.running(params, Recorded(start.refb), start.leg, start.cap, start.fine, start.s,
                          start.div_first)
    path = Datapath()
    path.filter.clock(0, run=False, gain=start.gain, kp=start.kp, ki=start.ki, load=True,
                      preset_fine=start.fine)
    codes, errors, ckr = [], [], []
    for cycle in range(len(start.refb)):
        sample = plant.refb(True, False, start.s)
        if sample.ckr is None:
            raise StepError(f"the model gave no CKR edge after comparison {cycle}")
        errors.append(decode(sample.q)[0])
        fine = path.clock(sample.q, run=len(ckr) >= start.run_from, gain=start.gain, kp=start.kp,
                          ki=start.ki, gear_enable=start.gear)
        plant.ckr(start.leg, start.cap, fine)
        codes.append(fine)
        ckr.append(sample.ckr)
    return {"refb": np.array(plant.refb_times), "div": pairs(plant.div_rises(), plant.refb_times),
            "ckr": np.array(ckr), "codes": np.array(codes), "errors": np.array(errors)}


def tdc_shift(delays, errors, tdc):
    """The single shift of every TDC transition that reads most delays as the run's TDC did.

    delays are DIV-to-REFB delays (s) and errors the codes less 8 that a run read at them.
    Among the shifts with the fewest disagreements the middle one of the widest range is
    taken. Returns the shift and the disagreements left.
    """
    delays = np.asarray(delays, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if delays.shape != errors.shape or not len(delays) or not np.all(np.isfinite(delays)):
        raise StepError("delays and errors differ in length, are empty or not finite")
    transitions = np.asarray(tdc.transitions)

    def apart(shift):
        return int(np.count_nonzero(np.searchsorted(transitions + shift, delays, side="right") - 8 != errors))

    # the count changes only where a delay meets a shifted transition
    edges = np.unique((delays[:, None] - transitions[None, :]).ravel())
    trial = np.concatenate([[edges[0] - 1e-12], 0.5 * (edges[1:] + edges[:-1]), [edges[-1] + 1e-12]])
    counts = np.array([apart(shift) for shift in trial])
    best = counts.min()
    runs, start = [], None
    for index, count in enumerate(counts):
        if count == best and start is None:
            start = index
        if count != best and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(counts) - 1))
    first, last = max(runs, key=lambda run: trial[run[1]] - trial[run[0]])
    return float(0.5 * (trial[first] + trial[last])), int(best)
