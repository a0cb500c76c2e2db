#!/usr/bin/env python3
"""Synthesise rtl/rf_seq.sv and write build/rf_seq/rf_seq.spice."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rf_seq"

PORTS = [
    "VDDD=supply:VDD",
    "VSS=supply:VSS",
    "CLK=clk",
    "RST_N=rst_n",
    "SEL1=sel[0]",
    "SEL2=sel[1]",
    "SEL3=sel[2]",
    "SEL4=sel[3]",
    "SYNC=sync",
]


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("build_seq: PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    BUILD.mkdir(parents=True, exist_ok=True)
    for name in ("rf_seq.json", "rf_seq.spice"):
        (BUILD / name).unlink(missing_ok=True)

    subprocess.run(
        ["yosys", "-q", "-l", str(BUILD / "synth.log"), "-c", str(ROOT / "scripts/synth_seq.tcl")],
        check=True, stdout=subprocess.DEVNULL)

    command = [sys.executable, str(ROOT / "scripts/netlist_spice.py"), str(BUILD / "rf_seq.json"),
               "--cells", str(cells), "--top", "rf_seq", "-o", str(BUILD / "rf_seq.spice")]
    for port in PORTS:
        command += ["--port", port]
    subprocess.run(command, check=True)


if __name__ == "__main__":
    try:
        main()
    except subprocess.CalledProcessError as error:
        sys.exit(f"build_seq: {error.cmd[0]} failed with status {error.returncode}")
