"""ngspice runs at one corner, inside signoff or standalone."""

import concurrent.futures
import dataclasses
import multiprocessing
import os
import pathlib
import re
import resource
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "fundax.limits.toml"
KIT_MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Leaf cells are what signoff netlists; the levels above them are included here.
LEAVES = ["xnorcap", "codebuf", "outbuf", "divbuf", "presc23", "swallow",
          "refbuf", "tdc", "rtflop"]
PARENTS = ["dco"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*failed", re.IGNORECASE)
# ngspice often keeps going after these, and ASAP7 runs end with exit code 0.
FATAL = [
    re.compile(p, re.IGNORECASE) for p in (
        r"^\s*error\b", r"\berror:", r"aborted", r"timestep too small",
        r"simulation\(s\) aborted", r"could not find a valid modelname",
        r"unknown subckt", r"no such vector",
        r"cannot open", r"can't find", r"fatal",
    )
]


def child_cpu():
    """CPU seconds of every finished child process, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def workers(count):
    """A pool of count forked processes, each to run its own single-threaded ngspice."""
    return concurrent.futures.ProcessPoolExecutor(max_workers=count,
                                                  mp_context=multiprocessing.get_context("fork"))


class SimError(RuntimeError):
    """A simulation that failed, or whose log could not be read."""


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict

    def header(self, wires="1x"):
        models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
        lines = [f"* {self.name}",
                 f".include {models / KIT_MODELS[self.process]}",
                 ".option seed=1",
                 f".temp {self.temp}",
                 f".param vdd={self.vdd}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        lines.append(f'.include "{ROOT / "signoff" / f"wires_{wires}.sp"}"')
        lines.append(f'.include "{ROOT / "analog" / "diffusion.sp"}"')
        return "\n".join(lines) + "\n"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: Corner(c["name"], c["process"], c["vdd"], c["temp"], dict(c["params"]))
            for c in table["corner"]}


def row_corners(name):
    """Corners at which a row of the locked limits is held."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    rows = [spec for spec in table["spec"] if spec["name"] == name]
    if len(rows) != 1:
        raise KeyError(f"the limits hold {len(rows)} rows named {name}")
    return rows[0].get("corners", list(corners()))


class Design:
    """The header and cell netlist that every deck of one run includes."""

    def __init__(self, header, netlist, corner):
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.corner = corner

    @classmethod
    def from_signoff(cls):
        """Inside a signoff command bench, or None outside one."""
        if "SIGNOFF_HEADER" not in os.environ:
            return None
        params = {}
        for key, value in os.environ.items():
            if key.startswith("SIGNOFF_") and key[8:].lower() in corners()["tt_0p70v_25c"].params:
                params[key[8:].lower()] = float(value)
        corner = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                        float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), params)
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)

    @classmethod
    def standalone(cls, corner_name, workdir, wires="1x"):
        return cls.at(corners()[corner_name], workdir, wires)

    @classmethod
    def at(cls, corner, workdir, wires="1x"):
        workdir = pathlib.Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(corner.header(wires))
        netlist = workdir / "cells.spice"
        netlist.write_text("".join(f'.include "{ROOT / "analog" / f"{leaf}.sp"}"\n' for leaf in LEAVES))
        return cls(header, netlist, corner)

    def corner_include(self):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "analog" / f"{parent}.sp"}"' for parent in PARENTS]
        return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nosdi {osdi}\n"


def parse_measures(text):
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def check_log(text, expected=()):
    """Raise SimError on any sign of a failed run; return the measures."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FATAL):
            raise SimError(f"ngspice: {line.strip()}")
        failed = FAILED.match(line)
        if failed:
            raise SimError(f"measure {failed.group(1)} failed")
    values = parse_measures(text)
    missing = [name for name in expected if name.lower() not in values]
    if missing:
        raise SimError(f"measures not printed: {', '.join(missing)}")
    return values


def _process_cpu(pid):
    """CPU seconds of a running process, from /proc."""
    fields = pathlib.Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def run(deck, workdir, design, params=None, expected=(), extra_includes=(), marks=()):
    """Run one deck in workdir and return its measures.

    The deck includes corner.sp (header, cells, parents and any extra files) and
    params.sp (this run's .param lines) from the working folder. For each file named in
    marks, the run's CPU time when the deck makes that file comes back as cpu_at_<name>,
    and the whole run's as cpu_s.
    """
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    include = design.corner_include()
    include += "".join(f'.include "{pathlib.Path(path).resolve()}"\n' for path in extra_includes)
    (workdir / "corner.sp").write_text(include)
    (workdir / "params.sp").write_text(
        "".join(f".param {key}={value}\n" for key, value in (params or {}).items()))
    deck = pathlib.Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    # the log is written as the run goes, so a long run can be watched
    log = workdir / "run.log"
    for mark in marks:
        (workdir / mark).unlink(missing_ok=True)
    start = child_cpu()
    seen = {}
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir, stdin=subprocess.DEVNULL,
                                   stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            if len(seen) < len(marks):
                for mark in marks:
                    if mark not in seen and (workdir / mark).exists():
                        try:
                            seen[mark] = _process_cpu(process.pid)
                        except OSError:
                            pass
            try:
                process.wait(timeout=1)
            except subprocess.TimeoutExpired:
                pass
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimError(f"ngspice exited {process.returncode}; see {log}")
    try:
        values = check_log(text, expected)
    except SimError as error:
        raise SimError(f"{error}; see {log}") from None
    if marks:
        values["cpu_s"] = child_cpu() - start
        values.update({f"cpu_at_{mark}": cpu for mark, cpu in seen.items()})
    return values


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def device_count(deck_text, library_texts=()):
    """Transistors (N devices) in a deck once every subcircuit is expanded."""
    bodies = {}
    top = []
    open_subckts = []
    for line in _logical_lines("\n".join(library_texts) + "\n" + deck_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            open_subckts.append(words[1].lower())
            bodies[open_subckts[-1]] = []
        elif keyword.startswith(".ends"):
            if not open_subckts:
                raise SimError(f"{line!r} closes no subcircuit")
            open_subckts.pop()
        elif open_subckts:
            bodies[open_subckts[-1]].append(words)
        else:
            top.append(words)

    def count(lines, depth=0):
        if depth > 20:
            raise SimError("subcircuits nest too deep to count")
        total = 0
        for words in lines:
            kind = words[0][0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                names = [word for word in words[1:] if "=" not in word]
                name = names[-1].lower()
                if name not in bodies:
                    raise SimError(f"subcircuit {name} is not defined")
                total += count(bodies[name], depth + 1)
        return total

    return count(top)
