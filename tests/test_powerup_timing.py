import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from powerup_timing import TimingError, events  # noqa: E402


def record(settle_fall=0.021, open_at=0.05):
    t = np.linspace(0, 0.1, 100001)
    vdda = np.clip(t / 1e-3, 0, 1) * 3.3
    vddd = np.clip((t - 0.01) / 1e-4, 0, 1) * 1.2
    settle = np.where((t > 0.0101) & (t < settle_fall), 1.2, 0.0)
    vcm = np.clip(t / 1e-3, 0, 1) * 2.4
    setn = np.where(t < open_at, 0.0, 3.0)
    return {"time": t, "vdda": vdda, "vddd": vddd, "settle": settle, "vcm": vcm, "setn": setn}


def test_times_of_a_known_record():
    marks = events(record())
    assert marks["vdda_up"] == pytest.approx(0.9e-3, abs=2e-6)
    assert marks["vddd_up"] == pytest.approx(0.01009, abs=2e-6)
    assert marks["settle_down"] == pytest.approx(0.021, abs=2e-6)
    assert marks["open"] == pytest.approx(0.05, abs=2e-6)


def test_switches_that_open_before_settle_falls_are_not_taken():
    # SETN rises before SETTLE falls and stays up, so no opening follows the fall
    with pytest.raises(TimingError):
        events(record(settle_fall=0.06, open_at=0.03))


def test_settle_never_raised_fails():
    data = record()
    data["settle"] = np.zeros_like(data["time"])
    with pytest.raises(TimingError):
        events(data)
