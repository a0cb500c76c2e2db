"""Figures of the drift bench: the electrode drift at which the high-pass corner leaves 0.1 to 1 Hz,
and at which the channel saturates, from M1's law fitted to currents injected into INN."""

import os
import sys

from .model_fit import FitError, fit_m1_law, log_errors, log_values
from .spicedata import read_wrdata

LOW_HZ = 0.1
HIGH_HZ = 1.0


def drifts(volts, injected, hp_rest, c1):
    """Currents into INN (A, positive upward) and drifts (V/s) at the corner's limits and at saturation.

    With M1's law I = IF0 (exp(V/(n VT)) - 1) and a leakage L into INN, the conductance at a current
    injected into INN is proportional to IF0 - L - injected, so the corner scales by that over its
    value at rest. Upward drift saturates where the conductance reaches zero."""
    if hp_rest <= 0 or c1 <= 0:
        raise FitError("the corner at rest and C1 must be positive")
    if not LOW_HZ < hp_rest < HIGH_HZ:
        raise FitError(f"the corner at rest, {hp_rest:.3g} Hz, already lies outside {LOW_HZ} to {HIGH_HZ} Hz")
    law = fit_m1_law(volts, injected)
    reach = law["if0"] - law["leakage"]
    currents = {
        "corner_up": reach * (1 - LOW_HZ / hp_rest),
        "corner_down": reach * (1 - HIGH_HZ / hp_rest),
        "saturate_up": reach,
    }
    result = {f"{name}_fa": 1e15 * value for name, value in currents.items()}
    result.update({f"{name}_mv_s": 1e3 * value / c1 for name, value in currents.items()})
    result["fit_n_vt_mv"] = 1e3 * law["n_vt"]
    result["fit_rms_fa"] = 1e15 * law["rms"]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set")
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            text = handle.read()
        errors = log_errors(text)
        if errors:
            raise FitError(f"the run failed: {errors[0]}")
        rest = log_values(text, ["hp_rest_hz", "c1_pf"])
        up = read_wrdata(os.path.join(folder, "drift_up.txt"))
        down = read_wrdata(os.path.join(folder, "drift_down.txt"))
        volts = list(up["across"]) + list(down["across"])
        injected = list(up["current"]) + list(down["current"])
        figures = drifts(volts, injected, rest["hp_rest_hz"], 1e-12 * rest["c1_pf"])
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
