# ----------------------------------------------------------------------------
# mc.py : unit mismatch of one varpair sample
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tank import measure  # noqa: E402

if __name__ == "__main__":
    sys.exit(measure.post("mc.raw", measure.mismatch_figures))
