# ----------------------------------------------------------------------------
# spice.py : ngspice runner and result reader
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

from . import pdk

SEED     = 12345
TIMEOUT  = 600
FINISHED = "finished"
THREADS  = "set num_threads=1"

# "name = value", as meas, print and echo write it; meas adds "at= time" after a max
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+at\s*=\s*{NUMBER})?\s*$")

# ngspice prints these on a deck that did not run through
ERRORS = re.compile(r"(?im)^\s*(?:error|fatal)\b|simulation\(s\) aborted|measure .* failed|"
                    r"no such vector|timestep too small|singular matrix|unknown (?:subckt|model|parameter)|"
                    r"could not find|cannot open")


class SpiceError(RuntimeError):
    pass


def values(text):
    """Every "name = number" line of an ngspice log, later lines overriding earlier ones."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def corner_libraries(process, res="typ", cap="typ"):
    """The kit's .lib lines for a MOS process corner and passive corners."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"unknown MOS corner {process!r}")
    for name, corner in (("res", res), ("cap", cap)):
        if corner not in ("typ", "wcs", "bcs"):
            raise SpiceError(f"unknown {name} corner {corner!r}")
    return "\n".join([f".lib cornerMOSlv.lib mos_{process}",
                      f".lib cornerRES.lib res_{res}",
                      f".lib cornerCAP.lib cap_{cap}",
                      ".lib cornerDIO.lib dio_tt"])


def run(deck, folder, name, wants=(), timeout=TIMEOUT):
    """Runs one deck in folder with one thread and a fixed seed; returns its values.

    The deck's control block ends with `echo finished = 1`. A SpiceError names
    the deck when ngspice fails, stops before that line, reports an error, or
    prints no value for a name in wants."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk.kit_root()

    # Set the thread count in .spiceinit. Given with -D it leaves ngspice on
    # two OpenMP threads, each busy for the whole run.
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(f"{THREADS}\n{init}")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK=pdk.KIT, PDK_ROOT=str(kit.parent),
                       OMP_NUM_THREADS="1", SPICE_ASYNCLIB="0")
    command = ["ngspice", "-b", "-D", f"rndseed={SEED}", path.name]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError(f"deck {name}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"deck {name}: ngspice ran past {timeout} s") from None
    text = result.stdout + "\n" + result.stderr
    log.write_text(text)
    error = ERRORS.search(text)
    if result.returncode != 0:
        reported = f" after reporting '{error.group(0).strip()}'" if error else ""
        raise SpiceError(f"deck {name}: ngspice exited with {result.returncode}{reported}; see {log}")
    if error:
        raise SpiceError(f"deck {name}: ngspice reported '{error.group(0).strip()}'; see {log}")
    found = values(text)
    if found.get(FINISHED) != 1:
        raise SpiceError(f"deck {name}: stopped before its last line printed '{FINISHED} = 1'; see {log}")
    missing = [want for want in wants if want.lower() not in found]
    if missing:
        raise SpiceError(f"deck {name}: printed no value for {', '.join(missing)}; see {log}")
    bad = [want for want in wants if not math.isfinite(found[want.lower()])]
    if bad:
        raise SpiceError(f"deck {name}: {', '.join(bad)} is not a finite number; see {log}")
    return found
