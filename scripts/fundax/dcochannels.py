#!/usr/bin/env python3
"""Whether the DCO's bands reach every channel, N = 14 to 18, at one corner."""

import argparse
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fundax import dco, ngspice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()

    workdir = pathlib.Path(args.workdir or f"build/dco-channels/{args.corner}").resolve()
    design = ngspice.Design.standalone(args.corner, workdir)
    start = time.process_time()
    ends, missed = dco.channel_check(design, workdir)
    for leg, (low, high) in enumerate(ends):
        print(f"# leg {leg}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    for f in missed:
        print(f"miss: channel N = {round(f / dco.F_REF)} ({f / 1e9:.3f} GHz): no band reaches it")
    print(f"# {len(dco.CHANNELS_HZ)} channels, {len(missed)} missed at {args.corner}")
    print(f"# dco channels: {ngspice.child_cpu() + time.process_time() - start:.0f} s CPU")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
