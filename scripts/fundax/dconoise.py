"""DCO phase noise estimated from the ring's impulse sensitivity and .noise at the cycle's bias points."""

import argparse
import json
import math
import pathlib
import re

import numpy as np

from fundax import dco, measure, ngspice

ISF_BENCH = "benches/dco_isf.sp"
NOISE_BENCH = "benches/dco_noise.sp"
NODES = {"s1": "xdco.s1", "s2": "xdco.s2", "s3": "xdco.s3", "s4": "xdco.s4", "ring": "ring"}
REFERENCE = "ring"

# kicks
KICKS = 20
KICK_SPACING = 2
KICK_SKIP = 1
KICK_CHARGE = 2e-15
KICK_RAMP = 0.5e-12
KICK_FLAT = 1e-12
STEPS_PER_PERIOD = 200
JITTER_MARGIN = 30

# unkicked waveform and bias points
START_CYCLES = 4
WAVE_CYCLES = 4
FIRST_KICK_CYCLES = 6
BIAS_POINTS = 16
SETTLED = 1e-3

# .noise runs a decade apart from f0/1e5 up to f0. The 1/f part comes from f0/1e5 and f0/10,
# and the white level, which folds down from around the harmonics, from f0.
NOISE_DECADES = 5
NOISE_FIT_TOLERANCE = 0.1

GRID = 480
WORKERS = 2


class NoiseError(ValueError):
    """Edge times, noise spectra or sensitivities that cannot give a phase noise figure."""




# edge times to kick phase steps

def kick_steps(series, kicks, period, skip=KICK_SKIP, guard=0.02, reference=None):
    """Edge-time step caused by each kick, from one least-squares fit of every edge series.

    series maps a name to the increasing crossing times of one node and direction. Every
    series is modelled as its own intercept, one common period and a step after each
    kick. Edges from guard periods before a kick to skip periods after it are left out,
    because the node's swing has not settled there. Returns the steps (s, positive when
    the edges come later), the fitted period, the rms residual and each kick's phase
    (0 to 1) after the rising edge of the reference series.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or len(kicks) == 0 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be a finite increasing sequence")
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"period guess {period}")
    if not series:
        raise NoiseError("no edge series")
    reference = reference or next(iter(series))
    if reference not in series:
        raise NoiseError(f"reference series {reference!r} is missing")

    rows, times = [], []
    names = list(series)
    for column, name in enumerate(names):
        edges = np.asarray(series[name], dtype=float)
        if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)):
            raise NoiseError(f"series {name} holds {edges.size} usable edges")
        gaps = np.diff(edges) / period
        if np.any(gaps < 0.5) or np.any(gaps > 1.5):
            raise NoiseError(f"series {name} misses or repeats edges "
                             f"(gaps {gaps.min():.3f} to {gaps.max():.3f} periods)")
        for index, edge in enumerate(edges):
            after = edge - kicks
            if np.any((after > -guard * period) & (after <= skip * period)):
                continue
            rows.append((column, index, int(np.sum(kicks < edge))))
            times.append(edge)
    if not rows:
        raise NoiseError("no edge outside the kicks' settling windows")

    rows = np.array(rows)
    segments = np.bincount(rows[:, 2], minlength=len(kicks) + 1)
    if np.any(segments == 0):
        empty = np.nonzero(segments == 0)[0]
        raise NoiseError(f"no settled edge after kick(s) {list(empty)}, so their steps are unknown")

    # Columns in units of the period guess: intercepts, cycle index, one step per kick.
    origin = times[0]
    scaled = (np.array(times) - origin) / period
    matrix = np.zeros((len(rows), len(names) + 1 + len(kicks)))
    matrix[np.arange(len(rows)), rows[:, 0]] = 1
    matrix[:, len(names)] = rows[:, 1]
    for kick in range(len(kicks)):
        matrix[:, len(names) + 1 + kick] = rows[:, 2] > kick
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise NoiseError("the edges do not fix every intercept, the period and every step")
    solution, *_ = np.linalg.lstsq(matrix, scaled, rcond=None)
    residual = scaled - matrix @ solution

    fitted = solution[len(names)] * period
    steps = solution[len(names) + 1:] * period
    intercept = origin + solution[names.index(reference)] * period
    earlier = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    phases = np.mod((kicks - intercept - earlier) / fitted, 1.0)
    residual_rms = float(np.sqrt(np.mean(residual ** 2))) * period
    return {"steps_s": steps, "period_s": fitted, "residual_rms_s": residual_rms, "phases": phases,
            "edges_used": len(rows)}


def sensitivity(steps, period, charge):
    """h = delta phase / injected charge (rad/C); a later edge is a phase lag."""
    if not (math.isfinite(charge) and charge != 0):
        raise NoiseError(f"kick charge {charge}")
    return -2 * math.pi * np.asarray(steps, dtype=float) / (period * charge)


def _periodic(phases, values, grid):
    """Periodic linear interpolation of samples at phases (0 to 1) onto grid."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape[0] != values.shape[0] or phases.ndim != 1 or len(phases) < 2:
        raise NoiseError("phases and values differ in length or are too few")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("phases or values are not finite")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise NoiseError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two samples at one phase")
    return np.interp(grid, phases, values, period=1.0)


# .noise spectra

NOISE_NAME = re.compile(r"^onoise_(.+)_1overf$")


def read_noise_raw(text):
    """Frequencies and each device's output noise density squared (V^2/Hz) from an ASCII raw file."""
    header, separator, body = text.partition("Values:\n")
    if not separator:
        raise NoiseError("no Values section")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not variables or not points:
        raise NoiseError("no variable or point count in the header")
    count, length = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t", header.partition("Variables:\n")[2], re.MULTILINE)
    if len(names) != count:
        raise NoiseError(f"{len(names)} variable names for {count} variables")

    words = body.split()
    if len(words) != length * (count + 1):
        raise NoiseError(f"{len(words)} values for {length} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(length, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"unreadable value: {error}") from error
    if not np.all(np.isfinite(table)):
        raise NoiseError("values that are not finite")
    if names[0] != "frequency":
        raise NoiseError(f"first variable is {names[0]}, not frequency")

    column = {name: index for index, name in enumerate(names)}
    devices = {}
    for name in names:
        match = NOISE_NAME.match(name)
        if match:
            total = f"onoise_{match.group(1)}"
            if total not in column:
                raise NoiseError(f"{total} is missing beside {name}")
            devices[match.group(1)] = table[:, column[total]] ** 2
    if not devices:
        raise NoiseError("no device noise in the file (pts_per_summary not set?)")
    if "onoise_spectrum" in column:
        summed = sum(devices.values())
        spectrum = table[:, column["onoise_spectrum"]] ** 2
        if not np.allclose(summed, spectrum, rtol=1e-3, atol=0):
            raise NoiseError("the devices' noise does not add up to the output noise")
    return table[:, 0], devices


def white_and_flicker(frequencies, density):
    """White level W (A^2/Hz) and 1/f coefficient F (A^2) of S(f) = W + F/f.

    They come from the lowest and highest frequency. The worst relative error of the
    two-term fit at the frequencies between is returned with them.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.shape != frequencies.shape or frequencies.ndim != 1 or len(frequencies) < 2:
        raise NoiseError("frequencies and densities differ in length or are too few")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError("frequencies must be positive and increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("densities must be finite and not negative")
    low, high = frequencies[0], frequencies[-1]
    flicker = (density[0] - density[-1]) / (1 / low - 1 / high)
    white = density[-1] - flicker / high
    fitted = white + flicker / frequencies
    error = float(np.max(np.abs(fitted - density) / np.maximum(density, 1e-300)))
    return np.maximum(white, 0.0), np.maximum(flicker, 0.0), error


def role(device):
    """Group of a device in the flattened netlist, by what it does for the ring."""
    name = device.lower()
    if re.match(r"^n\.xdco\.nm[pn]", name):
        return "pull-up" if name.startswith("n.xdco.nmp") else "pull-down"
    if re.match(r"^n\.xdco\.x[kcf]", name):
        return "capacitor banks"
    if name.startswith("n.xdco."):
        return "leg decoder"
    return "buffers and bench sources"


# combination

def combine(isf, noise, grid=GRID):
    """Phase noise coefficients from the nodes' sensitivities and their noise over the cycle.

    isf maps a node to (phases, h) with h in rad/C. noise maps a node to (phases,
    {device: (white, flicker)}) with per-phase arrays of the short-circuit current noise
    into that node, white in A^2/Hz and flicker as S(f) f in A^2. Returns the thermal
    coefficient a (S_phi = a/f^2) and flicker coefficient b (S_phi = b/f^3), both
    single-sided in rad^2/Hz, and both split by node and device role.
    """
    if set(isf) != set(noise) or not isf:
        raise NoiseError(f"sensitivities for {sorted(isf)} but noise for {sorted(noise)}")
    x = (np.arange(grid) + 0.5) / grid
    thermal = flicker = 0.0
    groups = {}
    for node in isf:
        h = _periodic(*isf[node], x)
        phases, devices = noise[node]
        if not devices:
            raise NoiseError(f"no noise sources at node {node}")
        for device, (white, one_over_f) in devices.items():
            if np.any(np.asarray(white) < 0) or np.any(np.asarray(one_over_f) < 0):
                raise NoiseError(f"negative noise from {device} at node {node}")
            # The 1/f part is interpolated as an amplitude, the way it enters the sum.
            white = _periodic(phases, white, x)
            amplitude = _periodic(phases, np.sqrt(one_over_f), x)
            a = np.mean(h ** 2 * white) / (2 * math.pi) ** 2
            b = np.mean(h * amplitude) ** 2 / (2 * math.pi) ** 2
            thermal += a
            flicker += b
            group = groups.setdefault(f"{node} {role(device)}", {"thermal": 0.0, "flicker": 0.0})
            group["thermal"] += a
            group["flicker"] += b
    return {"thermal": thermal, "flicker": flicker, "sources": groups}


def phase_noise_dbc(result, offset_hz):
    """L(f) = 10 log10(S_phi / 2) in dBc/Hz at offset_hz."""
    if not (math.isfinite(offset_hz) and offset_hz > 0):
        raise NoiseError(f"offset {offset_hz}")
    thermal, flicker = float(result["thermal"]), float(result["flicker"])
    if not (math.isfinite(thermal) and math.isfinite(flicker)) or min(thermal, flicker) < 0 or thermal + flicker == 0:
        raise NoiseError(f"coefficients {thermal}, {flicker}")
    density = thermal / offset_hz ** 2 + flicker / offset_hz ** 3
    return 10 * math.log10(density / 2)


def flicker_corner_hz(result):
    """Offset at which the 1/f^3 part equals the 1/f^2 part."""
    if result["thermal"] <= 0:
        raise NoiseError("no thermal part")
    return result["flicker"] / result["thermal"]


# runs

def _kick_lines(node, charge, first, spacing, count):
    """A PULSE current source of count kicks into node, one every spacing."""
    current = charge / (KICK_FLAT + KICK_RAMP)
    return (f"Ikick 0 {NODES[node]} pulse(0 {current:.6g} {first:.6g} {KICK_RAMP:.4g} {KICK_RAMP:.4g} "
            f"{KICK_FLAT:.4g} {spacing:.8g})\n")


def _transient(design, workdir, leg, cap, fine, tmax, tstop, tsave, kicks="* no kicks\n"):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "seed.sp").write_text(".option seed=1\n")
    (workdir / "kicks.sp").write_text(kicks)
    params = {"leg": leg, "cap": cap, "fine": fine, "tmax": f"{tmax:.6g}", "tstop": f"{tstop:.8g}",
              "tsave": f"{tsave:.8g}"}
    ngspice.run(ISF_BENCH, workdir, design, params=params, expected=["isf_points"])
    return measure.read_wrdata(workdir / "wave.txt")


def _edges(waves, vdd):
    series = {}
    for node, probe in NODES.items():
        for direction, label in ((+1, "rise"), (-1, "fall")):
            series[f"{node} {label}"] = measure.crossings(waves["time"], waves[f"v({probe})"], vdd / 2, direction)
    return series


def waveform(design, workdir, leg, cap, fine, fguess):
    """The unkicked ring: period, power and the node voltages at the bias points."""
    # The guess is for tt, so the run is sized on a ring 30 % slower and the step on
    # one 25 % faster, to hold enough cycles and a two-hundredth of a period anywhere.
    ten = 400e-12
    tstop = ten + (START_CYCLES + WAVE_CYCLES) / (0.7 * fguess)
    waves = _transient(design, workdir, leg, cap, fine, 1 / (1.25 * fguess * STEPS_PER_PERIOD), tstop, 0)
    vdd = design.corner.vdd
    rises = measure.crossings(waves["time"], waves["v(ring)"], vdd / 2, +1)
    rises = rises[rises > ten]
    if len(rises) < START_CYCLES + 3:
        raise NoiseError(f"{len(rises)} ring cycles in the unkicked run")
    periods = np.diff(rises[START_CYCLES:])
    if np.ptp(periods) > SETTLED * periods.mean():
        raise NoiseError(f"ring period still moving by {np.ptp(periods) * 1e15:.0f} fs after start-up")
    period = float(periods[-2:].mean())

    start = rises[-2]
    inside = (waves["time"] >= start) & (waves["time"] <= rises[-1])
    power = -float(np.trapezoid(waves["i(vdco)"][inside], waves["time"][inside])) / (rises[-1] - start) * vdd
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    volts = {node: np.interp(start + phases * period, waves["time"], waves[f"v({probe})"])
             for node, probe in NODES.items()}
    return {"period_s": period, "dco_w": power, "phases": phases, "volts": volts}


def impulse_sensitivity(design, workdir, leg, cap, fine, node, period, charge=KICK_CHARGE,
                        kicks=KICKS, spacing=KICK_SPACING, skip=KICK_SKIP):
    """h(x) of one node from kicks spread over one period in phase, one transient."""
    start = ngspice.child_cpu()
    ten = 400e-12
    interval = (spacing + 1 / kicks) * period
    first = ten + FIRST_KICK_CYCLES * period
    tsave = ten + START_CYCLES * period
    tstop = first + (kicks - 1) * interval + spacing * period
    waves = _transient(design, workdir, leg, cap, fine, period / STEPS_PER_PERIOD, tstop, tsave,
                       _kick_lines(node, charge, first, interval, kicks))
    centers = first + KICK_RAMP + KICK_FLAT / 2 + interval * np.arange(kicks)
    fit = kick_steps(_edges(waves, design.corner.vdd), centers, period, skip=skip, reference=f"{REFERENCE} rise")
    largest = np.max(np.abs(fit["steps_s"]))
    if largest < JITTER_MARGIN * fit["residual_rms_s"]:
        raise NoiseError(f"kicks into {node} move the edges by at most {largest * 1e15:.2f} fs, "
                         f"against {fit['residual_rms_s'] * 1e15:.2f} fs rms of numerical jitter")
    h = sensitivity(fit["steps_s"], fit["period_s"], charge)
    return {"phases": fit["phases"], "isf": h, "period_s": fit["period_s"],
            "residual_rms_s": fit["residual_rms_s"], "steps_s": fit["steps_s"], "cpu_s": ngspice.child_cpu() - start}


def _noise_control(bias, frequency):
    """The .control block that holds the ring nodes at every bias point and runs .noise into each."""
    start, stop = frequency / 10 ** NOISE_DECADES, 1.001 * frequency
    lines = [".control", "set filetype=ascii"]
    count = len(next(iter(bias["volts"].values())))
    for point in range(count):
        for node in NODES:
            lines.append(f"alter vh{node} dc = {bias['volts'][node][point]:.6f}")
        for node in NODES:
            lines += [f"noise v(n{node}) vac dec 1 {start:.8g} {stop:.8g} 1",
                      "setplot previous",
                      f"write noise_{point:02d}_{node}.raw",
                      "destroy all"]
    lines += [f"let noise_runs = {count * len(NODES)}", "print noise_runs", ".endc"]
    return "\n".join(lines) + "\n"


def device_noise(design, workdir, leg, cap, fine, bias):
    """Per node and device, the white and 1/f short-circuit noise over the bias points."""
    start = ngspice.child_cpu()
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    frequency = 1 / bias["period_s"]
    control = workdir / "noise_control.sp"
    control.write_text(_noise_control(bias, frequency))
    ngspice.run(NOISE_BENCH, workdir, design, params={"leg": leg, "cap": cap, "fine": fine},
                expected=["noise_runs"], extra_includes=[control])
    noise, fit_error, excess = read_noise_points(workdir, len(bias["phases"]), frequency)
    return {"noise": noise, "fit_error": fit_error, "white_at_f0_over_low": excess, "cpu_s": ngspice.child_cpu() - start}


def read_noise_points(workdir, count, frequency):
    """The raw files of device_noise, as {node: {device: (white[], flicker[])}}.

    White is the level at frequency (the oscillation's), flicker the 1/f coefficient
    from below it. Also returns the worst fit error and the ratio of the nodes' summed
    white noise at frequency to that at the fit's top, averaged over the bias points.
    """
    result, worst, levels = {}, 0.0, []
    for node in NODES:
        white, flicker = {}, {}
        for point in range(count):
            path = pathlib.Path(workdir) / f"noise_{point:02d}_{node}.raw"
            try:
                text = path.read_text()
            except OSError as error:
                raise NoiseError(f"cannot read {path}: {error}") from error
            frequencies, devices = read_noise_raw(text)
            if len(frequencies) != NOISE_DECADES + 1 or abs(frequencies[-1] / frequency - 1) > 1e-3:
                raise NoiseError(f"{path} holds {len(frequencies)} frequencies up to {frequencies[-1]:.4g} Hz, "
                                 f"not {NOISE_DECADES + 1} up to {frequency:.4g}")
            if point and set(devices) != set(white):
                raise NoiseError(f"{path} lists other devices than the first bias point")
            # The fit is checked on the node's sum, because a few small sources (the
            # channels of capacitor cells that are off) rise with frequency instead.
            summed = sum(devices.values())
            _, summed_flicker, error = white_and_flicker(frequencies[:-1], summed[:-1])
            worst = max(worst, error)
            top, below = (summed[index] - summed_flicker / frequencies[index] for index in (-1, -2))
            levels.append(top / below)
            for device, density in devices.items():
                _, f, _ = white_and_flicker(frequencies[:-1], density[:-1])
                white.setdefault(device, []).append(max(float(density[-1] - f / frequencies[-1]), 0.0))
                flicker.setdefault(device, []).append(float(f))
        result[node] = {device: (np.array(white[device]), np.array(flicker[device])) for device in white}
    return result, worst, float(np.mean(levels))


def estimate(design, workdir, leg, cap, fine, charge=KICK_CHARGE, kicks=KICKS, spacing=KICK_SPACING,
             skip=KICK_SKIP, workers=WORKERS):
    """Phase noise of the DCO at one code setting, from ISF and .noise (an estimate)."""
    dco._check_codes(leg, cap, fine)
    workdir = pathlib.Path(workdir)
    start = ngspice.child_cpu()
    fguess = dco.guess(leg, cap, fine)
    bias = waveform(design, workdir / "wave", leg, cap, fine, fguess)
    period = bias["period_s"]

    with ngspice.workers(workers) as pool:
        noise_run = pool.submit(device_noise, design, workdir / "noise", leg, cap, fine, bias)
        isf_runs = {node: pool.submit(impulse_sensitivity, design, workdir / f"isf_{node}", leg, cap, fine,
                                      node, period, charge, kicks, spacing, skip)
                    for node in NODES}
        sensitivities = {node: future.result() for node, future in isf_runs.items()}
        sources = noise_run.result()
    if sources["fit_error"] > NOISE_FIT_TOLERANCE:
        raise NoiseError(f"device noise departs {100 * sources['fit_error']:.1f} % from white plus 1/f below "
                         f"{0.1 / period:.3g} Hz")

    result = combine({node: (s["phases"], s["isf"]) for node, s in sensitivities.items()},
                     {node: (bias["phases"], sources["noise"][node]) for node in NODES})
    x = (np.arange(GRID) + 0.5) / GRID
    nodes = {}
    for node, s in sensitivities.items():
        h = _periodic(s["phases"], s["isf"], x)
        nodes[node] = {"isf_rms": float(np.sqrt(np.mean(h ** 2))), "isf_dc": float(np.mean(h)),
                       "isf_peak": float(np.max(np.abs(s["isf"]))), "residual_rms_s": s["residual_rms_s"],
                       "phases": [float(p) for p in s["phases"]], "isf": [float(v) for v in s["isf"]]}
    result.update({"f_hz": 1 / period, "dco_w": bias["dco_w"], "nodes": nodes,
                   "noise_fit_error": sources["fit_error"],
                   "white_at_f0_over_low": sources["white_at_f0_over_low"],
                   "kick_charge_c": charge, "flicker_corner_hz": flicker_corner_hz(result),
                   "l_100khz_dbc": phase_noise_dbc(result, 1e5), "l_1mhz_dbc": phase_noise_dbc(result, 1e6),
                   "cpu_isf_s": {node: s["cpu_s"] for node, s in sensitivities.items()},
                   "cpu_noise_s": sources["cpu_s"], "cpu_s": ngspice.child_cpu() - start})
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_0p665v_125c")
    parser.add_argument("--leg", type=int, default=3)
    parser.add_argument("--cap", type=int, default=10)
    parser.add_argument("--fine", type=int, default=32)
    parser.add_argument("--charge", type=float, default=KICK_CHARGE)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    workdir = pathlib.Path(args.workdir or f"build/dconoise/{args.corner}").resolve()
    design = ngspice.Design.standalone(args.corner, workdir / "design")
    result = estimate(design, workdir, args.leg, args.cap, args.fine, charge=args.charge)
    (workdir / "result.json").write_text(json.dumps(result, indent=1))
    print(f"# dco noise at {args.corner}, leg {args.leg} cap {args.cap} fine {args.fine} "
          "(estimate from ISF and .noise)")
    print(f"f {result['f_hz'] / 1e9:.4f} GHz, DCO {result['dco_w'] * 1e3:.3f} mW")
    print(f"thermal {result['thermal']:.4g} rad^2 Hz, flicker {result['flicker']:.4g} rad^2 Hz^2, "
          f"corner {result['flicker_corner_hz'] / 1e3:.1f} kHz")
    print(f"L(100 kHz) {result['l_100khz_dbc']:.2f} dBc/Hz, L(1 MHz) {result['l_1mhz_dbc']:.2f} dBc/Hz")
    for node, figures in result["nodes"].items():
        print(f"{node:5s} isf rms {figures['isf_rms']:.4g} dc {figures['isf_dc']:.4g} rad/C, "
              f"fit residual {figures['residual_rms_s'] * 1e15:.2f} fs")
    for group, figures in sorted(result["sources"].items()):
        print(f"{group:28s} thermal {figures['thermal']:.3g} flicker {figures['flicker']:.3g}")
    isf_cpu = sum(result["cpu_isf_s"].values())
    print(f"# dco noise: {result['cpu_s']:.0f} s CPU ({isf_cpu:.0f} in the five kick runs, "
          f"{result['cpu_noise_s']:.0f} in .noise)")


if __name__ == "__main__":
    main()
