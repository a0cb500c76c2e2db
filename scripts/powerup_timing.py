#!/usr/bin/env python3
"""Power-up and SETTLE timing, drawn and tabulated from chan_start's own records in both supply orders."""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rombo.datasheet import RunError  # noqa: E402
from rombo.measure import crossings  # noqa: E402
from rombo.results import corner_of  # noqa: E402
from rombo.spicedata import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = "build/signoff/rombo_front/spec/chan_start"
ORDERS = {"0": "VDDD and SETTLE before VDDA", "1": "VDDD and SETTLE 10 ms after VDDA"}
TABLE = "chan_start.txt"


class TimingError(Exception):
    pass


def events(data):
    """Times in seconds at which the supplies arrive, SETTLE falls and the switches open."""
    t = data["time"]

    def first(values, level, sign, after=0.0):
        found = [x for x in crossings(t, values, level, sign) if x > after]
        if not found:
            raise TimingError(f"no crossing of {level:.3g} V after {after * 1e3:.3g} ms")
        return found[0]

    vdda = float(data["vdda"][-1])
    vddd = float(data["vddd"][-1])
    result = {
        "vdda_up": first(data["vdda"], 0.9 * vdda, +1),
        "vddd_up": first(data["vddd"], 0.9 * vddd, +1),
        "settle_up": first(data["settle"], vddd / 2, +1),
    }
    result["settle_down"] = first(data["settle"], vddd / 2, -1, result["settle_up"])
    # the switches open where SETN passes VCM on its way up, after SETTLE has fallen
    result["open"] = first(data["setn"] - data["vcm"], 0.0, +1, result["settle_down"])
    return result


def draw(records, picture):
    figure, panels = plt.subplots(5, len(records), sharex="col", figsize=(4.2 * len(records), 7.0),
                                  squeeze=False)
    for column, (order, (data, marks)) in enumerate(records.items()):
        ms = 1e3 * data["time"]
        rows = panels[:, column]
        rows[0].plot(ms, data["vdda"], color="black", label="VDDA")
        rows[0].plot(ms, data["vcm"], color="tab:blue", ls="--", label="VCM")
        rows[0].plot(ms, data["vddd"], color="tab:red", ls=":", label="VDDD")
        rows[1].plot(ms, data["settle"], color="black", label="SETTLE")
        rows[2].plot(ms, data["setn"], color="black", label="SETN")
        rows[2].plot(ms, data["setp"], color="tab:red", ls="--", label="SETP")
        rows[2].plot(ms, data["vcm"], color="tab:blue", ls=":", lw=0.8, label="VCM")
        rows[3].plot(ms, data["offset_mv"], color="black", label="OUT - INN")
        rows[4].plot(ms, data["in_uv"], color="black", label="IN - VCM")
        for axes in rows:
            for name, style in (("settle_down", "--"), ("open", "-")):
                axes.axvline(1e3 * marks[name], color="0.5", lw=0.8, ls=style)
            axes.grid(alpha=0.3)
            axes.legend(fontsize=7, loc="upper right", framealpha=0.9)
        rows[0].set_title(ORDERS[order], fontsize=9)
        rows[4].set_xlabel("time from power-up (ms)")
        # the ramp itself swings far wider than the settled offsets that matter
        rows[3].set_ylim(-1, 1)
        rows[4].set_ylim(-20, 20)
        if column == 0:
            for axes, unit in zip(rows, ("V", "V", "V", "mV", "uV")):
                axes.set_ylabel(unit)
    figure.text(0.5, 0.005, "grey lines: SETTLE falls (dashed), the switches open (solid)",
                ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(picture, dpi=90)
    plt.close(figure)


def table(records, run, commit):
    lines = ["..",
             f"   Made by `make doc-timing` (scripts/powerup_timing.py) from chan_start in {run},",
             f"   at commit {commit}. CI does not check it.", "",
             ".. list-table:: Power-up and SETTLE as run in chan_start at tt, 37 C",
             "   :header-rows: 1", "", "   * - Interval"]
    lines += [f"     - {ORDERS[order]}" for order in records]
    rows = [
        ("VDDA within 90 % of its final value, from power-up", lambda m: m["vdda_up"]),
        ("VDDD within 90 %, from power-up", lambda m: m["vddd_up"]),
        ("SETTLE high, from power-up", lambda m: m["settle_up"]),
        ("SETTLE falls, after VDDA and VDDD are both up", lambda m: m["settle_down"] - max(m["vdda_up"], m["vddd_up"])),
        ("switches open, after SETTLE falls", lambda m: m["open"] - m["settle_down"]),
    ]
    for about, interval in rows:
        lines.append(f"   * - {about}")
        lines += [f"     - {1e3 * interval(marks):.3g} ms" for _, marks in records.values()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=RUNS, help="chan_start's folder in a sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=37.0)
    parser.add_argument("-o", "--output", type=Path, required=True, help="the picture")
    parser.add_argument("--table", type=Path, help="the table of times, by default beside the picture")
    args = parser.parse_args(argv)

    records = {}
    folders = sorted(p for p in Path(args.runs).iterdir() if p.is_dir()) if Path(args.runs).is_dir() else []
    for order in ORDERS:
        path = None
        for folder in folders:
            try:
                place = corner_of(folder.name, [args.corner])
            except RunError:
                continue
            if place and float(place[1].get("temp", "nan")) == args.temp \
                    and float(place[1].get("order", "nan")) == float(order):
                path = folder / TABLE
        if path is None or not path.is_file():
            raise TimingError(f"no chan_start record at {args.corner}, {args.temp:g} C, order {order} "
                              f"in {args.runs}; run `make signoff` first")
        data = {name.removeprefix("rec_"): values for name, values in read_wrdata(path).items()}
        records[order] = (data, events(data))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    draw(records, args.output)
    (args.table or args.output.with_suffix(".rst")).write_text(table(records, args.runs, commit))


if __name__ == "__main__":
    try:
        main()
    except (TimingError, RunError, ValueError) as error:
        sys.exit(f"powerup_timing: {error}")
