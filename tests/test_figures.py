"""Tests of the figures table generator."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from fundax import figures  # noqa: E402

LOG = """# loop at tt_0p70v_25c
# preset and fit: 342 s CPU
preset_fine = 34
# settling run: 629 s CPU
# tran: TDC error by cycle +0 +1
# loop: 4210 s CPU in all
"""


def test_cpu_seconds_by_step():
    assert figures.cpu_seconds(LOG) == {"cpu_preset_and_fit_s": 342.0, "cpu_settling_run_s": 629.0,
                                        "cpu_loop_s": 4210.0}


def test_cpu_seconds_ignore_other_comments():
    assert figures.cpu_seconds("# tran: 12 s late\n# blocks: many s CPU\n") == {}


def test_collect_reads_each_corner_and_refuses_an_empty_run(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(LOG)
    found = figures.collect(tmp_path)
    assert found["loop"]["tt_0p70v_25c"]["preset_fine"] == 34
    assert found["loop"]["tt_0p70v_25c"]["cpu_loop_s"] == 4210
    with pytest.raises(SystemExit):
        figures.collect(tmp_path / "none")
