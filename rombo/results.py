"""README's results, the datasheet's figures and the bench figures, made from one sign-off run.

--write puts them into the committed files, --check remakes them from the run and fails on any
difference, so that the documents never describe another circuit than the run that CI just made.
"""

import argparse
import difflib
import json
import math
import re
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from .datasheet import BENCH_VIEWS, RunError, limit_text, number, read_rows, read_values, summarise, table

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: made by `make results` from the sign-off run; edit rombo/results.py, not this block -->"
END = "<!-- end of results -->"
GENERATED = ("..\n   Made by `make results` (python3 -m rombo.results) from the sign-off run of .ci/run;\n"
             "   CI remakes it and fails on any difference.\n")

# figures that benches print beside their rows, for the datasheet
BENCH_FIGURES = {
    "frontend_tran": [
        ("power_mw", "supply power, both supplies, over whole frames", "mW"),
        ("idda_ua", "VDDA current", "uA"),
        ("iddd_ua", "VDDD current", "uA"),
        ("level1_v", "AOUT in channel 1's slot (input at rest)", "V"),
        ("level2_v", "AOUT in channel 2's slot (+6.0 mV step)", "V"),
        ("level4_v", "AOUT in channel 4's slot (+6.2 mV step)", "V"),
        ("out_above_vcm_mv", "highest OUT above VCM over the frames", "mV"),
    ],
    "amp_ac": [
        ("hp_gmin_pct", "shift of the high-pass corner with a tenfold gmin", "%"),
        ("delta_mv", "OUT - INN at the operating point", "mV"),
    ],
    "linearity": [
        ("gain_small", "small-step gain, electrode to OUT", ""),
        ("aout_gain_small", "small-step gain, electrode to AOUT", ""),
        ("out_down_swing_v", "downward swing at OUT within 1 % gain error", "V"),
        ("out_up_swing_v", "upward swing at OUT within 1 % gain error", "V"),
    ],
    "vcm": [
        ("vcm_swing_pct", "VCM's movement against VSS through 10 kohm, sixteen channels", "%"),
    ],
    "amp_noise": [
        ("shared_uv2", "noise of the shared bias lines (every rf_bias device), common to every channel", "uV2"),
        ("tail_uv2", "noise of the tail line (VBN and VBP diodes, XMB8, the tail device)", "uV2"),
        ("total_uv2", "input-referred noise power, 1 Hz to 10 kHz", "uV2"),
    ],
    "ground_coupling": [
        ("vdda_rejection_1k_db", "VDDA to OUT at 1 kHz, referred to the input", "dB"),
        ("vdda_rejection_100k_db", "VDDA to OUT at 100 kHz, referred to the input", "dB"),
        ("vcm_load_pf", "capacitance on VCM, one channel", "pF"),
        ("vcm_bias_pf", "capacitance on VCM, the bias loop", "pF"),
    ],
    "chan_start": [
        ("hold_ms", "switch hold after SETTLE falls", "ms"),
        ("in_open_uv", "IN against VCM when the switches open", "uV"),
        ("inner_max_mv", "largest offset of M1's inner nodes from INN at the opening", "mV"),
        ("switch_g_pct", "off-state conductance of the settle switch against M1's", "%"),
    ],
    "model": [
        ("if0_fa", "IF0, M1's weak-inversion current scale, fitted", "fA"),
        ("n_vt_mv", "n*VT of M1, fitted", "mV"),
        ("gain_db", "model's midband gain", "dB"),
        ("transistor_gain_db", "transistors' midband gain, same bench", "dB"),
        ("hp_hz", "model's high-pass corner", "Hz"),
        ("transistor_hp_hz", "transistors' high-pass corner, same bench", "Hz"),
    ],
    "bias_start": [
        ("settle_ms", "M1 gate within 1 mV of its final value, from the supply ramp", "ms"),
    ],
}


def corner_of(folder, corners):
    """Corner and parameters of a bench's run folder such as 'ss_cold_temp_0'; None for a sample."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            words = folder[len(corner):].strip("_").split("_") if folder != corner else []
            if len(words) % 2:
                raise RunError(f"run folder {folder!r} has an odd list of parameters")
            params = dict(zip(words[::2], words[1::2]))
            if "sample" in params or "seed" in params:
                return None
            return corner, params
    raise RunError(f"run folder {folder!r} names no corner of {', '.join(corners)}")


def read_printed(path, names):
    """Figures that a deck or its script printed as 'name = value' lines, each given once."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} = {text!r} is not a number")
        if name in found and found[name] != value:
            raise RunError(f"{path}: {name} is printed twice, {found[name]} and {value}")
        found[name] = value
    return found


def span(values):
    if not values:
        return ""
    least, greatest = min(values), max(values)
    if least == greatest:
        return number(least) if len(values) == 1 else f"{number(least)} ({len(values)})"
    return f"{number(least)} to {number(greatest)} ({len(values)})"


def bench_figures(spec, corners, wanted=None):
    """Table lines of the figures in BENCH_FIGURES, from every nominal run folder of each bench."""
    lines = [".. list-table:: Figures that the benches print beside their rows",
             "   :header-rows: 1", "", "   * - Figure", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Bench"]
    for bench, figures in (BENCH_FIGURES if wanted is None else wanted).items():
        folder = Path(spec) / bench
        if not folder.is_dir():
            raise RunError(f"{folder}: the bench did not run")
        values, missing = {}, {}
        for run in sorted(p for p in folder.iterdir() if p.is_dir()):
            place = corner_of(run.name, corners)
            if place is None:
                continue
            printed = {}
            # a deck's output goes to run.log, its script's to post.log, a command bench's to command.log
            for log in (run / "run.log", run / "post.log", run / "command.log"):
                if not log.is_file():
                    continue
                printed.update(read_printed(log, {name for name, _, _ in figures}))
            # a run that failed prints no figure; its cell says so, and its row stands in the report
            for name, _, _ in figures:
                values.setdefault((name, place[0]), [])
                if name in printed:
                    values[(name, place[0])].append(printed[name])
                else:
                    missing[(name, place[0])] = missing.get((name, place[0]), 0) + 1
        for name, about, unit in figures:
            if not any(values.get((name, corner)) for corner in corners):
                raise RunError(f"{bench}.{name}: no run printed it")
            lines += [f"   * - {about} ({bench}.{name})", f"     - {unit}"]
            for corner in corners:
                cell = span(values.get((name, corner), []))
                if missing.get((name, corner)):
                    cell = f"{cell}; no value in {missing[(name, corner)]} failed run".lstrip("; ")
                lines.append(f"     - {cell}")
            lines += [f"     - {bench}"]
    return "\n".join(lines) + "\n"


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise RunError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        # stretch rows gate nothing and stand among the notes, as "stretch row NAME, missed ..."
        for note in report["checks"]["spec"].get("notes", []):
            match = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if match:
                items.setdefault(match.group(1), "pass" if match.group(2) == "met" else "fail")
        areas = {name[:-len(".area_um2")]: value for name, value in report.get("figures", {}).items()
                 if name.endswith(".area_um2")}
        return report["verdict"], items, areas
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: unread report ({error})") from None


def read_pending(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def status_text(row, status, pending_keys, config):
    text = {"pass": "met", "fail": "missed"}.get(status, status)
    if row.get("stretch"):
        text += ", stretch"
    key = f"{config}:spec:{row['name']}"
    if any(re.fullmatch(pattern.replace("*", ".*"), key) for pattern in pending_keys):
        text += ", pending"
    return text


def results_table(config, run, pending_keys):
    name = Path(config).stem
    rows = read_rows(config)
    entries = read_values(Path(run) / "spec" / "values.csv")
    verdict, statuses, areas = read_report(run)
    by_row = {}
    for entry in entries:
        by_row.setdefault(entry.row, []).append(entry)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | View | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        group = by_row.get(row["name"], [])
        if row["name"] not in statuses:
            raise RunError(f"{run}: row {row['name']} is not in the report")
        cells = [span([e.value for e in group if e.corner == corner]) for corner in CORNERS]
        view = BENCH_VIEWS.get(row["figure"].split(".")[0], "extracted core")
        lines.append(f"| {row['about']} ({row['name']}) | {limit_text(row)} | "
                     + " | ".join(cells)
                     + f" | {view} | {status_text(row, statuses[row['name']], pending_keys, name)} |")
    if areas:
        lines += ["", "Drawn cells, from the run's LVS: " + ", ".join(
            f"{cell} {number(area)} um2" for cell, area in sorted(areas.items())) + "."]
    return verdict, "\n".join(lines) + "\n"


def readme_block(configs, pending):
    pending_rows = read_pending(pending)
    keys = [key for key, _ in pending_rows]
    parts = [BEGIN, ""]
    for config, run in configs:
        verdict, text = results_table(config, run, keys)
        parts += [f"Rows of {Path(config).stem}, from the run of `signoff run {config}`. Where a corner "
                  "has several cases (temperatures, supply orders, mismatch samples), its least and "
                  "greatest are given with their count.", "", text]
    # the verdict is left to the text outside the block, because --release and a plain run of the
    # same circuit give the same figures but not the same verdict
    if pending_rows:
        parts += ["Open items (signoff/pending):", ""]
        parts += [f"- {key}: {reason}" for key, reason in pending_rows]
    else:
        parts += ["signoff/pending is empty."]
    parts += ["", END]
    return "\n".join(parts)


def figures_file(configs, spec_front, wanted=None):
    parts = [GENERATED]
    for config, run in configs:
        rows = read_rows(config)
        summaries = {name: replace(summary, run=f"signoff run {config}") for name, summary
                     in summarise(read_values(Path(run) / "spec" / "values.csv")).items()}
        # a row whose every run failed has no figure here, and its status stands in README's block
        parts.append(table(f"Rows of {Path(config).stem}", rows, [("extracted", summaries)], allow_missing=True))
    parts.append(bench_figures(spec_front, CORNERS, wanted))
    return "\n".join(parts)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise RunError("README.md must hold exactly one results block")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + block + tail


def main(argv=None, wanted=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--config", action="append", default=[],
                        help="configurations, in order (default: every one in signoff/)")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--figures", default="doc/datasheet_figures.rst")
    parser.add_argument("--pending", default="signoff/pending")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true")
    action.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)

    configs = args.config or sorted(str(p) for p in Path("signoff").glob("*.toml")
                                    if not p.name.endswith(".limits.toml"))
    runs = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        runs.append((config, Path(args.run) / data.get("name", Path(config).stem)))
    front_spec = runs[0][1] / "spec"

    readme = Path(args.readme).read_text()
    made = {Path(args.readme): replace_block(readme, readme_block(runs, args.pending)),
            Path(args.figures): figures_file(runs, front_spec, wanted)}
    if args.write:
        for path, text in made.items():
            path.write_text(text)
        return 0
    differ = False
    for path, text in made.items():
        committed = path.read_text() if path.is_file() else ""
        if committed != text:
            differ = True
            sys.stdout.writelines(difflib.unified_diff(
                committed.splitlines(True), text.splitlines(True), f"{path} (committed)", f"{path} (this run)"))
    if differ:
        print("results: the committed documents differ from this run; run `make results` and commit")
        return 1
    print("results: README.md and the datasheet figures match this run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        sys.exit(f"results: {error}")
