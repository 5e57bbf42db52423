# ----------------------------------------------------------------------------
# laddernoise.py : tune-referred ladder noise of a linearized bank
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tank import bias  # noqa: E402

if __name__ == "__main__":
    sys.exit(bias.post("laddernoise", sys.argv[1:]))
