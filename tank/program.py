# ----------------------------------------------------------------------------
# program.py : linear programs over unit C-V curves
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, linprog, milp

from . import measure

STEPS   = 40       # bisection steps of the slope bound
CEILING = 64.0     # largest deviation tried, as a fraction of the slope


class ProgramError(RuntimeError):
    pass


def operators(volts=measure.GRID, span=measure.SPAN):
    """Matrices taking a curve on the grid to its central differences and its least-squares slope over the span."""
    volts = np.asarray(volts, dtype=float)
    inside = np.flatnonzero((volts >= span[0] - 1e-9) & (volts <= span[1] + 1e-9))
    if inside.size < 3 or inside[0] == 0 or inside[-1] == volts.size - 1:
        raise ProgramError("the span must hold three grid points with a neighbour on each side")
    difference = np.zeros((inside.size, volts.size))
    for row, index in enumerate(inside):
        step = volts[index + 1] - volts[index - 1]
        difference[row, index + 1], difference[row, index - 1] = 1 / step, -1 / step
    centred = volts[inside] - volts[inside].mean()
    slope = np.zeros(volts.size)
    slope[inside] = centred / (centred @ centred)
    return difference, slope


def checked(curves):
    """Curves as an (entry, setting, point) array of positive finite numbers, scaled to a largest value of 1."""
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 3 or curves.shape[0] == 0 or curves.shape[2] != len(measure.GRID):
        raise ProgramError(f"curves must be entries x settings x {len(measure.GRID)} grid points, not {curves.shape}")
    bad = ~np.isfinite(curves) | (curves <= 0)
    if bad.any():
        entry = int(np.argwhere(bad)[0][0])
        raise ProgramError(f"curve {entry} holds a value that is not a positive number")
    return curves / curves.max()


def feasible(curves, deviation, ratio, sign, normal):
    """Finger weights whose every setting stays within deviation of its own slope, with the ratio held, or None.

    curves are checked and scaled; sign is +1 where C rises with the tuning
    voltage and -1 where it falls; normal gives each entry's weight in the sum
    that is held at 1, which fixes the scale of the mix."""
    entries, settings, _ = curves.shape
    difference, slope = operators()
    upper = []
    for setting in range(settings):
        matrix = curves[:, setting, :].T
        local = difference @ matrix
        mean = slope @ matrix
        allowed = deviation * sign * mean
        upper += [local - mean - allowed, mean - local - allowed]
        low, high = (matrix[0], matrix[-1]) if sign > 0 else (matrix[-1], matrix[0])
        upper.append((ratio * low - high)[np.newaxis, :])
    upper = np.vstack(upper)
    result = linprog(np.zeros(entries), A_ub=upper, b_ub=np.zeros(upper.shape[0]),
                     A_eq=np.asarray(normal, dtype=float)[np.newaxis, :], b_eq=[1.0],
                     bounds=(0, None), method="highs")
    if result.status == 2:
        return None
    if result.status != 0:
        raise ProgramError(f"HiGHS stopped with status {result.status}: {result.message}")
    return result.x


def bound(curves, sign, ratio=2.0, normal=None):
    """Least worst-setting slope deviation in percent that a non-negative mix reaches, and that mix.

    Bisects on the deviation for a fixed number of steps. The returned figure
    is feasible, and the program is infeasible one bisection width below it."""
    curves = checked(curves)
    if normal is None:
        normal = curves[:, 0, len(measure.GRID) // 2]

    # Solve in shares of the normal sum, which keeps HiGHS well scaled
    normal = np.asarray(normal, dtype=float)
    if np.any(normal <= 0):
        raise ProgramError("every entry needs a positive share of the normal sum")
    curves = curves / normal[:, np.newaxis, np.newaxis]
    high = 1.0
    weights = feasible(curves, high, ratio, sign, np.ones(len(normal)))
    while weights is None:
        high *= 2
        if high > CEILING:
            raise ProgramError(f"no mix holds the ratio at {ratio:g} with any slope deviation up to {100 * CEILING:g} %")
        weights = feasible(curves, high, ratio, sign, np.ones(len(normal)))
    low = 0.0
    for _ in range(STEPS):
        middle = (low + high) / 2
        found = feasible(curves, middle, ratio, sign, np.ones(len(normal)))
        if found is None:
            low = middle
        else:
            high, weights = middle, found
    return 100 * high, weights / normal


def flattest(dictionaries, sign, ratio=2.0):
    """Index and bound of the dictionary with the least bound; the first wins a tie."""
    found = [bound(curves, sign, ratio)[0] for curves in dictionaries]
    best = min(range(len(found)), key=lambda index: (found[index], index))
    return best, found[best]


# ----------------------------------------------------------------------------
# Drawn bank
# ----------------------------------------------------------------------------

NODES = 20000      # branch-and-bound nodes of each mixed-integer program


@dataclasses.dataclass
class Limits:
    """What the drawn bank must hold beside the slope."""
    ratio: float           # least Cmax/Cmin at every setting
    target: float          # C of the normal sum, in the curves' units
    band: float            # allowed share off the target
    pairs: int             # most finger pairs in one unit
    units: int             # most units in the bank
    conductance: np.ndarray = None   # (setting, entry) loss per finger, in the curves' units
    budget: np.ndarray = None        # most summed loss at each of those settings


def drawn(curves, sign, deviation, limits, normal):
    """Finger pairs of each entry that hold every limit within deviation of the slope, or None.

    An entry may fill several units of at most limits.pairs each, and the
    units of all entries count against limits.units. None also stands for a program that ran out of nodes, so a bisection
    over it returns a deviation that a drawn bank does reach."""
    entries, settings, _ = curves.shape
    difference, slope = operators()
    rows, lower, upper = [], [], []

    def add(row, least=-np.inf, most=np.inf):
        rows.append(row)
        lower.append(least)
        upper.append(most)

    zeros = np.zeros(entries)
    for setting in range(settings):
        matrix = 2 * curves[:, setting, :].T
        local = difference @ matrix
        mean = slope @ matrix
        allowed = deviation * sign * mean
        for row in np.vstack([local - mean - allowed, mean - local - allowed]):
            add(np.concatenate([row, zeros]), most=0.0)
        low, high = (matrix[0], matrix[-1]) if sign > 0 else (matrix[-1], matrix[0])
        add(np.concatenate([limits.ratio * low - high, zeros]), most=0.0)
    add(np.concatenate([2 * np.asarray(normal, dtype=float), zeros]),
        (1 - limits.band) * limits.target, (1 + limits.band) * limits.target)
    for entry in range(entries):
        row = np.zeros(2 * entries)
        row[entry], row[entries + entry] = 1.0, -limits.pairs
        add(row, most=0.0)
    add(np.concatenate([zeros, np.ones(entries)]), most=limits.units)
    if limits.conductance is not None:
        for loss, most in zip(np.asarray(limits.conductance, dtype=float), limits.budget):
            add(np.concatenate([2 * loss, zeros]), most=most)

    # Scale each row to a largest coefficient of 1, which HiGHS needs here
    matrix = np.vstack(rows)
    scale = np.abs(matrix).max(axis=1)
    scale[scale == 0] = 1.0
    result = milp(np.concatenate([zeros, np.ones(entries)]),
                  constraints=LinearConstraint(matrix / scale[:, np.newaxis], np.array(lower) / scale,
                                               np.array(upper) / scale),
                  integrality=np.ones(2 * entries),
                  bounds=Bounds(0, np.concatenate([np.full(entries, limits.pairs * limits.units),
                                                   np.full(entries, limits.units)])),
                  options={"node_limit": NODES, "presolve": True})
    # HiGHS may stop at its node limit with or without a solution in hand;
    # take one only after checking it against every row
    if result.status in (0, 1, 4) and result.x is not None:
        found = np.round(result.x)
        held = matrix @ found
        slack = 1e-6 * np.maximum(1.0, np.abs(held))
        if np.all(held >= np.array(lower) - slack) and np.all(held <= np.array(upper) + slack):
            return found[:entries].astype(int)
        if result.status == 0:
            raise ProgramError("HiGHS returned a bank that breaks its own rows")
        return None
    if result.status in (1, 2, 4):
        return None
    raise ProgramError(f"HiGHS stopped with status {result.status}: {result.message}")


def size(curves, sign, limits, normal=None, ceiling=CEILING):
    """Least slope deviation in percent of a drawn bank, and its finger pairs per entry."""
    checked(curves)
    curves = np.asarray(curves, dtype=float)
    scale = curves.max()
    curves = curves / scale
    if normal is None:
        normal = curves[:, 0, len(measure.GRID) // 2]
    limits = dataclasses.replace(limits, target=limits.target / scale,
                                 conductance=None if limits.conductance is None else np.asarray(limits.conductance) / scale,
                                 budget=None if limits.budget is None else np.asarray(limits.budget) / scale)
    high = 1.0
    pairs = drawn(curves, sign, high, limits, normal)
    while pairs is None:
        high *= 2
        if high > ceiling:
            raise ProgramError(f"no drawn bank holds its limits with any slope deviation up to {100 * ceiling:g} %")
        pairs = drawn(curves, sign, high, limits, normal)
    low = 0.0
    for _ in range(STEPS // 2):
        middle = (low + high) / 2
        found = drawn(curves, sign, middle, limits, normal)
        if found is None:
            low = middle
        else:
            high, pairs = middle, found
    return 100 * high, pairs
