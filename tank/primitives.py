# ----------------------------------------------------------------------------
# primitives.py : units, rows, rings, resistor strings and couplers
# ----------------------------------------------------------------------------

import dataclasses
import math

import klayout.db as db

from . import pdk
from .pdk import GRID, RULES, snap


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Sheet:
    """One cell being drawn, with layers taken by name."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, default = pdk.LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.layer(name)).insert(box)
        return box

    def rect(self, name, box):
        return self.box(name, box.left, box.bottom, box.right, box.top)

    def ring(self, name, inner, width):
        """A closed ring of one layer around the box inner."""
        outer = inner.enlarged(width, width)
        ring = db.Region(outer.to_itype(pdk.DBU)) - db.Region(inner.to_itype(pdk.DBU))
        self.cell.shapes(self.layer(name)).insert(ring)
        return outer

    def place(self, cell, x=0.0, y=0.0, mirror=False):
        transform = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, x, y)
        return self.cell.insert(db.DCellInstArray(cell.cell_index(), transform))

    def label(self, name, text, x, y, port=False):
        """A net name on metal; a port also gets its pin shape under the text."""
        datatype = pdk.PIN if port else pdk.TEXT
        self.cell.shapes(self.layer(name, datatype)).insert(db.DText(text, x, y))

    def pin(self, name, text, box):
        self.cell.shapes(self.layer(name, pdk.PIN)).insert(box)
        self.label(name, text, box.center().x, box.center().y, port=True)


def array(low, high, size, space, margin, anchored=False):
    """Centres of as many squares of size as fit between low and high, margin kept at both ends.

    The squares are centred in the room, or start at low when anchored."""
    room = high - low - 2 * margin
    count = int(math.floor((room + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap(low + margin + size / 2) if anchored else snap(low + (high - low - span) / 2 + size / 2)
    pitch = size + space
    return [snap(first + index * pitch) for index in range(count)]


def cuts(sheet, name, box, size, space, margin_x, margin_y, anchored=False):
    """Fills box with square cuts of one layer; returns how many were placed.

    Anchored columns start at the bottom of box instead of being centred in it."""
    placed = 0
    for x in array(box.left, box.right, size, space, margin_x):
        for y in array(box.bottom, box.top, size, space, margin_y, anchored):
            sheet.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            placed += 1
    return placed


def contacts(sheet, box, anchored=False):
    """Contacts in a box of Activ or poly that Metal1 also covers."""
    margin = RULES["metal1_cont"]
    return cuts(sheet, "Cont", box, RULES["cont"], RULES["cont_space"], margin, margin, anchored)


def vias(sheet, lower, box):
    """Vias from lower metal to the next one up, filling box with both metals' enclosure kept."""
    margin, size, space = RULES["metal_via"], RULES["via"], RULES["via_space"]
    across = len(array(box.left, box.right, size, space, margin))
    along = len(array(box.bottom, box.top, size, space, margin))
    if across > 3 and along > 3:
        space = RULES["via_array_space"]
    return cuts(sheet, pdk.VIAS[lower], box, size, space, margin, margin)


def via_stack(sheet, bottom, top, box):
    """Metal pads and vias from bottom metal up to top metal over one box.

    Pads between the two ends grow to the least metal area where box is smaller."""
    names = pdk.METALS
    first, last = names.index(bottom), names.index(top)
    least = math.sqrt(RULES["metal_area"]) + 2 * GRID
    pad = box.enlarged(max(0.0, (least - box.width()) / 2), max(0.0, (least - box.height()) / 2))
    for index in range(first, last + 1):
        sheet.rect(names[index], box if index in (first, last) else pad)
    placed = [vias(sheet, names[index], box) for index in range(first, last)]
    if any(count == 0 for count in placed):
        raise ValueError(f"no via fits in {box} between {bottom} and {top}")


# ----------------------------------------------------------------------------
# Taps and guard rings
# ----------------------------------------------------------------------------

def tap_strip(sheet, box, kind):
    """One straight tap: Activ, contacts and Metal1; ptap adds pSD, ntap adds NWell."""
    sheet.rect("Activ", box)
    sheet.rect("Metal1", box)
    if kind == "ptap":
        sheet.rect("pSD", box.enlarged(RULES["psd_activ"], RULES["psd_activ"]))
    elif kind == "ntap":
        sheet.rect("NWell", box.enlarged(RULES["nwell_ntap"], RULES["nwell_ntap"]))
    else:
        raise ValueError(f"unknown tap kind {kind}")
    return contacts(sheet, box.enlarged(-RULES["activ_cont"] + RULES["metal1_cont"],
                                        -RULES["activ_cont"] + RULES["metal1_cont"]))


def tap_ring(sheet, inner, width, kind):
    """A closed tap ring around inner: four strips, contacts kept clear of the corners."""
    outer = inner.enlarged(width, width)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             db.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    sheet.ring("Activ", inner, width)
    sheet.ring("Metal1", inner, width)
    if kind == "ptap":
        grow = RULES["psd_activ"]
        sheet.ring("pSD", inner.enlarged(-grow, -grow), width + 2 * grow)
    elif kind == "ntap":
        grow = RULES["nwell_ntap"]
        sheet.ring("NWell", inner.enlarged(-grow, -grow), width + 2 * grow)
    else:
        raise ValueError(f"unknown tap kind {kind}")
    keep = RULES["activ_cont"] - RULES["metal1_cont"]
    clear = RULES["cont_space"]
    placed = 0
    for side in sides[:2]:
        placed += contacts(sheet, side.enlarged(-keep, -keep))
    for side in sides[2:]:
        placed += contacts(sheet, db.DBox(side.left + keep, side.bottom + clear,
                                          side.right - keep, side.top - clear))
    return outer, placed


def guard_rings(sheet, inner, ptap_width=0.6, ntap_width=0.6, gap=0.6):
    """The bank's substrate ring on VSS and the NWell ring on VDD outside it.

    Returns the outer edges of both rings."""
    ptap_outer, _ = tap_ring(sheet, inner, ptap_width, "ptap")
    ntap_inner = ptap_outer.enlarged(gap + RULES["nwell_ntap"], gap + RULES["nwell_ntap"])
    ntap_outer, _ = tap_ring(sheet, ntap_inner, ntap_width, "ntap")
    return ptap_outer, ntap_outer


# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    """Where an rfnmos PCell variant keeps its terminals, in its own coordinates."""
    cell: object
    extent: db.DBox
    guard: db.DBox
    guard_width: float
    gate_ring: db.DBox
    gate_width: float
    channels: list


def rfnmos(layout, fingers, finger_width, length):
    """The kit's rfnmos with one gate per finger pair of strips, gate ring and guard ring."""
    cell = pdk.pcell(layout, "rfnmos", model="sg13_lv_nmos",
                     w=f"{fingers * finger_width:g}u", ws=f"{finger_width:g}u",
                     ng=fingers, l=f"{length:g}u", rfmode=1, cnt_rows=1,
                     Met2Cont="Yes", gat_ring="Yes", guard_ring="Yes")
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal1"]))).merged()
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal2"]))).merged()
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Activ"]))).merged()
    rings = sorted((polygon for polygon in metal1.each() if polygon.holes() == 1),
                   key=lambda polygon: polygon.bbox().area(), reverse=True)
    if len(rings) != 2:
        raise pdk.KitError(f"rfnmos drew {len(rings)} closed Metal1 rings, not a guard ring and a gate ring")

    def ring(polygon):
        outer = polygon.bbox().to_dtype(layout.dbu)
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox().to_dtype(layout.dbu)
        return outer, snap(hole.left - outer.left)

    guard, guard_width = ring(rings[0])
    gate_ring, gate_width = ring(rings[1])
    channels = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in metal2.each()),
                      key=lambda box: box.bottom)
    if len(channels) != fingers + 1:
        raise pdk.KitError(f"rfnmos drew {len(channels)} source and drain strips for {fingers} fingers")
    return Device(cell, activ.bbox().to_dtype(layout.dbu), guard, guard_width,
                  gate_ring, gate_width, channels)


@dataclasses.dataclass
class Unit:
    """One half-unit cell and the places where routing lands on it, in its own coordinates."""
    cell: object
    pitch: float
    inner: db.DBox
    gates: list
    bodies: list
    drains: db.DBox
    dummy: bool


# Island Activ keeps 0.44 um from the wall, over the 0.39 um of nmosi.c.
ISLAND_GAP = 0.44
WALL       = 1.20
PLATE_INSET = 0.30


def unit(layout, name, fingers, finger_width, length, isolated=True, dummy=False):
    """Half of a varactor unit: rfnmos with its own body tap, in an isolated island when asked.

    The island is a p-well bounded by an NWell wall on an ntap ring and by an
    nBuLay plate under it. Units placed at their pitch share walls. A dummy has
    gate, sources, drains and body joined on Metal1."""
    device = rfnmos(layout, fingers, finger_width, length)
    sheet = Sheet(layout, name)
    inner = db.DBox(0, 0, snap(device.extent.width() + 2 * ISLAND_GAP),
                    snap(device.extent.height() + 2 * ISLAND_GAP))
    x0 = snap(ISLAND_GAP - device.extent.left)
    y0 = snap(ISLAND_GAP - device.extent.bottom)
    sheet.place(device.cell, x0, y0)

    def moved(box):
        return box.moved(db.DVector(x0, y0))

    guard, gate_ring = moved(device.guard), moved(device.gate_ring)
    channels = [moved(box) for box in device.channels]

    if isolated:
        wall_activ = WALL - 2 * RULES["nwell_ntap"]
        activ_inner = inner.enlarged(RULES["nwell_ntap"], RULES["nwell_ntap"])
        sheet.ring("NWell", inner, WALL)
        sheet.ring("Activ", activ_inner, wall_activ)
        sheet.ring("Metal1", activ_inner, wall_activ)
        keep = RULES["activ_cont"] - RULES["metal1_cont"]
        middle = WALL / 2
        across = wall_activ / 2 - keep
        for y in (-middle, inner.top + middle):
            contacts(sheet, db.DBox(inner.left + RULES["cont_space"], y - across,
                                    inner.right - RULES["cont_space"], y + across))
        # Side walls are shared with neighbours of other heights, so their
        # contacts start at the common bottom and land on one another.
        for x in (-middle, inner.right + middle):
            contacts(sheet, db.DBox(x - across, inner.bottom + RULES["cont_space"],
                                    x + across, inner.top - RULES["cont_space"]), anchored=True)
        sheet.rect("nBuLay", inner.enlarged(WALL - PLATE_INSET, WALL - PLATE_INSET))

    # Plain units keep the wall's room too, so that every bank has one row pitch.
    pitch = snap(inner.width() + WALL)

    # Source-drain plate
    drains = db.DBox(channels[0].left, channels[0].bottom, channels[0].right, channels[-1].top)
    if not dummy:
        sheet.rect("Metal3", drains)
        for strip in channels:
            vias(sheet, "Metal2", db.DBox(strip.left, strip.bottom - RULES["metal_via"] + 0.005,
                                          strip.right, strip.top + RULES["metal_via"] - 0.005))

    # Gate and body pads
    stub = 0.30
    top_bar = db.DBox(gate_ring.left + device.gate_width, gate_ring.top - device.gate_width,
                      gate_ring.right - device.gate_width, gate_ring.top)
    bottom_bar = db.DBox(guard.left + device.guard_width, guard.bottom,
                         guard.right - device.guard_width, guard.bottom + device.guard_width)
    gates, bodies = [], []
    if not dummy:
        # One Metal2 pad along the whole top bar, so that every via1 it holds feeds the gates
        pad = db.DBox(gate_ring.left, top_bar.bottom, gate_ring.right, top_bar.top)
        sheet.rect("Metal2", pad)
        vias(sheet, "Metal1", pad)
        gates.append(pad)
    for x in array(bottom_bar.left, bottom_bar.right, stub, 0.6, 0.1):
        pad = db.DBox(x - stub / 2, bottom_bar.bottom, x + stub / 2, bottom_bar.top)
        sheet.rect("Metal2", pad)
        vias(sheet, "Metal1", pad)
        bodies.append(pad)

    if dummy:
        # Dummy terminals joined
        ring_left = gate_ring.left + device.gate_width
        for strip in channels:
            sheet.box("Metal1", ring_left - 0.05, strip.bottom, strip.left + 0.05, strip.top)
        sheet.box("Metal1", top_bar.left, top_bar.top - 0.05, top_bar.right,
                  guard.top - device.guard_width + 0.05)
    return Unit(sheet.cell, pitch, inner, gates, bodies, drains, dummy)


# ----------------------------------------------------------------------------
# Row and placement
# ----------------------------------------------------------------------------

def common_centroid(order):
    """Slot order of the halves of each unit, mirrored about the row centre: A B C C B A."""
    names = list(order)
    if not names:
        raise ValueError("a row needs at least one unit")
    if len(set(names)) != len(names):
        raise ValueError(f"unit order {names} names a unit twice")
    return names + names[::-1]


def centroid_offsets(slots):
    """Distance of each unit's centroid from the row centre, in slots."""
    centre = (len(slots) - 1) / 2
    places = {}
    for index, name in enumerate(slots):
        places.setdefault(name, []).append(index)
    return {name: sum(found) / len(found) - centre for name, found in places.items()}


def check_centroid(slots, halves=2):
    """Raises unless every unit has its halves and its centroid at the row centre."""
    offsets = centroid_offsets(slots)
    counts = {name: slots.count(name) for name in offsets}
    wrong = {name: count for name, count in counts.items() if count != halves}
    if wrong:
        raise ValueError(f"units without {halves} halves in the row: {wrong}")
    off = {name: offset for name, offset in offsets.items() if abs(offset) > 1e-9}
    if off:
        raise ValueError(f"unit centroids off the row centre (slots): {off}")


@dataclasses.dataclass
class Slot:
    name: str
    x: float
    unit: Unit


def unit_row(sheet, slots, halves, dummy, y=0.0):
    """Places the halves in slot order with a dummy at each end; returns the slots, dummies included.

    halves maps each unit name to its half-unit. Halves of other fingers or L
    differ in height only, so the row keeps one pitch and aligns the bottoms."""
    pitches = {half.pitch for half in [dummy, *halves.values()]}
    if len(pitches) != 1:
        raise ValueError(f"halves of one row need one island width, not the pitches {sorted(pitches)}")
    missing = sorted(set(slots) - set(halves))
    if missing:
        raise ValueError(f"no half-unit drawn for {missing}")
    pitch = pitches.pop()
    placed = []
    for index, name in enumerate(["dummy"] + list(slots) + ["dummy"]):
        chosen = dummy if name == "dummy" else halves[name]
        x = snap(index * pitch)
        sheet.place(chosen.cell, x, y)
        placed.append(Slot(name, x, chosen))
    return placed


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Segment:
    """One rppd segment with its head pads, in its own coordinates."""
    cell: object
    bottom: db.DBox
    top: db.DBox
    extent: db.DBox


def ladder_segment(layout, width, length):
    """A straight rppd of the kit, its contact heads being the taps."""
    cell = pdk.pcell(layout, "rppd", w=f"{width:g}u", l=f"{length:g}u", b=0)
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal1"]))).merged()
    heads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in metal1.each()),
                   key=lambda box: box.bottom)
    if len(heads) != 2:
        raise pdk.KitError(f"rppd drew {len(heads)} Metal1 heads, not 2")
    return Segment(cell, heads[0], heads[1], cell.dbbox())


def foldable(count):
    return count >= 4 and count % 2 == 0


def string_plan(count, folded=False):
    """Column, tier and entry side (0 at the bottom, 1 on top) of each segment of a string, from node 0 on.

    A straight string runs along one tier. A folded one, of an even count of
    at least four, climbs from its first segment to an upper tier that runs
    back over it, then comes down through its last segments, so that both its
    ends lie on bottom heads of the lower tier."""
    if not folded:
        return [(index, 0, index % 2) for index in range(count)]
    if not foldable(count):
        raise ValueError(f"a folded string needs an even count of at least 4 segments, not {count}")
    # Longest odd descent whose columns stay clear of the first segment's
    down = max(odd for odd in range(1, count, 2) if 2 * odd + 2 <= count)
    across = count - 1 - down
    return ([(0, 0, 0)]
            + [(column, 1, column % 2) for column in range(across)]
            + [(across - 1 - index, 0, 1 - index % 2) for index in range(down)])


def string_nodes(segment, count, x, y, pitch, folded=False, rise=0.0):
    """The Metal1 of every node of a string drawn from x, y, with the side its first head lies on.

    Node 0 is the first segment's free head and node count the last one's.
    The upper tier of a folded string stands rise above the lower one."""
    heads = []
    for column, tier, entry in string_plan(count, folded):
        origin = db.DVector(snap(x + column * pitch), snap(y + tier * rise))
        sides = (segment.bottom.moved(origin), segment.top.moved(origin))
        heads.append(((sides[entry], entry), (sides[1 - entry], 1 - entry)))
    nodes = [heads[0][0]]
    for (_, (leaving, side)), ((arriving, _), _) in zip(heads, heads[1:]):
        nodes.append((leaving + arriving, side))
    nodes.append(heads[-1][1])
    return nodes


def serpentine(sheet, segment, count, x, y, pitch, folded=False, rise=0.0):
    """Draws a string of count segments from x, y, joined head to head; returns its nodes as string_nodes does."""
    for column, tier, _ in string_plan(count, folded):
        sheet.place(segment.cell, snap(x + column * pitch), snap(y + tier * rise))
    nodes = string_nodes(segment, count, x, y, pitch, folded, rise)
    for joined, _ in nodes[1:-1]:
        sheet.rect("Metal1", joined)
    return nodes


def segment_ohms(width, length, sheet=260.0):
    """Resistance of one straight rppd from its PCell parameters, as the kit's model computes it.

    The body takes the sheet resistance over the drawn width widened twice by
    6 nm, once in the subcircuit and once in the model card, and each head adds
    35 ohm um over the width."""
    if width <= 0 or length <= 0:
        raise ValueError(f"rppd needs a positive width and length, not w={width} l={length}")
    return sheet * length / (width + 0.012) + 2 * 35.0 / width


# ----------------------------------------------------------------------------
# Coupling capacitor
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Coupler:
    """One cap_cmim with its plates, in its own coordinates."""
    cell: object
    lower: db.DBox
    upper: db.DBox
    extent: db.DBox


def coupler(layout, width, length):
    """The kit's cmim: Metal5 is its lower plate (MINUS), TopMetal1 its upper plate (PLUS)."""
    cell = pdk.pcell(layout, "cmim", w=f"{width:g}u", l=f"{length:g}u")
    plates = []
    for name in ("Metal5", "TopMetal1"):
        found = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()
        if found.count() != 1:
            raise pdk.KitError(f"cmim drew {found.count()} pieces of {name}, not one plate")
        plates.append(found.bbox().to_dtype(layout.dbu))
    return Coupler(cell, plates[0], plates[1], cell.dbbox())
