#!/usr/bin/env python3
"""Run a testbench of rf_seq in Icarus on the RTL and on the gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

BENCHES = {
    "bench": ("rtl/bench/rf_seq_bench.sv", "rf_seq_bench", "failures"),
    "reset": ("rtl/bench/rf_seq_reset.sv", "rf_seq_reset", "unknown_outputs"),
}
RTL = "rtl/rf_seq.sv"
NETLIST = "build/rf_seq/rf_seq.v"
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")


class SimError(Exception):
    pass


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def read_count(log, name):
    """Return the count printed once as 'name = N' by a bench that sampled something."""
    figures = read_figures(log)
    for key in ("samples", name):
        values = figures.get(key)
        if not values:
            raise SimError(f"no '{key} = N' line, so the bench did not finish")
        if len(values) > 1:
            raise SimError(f"'{key}' is printed {len(values)} times")
        if not COUNT.fullmatch(values[0]):
            raise SimError(f"garbled figure line '{key} = {values[0]}'")
    if int(figures["samples"][0]) == 0:
        raise SimError("the bench took no sample")
    return int(figures[name][0])


def sources(variant):
    if variant == "rtl":
        return [RTL]
    if not Path(NETLIST).is_file():
        raise SimError(f"{NETLIST} is missing; make build writes it")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SimError("PDK_ROOT is not set, so the cell models can't be found")
    models = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    paths = [models / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise SimError(f"cell model {path} is missing")
    return [NETLIST] + [str(path) for path in paths]


def tail(text, lines=20):
    # every edge path in the kit's specify blocks gives a 'sorry', and Icarus ignores those paths
    kept = [line for line in text.splitlines() if "ifnone with an edge-sensitive path" not in line]
    return "\n".join(kept[-lines:])


def simulate(files, top, name, folder, figure):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + files,
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise SimError(f"iverilog failed with status {compiled.returncode}\n"
                       + tail(compiled.stdout + compiled.stderr))

    run = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise SimError(f"vvp failed with status {run.returncode}\n" + tail(log))
    return read_count(log, figure), log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--variant", choices=["rtl", "gate", "both"], default="both")
    args = parser.parse_args()

    bench, top, figure = BENCHES[args.bench]
    if not Path(RTL).is_file() or not Path(bench).is_file():
        sys.exit(f"seq_sim: {RTL} or {bench} not found; run from the project's root")
    variants = ["rtl", "gate"] if args.variant == "both" else [args.variant]

    with tempfile.TemporaryDirectory(prefix="seq_sim_") as scratch:
        folder = os.environ.get("SIGNOFF_DIR") or scratch
        total = 0
        for variant in variants:
            try:
                count, log = simulate([bench] + sources(variant), top, f"{args.bench}_{variant}",
                                      folder, figure)
            except SimError as error:
                sys.exit(f"seq_sim: {args.bench} on the {variant} view: {error}")
            for line in log.splitlines():
                if not FIGURE.match(line) and "$finish called" not in line:
                    print(f"{variant}: {line}")
            print(f"{variant}_{figure} = {count}")
            total += count
        print(f"{figure} = {total}")


if __name__ == "__main__":
    main()
