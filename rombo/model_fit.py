"""Fits and measurements that turn transistor runs and model runs into the model's figures."""

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|could not be simulated|interrupted due to error|timestep too small|"
                        r"no such (command|vector)|unable to find definition|gmin stepping failed|source stepping failed|"
                        r"transient op", re.I | re.M)


class FitError(ValueError):
    """A block run or a fit whose result cannot stand."""


def log_values(text, names):
    """{name: value} of the lines 'name = number' that a block run printed; every name must be there once or more."""
    found = {}
    for match in re.finditer(rf"(?im)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        found[match[1].lower()] = match[2]
    result = {}
    for name in names:
        if name.lower() not in found:
            raise FitError(f"{name} is missing from the run's log")
        word = found[name.lower()]
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise FitError(f"{name} = {word} is not a number")
        result[name] = float(word)
    return result


def log_errors(text):
    """The lines of an ngspice log that void its results."""
    return [line.strip() for line in text.split("\n") if LOG_ERRORS.search(line)]


def minimum(error, grid, at_edge):
    """The argument of error's least value, found on the grid, then by golden section between
    the neighbours of the best grid point. A best point on the grid's edge is an error."""
    errors = np.array([error(x) for x in grid])
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise FitError(at_edge(grid[best]))
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if error(inner_low) < error(inner_high):
            high = inner_high
        else:
            low = inner_low
    return (low + high) / 2


def m1_law(volts, if0, n_vt):
    """Current from OUT to INN through M1 for V(OUT) - V(INN)."""
    return if0 * (np.exp(np.asarray(volts) / n_vt) - 1.0)


def fit_m1_law(volts, injected, n_vt_range=(0.005, 0.2), each_sign=2):
    """IF0, n*VT and the leakage into INN from operating points with a current injected into INN.

    At every point the current into INN balances: injected + leakage + M1 = 0. For a fixed n*VT the
    law is linear in IF0 and the leakage, so n*VT is searched and the other two are solved for.
    """
    volts = np.asarray(volts, dtype=float)
    injected = np.asarray(injected, dtype=float)
    if volts.size != injected.size or volts.size < 5:
        raise FitError("the M1 fit needs five points or more, as many voltages as currents")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(injected))):
        raise FitError("the M1 points hold a non-finite value")
    if np.sum(volts > 0) < each_sign or np.sum(volts < 0) < each_sign:
        raise FitError(f"the M1 points must reach both signs of V(OUT) - V(INN), {each_sign} of each")

    def solve(n_vt):
        design = np.column_stack([-(np.exp(volts / n_vt) - 1.0), -np.ones_like(volts)])
        coefficients, *_ = np.linalg.lstsq(design, injected, rcond=None)
        residual = injected - design @ coefficients
        return float(np.sum(residual ** 2)), coefficients

    n_vt = minimum(lambda n_vt: solve(n_vt)[0], np.geomspace(*n_vt_range, 400),
                   lambda edge: f"n*VT runs to the edge of its range ({edge * 1e3:.1f} mV)")
    error, (if0, leakage) = solve(n_vt)

    rms = math.sqrt(error / volts.size)
    scale = float(np.max(np.abs(injected)))
    if if0 <= 0:
        raise FitError(f"IF0 comes out {if0:.3g} A, not positive: is the sign of the voltage swapped?")
    if rms > 0.02 * scale:
        raise FitError(f"the M1 law misses the points by {rms:.3g} A rms")
    return {"if0": float(if0), "n_vt": float(n_vt), "leakage": float(leakage), "rms": rms}


def m1_inversion(volts, n_vt, v_p):
    """M1's terminal function of a level above VCM, ln^2(1 + exp(x/2)) as in EKV, scaled so that it
    runs as exp(volts / n_vt) in weak inversion and its slope at VCM is exactly 1 / n_vt."""
    x = (np.asarray(volts, dtype=float) - v_p) / n_vt
    x_rest = -v_p / n_vt
    slope_rest = np.log1p(np.exp(x_rest / 2)) / (1 + np.exp(-x_rest / 2))
    return np.logaddexp(0, x / 2) ** 2 / slope_rest


def fit_m1_pinch(volts, injected, if0, n_vt, inn=None, v_p_range=(0.05, 2.0), held=10e-3):
    """Level above VCM at which M1 leaves weak inversion, from currents drawn out of INN large enough
    that OUT stands hundreds of millivolts above it. IF0 and n*VT come from the weak-inversion fit.

    volts is V(OUT) - V(INN) and inn is V(INN) - VCM (zero if not given). A point where INN is off
    VCM by more than held has run the OTA out of its range, and is left out."""
    volts = np.asarray(volts, dtype=float)
    injected = np.asarray(injected, dtype=float)
    inn = np.zeros_like(volts) if inn is None else np.asarray(inn, dtype=float)
    if volts.size != injected.size or volts.size != inn.size:
        raise FitError("the strong-inversion fit needs as many voltages as currents")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(injected)) and np.all(np.isfinite(inn))):
        raise FitError("the strong-inversion points hold a non-finite value")
    keep = np.abs(inn) <= held
    volts, injected, inn = volts[keep], injected[keep], inn[keep]
    if volts.size < 4:
        raise FitError(f"only {volts.size} strong-inversion points keep INN within {held * 1e3:g} mV of VCM, four are needed")
    if np.any(volts <= 0) or np.any(injected >= 0):
        raise FitError("the strong-inversion points must draw current out of INN with OUT above it")
    through = -injected
    out = inn + volts
    top = int(np.argmax(volts))
    if if0 * (math.exp(min(out[top] / n_vt, 700.0)) - math.exp(inn[top] / n_vt)) < 2 * through[top]:
        raise FitError("the strong-inversion points do not leave the exponential law, so they cannot place the pinch-off")

    def error(v_p):
        law = if0 * (m1_inversion(out, n_vt, v_p) - m1_inversion(inn, n_vt, v_p))
        return float(np.sum(np.log(law / through) ** 2))

    v_p = minimum(error, np.linspace(*v_p_range, 400),
                  lambda edge: f"the pinch-off level runs to the edge of its range ({edge:.3f} V)")
    rms = math.sqrt(error(v_p) / volts.size)
    if rms > 0.25:
        raise FitError(f"the strong-inversion law misses the points by {100 * rms:.0f} % rms")
    return {"v_p": float(v_p), "rms": rms, "points": int(volts.size)}


def sine_amplitude(t, y, frequency, periods=None):
    """Amplitude of the sine at frequency in y, fitted over the last whole periods with an offset and a drift."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    period = 1.0 / frequency
    span = t[-1] - t[0]
    whole = int(math.floor(span / period + 1e-9)) if periods is None else periods
    if whole < 1 or whole * period > span * (1 + 1e-9):
        raise FitError("the record holds no whole period")
    inside = t >= t[-1] - whole * period - 1e-12 * period
    if np.sum(inside) < 8 * whole:
        raise FitError("too few samples a period")
    ts, ys = t[inside], y[inside]
    phase = 2 * np.pi * frequency * ts
    design = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(ts), ts - ts.mean()])
    coefficients, *_ = np.linalg.lstsq(design, ys, rcond=None)
    amplitude = float(np.hypot(coefficients[0], coefficients[1]))
    residual = ys - design @ coefficients
    if amplitude <= 0 or np.sqrt(np.mean(residual ** 2)) > 0.01 * amplitude:
        raise FitError("the record is not a sine at that frequency")
    return amplitude


def decay_time(t, y, rest, start, upper=0.8, lower=0.3):
    """Time constant of the exponential return of y to rest after start, fitted in log between two shares of the first deviation."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    after = t > start
    if np.sum(after) < 10:
        raise FitError("no record after the step")
    deviation = y[after] - rest
    first = deviation[np.argmax(np.abs(deviation[: max(3, deviation.size // 100)]))]
    if first == 0:
        raise FitError("the step moves nothing")
    share = deviation / first
    window = (share <= upper) & (share >= lower)
    if np.sum(window) < 10:
        raise FitError("the record does not decay through the fitting window")
    times = t[after][window]
    slope, intercept = np.polyfit(times, np.log(share[window]), 1)
    if slope >= 0:
        raise FitError("the deviation grows")
    residual = np.log(share[window]) - (slope * times + intercept)
    if np.max(np.abs(residual)) > 0.05:
        raise FitError("the return is not exponential")
    return -1.0 / slope


def loop_gain(frequency, magnitude, band_low=5.0):
    """Midband loop gain and unity-gain frequency of a Tian-probe sweep, as a single pole fitted above band_low."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    above = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if above.size == 0:
        raise FitError("the loop gain never falls through 1")
    k = above[-1]
    logf = np.interp(0.0, [-np.log(magnitude[k]), -np.log(magnitude[k + 1])], np.log([frequency[k], frequency[k + 1]]))
    ugf = float(np.exp(logf))
    band = (frequency >= band_low) & (frequency <= ugf / 10)
    if np.sum(band) < 5:
        raise FitError("too few points between the high-pass region and the unity-gain frequency")
    slope, inverse_square = np.polyfit(frequency[band] ** 2, 1 / magnitude[band] ** 2, 1)
    if inverse_square <= 0 or slope <= 0:
        raise FitError("the loop gain is not a single pole in its midband")
    return float(1 / math.sqrt(inverse_square)), ugf


def settling(t, y, final, start, window):
    """Time after start from which y stays within window of final."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    after = t >= start
    outside = np.nonzero(np.abs(y[after] - final) > window)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.sum(after) - 1:
        raise FitError("the record ends before it settles")
    return float(t[after][outside[-1] + 1] - start)
