# ----------------------------------------------------------------------------
# breakdown.py : inner-node C of the offset units by carrier
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import spice

ROOT   = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "breakdown"
CONFIG = "signoff/varbank.toml"
BENCH  = "cv"
TECH   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
METALS = 7              # resist classes 2 to 8 are Metal1 to TopMetal2
TUNE   = 0.6            # V on the gate line for the junction comparison
INNER  = re.compile(r"s(\d+)")
BODY   = re.compile(r"b(\d+)")

CARRIERS = ("coupler plate", "wiring to substrate", "wiring to the tuning line", "wiring to the supplies",
            "own body net", "other units", "feed strings and ladder", "junctions beyond the families")


class BreakdownError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Magic extraction files
# ----------------------------------------------------------------------------

def read_ext(path):
    """Scale, node records and coupling capacitors of a flat Magic .ext file.

    Nodes map to (substrate C in aF, [(area, perimeter)] per resist class in
    the file's length units); couplings map a sorted node pair to aF."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error}") from None
    scale, classes, nodes, couplings = None, None, {}, {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "scale":
                scale = float(fields[3])
            elif fields[0] == "resistclasses":
                classes = len(fields) - 1
            elif fields[0] == "node":
                if classes is None:
                    raise ValueError("a node before the resistclasses line")
                values = [float(value) for value in fields[7:]]
                if len(values) != 2 * classes:
                    raise ValueError(f"{len(values)} area and perimeter values for {classes} classes")
                nodes[fields[1].strip('"')] = (float(fields[3]), list(zip(values[::2], values[1::2])))
            elif fields[0] == "cap":
                pair = tuple(sorted(field.strip('"') for field in fields[1:3]))
                couplings[pair] = couplings.get(pair, 0.0) + float(fields[3])
        except (IndexError, ValueError) as error:
            raise BreakdownError(f"{path}, line {number}: cannot read {fields[0]!r}: {error}") from None
    if scale is None or classes is None or not nodes:
        raise BreakdownError(f"{path} lacks its scale, resist classes or nodes")
    return scale, nodes, couplings


def read_labels(netlist):
    """{Magic label node: net} from the names that signoff's netlist gives the split nodes."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BreakdownError(f"cannot read {netlist}: {error}") from None
    found = {}
    for net, label in re.findall(r"\b(\w+?)__(label\d+x)", text):
        if found.setdefault(label, net) != net:
            raise BreakdownError(f"{netlist}: {label} is named both {found[label]} and {net}")
    if not found:
        raise BreakdownError(f"{netlist} names no labelled net")
    return found


def coefficients(tech=TECH):
    """[(area aF/um2, perimeter aF/um)] of Metal1 to TopMetal2 in the first extraction style."""
    tech = Path(tech)
    try:
        text = tech.read_text()
    except OSError as error:
        raise BreakdownError(f"cannot read {tech}: {error}") from None
    found = []
    for metal in range(1, METALS + 1):
        area = re.search(rf"defaultareacap\s+allm{metal}\s+metal{metal}\s+([\d.]+)", text)
        edge = re.search(rf"defaultperimeter\s+allm{metal}\s+metal{metal}\s+([\d.]+)", text)
        if not area or not edge:
            raise BreakdownError(f"{tech} gives no substrate capacitance for metal{metal}")
        found.append((float(area.group(1)), float(edge.group(1))))
    return found


# ----------------------------------------------------------------------------
# Carriers
# ----------------------------------------------------------------------------

def substrate_shares(record, scale, layers):
    """Each metal's share of a node's substrate C, in proportion to its unshielded area and edge C."""
    _, classes = record
    if len(classes) < 2 + METALS:
        raise BreakdownError(f"a node with {len(classes)} resist classes, not {2 + METALS} or more")
    micron = scale / 100.0
    raw = [area * micron ** 2 * per_area + perimeter * micron * per_edge
           for (area, perimeter), (per_area, per_edge) in zip(classes[2:2 + METALS], layers)]
    total = sum(raw)
    return [value / total for value in raw] if total > 0 else [0.0] * METALS


def kind(net, unit):
    """Carrier of a coupling from unit's inner node to net; None for the tank net."""
    if net is None:
        return "feed strings and ladder"
    if net == "SD":
        return None
    if net == "G":
        return "wiring to the tuning line"
    if net in ("VDD", "VSS"):
        return "wiring to the supplies"
    if net == f"b{unit}":
        return "own body net"
    if INNER.fullmatch(net) or BODY.fullmatch(net):
        return "other units"
    raise BreakdownError(f"a coupling to {net}, which is neither a pin, a unit net nor a feed node")


def carriers(scale, nodes, couplings, labels, layers):
    """{unit: {carrier: fF}} of each inner node, and {unit: fF} beside the coupler to the tank.

    Metal5 carries the coupler's lower plate, so its share of the node's
    substrate C is the plate's; the other metals' share is wiring. Nodes
    without a label are the feed strings and the ladder."""
    inner = {int(INNER.fullmatch(net).group(1)): label for label, net in labels.items() if INNER.fullmatch(net)}
    if not inner:
        raise BreakdownError("no inner node s1, s2, ... among the labelled nets")
    found, tank = {}, {}
    for unit, label in sorted(inner.items()):
        if label not in nodes:
            raise BreakdownError(f"the extraction holds no node {label} for s{unit}")
        parts = dict.fromkeys(CARRIERS[:-1], 0.0)
        substrate = nodes[label][0] * 1e-3
        shares = substrate_shares(nodes[label], scale, layers)
        parts["coupler plate"] += substrate * shares[4]
        parts["wiring to substrate"] += substrate * (1 - shares[4])
        tank[unit] = 0.0
        for (first, second), value in couplings.items():
            if label not in (first, second) or first == second:
                continue
            other = second if first == label else first
            carrier = kind(labels.get(other), unit)
            if carrier is None:
                tank[unit] += value * 1e-3
            else:
                parts[carrier] += value * 1e-3
        found[unit] = parts
    return found, tank


# ----------------------------------------------------------------------------
# Junctions against the families
# ----------------------------------------------------------------------------

FINGER = re.compile(r"^X\S+\s+(s(\d+)\S*)\s+\S+\s+(s(\d+)\S*)\s+(\S+)\s+sg13_lv_nmos\s+(.*)$")


def fingers(netlist):
    """{unit: [instance parameters]} of every finger whose drain and source sit on an inner node."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        match = FINGER.match(line)
        if not match:
            continue
        if match.group(2) != match.group(4):
            raise BreakdownError(f"a finger joins s{match.group(2)} and s{match.group(4)}")
        found.setdefault(int(match.group(2)), []).append(match.group(6))
    if not found:
        raise BreakdownError(f"{netlist} holds no finger on an inner node")
    return found


def junction_deck(units, taps, libraries):
    """Each finger's C at its source-drain, as extracted and as the families draw it.

    The gate is at TUNE, the body at the tap and the source-drain driven
    with AC, so the two forms differ only in their junctions."""
    lines = ["* junctions as extracted against the families", libraries, "vg g 0 dc {:g}".format(TUNE)]
    names = []
    for unit, instances in sorted(units.items()):
        lines.append(f"vb{unit} b{unit} 0 dc {taps[unit]:g}")
        for index, parameters in enumerate(instances):
            family = re.sub(r"\b(ad|pd|as|ps)=\S+\s*", "", parameters)
            for form, text in (("drawn", parameters), ("family", family)):
                node = f"d_{form}_{unit}_{index}"
                lines += [f"v_{node} {node} 0 dc {taps[unit]:g} ac 1",
                          f"x_{node} {node} g {node} b{unit} sg13_lv_nmos {text}"]
                names.append(node)
    lines += [".control", "ac lin 1 1e9 1e9"]
    for node in names:
        lines += [f"let c_{node} = -imag(i(v_{node}))/(2*pi*1e9)", f"print c_{node}"]
    lines += ["echo finished = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def junctions(units, taps, folder, libraries):
    """{unit: fF} by which the extracted fingers' junctions exceed the families' at tt."""
    deck, names = junction_deck(units, taps, libraries)
    found = spice.run(deck, folder, "junctions", [f"c_{name}" for name in names])
    excess = {}
    for unit, instances in units.items():
        excess[unit] = 1e15 * sum(found[f"c_d_drawn_{unit}_{index}"] - found[f"c_d_family_{unit}_{index}"]
                                  for index in range(len(instances)))
    return excess


def add_junctions(found, excess):
    """Puts each unit's junction excess among its carriers; a unit without fingers fails."""
    for unit, parts in found.items():
        if unit not in excess:
            raise BreakdownError(f"s{unit} has no finger in the netlist, so its junctions cannot be compared")
        parts["junctions beyond the families"] = excess[unit]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(found, tank, record_units, model):
    """Markdown table of every unit's carriers, the tank coupling and the unit model's fixed C."""
    header = ["Carrier"] + [f"U{unit} ({record_units[unit]} f)" for unit in sorted(found)]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for carrier in CARRIERS:
        lines.append(f"| {carrier} | " + " | ".join(f"{found[unit].get(carrier, math.nan):.1f}" for unit in sorted(found)) + " |")
    lines.append("| sum on the inner node | " + " | ".join(f"{sum(found[unit].values()):.1f}" for unit in sorted(found)) + " |")
    lines.append("| families' wiring | " + " | ".join(f"{model['source'] * record_units[unit]:.1f}" for unit in sorted(found)) + " |")
    lines.append("| unit model's fixed C | " + " | ".join(
        f"{model['fixed'] - model['finger'] * record_units[unit]:.1f}" for unit in sorted(found)) + " |")
    lines.append("| beside the coupler, to the tank | " + " | ".join(f"{tank[unit]:.1f}" for unit in sorted(found)) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    from . import sizing, varbank

    parser = argparse.ArgumentParser(prog="python -m tank.breakdown",
                                     description="Inner-node C of varbank_lin's units by carrier, from its extraction.")
    parser.add_argument("--cell", default="varbank_lin")
    parser.add_argument("--out", default=str(FOLDER), help="signoff sim output folder, run into when it holds no extraction")
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        ext = out / "cells" / options.cell / "rc" / "flat.ext"
        netlist = out / "netlists" / f"{options.cell}.spice"
        if not ext.is_file() or not netlist.is_file():
            command = ["signoff", "sim", CONFIG, BENCH, "--out", str(out), "-j", str(sizing.jobs())]
            try:
                run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            except FileNotFoundError:
                raise BreakdownError("signoff is not on PATH") from None
            # signoff sim exits 1 on a missed row, which leaves the extraction in place
            if run.returncode not in (0, 1) or not ext.is_file() or not netlist.is_file():
                raise BreakdownError(f"{' '.join(command)} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        record = varbank.read_record()
        role = next(role for role in ("lin", "rival") if f"varbank_{role}" == options.cell)
        bank = getattr(record, role)
        if bank.arrangement != "O":
            raise BreakdownError(f"{options.cell} is not an offset-biased bank")
        units = {index + 1: (fingers, tap) for index, (fingers, tap) in enumerate(zip(bank.fingers, bank.taps))}
        scale, nodes, couplings = read_ext(ext)
        found, tank = carriers(scale, nodes, couplings, read_labels(netlist), coefficients())
        corner = sizing.corners()[0]
        taps = {unit: corner.tap(tap) for unit, (_, tap) in units.items()}
        excess = junctions(fingers(netlist), taps, out / "junctions", corner.libraries())
        add_junctions(found, excess)
        model = sizing.unit_parasitics()
        text = table(found, tank, {unit: fingers for unit, (fingers, _) in units.items()},
                     {"fixed": model.fixed * 1e15, "finger": model.finger * 1e15, "source": sizing.SOURCE_WIRING * 1e15})
    except (BreakdownError, spice.SpiceError, sizing.SizingError, varbank.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (out / "breakdown.md").write_text(text)
    print(text)
    print(f"wrote {out / 'breakdown.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
