# ----------------------------------------------------------------------------
# measure.py : capacitance and Q figures from simulated data
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

GRID  = tuple(round(0.1 + 0.05 * index, 3) for index in range(21))
SPAN  = (0.2, 1.0)
MID   = 0.6
STEP  = 0.05


class MeasureError(ValueError):
    pass


def curve(volts, farads, grid=GRID):
    """A C(V) curve checked against the tuning grid, as two float arrays."""
    volts = np.asarray(volts, dtype=float)
    farads = np.asarray(farads, dtype=float)
    if volts.shape != farads.shape or volts.ndim != 1:
        raise MeasureError(f"C(V) needs one capacitance per voltage, not {volts.shape} and {farads.shape}")
    if volts.size != len(grid) or not np.allclose(volts, grid, atol=1e-6):
        raise MeasureError(f"C(V) is not on the tuning grid of {len(grid)} points from {grid[0]} to {grid[-1]} V")
    if not np.all(np.isfinite(farads)):
        raise MeasureError("C(V) holds a value that is not a finite number")
    if np.any(farads <= 0):
        raise MeasureError("C(V) holds a capacitance at or below zero")
    return volts, farads


def capacitance(current_imag, frequency, amplitude=1.0):
    """C = Im(I) / (2 pi f V) of a small-signal current into the tank pin."""
    if frequency <= 0 or amplitude == 0:
        raise MeasureError(f"capacitance needs a positive frequency and an amplitude, not f={frequency} V={amplitude}")
    return current_imag / (2 * math.pi * frequency * amplitude)


def ratio(volts, farads):
    """Cmax / Cmin over the grid."""
    _, farads = curve(volts, farads)
    return float(ratios(farads[np.newaxis, :])[0])


def ratios(curves):
    """ratio of each row of a matrix of curves, unchecked."""
    return curves.max(axis=1) / curves.min(axis=1)


def slope_deviation(volts, farads):
    """Largest deviation of dC/dV from the least-squares slope over the span, in percent of that slope.

    dC/dV is taken by central differences at each grid point of the span."""
    volts, farads = curve(volts, farads)
    return float(slope_deviations(volts, farads[np.newaxis, :])[0])


def slope_deviations(volts, curves):
    """slope_deviation of each row of a matrix of curves on the grid, unchecked."""
    volts = np.asarray(volts, dtype=float)
    inside = np.flatnonzero((volts >= SPAN[0] - 1e-9) & (volts <= SPAN[1] + 1e-9))
    span = volts[inside]
    centred = span - span.mean()
    slope = (curves[:, inside] @ centred) / (centred @ centred)
    if np.any(np.abs(slope) <= 1e-9 * np.abs(curves[:, inside]).mean(axis=1)):
        raise MeasureError("C(V) has no slope over the span, so no deviation can be taken")
    local = (curves[:, inside + 1] - curves[:, inside - 1]) / (volts[inside + 1] - volts[inside - 1])
    return 100 * np.max(np.abs(local - slope[:, np.newaxis]), axis=1) / np.abs(slope)


def at(volts, farads, point=MID):
    """C at one grid point."""
    volts, farads = curve(volts, farads)
    found = np.flatnonzero(np.abs(volts - point) < 1e-6)
    if found.size != 1:
        raise MeasureError(f"{point} V is not a grid point")
    return float(farads[found[0]])


def cmid_deviation(cmid, typical):
    """|C(0.6 V) / C_typ - 1| in percent."""
    if not (math.isfinite(cmid) and math.isfinite(typical)) or typical <= 0 or cmid <= 0:
        raise MeasureError(f"mid-tune C {cmid} and typical C {typical} must be positive numbers")
    return 100 * abs(cmid / typical - 1)


def waveform(time, values, what, kind):
    """Time and values of a transient as float arrays, checked: three or more finite points at rising times."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasureError(f"a {what} needs one {kind} per time point, three or more, not {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the {what} holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"the {what}'s time points do not rise")
    return time, values


def ramp_capacitance(time, current, step):
    """C = Q / step of a transient ramp, Q the integrated current less its DC part.

    current is the current into the tank pin, which is -i(v) of the source
    that drives it. The DC part is the current at the first sample, which
    must come before the ramp starts."""
    time, current = waveform(time, current, "ramp", "current")
    if not math.isfinite(step) or step == 0:
        raise MeasureError(f"a ramp needs a voltage step, not {step}")
    flowing = current - current[0]
    charge = float(np.sum(np.diff(time) * (flowing[1:] + flowing[:-1]) / 2))
    return charge / step


def charge_deviation(volts, ac, ramp):
    """Largest |C_ramp / C_ac - 1| over the grid, in percent of the .ac C."""
    volts, ac = curve(volts, ac)
    _, ramp = curve(volts, ramp)
    return float(100 * np.max(np.abs(ramp / ac - 1)))


def cv_figures(vectors):
    """Ratio and slope deviation at 1 and 5 GHz, and C at both ends and mid-tune at 1 GHz.

    Vectors are tune, c_1g and c_5g, and c_typical where the bench has a
    typical value, which adds cmid_dev."""
    for name in ("tune", "c_1g", "c_5g"):
        if name not in vectors:
            raise MeasureError(f"the C-V data holds no vector {name}")
    volts = np.real(vectors["tune"])
    figures = {}
    for band in ("1g", "5g"):
        farads = np.real(vectors[f"c_{band}"])
        figures[f"ratio_{band}"] = ratio(volts, farads)
        figures[f"slope_dev_{band}"] = slope_deviation(volts, farads)
    low, cmid, high = (at(volts, np.real(vectors["c_1g"]), point) for point in (GRID[0], MID, GRID[-1]))
    figures["c_low_ff"] = low * 1e15
    figures["cmid_ff"] = cmid * 1e15
    figures["c_high_ff"] = high * 1e15
    if "c_typical" in vectors:
        typical = np.real(vectors["c_typical"])
        if typical.size == 0 or not np.allclose(typical, typical[0], rtol=1e-9, atol=0):
            raise MeasureError("the typical C is not one value")
        figures["cmid_dev"] = cmid_deviation(cmid, float(typical[0]))
    return figures


# ----------------------------------------------------------------------------
# Quality factor
# ----------------------------------------------------------------------------

def quality(susceptance, conductance):
    """Q = Im(Y) / Re(Y) at each point, for a capacitive and lossy admittance."""
    susceptance = np.asarray(susceptance, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if susceptance.shape != conductance.shape:
        raise MeasureError(f"Q needs one conductance per susceptance, not {susceptance.shape} and {conductance.shape}")
    if not (np.all(np.isfinite(susceptance)) and np.all(np.isfinite(conductance))):
        raise MeasureError("the admittance holds a value that is not a finite number")
    if np.any(susceptance <= 0):
        raise MeasureError("the admittance is not capacitive at every point")
    if np.any(conductance <= 0):
        raise MeasureError("the admittance has no loss at some point, so Q is not defined")
    return susceptance / conductance


def q_figures(vectors):
    """Q at mid-tune and the lowest Q over the grid, with the voltage where it lies.

    Vectors are tune, b_5g = Im(Y) and g_5g = Re(Y) at the tank pin."""
    for name in ("tune", "b_5g", "g_5g"):
        if name not in vectors:
            raise MeasureError(f"the Q data holds no vector {name}")
    volts = np.real(vectors["tune"])
    factors = quality(np.real(vectors["b_5g"]), np.real(vectors["g_5g"]))
    volts, factors = curve(volts, factors)
    lowest = int(np.argmin(factors))
    return {
        "q_mid_5g": at(volts, factors),
        "q_low_5g": float(factors[lowest]),
        "q_low_tune": float(volts[lowest]),
    }


# ----------------------------------------------------------------------------
# Unit mismatch
# ----------------------------------------------------------------------------

def unit_mismatch(first, second):
    """100 (CA - CB) / mean(CA, CB) in per cent."""
    if not (first > 0 and second > 0):
        raise MeasureError(f"unit mismatch needs two positive capacitances, not {first} and {second}")
    return 100 * (first - second) / ((first + second) / 2)


def mismatch_figures(vectors):
    """Both units' C and their mismatch at one frequency.

    Vectors are the frequency and b_a and b_b, Im(I) into each unit's
    source-drain pin for 1 V on the gates."""
    for name in ("frequency", "b_a", "b_b"):
        if name not in vectors:
            raise MeasureError(f"the mismatch data holds no vector {name}")
    if not all(vectors[name].size == 1 for name in ("frequency", "b_a", "b_b")):
        raise MeasureError("the mismatch data must hold one frequency point")
    frequency = float(np.real(vectors["frequency"][0]))
    first, second = (capacitance(float(np.real(vectors[name][0])), frequency) for name in ("b_a", "b_b"))
    return {
        "c_a_ff":        first * 1e15,
        "c_b_ff":        second * 1e15,
        "unit_mismatch": unit_mismatch(first, second),
    }


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file, by lower-case name.

    Complex values come back as complex arrays."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the raw file {path}: {error}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} is not an ngspice ASCII raw file") from None
    complex_values = "complex" in header.get("flags", "")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        name = fields[1].lower()
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    body = lines[index + 1 + count:]
    if not body or not body[0].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")
    numbers = " ".join(body[1:]).split()
    expected = points * (count + 1)
    if len(numbers) != expected:
        raise MeasureError(f"{path}: {len(numbers)} fields where {points} points of {count} vectors need {expected}")

    def number(text):
        try:
            if complex_values:
                real, _, imag = text.partition(",")
                return complex(float(real), float(imag))
            return float(text)
        except ValueError:
            raise MeasureError(f"{path}: {text!r} is not a number") from None

    width = count + 1
    for point in range(points):
        if numbers[point * width] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {numbers[point * width]!r}")
    values = [number(text) for position, text in enumerate(numbers) if position % width]
    table = np.array(values).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def post(raw, figures_of):
    """A bench's post script: figures of the raw file in $SIGNOFF_DIR as "name = value" lines, or 1 on error."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = figures_of(read_raw(folder / raw))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


# ----------------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------------

def fed_nets(vectors, prefix, letter):
    """{k: values} of the vectors named <prefix><letter><k>."""
    start = len(prefix) + 1
    return {name[start:]: values for name, values in vectors.items()
            if name.startswith(prefix + letter) and name[start:].isdigit()}


def junction_forward(vectors, drain, rail, prefix="xdut.", expected=None):
    """Most forward bias of any junction over a sweep, signed.

    Bodies are the vectors named <prefix>b<k>. A unit's source and drain is
    <prefix>s<k> where that exists, and the net drain otherwise. With drain
    None, every body needs its own. Each body is checked against its source
    and drain and against nBuLay on the rail, and the substrate against the
    NWell on the rail. Where expected is given, the sweep must hold that many
    bodies."""
    bodies = fed_nets(vectors, prefix, "b")
    if not bodies:
        raise MeasureError(f"no body vectors {prefix}b<k> in the sweep")
    if expected is not None and len(bodies) != expected:
        raise MeasureError(f"{len(bodies)} body vectors {prefix}b<k> in the sweep, where the bank has {expected}")
    for name in (rail,) if drain is None else (drain, rail):
        if name not in vectors:
            raise MeasureError(f"no vector {name} in the sweep")
    worst = float(np.max(-vectors[rail]))
    for number, body in bodies.items():
        source = vectors.get(f"{prefix}s{number}")
        if source is None:
            if drain is None:
                raise MeasureError(f"no source-drain vector {prefix}s{number} beside the body {prefix}b{number}")
            source = vectors[drain]
        worst = max(worst, float(np.max(body - source)), float(np.max(body - vectors[rail])))
    return worst


def last_cycle(time, values, period):
    """Times and values of a waveform over its last period, the first sample interpolated at its start."""
    time, values = waveform(time, values, "waveform", "value")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"a cycle needs a positive period, not {period}")
    start = time[-1] - period
    if time[0] > start + 1e-6 * period:
        raise MeasureError(f"the waveform spans {time[-1] - time[0]:.4g} s, less than its period of {period:.4g} s")
    inside = time > start
    return (np.concatenate(([start], time[inside])),
            np.concatenate(([np.interp(start, time, values)], values[inside])))


def cycle_mean(time, values, period):
    """Mean of a waveform over its last period."""
    time, values = last_cycle(time, values, period)
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0]))


def recentred(time, values, period, level):
    """The last period of a waveform, moved so that its mean over that period equals level.

    A net fed through a resistor carries no DC once the swing has settled, so
    its mean over a cycle is its DC operating point. Moving an unsettled
    cycle onto that point stands in for a run of many feed time constants."""
    return last_cycle(time, values, period)[1] - cycle_mean(time, values, period) + level


def swing_forward(swing, level, period, rail, prefix="xdut.", expected=None):
    """Most forward bias of any junction over the last period of a swing, signed.

    Every body <prefix>b<k> and source-drain <prefix>s<k> of the swing is
    recentred on its value in level, the operating point, and each body needs
    its own source-drain net."""
    if "time" not in swing:
        raise MeasureError("the swing holds no time vector")
    time = np.real(swing["time"])
    vectors = {}
    for letter in ("b", "s"):
        for number, values in fed_nets(swing, prefix, letter).items():
            name = f"{prefix}{letter}{number}"
            if name not in level or np.size(level[name]) != 1:
                raise MeasureError(f"no single operating point of {name}")
            vectors[name] = recentred(time, np.real(values), period, float(np.real(level[name][0])))
    if rail not in swing:
        raise MeasureError(f"no vector {rail} in the swing")
    vectors[rail] = last_cycle(time, np.real(swing[rail]), period)[1]
    return junction_forward(vectors, None, rail, prefix, expected)
