#!/usr/bin/env python3
"""Split the spread of the high-pass corner into its terms and write doc/hp_terms.rst."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import collect  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/hp_terms.toml"
BENCH = "bias_op"
REFERENCE = ("tt", "temp=37.0")

# corner, temperatures, the term it moves
TERMS = [
    ("tt_res_wcs", "", "rhigh sheet, wcs"),
    ("tt_res_bcs", "", "rhigh sheet, bcs"),
    ("tt_cap_wcs", "", "cap_cmim, wcs"),
    ("tt_cap_bcs", "", "cap_cmim, bcs"),
    ("ss_typ", "", "slow MOS"),
    ("ff_typ", "", "fast MOS"),
    ("tt_3v0", "", "VDDA 3.0 V"),
    ("tt_3v6", "", "VDDA 3.6 V"),
    ("tt", "0,37,50", "temperature"),
    ("ss_cold", "0,37,50", "sign-off corner"),
    ("ff_hot", "0,37,50", "sign-off corner"),
]

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
STRETCH_RATIO = 3.0


def run_temperature(label, corner_temp):
    """The temperature of a run from its label ('temp=50'), or the corner's own."""
    if label.startswith("temp="):
        return float(label[len("temp="):])
    return corner_temp


def split(figures, temp, reference, reference_temp):
    """Terms of ln(hp/hp_ref): the exponent R*IR/VT and the rest (C3, MOS, leakage)."""
    for name in ("hp_hz", "rir_mv", "formula_pct"):
        if name not in figures or name not in reference:
            raise ValueError(f"{name} was not printed")
    if figures["hp_hz"] <= 0 or reference["hp_hz"] <= 0:
        raise ValueError("a corner that is not positive")
    exponent = 1e-3 * figures["rir_mv"] / (BOLTZMANN_OVER_Q * (temp + KELVIN))
    reference_exponent = 1e-3 * reference["rir_mv"] / (BOLTZMANN_OVER_Q * (reference_temp + KELVIN))
    total = math.log(figures["hp_hz"] / reference["hp_hz"])
    rest = math.log((1 + figures["formula_pct"] / 100) / (1 + reference["formula_pct"] / 100))
    return {"exponent": exponent, "total": total, "exponent_term": reference_exponent - exponent,
            "rest_term": rest}


def floor_ratio(exponents):
    """Least ratio of highest to lowest corner that the exponent alone leaves."""
    return math.exp(max(exponents) - min(exponents))


def corner_temperatures():
    from tomllib import load
    temps = {}
    for path in (ROOT / CONFIG, ROOT / "signoff/rombo_front.limits.toml"):
        with open(path, "rb") as handle:
            for corner in load(handle).get("corner", []):
                temps[corner["name"]] = float(corner["temp"])
    return temps


def write_report(rows, floor, spread, commands, path):
    lines = [
        "High-pass corner terms",
        "======================",
        "",
        "Written by ``make hp-terms`` (scripts/hp_terms.py), which runs the bench bias_op on the",
        "extracted core at corners that move one term at a time against tt (3.3 V, 37 C, typical",
        "MOS and passives). Each run gives the corner hp_hz from .ac, R*IR across R, and the",
        "corner's departure from the loop's law. The exponent term is the change of R*IR/VT",
        "against tt; the rest is what the law leaves out (C3's corner, the MOS corner's residue",
        "after the threshold cancels, junction leakage and the operating point). Terms are",
        "natural logarithms of the corner's ratio to tt.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Run",
        "     - Term moved",
        "     - hp_hz (Hz)",
        "     - R*IR/VT",
        "     - ln(hp/hp_tt)",
        "     - exponent term",
        "     - rest",
    ]
    for where, about, figures, terms in rows:
        if isinstance(terms, str):
            lines += [f"   * - {where}", f"     - {about}", f"     - failed: {terms}"] + ["     -"] * 4
            continue
        lines += [f"   * - {where}", f"     - {about}", f"     - {figures['hp_hz']:.4g}",
                  f"     - {terms['exponent']:.3f}", f"     - {terms['total']:+.3f}",
                  f"     - {terms['exponent_term']:+.3f}", f"     - {terms['rest_term']:+.3f}"]
    lines += [
        "",
        f"Over the sign-off corners at 0, 37 and 50 C the corner spans a ratio of {spread:.2f}.",
        f"The exponent alone, R*IR/VT with IR from the bench, spans a ratio of {floor:.2f} over the",
        "same runs: that is the floor that a bench IR puts on the spread, before C3's corner and",
        f"mismatch, against the stretch row's ratio of {STRETCH_RATIO:g}.",
        "",
        "Commands",
        "--------",
        "",
        ".. code-block:: sh",
        "",
    ]
    lines += [f"   {command}" for command in commands]
    lines.append("")
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", default="2", help="cores for each signoff sim")
    parser.add_argument("--out", default="build/hp_terms")
    parser.add_argument("--report", default="doc/hp_terms.rst")
    parser.add_argument("--report-only", action="store_true", help="write the document from the last run")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    runs = []
    for corner, temps, _about in TERMS:
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
                   "--out", f"{args.out}/{corner}", "-j", args.jobs]
        if temps:
            command += ["--at", f"temp={temps}"]
        runs.append((corner, command))

    failed = False
    if not args.report_only:
        processes = []
        for corner, command in runs:
            handle = (out / f"{corner}.log").open("w")
            processes.append((corner, subprocess.Popen(command, cwd=ROOT, stdout=handle,
                                                       stderr=subprocess.STDOUT), handle))
        for corner, process, handle in processes:
            if process.wait() != 0:
                failed = True
                print(f"hp_terms: signoff sim failed at {corner}, see {args.out}/{corner}.log", file=sys.stderr)
            handle.close()

    temps = corner_temperatures()
    results = {}
    for corner, _temps, _about in TERMS:
        try:
            results[corner] = collect(out / corner, corner, BENCH)
        except (FileNotFoundError, ValueError) as error:
            results[corner] = {"": str(error)}
            failed = True

    reference = results.get(REFERENCE[0], {}).get(REFERENCE[1])
    if not isinstance(reference, dict):
        print(f"hp_terms: the reference run tt {REFERENCE[1]} failed: {reference}", file=sys.stderr)
        return 1

    rows, signoff_hp, signoff_exponents = [], [], []
    for corner, _temps, about in TERMS:
        for label, figures in sorted(results[corner].items()):
            where = f"{corner} {label}".strip()
            if isinstance(figures, str):
                rows.append((where, about, None, figures))
                failed = True
                continue
            try:
                terms = split(figures, run_temperature(label, temps[corner]), reference, 37.0)
            except ValueError as error:
                rows.append((where, about, None, str(error)))
                failed = True
                continue
            rows.append((where, about, figures, terms))
            if corner in ("tt", "ss_cold", "ff_hot"):
                signoff_hp.append(figures["hp_hz"])
                signoff_exponents.append(terms["exponent"])

    if len(signoff_hp) != 9:
        print("hp_terms: the sign-off corners did not give nine runs", file=sys.stderr)
        return 1
    commands = [" ".join(command) for _corner, command in runs]
    write_report(rows, floor_ratio(signoff_exponents), max(signoff_hp) / min(signoff_hp), commands,
                 ROOT / args.report)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
