# ----------------------------------------------------------------------------
# vco.py : control-line phase noise from the vco bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tank import vco  # noqa: E402

if __name__ == "__main__":
    sys.exit(vco.post(sys.argv[1:]))
