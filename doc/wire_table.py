"""Wire-doubling table of the sign-off rows."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from results_table import limit_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lipsq.toml"
LIMITS = ROOT / "signoff" / "lipsq.limits.toml"
CORNERS = ("tt", "ss", "ff")
COLUMNS = ("row", "where", "value", "unit", "netlist")
WIRES = {1: 1.0, 2: 2.0}
HEADINGS = ("Row", "Corner", "Limit", "Wire 1", "Wire 2",
            "Margin at wire 1", "Margin at wire 2", "Margin change", "Status")

LEGEND = (
    "The margin is the distance from the figure to its limit in the row's unit,\n"
    "negative where the row is missed. Its share of the limit follows in\n"
    "parentheses where the limit is a nonzero quantity on a linear scale. Rows in\n"
    "dB, rows in per cent (whose margins are percentage points) and counts carry\n"
    "the margin in their own unit only. A negative change means that the doubled\n"
    "wire loads took margin away."
)


class TableError(Exception):
    pass


def spec_rows(paths=(LIMITS, CONFIG)):
    """Rows of the locked limits and the project's own, by name."""
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row["name"] in found:
                    raise TableError(f"row {row['name']} is defined twice")
                found[row["name"]] = row
    return found


def bench_names(path=CONFIG):
    with open(path, "rb") as handle:
        return [bench["name"] for bench in tomllib.load(handle).get("bench", [])]


def read_values(path, rows):
    """Figures of one run by row and corner, refusing anything it can't place."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        heading = next(reader, None)
        if heading is None or tuple(cell.strip() for cell in heading) != COLUMNS:
            raise TableError(f"{path} does not start with the columns {','.join(COLUMNS)}")
        for number, cells in enumerate(reader, start=2):
            where = f"{path} line {number}"
            if not cells:
                continue
            if len(cells) != len(COLUMNS):
                raise TableError(f"{where} has {len(cells)} cells, not {len(COLUMNS)}")
            name, corner, text, unit, _ = (cell.strip() for cell in cells)
            if name not in rows:
                raise TableError(f"{where} names the unknown row {name!r}")
            if corner not in CORNERS:
                raise TableError(f"{where} names the unknown corner {corner!r}")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{where} has the value {text!r}, not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{where} has the value {text!r}")
            if unit != rows[name].get("unit", ""):
                raise TableError(f"{where} gives {name} in {unit!r}, the limit in {rows[name].get('unit', '')!r}")
            if (name, corner) in values:
                raise TableError(f"{where} repeats {name} at {corner}")
            values[name, corner] = (value, text)
    return values


def wire_of(header, seen=()):
    """The wire scale that a corner header leaves in force, following its includes."""
    header = Path(header)
    if not header.is_file():
        raise TableError(f"{header} is missing")
    if header in seen:
        raise TableError(f"{header} includes itself")
    wire = None
    for line in header.read_text().splitlines():
        words = line.strip()
        lower = words.lower()
        if lower.startswith(".param"):
            found = re.search(r"\bwire\s*=\s*([^\s]+)", words)
            if found:
                try:
                    wire = float(found.group(1))
                except ValueError:
                    raise TableError(f"{header} sets wire to {found.group(1)!r}") from None
        elif lower.startswith(".include"):
            target = Path(words.split(None, 1)[1].strip().strip("\"'"))
            if not target.is_absolute():
                target = header.parent / target
            inner = wire_of(target, (*seen, header))
            if inner is not None:
                wire = inner
    return wire


def check_wires(values, rows, folder, expected):
    """Every bench folder behind the compared figures must have run at the expected wire scale."""
    folders = sorted({(rows[name]["figure"].split(".", 1)[0], corner) for name, corner in values})
    for bench, corner in folders:
        header = Path(folder) / bench / corner / "header.spice"
        wire = wire_of(header)
        if wire is None:
            raise TableError(f"{header} sets no wire scale")
        if abs(wire - expected) > 1e-9:
            raise TableError(f"{header} ran at wire {wire:g}, not {expected:g}")
    return folders


def margin(row, value):
    """Distance to the limit and the bound it is taken from, negative when missed."""
    margins = []
    if "max" in row:
        margins.append((row["max"] - value, row["max"]))
    if "min" in row:
        margins.append((value - row["min"], row["min"]))
    if not margins:
        raise TableError(f"row {row['name']} has no limit")
    return min(margins)


def relative(row, amount, bound):
    """Per cent of the limit, or None where that share means nothing."""
    unit = row.get("unit", "")
    if bound == 0 or not unit or unit == "%" or unit.lower().startswith("db"):
        return None
    return 100 * amount / abs(bound)


def number(amount, signed=False, style=".4g"):
    if amount == 0:
        return "0"
    return format(amount, ("+" if signed else "") + style)


def cell(row, amount, bound, signed=False):
    unit = f" {row['unit']}" if row.get("unit") else ""
    text = number(amount, signed) + unit
    share = relative(row, amount, bound)
    if share is not None:
        text += f" ({number(share, signed, '.1f')} %)"
    return text


def status(before, after):
    if before >= 0 and after >= 0:
        return "met at both"
    if before >= 0:
        return "missed at wire 2"
    if after >= 0:
        return "met at wire 2 only"
    return "missed at both"


def compare(rows, single, doubled, benches, corners=CORNERS):
    """One entry a row and judged corner, failing on any figure that a side lacks."""
    entries, missing = [], []
    for name, row in rows.items():
        if row["figure"].split(".", 1)[0] not in benches:
            continue
        for corner in row.get("corners", CORNERS):
            if corner not in corners:
                continue
            sides = [side.get((name, corner)) for side in (single, doubled)]
            for wire, found in zip(WIRES, sides):
                if found is None:
                    missing.append(f"{name} at {corner} (wire {wire})")
            if None in sides:
                continue
            (before, before_text), (after, after_text) = sides
            before_margin, bound = margin(row, before)
            after_margin, after_bound = margin(row, after)
            entries.append({
                "row": name,
                "corner": corner,
                "stretch": bool(row.get("stretch")),
                "cells": [
                    name + (" (stretch)" if row.get("stretch") else ""),
                    corner,
                    limit_of(row),
                    before_text,
                    after_text,
                    cell(row, before_margin, bound),
                    cell(row, after_margin, after_bound),
                    cell(row, after_margin - before_margin, bound, signed=True),
                    status(before_margin, after_margin),
                ],
                "before": before_margin,
                "after": after_margin,
            })
    if missing:
        raise TableError("no figure for " + ", ".join(missing))
    return entries


def left_out(rows, single, doubled, benches, corners=CORNERS):
    """Figures that the table does not compare: rows of other benches and corners a row is not judged at."""
    kept = {(name, corner) for name, row in rows.items()
            if row["figure"].split(".", 1)[0] in benches
            for corner in row.get("corners", CORNERS) if corner in corners}
    return sorted(set(single) - kept), sorted(set(doubled) - kept)


def simple_table(headings, lines):
    """An RST simple table, each column as wide as its longest cell."""
    widths = [max(len(text) for text in column) for column in zip(headings, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return [rule, line(headings), rule, *(line(cells) for cells in lines), rule]


def rst(entries, command, single_path, doubled_path, omitted_rows):
    text = [f".. Generated by '{command}' from {single_path} (wire 1) and {doubled_path} (wire 2). Do not edit.",
            ""]
    text += simple_table(HEADINGS, [entry["cells"] for entry in entries])
    text += ["", LEGEND]
    if omitted_rows:
        text += ["", "Rows of other benches are left out: " + ", ".join(omitted_rows) + "."]
    return "\n".join(text) + "\n"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rows at wire 1 and wire 2, with their margins")
    parser.add_argument("single", help="values.csv of the run at wire 1")
    parser.add_argument("doubled", help="values.csv of the run at wire 2")
    parser.add_argument("output", help="RST table to write")
    parser.add_argument("--benches", help="only these benches, with commas between them")
    parser.add_argument("--corners", default=",".join(CORNERS), help="only these corners")
    options = parser.parse_args(argv)

    try:
        # read the limits and both runs
        rows = spec_rows()
        benches = options.benches.split(",") if options.benches else bench_names()
        corners = options.corners.split(",")
        for name in benches:
            if name not in bench_names():
                raise TableError(f"{name} is not a bench of {shown(CONFIG)}")
        for name in corners:
            if name not in CORNERS:
                raise TableError(f"{name} is not a sign-off corner")
        print(f"wire table: reading {options.single} (wire 1) and {options.doubled} (wire 2)", flush=True)
        single = read_values(options.single, rows)
        doubled = read_values(options.doubled, rows)

        # compare the rows and check each run's wire scale
        entries = compare(rows, single, doubled, benches, corners)
        if not entries:
            raise TableError("no row to compare")
        for path, wire in ((options.single, 1), (options.doubled, 2)):
            compared = {(entry["row"], entry["corner"]) for entry in entries}
            folders = check_wires(compared, rows, Path(path).parent, WIRES[wire])
            print(f"wire table: {len(folders)} run folders of {path} at wire {WIRES[wire]:g}")
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire table failed: {error}")
        return 1

    # say what was left out
    omitted = [name for name, row in rows.items() if row["figure"].split(".", 1)[0] not in benches]
    extra_single, extra_doubled = left_out(rows, single, doubled, benches, corners)
    for path, extra in ((options.single, extra_single), (options.doubled, extra_doubled)):
        others = [(name, corner) for name, corner in extra if name in omitted]
        unjudged = [f"{name} at {corner}" for name, corner in extra if name not in omitted]
        if others:
            print(f"wire table: {len(others)} figures of other benches in {path} not compared")
        if unjudged:
            print(f"wire table: not compared from {path}: " + ", ".join(unjudged))

    # write the table
    command = "python3 doc/wire_table.py " + " ".join(argv if argv is not None else sys.argv[1:])
    Path(options.output).write_text(rst(entries, command, shown(options.single), shown(options.doubled), omitted))
    print("\n".join(simple_table(HEADINGS, [entry["cells"] for entry in entries])))
    for entry in entries:
        if entry["after"] < 0 <= entry["before"]:
            print(f"wire table: {entry['row']} at {entry['corner']} is missed at wire 2")
    lost = sum(entry["after"] < entry["before"] for entry in entries)
    print(f"wire table: wrote {len(entries)} rows into {options.output}, {lost} of them with less margin at wire 2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
