# ----------------------------------------------------------------------------
# varbank.py : varactor banks and varpair, layout and schematic
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import pdk
from .pdk import snap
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
GATE_BUS      = 1.00
LINE          = 0.60
SD_LINE       = 1.00
LINE_SPACE    = 0.50
CLEAR         = 0.60
RING          = 0.60
MARGIN        = 1.00
LADDER_PITCH  = 0.86
STRING_CLEAR  = 1.20
STRING_GAP    = 1.00
LANE_SPACE    = 0.30
LANE_STEP     = 0.10
DROP          = 1.00
LANDING       = 2.00
CAP_GAP       = 1.00
TOP_BAR       = 3.00


@dataclasses.dataclass
class Bank:
    sheet: Sheet
    slots: list


class Lanes:
    """Vertical Metal4 wires already drawn, so that a new one finds a free x."""

    def __init__(self):
        self.taken = []

    def clear(self, x, width, low, high):
        half = width / 2 + LANE_SPACE
        return all(x + half <= left or x - half >= right or high + LANE_SPACE <= bottom or low - LANE_SPACE >= top
                   for left, bottom, right, top in self.taken)

    def take(self, x, width, low, high):
        self.taken.append((x - width / 2, low, x + width / 2, high))

    def copy(self):
        lanes = Lanes()
        lanes.taken = list(self.taken)
        return lanes

    def pick(self, candidates, width, low, high, what):
        for x in candidates:
            if self.clear(x, width, low, high):
                self.take(x, width, low, high)
                return x
        raise LayoutError(f"no free Metal4 lane for {what} between y = {low:g} and {high:g} um")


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

    # Arrangement O: source-drain lines, node lines with the ladder, then strings and couplers
    band = None
    node_lines = {}
    if kind == "O":
        sd_lines, top = tracks([varactor.drain for varactor in cell.varactors], snap(gate_high + LINE_SPACE),
                               SD_LINE, upward=True)
        lines.update(sd_lines)
        used = sorted({0} | {varactor.tap for varactor in cell.varactors}
                      | {varactor.body_tap for varactor in cell.varactors})
        node_lines, top = tracks(used, snap(top + LINE_SPACE), LINE, upward=True)
        band = draw_offset(layout, sheet, cell, slots, lines, node_lines, (left, right), top)
        spans.append(band.span)
        top = band.top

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

    # Gate bus
    gate_left = gated[0].x + gated[0].unit.inner.left
    gate_right = gated[-1].x + gated[-1].unit.inner.right
    sheet.box("Metal3", gate_left, gate_low, gate_right, gate_high)
    for slot in gated:
        for pad in slot.unit.gates:
            x = slot.x + pad.center().x
            column(sheet, x, pad.bottom, gate_high)
            vias(sheet, "Metal2", db.DBox(x - STUB / 2, gate_low, x + STUB / 2, gate_high))
    sheet.pin("Metal3", "G", db.DBox(gate_left, gate_low, gate_left + GATE_BUS, gate_high))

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
        sheet.pin("Metal4", net, db.DBox(trunk.left, trunk.bottom, trunk.left + 1.0, trunk.top))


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


@dataclasses.dataclass
class Shelf:
    left: float
    height: float
    members: list


def draw_offset(layout, sheet, cell, slots, lines, node_lines, row, top):
    """Arrangement O: drains to their lines, the ladder among the node lines, feed strings and couplers above.

    The feed strings stand in tiers over the node lines, each end on a Metal4
    riser down to its line, and the couplers sit on shelves over the strings.
    The band is as wide as the row unless the ladder, a string or a coupler is
    wider."""
    by_name = {varactor.name: varactor for varactor in cell.varactors}
    lanes = Lanes()
    reach = {varactor.drain: [] for varactor in cell.varactors}
    inputs = {node: [] for node in node_lines}

    # Body feeds first, since their risers must cross the row between the drains
    feed = ladder_segment(layout, cell.feed.width, cell.feed.length)
    count = cell.feed.segments
    strands = [Strand(feed, count, [(0, node_lines[varactor.body_tap], inputs[varactor.body_tap]),
                                    (count, lines[varactor.line], None)]) for varactor in cell.varactors]
    strands += [Strand(feed, count, [(0, node_lines[varactor.tap], inputs[varactor.tap]),
                                     (count, lines[varactor.drain], reach[varactor.drain])])
                for varactor in cell.varactors]
    couplers = {}
    for varactor in cell.varactors:
        if varactor.coupling not in couplers:
            couplers[varactor.coupling] = coupler(layout, *varactor.coupling)
    rungs = ladder_segment(layout, cell.ladder.segment_width, cell.ladder.segment_length)
    ladder_width = (cell.ladder.segments - 1) * LADDER_PITCH + rungs.extent.width()

    row_left, row_right = row
    centre = (row_left + row_right) / 2
    width = max([row_right - row_left, ladder_width] + [strand.extent().width() for strand in strands]
                + [drawn.extent.width() for drawn in couplers.values()])
    span = (snap(centre - width / 2), snap(centre + width / 2))

    # Drains up to their source-drain lines
    for slot in slots:
        if slot.unit.dummy:
            continue
        net = by_name[slot.name].drain
        drains = slot.unit.drains.moved(db.DVector(slot.x, 0))
        line_low, line_high = lines[net]
        vias(sheet, "Metal3", drains)
        sheet.box("Metal4", drains.left, drains.bottom, drains.right, line_high)
        vias(sheet, "Metal3", db.DBox(drains.left, line_low, drains.right, line_high))
        lanes.take(drains.center().x, drains.width(), drains.bottom, line_high)
        reach[net] += [drains.left, drains.right]

    # Ladder at the band's right end, its taps on Metal2. Keep it above node
    # line 0, whose ring ties carry Metal2 at the line's height, since the
    # VDD strap leaves the ladder's last head on Metal2 for the ring.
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

    # Feed strings
    strings_top = arrange_strands(lanes, strands, span, bottom)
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
    placed, couplers_top = place_couplers(cell, couplers, bottom, span)
    for varactor, drawn, extent in placed:
        origin = db.DVector(extent.left - drawn.extent.left, extent.bottom - drawn.extent.bottom)
        sheet.place(drawn.cell, origin.x, origin.y)
        lower = drawn.lower.moved(origin)
        net = varactor.drain
        line_low, line_high = lines[net]
        drop_top = snap(lower.bottom + LANDING)
        middle = lower.center().x
        candidates = sorted((snap(lower.left + DROP / 2 + step * LANE_STEP)
                             for step in range(int((lower.width() - DROP) / LANE_STEP) + 1)),
                            key=lambda x: abs(x - middle))
        x = lanes.pick(candidates, DROP, line_low, drop_top, f"the coupler of {net}")
        sheet.box("Metal4", x - DROP / 2, line_low, x + DROP / 2, drop_top)
        vias(sheet, "Metal4", db.DBox(x - DROP / 2, lower.bottom, x + DROP / 2, drop_top))
        vias(sheet, "Metal3", db.DBox(x - DROP / 2, line_low, x + DROP / 2, line_high))
        reach[net] += [x - DROP / 2, x + DROP / 2]
    draw_upper_plates(sheet, placed)

    # Source-drain lines as far as their wires reach
    for net in (varactor.drain for varactor in cell.varactors):
        edges = reach[net]
        line_low, line_high = lines[net]
        sheet.box("Metal3", min(edges), line_low, max(edges), line_high)
        sheet.label("Metal3", net, min(edges) + 0.5, (line_low + line_high) / 2)
    return Band(span, max(strings_top, couplers_top), inputs, supply)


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


def place_couplers(cell, couplers, bottom, span):
    """The cap_cmim of every unit on shelves across span from bottom up, the tallest first.

    Returns (varactor, coupler, placed extent) for each and the top edge."""
    left, right = span
    shelves = []
    for varactor in sorted(cell.varactors, key=lambda varactor: -couplers[varactor.coupling].extent.height()):
        extent = couplers[varactor.coupling].extent
        shelf = next((shelf for shelf in shelves if shelf.left + extent.width() <= right + 1e-9), None)
        if shelf is None:
            shelf = Shelf(left, extent.height(), [])
            shelves.append(shelf)
        shelf.members.append((varactor, shelf.left))
        shelf.left = snap(shelf.left + extent.width() + CAP_GAP)

    placed = []
    for shelf in shelves:
        for varactor, x in shelf.members:
            drawn = couplers[varactor.coupling]
            origin = db.DVector(snap(x - drawn.extent.left), snap(bottom - drawn.extent.bottom))
            placed.append((varactor, drawn, drawn.extent.moved(origin)))
        bottom = snap(bottom + shelf.height + CAP_GAP)
    return placed, snap(bottom - CAP_GAP)


def draw_upper_plates(sheet, couplers):
    """Joins the upper plates on TopMetal1: straps between neighbours along the bottom, a bar up the left side.

    Straps rather than one sheet over the whole grid keep TopMetal1 off the
    substrate, whose capacitance would load the tank node."""
    rows = {}
    for _, drawn, extent in couplers:
        origin = db.DVector(extent.left - drawn.extent.left, extent.bottom - drawn.extent.bottom)
        rows.setdefault(extent.bottom, []).append(drawn.upper.moved(origin))
    firsts = []
    for plates in rows.values():
        plates.sort(key=lambda plate: plate.left)
        for left_plate, right_plate in zip(plates, plates[1:]):
            bottom = max(left_plate.bottom, right_plate.bottom)
            sheet.box("TopMetal1", left_plate.right, bottom, right_plate.left, bottom + TOP_BAR)
        firsts.append(plates[0])
    firsts.sort(key=lambda plate: plate.bottom)
    bar_left = min(plate.left for plate in firsts)
    bar = sheet.box("TopMetal1", bar_left, firsts[0].bottom, bar_left + TOP_BAR, firsts[-1].bottom + TOP_BAR)
    sheet.pin("TopMetal1", "SD", db.DBox(bar.left, bar.bottom, bar.right, bar.bottom + TOP_BAR))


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
BENCH_CELL = "xdut"
BENCH_RAIL = "vdd"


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


def write_wells(record, name, folder, drawn=None):
    text = wells(record, name, drawn)
    if text is None:
        return None
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.wells.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.varbank", description="Draws the banks and writes their schematics and well includes.")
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
            include = write_wells(record, name, Path(options.cells), drawn)
            if include:
                print(include)
    except (RecordError, LayoutError, pdk.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
