#!/usr/bin/env python3
"""The blocks, loop and logic benches at one corner, for signoff or by hand."""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys
import time

# scripts/ for fundax, and the project's root for model/ and tb/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fundax import ngspice  # noqa: E402
from tb import suite  # noqa: E402


MISMATCH_CORNER = "tt_0p70v_25c"
JITTER_N = 18
EDGES = ("refbuf", "divider", "tdc", "tdc_chain")


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def report_run(prefix, figures):
    """Every figure of one run under its prefix; the per-cycle record stays unprinted."""
    for name, value in figures.items():
        if name != "record":
            report(f"{prefix}_{name}", value)


# The transistor runs set the length of a whole signoff run, so the settling run beside
# each of them, and the blocks and logic benches, yield the CPU when signoff starts more
# runs than there are cores.
NICE = 5


def lowered(function, *args):
    os.nice(NICE)
    return function(*args)


def timed(label, function, *args):
    start = time.process_time()
    children = os.times()
    result = function(*args)
    after = os.times()
    cpu = (time.process_time() - start) + (after.children_user - children.children_user) \
        + (after.children_system - children.children_system)
    print(f"# {label}: {cpu:.0f} s CPU", flush=True)
    return result


def _converter(design, workdir):
    from fundax import tdc

    converter = timed("tdc", tdc.characterise, design, workdir / "tdc", None, *tdc.CORNER_WINDOW)
    # No row reads the threshold-offset run, which costs about 12 CPU-minutes at its 2 ps
    # step, so it runs at the typical corner only and CI keeps inside its time.
    # `make tdc-mismatch CORNER=...` runs it at any corner.
    if design.corner.name != MISMATCH_CORNER:
        print(f"# tdc mismatch: not run, held at {MISMATCH_CORNER} only", flush=True)
        return converter, None
    return converter, timed("tdc mismatch", tdc.mismatch, design, workdir / "tdc_mismatch", converter)


def blocks(design, workdir):
    from fundax import chain, dco, divider

    # The TDC needs nothing from the DCO, so its runs go beside the DCO's.
    with ngspice.workers(1) as pool:
        converting = pool.submit(_converter, design, workdir)

        bands = timed("dco bands", dco.bands, design, workdir / "dco")
        for name in ("dco_fmin_ghz", "dco_fmax_ghz", "dco_overlap_pct"):
            report(name, bands[name])
        report("dco_cap_step_mhz", bands["cap_step_hz"] / 1e6)
        report("dco_carry_step_mhz", bands["carry_step_hz"] / 1e6)
        report("dco_fine_span_steps", bands["fine_span_steps"])
        report("dco_step_err_codes", bands["step_err_codes"])
        leg, cap, fine = bands["step_codes_at"]
        print(f"# dco: band sweep at a {bands['step_s'] * 1e12:.2f} ps maximum step and trtol {bands['trtol']}, "
              f"halved to {bands['half_step_s'] * 1e12:.2f} ps at leg {leg}, cap {cap}, fine {fine}: "
              f"{bands['step_f_hz'] / 1e9:.5f} to {bands['half_step_f_hz'] / 1e9:.5f} GHz", flush=True)

        # The prescaler must toggle at 1.15 times this corner's own highest DCO frequency.
        f_top = 1.15 * bands["dco_fmax_ghz"] * 1e9
        counts = timed("divider", divider.counts, design, workdir / "divider", f_top)
        for name, value in counts.items():
            report(f"div_{name}", value)
        retime = timed("retime", divider.retime, design, workdir / "retime")
        report("div_retime_margin_ps", retime["margin_ps"])

        # The power row is held only at its own corners, and the chain costs about 8
        # CPU-minutes, so it runs there alone. Where no band reaches 4.5 GHz the range_high
        # row already fails, and the chain has nothing to run at.
        if design.corner.name not in ngspice.row_corners("power"):
            print("# chain: not run, the power row is not held at this corner", flush=True)
        elif bands["dco_fmax_ghz"] * 1e9 < chain.F_POWER:
            print(f"# chain: not run, the DCO tops out at {bands['dco_fmax_ghz']:.4g} GHz", flush=True)
        else:
            power = timed("chain", chain.power, design, workdir / "chain")
            for name, value in power.items():
                report(f"chain_{name}", value)

        converter, matching = converting.result()

    for name in ("lsb_ps", "offset_ps", "range_ps", "monotonic", "dnl_max_lsb", "power_mw"):
        report(f"tdc_{name}", converter[name])
    report("tdc_refbuf_power_mw", converter["refbuf_power_mw"])
    if matching is not None:
        for name in ("monotonic", "dnl_max_lsb", "lsb_min_ps", "lsb_max_ps", "step_lsb"):
            report(f"tdc_mis_{name}", matching[name])

    # the model with the RTL, from this corner's figures, and beside it the noise sources
    # where the jitter row is held
    params = plant(bands, converter, counts, retime)
    if design.corner.name not in ngspice.row_corners("jitter"):
        timed("model with the RTL", suite.model, params, workdir / "model", report)
        print("# jitter: not run, the jitter row is not held at this corner", flush=True)
        return
    from fundax.dconoise import NoiseError as DcoNoiseError
    from fundax.edgenoise import EdgeNoiseError
    from fundax.measure import MeasureError
    from model.noise import NoiseError
    from model.plant import ModelError

    with ngspice.workers(1) as pool:
        sourcing = pool.submit(timed, "noise sources", noise_sources, design, workdir, params)
        settings = timed("model with the RTL", suite.model, params, workdir / "model", report)
        # A ring that cannot reach 4.5 GHz, a loop that never locks there or a noise record
        # that cannot be read leaves the jitter row without a figure, which fails it; the
        # other rows are printed above.
        try:
            dco_noise, edges = sourcing.result()
            jitter(params, settings, dco_noise, edges, workdir)
        except (ModelError, NoiseError, DcoNoiseError, EdgeNoiseError, MeasureError) as error:
            print(f"# jitter: no figure: {error}", flush=True)


def noise_sources(design, workdir, params):
    """The DCO's phase noise near 4.5 GHz and the edges' thermal timing noise."""
    from fundax import dconoise, edgenoise
    from model import channels

    codes = channels.codes(params.dco, JITTER_N)
    dco_noise = timed("dco noise", dconoise.estimate, design, workdir / "dco_noise", *codes)
    dco_noise["codes"] = codes
    edges = timed("edge noise", edgenoise.estimate, design, workdir / "edge_noise")
    return dco_noise, edges


def jitter(params, settings, dco_noise, edges, workdir):
    """Integrated jitter at N = 18 over every locked setting the model met there; the worst."""
    import json

    from model import noise, zdomain

    leg, cap, fine = dco_noise["codes"]
    print(f"# jitter: DCO noise at leg {leg}, cap {cap}, fine {fine}, "
          f"{dco_noise['f_hz'] / 1e9:.4f} GHz: L(1 MHz) {dconoise_dbc(dco_noise, 1e6):.1f} dBc/Hz, "
          f"L(100 kHz) {dconoise_dbc(dco_noise, 1e5):.1f} dBc/Hz (estimated from ISF and .noise)",
          flush=True)
    sources = {}
    loops = {}
    for setting in settings:
        if setting["n"] != JITTER_N:
            continue
        kp, ki = zdomain.gains(setting["kp"], setting["ki"], setting["loop_gain"])
        loops[setting["label"]] = noise.Loop(kp, ki, setting["late"], JITTER_N)
        sources[setting["label"]] = noise.Sources(
            dco_noise["thermal"], dco_noise["flicker"], params.tdc.lsb,
            params.dco.fine_gain(setting["leg"], setting["cap"], setting["fine"]),
            {name: edges[name] for name in EDGES})
    figures = {label: noise.jitter(loops[label], sources[label]) for label in loops}
    label, worst = noise.worst(figures)
    print(f"# jitter: worst of {len(figures)} settings at N = {JITTER_N}: {label}", flush=True)
    for name, value in worst.items():
        print(f"# jitter {name}: {value * 1e12:.3f} ps", flush=True)
    report("model_jitter_ps", worst["total"] * 1e12)

    # kept for the phase-noise plot of this corner
    record = {"label": label, "loop": dataclasses.asdict(loops[label]),
              "sources": dataclasses.asdict(sources[label]), "jitter_s": worst,
              "dco_noise": {key: dco_noise[key] for key in ("f_hz", "thermal", "flicker")}}
    (workdir / "jitter.json").write_text(json.dumps(record, indent=1))


def dconoise_dbc(dco_noise, offset):
    from fundax import dconoise

    return dconoise.phase_noise_dbc(dco_noise, offset)


def plant(bands, converter, counts, retime):
    from model.params import fit_dco, plant_params

    params = plant_params(bands, converter, counts, retime)
    _, fit = fit_dco(bands["points_hz"])
    print(f"# model: DCO table within {fit['error_max_pct']:.3f} % of the band sweep, "
          f"worst at leg, cap, fine {fit['error_worst_at']}; start_cycles {params.start_cycles}, "
          f"DIV delay {params.div_delay * 1e12:.1f} ps, CKR delay {params.ckr_delay * 1e12:.1f} ps, "
          f"TDC LSB {params.tdc.lsb * 1e12:.2f} ps", flush=True)
    return params


def logic(design, workdir):
    """The logic bench: the tt plant from its own block benches, then the RTL around it."""
    from fundax import dco, divider, tdc

    bands = timed("dco bands", dco.bands, design, workdir / "dco")
    converter = timed("tdc", tdc.characterise, design, workdir / "tdc", None, *tdc.CORNER_WINDOW)
    counts = timed("divider", divider.counts, design, workdir / "divider",
                   1.15 * bands["dco_fmax_ghz"] * 1e9)
    retime = timed("retime", divider.retime, design, workdir / "retime")
    params = plant(bands, converter, counts, retime)
    timed("reset test and cocotb cases", suite.logic, params, workdir / "logic", report)


def loop(design, workdir):
    from fundax import loop as closed
    from fundax import preset as presets

    preset = timed("preset and fit", presets.loop_preset, design, workdir / "preset")
    for name in ("leg", "cap", "fine"):
        report(f"preset_{name}", preset[name])
    report("preset_f_ghz", preset["f_hz"] / 1e9)
    report("preset_kfine_mhz", preset["kfine_hz"] / 1e6)
    report("preset_kfine_step_mhz", preset["kfine_step_hz"] / 1e6)

    # The two runs share nothing but the preset, so they go side by side, one
    # single-threaded ngspice each, and the bench takes as long as the longer one.
    with ngspice.workers(2) as pool:
        settle = pool.submit(timed, "settling run", lowered, closed.settle, design, workdir / "settle", preset)
        tran = pool.submit(timed, "transistor run", closed.transistor, design, workdir / "tran", preset)
        concurrent.futures.wait([settle, tran])

    # a failed run still lets the other one print, then fails the bench
    failures = []
    for run, future in (("settle", settle), ("tran", tran)):
        if future.exception() is not None:
            failures.append(future.exception())
            continue
        report_run(run, future.result())
    if tran.exception() is None:
        check = settle.result()["record"] if settle.exception() is None else None
        comparison = timed("model step", closed.model_step, tran.result()["record"], check)
        report_run("step", comparison)
    if failures:
        raise failures[0]


def step(corner, workdir):
    """The loop bench's figures again from its finished runs, with the model repeated."""
    from fundax import loop as closed

    result, comparison = closed.replay(workdir, corner.vdd)
    report_run("tran", result)
    report_run("step", comparison)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "loop", "logic", "step"],
                        help="step reads a loop bench folder back and repeats only the model")
    parser.add_argument("--corner", default="tt_0p70v_25c", help="outside signoff only")
    parser.add_argument("--wires", default="1x", help="outside signoff only")
    parser.add_argument("--workdir", default=None, help="outside signoff only")
    args = parser.parse_args()

    # a finished folder keeps its own header and cell files
    if args.bench == "step":
        step(ngspice.corners()[args.corner], pathlib.Path(args.workdir or f"build/loop/{args.corner}"))
        return

    design = ngspice.Design.from_signoff()
    if design is None:
        workdir = pathlib.Path(args.workdir or f"build/{args.bench}/{args.corner}")
        design = ngspice.Design.standalone(args.corner, workdir, args.wires)
    else:
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    workdir = workdir.resolve()
    print(f"# {args.bench} at {design.corner.name}", flush=True)
    start = time.process_time()
    if args.bench == "loop":
        loop(design, workdir)
    elif args.bench == "logic":
        os.nice(NICE)
        logic(design, workdir)
    else:
        os.nice(NICE)
        blocks(design, workdir)
    children = os.times()
    total = time.process_time() - start + children.children_user + children.children_system
    print(f"# {args.bench}: {total:.0f} s CPU in all", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, suite.run.BenchError) as error:
        print(f"# simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
