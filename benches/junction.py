# ----------------------------------------------------------------------------
# junction.py : most forward junction bias from the junction bench
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tank import measure  # noqa: E402

# Record tables of the banks
TABLES = {"varbank_lin": "lin", "varbank_rival": "rival"}

# Transients of the body-biased bench, at 0.1, 0.6 and 1.1 V
SWINGS = 3


def bank(record, cell="varbank_lin"):
    """The cell's table of the sizing record."""
    return tomllib.loads(Path(record).read_text())[TABLES[cell]]


def body_nets(record, cell="varbank_lin"):
    """Body nets of a bank off VSS: one per distinct tap above 0 V in A, one per unit in O."""
    table = bank(record, cell)
    if table["arrangement"] == "O":
        return len(table["units"])
    return len({tap for tap in table["taps"] if tap > 0})


def body_biased(folder, expected):
    """Most forward bias of the DC sweep and the three swings, and no tuning voltage."""
    forward = []
    for name in ["junction"] + [f"swing_{point}" for point in range(SWINGS)]:
        vectors = measure.read_raw(folder / f"{name}.raw")
        forward.append(measure.junction_forward(vectors, drain="tune", rail="vdd", expected=expected))
    return max(forward), None


def offset_biased(folder, expected):
    """Most forward bias over the recentred last cycles of the grid, and the tuning voltage where it lies."""
    cycle = measure.read_raw(folder / "cycle.raw")
    for name in ("tune", "cycle"):
        if name not in cycle:
            raise measure.MeasureError(f"cycle.raw holds no vector {name}")
    tune, periods = np.real(cycle["tune"]), np.real(cycle["cycle"])
    if tune.size != len(measure.GRID) or not np.allclose(tune, measure.GRID, atol=1e-6):
        raise measure.MeasureError(f"cycle.raw is not on the tuning grid of {len(measure.GRID)} points")
    if not (np.all(periods > 0) and np.allclose(periods, periods[0], rtol=1e-9, atol=0)):
        raise measure.MeasureError("cycle.raw holds no single positive period")

    found = []
    for point, volts in enumerate(measure.GRID):
        level = measure.read_raw(folder / f"level_{point}.raw")
        if "tune" not in level or abs(float(np.real(level["tune"][0])) - volts) > 1e-6:
            raise measure.MeasureError(f"level_{point}.raw is not the operating point at {volts} V")
        swing = measure.read_raw(folder / f"swing_{point}.raw")
        found.append(measure.swing_forward(swing, level, float(periods[0]), "vdd", expected=expected))
    worst = int(np.argmax(found))
    return found[worst], measure.GRID[worst]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the most forward junction bias of a junction bench's run.")
    parser.add_argument("record", nargs="?", default=str(ROOT / "design" / "varbank.toml"))
    parser.add_argument("--cell", choices=sorted(TABLES), default="varbank_lin")
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        arrangement = bank(options.record, options.cell)["arrangement"]
        expected = body_nets(options.record, options.cell)
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        print(f"error: cannot read the body nets of {options.cell} from {options.record}: {error}", file=sys.stderr)
        return 1
    read = offset_biased if arrangement == "O" else body_biased
    try:
        forward, tune = read(folder, expected)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"forward = {forward:.4f}")
    if tune is not None:
        print(f"forward_tune = {tune:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
