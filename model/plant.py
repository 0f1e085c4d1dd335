"""The analog side of the loop, edge by edge: DCO, presc23 and swallow, rtflop, TDC and reference."""

import bisect
import dataclasses
import math

P = 7
DIV_HIGH_COUNTS = 3
HELD_COUNT = 6
HELD_DIV_COUNT = 3
TDC_BITS = 16
CAP_MAX = 31
FINE_MAX = 64
LEGS = 4


class ModelError(RuntimeError):
    """A plant asked to do something the circuit cannot."""


def _code(name, value, top):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise ModelError(f"{name} = {value!r} is not a code from 0 to {top}")
    return int(value)


class DcoTable:
    """Ring frequency f(leg, cap, fine) with the period linear in the switched load.

    T = R[leg] * (C[leg] - x(cap) - fine_weight * fine), where x counts the cap bank in
    units of its lower bits and the top bit weighs msb_weight of them.
    """

    def __init__(self, resistance, load, msb_weight, fine_weight):
        if len(resistance) != LEGS or len(load) != LEGS:
            raise ModelError(f"need {LEGS} legs, got {len(resistance)} and {len(load)}")
        self.resistance = [float(r) for r in resistance]
        self.load = [float(c) for c in load]
        self.msb_weight = float(msb_weight)
        self.fine_weight = float(fine_weight)
        for leg in range(LEGS):
            if not self.period(leg, CAP_MAX, FINE_MAX) > 0:
                raise ModelError(f"leg {leg} has no positive period at its fastest code")

    def switched(self, cap, fine):
        return (cap & 15) + self.msb_weight * (cap >> 4) + self.fine_weight * fine

    def period(self, leg, cap, fine):
        return self.resistance[leg] * (self.load[leg] - self.switched(cap, fine))

    def frequency(self, leg, cap, fine):
        leg = _code("leg", leg, LEGS - 1)
        cap = _code("cap", cap, CAP_MAX)
        fine = _code("fine", fine, FINE_MAX)
        return 1 / self.period(leg, cap, fine)

    def fine_gain(self, leg, cap, fine):
        """df/dfine in Hz per LSB at a code setting."""
        return self.resistance[leg] * self.fine_weight * self.frequency(leg, cap, fine) ** 2


class LocalDco:
    """One band around a known point: f at (leg, cap, fine0) and the fine gain there.

    The period is linear in the fine code, as in DcoTable.
    """

    def __init__(self, leg, cap, fine0, f_hz, kfine_hz):
        self.leg, self.cap, self.fine0 = leg, cap, fine0
        self.t0 = 1 / f_hz
        self.slope = kfine_hz / f_hz ** 2

    def frequency(self, leg, cap, fine):
        if (leg, cap) != (self.leg, self.cap):
            raise ModelError(f"this DCO knows only leg {self.leg}, cap {self.cap}")
        fine = _code("fine", fine, FINE_MAX)
        return 1 / (self.t0 - self.slope * (fine - self.fine0))


@dataclasses.dataclass
class Tdc:
    """DIV-to-REFB delay of every code boundary 1 to 16, in seconds, rising."""

    transitions: list

    def __post_init__(self):
        self.transitions = [float(t) for t in self.transitions]
        if len(self.transitions) != TDC_BITS:
            raise ModelError(f"TDC needs {TDC_BITS} transitions, got {len(self.transitions)}")
        if any(b <= a for a, b in zip(self.transitions, self.transitions[1:])):
            raise ModelError("TDC transitions do not rise")

    @classmethod
    def uniform(cls, lsb_s, offset_s):
        """Equal steps, with the code 7 to 8 boundary at offset_s."""
        return cls([offset_s + (k - 7) * lsb_s for k in range(TDC_BITS)])

    @property
    def lsb(self):
        return (self.transitions[-1] - self.transitions[0]) / (TDC_BITS - 1)

    def lock_interval(self):
        """DIV-to-REFB delay in the middle of code 8."""
        return 0.5 * (self.transitions[7] + self.transitions[8])

    def word(self, level_at):
        """The 16-bit word for DIV levels seen each transition's delay before REFB.

        Tap k holds DIV as it was transitions[k] earlier, and the even taps are
        inverted, as the transistor TDC gives them.
        """
        word = 0
        for k, delay in enumerate(self.transitions):
            word |= (level_at(delay) ^ (1 - k % 2)) << k
        return word


class Reference:
    """REFB rising edges: a period, the first edge, and phase steps from given cycles on."""

    def __init__(self, period=4e-9, first=0.0, high=None):
        self.period = period
        self.first = first
        self.high = period / 2 if high is None else high
        self.steps = []

    def step(self, cycle, shift):
        """Move every edge from cycle on by shift seconds (positive is later)."""
        self.steps.append((int(cycle), float(shift)))

    def edge(self, cycle):
        return self.first + cycle * self.period + sum(s for c, s in self.steps if cycle >= c)


@dataclasses.dataclass
class Sample:
    """One REFB edge as the logic sees it."""

    refb: float
    q: int
    ckr: float = None
    cnt: int = None


@dataclasses.dataclass
class Params:
    """Figures of one corner that the plant needs.

    start_cycles: DCO edges from the sync release to the one that launches the first DIV edge.
    div_delay: DIV edge after the DCO edge that launches it.
    ckr_delay: CKR after the PCLK falling edge that samples REFB.
    """

    dco: object
    tdc: Tdc
    start_cycles: int
    div_delay: float
    ckr_delay: float


class Plant:
    """DCO, divider, rtflop and TDC around the logic, advanced one REFB edge at a time.

    The logic's REFB flops (en, sync, s) change on REFB and the CKR flops (leg, cap,
    fine) on CKR, so the bench calls refb() at every REFB edge and ckr() at every CKR
    edge that refb() announced. Times are in seconds.
    """

    def __init__(self, params, reference, leg, cap, fine):
        self.params = params
        self.reference = reference
        self.cycle = 0
        self.en, self.sync, self.s = False, True, 0
        self.leg, self.cap, self.fine = leg, cap, fine
        self.dco.frequency(leg, cap, fine)

        # DCO phase in cycles, anchored where the frequency last changed
        self.frequency = 0.0
        self.anchor_time = 0.0
        self.anchor_phase = 0.5

        # swallow and presc23
        self.count, self.div_count, self.div = HELD_COUNT, HELD_DIV_COUNT, 0
        self.next_rise = None
        self.fall_edge = None

        self.ckr_high = False
        self.ckr_pending = None
        self.div_edges = [(-math.inf, 0)]
        self.refb_times = []
        self.ckr_times = []

    @classmethod
    def running(cls, params, reference, leg, cap, fine, s, div_rise):
        """A plant already counting, with a DIV rising edge at div_rise and CKR low."""
        plant = cls(params, reference, leg, cap, fine)
        plant.en, plant.sync, plant.s = True, False, s
        plant.frequency = plant.dco.frequency(leg, cap, fine)
        launch = div_rise - params.div_delay
        plant.anchor_time, plant.anchor_phase = launch, 0.0
        plant.count, plant.div_count, plant.div = 0, 0, 1
        plant.div_edges.append((div_rise, 1))
        plant.next_rise = plant._period(0)
        plant.fall_edge = 1
        return plant

    @property
    def dco(self):
        return self.params.dco

    @property
    def next_refb(self):
        return self.reference.edge(self.cycle)

    @property
    def cnt(self):
        return self.count | self.div_count << 3

    def div_rises(self):
        return [t for t, level in self.div_edges if level == 1]

    # DCO edges

    def _phase(self, time):
        return self.anchor_phase + self.frequency * (time - self.anchor_time)

    def _edge_time(self, edge):
        if not self.frequency:
            return math.inf
        if edge < self.anchor_phase:
            raise ModelError(f"DCO edge {edge} lies before the last code change")
        return self.anchor_time + (edge - self.anchor_phase) / self.frequency

    def _retune(self, time):
        phase = self._phase(time)
        self.frequency = self.dco.frequency(self.leg, self.cap, self.fine)
        self.anchor_time, self.anchor_phase = time, phase

    # presc23 and swallow

    def _period(self, count):
        """DCO cycles of the PCLK period that follows a count: 3 while count < s, else 2."""
        return 3 if count < self.s else 2

    def _advance(self, until, high_from, high_to):
        """PCLK edges before until, up to one that raises CKR; REFB is high over [high_from, high_to).

        Nothing past a CKR edge is taken, because the codes change there.
        """
        while self.ckr_pending is None:
            rise = self._edge_time(self.next_rise) if self.next_rise is not None else math.inf
            fall = self._edge_time(self.fall_edge) if self.fall_edge is not None else math.inf
            if min(rise, fall) >= until:
                return
            if fall <= rise:
                self._pclk_fall(fall, high_from <= fall < high_to)
                self.fall_edge = None
            else:
                self._pclk_rise(rise)

    def _pclk_rise(self, time):
        self.count = (self.count + 1) % P
        if self.count == 0:
            self.div_count = (self.div_count + 1) % 4
        div = int(self.count < DIV_HIGH_COUNTS)
        if div != self.div:
            self.div = div
            self.div_edges.append((time + self.params.div_delay, div))
        self.fall_edge = self.next_rise + 1
        self.next_rise += self._period(self.count)

    def _pclk_fall(self, time, refb_high):
        """The rtflop takes REFB: CKR rises when it goes from low to high."""
        if refb_high and not self.ckr_high and self.ckr_pending is None:
            self.ckr_pending = (time + self.params.ckr_delay, self.cnt)
        self.ckr_high = refb_high

    def _hold(self, time):
        self.count, self.div_count = HELD_COUNT, HELD_DIV_COUNT
        if self.fall_edge is not None:
            self.fall_edge = None
            self._pclk_fall(time, True)
        if self.div:
            self.div = 0
            self.div_edges.append((time + self.params.div_delay, 0))
        self.next_rise = None

    def _release(self, time):
        self.next_rise = math.floor(self._phase(time)) + self.params.start_cycles

    # TDC

    def _div_level(self, time):
        index = bisect.bisect_right(self.div_edges, (time, 2)) - 1
        return self.div_edges[index][1]

    # interface

    def refb(self, en, sync, s):
        """The next REFB edge, with en, sync and s as the REFB flops take them on it.

        Returns its time, the TDC word it samples, and the CKR edge that follows it (time
        and the cnt it samples), or ckr None when PCLK gives none.
        """
        if self.ckr_pending is not None:
            raise ModelError("ckr() was not called for the last CKR edge")
        time = self.next_refb
        previous = self.refb_times[-1] if self.refb_times else -math.inf
        self._advance(time, previous, previous + self.reference.high)
        self.refb_times.append(time)
        q = self.params.tdc.word(lambda delay: self._div_level(time - delay))

        # REFB flops
        s = _code("s", s, 7)
        en, sync = bool(en), bool(sync)
        if en != self.en:
            self.en = en
            if en:
                # The ring restarts half a period after en rises.
                self.frequency = self.dco.frequency(self.leg, self.cap, self.fine)
                self.anchor_time, self.anchor_phase = time, math.floor(self.anchor_phase) + 0.5
            else:
                self.anchor_phase = self._phase(time)
                self.anchor_time, self.frequency = time, 0.0
        self.s = s
        if sync and not self.sync:
            self._hold(time)
        elif self.sync and not sync:
            self._release(time)
        self.sync = sync

        # CKR from the first PCLK fall in REFB's high phase
        self._advance(time + self.reference.high, time, time + self.reference.high)
        self.cycle += 1
        if self.ckr_pending is None:
            return Sample(time, q)
        ckr, cnt = self.ckr_pending
        return Sample(time, q, ckr, cnt)

    def ckr(self, leg, cap, fine):
        """The CKR flops' codes, which reach the DCO on the CKR edge just announced."""
        if self.ckr_pending is None:
            raise ModelError("no CKR edge to take codes on")
        time, _ = self.ckr_pending
        self.ckr_pending = None
        self.ckr_times.append(time)
        self.dco.frequency(leg, cap, fine)
        self.leg, self.cap, self.fine = leg, cap, fine
        if self.en:
            self._retune(time)
