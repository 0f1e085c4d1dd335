#!/usr/bin/env python3
"""The divider bench at one corner, then the model with the RTL from its figures."""

import argparse
import dataclasses
import json
import pathlib
import sys
import time
import tomllib

# scripts/ for fundax, and the project's root for model/ and tb/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fundax import divider, ngspice  # noqa: E402
from fundax.measure import MeasureError  # noqa: E402
from model.params import divider_params  # noqa: E402
from model.plant import ModelError  # noqa: E402
from tb import plantfile, run, suite  # noqa: E402

PLANTS = ngspice.ROOT / "tests" / "cases" / "plants"
BENCH = "blocks."


class RowError(ValueError):
    """A corner, limits file or set of figures that the rows can't be judged at or from."""


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_0p665v_125c")
    parser.add_argument("--workdir", type=pathlib.Path, default=None)
    parser.add_argument("--plant", type=pathlib.Path, default=None,
                        help="the corner's DCO table and TDC (default tests/cases/plants/CORNER.json)")
    return parser.parse_args(argv)


def measure(design, workdir):
    """The divider runs whose figures the blocks bench hands to the model."""
    power = divider.power_count(design, workdir / "divider")
    retime = divider.retime(design, workdir / "retime")
    return divider_params(power, retime)


def rows(limits, corner, figures):
    """Every row on a figure that the model run printed, held at corner: (name, figure, min, max)."""
    try:
        specs = tomllib.loads(limits.read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RowError(f"no rows in {limits}: {error}") from None
    found = []
    for spec in specs:
        figure = str(spec.get("figure", ""))
        if not figure.startswith(BENCH) or figure[len(BENCH):] not in figures:
            continue
        if corner not in spec.get("corners", [corner]):
            continue
        found.append((spec["name"], figure[len(BENCH):], spec.get("min"), spec.get("max")))
    if not found:
        raise RowError(f"no row of {limits} reads {', '.join(sorted(figures)) or 'any figure'}")
    return found


def misses(judged, figures):
    """The rows whose figure lies outside its bounds."""
    failed = []
    for name, figure, low, high in judged:
        value = figures[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            failed.append((name, figure, value, low, high))
    return failed


def describe(miss):
    name, figure, value, low, high = miss
    bounds = [f"at least {low:g}"] if low is not None else []
    bounds += [f"at most {high:g}"] if high is not None else []
    return f"miss: {name}: {figure} = {value:.6g}, {' and '.join(bounds)}"


def main(argv=None):
    args = parse(argv)
    workdir = (args.workdir or pathlib.Path(f"build/divider-model/{args.corner}")).resolve()
    saved = args.plant or PLANTS / f"{args.corner}.json"
    start = time.process_time()
    figures = {}

    def report(name, value):
        figures[name] = value
        print(f"{name} = {value:.6g}", flush=True)

    try:
        corner = ngspice.corners().get(args.corner)
        if corner is None:
            raise RowError(f"no corner {args.corner}")
        params = plantfile.load(saved)
        design = ngspice.Design.at(corner, workdir)
        measured = measure(design, workdir)
        print(f"# divider at {args.corner}: start_cycles {measured['start_cycles']}, "
              f"DIV delay {measured['div_delay'] * 1e12:.1f} ps, "
              f"CKR delay {measured['ckr_delay'] * 1e12:.1f} ps", flush=True)
        suite.model(dataclasses.replace(params, **measured), workdir / "model", report)
        judged = rows(ngspice.LIMITS, args.corner, figures)
    except (OSError, ImportError, json.JSONDecodeError, ngspice.SimError, MeasureError, ModelError,
            RowError, run.BenchError) as error:
        print(f"# divider model did not run: {error}", file=sys.stderr, flush=True)
        return 2

    failed = misses(judged, figures)
    for miss in failed:
        print(f"# {describe(miss)}", flush=True)
    print(f"# {len(judged)} rows ({', '.join(row[0] for row in judged)}), {len(failed)} missed "
          f"at {args.corner}")
    print(f"# divider model: {ngspice.child_cpu() + time.process_time() - start:.0f} s CPU", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
