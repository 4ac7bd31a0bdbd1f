#!/usr/bin/env python3
"""Write the record of a configuration outside CI from its `signoff sim` folder.

Each [[spec]] row of the configuration's own file is read from the run's values.csv, case
by case, against its limit. A case folder without a value is written as a failure with the
last error its log gives, and the command exits 1 when any case fails or gave no value.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ERROR = re.compile(r"timestep too small|error|failed|not finished|aborted", re.IGNORECASE)


def read_rows(config):
    """The [[spec]] rows written in the configuration's own file, not in its includes."""
    config = Path(config)
    if not config.is_file():
        raise ValueError(f"{config}: no configuration")
    try:
        rows = tomllib.loads(config.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{config}: {error}") from None
    if not rows:
        raise ValueError(f"{config}: no [[spec]] row")
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise ValueError(f"{config}: a row without a name or a bench.figure")
    return rows


def case_folder(where):
    """The run folder `signoff sim` gives a case, from the case as values.csv names it."""
    return re.sub(r"[ =]", "_", where)


def read_values(spec_dir):
    """{row: {case folder: (value, netlist)}} from a run's values.csv."""
    path = Path(spec_dir) / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no values")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: not a number: {line['value']!r}") from None
            values.setdefault(line["row"], {})[case_folder(line["where"])] = (value, line["netlist"])
    return values


def last_error(log):
    """The last line of a run's log that names an error, or why there is none to give."""
    if not log.is_file():
        return "no log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if ERROR.search(line) and not line.startswith("OSDI")]
    return lines[-1] if lines else "no error in its log"


def judge(value, row):
    if value is None:
        return "no value"
    if "min" not in row and "max" not in row:
        return "reported"
    if "max" in row and value > row["max"]:
        return "not met"
    if "min" in row and value < row["min"]:
        return "not met"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "no limit"


def cases(spec_dir, rows):
    """[(row, case, value or None, netlist, status, note)] for every case folder of every row's bench."""
    values = read_values(spec_dir)
    table = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        folder = Path(spec_dir) / bench
        runs = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            raise ValueError(f"{folder}: no runs of bench {bench}")
        for run in runs:
            value, netlist = values.get(row["name"], {}).get(run, (None, ""))
            status = judge(value, row)
            note = last_error(folder / run / "run.log") if value is None else ""
            table.append((row, run, value, netlist, status, note))
    return table


def write_record(path, title, command, source, table):
    met = sum(status == "met" for *_, status, _ in table)
    judged = sum(status != "reported" for *_, status, _ in table)
    lines = [title, "=" * len(title), "",
             f"Written by scripts/record.py from ``{command}`` at {source}. The netlist column is as signoff "
             "names it, which is schematic while any block of the deck is still a schematic, with the "
             "drawn blocks extracted. Do not edit.", "",
             f"{met} of the {judged} cases with a limit meet it." if judged else "Every row is reported, with no limit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Case", "     - Value", "     - Limit", "     - Netlist", "     - Status"]
    for row, run, value, netlist, status, note in table:
        unit = row.get("unit", "")
        shown = f"{value:.4g} {unit}".strip() if value is not None else "none"
        lines += [f"   * - {row['name']}", f"     - {run}", f"     - {shown}",
                  f"     - {limit_text(row)} {unit if 'min' in row or 'max' in row else ''}".rstrip(),
                  f"     - {netlist or 'none'}",
                  f"     - {status}" + (f" ({note})" if note else "")]
    Path(path).write_text("\n".join(lines) + "\n")
    return met == judged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("config", type=Path, help="the configuration that `signoff sim` ran")
    parser.add_argument("spec_dir", type=Path, help="the run's spec folder")
    parser.add_argument("--record", type=Path, required=True, help="the reStructuredText record to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the make target that ran it")
    parser.add_argument("--at", required=True, help="the commit that was run, as the make target read it before the run")
    args = parser.parse_args(argv)
    try:
        table = cases(args.spec_dir, read_rows(args.config))
    except (ValueError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    passed = write_record(args.record, args.title, args.command, args.at, table)
    for row, run, value, _, status, note in table:
        print(f"{row['name']} {run}: {value} {row.get('unit', '')} {status} {note}".rstrip())
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
