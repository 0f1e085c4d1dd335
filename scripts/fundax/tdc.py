"""TDC word decoding and the tdc bench's sweep, power and mismatch figures."""

import pathlib
import resource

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
    start = _child_cpu()
    values = ngspice.run(DECK, workdir, design, params=params, expected=expected)
    cpu = _child_cpu() - start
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


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Delay sweep that reaches the last transitions at every corner (near 180 ps at ss), in ps
CORNER_WINDOW = (-5.0, 185.0, 2.0)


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
    before = _child_cpu()
    if step_ps is None:
        step_ps = 1.0 if seed is None else 2.0
    table, bubbles, _, _ = sweep(design, workdir / "sweep", first_ps, last_ps, step_ps, mis=mis)
    result = linearity(table)
    result.update({"table": table, "bubbles": bubbles, "seed": seed})
    if seed is None:
        values, checks, _ = power(design, workdir / "power")
        result["power_mw"] = values["tdc_power_mw"]
        result["refbuf_power_mw"] = values["refbuf_power_mw"]
        result["refb_rise_ps"] = values["refb_rise_ps"]
        # The slow-reference samples must land on the sweep's codes.
        result["rate_check"] = _agrees(checks, result["transitions_ps"])
    result["cpu_s"] = _child_cpu() - before
    return result


def _agrees(checks, edges):
    """1 when each 250 MHz sample decodes within one code of the sweep's transitions."""
    for delay, code in checks:
        expected = sum(1 for edge in edges if edge <= delay)
        if abs(code - expected) > 1:
            return 0
    return 1


def mismatch(design, workdir, nominal, seeds=range(1, 11), step_ps=2.0, margin_ps=16.0):
    """Sweep at each seed with mismatch on; the worst LSB, offset and DNL over the seeds.

    Each sweep spans the nominal run's transitions and margin_ps either side.
    """
    workdir = pathlib.Path(workdir)
    edges = nominal["transitions_ps"]
    window = {"first_ps": edges[0] - margin_ps, "last_ps": edges[-1] + margin_ps, "step_ps": step_ps}
    runs = [characterise(design, workdir / f"seed{seed}", seed=seed, **window) for seed in seeds]
    if not runs:
        raise ValueError("no seeds")
    lsbs = [run["lsb_ps"] for run in runs]
    offsets = [run["offset_ps"] for run in runs]
    return {
        "lsb_min_ps": min(lsbs),
        "lsb_max_ps": max(lsbs),
        "offset_min_ps": min(offsets),
        "offset_max_ps": max(offsets),
        "dnl_max_lsb": max(run["dnl_max_lsb"] for run in runs),
        "monotonic": min(run["monotonic"] for run in runs),
        "runs": runs,
        "cpu_s": sum(run["cpu_s"] for run in runs),
    }
