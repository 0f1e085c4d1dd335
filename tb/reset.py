"""The Icarus reset test: pll_ctrl alone from power-up, counting output bits still unknown."""

import pathlib
import re
import subprocess

from .run import ROOT, BenchError, build, sources

BENCH = ROOT / "tb" / "reset_tb.sv"
SAMPLES = 5

# Anything that gives a register a value before reset would hide a missing reset.
INITIAL = re.compile(r"^\s*initial\b")
STORAGE = re.compile(r"^\s*(?:logic|reg|bit|byte|shortint|int|integer|longint)\b[^;=()]*=[^=]")
TWO_STATE = re.compile(r"^\s*(?:bit|byte|shortint|longint)\b")


def initialised(files):
    """Lines outside functions that set a value at declaration or in an initial block."""
    found = []
    for path in files:
        inside = False
        for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
            code = line.split("//")[0]
            if re.search(r"\bfunction\b", code) and not re.search(r"\bendfunction\b", code):
                inside = True
            if re.search(r"\bendfunction\b", code):
                inside = False
                continue
            if inside or re.search(r"\b(?:localparam|parameter)\b", code):
                continue
            if INITIAL.search(code) or STORAGE.search(code) or TWO_STATE.search(code):
                found.append(f"{pathlib.Path(path).name}:{number}: {line.strip()}")
    return found


def unknowns(workdir, rtl=None):
    """Output bits still X or Z after reset, with the list of what was found.

    rtl replaces the product's source list, for a patched copy.
    """
    workdir = pathlib.Path(workdir)
    files = list(rtl or sources())
    image = build(workdir, [*files, BENCH], top="reset_tb")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300,
                            cwd=workdir)
    (workdir / "reset.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^samples (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or match is None or int(match.group(1)) != SAMPLES:
        raise BenchError(f"reset test did not finish (see {workdir / 'reset.log'})")
    listed = {}
    for line in result.stdout.splitlines():
        if line.startswith("unknown "):
            _, bit, when = line.split(None, 2)
            listed.setdefault(bit, when)
    found = [f"{bit} {when}" for bit, when in listed.items()]
    found += [f"initialised {line}" for line in initialised(files)]
    return len(found), found
