#!/usr/bin/env python3
"""Write doc/datasheet.md from doc/datasheet.in.md and the figures of one whole signoff run.

    python3 doc/datasheet.py RUN_FOLDER RUN_NAME

RUN_FOLDER is build/signoff/pll of that run, and RUN_NAME says which run it was (commit and how it was run)."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
OUTPUT = ROOT / "doc" / "datasheet.md"
CONFIGS = (ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml")

DOUBLED = "_2x"
DOUBLED_AT = "wire_cap=3e-16"
SOURCES = {"model": "model", "logic": "RTL", "flow": "layout"}
CORNERS = ("tt", "ss", "ff")
POWER_BLOCKS = ("bias", "pfd", "cp", "preset", "win", "vco", "obuf", "presc", "cnt")
JITTER_SOURCES = ("ring", "pump", "resistor")
RING_PARTS = ("white", "flicker", "bias")


class DatasheetError(Exception):
    pass


# INPUTS

def read_rows(paths=CONFIGS):
    """Every [[spec]] row of the configuration, with the file it came from."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = dict(row, binding=Path(path).name.endswith(".limits.toml") and not row.get("stretch"))
    return rows


def read_values(path):
    """values.csv as {row: [(where, value, unit)]}, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} has no number ({line['value']!r})")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_status(path):
    """Each spec item's status in report.json: met, open (failed and pending) or missed."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise DatasheetError(f"{path} has no spec check")
    status = {}
    for item in items:
        if item["status"] == "pass":
            status[item["name"]] = "met"
        else:
            status[item["name"]] = "open" if item.get("pending") else "missed"
    # stretch rows gate nothing, so the check gives their verdict as a note
    for note in report["checks"]["spec"].get("notes", []):
        found = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if found:
            status[found[1]] = f"{found[2]} (stretch)"
    return status


def read_figures(path, names):
    """The figures NAMES that a bench printed as 'name = value' lines in its command.log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")


# TABLES

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def margin(row, value):
    """Distance of VALUE inside the row's nearest bound, negative outside."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    if not inside:
        raise DatasheetError(f"row {row['name']} has no bound")
    return min(inside)


def worst(row, values):
    """The (where, value, unit) of VALUES nearest to or furthest past the row's bound; the first of equals."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value")
    return min(values, key=lambda entry: margin(row, entry[1]))


def source(row):
    bench = row["figure"].split(".")[0]
    return bench, SOURCES.get(bench, "schematic")


def rows_table(rows, values, status, names):
    lines = ["| Row | Limit | Worst | Where | Bench | Source | Status |", "|---|---|---|---|---|---|---|"]
    for name in names:
        row = rows[name]
        bench, kind = source(row)
        if name in values:
            where, value, unit = worst(row, values[name])
            shown = f"{number(value)} {unit}".strip()
        else:
            where, shown = "", "not measured"
        lines.append(f"| {name} | {limit_text(row)} | {shown} | {where} | {bench} | {kind} | {status.get(name, 'not run')} |")
    return "\n".join(lines)


def plain_where(where):
    """The point of a doubled-load value with the doubled wire load taken out."""
    if DOUBLED_AT not in where.split():
        raise DatasheetError(f"{where!r} is not at the doubled wire load")
    return " ".join(part for part in where.split() if part != DOUBLED_AT)


def wire_load_table(rows, values):
    lines = ["| Row | Where | 0.15 fF | 0.3 fF | Change | Change, % |", "|---|---|---|---|---|---|"]
    pairs = [name for name in rows if name.endswith(DOUBLED)]
    if not pairs:
        raise DatasheetError("the configuration has no doubled-load rows")
    for doubled in pairs:
        nominal = doubled[:-len(DOUBLED)]
        if nominal not in values or doubled not in values:
            raise DatasheetError(f"the run has no values of {nominal if nominal not in values else doubled}")
        at_nominal = {where: value for where, value, _ in values[nominal]}
        for where, value, unit in values[doubled]:
            point = plain_where(where)
            if point not in at_nominal:
                raise DatasheetError(f"{nominal} has no value at {point}, where {doubled} has one")
            before = at_nominal[point]
            change = value - before
            percent = f"{100 * change / before:+.2f}" if before else ""
            lines.append(f"| {nominal} | {point} | {number(before)} {unit} | {number(value)} {unit} | "
                         f"{change:+.3g} | {percent} |")
    return "\n".join(lines)


def doubled_misses(rows, status):
    """The doubled-load rows that the run did not meet; a row with no verdict counts as missed."""
    return [name for name in rows if name.endswith(DOUBLED) and not status.get(name, "").startswith("met")]


def power_table(figures):
    total = figures["power_mw"]
    lines = ["| Block | Power, mW | Share |", "|---|---|---|"]
    for block in POWER_BLOCKS:
        value = figures[f"power_{block}_mw"]
        lines.append(f"| {block} | {value:.4f} | {100 * value / total:.1f}% |")
    lines.append(f"| core | {total:.4f} | 100% |")
    return "\n".join(lines)


def jitter_table(by_corner):
    names = [*JITTER_SOURCES, *(f"ring_{part}" for part in RING_PARTS)]
    header = "| Corner | N | " + " | ".join(name.replace("_", ", ") for name in names) + " | Total |"
    lines = [header, "|" + "---|" * (len(names) + 3)]
    for corner, figures in by_corner.items():
        cells = " | ".join(f"{figures[f'jitter_{name}_ps']:.2f}" for name in names)
        lines.append(f"| {corner} | {figures['jitter_n']:.0f} | {cells} | {figures['jitter_ps']:.2f} |")
    return "\n".join(lines)


# DATASHEET

def build(run, run_name, template=TEMPLATE, configs=CONFIGS):
    run = Path(run)
    rows = read_rows(configs)
    values = read_values(run / "spec" / "values.csv")
    status = read_status(run / "report.json")
    text = Path(template).read_text()

    misses = doubled_misses(rows, status)
    unexplained = [name for name in misses if f"`{name}`" not in text]
    if unexplained:
        raise DatasheetError(f"{', '.join(unexplained)} missed at doubled load, and the template gives no cause")
    if misses:
        listed = []
        for name in misses:
            if name in values:
                where, value, _ = worst(rows[name], values[name])
                listed.append(f"- `{name}`: {number(value)} at {where}")
            else:
                listed.append(f"- `{name}`: not measured")
        missed = "These rows are missed at the doubled load:\n\n" + "\n".join(listed)
    else:
        missed = "Every row is met at the doubled load."

    binding = [name for name, row in rows.items() if row["binding"]]
    others = [name for name, row in rows.items() if not row["binding"] and not name.endswith(DOUBLED)]
    power = read_figures(run / "spec" / "loop" / "tt" / "command.log",
                         ["power_mw", *(f"power_{block}_mw" for block in POWER_BLOCKS)])
    jitter_names = ["jitter_ps", "jitter_n", *(f"jitter_{name}_ps" for name in JITTER_SOURCES),
                    *(f"jitter_ring_{part}_ps" for part in RING_PARTS)]
    jitter = {corner: read_figures(run / "spec" / "model" / corner / "command.log", jitter_names) for corner in CORNERS}

    fills = {"@RUN@": run_name, "@BINDING_ROWS@": rows_table(rows, values, status, binding),
             "@OTHER_ROWS@": rows_table(rows, values, status, others), "@WIRE_LOAD@": wire_load_table(rows, values),
             "@POWER@": power_table(power), "@JITTER@": jitter_table(jitter), "@DOUBLED_MISSES@": missed}
    for mark, fill in fills.items():
        if mark not in text:
            raise DatasheetError(f"the template has no {mark}")
        text = text.replace(mark, fill)
    return text


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        text = build(argv[1], argv[2])
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    OUTPUT.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
