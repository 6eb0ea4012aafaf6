#!/usr/bin/env python3
"""Margin of every row of the specification, at normal and doubled wire loads, from a sign-off run's values."""
import argparse
import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tupelo.limits.toml"
PROJECT = ROOT / "signoff" / "tupelo.toml"
CORNERS = ("tt", "ss", "ff")
VALUES = ROOT / "build" / "signoff" / "tupelo" / "spec" / "values.csv"
DOUBLED = "_2x"

# what each bench's figures come from
SOURCES = {
    "ring": "schematic",
    "divider": "schematic",
    "pump": "schematic",
    "spur": "schematic",
    "loop": "model and schematic",
    "loop.lock_error_ppm": "schematic bias, PFD, pump and filter with model VCO and divider (settling run)",
    "loop.power_mw": "schematic (transistor run)",
    "loop.count_errors": "schematic (transistor run)",
    "loop.wrong_sign_cycles": "schematic (transistor run and twin)",
    "loop.phase_step_ns": "schematic (transistor run and twin)",
    "sequence": "model",
    "model": "model",
    "logic": "RTL",
    "flow": "flow",
}


class MarginError(ValueError):
    pass


def read_rows(*paths):
    """Rows of the limits file, then the project's own, as {name: row} in order."""
    rows = {}
    for path in paths:
        try:
            found = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"cannot read {path}: {error}") from error
        if not found:
            raise MarginError(f"{path} has no rows")
        rows.update((row["name"], row) for row in found)
    return rows


def read_values(path):
    """{row: [(where, value)]} from a values.csv; a garbled line raises."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, start=2):
        try:
            value = float(line["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise MarginError(f"{path}, line {number}: no number in {line}") from error
        if not math.isfinite(value) or not line.get("row") or not line.get("where"):
            raise MarginError(f"{path}, line {number}: {line}")
        values.setdefault(line["row"], []).append((line["where"], value))
    return values


def margin(row, value):
    """Distance from value to the nearer bound, positive when met, in the row's unit."""
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    if not distances:
        raise MarginError(f"row {row['name']} has no bound")
    return min(distances)


def worst(row, found):
    """(where, value, margin) of the least margin among found [(where, value)]."""
    if not found:
        return None
    return min(((where, value, margin(row, value)) for where, value in found), key=lambda item: item[2])


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return ", ".join(bounds) + f" {row.get('unit', '')}".rstrip()


def cell(result):
    if result is None:
        return "not measured", ""
    where, value, distance = result
    return f"{value:.4g} ({where})", f"{distance:+.3g}"


def described(name, row):
    """(bench, label, source) of a row; a bench with no known source raises."""
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise MarginError(f"row {name}: no source known for bench {bench}")
    label = row.get("about", name) + (" (stretch)" if row.get("stretch") else "")
    return bench, label, SOURCES.get(row["figure"], SOURCES[bench])


def table(rows, values):
    """Markdown lines: one line per row that has no doubled twin of its own name."""
    lines = ["| Row | Limit | Worst, normal wires | Margin | Worst, doubled wires | Margin | From |",
             "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name.endswith(DOUBLED):
            continue
        bench, label, source = described(name, row)
        normal = cell(worst(row, values.get(name, [])))
        twin = rows.get(name + DOUBLED)
        doubled = cell(worst(twin, values.get(name + DOUBLED, []))) if twin else ("no such row", "")
        lines.append(f"| {label} | {limit_text(row)} | {normal[0]} | {normal[1]} | {doubled[0]} | "
                     f"{doubled[1]} | `{bench}`, {source} |")
    return lines


def corner_table(rows, values):
    """Markdown lines: each row's worst figure at tt, ss and ff, and its doubled twin's worst."""
    lines = ["| Row | Limit | tt | ss | ff | Worst, wires doubled | From |",
             "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name.endswith(DOUBLED):
            continue
        bench, label, source = described(name, row)
        found = values.get(name, [])
        figures = []
        for corner in CORNERS:
            result = worst(row, [(where, value) for where, value in found if where == corner])
            figures.append(f"{result[1]:.4g}" if result else "")
        twin = rows.get(name + DOUBLED)
        doubled = cell(worst(twin, values.get(name + DOUBLED, [])))[0] if twin else ""
        if not found:
            figures = ["not measured", "", ""]
        lines.append(f"| {label} | {limit_text(row)} | {' | '.join(figures)} | {doubled} | "
                     f"`{bench}`, {source} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--project", default=PROJECT)
    parser.add_argument("--corners", action="store_true", help="the figure at each corner instead of the margins")
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--run", required=True, help="the run the values come from, named in the output")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.limits, args.project)
        values = read_values(args.values)
        lines = corner_table(rows, values) if args.corners else table(rows, values)
    except MarginError as error:
        sys.exit(f"margins: {error}")
    print(f"<!-- generated by tools/margins.py from the values of {args.run} -->")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
