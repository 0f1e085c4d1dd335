"""TDC word decoding and the tdc bench's sweep, power and mismatch figures."""

import math
import pathlib

from . import ngspice

BITS = 16
DECK = "benches/tdc.sp"

# The sweep runs the reference at 2.5 GHz because every sample is independent once the
# chain and the sense cores have reset; the 250 MHz power run checks the same codes.
SWEEP_PERIOD = 400e-12
POWER_PERIOD = 4e-9
REF_START = 1e-9
REF_EDGE = 100e-12
DIV_EDGE = 20e-12
DIV_RS = 1000.0
# DIV leads the reference source by this much more than it leads REFB at the tdc clock pin.
REF_LAG = 90e-12


def decode(q_bits):
    """Code 0..16 from q[0..15], one bubble tolerated by counting the thermometer's ones."""
    if isinstance(q_bits, (str, bytes)):
        raise TypeError("q_bits must be a sequence of 16 bits, q0 first, not a string")
    bits = list(q_bits)
    if len(bits) != BITS:
        raise ValueError(f"expected {BITS} bits, got {len(bits)}")
    code = 0
    for k, bit in enumerate(bits):
        if isinstance(bit, bool):
            bit = int(bit)
        if not isinstance(bit, int) or bit not in (0, 1):
            raise ValueError(f"q{k} is {bit!r}, not 0 or 1")
        code += bit ^ (1 - k % 2)
    return code


def thermometer_ok(q_bits):
    """True when the decoded word has no bubble."""
    code = decode(q_bits)
    thermometer = [bit ^ (1 - k % 2) for k, bit in enumerate(int(b) for b in q_bits)]
    return thermometer == [1] * code + [0] * (BITS - code)


def read_bits(levels, vdd):
    """Logic bits from sampled q voltages, refusing any level that did not settle."""
    bits = []
    for k, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"q{k} sampled at {level:.3f} V, between the rails")
        bits.append(1 if level > 0.5 * vdd else 0)
    return bits


def transitions(table):
    """Delay of every code boundary 1..16, from (delay, code) pairs.

    Boundary c lies midway between the last sample below c and the first at or above it,
    both taken in delay order. A boundary the sweep did not cross raises.
    """
    table = sorted(table)
    edges = []
    for boundary in range(1, BITS + 1):
        above = [i for i, (_, code) in enumerate(table) if code >= boundary]
        if not above or above[0] == 0:
            raise ValueError(f"sweep does not cross the code {boundary - 1}/{boundary} boundary")
        first = above[0]
        edges.append(0.5 * (table[first - 1][0] + table[first][0]))
    return edges


def linearity(table):
    """LSB, offset, range, DNL and monotonicity from a code-against-delay table in ps."""
    edges = transitions(table)
    lsb = (edges[-1] - edges[0]) / (BITS - 1)
    if lsb <= 0:
        raise ValueError("transitions do not advance with delay")
    dnl = [(edges[c + 1] - edges[c]) / lsb - 1 for c in range(BITS - 1)]
    codes = [code for _, code in sorted(table)]
    return {
        "lsb_ps": lsb,
        "offset_ps": edges[7],
        "range_ps": edges[-1] - edges[0],
        "monotonic": int(all(b >= a for a, b in zip(codes, codes[1:]))),
        "dnl_max_lsb": max(abs(x) for x in dnl),
        "dnl_lsb": dnl,
        "transitions_ps": edges,
    }


def parse_sweep(values, cycles, vdd):
    """(delay_ps, code) for every cycle, and the number of words with a bubble."""
    table = []
    bubbles = 0
    for n in range(1, cycles + 1):
        try:
            delay = values[f"delay_{n}"]
            levels = [values[f"q{k}_{n}"] for k in range(BITS)]
        except KeyError as missing:
            raise ngspice.SimError(f"tdc bench printed no {missing.args[0]}") from None
        bits = read_bits(levels, vdd)
        bubbles += not thermometer_ok(bits)
        table.append((delay * 1e12, decode(bits)))
    return table, bubbles


def _seeded(design, seed, workdir):
    """The same design with its mismatch drawn from seed; the first .option seed wins."""
    header = pathlib.Path(workdir) / f"header_seed{seed}.spice"
    header.write_text(f'.option seed={seed}\n.include "{pathlib.Path(design.header).resolve()}"\n')
    return ngspice.Design(header, design.netlist, design.corner)


def _params(period, first_delay, step, cycles, mis, tran_max):
    return {
        "ref_period": period, "ref_start": REF_START, "ref_edge": REF_EDGE,
        "div_start": REF_START + REF_LAG - first_delay, "div_edge": DIV_EDGE,
        "div_step": step, "div_rs": DIV_RS, "cycles": cycles, "mis": mis,
        "tran_step": 1e-12, "tran_max": tran_max,
    }


def sweep(design, workdir, first_ps=-30.0, last_ps=150.0, step_ps=1.0, mis=0):
    """Code against DIV-to-REFB delay in one transient, and its CPU time in seconds."""
    cycles = int(round((last_ps - first_ps) / step_ps)) + 1
    params = _params(SWEEP_PERIOD, first_ps * 1e-12, step_ps * 1e-12, cycles, mis, 2e-12)
    expected = ["delay_1", f"delay_{cycles}", f"q15_{cycles}"]
    start = ngspice.child_cpu()
    values = ngspice.run(DECK, workdir, design, params=params, expected=expected)
    cpu = ngspice.child_cpu() - start
    table, bubbles = parse_sweep(values, cycles, design.corner.vdd)
    return table, bubbles, values, cpu


def power(design, workdir, first_ps=30.0, step_ps=10.0, mis=0):
    """TDC and refbuf supply power at 250 MHz with DIV near mid-code, over three cycles."""
    cycles = 4
    params = _params(POWER_PERIOD, first_ps * 1e-12, step_ps * 1e-12, cycles, mis, 2e-12)
    values = ngspice.run(DECK, workdir, design, params=params,
                         expected=["tdc_power_mw", "refbuf_power_mw", "refb_rise_ps", f"q15_{cycles}"])
    table, bubbles = parse_sweep(values, cycles, design.corner.vdd)
    return values, table, bubbles




# Delay sweep in ps that reaches the first and last transitions at every corner. The planned
# delays land up to 24 ps later at ss_0p665v_125c, where the first transition is near 8 ps, and
# every corner's last transition lies below 145 ps. The sweep ends at 175 ps because DIV falls
# 199 ps after it rises in the sweep's 2.5 GHz clock: at ss_0p665v_125c the falling wave
# reaches tap 0 while the sense cores still decide a delay of 206 ps.
CORNER_WINDOW = (-25.0, 175.0, 2.0)


def characterise(design, workdir, seed=None, first_ps=-5.0, last_ps=130.0, step_ps=None):
    """Sweep and power at one corner; with a seed, the sweep alone with mismatch on.

    The default window covers tt. Slow corners need last_ps near 180.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    mis = 0
    if seed is not None:
        design = _seeded(design, seed, workdir)
        mis = 1
    before = ngspice.child_cpu()
    if step_ps is None:
        step_ps = 1.0 if seed is None else 2.0
    table, bubbles, _, _ = sweep(design, workdir / "sweep", first_ps, last_ps, step_ps, mis=mis)
    result = linearity(table)
    result.update({"table": table, "bubbles": bubbles, "seed": seed, "step_ps": step_ps})
    if seed is None:
        values, checks, _ = power(design, workdir / "power")
        result["power_mw"] = values["tdc_power_mw"]
        result["refbuf_power_mw"] = values["refbuf_power_mw"]
        result["refb_rise_ps"] = values["refb_rise_ps"]
        # The slow-reference samples must land on the sweep's codes.
        result["rate_check"] = _agrees(checks, result["transitions_ps"])
    result["cpu_s"] = ngspice.child_cpu() - before
    return result


def _agrees(checks, edges):
    """1 when each 250 MHz sample decodes within one code of the sweep's transitions."""
    for delay, code in checks:
        expected = sum(1 for edge in edges if edge <= delay)
        if abs(code - expected) > 1:
            return 0
    return 1


MISMATCH_DECK = "benches/tdc_mismatch.sp"
SEEDS = range(1, 11)

# Mismatch sweep timing, in units of the corner's nominal LSB. At tt and ss_0p665v_125c a
# sense core decides within 4.3 LSB of REFB rising and its q settles within 7.5 LSB.
SLIDE_STEP_LSB = 0.4
SLIDE_MARGIN_LSB = 1.0
# DIV falls this long after REFB rises, so its falling wave reaches the taps only after
# every sense core has decided.
SLIDE_DIV_FALL_LSB = 5.0
# DIV stays low this long before each rise, so the chain settles from the falling wave. At
# 3 LSB the last transitions came 5 ps early at tt, and at 6 LSB the last one came 4 ps late
# at ff_0p735v_125c.
SLIDE_DIV_LOW_LSB = 10.0
SLIDE_START = 100e-12
SLIDE_REF_EDGE = 20e-12
READ_EARLY = 20e-12
# The nominal sweep's maximum step. Twice that saved 1.8x in CPU until the sense cores got
# their node capacitors, after which a 4 ps step moved transitions by up to 3.7 ps at tt.
# Those capacitors are out again, with the junctions carrying the nodes, and 4 ps has not
# been tried since.
TRAN_MAX = 2e-12
TRAN_MAX_FINE = 1e-12
SHIFT_ALLOWANCE_LSB = 0.1


def slide_plan(nominal, step_lsb=SLIDE_STEP_LSB, margin_lsb=SLIDE_MARGIN_LSB):
    """Sample delays and reference period of the mismatch sweep, from the nominal transitions.

    The period holds the longest sample: DIV high from its rise until it falls after REFB,
    then low before the next rise. That also lets the falling wave clear the whole chain.
    """
    edges = list(nominal["transitions_ps"])
    lsb = nominal["lsb_ps"]
    if len(edges) != BITS:
        raise ValueError(f"nominal run has {len(edges)} transitions, not {BITS}")
    if not lsb > 0 or not step_lsb > 0 or margin_lsb < 0:
        raise ValueError("sweep plan needs a positive LSB and step")
    first = edges[0] - margin_lsb * lsb
    last = edges[-1] + margin_lsb * lsb
    step = step_lsb * lsb
    count = math.ceil((last - first) / step - 1e-9) + 1
    delays = [first + n * step for n in range(count)]
    fall = SLIDE_DIV_FALL_LSB * lsb
    period = math.ceil(fall + delays[-1] + SLIDE_DIV_LOW_LSB * lsb)
    return {"delays_ps": delays, "step_ps": step, "fall_ps": fall, "period_ps": float(period)}


def div_edges(plan, vdd, lag_ps):
    """PWL line of the DIV source: each rise its planned delay ahead of REFB, each fall after it.

    lag_ps is the estimated time from the start of a reference source edge to REFB
    crossing vdd/2 at the TDC.
    """
    edge = DIV_EDGE * 1e12
    points = [(0.0, 0.0)]
    for n, delay in enumerate(plan["delays_ps"]):
        clock = SLIDE_START * 1e12 + n * plan["period_ps"] + lag_ps
        rise = clock - delay - edge / 2
        fall = clock + plan["fall_ps"] - edge / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"DIV pulses do not fit the {plan['period_ps']:.0f} ps period")
    return "Vdiv divsrc vss pwl(" + " ".join(f"{t:.3f}p {v:g}" for t, v in points) + ")\n"


def parse_slide(values, cycles, vdd):
    """(delay_ps, code) for every cycle of the mismatch sweep, and the words with a bubble.

    Every sense core must be precharged before REFB rises and decided before it falls,
    and every q must match its core's decision; anything else raises.
    """
    low, high = 0.2 * vdd, 0.8 * vdd
    table = []
    bubbles = 0
    for n in range(1, cycles + 1):
        try:
            delay = values[f"delay_{n}"]
            levels = [values[f"q{k}_{n}"] for k in range(BITS)]
            ready = [(values[f"pp{k}_{n}"], values[f"pn{k}_{n}"]) for k in range(BITS)]
            sense = [(values[f"sp{k}_{n}"], values[f"sn{k}_{n}"]) for k in range(BITS)]
        except KeyError as missing:
            raise ngspice.SimError(f"tdc mismatch bench printed no {missing.args[0]}") from None
        bits = read_bits(levels, vdd)
        for k in range(BITS):
            positive, negative = ready[k]
            if min(positive, negative) < high:
                raise ValueError(f"cycle {n}: sense core {k} not precharged "
                                 f"(outp {positive:.3f} V, outn {negative:.3f} V)")
            positive, negative = sense[k]
            if min(positive, negative) > low or max(positive, negative) < high:
                raise ValueError(f"cycle {n}: sense core {k} has not decided "
                                 f"(outp {positive:.3f} V, outn {negative:.3f} V)")
            # Odd flops take their tap pair swapped and drive q from the other latch side.
            pulled = positive if k % 2 else negative
            if bits[k] != int(pulled < low):
                raise ValueError(f"cycle {n}: q{k} does not match its sense core")
        bubbles += not thermometer_ok(bits)
        table.append((delay * 1e12, decode(bits)))
    return table, bubbles


def reference_lag():
    """First guess in ps of the time from a reference source edge to REFB at the TDC."""
    return (REF_LAG + DIV_EDGE / 2 - (REF_EDGE - SLIDE_REF_EDGE) / 2) * 1e12


def slide(design, workdir, plan, seed=None, lag_ps=None):
    """One transient of the mismatch sweep: its table, bubbles, CPU seconds and time step.

    A run that aborts on a timestep too small is repeated with half the step.
    """
    workdir = pathlib.Path(workdir)
    mis = 0
    if seed is not None:
        workdir.mkdir(parents=True, exist_ok=True)
        design = _seeded(design, seed, workdir)
        mis = 1
    if lag_ps is None:
        lag_ps = reference_lag()
    cycles = len(plan["delays_ps"])
    start = ngspice.child_cpu()
    for tran_max, folder in ((TRAN_MAX, workdir / "sweep"), (TRAN_MAX_FINE, workdir / "fine")):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "div_edges.sp").write_text(div_edges(plan, design.corner.vdd, lag_ps))
        params = {
            "ref_period": plan["period_ps"] * 1e-12, "ref_start": SLIDE_START,
            "ref_edge": SLIDE_REF_EDGE, "div_rs": DIV_RS, "cycles": cycles, "mis": mis,
            "read_early": READ_EARLY, "tran_step": 1e-12, "tran_max": tran_max,
        }
        try:
            values = ngspice.run(MISMATCH_DECK, folder, design, params=params,
                                 expected=["delay_1", f"delay_{cycles}", f"q15_{cycles}"])
            break
        except ngspice.SimError:
            log = folder / "run.log"
            aborted = log.exists() and "timestep too small" in log.read_text().lower()
            if not aborted or tran_max == TRAN_MAX_FINE:
                raise
    cpu = ngspice.child_cpu() - start
    try:
        table, bubbles = parse_slide(values, cycles, design.corner.vdd)
    except ValueError as error:
        raise ValueError(f"{error}; see {folder / 'run.log'}") from None
    return table, bubbles, cpu, tran_max


def agreement(nominal, check, plan):
    """Worst distance in ps between two sweeps' transitions, their mean shift, and the bound.

    Each sweep places a transition within half its own step. The fast sweep's sharper
    reference edge may also move every transition by up to SHIFT_ALLOWANCE_LSB.
    """
    shifts = [b - a for a, b in zip(nominal["transitions_ps"], check["transitions_ps"])]
    if len(shifts) != BITS:
        raise ValueError(f"expected {BITS} transitions in both sweeps")
    bound = 0.5 * (nominal["step_ps"] + plan["step_ps"]) + SHIFT_ALLOWANCE_LSB * nominal["lsb_ps"]
    return max(abs(shift) for shift in shifts), sum(shifts) / BITS, bound


def mismatch(design, workdir, nominal, seeds=SEEDS, step_lsb=SLIDE_STEP_LSB):
    """Threshold-offset sweep at every seed; monotonicity, DNL and LSB spread over the seeds.

    A one-cycle run first finds where REFB lands. A nominal run of the fast sweep must
    then put every transition where the nominal characterisation did, and its measured
    delays correct the DIV placement for the seeds.
    """
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds")
    workdir = pathlib.Path(workdir)
    plan = slide_plan(nominal, step_lsb)

    middle = 0.5 * (plan["delays_ps"][0] + plan["delays_ps"][-1])
    probe = dict(plan, delays_ps=[middle])
    table, _, cpu, _ = slide(design, workdir / "lag", probe)
    lag = reference_lag() + table[0][0] - middle

    table, _, check_cpu, check_step = slide(design, workdir / "check", plan, lag_ps=lag)
    cpu += check_cpu
    check = linearity(table)
    worst, common, bound = agreement(nominal, check, plan)
    if worst > bound:
        raise ValueError(f"fast sweep moves a transition by {worst:.2f} ps against the nominal "
                         f"sweep, more than the {bound:.2f} ps allowed")
    lag += sum(delay - planned for (delay, _), planned in zip(table, plan["delays_ps"])) / len(table)

    runs = []
    for seed in seeds:
        table, bubbles, seed_cpu, step = slide(design, workdir / f"seed{seed}", plan, seed, lag)
        try:
            run = linearity(table)
        except ValueError as error:
            raise ValueError(f"seed {seed}: {error}") from None
        run.update({"seed": seed, "table": table, "bubbles": bubbles, "cpu_s": seed_cpu,
                    "tran_max_ps": step * 1e12})
        runs.append(run)

    lsbs = [run["lsb_ps"] for run in runs]
    offsets = [run["offset_ps"] for run in runs]
    return {
        "lsb_min_ps": min(lsbs),
        "lsb_max_ps": max(lsbs),
        "offset_min_ps": min(offsets),
        "offset_max_ps": max(offsets),
        "dnl_max_lsb": max(run["dnl_max_lsb"] for run in runs),
        "monotonic": min(run["monotonic"] for run in runs),
        "bubbles": sum(run["bubbles"] for run in runs),
        "step_lsb": plan["step_ps"] / nominal["lsb_ps"],
        "cycles": len(plan["delays_ps"]),
        "period_ps": plan["period_ps"],
        "check_worst_ps": worst,
        "check_mean_ps": common,
        "check_tran_max_ps": check_step * 1e12,
        "check_cpu_s": cpu,
        "runs": runs,
        "cpu_s": cpu + sum(run["cpu_s"] for run in runs),
    }
