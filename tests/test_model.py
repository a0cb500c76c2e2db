from pathlib import Path

import numpy as np
import pytest

from rombo import model
from rombo.model_fit import (FitError, decay_time, fit_m1_law, fit_m1_pinch, log_errors, log_values, loop_gain, m1_inversion,
                             sine_amplitude)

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


def m1_strong_curve():
    rows = np.loadtxt(CASES / "m1_strong_curve.txt")
    return rows[:, 1], rows[:, 0]


def test_m1_inversion_is_the_exponential_in_weak_inversion():
    volts = np.array([-0.1, -0.03, 0.0, 0.03, 0.05])
    assert m1_inversion(volts, 0.026, 0.32) == pytest.approx(np.exp(volts / 0.026), rel=0.01)
    slope = (m1_inversion(1e-6, 0.026, 0.32) - m1_inversion(-1e-6, 0.026, 0.32)) / 2e-6
    assert slope == pytest.approx(1 / 0.026, rel=1e-6)


def test_m1_pinch_fit_recovers_the_level():
    volts, currents = m1_strong_curve()
    fit = fit_m1_pinch(volts, currents, 11e-15, 0.026)
    assert fit["v_p"] == pytest.approx(0.32, abs=2e-3)
    assert fit["rms"] < 1e-3


def test_m1_pinch_fit_refuses_a_doubled_if0():
    volts, currents = m1_strong_curve()
    with pytest.raises(FitError):
        fit_m1_pinch(volts, currents, 22e-15, 0.026)


def test_m1_pinch_fit_refuses_a_swapped_sign():
    volts, currents = m1_strong_curve()
    with pytest.raises(FitError):
        fit_m1_pinch(-volts, currents, 11e-15, 0.026)
    with pytest.raises(FitError):
        fit_m1_pinch(volts, -currents, 11e-15, 0.026)


def test_m1_pinch_fit_refuses_weak_inversion_alone():
    volts, currents = m1_curve()
    forward = volts > 0
    with pytest.raises(FitError):
        fit_m1_pinch(volts[forward], currents[forward], 12.5e-15, 0.027)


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


WEAK = {"if0": 11e-15, "n_vt": 0.026, "i_leak": 0.0}


def test_strong_inversion_block_run():
    found = model.strong_inversion(Replay("block_strong_good.log"), WEAK)
    assert found["v_p"] == pytest.approx(0.32, abs=2e-3)


def test_strong_inversion_leaves_out_a_point_at_the_rail():
    found = model.strong_inversion(Replay("block_strong_rail.log"), WEAK)
    assert found["v_p"] == pytest.approx(0.32, abs=2e-3)
    assert found["m1_strong_points"] == 6


@pytest.mark.parametrize("case", ["block_strong_missing.log", "block_strong_garbled.log", "block_failed.log"])
def test_missing_or_garbled_strong_inversion_run_fails(case):
    with pytest.raises(FitError):
        model.strong_inversion(Replay(case), WEAK)
