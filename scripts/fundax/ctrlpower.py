"""The controller's power from the logic bench's own switching activity on the routed netlist."""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "scripts"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

VARIANT = "asap7/pll_ctrl/base"
TOP = "pll_ctrl"
ROUTED = "pll_ctrl_routed"
INSTANCE_NAME = "routed"
SCOPE = f"{TOP}/{INSTANCE_NAME}"
KIT_SUFFIX = "_ASAP7_75t_R"
CELL_SUFFIX = "_ASAP7_75t_SL"
DUMP_MODULE = "ctrl_power_dump"
VCD = "pll_ctrl.vcd"
CASE = "startup_hold"
WINDOWS = ("startup", "locked")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
FIELDS = ("internal", "switching", "leakage", "total")
TCL = ROOT / "flow" / "ctrl_power.tcl"
FLOW_CONFIG = ROOT / "flow" / "config.mk"

# internal signals that the harness reads, as the flop that holds each
OBSERVED = {"lol": "sequencer.lol"}

# A window must annotate at least this share of the pins that OpenSTA counts.
MIN_ANNOTATED = 0.95

# report_power sums in single precision, so its rows agree with their parts to about 1e-5.
SUM_TOLERANCE = 1e-4

SIMULATION_TIMEOUT = 3600
OPENROAD_TIMEOUT = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule", re.MULTILINE | re.DOTALL)
DECLARATION = re.compile(r"^\s*(input|output)\s+([^;]+);", re.MULTILINE)
INSTANCE = re.compile(rf"^\s*(\w+{CELL_SUFFIX})\s", re.MULTILINE)
PORT = re.compile(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;", re.MULTILINE)
SEQUENTIAL = re.compile(r"^\s*altos_(?:dff|latch)\w*\s*\(", re.MULTILINE)
POWER_ROW = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})%$")
TIMESCALE = re.compile(r"^(1|10|100)\s*(s|ms|us|ns|ps|fs)$")
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class PowerError(Exception):
    pass


# cell models

def kit_cells(paths):
    """Ports of every kit cell model: name -> (ports in order, outputs, sequential)."""
    cells = {}
    for path in paths:
        for match in MODULE.finditer(Path(path).read_text()):
            name, ports, body = match.groups()
            directions = {}
            for direction, names in DECLARATION.findall(body):
                for port in names.split(","):
                    directions[port.strip()] = direction
            order = [port.strip() for port in ports.split(",") if port.strip()]
            if sorted(order) != sorted(directions):
                raise PowerError(f"{path}: ports of {name} are not all declared")
            outputs = [port for port in order if directions[port] == "output"]
            # A clock gate's latch closes on the rising edge, so its output passes on at
            # once. Held back like a flop's, the gated edge would come after the other
            # flops had taken their new values.
            clock_gate = outputs == ["GCLK"]
            cells[name] = (order, outputs, bool(SEQUENTIAL.search(body)) and not clock_gate)
    if not cells:
        raise PowerError("no cell models in the kit's Verilog files")
    return cells


def netlist_cells(netlist):
    names = sorted(set(INSTANCE.findall(netlist)))
    if not names:
        raise PowerError(f"no {CELL_SUFFIX} cells in the netlist")
    return names


def wrappers(names, kit):
    """One module per netlist cell, each around the kit's model of the same function.

    A flop's output goes out through a nonblocking assignment. The clock tree gives the
    flops their edge in different delta cycles of one time step, and with zero delays a
    flop late in the tree would otherwise take data that an early one has already changed.
    """
    text = []
    for name in names:
        model = name[:-len(CELL_SUFFIX)] + KIT_SUFFIX
        if model not in kit:
            raise PowerError(f"no kit model {model} for {name}")
        ports, outputs, sequential = kit[model]
        lines = [f"module {name} ({', '.join(ports)});"]
        for port in ports:
            kind = "input"
            if port in outputs:
                kind = "output reg" if sequential else "output"
            lines.append(f"  {kind} {port};")
        inner = {port: port for port in ports}
        if sequential:
            lines += [f"  wire model_{port};" for port in outputs]
            inner.update({port: f"model_{port}" for port in outputs})
        connections = ", ".join(f".{port}({inner[port]})" for port in ports)
        lines.append(f"  {model} model ({connections});")
        if sequential:
            lines += [f"  always @(model_{port}) {port} <= model_{port};" for port in outputs]
        lines.append("endmodule")
        text.append("\n".join(lines))
    return "\n\n".join(text) + "\n"


# testbench top

def rename(netlist):
    """The routed netlist with its top module renamed, so that the testbench top takes its name."""
    header = re.compile(rf"^module {TOP}\s*\(", re.MULTILINE)
    if len(header.findall(netlist)) != 1:
        raise PowerError(f"the netlist does not hold module {TOP} once")
    return header.sub(f"module {ROUTED} (", netlist)


def ports(netlist):
    start = re.search(rf"^module {TOP}\s*\(", netlist, re.MULTILINE)
    end = re.search(r"^\s*wire\s", netlist[start.end():], re.MULTILINE) if start else None
    found = PORT.findall(netlist[start.end():start.end() + end.start()]) if end else []
    if not found:
        raise PowerError(f"no port declarations of {TOP} in the netlist")
    return [(direction, width.strip(), name) for direction, width, name in found]


def observed_flop(netlist, register):
    """Instance name of the flop that holds register, whose QN the top inverts."""
    pattern = re.compile(rf"^\s*(DFF\w*{CELL_SUFFIX})\s+\\({re.escape(register)}\$\S*)\s", re.MULTILINE)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise PowerError(f"{len(found)} flops hold {register} in the netlist, not one")
    cell, name = found[0]
    if "QN" not in cell:
        raise PowerError(f"flop {name} of {register} is a {cell}, which has no QN")
    return name


def testbench_top(netlist):
    """pll_ctrl around the routed netlist, with the internal signals that the harness reads."""
    declared = ports(netlist)
    names = [name for _, _, name in declared] + list(OBSERVED)
    lines = [f"module {TOP} ({', '.join(names)});"]
    for direction, width, name in declared:
        lines.append(f"  {direction} {width + ' ' if width else ''}{name};")
    lines += [f"  output {signal};" for signal in OBSERVED]
    connections = ", ".join(f".{name}({name})" for _, _, name in declared)
    lines.append(f"  {ROUTED} {INSTANCE_NAME} ({connections});")
    for signal, register in OBSERVED.items():
        lines.append(f"  assign {signal} = ~{INSTANCE_NAME}.\\{observed_flop(netlist, register)} .QN;")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def dump_module():
    # Depth 2 takes the netlist's nets and every cell's ports, which read_vcd maps to pins.
    return (f"module {DUMP_MODULE};\n"
            f"  initial begin\n"
            f"    $dumpfile(\"{VCD}\");\n"
            f"    $dumpvars(2, {TOP}.{INSTANCE_NAME});\n"
            f"  end\n"
            f"endmodule\n")


# activity windows

def timescale(header):
    match = re.search(r"\$timescale\s+(.*?)\s*\$end", header, re.DOTALL)
    unit = TIMESCALE.match(match.group(1).strip()) if match else None
    if not unit:
        raise PowerError("the VCD has no timescale that can be read")
    return int(unit.group(1)) * UNITS[unit.group(2)]


def read_header(vcd):
    """The VCD's declarations up to $enddefinitions, and the number of lines they take."""
    lines = []
    with open(vcd) as source:
        for line in source:
            lines.append(line)
            if line.strip().startswith("$enddefinitions"):
                return "".join(lines), len(lines)
    raise PowerError(f"{vcd} has no $enddefinitions")


def split_windows(vcd, spans, outputs):
    """Copy the changes of each span (start, end] in seconds into a VCD of its own.

    Each window begins with every value as it stands at start and ends with a time stamp at
    end, since OpenSTA takes the first and last time stamps as the window. Returns the
    transitions of each window by variable code.
    """
    header, skipped = read_header(vcd)
    scale = timescale(header)
    codes = set(re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s", header))
    if not codes:
        raise PowerError(f"{vcd} declares no variables")
    bounds = [(round(start / scale), round(end / scale)) for start, end in spans]
    if any(end <= start for start, end in bounds):
        raise PowerError(f"empty window in {spans}")
    values = {}
    writers = [None] * len(spans)
    last = [None] * len(spans)
    counts = [dict.fromkeys(codes, 0) for _ in spans]
    now = 0

    def stamp(index, time):
        if last[index] != time:
            writers[index].write(f"#{time}\n")
            last[index] = time

    try:
        with open(vcd) as source:
            for number, line in enumerate(source, 1):
                if number <= skipped:
                    continue
                words = line.split()
                if not words:
                    continue
                first = words[0]
                if first.startswith("#"):
                    try:
                        time = int(first[1:])
                    except ValueError:
                        raise PowerError(f"{vcd}:{number}: time stamp {first!r} "
                                         "not understood") from None
                    if time < now:
                        raise PowerError(f"{vcd}:{number}: time runs back to {time}")
                    now = time
                    for index, (start, end) in enumerate(bounds):
                        writer = writers[index]
                        if writer is not None and not writer.closed and now > end:
                            stamp(index, end)
                            writer.close()
                        elif writer is None and start < now:
                            writer = writers[index] = open(outputs[index], "w")
                            writer.write(header)
                            stamp(index, start)
                            writer.write("$dumpvars\n")
                            writer.writelines(f"{value}\n" for value in values.values())
                            writer.write("$end\n")
                            if now <= end:
                                stamp(index, now)
                            else:
                                writer.close()
                        elif writer is not None and not writer.closed:
                            stamp(index, now)
                    continue
                if first in ("$dumpvars", "$dumpall", "$end"):
                    continue
                if first == "$comment" and words[-1] == "$end":
                    continue
                if first[0] in "01xXzZ" and len(words) == 1 and len(first) > 1:
                    code, value = first[1:], first
                elif first[0] in "bBrR" and len(words) == 2:
                    code, value = words[1], f"{first} {words[1]}"
                else:
                    raise PowerError(f"{vcd}:{number}: line not understood: {line.strip()!r}")
                if code not in codes:
                    raise PowerError(f"{vcd}:{number}: undeclared variable {code!r}")
                previous = values.get(code)
                values[code] = value
                for index, (start, end) in enumerate(bounds):
                    if start < now <= end:
                        if previous is not None and previous != value:
                            counts[index][code] += 1
                        writers[index].write(f"{value}\n")
    finally:
        for writer in writers:
            if writer is not None and not writer.closed:
                writer.close()

    for start, end in bounds:
        if now < end:
            raise PowerError(f"{vcd} ends at {now * scale:.4e} s, "
                             f"before a window's end at {end * scale:.4e} s")
    return counts


def clock_edges(vcd_header, counts, clocks=("refb", "ckr", "pclk")):
    """Transitions of each top-level clock net in one window, from the netlist scope's vars."""
    found = {}
    path = []
    for line in vcd_header.splitlines():
        words = line.split()
        if words[:1] == ["$scope"]:
            path.append(words[2])
        elif words[:1] == ["$upscope"]:
            path.pop()
        elif words[:1] == ["$var"] and "/".join(path) == SCOPE and words[4] in clocks:
            found[words[4]] = counts[words[3]]
    missing = [clock for clock in clocks if clock not in found]
    if missing:
        raise PowerError(f"the VCD holds no net {', '.join(missing)} under {SCOPE}")
    return found


# OpenROAD reports

def parse_power(text):
    """Groups of report_power in W: {group: {internal, switching, leakage, total}}."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    try:
        first = next(index for index, line in enumerate(lines) if line.split()[:1] == ["Group"])
    except StopIteration:
        raise PowerError("power report has no table") from None
    if lines[first].split() != ["Group", "Internal", "Switching", "Leakage", "Total"] or \
            lines[first + 1].split() != ["Power", "Power", "Power", "Power", "(Watts)"]:
        raise PowerError("power report's heading not understood")
    groups = {}
    for line in lines[first + 2:]:
        if set(line) == {"-"}:
            continue
        match = POWER_ROW.match(line)
        if match:
            name = match.group(1)
            if name not in GROUPS or name in groups:
                raise PowerError(f"power report row not understood: {line!r}")
            groups[name] = dict(zip(FIELDS, map(float, match.group(2, 3, 4, 5))))
            continue
        shares = line.rstrip("%").split("%")
        if "Total" in groups and len(shares) == 3:
            try:
                [float(share) for share in shares]
            except ValueError:
                raise PowerError(f"power report line not understood: {line!r}") from None
            break
        raise PowerError(f"power report line not understood: {line!r}")
    else:
        raise PowerError("power report ends before its shares line")
    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise PowerError(f"power report has no {', '.join(missing)} row")
    for name, row in groups.items():
        parts = row["internal"] + row["switching"] + row["leakage"]
        if abs(parts - row["total"]) > SUM_TOLERANCE * abs(row["total"]) + 1e-12:
            raise PowerError(f"power report: {name} parts add up to {parts:.6e} W, "
                             f"not {row['total']:.6e} W")
    for field in FIELDS:
        summed = sum(groups[name][field] for name in GROUPS[:-1])
        if abs(summed - groups["Total"][field]) > SUM_TOLERANCE * abs(summed) + 1e-12:
            raise PowerError(f"power report: {field} groups add up to {summed:.6e} W, "
                             f"not the Total row's {groups['Total'][field]:.6e} W")
    return groups


def parse_annotation(text):
    """Pins annotated from the VCD and pins left without, from report_activity_annotation."""
    counts = {}
    listed = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if listed is not None:
            if not line.startswith(" "):
                raise PowerError(f"annotation report line not understood: {line!r}")
            listed.append(line.strip())
            continue
        words = line.split()
        if line.strip() == "Unannotated pins:":
            listed = []
        elif len(words) == 2 and words[0] in ("vcd", "saif", "input", "unannotated") \
                and words[1].isdigit() and words[0] not in counts:
            counts[words[0]] = int(words[1])
        else:
            raise PowerError(f"annotation report line not understood: {line!r}")
    if "vcd" not in counts or "unannotated" not in counts or listed is None:
        raise PowerError("annotation report lacks the vcd count, the unannotated count or its list")
    if len(listed) != counts["unannotated"]:
        raise PowerError(f"annotation report counts {counts['unannotated']} unannotated pins "
                         f"but lists {len(listed)}")
    others = sorted(set(counts) - {"vcd", "unannotated"})
    if others:
        raise PowerError(f"annotation report has activity from {', '.join(others)}")
    pins = counts["vcd"] + counts["unannotated"]
    return {"annotated": counts["vcd"], "pins": pins, "fraction": counts["vcd"] / pins if pins else 0.0}


def parse_origins(text):
    """Pins by the origin of the activity that report_power used (vcd, clock, constant ...)."""
    origins = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not words[1].isdigit() or words[0] in origins:
            raise PowerError(f"origin report line not understood: {line!r}")
        origins[words[0]] = int(words[1])
    if not origins:
        raise PowerError("origin report is empty")
    return origins


# steps

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def liberty_files(flow_home):
    """The kit's TT NLDM files for the flow's threshold, as its platform config lists them."""
    platform = Path(flow_home) / "platforms" / "asap7"
    command = ["make", "-s", "--no-print-directory", "-f", str(FLOW_CONFIG),
               "-f", str(platform / "config.mk"), f"PLATFORM_DIR={platform}",
               "--eval", "ctrl-power-liberty: ; @echo $(TC_NLDM_LIB_FILES)", "ctrl-power-liberty"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    files = result.stdout.split()
    if result.returncode != 0 or not files:
        raise PowerError(f"no TT Liberty list from the platform config: {result.stderr.strip()}")
    missing = [name for name in files if not Path(name).is_file()]
    if missing:
        raise PowerError(f"missing Liberty files: {', '.join(missing)}")
    return files


def kit_models(flow_home):
    folder = Path(flow_home) / "platforms" / "asap7" / "verilog" / "stdcell"
    # dff.v and empty.v are the flow's own stand-ins, which would redefine kit cells.
    files = sorted(folder.glob("asap7sc7p5t_*.v"))
    if not files:
        raise PowerError(f"no cell models in {folder}")
    return files


def simulate(results, flow_home, workdir, plant):
    from model.plant import ModelError
    from tb import plantfile, run

    netlist = (results / "6_final.v").read_text()
    folder = workdir / "sim"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = kit_models(flow_home)
    (folder / "routed.v").write_text(rename(netlist))
    (folder / "top.v").write_text(testbench_top(netlist))
    (folder / "cells.v").write_text(wrappers(netlist_cells(netlist), kit_cells(kit)))
    (folder / "dump.v").write_text(dump_module())
    files = [folder / name for name in ("top.v", "routed.v", "cells.v", "dump.v")] + kit
    try:
        image = run.build(folder, files=files, roots=(DUMP_MODULE,))
        records = run.simulate(plantfile.load(plant), [CASE], folder, image=image,
                               timeout=SIMULATION_TIMEOUT, dumps=True)
    except (run.BenchError, ModelError, OSError, json.JSONDecodeError) as error:
        raise PowerError(f"gate-level simulation: {error}") from None

    failed = [record for record in records if "check" in record and not record["ok"]]
    if failed or not any("check" in record for record in records):
        raise PowerError(f"gate-level simulation: checks failed: {failed or 'none ran'}")
    windows = {record["value"]["name"]: (record["value"]["start"], record["value"]["end"])
               for record in records if record.get("measure") == "window"}
    if sorted(windows) != sorted(WINDOWS):
        raise PowerError(f"gate-level simulation measured windows {sorted(windows)}, "
                         f"not {list(WINDOWS)}")
    if not (folder / VCD).is_file():
        raise PowerError(f"gate-level simulation wrote no {VCD}")
    return folder / VCD, windows


def openroad(results, libraries, vcd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("openroad") is None:
        raise PowerError("openroad is not installed")
    env = dict(os.environ, CTRL_POWER_LIBERTY=" ".join(libraries),
               CTRL_POWER_ODB=str(results / "6_final.odb"), CTRL_POWER_SDC=str(results / "6_final.sdc"),
               CTRL_POWER_SPEF=str(results / "6_final.spef"), CTRL_POWER_VCD=str(vcd),
               CTRL_POWER_SCOPE=SCOPE, CTRL_POWER_REPORTS=str(folder))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TCL)]
    with open(folder / "openroad.log", "w") as log:
        try:
            status = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=OPENROAD_TIMEOUT, cwd=folder).returncode
        except subprocess.TimeoutExpired:
            raise PowerError(f"openroad ran over {OPENROAD_TIMEOUT} s "
                             f"(see {folder / 'openroad.log'})") from None
    text = (folder / "openroad.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^\[?ERROR|^Error", line)]
    if status != 0 or errors:
        raise PowerError(f"openroad exited with {status} (see {folder / 'openroad.log'}): {errors[:3]}")
    reports = {}
    for name in ("power", "annotation", "origins"):
        path = folder / f"{name}.rpt"
        if not path.is_file():
            raise PowerError(f"openroad wrote no {path}")
        reports[name] = path.read_text()
    return {"power": parse_power(reports["power"]),
            "annotation": parse_annotation(reports["annotation"]),
            "origins": parse_origins(reports["origins"])}


def measure(flow, workdir, plant, flow_home):
    results = (Path(flow) / "results" / VARIANT).resolve()
    for name in ("6_final.v", "6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise PowerError(f"missing {results / name}")
    for tool in ("iverilog", "vvp", "openroad", "make"):
        if shutil.which(tool) is None:
            raise PowerError(f"{tool} is not installed")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    libraries = liberty_files(flow_home)
    cpu = {}

    before = child_cpu()
    vcd, windows = simulate(results, flow_home, workdir, plant)
    cpu["simulation"] = child_cpu() - before

    before = own_cpu()
    spans = [windows[name] for name in WINDOWS]
    outputs = [workdir / f"{name}.vcd" for name in WINDOWS]
    counts = split_windows(vcd, spans, outputs)
    header, _ = read_header(vcd)
    cpu["windows"] = own_cpu() - before

    found = {"windows": {}, "cpu_s": cpu, "liberty": libraries, "results": str(results)}
    for name, span, output, count in zip(WINDOWS, spans, outputs, counts):
        before = child_cpu()
        reports = openroad(results, libraries, output, workdir / name)
        cpu[f"openroad_{name}"] = child_cpu() - before
        annotation = reports["annotation"]
        if annotation["fraction"] < MIN_ANNOTATED:
            raise PowerError(f"{name} window annotated {annotation['annotated']} of "
                             f"{annotation['pins']} pins ({annotation['fraction']:.1%}), "
                             f"under {MIN_ANNOTATED:.0%}")
        found["windows"][name] = {"start_s": span[0], "end_s": span[1], **reports,
                                  "clock_edges": clock_edges(header, count),
                                  "toggles": sum(count.values())}
    cpu["total"] = sum(cpu.values())
    (workdir / "ctrl_power.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


def lines(found):
    printed = []
    for name in WINDOWS:
        window = found["windows"][name]
        groups = window["power"]
        printed.append((f"ctrl_power_{name}_mw", groups["Total"]["total"] * 1e3))
        for field in FIELDS[:-1]:
            printed.append((f"ctrl_power_{name}_{field}_mw", groups["Total"][field] * 1e3))
        for group in ("Clock", "Sequential", "Combinational"):
            printed.append((f"ctrl_power_{name}_{group.lower()}_mw", groups[group]["total"] * 1e3))
        printed.append((f"ctrl_power_{name}_annotated_pct", window["annotation"]["fraction"] * 100))
        printed.append((f"ctrl_power_{name}_annotated_pins", window["annotation"]["annotated"]))
        printed.append((f"ctrl_power_{name}_window_us", (window["end_s"] - window["start_s"]) * 1e6))
    for step, seconds in found["cpu_s"].items():
        printed.append((f"ctrl_power_cpu_{step}_s", seconds))
    return [f"{key} = {value:.6g}" for key, value in printed]


def main(argv=None):
    from tb import logic_cases

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flow", type=Path, help="the flow's WORK_HOME, with results/" + VARIANT)
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "ctrl-power")
    parser.add_argument("--plant", type=Path, default=logic_cases.PLANT)
    parser.add_argument("--flow-home", type=Path,
                        default=Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        found = measure(args.flow, args.workdir, args.plant, args.flow_home)
    except PowerError as error:
        print(f"ctrlpower: {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines(found):
        print(line)
    print(f"ctrl_power_wall_s = {time.time() - started:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
