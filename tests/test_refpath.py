import pathlib

import pytest

from fundax import ngspice, refpath

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "refpath"


def test_finished_run_counts_every_edge():
    values = ngspice.check_log((CASES / "passed_tt_5ps.log").read_text(),
                               ["refb_first", "refb_last", "div_first"])
    assert refpath.edges(values, 60) == 60


def test_run_one_edge_short_fails():
    values = ngspice.check_log((CASES / "passed_tt_5ps.log").read_text())
    with pytest.raises(ngspice.SimError, match="59 times, expected 60"):
        refpath.edges(dict(values, refb_last=values["refb_last"] - refpath.T_REF), 60)
    with pytest.raises(ngspice.SimError, match="60 times, expected 30"):
        refpath.edges(values, 30)


def test_div_before_the_first_edge_fails():
    values = {"refb_first": 1.058e-9, "refb_last": 30.558e-9, "div_first": 1.0e-9}
    with pytest.raises(ngspice.SimError, match="DIV rose before"):
        refpath.edges(values, 60)


def test_missing_measure_fails():
    with pytest.raises(ngspice.SimError, match="div_first"):
        refpath.edges({"refb_first": 1.058e-9, "refb_last": 30.558e-9}, 60)


def test_aborted_log_fails_and_names_the_stop(tmp_path):
    text = (CASES / "aborted_tt_5ps.log").read_text()
    with pytest.raises(ngspice.SimError):
        ngspice.check_log(text, ["refb_first", "refb_last", "div_first"])
    log = tmp_path / "run.log"
    log.write_text(text)
    assert refpath.stop_reason(log) == (" (Timestep too small; time = 1.0575e-09, "
                                        "timestep = 6.25e-24: trouble with node \"ref_pin\")")
    assert refpath.stop_reason(tmp_path / "missing.log") == ""


def test_div_walks_across_the_taps():
    values = refpath.params(5e-12)
    assert values["t_max"] == 5e-12
    # lead of DIV over the reference source edge at cycle k (the first edge is k = 0)
    def lead(k):
        source = values["ref_delay"] + k * values["tref"]
        div = values["div_start"] + (k - 1) * (values["tref"] - values["div_step"])
        return source - div
    assert lead(1) == pytest.approx(-60e-12)
    assert lead(2) - lead(1) == pytest.approx(3e-12)
    assert lead(59) == pytest.approx(114e-12)
    # DIV is still low at the first edge
    assert values["div_start"] - values["ref_delay"] == pytest.approx(560e-12)


def test_bad_plan_fails():
    with pytest.raises(ValueError):
        refpath.params(0.0)
    with pytest.raises(ValueError):
        refpath.params(5e-12, cycles=1)
