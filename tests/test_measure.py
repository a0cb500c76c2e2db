from pathlib import Path

import numpy as np
import pytest

from rombo.measure import ac_corners, crossings, value_at
from rombo.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_crossings_of_a_sine_by_direction():
    t = np.linspace(0, 2e-3, 20001)
    v = np.sin(2 * np.pi * 1e3 * t + 0.1)
    rising = crossings(t, v, 0.0, +1)
    falling = crossings(t, v, 0.0, -1)
    period = 1e-3
    shift = 0.1 / (2 * np.pi * 1e3)
    assert rising == pytest.approx([period - shift, 2 * period - shift], abs=1e-8)
    assert falling == pytest.approx([period / 2 - shift, 3 * period / 2 - shift], abs=1e-8)


def test_crossings_rejects_a_bad_direction():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, 0)


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert value_at(t, v, 1.5)[0] == pytest.approx(20.0)
    with pytest.raises(ValueError):
        value_at(t, v, 2.5)


def bandpass(freq, gain, low, high):
    s = 1j * freq
    h = gain * (s / low) / ((1 + s / low) * (1 + s / high))
    return 20 * np.log10(np.abs(h))


def test_ac_corners_of_a_known_bandpass():
    freq = np.logspace(-3, 6, 181)
    gain, low, high = ac_corners(freq, bandpass(freq, 200.0, 0.3, 9000.0))
    assert gain == pytest.approx(20 * np.log10(200.0), abs=0.01)
    assert low == pytest.approx(0.3, rel=0.01)
    assert high == pytest.approx(9000.0, rel=0.01)


def test_ac_corners_needs_both_corners_in_the_sweep():
    freq = np.logspace(0, 6, 121)
    with pytest.raises(ValueError, match="low"):
        ac_corners(freq, bandpass(freq, 200.0, 0.3, 9000.0))
    freq = np.logspace(-3, 3, 121)
    with pytest.raises(ValueError, match="high"):
        ac_corners(freq, bandpass(freq, 200.0, 0.3, 9000.0))


def test_ac_corners_refuses_a_reversed_sweep():
    freq = np.logspace(-3, 6, 181)
    with pytest.raises(ValueError):
        ac_corners(freq[::-1], bandpass(freq, 200.0, 0.3, 9000.0)[::-1])


def test_read_wrdata_good_table():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "clk", "samp"]
    assert data["samp"][2] == pytest.approx(1.7)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt"])
def test_read_wrdata_refuses_garbled_tables(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_table.txt")
