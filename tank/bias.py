# ----------------------------------------------------------------------------
# bias.py : supply pushing and ladder noise of the linearized banks
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure

ROOT      = Path(__file__).resolve().parent.parent
RECORD    = ROOT / "design" / "varbank.toml"
BANKS     = ("varbank_lin", "varbank_rival")
RULE      = "* " + "-" * 76

MIDDLE    = 0.6
STEP      = 0.01
FREQUENCY = 1e9
OFFSET    = 1e6
HOLD      = 10
OPEN      = 1e15
SUM_TOLERANCE = 1e-5      # of the summed terms' magnitudes
SHUT      = 1e-3
BOLTZMANN = 1.380649e-23

# Loop-filter resistor of the vco bench, in a circuit of its own
LOOP_FILTER = "$ROOT/benches/filter.cir"

# Bench nodes on the pins G SD VDD VSS in each arrangement
HOOKUP = {"A": "tank tune vdd 0", "O": "tune tank vdd 0"}


class BiasError(ValueError):
    pass


def number(value):
    """A value as a deck writes it, 1e9 rather than 1e+09."""
    return f"{value:g}".replace("e+0", "e").replace("e+", "e").replace("e-0", "e-")


# ----------------------------------------------------------------------------
# Biased nets
# ----------------------------------------------------------------------------

def bank_record(record, cell):
    """The arrangement and units of one linearized bank, from the sizing record."""
    if cell not in BANKS:
        raise BiasError(f"no linearized bank named {cell}; the banks are {', '.join(BANKS)}")
    try:
        data = tomllib.loads(Path(record).read_text())
        units = data["rival" if cell == "varbank_rival" else "lin"]
        arrangement, taps = units["arrangement"], units["taps"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BiasError(f"cannot read the units of {cell} from {record}: {error}") from None
    if arrangement not in HOOKUP:
        raise BiasError(f"{record}: {cell} has arrangement {arrangement!r}, which has no hookup; "
                        f"the hookups are {', '.join(HOOKUP)}")
    return arrangement, taps


def biased_nets(record, cell):
    """The labelled nets of a bank that the ladder biases, in lower case as the benches reach them.

    In A a body net is named after the first unit on its tap, and a unit on
    the 0 V tap sits on VSS. In O every unit has its own S<k> and B<k>."""
    arrangement, taps = bank_record(record, cell)
    if arrangement == "O":
        return [f"s{index}" for index in range(1, len(taps) + 1)] + [f"b{index}" for index in range(1, len(taps) + 1)]
    first = {}
    for index, tap in enumerate(taps, start=1):
        first.setdefault(tap, index)
    return [f"b{index}" for tap, index in first.items() if tap > 0]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def capacitance_lines(name):
    """Control lines that take the .ac C at 1 GHz into the constant plot."""
    return [f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}",
            f"let const.{name} = -imag(i(v_tank)) / (2 * pi * {number(FREQUENCY)})",
            "destroy all"]


def header(bench, title, cell, arrangement, wells=True):
    lines = [f"* {bench} : {title}", RULE, "",
             "* Written by tank.compare from design/varbank.toml; edit tank/bias.py, not this deck.", ""]
    if wells:
        lines += ["* Extraction leaves out the island wells", f".include $ROOT/cells/{cell}.wells.spice", ""]
    lines += [".csparam rail = {vdd}", ""]
    if arrangement == "O":
        lines += ["* The tank drives the source-drain pin through the couplers; the tuning line drives the gates."]
    lines += [f"xdut   {HOOKUP[arrangement]} {cell}",
              "v_rail vdd  0    dc {vdd}",
              "v_tank tank 0    dc {vreg} ac 1",
              f"v_tune tune 0    dc {number(MIDDLE)}",
              ""]
    return lines


def pushing_deck(bench, cell, arrangement, nets, wells=True):
    """The supply-pushing deck: C and the biased nets' DC at the rail +-STEP, and C at the tune +-STEP."""
    lines = header(bench, f"supply pushing of {cell} at {number(MIDDLE)} V and {FREQUENCY / 1e9:g} GHz",
                   cell, arrangement, wells)
    names = ["step", "c_mid", "c_rail_low", "c_rail_high", "c_tune_low", "c_tune_high"]
    names += [f"v_{net}_{side}" for net in nets for side in ("low", "high")]
    lines += [".control", "set filetype = ascii", f"let step = {number(STEP)}"]
    lines += ["", "* Vectors of the raw file"] + [f"let {name} = 0" for name in names[1:]]
    lines += [""] + capacitance_lines("c_mid")

    for side, sign in (("low", "-"), ("high", "+")):
        lines += ["", f"let volts = rail {sign} step", "alter v_rail dc = $&volts", "op"]
        lines += [f"let const.v_{net}_{side} = v(xdut.{net})" for net in nets]
        lines += ["destroy all"] + capacitance_lines(f"c_rail_{side}")
    lines += ["", "alter v_rail dc = $&rail"]

    for side, sign in (("low", "-"), ("high", "+")):
        lines += ["", f"let volts = {number(MIDDLE)} {sign} step", "alter v_tune dc = $&volts"]
        lines += capacitance_lines(f"c_tune_{side}")
    lines += ["", "setplot const", f"write pushing.raw {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(bench, cell, arrangement, nets, wells=True):
    """The ladder-noise deck: held sensitivities at 1 GHz, then .noise at 1 MHz of their weighted sum.

    A last .noise takes the loop filter's density, against which the ladder's share is taken."""
    lines = header(bench, f"tune-referred ladder noise of {cell} at {OFFSET / 1e6:g} MHz",
                   cell, arrangement, wells)
    lines += [f"* Hold each biased net at its DC through {number(HOLD)} H, which is open at both frequencies,",
              f"* and a resistor that alter switches between {number(OPEN)} and {number(SHUT)} ohm."]
    lines += columns([(f"l_hold_{net}", f"xdut.{net}", f"lead_{net}", f"{number(HOLD)}") for net in nets]
                     + [(f"r_hold_{net}", f"lead_{net}", f"hold_{net}", f"{number(OPEN)}") for net in nets]
                     + [(f"v_hold_{net}", f"hold_{net}", "0", "dc 0") for net in nets])
    lines += ["", "* Weighted sum of the nets' voltages; alter sets each gain"]
    chain = ["0"] + [f"sum_{net}" for net in nets]
    lines += columns([(f"e_sum_{net}", chain[index + 1], chain[index], f"xdut.{net} 0 0")
                      for index, net in enumerate(nets)])

    names = ["step", "c_mid", "c_tune_low", "c_tune_high", "c_rail_low", "c_rail_high"]
    names += [f"c_{net}_{side}" for net in nets for side in ("low", "high")]
    names += [f"gain_{net}" for net in nets] + [f"v_{net}" for net in nets] + ["sum"]
    lines += ["", ".control", "set filetype = ascii", f"let step = {number(STEP)}", f"let middle = {number(MIDDLE)}"]
    lines += ["", "* Vectors of the raw file"] + [f"let {name} = 0" for name in names[1:]]
    lines += ["", "* Hold every net at its own operating point", "op"] + [f"let const.v_{net} = v(xdut.{net})" for net in nets] + ["destroy all"]
    lines += [f"alter v_hold_{net} dc = $&v_{net}" for net in nets]
    lines += [f"alter r_hold_{net} r = {number(SHUT)}" for net in nets]
    lines += [""] + capacitance_lines("c_mid")

    steps = [("tune", "v_tune", "middle"), ("rail", "v_rail", "rail")]
    steps += [(net, f"v_hold_{net}", f"v_{net}") for net in nets]
    for name, source, centre in steps:
        for side, sign in (("low", "-"), ("high", "+")):
            lines += ["", f"let volts = {centre} {sign} step", f"alter {source} dc = $&volts"]
            lines += capacitance_lines(f"c_{name}_{side}")
        lines += [f"alter {source} dc = $&{centre}"]

    lines += ["", "* Gains of the sum, then release the nets"]
    lines += [f"let gain_{net} = (c_{net}_high - c_{net}_low) / (c_tune_high - c_tune_low)" for net in nets]
    lines += [f"alter e_sum_{net} gain = $&gain_{net}" for net in nets]
    lines += [f"alter r_hold_{net} r = {number(OPEN)}" for net in nets]

    lines += ["", "* Read the sum at the operating point, which shows that every gain took effect", "op",
              f"let const.sum = v({chain[-1]})", "destroy all"]
    lines += ["", "setplot const", f"write noise.raw {' '.join(names)}"]
    lines += ["", "* Two points, since ngspice keeps each device's share only with a summary",
              f"noise v({chain[-1]}) v_tank lin 2 {number(OFFSET)} {number(OFFSET * 1.001)} 1",
              "setplot noise1", "write spectrum.raw"]
    lines += ["", "* Loop-filter density at the offset, the reference of the ladder's share. Its",
              "* circuit holds the typical rppd at 27 C whatever the corner, as in the vco bench."]
    lines += [f"source {LOOP_FILTER}",
              f"noise v(filter) v_reference lin 1 {number(OFFSET)} {number(OFFSET)}",
              "write filter.raw onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]) - 1)]
    return [" ".join([word.ljust(width) for word, width in zip(row, widths)] + [row[-1]]) for row in rows]


BENCHES = {"pushing": pushing_deck, "laddernoise": noise_deck}


def bench_name(kind, cell):
    return kind + ("rival" if cell == "varbank_rival" else "")


def decks(record=RECORD):
    """{bench: deck text} of both benches of both banks, each in the hookup of its arrangement."""
    found = {}
    for cell in BANKS:
        arrangement, _ = bank_record(record, cell)
        nets = biased_nets(record, cell)
        for kind, deck in BENCHES.items():
            name = bench_name(kind, cell)
            found[name] = deck(name, cell, arrangement, nets)
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def scalar(vectors, name, source):
    if name not in vectors:
        raise BiasError(f"{source} holds no vector {name}")
    values = np.real(np.atleast_1d(vectors[name]))
    if values.size != 1 or not math.isfinite(values[0]):
        raise BiasError(f"{source}: {name} is not one finite number")
    return float(values[0])


def difference(vectors, name, source, step):
    """Central difference of the pair name_low, name_high over 2 step."""
    return (scalar(vectors, f"{name}_high", source) - scalar(vectors, f"{name}_low", source)) / (2 * step)


def held_nets(vectors, nets, source, prefix):
    """Checks that the data holds exactly the expected nets, as vectors prefix<net> or prefix<net>_<side>."""
    pattern = re.compile(rf"^{prefix}([bs]\d+)(?:_|$)")
    found = sorted({match[1] for match in map(pattern.match, vectors) if match})
    if found != sorted(nets):
        raise BiasError(f"{source} holds the nets {', '.join(found) or 'none'}, where the record gives "
                        f"{', '.join(nets)}; rerun python -m tank.compare to write the decks from the record")


def pushing_figures(vectors, nets, source="pushing.raw"):
    """Supply pushing in %/V and against the tuning slope, and each net's DC follow of the rail."""
    held_nets(vectors, nets, source, "v_")
    step = scalar(vectors, "step", source)
    middle = scalar(vectors, "c_mid", source)
    rail = difference(vectors, "c_rail", source, step)
    tune = difference(vectors, "c_tune", source, step)
    if middle <= 0:
        raise BiasError(f"{source}: the mid-tune C is {middle}, not positive")
    if tune == 0:
        raise BiasError(f"{source}: C does not move with the tuning line, so no ratio can be taken")
    figures = {"pushing_pct": 100 * rail / middle, "pushing_ratio": rail / tune, "cmid_ff": middle * 1e15}
    for net in nets:
        figures[f"follow_{net}"] = difference(vectors, f"v_{net}", source, step)
    return figures


def offset_point(spectrum, source, offset=OFFSET):
    """Index of the one point of a noise spectrum at the offset."""
    if "frequency" not in spectrum or "onoise_spectrum" not in spectrum:
        raise BiasError(f"{source} holds no noise spectrum")
    frequency = np.real(spectrum["frequency"])
    found = np.flatnonzero(np.abs(frequency - offset) <= 1e-6 * offset)
    if found.size != 1:
        raise BiasError(f"{source} has no point at {offset:g} Hz")
    return found[0]


def device_shares(spectrum, source="spectrum.raw", offset=OFFSET):
    """Each device's output noise density at the offset, {device: V/sqrt(Hz)}, and the total.

    ngspice lists a device as onoise_<device> and each of its generators as
    onoise_<device>_<generator>; only the former are taken."""
    point = offset_point(spectrum, source, offset)
    names = {name for name in spectrum if name.startswith("onoise_") and name != "onoise_spectrum"}
    shares = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:end]) in names for end in range(2, len(parts))):
            continue
        value = float(np.real(spectrum[name][point]))
        if not (math.isfinite(value) and value >= 0):
            raise BiasError(f"{source}: {name} is {value} at {offset:g} Hz")
        shares[name[len("onoise_"):]] = value
    total = float(np.real(spectrum["onoise_spectrum"][point]))
    if not shares or not math.isfinite(total):
        raise BiasError(f"{source} holds no device's noise at {offset:g} Hz")
    summed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if not math.isclose(summed, total, rel_tol=0.01):
        raise BiasError(f"{source}: the devices' shares add to {summed:.4g} V/sqrt(Hz), not the total {total:.4g}")
    return shares, total


def is_resistor(device, cell="xdut"):
    """A resistor of the bank: an R element, or the element NR<n> inside a kit resistor such as rppd."""
    kind, _, path = device.partition(".")
    if not path.startswith(cell + "."):
        return False
    return kind == "r" or (kind == "n" and path.rsplit(".", 1)[-1].startswith("nr"))


def noise_figures(vectors, spectrum, nets, source="noise.raw"):
    """Tune-referred noise of the bank's resistors and of every source, and each held sensitivity."""
    held_nets(vectors, nets, source, "c_")
    step = scalar(vectors, "step", source)
    tune = difference(vectors, "c_tune", source, step)
    if tune == 0:
        raise BiasError(f"{source}: C does not move with the tuning line, so no gain can be taken")
    figures = {}
    expected, scale = 0.0, 0.0
    for net in nets:
        gain = difference(vectors, f"c_{net}", source, step) / tune
        used = scalar(vectors, f"gain_{net}", source)
        if not math.isclose(gain, used, rel_tol=1e-6, abs_tol=1e-12):
            raise BiasError(f"{source}: the deck set gain_{net} = {used:.6g}, where its C steps give {gain:.6g}")
        figures[f"gain_{net}"] = gain
        expected += gain * scalar(vectors, f"v_{net}", source)
        scale += abs(gain * scalar(vectors, f"v_{net}", source))
    figures["gain_vdd"] = difference(vectors, "c_rail", source, step) / tune
    summed = scalar(vectors, "sum", source)
    # Judge against the terms' own size, since the printed gains carry eight
    # digits and terms of both signs can cancel in the sum
    if abs(summed - expected) > SUM_TOLERANCE * scale + 1e-9:
        raise BiasError(f"{source}: the summing chain reads {summed:.6g} V at the operating point, where its "
                        f"gains give {expected:.6g} V, so a gain did not take effect")

    shares, total = device_shares(spectrum)
    ladder = math.sqrt(sum(value ** 2 for device, value in shares.items() if is_resistor(device)))
    if ladder == 0:
        raise BiasError("spectrum.raw holds no resistor of the bank")
    figures["ladder_noise_nv"] = ladder * 1e9
    figures["total_noise_nv"] = total * 1e9
    return figures


def share_figures(spectrum, ladder_nv, source="filter.raw", offset=OFFSET):
    """The loop filter's density and the ladder's share against it, in nV/sqrt(Hz) and dB.

    A share of 0 dB means that the ladder moves C as much as the loop filter."""
    point = offset_point(spectrum, source, offset)
    density = float(np.real(spectrum["onoise_spectrum"][point]))
    if not (math.isfinite(density) and density > 0):
        raise BiasError(f"{source}: the loop-filter density is {density} at {offset:g} Hz, not positive")
    if not (math.isfinite(ladder_nv) and ladder_nv > 0):
        raise BiasError(f"the ladder's density is {ladder_nv} nV/sqrt(Hz), not positive")
    filter_nv = density * 1e9
    return {"filter_nv": filter_nv, "ladder_share_db": 20 * math.log10(ladder_nv / filter_nv)}


def hand_density(ohms, farads, gain, celsius=27.0, offset=OFFSET):
    """Tune-referred density of one net fed through R with C to AC ground, in V/sqrt(Hz)."""
    thermal = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms)
    return abs(gain) * thermal / abs(1 + 2j * math.pi * offset * ohms * farads)


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

def post(kind, argv):
    """A post script: figures of the deck's raw files in $SIGNOFF_DIR as "name = value" lines, or 1 on error.

    argv names the bank and optionally the record."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not argv or argv[0] not in BANKS:
        print(f"error: name the bank, one of {', '.join(BANKS)}", file=sys.stderr)
        return 1
    record = Path(argv[1]) if len(argv) > 1 else RECORD
    try:
        nets = biased_nets(record, argv[0])
        if kind == "pushing":
            figures = pushing_figures(measure.read_raw(folder / "pushing.raw"), nets)
        else:
            figures = noise_figures(measure.read_raw(folder / "noise.raw"),
                                    measure.read_raw(folder / "spectrum.raw"), nets)
            figures |= share_figures(measure.read_raw(folder / "filter.raw"), figures["ladder_noise_nv"])
    except (BiasError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0
