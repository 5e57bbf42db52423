# ----------------------------------------------------------------------------
# lef.py : LEF abstracts of the banks written by Magic
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from . import pdk
from .varbank import CELLS

GDS     = Path("build/gds")
OUT     = Path("build/lef")
TIMEOUT = 300
MAGIC   = "magic"

# The header is the file's first line and names no path or date, so that
# every build of one GDS gives the same bytes.
HEADER = "# {cell}.lef : written by python -m tank.lef from {cell}.gds with Magic's lef write -hide\n"

# Magic reports a GDS it cannot open and goes on with an empty cell, so the
# script stops unless the read brought the cell in.
SCRIPT = """\
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts stderr "no cell {cell} in {gds}"
    exit 2
}}
load {cell}
lef write {{{lef}}} -hide
quit -noprompt
"""


class LefError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def macro(text, cell):
    """SIZE, ORIGIN and pin names of MACRO cell in a LEF text, in um."""
    found = re.search(rf"(?ms)^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text)
    if found is None:
        raise LefError(f"no MACRO {cell}")
    body = found.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body, re.M)
    if size is None:
        raise LefError(f"MACRO {cell} has no SIZE")
    return {
        "size":   tuple(float(value) for value in size.groups()),
        "origin": tuple(float(value) for value in origin.groups()) if origin else (0.0, 0.0),
        "pins":   re.findall(r"^\s*PIN\s+(\S+)\s*$", body, re.M),
    }


def outline(gds_path, cell):
    """The cell's bounding box in the GDS, in um."""
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no such file; make layouts builds it")
    layout = db.Layout()
    layout.read(str(path))
    found = layout.cell(cell)
    if found is None:
        raise LefError(f"{path}: no cell named {cell}")
    return found.dbbox()


# ----------------------------------------------------------------------------
# Size check
# ----------------------------------------------------------------------------

def nanometres(pair):
    return tuple(round(value * 1000) for value in pair)


def size_problems(lef_path, gds_path, cell):
    """Where the LEF's SIZE and ORIGIN differ from the GDS bounding box; empty when equal."""
    drawn = macro(Path(lef_path).read_text(), cell)
    box = outline(gds_path, cell)

    problems = []
    if nanometres(drawn["size"]) != nanometres((box.width(), box.height())):
        problems.append(f"SIZE {drawn['size'][0]:g} BY {drawn['size'][1]:g} is not the GDS's "
                        f"{box.width():g} by {box.height():g} um")
    if nanometres(drawn["origin"]) != nanometres((-box.left, -box.bottom)):
        problems.append(f"ORIGIN {drawn['origin'][0]:g} {drawn['origin'][1]:g} does not put the GDS's "
                        f"corner ({box.left:g}, {box.bottom:g}) at 0 0")
    return problems


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def magicrc(kit):
    path = kit / "libs.tech" / "magic" / f"{pdk.KIT}.magicrc"
    if not path.is_file():
        raise LefError(f"{path}: no such file; the kit has no Magic setup")
    return path


def write(cell, gds=GDS, out=OUT):
    """Writes out/cell.lef from gds/cell.gds and gives its path."""
    source = Path(gds) / f"{cell}.gds"
    target = Path(out) / f"{cell}.lef"
    if not source.is_file():
        raise LefError(f"{source}: no such file; make layouts builds it")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    kit = pdk.kit_root()
    rcfile = magicrc(kit)

    # Start one Magic for each cell. The banks' files share subcell names such
    # as rfnmos, and a second read into one Magic finds them already defined.
    # Run in an empty folder that is also HOME, so no own .magicrc enters.
    with tempfile.TemporaryDirectory(prefix="lef_") as folder:
        written = Path(folder) / f"{cell}.lef"
        script = Path(folder) / "lef.tcl"
        script.write_text(SCRIPT.format(gds=source.resolve(), cell=cell, lef=written))
        environment = dict(os.environ, HOME=folder, PDK_ROOT=str(kit.parent))
        command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
        try:
            result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                    text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise LefError(f"{MAGIC} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise LefError(f"{cell}: Magic ran past {TIMEOUT} s") from None
        if result.returncode != 0:
            said = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:]
            raise LefError(f"{cell}: Magic ended with code {result.returncode}: {' '.join(said)}")
        if not written.is_file():
            raise LefError(f"{cell}: Magic wrote no LEF")
        text = written.read_text()

    pins = macro(text, cell)["pins"]
    if not pins:
        raise LefError(f"{cell}: the LEF has no PIN; label the ports on metal")
    target.write_text(HEADER.format(cell=cell) + text)

    problems = size_problems(target, source, cell)
    if problems:
        target.unlink()
        raise LefError(f"{cell}: {'; '.join(problems)}")
    return target


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.lef",
                                     description="Writes each cell's LEF abstract from its GDS with Magic.")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("names", nargs="*", default=CELLS)
    options = parser.parse_args(argv)

    failed = False
    for name in options.names:
        start = time.monotonic()
        try:
            path = write(name, options.gds, options.out)
        except (LefError, pdk.KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"wrote {path} in {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
