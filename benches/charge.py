# ----------------------------------------------------------------------------
# charge.py : transient-ramp C against the .ac C of the charge bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tank import measure  # noqa: E402

STEP = 0.02


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ac = measure.read_raw(folder / "charge.raw")
        for name in ("tune", "c_1g", "onset"):
            if name not in ac:
                raise measure.MeasureError(f"charge.raw holds no vector {name}")
        onsets = np.real(ac["onset"])
        if not (np.all(onsets > 0) and np.allclose(onsets, onsets[0], rtol=1e-9, atol=0)):
            raise measure.MeasureError("charge.raw holds no single positive ramp onset")
        onset = float(onsets[0])
        ramp = []
        for point in range(len(measure.GRID)):
            vectors = measure.read_raw(folder / f"ramp_{point}.raw")
            if "time" not in vectors or "current" not in vectors:
                raise measure.MeasureError(f"ramp_{point}.raw holds no time and current")
            if vectors["time"][0] >= onset:
                raise measure.MeasureError(f"ramp_{point}.raw starts at {vectors['time'][0]:.3g} s, not before "
                                           f"the ramp at {onset:g} s, so its DC current is unknown")
            ramp.append(measure.ramp_capacitance(vectors["time"], vectors["current"], STEP))
        deviation = measure.charge_deviation(ac["tune"], ac["c_1g"], np.array(ramp))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dev = {deviation:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
