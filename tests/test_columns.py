# ----------------------------------------------------------------------------
# test_columns.py : column generation of the drawn bank
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from tank import measure, program, sizing

GRID = np.array(measure.GRID)


def made_up(count=30, settings=4, seed=3):
    """Rising curves bent upwards, each setting's transition a little further up."""
    generator = np.random.default_rng(seed)
    curves = []
    for _ in range(count):
        height, twist, step = generator.uniform(-0.3, 0.3, 3)
        bend = generator.uniform(0.1, 0.4)
        scale = generator.uniform(0.5, 2.0)
        curves.append([scale * (0.7 + GRID) + bend * (GRID - 0.6) ** 2 + twist * (GRID - 0.6) ** 3
                       + step * np.tanh(4 * (GRID - 0.4 - 0.02 * setting)) + height
                       for setting in range(settings)])
    return np.array(curves)


def limits(curves, **changes):
    """Limits of a bank of about six pairs, with a fixed part and two loss rows."""
    count, settings, _ = curves.shape
    generator = np.random.default_rng(5)
    base = dict(ratio=1.3, target=12 * float(np.median(curves[:, 0, 10])), band=0.05, pairs=1, units=4,
                conductance=generator.uniform(0.5, 1.0, (2, count)), budget=np.array([40.0, 40.0]),
                fixed=np.full((settings, len(GRID)), 0.1), fixed_loss=np.array([0.2, 0.2]), fixed_normal=0.1)
    return program.Limits(**(base | changes))


# ----------------------------------------------------------------------------
# Relaxed program
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [1, 4])
@pytest.mark.parametrize("order", ["given", "shuffled"])
def test_generated_figure_matches_the_whole_program(pairs, order):
    curves = made_up()
    bank = limits(curves, pairs=pairs, units=2 if pairs > 1 else 4)
    expected, _ = program.relaxed(curves, 1, bank)
    assert expected > 1.0
    if order == "shuffled":
        permutation = np.random.default_rng(11).permutation(len(curves))
        curves = curves[permutation]
        bank = dataclasses.replace(bank, conductance=bank.conductance[:, permutation])
    found, mix, columns, passes = program.generate(curves, 1, bank)
    assert found == pytest.approx(expected, abs=1e-3)
    assert passes > 0 and len(columns) < len(curves)
    assert set(np.flatnonzero(mix[len(curves):] > 1e-9)) <= set(columns)


def test_best_column_last_is_found():
    bent = [[0.5 + GRID + bend * (GRID - 0.6) ** 2] * 2 for bend in np.linspace(0.2, 0.6, 40)]
    curves = np.array(bent + [[0.2 + GRID] * 2])
    bank = program.Limits(ratio=2.0, target=8 * curves[-1, 0, 10], band=0.02, pairs=8, units=2)
    found, _, columns, _ = program.generate(curves, 1, bank)
    assert found < 1e-6
    assert len(curves) - 1 in columns
    drawn = program.column_bank(curves, 1, bank)
    assert drawn.percent < 1e-6
    assert np.flatnonzero(drawn.units).tolist() == [len(curves) - 1]


# ----------------------------------------------------------------------------
# Drawn bank
# ----------------------------------------------------------------------------

def test_drawn_bank_holds_its_rows():
    curves = made_up()
    bank = limits(curves, pairs=4, units=3)
    drawn = program.column_bank(curves, 1, bank)
    assert drawn.relaxed - 1e-3 <= drawn.least <= drawn.percent + 1e-6
    assert set(drawn.kinds) >= set(np.flatnonzero(drawn.units))
    assert 0 < drawn.units.sum() <= 3

    scaled, within, normal = program.scaled(curves, bank, None)
    matrix, lower, upper = program.rows_of(scaled, 1, within, normal, deviation=drawn.percent / 100)
    held = matrix[:, :-1] @ np.concatenate([drawn.pairs, drawn.units])
    slack = 1e-6 * np.maximum(1.0, np.abs(held))
    assert np.all(held >= lower - slack) and np.all(held <= upper + slack)
    assert drawn.percent == pytest.approx(program.deviation(scaled, within, drawn.pairs, drawn.units), abs=1e-9)


def test_neighbours_widen_the_kinds():
    curves = made_up()
    bank = limits(curves, pairs=4, units=3)
    narrow = program.column_bank(curves, 1, bank)
    wide = program.column_bank(curves, 1, bank, neighbours=lambda entry: [max(entry - 1, 0), min(entry + 1, 29)])
    assert set(wide.kinds) > set(narrow.kinds)
    assert wide.relaxed == pytest.approx(narrow.relaxed, abs=1e-9)


def test_neighbour_outside_the_dictionary_fails():
    curves = made_up()
    with pytest.raises(program.ProgramError, match="entries 0 to 29"):
        program.column_bank(curves, 1, limits(curves), neighbours=lambda entry: [entry + 30])


def test_node_limit_without_a_bank_fails_as_integer_does(monkeypatch):
    monkeypatch.setattr(program, "NODES", 0)
    curves = made_up()
    bank = limits(curves, pairs=4, units=3, band=0.001)
    with pytest.raises(program.ProgramError, match="no drawn bank within 0 nodes"):
        program.size(curves, 1, bank)
    with pytest.raises(program.ProgramError, match="no drawn bank within 0 nodes"):
        program.column_bank(curves, 1, bank)


# ----------------------------------------------------------------------------
# Master
# ----------------------------------------------------------------------------

def stopped(methods):
    """linprog that answers status 4 without a point under the given methods."""
    real = program.linprog

    def wrapped(*arguments, method="highs", **options):
        result = real(*arguments, method=method, **options)
        if method in methods:
            result.status, result.x, result.ineqlin = 4, None, None
        return result
    return wrapped


def test_status_four_moves_to_the_next_method(monkeypatch):
    curves = made_up()
    expected, _, _, _ = program.generate(curves, 1, limits(curves))
    monkeypatch.setattr(program, "linprog", stopped({"highs-ds"}))
    found, _, _, _ = program.generate(curves, 1, limits(curves))
    assert found == pytest.approx(expected, abs=1e-3)


def test_status_four_under_every_method_fails(monkeypatch):
    curves = made_up()
    monkeypatch.setattr(program, "linprog", stopped(set(program.METHODS)))
    with pytest.raises(program.ProgramError, match="no HiGHS method solved a master"):
        program.generate(curves, 1, limits(curves))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damage, normal, message", [
    (lambda curves: np.where(np.arange(21) == 4, np.nan, curves), None, "not a positive number"),
    (lambda curves: curves[:, :, :20], None, "grid points"),
    (lambda curves: curves[0], None, "grid points"),
    (lambda curves: curves, np.ones(29), "one positive number for each of 30 entries"),
    (lambda curves: curves, np.full(30, np.nan), "one positive number for each of 30 entries"),
])
def test_garbled_dictionary_fails(damage, normal, message):
    curves = made_up()
    with pytest.raises(program.ProgramError, match=message):
        program.column_bank(damage(curves), 1, limits(curves), normal=normal)


@pytest.mark.parametrize("loss", [np.ones((2, 29)), np.ones(30), np.full((2, 30), np.nan), np.ones((3, 30))])
def test_garbled_loss_rows_fail(loss):
    curves = made_up()
    with pytest.raises(program.ProgramError, match="loss rows"):
        program.column_bank(curves, 1, limits(curves, conductance=loss))


# ----------------------------------------------------------------------------
# Whole units
# ----------------------------------------------------------------------------

def test_neighbours_of_a_whole_unit_keep_its_length():
    step = sizing.RAIL / sizing.SEGMENTS
    entries = [(length, round(node * step, 6), coupling, size)
               for length in (0.13, 0.5) for node in range(6) for coupling in (30e-15, 120e-15) for size in (4, 32)]
    near = sizing.whole_neighbours(entries)
    first = entries.index((0.13, 0.0, 30e-15, 4))
    assert {entries[index][0] for index in near[first]} == {0.13}
    assert {round(entries[index][1] / step) for index in near[first]} == set(range(sizing.NEIGHBOURS + 1))
    assert len(near[first]) == 4 * (sizing.NEIGHBOURS + 1)
