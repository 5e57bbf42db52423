# ----------------------------------------------------------------------------
# guard.py : substrate guard ring check on the banks
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import pdk

NO_RING = "no closed substrate guard ring around all devices"

# Contacts up to Metal4
CONDUCTORS = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
PIN_METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(gds_path, top=None):
    """The layout in gds_path and the cell to check, or a CheckError saying why not."""
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); name the one to check")
    return layout, tops[0]


def layer(layout, name, datatype=None):
    number, default = pdk.LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))


def substrate_tap(activ, psd, nwell):
    return (activ & psd) - nwell


# ----------------------------------------------------------------------------
# Ring geometry
# ----------------------------------------------------------------------------

def hole(ring):
    return db.Region(db.Polygon(list(ring.each_point_hole(0))))


def enclosing_rings(tap, devices):
    """Closed tap rings whose hole holds every device, tightest first."""
    rings = [ring for ring in tap.merged().each() if ring.holes() == 1]
    found = [ring for ring in rings if (devices - hole(ring)).is_empty()]
    return sorted(found, key=lambda ring: hole(ring).area())


def inner_point(ring, dbu):
    """A point strictly inside the ring's drawn area, in um."""
    piece = max(ring.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

class Nets:
    """Substrate tap, contacts and metals up to Metal4 joined, pin texts naming the nets."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        drawn = {name: self.extractor.make_layer(layer(layout, name), name)
                 for name in ["Activ", "pSD", "NWell"] + CONDUCTORS}
        self.tap = substrate_tap(drawn["Activ"], drawn["pSD"], drawn["NWell"])
        self.extractor.register(self.tap, "ptap")

        # Tap up through the vias
        chain = [self.tap] + [drawn[name] for name in CONDUCTORS]
        for region in chain:
            self.extractor.connect(region)
        for lower, upper in zip(chain, chain[1:]):
            self.extractor.connect(lower, upper)

        # Pin texts name the nets
        for name in PIN_METALS:
            texts = self.extractor.make_text_layer(layer(layout, name, pdk.PIN), f"{name}.pin")
            self.extractor.connect(drawn[name], texts)
        self.extractor.extract_netlist()

    def of(self, ring):
        net = self.extractor.probe_net(self.tap, inner_point(ring, self.layout.dbu))
        if net is None:
            raise CheckError("net extraction lost the substrate ring")
        return net


def labels(net):
    # Nets carrying several different labels come back named "A,B"
    return [name for name in net.name.split(",") if name]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def ring_problems(ring, contacts, nets, supply):
    if (contacts & db.Region(ring)).is_empty():
        return ["substrate guard ring carries no contacts"]
    names = labels(nets.of(ring))
    if supply in names:
        return []
    if not names:
        return [f"substrate guard ring is not on {supply}; its net has no pin label"]
    return [f"substrate guard ring is not on {supply} but on {', '.join(names)}"]


def check(gds_path, top=None, supply="VSS"):
    """Problems with the cell's substrate guard ring; an empty list when it passes."""
    layout, cell = read(gds_path, top)
    return check_cell(layout, cell, supply)


def check_cell(layout, cell, supply="VSS"):
    # Devices
    activ = flat(layout, cell, "Activ")
    gates = flat(layout, cell, "GatPoly") & activ
    devices = gates + flat(layout, cell, "PolyRes")
    if devices.is_empty():
        raise CheckError(f"{cell.name} has no devices (no MOS gate or PolyRes), so its guard ring cannot be judged")

    # Rings around all of them
    tap = substrate_tap(activ, flat(layout, cell, "pSD"), flat(layout, cell, "NWell"))
    rings = enclosing_rings(tap, devices)
    if not rings:
        return [NO_RING]

    # Judge every enclosing ring and report the tightest when none passes
    contacts = flat(layout, cell, "Cont")
    nets = Nets(layout, cell)
    found = [ring_problems(ring, contacts, nets, supply) for ring in rings]
    if any(not problems for problems in found):
        return []
    return found[0]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.guard",
                                     description="Checks each cell's substrate guard ring.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--supply", default="VSS")
    options = parser.parse_args(argv)

    failed = False
    for path in options.files:
        name = options.top or Path(path).stem
        try:
            layout, cell = read(path, options.top)
            name = cell.name
            problems = check_cell(layout, cell, options.supply)
        except RuntimeError as error:  # CheckError and klayout's own
            print(f"guard ring: {name}: not checked: {error}")
            failed = True
            continue
        if problems:
            print(f"guard ring: {name}: {'; '.join(problems)}")
            failed = True
        else:
            print(f"guard ring: {name} ok")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
