"""Named cases of the logic bench around a fixed plant file, without the block benches."""

import argparse
import json
import pathlib
import sys

from model.plant import ModelError

from . import plantfile, run, suite

PLANT = run.ROOT / "tests" / "cases" / "tb_plant.json"


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+", help="tests of tb.cases, such as bad_n")
    parser.add_argument("--plant", type=pathlib.Path, default=PLANT)
    parser.add_argument("--workdir", type=pathlib.Path, default=pathlib.Path("build/logic-cases"))
    parser.add_argument("--timeout", type=float, default=900, help="seconds for the vvp run")
    return parser.parse_args(argv)


def status(checks, misses):
    # A run that recorded no check has shown nothing, so it fails like a miss.
    return 0 if checks and not misses else 1


def main(argv=None):
    args = parse(argv)
    try:
        params = plantfile.load(args.plant)
        records = run.simulate(params, args.cases, args.workdir, timeout=args.timeout)
    except (run.BenchError, ModelError, OSError, json.JSONDecodeError, ImportError) as error:
        print(f"# logic cases did not run: {error}", file=sys.stderr, flush=True)
        return 2

    suite.write_outcomes(records)
    checks, misses = suite.tally(records)
    return status(checks, misses)


if __name__ == "__main__":
    sys.exit(main())
