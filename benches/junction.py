# ----------------------------------------------------------------------------
# junction.py : most forward junction bias from the junction bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tank import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vectors = measure.read_raw(folder / "junction.raw")
        forward = measure.junction_forward(vectors, drain="tune", rail="vdd")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"forward = {forward:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
