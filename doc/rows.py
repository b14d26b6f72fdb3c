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
RESULTS_BEGIN, RESULTS_END = "<!-- results: begin -->", "<!-- results: end -->"
AREAS_BEGIN, AREAS_END = "<!-- areas: begin -->", "<!-- areas: end -->"
LEAVES = ["palwell_gm", "palwell_ladder", "palwell_servo", "palwell_bias", "palwell_trim", "palwell_follower",
          "palwell_cap"]
CONFIGS = ["palwell", *LEAVES]
# the README's few rows of the filter, in its order
RESULTS = {
    "linear_range": "linear range of one transconductor, gm within 10 % of its peak",
    "thd": "THD at 300 mVpp and 1 kHz",
    "corner_supply": "-3 dB corner error from 5 kHz after trim, 3.0 to 3.6 V",
    "corner_temperature": "-3 dB corner error after trim, 0 and 70 C",
    "function_typical": "20 kHz tone rejected against 1 kHz, mid code",
    "noise": "input-referred noise, 10 Hz to 5 kHz",
    "offset": "input offset sigma, 30 samples",
    "power": "power at mid code",
    "stability": "overshoot of a 20 mV step",
    "model_corner": "behavioural model against the transistors, -3 dB corner",
    "standby": "supply current with PD high",
    "wakeup_time": "wake-up from PD to a settled 1 kHz tone",
    "overload_recovery": "recovery from VIN held at either rail for 1 ms",
}
SOURCES = {"palwell": "every leaf extracted"} | {leaf: f"extracted {leaf} alone" for leaf in LEAVES}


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


def worst(numbers, row):
    """The value of numbers nearest the row's limit, or past it furthest: the least margin to min or max."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        if len(set(numbers)) > 1:
            raise RowsError(f"{row.get('name', 'a row')} has no limit to pick the worst of {len(numbers)} values")
        return numbers[0]

    def margin(value):
        return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))
    return min(numbers, key=margin)


def spread(values, row=None):
    """Least, typical and greatest of [(where, value)].

    Typical is the typical corner, or the typical corner at a row's own settings; a mismatch row has none.
    A row run several times at typical (a bench that prints a figure once per run) takes the worst of them
    against its limit.
    """
    if not values:
        raise RowsError("a row has no value")
    numbers = [value for _, value in values]
    typical = [value for where, value in values if where == "typical"]
    typical = typical or [value for where, value in values if where.startswith(("typical ", "typical,")) and "sample " not in where]
    return min(numbers), (worst(typical, row or {}) if typical else None), max(numbers)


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


def entries(configs, build):
    """Every row of the configurations, with its figures from the reports in build: a dict a row."""
    found = []
    for name in configs:
        rows = read_config(ROOT / f"signoff/{name}.toml")
        folder = Path(build) / name
        values, units = read_values(folder / "spec/values.csv")
        status = read_status(folder / "report.json")
        for row, spec in rows.items():
            entry = {"config": name, "row": row, "limit": limit_text(spec), "unit": spec.get("unit", ""),
                     "least": None, "typical": None, "greatest": None, "source": "", "status": status.get(row, "not run")}
            if row in values:
                entry["least"], entry["typical"], entry["greatest"] = spread(values[row], spec)
                entry["unit"] = units[row]
                entry["source"] = {"model": "model fitted to the extracted leaves",
                                   "rules": "drawn layout"}.get(spec["figure"].split(".")[0], SOURCES[name])
                entry["status"] = status.get(row, "not judged")
            found.append(entry)
    return found


def read_area(path, cell):
    """The drawn area of a cell, from the figures of its configuration's report.json."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such report")
    try:
        return float(json.loads(path.read_text())["figures"][f"{cell}.area_um2"])
    except (KeyError, TypeError, ValueError, json.JSONDecodeError):
        raise RowsError(f"{path}: no area figure of {cell}") from None


def instances(text, cell):
    """How many times the top netlist instances a cell."""
    return sum(1 for line in text.splitlines() if line[:1] in ("x", "X") and line.split()[-1] == cell)


def areas(build, top):
    """The datasheet's area table: every leaf, its instances in the top netlist and their sum."""
    text = Path(top).read_text()
    lines = ["| Leaf | Drawn area | Instances | Area in the IP |", "|---|---|---|---|"]
    total = 0.0
    for leaf in LEAVES:
        area, count = read_area(Path(build) / leaf / "report.json", leaf), instances(text, leaf)
        if not count:
            raise RowsError(f"{top}: no instance of {leaf}")
        total += area * count
        lines.append(f"| {leaf} | {area:.1f} um2 | {count} | {area * count:.1f} um2 |")
    lines.append(f"| whole IP, as the sum of the drawn leaves | | | {total:.1f} um2 |")
    return lines


def table(found):
    lines = ["| Row | Limit | Least | Typical | Greatest | Unit | From | Status |", "|---|---|---|---|---|---|---|---|"]
    for entry in found:
        lines.append(f"| {entry['row']} | {entry['limit']} | {number(entry['least'])} | {number(entry['typical'])} | "
                     f"{number(entry['greatest'])} | {entry['unit']} | {entry['source']} | {entry['status']} |")
    return lines


def results(found):
    """The README's table: the rows of RESULTS from the filter's configuration, each of which must have run."""
    rows = {entry["row"]: entry for entry in found if entry["config"] == "palwell"}
    lines = ["| Figure | Row | Limit | Least | Typical | Greatest | Unit | Status |", "|---|---|---|---|---|---|---|---|"]
    for row, label in RESULTS.items():
        entry = rows.get(row)
        if entry is None or entry["least"] is None:
            raise RowsError(f"the run gives no figure for {row}, a row of the README's table")
        lines.append(f"| {label} | {row} | {entry['limit']} | {number(entry['least'])} | {number(entry['typical'])} | "
                     f"{number(entry['greatest'])} | {entry['unit']} | {entry['status']} |")
    return lines


def replaced(path, begin, end, lines):
    """The text of a file with lines put between its markers begin and end, the markers kept."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such file")
    return replaced_text(path.read_text(), begin, end, lines, path)


def replaced_text(text, begin, end, lines, path="the text"):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RowsError(f"{path}: the markers {begin} and {end} must appear once each, in that order")
    head, rest = text.split(begin)
    return head + "\n".join([begin, *lines, end]) + rest.split(end)[1]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the run that made the figures, as the datasheet and README should name it")
    parser.add_argument("--build", default=str(ROOT / "build/signoff"))
    parser.add_argument("--sheet", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--top", default=str(ROOT / "cells/palwell.spice"))
    arguments = parser.parse_args(argv)
    found = entries(CONFIGS, arguments.build)
    heading = [f"Written by `python3 doc/rows.py` from {arguments.run}.", ""]
    readme = [*heading, *results(found), "",
              "Least and greatest are taken over the corners that a row runs at, its own settings and its mismatch "
              "samples, and typical is the typical corner. Every figure is simulated on transistors with every leaf "
              "extracted, except the model row. The datasheet gives every row."]
    sheet = replaced(arguments.sheet, BEGIN, END, [*heading, *table(found)])
    texts = {arguments.readme: replaced(arguments.readme, RESULTS_BEGIN, RESULTS_END, readme),
             arguments.sheet: replaced_text(sheet, AREAS_BEGIN, AREAS_END,
                                            [*heading, *areas(arguments.build, arguments.top)], arguments.sheet)}
    for path, text in texts.items():
        Path(path).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except RowsError as error:
        sys.exit(f"rows.py: {error}")
