"""Tests of the divider model command: the rows it judges, and inputs it must refuse."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from fundax import dividermodel, ngspice  # noqa: E402
from tb import plantfile  # noqa: E402

LIMITS = """
[[spec]]
name = "lock_time"
figure = "blocks.model_lock_us"
max = 3.0

[[spec]]
name = "bandwidth_low"
figure = "blocks.model_bw_min_mhz"
min = 6

[[spec]]
name = "relock_time"
figure = "blocks.model_relock_us"
max = 1.5

[[spec]]
name = "jitter"
figure = "blocks.model_jitter_ps"
max = 5
corners = ["ss_0p665v_125c"]

[[spec]]
name = "hot_only"
figure = "blocks.model_lock_us"
max = 1.0
corners = ["ff_0p735v_125c"]

[[spec]]
name = "transistor"
figure = "loop.model_lock_us"
max = 0.1
"""

FIGURES = {"model_lock_us": 4.32, "model_bw_min_mhz": 7.4, "model_relock_us": 1.2}


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_rows_on_the_model_figures_at_the_corner(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    judged = dividermodel.rows(limits, "ss_0p665v_125c", FIGURES)
    assert [row[0] for row in judged] == ["lock_time", "bandwidth_low", "relock_time"]
    failed = dividermodel.misses(judged, FIGURES)
    assert failed == [("lock_time", "model_lock_us", 4.32, None, 3.0)]
    assert dividermodel.describe(failed[0]) == "miss: lock_time: model_lock_us = 4.32, at most 3"


def test_a_row_below_its_minimum_is_a_miss(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    figures = dict(FIGURES, model_lock_us=2.5, model_bw_min_mhz=5.9)
    failed = dividermodel.misses(dividermodel.rows(limits, "tt_0p70v_25c", figures), figures)
    assert [dividermodel.describe(miss) for miss in failed] == [
        "miss: bandwidth_low: model_bw_min_mhz = 5.9, at least 6"]


def test_the_project_rows_that_the_model_run_feeds():
    figures = dict.fromkeys(["model_lock_us", "model_relock_us", "model_bw_min_mhz",
                             "model_bw_max_mhz", "model_peaking_db", "model_settings"], 1.0)
    judged = dividermodel.rows(ngspice.LIMITS, "ss_0p665v_125c", figures)
    assert {row[0] for row in judged} == {"lock_time", "relock_time", "bandwidth_low",
                                          "bandwidth_high", "peaking"}


@pytest.mark.parametrize("text", ["[[spec]\nname =", "title = 'no rows'\n",
                                  '[[spec]]\nname = "x"\nfigure = "blocks.other"\nmax = 1\n'])
def test_limits_without_a_usable_row_fail(tmp_path, text):
    limits = write(tmp_path, "limits.toml", text)
    with pytest.raises(dividermodel.RowError):
        dividermodel.rows(limits, "ss_0p665v_125c", FIGURES)
    with pytest.raises(dividermodel.RowError):
        dividermodel.rows(tmp_path / "missing.toml", "ss_0p665v_125c", FIGURES)


def test_every_corner_has_a_saved_plant():
    for corner in ngspice.corners():
        params = plantfile.load(dividermodel.PLANTS / f"{corner}.json")
        assert params.start_cycles == 1
        assert 50e-12 < params.div_delay < 200e-12


def test_inputs_that_cannot_run_fail(tmp_path, capsys):
    garbled = write(tmp_path, "garbled.json", "{\"dco\": ")
    partial = write(tmp_path, "partial.json", json.dumps({"transitions": [1e-11] * 16}))
    runs = [["--corner", "no_such_corner"],
            ["--plant", str(tmp_path / "missing.json")],
            ["--plant", str(garbled)],
            ["--plant", str(partial)]]
    for number, argv in enumerate(runs):
        assert dividermodel.main([*argv, "--workdir", str(tmp_path / f"run{number}")]) == 2
    assert capsys.readouterr().err.count("did not run") == len(runs)
