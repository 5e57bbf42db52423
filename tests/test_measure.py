# ----------------------------------------------------------------------------
# test_measure.py : capacitance figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tank import measure

GRID = np.array(measure.GRID)


def test_linear_curve_has_no_slope_deviation():
    assert measure.slope_deviation(GRID, 1e-15 * (2 + 3 * GRID)) == pytest.approx(0.0, abs=1e-9)


def test_quadratic_curve_deviation_matches_the_hand_value():
    # dC/dV = 3 + V exactly; least-squares slope over 0.2 to 1.0 V is 3 + 0.6;
    # the ends deviate by 0.4, which is 11.1 % of 3.6
    farads = 1e-15 * (2 + 3 * GRID + 0.5 * GRID ** 2)
    assert measure.slope_deviation(GRID, farads) == pytest.approx(100 * 0.4 / 3.6)


def test_falling_curve_deviates_like_its_mirror():
    farads = 1e-15 * (2 + 3 * GRID + 0.5 * GRID ** 2)
    falling = 1e-15 * (2 + 3 * (1.2 - GRID) + 0.5 * (1.2 - GRID) ** 2)
    assert measure.slope_deviation(GRID, falling) == pytest.approx(measure.slope_deviation(GRID, farads))


@pytest.mark.parametrize("farads", [np.linspace(1, 2.5, 21), np.linspace(2.5, 1, 21)])
def test_ratio_takes_the_largest_over_the_smallest_in_either_order(farads):
    assert measure.ratio(GRID, farads * 1e-15) == pytest.approx(2.5)


def test_flat_curve_has_no_slope_to_compare_with():
    with pytest.raises(measure.MeasureError, match="no slope"):
        measure.slope_deviation(GRID, np.full(21, 1e-15))


@pytest.mark.parametrize("volts, farads, message", [
    (GRID[:-1], np.ones(20) * 1e-15, "tuning grid"),
    (GRID, np.ones(20) * 1e-15, "one capacitance per voltage"),
    (GRID, np.where(GRID > 0.5, np.nan, 1e-15), "finite"),
    (GRID, np.where(GRID > 0.5, -1e-15, 1e-15), "at or below zero"),
    (GRID + 0.01, np.ones(21) * 1e-15, "tuning grid"),
])
def test_garbled_curve_fails(volts, farads, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ratio(volts, farads)


def test_mid_tune_deviation():
    assert measure.cmid_deviation(1.12e-13, 1e-13) == pytest.approx(12.0)
    assert measure.cmid_deviation(0.88e-13, 1e-13) == pytest.approx(12.0)
    with pytest.raises(measure.MeasureError):
        measure.cmid_deviation(1e-13, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.cmid_deviation(math.nan, 1e-13)


def test_capacitance_from_a_current():
    assert measure.capacitance(2 * math.pi * 1e9 * 1e-13, 1e9) == pytest.approx(1e-13)
    with pytest.raises(measure.MeasureError):
        measure.capacitance(1e-4, 0.0)


def test_value_at_the_middle_of_the_grid():
    assert measure.at(GRID, 1e-15 * (1 + GRID)) == pytest.approx(1.6e-15)
