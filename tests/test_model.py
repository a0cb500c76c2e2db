from pathlib import Path

import numpy as np
import pytest

from rombo import model
from rombo.model_fit import FitError, decay_time, fit_m1_law, log_errors, log_values, loop_gain, sine_amplitude

CASES = Path(__file__).parent / "cases" / "model"


def m1_curve():
    rows = np.loadtxt(CASES / "m1_curve.txt")
    return rows[:, 1], rows[:, 0]


def test_m1_fit_recovers_if0_and_vt():
    volts, currents = m1_curve()
    fit = fit_m1_law(volts, currents)
    assert fit["if0"] == pytest.approx(12.5e-15, rel=0.01)
    assert fit["n_vt"] == pytest.approx(0.027, rel=0.01)
    assert fit["leakage"] == pytest.approx(0.03e-15, abs=0.01e-15)


def test_m1_fit_follows_a_doubled_if0():
    volts, currents = m1_curve()
    fit = fit_m1_law(volts, 2 * currents)
    assert fit["if0"] == pytest.approx(25e-15, rel=0.01)


def test_m1_fit_refuses_a_swapped_voltage():
    volts, currents = m1_curve()
    with pytest.raises(FitError):
        fit_m1_law(-volts, currents)


def test_m1_fit_needs_both_signs():
    volts, currents = m1_curve()
    forward = volts > 0
    with pytest.raises(FitError):
        fit_m1_law(volts[forward], currents[forward])


def test_sine_amplitude_over_whole_periods():
    t = np.linspace(0, 0.73, 73001)
    y = 2.4 + 0.02 * np.sin(2 * np.pi * 10 * t + 0.4) + 1e-3 * t
    assert sine_amplitude(t, y, 10.0) == pytest.approx(0.02, rel=1e-6)


def test_sine_amplitude_refuses_a_short_record():
    t = np.linspace(0, 0.05, 1001)
    with pytest.raises(FitError):
        sine_amplitude(t, np.sin(2 * np.pi * 10 * t), 10.0)


def test_decay_time_of_an_exponential():
    t = np.linspace(0, 3, 30001)
    y = np.where(t < 0.1, 2.4, 2.4 - 1e-3 * np.exp(-(t - 0.1) / 0.46))
    assert decay_time(t, y, 2.4, 0.1) == pytest.approx(0.46, rel=1e-3)


def test_decay_time_refuses_a_ramp():
    t = np.linspace(0, 3, 30001)
    y = np.where(t < 0.1, 2.4, 2.4 - 1e-3 * np.clip(1 - (t - 0.1) / 2, 0, 1))
    with pytest.raises(FitError):
        decay_time(t, y, 2.4, 0.1)


def test_loop_gain_of_a_single_pole():
    f = np.logspace(-1, 8, 181)
    magnitude = np.abs(170 / (1 + 1j * f / 60))
    midband, ugf = loop_gain(f, magnitude)
    assert midband == pytest.approx(170, rel=0.01)
    assert ugf == pytest.approx(60 * np.sqrt(170 ** 2 - 1), rel=0.01)


class Replay:
    """Stands in for the ngspice runner and hands back a stored block log."""

    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, name):
        self.text = (CASES / name).read_text()

    def __call__(self, name, text):
        return self.text


def test_block_log_values():
    found = log_values((CASES / "block_good.log").read_text(), ["m1a_v0", "m1a_v6"])
    assert found["m1a_v0"] == pytest.approx(2.2224300939e-02)
    assert log_errors((CASES / "block_good.log").read_text()) == []


@pytest.mark.parametrize("case", ["block_missing.log", "block_garbled.log"])
def test_missing_or_garbled_block_run_fails(case):
    with pytest.raises(FitError):
        model.pseudo_resistor(Replay(case))


def test_failed_block_run_is_seen():
    assert log_errors((CASES / "block_failed.log").read_text())
