# ----------------------------------------------------------------------------
# extraction.py : unit model of the offset banks from extraction
# ----------------------------------------------------------------------------

import argparse
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, sizing, varbank

ROOT    = sizing.ROOT
FOLDER  = sizing.BUILD / "extraction"
CONFIG  = "signoff/varbank.toml"
BENCHES = {"lin": "cv", "rival": "cvrival"}
CORNERS = ("tt", "ss_hot", "ff_cold")
SNAP    = 0.01          # largest share off a study coupling
FIXED   = np.arange(0.0, 100.5, 0.5) * 1e-15   # fixed inner C of a unit tried in the fit, F
FINGER  = np.arange(0.0, 4.025, 0.05) * 1e-15  # inner C taken off per finger, F
COPIED  = ("benches", "signoff", "design", "cells", "doc", "tank", "Makefile", "pyproject.toml")
CALIBRATION = ROOT / "design" / "calibration.toml"


class ExtractionError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Staging
# ----------------------------------------------------------------------------

def block(text, name):
    """The text of one table of a record, from its header to the next table."""
    start = text.find(f"[{name}]")
    if start < 0:
        raise ExtractionError(f"the record has no [{name}] table")
    following = [text.find(f"\n[{other}]", start + 1) for other in ("ladder", "pair", "rival", "offset", "lin")]
    following = [index for index in following if index > start]
    if not following:
        raise ExtractionError(f"the [{name}] table runs to the end of the record")
    return text[start:min(following) + 1]


def offset_role(record):
    """The role, lin or rival, of the record's offset-biased bank."""
    roles = [role for role in BENCHES if getattr(record, role).arrangement == "O"]
    if len(roles) != 1:
        raise ExtractionError(f"the record holds {len(roles)} offset-biased banks in arrangement O, not one")
    return roles[0]


def swapped(text, role, table):
    """Record text with the given table in the place of the [lin] or [rival] table."""
    if role not in BENCHES:
        raise ExtractionError(f"a calibration bank takes the place of lin or rival, not {role!r}")
    return text.replace(block(text, role), table.replace("[rival]", f"[{role}]", 1).rstrip("\n") + "\n\n", 1)


def calibration_tables(path=CALIBRATION):
    """{name: table text as [rival]} of the banks that the unit model is fitted to."""
    path = Path(path)
    try:
        text = path.read_text()
        names = list(tomllib.loads(text))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"{path}: {error}") from None
    if not names:
        raise ExtractionError(f"{path} lists no bank")
    tables = {}
    for name in names:
        start = text.index(f"[{name}]")
        end = min([index for index in (text.find("\n[", start + 1), text.find("\n#", start + 1)) if index > 0]
                  or [len(text)])
        tables[name] = text[start:end].replace(f"[{name}]", "[rival]", 1) + "\n"
    return tables


def stage(folder, role, table):
    """A copy of the project whose bank of the given role is the given table, drawn."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy2(source, folder / name)
    record = folder / "design" / "varbank.toml"
    record.write_text(swapped(record.read_text(), role, table))
    if varbank.main(["--record", str(record), "--gds", str(folder / "build" / "gds"),
                     "--cells", str(folder / "cells"), *varbank.CELLS]) != 0:
        raise ExtractionError(f"the bank of {record} could not be drawn")
    return getattr(varbank.read_record(record), role)


def simulate(root, output, bench):
    """Runs signoff's extraction and a cv bench in a project tree whose layouts are drawn."""
    command = ["signoff", "sim", CONFIG, bench, "--out", str(output), "-j", str(sizing.jobs())]
    try:
        run = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractionError("signoff is not on PATH") from None
    Path(output).mkdir(parents=True, exist_ok=True)
    (Path(output) / "simulated.log").write_text(run.stdout + run.stderr)
    # A calibration bank in varbank_lin's place misses its rows, and signoff
    # sim exits 1 for that alone; the raw files decide whether the runs ended
    if run.returncode not in (0, 1) or "Not a sign-off" not in run.stdout:
        raise ExtractionError(f"{' '.join(command)} exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return {corner: read_raw(Path(output) / "spec" / bench / corner / "cv.raw") for corner in CORNERS}


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def read_raw(path, names=("tune", "c_1g", "c_5g", "g_5g")):
    """{name: values} of the cv bench's raw file on the tuning grid; a missing vector or grid fails."""
    try:
        found = measure.read_raw(path)
    except measure.MeasureError as error:
        raise ExtractionError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractionError(f"{path} has no {', '.join(missing)}")
    if found["tune"].size != len(measure.GRID) or not np.allclose(found["tune"], measure.GRID, atol=1e-9):
        raise ExtractionError(f"{path} is not on the {len(measure.GRID)}-point tuning grid")
    return {name: found[name] for name in names}


def per_finger(unit_fingers, side):
    """The study coupling per finger of a unit's square cmim of the given side."""
    farads = sizing.CMIM_AREA * side * side + 4 * sizing.CMIM_EDGE * side
    share = farads / unit_fingers
    nearest = min(sizing.COUPLINGS, key=lambda coupling: abs(coupling - share))
    if abs(share / nearest - 1) > SNAP:
        raise ExtractionError(f"a cmim of {side} um on {unit_fingers} fingers is {share * 1e15:.1f} fF per finger, "
                              f"no study coupling")
    return nearest


def bank_of(units):
    """Units and per-finger couplings of a record's offset-biased bank."""
    if units is None or units.arrangement != "O":
        raise ExtractionError("no offset-biased bank in arrangement O to compare")
    bank = [sizing.Unit(fingers, length, tap) for fingers, length, tap in zip(units.fingers, units.lengths, units.taps)]
    couplings = [per_finger(fingers, side) for fingers, (side, _) in zip(units.fingers, units.coupling)]
    return bank, couplings


def predicted(bank, couplings, corner_list, inner, tables):
    """{corner: (C at 1 GHz, C at 5 GHz, G at 5 GHz with the series wiring)} of the bank from its families.

    inner gives each unit's added inner C."""
    omega = 2 * math.pi * sizing.FREQUENCIES[1]
    found = {}
    for corner in corner_list:
        total = sum(sizing.unit_curves(tables.curve("O", corner, sizing.Unit(1, unit.length, unit.tap), coupling),
                                       coupling, unit.fingers, added)
                    for unit, coupling, added in zip(bank, couplings, inner))
        found[corner.name] = (total[0], total[1], total[2] + omega ** 2 * total[1] ** 2 * sizing.SERIES)
    return found


def differences(extracted, predictions):
    """{corner: (C at 1 GHz, C at 5 GHz, G at 5 GHz)} extracted less predicted."""
    return {corner: (extracted[corner]["c_1g"] - predictions[corner][0],
                     extracted[corner]["c_5g"] - predictions[corner][1],
                     extracted[corner]["g_5g"] - predictions[corner][2]) for corner in CORNERS}


def fit(banks, corner_list, tables):
    """Fixed and per-finger inner C that leave the least squared C at 1 GHz over the banks and locked corners.

    banks holds (units, couplings, extracted) of each bank. Returns the two
    figures and what each bank has left."""
    def left(fixed, finger):
        found = []
        for bank, couplings, extracted in banks:
            inner = [fixed - finger * unit.fingers for unit in bank]
            found.append(differences(extracted, predicted(bank, couplings, corner_list, inner, tables)))
        return sum(float(np.sum(item[corner][0] ** 2)) for item in found for corner in CORNERS), found

    scores = np.array([[left(fixed, finger)[0] for finger in FINGER] for fixed in FIXED])
    row, column = np.unravel_index(int(np.argmin(scores)), scores.shape)
    if row in (0, len(FIXED) - 1) or column == len(FINGER) - 1:
        raise ExtractionError(f"the inner C fit stops at the end of its range, "
                              f"{FIXED[row] * 1e15:g} fF and {FINGER[column] * 1e15:g} fF per finger")
    return FIXED[row], FINGER[column], left(FIXED[row], FINGER[column])[1]


def shares(banks, found):
    """Each unit's share of what the fit leaves, per corner, and the units it is shared over.

    The C is shared over every unit of every bank. The G comes from the bank
    that left the most of it per unit at 0.6 V, so that the Q row errs on the
    safe side."""
    count = sum(len(bank) for bank, _, _ in banks)
    middle = len(measure.GRID) // 2
    lossy = max(range(len(banks)), key=lambda index: (sum(found[index][corner][2][middle] for corner in CORNERS)
                                                      / len(banks[index][0]), -index))
    rest = {corner: (sum(item[corner][0] for item in found) / count, sum(item[corner][1] for item in found) / count,
                     found[lossy][corner][2] / len(banks[lossy][0])) for corner in CORNERS}
    return rest, count


def extraction_text(fixed, finger, rest, count):
    """Record of the fit; rest holds each unit's share per corner."""
    lines = ["# Generated by tank.extraction from signoff sim of the banks of design/calibration.toml "
             "(make extraction); do not edit.",
             "# ----------------------------------------------------------------------------",
             "# offset_extraction.toml : unit model of the offset banks",
             "# ----------------------------------------------------------------------------",
             "",
             f"units     = {count}",
             f"fixed_ff  = {fixed * 1e15:g}",
             f"finger_ff = {finger * 1e15:g}",
             "",
             "# Each unit's share of what the fit leaves"]
    for corner in CORNERS:
        c1, c5, g5 = rest[corner]
        lines += ["", f"[{corner}]",
                  "c_1g_ff = " + sizing.toml_list(1e15 * c1, "{:.3f}"),
                  "c_5g_ff = " + sizing.toml_list(1e15 * c5, "{:.3f}"),
                  "g_5g_us = " + sizing.toml_list(1e6 * g5, "{:.3f}")]
    return "\n".join(lines) + "\n"


def figures(curves, conductance):
    """ratio_1g, slope_dev_1g, slope_dev_5g, C at 0.6 V and q_mid_5g of C at 1 and 5 GHz and G at 5 GHz."""
    middle = len(measure.GRID) // 2
    omega = 2 * math.pi * sizing.FREQUENCIES[1]
    c1, c5 = curves
    return (c1.max() / c1.min(), measure.slope_deviation(measure.GRID, c1), measure.slope_deviation(measure.GRID, c5),
            c1[middle], omega * c5[middle] / conductance[middle])


def check(bank, couplings, corner_list, parasitics, extracted, tables):
    """{corner: (predicted figures, extracted figures)} of a bank that the fit did not see."""
    inner = [parasitics.fixed - parasitics.finger * unit.fingers for unit in bank]
    made = predicted(bank, couplings, corner_list, inner, tables)
    found = {}
    for corner in CORNERS:
        count = len(bank)
        c1 = made[corner][0] + count * parasitics.c1[corner]
        c5 = made[corner][1] + count * parasitics.c5[corner]
        g5 = made[corner][2] + count * parasitics.g5[corner]
        found[corner] = (figures((c1, c5), g5),
                         figures((extracted[corner]["c_1g"], extracted[corner]["c_5g"]), extracted[corner]["g_5g"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.extraction",
                                     description="Unit model of the offset-biased banks from their extraction.")
    parser.add_argument("--out", default=str(sizing.EXTRACTION))
    options = parser.parse_args(argv)
    try:
        record = varbank.read_record()
        role = offset_role(record)
        bench = BENCHES[role]
        corner_list = [corner for corner in sizing.study_corners() if corner.name in CORNERS]
        tables = sizing.offset_tables(corner_list, sizing.BUILD / "families")

        # Fit on the calibration banks, each drawn in the offset-biased bank's place
        banks, seen = [], []
        for name, table in calibration_tables().items():
            units = stage(FOLDER / name, role, table)
            seen.append((name, units))
            banks.append((*bank_of(units), simulate(FOLDER / name, FOLDER / name / "build" / "simulated", bench)))
        fixed, finger, found = fit(banks, corner_list, tables)
        rest, count = shares(banks, found)
        Path(options.out).write_text(extraction_text(fixed, finger, rest, count))

        # Check on the record's own offset-biased bank, drawn in the project
        own = getattr(record, role)
        held = check(*bank_of(own), corner_list, sizing.unit_parasitics(options.out),
                     simulate(ROOT, FOLDER / "record", bench), tables)
    except (ExtractionError, sizing.SizingError, varbank.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    middle = len(measure.GRID) // 2
    print(f"inner C {fixed * 1e15:g} fF per unit less {finger * 1e15:g} fF per finger, wrote {options.out}")
    for (name, _), item in zip(seen, found):
        for corner in CORNERS:
            c1, _, g5 = item[corner]
            print(f"fitted, {name:<6} {corner:<8} rest of C at 0.1, 0.6 and 1.1 V {1e15 * c1[0]:+.1f} "
                  f"{1e15 * c1[middle]:+.1f} {1e15 * c1[-1]:+.1f} fF, G at 0.6 V {1e6 * g5[middle]:+.1f} uS")
    twins = [name for name, units in seen if units == own]
    if twins:
        print(f"the record's bank is calibration bank [{twins[0]}], so the fit has seen it")
    print(f"varbank_{role:<6} corner   ratio_1g      slope_dev_1g  slope_dev_5g  C at 0.6 V (fF)  q_mid_5g")
    for corner, (made, found_here) in held.items():
        print(f"predicted      {corner:<8} {made[0]:<13.3f} {made[1]:<13.1f} {made[2]:<13.1f} "
              f"{1e15 * made[3]:<16.1f} {made[4]:.1f}")
        print(f"extracted      {corner:<8} {found_here[0]:<13.3f} {found_here[1]:<13.1f} {found_here[2]:<13.1f} "
              f"{1e15 * found_here[3]:<16.1f} {found_here[4]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
