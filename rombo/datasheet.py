"""Datasheet figures: least, typical and greatest of every row of each configuration, for each view.

Rows come from the configurations and the files they include. Each --config starts a group, and
the --view options after it name that configuration's views and the values.csv of their runs.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# benches that simulate no transistor are shown under the view they judge
BENCH_VIEWS = {
    "model": "model",
    "seq_bench": "logic",
    "seq_reset": "logic",
    "seq_flow": "logic",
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
    params: tuple = ()


def parse_where(where):
    """Corner, temperature, sample and other parameters of a place such as 'tt temp=0 order=1'."""
    words = where.replace(",", " ").split()
    if not words:
        raise RunError(f"empty place in values: {where!r}")
    corner, temp, sample, params = words[0], None, None, []
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        name, equals, value = word.partition("=")
        if word.startswith("temp="):
            try:
                temp = float(word[len("temp="):])
            except ValueError:
                raise RunError(f"unknown place in values: {where!r}") from None
        elif word == "sample" and rest:
            sample = int(rest.pop(0))
        elif word == "sigma":
            # a statistic over the samples, such as "tt, sigma of 16 samples", stands for its corner
            return corner, temp, None, tuple(params)
        elif equals and re.fullmatch(r"[a-z][a-z0-9_]*", name) and value:
            params.append((name, value))
        else:
            raise RunError(f"unknown place in values: {where!r}")
    return corner, temp, sample, tuple(params)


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
            corner, temp, sample, params = parse_where(where)
            entries.append(Entry(row, corner, temp, sample, number_value, unit, params))
    if not entries:
        raise RunError(f"{path}: no values")
    return entries


def run_name(path):
    """The run folder of a values file, build/signoff/NAME/spec/values.csv."""
    path = Path(path)
    if path.parent.name == "spec":
        return path.parent.parent.name
    return path.parent.name or str(path)


@dataclass(frozen=True)
class Summary:
    least: float
    typical: float | None
    greatest: float
    count: int
    unit: str
    run: str = ""


def summarise(entries, nominal_temp=37.0):
    groups = {}
    for entry in entries:
        groups.setdefault(entry.row, []).append(entry)
    result = {}
    for row, group in groups.items():
        values = [e.value for e in group]
        typical = [e.value for e in group if e.corner == TYPICAL and e.sample is None
                   and e.temp in (None, nominal_temp) and not e.params]
        result[row] = Summary(min(values), typical[0] if typical else None, max(values),
                              len(values), group[0].unit)
    return result


def read_rows(config, seen=None):
    """Rows of a configuration and of the files it includes, in the order they are read."""
    config = Path(config)
    seen = set() if seen is None else seen
    if config.resolve() in seen:
        raise RunError(f"{config}: included twice")
    seen.add(config.resolve())
    if not config.is_file():
        raise RunError(f"{config}: no configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{config}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        # signoff reads an include relative to the project's root, which is the working folder
        path = Path(include)
        if not path.is_file():
            path = config.parent / Path(include).name
        rows += read_rows(path, seen)
    for row in data.get("spec", []):
        if not all(key in row for key in ("name", "about", "figure")):
            raise RunError(f"{config}: a row lacks its name, about or figure: {row}")
        rows.append(row)
    return rows


def deck_benches(config):
    """Benches that the rows of a configuration read and that run a SPICE deck."""
    data = tomllib.loads(Path(config).read_text())
    decks = {bench["name"] for bench in data.get("bench", []) if "deck" in bench}
    names = []
    for row in read_rows(config):
        bench = row["figure"].split(".")[0]
        if bench in decks and bench not in names:
            names.append(bench)
    return names


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}{unit}"
    elif "min" in row:
        text = f"at least {row['min']}{unit}"
    elif "max" in row:
        text = f"at most {row['max']}{unit}"
    else:
        raise RunError(f"row {row['name']} has no limit")
    return f"{text}, stretch" if row.get("stretch") else text


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    digits = math.floor(math.log10(abs(value)))
    if 3 <= digits < 7:
        return f"{round(value, 3 - digits):.0f}"
    return f"{value:.4g}"


def view_label(row, view):
    bench = row["figure"].split(".")[0]
    return BENCH_VIEWS.get(bench, view)


def table(title, rows, views, allow_missing=False):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - View", "     - Least", "     - Typical",
             "     - Greatest", "     - Values", "     - Run"]
    for row in rows:
        shown = set()
        for view, summaries in views:
            summary = summaries.get(row["name"])
            if summary is None:
                continue
            label = view_label(row, view)
            # a row that no transistor view bears on is shown once, from its first run
            if label in shown:
                continue
            first = not shown
            shown.add(label)
            lines += [f"   * - {row['about']} ({row['name']})" if first else "   * -",
                      f"     - {limit_text(row)}" if first else "     -",
                      f"     - {label}",
                      f"     - {number(summary.least)}",
                      f"     - {number(summary.typical)}",
                      f"     - {number(summary.greatest)}",
                      f"     - {summary.count}",
                      f"     - {summary.run}"]
        if not shown and not allow_missing:
            raise RunError(f"{title}: no run gives figures of row {row['name']}")
        if not shown:
            lines += [f"   * - {row['about']} ({row['name']})", f"     - {limit_text(row)}",
                      "     - no value in this run", "     -", "     -", "     -", "     - 0", "     -"]
    return "\n".join(lines) + "\n"


def group_views(group):
    views = []
    placed = {}
    for name, files in group["views"]:
        if not files:
            raise RunError(f"view {name} of {group['config']} has no runs")
        entries, runs, places = [], {}, {}
        for path in files:
            run = run_name(path)
            for entry in read_values(path):
                place = (entry.row, entry.corner, entry.temp, entry.sample)
                if place in places:
                    raise RunError(f"row {entry.row} at {entry.corner} is given twice in view {name}, "
                                   f"by {places[place]} and {run}")
                places[place] = run
                entries.append(entry)
                if run not in runs.setdefault(entry.row, []):
                    runs[entry.row].append(run)
                placed.setdefault(entry.row, run)
        summaries = {row: replace(summary, run=", ".join(runs[row]))
                     for row, summary in summarise(entries).items()}
        views.append((name, summaries))
    return views, placed


class ConfigAction(argparse.Action):
    def __call__(self, parser, namespace, value, option=None):
        groups = getattr(namespace, "groups", None) or []
        groups.append({"config": value, "views": []})
        namespace.groups = groups


class ViewAction(argparse.Action):
    def __call__(self, parser, namespace, values, option=None):
        groups = getattr(namespace, "groups", None)
        if not groups:
            parser.error("--view must follow the --config it belongs to")
        name, *files = values
        groups[-1]["views"].append((name, files))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action=ConfigAction, dest="groups",
                        help="a configuration; the views that follow are its own")
    parser.add_argument("--view", action=ViewAction, nargs="+", metavar=("NAME", "VALUES"),
                        dest="unused", help="a view's name and the values.csv files of its runs")
    parser.add_argument("--deck-benches", metavar="CONFIG",
                        help="print the benches with decks that CONFIG's rows read, and stop")
    parser.add_argument("--deck-rows", action="store_true",
                        help="only the rows that a bench with a deck reads, as in a schematic run")
    parser.add_argument("--commit", default="", help="the commit whose circuit the runs simulated")
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)

    if args.deck_benches:
        print(" ".join(deck_benches(args.deck_benches)))
        return
    if not args.groups or not args.output:
        parser.error("--config with its views and -o are needed")

    made = f" at commit {args.commit}" if args.commit else ""
    parts = [f"..\n   Generated by `make datasheet` (python3 -m rombo.datasheet) from the runs named in the table{made}.\n"
             "   CI does not run these and does not check this file.\n"]
    for group in args.groups:
        if not group["views"]:
            raise RunError(f"{group['config']} has no views")
        rows = read_rows(group["config"])
        if args.deck_rows:
            decks = set(deck_benches(group["config"]))
            rows = [row for row in rows if row["figure"].split(".")[0] in decks]
        names = {row["name"] for row in rows}
        views, placed = group_views(group)
        strays = sorted(set(placed) - names)
        if strays:
            raise RunError(f"{', '.join(strays)} in run {placed[strays[0]]} "
                           f"is no row of {group['config']}")
        title = f"Rows of {Path(group['config']).stem}"
        parts.append(table(title, rows, views))
    Path(args.output).write_text("\n".join(parts))


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"datasheet: {error}")
