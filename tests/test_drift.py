import numpy as np
import pytest

from rombo.drift import drifts
from rombo.model_fit import FitError

IF0 = 10e-15
N_VT = 0.0267
C1 = 40e-12


def points(if0=IF0, leakage=0.0):
    """Injected currents and V(OUT) - V(INN) that M1's law balances, both signs."""
    volts = np.concatenate([np.linspace(-0.06, 0, 20), np.linspace(0.002, 0.06, 20)])
    injected = if0 * (1 - np.exp(volts / N_VT)) - leakage
    return volts, injected


def test_known_law_gives_the_corner_currents():
    volts, injected = points()
    result = drifts(volts, injected, 0.4, C1)
    assert result["saturate_up_fa"] == pytest.approx(10.0, rel=1e-3)
    assert result["corner_up_fa"] == pytest.approx(10.0 * (1 - 0.1 / 0.4), rel=1e-3)
    assert result["corner_down_fa"] == pytest.approx(10.0 * (1 - 1 / 0.4), rel=1e-3)
    assert result["saturate_up_mv_s"] == pytest.approx(1e3 * 10e-15 / C1, rel=1e-3)
    assert result["fit_n_vt_mv"] == pytest.approx(26.7, rel=1e-3)


def test_leakage_into_inn_lowers_the_reach():
    volts, injected = points(leakage=2e-15)
    result = drifts(volts, injected, 0.4, C1)
    assert result["saturate_up_fa"] == pytest.approx(8.0, rel=1e-3)


def test_a_corner_twice_as_high_moves_both_limits():
    volts, injected = points()
    slow = drifts(volts, injected, 0.2, C1)
    fast = drifts(volts, injected, 0.4, C1)
    assert slow["corner_up_fa"] == pytest.approx(5.0, rel=1e-3)
    assert fast["corner_up_fa"] == pytest.approx(7.5, rel=1e-3)
    assert slow["corner_down_fa"] < fast["corner_down_fa"] < 0


def test_swapped_voltage_sign_fails():
    volts, injected = points()
    with pytest.raises(FitError):
        drifts(-volts, injected, 0.4, C1)


def test_corner_outside_its_limits_at_rest_fails():
    volts, injected = points()
    with pytest.raises(FitError):
        drifts(volts, injected, 1.5, C1)


def test_too_few_points_fail():
    with pytest.raises(FitError):
        drifts([-0.01, 0.01], [1e-15, -1e-15], 0.4, C1)


def test_garbled_points_fail():
    volts, injected = points()
    injected[3] = np.nan
    with pytest.raises(FitError):
        drifts(volts, injected, 0.4, C1)
