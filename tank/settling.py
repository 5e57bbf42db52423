# ----------------------------------------------------------------------------
# settling.py : feed time constants and a settled junction run
# ----------------------------------------------------------------------------

import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import areas, measure, pdk, spice, varbank

ROOT    = areas.ROOT
CONFIG  = "signoff/varbank.toml"
CELL    = "varbank_lin"
BENCH   = ROOT / "benches" / "junction.sp"
FOLDER  = ROOT / "build" / "settling"
CORNER  = "tt"
TUNES   = (0.1, 0.6, 1.1)
RAIL    = "vdd"

# The bench reads its figure at tt at 0.1 V. Four of the slowest feed time
# constants leave under 2 % of the first cycle's offset of the mean.
TUNE    = 0.1
SETTLED = 2e-6
TIMEOUT = 6 * 3600

# Probe each fed net far above every feed corner and below the units'
# dispersion, with every other fed net held at AC ground.
PROBE   = 100e6
HOLD    = 1e-6

# Most that the recentred two-cycle figure may differ from the settled one,
# and most that a settled net's mean may sit off its operating point
MATCH   = 2e-3
OFFSET  = 0.5e-3


class SettlingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def edited(text, old, new):
    """text with the one line that reads old replaced by new; any other count fails."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise SettlingError(f"the junction bench holds {len(found)} lines '{old}', not one")
    lines[found[0]] = new
    return "\n".join(lines) + "\n"


def grid_loop():
    return "foreach point " + " ".join(str(index) for index in range(len(measure.GRID)))


def point(tune):
    found = [index for index, volts in enumerate(measure.GRID) if abs(volts - tune) < 1e-9]
    if not found:
        raise SettlingError(f"{tune} V is not a point of the tuning grid")
    return found[0]


def one_point(text, tune):
    """The bench deck run at one grid point only."""
    return edited(text, grid_loop(), f"foreach point {point(tune)}")


def settled(text, tune, stop):
    """The bench deck at one grid point with its transient run to stop, saving the last two cycles."""
    text = edited(one_point(text, tune), "let stop  = 2 * period", f"let stop  = {stop:g}")
    return edited(text, "let start = 0.9 * period", "let start = stop - 2 * period")


def capacitance(text, nets, tunes):
    """The bench's circuit with an AC probe on each fed net in turn, every other one held.

    Prints c_<net>_<index> for each net and tuning voltage."""
    if "\n.control" not in text:
        raise SettlingError("the junction bench has no control block")
    lines = text.split("\n.control", 1)[0].splitlines() + [""]
    names = {net: net.lower() for net in nets}
    for net, name in names.items():
        node = varbank.bench_node(net)
        lines += [f"c_hold_{name} {node} 0 {HOLD:g}", f"i_probe_{name} 0 {node} dc 0 ac 0"]
    lines += [".control"]
    for index, tune in enumerate(tunes):
        lines.append(f"alter v_tune dc = {tune:g}")
        for net, name in names.items():
            lines += [f"alter c_hold_{name} c = 1e-24", f"alter i_probe_{name} acmag = 1",
                      f"ac lin 1 {PROBE:g} {PROBE:g}",
                      f"let c_{name}_{index} = imag(1 / v({varbank.bench_node(net)})) / (2 * pi * {PROBE:g})",
                      f"print c_{name}_{index}",
                      f"alter c_hold_{name} c = {HOLD:g}", f"alter i_probe_{name} acmag = 0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def fed(record, cell=CELL):
    """Every net that a feed string holds, source-drains first, and the feed's resistance."""
    bank = varbank.contents(record, cell)
    if bank.kind != "O":
        raise SettlingError(f"{cell} is in arrangement {bank.kind}, which has no feed strings")
    nets = [varactor.drain for varactor in bank.varactors] + [varactor.body for varactor in bank.varactors]
    return nets, bank.feed.ohms()


def constants(found, nets, tunes, ohms):
    """{net: (C over the tuning voltages, least and greatest time constant)}."""
    table = {}
    for net in nets:
        farads = np.array([found[f"c_{net.lower()}_{index}"] for index in range(len(tunes))])
        if not np.all(farads > 0):
            raise SettlingError(f"{net} reads a capacitance at or below zero: {farads}")
        table[net] = (farads, ohms * farads.min(), ohms * farads.max())
    return table


def extremes(table):
    """(net, time constant) of the fastest and of the slowest feed."""
    fastest = min(table, key=lambda net: table[net][1])
    slowest = max(table, key=lambda net: table[net][2])
    return (fastest, table[fastest][1]), (slowest, table[slowest][2])


def offsets(swing, level, period, prefix="xdut."):
    """{net: mean over the last period less the operating point} of every fed net of a swing."""
    found = {}
    for letter in ("b", "s"):
        for number, values in measure.fed_nets(swing, prefix, letter).items():
            name = f"{prefix}{letter}{number}"
            found[name] = (measure.cycle_mean(np.real(swing["time"]), np.real(values), period)
                           - float(np.real(level[name][0])))
    return found


def as_simulated(swing, period, expected, prefix="xdut."):
    """Most forward bias of the last period of a swing, not recentred."""
    vectors = {name: measure.last_cycle(swing["time"], np.real(values), period)[1]
               for name, values in swing.items() if name != "time"}
    return measure.junction_forward(vectors, None, RAIL, prefix, expected)


def failures(difference, residual):
    """Why the recentred figure cannot stand for the settled one, if it cannot."""
    found = []
    if abs(difference) > MATCH:
        found.append(f"the recentred figure misses the settled one by {difference * 1e3:+.2f} mV")
    unsettled = {name: value for name, value in residual.items() if abs(value) > OFFSET}
    if unsettled:
        found.append("the run did not settle: " + ", ".join(f"{name} {value * 1e3:+.2f} mV"
                                                          for name, value in unsettled.items()))
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def simulate(job):
    name, text, folder, netlist, timeout = job
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* {CELL}, extracted\n{netlist}")
    started = time.monotonic()
    found = spice.run(text, folder, name, timeout=timeout)
    return found, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.settling",
                                     description="Compares the junction bench's recentred cycle with a settled run.")
    parser.add_argument("--tune", type=float, default=TUNE)
    parser.add_argument("--stop", type=float, default=SETTLED)
    options = parser.parse_args(argv)
    try:
        record = varbank.read_record()
        nets, ohms = fed(record)
        expected = len(nets) // 2
        models = pdk.kit_root() / "libs.tech" / "ngspice" / "models"
        corner = areas.corners()[CORNER]
        text = BENCH.read_text()
        decks = {"capacitance": capacitance(text, nets, TUNES),
                 "recentred":   one_point(text, options.tune),
                 "settled":     settled(text, options.tune, options.stop)}
        netlist = areas.extract((CELL,), CONFIG)[CELL]
        jobs = [(name, areas.assembled(deck, name, corner, models), FOLDER / name, netlist,
                 TIMEOUT if name == "settled" else spice.TIMEOUT) for name, deck in decks.items()]
        with ThreadPoolExecutor(2) as pool:
            runs = dict(zip(decks, pool.map(simulate, jobs)))

        table = constants(runs["capacitance"][0], nets, TUNES, ohms)
        (fastest, least), (slowest, greatest) = extremes(table)
        index = point(options.tune)
        level = measure.read_raw(FOLDER / "recentred" / f"level_{index}.raw")
        period = float(np.real(measure.read_raw(FOLDER / "recentred" / "cycle.raw")["cycle"][0]))
        short = measure.read_raw(FOLDER / "recentred" / f"swing_{index}.raw")
        long = measure.read_raw(FOLDER / "settled" / f"swing_{index}.raw")
        shortcut = measure.swing_forward(short, level, period, RAIL, expected=expected)
        settled_forward = as_simulated(long, period, expected)
        settled_recentred = measure.swing_forward(long, level, period, RAIL, expected=expected)
        residual = offsets(long, level, period)
    except (SettlingError, areas.AreaError, spice.SpiceError, measure.MeasureError, varbank.RecordError,
            pdk.KitError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = [f"Feed strings of {CELL}: {ohms / 1e3:.2f} kohm each, from the record at 260 ohm/sq.", "",
             "| Net | " + " | ".join(f"C at {tune:g} V (fF)" for tune in TUNES) + " | Time constant (ns) |",
             "|---" * (len(TUNES) + 2) + "|"]
    for net, (farads, low, high) in table.items():
        lines.append(f"| {net} | " + " | ".join(f"{value * 1e15:.1f}" for value in farads)
                     + f" | {low * 1e9:.1f} to {high * 1e9:.1f} |")
    lines += ["", f"Fastest feed {fastest}, {least * 1e9:.1f} ns; slowest {slowest}, {greatest * 1e9:.1f} ns.",
              f"Settled run of {options.stop * 1e6:g} us at {options.tune:g} V and {CORNER}, "
              f"{options.stop / greatest:.1f} slowest time constants, {runs['settled'][1]:.0f} s of wall time.", "",
              "| Net | Mean of the settled last cycle less the operating point (mV) |", "|---|---|"]
    lines += [f"| {name} | {value * 1e3:+.3f} |" for name, value in sorted(residual.items())]
    difference = shortcut - settled_forward
    lines += ["", "| Figure | forward (V) |", "|---|---|",
              f"| two cycles, recentred (the bench) | {shortcut:.4f} |",
              f"| settled, as simulated | {settled_forward:.4f} |",
              f"| settled, recentred | {settled_recentred:.4f} |", "",
              f"The bench's figure differs from the settled one by {difference * 1e3:+.2f} mV "
              f"(limit {MATCH * 1e3:g} mV)."]
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "report.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    found = failures(difference, residual)
    for failure in found:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
