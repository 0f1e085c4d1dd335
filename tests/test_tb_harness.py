"""Smoke test of the cocotb harness: pll_ctrl in Icarus around the plant, up to ALIGN."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb import plantfile, run  # noqa: E402
from tb.figures import relock_chain  # noqa: E402

PLANT = ROOT / "tests" / "cases" / "tb_plant.json"


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    records = run.simulate(plantfile.load(PLANT), ["smoke"], tmp_path_factory.mktemp("smoke"))
    return {record["measure"]: record["value"] for record in records if "measure" in record}


def test_ring_and_ckr_wait_for_the_start(smoke):
    assert smoke["idle_ckr"] == 0
    # one CKR a cycle from a few cycles after START on
    assert smoke["cycles"] - 40 < smoke["ckr"] < smoke["cycles"]


def test_start_up_runs_the_search_on_the_plant(smoke):
    assert {"START", "LEGSEL", "SEARCH", "ALIGN"} <= set(smoke["states"])
    assert smoke["codes"] == smoke["plant_codes"]
    # this table gives 4.0 GHz at leg 1 near cap 23
    leg, cap, _ = smoke["codes"]
    assert leg == 1 and 22 <= cap <= 24


def test_register_bus_reads_back(smoke):
    assert smoke["ndiv"] == 16
    assert smoke["state"] in (4, 5)


def test_a_test_that_does_not_finish_fails(tmp_path):
    with pytest.raises(run.BenchError):
        run.simulate(plantfile.load(PLANT), ["no_such_case"], tmp_path)


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text('{"case": "smoke", "done": true}\nnot json\n')
    with pytest.raises(run.BenchError):
        run.read_results(path)
    path.write_text('{"done": true}\n')
    with pytest.raises(run.BenchError):
        run.read_results(path)
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "missing.jsonl")


def test_relock_walk_takes_every_ordered_pair_once():
    for start in range(14, 19):
        walk = relock_chain(start)
        pairs = list(zip([start] + walk, walk))
        assert len(pairs) == 20 and len(set(pairs)) == 20
        assert all(a != b for a, b in pairs)
