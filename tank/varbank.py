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
from .primitives import (Sheet, WALL, check_centroid, common_centroid, guard_rings,
                         ladder_segment, segment_ohms, unit, unit_row, vias, via_stack)

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "varbank.toml"
CELLS  = ["varbank_lin", "varbank_conv", "varpair"]


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Record:
    status: str
    fingers: int
    finger_width: float
    length: float
    arrangement: str
    units: list
    pair: list
    rail: float
    taps: list
    segments: int
    segment_width: float
    segment_length: float

    @property
    def half_fingers(self):
        return self.fingers // 2

    def tap_nodes(self):
        """Ladder node of each tap, counted in segments from VSS."""
        nodes = []
        for volts in self.taps:
            place = volts / self.rail * self.segments
            if abs(place - round(place)) > 1e-6:
                raise RecordError(f"tap {volts} V falls between ladder nodes; "
                                  f"{self.segments} segments on {self.rail} V step by {self.rail / self.segments:.4g} V")
            nodes.append(int(round(place)))
        return nodes

    def ladder_ohms(self, sheet=260.0):
        return self.segments * segment_ohms(self.segment_width, self.segment_length, sheet)

    def tap_volts(self, rail=None):
        """Tap voltages that the drawn ladder gives, from its node count."""
        rail = self.rail if rail is None else rail
        return [rail * node / self.segments for node in self.tap_nodes()]


def read_record(path=RECORD):
    """The sizing record, checked; a RecordError says what is missing or wrong."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing; it holds the sizing record of the banks")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path} is not valid TOML: {error}") from None

    def field(table, key, kind):
        section = data.get(table)
        if not isinstance(section, dict):
            raise RecordError(f"{path} has no [{table}] table")
        if key not in section:
            raise RecordError(f"{path}: [{table}] lacks {key}")
        value = section[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise RecordError(f"{path}: [{table}] {key} = {value!r} is not a {kind.__name__}")
        return value

    def names(table, key):
        value = field(table, key, list)
        if not value or not all(isinstance(name, str) and name.isidentifier() for name in value):
            raise RecordError(f"{path}: [{table}] {key} must list unit names, not {value!r}")
        if len(set(value)) != len(value):
            raise RecordError(f"{path}: [{table}] {key} names a unit twice: {value!r}")
        return value

    status = data.get("status")
    if status not in ("initial", "sized"):
        raise RecordError(f"{path}: status must be 'initial' or 'sized', not {status!r}")
    taps = field("ladder", "taps", list)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in taps):
        raise RecordError(f"{path}: [ladder] taps must be volts, not {taps!r}")
    record = Record(
        status         = status,
        fingers        = field("unit", "fingers", int),
        finger_width   = field("unit", "finger_width", float),
        length         = field("unit", "length", float),
        arrangement    = field("lin", "arrangement", str),
        units          = names("lin", "units"),
        pair           = names("pair", "units"),
        rail           = field("ladder", "rail", float),
        taps           = [float(value) for value in taps],
        segments       = field("ladder", "segments", int),
        segment_width  = field("ladder", "segment_width", float),
        segment_length = field("ladder", "segment_length", float),
    )
    if record.fingers < 2 or record.fingers % 2:
        raise RecordError(f"{path}: [unit] fingers = {record.fingers} must be even, one half on each side of the centre")
    if record.finger_width <= 0 or record.length <= 0 or record.rail <= 0:
        raise RecordError(f"{path}: [unit] and [ladder] lengths and the rail must be positive")
    if record.arrangement != "A":
        raise RecordError(f"{path}: arrangement {record.arrangement!r} has no generator yet; A has")
    if len(record.taps) != len(record.units):
        raise RecordError(f"{path}: {len(record.units)} units need {len(record.units)} taps, not {len(record.taps)}")
    if len(record.pair) != 2:
        raise RecordError(f"{path}: [pair] units must name two units, not {record.pair!r}")
    if record.segments < 1 or record.segment_width <= 0 or record.segment_length <= 0:
        raise RecordError(f"{path}: the ladder needs segments of positive size")
    nodes = record.tap_nodes()
    if any(node < 0 or node >= record.segments for node in nodes) or sorted(nodes) != nodes:
        raise RecordError(f"{path}: taps must rise from 0 V and stay below the rail, not {record.taps!r}")
    return record


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

STUB        = 0.30
GATE_BUS    = 1.00
LINE        = 0.60
LINE_SPACE  = 0.50
CLEAR       = 0.60
RING        = 0.60
MARGIN      = 1.00
LADDER_PITCH = 0.86


@dataclasses.dataclass
class Bank:
    sheet: Sheet
    slots: list


def column(sheet, x, low, high, width=STUB, name="Metal2"):
    return sheet.box(name, x - width / 2, low, x + width / 2, high)


def bank(layout, name, record, kind):
    """One bank or the pair: the row, its gate bus, source-drain trunks, body lines, ladder and rings."""
    isolated = kind in ("lin", "pair")
    sheet = Sheet(layout, name)
    half = unit(layout, f"{name}_half", record.half_fingers, record.finger_width, record.length, isolated)
    dummy = unit(layout, f"{name}_dummy", record.half_fingers, record.finger_width, record.length,
                 isolated, dummy=True)
    names = record.pair if kind == "pair" else record.units
    order = common_centroid(names)
    check_centroid(order)
    slots = unit_row(sheet, order, half, dummy)

    inner = half.inner
    row_low, row_high = -WALL, inner.top + WALL
    left, right = -WALL, snap(len(slots) * half.pitch)

    # Body and VSS lines
    if kind == "lin":
        bodies = {unit_name: f"B{index + 1}" for index, unit_name in enumerate(names)}
        nets = [f"B{index + 1}" for index in range(len(names))] + ["VSS"]
    else:
        bodies = {unit_name: "VSS" for unit_name in names}
        nets = ["VSS"]
    lines, top = {}, row_low - CLEAR
    for net in nets:
        lines[net] = (snap(top - LINE), snap(top))
        top = snap(top - LINE - LINE_SPACE)
    lines_low = top + LINE_SPACE

    # Ladder
    ladder = None
    if kind == "lin":
        segment = ladder_segment(layout, record.segment_width, record.segment_length)
        ladder_top = snap(lines_low - 1.2)
        ladder_y = snap(ladder_top - segment.top.top)
        ladder_x = snap((left + right) / 2 - record.segments * LADDER_PITCH / 2 - segment.extent.left)
        ladder = (segment, ladder_x, ladder_y)
        low = snap(ladder_y + segment.bottom.bottom - MARGIN)
    else:
        low = snap(lines_low - MARGIN)

    gate_low = snap(row_high + CLEAR)
    gate_high = snap(gate_low + GATE_BUS)
    ring_inner = db.DBox(snap(left - MARGIN), low, snap(right + MARGIN), snap(gate_high + MARGIN))
    ptap_outer, ntap_outer = guard_rings(sheet, ring_inner, RING, RING)

    # Body stubs
    for slot in slots:
        net = "VSS" if slot.unit.dummy else bodies[slot.name]
        line_low, line_high = lines[net]
        for pad in slot.unit.bodies:
            x = slot.x + pad.center().x
            column(sheet, x, line_low, pad.top)
            vias(sheet, "Metal2", db.DBox(x - STUB / 2, line_low, x + STUB / 2, line_high))

    # Gate bus
    gated = [slot for slot in slots if not slot.unit.dummy]
    gate_left = gated[0].x + inner.left
    gate_right = gated[-1].x + inner.right
    sheet.box("Metal3", gate_left, gate_low, gate_right, gate_high)
    for slot in gated:
        for pad in slot.unit.gates:
            x = slot.x + pad.center().x
            column(sheet, x, pad.bottom, gate_high)
            vias(sheet, "Metal2", db.DBox(x - STUB / 2, gate_low, x + STUB / 2, gate_high))
    sheet.pin("Metal3", "G", db.DBox(gate_left, gate_low, gate_left + GATE_BUS, gate_high))

    # Source-drain trunks
    drains = half.drains
    if kind == "pair":
        middle = snap((drains.bottom + drains.top) / 2)
        bands = {record.pair[0]: ("SDA", drains.bottom, middle - 0.2),
                 record.pair[1]: ("SDB", middle + 0.2, drains.top)}
    else:
        bands = {unit_name: ("SD", drains.bottom, drains.top) for unit_name in names}
    trunks = {}
    for slot in gated:
        net, low_y, high_y = bands[slot.name]
        box = db.DBox(slot.x + drains.left, low_y, slot.x + drains.right, high_y)
        vias(sheet, "Metal3", box)
        trunks.setdefault(net, []).append(box)
    for net, boxes in trunks.items():
        trunk = db.DBox(min(box.left for box in boxes), boxes[0].bottom, max(box.right for box in boxes), boxes[0].top)
        sheet.rect("Metal4", trunk)
        sheet.pin("Metal4", net, db.DBox(trunk.left, trunk.bottom, trunk.left + 1.0, trunk.top))

    # Lines, VSS on the substrate ring
    for net, (line_low, line_high) in lines.items():
        sheet.box("Metal3", ptap_outer.left, line_low, ptap_outer.right, line_high)
        if net == "VSS":
            for ring_left in (ptap_outer.left, ptap_outer.right - RING):
                via_stack(sheet, "Metal1", "Metal3", db.DBox(ring_left, line_low, ring_left + RING, line_high))
            sheet.pin("Metal3", "VSS", db.DBox(left, line_low, left + 1.0, line_high))
        else:
            sheet.label("Metal3", net, left + 0.5, (line_low + line_high) / 2)

    # Walls to the NWell ring
    ntap_inner_left = ntap_outer.left + RING
    if isolated:
        middle = snap(inner.top / 2)
        for wall_x, ring_x in ((left + WALL / 2, ntap_outer.left + RING / 2),
                               (right - WALL / 2, ntap_outer.right - RING / 2)):
            strap = db.DBox(min(wall_x, ring_x) - STUB / 2, middle - STUB / 2,
                            max(wall_x, ring_x) + STUB / 2, middle + STUB / 2)
            sheet.rect("Metal2", strap)
            for x in (wall_x, ring_x):
                vias(sheet, "Metal1", db.DBox(x - STUB / 2, strap.bottom, x + STUB / 2, strap.top))
    sheet.pin("Metal1", "VDD", db.DBox(ntap_outer.left, ring_inner.bottom, ntap_inner_left, ring_inner.bottom + 1.0))

    if ladder:
        draw_ladder(sheet, record, ladder, lines, ntap_outer)
    return Bank(sheet, slots)


def draw_ladder(sheet, record, ladder, lines, ntap_outer):
    """Segments in a serpentine from VSS to VDD; taps rise on Metal4 to their lines."""
    segment, x0, y0 = ladder
    heads = []
    for index in range(record.segments):
        x = snap(x0 + index * LADDER_PITCH)
        sheet.place(segment.cell, x, y0)
        heads.append((segment.bottom.moved(db.DVector(x, y0)), segment.top.moved(db.DVector(x, y0))))

    # Node k joins segments k-1 and k. Odd nodes lie on top, even ones at the bottom.
    nodes = []
    for node in range(record.segments + 1):
        side = node % 2
        touching = [heads[index][side] for index in (node - 1, node) if 0 <= index < record.segments]
        joined = touching[0]
        for box in touching[1:]:
            joined = joined + box
        if len(touching) == 2:
            sheet.rect("Metal1", joined)
        nodes.append((joined, side))

    def pad(node):
        box, _ = nodes[node]
        x = snap(box.center().x)
        return db.DBox(x - STUB / 2, box.bottom, x + STUB / 2, box.top)

    taps = {"VSS": 0} | {f"B{index + 1}": node for index, node in enumerate(record.tap_nodes())}
    for node in sorted(set(taps.values())):
        reached = [lines[net] for net, at in taps.items() if at == node]
        landing = pad(node)
        top = max(high for _, high in reached)
        via_stack(sheet, "Metal1", "Metal4", landing)
        column(sheet, landing.center().x, landing.bottom, top, name="Metal4")
        for low, high in reached:
            box = db.DBox(landing.left, low, landing.right, high)
            sheet.rect("Metal3", box)
            vias(sheet, "Metal3", box)

    # Ladder top to VDD
    landing = pad(record.segments)
    sheet.rect("Metal2", landing)
    vias(sheet, "Metal1", landing)
    ring_low = ntap_outer.bottom
    x = landing.center().x
    column(sheet, x, ring_low, landing.top)
    vias(sheet, "Metal1", db.DBox(x - STUB / 2, ring_low, x + STUB / 2, ring_low + RING))


def layout_cell(record, name):
    layout = pdk.new_layout()
    kind = {"varbank_lin": "lin", "varbank_conv": "conv", "varpair": "pair"}[name]
    return layout, bank(layout, name, record, kind)


def write_layout(record, name, folder):
    layout, _ = layout_cell(record, name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def device_line(name, drain, gate, source, body, record):
    return (f"X{name} {drain} {gate} {source} {body} sg13_lv_nmos "
            f"w={record.finger_width:g}u l={record.length:g}u ng=1 rfmode=1")


def schematic(record, name):
    """The cell's SPICE netlist from the record alone: one device per finger, no multipliers."""
    kind = {"varbank_lin": "lin", "varbank_conv": "conv", "varpair": "pair"}[name]
    lines = [f"* Generated by tank.varbank from design/varbank.toml ({record.status} sizing); edit the record, not this file.",
             f"* {name}"]
    if kind == "pair":
        ports = ["G", "SDA", "SDB", "VDD", "VSS"]
    else:
        ports = ["G", "SD", "VDD", "VSS"]
    lines.append(f".subckt {name} {' '.join(ports)}")
    names = record.pair if kind == "pair" else record.units
    taps = record.tap_nodes()
    for index, unit_name in enumerate(names):
        if kind == "lin":
            body = "VSS" if taps[index] == 0 else f"B{index + 1}"
        else:
            body = "VSS"
        drain = {0: "SDA", 1: "SDB"}[index] if kind == "pair" else "SD"
        for half in (1, 2):
            for finger in range(1, record.half_fingers + 1):
                lines.append(device_line(f"{unit_name}_{half}_{finger}", drain, "G", drain, body, record))
    for side in (1, 2):
        for finger in range(1, record.half_fingers + 1):
            lines.append(device_line(f"dummy_{side}_{finger}", "VSS", "VSS", "VSS", "VSS", record))
    if kind == "lin":
        nets = {0: "VSS", record.segments: "VDD"}
        for index, node in enumerate(taps):
            nets.setdefault(node, f"B{index + 1}")
        for index in range(record.segments):
            low = nets.get(index, f"ladder_{index}")
            high = nets.get(index + 1, f"ladder_{index + 1}")
            lines.append(f"Xladder_{index + 1} {high} {low} VSS rppd "
                         f"w={record.segment_width:g}u l={record.segment_length:g}u b=0")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_schematic(record, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(schematic(record, name))
    return path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.varbank", description="Draws the banks and writes their schematics.")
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
            print(write_layout(record, name, Path(options.gds)))
            print(write_schematic(record, name, Path(options.cells)))
    except (RecordError, pdk.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
