# ----------------------------------------------------------------------------
# test_program.py : slope bound over unit curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tank import measure, program

GRID = np.array(measure.GRID)


def settings(curve, count=2):
    """One curve repeated over count settings, as an entry of a dictionary."""
    return np.tile(curve, (count, 1))


def synthetic():
    """Two bent curves whose equal mix is a straight line, and a cubic that no partner straightens."""
    base = 0.2 + GRID
    bend = 0.15 * (GRID - 0.6) ** 2
    return np.array([settings(base + bend), settings(base - bend), settings(base + 0.4 * (GRID - 0.6) ** 3)])


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

def test_program_recovers_a_known_mix():
    found, weights = program.bound(synthetic(), sign=1)
    assert found < 0.01
    assert weights[0] == pytest.approx(weights[1], rel=1e-3)
    assert weights[2] == pytest.approx(0.0, abs=1e-6)


def test_straight_curve_has_no_deviation():
    found, _ = program.bound(np.array([settings(0.2 + GRID)]), sign=1)
    assert found < 1e-6


def test_bound_of_one_bent_curve_matches_its_measured_deviation():
    curve = 0.2 + GRID + 0.15 * (GRID - 0.6) ** 2
    found, _ = program.bound(np.array([settings(curve)]), sign=1)
    expected = measure.slope_deviation(GRID, curve)
    assert found == pytest.approx(expected, abs=0.01)


def test_falling_curves_take_the_negative_sign():
    curves = synthetic()[:, :, ::-1]
    found, weights = program.bound(curves, sign=-1)
    assert found < 0.01
    assert weights[0] == pytest.approx(weights[1], rel=1e-3)


# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------

def line_of_ratio(ratio):
    """A straight rising curve whose end points stand in the given ratio."""
    low = 1.0
    return low + (ratio - 1) * low * (GRID - GRID[0]) / (GRID[-1] - GRID[0])


def test_ratio_just_over_the_limit_is_taken():
    found, _ = program.bound(np.array([settings(line_of_ratio(2.01))]), sign=1)
    assert found < 1e-6


def test_ratio_just_under_the_limit_is_refused():
    with pytest.raises(program.ProgramError, match="no mix holds the ratio"):
        program.bound(np.array([settings(line_of_ratio(1.99))]), sign=1)


# ----------------------------------------------------------------------------
# Choice between dictionaries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_flatter_dictionary_is_picked_in_either_order(order):
    flat = synthetic()
    bent = synthetic()[[0, 2]]
    dictionaries = [[flat, bent][index] for index in order]
    best, found = program.flattest(dictionaries, sign=1)
    assert best == order.index(0)
    assert found < 0.01


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damage, message", [
    (lambda curves: curves[:, :, :20], "grid points"),
    (lambda curves: np.where(np.arange(21) == 4, np.nan, curves), "not a positive number"),
    (lambda curves: -curves, "not a positive number"),
    (lambda curves: curves[:0], "grid points"),
])
def test_garbled_curves_fail(damage, message):
    with pytest.raises(program.ProgramError, match=message):
        program.bound(damage(synthetic()), sign=1)


# ----------------------------------------------------------------------------
# Undecided solves
# ----------------------------------------------------------------------------

class Undecided:
    """What scipy's linprog returns when HiGHS stops without a model status."""
    def __init__(self, status=4, x=None):
        self.status, self.message, self.x, self.ineqlin = status, "model status unknown", x, None


def stopping(monkeypatch, answer, times):
    """linprog that gives answer on its first times calls and solves after that; returns the methods called."""
    methods = []
    real = program.linprog

    def solve(*args, **kwargs):
        methods.append(kwargs["method"])
        return answer(args[0].size) if len(methods) <= times else real(*args, **kwargs)

    monkeypatch.setattr(program, "linprog", solve)
    return methods


@pytest.mark.parametrize("status", [4, 2])
def test_undecided_first_solve_goes_to_the_second_solver(monkeypatch, status):
    expected, _ = program.bound(synthetic(), sign=1)
    methods = stopping(monkeypatch, lambda size: Undecided(status), times=1)
    found, weights = program.bound(synthetic(), sign=1)
    assert methods[:2] == list(program.SOLVERS)
    assert found == pytest.approx(expected, abs=1e-6)
    assert weights[0] == pytest.approx(weights[1], rel=1e-3)


def test_both_solves_undecided_fail(monkeypatch):
    methods = stopping(monkeypatch, lambda size: Undecided(), times=2)
    with pytest.raises(program.ProgramError, match="undecided"):
        program.bound(synthetic(), sign=1)
    assert methods == list(program.SOLVERS)


@pytest.mark.parametrize("status", [0, 4])
def test_mix_that_breaks_its_rows_is_not_taken(monkeypatch, status):
    # All weight on the cubic, which no deviation of 100 % holds
    def answer(size):
        point = np.zeros(size)
        point[2] = 1.0
        return Undecided(status, point)

    stopping(monkeypatch, answer, times=2)
    with pytest.raises(program.ProgramError, match="undecided"):
        program.feasible(program.checked(synthetic()), 0.001, 2.0, 1, np.ones(3))


def test_feasible_answers_yes_and_no_on_the_synthetic_curves():
    curves = program.checked(synthetic())
    assert program.feasible(curves, 0.5, 2.0, 1, np.ones(3)) is not None
    assert program.feasible(curves[[2]], 0.001, 2.0, 1, np.ones(1)) is None


# ----------------------------------------------------------------------------
# Drawn bank
# ----------------------------------------------------------------------------

def limits(**changes):
    base = dict(ratio=2.0, target=10.0, band=0.02, pairs=8, units=3)
    return program.Limits(**(base | changes))


def test_drawn_bank_takes_the_known_mix_in_pairs():
    # Each bent curve gives 0.8 at mid-tune, so 9.6 needs three pairs of each
    found, pairs, _, least = program.size(synthetic(), sign=1, limits=limits(target=9.6))
    assert found < 1.0
    assert least <= found + 1e-6
    assert list(pairs) == [3, 3, 0]


def test_drawn_bank_of_falling_curves_takes_the_known_mix():
    found, pairs, _, _ = program.size(synthetic()[:, :, ::-1], sign=-1, limits=limits(target=9.6))
    assert found < 1.0
    assert list(pairs) == [3, 3, 0]


def test_drawn_figure_is_the_measured_deviation_of_its_bank():
    curves = synthetic()
    found, pairs, _, least = program.size(curves, sign=1, limits=limits(target=9.6, units=1))
    total = 2 * np.einsum("e,esp->sp", pairs, curves)
    assert found == pytest.approx(max(measure.slope_deviation(GRID, row) for row in total), abs=1e-9)
    assert least <= found


def test_drawn_bank_keeps_to_the_unit_count():
    curves = np.array([settings(0.2 + GRID + 0.01 * index) for index in range(6)])
    _, pairs, units, _ = program.size(curves, sign=1, limits=limits(units=1, pairs=20))
    assert np.count_nonzero(pairs) == 1 and units.sum() == 1


@pytest.mark.parametrize("ratio, feasible", [(2.01, True), (1.99, False)])
def test_drawn_bank_ratio_just_either_side_of_the_limit(ratio, feasible):
    curves = np.array([settings(line_of_ratio(ratio))])
    target = 2 * 4 * curves[0, 0, 10]
    if feasible:
        _, pairs, _, _ = program.size(curves, sign=1, limits=limits(target=target))
        assert pairs[0] == 4
    else:
        with pytest.raises(program.ProgramError, match="no drawn bank"):
            program.size(curves, sign=1, limits=limits(target=target))


def test_loss_budget_is_held():
    curves = synthetic()
    loss = np.array([[1.0, 1.0, 0.0]])
    with pytest.raises(program.ProgramError, match="no drawn bank"):
        program.size(curves, sign=1, limits=limits(conductance=loss * curves.max(), budget=[1.0 * curves.max()]))


@pytest.mark.parametrize("fingers, feasible", [(12, True), (20, False)])
def test_fixed_c_of_each_unit_counts_once_per_unit(fingers, feasible):
    # A straight line of ratio 2.3 and a flat 3.3 on every unit: 12 fingers
    # in one unit read 2.02, and 20 fingers need two units and read 1.97
    curves = np.array([settings(line_of_ratio(2.3))])
    fixed = np.full((2, len(GRID)), 3.3)
    target = fingers * curves[0, 0, 10] + (1 if fingers <= 16 else 2) * 3.3
    bounds = limits(target=target, fixed=fixed, fixed_normal=3.3)
    if feasible:
        _, pairs, units, _ = program.size(curves, sign=1, limits=bounds)
        assert 2 * pairs[0] == fingers and units[0] == 1
    else:
        with pytest.raises(program.ProgramError, match="no drawn bank"):
            program.size(curves, sign=1, limits=bounds)


def test_fixed_loss_of_each_unit_is_held():
    curves = synthetic()
    bounds = limits(target=9.6, conductance=np.zeros((1, 3)), budget=[2.5], fixed_loss=[1.0])
    _, _, units, _ = program.size(curves, sign=1, limits=bounds)
    assert units.sum() <= 2


class Stopped:
    """What scipy's milp returns when HiGHS stops at its node limit."""
    def __init__(self, x):
        self.status, self.message, self.x = 1, "node limit", x


def test_node_limit_without_a_bank_fails(monkeypatch):
    monkeypatch.setattr(program, "milp", lambda *args, **kwargs: Stopped(None))
    with pytest.raises(program.ProgramError, match="no drawn bank within"):
        program.size(synthetic(), sign=1, limits=limits(target=9.6))


def test_bank_that_breaks_its_rows_fails(monkeypatch):
    monkeypatch.setattr(program, "milp", lambda *args, **kwargs: Stopped(np.zeros(7)))
    with pytest.raises(program.ProgramError, match="breaks its own rows"):
        program.size(synthetic(), sign=1, limits=limits(target=9.6))


@pytest.mark.parametrize("damage, message", [
    (lambda curves: curves[:, :, :20], "grid points"),
    (lambda curves: np.where(np.arange(21) == 4, np.nan, curves), "not a positive number"),
])
def test_drawn_bank_of_garbled_curves_fails(damage, message):
    with pytest.raises(program.ProgramError, match=message):
        program.size(damage(synthetic()), sign=1, limits=limits(target=9.6))


# ----------------------------------------------------------------------------
# Settings that hold the ratio alone
# ----------------------------------------------------------------------------

def straight_and_bent(ratio=2.2, bend=0.3):
    """One entry whose first setting is a straight line and whose second is bent."""
    line = line_of_ratio(ratio)
    return np.array([[line, line + bend * (GRID - 0.6) ** 2]])


@pytest.mark.parametrize("order", ["straight first", "bent first"])
def test_slope_of_a_held_setting_is_not_judged(order):
    curves = straight_and_bent()
    if order == "bent first":
        curves = curves[:, ::-1, :]
    target = 2 * 4 * curves[0, 0, 10]
    found, _, _, _ = program.size(curves, sign=1, limits=limits(target=target, sloped=1))
    judged = measure.slope_deviation(GRID, curves[0, 0])
    assert found == pytest.approx(judged, abs=1e-6)
    every, _, _, _ = program.size(curves, sign=1, limits=limits(target=target))
    assert every == pytest.approx(max(judged, measure.slope_deviation(GRID, curves[0, 1])), abs=1e-6)


@pytest.mark.parametrize("ratio, feasible", [(2.01, True), (1.99, False)])
def test_held_setting_ratio_just_either_side_of_the_limit(ratio, feasible):
    good = line_of_ratio(2.2)
    held = line_of_ratio(ratio) * good[10] / line_of_ratio(ratio)[10]
    curves = np.array([[good, held]])
    target = 2 * 4 * curves[0, 0, 10]
    bounds = limits(target=target, sloped=1)
    if feasible:
        _, pairs, _, _ = program.size(curves, sign=1, limits=bounds)
        assert pairs[0] == 4
        found, _, _, _ = program.generate(curves, 1, bounds)
        assert found < 1e-6
    else:
        with pytest.raises(program.ProgramError, match="no drawn bank"):
            program.size(curves, sign=1, limits=bounds)
        with pytest.raises(program.ProgramError, match="no drawn bank"):
            program.generate(curves, 1, bounds)


@pytest.mark.parametrize("count", [0, 3])
def test_sloped_settings_outside_the_curves_fail(count):
    curves = straight_and_bent()
    with pytest.raises(program.ProgramError, match="sloped settings"):
        program.size(curves, sign=1, limits=limits(target=2 * 4 * curves[0, 0, 10], sloped=count))
