"""DCO bench runs: one code setting, the band table, presets, the fine fit and the tuning sweep."""

import csv
import math
import pathlib

from fundax import ngspice
from fundax.loop import PRESET_MAX_STEP

BENCH = "benches/dco.sp"
FIGURES = ("dco_freq", "dco_power", "outbuf_power", "divbuf_power", "stopped_level")
STOPPED_LEVEL = 0.9
LEGS = 4
CAP_MAX = 31
FINE_MAX = 64
FINE_MID = 32
SEEDS = range(1, 11)
WINDOW_HZ = (3.5e9, 4.5e9)
F_REF = 250e6
CHANNELS_HZ = [n * F_REF for n in range(14, 19)]
CYCLES = 4
SEED_CYCLES = 2
SEED_WORKERS = 3
LOOP_CYCLES = 8
# cap codes the preset may move from the band sweep's nearest, for the loop deck's ring
CAP_MOVES = 2
# band ratio at tt, cap 31 over cap 0
RATIO = 1.26
STEP_TARGET_HZ = 4.0e9
# ngspice's default; the bench holds no XSPICE device, which would force trtol to 1
TRTOL = 7


class DcoError(ValueError):
    """Band figures that cannot be computed from what the benches gave."""




def guess(leg, cap, fine):
    """Rough frequency of a code setting at tt, used to size runs and to start a preset.

    Legs step by about 16 % each, and the cap and fine codes take load off the node, cap
    15 steps by (RATIO - 1) / 31 and fine 64 codes by about three of those steps.
    """
    load = RATIO - (RATIO - 1) * cap / CAP_MAX - 0.027 * (fine - FINE_MID) / FINE_MAX
    return 2.98e9 * 1.161 ** leg * RATIO / load


def _check_codes(leg, cap, fine):
    for name, value, top in (("leg", leg, LEGS - 1), ("cap", cap, CAP_MAX), ("fine", fine, FINE_MAX)):
        if int(value) != value or not 0 <= value <= top:
            raise ValueError(f"{name} = {value} is not a code from 0 to {top}")


def measure(design, workdir, leg, cap, fine, seed=None, fguess=None, cycles=CYCLES, window=0.9,
            max_step=None, divider=False):
    """Frequency (Hz) and power of each block (W) at one code setting.

    seed None is the nominal netlist; a seed switches on the threshold offsets and fixes
    their draw. fguess sets the run length and, without max_step, the step (a fiftieth of
    its period). divider loads divbuf with the running presc23 and swallow instead of the
    presc23 clock gates. A run that ends before its last edge is repeated with more time,
    and one that aborts on a timestep too small with a finer step, because the internal
    nodes of the large xnorcaps swing past the rails.
    """
    _check_codes(leg, cap, fine)
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "seed.sp").write_text(f".option seed={1 if seed is None else int(seed)}\n")
    fguess = fguess or guess(leg, cap, fine)
    start = ngspice.child_cpu()

    span = window
    step = max_step or 1 / (50 * fguess)
    for attempt in range(3):
        params = {"leg": leg, "cap": cap, "fine": fine, "mis": 0 if seed is None else 1,
                  "fguess": f"{fguess:.6g}", "window": f"{span:.4g}", "ncycles": cycles,
                  "tmax": f"{step:.4g}", "divider": int(bool(divider))}
        try:
            values = ngspice.run(BENCH, workdir, design, params=params, expected=FIGURES)
            break
        except ngspice.SimError as error:
            log = workdir / "run.log"
            message = (str(error) + (log.read_text() if log.exists() else "")).lower()
            if attempt == 2:
                raise
            # An aborted run also fails its measures, so the abort is looked for first.
            if "timestep too small" in message:
                step /= 1.5
            elif "out of interval" in message:
                span /= 1.5
            else:
                raise

    frequency = values["dco_freq"]
    if not math.isfinite(frequency) or frequency <= 0:
        raise DcoError(f"frequency {frequency} at leg {leg}, cap {cap}, fine {fine}")
    if values["stopped_level"] < STOPPED_LEVEL:
        raise DcoError(f"ring sat at {values['stopped_level']:.2f} of vdd with en low, not high")
    return {"f_hz": frequency, "dco_w": values["dco_power"], "outbuf_w": values["outbuf_power"],
            "divbuf_w": values["divbuf_power"], "max_step_s": step, "cpu_s": ngspice.child_cpu() - start}


def band_overlap_pct(bands, window=WINDOW_HZ):
    """Least overlap of adjacent bands, in percent of the wider band of each pair.

    bands holds (low, high) in Hz in leg order. A pair counts when both of its bands
    reach into window; a gap between them gives a negative overlap.
    """
    bands = list(bands)
    if len(bands) < 2:
        raise DcoError(f"need two bands or more, got {len(bands)}")
    for number, band in enumerate(bands):
        if len(band) != 2:
            raise DcoError(f"band {number} is {band!r}, not a (low, high) pair")
        low, high = (float(edge) for edge in band)
        if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
            raise DcoError(f"band {number} runs from {low} to {high}")

    overlaps = []
    for (low1, high1), (low2, high2) in zip(bands, bands[1:]):
        if all(high >= window[0] and low <= window[1] for low, high in ((low1, high1), (low2, high2))):
            shared = min(high1, high2) - max(low1, low2)
            overlaps.append(100 * shared / max(high1 - low1, high2 - low2))
    if not overlaps:
        raise DcoError("no pair of adjacent bands reaches into the window")
    return min(overlaps)


def worst_overlap(overlaps):
    """The least of several overlap figures, with the key that gave it."""
    overlaps = dict(overlaps)
    if not overlaps:
        raise DcoError("no overlap figures")
    for key, value in overlaps.items():
        if not math.isfinite(float(value)):
            raise DcoError(f"overlap for {key} is {value}")
    key = min(overlaps, key=lambda name: float(overlaps[name]))
    return key, float(overlaps[key])


def _ends(design, workdir, seed=None, cycles=CYCLES, scale=1.0):
    """(low, high) of every leg's band at mid fine code."""
    return [tuple(measure(design, workdir / f"l{leg}c{cap}", leg, cap, FINE_MID, seed=seed,
                          fguess=scale * guess(leg, cap, FINE_MID), cycles=cycles)["f_hz"]
                  for cap in (0, CAP_MAX))
            for leg in range(LEGS)]


def _scale(design, workdir):
    """Measured over guessed frequency at the slowest setting, to size later runs."""
    slow = measure(design, workdir, 0, 0, 0, fguess=1.15 * guess(0, 0, 0), window=0.5)
    return slow, slow["f_hz"] / guess(0, 0, 0)


def uncovered(ends, channels_hz=CHANNELS_HZ):
    """Channels that no leg's band (cap 0 to the top cap code at mid fine) reaches."""
    ends = [tuple(float(value) for value in pair) for pair in ends]
    if not ends or any(len(pair) != 2 for pair in ends):
        raise DcoError(f"band table {ends!r} is not a list of (low, high) pairs")
    if not all(math.isfinite(value) and value > 0 for pair in ends for value in pair):
        raise DcoError(f"band table {ends!r} holds a value that is not positive and finite")
    if any(high <= low for low, high in ends):
        raise DcoError(f"band table {ends!r} has a band whose top is not above its bottom")
    return [f for f in channels_hz if not any(low <= f <= high for low, high in ends)]


def channel_check(design, workdir):
    """Every leg's band ends at this corner, and the channels that none of them reaches."""
    workdir = pathlib.Path(workdir)
    _, scale = _scale(design, workdir / "fmin")
    ends = _ends(design, workdir, scale=scale)
    return ends, uncovered(ends)


def bands(design, workdir, seeds=SEEDS):
    """Band table and the range and overlap figures at this corner."""
    workdir = pathlib.Path(workdir)
    start = ngspice.child_cpu()
    slow, scale = _scale(design, workdir / "nominal" / "fmin")

    # The seeds' band ends go to a few worker processes while this one runs the
    # nominal ones, one single-threaded ngspice each.
    with ngspice.workers(SEED_WORKERS) as pool:
        pending = {seed: pool.submit(_ends, design, workdir / f"seed{seed}", seed, SEED_CYCLES, scale)
                   for seed in seeds}
        ends = _ends(design, workdir / "nominal", scale=scale)
        fast = measure(design, workdir / "nominal" / "fmax", LEGS - 1, CAP_MAX, FINE_MAX,
                       fguess=scale * guess(LEGS - 1, CAP_MAX, FINE_MAX))

        widths = [high - low for low, high in ends]
        widest = widths.index(max(widths))
        pair_guess = scale * guess(widest, 16, FINE_MID)
        mid = {}
        for cap, fine in ((15, FINE_MID), (16, FINE_MID), (15, 0), (15, FINE_MAX)):
            mid[cap, fine] = measure(design, workdir / "nominal" / f"l{widest}c{cap}f{fine}", widest,
                                     cap, fine, fguess=pair_guess)["f_hz"]
        fine_span = mid[15, FINE_MAX] - mid[15, 0]

        # The seeds keep the workers busy longer than the nominal runs take, so the
        # step-halving pair runs here rather than as more processes.
        halving = step_error(design, workdir / "nominal" / "step", ends, fine_span / FINE_MAX,
                             widest, mid[15, FINE_MID])
        seed_ends = {seed: future.result() for seed, future in pending.items()}
    step = widths[widest] / CAP_MAX
    carry = mid[16, FINE_MID] - mid[15, FINE_MID]

    overlaps = {"nominal": band_overlap_pct(ends)}
    for seed in seeds:
        overlaps[f"seed{seed}"] = band_overlap_pct(seed_ends[seed])
    worst_key, worst = worst_overlap(overlaps)

    lowest = min([slow["f_hz"]] + [low for low, _ in ends])
    highest = max([fast["f_hz"]] + [high for _, high in ends])
    points = {(0, 0, 0): slow["f_hz"], (LEGS - 1, CAP_MAX, FINE_MAX): fast["f_hz"]}
    for leg, (low, high) in enumerate(ends):
        points[leg, 0, FINE_MID] = low
        points[leg, CAP_MAX, FINE_MID] = high
    points.update({(widest, cap, fine): f for (cap, fine), f in mid.items()})
    return {
        "dco_fmin_ghz": lowest / 1e9,
        "dco_fmax_ghz": highest / 1e9,
        "dco_overlap_pct": worst,
        "overlap_worst_of": worst_key,
        "overlap_pct": overlaps,
        "bands_hz": ends,
        "points_hz": points,
        "seed_bands_hz": seed_ends,
        "widest_leg": widest,
        "cap_step_hz": step,
        "carry_step_hz": carry,
        "fine_span_hz": fine_span,
        "fine_span_steps": fine_span / step,
        "fine_span_carries": fine_span / carry if carry > 0 else math.inf,
        "carry_monotonic": carry > 0,
        "step_err_codes": halving["codes"],
        "step_err_hz": halving["half_step_f_hz"] - halving["step_f_hz"],
        "step_s": halving["step_s"],
        "half_step_s": halving["half_step_s"],
        "step_f_hz": halving["step_f_hz"],
        "half_step_f_hz": halving["half_step_f_hz"],
        "step_codes_at": (halving["leg"], halving["cap"], FINE_MID),
        "step_kfine_hz": halving["kfine_hz"],
        "trtol": TRTOL,
        "cpu_s": ngspice.child_cpu() - start,
    }


def _inverse_position(low, high, f_target):
    """Cap code where f_target falls in a band, taking the load as linear in the code."""
    return CAP_MAX * (1 / low - 1 / f_target) / (1 / low - 1 / high)


def _guessed_band(leg, scale):
    return scale * guess(leg, 0, FINE_MID), scale * guess(leg, CAP_MAX, FINE_MID)


def nearest_band(table, f_target):
    """Leg that puts f_target nearest the middle of its band, and the cap position there."""
    positions = {leg: _inverse_position(low, high, f_target) for leg, (low, high) in enumerate(table)}
    inside = {leg: x for leg, x in positions.items() if -1 <= x <= CAP_MAX + 1}
    if not inside:
        raise DcoError(f"no band reaches {f_target / 1e9:.4g} GHz")
    leg = min(inside, key=lambda key: abs(inside[key] - CAP_MAX / 2))
    return leg, inside[leg]


def step_codes(f_step_hz, f_half_hz, kfine_hz):
    """Fine codes that halving the step moves the ring, positive when the finer step runs faster."""
    values = (float(f_step_hz), float(f_half_hz), float(kfine_hz))
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DcoError(f"frequencies and fine gain {values} are not all positive and finite")
    return (values[1] - values[0]) / values[2]


def carried_fine_gain(table, kfine_hz, from_leg, from_hz, to_leg, to_hz):
    """Fine gain read at one point of the band table, carried to another point.

    With 1/f linear in the load, as in _inverse_position, the gain of one fine cell goes
    as f^2 times the band's span in 1/f, because the cap and fine cells load the same nodes.
    """
    def span(leg):
        low, high = table[leg]
        return 1 / low - 1 / high

    for value in (kfine_hz, from_hz, to_hz, span(from_leg), span(to_leg)):
        if not math.isfinite(value) or value <= 0:
            raise DcoError(f"cannot carry a fine gain with {value} among its inputs")
    return kfine_hz * (to_hz / from_hz) ** 2 * span(to_leg) / span(from_leg)


def step_error(design, workdir, table, kfine_hz, gain_leg, gain_hz, f_target=STEP_TARGET_HZ):
    """How far halving the band sweep's step moves the ring near f_target, in fine codes.

    The codes are the leg and cap code that preset() would start from, at mid fine, and
    both runs take the band sweep's cycles. kfine_hz is the fine gain read at gain_hz in
    leg gain_leg of table, carried to the code that runs.
    """
    workdir = pathlib.Path(workdir)
    start = ngspice.child_cpu()
    leg, position = nearest_band(table, f_target)
    cap = min(max(int(round(position)), 0), CAP_MAX)
    low, high = table[leg]
    expected = 1 / (1 / low - cap * (1 / low - 1 / high) / CAP_MAX)

    runs = {}
    for name, step in (("step", 1 / (50 * expected)), ("half_step", 1 / (100 * expected))):
        run = workdir / name
        runs[name] = measure(design, run, leg, cap, FINE_MID, fguess=expected, max_step=step)
        # A deck that gains an XSPICE device runs at trtol 1 whatever it asks for.
        if "reducing trtol" in (run / "run.log").read_text(errors="replace").lower():
            raise DcoError(f"the DCO bench in {run} ran at trtol 1, not {TRTOL}")

    coarse, fine = runs["step"], runs["half_step"]
    local = carried_fine_gain(table, kfine_hz, gain_leg, gain_hz, leg, coarse["f_hz"])
    return {"leg": leg, "cap": cap, "codes": step_codes(coarse["f_hz"], fine["f_hz"], local),
            "step_f_hz": coarse["f_hz"], "half_step_f_hz": fine["f_hz"],
            "step_s": coarse["max_step_s"], "half_step_s": fine["max_step_s"], "kfine_hz": local,
            "trtol": TRTOL, "cpu_s": ngspice.child_cpu() - start}


def preset(design, workdir, f_target, table=None, max_step=PRESET_MAX_STEP):
    """Codes nearest f_target with fine near mid-code, the local fine gain and cap step.

    The leg is the one that puts f_target nearest the middle of its band, from table
    (the bands_hz list of bands()) or else from the rough guess scaled to this corner.
    The cap code is then walked to the nearest one and the fine gain read, both with the
    band sweep's runs. With max_step, the fine code and the frequency returned come from
    runs at that maximum step with divbuf driving the running divider, as in the loop
    deck, because the step alone moves the frequency by several fine codes.
    """
    workdir = pathlib.Path(workdir)
    start = ngspice.child_cpu()
    if table is None:
        _, scale = _scale(design, workdir / "fmin")
        table = [_guessed_band(leg, scale) for leg in range(LEGS)]

    leg, position = nearest_band(table, f_target)
    runs = {}
    loop_runs = {}

    def at(cap_code, fine_code):
        if (cap_code, fine_code) not in runs:
            run = workdir / f"l{leg}c{cap_code}f{fine_code}"
            runs[cap_code, fine_code] = measure(design, run, leg, cap_code, fine_code,
                                                fguess=0.97 * f_target)
        return runs[cap_code, fine_code]["f_hz"]

    def in_loop(cap_code, fine_code):
        if (cap_code, fine_code) not in loop_runs:
            run = workdir / f"loop_l{leg}c{cap_code}f{fine_code}"
            loop_runs[cap_code, fine_code] = measure(design, run, leg, cap_code, fine_code,
                                                     fguess=0.97 * f_target, cycles=LOOP_CYCLES,
                                                     max_step=max_step, divider=True)
        return loop_runs[cap_code, fine_code]["f_hz"]

    # cap walk
    cap = min(max(int(round(position)), 0), CAP_MAX)
    for _ in range(4):
        here = at(cap, FINE_MID)
        neighbour = min(max(cap + (1 if here < f_target else -1), 0), CAP_MAX)
        if neighbour == cap:
            neighbour = cap - 1 if cap == CAP_MAX else cap + 1
        step = abs(at(neighbour, FINE_MID) - here)
        jump = int(round((f_target - here) / step)) if step > 0 else 0
        if abs(jump) <= 1:
            break
        cap = min(max(cap + jump, 0), CAP_MAX)
    mids = {code: runs[code, FINE_MID]["f_hz"] for code, fine in runs if fine == FINE_MID}
    cap = min(mids, key=lambda code: abs(mids[code] - f_target))
    other = min((code for code in mids if code != cap), key=lambda code: abs(code - cap))
    cap_step = abs(mids[other] - mids[cap]) / abs(other - cap)

    # fine code
    # The loop deck's ring can sit most of a cap step from the band sweep's (17 fine codes at
    # ss_0p665v_m40c with doubled wires), so a fine code outside 16 to 48 moves the cap code.
    measured = in_loop if max_step else at
    per_cap = (mids[other] - mids[cap]) / (other - cap)
    for moves in range(CAP_MOVES + 1):
        low, high = at(cap, 16), at(cap, 48)
        kfine = (high - low) / 32
        if kfine <= 0:
            raise DcoError(f"fine gain {kfine:.4g} Hz per LSB at leg {leg}, cap {cap}")
        wanted = f_target - measured(cap, FINE_MID)
        fine = int(round(FINE_MID + wanted / kfine))
        next_cap = cap + (1 if wanted * per_cap > 0 else -1)
        if 16 <= fine <= 48 or moves == CAP_MOVES or not 0 <= next_cap <= CAP_MAX:
            break
        cap = next_cap
    for _ in range(2):
        if not 16 <= fine <= 48:
            raise DcoError(f"fine code {fine} for {f_target / 1e9:.4g} GHz is outside 16 to 48")
        move = int(round((f_target - measured(cap, fine)) / kfine))
        if move == 0:
            break
        fine += move
    if not 16 <= fine <= 48:
        raise DcoError(f"fine code {fine} for {f_target / 1e9:.4g} GHz is outside 16 to 48")
    frequency = measured(cap, fine)
    final = (loop_runs if max_step else runs)[cap, fine]
    return {"leg": leg, "cap": cap, "fine": fine, "f_hz": frequency, "kfine_hz": kfine,
            "cap_step_hz": cap_step, "f_target_hz": f_target, "error_hz": frequency - f_target,
            **{key: final[key] for key in ("dco_w", "outbuf_w", "divbuf_w")},
            "cpu_s": ngspice.child_cpu() - start}


def step_gain(design, workdir, codes, below, max_step=PRESET_MAX_STEP):
    """Fine gain over the codes from a preset's fine code down to below codes under it.

    The fine cells are not all alike in where they load the ring, so the gain over a few
    codes can differ from the band's average by a tenth. The run matches the preset's own.
    """
    leg, cap, fine = codes["leg"], codes["cap"], codes["fine"]
    low = fine - below
    if below < 1 or low < 0:
        raise DcoError(f"no code {below} below fine {fine}")
    run = measure(design, pathlib.Path(workdir) / f"loop_l{leg}c{cap}f{low}", leg, cap, low,
                  fguess=0.97 * codes["f_hz"], cycles=LOOP_CYCLES, max_step=max_step, divider=True)
    gain = (codes["f_hz"] - run["f_hz"]) / below
    if gain <= 0:
        raise DcoError(f"fine gain {gain:.4g} Hz per LSB from fine {low} to {fine}")
    return {"kfine_step_hz": gain, "f_step_low_hz": run["f_hz"]}


def fine_quadratic(f0, f32, f64):
    """Coefficients (a, b, c) of f = a + b F + c F^2 through fine codes 0, 32 and 64."""
    values = (float(f0), float(f32), float(f64))
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DcoError(f"frequencies {values} are not all positive and finite")
    c = (values[2] - 2 * values[1] + values[0]) / (2 * FINE_MID ** 2)
    b = (values[1] - values[0]) / FINE_MID - c * FINE_MID
    return values[0], b, c


def fit(design, workdir, leg, cap):
    """Frequency at fine 0, 32 and 64 and the quadratic through them, f = a + b F + c F^2."""
    workdir = pathlib.Path(workdir)
    fguess = guess(leg, cap, 0)
    points = {fine: measure(design, workdir / f"f{fine}", leg, cap, fine, fguess=fguess)["f_hz"]
              for fine in (0, FINE_MID, FINE_MAX)}
    a, b, c = fine_quadratic(points[0], points[FINE_MID], points[FINE_MAX])
    return {"leg": leg, "cap": cap, "f_hz": points, "a": a, "b": b, "c": c,
            "kfine_mid_hz": b + 2 * c * FINE_MID}


def tuning(design, workdir, leg_for_fine=2, cap_for_fine=16):
    """Coarse f(leg, cap) at mid fine and f(fine) in one band, written to tuning.csv."""
    workdir = pathlib.Path(workdir)
    caps = list(range(0, CAP_MAX, 4)) + [CAP_MAX]
    points = [(leg, cap, FINE_MID) for leg in range(LEGS) for cap in caps]
    points += [(leg_for_fine, cap_for_fine, fine) for fine in range(0, FINE_MAX + 1, 8)]
    rows = []
    for leg, cap, fine in points:
        result = measure(design, workdir / f"l{leg}c{cap}f{fine}", leg, cap, fine)
        rows.append({"leg": leg, "cap": cap, "fine": fine, **{key: result[key] for key in
                     ("f_hz", "dco_w", "outbuf_w", "divbuf_w")}})
    path = workdir / "tuning.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path
