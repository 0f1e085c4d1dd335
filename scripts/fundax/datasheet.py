#!/usr/bin/env python3
"""Rewrite the generated tables of the datasheet from a signoff run, and its 2x run if given."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fundax import ngspice, wires  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "fundax.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
AREA = ROOT / "doc" / "results" / "area.md"
TYPICAL = "tt_0p70v_25c"

SECTIONS = ("rows", "power", "area")
BEGIN = "<!-- generated: {section} begin (scripts/fundax/datasheet.py from {source}) -->"
END = "<!-- generated: {section} end -->"

# Source of a figure, by bench and prefix. A row whose about says "estimated" overrides it,
# and so does every other row on the same figure (jitter_stretch has no about of its own).
SOURCES = {
    ("blocks", "dco_"): "schematic, DCO bench",
    ("blocks", "tdc_"): "schematic, TDC bench",
    ("blocks", "div_"): "schematic, divider bench",
    ("blocks", "chain_"): "schematic, chain bench",
    ("blocks", "model_"): "model",
    ("loop", "settle_"): "schematic, settling run (behavioural DCO and dividers)",
    ("loop", "tran_"): "schematic, transistor run",
    ("loop", "step_"): "model against the transistor run",
    ("logic", "logic_"): "RTL bench",
    ("flow", "flow_"): "routed layout",
}
ESTIMATED = "estimated from ISF and .noise (model)"

POWER = (
    ("chain_dco_mw", "DCO with its codebufs"),
    ("chain_outbuf_mw", "output buffer into cload"),
    ("chain_divider_mw", "divbuf, prescaler and swallow counter"),
    ("chain_tdc_mw", "TDC, refbuf and retiming flop"),
    ("chain_power_mw", "total"),
)
FLOW = ("flow_area_um2", "flow_cells")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class DatasheetError(ValueError):
    """An input that the datasheet cannot be made from."""


# Run folders

def printed(run_folder, bench, corner, wanted):
    """Figures in wanted that a bench's log printed at a corner, or None without the log.

    A line that assigns one of them something other than a finite number fails, because
    parse_measures would pass over it in silence."""
    log = pathlib.Path(run_folder) / "spec" / bench / corner / "command.log"
    if not log.exists():
        return None
    text = log.read_text()
    parsed = ngspice.parse_measures(text)
    for number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name not in parsed or not math.isfinite(parsed[name]):
            raise DatasheetError(f"{log}:{number}: {name} is not a number: {line.strip()!r}")
    return {name: parsed[name] for name in wanted if name in parsed}


def check_logs(run_folder, specs):
    """Fail on any row figure that a bench log garbled."""
    wanted = {}
    for row in specs:
        bench, name = row["figure"].split(".", 1)
        wanted.setdefault(bench, set()).add(name)
    for log in sorted((pathlib.Path(run_folder) / "spec").glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        printed(run_folder, bench, corner, wanted.get(bench, set()))


def row_values(run_folder, limits=ngspice.LIMITS, config=CONFIG):
    """(row, corner) to figure for the limits' rows and the project's own rows."""
    try:
        check_logs(run_folder, specs(limits, config))
        found = wires.values(run_folder, limits)
        found.update(wires.values(run_folder, config))
    except wires.WiresError as error:
        raise DatasheetError(str(error)) from None
    return found


# Rows

def specs(limits=ngspice.LIMITS, config=CONFIG):
    """Every row with its unit, about and source, the locked ones first."""
    rows, details = [], {}
    for path in (limits, config):
        rows += wires.rows(path)
        for spec in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            details[spec["name"]] = spec
    estimated = {row["figure"] for row in rows if "estimated" in details[row["name"]].get("about", "")}
    for row in rows:
        row["unit"] = details[row["name"]].get("unit", "")
        row["about"] = details[row["name"]].get("about", "")
        row["source"] = ESTIMATED if row["figure"] in estimated else source(row["figure"])
    return rows


def source(figure):
    bench, name = figure.split(".", 1)
    for (known_bench, prefix), text in SOURCES.items():
        if bench == known_bench and name.startswith(prefix):
            return text
    raise DatasheetError(f"no source is known for the figure {figure}")


def margin(row, value):
    """(margin in the row's unit, percent of the limit or None) on the tighter side."""
    sides = []
    if row["min"] is not None:
        sides.append((value - row["min"], row["min"]))
    if row["max"] is not None:
        sides.append((row["max"] - value, row["max"]))
    amount, limit = min(sides)
    return amount, (100 * amount / abs(limit) if limit else None)


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif row["min"] is not None:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (" (stretch)" if row["stretch"] else "")


def number(value, unit=""):
    return f"{value:.4g}" + (f" {unit}" if unit else "")


def movement_text(single, double):
    change = wires.movement(single, double)
    if change is None:
        return ""
    return "from 0" if math.isinf(change) else f"{change:+.1f}"


def margin_text(row, value):
    amount, percent = margin(row, value)
    text = f"{amount:+.4g}" + (f" {row['unit']}" if row["unit"] else "")
    return text + (f" ({percent:+.1f} %)" if percent is not None else "")


def rows_section(single, double, run, double_run, rows):
    lines = [f"Figures are from the {run}."]
    if double is None:
        lines.append("The 2x run is not given, so no figure with doubled wire loads is shown.")
    else:
        lines.append(f"The 2x figures are from the {double_run}, and their movement is from 1x to 2x "
                     "in percent of the 1x figure.")
    lines += ["", "| row | corner | limit | figure | margin (% of the limit) | met | source | 2x | movement (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    met = total = 0
    for row in rows:
        for corner in row["corners"]:
            one = single.get((row["name"], corner))
            if one is None:
                figure, spare, verdict = "no figure", "", "not met"
            else:
                figure, spare = number(one, row["unit"]), margin_text(row, one)
                verdict = "met" if wires.meets(row, one) else "not met"
            if double is None:
                two, moved = "2x run not given", ""
            elif (row["name"], corner) not in double:
                two, moved = "not run", ""
            else:
                two = number(double[row["name"], corner], row["unit"])
                moved = movement_text(one, double[row["name"], corner])
            if not row["stretch"]:
                total += 1
                met += verdict == "met"
            lines.append(f"| {row['name']} | {corner} | {limit_text(row)} | {figure} | {spare} | "
                         f"{verdict} | {row['source']} | {two} | {moved} |")
    lines += ["", f"{met} of the {total} binding row and corner pairs are met in this run. "
              "Stretch rows are shown but gate nothing."]
    return "\n".join(lines) + "\n"


# Power

def power_section(single_folder, double_folder, run, double_run):
    wanted = {name for name, _ in POWER}
    one = printed(single_folder, "blocks", TYPICAL, wanted)
    if one is None or set(one) != wanted:
        missing = sorted(wanted - set(one or {}))
        raise DatasheetError(f"{single_folder}: the blocks bench at {TYPICAL} printed no {', '.join(missing)}")
    two = printed(double_folder, "blocks", TYPICAL, wanted) if double_folder else None
    lines = [f"These figures are from the chain bench (schematic) at {TYPICAL}, with every analog "
             f"block on transistors at 4.5 GHz, in the {run}."]
    if double_folder is None:
        lines.append("The 2x run is not given.")
    else:
        lines.append(f"The 2x column is from the {double_run}.")
    lines += ["", "| block | power (mW) | 2x (mW) | movement (%) |", "|---|---|---|---|"]
    for name, label in POWER:
        if double_folder is None:
            doubled, moved = "2x run not given", ""
        elif not two or name not in two:
            doubled, moved = "not run", ""
        else:
            doubled, moved = number(two[name]), movement_text(one[name], two[name])
        lines.append(f"| {label} | {number(one[name])} | {doubled} | {moved} |")
    return "\n".join(lines) + "\n"


# Area

def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def analog_area(path):
    """(block, um^2) rows and the total from the area estimate, or None without the file."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    tables, table = [], []
    for line in path.read_text().splitlines() + [""]:
        if line.lstrip().startswith("|"):
            table.append(line)
        elif table:
            tables.append(table)
            table = []
    # the blocks' table, where the file also tabulates its rules
    table = next((found for found in tables if "block" in [cell.lower() for cell in cells(found[0])]),
                 tables[0] if tables else [])
    if len(table) < 3:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.lower() for cell in cells(table[0])]
    areas = [index for index, cell in enumerate(header) if "area" in cell]
    if not areas:
        raise DatasheetError(f"{path}: no area column in {table[0].strip()}")
    area = next((index for index in areas if "in the pll" in header[index]),
                next((index for index in areas if "um" in header[index]), areas[0]))
    block = header.index("block") if "block" in header else 0
    blocks, total = [], None
    for line in table[2:]:
        row = cells(line)
        if len(row) != len(header):
            raise DatasheetError(f"{path}: {line.strip()} has {len(row)} cells against {len(header)}")
        try:
            value = float(row[area].replace(",", ""))
        except ValueError:
            raise DatasheetError(f"{path}: {row[block]} has area {row[area]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise DatasheetError(f"{path}: {row[block]} has area {value}")
        if row[block].strip("*").lower().startswith("total"):
            total = value
        else:
            blocks.append((row[block], value))
    if total is None:
        raise DatasheetError(f"{path} has no total row")
    return blocks, total


def logic_area(run_folder):
    """flow_area_um2 and flow_cells from the flow bench, or None where it printed neither."""
    found = {}
    for log in sorted((pathlib.Path(run_folder) / "spec" / "flow").glob("*/command.log")):
        figures = printed(run_folder, "flow", log.parent.name, set(FLOW))
        for name, value in figures.items():
            if found.setdefault(name, value) != value:
                raise DatasheetError(f"{run_folder}: the flow bench printed {name} as {found[name]} and {value}")
    if not found:
        return None
    if set(found) != set(FLOW):
        raise DatasheetError(f"{run_folder}: the flow bench printed {', '.join(found)} without the rest of {', '.join(FLOW)}")
    return found


def area_section(run_folder, area_path, run, allow_missing):
    analog = analog_area(area_path)
    logic = logic_area(run_folder)
    if not allow_missing:
        if analog is None:
            raise DatasheetError(f"{area_path} is missing (give --allow-missing-area while it is not made)")
        if logic is None:
            raise DatasheetError(f"{run_folder}: the flow bench printed no {' or '.join(FLOW)} "
                                 "(give --allow-missing-area while the flow is not built)")
    lines = []
    if analog is None:
        lines.append("The analog area is not measured in this run.")
    else:
        blocks, total = analog
        lines += ["The analog area is estimated from the schematic, because nothing analog is drawn on ASAP7.", "",
                  "| block | area (um^2) | source |", "|---|---|---|"]
        lines += [f"| {name} | {value:.5g} | estimated |" for name, value in blocks]
        lines.append(f"| analog total | {total:.5g} | estimated |")
    lines.append("")
    if logic is None:
        lines.append("The logic's routed area is not measured in this run.")
    else:
        lines += [f"The logic's area and cell count are from the routed layout in the {run}.", "",
                  "| part | area (um^2) | cells | source |", "|---|---|---|---|",
                  f"| pll_ctrl | {logic['flow_area_um2']:.5g} | {logic['flow_cells']:.0f} | routed layout |"]
        if analog is not None:
            lines.append(f"| analog and logic | {analog[1] + logic['flow_area_um2']:.5g} | | "
                         "estimated and routed layout |")
    return "\n".join(lines) + "\n"


# Datasheet

def replace(text, section, source, body, path="datasheet"):
    """Put body between a section's markers, leaving every byte outside them as it was."""
    begin = re.compile(r"^<!-- generated: " + section +
                       r" begin \(scripts/fundax/datasheet\.py from [^\n]*\) -->\n", re.MULTILINE)
    end = re.compile(r"^" + re.escape(END.format(section=section)) + r"$", re.MULTILINE)
    starts, ends = list(begin.finditer(text)), list(end.finditer(text))
    if len(starts) != 1 or len(ends) != 1 or ends[0].start() < starts[0].end():
        raise DatasheetError(f"{path}: the {section} section needs exactly one begin and one end marker, in order")
    marker = BEGIN.format(section=section, source=source)
    return text[:starts[0].start()] + marker + "\n" + body + text[ends[0].start():]


def label(text, option):
    """A run's name as the prose uses it after "the"."""
    if not text or not text.strip() or "\n" in text or "-->" in text:
        raise DatasheetError(f"{option} must be a one-line label without '-->', not {text!r}")
    text = text.strip()
    return text[4:] if text.lower().startswith("the ") else text


def generate(run_folder, run, double_folder=None, double_run=None, datasheet=DATASHEET, area=AREA,
             allow_missing_area=False, limits=ngspice.LIMITS, config=CONFIG):
    run = label(run, "--run")
    if (double_folder is None) != (double_run is None):
        raise DatasheetError("--double and --double-run go together")
    if double_folder is not None:
        double_run = label(double_run, "--double-run")
    datasheet = pathlib.Path(datasheet)
    if not datasheet.exists():
        raise DatasheetError(f"{datasheet} is missing")
    rows = specs(limits, config)
    single = row_values(run_folder, limits, config)
    double = row_values(double_folder, limits, config) if double_folder is not None else None
    both = f"the {run}" if double_folder is None else f"the {run}, 2x from the {double_run}"
    bodies = {
        "rows": (both, rows_section(single, double, run, double_run, rows)),
        "power": (both, power_section(run_folder, double_folder, run, double_run)),
        "area": (f"the {run}", area_section(run_folder, area, run, allow_missing_area)),
    }
    text = datasheet.read_text()
    for section in SECTIONS:
        text = replace(text, section, *bodies[section], path=datasheet)
    datasheet.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the 1x signoff run's folder, e.g. build/signoff/fundax")
    parser.add_argument("--run", required=True, help='how the run is named, e.g. "signoff run of commit abc1234"')
    parser.add_argument("--double", default=None, help="the 2x run's folder, e.g. build/signoff-2x")
    parser.add_argument("--double-run", default=None, help="how the 2x run is named")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--area", default=str(AREA), help="the analog area estimate")
    parser.add_argument("--allow-missing-area", action="store_true",
                        help="say that an area is not measured instead of failing, while its parts are not built")
    args = parser.parse_args()
    try:
        generate(args.run_folder, args.run, args.double, args.double_run, args.datasheet, args.area,
                 args.allow_missing_area)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
