"""Builds pll_ctrl in Icarus and runs cocotb tests of tb.cases around a given plant."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

from . import plantfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "pll_ctrl"


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or whose results can't be read."""


def sources():
    text = (ROOT / "rtl" / "rtl.mk").read_text()
    match = re.search(r"RTL_SOURCES\s*:=\s*((?:.*\\\n)*.*)", text)
    if not match:
        raise BenchError("no RTL_SOURCES in rtl/rtl.mk")
    return [ROOT / name for name in match.group(1).replace("\\\n", " ").split()]


def build(workdir, files=None, top=TOP, roots=()):
    """Compile the RTL, or the given files, for Icarus with a 1 ps step.

    roots names further top-level modules to elaborate beside top, such as one that dumps
    a VCD.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    commands = workdir / "cmds.f"
    commands.write_text("+timescale+1ps/1ps\n")
    image = workdir / f"{top}.vvp"
    tops = [option for root in (top, *roots) for option in ("-s", root)]
    result = subprocess.run(["iverilog", "-g2012", *tops, "-o", str(image), "-f", str(commands),
                             *map(str, files or sources())], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr[-3000:]}")
    return image


def _environment(workdir, plant, settings, tests):
    import cocotb_tools.config
    import find_libpython

    env = dict(os.environ)
    library = find_libpython.find_libpython()
    if not library:
        raise BenchError("no libpython for cocotb")
    env.update({
        "LIBPYTHON_LOC": library,
        "PYGPI_PYTHON_BIN": sys.executable,
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "scripts"), env.get("PYTHONPATH", "")]),
        "COCOTB_TOPLEVEL": TOP,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": "tb.cases",
        "COCOTB_TESTCASE": ",".join(tests),
        "COCOTB_RESULTS_FILE": str(workdir / "results.xml"),
        "COCOTB_RANDOM_SEED": "1",
        "FUNDAX_TB_PLANT": str(plant),
        "FUNDAX_TB_SETTINGS": str(settings),
        "FUNDAX_TB_RESULTS": str(workdir / "results.jsonl"),
    })
    env["PATH"] = os.pathsep.join([env.get("PATH", ""), str(cocotb_tools.config.libs_dir)])
    return env, cocotb_tools.config


def simulate(params, tests, workdir, settings=None, image=None, timeout=3600, dumps=False):
    """Run the named tests of tb.cases on one plant; returns every result record.

    Each test writes its checks and measures as JSON lines and ends with a line
    saying it is done, so a test that crashed or never ended shows up here. vvp
    writes no waveform unless dumps is set.
    """
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = image or build(workdir)
    plant = workdir / "plant.json"
    plantfile.dump(params, plant)
    options = workdir / "settings.json"
    options.write_text(json.dumps(settings or {}))
    results = workdir / "results.jsonl"
    results.unlink(missing_ok=True)

    env, config = _environment(workdir, plant, options, tests)
    command = ["vvp", "-M", str(config.libs_dir), "-m", config.lib_name("vpi", "icarus"), str(image),
               *([] if dumps else ["-none"])]
    with open(workdir / "sim.log", "w") as log:
        try:
            status = subprocess.run(command, cwd=workdir, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"simulation ran over {timeout} s (see {workdir / 'sim.log'})") from None
    if status != 0:
        raise BenchError(f"vvp exited with {status} (see {workdir / 'sim.log'})")

    records = read_results(results)
    finished = {record["case"] for record in records if record.get("done")}
    missing = [test for test in tests if test not in finished]
    if missing:
        raise BenchError(f"tests {', '.join(missing)} did not finish (see {workdir / 'sim.log'})")
    return records


def read_results(path):
    if not path.exists():
        raise BenchError(f"no results in {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path}:{number} is not a result record") from None
        if not isinstance(record, dict) or "case" not in record:
            raise BenchError(f"{path}:{number} has no case")
        records.append(record)
    return records
