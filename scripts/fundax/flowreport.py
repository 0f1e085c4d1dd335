"""Figures of the logic's OpenROAD flow, read from the flow's own reports, logs and metrics."""
import argparse
import json
import re
import sys
from pathlib import Path

VARIANT = "asap7/pll_ctrl/base"
CORNERS = ("slow", "fast")
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CPU_LINE = re.compile(rf"CPU time: user ({NUMBER}) sys ({NUMBER})")
READ_SDC = re.compile(r"^read_sdc (\S+)$", re.MULTILINE)
DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")

# Both worst slacks are printed to three decimals of a ps.
AGREEMENT_NS = 2e-6


class FlowReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    return path.read_text(errors="replace")


def metrics(reports_logs):
    path = reports_logs / "6_report.json"
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None


def metric(values, key):
    if key not in values:
        raise FlowReportError(f"6_report.json has no {key}")
    value = values[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowReportError(f"6_report.json: {key} is {value!r}")
    return float(value)


def corner_slacks(text):
    """Worst setup and hold slack in ns for each corner, from flow/final_corners.tcl's report."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or len(lines[0]) != 3 or lines[0][:2] != ["time", "unit"]:
        raise FlowReportError("6_corners.rpt does not begin with its time unit")
    unit = lines[0][2]
    if unit not in TIME_UNITS:
        raise FlowReportError(f"6_corners.rpt: time unit {unit!r} is not one of {sorted(TIME_UNITS)}")
    scale = TIME_UNITS[unit]

    slacks = {}
    for words in lines[1:]:
        if (len(words) != 3 or words[1] not in ("setup", "hold")
                or not re.fullmatch(NUMBER, words[2])):
            raise FlowReportError(f"6_corners.rpt line not understood: {' '.join(words)!r}")
        key = (words[0], words[1])
        slack = float(words[2]) * scale
        slacks[key] = min(slack, slacks.get(key, slack))
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowReportError(f"6_corners.rpt has no {check} slack at the {corner} corner")
    return slacks, scale


def derate_margin(sdc):
    """Smallest on-chip-variation margin in %, over every set_timing_derate in the SDC."""
    early = []
    late = []
    for number, line in enumerate(sdc.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [word for word in words[1:] if word in ("-early", "-late")]
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(sides) != 1 or len(values) != 1:
            raise FlowReportError(f"SDC line {number} not understood: {line!r}")
        factor = float(values[0])
        if sides[0] == "-early":
            early.append((1 - factor) * 100)
        else:
            late.append((factor - 1) * 100)
    return round(min(min(early, default=0.0), min(late, default=0.0)), 6)


def final_sdc(log, results):
    """The SDC that the final report step read."""
    paths = READ_SDC.findall(log)
    if len(paths) != 1:
        raise FlowReportError(f"6_report.log reads {len(paths)} SDC files, not one")
    return read(results / Path(paths[0]).name)


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowReportError(f"5_2_route.log has no {what}")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    drc = last_count(DRT_VIOLATIONS, route_log, "detailed-route violation count")
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if markers != drc:
        raise FlowReportError(f"5_route_drc.rpt holds {markers} markers, the router counted {drc}")
    antenna = (last_count(ANTENNA_NETS, route_log, "antenna net count")
               + last_count(ANTENNA_PINS, route_log, "antenna pin count"))
    return drc + antenna


def cpu_seconds(logs):
    total = 0.0
    files = sorted(logs.glob("*.log"))
    if not files:
        raise FlowReportError(f"no logs in {logs}")
    for path in files:
        times = CPU_LINE.findall(read(path))
        if len(times) != 1:
            raise FlowReportError(f"{path.name} has {len(times)} CPU time lines, not one")
        total += float(times[0][0]) + float(times[0][1])
    return total


def figures(work, variant=VARIANT):
    logs = Path(work) / "logs" / variant
    reports = Path(work) / "reports" / variant
    results = Path(work) / "results" / variant

    values = metrics(logs)
    slacks, scale = corner_slacks(read(reports / "6_corners.rpt"))

    # the corner report and the flow's own worst slack come from one timing session
    for check in ("setup", "hold"):
        worst = metric(values, f"finish__timing__{check}__ws") * scale
        ours = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(worst - ours) > AGREEMENT_NS + 1e-9:
            raise FlowReportError(f"worst {check} slack {ours:.4f} ns in 6_corners.rpt, "
                                  f"{worst:.4f} ns in 6_report.json")

    found = {}
    for corner in CORNERS:
        found[f"flow_setup_slack_{corner}_ns"] = slacks[(corner, "setup")]
        found[f"flow_hold_slack_{corner}_ns"] = slacks[(corner, "hold")]
    found["flow_derate_pct"] = derate_margin(final_sdc(read(logs / "6_report.log"), results))
    found["flow_route_violations"] = route_violations(read(logs / "5_2_route.log"),
                                                      read(reports / "5_route_drc.rpt"))
    found["flow_area_um2"] = metric(values, "finish__design__instance__area__stdcell")
    found["flow_cells"] = metric(values, "finish__design__instance__count__stdcell")
    found["flow_cpu_s"] = cpu_seconds(logs)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--variant", default=VARIANT, help="platform/design/variant under it")
    args = parser.parse_args()
    try:
        found = figures(args.work, args.variant)
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
