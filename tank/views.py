# ----------------------------------------------------------------------------
# views.py : xschem symbols of the cells and batch netlisting
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
CELL_TABLE = ROOT / "signoff" / "varbank.cells.toml"
SYMBOLS    = ROOT / "symbols"
SCHEMATIC  = ROOT / "schematics" / "tank_test.sch"
NETLISTS   = ROOT / "build" / "views"

XSCHEM  = "xschem"
VERSION = "3.4.7"
HEADER  = "Written by tank.views from signoff/varbank.cells.toml. Rerun python -m tank.views rather than edit."
TIMEOUT = 60

# Nets of the test schematic on each port of varbank_lin
TANK_TEST = {"G": "tune", "SD": "tank", "VDD": "vdd", "VSS": "0"}

# Symbol grid in xschem units
PITCH = 20
STUB  = 20
HALF  = 60

# xschem goes on netlisting past a symbol it could not load, and says so
# in the netlist only, since batch mode prints none of its alerts.
MISSING = re.compile(r"(?im)^.*(?:is missing|not found|cannot open|can't open|no such file).*$")


class ViewError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Port table
# ----------------------------------------------------------------------------

def subckt_ports(path, cell):
    """Ports of cell's .subckt line in a schematic netlist."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ViewError(f"{path} holds no .subckt line of {cell}")


def ports(table=CELL_TABLE, root=ROOT):
    """Port order of every cell, from the cell table, checked against its schematic."""
    table = Path(table)
    with open(table, "rb") as handle:
        record = tomllib.load(handle)
    library = record.get("library", {})
    cells   = {entry["name"]: entry.get("ports", "").split() for entry in record.get("cell", [])}
    names   = library.get("cells", list(cells))
    if not names:
        raise ViewError(f"{table} lists no cells")

    found = {}
    for name in names:
        if not cells.get(name):
            raise ViewError(f"{table} gives no ports for {name}")
        schematic = Path(root) / library.get("schematic", "cells/{cell}.spice").format(cell=name)
        drawn = subckt_ports(schematic, name)
        if drawn != cells[name]:
            raise ViewError(f"{name}: {table.name} gives ports {' '.join(cells[name])} but "
                            f"{schematic.name} has {' '.join(drawn)}")
        found[name] = cells[name]
    return found


# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------

def side(port):
    if port == "VDD":
        return "top"
    if port == "VSS":
        return "bottom"
    if port == "G":
        return "left"
    return "right"


def spread(count, pitch):
    """Centred offsets of count pins on one edge."""
    return [pitch * (index - (count - 1) / 2) for index in range(count)]


def number(value):
    return f"{value:g}"


def symbol(cell, pins):
    """Text of an xschem symbol of cell with its pins in port order."""
    edges = {edge: [pin for pin in pins if side(pin) == edge] for edge in ("left", "right", "top", "bottom")}
    rows  = max(len(edges["left"]), len(edges["right"]), 1)
    high  = PITCH * rows / 2 + 10
    wide  = max(HALF, PITCH * max(len(edges["top"]), len(edges["bottom"])) + 20)

    places = {}
    for edge, y in (("top", -high - STUB), ("bottom", high + STUB)):
        for pin, x in zip(edges[edge], spread(len(edges[edge]), 2 * PITCH)):
            places[pin] = (x, y)
    for edge, x in (("left", -wide - STUB), ("right", wide + STUB)):
        for pin, y in zip(edges[edge], spread(len(edges[edge]), PITCH)):
            places[pin] = (x, y)

    # Keep the header on the version line, where xschem reads it as the
    # file's header text. Point spice_sym_def at the cell's netlist beside the
    # symbol folder, or xschem writes an empty .subckt of the cell.
    lines = [f"v {{xschem version={VERSION} file_version=1.2 {HEADER}}}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=X1"',
             f'spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path {cell}.sym]]/../cells/{cell}.spice])"',
             "}",
             "V {}",
             "S {}",
             "E {}"]

    # Body and stubs
    corners = [(-wide, -high), (wide, -high), (wide, high), (-wide, high), (-wide, -high)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        lines.append(f"L 4 {number(x0)} {number(y0)} {number(x1)} {number(y1)} {{}}")
    for pin in pins:
        x, y = places[pin]
        edge = side(pin)
        if edge in ("left", "right"):
            inner = -wide if edge == "left" else wide
            lines.append(f"L 4 {number(x)} {number(y)} {number(inner)} {number(y)} {{}}")
        else:
            inner = -high if edge == "top" else high
            lines.append(f"L 4 {number(x)} {number(y)} {number(x)} {number(inner)} {{}}")

    # Pins in port order, which sets @pinlist
    for pin in pins:
        x, y = places[pin]
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                     f"{{name={pin} dir=inout}}")

    # Labels
    for pin in pins:
        x, y = places[pin]
        edge = side(pin)
        if edge == "left":
            lines.append(f"T {{{pin}}} {number(-wide + 5)} {number(y - 7.5)} 0 0 0.25 0.25 {{}}")
        elif edge == "right":
            lines.append(f"T {{{pin}}} {number(wide - 5)} {number(y - 7.5)} 0 1 0.25 0.25 {{}}")
        elif edge == "top":
            lines.append(f"T {{{pin}}} {number(x)} {number(-high + 2.5)} 0 0 0.25 0.25 {{hcenter=true}}")
        else:
            lines.append(f"T {{{pin}}} {number(x)} {number(high - 15)} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@symname}} 5 {number(-high - 17.5)} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} 5 {number(high + 5)} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def write(folder=SYMBOLS, table=CELL_TABLE, root=ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, pins in ports(table, root).items():
        path = folder / f"{cell}.sym"
        path.write_text(symbol(cell, pins))
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Batch runs of xschem
# ----------------------------------------------------------------------------

def run_xschem(arguments, folder, library, timeout=TIMEOUT):
    """Runs xschem without a display or a user setup, with library on its search path."""
    folder = Path(folder)
    home   = folder / "home"

    # Give the fresh HOME an empty .xschem and keep the undo buffer in memory,
    # since runs that start together without them can exit 1 with no netlist.
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # Reset the search path in an rcfile of our own, so that no user or
    # project setup puts another copy of a symbol ahead of library.
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                      "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
                      f"append XSCHEM_LIBRARY_PATH :{Path(library).resolve()}\n")
    environment = {key: value for key, value in os.environ.items() if key not in ("DISPLAY", "WAYLAND_DISPLAY")}
    environment["HOME"] = str(home)
    command = [XSCHEM, "-x", "-q", "--tcl", "set undo_type memory", "--rcfile", str(rcfile), *arguments]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ViewError(f"{XSCHEM} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ViewError(f"{XSCHEM} ran past {timeout} s: {' '.join(command)}") from None
    text = result.stdout + result.stderr
    (folder / "xschem.log").write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise ViewError(f"{XSCHEM} exited with {result.returncode}; see {folder / 'xschem.log'}")
    missing = MISSING.search(text)
    if missing:
        raise ViewError(f"{XSCHEM} reported '{missing.group(0).strip()}'; see {folder / 'xschem.log'}")
    return command


def netlist(schematic=SCHEMATIC, folder=NETLISTS, library=SYMBOLS):
    """Spice netlist of schematic, written by xschem in batch mode; returns its path."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise ViewError(f"no schematic {schematic}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{schematic.stem}.spice"
    path.unlink(missing_ok=True)
    run_xschem(["-n", "-s", "--netlist_path", str(folder), "--netlist_filename", path.name, str(schematic)],
               folder, library)
    if not path.is_file():
        raise ViewError(f"{XSCHEM} wrote no netlist {path}; see {folder / 'xschem.log'}")
    missing = MISSING.search(path.read_text())
    if missing:
        raise ViewError(f"{path.name} says '{missing.group(0).strip()}'")
    return path


def loaded(path, folder, library=SYMBOLS):
    """Header text and pin names of a symbol as xschem reads it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "symbol.txt"
    report.unlink(missing_ok=True)
    script = folder / "symbol.tcl"
    script.write_text(f"set report [open {{{report}}} w]\n"
                      "puts $report \"header [xschem get header_text]\"\n"
                      "for {set pin 0} {$pin < [xschem get rects 5]} {incr pin} {\n"
                      "  puts $report \"pin [xschem getprop rect 5 $pin name]\"\n"
                      "}\n"
                      "close $report\n")
    run_xschem(["--script", str(script), str(Path(path).resolve())], folder, library)
    if not report.is_file():
        raise ViewError(f"{XSCHEM} ran no symbol script on {path}; see {folder / 'xschem.log'}")
    header, pins = None, []
    for line in report.read_text().splitlines():
        key, _, value = line.partition(" ")
        if key == "header":
            header = value
        elif key == "pin":
            pins.append(value)
        else:
            raise ViewError(f"unparsed line in {report}: {line!r}")
    if header is None:
        raise ViewError(f"{report} gives no header text")
    return header, pins


# ----------------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------------

def instances(text, cell):
    """Instance lines of cell in a spice netlist, each as its name and nets."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0][0] in "xX" and words[-1] == cell:
            found.append((words[0], words[1:-1]))
    return found


def check_order(text, cell, pins, nets):
    """Refuses a netlist whose one instance of cell is not on nets in port order."""
    found = instances(text, cell)
    if len(found) != 1:
        raise ViewError(f"netlist holds {len(found)} instance lines of {cell}, not one")
    name, placed = found[0]
    wanted = [nets[pin] for pin in pins]
    if placed != wanted:
        raise ViewError(f"{name} of {cell} is on {' '.join(placed)}; "
                        f"ports {' '.join(pins)} want {' '.join(wanted)}")
    return name


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.views", description="xschem symbols of the cells")
    parser.add_argument("--symbols", type=Path, default=SYMBOLS, help="folder of the symbols")
    parser.add_argument("--netlist", type=Path, metavar="FOLDER",
                        help="also netlist the test schematic into FOLDER and check varbank_lin's pins")
    options = parser.parse_args(argv)
    try:
        for path in write(options.symbols):
            print(f"wrote {path}")
        if options.netlist:
            path = netlist(SCHEMATIC, options.netlist, options.symbols)
            name = check_order(path.read_text(), "varbank_lin", ports()["varbank_lin"], TANK_TEST)
            print(f"netlisted {path}: {name} on {' '.join(TANK_TEST.values())}")
    except (ViewError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
