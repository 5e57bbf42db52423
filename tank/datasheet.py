# ----------------------------------------------------------------------------
# datasheet.py : typical C, C-V and Q tables of the banks
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/varbank.toml"
TYPICAL  = ROOT / "doc" / "varbank_lin.typ"
FOLDER   = ROOT / "build" / "datasheet"
BENCHES  = {"varbank_lin": "cv", "varbank_rival": "cvrival", "varbank_conv": "cvconv"}
QUALITY  = {"varbank_lin": "q", "varbank_rival": "qrival", "varbank_conv": "qconv"}
CORNERS  = ("tt", "ss_hot", "ff_cold")
FIGURES  = ("c_low_ff", "cmid_ff", "c_high_ff", "ratio_1g", "ratio_5g", "slope_dev_1g", "slope_dev_5g")
Q_FIGURES = ("q_mid_5g", "q_low_5g", "q_low_tune")
RF_MODEL = re.compile(r"\brfmode=1\b")


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def corner_folder(bench, corner):
    return ROOT / "build" / "signoff" / f"varbank.sim.{bench}" / "spec" / bench / corner


def simulate(bench, corner=None):
    """Runs one bench at one corner or at all of them on the extracted netlist, as signoff does.

    signoff sim exits with 1 when a row is missed, which the slope rows are;
    the run counts when every corner printed its figures."""
    shutil.rmtree(ROOT / "build" / "signoff" / f"varbank.sim.{bench}", ignore_errors=True)
    corners = [corner] if corner else CORNERS
    chosen = ["--corner", corner] if corner else []
    run = subprocess.run(["signoff", "sim", CONFIG, bench, *chosen], cwd=ROOT, capture_output=True, text=True)
    printed = {line.split(":")[0] for line in run.stdout.splitlines() if "=" in line}
    missing = [name for name in corners if f"{bench} {name}" not in printed]
    if run.returncode not in (0, 1) or missing:
        raise DatasheetError(f"signoff sim {CONFIG} {bench} exited with {run.returncode} and printed no figures "
                             f"at {', '.join(missing) or 'no corner missing'}:\n{run.stdout}{run.stderr}")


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


def rerun(bench, corner, rfmode):
    """Reruns signoff's deck of one corner with every finger in the given model form."""
    source = corner_folder(bench, corner)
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
    return figures(post.stdout, f"cv.py on {folder}")


def collect():
    """{(cell, corner, rfmode): figures} of every bank at every corner in both model forms."""
    with ThreadPoolExecutor(len(BENCHES)) as pool:
        list(pool.map(simulate, [*BENCHES.values(), *QUALITY.values()]))
    table = {}
    for cell, bench in QUALITY.items():
        for corner in CORNERS:
            table[cell, corner, "q"] = post_figures(corner_folder(bench, corner), Q_FIGURES)
    jobs = [(cell, bench, corner) for cell, bench in BENCHES.items() for corner in CORNERS]
    for cell, bench, corner in jobs:
        table[cell, corner, 1] = post_figures(corner_folder(bench, corner))
    with ThreadPoolExecutor(8) as pool:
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
    """Markdown tables of C, of ratio and slope deviation, and of Q."""
    return "\n".join(table_lines(table, CAPACITANCE) + [""] + table_lines(table, SHAPE) + [""]
                     + quality_lines(table)) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.datasheet", description="Typical C and the datasheet's C-V tables.")
    parser.add_argument("command", choices=["typical", "tables"])
    options = parser.parse_args(argv)
    try:
        if options.command == "typical":
            simulate("cv", "tt")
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
