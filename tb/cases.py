"""cocotb tests of pll_ctrl around the plant that tb.run hands over."""

import functools
import json
import os
import pathlib
import traceback

import cocotb

from tb import plantfile
from tb.harness import ALIGN, CAL_START, CTRL, EN, NDIV, STATE, STATE_NAMES, Bench

class Results:
    """Checks and measures of one test, as JSON lines for tb.run."""

    def __init__(self, case, log=None):
        self.case = case
        self.path = pathlib.Path(os.environ["FUNDAX_TB_RESULTS"])
        self.log = log

    def _write(self, record):
        with open(self.path, "a") as handle:
            handle.write(json.dumps({"case": self.case, **record}) + "\n")

    def check(self, name, passed, detail=""):
        self._write({"check": name, "ok": bool(passed), "detail": str(detail)})
        if self.log is not None:
            self.log.info("%s %s: %s %s", self.case, "pass" if passed else "FAIL", name, detail)
        return bool(passed)

    def measure(self, name, value, **extra):
        self._write({"measure": name, "value": value, **extra})

    def done(self):
        self._write({"done": True})


def _plant():
    return plantfile.load(pathlib.Path(os.environ["FUNDAX_TB_PLANT"]))


def _settings():
    return json.loads(pathlib.Path(os.environ["FUNDAX_TB_SETTINGS"]).read_text())


def case(function):
    """A cocotb test that records a crash as a failed check and always closes its record."""

    @cocotb.test()
    @functools.wraps(function)
    async def test(dut):
        results = Results(function.__name__, dut._log)
        try:
            await function(dut, results)
        except Exception as error:  # noqa: BLE001
            results.check("case runs to its end", False,
                          f"{type(error).__name__}: {error} | {traceback.format_exc(limit=3)}")
        results.done()

    return test


# the harness's own test

@case
async def smoke(dut, results):
    bench = Bench(dut, _plant())
    await bench.reset()
    results.measure("idle_ckr", sum(bench.record.ckr))
    await bench.write(NDIV, 16)
    await bench.write(CTRL, EN | CAL_START)
    await bench.state_in((ALIGN,), 600)
    await bench.cycles(8)
    record = bench.record
    results.measure("states", sorted({STATE_NAMES[state] for state in record.states}))
    results.measure("ckr", sum(record.ckr))
    results.measure("cycles", len(record))
    results.measure("codes", list(bench.codes()))
    results.measure("plant_codes", list(record.codes[-1]))
    results.measure("ndiv", await bench.read(NDIV))
    results.measure("state", await bench.read(STATE))
