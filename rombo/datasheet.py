"""Datasheet figures: least, typical and greatest of each row, for each view."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# figures and benches that are no circuit simulation, named for what they judge
BENCH_VIEWS = {
    "model.gain_delta_db": "model against extracted",
    "model": "model",
    "seq_bench": "RTL and gate level",
    "seq_reset": "RTL and gate level",
    "seq_flow": "routed sequencer",
}


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    row: str
    corner: str
    temp: float | None
    sample: int | None
    value: float
    unit: str


def parse_where(where):
    words = where.replace(",", " ").split()
    if not words:
        raise RunError(f"empty place in values: {where!r}")
    corner, temp, sample = words[0], None, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word.startswith("temp="):
            temp = float(word[len("temp="):])
        elif word == "sample" and rest:
            sample = int(rest.pop(0))
        elif word == "sigma":
            # a statistic over the samples, such as "tt, sigma of 16 samples", stands for its corner
            return corner, temp, None
        else:
            raise RunError(f"unknown place in values: {where!r}")
    return corner, temp, sample


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no values file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise RunError(f"{path}: header {header} is not {HEADER}")
        entries = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise RunError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, _ = fields
            try:
                number_value = float(value)
            except ValueError:
                raise RunError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise RunError(f"{path}:{number}: value {value!r} is not finite")
            corner, temp, sample = parse_where(where)
            entries.append(Entry(row, corner, temp, sample, number_value, unit))
    if not entries:
        raise RunError(f"{path}: no values")
    return entries


@dataclass(frozen=True)
class Summary:
    least: float
    typical: float | None
    greatest: float
    count: int
    unit: str


def summarise(entries, nominal_temp=37.0):
    groups = {}
    for entry in entries:
        groups.setdefault(entry.row, []).append(entry)
    result = {}
    for row, group in groups.items():
        values = [e.value for e in group]
        typical = [e.value for e in group if e.corner == TYPICAL and e.sample is None
                   and e.temp in (None, nominal_temp)]
        result[row] = Summary(min(values), typical[0] if typical else None, max(values),
                              len(values), group[0].unit)
    return result


def read_rows(configs):
    rows = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        rows += data.get("spec", [])
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def renamed(entries, names):
    """Entries of the rows in names, under the row that each stands for."""
    return [Entry(names[e.row], e.corner, e.temp, e.sample, e.value, e.unit)
            for e in entries if e.row in names]


def table(rows, views, hidden=()):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - View", "     - Least", "     - Typical",
             "     - Greatest", "     - Values"]
    for row in rows:
        if row.get("stretch") or row["name"] in hidden:
            continue
        first = True
        for view, summaries in views:
            summary = summaries.get(row["name"])
            if summary is None:
                continue
            label = BENCH_VIEWS.get(row["figure"], BENCH_VIEWS.get(row["figure"].split(".")[0], view))
            lines += [f"   * - {row['about'] if first else ''}",
                      f"     - {limit_text(row) if first else ''}",
                      f"     - {label}",
                      f"     - {number(summary.least)}",
                      f"     - {number(summary.typical)}",
                      f"     - {number(summary.greatest)}",
                      f"     - {summary.count}"]
            first = False
        if first:
            lines += [f"   * - {row['about']}", f"     - {limit_text(row)}", "     - none",
                      "     -", "     -", "     -", "     - 0"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", required=True)
    parser.add_argument("--view", action="append", nargs="+", metavar=("NAME", "VALUES"),
                        required=True, help="a view's name and the values.csv files of its runs")
    parser.add_argument("--model", metavar="VALUES",
                        help="values.csv whose model rows make the model view")
    parser.add_argument("--model-row", action="append", default=[], metavar="ROW=MODEL_ROW",
                        help="a row and the model row that gives its figure")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    views = []
    for name, *files in args.view:
        if not files:
            raise RunError(f"view {name} has no runs")
        entries = []
        for path in files:
            entries += read_values(path)
        views.append((name, summarise(entries)))

    names = {}
    for pair in args.model_row:
        row, equal, model_row = pair.partition("=")
        if not equal or not row or not model_row:
            raise RunError(f"model row {pair!r} is not ROW=MODEL_ROW")
        names[model_row] = row
    if args.model:
        model = summarise(renamed(read_values(args.model), names))
        missing = sorted(set(names.values()) - set(model))
        if missing:
            raise RunError(f"{args.model}: no model figures for {', '.join(missing)}")
        views.append(("model", model))

    text = ("..\n   Generated by python3 -m rombo.datasheet from the runs named in the datasheet.\n\n"
            + table(read_rows(args.config), views, hidden=set(names)))
    Path(args.output).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"datasheet: {error}")
