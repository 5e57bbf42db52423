# ----------------------------------------------------------------------------
# junction.py : most forward junction bias from the junction bench
# ----------------------------------------------------------------------------

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tank import measure  # noqa: E402

# Transients of the bench, at 0.1, 0.6 and 1.1 V
SWINGS = 3


def body_nets(record):
    """Body nets of varbank_lin off VSS: one per distinct tap above 0 V in A, one per unit in O."""
    lin = tomllib.loads(Path(record).read_text())["lin"]
    if lin["arrangement"] == "O":
        return len(lin["units"])
    return len({tap for tap in lin["taps"] if tap > 0})


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "design" / "varbank.toml"
    try:
        expected = body_nets(record)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: cannot read the body nets of varbank_lin from {record}: {error}", file=sys.stderr)
        return 1
    try:
        forward = {}
        for name in ["junction"] + [f"swing_{point}" for point in range(SWINGS)]:
            vectors = measure.read_raw(folder / f"{name}.raw")
            forward[name] = measure.junction_forward(vectors, drain="tune", rail="vdd", expected=expected)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"forward = {max(forward.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
