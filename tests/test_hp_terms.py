import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import hp_terms  # noqa: E402

VT37 = hp_terms.BOLTZMANN_OVER_Q * (37 + hp_terms.KELVIN)
REFERENCE = {"hp_hz": 0.3, "rir_mv": 2e3 * VT37, "formula_pct": 0.0}


def test_exponent_and_rest_add_up_to_the_corner():
    # R*IR up by 10 % moves the exponent by -0.2, and a corner 5 % under its law adds the rest
    run = {"hp_hz": 0.3 * math.exp(-0.2) * 0.95, "rir_mv": 2.2e3 * VT37, "formula_pct": -5.0}
    terms = hp_terms.split(run, 37.0, REFERENCE, 37.0)
    assert terms["exponent"] == pytest.approx(2.2)
    assert terms["exponent_term"] == pytest.approx(-0.2)
    assert terms["rest_term"] == pytest.approx(math.log(0.95))
    assert terms["total"] == pytest.approx(terms["exponent_term"] + terms["rest_term"])


def test_temperature_enters_through_vt():
    # the same R*IR at 0 C is a larger exponent than at 37 C
    run = dict(REFERENCE)
    terms = hp_terms.split(run, 0.0, REFERENCE, 37.0)
    assert terms["exponent"] == pytest.approx(2 * (37 + 273.15) / 273.15)
    assert terms["exponent_term"] < 0


def test_floor_is_the_ratio_of_the_extreme_exponents_either_order():
    assert hp_terms.floor_ratio([2.5, 1.4, 1.9]) == pytest.approx(math.exp(1.1))
    assert hp_terms.floor_ratio([1.4, 2.5]) == pytest.approx(math.exp(1.1))


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        hp_terms.split({"hp_hz": 0.3, "rir_mv": 50.0}, 37.0, REFERENCE, 37.0)


def test_corner_that_is_not_positive_fails():
    with pytest.raises(ValueError):
        hp_terms.split({"hp_hz": -0.3, "rir_mv": 50.0, "formula_pct": 0.0}, 37.0, REFERENCE, 37.0)


def test_run_label_gives_its_temperature():
    assert hp_terms.run_temperature("temp=50.0", 37.0) == 50.0
    assert hp_terms.run_temperature("", 0.0) == 0.0
