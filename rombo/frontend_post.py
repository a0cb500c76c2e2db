"""Figures of frontend_tran, read from the table that its deck writes into its run folder."""

import os
import sys

import numpy as np

from .frames import CHANNELS, MIN_STEP, frame_figures, mean_current, mean_power
from .spicedata import read_wrdata

TABLE = "frontend_tran.txt"

# electrode steps of 0, +6.0, +0.2 and +6.2 mV, inverted by the channel
ORDER = (1, 3, 2, 4)


def figures(data):
    t = data["time"]
    result = frame_figures(t, data["clk"], data["samp"], data["sync"], float(np.median(data["vddd"])), ORDER)
    power = mean_power(t, [(data["vdda"], data["idda"]), (data["vddd"], data["iddd"])], result["window"])
    analog = mean_current(t, data["idda"], result["window"])
    logic = mean_current(t, data["iddd"], result["window"])

    inside = (t >= result["window"][0]) & (t <= result["window"][1])
    above = max(np.max(data[f"out{k}"][inside] - data["vcm"][inside]) for k in range(1, CHANNELS + 1))

    lines = [f"min_step_v = {result['min_step_v']:.6g}"]
    lines += [f"level{k}_v = {result['levels'][k]:.6g}" for k in range(1, CHANNELS + 1)]
    lines += [f"out_above_vcm_mv = {1e3 * above:.6g}", f"power_mw = {1e3 * power:.6g}",
              f"idda_ua = {1e6 * analog:.6g}", f"iddd_ua = {1e6 * logic:.6g}",
              f"slots_ok = {result['slots_ok']}"]
    if result["min_step_v"] < MIN_STEP:
        lines.append(f"error: adjacent channels only {result['min_step_v']:.3f} V apart, settling is not judged")
        return lines, False
    lines.append(f"settle_mv = {result['settle_mv']:.6g}")
    return lines, True


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set")
        return 1
    with open(os.path.join(folder, "run.log")) as handle:
        if "transient op" in handle.read().lower():
            print("error: the operating point fell back to a transient one")
            return 1
    lines, ok = figures(read_wrdata(os.path.join(folder, TABLE)))
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
