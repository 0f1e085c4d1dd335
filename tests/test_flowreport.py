import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fundax import flowreport

CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = Path(__file__).parents[1] / "scripts" / "fundax" / "flowreport.py"


def work(tmp_path, replaced=None):
    """The known run, with some of its files replaced by other cases or removed."""
    folder = tmp_path / "work"
    shutil.copytree(CASES / "known", folder)
    for target, case in (replaced or {}).items():
        if case is None:
            (folder / target).unlink()
        else:
            shutil.copy(CASES / case, folder / target)
    return folder


def figures(folder):
    return flowreport.figures(folder, "")


def test_known_run(tmp_path):
    found = figures(work(tmp_path))
    assert found["flow_setup_slack_slow_ns"] == pytest.approx(0.812345)
    assert found["flow_hold_slack_slow_ns"] == pytest.approx(0.04125)
    assert found["flow_setup_slack_fast_ns"] == pytest.approx(2.1035)
    assert found["flow_hold_slack_fast_ns"] == pytest.approx(0.0125)
    assert found["flow_derate_pct"] == pytest.approx(5.0)
    assert found["flow_route_violations"] == 0
    assert found["flow_area_um2"] == pytest.approx(3123.456)
    assert found["flow_cells"] == 24680
    assert found["flow_cpu_s"] == pytest.approx(395.0)


def test_negative_slack_keeps_its_sign(tmp_path):
    folder = work(tmp_path, {"reports/6_corners.rpt": "corners_negative.rpt",
                             "logs/6_report.json": "corners_negative.json"})
    found = figures(folder)
    assert found["flow_setup_slack_slow_ns"] == pytest.approx(-0.0355)
    assert found["flow_hold_slack_fast_ns"] == pytest.approx(-0.00725)
    assert found["flow_setup_slack_fast_ns"] == pytest.approx(2.1035)


def test_slack_in_ns_reads_the_same(tmp_path):
    folder = work(tmp_path, {"reports/6_corners.rpt": "corners_in_ns.rpt",
                             "logs/6_report.json": "corners_in_ns.json"})
    found = figures(folder)
    assert found["flow_setup_slack_slow_ns"] == pytest.approx(0.812345)
    assert found["flow_hold_slack_fast_ns"] == pytest.approx(0.0125)


def test_repeated_corner_keeps_its_worst(tmp_path):
    found = figures(work(tmp_path, {"reports/6_corners.rpt": "corners_repeated.rpt"}))
    assert found["flow_setup_slack_slow_ns"] == pytest.approx(0.812345)
    assert found["flow_hold_slack_slow_ns"] == pytest.approx(0.04125)


@pytest.mark.parametrize("case, margin", [
    ("derate_early_worse.sdc", 3.0),
    ("derate_late_worse.sdc", 2.0),
    ("derate_cell_first.sdc", 4.0),
    ("derate_cell_last.sdc", 4.0),
    ("derate_swapped.sdc", -5.0),
    ("derate_none.sdc", 0.0),
])
def test_derate_is_the_smallest_margin(tmp_path, case, margin):
    found = figures(work(tmp_path, {"results/6_1_fill.sdc": case}))
    assert found["flow_derate_pct"] == pytest.approx(margin)


def test_route_counts_markers_and_antennas(tmp_path):
    folder = work(tmp_path, {"logs/5_2_route.log": "route_violations.log",
                             "reports/5_route_drc.rpt": "route_violations.rpt"})
    assert figures(folder)["flow_route_violations"] == 6


@pytest.mark.parametrize("replaced", [
    {"reports/6_corners.rpt": "corners_garbled.rpt"},
    {"reports/6_corners.rpt": "corners_no_fast_hold.rpt"},
    {"reports/6_corners.rpt": "corners_negative.rpt"},
    {"reports/6_corners.rpt": "corners_no_unit.rpt"},
    {"reports/6_corners.rpt": "corners_in_ns.rpt"},
    {"results/6_1_fill.sdc": "derate_garbled.sdc"},
    {"reports/5_route_drc.rpt": "route_violations.rpt"},
    {"reports/6_corners.rpt": None},
    {"results/6_1_fill.sdc": None},
    {"logs/5_2_route.log": None},
    {"reports/5_route_drc.rpt": None},
    {"logs/6_report.json": None},
])
def test_missing_or_garbled_report_fails(tmp_path, replaced):
    folder = work(tmp_path, replaced)
    with pytest.raises(flowreport.FlowReportError):
        figures(folder)


def test_command_prints_figures_and_fails_on_a_missing_report(tmp_path):
    folder = work(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT, folder, "--variant", ""],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "flow_setup_slack_slow_ns = 0.812345" in done.stdout.splitlines()
    (folder / "reports" / "6_corners.rpt").unlink()
    done = subprocess.run([sys.executable, SCRIPT, folder, "--variant", ""],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "6_corners.rpt" in done.stderr
    assert done.stdout == ""
