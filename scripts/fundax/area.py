#!/usr/bin/env python3
"""Area of each analog block, estimated from its devices' fins and gates on the ASAP7 rules."""

import argparse
import ast
import math
import operator
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ASAP7 PDK Design Rule Manual, PDK Release 1p7
FIN_PITCH = 27e-9          # 3.3, FIN.S.1
GATE_PITCH = 54e-9         # 3.4, GATE.S.1
FIN_ALLOWANCE = 2          # fin pitches: 3.5, ACTIVE.S.1 and ACTIVE.WELL.S.4 with ACTIVE.WELL.EN.1
BREAK_ALLOWANCE = 2        # gate pitches: 3.4, GATE.W.1 and GATE.ACTIVE.EX.2 with 3.5, ACTIVE.S.2A
GATE_LENGTH = 21e-9        # one gate of the decks' minimum channel length
OVERHEAD = 2.0

# Instances of each block in the PLL, one codebuf per code bit and en
BLOCKS = {"dco": 1, "codebuf": 72, "outbuf": 1, "divbuf": 1, "presc23": 1, "swallow": 1,
          "refbuf": 1, "tdc": 1, "rtflop": 1}

TRANSISTOR_MODELS = re.compile(r"^[np]mos_(rvt|lvt|slvt|sram)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


class AreaError(ValueError):
    """A deck whose devices cannot be read."""


class Subcircuit:
    def __init__(self, name, defaults):
        self.name = name
        self.defaults = defaults
        self.transistors = []
        self.instances = []
        self.passives = []


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    """A parameter value: a SPICE number, or a braced expression of numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        if text in scope:
            return _known(text, scope)
        return number(text)
    expression = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])(?!\w)",
                        lambda match: repr(number(match.group(0))), text[1:-1], flags=re.IGNORECASE)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise AreaError(f"{text!r} is not an expression") from None
    try:
        return _walk(tree.body, scope, text)
    except (ZeroDivisionError, OverflowError):
        raise AreaError(f"{text!r} has no finite value") from None


def _known(name, scope):
    value = scope[name]
    if value is None:
        raise AreaError(f"parameter {name} has no value that sets a size")
    return value


def _walk(node, scope, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in scope:
        return _known(node.id, scope)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_walk(node.left, scope, text), _walk(node.right, scope, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_walk(node.operand, scope, text))
    raise AreaError(f"{text!r} cannot be evaluated")


def split_params(tokens, where):
    """Positional tokens, then key=value parameters (spaces around = already closed up)."""
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise AreaError(f"{where}: parameter {token!r} is incomplete")
            params[key.lower()] = value
        elif params:
            raise AreaError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    return positional, params


def logical_lines(path):
    """(line number, text) with comments stripped and + continuations joined."""
    lines = []
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path.name}:{line_number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((line_number, text.strip()))
    return lines


def tokens_of(text):
    # Braced expressions may hold spaces, and "nfin = 3" is read as "nfin=3".
    tokens, depth, current = [], 0, ""
    for char in re.sub(r"\s*=\s*", "=", text):
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth:
        raise AreaError(f"unbalanced braces in {text!r}")
    if current:
        tokens.append(current)
    return tokens


def read(paths):
    """Every subcircuit defined in the decks, nested ones included, by name."""
    found = {}
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise AreaError(f"{path} is missing")
        stack = []
        for line_number, text in logical_lines(path):
            where = f"{path.name}:{line_number}"
            tokens = tokens_of(text)
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                positional, defaults = split_params(tokens[1:], where)
                if not positional:
                    raise AreaError(f"{where}: .subckt without a name")
                name = positional[0].lower()
                if name in found:
                    raise AreaError(f"{where}: subcircuit {name} is defined twice")
                found[name] = Subcircuit(name, defaults)
                stack.append(found[name])
            elif keyword == ".ends":
                if not stack:
                    raise AreaError(f"{where}: .ends without .subckt")
                stack.pop()
            elif keyword.startswith("."):
                continue
            elif not stack:
                raise AreaError(f"{where}: {tokens[0]} lies outside every subcircuit")
            else:
                _element(stack[-1], tokens, where)
        if stack:
            raise AreaError(f"{path.name}: subcircuit {stack[-1].name} has no .ends")
    return found


def _element(subcircuit, tokens, where):
    letter = tokens[0][0].upper()
    positional, params = split_params(tokens[1:], where)
    if letter in "NM":
        if len(positional) < 4 or not TRANSISTOR_MODELS.match(positional[-1].lower()):
            raise AreaError(f"{where}: {tokens[0]} has no ASAP7 transistor model")
        for key in ("nfin", "l"):
            if key not in params:
                raise AreaError(f"{where}: {tokens[0]} has no {key}")
        subcircuit.transistors.append((tokens[0], positional[-1].lower(), params, where))
    elif letter == "X":
        if len(positional) < 2:
            raise AreaError(f"{where}: {tokens[0]} names no subcircuit")
        subcircuit.instances.append((tokens[0], positional[-1].lower(), params, where))
    elif letter == "C":
        if len(positional) != 3:
            raise AreaError(f"{where}: {tokens[0]} is not a capacitor with two nodes and a value")
        kind = "wire" if "cwire" in positional[-1].lower() else "stated"
        subcircuit.passives.append((tokens[0], kind, where))
    elif letter == "R":
        raise AreaError(f"{where}: {tokens[0]} is a resistor, and the kit has no resistor device to size")
    else:
        raise AreaError(f"{where}: element {tokens[0]} is neither a transistor, an instance, "
                        f"a capacitor nor a resistor")


def _scope(subcircuit, given, parent):
    scope = {}
    for key, value in subcircuit.defaults.items():
        scope[key] = _try(value, {})
    for key, value in given.items():
        if key == "m":
            continue
        scope[key] = _try(value, parent)
    return scope


def _try(value, scope):
    # Only sizes must evaluate; a mismatch draw such as agauss() is kept as unknown.
    try:
        return evaluate(value, scope)
    except AreaError:
        return None


def _size(value, what, where, scope):
    try:
        return evaluate(value, scope)
    except AreaError as error:
        raise AreaError(f"{where}: {what}: {error}") from None


def _count(value, what, where, scope):
    result = _size(value, what, where, scope)
    if result < 1 or abs(result - round(result)) > 1e-6:
        raise AreaError(f"{where}: {what} = {value} is not a whole number of at least 1")
    return int(round(result))


def gates(length, where):
    if not 0 < length < 10e-6:
        raise AreaError(f"{where}: l = {length:g} m is out of range")
    return max(1, math.ceil(length / GATE_LENGTH - 0.01))


def device_area(fins, gate_count):
    """Area in m2 of one device drawn as its own diffusion with gates in series."""
    return (fins + FIN_ALLOWANCE) * FIN_PITCH * (gate_count + BREAK_ALLOWANCE) * GATE_PITCH


def expand(subcircuits, name, given=None, parent=None, multiplier=1, depth=0):
    """Devices, fins, device area (m2) and capacitors of one instance of a subcircuit."""
    if name not in subcircuits:
        raise AreaError(f"subcircuit {name} is not defined")
    if depth > 20:
        raise AreaError(f"subcircuit {name} instantiates itself")
    subcircuit = subcircuits[name]
    scope = _scope(subcircuit, given or {}, parent or {})
    total = {"devices": 0, "fins": 0, "area": 0.0, "wire": 0, "stated": 0}
    for device, _, params, where in subcircuit.transistors:
        fins = _count(params["nfin"], "nfin", where, scope)
        count = _count(params.get("m", "1"), "m", where, scope) * multiplier
        gate_count = gates(_size(params["l"], "l", where, scope), f"{where} {device}")
        total["devices"] += count
        total["fins"] += count * fins
        total["area"] += count * device_area(fins, gate_count)
    for _, kind, _ in subcircuit.passives:
        total[kind] += multiplier
    for _, child, params, where in subcircuit.instances:
        count = _count(params.get("m", "1"), "m", where, scope)
        part = expand(subcircuits, child, params, scope, multiplier * count, depth + 1)
        for key in total:
            total[key] += part[key]
    return total


def estimate(folder=ROOT / "analog", blocks=BLOCKS):
    """Per block: instances in the PLL, devices, fins and estimated area (um2) of one instance."""
    subcircuits = read(sorted(pathlib.Path(folder).glob("*.sp")))
    rows = {}
    for name, instances in blocks.items():
        part = expand(subcircuits, name)
        if part["devices"] == 0:
            raise AreaError(f"block {name} has no transistors")
        rows[name] = dict(part, instances=instances, area_um2=part["area"] * 1e12 * OVERHEAD)
    return rows


def table(rows):
    lines = ["| block | in the PLL | devices | fins | area of one (um2) | area in the PLL (um2) |",
             "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        lines.append(f"| {name} | {row['instances']} | {row['devices']:,} | {row['fins']:,} | "
                     f"{row['area_um2']:.2f} | {row['area_um2'] * row['instances']:.1f} |")
    devices = sum(row["devices"] * row["instances"] for row in rows.values())
    fins = sum(row["fins"] * row["instances"] for row in rows.values())
    area = sum(row["area_um2"] * row["instances"] for row in rows.values())
    lines.append(f"| total | | {devices:,} | {fins:,} | | {area:.1f} |")
    return "\n".join(lines) + "\n"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          cwd=ROOT, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "analog", "scripts/fundax/area.py"],
                             capture_output=True, text=True, cwd=ROOT, check=True).stdout.strip()
    return head + (" with uncommitted changes to the decks" if changed else "")


def document(rows, revision):
    device = device_area(3, 1) * 1e12
    total = sum(row["area_um2"] * row["instances"] for row in rows.values())
    largest = max(rows, key=lambda name: rows[name]["area_um2"] * rows[name]["instances"])
    wire = sum(row["wire"] * row["instances"] for row in rows.values())
    stated = sum(row["stated"] * row["instances"] for row in rows.values())
    return f"""<!-- Generated by scripts/fundax/area.py (make area) at commit {revision}; do not edit. -->
# Area of the analog blocks

The analog blocks of the PLL take about {total:.0f} um2 on ASAP7, {rows[largest]["area_um2"] * rows[largest]["instances"]:.0f} um2 of it in
`{largest}`. Nothing analog is drawn, so every figure here is an estimate from the
schematic's devices and not from a layout. Each block's subcircuit in `analog/` is expanded
down to its transistors, with every instance counted (the DCO's xnorcap cells, the TDC's stages
and flops), and each transistor is given the footprint it would take as a diffusion of its own.

## Footprint of a device

The rules come from the ASAP7 PDK Design Rule Manual (PDK Release 1p7).

| rule | value | section |
|---|---|---|
| fin pitch (FIN.S.1) | {FIN_PITCH * 1e9:g} nm | 3.3, FIN Design Rules |
| gate pitch (GATE.S.1) and gate width (GATE.W.1) | {GATE_PITCH * 1e9:g} nm and 20 nm | 3.4, GATE Design Rules |
| ACTIVE past the last gate (GATE.ACTIVE.EX.2) | 25 nm | 3.4, GATE Design Rules |
| vertical ACTIVE spacing (ACTIVE.S.1) | 27 nm | 3.5, ACTIVE Design Rules |
| ACTIVE to WELL spacing and enclosure (ACTIVE.WELL.S.4, ACTIVE.WELL.EN.1) | 27 nm each | 3.5, ACTIVE Design Rules |
| horizontal spacing of source and drain ACTIVE on different nets (ACTIVE.S.2A) | 92 nm | 3.5, ACTIVE Design Rules |

A device with n fins is n + {FIN_ALLOWANCE} fin pitches tall. One pitch is its spacing to the next
ACTIVE of its own type, and one is its half of the 54 nm between an nmos and a pmos ACTIVE
across the well edge. A device with g gates is g + {BREAK_ALLOWANCE} gate pitches wide, because
half a gate, 25 nm of ACTIVE, 92 nm to the next diffusion, 25 nm and half a gate again add up
to 162 nm, three gate pitches from one device's last gate to the next one's first. The gate
width is fixed, so a longer channel is drawn as gates in series, one for every
{GATE_LENGTH * 1e9:g} nm of the deck's `l` (the decks' shortest channel), rounded up. A 1,008 nm
channel, for example, is 48 gates long. Wide devices are left unfolded, which changes their
allowance little.

As a check, a 3-fin nmos and a 3-fin pmos with one gate each come to 2 x {device:.5f} um2,
exactly the 0.162 um by 0.27 um of INVx1_ASAP7_75t_R in the kit's 7.5-track standard-cell
library (asap7sc7p5t), whose rows are 270 nm high. The manual itself gives no row height.

The device area is multiplied by {OVERHEAD:g} for local wiring, well taps and dummies. Hand-drawn
analog blocks commonly take 1.5 to 2 times their device area, and we take the upper figure
because the five ring stages and the TDC's two chains must be drawn alike, with dummies at the
ends of each array and wide supply straps for the ring's current.

## Blocks

Each block is counted as often as the PLL uses it, the codebuf once for en and for every code bit.

{table(rows)}
Areas are in um2 after the overhead factor. The decks' capacitors take no area of their own.
The {wire:,} `cwire` loads stand for wiring, and the {stated} stated capacitors stand for
diffusion that the layout carries (0.24 fF on each TDC flop's stack nodes). The kit has no
capacitor or resistor device, and its manual states no capacitor density, so no block uses one.

The logic's area comes from the OpenROAD flow and is reported separately.
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--analog", default=str(ROOT / "analog"), help="folder of the block decks")
    parser.add_argument("--output", help="markdown file to write")
    args = parser.parse_args()
    rows = estimate(args.analog)
    print(table(rows), end="")
    if args.output:
        pathlib.Path(args.output).write_text(document(rows, commit()))


if __name__ == "__main__":
    main()
