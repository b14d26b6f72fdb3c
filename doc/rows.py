#!/usr/bin/env python3
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- rows: begin -->", "<!-- rows: end -->"
SOURCES = {
    "palwell": "extracted palwell_gm, other blocks schematic",
    "palwell_gm": "extracted palwell_gm alone",
}


class RowsError(Exception):
    pass


def read_config(path):
    """Rows of a configuration and of the files it includes: {name: row table}."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    rows = {}
    if "include" in data:
        rows |= read_config(ROOT / data["include"])
    rows |= {row["name"]: row for row in data.get("spec", [])}
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def spread(values):
    """Least, typical and greatest of [(where, value)].

    Typical is the typical corner, or the typical corner at a row's own settings; a mismatch row has none.
    """
    if not values:
        raise RowsError("a row has no value")
    numbers = [value for _, value in values]
    typical = [value for where, value in values if where == "typical"]
    typical = typical or [value for where, value in values if where.startswith(("typical ", "typical,")) and "sample " not in where]
    return min(numbers), (typical[0] if typical else None), max(numbers)


def read_values(path):
    """{row: [(where, value)]} and {row: unit} of a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such table")
    values, units = {}, {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RowsError(f"{path}: not a values table")
        for record in reader:
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise RowsError(f"{path}: unreadable value {record['value']!r} of {record['row']}") from None
            values.setdefault(record["row"], []).append((record["where"], number))
            units[record["row"]] = record["unit"]
    return values, units


def read_status(path):
    """{row: status} of the spec check of a report.json; stretch rows are read from its notes."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such report")
    try:
        check = json.loads(path.read_text())["checks"]["spec"]
        status = {item["name"]: item["status"] for item in check["items"]}
    except (KeyError, TypeError, json.JSONDecodeError):
        raise RowsError(f"{path}: no spec check in the report") from None
    for note in check.get("notes", []):
        match = re.match(r"stretch row (\w+), (\w+)", note)
        if match:
            status[match[1]] = f"{match[2]} (stretch)"
    return status


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(configs, build):
    lines = ["| Row | Limit | Least | Typical | Greatest | Unit | From | Status |", "|---|---|---|---|---|---|---|---|"]
    for name in configs:
        rows = read_config(ROOT / f"signoff/{name}.toml")
        folder = Path(build) / name
        values, units = read_values(folder / "spec/values.csv")
        status = read_status(folder / "report.json")
        for row, spec in rows.items():
            if row not in values:
                lines.append(f"| {row} | {limit_text(spec)} | | | | {spec.get('unit', '')} | | {status.get(row, 'not run')} |")
                continue
            least, typical, greatest = spread(values[row])
            source = {"model": "model fitted to extracted palwell_gm", "rules": "drawn layout"}.get(spec["figure"].split(".")[0], SOURCES[name])
            lines.append(f"| {row} | {limit_text(spec)} | {number(least)} | {number(typical)} | {number(greatest)} | "
                         f"{units[row]} | {source} | {status.get(row, 'not judged')} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the run that made the figures, as the datasheet should name it")
    parser.add_argument("--build", default=str(ROOT / "build/signoff"))
    parser.add_argument("--sheet", default=str(ROOT / "doc/datasheet.md"))
    arguments = parser.parse_args()
    sheet = Path(arguments.sheet)
    text = sheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise RowsError(f"{sheet}: the row table markers must appear once each")
    lines = [BEGIN, f"Written by `python3 doc/rows.py` from {arguments.run}.", "",
             *table(["palwell", "palwell_gm"], arguments.build), END]
    head, rest = text.split(BEGIN)
    sheet.write_text(head + "\n".join(lines) + rest.split(END)[1])


if __name__ == "__main__":
    try:
        main()
    except RowsError as error:
        sys.exit(f"rows.py: {error}")
