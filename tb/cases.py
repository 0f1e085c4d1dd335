"""cocotb tests of pll_ctrl around the plant that tb.run hands over."""

import collections
import functools
import json
import os
import pathlib
import traceback

import cocotb
from cocotb.triggers import Timer

from tb import instants, plantfile
from tb.figures import (CHANNELS, HOLD, LOCK_BUDGET, RELOCK_BUDGET, RELOCK_LIMIT, START_LIMIT,
                        loop_response, relock_chain)
from tb.harness import (ALIGN, AUTO_RELOCK, CAL_START, CALFAIL, CTRL, EN, LEGRATIO0, LEGSEL,
                        LOCKED, MID_CAP, MID_FINE, NDIV, OFF, PARK_LEG, PRESET, RELOCK, RESUME,
                        SEARCH, SLOPE, START, STATE, STATE_NAMES, STATUS, T_REF, Bench)
from tb.measure import lock_time

CAUSE_NO_BAND, CAUSE_NO_CKR = 0, 2
BAD_N = (0, 13, 19, 21, 22, 31)

# seed of write_instants
WRITES_SEED = "FUNDAX_WRITES_SEED"
WRITES_SEED_DEFAULT = 1
WRITES = 64

# a supply or temperature drift of 10 % over 100 us
DRIFT_CYCLES = 25000

# settled fine code after the search, and trimmed loop gain
FINE_WINDOW = (16, 48)
GAIN_TOLERANCE = 0.10
TRIM_TOLERANCE = 0.05

# The trim cases move the target across a cap step (about 0.75 %) in thirds, so the
# search lands on either code of a pair.
TRIM_SHIFTS = (0.0, 0.0025, 0.005)
BANDWIDTH = (6e6, 10e6)
PEAKING_DB = 1.5


class Results:
    """Checks and measures of one test, as JSON lines for tb.run."""

    def __init__(self, case, log=None):
        self.case = case
        self.path = pathlib.Path(os.environ["FUNDAX_TB_RESULTS"])
        self.log = log
        self.bench = None

    def _write(self, record):
        with open(self.path, "a") as handle:
            handle.write(json.dumps({"case": self.case, **record}) + "\n")

    def check(self, name, passed, detail=""):
        self._write({"check": name, "ok": bool(passed), "detail": str(detail)})
        if self.log is not None:
            self.log.info("%s %s: %s %s", self.case, "pass" if passed else "FAIL", name, detail)
        return bool(passed)

    def measure(self, name, value, **extra):
        self._write({"measure": name, "value": value, **extra})

    def done(self):
        self._write({"done": True})


def _plant():
    return plantfile.load(pathlib.Path(os.environ["FUNDAX_TB_PLANT"]))


def _settings():
    return json.loads(pathlib.Path(os.environ["FUNDAX_TB_SETTINGS"]).read_text())


def case(function):
    """A cocotb test that records a crash as a failed check and always closes its record."""

    @cocotb.test()
    @functools.wraps(function)
    async def test(dut):
        results = Results(function.__name__, dut._log)
        try:
            await function(dut, results)
        except Exception as error:  # noqa: BLE001
            results.check("case runs to its end", False,
                          f"{type(error).__name__}: {error} | {traceback.format_exc(limit=3)}")
        if results.bench is not None:
            results.bench.dump()
        results.done()

    return test


class StoppedDco:
    """A ring that never oscillates, as with a broken supply or a stuck node."""

    def frequency(self, leg, cap, fine):
        return 0.0


def _span(seconds):
    return f"{seconds * 1e6:.3f} us" if seconds is not None else "never"


# start-up and relock

async def startup(bench, results, n, label, control=EN | CAL_START, since=None, expect=LOCKED,
                  full=True):
    """Start at N = n from OFF and check search, trim and lock; returns the lock time.

    since is the time the lock time counts from (reset release unless given). A start-up
    that repeats one already checked (full False) is only checked to end in LOCKED.
    """
    record = bench.record
    first = len(record)
    start = bench.release if since is None else since
    await bench.write(NDIV, n)
    written = await bench.write(CTRL, control)
    if since == "write":
        start = written
    await bench.state_in((LOCKED, CALFAIL), START_LIMIT)
    await bench.cycles(HOLD)
    state = bench.state
    if expect != LOCKED:
        return None

    taken = lock_time(record.times[first:], record.errors[first:], start)
    detail = STATE_NAMES[state]
    if state != LOCKED:
        detail += f", {await bench.status()}"
    results.check(f"{label} ends in LOCKED", state == LOCKED, detail)
    if not full:
        return taken
    results.check(f"{label} locks within 3 us", taken is not None and taken <= LOCK_BUDGET,
                  _span(taken))
    results.check(f"{label} keeps lol low", not any(record.lol[first:]), "")
    if state == LOCKED:
        await check_locked_setting(bench, results, n, label, trimmed=True)
    return taken


async def check_locked_setting(bench, results, n, label, trimmed):
    leg, cap, fine = bench.codes()
    gain = bench.gain()
    kp, ki = bench.kpki()
    figures = loop_response(bench.plant.params, n, leg, cap, fine, gain, kp, ki)
    detail = (f"leg {leg} cap {cap} fine {fine} GAIN {gain} (ideal {figures['ideal_gain']:.1f}) "
              f"loop gain {figures['loop_gain']:.3f}")
    results.check(f"{label} settles with the fine code within {FINE_WINDOW[0]} to {FINE_WINDOW[1]}",
                  FINE_WINDOW[0] <= fine <= FINE_WINDOW[1], detail)
    if trimmed:
        results.check(f"{label} sets the loop gain within 10 %",
                      abs(figures["loop_gain"] - 1) <= GAIN_TOLERANCE, detail)
    bandwidth, peaking = figures["bandwidth"], figures["peaking"]
    results.check(f"{label} gives 6 to 10 MHz with at most 1.5 dB of peaking",
                  bandwidth is not None and BANDWIDTH[0] <= bandwidth <= BANDWIDTH[1]
                  and peaking <= PEAKING_DB,
                  f"{detail}, " + ("unstable" if bandwidth is None
                                   else f"{bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB"))
    status = await bench.status()
    results.check(f"{label} reads STATUS locked with no flag",
                  status.locked and not (status.lol or status.cal_fail or status.bad_n), status)
    results.measure("setting", {"label": label, "n": n, "leg": leg, "cap": cap, "fine": fine,
                                "gain": gain, "kp": kp, "ki": ki, **figures})


async def relock(bench, results, n, label, shift=None):
    """Write NDIV = n while locked and check the relock; returns the relock time."""
    record = bench.record
    first = len(record)
    if shift is not None:
        bench.shift_at_align(shift)
    written = await bench.write(NDIV, n)
    left = await bench.leave(LOCKED, 16)
    await bench.state_in((LOCKED, CALFAIL), RELOCK_LIMIT)
    await bench.cycles(HOLD)
    state = bench.state
    taken = lock_time(record.times[first:], record.errors[first:], written)
    results.check(f"{label} leaves LOCKED for RELOCK", left and RELOCK in record.states[first:], "")
    results.check(f"{label} ends in LOCKED", state == LOCKED, STATE_NAMES[state])
    results.check(f"{label} relocks within 1.5 us", taken is not None and taken <= RELOCK_BUDGET,
                  _span(taken))
    results.check(f"{label} keeps lol low", not any(record.lol[first - 1:]), "")
    if state == LOCKED:
        await check_locked_setting(bench, results, n, label, trimmed=False)
    results.measure("relock", taken, label=label)
    return taken


async def calibrate(bench, results, n, label):
    """A full start-up at n and the calibration it leaves readable."""
    await bench.reset()
    await startup(bench, results, n, label, full=False)
    return await bench.calibration()


# the logic bench's cases

@case
async def startups(dut, results):
    bench = results.bench = Bench(dut, _plant())
    for n in CHANNELS:
        await bench.reset()
        taken = await startup(bench, results, n, f"start-up at N = {n}")
        results.measure("lock", taken, label=f"N = {n}")


@case
async def relock_pairs(dut, results):
    bench = results.bench = Bench(dut, _plant())
    await bench.reset()
    previous = CHANNELS[0]
    await startup(bench, results, previous, f"start-up at N = {previous}")
    for n in relock_chain(previous):
        await relock(bench, results, n, f"relock {previous} to {n}")
        previous = n


@case
async def bad_n(dut, results):
    bench = results.bench = Bench(dut, _plant())
    await bench.reset()
    await startup(bench, results, 16, "start-up at N = 16")
    record = bench.record
    codes = bench.codes()[:2]
    for value in BAD_N:
        first = len(record)
        await bench.write(NDIV, value)
        await bench.cycles(24)
        status = await bench.status()
        readback = await bench.read(NDIV)
        label = f"NDIV write of {value}"
        results.check(f"{label} sets bad_n", status.bad_n, status)
        results.check(f"{label} leaves NDIV at 16", readback == 16, readback)
        results.check(f"{label} leaves the loop locked at the same band",
                      all(state == LOCKED for state in record.states[first:])
                      and bench.codes()[:2] == codes
                      and all(abs(error) <= 1 for error in record.errors[first:]),
                      f"states {sorted(set(map(STATE_NAMES.__getitem__, record.states[first:])))}, "
                      f"band {bench.codes()[:2]}")
        await bench.write(STATUS, 0)
        await bench.settle_bus()
        status = await bench.status()
        results.check(f"{label} flag clears on a STATUS write", not status.bad_n, status)


@case
async def out_of_band(dut, results):
    params = _plant()
    table = params.dco
    top = max(table.frequency(leg, 31, 64) for leg in range(4))
    slow = plantfile.scaled(table, 4.4e9 / top)
    bench = results.bench = Bench(dut, params)
    await bench.reset(table=slow)
    await startup(bench, results, 18, "out-of-band start-up", expect=CALFAIL)
    status = await bench.status()
    record = bench.record
    flagged = (bench.state == CALFAIL and status.cal_fail and status.cause == CAUSE_NO_BAND
               and LOCKED not in record.states)
    results.check("N = 18 on a table that stops at 4.4 GHz ends in CALFAIL, no band reaches N",
                  flagged, f"{STATE_NAMES[bench.state]}, {status}")
    results.check("CALFAIL parks the codes at mid band",
                  bench.codes() == (PARK_LEG, MID_CAP, MID_FINE), bench.codes())
    results.measure("flagged", int(bool(flagged)))


@case
async def stopped_dco(dut, results):
    params = _plant()
    bench = results.bench = Bench(dut, params)

    # a ring that never starts
    await bench.reset(table=StoppedDco())
    await startup(bench, results, 16, "start-up with the ring stopped", expect=CALFAIL)
    status = await bench.status()
    state = await bench.read(STATE)
    results.check("a ring that never starts ends in CALFAIL, no CKR",
                  bench.state == CALFAIL and status.cal_fail and status.cause == CAUSE_NO_CKR,
                  f"{STATE_NAMES[bench.state]}, {status}")
    results.check("STATE reads CALFAIL over the bus with the ring stopped", state == CALFAIL, state)
    results.check("no CKR edge came", not any(bench.record.ckr), sum(bench.record.ckr))

    # a ring that stops while locked
    await bench.reset()
    await startup(bench, results, 16, "start-up at N = 16")
    first = len(bench.record)
    bench.set_dco(StoppedDco())
    await bench.state_in((CALFAIL,), 40)
    stopped = len(bench.record) - first
    await bench.settle_bus()
    status = await bench.status()
    results.check("a ring that stops in LOCKED ends in CALFAIL, no CKR, within 16 cycles",
                  bench.state == CALFAIL and status.cal_fail and status.cause == CAUSE_NO_CKR
                  and stopped <= 16,
                  f"{STATE_NAMES[bench.state]} after {stopped} cycles, {status}")


@case
async def enable(dut, results):
    bench = results.bench = Bench(dut, _plant())

    # power-up with en low, then en high
    await bench.reset()
    await bench.write(NDIV, 16)
    await bench.write(CTRL, CAL_START)
    await bench.cycles(100)
    status = await bench.status()
    record = bench.record
    results.check("power-up with en low stays OFF with the ring stopped and no flag",
                  set(record.states) == {OFF} and not any(record.ckr) and not int(dut.en.value)
                  and not status.cal_fail,
                  f"states {sorted(set(map(STATE_NAMES.__getitem__, record.states)))}, {status}")
    await startup(bench, results, 16, "en raised after power-up", since="write")

    # en off in LOCKED, then on again
    first = len(record)
    await bench.write(CTRL, CAL_START)
    await bench.state_in((OFF,), 16)
    await bench.cycles(40)
    status = await bench.status()
    results.check("en low in LOCKED goes to OFF, stops the ring and raises no flag",
                  bench.state == OFF and not int(dut.en.value) and not any(record.ckr[-32:])
                  and not status.cal_fail and CALFAIL not in record.states[first:],
                  f"{STATE_NAMES[bench.state]}, {status}")
    await startup(bench, results, 16, "en raised again", since="write")


@case
async def loss_of_lock(dut, results):
    params = _plant()
    bench = results.bench = Bench(dut, params)
    await bench.reset()
    await startup(bench, results, 16, "start-up at N = 16", control=EN | CAL_START | AUTO_RELOCK)

    # the ring steps 5 % fast, beyond the fine bank
    record = bench.record
    first = len(record)
    bench.set_dco(plantfile.scaled(params.dco, 1.05))
    raised = await bench.until(lambda b: b.record.lol[-1], 40)
    results.check("lol rises within 40 cycles of a 5 % step in LOCKED", raised,
                  f"after {len(record) - first} cycles")
    await bench.state_in((LOCKED, CALFAIL), RELOCK_LIMIT)
    await bench.cycles(HOLD)
    status = await bench.status()
    taken = lock_time(record.times[first:], record.errors[first:], record.times[first])
    results.check("auto relock after the loss ends in LOCKED", bench.state == LOCKED,
                  f"{STATE_NAMES[bench.state]}, settled after {_span(taken)}")
    results.check("STATUS keeps lol after the relock", status.lol, status)
    await bench.write(STATUS, 0)
    await bench.settle_bus()
    status = await bench.status()
    results.check("a STATUS write clears lol", not status.lol and status.locked, status)


def _ramp(base, start, cycles, factor):
    """A hook that moves the table linearly to factor times its frequency over cycles."""

    def hook(bench):
        done = min(len(bench.record) - start, cycles) / cycles
        if done < 1 or hook.last < 1:
            bench.set_dco(plantfile.scaled(base, 1 + (factor - 1) * done))
            hook.last = done

    hook.last = 0.0
    return hook


@case
async def drift(dut, results):
    params = _plant()
    bench = results.bench = Bench(dut, params)
    await bench.reset()
    await startup(bench, results, 16, "start-up at N = 16")
    record = bench.record
    first = len(record)
    cap_before = bench.codes()[1]
    bench.hooks.append(_ramp(params.dco, first, DRIFT_CYCLES, 1.10))
    await bench.cycles(DRIFT_CYCLES + 200)
    states = set(record.states[first:])
    worst = max(abs(error) for error in record.errors[first:])
    results.check("a 10 % rise of the ring over 100 us stays LOCKED with lol low",
                  states == {LOCKED} and not any(record.lol[first:]),
                  f"states {sorted(map(STATE_NAMES.__getitem__, states))}, worst error {worst} LSB")
    results.check("the drift is taken up by cap steps",
                  bench.codes()[1] < cap_before, f"cap {cap_before} to {bench.codes()[1]}")
    results.measure("drift_error_max", worst)
    await bench.write(STATUS, 0)
    await bench.settle_bus()
    await relock(bench, results, 18, "relock 16 to 18 after the drift")
    await relock(bench, results, 14, "relock 18 to 14 after the drift")


@case
async def supply_step(dut, results):
    # a start-up on a ring 10 % slow, then a channel change with the ring 10 % faster
    params = _plant()
    bench = results.bench = Bench(dut, params)
    slow = plantfile.scaled(params.dco, 0.90)
    fast = plantfile.scaled(params.dco, 0.99)
    for start in CHANNELS:
        ends = [end for end in CHANNELS if end != start]
        for end in ends:
            await bench.reset(table=slow)
            await startup(bench, results, start, f"start-up at N = {start} on the slow ring",
                          full=end == ends[0])
            bench.set_dco(fast)
            await relock(bench, results, end, f"relock {start} to {end} with the ring 10 % faster")


@case
async def preset_change(dut, results):
    params = _plant()
    bench = results.bench = Bench(dut, params)
    for start, end, mode in ((14, 18, "acquire"), (18, 14, "resume")):
        stored = await calibrate(bench, results, start, f"calibration at N = {start}")
        results.measure("calibration", stored, n=start)
        await bench.reset()
        await bench.load_preset(stored)
        control = EN | PRESET | (RESUME if mode == "resume" else 0)
        label = f"preset {mode} at N = {start}"
        await startup(bench, results, start, label, control=control, since="write")
        slope = await bench.read(SLOPE)
        legratio = [await bench.read(LEGRATIO0 + k) for k in range(3)]
        results.check(f"{label} reads back the loaded SLOPE and LEGRATIO",
                      slope == stored["slope"]
                      and legratio == [stored[f"legratio{k}"] for k in range(3)],
                      f"slope {slope}, legratio {legratio}, loaded {stored}")
        await relock(bench, results, end, f"relock {start} to {end} after preset {mode}")


def _writes_seed():
    text = os.environ.get(WRITES_SEED, str(WRITES_SEED_DEFAULT))
    try:
        return int(text)
    except ValueError:
        raise ValueError(f"{WRITES_SEED}={text!r} is not a whole number") from None


def _ctrl_name(value):
    bits = [name for name, bit in (("en", EN), ("cal_start", CAL_START), ("resume", RESUME))
            if value & bit]
    return "CTRL " + ("|".join(bits) if bits else "0")


def _has_locked(states):
    for state in reversed(states):
        if state == LOCKED:
            return True
        if state in (OFF, START, LEGSEL, SEARCH, CALFAIL):
            return False
    return False


def _asked(ask):
    if ask.end == "OFF":
        text = "OFF"
    elif ask.end == "CALFAIL":
        text = f"CALFAIL, no band reaches N = {ask.n}"
    else:
        budget = "3" if ask.kind == "start-up" else "1.5"
        text = f"LOCKED at N = {ask.n} within {budget} us"
    return text + (" with bad_n" if ask.bad_n else "")


# one bus write of write_instants, with the cycle of the record it fell in
Entry = collections.namedtuple("Entry", "register value state has_locked time cycle")


async def _ending(bench, ask, since):
    """Waits for the end that the writes ask for; returns what is wrong, the lock time and
    the loop response at the codes in use."""
    record = bench.record
    await bench.cycles(16)
    if ask.end == "OFF":
        await bench.cycles(40)
    else:
        await bench.state_in((LOCKED, CALFAIL), START_LIMIT + RELOCK_LIMIT)
        await bench.cycles(HOLD)
    status = await bench.status()
    state_read = await bench.read(STATE)
    ndiv = await bench.read(NDIV)
    wrong, taken, loop = [], None, None
    if status.bad_n != ask.bad_n:
        wrong.append("bad_n")

    if ask.end == "OFF":
        if set(record.states[-40:]) != {OFF} or state_read != OFF:
            wrong.append("state")
        if int(bench.dut.en.value) or any(record.ckr[-32:]) or status.locked:
            wrong.append("ring or STATUS not off")
    elif ask.end == "CALFAIL":
        if bench.state != CALFAIL or state_read != CALFAIL or LOCKED in record.states[since.cycle:]:
            wrong.append("state")
        if not status.cal_fail or status.cause != CAUSE_NO_BAND or status.locked:
            wrong.append("STATUS")
    else:
        taken = lock_time(record.times[since.cycle:], record.errors[since.cycle:], since.time)
        budget = LOCK_BUDGET if ask.kind == "start-up" else RELOCK_BUDGET
        if bench.state != LOCKED or state_read != LOCKED:
            wrong.append("state")
        if int(bench.dut.s.value) != ask.n - 14 or ndiv != ask.n:
            wrong.append("channel")
        if taken is None or taken > budget:
            wrong.append("lock time")
        if not status.locked or status.lol or status.cal_fail:
            wrong.append("STATUS")

    if bench.state == LOCKED:
        leg, cap, fine = bench.codes()
        loop = loop_response(bench.plant.params, ask.n, leg, cap, fine, bench.gain(),
                             *bench.kpki())
        if (loop["bandwidth"] is None or not BANDWIDTH[0] <= loop["bandwidth"] <= BANDWIDTH[1]
                or loop["peaking"] > PEAKING_DB):
            wrong.append("loop response")

    seen = (f"{STATE_NAMES[bench.state]}, s {int(bench.dut.s.value)}, NDIV {ndiv}, "
            f"STATE {state_read}, settled {_span(taken)}, {status}")
    if loop is not None:
        seen += f", loop gain {loop['loop_gain']:.3f}, " + (
            "unstable" if loop["bandwidth"] is None
            else f"{loop['bandwidth'] / 1e6:.2f} MHz, {loop['peaking']:.2f} dB")
    return wrong, seen, taken, loop


async def _write_trial(bench, results, seed, trial, tables):
    """One trial of write_instants; returns whether it ended as asked and its writes' states."""
    table = tables["slow" if trial.route == "calfail" else "typical"]
    top = max(table.frequency(leg, 31, MID_FINE) for leg in range(4))
    await bench.reset(table=table)
    log = []

    async def put(register, value):
        taken, state = await bench.write_now(NDIV if register == "NDIV" else CTRL, value)
        log.append(Entry(register, value, STATE_NAMES[state], _has_locked(bench.record.states),
                         taken, len(bench.record)))

    # bring the logic into the trial's state
    await put("NDIV", trial.start)
    await put("CTRL", EN | CAL_START)
    if trial.route == "relock":
        await bench.state_in((LOCKED, CALFAIL), START_LIMIT)
        await put("NDIV", trial.relock_to)
        await bench.state_in((RELOCK,), 16)
    reached = await bench.state_in((STATE_NAMES.index(trial.state),), START_LIMIT)
    first = len(log)

    # the trial's own writes
    await Timer(trial.delay_ps + 1, "ps")
    for k, write in enumerate(trial.writes):
        if k:
            await Timer(write.gap_ps + 1, "ps")
        await put(write.register, write.value)

    ask = instants.ask([entry[:4] for entry in log], lambda n: n / T_REF <= top)
    since = log[ask.since] if ask.since is not None else None
    wrong, seen, taken, loop = await _ending(bench, ask, since)
    ok = reached and not wrong

    writes = ", ".join(
        f"{'NDIV ' + str(entry.value) if entry.register == 'NDIV' else _ctrl_name(entry.value)} "
        f"at {(entry.time - bench.release) * 1e6:.4f} us in {entry.state}" for entry in log[first:])
    counted = "" if since is None else f" from the write at {(since.time - bench.release) * 1e6:.4f} us"
    results.check(f"seed {seed} trial {trial.index}: {writes} ends {_asked(ask)}{counted}", ok,
                  ("" if reached else f"never reached {trial.state}; ")
                  + (", ".join(wrong) + " wrong; " if wrong else "") + seen)
    figures = {} if loop is None else {name: loop[name] for name in ("loop_gain", "bandwidth",
                                                                      "peaking")}
    results.measure("write_trial", {"trial": trial.index, "route": trial.route,
                                    "target": trial.state, "reached": reached,
                                    "writes": [entry[:4] for entry in log[first:]],
                                    "end": ask.end, "kind": ask.kind, "n": ask.n,
                                    "settled": taken, "ok": ok, **figures})
    return ok, [entry.state for entry in log[first:]]


@case
async def write_instants(dut, results):
    seed = _writes_seed()
    dut._log.info("write_instants seed %d (%s)", seed, WRITES_SEED)
    results.measure("seed", seed, variable=WRITES_SEED)
    params = _plant()
    table = params.dco
    top = max(table.frequency(leg, 31, 64) for leg in range(4))
    tables = {"typical": table, "slow": plantfile.scaled(table, 4.4e9 / top)}
    bench = results.bench = Bench(dut, params)
    tally = {}
    for trial in instants.plan(seed, writes=WRITES):
        ok, states = await _write_trial(bench, results, seed, trial, tables)
        for state in states:
            counts = tally.setdefault(state, {"tried": 0, "as_asked": 0})
            counts["tried"] += 1
            counts["as_asked"] += int(ok)
    results.measure("writes", tally, seed=seed)


# the model figures at one corner

@case
async def model_lock(dut, results):
    settings = _settings()
    phases = settings.get("lock_phases", 16)
    bench = results.bench = Bench(dut, _plant())
    for n in CHANNELS:
        for k in range(phases):
            await bench.reset()
            bench.shift_at_align(k / phases)
            taken = await startup(bench, results, n, f"start-up at N = {n}, phase {k}/{phases}")
            results.measure("lock", taken, n=n, phase=k)
            if k == 0:
                results.measure("calibration", await bench.calibration(), n=n)


@case
async def model_relock(dut, results):
    settings = _settings()
    phases = settings.get("relock_phases", 4)
    stored = settings.get("calibration", {})
    bench = results.bench = Bench(dut, _plant())
    for k in range(phases):
        share = k / phases
        if k % 2 == 0:
            # full start-up, then every ordered pair in one walk
            previous = CHANNELS[k // 2 % len(CHANNELS)]
            await bench.reset()
            await startup(bench, results, previous, f"start-up at N = {previous}, phase {k}",
                          full=False)
            for n in relock_chain(previous):
                taken = await relock(bench, results, n, f"relock {previous} to {n}, phase {k}", share)
                results.measure("relock_time", taken, start=previous, end=n, phase=k, preset=False)
                previous = n
        else:
            # each pair from a preset start with the stored calibration
            for start in CHANNELS:
                for end in CHANNELS:
                    if end == start:
                        continue
                    await bench.reset()
                    await bench.load_preset(stored[str(start)])
                    await startup(bench, results, start, f"preset at N = {start}, phase {k}",
                                  control=EN | PRESET | RESUME, since="write", full=False)
                    taken = await relock(bench, results, end,
                                         f"relock {start} to {end} after preset, phase {k}", share)
                    results.measure("relock_time", taken, start=start, end=end, phase=k,
                                    preset=True)


@case
async def model_trim(dut, results):
    settings = _settings()
    phases = settings.get("trim_phases", 16)
    params = _plant()
    bench = results.bench = Bench(dut, params)
    for shift in settings.get("trim_shifts", TRIM_SHIFTS):
        table = plantfile.scaled(params.dco, 1 + shift)
        for n in CHANNELS:
            for k in range(phases):
                label = f"trim at N = {n}, phase {k}/{phases}, ring {shift * 100:+.2f} %"
                await bench.reset(table=table)
                bench.shift_at_align(k / phases)
                await startup(bench, results, n, label, full=False)
                if bench.state != LOCKED:
                    continue
                leg, cap, fine = bench.codes()
                gain = bench.gain()
                figures = loop_response(bench.plant.params, n, leg, cap, fine, gain, *bench.kpki())
                ideal = figures["ideal_gain"]
                error = gain / ideal - 1
                results.check(f"{label} reads 1/g within 5 %", abs(error) <= TRIM_TOLERANCE,
                              f"leg {leg} cap {cap} fine {fine} GAIN {gain} against {ideal:.1f}, "
                              f"{error * 100:+.1f} %")
                results.measure("trim", {"n": n, "phase": k, "shift": shift, "leg": leg, "cap": cap,
                                         "fine": fine, "gain": gain, "ideal": ideal})


# activity windows for the controller's power estimate

POWER_N = 18
POWER_HOLD = 500


@case
async def startup_hold(dut, results):
    """A start-up at N = 18, then 2 us held in LOCKED; measures the two windows' times (s)."""
    bench = results.bench = Bench(dut, _plant())
    await bench.reset()
    await bench.write(NDIV, POWER_N)
    enabled = await bench.write(CTRL, EN | CAL_START)
    await bench.state_in((LOCKED, CALFAIL), START_LIMIT)
    record = bench.record
    state = bench.state
    results.check(f"start-up at N = {POWER_N} ends in LOCKED", state == LOCKED, STATE_NAMES[state])
    if state != LOCKED:
        return

    locked = record.times[-1]
    first = len(record)
    await bench.cycles(POWER_HOLD)
    held = record.states[first:]
    results.check(f"N = {POWER_N} stays in LOCKED for {POWER_HOLD} cycles",
                  len(held) == POWER_HOLD and all(state == LOCKED for state in held),
                  f"{len(held)} cycles, {sorted({STATE_NAMES[state] for state in held})}")
    results.measure("window", {"name": "startup", "start": enabled, "end": locked})
    results.measure("window", {"name": "locked", "start": locked, "end": record.times[-1]})


# the harness's own test

@case
async def smoke(dut, results):
    bench = results.bench = Bench(dut, _plant())
    await bench.reset()
    results.measure("idle_ckr", sum(bench.record.ckr))
    await bench.write(NDIV, 16)
    await bench.write(CTRL, EN | CAL_START)
    await bench.state_in((ALIGN,), 600)
    await bench.cycles(8)
    record = bench.record
    results.measure("states", sorted({STATE_NAMES[state] for state in record.states}))
    results.measure("ckr", sum(record.ckr))
    results.measure("cycles", len(record))
    results.measure("codes", list(bench.codes()))
    results.measure("plant_codes", list(record.codes[-1]))
    results.measure("ndiv", await bench.read(NDIV))
    results.measure("state", await bench.read(STATE))
