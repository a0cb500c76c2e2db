from pathlib import Path

import numpy as np
import pytest

from rombo import model, model_decks
from rombo.model_fit import (FitError, decay_time, fit_m1_law, fit_m1_pinch, log_errors, log_values, loop_gain, m1_inversion,
                             sine_amplitude)
from rombo.spicedata import read_operating_point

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


def test_operating_point_keeps_node_voltages():
    found = read_operating_point(CASES / "rest_good.raw")
    assert found["xbias.t"] == pytest.approx(2.397930698003712, abs=1e-12)
    assert found["xfollow.lb"] == pytest.approx(-2.511330047519613e-07, rel=1e-9)
    assert found["n.xamp.x0.nsg13_hv_pmos#bi"] == pytest.approx(2.400207346617035)
    assert found["settledrive"] == 0.0
    assert "vdd" not in found and "i(vdd)" not in found and "v-sweep" not in found
    assert len(found) == 7


@pytest.mark.parametrize("case", ["rest_garbled.raw", "rest_short.raw", "rest_two_points.raw", "no_such.raw",
                                  "block_good.log"])
def test_missing_or_garbled_operating_point_fails(case):
    with pytest.raises((ValueError, OSError)):
        read_operating_point(CASES / case)


def test_nodesets_cover_every_circuit_node():
    cards = model_decks.nodesets(read_operating_point(CASES / "rest_good.raw"), per_line=2)
    lines = [line for line in cards.split("\n") if line.startswith(".nodeset")]
    assert len(lines) == 3 and cards.count("v(") == 6
    assert "v(xbias.t)=2.397930698" in cards and "v(xfollow.lb)=-2.51133004752e-07" in cards
    assert "#" not in cards.replace("* every node", "")
    with pytest.raises(ValueError):
        model_decks.nodesets({"n.xamp.x0.nsg13_hv_pmos#bi": 2.4})


def test_injection_runs_start_from_the_rest():
    start = read_operating_point(CASES / "rest_good.raw")
    deck = model_decks.injection_deck("header.spice", "cells.spice", [1, 2], start=start)
    assert "v(xbias.t)=2.397930698" in deck and "v(xamp.m1_1)=2.4" not in deck
    assert "v(xamp.m1_1)=2.4" in model_decks.injection_deck("header.spice", "cells.spice", [1, 2])


class Rest(Replay):
    def __init__(self, raw, folder):
        super().__init__("block_good.log")
        self.folder = folder
        if raw:
            (folder / "rest.raw").write_text((CASES / raw).read_text())


def test_channel_at_rest(tmp_path):
    assert model.at_rest(Rest("rest_good.raw", tmp_path))["out"] == pytest.approx(2.4000779)


@pytest.mark.parametrize("raw", [None, "rest_garbled.raw", "rest_settle_high.raw"])
def test_missing_or_garbled_rest_fails(raw, tmp_path):
    with pytest.raises(FitError):
        model.at_rest(Rest(raw, tmp_path))


def test_strong_currents_are_reached_in_one_sweep():
    deck = model_decks.injection_deck("header.spice", "cells.spice", [-1e4, -1e5], prefix="m1c", ramp=10, levels=True)
    assert deck.count("\ndc ") == 1 and "dc vramp 0 2 0.1" in deck
    assert "i=pwl(v(ramp), 0,0, 1,-1e-11, 2,-1e-10)" in deck
    assert "(v(out)-v(xamp.inn))[10]" in deck and "(v(xamp.inn)-v(vcm))[20]" in deck
