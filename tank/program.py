# ----------------------------------------------------------------------------
# program.py : linear programs over unit C-V curves
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, linprog, milp

from . import measure

STEPS     = 40            # bisection steps of the slope bound
CEILING   = 64.0          # largest deviation tried, as a fraction of the slope
TOLERANCE = 1e-7          # excess allowed on a row scaled to a largest coefficient of 1
SOLVERS   = ("highs", "highs-ipm")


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
    that is held at 1, which fixes the scale of the mix.

    The program minimises the largest excess of any row over zero, so that it
    always has an optimum and HiGHS never has to prove it infeasible. A mix
    whose rows all hold within TOLERANCE answers yes. Row duals whose weighted
    sum is positive in every column prove that no mix holds and answer no."""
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
    scale = np.abs(upper).max(axis=1)
    scale[scale == 0] = 1.0
    upper = upper / scale[:, np.newaxis]
    normal = np.asarray(normal, dtype=float)

    # Excess variable last, free in sign
    cost = np.zeros(entries + 1)
    cost[-1] = 1.0
    rows = np.hstack([upper, -np.ones((upper.shape[0], 1))])
    equal = np.append(normal, 0.0)[np.newaxis, :]
    ranges = [(0, None)] * entries + [(None, None)]

    # Check each answer and pass an undecided one to the next solver. HiGHS
    # stopped with status 4 when asked to prove a plain feasibility program
    # over the near-parallel units of the top taps infeasible.
    stops = []
    for method in SOLVERS:
        result = linprog(cost, A_ub=rows, b_ub=np.zeros(upper.shape[0]), A_eq=equal, b_eq=[1.0],
                         bounds=ranges, method=method)
        if result.x is not None:
            mix = np.asarray(result.x[:-1], dtype=float)
            if (np.all(np.isfinite(mix)) and mix.min() >= -TOLERANCE and abs(normal @ mix - 1) <= TOLERANCE
                    and (upper @ mix).max() <= TOLERANCE):
                return mix
        duals = None if result.ineqlin is None else result.ineqlin.marginals
        if duals is not None and np.all(np.isfinite(duals)):
            weights = np.maximum(-np.asarray(duals, dtype=float), 0.0)
            if weights.sum() > 0 and (upper.T @ (weights / weights.sum())).min() > 0:
                return None
        stops.append(f"{method} stopped with status {result.status}")
    raise ProgramError(f"HiGHS left the slope program at {100 * deviation:.6g} % undecided: " + "; ".join(stops))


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
    percent, weights = bisect(lambda deviation: feasible(curves, deviation, ratio, sign, np.ones(len(normal))),
                              f"no mix holds the ratio at {ratio:g}")
    return percent, weights / normal


def bisect(solve, refusal):
    """Least deviation in percent at which solve finds a mix, and that mix, by STEPS bisection steps.

    solve takes a deviation as a fraction of the slope and returns a mix or
    None. Doubles from 1 up to CEILING first; refusal starts the error when
    no deviation there is feasible."""
    high = 1.0
    found = solve(high)
    while found is None:
        high *= 2
        if high > CEILING:
            raise ProgramError(f"{refusal} with any slope deviation up to {100 * CEILING:g} %")
        found = solve(high)
    low = 0.0
    for _ in range(STEPS):
        middle = (low + high) / 2
        trial = solve(middle)
        if trial is None:
            low = middle
        else:
            high, found = middle, trial
    return 100 * high, found


def flattest(dictionaries, sign, ratio=2.0):
    """Index and bound of the dictionary with the least bound; the first wins a tie."""
    found = [bound(curves, sign, ratio)[0] for curves in dictionaries]
    best = min(range(len(found)), key=lambda index: (found[index], index))
    return best, found[best]


# ----------------------------------------------------------------------------
# Drawn bank
# ----------------------------------------------------------------------------

NODES  = 20000     # branch-and-bound nodes of each mixed-integer program
ROUNDS = 8         # mixed-integer programs of one drawn bank


@dataclasses.dataclass
class Limits:
    """What the drawn bank must hold beside the slope."""
    ratio: float           # least Cmax/Cmin at every setting
    target: float          # C of the normal sum, in the curves' units
    band: float            # allowed share off the target
    pairs: int             # most finger pairs in one unit
    units: int             # most units in the bank
    conductance: np.ndarray = None   # (loss setting, entry) loss per finger, in the curves' units
    budget: np.ndarray = None        # most summed loss at each loss setting
    fixed: np.ndarray = None         # (setting, point) C that each unit adds whatever its size
    fixed_loss: np.ndarray = None    # loss that each unit adds at each loss setting
    fixed_normal: float = 0.0        # each unit's share of the normal sum
    sloped: int = None               # leading settings with slope rows; the rest hold the ratio alone


def blocks(curves, limits):
    """Each setting's C over the grid as a matrix on (pairs, units)."""
    entries, settings, points = curves.shape
    fixed = np.zeros((settings, points)) if limits.fixed is None else np.asarray(limits.fixed, dtype=float)
    return [np.hstack([2 * curves[:, setting, :].T, np.outer(fixed[setting], np.ones(entries))])
            for setting in range(settings)]


def sloped(curves, limits):
    """Settings whose slope the bank is judged on, the leading ones."""
    settings = curves.shape[1]
    if limits.sloped is None:
        return settings
    if not 1 <= limits.sloped <= settings:
        raise ProgramError(f"the sloped settings must number 1 to {settings}, not {limits.sloped}")
    return limits.sloped


def rows_of(curves, sign, limits, normal, deviation=None, reference=None):
    """Rows of the drawn bank over (pairs, units, excess variable), with their lower and upper sides.

    With a deviation, each setting's central differences stay within that
    share of the setting's own least-squares slope. With a reference slope as
    well, they may pass that by the excess variable times the reference."""
    entries = curves.shape[0]
    difference, slope = operators()
    rows, lower, upper = [], [], []

    def add(row, least=-np.inf, most=np.inf):
        rows.append(np.append(row, 0.0) if row.size == 2 * entries else row)
        lower.append(least)
        upper.append(most)

    judged = sloped(curves, limits)
    for setting, matrix in enumerate(blocks(curves, limits)):
        local, mean = difference @ matrix, slope @ matrix
        allowed = (deviation or 0.0) * sign * mean
        for row in np.vstack([local - mean - allowed, mean - local - allowed]) if setting < judged else ():
            if reference is not None:
                add(np.append(row, -reference[setting]), most=0.0)
            elif deviation is not None:
                add(row, most=0.0)
        low, high = (matrix[0], matrix[-1]) if sign > 0 else (matrix[-1], matrix[0])
        add(limits.ratio * low - high, most=0.0)
    add(np.concatenate([2 * np.asarray(normal, dtype=float), np.full(entries, limits.fixed_normal)]),
        (1 - limits.band) * limits.target, (1 + limits.band) * limits.target)
    for entry in range(entries):
        row = np.zeros(2 * entries)
        row[entry], row[entries + entry] = 1.0, -limits.pairs
        add(row, most=0.0)
        row = np.zeros(2 * entries)
        row[entry], row[entries + entry] = -1.0, 1.0
        add(row, most=0.0)
    add(np.concatenate([np.zeros(entries), np.ones(entries)]), most=limits.units)
    if limits.conductance is not None:
        extra = np.zeros(len(limits.budget)) if limits.fixed_loss is None else np.asarray(limits.fixed_loss, dtype=float)
        for loss, each, most in zip(np.asarray(limits.conductance, dtype=float), extra, limits.budget):
            add(np.concatenate([2 * loss, np.full(entries, each)]), most=most)

    # Scale each row to a largest coefficient of 1, which HiGHS needs here
    matrix = np.vstack(rows)
    scale = np.abs(matrix).max(axis=1)
    scale[scale == 0] = 1.0
    return matrix / scale[:, np.newaxis], np.array(lower) / scale, np.array(upper) / scale


def relaxed(curves, sign, limits, normal=None):
    """Least slope deviation in percent of the drawn bank's linear relaxation, and its pairs and units.

    Pairs and units are continuous, so no drawn bank can come under this
    figure. Bisects as bound does."""
    return continuous(*scaled(curves, limits, normal), sign)


def continuous(curves, limits, normal, sign):
    entries = curves.shape[0]
    top = np.concatenate([np.full(entries, limits.pairs * limits.units), np.full(entries, limits.units)])

    def feasible(deviation):
        matrix, lower, upper = rows_of(curves, sign, limits, normal, deviation=deviation)
        matrix = matrix[:, :-1]
        below, above = np.isfinite(lower), np.isfinite(upper)
        result = linprog(np.zeros(2 * entries), A_ub=np.vstack([-matrix[below], matrix[above]]),
                         b_ub=np.concatenate([-lower[below], upper[above]]),
                         bounds=list(zip(np.zeros(2 * entries), top)), method="highs")
        if result.status == 2:
            return None
        if result.status != 0:
            raise ProgramError(f"HiGHS stopped with status {result.status}: {result.message}")
        return result.x

    return bisect(feasible, "no drawn bank holds its limits")


def deviation(curves, limits, pairs, units):
    """Worst slope deviation in percent over the settings of a bank of the given pairs and units."""
    total = np.array([matrix @ np.concatenate([pairs, units])
                      for matrix in blocks(curves, limits)[:sloped(curves, limits)]])
    return float(measure.slope_deviations(measure.GRID, total).max())


def scaled(curves, limits, normal):
    """Curves, limits and normal sum in units of the largest value of any curve."""
    checked(curves)
    curves = np.asarray(curves, dtype=float)
    scale = curves.max()
    curves = curves / scale
    normal = curves[:, 0, len(measure.GRID) // 2] if normal is None else np.asarray(normal, dtype=float) / scale
    def divided(value):
        return None if value is None else np.asarray(value, dtype=float) / scale

    limits = dataclasses.replace(limits, target=limits.target / scale, conductance=divided(limits.conductance),
                                 budget=divided(limits.budget), fixed=divided(limits.fixed),
                                 fixed_loss=divided(limits.fixed_loss), fixed_normal=limits.fixed_normal / scale)
    return curves, limits, normal


def size(curves, sign, limits, normal=None):
    """Slope deviation in percent of the drawn bank, its finger pairs and units per entry, and the relaxed figure.

    The least worst-setting deviation is a ratio of linear forms, so each
    round solves one mixed-integer program for the largest excess of any
    central difference over the last round's deviation times its setting's
    slope, counted in the last bank's slopes. A bank with a negative excess
    beats the last one, and the rounds stop when none does."""
    curves, limits, normal = scaled(curves, limits, normal)
    entries = curves.shape[0]
    least, mix = continuous(curves, limits, normal, sign)
    _, slope = operators()
    matrices = blocks(curves, limits)[:sloped(curves, limits)]
    best, chosen, deviation_now, last = None, None, least / 100, mix
    for _ in range(ROUNDS):
        reference = np.array([sign * slope @ (matrix @ last) for matrix in matrices])
        if np.any(reference <= 0):
            raise ProgramError("a bank of the program has a setting without slope")
        found, excess = integer(curves, sign, limits, normal, deviation_now, reference)
        figure = deviation(curves, limits, found[:entries], found[entries:])
        if best is None or figure < best:
            best, chosen = figure, found
        if excess > -1e-6 and best < 100 * deviation_now + 1e-6:
            break
        deviation_now, last = best / 100, chosen
    return best, chosen[:entries].astype(int), chosen[entries:].astype(int), least


def integer(curves, sign, limits, normal, deviation_now, reference):
    """Pairs and units of the bank with the least excess over the given deviation, and that excess."""
    entries = curves.shape[0]
    matrix, lower, upper = rows_of(curves, sign, limits, normal, deviation=deviation_now, reference=reference)
    cost = np.zeros(2 * entries + 1)
    cost[-1] = 1.0
    result = milp(cost, constraints=LinearConstraint(matrix, lower, upper),
                  integrality=np.concatenate([np.ones(2 * entries), [0]]),
                  bounds=Bounds(np.concatenate([np.zeros(2 * entries), [-np.inf]]),
                                np.concatenate([np.full(entries, limits.pairs * limits.units),
                                                np.full(entries, limits.units), [np.inf]])),
                  options={"node_limit": NODES, "presolve": True})

    # HiGHS reports its node limit as status 1 or 4, with or without a bank in
    # hand; take one only after checking it against every row
    if result.status == 2:
        raise ProgramError("no drawn bank holds its limits")
    if result.status not in (0, 1, 4):
        raise ProgramError(f"HiGHS stopped with status {result.status}: {result.message}")
    if result.x is None:
        raise ProgramError(f"HiGHS found no drawn bank within {NODES} nodes")
    found = np.round(result.x[:-1])
    held = matrix[:, :-1] @ found + matrix[:, -1] * result.x[-1]
    slack = 1e-6 * np.maximum(1.0, np.abs(held))
    if np.any(held < lower - slack) or np.any(held > upper + slack):
        raise ProgramError("HiGHS returned a bank that breaks its own rows")
    return found, float(result.x[-1])


# ----------------------------------------------------------------------------
# Column generation
# ----------------------------------------------------------------------------

PRICED  = 16                        # columns that one pass brings into the master
REDUCED = 1e-9                      # reduced cost under which a column comes in
SLACK   = 1e-9                      # summed slack under which a master is feasible
CHECK   = 1e-6                      # tolerance of the checks on each master
METHODS = ("highs-ds", "highs-ipm")


@dataclasses.dataclass
class Generated:
    """The relaxed program over a whole dictionary and the drawn bank over its generated columns."""
    relaxed: float          # least deviation in percent over every entry
    mix: np.ndarray         # pairs then units of that relaxed bank, per entry
    columns: list           # entries that column generation brought into the master
    kinds: list             # entries given to the mixed-integer program
    least: float            # relaxed program over those kinds
    percent: float          # worst slope deviation of the drawn bank
    pairs: np.ndarray       # finger pairs per entry of the drawn bank
    units: np.ndarray       # units per entry of the drawn bank
    passes: int             # pricing passes over the whole dictionary


def shared_rows(curves, sign, limits, normal, deviation):
    """Rows of rows_of that tie the entries together, over (pairs, units), unscaled, with their sides.

    Each entry's own rows between its pairs and its units are left out, since
    the columns of rays hold them."""
    entries = curves.shape[0]
    difference, slope = operators()
    rows, lower, upper = [], [], []
    judged = sloped(curves, limits)
    for setting, matrix in enumerate(blocks(curves, limits)):
        if setting < judged:
            local, mean = difference @ matrix, slope @ matrix
            allowed = deviation * sign * mean
            rows += [local - mean - allowed, mean - local - allowed]
            lower.append(np.full(2 * local.shape[0], -np.inf))
            upper.append(np.zeros(2 * local.shape[0]))
        low, high = (matrix[0], matrix[-1]) if sign > 0 else (matrix[-1], matrix[0])
        rows.append((limits.ratio * low - high)[np.newaxis, :])
        lower.append([-np.inf])
        upper.append([0.0])
    rows.append(np.concatenate([2 * np.asarray(normal, dtype=float), np.full(entries, limits.fixed_normal)])[np.newaxis, :])
    lower.append([(1 - limits.band) * limits.target])
    upper.append([(1 + limits.band) * limits.target])
    rows.append(np.concatenate([np.zeros(entries), np.ones(entries)])[np.newaxis, :])
    lower.append([-np.inf])
    upper.append([limits.units])
    if limits.conductance is not None:
        extra = np.zeros(len(limits.budget)) if limits.fixed_loss is None else np.asarray(limits.fixed_loss, dtype=float)
        for loss, each, most in zip(np.asarray(limits.conductance, dtype=float), extra, limits.budget):
            rows.append(np.concatenate([2 * loss, np.full(entries, each)])[np.newaxis, :])
            lower.append([-np.inf])
            upper.append([most])
    return np.vstack(rows), np.concatenate(lower), np.concatenate(upper)


def rays(matrix, pairs):
    """Columns of each entry's extreme rays, one pair per unit and then pairs per unit.

    An entry's pairs p and units u satisfy u <= p <= pairs * u, a cone whose
    two rays these are, so no pair or unit row is needed beside them."""
    entries = matrix.shape[1] // 2
    single = matrix[:, :entries] + matrix[:, entries:]
    if pairs == 1:
        return single
    return np.hstack([single, pairs * matrix[:, :entries] + matrix[:, entries:]])


def banks_of(weights, entries, pairs):
    """Pairs then units per entry of a weight per ray."""
    weights = np.asarray(weights, dtype=float)
    if weights.size == entries:
        return np.concatenate([weights, weights])
    return np.concatenate([weights[:entries] + pairs * weights[entries:], weights[:entries] + weights[entries:]])


def upper_form(matrix, lower, upper):
    """The rows as matrix @ x <= bound, each scaled to a largest coefficient of 1."""
    below, above = np.isfinite(lower), np.isfinite(upper)
    matrix = np.vstack([matrix[above], -matrix[below]])
    bound = np.concatenate([upper[above], -lower[below]])
    scale = np.abs(matrix).max(axis=1)
    scale[scale == 0] = 1.0
    return matrix / scale[:, np.newaxis], bound / scale


def master(matrix, bound):
    """Least summed slack of matrix @ x - slack <= bound over x, slack >= 0, that point and the row duals.

    Each answer is checked for its rows, its duals and its duality gap. HiGHS
    may stop with status 4 on a master that it solved, so a failed check or
    that status moves on to the next method, and the last one raises."""
    rows, columns = matrix.shape
    cost = np.concatenate([np.zeros(columns), np.ones(rows)])
    whole = np.hstack([matrix, -np.eye(rows)])
    stops = []
    for method in METHODS:
        result = linprog(cost, A_ub=whole, b_ub=bound, bounds=(0, None), method=method)
        if result.status not in (0, 4):
            raise ProgramError(f"HiGHS stopped with status {result.status} on a master: {result.message}")
        if result.x is None or result.ineqlin is None or result.ineqlin.marginals is None:
            stops.append(f"{method}: status {result.status}, no point")
            continue
        point, duals = result.x, result.ineqlin.marginals
        slack = float(cost @ point)
        fault = ""
        if np.any(whole @ point > bound + CHECK * np.maximum(1.0, np.abs(bound))) or np.any(point < -CHECK):
            fault = "breaks its rows"
        elif np.any(duals > CHECK) or np.any(duals < -1 - CHECK) or np.any(matrix.T @ duals > CHECK):
            fault = "has duals outside their cone"
        elif abs(slack - float(bound @ duals)) > CHECK * max(1.0, slack):
            fault = f"leaves a duality gap of {abs(slack - float(bound @ duals)):.3g}"
        if not fault:
            return point[:columns], duals, slack
        stops.append(f"{method}: status {result.status}, the answer {fault}")
    raise ProgramError("no HiGHS method solved a master; " + "; ".join(stops))


def priced(curves, sign, limits, normal, deviation, working):
    """Least summed slack of the whole dictionary at a deviation, the relaxed bank, and the passes taken.

    working is the set of ray columns of the master, kept between calls and
    grown in place. A pass solves the master and prices every column with its
    duals; the PRICED most negative reduced costs under -REDUCED come in. A
    pass that brings nothing in proves that no column of the whole dictionary
    lowers the slack, so the master's optimum is the whole program's."""
    entries = curves.shape[0]
    matrix, bound = upper_form(*shared_rows(curves, sign, limits, normal, deviation))
    columns = rays(matrix, limits.pairs)
    passes = 0
    while True:
        chosen = sorted(working)
        point, duals, slack = master(columns[:, chosen], bound)
        passes += 1
        reduced = -(columns.T @ duals)
        reduced[chosen] = np.inf
        entering = [int(column) for column in np.argsort(reduced, kind="stable")[:PRICED] if reduced[column] < -REDUCED]
        if not entering:
            break
        working.update(entering)
    weights = np.zeros(columns.shape[1])
    weights[chosen] = point
    if slack > SLACK:
        return slack, None, passes
    held = columns @ weights
    if np.any(held > bound + CHECK * np.maximum(1.0, np.abs(bound))):
        raise ProgramError("column generation returned a bank that breaks its rows")
    return slack, banks_of(weights, entries, limits.pairs), passes


def generate(curves, sign, limits, normal=None):
    """Least slope deviation in percent of the drawn bank's linear relaxation, by column generation.

    Returns that figure, the relaxed pairs then units per entry, the entries
    whose columns came into the master, and the pricing passes. Bisects on
    the deviation as relaxed does, with one working set for every step."""
    entries = checked(curves).shape[0]
    if normal is not None:
        normal = np.asarray(normal, dtype=float)
        if normal.shape != (entries,) or not np.all(np.isfinite(normal)) or np.any(normal <= 0):
            raise ProgramError(f"the normal sum needs one positive number for each of {entries} entries")
    if limits.conductance is not None:
        loss = np.asarray(limits.conductance, dtype=float)
        if loss.ndim != 2 or loss.shape[1] != entries or len(limits.budget) != loss.shape[0] or not np.all(np.isfinite(loss)):
            raise ProgramError(f"the loss rows need one finite number per entry of {entries} and one budget each")
    curves, limits, normal = scaled(curves, limits, normal)
    working, passes = set(), [0]

    def solve(deviation):
        _, found, count = priced(curves, sign, limits, normal, deviation, working)
        passes[0] += count
        return found

    percent, mix = bisect(solve, "no drawn bank holds its limits")
    return percent, mix, sorted({column % entries for column in working}), passes[0]


def column_bank(curves, sign, limits, normal=None, neighbours=None):
    """The drawn bank of size over the columns that column generation brings in, with the relaxed figures.

    neighbours, where given, maps an entry to the entries next to it; each
    entry of the relaxed bank then brings its neighbours in as well."""
    relaxed, mix, columns, passes = generate(curves, sign, limits, normal)
    curves = np.asarray(curves, dtype=float)
    entries = curves.shape[0]
    kinds = set(columns)
    if neighbours is not None:
        units = mix[entries:]
        for entry in np.flatnonzero(units > 1e-3 * units.max()):
            kinds.update(int(other) for other in neighbours(int(entry)))
    kinds = sorted(kinds)
    if not kinds or kinds[0] < 0 or kinds[-1] >= entries:
        raise ProgramError(f"the kinds of the drawn bank must be entries 0 to {entries - 1}")

    # Take each kind's own loss along, the one limit given per entry
    if limits.conductance is not None:
        limits = dataclasses.replace(limits, conductance=np.asarray(limits.conductance, dtype=float)[:, kinds])
    percent, pairs, units, least = size(curves[kinds], sign, limits, None if normal is None else np.asarray(normal)[kinds])

    # Take the kinds' relaxed figure only at or above the whole dictionary's
    if least < relaxed - 1e-3:
        raise ProgramError(f"the relaxed program over {len(kinds)} kinds reached {least:.4f} %, "
                           f"under {relaxed:.4f} % over the whole dictionary")
    every_pairs, every_units = np.zeros(entries, dtype=int), np.zeros(entries, dtype=int)
    every_pairs[kinds], every_units[kinds] = pairs, units
    return Generated(relaxed, mix, columns, kinds, least, percent, every_pairs, every_units, passes)
