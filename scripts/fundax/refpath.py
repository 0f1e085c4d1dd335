#!/usr/bin/env python3
"""Reference path (pin, refbuf, TDC, rtflop) over many REFB edges at the loop deck's step."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fundax import ngspice  # noqa: E402
from fundax.loop import MAX_STEP, REF_DELAY, REF_EDGE  # noqa: E402

DECK = "benches/refpath.sp"
T_REF = 500e-12
CYCLES = 60

# DIV starts a little after the second source edge, so it is still low at the first REFB edge
# and its lead over REFB then grows by DIV_STEP a cycle, from about -5 ps to 170 ps at tt.
DIV_START = REF_DELAY + T_REF + 60e-12
DIV_STEP = 3e-12
DIV_EDGE = 20e-12
DIV_RS = 1000.0

# PCLK stand-in at a divide-by-3 prescaler rate
PCLK_START = REF_DELAY + 200e-12
PCLK_PERIOD = 750e-12
PCLK_HIGH = 230e-12
PCLK_EDGE = 20e-12


def params(max_step, cycles=CYCLES, div_shift=0.0):
    if not max_step > 0:
        raise ValueError(f"maximum step {max_step} is not positive")
    if cycles < 2:
        raise ValueError("the check needs the first edge and at least one with DIV running")
    return {
        "tref": T_REF, "ref_delay": REF_DELAY, "ref_edge": REF_EDGE, "cycles": cycles,
        "div_start": DIV_START + div_shift, "div_step": DIV_STEP, "div_edge": DIV_EDGE,
        "div_rs": DIV_RS, "pclk_start": PCLK_START, "pclk_period": PCLK_PERIOD,
        "pclk_high": PCLK_HIGH, "pclk_edge": PCLK_EDGE, "t_max": max_step,
    }


def edges(values, cycles):
    """REFB rising edges in a finished run; fewer than planned, or DIV early, raises."""
    try:
        first, last, div = values["refb_first"], values["refb_last"], values["div_first"]
    except KeyError as missing:
        raise ngspice.SimError(f"refpath deck printed no {missing.args[0]}") from None
    count = round((last - first) / T_REF) + 1
    if count != cycles:
        raise ngspice.SimError(f"REFB rose {count} times, expected {cycles}")
    if div <= first:
        raise ngspice.SimError("DIV rose before the first REFB edge")
    return count


def stop_reason(log):
    """The solver's own stop line from a run log, for the error message."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return ""
    for line in text.splitlines():
        if "timestep too small" in line.lower():
            return " (" + line[line.lower().index("timestep too small"):].strip() + ")"
    return ""


def check(design, workdir, max_step=MAX_STEP, cycles=CYCLES, div_shift=0.0):
    """Run the deck once; return the REFB edges passed and the CPU seconds."""
    before = os.times()
    try:
        values = ngspice.run(DECK, workdir, design, params(max_step, cycles, div_shift),
                             ["refb_first", "refb_last", "div_first"])
    except ngspice.SimError as error:
        raise ngspice.SimError(f"{error}{stop_reason(pathlib.Path(workdir) / 'run.log')}") from None
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return {"edges": edges(values, cycles), "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="all", help="corner name, or all")
    parser.add_argument("--step", type=float, default=MAX_STEP, help="maximum time step in s")
    parser.add_argument("--shift", type=float, default=0.0, help="DIV start shift in s")
    parser.add_argument("--workdir", default="build/refpath")
    args = parser.parse_args()
    names = list(ngspice.corners()) if args.corner == "all" else [args.corner]
    failed = 0
    for name in names:
        workdir = pathlib.Path(args.workdir) / f"{name}_{args.step * 1e12:g}ps"
        design = ngspice.Design.standalone(name, workdir)
        try:
            result = check(design, workdir / "run", args.step, div_shift=args.shift)
        except ngspice.SimError as error:
            print(f"refpath {name} at {args.step * 1e12:g} ps: FAIL {error}", flush=True)
            failed += 1
            continue
        print(f"refpath {name} at {args.step * 1e12:g} ps: {result['edges']} REFB edges, "
              f"{result['cpu_s']:.0f} s CPU", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
