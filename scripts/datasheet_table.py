"""Table of every specification row for the datasheet, from a sign-off run's values.csv files.

Each corner shows the worst value over its samples, codes and cases, and the margin to the
limit in the row's unit. The output is Markdown, pasted into doc/datasheet.md.
"""

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["typical", "slow_cold", "fast_hot"]


class TableError(Exception):
    pass


def spec_rows(paths):
    rows = []
    for path in paths:
        config = tomllib.loads(Path(path).read_text())
        rows += config.get("spec", [])
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(map(str, paths)))
    return rows


def read_values(paths):
    values = defaultdict(lambda: defaultdict(list))
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values.csv (row, where, value)")
            for line in reader:
                # a figure that no corner bears on (an area) goes under the first corner
                corner = line["where"].split()[0]
                if corner not in CORNERS:
                    corner = CORNERS[0]
                try:
                    value = float(line["value"])
                except ValueError:
                    raise TableError(f"{path}: value '{line['value']}' of {line['row']} is not a number") from None
                values[line["row"]][corner].append(value)
    return values


def worst(row, numbers):
    """The value nearest its bound: the largest against a max, the smallest against a min,
    for a range whichever end is closer, and for a reported row the largest magnitude."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return max(numbers, key=abs)
    if high is not None and low is None:
        return max(numbers)
    if low is not None and high is None:
        return min(numbers)
    return min(numbers, key=lambda value: min(value - low, high - value))


def margin(row, value):
    low, high = row.get("min"), row.get("max")
    edges = []
    if low is not None:
        edges.append(value - low)
    if high is not None:
        edges.append(high - value)
    return min(edges) if edges else math.nan


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "reported"


def figure(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000 or abs(value) < 0.01:
        return f"{value:.3g}"
    return f"{value:.4g}"


def table(rows, values, sources):
    lines = ["| Row | Limit | Unit | typical (margin) | slow_cold (margin) | fast_hot (margin) | From |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        cells = []
        for corner in CORNERS:
            numbers = values.get(name, {}).get(corner)
            if not numbers:
                cells.append("")
                continue
            value = worst(row, numbers)
            room = margin(row, value)
            cells.append(figure(value) + ("" if math.isnan(room) else f" ({figure(room)})"))
        if not any(cells):
            cells = ["no value", "", ""]
        stretch = ", stretch" if row.get("stretch") else ""
        lines.append(f"| {row.get('about', name)} ({name}{stretch}) | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {sources.get(name, sources['*'])} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--limits", type=Path, nargs="+", required=True, help="TOML files with [[spec]] rows")
    parser.add_argument("--values", type=Path, nargs="+", required=True, help="values.csv files of the run")
    parser.add_argument("--source", action="append", default=[], metavar="ROW=TEXT",
                        help="what a row's figure comes from; ROW * for the rest")
    args = parser.parse_args(argv)
    sources = {"*": "schematic"}
    for item in args.source:
        row, _, text = item.partition("=")
        sources[row] = text
    try:
        print(table(spec_rows(args.limits), read_values(args.values), sources))
    except (OSError, TableError, tomllib.TOMLDecodeError) as failure:
        print(f"datasheet_table: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
