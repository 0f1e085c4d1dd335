"""The closed loop at 4.0 GHz: the settling run and the transistor run."""

import dataclasses
import math
import pathlib
import re

import numpy as np

from model import step
from model.plant import Tdc
from model.zdomain import response  # noqa: F401

from . import measure, ngspice, tdc

ROOT = ngspice.ROOT
COSIM = ROOT / "build" / "cosim"
BEHAV = ROOT / "benches" / "behav"
LIBRARIES = ("pll_ctrl.so", "divider_behav.so")
STANDINS = ("tdc", "rtflop", "refbuf")

F_REF = 250e6
T_REF = 1 / F_REF
DIVIDE = 16
KP = 17
KI = 16
LOCK_WINDOW = 64
LOCK_TOLERANCE = 1
START_ERROR = 30e-12
# The phase step is positive (REFB later) and the same at every corner, so every transistor
# run is compared on the same test. It is the smallest step of CONDITION_STEPS that keeps the
# model's overshoot and settling within +-CONDITION_LIMIT_PCT under both perturbations of
# conditioning() at every corner. At 5 LSB the 20 % band was one TDC LSB, and the TDC's dead
# zone and the fine bank's one-code limit cycle decided both figures.
STEP_LSB = 20
# The code falls about this far below the preset after the step, so the model's fine gain is
# measured over these codes.
STEP_CODES = 8
SETTLE_CYCLES = 300
# The transistor run steps the reference once REST_CYCLES comparisons in a row have read
# within +-1 LSB, and after HOLD_CAP comparisons at the latest.
REST_CYCLES = 8
HOLD_CAP = 24
# After the step the record runs until BACK_CYCLES comparisons after the error has come
# back by 1 LSB from its overshoot, and for STEP_CYCLES comparisons at most. The run's peak
# can sit several cycles from the model's, and the step measure refuses a peak near the
# record's end.
BACK_CYCLES = 8
STEP_CYCLES = 56
# CKR edge after the ALIGN release on which the filter first runs (control_crossing)
RUN_EDGE = 4
# REFB edge after the ALIGN release, counted from 0, from which benches/loop.sp places
# the comparisons
PLACED_EDGE = 1
# The model's conditioning: its figures for each step with every TDC threshold moved
# within the TDC bench's +-1 ps, and with its ring moved within the +-25 ppm that 8 locked
# cycles leave it known to
CONDITION_STEPS = (8, 12, 16, 20, 24)
THRESHOLD_SHIFTS = np.linspace(-1e-12, 1e-12, 11)
RING_SHIFTS = np.linspace(-25e-6, 25e-6, 11)
CONDITION_LIMIT_PCT = 8
# Settling into +-10 % is printed beside the row's +-20 %, which an overshoot near 20 %
# makes either the first entry into the band or the return from the peak.
NARROW_BAND = 0.1

# Planning numbers, used until the divider and TDC benches hand theirs over. Only the
# TDC stand-in uses tdc_offset_s, the delay of its first stage.
PLANNING = {
    "div_first": 16,
    "div_delay_s": 30e-12,
    "tdc_lsb_s": 8e-12,
    "tdc_offset_s": 10e-12,
}

# bench timing
REF_DELAY = 1e-9
REF_EDGE = 30e-12
T_RESET = 0.5e-9
T_ENABLE = 6e-9
# The TDC stand-in reads DIV and REFB through bridges, which add up to one time step
# of jitter, so it needs a finer step than the transistor TDC. scripts/fundax/refpath.py
# checks the transistor reference path at MAX_STEP.
MAX_STEP = 5e-12
STANDIN_MAX_STEP = 1e-12
# The preset's ring runs at the loop deck's own step and trtol (7, set by xtrtol in the
# deck), because trap's truncation error moves the ring by several fine codes between
# steps and between trtol 1 and 7.
PRESET_MAX_STEP = MAX_STEP
# The deck reads the release from the sequencer and must see it by this cycle. The
# presets reach the logic over its register bus, which takes about a dozen cycles
# before the ring is enabled.
RELEASE_LIMIT = 40

DECK = "benches/loop.sp"
LOGIC = ROOT / "benches" / "cosim" / "pll_logic.sp"
OSCILLATOR = {"transistor": ROOT / "benches" / "loop_osc.sp", "behavioural": BEHAV / "dcodiv_behav.sp"}

FIGURES = ["loop_done", "loop_shift", "loop_step_time", "loop_hold"]
# printed by the deck for a stepped run only
STEP_FIGURES = ["loop_after", "loop_back"]
# files that the deck makes as the ring starts and as it passes the ALIGN release, for the
# run's CPU time there
MARKS = ("started", "released")

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


class LoopError(RuntimeError):
    """A loop run that could not be set up or read."""


class _Waves(dict):
    """Vectors by name, with the supply and the deck's printed figures beside them."""

    vdd = None
    figures = None

    def __missing__(self, name):
        raise LoopError(f"no vector {name!r} in the record")


class _Netlist(ngspice.Design):
    """The design's header and cells, with stand-ins and parents that exist."""

    def __init__(self, design, netlist, parents):
        super().__init__(design.header, netlist, design.corner)
        self.parents = parents

    def corner_include(self):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{parent}"' for parent in self.parents]
        return "\n".join(lines) + "\n"


def _cells(design, workdir, standins=()):
    """Copy the design's cell list, with stand-ins for the leaves named and none for missing ones.

    A missing leaf that the deck uses then fails the run as an unknown subcircuit.
    """
    unknown = set(standins) - set(STANDINS)
    if unknown:
        raise LoopError(f"no stand-in for {', '.join(sorted(unknown))}")
    used = []
    missing = []
    lines = []
    for line in pathlib.Path(design.netlist).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            cell = pathlib.Path(match.group(1)).stem
            if cell in standins:
                line = f'.include "{BEHAV / f"{cell}.sp"}"'
                used.append(cell)
            elif not pathlib.Path(match.group(1)).exists():
                missing.append(cell)
                continue
        lines.append(line)
    netlist = pathlib.Path(workdir) / "loop_cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    parents = []
    for parent in ngspice.PARENTS:
        path = ROOT / "analog" / f"{parent}.sp"
        if path.exists():
            parents.append(path)
        else:
            missing.append(parent)
    return _Netlist(design, netlist, parents), used, missing


def _link_libraries(workdir):
    for name in LIBRARIES:
        library = COSIM / name
        if not library.exists():
            raise LoopError(f"{library} is missing; build it with make cosim")
        link = pathlib.Path(workdir) / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(library)


def _number(preset, key):
    if key not in preset:
        raise LoopError(f"preset has no {key!r} (have {', '.join(sorted(preset))})")
    value = float(preset[key])
    if not math.isfinite(value):
        raise LoopError(f"preset {key} is {value}")
    return value


def gain_code(f_hz, kfine_hz, tdc_lsb_s, divide=DIVIDE):
    """GAIN register value, 1/g in 1/16, where g is TDC LSB per fine LSB per cycle."""
    g = divide * kfine_hz / f_hz ** 2 / tdc_lsb_s
    if g <= 0:
        raise LoopError(f"loop gain g = {g:.3g} is not positive")
    code = round(16 / g)
    if not 1 <= code <= 255:
        raise LoopError(f"1/g = {1 / g:.3g} does not fit the GAIN register")
    return code


def _params(design, preset, numbers):
    leg, cap, fine = (int(_number(preset, key)) for key in ("leg", "cap", "fine"))
    if not (0 <= leg <= 3 and 0 <= cap <= 31 and 0 <= fine <= 64):
        raise LoopError(f"preset codes leg {leg}, cap {cap}, fine {fine} out of range")
    f_hz = _number(preset, "f_hz")
    kfine_hz = _number(preset, "kfine_hz")
    kfine_step_hz = _number(preset, "kfine_step_hz")
    return {
        "fref": F_REF, "ref_delay": REF_DELAY, "ref_edge": REF_EDGE,
        "shift_time": 1, "shift_delay": 1, "step_time": 1, "step_delay": 1,
        "t_reset": T_RESET, "t_enable": T_ENABLE,
        "preset_band": leg * 32 + cap, "preset_fine": fine, "preset_resume": 0, "divide": DIVIDE,
        "preset_gain": gain_code(f_hz, kfine_hz, numbers["tdc_lsb_s"]), "kp": KP, "ki": KI,
        "dco_f": f_hz, "dco_kfine": kfine_hz, "dco_kfine_step": kfine_step_hz, "dco_fine0": fine,
        "div_first": int(numbers["div_first"]), "div_delay": numbers["div_delay_s"],
        "tdc_lsb": numbers["tdc_lsb_s"], "tdc_offset": numbers["tdc_offset_s"],
    }


def _numbers(preset):
    """Divider and TDC figures from the preset, or the planning ones, named in the log."""
    numbers = {}
    for key, value in PLANNING.items():
        if key in preset:
            numbers[key] = _number(preset, key)
        else:
            numbers[key] = value
            print(f"# loop: {key} = {value:.6g} is a planning number, not a bench figure", flush=True)
    return numbers


def _read(path):
    """Waveforms of a wrdata file, keeping the last row of each repeated time point.

    Event-driven steps repeat a time point, which measure.read_wrdata refuses.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise LoopError(f"{path} holds no waveform")
    kept = [lines[0]]
    last = None
    for line in lines[1:]:
        try:
            time = float(line.split(maxsplit=1)[0])
        except (ValueError, IndexError) as error:
            raise LoopError(f"{path}: unreadable row {line[:40]!r}") from error
        if last is not None and time <= last:
            if time < last:
                raise LoopError(f"{path}: time runs backwards at {time:.6g}")
            kept[-1] = line
        else:
            kept.append(line)
        last = time
    clean = path.with_suffix(".clean")
    clean.write_text("\n".join(kept) + "\n")
    return _Waves(measure.read_wrdata(clean))


def _edges(waves, name, direction=+1):
    return measure.crossings(waves["time"], waves[name], waves.vdd / 2, direction)


def _release(waves):
    """Time of the ALIGN release: the last fall of sync."""
    falls = _edges(waves, "v(sync)", -1)
    if len(falls) < 2:
        raise LoopError(f"sync fell {len(falls)} time(s); expected START and ALIGN")
    return falls[-1]


def _first_comparison(waves):
    """Release time, the first placed REFB edge and the last DIV edge before that.

    The deck places the comparisons from the second REFB edge after the release on, because
    the first DIV period after the release is not a whole divider period.
    """
    release = _release(waves)
    refb = _edges(waves, "v(refb)")
    following = refb[refb > release]
    if len(following) <= PLACED_EDGE:
        raise LoopError(f"{len(following)} REFB edge(s) after the ALIGN release")
    first = following[PLACED_EDGE]
    div = _edges(waves, "v(div)")
    div = div[(div > release) & (div < first)]
    if not len(div):
        raise LoopError("no DIV edge between the ALIGN release and the first placed REFB edge")
    return release, div[-1], first


def _pairs(waves, first_ref):
    """REFB edges from first_ref on, each with the last DIV edge before it."""
    refb = _edges(waves, "v(refb)")
    refb = refb[refb >= first_ref - 1e-12]
    div = _edges(waves, "v(div)")
    index = np.searchsorted(div, refb) - 1
    if np.any(index < 0):
        raise LoopError("a REFB edge has no DIV edge before it")
    return refb, div[index]


def _per_cycle(waves, first_ref):
    """Error and fine code read just before each REFB edge, for the edges from first_ref on."""
    refb = _edges(waves, "v(refb)")
    refb = refb[refb >= first_ref - 1e-12]
    times = refb[1:] - 1e-12
    times = times[times < waves["time"][-1]]
    errors = measure.sample_at(waves["time"], waves["v(phase_error)"], times)
    codes = measure.sample_at(waves["time"], waves["v(fine_code)"], times)
    for name, values in (("error", errors), ("fine code", codes)):
        if np.any(np.abs(values - np.round(values)) > 0.05):
            raise LoopError(f"{name} read between bridge levels")
    return refb, np.round(errors), np.round(codes)


def _sampled_code(waves, ref_edge):
    """The TDC's own code for the comparison at ref_edge, read from its held outputs.

    The flops hold their sample for the whole reference cycle, so reading them just
    before the next REFB edge does not depend on when CKR registered them. CKR can come
    before the sample has resolved while the DIV phase is far from the lock point, and
    the logic's error then shows the previous comparison.
    """
    refb = _edges(waves, "v(refb)")
    following = refb[refb > ref_edge + T_REF / 2]
    if not len(following):
        raise LoopError("no REFB edge after the first comparison")
    when = np.array([following[0] - 5e-12])
    levels = [float(measure.sample_at(waves["time"], waves[f"v(q{k})"], when)[0]) for k in range(16)]
    try:
        return tdc.decode(tdc.read_bits(levels, waves.vdd))
    except ValueError as error:
        raise LoopError(f"TDC outputs unreadable after the first comparison: {error}") from None


def _check_band(waves, band, after):
    held = waves["v(band_code)"][waves["time"] > after]
    if not len(held) or np.any(np.abs(held - band) > 0.05):
        raise LoopError(f"band code left its preset {band} after the release")


def _devices(netlist, deck, extras):
    # signoff's cell netlist holds the subcircuits themselves; a standalone one includes them
    texts = [pathlib.Path(netlist.netlist).read_text()]
    for line in texts[0].splitlines():
        match = INCLUDE.match(line)
        if match:
            texts.append(pathlib.Path(match.group(1)).read_text())
    texts += [pathlib.Path(path).read_text() for path in list(netlist.parents) + list(extras)]
    return ngspice.device_count((ROOT / deck).read_text(), texts)


def device_count(design, workdir):
    """Transistors in the transistor run's deck with this design's cells."""
    pathlib.Path(workdir).mkdir(parents=True, exist_ok=True)
    netlist, _, missing = _cells(design, workdir)
    if missing:
        raise LoopError(f"no netlist for {', '.join(missing)}")
    return _devices(netlist, DECK, [OSCILLATOR["transistor"], LOGIC])


def lock_interval(numbers):
    """DIV-to-REFB interval at the middle of TDC code 8, from this corner's TDC bench."""
    return numbers["tdc_offset_s"] + 8.5 * numbers["tdc_lsb_s"]


def record(design, workdir, preset, numbers, oscillator, start_error, resume=False, hold=0,
           after=0, step=0.0, stop_at_lock=False, standins=(), rest=0):
    """Run the loop deck once and return its record and parameters.

    The deck places the reference itself while it runs (see benches/loop.sp): the first
    comparison after the ALIGN release lands start_error from the lock point, and after
    hold comparisons the reference steps by step, for after more cycles. With rest, hold
    is the cap, and the step comes once rest comparisons in a row read within +-1 LSB.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist, used, missing = _cells(design, workdir, standins)
    if missing:
        raise LoopError(f"no netlist for {', '.join(missing)}")
    if used:
        print(f"# loop: behavioural stand-ins for {', '.join(used)}", flush=True)
    _link_libraries(workdir)
    params = _params(design, preset, numbers)
    params.update({"t_max": STANDIN_MAX_STEP if "tdc" in used else MAX_STEP,
                   "preset_resume": int(resume), "lock_interval": lock_interval(numbers),
                   "start_error": start_error, "step": step, "hold_cycles": hold,
                   "step_cycles": after, "stop_at_lock": int(stop_at_lock),
                   "rest_cycles": rest, "hold_cap": hold,
                   "t_stop": (RELEASE_LIMIT + hold + after) * T_REF})
    extras = [OSCILLATOR[oscillator], LOGIC]
    if oscillator == "transistor":
        print(f"# loop: {_devices(netlist, DECK, extras)} transistors", flush=True)
    figures = ngspice.run(DECK, workdir, netlist, params, FIGURES, extras, marks=MARKS)
    waves = _read(workdir / "loop.dat")
    waves.vdd = netlist.corner.vdd
    waves.figures = figures
    if not -T_REF / 4 < figures["loop_shift"] <= 3 * T_REF / 4:
        raise LoopError(f"no DIV edge within reach of the shifted reference "
                        f"(shift {figures['loop_shift'] * 1e12:.0f} ps)")
    return waves, params


def _comparisons(waves, ref_first):
    """DIV-to-REFB delay and TDC error of every comparison from ref_first on."""
    _, errors, _ = _per_cycle(waves, ref_first)
    refb, div = _pairs(waves, ref_first)
    return {"delays": (refb - div)[:len(errors)], "errors": errors}


def settle(design, workdir, preset, standins=()):
    """Settling run from preset codes with a 30 ps reference phase error.

    Returns locked (1 or 0), the TDC error of the first comparison, and when locked the
    reference cycles from the first comparison to the end of the lock window. The DIV-to-REFB
    delay and TDC error of every comparison go under "record", for the model's TDC.
    """
    numbers = _numbers(preset)
    waves, params = record(design, workdir, preset, numbers, "behavioural", START_ERROR,
                           hold=SETTLE_CYCLES, stop_at_lock=True, standins=standins)
    release, div_first, ref_first = _first_comparison(waves)
    _check_band(waves, params["preset_band"], release)

    comparisons = _comparisons(waves, ref_first)
    result = {"first_lsb": _sampled_code(waves, ref_first) - 8,
              "start_ps": float((ref_first - div_first - params["lock_interval"]) * 1e12),
              "record": comparisons}
    cycles = measure.lock_index(comparisons["errors"], LOCK_WINDOW, LOCK_TOLERANCE)
    flagged = waves.figures["loop_locked"] > 0.5
    if flagged != (cycles is not None):
        raise LoopError(f"lock_detect says {int(flagged)} but the error sequence says "
                        f"{int(cycles is not None)}")
    if cycles is None:
        return {"locked": 0, **result}
    return {"locked": 1, "cycles": cycles, **result}


def transistor(design, workdir, preset, oscillator="transistor", standins=()):
    """Transistor run through preset resume, held until at rest, then a reference phase step.

    The oscillator and stand-ins are there to try the bench on behavioural blocks. Returns
    transistor_figures of the run.
    """
    numbers = _numbers(preset)
    waves, params = record(design, workdir, preset, numbers, oscillator, 0.0, resume=True,
                           hold=HOLD_CAP, after=STEP_CYCLES, step=STEP_LSB * numbers["tdc_lsb_s"],
                           standins=standins, rest=REST_CYCLES)
    return transistor_figures(waves, params)


PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


def recorded(workdir, vdd):
    """A finished loop run's record and parameters, read back from its folder."""
    workdir = pathlib.Path(workdir)
    try:
        log = (workdir / "run.log").read_text(errors="replace")
        lines = (workdir / "params.sp").read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read the run in {workdir}: {error}") from error
    params = {}
    for line in lines:
        match = PARAM.match(line)
        if not match:
            raise LoopError(f"{workdir / 'params.sp'}: unreadable line {line!r}")
        params[match.group(1)] = float(match.group(2))
    waves = _read(workdir / "loop.dat")
    waves.vdd = vdd
    waves.figures = ngspice.check_log(log, FIGURES)
    return waves, params


def replay(workdir, vdd):
    """The transistor run's figures and the model's repeat of its step, from a finished loop
    bench folder (its tran and settle runs)."""
    workdir = pathlib.Path(workdir)
    waves, params = recorded(workdir / "tran", vdd)
    result = transistor_figures(waves, params)
    settled, _ = recorded(workdir / "settle", vdd)
    check = _comparisons(settled, _first_comparison(settled)[2])
    return result, model_step(result["record"], check)


def record_end(errors, sign, cap=STEP_CYCLES):
    """Comparisons to record after the step and the one at which the error came back, or None.

    errors start at the step. The error has come back at the first reading at least 1 LSB
    above the lowest one (times sign) since it first read 0 or below, and the record then
    runs BACK_CYCLES more comparisons, up to cap in all.
    """
    crossed, extreme = False, 0
    for cycle, error in enumerate(errors[:cap]):
        reading = sign * error
        if crossed:
            if reading >= extreme + 1:
                return min(cycle + BACK_CYCLES, cap), cycle
            extreme = min(extreme, reading)
        elif reading <= 0:
            crossed, extreme = True, reading
    return cap, None


def step_record(figures, errors, step_index, step_s, cap):
    """The deck's cycles after the step and come-back cycle, checked against the record's errors."""
    printed = []
    for name in STEP_FIGURES:
        value = figures.get(name)
        if value is None or not math.isfinite(value) or value != round(value):
            raise LoopError(f"the deck printed {name} = {value}, not a whole number")
        printed.append(int(value))
    recorded, back = printed
    if back < -1 or not 0 < recorded <= cap:
        raise LoopError(f"the deck printed {recorded} cycles after the step, back at {back}")
    after = errors[step_index:]
    if len(after) != recorded:
        raise LoopError(f"the record holds {len(after)} errors after the step, the deck says {recorded}")
    expected = record_end(after, 1 if step_s > 0 else -1, cap)
    if (recorded, back if back >= 0 else None) != expected:
        raise LoopError(f"the deck ended {recorded} cycles after the step, back at {back}, "
                        f"but the record's errors give {expected[0]}, back at {expected[1]}")
    return expected


def align_frequency(waves):
    """Mean output frequency over the ALIGN hold, where the ring runs at the preset codes.

    The first nanosecond after ALIGN starts is left out for the codes to settle.
    """
    starts = _edges(waves, "v(sync)", +1)
    release = _release(waves)
    starts = starts[starts < release]
    if not len(starts):
        raise LoopError("no ALIGN start before the release")
    out = _edges(waves, "v(clkout)")
    out = out[(out > starts[-1] + 1e-9) & (out < release)]
    if len(out) < 8:
        raise LoopError(f"{len(out)} output edges in the ALIGN hold")
    return measure.mean_frequency(out)


def transistor_figures(waves, params):
    """Figures of a run stepped once it has held REST_CYCLES comparisons within +-1 LSB.

    Returns the first comparison's TDC error, the comparisons before the step, the largest
    error over the last REST_CYCLES of them (the locked cycles), count_ok, sign_ok, fout_ghz
    and spur_dbc over the locked cycles, the gear and lock flags there, the ring's frequency
    at the preset codes over the ALIGN hold, the cycles recorded after the step and the one
    at which the error came back, and the step's overshoot, peak and settling from DIV and
    REFB edge times when it settled. The edges, codes, errors and parameters
    that the model's repeat of the step needs go under "record".
    """
    figures = waves.figures
    step_s = params["step"]

    # the first comparison must sit at the lock point
    release, div_first, ref_first = _first_comparison(waves)
    start_lsb = _sampled_code(waves, ref_first) - 8
    if abs(start_lsb) > LOCK_TOLERANCE:
        raise LoopError(f"first comparison reads {start_lsb:+d} LSB; the run did not start in lock")
    refb, errors, codes = _per_cycle(waves, ref_first)
    refb, div = _pairs(waves, ref_first)
    step_index = int(np.searchsorted(refb, figures["loop_step_time"]))
    if step_index != int(figures["loop_hold"]):
        raise LoopError(f"step at comparison {step_index} of {len(refb)}, "
                        f"the deck says {figures['loop_hold']:.0f}")
    if step_index < REST_CYCLES:
        raise LoopError(f"step after {step_index} comparisons, fewer than {REST_CYCLES}")
    recorded, back = step_record(figures, errors, step_index, step_s, int(params["step_cycles"]))
    if len(refb) != step_index + recorded + 1:
        raise LoopError(f"{len(refb) - step_index - 1} REFB edges after the step's, "
                        f"the deck says {recorded}")
    locked = step_index - REST_CYCLES

    out = _edges(waves, "v(clkout)")
    every_div = _edges(waves, "v(div)")
    every_div = every_div[every_div >= div[0]]
    count_ok = measure.count_ok(out[(out >= every_div[0]) & (out <= every_div[-1])], every_div,
                                DIVIDE)
    sign_ok = measure.sign_ok(codes, step_index + 1, -1 if step_s > 0 else +1)

    # the locked cycles before the step
    window = (waves["time"] >= refb[locked]) & (waves["time"] <= refb[step_index])
    locked_out = out[(out >= refb[locked]) & (out < refb[step_index])]
    held = measure.sample_at(waves["time"], waves["v(gear)"], refb[1:step_index + 1] - 1e-12)
    flag = measure.sample_at(waves["time"], waves["v(locked)"], refb[step_index:step_index + 1] - 1e-12)
    f_align = align_frequency(waves)
    result = {
        "start_lsb": start_lsb,
        "start_ps": float((ref_first - div_first - params["lock_interval"]) * 1e12),
        "hold_cycles": step_index,
        "locked_err_lsb": float(np.max(np.abs(errors[locked:step_index]))),
        "align_f_ghz": f_align / 1e9,
        "preset_err_codes": (f_align - params["dco_f"]) / params["dco_kfine"],
        "gear_cycles": int(np.count_nonzero(held > 0.5)),
        "lock_flag": int(flag[0] > 0.5),
        "count_ok": int(count_ok),
        "sign_ok": int(sign_ok),
        "fout_ghz": measure.mean_frequency(locked_out) / 1e9,
        "spur_dbc": float(measure.spur_dbc(waves["time"][window], waves["v(clkout)"][window],
                                           DIVIDE * F_REF, F_REF)),
        "recorded_cycles": recorded,
    }
    if back is None:
        print(f"# tran: the error did not come back by 1 LSB within {recorded} cycles after the step",
              flush=True)
    else:
        result["back_cycle"] = back
    if "cpu_at_started" in figures:
        print(f"# transistor run before the ring starts: {figures['cpu_at_started']:.0f} s CPU", flush=True)
    if "cpu_at_released" in figures:
        before = figures["cpu_at_released"]
        print(f"# transistor run before the ALIGN release: {before:.0f} s CPU", flush=True)
        print(f"# transistor run after it: {figures['cpu_s'] - before:.0f} s CPU", flush=True)
    print(f"# tran: step after {step_index} comparisons, the last {REST_CYCLES} of them locked",
          flush=True)
    print("# tran: TDC error by cycle " + " ".join(f"{int(e):+d}" for e in errors), flush=True)
    print("# tran: fine code by cycle " + " ".join(str(int(c)) for c in codes), flush=True)
    try:
        response = step.figures(div, refb, step_index, step_s)
    except step.StepError as error:
        print(f"# tran: step response not measured: {error}", flush=True)
    else:
        result.update(overshoot_pct=response["overshoot_pct"], peak_cycle=response["peak_cycle"])
        if response["settle_cycles"] is None:
            print("# tran: settling not measured: outside the band at the end of the record", flush=True)
        else:
            result["settle_cycles"] = response["settle_cycles"]

    ckr = _edges(waves, "v(ckr)")
    result["record"] = {"refb": refb, "div": div, "ckr": ckr[ckr > release], "codes": codes,
                        "errors": errors, "step_index": step_index, "params": dict(params)}
    return result


def _weighted_code(record, preset_fine, start, end):
    """Mean fine code over [start, end], each code held from its CKR edge to the next.

    Codes count from the first comparison's CKR edge, and the preset code holds before it.
    """
    ckr = record["ckr"][record["ckr"] > record["refb"][0]]
    count = int(np.count_nonzero(ckr < end))
    if count > len(record["codes"]):
        raise LoopError(f"{count} CKR edges before {end:.4g} s but {len(record['codes'])} codes")
    times = np.clip(np.concatenate([[start], ckr[:count], [end]]), start, end)
    held = np.concatenate([[preset_fine], record["codes"][:count]])
    return float(np.sum(held * np.diff(times)) / (end - start))


def shown_fine_gain(record, preset_fine):
    """Fine gain that the run's own codes show over its whole record, from each DIV period
    against its mean code, or None when the code stayed within half a code."""
    div = record["div"]
    codes = np.array([_weighted_code(record, preset_fine, div[k], div[k + 1])
                      for k in range(len(div) - 1)])
    if np.ptp(codes) < 0.5:
        return None
    frequency = DIVIDE / np.diff(div)
    return float(np.polyfit(codes, frequency, 1)[0])


def model_start(record, ckr_delay):
    """The run's own start for the model: its first DIV edge, codes, gains and divider and TDC
    figures, and the DCO frequency at the preset code that its locked cycles show."""
    params = record["params"]
    refb, div, hold = record["refb"], record["div"], record["step_index"]
    band, fine = int(params["preset_band"]), int(params["preset_fine"])
    # the ring's own gain over the codes that the step crosses, from the preset's DCO runs
    kfine = params["dco_kfine_step"]
    locked = DIVIDE * hold / (div[hold] - div[0])
    f_preset = locked - kfine * (_weighted_code(record, fine, div[0], div[hold]) - fine)
    lsb = params["tdc_lsb"]
    # The mode sent on the ALIGN release reaches the filter on the fourth CKR edge after it.
    early = int(np.count_nonzero(record["ckr"] < refb[0]))
    return step.Start(
        refb=refb, div_first=float(div[0]), leg=band // 32, cap=band % 32, fine=fine,
        s=int(params["divide"]) - 14, f_hz=f_preset, kfine_hz=kfine,
        tdc=Tdc.uniform(lsb, params["tdc_offset"] + 8 * lsb), div_delay=params["div_delay"],
        ckr_delay=ckr_delay, gain=int(params["preset_gain"]), kp=int(params["kp"]),
        ki=int(params["ki"]), run_from=RUN_EDGE - 1 - early)


def ideal_step(refb, hold, step_s, cycles):
    """The REFB edges before the step, then ideal ones at their mean period carrying step_s."""
    period = float(np.mean(np.diff(refb[:hold])))
    return np.concatenate([refb[:hold], refb[hold - 1] + period * np.arange(1, cycles + 1) + step_s])


def continued(refb, hold, length):
    """The REFB edges, continued to length edges at the mean period before the step."""
    period = float(np.mean(np.diff(refb[:hold])))
    return np.concatenate([refb, refb[-1] + period * np.arange(1, length - len(refb) + 1)])


def response_figures(div, refb, hold, step_s):
    """step.figures, with settling into +-NARROW_BAND beside it (None where not read)."""
    figures = step.figures(div, refb, hold, step_s)
    try:
        figures["settle_narrow_cycles"] = step.figures(div, refb, hold, step_s, band=NARROW_BAND)["settle_cycles"]
    except step.StepError:
        figures["settle_narrow_cycles"] = None
    return figures


def spread(values):
    """The middle value of an odd-length list and half its range as a percentage of it, or
    None for the spread when a value is missing or the middle is 0."""
    middle = values[len(values) // 2]
    if any(value is None for value in values) or not middle:
        return middle, None
    return middle, 100 * (max(values) - min(values)) / 2 / abs(middle)


def perturbed(start, kind, shift):
    """The model's start with every TDC threshold moved by shift (s) or its ring by shift (ratio)."""
    if kind == "thresholds":
        return dataclasses.replace(start, tdc=Tdc([t + shift for t in start.tdc.transitions]))
    return dataclasses.replace(start, f_hz=start.f_hz * (1 + shift))


PERTURBATIONS = {"thresholds": THRESHOLD_SHIFTS, "ring": RING_SHIFTS}
CONDITIONED = ("overshoot_pct", "settle_cycles", "settle_narrow_cycles")


def conditioning(start, hold, lsb, steps=CONDITION_STEPS, cycles=STEP_CYCLES):
    """How far the model's step response moves under each perturbation, for each step size.

    The model runs from the run's own start over its REFB edges before the step and ideal ones
    after it, carrying a positive step of each size in TDC LSB. Returns, by (step, kind), the
    middle value and spread of every figure in CONDITIONED, and the perturbed runs whose
    response could not be read.
    """
    table = {}
    for size in steps:
        step_s = size * lsb
        base = dataclasses.replace(start, refb=ideal_step(start.refb, hold, step_s, cycles))
        for kind, shifts in PERTURBATIONS.items():
            runs, failed = [], 0
            for shift in shifts:
                run = step.replay(perturbed(base, kind, shift))
                try:
                    runs.append(response_figures(run["div"], run["refb"], hold, step_s))
                except step.StepError:
                    runs.append(dict.fromkeys(CONDITIONED))
                    failed += 1
            table[size, kind] = {name: spread([run[name] for run in runs]) for name in CONDITIONED}
            table[size, kind]["failed"] = failed
    return table


def conditioned(table, size, limit=CONDITION_LIMIT_PCT):
    """Whether a step keeps the model's overshoot and settling within +-limit % under every
    perturbation; a spread that could not be read does not."""
    return all(table[size, kind][name][1] is not None and table[size, kind][name][1] <= limit
               for kind in PERTURBATIONS for name in ("overshoot_pct", "settle_cycles"))


def _print_conditioning(table):
    def cell(figure, unit):
        middle, share = figure
        if middle is None:
            return "none"
        return f"{middle:.2f}{unit} +-{share:.1f} %" if share is not None else f"{middle:.2f}{unit} +-?"

    for (size, kind), row in table.items():
        shifts = "TDC thresholds -1 to +1 ps" if kind == "thresholds" else "ring -25 to +25 ppm"
        print(f"# step conditioning: {size} LSB, {shifts}: overshoot {cell(row['overshoot_pct'], ' %')}, "
              f"settling {cell(row['settle_cycles'], ' cycles')}, into +-{NARROW_BAND * 100:.0f} % "
              f"{cell(row['settle_narrow_cycles'], ' cycles')}"
              + (f", {row['failed']} of {len(PERTURBATIONS[kind])} not read" if row["failed"] else ""),
              flush=True)


def _model_response(start, hold, step_s, length):
    """The model's run from start and its figures, over the run's own record of length REFB
    edges, or continued on ideal edges when its peak falls in that record's last cycles."""
    run = step.replay(start)
    try:
        return run, response_figures(run["div"], run["refb"], hold, step_s)
    except step.LatePeak as error:
        cycles = max(STEP_CYCLES, length - hold) + step.PEAK_MARGIN
        print(f"# step: model: {error}; continued on ideal REFB edges to {cycles} cycles after the step",
              flush=True)
    run = step.replay(dataclasses.replace(start, refb=continued(start.refb, hold, hold + cycles)))
    return run, response_figures(run["div"], run["refb"], hold, step_s)


def model_step(record, tdc_check=None):
    """The transistor run's phase step repeated in the model, and the two compared.

    The rtflop's delay is the one that puts the model's CKR edges on the run's own over
    the locked cycles, found from a first pass with none. With tdc_check (the settling
    run's record) every TDC transition moves by the one shift that reads that run's delays
    as its transistor TDC did. The model's conditioning for every step of CONDITION_STEPS is
    printed, and its spread at the run's own step returned.
    """
    hold = record["step_index"]
    step_s = record["params"]["step"]
    lsb = record["params"]["tdc_lsb"]
    first = step.replay(model_start(record, 0.0))
    ckr = record["ckr"][record["ckr"] > record["refb"][0]][:hold]
    ckr_delay = float(np.median(ckr - first["ckr"][:len(ckr)]))
    if not 0 <= ckr_delay < T_REF / 8:
        raise LoopError(f"run's CKR edges sit {ckr_delay * 1e12:.0f} ps after the model's PCLK edges")
    start = model_start(record, ckr_delay)
    result = {}
    if tdc_check is not None:
        shift, apart = step.tdc_shift(tdc_check["delays"], tdc_check["errors"], start.tdc)
        start = dataclasses.replace(start, tdc=Tdc([t + shift for t in start.tdc.transitions]))
        result.update(model_tdc_shift_ps=shift * 1e12, model_tdc_settle_apart=apart)

    # the model's own conditioning, before any comparison
    table = conditioning(start, hold, lsb)
    _print_conditioning(table)
    passing = [size for size in CONDITION_STEPS if conditioned(table, size)]
    if passing:
        result["model_smallest_step_lsb"] = passing[0]
    else:
        print(f"# step conditioning: no step of {CONDITION_STEPS} LSB is within +-{CONDITION_LIMIT_PCT} %",
              flush=True)
    size = step_s / lsb
    if round(size) in CONDITION_STEPS and abs(size - round(size)) < 1e-6:
        for name, key in (("overshoot_pct", "overshoot"), ("settle_cycles", "settle")):
            spreads = [table[round(size), kind][name][1] for kind in PERTURBATIONS]
            if None in spreads:
                print(f"# step conditioning: no {key} spread at the run's {size:.0f} LSB step", flush=True)
            else:
                result[f"model_spread_{key}_pct"] = max(spreads)
    else:
        print(f"# step conditioning: the run's step of {size:.3g} LSB is not among {CONDITION_STEPS}", flush=True)

    run = step.replay(start)
    cycles = min(len(run["codes"]), len(record["codes"]))
    print("# step: model TDC error by cycle " + " ".join(f"{int(e):+d}" for e in run["errors"][:cycles]),
          flush=True)
    print("# step: model fine code by cycle " + " ".join(str(int(c)) for c in run["codes"][:cycles]),
          flush=True)
    # the model's TDC on the run's own DIV-to-REFB delays
    delays = (record["refb"] - record["div"])[:len(record["errors"])]
    codes = np.searchsorted(start.tdc.transitions, delays, side="right")
    same_codes = run["codes"][:hold] == record["codes"][:hold]
    result.update({"model_f_preset_ghz": start.f_hz / 1e9, "model_ckr_delay_ps": ckr_delay * 1e12,
                   "model_kfine_mhz": start.kfine_hz / 1e6,
                   "model_locked_codes_agree": int(np.count_nonzero(same_codes)),
                   "model_tdc_agree": int(np.count_nonzero(codes - 8 == record["errors"])),
                   "model_tdc_cycles": len(codes)})
    shown = shown_fine_gain(record, start.fine)
    if shown is not None:
        result["locked_kfine_mhz"] = shown / 1e6

    # A figure that a response cannot give is left out, which fails its row.
    try:
        tran = response_figures(record["div"], record["refb"], hold, step_s)
        _, model = _model_response(start, hold, step_s, len(record["refb"]))
    except step.StepError as error:
        print(f"# step: not compared: {error}", flush=True)
        return result
    result.update({f"model_{name}": value for name, value in model.items() if value is not None})
    if tran["settle_narrow_cycles"] is not None:
        result["transistor_settle_narrow_cycles"] = tran["settle_narrow_cycles"]
    for name, figures in (("model", model), ("transistor run", tran)):
        if figures["settle_cycles"] is None:
            print(f"# step: settling not compared: the {name} is outside the band at the end of "
                  f"the record", flush=True)
    if None not in (model["settle_narrow_cycles"], tran["settle_narrow_cycles"]):
        result["settle_narrow_err_pct"] = step.error_pct(model["settle_narrow_cycles"],
                                                         tran["settle_narrow_cycles"], "settling into 10 %")
    try:
        result.update(step.compare(model, tran))
    except step.StepError as error:
        print(f"# step: not compared: {error}", flush=True)
    return result
