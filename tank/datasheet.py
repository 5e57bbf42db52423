# ----------------------------------------------------------------------------
# datasheet.py : typical C, C-V and Q tables of the banks
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, spice

ROOT           = Path(__file__).resolve().parent.parent
CONFIG         = "signoff/varbank.toml"
TYPICAL        = ROOT / "doc" / "varbank_lin.typ"
FOLDER         = ROOT / "build" / "datasheet"
RUNS           = FOLDER / "signoff"
JOBS           = 2
BENCHES        = {"varbank_lin": "cv", "varbank_rival": "cvrival", "varbank_conv": "cvconv"}
QUALITY        = {"varbank_lin": "q", "varbank_rival": "qrival", "varbank_conv": "qconv"}
CORNERS        = ("tt", "ss_hot", "ff_cold", "ss_cold_high", "ss_cold_high_wcs")
FIGURES        = ("c_low_ff", "cmid_ff", "c_high_ff", "ratio_1g", "ratio_5g", "slope_dev_1g", "slope_dev_5g")
Q_FIGURES      = ("q_mid_5g", "q_low_5g", "q_low_tune")
SPREAD_FIGURES = ("spread_1g", "spread_5g", "smallest_slope_ff", "smallest_at", "largest_slope_ff", "largest_at")
RF_MODEL       = re.compile(r"\brfmode=1\b")


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def corner_folder(bench, corner, runs=RUNS):
    return runs / "spec" / bench / corner


def simulate(benches, corner=None, runs=RUNS):
    """Runs benches at one corner or at all of them on the extracted netlists, as signoff does.

    signoff sim exits with 1 when a row is missed, which the slope rows are;
    the run counts when every bench printed its figures at every corner."""
    corners = [corner] if corner else CORNERS
    chosen = ["--corner", corner] if corner else []
    command = ["signoff", "sim", CONFIG, *benches, "-j", str(JOBS), "--out", str(runs), *chosen]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("signoff is not on PATH") from None
    printed = {line.split(":")[0] for line in run.stdout.splitlines() if "=" in line}
    missing = [f"{bench} {name}" for bench in benches for name in corners if f"{bench} {name}" not in printed]
    if run.returncode not in (0, 1) or missing:
        raise DatasheetError(f"{' '.join(command[:4 + len(benches)])} exited with {run.returncode} and printed no "
                             f"figures for {', '.join(missing) or 'no bench missing'}:\n{run.stdout}{run.stderr}")


def figures(text, source, names=FIGURES):
    """The figures that a bench's post script printed, C-V ones unless names says otherwise."""
    found = spice.values(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def post_figures(folder, names=FIGURES):
    log = folder / "post.log"
    try:
        return figures(log.read_text(), log, names)
    except OSError as error:
        raise DatasheetError(f"cannot read {log}: {error}") from None


# ----------------------------------------------------------------------------
# Slope spread
# ----------------------------------------------------------------------------

def slope_spread(volts, farads):
    """Largest over smallest |dC/dV| over the slope span, with both slopes in fF/V and their voltages.

    dC/dV is taken by central differences at each grid point of the span, as
    the slope rows take it. A slope that is zero or changes sign leaves the
    spread without a bound, and fails."""
    try:
        volts, farads = measure.curve(volts, farads)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    inside = np.flatnonzero((volts >= measure.SPAN[0] - 1e-9) & (volts <= measure.SPAN[1] + 1e-9))
    local = (farads[inside + 1] - farads[inside - 1]) / (volts[inside + 1] - volts[inside - 1])
    size = np.abs(local)
    if np.any(size <= 1e-9 * size.max()):
        raise DatasheetError(f"dC/dV is zero at {volts[inside][np.argmin(size)]:.2f} V, so the spread has no bound")
    if np.any(local > 0) and np.any(local < 0):
        turn = int(np.flatnonzero(np.diff(np.sign(local)))[0])
        raise DatasheetError(f"dC/dV changes sign between {volts[inside][turn]:.2f} and {volts[inside][turn + 1]:.2f} V, "
                             f"so the spread has no bound")
    smallest, largest = int(np.argmin(size)), int(np.argmax(size))
    return {"spread": float(size[largest] / size[smallest]),
            "smallest_slope_ff": float(size[smallest] * 1e15), "smallest_at": float(volts[inside][smallest]),
            "largest_slope_ff": float(size[largest] * 1e15), "largest_at": float(volts[inside][largest])}


def spread_figures(raw):
    """The slope spread at 1 and 5 GHz of a C-V bench's raw file, with the slopes of 1 GHz."""
    try:
        vectors = measure.read_raw(raw)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in ("tune", "c_1g", "c_5g") if name not in vectors]
    if missing:
        raise DatasheetError(f"{raw} holds no vector {', '.join(missing)}")
    volts = np.real(vectors["tune"])
    high = slope_spread(volts, np.real(vectors["c_5g"]))
    found = slope_spread(volts, np.real(vectors["c_1g"]))
    found["spread_1g"], found["spread_5g"] = found.pop("spread"), high["spread"]
    return {name: found[name] for name in SPREAD_FIGURES}


# ----------------------------------------------------------------------------
# Reruns in the other model form
# ----------------------------------------------------------------------------

def rerun(bench, corner, rfmode, runs=RUNS):
    """Reruns signoff's deck of one corner with every finger in the given model form."""
    source = corner_folder(bench, corner, runs)
    folder = FOLDER / f"rfmode{rfmode}" / bench / corner
    try:
        deck, cells = (source / "run.sp").read_text(), (source / "cells.spice").read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read signoff's run of {bench} at {corner}: {error}") from None
    cells, count = RF_MODEL.subn(f"rfmode={rfmode}", cells)
    if count == 0:
        raise DatasheetError(f"{source / 'cells.spice'} holds no device with rfmode=1")
    if ".endc" not in deck:
        raise DatasheetError(f"{source / 'run.sp'} has no control block")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = deck.replace(".endc", f"echo {spice.FINISHED} = 1\n.endc", 1)
    spice.run(deck, folder, "run")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "cv.py")], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    if post.returncode != 0:
        raise DatasheetError(f"cv.py on {folder} exited with {post.returncode}: {post.stderr.strip()}")
    return figures(post.stdout, f"cv.py on {folder}") | spread_figures(folder / "cv.raw")


def collect():
    """{(cell, corner, rfmode): figures} of every bank at every corner in both model forms."""
    simulate([*BENCHES.values(), *QUALITY.values()])
    table = {}
    for cell, bench in QUALITY.items():
        for corner in CORNERS:
            table[cell, corner, "q"] = post_figures(corner_folder(bench, corner), Q_FIGURES)
    jobs = [(cell, bench, corner) for cell, bench in BENCHES.items() for corner in CORNERS]
    for cell, bench, corner in jobs:
        folder = corner_folder(bench, corner)
        table[cell, corner, 1] = post_figures(folder) | spread_figures(folder / "cv.raw")
    with ThreadPoolExecutor(JOBS) as pool:
        plain = pool.map(lambda job: rerun(job[1], job[2], 0), jobs)
        for (cell, _, corner), found in zip(jobs, plain):
            table[cell, corner, 0] = found
    return table


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def typical_text(cmid_ff, run):
    if not cmid_ff > 0:
        raise DatasheetError(f"the typical mid-tune C must be positive, not {cmid_ff}")
    return (f"* Generated by tank.datasheet from {run}; run make typical after the bank changes.\n"
            f".param c_typ = {cmid_ff * 1e-15:.6g}\n")


CAPACITANCE = (("C(0.1 V) fF", "c_low_ff", ".1f"), ("C(0.6 V) fF", "cmid_ff", ".1f"),
               ("C(1.1 V) fF", "c_high_ff", ".1f"))
SHAPE       = (("ratio_1g", "ratio_1g", ".3f"), ("ratio_5g", "ratio_5g", ".3f"),
               ("slope_dev_1g %", "slope_dev_1g", ".1f"), ("slope_dev_5g %", "slope_dev_5g", ".1f"))
SPREAD      = (("smallest \\|dC/dV\\| fF/V", "smallest_slope_ff", ".0f"), ("at (V)", "smallest_at", ".2f"),
               ("largest \\|dC/dV\\| fF/V", "largest_slope_ff", ".0f"), ("at (V)", "largest_at", ".2f"),
               ("spread_1g", "spread_1g", ".2f"), ("spread_5g", "spread_5g", ".2f"))


def table_lines(table, columns):
    """One markdown table of the given figures, one row per bank, model form and corner."""
    lines = ["| Bank | Corner | rfmode | " + " | ".join(title for title, _, _ in columns) + " |",
             "|---" * (3 + len(columns)) + "|"]
    for cell in BENCHES:
        for rfmode in (1, 0):
            for corner in CORNERS:
                found = table[cell, corner, rfmode]
                values = [format(found[name], style) for _, name, style in columns]
                lines.append(f"| {cell} | {corner} | {rfmode} | " + " | ".join(values) + " |")
    return lines


QUALITY_COLUMNS = (("q_mid_5g", "q_mid_5g", ".2f"), ("lowest Q", "q_low_5g", ".2f"),
                   ("at tuning voltage (V)", "q_low_tune", ".2f"))


def quality_lines(table):
    """One markdown table of Q at 5 GHz, one row per bank and corner, in the signed-off form."""
    lines = ["| Bank | Corner | " + " | ".join(title for title, _, _ in QUALITY_COLUMNS) + " |",
             "|---" * (2 + len(QUALITY_COLUMNS)) + "|"]
    for cell in QUALITY:
        for corner in CORNERS:
            found = table[cell, corner, "q"]
            values = [format(found[name], style) for _, name, style in QUALITY_COLUMNS]
            lines.append(f"| {cell} | {corner} | " + " | ".join(values) + " |")
    return lines


def tables(table):
    """Markdown tables of C, of ratio and slope deviation, of the slope spread, and of Q."""
    return "\n".join(table_lines(table, CAPACITANCE) + [""] + table_lines(table, SHAPE) + [""]
                     + table_lines(table, SPREAD) + [""] + quality_lines(table)) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.datasheet", description="Typical C and the datasheet's C-V tables.")
    parser.add_argument("command", choices=["typical", "tables"])
    options = parser.parse_args(argv)
    try:
        if options.command == "typical":
            simulate(["cv"], "tt")
            found = post_figures(corner_folder("cv", "tt"))
            TYPICAL.write_text(typical_text(found["cmid_ff"], f"signoff sim {CONFIG} cv at tt"))
            print(f"{TYPICAL}: C_typ = {found['cmid_ff']:.2f} fF")
        else:
            text = tables(collect())
            FOLDER.mkdir(parents=True, exist_ok=True)
            (FOLDER / "tables.md").write_text(text)
            print(text, end="")
    except (DatasheetError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
