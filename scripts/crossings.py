#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.rst."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"

# corner, extra temperatures, what the crossing stands for
CROSSINGS = [
    ("ss_cold", "", "slow MOS, wcs passives, 3.0 V, 0 C"),
    ("ff_hot_3v0", "", "fast MOS, bcs passives, 3.0 V, 50 C"),
    ("ff_wcs", "0,50", "fast MOS, wcs passives, 3.6 V"),
    ("ss_bcs", "0,50", "slow MOS, bcs passives, 3.0 V"),
    ("sf_cold", "", "slow NMOS, fast PMOS, wcs passives, 3.0 V, 0 C"),
    ("fs_hot", "", "fast NMOS, slow PMOS, bcs passives, 3.6 V, 50 C"),
]

# bench and the figures that go into the table
FIGURES = {
    "bias_op": ["rir_mv", "copy_err_pct", "formula_pct", "hp_hz"],
    "amp_ac": ["gain_db", "hp_hz", "lp_hz", "delta_mv"],
    "amp_noise": ["vn_uv"],
    "amp_stb": ["pm_deg"],
    "bias_stb": ["pm_deg"],
    "buf_stb": ["pm_deg"],
    "buf_step": ["settle_fall_us", "settle_rise_us"],
    "follow_dc": ["bbm_gap_ns", "sink_margin_mv", "source_margin_mv"],
    "seq_spice": ["seq_errors", "sel_delay_ns"],
    "chan_start": ["delta_mv", "hold_ms", "inner_charge_mv", "in_end_uv"],
    "overload_settle": ["delta_mv", "up_mv", "down_mv"],
    "ground_coupling": ["coupling_db", "vcm_load_pf"],
    "frontend_tran": ["settle_mv", "slots_ok", "min_step_v"],
}

# mismatch at the crossings with the lowest and the highest nominal corner
MISMATCH_CORNERS = "ff_wcs,ss_bcs"
MISMATCH_ROW = "hp_corner_mismatch"

FAILURE_LINE = re.compile(r"(timestep too small|simulation\(s\) aborted|^error[: ])", re.IGNORECASE)

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_figures(log_text):
    """Figures printed as 'name = number' at the start of a line; the last value of a name wins."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_failure(log_text):
    """The first line that says the simulation stopped, or None."""
    for line in log_text.splitlines():
        if FAILURE_LINE.search(line.strip()):
            return line.strip()
    return None


def run_folder_label(folder_name, corner):
    """tt_temp_50_order_1 -> 'temp=50 order=1' under corner tt; the corner's own run -> ''."""
    if folder_name == corner:
        return ""
    if not folder_name.startswith(corner + "_"):
        raise ValueError(f"unexpected run folder {folder_name} under corner {corner}")
    words = folder_name[len(corner) + 1:].split("_")
    if len(words) % 2 or not all(words):
        raise ValueError(f"unexpected run folder {folder_name} under corner {corner}")
    return " ".join(f"{name}={value}" for name, value in zip(words[::2], words[1::2]))


def collect(out_folder, corner, bench):
    """{label: figures, or the reason it failed} for every run of one bench at one corner."""
    bench_folder = out_folder / "spec" / bench
    if not bench_folder.is_dir():
        raise FileNotFoundError(f"{bench_folder} is missing")
    runs = {}
    for run in sorted(bench_folder.iterdir()):
        if not run.is_dir():
            continue
        label = run_folder_label(run.name, corner)
        run_log = run / "run.log"
        if not run_log.exists():
            runs[label] = f"{run_log} is missing"
            continue
        failure = run_failure(run_log.read_text(errors="replace"))
        if failure:
            runs[label] = failure
            continue
        figures = {}
        for log in ("run.log", "post.log"):
            path = run / log
            if path.exists():
                figures.update(read_figures(path.read_text(errors="replace")))
        runs[label] = figures
    if not runs:
        raise FileNotFoundError(f"{bench_folder} holds no run")
    return runs


def mismatch_extremes(values_csv, row):
    """{corner temp: (least, greatest, samples)} of one row's sampled values in signoff's values.csv."""
    groups = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            where = record["where"].split(" sample ")
            if len(where) != 2:
                continue
            groups.setdefault(where[0], []).append(float(record["value"]))
    if not groups:
        raise ValueError(f"{values_csv} holds no sampled value of {row}")
    return {where: (min(values), max(values), len(values)) for where, values in groups.items()}


def format_value(value):
    if value is None:
        return "not printed"
    return f"{value:.4g}"


def write_report(results, mismatch, commands, path):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench at the crossings of MOS, passive, supply and temperature",
        "corners that the sign-off corners leave out, from `make crossings`, which runs",
        "``signoff sim " + CONFIG + " BENCH --corner CORNER --samples 0`` for each row below.",
        "Drawn cells are simulated from their extracted netlists, the others from their",
        "schematics. A figure that a run did not print reads 'not printed', and a failed run",
        "reads 'failed' with its reason. These runs were made at commit " + commit + ", and CI does",
        "not run them.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Crossing",
        "     - Extra temperatures",
    ]
    for corner, temps, about in CROSSINGS:
        lines += [f"   * - {corner}", f"     - {about}", f"     - {temps or 'none'}"]
    lines.append("")
    for bench, names in FIGURES.items():
        title = bench
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Run"] + [f"     - {name}" for name in names]
        for corner, _temps, _about in CROSSINGS:
            entry = results.get((corner, bench))
            if isinstance(entry, str):
                lines += [f"   * - {corner}", f"     - failed: {entry}"] + ["     -"] * (len(names) - 1)
                continue
            for label, figures in sorted(entry.items()):
                where = f"{corner} {label}".strip()
                lines.append(f"   * - {where}")
                if isinstance(figures, str):
                    lines += [f"     - failed: {figures}"] + ["     -"] * (len(names) - 1)
                else:
                    lines += [f"     - {format_value(figures.get(name))}" for name in names]
        lines.append("")
    lines += ["Mismatch at the extreme crossings", "---------------------------------", "",
              f"Row {MISMATCH_ROW}, 16 samples with fixed seeds, at the crossings with the lowest and",
              "the highest nominal corner.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Run", "     - Least (Hz)", "     - Greatest (Hz)", "     - Samples"]
    if isinstance(mismatch, str):
        lines += ["   * - all", f"     - failed: {mismatch}", "     -", "     -"]
    else:
        for where, (least, greatest, count) in sorted(mismatch.items()):
            lines += [f"   * - {where}", f"     - {least:.4g}", f"     - {greatest:.4g}", f"     - {count}"]
    lines.append("")
    lines += ["Commands", "--------", "", ".. code-block:: sh", ""]
    lines += [f"   {command}" for command in commands]
    lines.append("")
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", default="2", help="cores for each of the seven runs")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--report", default="doc/crossings.rst")
    parser.add_argument("--report-only", action="store_true", help="write the document from the last run")
    args = parser.parse_args()

    results = {}
    failed = False
    runs = []
    (ROOT / args.out).mkdir(parents=True, exist_ok=True)

    # every corner and the mismatch run start together, each on its own cores
    for corner, temps, _about in CROSSINGS:
        out_folder = ROOT / args.out / corner
        command = ["signoff", "sim", CONFIG, *FIGURES, "--corner", corner, "--samples", "0",
                   "--out", str(out_folder.relative_to(ROOT)), "-j", args.jobs]
        if temps:
            command += ["--at", f"temp={temps}"]
        runs.append((corner, command))
    mismatch_out = ROOT / args.out / "mismatch"
    runs.append(("mismatch", ["signoff", "sim", CONFIG, "amp_ac", "--corner", MISMATCH_CORNERS,
                              "--out", str(mismatch_out.relative_to(ROOT)), "-j", args.jobs]))

    commands = [" ".join(command) for _name, command in runs]
    processes = []
    for name, command in ([] if args.report_only else runs):
        handle = (ROOT / args.out / f"{name}.log").open("w")
        processes.append((name, subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT), handle))
    for name, process, handle in processes:
        if process.wait() != 0:
            failed = True
            print(f"crossings: signoff sim failed for {name}, see {args.out}/{name}.log", file=sys.stderr)
        handle.close()

    for corner, _temps, _about in CROSSINGS:
        for bench in FIGURES:
            try:
                results[(corner, bench)] = collect(ROOT / args.out / corner, corner, bench)
            except (FileNotFoundError, ValueError) as error:
                results[(corner, bench)] = str(error)
                failed = True
    try:
        mismatch = mismatch_extremes(mismatch_out / "spec" / "values.csv", MISMATCH_ROW)
    except (FileNotFoundError, ValueError) as error:
        mismatch = str(error)
        failed = True

    write_report(results, mismatch, commands, ROOT / args.report)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
