# ----------------------------------------------------------------------------
# varbank.py : varactor banks and varpair, layout and schematic
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import pdk
from .pdk import RULES, snap
from .primitives import (Sheet, WALL, check_centroid, common_centroid, coupler, foldable, guard_rings,
                         ladder_segment, segment_ohms, serpentine, string_nodes, string_plan, unit, unit_row,
                         vias, via_stack)

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "varbank.toml"
CELLS  = ["varbank_lin", "varbank_rival", "varbank_conv", "varpair"]


class RecordError(ValueError):
    pass


class LayoutError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Ladder:
    rail: float
    segments: int
    segment_width: float
    segment_length: float

    def node(self, volts, what="tap"):
        """Ladder node of a voltage, counted in segments from VSS."""
        place = volts / self.rail * self.segments
        if abs(place - round(place)) > 1e-6:
            raise RecordError(f"{what} {volts} V falls between ladder nodes; "
                              f"{self.segments} segments on {self.rail} V step by {self.rail / self.segments:.4g} V")
        return int(round(place))

    def volts(self, node, rail=None):
        """Voltage of a node of the drawn ladder."""
        return (self.rail if rail is None else rail) * node / self.segments

    def ohms(self, sheet=260.0):
        return self.segments * segment_ohms(self.segment_width, self.segment_length, sheet)


@dataclasses.dataclass
class Feed:
    """The rppd string from a ladder tap to one internal net."""
    segments: int
    width: float
    length: float

    def ohms(self, sheet=260.0):
        return self.segments * segment_ohms(self.width, self.length, sheet)


@dataclasses.dataclass
class Units:
    """One bank's units as the record lists them, unit by unit."""
    arrangement: str
    names: list
    fingers: list
    lengths: list
    taps: list
    bodies: list = None
    coupling: list = None
    feed: Feed = None


@dataclasses.dataclass
class Pair:
    names: list
    fingers: int
    length: float


@dataclasses.dataclass
class Record:
    status: str
    finger_width: float
    lin: Units
    rival: Units
    ladder: Ladder
    pair: Pair

    def nodes(self, volts):
        return [self.ladder.node(value) for value in volts]


def read_record(path=RECORD):
    """The sizing record, checked; a RecordError says what is missing or wrong."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing; it holds the sizing record of the banks")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path} is not valid TOML: {error}") from None

    def table_of(table):
        section = data.get(table)
        if not isinstance(section, dict):
            raise RecordError(f"{path} has no [{table}] table")
        return section

    def checked(where, key, value, kind):
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise RecordError(f"{path}: {where} {key} = {value!r} is not a {kind.__name__}")
        return value

    def field(table, key, kind):
        section = table_of(table)
        if key not in section:
            raise RecordError(f"{path}: [{table}] lacks {key}")
        return checked(f"[{table}]", key, section[key], kind)

    def names(table, key):
        value = field(table, key, list)
        if not value or not all(isinstance(name, str) and name.isidentifier() for name in value):
            raise RecordError(f"{path}: [{table}] {key} must list unit names, not {value!r}")
        if len(set(value)) != len(value):
            raise RecordError(f"{path}: [{table}] {key} names a unit twice: {value!r}")
        return value

    def per_unit(table, key, count, kind, meaning):
        value = field(table, key, list)
        if len(value) != count:
            raise RecordError(f"{path}: [{table}] {count} units need {count} {key}, not {len(value)}")
        try:
            return [checked(f"[{table}]", key, item, kind) for item in value]
        except RecordError:
            raise RecordError(f"{path}: [{table}] {key} must give {meaning} per unit, not {value!r}") from None

    def node(table, volts, what):
        try:
            return ladder.node(volts, what)
        except RecordError as error:
            raise RecordError(f"{path}: [{table}] {error}") from None

    def even(where, fingers):
        if fingers < 2 or fingers % 2:
            raise RecordError(f"{path}: {where} fingers = {fingers} must be even, one half on each side of the centre")

    def units_of(table):
        arrangement = field(table, "arrangement", str)
        if arrangement == "C":
            raise RecordError(f"{path}: [{table}] arrangement C has no generator (the banks are drawn in A or O)")
        if arrangement not in ("A", "O"):
            raise RecordError(f"{path}: [{table}] arrangement {arrangement!r} is none of A, C and O")
        units = names(table, "units")
        count = len(units)
        fingers = per_unit(table, "fingers", count, int, "one finger count")
        for unit_name, value in zip(units, fingers):
            even(f"[{table}] {unit_name}", value)
        lengths = per_unit(table, "lengths", count, float, "one L in um")
        if any(value <= 0 for value in lengths):
            raise RecordError(f"{path}: [{table}] lengths must be positive, not {lengths!r}")
        taps = per_unit(table, "taps", count, float, "one voltage")
        nodes = [node(table, volts, "tap") for volts in taps]
        if any(at < 0 or at >= ladder.segments for at in nodes) or sorted(nodes) != nodes:
            raise RecordError(f"{path}: [{table}] taps must rise from 0 V and stay below the rail, not {taps!r}")

        section = table_of(table)
        if arrangement == "A":
            stray = [key for key in ("bodies", "coupling", "feed") if key in section]
            if stray:
                raise RecordError(f"{path}: [{table}] {', '.join(stray)} belong to arrangement O, not A")
            return Units(arrangement, units, fingers, lengths, taps)

        bodies = per_unit(table, "bodies", count, float, "one voltage")
        for unit_name, tap, tap_node, body in zip(units, taps, nodes, bodies):
            body_node = node(table, body, "body")
            if body_node < 0:
                raise RecordError(f"{path}: [{table}] body {body} V of {unit_name} lies below 0 V")
            if body_node > tap_node:
                raise RecordError(f"{path}: [{table}] body {body} V of {unit_name} lies above its tap {tap} V")
        coupling = per_unit(table, "coupling", count, list, "one [w, l] in um")
        for unit_name, size in zip(units, coupling):
            if (len(size) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                          for value in size) or min(size) <= 0):
                raise RecordError(f"{path}: [{table}] coupling of {unit_name} must be [w, l] in um, not {size!r}")
        given = field(table, "feed", dict)
        for key in ("segments", "width", "length"):
            if key not in given:
                raise RecordError(f"{path}: [{table}] feed lacks {key}")
        feed = Feed(segments = checked(f"[{table}] feed", "segments", given["segments"], int),
                    width    = checked(f"[{table}] feed", "width", given["width"], float),
                    length   = checked(f"[{table}] feed", "length", given["length"], float))
        if feed.segments < 1 or feed.width <= 0 or feed.length <= 0:
            raise RecordError(f"{path}: [{table}] feed needs segments of positive size, not {feed}")
        return Units(arrangement, units, fingers, lengths, taps, bodies,
                     [(float(width), float(length)) for width, length in coupling], feed)

    status = data.get("status")
    if status not in ("initial", "sized"):
        raise RecordError(f"{path}: status must be 'initial' or 'sized', not {status!r}")
    ladder = Ladder(
        rail           = field("ladder", "rail", float),
        segments       = field("ladder", "segments", int),
        segment_width  = field("ladder", "segment_width", float),
        segment_length = field("ladder", "segment_length", float),
    )
    if ladder.rail <= 0:
        raise RecordError(f"{path}: [ladder] rail must be positive, not {ladder.rail}")
    if ladder.segments < 1 or ladder.segment_width <= 0 or ladder.segment_length <= 0:
        raise RecordError(f"{path}: the ladder needs segments of positive size")
    finger_width = field("unit", "finger_width", float)
    if finger_width <= 0:
        raise RecordError(f"{path}: [unit] finger_width must be positive, not {finger_width}")

    pair = Pair(
        names   = names("pair", "units"),
        fingers = field("pair", "fingers", int),
        length  = field("pair", "length", float),
    )
    if len(pair.names) != 2:
        raise RecordError(f"{path}: [pair] units must name two units, not {pair.names!r}")
    even("[pair]", pair.fingers)
    if pair.length <= 0:
        raise RecordError(f"{path}: [pair] length must be positive, not {pair.length}")

    return Record(status, finger_width, units_of("lin"), units_of("rival"), ladder, pair)


# ----------------------------------------------------------------------------
# Cell contents
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Varactor:
    """One unit of a cell: its size, its nets and the ladder nodes that feed them."""
    name: str
    fingers: int
    length: float
    drain: str
    body: str
    line: str = None
    tap: int = None
    body_tap: int = None
    coupling: tuple = None


@dataclasses.dataclass
class Contents:
    """What one cell holds, taken from the record."""
    name: str
    kind: str
    ports: list
    varactors: list
    dummy: tuple
    finger_width: float
    status: str
    ladder: Ladder = None
    feed: Feed = None


def contents(record, name):
    """The cell's kind (A, O, conv or pair), ports and units with their nets."""
    if name not in CELLS:
        raise RecordError(f"no cell named {name}; the cells are {', '.join(CELLS)}")
    ports = ["G", "SD", "VDD", "VSS"]
    ladder = feed = None
    varactors = []
    if name == "varpair":
        kind, ports = "pair", ["G", "SDA", "SDB", "VDD", "VSS"]
        for unit_name, drain in zip(record.pair.names, ("SDA", "SDB")):
            varactors.append(Varactor(unit_name, record.pair.fingers, record.pair.length, drain, "VSS"))
    else:
        units = record.rival if name == "varbank_rival" else record.lin
        kind = "conv" if name == "varbank_conv" else units.arrangement
        taps = record.nodes(units.taps)
        bodies = record.nodes(units.bodies) if kind == "O" else []
        shared = {}
        for index, unit_name in enumerate(units.names):
            line = f"B{index + 1}"
            varactor = Varactor(unit_name, units.fingers[index], units.lengths[index], "SD", "VSS")
            if kind == "A":
                # Units on one tap share the body net of the first of them
                line = shared.setdefault(taps[index], line)
                varactor.line, varactor.tap = line, taps[index]
                varactor.body = "VSS" if taps[index] == 0 else line
            elif kind == "O":
                varactor.drain, varactor.body, varactor.line = f"S{index + 1}", line, line
                varactor.tap = taps[index]
                varactor.body_tap = bodies[index]
                varactor.coupling = units.coupling[index]
            varactors.append(varactor)
        if kind in ("A", "O"):
            ladder = record.ladder
        if kind == "O":
            feed = units.feed

    # Dummies take the first unit's size, the size of the halves beside them.
    dummy = (varactors[0].fingers, varactors[0].length)
    return Contents(name, kind, ports, varactors, dummy, record.finger_width, record.status, ladder, feed)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

STUB          = 0.30
GATE_BUS      = 3.00
LINE          = 0.60
LINE_SPACE    = 0.50
CLEAR         = 0.60
RING          = 0.60
MARGIN        = 1.00
LADDER_PITCH  = 0.86
STRING_CLEAR  = 1.20
STRING_GAP    = 1.00
LANE_SPACE    = 0.30
LANE_STEP     = 0.10

# Arrangement O. Source-drain lines and drops scale with the unit's share of
# the largest coupler, down to their least widths, since wider wiring adds
# capacitance behind the couplers and lowers the ratio. SD_GAP keeps the
# lines off the gate bus and the VSS line, SD_THIN is the line out to a feed
# string's riser, NECK the width of a drain column where it crosses the gate
# bus or the body lines. TOP_BAR is the height of the TopMetal1 straps and
# SD_BAR the width of the bar that joins the shelves across the row.
# RING_ROOM is the margin and the rings on each side, for the area estimate
# of the coupler plan, and PLAN_SLACK the share of area within which plans
# count as equal.
SD_LINE       = 2.00
SD_LINE_MIN   = 1.00
SD_GAP        = 1.00
SD_THIN       = 0.60
DROP          = 2.00
DROP_MIN      = 1.00
LANDING       = 3.00
NECK          = 1.00
CAP_GAP       = 1.00
TOP_BAR       = 3.00
SD_BAR        = 4.00
RING_ROOM     = 3.30
PLAN_SLACK    = 0.001
REACH         = 10000.0   # um, top of an upper drop's lane before the shelf is placed


@dataclasses.dataclass
class Bank:
    sheet: Sheet
    slots: list


class Lanes:
    """Vertical Metal4 wires already drawn, so that a new one finds a free x.

    A wire of a named net may overlap wires of its own net."""

    def __init__(self):
        self.taken = []

    def clear(self, x, width, low, high, net=None):
        half = width / 2 + LANE_SPACE
        return all(x + half <= left or x - half >= right or high + LANE_SPACE <= bottom or low - LANE_SPACE >= top
                   or (net is not None and owner == net)
                   for left, bottom, right, top, owner in self.taken)

    def take(self, x, width, low, high, net=None):
        self.taken.append((x - width / 2, low, x + width / 2, high, net))

    def copy(self):
        lanes = Lanes()
        lanes.taken = list(self.taken)
        return lanes


def column(sheet, x, low, high, width=STUB, name="Metal2"):
    return sheet.box(name, x - width / 2, low, x + width / 2, high)


def tracks(names, start, width, upward=False):
    """Horizontal tracks stacked from start, downward unless upward: {name: (low, high)} and the far edge."""
    found = {}
    step = width + LINE_SPACE
    for index, name in enumerate(names):
        near = snap(start + index * step) if upward else snap(start - index * step)
        found[name] = (near, snap(near + width)) if upward else (snap(near - width), near)
    edge = snap(start + len(names) * step - LINE_SPACE) if upward else snap(start - len(names) * step + LINE_SPACE)
    return found, edge


def landing(box, x):
    """A stub-wide pad on a resistor head."""
    return db.DBox(x - STUB / 2, box.bottom, x + STUB / 2, box.top)


def node_pad(nodes, node, ladder=False):
    """A stub-wide pad on a node of a string, and the Metal1 bridge that an end node of a ladder needs.

    An end node of a ladder has a single head, whose centre lies only half a
    pitch from the next node's pad. Its pad moves half a pitch outward, so
    that risers on neighbouring taps keep a whole pitch all along the ladder."""
    box, _ = nodes[node]
    outward = {0: -LADDER_PITCH / 2, len(nodes) - 1: LADDER_PITCH / 2}.get(node, 0.0) if ladder else 0.0
    pad = landing(box, snap(box.center().x + outward))
    return pad, (box + pad if outward else None)


def bank(layout, cell):
    """One cell: the row, its gate bus and source-drain wiring, body lines, ladder, feeds, couplers and rings."""
    kind = cell.kind
    isolated = kind != "conv"
    sheet = Sheet(layout, cell.name)
    sizes, halves = {}, {}
    for varactor in cell.varactors:
        size = (varactor.fingers, varactor.length)
        if size not in sizes:
            sizes[size] = unit(layout, f"{cell.name}_half{len(sizes) + 1}", varactor.fingers // 2,
                               cell.finger_width, varactor.length, isolated)
        halves[varactor.name] = sizes[size]
    dummy = unit(layout, f"{cell.name}_dummy", cell.dummy[0] // 2, cell.finger_width, cell.dummy[1],
                 isolated, dummy=True)
    names = [varactor.name for varactor in cell.varactors]
    order = common_centroid(names)
    check_centroid(order)
    slots = unit_row(sheet, order, halves, dummy)
    by_name = {varactor.name: varactor for varactor in cell.varactors}
    gated = [slot for slot in slots if not slot.unit.dummy]

    pitch = dummy.pitch
    row_low = -WALL
    row_high = snap(max(half.inner.top for half in [dummy, *halves.values()]) + WALL)
    left, right = -WALL, snap(len(slots) * pitch)
    centre = snap((left + right) / 2)
    spans = [(left, right)]

    # Body lines under the row, one per distinct net
    line_names = list(dict.fromkeys(varactor.line for varactor in cell.varactors if varactor.line)) + ["VSS"]
    lines, lines_low = tracks(line_names, snap(row_low - CLEAR), LINE)
    low = snap(lines_low - MARGIN)

    # Ladder under the body lines
    ladder = None
    if kind == "A":
        segment = ladder_segment(layout, cell.ladder.segment_width, cell.ladder.segment_length)
        width = cell.ladder.segments * LADDER_PITCH
        y = snap(lines_low - STRING_CLEAR - segment.top.top)
        x = snap(centre - width / 2 - segment.extent.left)
        ladder = (segment, x, y)
        spans.append((x + segment.extent.left, x + width - LADDER_PITCH + segment.extent.right))
        low = snap(y + segment.bottom.bottom - MARGIN)

    # Gate bus above the row
    gate_low = snap(row_high + CLEAR)
    gate_high = snap(gate_low + GATE_BUS)
    top = gate_high

    # Arrangement O: the coupler plan, source-drain lines over the gate bus and
    # under the body lines, node lines with the ladder, then strings and couplers
    band = None
    node_lines = {}
    if kind == "O":
        plan = plan_couplers(layout, cell, (left, right), snap(gate_high - lines_low))
        upper, top = stack_lines(line_order(cell, plan, "top", slots), plan.widths, snap(gate_high + SD_GAP), True)
        lower, _ = stack_lines(line_order(cell, plan, "bottom", slots), plan.widths, snap(lines_low - SD_GAP), False)
        lines.update(upper)
        lines.update(lower)
        used = sorted({0} | {varactor.tap for varactor in cell.varactors}
                      | {varactor.body_tap for varactor in cell.varactors})
        node_lines, top = tracks(used, snap(top + LINE_SPACE), LINE, upward=True)
        band = draw_offset(layout, sheet, cell, slots, lines, node_lines, plan, top, gate_high)
        spans.append(band.span)
        top = band.top
        low = min(low, snap(band.low - MARGIN))

    span_left = snap(min(edge for edge, _ in spans))
    span_right = snap(max(edge for _, edge in spans))
    ring_inner = db.DBox(snap(span_left - MARGIN), low, snap(span_right + MARGIN), snap(top + MARGIN))
    ptap_outer, ntap_outer = guard_rings(sheet, ring_inner, RING, RING)

    # Body stubs
    for slot in slots:
        varactor = by_name.get(slot.name)
        net = varactor.line if varactor and varactor.line else "VSS"
        line_low, line_high = lines[net]
        for pad in slot.unit.bodies:
            x = slot.x + pad.center().x
            column(sheet, x, line_low, pad.top)
            vias(sheet, "Metal2", db.DBox(x - STUB / 2, line_low, x + STUB / 2, line_high))

    # Gate bus on Metal2 and Metal3, fed from the middle
    gate_bus = db.DBox(gated[0].x + gated[0].unit.inner.left, gate_low,
                       gated[-1].x + gated[-1].unit.inner.right, gate_high)
    for slot in gated:
        for pad in slot.unit.gates:
            sheet.box("Metal2", slot.x + pad.left, pad.bottom, slot.x + pad.right, gate_high)
    sheet.rect("Metal2", gate_bus)
    sheet.rect("Metal3", gate_bus)
    vias(sheet, "Metal2", gate_bus)
    sheet.pin("Metal3", "G", db.DBox(centre - 0.5, gate_low, centre + 0.5, gate_high))

    if kind != "O":
        draw_trunks(sheet, cell, gated, by_name)

    # Lines, VSS on the substrate ring
    for net in line_names:
        line_low, line_high = lines[net]
        sheet.box("Metal3", ptap_outer.left, line_low, ptap_outer.right, line_high)
        if net == "VSS":
            tie_to_ring(sheet, ptap_outer, line_low, line_high)
            sheet.pin("Metal3", "VSS", db.DBox(left, line_low, left + 1.0, line_high))
        else:
            sheet.label("Metal3", net, left + 0.5, (line_low + line_high) / 2)

    # Walls to the NWell ring
    ntap_inner_left = ntap_outer.left + RING
    if isolated:
        middle = snap(dummy.inner.top / 2)
        for wall_x, ring_x in ((left + WALL / 2, ntap_outer.left + RING / 2),
                               (right - WALL / 2, ntap_outer.right - RING / 2)):
            strap = db.DBox(min(wall_x, ring_x) - STUB / 2, middle - STUB / 2,
                            max(wall_x, ring_x) + STUB / 2, middle + STUB / 2)
            sheet.rect("Metal2", strap)
            for x in (wall_x, ring_x):
                vias(sheet, "Metal1", db.DBox(x - STUB / 2, strap.bottom, x + STUB / 2, strap.top))
    sheet.pin("Metal1", "VDD", db.DBox(ntap_outer.left, ring_inner.bottom, ntap_inner_left, ring_inner.bottom + 1.0))

    if ladder:
        draw_ladder(sheet, cell, ladder, lines, ntap_outer)

    if band:
        # Ladder top to the NWell ring's right side
        pad = band.supply
        sheet.box("Metal2", pad.left, pad.bottom, ntap_outer.right, pad.top)
        vias(sheet, "Metal1", db.DBox(ntap_outer.right - RING, pad.bottom, ntap_outer.right, pad.top))

        # Node lines, node 0 on the substrate ring
        for node, (line_low, line_high) in node_lines.items():
            if node == 0:
                sheet.box("Metal3", ptap_outer.left, line_low, ptap_outer.right, line_high)
                tie_to_ring(sheet, ptap_outer, line_low, line_high)
            else:
                edges = band.inputs[node]
                sheet.box("Metal3", min(edges), line_low, max(edges), line_high)
    return Bank(sheet, slots)


def tie_to_ring(sheet, ptap_outer, low, high):
    for ring_left in (ptap_outer.left, ptap_outer.right - RING):
        via_stack(sheet, "Metal1", "Metal3", db.DBox(ring_left, low, ring_left + RING, high))


def draw_trunks(sheet, cell, gated, by_name):
    """Source-drain trunks on Metal4 over every unit's drains, one per source-drain net."""
    plates = {}
    for slot in gated:
        drains = slot.unit.drains.moved(db.DVector(slot.x, 0))
        if cell.kind == "pair":
            middle = snap((drains.bottom + drains.top) / 2)
            first = by_name[slot.name].drain == cell.varactors[0].drain
            drains = (db.DBox(drains.left, drains.bottom, drains.right, middle - 0.2) if first
                      else db.DBox(drains.left, middle + 0.2, drains.right, drains.top))
        vias(sheet, "Metal3", drains)
        sheet.rect("Metal4", drains)
        plates.setdefault(by_name[slot.name].drain, []).append(drains)
    for net, boxes in plates.items():
        trunk = db.DBox(min(box.left for box in boxes), max(box.bottom for box in boxes),
                        max(box.right for box in boxes), min(box.top for box in boxes))
        sheet.rect("Metal4", trunk)
        if cell.kind == "pair":
            sheet.pin("Metal4", net, db.DBox(trunk.left, trunk.bottom, trunk.left + 1.0, trunk.top))
            continue
        # A bank's trunk doubles on Metal5 and is fed from the middle
        sheet.rect("Metal5", trunk)
        vias(sheet, "Metal4", trunk)
        middle = trunk.center().x
        sheet.pin("Metal5", net, db.DBox(middle - 0.5, trunk.bottom, middle + 0.5, trunk.top))


# ----------------------------------------------------------------------------
# Arrangement O
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Strand:
    """A feed string of the band and the lines that its end nodes are wired to.

    ends holds (node, line, edges): each listed node rises to line, and the
    riser's edges join edges when that line is drawn only as far as its wires."""
    segment: object
    count: int
    ends: list
    folded: bool = False
    origin: db.DVector = None

    @property
    def rise(self):
        return snap(self.segment.extent.height() + STRING_CLEAR)

    def nodes(self, origin):
        return string_nodes(self.segment, self.count, origin.x, origin.y, LADDER_PITCH, self.folded, self.rise)

    def draw(self, sheet):
        return serpentine(sheet, self.segment, self.count, self.origin.x, self.origin.y, LADDER_PITCH,
                          self.folded, self.rise)

    def extent(self):
        plan = string_plan(self.count, self.folded)
        columns = max(column for column, _, _ in plan)
        tiers = max(tier for _, tier, _ in plan)
        return db.DBox(self.segment.extent.left, self.segment.extent.bottom,
                       columns * LADDER_PITCH + self.segment.extent.right,
                       self.segment.extent.top + tiers * self.rise)


@dataclasses.dataclass
class Band:
    """What arrangement O leaves to the rest of the cell."""
    span: tuple
    top: float
    inputs: dict
    supply: db.DBox
    low: float


@dataclasses.dataclass
class Stack:
    """The couplers of one column of a shelf, from the row outward, and the column's place along the band."""
    members: list
    width: float
    height: float
    weight: float
    left: float = 0.0


@dataclasses.dataclass
class CouplerPlan:
    """Where the couplers go: a shelf over the band and one under the row, each in columns.

    side maps each source-drain net to "top" or "bottom", widths its line's width."""
    couplers: dict
    feed: object
    span: tuple
    shelves: dict
    side: dict
    widths: dict
    weights: dict


def share(cell):
    """Each unit's coupler area over the largest one's, by source-drain net."""
    areas = {varactor.drain: varactor.coupling[0] * varactor.coupling[1] for varactor in cell.varactors}
    largest = max(areas.values())
    return {net: area / largest for net, area in areas.items()}


def pack(items, width):
    """Couplers side by side along one shelf no wider than width, widest first, or None.

    No coupler stands on another, since the outer one's drop would pass under
    the inner one's lower plate and couple the two units' inner nodes."""
    stacks = []
    for varactor, extent, weight in sorted(items, key=lambda item: (-item[1].width(), -item[2])):
        used = sum(stack.width for stack in stacks) + CAP_GAP * len(stacks)
        if used + extent.width() > width + 1e-9:
            return None
        stacks.append(Stack([varactor], extent.width(), extent.height(), weight))
    return stacks


def plan_couplers(layout, cell, row, band):
    """Splits the couplers between a shelf over the band and one under the row's body lines.

    band is the height from the lowest body line to the gate bus's top.
    Every split and band width is tried, and the plan of least estimated
    area is kept; among plans within PLAN_SLACK of it, the one with more
    coupler area on the lower shelf, whose drops are shorter, since they need
    not pass the node lines and the ladder. The estimate counts the feed
    strings between the band and the upper shelf, in as many tiers as the
    band's width holds once the upper shelf's drops have taken their lanes.
    Within a shelf the heaviest couplers sit nearest the row's centre, where
    every unit's centroid lies."""
    couplers = {}
    for varactor in cell.varactors:
        if varactor.coupling not in couplers:
            couplers[varactor.coupling] = coupler(layout, *varactor.coupling)
    feed = ladder_segment(layout, cell.feed.width, cell.feed.length)
    rungs = ladder_segment(layout, cell.ladder.segment_width, cell.ladder.segment_length)
    ladder_width = (cell.ladder.segments - 1) * LADDER_PITCH + rungs.extent.width()
    weights = share(cell)
    widths = {net: tenth(max(SD_LINE_MIN, SD_LINE * weight)) for net, weight in weights.items()}
    items = [(varactor, couplers[varactor.coupling].extent, weights[varactor.drain]) for varactor in cell.varactors]

    row_left, row_right = row
    strands = 2 * len(cell.varactors)
    shapes = [Strand(feed, cell.feed.segments, [], folded).extent() for folded in (False, True)
              if not folded or foldable(cell.feed.segments)]
    least = max([row_right - row_left, ladder_width] + [shape.width() for shape in shapes]
                + [extent.width() for _, extent, _ in items])

    # Node lines and the ladder over the upper lines, then the strings
    used = {0} | {varactor.tap for varactor in cell.varactors} | {varactor.body_tap for varactor in cell.varactors}
    nodes = max(len(used) * (LINE + LINE_SPACE), LINE + LINE_SPACE + rungs.extent.height())
    fixed = band + nodes + STRING_CLEAR + 2 * RING_ROOM

    def strings_height(width, stacks):
        """Height of the strings under the upper shelf, less the room that its drops take from the risers.

        A drop takes its own width and a riser's clearance on either side,
        and a string can straddle it only if it fits between the string's
        risers, which stand about three pitches apart."""
        blocked = 0.0
        for stack in stacks:
            for varactor in stack.members:
                blocked += 2 * (drop_widths(weights[varactor.drain])[0] + 2 * LANE_SPACE + STUB
                                + 3 * LADDER_PITCH)
        heights = []
        for shape in shapes:
            room = width - blocked
            across = max(1, int((room + STRING_GAP) / (shape.width() + STRING_GAP) + 1e-9))
            tiers = -(-strands // across)
            heights.append(tiers * shape.height() + (tiers - 1) * STRING_CLEAR)
        return min(heights)

    def lines_height(nets):
        return sum(widths[net] + LINE_SPACE for net in nets) + (SD_GAP if nets else 0.0)

    count = len(items)
    found = []
    for mask in range(1 << count):
        below = [item for index, item in enumerate(items) if mask >> index & 1]
        above = [item for index, item in enumerate(items) if not mask >> index & 1]
        if not above:
            continue
        full = [sum(extent.width() for _, extent, _ in group) + CAP_GAP * (len(group) - 1)
                for group in (below, above) if group]
        for width in sorted({least} | {max(least, value) for value in full}):
            shelves = {"bottom": pack(below, width), "top": pack(above, width)}
            if any(stacks is None for stacks in shelves.values()):
                continue
            low = max([stack.height for stack in shelves["bottom"]], default=0.0)
            high = (max(stack.height for stack in shelves["top"]) + strings_height(width, shelves["top"])
                    + STRING_CLEAR)
            height = (fixed + low + high + (CAP_GAP if below else 0.0)
                      + lines_height([item[0].drain for item in below])
                      + lines_height([item[0].drain for item in above]))
            area = (width + 2 * RING_ROOM) * height
            lower = sum(weight for _, _, weight in below)
            found.append((area, -lower, width, shelves))
    least_area = min(entry[0] for entry in found)
    _, _, width, shelves = min((entry for entry in found if entry[0] <= (1 + PLAN_SLACK) * least_area),
                               key=lambda entry: (entry[1], entry[0]))

    centre = snap((row_left + row_right) / 2)
    span = (snap(centre - width / 2), snap(centre + width / 2))
    for stacks in shelves.values():
        arrange_stacks(stacks, span, centre)
    side = {varactor.drain: name for name, stacks in shelves.items() for stack in stacks for varactor in stack.members}
    return CouplerPlan(couplers, feed, span, shelves, side, widths, weights)


def arrange_stacks(stacks, span, centre):
    """Sets each column's left edge: the heaviest on the left of the centre, the next on its right, and so on outward,
    then moves the whole shelf inside the span."""
    if not stacks:
        return
    order = sorted(stacks, key=lambda stack: -stack.weight)
    left_side, right_side = [], []
    for index, stack in enumerate(order):
        (left_side if index % 2 == 0 else right_side).append(stack)
    x = snap(centre - CAP_GAP / 2)
    for stack in left_side:
        stack.left = snap(x - stack.width)
        x = snap(stack.left - CAP_GAP)
    x = snap(centre + CAP_GAP / 2)
    for stack in right_side:
        stack.left = x
        x = snap(x + stack.width + CAP_GAP)
    first = min(stack.left for stack in stacks)
    last = max(stack.left + stack.width for stack in stacks)
    shift = max(0.0, span[0] - first) - max(0.0, last - span[1])
    for stack in stacks:
        stack.left = snap(stack.left + shift)


def stack_lines(nets, widths, start, upward):
    """Horizontal source-drain tracks of their own widths, stacked from start: {net: (low, high)} and the far edge."""
    found = {}
    edge = start
    for net in nets:
        near = edge
        far = snap(near + widths[net]) if upward else snap(near - widths[net])
        found[net] = (min(near, far), max(near, far))
        edge = snap(far + LINE_SPACE) if upward else snap(far - LINE_SPACE)
    if nets:
        edge = snap(edge - LINE_SPACE) if upward else snap(edge + LINE_SPACE)
    return found, edge


def line_order(cell, plan, side, slots):
    """Source-drain nets of one side, heaviest nearest the row, then shortest."""
    spread = {}
    for slot in slots:
        if not slot.unit.dummy:
            net = next(varactor.drain for varactor in cell.varactors if varactor.name == slot.name)
            spread.setdefault(net, []).append(slot.x)
    nets = [varactor.drain for varactor in cell.varactors if plan.side[varactor.drain] == side]
    return sorted(nets, key=lambda net: (-plan.weights[net], max(spread[net]) - min(spread[net])))


def draw_offset(layout, sheet, cell, slots, lines, node_lines, plan, top, gate_high):
    """Arrangement O: drains to their lines, the ladder among the node lines, feed strings above them and the upper
    shelf above the strings, the lower shelf under the row's lines.

    Each coupler drops to its line at every half of its unit, straight over
    the half where the coupler reaches over it and at the coupler's nearest
    edge where not. No plate covers the strings, whose nodes it would load.
    A line is drawn wide only from a drop to the half it serves, and thin
    out to its feed string's riser. The drops take their lanes before the
    feed strings look for their risers' lanes."""
    by_name = {varactor.name: varactor for varactor in cell.varactors}
    lanes = Lanes()
    inputs = {node: [] for node in node_lines}
    span = plan.span

    # Ladder at the band's right end, its taps on Metal2. Keep it above node
    # line 0, whose ring ties carry Metal2 at the line's height, since the
    # VDD strap leaves the ladder's last head on Metal2 for the ring.
    rungs = ladder_segment(layout, cell.ladder.segment_width, cell.ladder.segment_length)
    ladder_width = (cell.ladder.segments - 1) * LADDER_PITCH + rungs.extent.width()
    _, line_zero = node_lines[0]
    y = snap(line_zero + LINE_SPACE - rungs.extent.bottom)
    x = snap(span[1] - ladder_width - rungs.extent.left)
    nodes = serpentine(sheet, rungs, cell.ladder.segments, x, y, LADDER_PITCH)
    for node, (line_low, line_high) in node_lines.items():
        pad, bridge = node_pad(nodes, node, ladder=True)
        if bridge:
            sheet.rect("Metal1", bridge)
        vias(sheet, "Metal1", pad)
        column(sheet, pad.center().x, min(pad.bottom, line_low), max(pad.top, line_high))
        vias(sheet, "Metal2", db.DBox(pad.left, line_low, pad.right, line_high))
        inputs[node] += [pad.left, pad.right]
    supply, bridge = node_pad(nodes, cell.ladder.segments, ladder=True)
    sheet.rect("Metal1", bridge)
    sheet.rect("Metal2", supply)
    vias(sheet, "Metal1", supply)
    bottom = snap(max(top, y + rungs.extent.top) + STRING_CLEAR)

    # Couplers: the lower shelf from under the lowest line down, the upper one
    # above the strings once they are placed
    lowest = min(line_low for line_low, _ in lines.values())
    ceiling = snap(lowest - SD_GAP)
    placed = []
    for name, stacks in plan.shelves.items():
        for stack in stacks:
            varactor = stack.members[0]
            drawn = plan.couplers[varactor.coupling]
            extent = drawn.extent
            y = snap(bottom - extent.bottom) if name == "top" else snap(ceiling - extent.top)
            origin = db.DVector(snap(stack.left - extent.left), y)
            placed.append((varactor, drawn, extent.moved(origin), origin, name))

    # Drains to their source-drain lines, up or down
    halves = {varactor.drain: [] for varactor in cell.varactors}
    body_low = snap(min(lines[net][0] for net in lines if net not in halves) - LINE_SPACE / 2)
    for slot in slots:
        if slot.unit.dummy:
            continue
        net = by_name[slot.name].drain
        drains = slot.unit.drains.moved(db.DVector(slot.x, 0))
        line_low, line_high = lines[net]
        low, high = (drains.bottom, line_high) if plan.side[net] == "top" else (line_low, drains.top)
        vias(sheet, "Metal3", drains)
        # Full width over the drains and near the line, NECK wide where the
        # column crosses the gate bus or the body lines, whose overlap loads the unit
        if plan.side[net] == "top":
            neck = (drains.top, snap(gate_high + LINE_SPACE / 2))
        else:
            neck = (body_low, drains.bottom)
        middle = drains.center().x
        sheet.box("Metal4", drains.left, low, drains.right, neck[0])
        sheet.box("Metal4", middle - NECK / 2, neck[0], middle + NECK / 2, neck[1])
        sheet.box("Metal4", drains.left, neck[1], drains.right, high)
        grid_vias(sheet, "Metal3", db.DBox(drains.left, line_low, drains.right, line_high))
        lanes.take(drains.center().x, drains.width(), low, high, net)
        halves[net].append(drains)

    # Lanes of the drops from each lower plate to its line, as wide as a lane
    # allows; an upper drop holds its lane up to REACH until the strings are placed
    pieces = {net: [] for net in halves}
    drops = []
    for varactor, drawn, box, origin, name in sorted(placed, key=lambda entry: -plan.weights[entry[0].drain]):
        lower = drawn.lower.moved(origin)
        net = varactor.drain
        line_low, line_high = lines[net]
        low, high = (line_low, REACH) if name == "top" else (snap(lower.top - LANDING), line_high)
        for drains in halves[net]:
            x, width = drop_lane(lanes, lower, drains.center().x, plan.weights[net], low, high, net)
            lanes.take(x, width, low, high, net)
            drops.append((varactor, x, width, drains))
            pieces[net].append((min(x - width / 2, drains.left), max(x + width / 2, drains.right)))

    # Feed strings, body feeds first, since their risers must cross the row
    # between the drains; a source-drain feed lands on its line's thin edge.
    count = cell.feed.segments
    feeds = {net: [] for net in halves}
    strands = [Strand(plan.feed, count, [(0, node_lines[varactor.body_tap], inputs[varactor.body_tap]),
                                         (count, lines[varactor.line], None)]) for varactor in cell.varactors]
    # The source-drain feeds follow in the order of their lines' middles, so
    # that each riser lands near the wide part of its line.
    middle = {net: sum(left + right for left, right in found) / (2 * len(found)) for net, found in pieces.items()}
    strands += [Strand(plan.feed, count, [(0, node_lines[varactor.tap], inputs[varactor.tap]),
                                          (count, thin_edge(lines[varactor.drain]), feeds[varactor.drain])])
                for varactor in sorted(cell.varactors, key=lambda varactor: middle[varactor.drain])]
    strings_top = arrange_strands(lanes, strands, span, bottom)

    # Upper shelf over the strings, then every drop to its plate
    lift = db.DVector(0, max(0.0, snap(strings_top + STRING_CLEAR - bottom)))
    placed = [(varactor, drawn, box.moved(lift) if name == "top" else box, origin + lift if name == "top" else origin, name)
              for varactor, drawn, box, origin, name in placed]
    plates = {varactor.drain: (drawn.lower.moved(origin), name) for varactor, drawn, _, origin, name in placed}
    for varactor, x, width, _ in drops:
        lower, name = plates[varactor.drain]
        line_low, line_high = lines[varactor.drain]
        if name == "top":
            low, high = line_low, snap(lower.bottom + LANDING)
            land = (lower.bottom, high)
        else:
            low, high = snap(lower.top - LANDING), line_high
            land = (low, lower.top)
        drop = sheet.box("Metal4", x - width / 2, low, x + width / 2, high)
        grid_vias(sheet, "Metal4", db.DBox(drop.left, land[0], drop.right, land[1]))
        grid_vias(sheet, "Metal3", db.DBox(drop.left, line_low, drop.right, line_high))
    for strand in strands:
        nodes = strand.draw(sheet)
        for node, (line_low, line_high), edges in strand.ends:
            pad, _ = node_pad(nodes, node)
            via_stack(sheet, "Metal1", "Metal4", pad)
            column(sheet, pad.center().x, line_low, pad.top, name="Metal4")
            vias(sheet, "Metal3", db.DBox(pad.left, line_low, pad.right, line_high))
            if edges is not None:
                edges += [pad.left, pad.right]

    # Put each unit's source-drain net on the Metal5 lower plate and SD on the
    # upper plate, so that the plate with more parasitic to substrate sits
    # behind the coupling capacitor instead of on the tank node.
    for varactor, drawn, box, origin, name in placed:
        sheet.place(drawn.cell, origin.x, origin.y)
    draw_upper_plates(sheet, placed, snap((span[0] + span[1]) / 2))

    # Source-drain lines: wide from each drop to the halves it serves, thin to the feed
    for net in halves:
        line_low, line_high = lines[net]
        merged = []
        for left, right in sorted(pieces[net]):
            if merged and left <= merged[-1][1] + LINE_SPACE:
                merged[-1] = (merged[-1][0], max(merged[-1][1], right))
            else:
                merged.append((left, right))
        for left, right in merged:
            sheet.box("Metal3", left, line_low, right, line_high)
        thin_low, thin_high = thin_edge(lines[net])
        edges = feeds[net]
        for riser_left, riser_right in zip(edges[::2], edges[1::2]):
            if any(left <= riser_left and riser_right <= right for left, right in merged):
                continue
            near = min(merged, key=lambda piece: max(piece[0] - riser_right, riser_left - piece[1]))
            if riser_left > near[1]:
                sheet.box("Metal3", near[1], thin_low, riser_right, thin_high)
            else:
                sheet.box("Metal3", riser_left, thin_low, near[0], thin_high)
        sheet.label("Metal3", net, merged[0][0] + 0.5, (line_low + line_high) / 2)
    tops = [box.top for _, _, box, _, name in placed if name == "top"]
    bottoms = [box.bottom for _, _, box, _, name in placed if name == "bottom"]
    return Band(span, max([strings_top] + tops), inputs, supply, min(bottoms + [lowest]))


def thin_edge(line):
    """The upper edge of a source-drain track, where a feed's riser lands and its thin line runs."""
    line_low, line_high = line
    return (max(line_low, snap(line_high - SD_THIN)), line_high)


def drop_lane(lanes, lower, target, weight, low, high, net):
    """The x and width of the widest drop under a lower plate that finds a lane, nearest to target."""
    for width in drop_widths(weight):
        if width > lower.width():
            continue
        first, last = snap(lower.left + width / 2), snap(lower.right - width / 2)
        steps = int((last - first) / LANE_STEP + 1e-9) + 1
        candidates = sorted((snap(first + step * LANE_STEP) for step in range(steps)),
                            key=lambda x: abs(x - target))
        for x in candidates:
            if lanes.clear(x, width, low, high, net):
                return x, width
    raise LayoutError(f"no free Metal4 lane for the coupler of {net} between y = {low:g} and {high:g} um")


def grid_vias(sheet, lower, box):
    """Vias from lower metal to the next one up on one pitch across the cell, so that fields of one net that
    overlap share their cuts."""
    margin, size = RULES["metal_via"], RULES["via"]
    pitch = size + RULES["via_array_space"]

    def places(start, end):
        first = math.ceil((start + margin + size / 2) / pitch - 1e-9)
        last = math.floor((end - margin - size / 2) / pitch + 1e-9)
        return [snap(index * pitch) for index in range(first, last + 1)]

    placed = 0
    for x in places(box.left, box.right):
        for y in places(box.bottom, box.top):
            sheet.box(pdk.VIAS[lower], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            placed += 1
    if not placed:
        raise LayoutError(f"no via fits in {box} above {lower}")
    return placed


def drop_widths(weight):
    """Widths to try for a drop, widest first."""
    widest = tenth(max(DROP_MIN, DROP * weight))
    found = [widest]
    while found[-1] > DROP_MIN:
        found.append(tenth(max(DROP_MIN, found[-1] - 0.5)))
    return found


def tenth(value):
    """A width rounded to 0.1 um, so that its half stays on the grid."""
    return round(value * 10) / 10


def draw_upper_plates(sheet, placed, centre):
    """Joins the upper plates on TopMetal1: straps between neighbours along each shelf's edge nearest the row,
    and a bar across the row from one shelf to the other with the SD pin at its middle.

    Straps rather than one sheet over the whole grid keep TopMetal1 off the
    substrate, whose capacitance would load the tank node."""
    uppers = {}
    for varactor, drawn, box, origin, name in placed:
        uppers[varactor.drain] = drawn.upper.moved(origin)
    bases = {}
    for side in ("top", "bottom"):
        found = sorted(((uppers[entry[0].drain], entry) for entry in placed if entry[4] == side),
                       key=lambda pair: pair[0].left)
        bases[side] = [plate for plate, _ in found]
        for left_plate, right_plate in zip(bases[side], bases[side][1:]):
            if side == "top":
                low = max(left_plate.bottom, right_plate.bottom)
                sheet.box("TopMetal1", left_plate.right, low, right_plate.left, low + TOP_BAR)
            else:
                high = min(left_plate.top, right_plate.top)
                sheet.box("TopMetal1", left_plate.right, high - TOP_BAR, right_plate.left, high)

    if bases["top"] and bases["bottom"]:
        # The bar crosses the row at the centre, over the drops, whose metal
        # takes most of its fringe off the substrate; the shelves' edges nearest
        # the row are joined end to end, so any place along both of them serves.
        upper, lower = bases["top"][0], bases["bottom"][0]
        first = max(upper.left, lower.left)
        last = min(bases["top"][-1].right, bases["bottom"][-1].right)
        if last - first >= SD_BAR:
            left = snap(min(max(centre - SD_BAR / 2, first), last - SD_BAR))
        else:
            left = min(upper.left, lower.left)
            sheet.box("TopMetal1", left, upper.bottom, upper.left + SD_BAR, upper.bottom + TOP_BAR)
            sheet.box("TopMetal1", left, lower.top - TOP_BAR, lower.left + SD_BAR, lower.top)
        bar = sheet.box("TopMetal1", left, lower.top - TOP_BAR, left + SD_BAR, upper.bottom + TOP_BAR)
        middle = snap((lower.top + upper.bottom) / 2)
        pin = db.DBox(bar.left, snap(middle - TOP_BAR / 2), bar.right, snap(middle + TOP_BAR / 2))
    else:
        plate = (bases["top"] or bases["bottom"])[0]
        low = plate.bottom if bases["top"] else plate.top - TOP_BAR
        pin = db.DBox(plate.left, low, plate.left + TOP_BAR, low + TOP_BAR)
    sheet.pin("TopMetal1", "SD", pin)


def arrange_strands(lanes, strands, span, bottom):
    """Places the strings straight or folded, whichever ends lower, and takes their risers' lanes.

    Folded strings win a tie, since no riser of theirs then runs up under the
    couplers, whose lower plates would pick up its capacitance."""
    tops = {}
    for folded in (True, False):
        if folded and not foldable(strands[0].count):
            continue
        for strand in strands:
            strand.folded = folded
        try:
            tops[folded] = place_strands(lanes.copy(), strands, span, bottom)
        except LayoutError:
            continue
    if not tops:
        raise LayoutError(f"no room for {len(strands)} feed strings in a band of {span[1] - span[0]:g} um")
    folded = min(tops, key=lambda choice: (tops[choice], not choice))
    for strand in strands:
        strand.folded = folded
    return place_strands(lanes, strands, span, bottom)


def place_strands(lanes, strands, span, bottom):
    """Sets each strand's origin at the first place along its tier where all its risers find free lanes.

    A strand that no longer fits starts a new tier above. Returns the top edge."""
    left, right = span
    x, y, height, started = left, bottom, 0.0, False
    for strand in strands:
        found = fit(lanes, strand, x, y, right)
        if found is None and started:
            x, y, height, started = left, snap(y + height + STRING_CLEAR), 0.0, False
            found = fit(lanes, strand, x, y, right)
        if found is None:
            raise LayoutError(f"no room for a string of {strand.count} segments in a band of {right - left:g} um")
        strand.origin, risers = found
        for pad, (line_low, _) in risers:
            lanes.take(pad.center().x, STUB, line_low, pad.top)
        extent = strand.extent()
        x = snap(strand.origin.x + extent.right + STRING_GAP)
        height = max(height, extent.height())
        started = True
    return snap(y + height)


def fit(lanes, strand, x, y, right):
    """The first origin from x along a tier where every riser of strand is clear, with the risers' pads and lines."""
    extent = strand.extent()
    while x + extent.width() <= right + 1e-9:
        origin = db.DVector(snap(x - extent.left), snap(y - extent.bottom))
        nodes = strand.nodes(origin)
        risers = [(node_pad(nodes, node)[0], line) for node, line, _ in strand.ends]
        if all(lanes.clear(pad.center().x, STUB, line[0], pad.top) for pad, line in risers):
            return origin, risers
        x = snap(x + LANE_STEP)
    return None


# ----------------------------------------------------------------------------
# Arrangement A
# ----------------------------------------------------------------------------

def draw_ladder(sheet, cell, ladder, lines, ntap_outer):
    """Segments in a serpentine from VSS to VDD, each used node on a Metal4 riser to its body lines."""
    segment, x0, y0 = ladder
    segments = cell.ladder.segments
    nodes = serpentine(sheet, segment, segments, x0, y0, LADDER_PITCH)

    def pad(node):
        place, bridge = node_pad(nodes, node, ladder=True)
        if bridge:
            sheet.rect("Metal1", bridge)
        return place

    # Taps, one riser per node however many units share it
    taps = {"VSS": 0} | {varactor.line: varactor.tap for varactor in cell.varactors}
    for node in sorted(set(taps.values())):
        reached = [lines[net] for net, at in taps.items() if at == node]
        place = pad(node)
        top = max(high for _, high in reached)
        via_stack(sheet, "Metal1", "Metal4", place)
        column(sheet, place.center().x, place.bottom, top, name="Metal4")
        for low, high in reached:
            box = db.DBox(place.left, low, place.right, high)
            sheet.rect("Metal3", box)
            vias(sheet, "Metal3", box)

    # Ladder top to VDD
    place = pad(segments)
    sheet.rect("Metal2", place)
    vias(sheet, "Metal1", place)
    ring_low = ntap_outer.bottom
    x = place.center().x
    column(sheet, x, ring_low, place.top)
    vias(sheet, "Metal1", db.DBox(x - STUB / 2, ring_low, x + STUB / 2, ring_low + RING))


def layout_cell(record, name):
    layout = pdk.new_layout()
    return layout, bank(layout, contents(record, name))


def write_layout(record, name, folder, drawn=None):
    layout, _ = drawn or layout_cell(record, name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def device_line(name, drain, gate, source, body, width, length):
    return (f"X{name} {drain} {gate} {source} {body} sg13_lv_nmos "
            f"w={width:g}u l={length:g}u ng=1 rfmode=1")


def segment_line(name, high, low, width, length):
    return f"X{name} {high} {low} VSS rppd w={width:g}u l={length:g}u b=0"


def schematic(record, name):
    """The cell's SPICE netlist from the record alone: one device per finger, no multipliers."""
    cell = contents(record, name)
    width = cell.finger_width
    lines = [f"* Generated by tank.varbank from design/varbank.toml ({cell.status} record); edit the record, not this file.",
             f"* {name}",
             f".subckt {name} {' '.join(cell.ports)}"]
    for varactor in cell.varactors:
        for half in (1, 2):
            for finger in range(1, varactor.fingers // 2 + 1):
                lines.append(device_line(f"{varactor.name}_{half}_{finger}", varactor.drain, "G",
                                         varactor.drain, varactor.body, width, varactor.length))

    ladder = cell.ladder
    nets = {}
    if ladder:
        nets = {0: "VSS", ladder.segments: "VDD"}
        if cell.kind == "A":
            for varactor in cell.varactors:
                nets.setdefault(varactor.tap, varactor.line)

    # Couplers and feed strings
    if cell.kind == "O":
        for varactor in cell.varactors:
            coupling_width, coupling_length = varactor.coupling
            lines.append(f"XC{varactor.name} SD {varactor.drain} cap_cmim "
                         f"w={coupling_width:g}u l={coupling_length:g}u")
        feed = cell.feed
        for varactor in cell.varactors:
            for net, node in ((varactor.drain, varactor.tap), (varactor.line, varactor.body_tap)):
                chain = ([nets.get(node, f"ladder_{node}")]
                         + [f"feed_{net}_{index}" for index in range(1, feed.segments)] + [net])
                for index in range(feed.segments):
                    lines.append(segment_line(f"feed_{net}_{index + 1}", chain[index + 1], chain[index],
                                              feed.width, feed.length))

    fingers, length = cell.dummy
    for side in (1, 2):
        for finger in range(1, fingers // 2 + 1):
            lines.append(device_line(f"dummy_{side}_{finger}", "VSS", "VSS", "VSS", "VSS", width, length))
    if ladder:
        for index in range(ladder.segments):
            low = nets.get(index, f"ladder_{index}")
            high = nets.get(index + 1, f"ladder_{index + 1}")
            lines.append(segment_line(f"ladder_{index + 1}", high, low, ladder.segment_width, ladder.segment_length))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_schematic(record, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(schematic(record, name))
    return path


# ----------------------------------------------------------------------------
# Island wells
# ----------------------------------------------------------------------------

# Nodes of the benches' instance and rail
BENCH_CELL     = "xdut"
BENCH_RAIL     = "vdd"
JUNCTION_CELLS = ("varbank_lin", "varbank_rival")


@dataclasses.dataclass
class Island:
    """One drawn p-well island, its body net and the ladder node that biases it."""
    name: str
    body: str
    node: int
    area: float
    perimeter: float


def well_pieces(layout, top):
    """The isolated p-wells of a drawn cell, nBuLay less NWell, as polygons in um."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()
    return [polygon.to_dtype(layout.dbu) for polygon in (region("nBuLay") - region("NWell")).each()]


def islands(record, name, drawn=None):
    """Every p-well island of the drawn cell in row order, or none for a cell in the plain substrate."""
    cell = contents(record, name)
    if cell.kind == "conv":
        return []
    layout, bank = drawn or layout_cell(record, name)
    pieces = well_pieces(layout, bank.sheet.cell)
    if len(pieces) != len(bank.slots):
        raise LayoutError(f"{name} draws {len(pieces)} p-well islands for {len(bank.slots)} half-units")
    by_name = {varactor.name: varactor for varactor in cell.varactors}
    halves = {}
    found = []
    for slot in bank.slots:
        box = slot.unit.inner.moved(db.DVector(slot.x, 0))
        inside = [piece for piece in pieces if box.contains(piece.bbox().center())]
        if len(inside) != 1:
            raise LayoutError(f"{name}: the half-unit at x = {slot.x:g} um holds {len(inside)} p-well islands, not one")
        halves[slot.name] = halves.get(slot.name, 0) + 1
        varactor = by_name.get(slot.name)
        body, node = "VSS", 0
        if varactor:
            body = varactor.body
            node = varactor.body_tap if cell.kind == "O" else varactor.tap
        found.append(Island(f"{slot.name}_{halves[slot.name]}", body, node, inside[0].area(), inside[0].perimeter()))
    return found


def bench_node(net):
    return "0" if net == "VSS" else f"{BENCH_CELL}.{net.lower()}"


def columns(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]) - 1)]
    return [" ".join([word.ljust(width) for word, width in zip(row, widths)] + [row[-1]]) for row in rows]


def wells(record, name, drawn=None):
    """The benches' include of a cell's island diodes and body nodesets, or None when no body is off VSS.

    Islands whose bodies sit on VSS load only the rail, so varpair and a cell
    in the plain substrate need no include."""
    found = islands(record, name, drawn)
    biased = {island.body: island.node for island in found if island.body != "VSS"}
    if not biased:
        return None
    rail = record.ladder.rail
    lines = [f"* Generated by tank.varbank from design/varbank.toml ({record.status} record); edit the record, not this file.",
             f"* {name} : island p-wells to nBuLay and walls, which extraction leaves out",
             "",
             "* dpwdnw scales its diodes by aw and pw, the drawn p-well's area and perimeter, which override its w and l."]
    lines += columns([(f"Xwell_{island.name}", bench_node(island.body), BENCH_RAIL, "dpwdnw",
                       f"aw={island.area:.6g}p", f"pw={island.perimeter:.6g}u") for island in found])

    lines += ["", "* Start each body at its tap on the benches' rail, since dpwdnw has a false DC solution near -7 V."]
    lines += columns([(".nodeset", f"v({bench_node(net)})={{vdd*{record.ladder.volts(node):g}/{rail:g}}}")
                      for net, node in biased.items()])
    return "\n".join(lines) + "\n"


def probes(record, name):
    """The junction bench's save list of a cell's biased bodies and their source-drain nets, or None.

    A transient over the whole extracted netlist would write every internal
    node, so the bench saves only the nets whose junctions it reads."""
    cell = contents(record, name)
    if cell.kind not in ("A", "O"):
        return None
    nets = []
    for varactor in cell.varactors:
        for net in (varactor.body, varactor.drain):
            if net not in ("VSS", "SD") and net not in nets:
                nets.append(net)
    if not nets:
        return None
    lines = [f"* Generated by tank.varbank from design/varbank.toml ({record.status} record); edit the record, not this file.",
             f"* {name} : body and source-drain nets that the junction bench reads",
             "",
             ".save " + " ".join(f"v({bench_node(net)})" for net in nets)]
    return "\n".join(lines) + "\n"


def write_include(text, folder, name):
    """Writes a bench include as folder/name, or nothing when text is None."""
    if text is None:
        return None
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def write_probes(record, name, folder):
    return write_include(probes(record, name), folder, f"{name}.probes.spice")


def write_wells(record, name, folder, drawn=None):
    return write_include(wells(record, name, drawn), folder, f"{name}.wells.spice")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.varbank", description="Draws the banks and writes their schematics, well includes and probe lists.")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("names", nargs="*", default=CELLS)
    options = parser.parse_args(argv)
    try:
        record = read_record(options.record)
        for name in options.names:
            if name not in CELLS:
                raise RecordError(f"no cell named {name}; the cells are {', '.join(CELLS)}")
            drawn = layout_cell(record, name)
            print(write_layout(record, name, Path(options.gds), drawn))
            print(write_schematic(record, name, Path(options.cells)))
            includes = [write_wells(record, name, Path(options.cells), drawn)]
            if name in JUNCTION_CELLS:
                includes.append(write_probes(record, name, Path(options.cells)))
            for include in includes:
                if include:
                    print(include)
    except (RecordError, LayoutError, pdk.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
