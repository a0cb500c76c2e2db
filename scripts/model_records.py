#!/usr/bin/env python3
"""Long records of the real-number model at each corner, compared with the transistor overload bench."""

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rombo import model, model_sim  # noqa: E402
from rombo.model_fit import FitError, settling  # noqa: E402
from rombo.spicedata import read_wrdata  # noqa: E402

OVERLOAD_STEP = 10e-3
STEP_AT = 1e-3
SETTLE_DELAY = 100e-6
SETTLE_WIDTH = 20e-3
RECORD = 60.0
OVERLOAD_DT = 100e-6
WINDOW = 1e-3
SLOPE_FROM, SLOPE_TO = 2.5, 3.0
FRONT_DT = 10e-9
FRONT_STEPS = (0.0, 6e-3, 0.2e-3, 6.2e-3)

CASES = [("up", OVERLOAD_STEP, False), ("down", -OVERLOAD_STEP, False),
         ("up_settle", OVERLOAD_STEP, True), ("down_settle", -OVERLOAD_STEP, True)]


def fitted(config, corner, runs, reuse):
    """Parameters and figures of the model bench at one corner, from its run folder."""
    out = ROOT / runs.format(corner=corner)
    folder = out / "spec" / "model" / corner
    if not (reuse and (folder / model.PARAMETER_FILE).exists()):
        command = ["signoff", "sim", config, "model", "--corner", corner, "--samples", "0", "--out", str(out.relative_to(ROOT)), "-j", "1"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise FitError(f"signoff sim failed at {corner}: {(done.stdout + done.stderr).strip()[-300:]}")
    parameters = model_sim.read_parameters(folder / model.PARAMETER_FILE)
    figures = {}
    for line in (folder / "command.log").read_text().split("\n"):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return parameters, figures, folder


def overload(image, parameters, folder, name, step, settle):
    steps = int(round(RECORD / OVERLOAD_DT))
    stimulus = {"stimulus": "step", "amplitude": step, "dt": OVERLOAD_DT, "steps": steps, "every": 10,
                "step_at": STEP_AT, "settle_at": STEP_AT + SETTLE_DELAY, "settle_width": SETTLE_WIDTH if settle else 0.0}
    data = model_sim.run(image, parameters, stimulus, folder / f"overload_{name}.txt")
    t, out = data["time"], data["out"]
    rest = out[t < STEP_AT - 0.5e-3][-1]
    result = {"peak_v": float(out[np.argmax(np.abs(out - rest))] - rest)}
    try:
        result["recover_s"] = settling(t, out, rest, STEP_AT, WINDOW)
    except FitError:
        result["recover_s"] = math.nan
    inside = (t >= SLOPE_FROM) & (t <= SLOPE_TO)
    result["slope_v_per_s"] = float(np.polyfit(t[inside], out[inside], 1)[0])
    result["error_3s_mv"] = 1e3 * float(np.interp(SLOPE_TO, t, out) - rest)
    return result


def front(image, parameters, folder):
    """Output error 1.5 us after each channel switch, over the last frames of a 300 us run."""
    stimulus = {"dt": FRONT_DT, "steps": 30000, "every": 1, "step_at": 1e-6,
                **{f"step{k + 1}": value for k, value in enumerate(FRONT_STEPS)}}
    data = model_sim.run(image, parameters, stimulus, folder / "front.txt", keys=model_sim.CHANNEL_KEYS + model_sim.FRONT_KEYS)
    t, sel, sample = data["time"], data["sel"].astype(int), data["sample"]
    switches = np.nonzero((np.diff(sel) != 0) & (t[1:] > 250e-6))[0] + 1
    errors, slots = [], 0
    for index in switches:
        channel = int(round(math.log2(sel[index]))) if sel[index] > 0 else None
        at = t[index] + 1.5e-6
        if channel is None or at > t[-1]:
            continue
        target = parameters["follow_gain"] * np.interp(at, t, data[f"out{channel + 1}"]) + parameters["follow_offset"]
        errors.append(abs(np.interp(at, t, sample) - target))
        slots += 1
    if slots == 0:
        raise FitError("no channel switch in the front-end record")
    return {"front_settle_mv": 1e3 * max(errors), "front_slots": slots}


def transistor_overload(corner, runs):
    """Figures and records of the overload bench at the corner, from its run folder."""
    folder = ROOT / runs / "spec" / "overload" / corner
    log = folder / "run.log"
    if not log.is_file():
        raise FitError(f"no transistor overload run in {folder.relative_to(ROOT)}")
    figures = {}
    for match in re.finditer(r"(?m)^\s*(\w+) = (\S+)\s*$", log.read_text()):
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise FitError(f"{log.relative_to(ROOT)}: {match[1]} = {match[2]} is not a number") from None
    if "out_rest" not in figures:
        raise FitError(f"{log.relative_to(ROOT)}: the overload bench printed no figures")
    records = {}
    for name, _, _ in CASES:
        path = folder / f"overload_{name}.txt"
        if path.is_file():
            records[name] = read_wrdata(path)
    return log, figures, records


def transistor_recovery(figures, name):
    """Recovery time of a case from the overload bench's figures, simulated or extrapolated."""
    if f"{name}_recover_ms" in figures:
        return figures[f"{name}_recover_ms"] / 1e3, "simulated"
    if f"{name}_recover_s" in figures:
        return figures[f"{name}_recover_s"], "extrapolated"
    return math.nan, "none"


def plot_overload(folder, transistor, picture):
    # the SETTLE cases recover within the pulse, so they get their own panel on a linear axis
    figure, panels = plt.subplots(1, 2, figsize=(8.5, 3.4), sharey=True)
    looks = zip(CASES, ("tab:blue", "tab:red", "tab:green", "tab:orange"), ("o", "s", "^", "D"))
    for (name, step, settle), colour, marker in looks:
        axes = panels[1 if settle else 0]
        data = read_wrdata(folder / f"overload_{name}.txt")
        rest = data["out"][data["time"] < STEP_AT - 0.5e-3][-1]
        label = f"{step * 1e3:+.0f} mV"
        marks = {"marker": marker, "markevery": 0.08, "markersize": 4, "markerfacecolor": "none"}
        axes.plot(data["time"], data["out"] - rest, color=colour, lw=1.2, label=f"{label}, model", **marks)
        if name in transistor:
            record = transistor[name]
            axes.plot(record["time"], record["error"], color=colour, lw=0.9, ls="--",
                      label=f"{label}, transistors")
    left, right = panels
    left.set_xscale("symlog", linthresh=1e-2)
    left.set_xlim(0, RECORD)
    left.set_title("no SETTLE pulse", fontsize=9)
    right.set_xlim(0, 0.3)
    right.set_title("SETTLE pulse after the step", fontsize=9)
    left.set_ylabel("OUT - rest (V)")
    for axes in panels:
        axes.set_xlabel("time (s)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="lower right", frameon=True, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def seconds(value):
    return "not within the record" if not math.isfinite(value) else f"{value:.3g} s"


def table(rows, header):
    widths = [max(len(str(row[k])) for row in rows + [header]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/rombo_front.toml")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--runs", default="build/signoff/records_model_{corner}")
    parser.add_argument("--reuse", action="store_true", help="read a run folder that already holds the parameters")
    parser.add_argument("--transistor-runs", default="build/signoff/records_overload",
                        help="signoff run folder of the overload bench at the same corners")
    parser.add_argument("--doc", default="doc/model_records.rst")
    parser.add_argument("--plot", default="doc/overload.png", help="overload records at the first corner")
    arguments = parser.parse_args()

    results, failures = {}, []
    for corner in arguments.corners:
        try:
            parameters, figures, folder = fitted(arguments.config, corner, arguments.runs, arguments.reuse)
            channel = model_sim.build("channel", folder)
            record = {"hp_hz": model.model_corner(channel, parameters, folder), "figures": figures, "folder": folder}
            for name, step, settle in CASES:
                record[name] = overload(channel, parameters, folder, name, step, settle)
            record |= front(model_sim.build("front", folder), parameters, folder)
            results[corner] = record
            record["transistor_log"], record["transistor"], record["transistor_records"] = None, {}, {}
            record["transistor_log"], record["transistor"], record["transistor_records"] = \
                transistor_overload(corner, arguments.transistor_runs)
        except (FitError, OSError, ValueError) as error:
            failures.append((corner, str(error)))
            print(f"{corner}: {error}")

    first = arguments.corners[0]
    if first in results:
        plot_overload(results[first]["folder"], results[first]["transistor_records"], ROOT / arguments.plot)
    write(arguments, results, failures)
    return 1 if failures else 0


def write(arguments, results, failures):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["Model records", "=============", "",
             f"Generated by `make model-records` (scripts/model_records.py) from {arguments.config} at commit "
             f"{commit}, on {datetime.date.today().isoformat()}; CI does not run it. Every figure below comes from the real-number model",
             "(model/rf_channel_model.sv and model/rf_front_model.sv in Icarus Verilog) with the parameters",
             "that the model bench fitted on the extracted rf_amp and rf_bias at the same corner, except where a",
             "column says transistors. The parameters and the model's tables are in each corner's run folder.", ""]

    lines += ["Fitted parameters", "-----------------", ""]
    names = [("if0_fa", "IF0 (fA)"), ("n_vt_mv", "n*VT (mV)"), ("c1_pf", "C1 (pF)"), ("c3_ff", "C3 (fF)"),
             ("c_p_pf", "INN parasitic (pF)"), ("c_mid_ff", "M1 chain (fF)"), ("c_l_pf", "OUT load (pF)"),
             ("loop_gain_db", "loop gain (dB)"), ("ugf_khz", "unity-gain frequency (kHz)"), ("g_sw_us", "SETTLE switch (uS)"),
             ("out_min_v", "OUT low limit (V)"), ("out_max_v", "OUT high limit (V)"), ("follow_gain", "follower gain"),
             ("follow_offset_v", "follower offset (V)"), ("buf_tau_ns", "buffer time constant (ns)"),
             ("buf_slew_rise_vus", "buffer slew up (V/us)"), ("buf_slew_fall_vus", "buffer slew down (V/us)")]
    corners = list(results)
    rows = [[label] + [f"{results[c]['figures'].get(key, math.nan):.4g}" for c in corners] for key, label in names]
    lines += table(rows, ["Parameter"] + corners)

    lines += ["Gain and high-pass corner", "-------------------------", "",
              "The model's gain is the largest of four midband sines, its high-pass corner comes from the",
              "exponential return after a 5 uV electrode step. The transistor columns are the closed-loop AC",
              "run of the same bench (amp_ac's circuit).", ""]
    rows = []
    for corner in corners:
        figures = results[corner]["figures"]
        rows.append([corner, f"{figures['gain_db']:.3f}", f"{figures['transistor_gain_db']:.3f}", f"{figures['gain_delta_db']:.3f}",
                     f"{results[corner]['hp_hz']:.3f}", f"{figures['transistor_hp_hz']:.3f}"])
    lines += table(rows, ["Corner", "Model gain (dB)", "Transistor gain (dB)", "Difference (dB)", "Model hp (Hz)", "Transistor hp (Hz)"])

    lines += ["Overload recovery", "-----------------", "",
              f"The electrode steps by 10 mV at {STEP_AT * 1e3:g} ms. With SETTLE, a {SETTLE_WIDTH * 1e3:g} ms pulse starts "
              f"{SETTLE_DELAY * 1e6:g} us after the step.",
              f"Recovery is the time from the step until OUT stays within {WINDOW * 1e3:g} mV of rest, over a {RECORD:g} s record.",
              f"The slope is OUT's from {SLOPE_FROM:g} to {SLOPE_TO:g} s, as the overload bench prints it.", ""]
    rows = []
    for corner in corners:
        for name, _, _ in CASES:
            case = results[corner][name]
            rows.append([corner, name, f"{case['peak_v']:.3f}", seconds(case["recover_s"]), f"{case['slope_v_per_s']:.4g}",
                         f"{case['error_3s_mv']:.4g}"])
    lines += table(rows, ["Corner", "Case", "Peak (V)", "Recovery", "Slope 2.5-3 s (V/s)", "OUT - rest at 3 s (mV)"])

    lines += ["Against the transistors", "-----------------------", "",
              f"The overload bench ({arguments.transistor_runs}) runs the same steps on the extracted core",
              "for 3 s. Where a case has not recovered by then, it prints the slope over the last 0.5 s and",
              "a recovery time extrapolated along it, which is not simulated.", ""]
    rows = []
    for corner in corners:
        found = results[corner]["transistor"]
        if not found:
            rows.append([corner, "no transistor run", "", "", ""])
            continue
        for name, _, _ in CASES:
            model_case = results[corner][name]
            recovery, how = transistor_recovery(found, name)
            rows.append([corner, name, seconds(model_case["recover_s"]),
                         seconds(recovery) + ("" if how != "extrapolated" else ", extrapolated"),
                         f"{model_case['slope_v_per_s']:.3g} / {found.get(name + '_slope_v_per_s', math.nan):.3g}"])
    lines += table(rows, ["Corner", "Case", "Model recovery", "Transistor recovery",
                          "Slope 2.5-3 s, model / transistors (V/s)"])

    lines += ["Front end", "---------", "",
              "Four channels stepped by 0, 6.0, 0.2 and 6.2 mV, scanned by rtl/rf_seq.sv at 565 kHz. The error is",
              "the sample capacitor's distance 1.5 us after a channel switch from the follower's level of the",
              "selected channel, the worst over the switches after 250 us.", ""]
    rows = [[c, f"{results[c]['front_settle_mv']:.4g}", results[c]["front_slots"]] for c in corners]
    lines += table(rows, ["Corner", "Worst error (mV)", "Switches"])

    lines += ["Failures", "--------", ""]
    lines += [f"{corner}: {text}" for corner, text in failures] or ["None."]
    lines += [""]
    lines += ["Runs", "----", ""]
    lines += [f"{c}: {results[c]['folder'].relative_to(ROOT)}" for c in corners] + [""]
    (ROOT / arguments.doc).write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
