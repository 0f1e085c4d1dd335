"""Seeded NDIV and CTRL writes at instants spread over the sequencer's states, and what they ask for."""

import dataclasses
import random

STATES = ("LEGSEL", "SEARCH", "ALIGN", "ACQUIRE", "TRIM", "LOCKED", "RELOCK", "CALFAIL")
SEQUENCE = ("OFF", "START") + STATES
CHANNELS = tuple(range(14, 19))
EN, CAL_START, RESUME = 1, 2, 8
STARTED = EN | CAL_START

# How far into each state the first write of a trial may fall (ps). Each span stays
# under the state's shortest stay on the harness plant, less one pclk period for
# the bus, so the write is taken while the state lasts.
PCLK_PS = 5000
SPANS = {"LEGSEL": 540_000, "SEARCH": 720_000, "ALIGN": 3_000, "ACQUIRE": 160_000,
         "TRIM": 320_000, "LOCKED": 800_000, "RELOCK": 560_000, "CALFAIL": 800_000}

# A CTRL word that turns the logic on or off can merge with a later one in the
# crossing to REFB, as every burst of writes does, so the next CTRL write waits
# this long (16 pclk periods, twice the crossing's round trip).
CTRL_HOLD_PS = 80_000

# gaps between the writes of one trial: back to back, within a state, or a state or two on
LONGEST_GAP_PS = 4_000_000
SHORT_GAP_PS = 400_000

STARTUP_STATES = ("OFF", "START", "LEGSEL", "SEARCH")


class PlanError(ValueError):
    """Write plans that can't be made from the given seed, states or count."""


@dataclasses.dataclass(frozen=True)
class Write:
    register: str
    value: int
    gap_ps: int


@dataclasses.dataclass(frozen=True)
class Trial:
    index: int
    state: str
    route: str
    start: int
    relock_to: int
    delay_ps: int
    writes: tuple


@dataclasses.dataclass(frozen=True)
class Ask:
    end: str
    n: int
    bad_n: bool
    kind: str
    since: int


def _out_of_band(rng):
    if rng.random() < 0.25:
        return rng.randrange(32, 256)
    return rng.choice([value for value in range(32) if value not in CHANNELS])


def _writes(rng, count, ctrl):
    writes = []
    on = True
    since_switch = None
    for k in range(count):
        if k == 0:
            gap = 0
        else:
            kind = rng.randrange(3)
            gap = (0 if kind == 0 else rng.randrange(SHORT_GAP_PS) if kind == 1
                   else rng.randrange(SHORT_GAP_PS, LONGEST_GAP_PS))
        if rng.random() < 0.5:
            value = rng.choice(CHANNELS) if rng.random() < 0.7 else _out_of_band(rng)
            writes.append(Write("NDIV", value, gap))
            if since_switch is not None:
                since_switch += gap + PCLK_PS // 2
            continue

        if since_switch is not None:
            since_switch += gap + PCLK_PS // 2
            if since_switch < CTRL_HOLD_PS:
                gap += CTRL_HOLD_PS - since_switch
            since_switch = None
        ctrl ^= rng.choice((EN, CAL_START, RESUME))
        writes.append(Write("CTRL", ctrl, gap))
        now_on = bool(ctrl & EN) and (on or bool(ctrl & CAL_START))
        if now_on != on:
            since_switch = 0
        on = now_on
    return tuple(writes)


def plan(seed, states=STATES, writes=64):
    """Trials whose first writes fall in every listed state in turn, at least writes in all.

    Each trial starts from reset, brings the logic into its state by a start-up (and a
    relock for RELOCK), and makes one to four writes from there, the first at a drawn
    delay into the state. CALFAIL is reached by starting at N = 18 on a ring that
    stops short of it.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise PlanError(f"seed {seed!r} is not a whole number of at least 0")
    states = tuple(states)
    unknown = [state for state in states if state not in STATES]
    if not states or unknown or len(set(states)) != len(states):
        raise PlanError(f"states {states!r} are not distinct names from {STATES}")
    if isinstance(writes, bool) or not isinstance(writes, int) or writes < len(states):
        raise PlanError(f"{writes!r} writes can't reach {len(states)} states")

    rng = random.Random(seed)
    trials = []
    total = 0
    order = []
    while total < writes or order:
        if not order:
            order = list(states)
            rng.shuffle(order)
        state = order.pop()
        if state == "RELOCK" or (state in ("ALIGN", "ACQUIRE", "LOCKED") and rng.random() < 0.5):
            route = "relock"
        elif state == "CALFAIL":
            route = "calfail"
        else:
            route = "start-up"
        start = 18 if route == "calfail" else rng.choice(CHANNELS)
        relock_to = rng.choice([n for n in CHANNELS if n != start]) if route == "relock" else None
        count = rng.choice((1, 2, 2, 3, 3, 4))
        trials.append(Trial(len(trials), state, route, start, relock_to, rng.randrange(SPANS[state]),
                            _writes(rng, count, STARTED)))
        total += count
    return trials


def ask(writes, reaches):
    """What a run of writes since reset asks for, given the state at each write's instant.

    writes holds (register, value, state, has_locked) in order, where has_locked tells
    whether the logic had reached LOCKED since it last started. The logic starts OFF at
    N = 16. reaches(n) tells whether the ring can make channel n; a run at one it can't
    make may fall into CALFAIL at any time. CALFAIL holds until en falls, so NDIV written
    there only sets the channel of the next start. The budget counts from the last write
    that began a start-up or a relock (kind and since, an index into writes). A channel
    change before the first lock is held to the start-up budget, because the loop has not
    had a channel to change from.
    """
    mode, n, bad_n, kind, since = "off", 16, False, None, None
    for index, (register, value, state, has_locked) in enumerate(writes):
        if state not in SEQUENCE:
            raise PlanError(f"state {state!r} at write {index} is not a sequencer state")
        if mode == "on" and state == "CALFAIL" and not reaches(n):
            mode = "failed"
        if register == "NDIV":
            if value in CHANNELS:
                n, bad_n = value, False
                if mode == "on":
                    kind = "relock" if has_locked and state not in STARTUP_STATES else "start-up"
                    since = index
            else:
                bad_n = True
        elif register == "CTRL":
            if not value & EN:
                if mode != "off":
                    mode, kind, since = "off", None, index
            elif mode == "off" and value & CAL_START:
                mode, kind, since = "on", "start-up", index
        else:
            raise PlanError(f"register {register!r} at write {index} is neither NDIV nor CTRL")

    if mode == "off":
        end = "OFF"
    elif mode == "failed" or not reaches(n):
        end = "CALFAIL"
    else:
        end = "LOCKED"
    return Ask(end, n, bad_n, kind, since)
