#!/usr/bin/env python3
"""The whole loop on transistors, from preset codes with a phase error until it holds lock."""

import argparse
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fundax import loop, measure, ngspice  # noqa: E402
from fundax.preset import loop_preset  # noqa: E402

# About 100 cycles of acquisition and the 64-cycle window, with room to spare.
CYCLES = 200


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def run(design, workdir, cycles=CYCLES):
    workdir = pathlib.Path(workdir)
    preset = loop_preset(design, workdir / "preset")
    numbers = loop._numbers(preset)
    devices = loop.device_count(design, workdir / "count")
    waves, params = loop.record(design, workdir / "run", preset, numbers, "transistor", loop.START_ERROR,
                                hold=cycles, stop_at_lock=True)
    lock_point = params["lock_interval"]
    _, div_first, ref_first = loop._first_comparison(waves)
    refb, errors, codes = loop._per_cycle(waves, ref_first)
    index = measure.lock_index(errors, loop.LOCK_WINDOW, loop.LOCK_TOLERANCE)
    return {
        "corner": design.corner.name,
        "source": "schematic: every analog block on transistors, logic in Verilator through d_cosim",
        "devices": devices,
        "start_error_ps": float((ref_first - div_first - lock_point) * 1e12),
        "locked": int(index is not None),
        "lock_cycles": index,
        "lock_us": None if index is None else float(refb[index] - refb[0]) * 1e6,
        "tdc_lsb_ps": numbers["tdc_lsb_s"] * 1e12,
        "preset": {key: preset[key] for key in ("leg", "cap", "fine", "f_hz", "kfine_hz")},
        "refb_ns": [round(float(t) * 1e9, 4) for t in refb[:len(errors)]],
        "error_lsb": [int(e) for e in errors],
        "fine_code": [int(c) for c in codes],
    }


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    time_ns = result["refb_ns"]
    top.step(time_ns, result["error_lsb"], where="post", color="tab:blue")
    top.axhspan(-1, 1, color="tab:green", alpha=0.15)
    top.set_ylabel("TDC error (LSB)")
    bottom.step(time_ns, result["fine_code"], where="post", color="tab:red")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    if result["locked"]:
        end = time_ns[min(result["lock_cycles"], len(time_ns) - 1)]
        for axis in (top, bottom):
            axis.axvline(end, color="grey", linestyle="--")
    top.set_title(f"Lock on transistors, {result['corner']} (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--results", default="doc/results")
    args = parser.parse_args()
    workdir = pathlib.Path(f"build/lock-transistor/{args.corner}").resolve()
    design = ngspice.Design.standalone(args.corner, workdir)
    start = cpu_seconds()
    result = run(design, workdir, args.cycles)
    result["cpu_s"] = round(cpu_seconds() - start)
    results = pathlib.Path(args.results)
    results.mkdir(parents=True, exist_ok=True)
    name = f"lock_transistor_{args.corner}"
    (results / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    plot(result, results / f"{name}.png")
    print(f"locked = {result['locked']}")
    print(f"lock_cycles = {result['lock_cycles']}")
    print(f"cpu_s = {result['cpu_s']}")


if __name__ == "__main__":
    main()
