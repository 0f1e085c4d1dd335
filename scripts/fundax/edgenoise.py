"""Thermal timing noise of the REFB, DIV and TDC decision edges, estimated from .noise."""

import dataclasses
import math
import pathlib

import numpy as np

from . import divider, measure, ngspice
from .measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[2]
TRAN_DECK = "benches/edgenoise_tran.sp"
NOISE_DECK = "benches/edgenoise_noise.sp"

# noise sweep
F_START = 1e4
F_STOP = 1e14
POINTS = 10
# Integration stops where the thermal spectrum is this far below its peak, 60 dB. A single
# pole leaves a tail of about 0.06 % of its integral beyond that.
FALL = 1e-6

# Every held node hangs on a source through this inductor. It is a short at the operating
# point and more than 60 Gohm at F_START, so it carries the node's capacitive current at the
# switching instant without loading the node in the noise band.
HOLD_HENRY = 1e9

# transient
TRAN_STEP = 1e-12
TRAN_MAX = 1e-12
SETTLE = 1e-9

# reference path, as the loop deck and refpath bench drive it
REF_EDGE = 30e-12
DIV_EDGE = 20e-12
DIV_RS = 1000.0
# deciding flop at lock: the loop locks on the code 7/8 boundary, which flop 7 sets
DECIDING_TAP = 7
# search for the balanced decision, limited by count
BALANCE_RUNS = 10
BALANCE_STEP = 1e-12
BALANCE_FRACTION = 0.02
SENSITIVITY_STEP = 0.5e-12

# divider, as the div bench drives it
F_DIVIDER = 4.0e9
N_DIVIDER = 16
CLK_EDGE = 15e-12
# DIV rises 144 ps after the input edge that launches it at ss_0p665v_125c with 1x wires and
# 170 ps with 2x wires, so the record runs this long past that edge.
DIV_LATEST = 0.3e-9


class EdgeNoiseError(RuntimeError):
    """A spectrum, waveform or netlist the estimate cannot use."""


# Netlist flattening

def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw
        for mark in (" $ ", "\t$ ", ";"):
            if mark in line:
                line = line[:line.index(mark)]
        line = line.rstrip()
        if line.startswith("+"):
            if not lines:
                raise EdgeNoiseError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip().lower())
    return lines


def subcircuits(text):
    """Every subcircuit in text by name, nested ones included, as (pins, element lines)."""
    library = {}
    stack = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            stack.append((words[1], pins, []))
        elif words[0].startswith(".ends"):
            if not stack:
                raise EdgeNoiseError(f"{line!r} closes no subcircuit")
            name, pins, body = stack.pop()
            library[name] = (pins, body)
        elif stack and not words[0].startswith("."):
            stack[-1][2].append(words)
    if stack:
        raise EdgeNoiseError(f"subcircuit {stack[-1][0]} is never closed")
    return library


NODE_COUNT = {"n": 4, "c": 2, "r": 2, "l": 2, "v": 2, "e": 4}


def flatten(elements, library, path="", pins=None):
    """Element lines with every X expanded, named as ngspice names them (n.xa.xb.name, xa.xb.node).

    Instance parameters are dropped, so the flat copy is the nominal design (mis = 0).
    """
    pins = pins or {}

    def node(name):
        if name == "0" or not path:
            return name
        return pins.get(name, f"{path}.{name}")

    flat = []
    for words in elements:
        words = [word.lower() for word in words]
        kind = words[0][0]
        if kind == "x":
            names = [word for word in words[1:] if "=" not in word]
            cell = names[-1]
            if cell not in library:
                raise EdgeNoiseError(f"subcircuit {cell} is not defined")
            cell_pins, body = library[cell]
            connections = [node(word) for word in names[:-1]]
            if len(connections) != len(cell_pins):
                raise EdgeNoiseError(f"{words[0]} connects {len(connections)} pins of {cell}, "
                                     f"which has {len(cell_pins)}")
            child = f"{path}.{words[0]}" if path else words[0]
            flat += flatten(body, library, child, dict(zip(cell_pins, connections)))
        elif kind in NODE_COUNT:
            count = NODE_COUNT[kind]
            if len(words) < count + 2:
                raise EdgeNoiseError(f"element line too short: {' '.join(words)}")
            name = f"{kind}.{path}.{words[0]}" if path else words[0]
            flat.append([name] + [node(word) for word in words[1:count + 1]] + words[count + 1:])
        else:
            raise EdgeNoiseError(f"cannot flatten element {words[0]}")
    return flat


def cell_library():
    text = "\n".join((ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in ngspice.LEAVES)
    return subcircuits(text)


def nodes_of(flat):
    found = {}
    for words in flat:
        for name in words[1:NODE_COUNT[words[0][0]] + 1]:
            if name != "0":
                found.setdefault(name, None)
    return list(found)


# Spectra and edges

def read_columns(path):
    """Columns of a wrdata file as (name, values) pairs; repeated names are kept."""
    try:
        names, data = measure.read_table(path)
    except MeasureError as error:
        raise EdgeNoiseError(str(error)) from None
    return list(zip(names, data.T.copy()))


def column(columns, name):
    """The one column called name; a missing or repeated name raises."""
    found = [values for key, values in columns if key == name]
    if len(found) != 1:
        raise EdgeNoiseError(f"{len(found)} columns named {name!r}")
    return found[0]


# ngspice's names for each device's thermal sources. The BSIM-CMG gate-tunnelling shot
# noise (igs, igd, igb, igbs, igbd) is left out: on a dynamic node that only its hold
# inductor keeps at the snapshot voltage it integrates over milliseconds instead of the edge,
# while its nA over a 10 ps edge is negligible.
THERMAL_SOURCES = {"n": ("id", "corl", "rd", "rs", "rg"), "r": ("thermal",)}


def kept_vectors(devices):
    names = []
    for device in devices:
        names += [f"onoise_{device}", f"onoise_{device}_1overf"]
        names += [f"onoise_{device}_{source}" for source in THERMAL_SOURCES[device[0]]]
    return names


def stage_spectra(columns, devices):
    """Thermal and flicker output spectra in V^2/Hz of the given devices, and the frequencies."""
    frequency = columns[0][1]
    if columns[0][0] != "frequency":
        raise EdgeNoiseError(f"first column is {columns[0][0]!r}, not frequency")
    if not devices:
        raise EdgeNoiseError("no devices named for the stage")
    thermal = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    for device in devices:
        total = column(columns, f"onoise_{device}")
        one_over_f = column(columns, f"onoise_{device}_1overf")
        own = sum(column(columns, f"onoise_{device}_{source}") for source in THERMAL_SOURCES[device[0]])
        if np.any(total < 0) or np.any(one_over_f < 0) or np.any(own < 0):
            raise EdgeNoiseError(f"negative power spectrum for {device}")
        # ngspice lists some sources twice and writes only the first, so a device with noise
        # but none in its thermal sources means it wrote a silent copy
        if np.max(total) > 0 and not np.all(own + one_over_f <= total * (1 + 1e-6) + 1e-40):
            raise EdgeNoiseError(f"{device}: sources exceed the device's total")
        if np.max(total) > 0 and np.max(own) <= 0:
            raise EdgeNoiseError(f"{device}: no thermal noise among its sources")
        thermal += own
        flicker += one_over_f
    return frequency, thermal, flicker


def integrate(frequency, spectrum, fall=FALL):
    """rms of a one-sided power spectrum and the frequency where the integral stops.

    The integral runs from the first point to where the spectrum, past its peak, has
    fallen by fall; a spectrum that never falls that far raises. Integration is
    trapezoidal in log frequency, so a log grid of 20 points a decade is good to 0.1 %.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 3:
        raise EdgeNoiseError("spectrum and frequency axis differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(spectrum))):
        raise EdgeNoiseError("spectrum is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise EdgeNoiseError("frequency axis is not positive and increasing")
    if np.any(spectrum < -1e-12 * spectrum.max()):
        raise EdgeNoiseError("negative power spectral density")
    peak = int(np.argmax(spectrum))
    if spectrum[peak] <= 0:
        raise EdgeNoiseError("spectrum is zero")
    below = np.nonzero(spectrum[peak:] <= fall * spectrum[peak])[0]
    if len(below) == 0:
        raise EdgeNoiseError(f"spectrum falls only to {spectrum[-1] / spectrum[peak]:.2g} of its "
                             f"peak by {frequency[-1]:.3g} Hz")
    stop = peak + int(below[0])
    log_f = np.log(frequency[:stop + 1])
    density = np.clip(spectrum[:stop + 1], 0, None) * frequency[:stop + 1]
    variance = float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(log_f)))
    return math.sqrt(variance), float(frequency[stop])


def corner_frequency(frequency, spectrum):
    """First frequency past the peak where a power spectrum has halved, its -3 dB point."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    peak = int(np.argmax(spectrum))
    below = np.nonzero(spectrum[peak:] <= 0.5 * spectrum[peak])[0]
    if len(below) == 0:
        raise EdgeNoiseError("spectrum never falls 3 dB below its peak")
    index = peak + int(below[0])
    # interpolate in log-log between the bracketing points
    if index == 0:
        return float(frequency[0])
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    s0, s1 = np.log(spectrum[index - 1]), np.log(spectrum[index])
    target = np.log(0.5 * spectrum[peak])
    return float(np.exp(f0 + (target - s0) * (f1 - f0) / (s1 - s0)))


def edge_at(t, v, level, direction, before=None, after=None):
    """Time and slew (V/s) of the last crossing before `before`, or the first after `after`.

    The slew is that of the sampled segment across the level.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = measure.crossings(t, v, level, direction)
    if before is not None:
        times = times[times < before]
        if len(times) == 0:
            raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing before {before:.4g} s")
        time = times[-1]
    elif after is not None:
        times = times[times > after]
        if len(times) == 0:
            raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing after {after:.4g} s")
        time = times[0]
    else:
        raise ValueError("give before or after")
    index = int(np.searchsorted(t, time, side="right"))
    index = min(max(index, 1), len(t) - 1)
    slew = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
    if slew * direction <= 0:
        raise MeasureError(f"slew at {time:.4g} s has the wrong sign")
    return float(time), float(slew)


def timing_sigma(sigma_v, slew):
    """rms timing noise in s from rms voltage noise and the slew at the crossing."""
    if not (sigma_v >= 0 and math.isfinite(sigma_v)):
        raise EdgeNoiseError(f"voltage noise {sigma_v} is not a finite non-negative number")
    if not (math.isfinite(slew) and slew != 0):
        raise EdgeNoiseError(f"slew {slew} is zero or not finite")
    return sigma_v / abs(slew)


def power_sum(values):
    values = list(values)
    if not values:
        raise EdgeNoiseError("nothing to sum")
    return math.sqrt(sum(value * value for value in values))


# Snapshot decks

@dataclasses.dataclass
class Stage:
    name: str
    part: str               # refbuf, divider or tdc
    output: str             # node whose crossing is the stage's edge
    direction: int
    inputs: tuple           # held by ideal sources; two nodes make a differential input
    devices: tuple          # flat device names whose noise is the stage's own
    probe: tuple = ()       # noise output nodes, the output by default


def values_at(waves, time, nodes):
    t = waves["time"]
    missing = [node for node in nodes if node not in waves]
    if missing:
        raise EdgeNoiseError(f"transient wrote no voltage for {', '.join(missing[:5])}")
    return {node: float(np.interp(time, t, waves[node])) for node in nodes}


def snapshot(flat, voltages, stage):
    """Element lines that hold every node at its switching-instant voltage, for one stage."""
    lines = []
    driven = set()
    for words in flat:
        if words[0].startswith("v"):
            plus, minus = words[1], words[2]
            if minus != "0":
                raise EdgeNoiseError(f"source {words[0]} is not grounded")
            driven.add(plus)
            if plus in stage.inputs:
                continue
            lines.append(f"{words[0]} {plus} 0 dc {voltages[plus]:.9g}")
        else:
            lines.append(" ".join(words))

    if len(stage.inputs) == 1:
        node = stage.inputs[0]
        lines.append(f"vnoisein {node} 0 dc {voltages[node]:.9g} ac 1")
    elif len(stage.inputs) == 2:
        plus, minus = stage.inputs
        common = 0.5 * (voltages[plus] + voltages[minus])
        lines += [f"vnoisecm noisecm 0 dc {common:.9g}",
                  f"vnoisein noisediff 0 dc {voltages[plus] - voltages[minus]:.9g} ac 1",
                  f"enoiseplus {plus} noisecm noisediff 0 0.5",
                  f"enoiseminus {minus} noisecm noisediff 0 -0.5"]
    else:
        raise EdgeNoiseError(f"stage {stage.name} has {len(stage.inputs)} inputs")

    held = [node for node in nodes_of(flat) if node not in driven and node not in stage.inputs]
    for index, node in enumerate(held):
        lines.append(f"lhold{index} {node} hold{index} {HOLD_HENRY:g}")
        lines.append(f"vhold{index} hold{index} 0 dc {voltages[node]:.9g}")

    probe = stage.probe or (stage.output,)
    if len(probe) == 1:
        lines.append(f"eprobe probe 0 {probe[0]} 0 1")
    else:
        lines.append(f"eprobe probe 0 {probe[0]} {probe[1]} 1")
    return "\n".join(lines) + "\n"


# Runs



def transient(design, workdir, circuit, params):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "circuit.sp").write_text("\n".join(" ".join(words) for words in circuit) + "\n")
    ngspice.run(TRAN_DECK, workdir, design, params)
    return waveforms(read_columns(workdir / "edge_waves.txt"))


def waveforms(columns):
    """Node voltages by name from wrdata columns, the first being time.

    ngspice writes the time vector twice; any other name that repeats with other values
    is left out, so using it raises.
    """
    if columns[0][0] != "time":
        raise EdgeNoiseError(f"first column is {columns[0][0]!r}, not time")
    named = measure.Waveforms()
    clashes = set()
    for name, values in columns:
        if name in named and not np.array_equal(named[name], values):
            clashes.add(name)
        named.setdefault(name, values)
    for name in clashes:
        del named[name]
    if np.any(np.diff(named["time"]) <= 0):
        raise EdgeNoiseError("time does not increase")
    return named


def stage_figures(columns, devices, slew):
    """Thermal and flicker noise of one stage from its spectra, in volts and seconds.

    The thermal part is integrated as in integrate(); the flicker part over the whole
    sweep. gain is the stage's voltage gain from its held input at the lowest frequency.
    """
    frequency, thermal, flicker = stage_spectra(columns, devices)
    sigma_v, bandwidth = integrate(frequency, thermal)
    flicker_v = math.sqrt(float(np.trapezoid(flicker * frequency, np.log(frequency))))
    output = column(columns, "onoise_spectrum")
    referred = column(columns, "inoise_spectrum")
    if not (output[0] > 0 and referred[0] > 0):
        raise EdgeNoiseError("no noise at the lowest frequency, so no gain")
    return {
        "sigma_v": sigma_v,
        "slew_v_per_s": slew,
        "sigma_t": timing_sigma(sigma_v, slew),
        "bandwidth_hz": bandwidth,
        "pole_hz": corner_frequency(frequency, thermal),
        "flicker_v": flicker_v,
        "flicker_t": timing_sigma(flicker_v, slew),
        "gain": math.sqrt(output[0] / referred[0]),
    }


def _noise_job(design, workdir, flat, voltages, stage, slew, params):
    """One stage's noise run and its figures."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "snapshot.sp").write_text(snapshot(flat, voltages, stage))
    kept = " ".join(kept_vectors(stage.devices))
    (workdir / "keep.sp").write_text(f".control\nset keep = ( onoise_spectrum inoise_spectrum {kept} )\n.endc\n")
    ngspice.run(NOISE_DECK, workdir, design, dict(params, fstart=F_START, fstop=F_STOP, points=POINTS))
    try:
        figures = stage_figures(read_columns(workdir / "spectra.txt"), stage.devices, slew)
    except EdgeNoiseError as error:
        raise EdgeNoiseError(f"{stage.name}: {error}; see {workdir / 'run.log'}") from None
    return dict(figures, part=stage.part)


# Paths

def reference_circuit():
    """Pin network, refbuf, TDC and rtflop; DIV rises with the reference source, so the
    middle taps cross a little after REFB."""
    taps = " ".join(f"q{k}" for k in range(16))
    lines = [
        "vdd vdd 0 {vdd}",
        "vref ref_source 0 pwl(0 0 {ref_start} 0 {ref_start+ref_edge} {vdd})",
        "rsource ref_source ref_pin {ref_rs}",
        "cpin ref_pin 0 {ref_cp}",
        "xrefbuf vdd 0 ref_pin refb refbuf",
        "vdiv div_source 0 pwl(0 0 {div_start} 0 {div_start+div_edge} {vdd})",
        "rdiv div_source div {rspread*div_rs}",
        f"xtdc vdd 0 div refb {taps} tdc",
        "vpclk pclk 0 0",
        "xrtflop vdd 0 refb pclk ckr rtflop",
        "cckr ckr 0 {cspread*1f}",
    ]
    lines += [f"cq{k} q{k} 0 {{cspread*1f}}" for k in range(16)]
    return [line.split() for line in lines]


def divider_circuit():
    """divbuf, presc23 and swallow from a DCO-like clock, loaded as in the loop: the TDC
    start on DIV (REFB held low), rtflop on PCLK, a logic input on every count bit."""
    taps = " ".join(f"q{k}" for k in range(16))
    lines = [
        "vdd vdd 0 {vdd}",
        "vclk clk_source 0 pulse(0 {vdd} 0 {clk_edge} {clk_edge} {0.5/fin-clk_edge} {1/fin})",
        "rclk clk_source clkin {rspread*200}",
        "xdivbuf vdd 0 clkin clk divbuf",
        "cwclk clk 0 {wiremult*cwire}",
        "vs0 s0 0 {sbit0*vdd}",
        "vs1 s1 0 {sbit1*vdd}",
        "vs2 s2 0 {sbit2*vdd}",
        "vsync sync_source 0 pwl(0 {vdd} {tsync} {vdd} {tsync+10p} 0)",
        "rsync sync_source sync {rspread*1k}",
        "xpre vdd 0 clk mc sync pclk presc23",
        "xswl vdd 0 pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 swallow",
        "cwpclk pclk 0 {wiremult*cwire}",
        "cwmc mc 0 {wiremult*cwire}",
        "vrefb refb 0 0",
        "xrtflop vdd 0 refb pclk ckr rtflop",
        "cckr ckr 0 {cspread*1f}",
        f"xtdc vdd 0 div refb {taps} tdc",
    ]
    lines += [f"cq{k} q{k} 0 {{cspread*1f}}" for k in range(16)]
    for bit in range(5):
        lines += [f"nl{bit}p cnt{bit}l cnt{bit} vdd vdd pmos_lvt nfin=1 l=42n",
                  f"nl{bit}n cnt{bit}l cnt{bit} 0 0 nmos_lvt nfin=1 l=42n",
                  f"cwcnt{bit} cnt{bit} 0 {{2*wiremult*cwire}}"]
    return [line.split() for line in lines]


def _devices(path, *names):
    return tuple(f"n.{path}.{name}" for name in names)


REFBUF_STAGES = [
    Stage("ref_rs", "refbuf", "ref_pin", +1, ("ref_source",), ("rsource",)),
    Stage("refbuf_n1", "refbuf", "xrefbuf.n1", -1, ("ref_pin",), _devices("xrefbuf", "nmp1", "nmn1")),
    Stage("refbuf_n2", "refbuf", "xrefbuf.n2", +1, ("xrefbuf.n1",), _devices("xrefbuf", "nmp2", "nmn2")),
    Stage("refbuf_n3", "refbuf", "xrefbuf.n3", -1, ("xrefbuf.n2",), _devices("xrefbuf", "nmp3", "nmn3")),
    Stage("refbuf_out", "refbuf", "refb", +1, ("xrefbuf.n3",), _devices("xrefbuf", "nmp4", "nmn4")),
]

# DIV rises on the PCLK rising edge that a DCO rising edge launches through divbuf and the
# prescaler's first flop (y1 falls, a rises); the other gates on those nodes are held.
DIVIDER_STAGES = [
    Stage("divbuf_a", "divider", "xdivbuf.a", -1, ("clkin",), _devices("xdivbuf", "nmp1", "nmn1")),
    Stage("divbuf_out", "divider", "clk", +1, ("xdivbuf.a",), _devices("xdivbuf", "nmp2", "nmn2")),
    Stage("presc23_y1", "divider", "xpre.y1", -1, ("clk",), _devices("xpre", "nm2p", "nm2nx", "nm2nc")),
    Stage("presc23_a", "divider", "xpre.a", +1, ("xpre.y1",), _devices("xpre", "nm3p", "nm3nc", "nm3ny", "nm3s")),
    Stage("presc23_ab", "divider", "xpre.ab", -1, ("xpre.a",), _devices("xpre", "nm7p", "nm7n")),
    Stage("presc23_out", "divider", "pclk", +1, ("xpre.ab",), _devices("xpre", "nm8p", "nm8n")),
    Stage("swallow_divb", "divider", "xswl.divb", -1, ("pclk",),
          _devices("xswl", "ndf3p", "ndf3c", "ndf3y", "ndrst", "ndkp")),
    Stage("swallow_div", "divider", "div", +1, ("xswl.divb",), _devices("xswl", "ndoip", "ndoin")),
]


def tap_stages(tap=DECIDING_TAP):
    """The chain stages in front of a tap pair, and the pair's sense core.

    Odd flops take the complement tap on their positive input, so a core's inputs are
    always (falling tap, rising tap).
    """
    true_dir = +1 if tap % 2 else -1
    falling, rising = _tap_pair(tap)
    sense = f"xtdc.xf{tap}.xsense"
    return [
        Stage(f"tdc_s{tap}", "tdc", f"xtdc.t{tap}", true_dir, (f"xtdc.t{tap - 1}",),
              _devices(f"xtdc.xs{tap}", "nmp", "nmn")),
        Stage(f"tdc_c{tap}", "tdc", f"xtdc.c{tap}", -true_dir, (f"xtdc.c{tap - 1}",),
              _devices(f"xtdc.xc{tap}", "nmp", "nmn")),
        Stage(f"tdc_sense{tap}", "tdc", f"{sense}.left", -1, (falling, rising),
              _devices(sense, "nmtail", "nmip", "nmim", "nmbl", "nmbr", "nmnl", "nmnr", "nmpl",
                       "nmpr", "nmrol", "nmror", "nmrl", "nmrr"),
              probe=(f"{sense}.left", f"{sense}.right")),
    ]


def chain_stages(tap=DECIDING_TAP):
    """The splitter and every chain stage ahead of the stage in front of a tap."""
    stages = [Stage("tdc_split_true", "tdc_chain", "xtdc.strue", +1, ("div",),
                    _devices("xtdc", "nmsplitn", "nmsplitp")),
              Stage("tdc_split_comp", "tdc_chain", "xtdc.scomp", -1, ("div",),
                    _devices("xtdc", "nmsplitinvp", "nmsplitinvn"))]
    for k in range(tap):
        true_dir = +1 if k % 2 else -1
        before_true, before_comp = (f"xtdc.t{k - 1}", f"xtdc.c{k - 1}") if k else ("xtdc.strue", "xtdc.scomp")
        stages += [Stage(f"tdc_s{k}", "tdc_chain", f"xtdc.t{k}", true_dir, (before_true,),
                         _devices(f"xtdc.xs{k}", "nmp", "nmn")),
                   Stage(f"tdc_c{k}", "tdc_chain", f"xtdc.c{k}", -true_dir, (before_comp,),
                         _devices(f"xtdc.xc{k}", "nmp", "nmn"))]
    return stages


def pair_weights(true_slew, comp_slew):
    """How far the tap pair's crossing moves when the true or the complement tap is late by one
    second; the two add to one."""
    if true_slew * comp_slew >= 0:
        raise EdgeNoiseError("the tap pair does not cross: its slews have the same sign")
    span = true_slew - comp_slew
    return true_slew / span, -comp_slew / span


def chain_terms(chain, results, weights):
    """Each chain stage's timing noise as it moves the tap pair's crossing, in chain order."""
    true_weight, comp_weight = weights
    terms = []
    for stage in chain:
        on_true = stage.output == "xtdc.strue" or stage.output.startswith("xtdc.t")
        terms.append((true_weight if on_true else comp_weight) * results[stage.name]["sigma_t"])
    return terms


def walk_back(waves, stages, last_time, level):
    """Crossing time and slew of each stage's edge, walking back from the last stage's edge
    so each is the last crossing in its direction before the next stage's."""
    edges = {}
    before = last_time + 1e-15
    for stage in reversed(stages):
        time, slew = edge_at(waves["time"], waves[stage.output], level, stage.direction, before=before)
        edges[stage.name] = (time, slew)
        before = time
    return edges


def _tap_pair(tap):
    return (f"xtdc.c{tap}", f"xtdc.t{tap}") if tap % 2 else (f"xtdc.t{tap}", f"xtdc.c{tap}")


def decision_instant(waves, tap, level, after):
    """Mid-integration of a sense core: the common mode of its drains falls through level."""
    sense = f"xtdc.xf{tap}.xsense"
    common = 0.5 * (waves[f"{sense}.left"] + waves[f"{sense}.right"])
    return edge_at(waves["time"], common, level, -1, after=after)[0]


def tap_crossing(waves, tap, after):
    """Time and slew of (falling tap - rising tap) through zero."""
    falling, rising = _tap_pair(tap)
    return edge_at(waves["time"], waves[falling] - waves[rising], 0.0, -1, after=after)


def imbalance(waves, tap, level, after):
    """A sense core's drain difference (left - right) at its mid-integration, and that instant."""
    sense = f"xtdc.xf{tap}.xsense"
    instant = decision_instant(waves, tap, level, after)
    difference = waves[f"{sense}.left"] - waves[f"{sense}.right"]
    return float(np.interp(instant, waves["time"], difference)), instant


def next_guess(points, step, slope_sign=-1.0, reach=10):
    """Next DIV start of the search for a balanced decision, from (start, imbalance) pairs.

    From one run it steps by `step` against the imbalance, taking the slope's sign as
    slope_sign. From two it takes the secant through the last two, at most `reach` steps
    away. Once the imbalance has changed sign it takes the regula falsi point of the closest
    pair of opposite sign, kept a tenth of the pair's width from either end so the bracket
    always shrinks.
    """
    if not points:
        raise EdgeNoiseError("no runs to search from")
    ordered = sorted(points)
    pairs = [k for k in range(len(ordered) - 1) if ordered[k][1] * ordered[k + 1][1] < 0]
    if pairs:
        (low, low_value), (high, high_value) = ordered[pairs[0]], ordered[pairs[0] + 1]
        guess = low - low_value * (high - low) / (high_value - low_value)
        margin = 0.1 * (high - low)
        return float(min(max(guess, low + margin), high - margin))

    start, value = points[-1]
    if len(points) > 1:
        previous, previous_value = points[-2]
        if start != previous and value != previous_value:
            slope = (value - previous_value) / (start - previous)
            move = -value / slope
            if abs(move) > reach * step:
                move = math.copysign(reach * step, move)
            return float(start + move)
    return float(start - np.sign(value) * slope_sign * step)


def _reference_params(div_start=SETTLE):
    start = SETTLE
    return {"ref_start": start, "ref_edge": REF_EDGE, "div_start": div_start, "div_edge": DIV_EDGE,
            "div_rs": DIV_RS, "tran_step": TRAN_STEP, "tran_start": min(start, div_start) - 50e-12,
            "tran_stop": start + 250e-12, "tran_max": TRAN_MAX}


def _divider_params():
    release = divider.release_time(F_DIVIDER)
    launch = math.ceil(release * F_DIVIDER) / F_DIVIDER
    return release, {"fin": F_DIVIDER, "clk_edge": CLK_EDGE, "tsync": release,
                     "tran_step": TRAN_STEP, "tran_start": release,
                     "tran_stop": launch + DIV_LATEST, "tran_max": TRAN_MAX, **divider.s_bits(N_DIVIDER)}


def divider_edge(waves, release, level):
    """Time of the first DIV rising edge after the sync release."""
    try:
        return edge_at(waves["time"], waves["div"], level, +1, after=release)[0]
    except MeasureError:
        raise EdgeNoiseError(f"DIV does not rise between the release at {release:.4g} s and the "
                             f"record's end at {waves['time'][-1]:.4g} s") from None


def _stage_jobs(pool, design, workdir, flat, waves, stages, edges, params):
    nodes = nodes_of(flat)
    return {stage.name: pool.submit(_noise_job, design, workdir / stage.name, flat,
                                    values_at(waves, edges[stage.name][0], nodes), stage,
                                    edges[stage.name][1], params)
            for stage in stages}


def balance(design, workdir, pool, level, guess, runs=BALANCE_RUNS):
    """Search the DIV start that leaves the deciding sense core balanced at mid-integration.

    Returns the waves and imbalance of the balanced run and the imbalance's sensitivity to
    the DIV start (V/s), measured by one more run a small step later.
    """
    points = []
    start = guess
    for run in range(runs):
        waves = pool.submit(transient, design, workdir / f"search{run}", reference_circuit(),
                            _reference_params(start)).result()
        refb = edge_at(waves["time"], waves["refb"], level, +1, after=SETTLE)[0]
        value, _ = imbalance(waves, DECIDING_TAP, level, refb)
        points.append((start, value))
        if abs(value) <= BALANCE_FRACTION * level:
            break
        start = next_guess(points, BALANCE_STEP)
    else:
        raise EdgeNoiseError(f"no balanced decision in {runs} runs: {points}")

    nudged = pool.submit(transient, design, workdir / "sensitivity", reference_circuit(),
                         _reference_params(start + SENSITIVITY_STEP)).result()
    refb = edge_at(nudged["time"], nudged["refb"], level, +1, after=SETTLE)[0]
    sensitivity = (imbalance(nudged, DECIDING_TAP, level, refb)[0] - value) / SENSITIVITY_STEP
    return waves, value, sensitivity, points


def estimate(design, workdir):
    """rms thermal timing noise in s of the REFB edge, the DIV edge and the TDC decision."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    level = design.corner.vdd / 2
    library = cell_library()
    start_cpu = ngspice.child_cpu()

    release, divider_params = _divider_params()
    reference_flat = flatten(reference_circuit(), library)
    divider_flat = flatten(divider_circuit(), library)
    chain_true, chain_comp, sense = tap_stages()
    jobs = {}
    with ngspice.workers(2) as pool:
        probe_run = pool.submit(transient, design, workdir / "reference_probe", reference_circuit(),
                                _reference_params())
        divider_run = pool.submit(transient, design, workdir / "divider", divider_circuit(),
                                  divider_params)

        waves = divider_run.result()
        div_edge = divider_edge(waves, release, level)
        edges = walk_back(waves, DIVIDER_STAGES, div_edge, level)
        jobs.update(_stage_jobs(pool, design, workdir, divider_flat, waves, DIVIDER_STAGES, edges,
                                divider_params))

        # First guess: move DIV so the deciding taps cross at the core's mid-integration.
        waves = probe_run.result()
        refb = edge_at(waves["time"], waves["refb"], level, +1, after=SETTLE)[0]
        lag = decision_instant(waves, DECIDING_TAP, level, refb) - tap_crossing(waves, DECIDING_TAP, SETTLE)[0]
        waves, residual, sensitivity, points = balance(design, workdir, pool, level, SETTLE + lag)
        reference_params = _reference_params(points[-1][0])
        # With slow wires the balanced DIV start comes before REFB's, so the chain's
        # edges are looked for from whichever starts first.
        chain_from = min(SETTLE, points[-1][0])

        refb = edge_at(waves["time"], waves["refb"], level, +1, after=SETTLE)[0]
        edges = walk_back(waves, REFBUF_STAGES, refb, level)
        jobs.update(_stage_jobs(pool, design, workdir, reference_flat, waves, REFBUF_STAGES, edges,
                                reference_params))
        tap_edges = {stage.name: edge_at(waves["time"], waves[stage.output], level, stage.direction,
                                         after=chain_from)
                     for stage in (chain_true, chain_comp)}
        jobs.update(_stage_jobs(pool, design, workdir, reference_flat, waves, (chain_true, chain_comp),
                                tap_edges, reference_params))
        chain = chain_stages()
        chain_edges = {stage.name: edge_at(waves["time"], waves[stage.output], level, stage.direction,
                                           after=chain_from)
                       for stage in chain}
        jobs.update(_stage_jobs(pool, design, workdir, reference_flat, waves, chain, chain_edges,
                                reference_params))
        decision = imbalance(waves, DECIDING_TAP, level, refb)[1]
        crossing, input_slew = tap_crossing(waves, DECIDING_TAP, chain_from)
        jobs.update(_stage_jobs(pool, design, workdir, reference_flat, waves, (sense,),
                                {sense.name: (decision, sensitivity)}, reference_params))
        results = {name: job.result() for name, job in jobs.items()}

    stages = {stage.name: results[stage.name] for stage in REFBUF_STAGES + DIVIDER_STAGES}

    # The pair decides where the tap difference crosses zero, so both taps' noise voltages
    # add on the difference and divide by its slew.
    pair_v = power_sum([results[chain_true.name]["sigma_v"], results[chain_comp.name]["sigma_v"]])
    pair_slew = tap_edges[chain_true.name][1] - tap_edges[chain_comp.name][1]
    pair_t = timing_sigma(pair_v, pair_slew)
    for stage in (chain_true, chain_comp):
        stages[stage.name] = dict(results[stage.name],
                                  sigma_t_in_pair=timing_sigma(results[stage.name]["sigma_v"], pair_slew))

    # Every stage ahead of the pair delays its own chain's tap, which moves the crossing by
    # the pair's weight for that chain.
    weights = pair_weights(tap_edges[chain_true.name][1], tap_edges[chain_comp.name][1])
    for stage, term in zip(chain, chain_terms(chain, results, weights)):
        stages[stage.name] = dict(results[stage.name], sigma_t_in_pair=term)

    # The core's drain-difference noise at mid-integration over that difference's sensitivity
    # to the DIV timing is its timing noise. Times the tap slew, it is input-referred.
    core = results[sense.name]
    stages[sense.name] = dict(core, sigma_vin=core["sigma_t"] * abs(input_slew),
                              input_slew_v_per_s=input_slew, residual_v=residual,
                              decision_after_refb_s=decision - refb, crossing_after_refb_s=crossing - refb,
                              search=points)

    return {
        "refbuf": power_sum(stages[stage.name]["sigma_t"] for stage in REFBUF_STAGES),
        "divider": power_sum(stages[stage.name]["sigma_t"] for stage in DIVIDER_STAGES),
        "tdc": power_sum([pair_t, stages[sense.name]["sigma_t"]]),
        "tdc_pair": pair_t,
        "tdc_chain": power_sum(stages[stage.name]["sigma_t_in_pair"] for stage in chain),
        "stages": stages,
        "corner": design.corner.name,
        "cpu_s": ngspice.child_cpu() - start_cpu,
    }


def report(result):
    lines = [f"edge noise at {result['corner']} (estimate from .noise at the switching instants)"]
    for name, stage in result["stages"].items():
        lines.append(f"  {name:14s} {stage['part']:8s} sigma_t {stage['sigma_t'] * 1e15:8.2f} fs"
                     f"  sigma_v {stage['sigma_v'] * 1e3:7.3f} mV  slew {abs(stage['slew_v_per_s']) * 1e-9:7.2f} V/ns"
                     f"  pole {stage['pole_hz']:.3g} Hz  to {stage['bandwidth_hz']:.3g} Hz  flicker {stage['flicker_t'] * 1e15:7.2f} fs")
    for part in ("refbuf", "divider", "tdc", "tdc_chain"):
        lines.append(f"{part}_fs = {result[part] * 1e15:.2f}")
    lines.append(f"edgenoise_cpu_s = {result['cpu_s']:.1f}")
    return "\n".join(lines)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_0p665v_125c")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "edgenoise"))
    args = parser.parse_args(argv)
    workdir = pathlib.Path(args.workdir) / args.corner
    design = ngspice.Design.standalone(args.corner, workdir)
    print(report(estimate(design, workdir)))


if __name__ == "__main__":
    main()
