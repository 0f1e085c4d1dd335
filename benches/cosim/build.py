#!/usr/bin/env python3
"""Build a d_cosim library from SystemVerilog with ngspice's vlnggen."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

PORT = re.compile(r"VL_DATA\(\w*,\s*(\w+),\s*(\d+),\s*(\d+)\)")


def ports(header):
    return [match.group(1) for match in PORT.finditer(header.read_text())]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--inputs", required=True, help="input vectors in the order the deck lists them")
    parser.add_argument("--outputs", required=True, help="output vectors in the order the deck lists them")
    parser.add_argument("sources", nargs="+", type=pathlib.Path)
    args = parser.parse_args()

    output = args.output.resolve()
    work = output.with_suffix(".work")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = ["ngspice", "vlnggen", "--", "--top-module", args.top]
    command += [str(source.resolve()) for source in args.sources]
    result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (work / "vlnggen.log").write_text(result.stdout)
    objects = work / "_obj_dir"
    if result.returncode != 0 or "%Error" in result.stdout or not (work / ".so").exists():
        sys.exit(f"vlnggen failed; see {work / 'vlnggen.log'}")

    # vlnggen maps the deck's bit lists onto ports in the order of Verilator's
    # header, which sorts ports by C type, so check that it kept ours.
    for header, expected in (("inputs.h", args.inputs), ("outputs.h", args.outputs)):
        found = ports(objects / header)
        if found != expected.split(","):
            sys.exit(f"{header} lists {found}, expected {expected}")

    # Relink with -Bsymbolic: every library defines the same Vlng classes, and
    # two of them in one deck would otherwise bind to the first one loaded. The new
    # library replaces the old by a rename, so a running simulation keeps its copy.
    linked = output.with_suffix(".new")
    link = ["g++", "--shared", "-Wl,-Bsymbolic", str(objects / "verilator_shim.o"),
            str(objects / "verilated.o"), str(objects / "verilated_threads.o"),
            str(objects / "Vlng__ALL.a"), "-pthread", "-lpthread", "-o", str(linked)]
    subprocess.run(link, check=True)
    os.replace(linked, output)


if __name__ == "__main__":
    main()
