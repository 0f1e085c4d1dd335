"""Tests of the entry point that runs named logic bench cases around the harness tests' plant."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb import logic_cases, suite  # noqa: E402


def test_defaults_take_the_harness_plant():
    args = logic_cases.parse(["bad_n", "enable"])
    assert args.cases == ["bad_n", "enable"]
    assert args.plant == ROOT / "tests" / "cases" / "tb_plant.json"
    assert args.plant.exists()


def test_exit_status():
    passed = {"case": "bad_n", "check": "a", "ok": True}
    failed = {"case": "bad_n", "check": "b", "ok": False}
    assert logic_cases.status([passed], []) == 0
    assert logic_cases.status([passed, failed], [failed]) == 1
    assert logic_cases.status([], []) == 1


def test_bad_n_passes_on_the_product_rtl(tmp_path, capsys):
    assert logic_cases.main(["bad_n", "--workdir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].endswith(" checks, 0 failed")
    assert not any(line.startswith("# miss:") for line in lines)


def test_a_case_without_checks_fails(tmp_path, capsys):
    # smoke only measures
    assert logic_cases.main(["smoke", "--workdir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "# 0 checks, 0 failed"


def test_a_run_that_cannot_complete_fails(tmp_path, capsys):
    assert logic_cases.main(["no_such_case", "--workdir", str(tmp_path / "unknown")]) == 2
    assert logic_cases.main(["bad_n", "--plant", str(tmp_path / "missing.json"),
                             "--workdir", str(tmp_path / "missing")]) == 2
    assert capsys.readouterr().err.count("did not run") == 2


def test_write_outcomes_print_the_seed_and_every_state_written(capsys):
    records = [{"case": "write_instants", "measure": "seed", "value": 5,
                "variable": "FUNDAX_WRITES_SEED"},
               {"case": "write_instants", "measure": "writes", "seed": 5,
                "value": {"RELOCK": {"tried": 3, "as_asked": 2},
                          "LEGSEL": {"tried": 4, "as_asked": 4}}}]
    suite.write_outcomes(records)
    assert capsys.readouterr().out.splitlines() == [
        "# write_instants: seed 5 (FUNDAX_WRITES_SEED)",
        "# write_instants: 7 writes, 6 in trials that ended as asked",
        "# write_instants: writes in LEGSEL: 4, 4 ended as asked",
        "# write_instants: writes in RELOCK: 3, 2 ended as asked",
    ]
