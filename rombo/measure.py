"""Measurements on simulated waveforms and frequency responses."""

import numpy as np


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (direction +1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = (np.asarray(v) - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(t, v, when):
    """v at time when, linearly interpolated; when must lie inside t."""
    when = np.atleast_1d(when)
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise ValueError(f"sample time outside the record {t[0]:g} to {t[-1]:g}")
    return np.interp(when, t, v)


def ac_corners(freq, mag_db):
    """Maximum gain and its low and high -3 dB frequencies, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    mag_db = np.asarray(mag_db, dtype=float)
    if freq.size < 3 or freq.size != mag_db.size:
        raise ValueError("frequency and magnitude tables differ or are too short")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")

    peak = int(np.argmax(mag_db))
    gain = mag_db[peak]
    level = gain - 3.0
    logf = np.log10(freq)

    below = np.nonzero(mag_db[:peak] < level)[0]
    above = np.nonzero(mag_db[peak:] < level)[0]
    if below.size == 0:
        raise ValueError("no low -3 dB point inside the sweep")
    if above.size == 0:
        raise ValueError("no high -3 dB point inside the sweep")

    i = below[-1]
    low = np.interp(level, [mag_db[i], mag_db[i + 1]], [logf[i], logf[i + 1]])
    j = peak + above[0]
    high = np.interp(level, [mag_db[j], mag_db[j - 1]], [logf[j], logf[j - 1]])
    return gain, 10 ** low, 10 ** high
