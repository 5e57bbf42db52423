# ----------------------------------------------------------------------------
# sizing.py : sizing study of the varactor banks
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, program, spice
from .primitives import segment_ohms

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "varbank.toml"
EXTRACTION = ROOT / "design" / "offset_extraction.toml"
LIMITS = ROOT / "signoff" / "varbank.limits.toml"
BUILD  = ROOT / "build" / "sizing"

VTH_SHIFT = "Vth-shift test failed"


# ----------------------------------------------------------------------------
# Study settings
# ----------------------------------------------------------------------------

VSB            = tuple(round(-0.3 + 0.1 * index, 3) for index in range(17))
FORWARD        = 0.3          # V, most forward bias of any junction
FIT_TOLERANCE  = 0.005        # V, fitted against simulated Vth shift
DRAIN          = 0.05         # V, drain above source in the Vth sweep
SQUARE_CURRENT = 100e-9       # A per W/L square at threshold
SWING          = 0.35         # V, Va that sized the banks, under the 0.36 V of the junction benches
FINGER_WIDTH   = 2.0          # um
TOTAL_FINGERS  = 108          # the initial bank's width, kept for every candidate
LENGTHS        = (0.15, 0.18, 0.22, 0.26, 0.30)
UNIT_LENGTH    = 0.22         # um, the unit of the thesis recipe
UNIT_FINGERS   = 18           # fingers of that unit
FREQUENCIES    = (1e9, 5e9)

# Tank-net wiring of the initial varbank_lin: 90.3 fF over 108 fingers, read
# from signoff's capacitance extraction of the G net.
WIRING = 0.836e-15            # F per finger

# Ladder of the record: 50 rppd segments of 0.5 x 3.4 um on the 1.2 V rail
RAIL        = 1.2
SEGMENTS    = 50
SEGMENT     = (0.5, 3.4)      # um

# Bodies of arrangement A hang on ladder taps of about 20 kohm and follow the
# tank through gate and wiring capacitance. In the junction bench's transient
# of the drawn varbank_lin at ff_cold, a 0.3 V swing lifts a body's peak
# 20 mV above its tap at 1 GHz, and up to 27 mV at 5 GHz, where the figure
# moves with the time step.
BODY_SHARE  = 0.09            # peak body rise per volt of tank swing

# Arrangement O: coupling cmim per finger and one feed resistor per net. The
# first drawn varbank_rival put about 18 fF of wiring on each 18-finger unit's
# source-drain net and 15 fF on its body net, to nets at AC ground.
SOURCE_WIRING = 1.0e-15       # F per finger
BODY_WIRING   = 0.8e-15       # F per finger
COUPLINGS   = (30e-15, 60e-15, 120e-15)
CMIM_AREA   = 1.5e-15         # F/um2
CMIM_EDGE   = 0.04e-15        # F/um

# Shelves of the offset-biased layout: couplers side by side, the upper
# shelf over the feed strings, fitted to the drawn banks in um
SHELF_GAP    = 1.0
SHELF_MARGIN = 8.96
SHELF_BASE   = 32.0
FEED        = (10, 0.5, 20.0) # rppd segments, width and length in um

# Island of a nine-finger half-unit at L = 0.22 um, from tank.primitives
ISLAND = (5.1, 9.02)          # um

CROSSINGS = [
    # slow MOS with fast passives, and fast MOS with slow passives on the low supply
    dict(name="slow_cold", process="ss", vdd=1.08, vreg=1.17, temp=-40, res="bcs", cap="bcs"),
    dict(name="fast_hot",  process="ff", vdd=1.08, vreg=1.17, temp=125, res="wcs", cap="wcs"),
]

# Slow cold transistors on the high rail, where every tap sits highest and
# the threshold too, with the passives at either corner
HIGH_RAIL = [
    dict(name="slow_cold_high",     process="ss", vdd=1.32, vreg=1.23, temp=-40, res="bcs", cap="bcs"),
    dict(name="slow_cold_high_wcs", process="ss", vdd=1.32, vreg=1.23, temp=-40, res="wcs", cap="wcs"),
]


class SizingError(RuntimeError):
    pass


class VthShiftError(SizingError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vreg: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def libraries(self):
        return spice.corner_libraries(self.process, self.res, self.cap)

    def tap(self, volts):
        """A ladder tap at this corner's rail, given at the nominal rail."""
        return volts * self.vdd / RAIL


def corners(path=LIMITS):
    """The locked corners, tt first."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners from {path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                                vreg=float(entry["params"]["vreg"]), temp=float(entry["temp"]),
                                res=entry.get("res", "typ"), cap=entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: corner {entry.get('name')!r} lacks {error}") from None
    if not found or found[0].name != "tt":
        raise SizingError(f"{path} must list the tt corner first")
    return found


def crossings():
    return [Corner(**entry) for entry in CROSSINGS]


def high_rail():
    return [Corner(**entry) for entry in HIGH_RAIL]


# ----------------------------------------------------------------------------
# Vth against VSB
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Fit:
    vth0: float
    gamma: float
    phi: float          # 2 phi_F
    worst: float        # largest shift error, V


def sweep_biases(vsb_values, source=0.0, drain=DRAIN):
    """Source, drain and body voltage of each point of the Vth sweep."""
    points = []
    for vsb in vsb_values:
        body = source - vsb
        points.append((vsb, source, source + drain, body))
    return points


def refuse_forward(points):
    """Raises the Vth-shift failure when any point puts the body more than FORWARD forward."""
    forward, vsb = max((body - min(source, drain), vsb) for vsb, source, drain, body in points)
    if forward > FORWARD + 1e-9:
        raise VthShiftError(f"{VTH_SHIFT}: the sweep would put the body {forward:.2f} V forward "
                            f"at VSB = {vsb:+.1f} V, over the {FORWARD} V allowed")


def vth_deck(corner, length, points):
    threshold = SQUARE_CURRENT * FINGER_WIDTH / length
    lines = [f"* Vth against VSB, one finger, {corner.name}",
             corner.libraries(),
             f".temp {corner.temp:g}",
             f"vd drain 0 dc {points[0][2]:g}",
             f"vs source 0 dc {points[0][1]:g}",
             f"vb body 0 dc {points[0][3]:g}",
             "vg gate 0 dc 0",
             f"xm drain gate source body sg13_lv_nmos w={FINGER_WIDTH:g}u l={length:g}u ng=1 rfmode=1 pre_layout=0",
             ".control"]
    for index, (_, source, drain, body) in enumerate(points):
        lines += [f"alter vs dc = {source:g}",
                  f"alter vd dc = {drain:g}",
                  f"alter vb dc = {body:g}",
                  f"dc vg {source:g} {source + 1.6:g} 0.002",
                  "let drain_current = -i(vd)",
                  f"meas dc gate_{index} when drain_current = {threshold:g} cross=1",
                  f"let vth_{index} = gate_{index} - {source:g}",
                  f"print vth_{index}"]
    lines += ["echo finished = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_vth(corner, length, folder):
    """Constant-current Vth of one finger at each VSB of the sweep."""
    points = sweep_biases(VSB)
    refuse_forward(points)
    names = [f"vth_{index}" for index in range(len(points))]
    try:
        found = spice.run(vth_deck(corner, length, points), folder, f"vth_{corner.name}", names)
    except spice.SpiceError as error:
        raise VthShiftError(f"{VTH_SHIFT}: {error}") from None
    return np.array([point[0] for point in points]), np.array([found[name] for name in names])


def fit_body_effect(vsb, vth):
    """Least-squares Vth0, gamma and 2 phi_F of Vth = Vth0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF))."""
    vsb, vth = np.asarray(vsb, float), np.asarray(vth, float)
    if vsb.size < 3 or vsb.shape != vth.shape or not np.all(np.isfinite(vth)):
        raise SizingError("the body-effect fit needs three or more finite Vth points")

    def solve(phi):
        term = np.sqrt(phi + vsb) - math.sqrt(phi)
        matrix = np.column_stack([np.ones_like(vsb), term])
        (vth0, gamma), *_ = np.linalg.lstsq(matrix, vth, rcond=None)
        error = vth0 + gamma * term - vth
        return float(error @ error), vth0, gamma

    # Linear in Vth0 and gamma for a given 2 phi_F, so scan 2 phi_F and refine
    low = max(0.05, -vsb.min() + 1e-3)
    scan = np.linspace(low, 3.0, 600)
    errors = [solve(phi)[0] for phi in scan]
    best = int(np.argmin(errors))
    left, right = scan[max(best - 1, 0)], scan[min(best + 1, len(scan) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first, second = right - golden * (right - left), left + golden * (right - left)
        if solve(first)[0] < solve(second)[0]:
            right = second
        else:
            left = first
    phi = (left + right) / 2
    _, vth0, gamma = solve(phi)
    return Fit(float(vth0), float(gamma), float(phi), 0.0)


def shift_errors(vsb, vth, fit):
    """Simulated shift from VSB = 0 against the fitted one, at each point."""
    vsb, vth = np.asarray(vsb, float), np.asarray(vth, float)
    zero = np.flatnonzero(np.abs(vsb) < 1e-9)
    if zero.size != 1:
        raise SizingError("the Vth sweep must hold VSB = 0 once")
    simulated = vth - vth[zero[0]]
    fitted = fit.gamma * (np.sqrt(fit.phi + vsb) - math.sqrt(fit.phi))
    return simulated - fitted


def check_vth_shift(corner, vsb, vth):
    """The Vth-shift test on one corner's sweep; returns the fit or raises VthShiftError."""
    vsb, vth = np.asarray(vsb, float), np.asarray(vth, float)
    steps = np.diff(vth)
    if np.any(steps <= 0):
        index = int(np.argmin(steps))
        raise VthShiftError(f"{VTH_SHIFT}: at {corner}, Vth does not rise from VSB = {vsb[index]:+.1f} V "
                            f"to {vsb[index + 1]:+.1f} V ({vth[index]:.4f} to {vth[index + 1]:.4f} V)")
    fit = fit_body_effect(vsb, vth)
    errors = shift_errors(vsb, vth, fit)
    index = int(np.argmax(np.abs(errors)))
    fit.worst = float(abs(errors[index]))
    if fit.worst > FIT_TOLERANCE:
        raise VthShiftError(f"{VTH_SHIFT}: at {corner}, the fit misses the shift at VSB = {vsb[index]:+.1f} V "
                            f"by {1e3 * fit.worst:.1f} mV, over {1e3 * FIT_TOLERANCE:.0f} mV")
    return fit


def vth_shift_test(length=UNIT_LENGTH, folder=BUILD / "vth"):
    """Sweeps, fits and checks Vth against VSB at every locked corner."""
    fits, sweeps = {}, {}
    for corner in corners():
        vsb, vth = simulate_vth(corner, length, Path(folder) / corner.name)
        fits[corner.name] = check_vth_shift(corner.name, vsb, vth)
        sweeps[corner.name] = (vsb, vth)
    return fits, sweeps


# ----------------------------------------------------------------------------
# Unit C-V families
# ----------------------------------------------------------------------------

# A family is one finger per tap, every finger on its own tank source, so that
# one deck gives the C(V) of each tap at once. Taps are given at the nominal
# rail and follow the corner's rail, as the ladder's do.

@dataclasses.dataclass(frozen=True)
class Family:
    arrangement: str
    corner: Corner
    length: float
    taps: tuple             # V at the nominal rail
    coupling: float = 0.0   # F per finger, arrangement O only
    tied: bool = False      # arrangement O with each body on its source-drain net
    without: str = ""       # parasitic left out: coupler, well or wiring


def node_volts(node):
    """A ladder node's tap at the nominal rail."""
    return round(RAIL * node / SEGMENTS, 6)


def feed_ohms():
    segments, width, length = FEED
    return segments * segment_ohms(width, length)


def well_finger():
    """dpwdnw size whose bottom and edge equal one finger's share of a half-unit island."""
    width, height = ISLAND
    return width + 2.1, height + 2.1, 1.0 / 9


def finger_line(name, drain, gate, source, body, length):
    return (f"x{name} {drain} {gate} {source} {body} sg13_lv_nmos "
            f"w={FINGER_WIDTH:g}u l={length:g}u ng=1 rfmode=1 pre_layout=0")


def family_circuit(family):
    """Netlist lines of every setting's finger, its tank source and its parasitics."""
    corner, lines, nodesets = family.corner, [], []
    if family.without not in ("", "coupler", "well", "wiring"):
        raise SizingError(f"no parasitic named {family.without!r} to leave out")
    wired = family.without != "wiring"
    for index, tap in enumerate(family.taps):
        volts = corner.tap(tap)
        tank = f"tank{index}"
        if wired:
            lines.append(f"c_wire{index} {tank} 0 {WIRING:g}")
        if family.arrangement == "A":
            lines += [f"v_tank{index} {tank} 0 dc {corner.vreg:g} ac 1",
                      f"v_body{index} body{index} 0 dc {volts:g}",
                      finger_line(f"m{index}", "tune", tank, "tune", f"body{index}", family.length)]
        elif family.arrangement == "C":
            lines += [f"v_tank{index} {tank} 0 dc {corner.vreg / 2:g} ac 1",
                      f"v_body{index} body{index} 0 dc {volts:g}",
                      finger_line(f"m{index}", tank, "tune", tank, f"body{index}", family.length)]
        elif family.arrangement == "O":
            # One finger's share of the unit's cmim, feeds and island well
            share = UNIT_FINGERS
            side = cmim_side(family.coupling)
            width, height, part = well_finger()
            body = f"drain{index}" if family.tied else f"body{index}"
            coupler = (f"c_coupling{index} {tank} drain{index} 1n" if family.without == "coupler"
                       else f"x_coupling{index} {tank} drain{index} cap_cmim w={side:.4g}u l={side:.4g}u")
            lines += [f"v_tank{index} {tank} 0 dc {corner.vreg:g} ac 1",
                      coupler,
                      f"v_tap{index} tap{index} 0 dc {volts:g}",
                      f"r_drain{index} drain{index} tap{index} {feed_ohms() * share:g}"]
            if not family.tied:
                lines.append(f"r_body{index} body{index} tap{index} {feed_ohms() * share:g}")
            if family.without != "well":
                lines.append(f"x_well{index} {body} vdd dpwdnw w={width:g}u l={height:g}u mf={part:.6g}")
            if wired:
                lines += [f"c_source{index} drain{index} 0 {SOURCE_WIRING:g}",
                          f"c_body{index} {body} 0 {BODY_WIRING:g}"]
            lines.append(finger_line(f"m{index}", f"drain{index}", "tune", f"drain{index}", body, family.length))
            nodesets += [f"v(drain{index})={volts:g}"] + ([] if family.tied else [f"v(body{index})={volts:g}"])
        else:
            raise SizingError(f"unknown arrangement {family.arrangement!r}")
    lines += [f"v_rail vdd 0 dc {corner.vdd:g}", "v_tune tune 0 dc 'tune'"]
    if nodesets:
        # The well diode has a second DC solution far below the rail; start at the taps.
        lines.append(".nodeset " + " ".join(nodesets))
    return lines


def family_deck(family):
    corner = family.corner
    lines = [f"* C-V family, arrangement {family.arrangement}, {corner.name}, L = {family.length:g} um",
             corner.libraries(),
             f".temp {corner.temp:g}", ".param tune = 0.1"]
    lines += family_circuit(family)
    lines.append(".control")
    for point, volts in enumerate(measure.GRID):
        lines += [f"alterparam tune = {volts:g}", "reset", "ac lin 1 1e9 1e9"]
        for index in range(len(family.taps)):
            lines += [f"let c1_{index}_{point} = -imag(i(v_tank{index}))/(2*pi*1e9)",
                      f"print c1_{index}_{point}"]
        lines.append("ac lin 1 5e9 5e9")
        for index in range(len(family.taps)):
            lines += [f"let c5_{index}_{point} = -imag(i(v_tank{index}))/(2*pi*5e9)",
                      f"let g5_{index}_{point} = -real(i(v_tank{index}))",
                      f"print c5_{index}_{point} g5_{index}_{point}"]
    lines += ["echo finished = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def junction_deck(family, tunes=(0.1, 0.6, 1.1), step="1p"):
    """Settled transient of arrangement O's fingers with the tank swinging by SWING.

    Prints the most forward instantaneous bias of each finger's source-drain to
    body and body to nBuLay junctions."""
    corner = family.corner
    lines = [f"* junctions under swing, arrangement O, {corner.name}, L = {family.length:g} um",
             corner.libraries(), f".temp {corner.temp:g}", ".param tune = 0.1"]
    # Drive each tank through 10 ohm, which keeps the cmim's 55 mohm from
    # stalling the first time steps against an ideal source.
    for line in family_circuit(family):
        if line.startswith("v_tank"):
            name, node = line.split()[:2]
            lines.append(f"r_source{node[4:]} {node}_source {node} 10")
            line = f"{name} {node}_source 0 dc {corner.vreg:g} sin({corner.vreg:g} {SWING:g} 5e9)"
        lines.append(line)
    lines.append(".control")
    for point, volts in enumerate(tunes):
        # A 1 ps first step; at 4 ps some fingers stall at the start
        lines += [f"alterparam tune = {volts:g}", "reset", f"tran {step} 3n"]
        for index in range(len(family.taps)):
            lines += [f"let sd_{index} = v(body{index}) - v(drain{index})",
                      f"let well_{index} = v(body{index}) - v(vdd)",
                      f"meas tran sd_{index}_{point} max sd_{index} from=2n to=3n",
                      f"meas tran well_{index}_{point} max well_{index} from=2n to=3n"]
    lines += ["echo finished = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(tunes)


def ladder_deck(corner):
    width, length = SEGMENT
    lines = [f"* ladder current, {corner.name}", corner.libraries(), f".temp {corner.temp:g}",
             f"v_rail node{SEGMENTS} 0 dc {corner.vdd:g}"]
    for index in range(SEGMENTS):
        low = "0" if index == 0 else f"node{index}"
        lines.append(f"x_segment{index} node{index + 1} {low} 0 rppd w={width:g}u l={length:g}u b=0")
    lines += [".control", "op", "let i_ladder = -i(v_rail)*1e6", "print i_ladder",
              "echo finished = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulation runs
# ----------------------------------------------------------------------------

def cached_run(deck, folder, name, wants=()):
    """spice.run, skipped when the same deck already ran in folder."""
    folder = Path(folder)
    digest = hashlib.sha256(deck.encode()).hexdigest()
    cache = folder / f"{name}.json"
    if cache.is_file():
        stored = json.loads(cache.read_text())
        if stored.get("deck") == digest and all(want.lower() in stored["values"] for want in wants):
            return stored["values"]
    found = spice.run(deck, folder, name, wants)
    cache.write_text(json.dumps({"deck": digest, "values": found}))
    return found


def family_name(family):
    coupling = f"_{family.coupling * 1e15:g}f" if family.arrangement == "O" else ""
    coupling += "_tied" if family.tied else ""
    coupling += f"_no_{family.without}" if family.without else ""
    digest = hashlib.sha256(repr(family.taps).encode()).hexdigest()[:8]
    return f"{family.arrangement}_{family.corner.name}_{family.length:g}{coupling}_{digest}"


def run_family(family, folder):
    """{tap: (C at 1 GHz, C at 5 GHz, G at 5 GHz)} over the grid, per finger."""
    name = family_name(family)
    points = range(len(measure.GRID))
    wants = [f"{kind}_{index}_{point}" for index in range(len(family.taps))
             for point in points for kind in ("c1", "c5", "g5")]
    found = cached_run(family_deck(family), Path(folder) / name, "family", wants)
    table = {}
    for index, tap in enumerate(family.taps):
        table[tap] = np.array([[found[f"{kind}_{index}_{point}"] for point in points]
                               for kind in ("c1", "c5", "g5")])
    return table


def run_junctions(family, folder):
    """{tap: most forward bias} of arrangement O under the tank swing."""
    deck, count = junction_deck(family)
    wants = [f"{kind}_{index}_{point}" for index in range(len(family.taps))
             for point in range(count) for kind in ("sd", "well")]
    try:
        found = cached_run(deck, Path(folder) / family_name(family), "junction", wants)
    except spice.SpiceError as error:
        # Rerun at 0.5 ps where ngspice stalls at the first step, as it does on
        # a few long fingers at 1 ps; any other failure stands.
        if "timestep too small" not in str(error).lower():
            raise
        deck, count = junction_deck(family, step="0.5p")
        found = cached_run(deck, Path(folder) / family_name(family), "junction_fine", wants)
    return {tap: max(found[f"{kind}_{index}_{point}"] for point in range(count) for kind in ("sd", "well"))
            for index, tap in enumerate(family.taps)}


def run_ladder(corner, folder):
    return cached_run(ladder_deck(corner), Path(folder) / f"ladder_{corner.name}", "ladder", ["i_ladder"])["i_ladder"]


def jobs():
    """Parallel ngspice runs, one thread each; SIZING_JOBS overrides the count."""
    return max(1, int(os.environ.get("SIZING_JOBS", min(6, os.cpu_count() or 1))))


def run_all(tasks):
    """Runs (function, argument, folder) tasks in parallel; returns results in order."""
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs()) as pool:
        futures = [pool.submit(function, argument, folder) for function, argument, folder in tasks]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Unit:
    fingers: int
    length: float
    tap: float              # V at the nominal rail; body tap in A and C, source-drain and body tap in O


@dataclasses.dataclass(frozen=True)
class Candidate:
    arrangement: str
    units: tuple
    coupling: float = 0.0   # F per finger, arrangement O only


@dataclasses.dataclass
class Figures:
    ratio_1g: float
    ratio_5g: float
    slope_dev_1g: float
    slope_dev_5g: float
    cmid: float             # F at 0.6 V and 1 GHz
    cmid_dev: float         # % against the typical corner
    junction: float         # V, most forward, signed
    q_mid_5g: float
    wiring_headroom: float  # F of further tank wiring before a ratio falls to its limit
    series_budget: float    # ohm of series wiring before q_mid falls to its limit


def limits(path=LIMITS):
    """{row: (least, most)} of the locked specification."""
    data = tomllib.loads(Path(path).read_text())
    return {row["name"]: (row.get("min"), row.get("max")) for row in data.get("spec", [])}


class Tables:
    """Simulated families and junctions, looked up by unit and corner."""

    def __init__(self):
        self.families = {}
        self.junctions = {}

    def curve(self, arrangement, corner, unit, coupling):
        key = (arrangement, corner.name, unit.length, coupling if arrangement == "O" else 0.0)
        try:
            return self.families[key][round(unit.tap, 6)]
        except KeyError:
            raise SizingError(f"no simulated family for {arrangement} at {corner.name}, "
                              f"L = {unit.length} um, tap {unit.tap} V") from None

    def junction(self, corner, unit, coupling):
        try:
            return self.junctions[(corner.name, unit.length, coupling)][round(unit.tap, 6)]
        except KeyError:
            raise SizingError(f"no junction run for O at {corner.name}, L = {unit.length} um, tap {unit.tap} V") from None


def bank_junction(candidate, corner, tables):
    """Most forward bias of any junction over the tuning range, tank at its trough."""
    taps = [corner.tap(unit.tap) for unit in candidate.units]
    well = max(taps) - corner.vdd
    substrate = -corner.vdd
    if candidate.arrangement == "A":
        drain = max(taps) + BODY_SHARE * SWING - measure.GRID[0]
    elif candidate.arrangement == "C":
        drain = max(taps) - (corner.vreg / 2 - SWING)
    else:
        drain = max(tables.junction(corner, unit, candidate.coupling) for unit in candidate.units)
    return max(drain, well, substrate)


def bank_curves(candidate, tables, corner_list):
    """C at 1 and 5 GHz and G at 5 GHz of the bank, one row per corner."""
    rows = []
    for corner in corner_list:
        rows.append(sum(unit.fingers * tables.curve(candidate.arrangement, corner, unit, candidate.coupling)
                        for unit in candidate.units))
    stacked = np.array(rows)
    return stacked[:, 0, :], stacked[:, 1, :], stacked[:, 2, :]


def figures(candidate, tables, corner_list, rows):
    """Every predicted figure at each corner, as arrays in corner order; C_typ is the first corner's."""
    grid = np.array(measure.GRID)
    middle = measure.GRID.index(measure.MID)
    ratio_limit, q_limit = rows["ratio_1g"][0], rows["q_mid"][0]
    omega = 2 * math.pi * 5e9
    c1, c5, g5 = bank_curves(candidate, tables, corner_list)
    cmid = c1[:, middle]
    q_mid = omega * c5[:, middle] / g5[:, middle]
    return dict(
        ratio_1g        = measure.ratios(c1),
        ratio_5g        = measure.ratios(c5),
        slope_dev_1g    = measure.slope_deviations(grid, c1),
        slope_dev_5g    = measure.slope_deviations(grid, c5),
        cmid            = cmid,
        cmid_dev        = 100 * np.abs(cmid / cmid[0] - 1),
        junction        = np.array([bank_junction(candidate, corner, tables) for corner in corner_list]),
        q_mid_5g        = q_mid,
        wiring_headroom = np.minimum(c1.max(axis=1) - ratio_limit * c1.min(axis=1),
                                     c5.max(axis=1) - ratio_limit * c5.min(axis=1)) / (ratio_limit - 1),
        series_budget   = (1 / q_limit - 1 / q_mid) / (omega * c5[:, middle]))


def worsts(found, candidate):
    """The worst value of each binding figure over the corners."""
    return {"ratio_1g":    float(found["ratio_1g"].min()),
            "ratio_5g":    float(found["ratio_5g"].min()),
            "slope_1g":    float(found["slope_dev_1g"].max()),
            "slope_5g":    float(found["slope_dev_5g"].max()),
            "cmid_corner": float(found["cmid_dev"].max()),
            "junction":    float(found["junction"].max()),
            "q_mid":       float(found["q_mid_5g"].min()),
            "area":        area_estimate(candidate)}


def shortfalls(candidate, found, rows):
    """Each binding row that the candidate misses, with its worst figure."""
    missed = {}
    for row, value in worsts(found, candidate).items():
        low, high = rows[row]
        if (low is not None and value < low) or (high is not None and value > high):
            missed[row] = value
    return missed


def score(candidate, found, rows):
    """Worst slope deviation, plus a steep penalty for each other binding row missed."""
    worst = worsts(found, candidate)
    penalty = (1e4 * max(0.0, rows["ratio_1g"][0] - min(worst["ratio_1g"], worst["ratio_5g"]))
               + 1e4 * max(0.0, worst["junction"] - rows["junction"][1])
               + 1e2 * max(0.0, worst["cmid_corner"] - rows["cmid_corner"][1])
               + 1e1 * max(0.0, rows["q_mid"][0] - worst["q_mid"])
               + 1e-1 * max(0.0, worst["area"] - rows["area"][1]))
    return max(worst["slope_1g"], worst["slope_5g"]) + penalty


def area_estimate(candidate, couplings=None):
    """Cell area from a fit to drawn banks of 4 to 10 units, within about 10 %.

    The tallest half-unit, the distinct body lines of A and C, and in O the
    two cmim shelves and the feed strings under the upper one set the height;
    the row or the wider shelf sets the width."""
    count = len(candidate.units)
    tallest = max(unit.fingers / 2 * (unit.length + 0.38) for unit in candidate.units)
    width = 12.6 * count + 20.36
    if candidate.arrangement != "O":
        lines = len({unit.tap for unit in candidate.units})
        return width * (20.85 + tallest + 1.10 * lines)
    couplings = couplings or [candidate.coupling] * count
    sides = [cmim_side(coupling * unit.fingers) for unit, coupling in zip(candidate.units, couplings)]
    segments, _, length = FEED
    least = math.inf
    for mask in range(1, 1 << count):
        top = [side for index, side in enumerate(sides) if mask >> index & 1]
        bottom = [side for index, side in enumerate(sides) if not mask >> index & 1]
        shelf = max(sum(group) + SHELF_GAP * (len(group) - 1) for group in (top, bottom) if group)
        wide = max(width, shelf + SHELF_MARGIN)
        feeds = length + 1.22 if 2 * count * (0.86 * segments + 1.04) <= wide else 2 * length + 3.64
        high = SHELF_BASE + tallest + 3.67 * count + max(top) + max(bottom, default=0.0) + feeds
        least = min(least, wide * high)
    return least


def cmim_side(farads):
    """Side of a square cap_cmim of the given capacitance."""
    edge, plate = 4 * CMIM_EDGE, CMIM_AREA
    return (-edge + math.sqrt(edge * edge + 4 * plate * farads)) / (2 * plate)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Space:
    """What the search may change in one attempt."""
    arrangement: str
    taps: tuple             # allowed taps, V at the nominal rail, rising
    lengths: tuple
    couplings: tuple = (0.0,)
    counts: tuple = (6,)
    unequal: bool = True    # unit widths may differ


def spread(count, total=TOTAL_FINGERS):
    """Even finger counts per unit, as equal as they can be, summing to total."""
    pairs = total // 2
    return [2 * (pairs // count + (1 if index < pairs % count else 0)) for index in range(count)]


def uniform(space, count, length, coupling, top=None):
    """Equal units with taps spread evenly over the allowed range."""
    taps = space.taps if top is None else tuple(tap for tap in space.taps if tap <= top + 1e-9)
    picks = [taps[round(index * (len(taps) - 1) / max(count - 1, 1))] for index in range(count)]
    return Candidate(space.arrangement,
                     tuple(Unit(fingers, length, tap) for fingers, tap in zip(spread(count), picks)),
                     coupling)


def neighbours(candidate, space):
    """Every candidate one step away: a tap, a length, a coupling, or a finger pair moved."""
    units = list(candidate.units)
    taps, lengths, couplings = list(space.taps), list(space.lengths), list(space.couplings)
    for index, unit in enumerate(units):
        for field, values in (("tap", taps), ("length", lengths)):
            place = values.index(getattr(unit, field))
            for step in (-1, 1):
                if 0 <= place + step < len(values):
                    changed = units.copy()
                    changed[index] = dataclasses.replace(unit, **{field: values[place + step]})
                    yield dataclasses.replace(candidate, units=tuple(changed))
    if space.unequal:
        for giver, taker in ((a, b) for a in range(len(units)) for b in range(len(units)) if a != b):
            if units[giver].fingers >= 6:
                changed = units.copy()
                changed[giver] = dataclasses.replace(units[giver], fingers=units[giver].fingers - 2)
                changed[taker] = dataclasses.replace(units[taker], fingers=units[taker].fingers + 2)
                yield dataclasses.replace(candidate, units=tuple(changed))
    place = couplings.index(candidate.coupling)
    for step in (-1, 1):
        if 0 <= place + step < len(couplings):
            yield dataclasses.replace(candidate, coupling=couplings[place + step])


def climb(candidate, space, judge, steps=400):
    """Steepest descent over neighbours, at most steps moves."""
    best, best_score = candidate, judge(candidate)
    for _ in range(steps):
        scored = [(judge(other), index, other) for index, other in enumerate(neighbours(best, space))]
        if not scored:
            break
        value, _, other = min(scored, key=lambda item: (item[0], item[1]))
        if value >= best_score - 1e-9:
            break
        best, best_score = other, value
    return best, best_score


def kick(candidate, space, generator, moves=4):
    """A few random steps away from a local best, drawn from a seeded generator."""
    for _ in range(moves):
        options = list(neighbours(candidate, space))
        candidate = options[int(generator.integers(len(options)))]
    return candidate


def search(space, judge, starts=4, seed=1):
    """Best candidate of a space: climbs from even starts and seeded restarts."""
    generator = np.random.default_rng(seed)
    best, best_score = None, math.inf
    for count in space.counts:
        for length in space.lengths if not space.unequal else (UNIT_LENGTH,):
            for coupling in space.couplings:
                start = uniform(space, count, length, coupling)
                found, value = climb(start, space, judge)
                for _ in range(starts):
                    again, again_value = climb(kick(found, space, generator), space, judge)
                    if again_value < value - 1e-9:
                        found, value = again, again_value
                if value < best_score - 1e-9:
                    best, best_score = found, value
    return best, best_score


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

TAP_NODES = {"A": range(0, 18), "C": range(0, 26), "O": range(0, 26)}
COUNTS    = tuple(range(4, 11))


def study_corners():
    return corners() + crossings()


def simulate_tables(corner_list, folder, extra=()):
    """Every family, junction run and ladder run that the search reads."""
    families, junctions = [], []
    for corner in corner_list:
        for arrangement in "ACO":
            taps = tuple(node_volts(node) for node in TAP_NODES[arrangement])
            for length in LENGTHS:
                for coupling in (COUPLINGS if arrangement == "O" else (0.0,)):
                    family = Family(arrangement, corner, length, taps, coupling)
                    families.append(family)
                    if arrangement == "O":
                        junctions.append(family)
    families += list(extra)
    junctions += [family for family in extra if family.arrangement == "O"]
    tasks = ([(run_family, family, folder) for family in families]
             + [(run_junctions, family, folder) for family in junctions]
             + [(run_ladder, corner, folder) for corner in corner_list])
    results = run_all(tasks)
    tables = fill(Tables(), families, junctions, results)
    ladder = {corner.name: value for corner, value in zip(corner_list, results[len(families) + len(junctions):])}
    return tables, ladder


def fill(tables, families, junctions, results):
    """Tables of the family and junction results, which come in that order."""
    grid = np.array(measure.GRID)
    for family, table in zip(families, results[:len(families)]):
        for curves in table.values():
            for farads in curves[:2]:
                measure.curve(grid, farads)
        key = (family.arrangement, family.corner.name, family.length, family.coupling)
        tables.families.setdefault(key, {}).update({round(tap, 6): curves for tap, curves in table.items()})
    for family, table in zip(junctions, results[len(families):len(families) + len(junctions)]):
        key = (family.corner.name, family.length, family.coupling)
        tables.junctions.setdefault(key, {}).update({round(tap, 6): value for tap, value in table.items()})
    return tables


def usable_top(arrangement, corner_list, tables, coupling=0.0):
    """Highest allowed tap that keeps every junction within its limit at every corner."""
    top = None
    for node in TAP_NODES[arrangement]:
        unit = Unit(UNIT_FINGERS, UNIT_LENGTH, node_volts(node))
        probe = Candidate(arrangement, (unit,), coupling)
        if all(bank_junction(probe, corner, tables) <= FORWARD + 1e-9 for corner in corner_list):
            top = unit.tap
    if top is None:
        raise SizingError(f"no tap of arrangement {arrangement} keeps its junctions within {FORWARD} V")
    return top


@dataclasses.dataclass
class Attempt:
    name: str
    candidate: Candidate
    found: dict
    missed: dict
    value: float


def attempt(name, candidate, tables, corner_list, rows):
    found = figures(candidate, tables, corner_list, rows)
    return Attempt(name, candidate, found, shortfalls(candidate, found, rows), score(candidate, found, rows))


def shorted_taps(taps, first, second, segments=SEGMENTS):
    """Tap voltages at the nominal rail once the ladder between two tap nodes is shorted."""
    nodes = [round(tap / RAIL * segments) for tap in taps]
    low, high = sorted((nodes[first], nodes[second]))
    remaining = segments - (high - low)
    moved = []
    for node in nodes:
        if node <= low:
            place = node
        elif node >= high:
            place = node - (high - low)
        else:
            place = low
        moved.append(round(RAIL * place / remaining, 6))
    return moved


def slope_faults(units):
    """{fault: (units, index of the halved unit or None)} with each slope fault applied.

    Each pair of neighbouring taps is shorted in turn, and each unit is
    halved in turn. Units are named U1 upwards in the given order, and a tap
    is named by the first unit on it."""
    taps = [unit.tap for unit in units]
    first = {}
    for index, tap in enumerate(taps):
        first.setdefault(tap, index)
    distinct = sorted(first)
    faults = {}
    for low, high in zip(distinct, distinct[1:]):
        moved = shorted_taps(taps, first[low], first[high])
        faults[f"tap_short U{first[low] + 1}-U{first[high] + 1}"] = (
            [dataclasses.replace(unit, tap=tap) for unit, tap in zip(units, moved)], None)
    for index, unit in enumerate(units):
        halved = list(units)
        halved[index] = dataclasses.replace(unit, fingers=max(2, 2 * round(unit.fingers / 4)))
        faults[f"half_width U{index + 1}"] = (halved, index)
    return faults


def fault_candidates(candidate):
    """The bank with each pair of neighbouring taps shorted, and with each unit at half width."""
    units = ordered(candidate)
    return {name: dataclasses.replace(candidate, units=tuple(changed))
            for name, (changed, _) in slope_faults(units).items()}


def fault_families(candidates, corner_list):
    """Families for the shorted taps, which fall between ladder nodes."""
    extra = []
    for candidate in candidates:
        keys = {(unit.length, unit.tap) for unit in candidate.units}
        for corner in corner_list:
            for length in sorted({length for length, _ in keys}):
                taps = tuple(sorted({tap for unit_length, tap in keys if unit_length == length}))
                extra.append(Family(candidate.arrangement, corner, length, taps, candidate.coupling))
    return extra


def well_check(corner, folder):
    """Ratio at 1 GHz of six equal O units, body on its source-drain net and on its own feed."""
    taps = tuple(node_volts(node) for node in (0, 5, 10, 15, 20, 25))
    grid = np.array(measure.GRID)
    ratios = {}
    for tied in (True, False):
        family = Family("O", corner, UNIT_LENGTH, taps, COUPLINGS[1], tied)
        total = sum(UNIT_FINGERS * curves[0] for curves in run_family(family, folder).values())
        ratios["tied" if tied else "fed"] = measure.ratio(grid, total)
    return ratios


def run_study(folder=BUILD):
    """Vth fits, the three attempts, the choice and the fault predictions."""
    folder = Path(folder)
    rows = limits()
    fits, sweeps = vth_shift_test(folder=folder / "vth")
    corner_list = study_corners()
    tables, ladder = simulate_tables(corner_list, folder / "families")
    well = well_check(corner_list[0], folder / "families")

    def judge_with(space):
        return lambda candidate: score(candidate, figures(candidate, tables, corner_list, rows), rows)

    attempts = []

    # Attempt 1: the thesis recipe in A and C
    for arrangement in "AC":
        top = usable_top(arrangement, corner_list, tables)
        space = Space(arrangement, tuple(node_volts(node) for node in TAP_NODES[arrangement]), (UNIT_LENGTH,))
        recipe = uniform(space, 6, UNIT_LENGTH, 0.0, top=top)
        attempts.append(attempt(f"1{arrangement}", recipe, tables, corner_list, rows))

    # Attempt 2: the optimised body-biased bank
    for arrangement in "AC":
        space = Space(arrangement, tuple(node_volts(node) for node in TAP_NODES[arrangement]), LENGTHS,
                      counts=COUNTS)
        best, _ = search(space, judge_with(space))
        attempts.append(attempt(f"2{arrangement}", best, tables, corner_list, rows))

    # Attempt 3: the offset-biased bank
    space = Space("O", tuple(node_volts(node) for node in TAP_NODES["O"]), LENGTHS, COUPLINGS, COUNTS)
    best, _ = search(space, judge_with(space))
    attempts.append(attempt("3O", best, tables, corner_list, rows))

    # The body-biased bank is the best attempt in A or C
    body = min((item for item in attempts if item.candidate.arrangement in "AC"), key=lambda item: item.value)
    cases = fault_candidates(body.candidate)
    extra = fault_families(cases.values(), corner_list)
    more, _ = simulate_tables([], folder / "families", extra)
    tables.families.update({key: {**tables.families.get(key, {}), **value} for key, value in more.families.items()})
    tables.junctions.update({key: {**tables.junctions.get(key, {}), **value} for key, value in more.junctions.items()})
    faults = {"body": {name: worsts(figures(case, tables, corner_list, rows), case) for name, case in cases.items()}}

    # The offset-biased bank is the one that the mixed-integer program draws
    parasitics = unit_parasitics()
    bounds, banks = offset_bank(corner_list, folder / "families", rows, parasitics)
    units, couplings = drawn_units(banks[0])
    offset_families = offset_tables(corner_list, folder / "families")
    faults["offset"] = offset_faults(units, couplings, corner_list, folder / "families", offset_families, parasitics)
    return Study(fits, sweeps, corner_list, attempts, body, faults, ladder, rows, well, bounds, banks)


@dataclasses.dataclass
class Study:
    fits: dict
    sweeps: dict
    corners: list
    attempts: list
    body: Attempt
    faults: dict
    ladder: dict
    rows: dict
    well: dict
    bounds: list
    banks: list


# ----------------------------------------------------------------------------
# Slope bound
# ----------------------------------------------------------------------------

BOUND_LENGTHS = (0.13, 0.15, 0.18, 0.22, 0.26, 0.30, 0.40, 0.50, 1.00)
BOUND_NODES   = {"A": TAP_NODES["A"], "C": TAP_NODES["C"], "O": range(0, 46)}
SIGNS         = {"A": -1, "C": 1, "O": 1}

# Each parasitic is left out in turn at one coupling, on top of the full form
LEFT_OUT = {"A": ("wiring",), "C": (), "O": ("coupler", "well", "wiring")}


def bound_families(corner_list, without=""):
    """Families of every unit that the bound may use, or of those that leave one parasitic out."""
    families = []
    for corner in corner_list:
        for arrangement in "ACO":
            if without and without not in LEFT_OUT[arrangement]:
                continue
            taps = tuple(node_volts(node) for node in BOUND_NODES[arrangement])
            couplings = COUPLINGS if arrangement == "O" else (0.0,)
            if without and arrangement == "O":
                couplings = couplings[-1:]
            for length in BOUND_LENGTHS:
                for coupling in couplings:
                    families.append(Family(arrangement, corner, length, taps, coupling, without=without))
    return families


def bound_tables(corner_list, folder):
    """{left-out parasitic or "": Tables} of the full dictionary and of each reduced one."""
    full = bound_families(corner_list)
    junctions = [family for family in full if family.arrangement == "O"]
    reduced = {name: bound_families(corner_list, name) for name in ("coupler", "well", "wiring")}
    tasks = ([(run_family, family, folder) for family in full]
             + [(run_junctions, family, folder) for family in junctions])
    for families in reduced.values():
        tasks += [(run_family, family, folder) for family in families]
    results = run_all(tasks)
    tables = {"": fill(Tables(), full, junctions, results)}
    start = len(full) + len(junctions)
    for name, families in reduced.items():
        tables[name] = fill(Tables(), families, [], results[start:start + len(families)])
        start += len(families)
    return tables


def dictionary(arrangement, corner_list, tables, legal, couplings):
    """Units whose junctions stay within FORWARD at every corner, and their C at 1 and 5 GHz per finger.

    The curves come as an (entry, corner and frequency, grid point) array."""
    entries, curves = [], []
    for length in BOUND_LENGTHS:
        for coupling in couplings:
            for node in BOUND_NODES[arrangement]:
                unit = Unit(1, length, node_volts(node))
                probe = Candidate(arrangement, (unit,), coupling)
                if any(bank_junction(probe, corner, legal) > FORWARD + 1e-9 for corner in corner_list):
                    continue
                entries.append((length, unit.tap, coupling))
                curves.append([tables.curve(arrangement, corner, unit, coupling)[frequency]
                               for corner in corner_list for frequency in (0, 1)])
    if not entries:
        raise SizingError(f"no unit of arrangement {arrangement} keeps its junctions within {FORWARD} V")
    return entries, np.array(curves)


@dataclasses.dataclass
class Bound:
    arrangement: str
    without: str
    couplings: tuple
    settings: str
    entries: list
    percent: float
    weights: np.ndarray


# Corner and frequency sets of the bound, as indices of (corner, frequency)
# settings in study_corners() order, whose first three are the locked corners.
# "corner N" takes the Nth locked corner alone, "corner N 1g" and "corner N 5g"
# that corner at one frequency.
SETTINGS = {"all":    lambda count: [2 * corner + frequency for corner in range(count) for frequency in (0, 1)],
            "locked": lambda count: [2 * corner + frequency for corner in range(3) for frequency in (0, 1)],
            "1g":     lambda count: [2 * corner for corner in range(3)],
            "5g":     lambda count: [2 * corner + 1 for corner in range(3)],
            **{f"corner {corner}{suffix}": lambda count, corner=corner, chosen=chosen: [2 * corner + each for each in chosen]
               for corner in range(3) for suffix, chosen in (("", (0, 1)), (" 1g", (0,)), (" 5g", (1,)))}}


def slope_bounds(corner_list, tables, rows=None):
    """Least worst-corner slope deviation of each arrangement, with and without each parasitic.

    Every case is bounded over all corners and crossings at both frequencies
    and over the locked corners alone; the full dictionaries also at 1 GHz
    and at 5 GHz on the locked corners. The full dictionary of arrangement O
    is bounded on each locked corner alone as well, at both frequencies and
    at each one."""
    rows = rows or limits()
    ratio = max(rows["ratio_1g"][0], rows["ratio_5g"][0])
    found = []
    for arrangement in "ACO":
        couplings = COUPLINGS if arrangement == "O" else (0.0,)
        cases = [("", couplings)]
        if arrangement == "O":
            cases.append(("", couplings[-1:]))
        cases += [(name, couplings[-1:]) for name in LEFT_OUT[arrangement]]
        for without, chosen in cases:
            entries, curves = dictionary(arrangement, corner_list, tables[without], tables[""], chosen)
            full = not without and chosen == couplings
            sets = ["all", "locked"] + (["1g", "5g"] if full else [])
            if full and arrangement == "O":
                sets += [name for name in SETTINGS if name.startswith("corner ")]
            for name in sets:
                picked = curves[:, SETTINGS[name](len(corner_list)), :]
                try:
                    percent, weights = program.bound(picked, SIGNS[arrangement], ratio)
                except program.ProgramError as error:
                    raise SizingError(f"slope bound of arrangement {arrangement}: {error}") from None
                found.append(Bound(arrangement, without, chosen, name, entries, percent, weights))
    return found


# The drawn offset-biased bank holds varbank_lin's C at tt and 0.6 V, so that
# either bank fits one tank. The series resistance is the wiring of the drawn
# varbank_rival, whose q bench reads 19.2 at tt where its families give 35.1.
# The unit model reads the ratio of the drawn varbank_lin 0.04 to 0.065 under
# its extraction at the locked corners and on the high rail, so the spare
# over the ratio row is kept small.
BANK_C      = 645e-15     # F at tt, 1 GHz and 0.6 V
BANK_BAND   = 0.02        # share off BANK_C
RATIO_SPARE = 0.05        # above the ratio row
Q_SPARE     = 1.1         # times the q_mid row
SERIES      = 1.14        # ohm of gate and source-drain wiring
UNIT_PAIRS  = 16          # most finger pairs in one unit
BANK_UNITS  = 8           # most units in one bank
NEIGHBOURS  = 2           # tap nodes either side of a unit of the relaxed mix
SIZES       = (4, 8, 12, 16, 24, 32)   # fingers of one drawn unit
NEIGHBOURHOODS = ("locked", "all")     # settings of the relaxed mixes that pick the units


def unit_curves(finger, coupling, fingers, inner, drawn=None):
    """C at 1 and 5 GHz and G at 5 GHz of a unit of the given fingers with a fixed C on its inner node.

    Each finger of a family is its coupler in series with the inner node, so
    the inner node's C follows from the finger's, and the unit's wiring adds
    inner, whatever its size, beside the fingers' own. The loss of the inner
    node is kept and seen through the coupler's new divider. A negative inner
    takes off wiring that the families give each finger. drawn is the
    coupler per finger of the unit where it differs from the family's, as on
    a unit that keeps its cmim with fewer fingers."""
    drawn = coupling if drawn is None else drawn
    c1, c5, g5 = np.asarray(finger, dtype=float)
    if np.any(c1 >= coupling) or np.any(c5 >= coupling):
        raise SizingError(f"a finger of C at or above its {coupling * 1e15:g} fF coupler")
    curves = []
    for c in (c1, c5):
        own = coupling * c / (coupling - c)
        loaded = own + inner / fingers
        if np.any(loaded <= 0):
            raise SizingError(f"an inner C of {inner * 1e15:.1f} fF leaves a unit of {fingers} fingers no C")
        curves.append(fingers * drawn * loaded / (drawn + loaded))
    own = coupling * c5 / (coupling - c5)
    loss = g5 * ((coupling + own) / coupling) ** 2
    curves.append(fingers * loss * (drawn / (drawn + own + inner / fingers)) ** 2)
    return np.array(curves)


@dataclasses.dataclass
class Drawn:
    settings: str
    entries: list           # (L, tap, coupling, fingers) of each kind of unit
    counts: np.ndarray      # units of each kind
    percent: float          # worst slope deviation of the drawn bank
    near: int               # kinds of unit of the mixed-integer program
    relaxed: float          # relaxed program over the whole units
    ratio: np.ndarray       # least of 1 and 5 GHz at each corner
    slope: np.ndarray       # worst of 1 and 5 GHz at each corner
    q_mid: np.ndarray
    cmid: float
    junction: np.ndarray
    area: float


def near_mix(entries, weights):
    """Entries within NEIGHBOURS tap nodes of a unit of the mix, at its L and any coupling."""
    used = [entry for entry, weight in zip(entries, weights) if weight > 1e-3 * weights.max()]
    step = RAIL / SEGMENTS
    return [index for index, (length, tap, _) in enumerate(entries)
            if any(length == other[0] and abs(tap - other[1]) <= NEIGHBOURS * step + 1e-9 for other in used)]


def split(entries, counts):
    """Units of the drawn bank and their couplings, from the count of each kind."""
    units, couplings = [], []
    for (length, tap, coupling, fingers), count in zip(entries, counts):
        if fingers < 2 or fingers % 2 or fingers > 2 * UNIT_PAIRS:
            raise SizingError(f"a unit of {fingers} fingers is not an even count up to {2 * UNIT_PAIRS}")
        units += [Unit(int(fingers), length, tap)] * int(count)
        couplings += [coupling] * int(count)
    return units, couplings


def drawn_bank(item, corner_list, tables, rows=None, parasitics=None):
    """The offset-biased bank to draw, sized by the mixed-integer program over whole units.

    The relaxed programs over the single fingers, on the locked corners and on
    the corners and crossings, pick the taps and lengths whose neighbourhoods
    the units come from, since the bound's own mix leans on long units that
    the Q row forbids. Each unit carries the fixed inner C less a share per
    finger, and its share of what extraction added to the extracted banks."""
    rows = rows or limits()
    parasitics = parasitics or unit_parasitics()
    middle = len(measure.GRID) // 2
    omega = 2 * math.pi * FREQUENCIES[1]
    picked = SETTINGS[item.settings](len(corner_list))

    # Each unit's extracted rest, per corner and frequency
    names = [EXTRACTED_AS.get(corner.name, corner.name) for corner in corner_list]
    fixed = np.array([[parasitics.c1[name], parasitics.c5[name]] for name in names])
    fixed_loss = np.array([parasitics.g5[name][middle] for name in names])

    # Single fingers for the neighbourhood, under the drawn bank's rows
    fingers = [Unit(1, length, tap) for length, tap, _ in item.entries]
    stack = np.array([[tables.curve("O", corner, unit, coupling) for corner in corner_list]
                      for unit, (_, _, coupling) in zip(fingers, item.entries)])
    share = (item.weights @ stack[:, :, 1, middle]) / (item.weights @ stack[:, 0, 1, middle])
    capacitance = BANK_C * share
    budget = omega * capacitance / (Q_SPARE * rows["q_mid"][0]) - omega ** 2 * capacitance ** 2 * SERIES
    ratio = max(rows["ratio_1g"][0], rows["ratio_5g"][0]) + RATIO_SPARE
    single = program.Limits(ratio=ratio, target=BANK_C, band=BANK_BAND, pairs=UNIT_PAIRS, units=BANK_UNITS,
                            conductance=stack[:, :, 2, middle].T, budget=budget)
    curves = stack[:, :, :2, :].reshape(len(fingers), 2 * len(corner_list), -1)
    near = set()
    for settings in NEIGHBOURHOODS:
        try:
            _, mix = program.relaxed(curves[:, SETTINGS[settings](len(corner_list)), :], SIGNS["O"], single)
        except program.ProgramError as error:
            raise SizingError(f"drawn offset-biased bank: {error}") from None
        near.update(near_mix(item.entries, mix[:len(fingers)]))
    near = [item.entries[index] for index in sorted(near)]

    # Whole units of every size; a unit is one pair of half-curves, so that
    # the program's pairs count units
    entries = [(length, tap, coupling, size) for length, tap, coupling in near for size in SIZES]
    whole = np.array([[unit_curves(tables.curve("O", corner, Unit(1, length, tap), coupling), coupling, size,
                                   parasitics.fixed - parasitics.finger * size) for corner in corner_list]
                      for length, tap, coupling, size in entries])
    limits_of_units = program.Limits(ratio=ratio, target=BANK_C, band=BANK_BAND, pairs=1, units=BANK_UNITS,
                                     conductance=whole[:, :, 2, middle].T / 2, budget=budget,
                                     fixed=fixed.reshape(2 * len(corner_list), -1)[picked], fixed_loss=fixed_loss,
                                     fixed_normal=float(fixed[0, 0, middle]))
    halves = whole[:, :, :2, :].reshape(len(entries), 2 * len(corner_list), -1)[:, picked, :] / 2
    try:
        relaxed, _ = program.relaxed(halves, SIGNS["O"], limits_of_units, normal=whole[:, 0, 0, middle] / 2)
        percent, counts, _, _ = program.size(halves, SIGNS["O"], limits_of_units, normal=whole[:, 0, 0, middle] / 2)
    except program.ProgramError as error:
        raise SizingError(f"drawn offset-biased bank: {error}") from None

    ratio, slope, q_mid, total, junction, area = bank_figures(entries, counts, whole, fixed, fixed_loss,
                                                              corner_list, tables)
    return Drawn(item.settings, entries, counts, percent, len(entries), relaxed, ratio, slope, q_mid,
                 float(total[0, 0, middle]), junction, area)


def bank_figures(entries, counts, whole, fixed, fixed_loss, corner_list, tables):
    """Ratio, slope deviation and q_mid per corner, the summed curves, junction and area of a bank of whole units."""
    middle = len(measure.GRID) // 2
    omega = 2 * math.pi * FREQUENCIES[1]
    total = np.einsum("e,ecfp->cfp", counts, whole)
    total[:, :2, :] += counts.sum() * fixed
    total[:, 2, middle] += counts.sum() * fixed_loss
    grid = np.array(measure.GRID)
    ratio = np.minimum(measure.ratios(total[:, 0]), measure.ratios(total[:, 1]))
    slope = np.maximum(measure.slope_deviations(grid, total[:, 0]), measure.slope_deviations(grid, total[:, 1]))
    conductance = total[:, 2, middle] + omega ** 2 * total[:, 1, middle] ** 2 * SERIES
    q_mid = omega * total[:, 1, middle] / conductance
    bank, couplings = split(entries, counts)
    junction = np.array([max(max(tables.junction(corner, Unit(1, unit.length, unit.tap), coupling)
                                 for unit, coupling in zip(bank, couplings)),
                             max(corner.tap(unit.tap) for unit in bank) - corner.vdd)
                         for corner in corner_list])
    return ratio, slope, q_mid, total, junction, area_estimate(Candidate("O", tuple(bank)), couplings)


def drawn_text(bank, corner_list):
    lines = ["", f"## Offset-biased bank to draw, {SETTING_NAMES[bank.settings]}", "",
             f"C at tt and 0.6 V {bank.cmid * 1e15:.1f} fF, estimated area {bank.area:.0f} um2.",
             f"Relaxed program {bank.relaxed:.1f} % over the {bank.near} kinds of unit of the mixed-integer program, "
             f"drawn bank {bank.percent:.1f} %.", "",
             "| L (um) | Tap (V) | Coupling (fF per finger) | Fingers per unit | Units |", "|---|---|---|---|---|"]
    for (length, tap, coupling, fingers), count in zip(bank.entries, bank.counts):
        if count:
            lines.append(f"| {length:g} | {tap:g} | {coupling * 1e15:g} | {fingers} | {count} |")
    lines += ["", "| Corner | ratio | slope (%) | q_mid with wiring | Junction (V) |", "|---|---|---|---|---|"]
    for corner, ratio, slope, q_mid, junction in zip(corner_list, bank.ratio, bank.slope, bank.q_mid, bank.junction):
        lines.append(f"| {corner.name} | {ratio:.3f} | {slope:.1f} | {q_mid:.1f} | {junction:.3f} |")
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Column generation over every whole unit
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Wide:
    settings: str
    bound: float            # the bound's program over single fingers, by column generation
    singles: int            # single-finger entries of that program
    kinds: int              # whole-unit kinds of the dictionary
    relaxed: float          # relaxed program over every kind
    columns: int            # kinds that column generation brought in
    passes: int             # pricing passes over the whole dictionary
    given: int              # kinds of the mixed-integer program
    least: float            # relaxed program over those kinds
    entries: list           # (L, tap, coupling, fingers) of every kind
    counts: np.ndarray      # units of each kind in the drawn bank
    percent: float          # worst slope deviation of the drawn bank
    ratio: np.ndarray       # least of 1 and 5 GHz at each corner
    slope: np.ndarray       # worst of 1 and 5 GHz at each corner
    q_mid: np.ndarray
    capacitance: np.ndarray # C at 1 GHz and 0.6 V at each corner
    junction: np.ndarray
    area: float


def whole_neighbours(entries):
    """For each kind, the kinds of its L within NEIGHBOURS tap nodes, at any coupling and size."""
    step = RAIL / SEGMENTS
    by_length = {}
    for index, (length, _, _, _) in enumerate(entries):
        by_length.setdefault(length, []).append(index)
    return [[other for other in by_length[length] if abs(entries[other][1] - tap) <= NEIGHBOURS * step + 1e-9]
            for length, tap, _, _ in entries]


def wide_bank(corner_list, tables, rows=None, parasitics=None, settings="locked", widen=True, held=()):
    """The offset-biased bank over every legal whole unit, by column generation and the mixed-integer program.

    The kinds are every L, legal tap and coupling of the bound's dictionary
    at every size in SIZES, under the unit model and the limits of
    drawn_bank. The bound's mix that sets the loss budget comes from column
    generation in the bound's own form. With widen, each kind of the relaxed
    bank brings its neighbours into the mixed-integer program. The corners
    that held names by index keep the ratio at both frequencies, and their
    slope is not judged."""
    rows = rows or limits()
    parasitics = parasitics or unit_parasitics()
    middle = len(measure.GRID) // 2
    omega = 2 * math.pi * FREQUENCIES[1]
    judged = SETTINGS[settings](len(corner_list))
    held = list(held)
    if any(not 0 <= corner < len(corner_list) or 2 * corner in judged for corner in held):
        raise SizingError(f"held corners must be corners of the list outside the {settings} settings")
    picked = judged + [2 * corner + frequency for corner in held for frequency in (0, 1)]
    ratio = max(rows["ratio_1g"][0], rows["ratio_5g"][0])

    # Each unit's extracted rest, per corner and frequency
    names = [EXTRACTED_AS.get(corner.name, corner.name) for corner in corner_list]
    fixed = np.array([[parasitics.c1[name], parasitics.c5[name]] for name in names])
    fixed_loss = np.array([parasitics.g5[name][middle] for name in names])

    # The bound's mix over single fingers, held at one normal sum
    singles, curves = dictionary("O", corner_list, tables, tables, COUPLINGS)
    stack = np.array([[tables.curve("O", corner, Unit(1, length, tap), coupling) for corner in corner_list]
                      for length, tap, coupling in singles])
    form = program.Limits(ratio=ratio, target=float(curves[:, 0, middle].max()), band=0.0, pairs=1, units=math.inf)
    try:
        bound, mix, _, _ = program.generate(curves[:, judged, :], SIGNS["O"], form, normal=curves[:, 0, middle])
    except program.ProgramError as error:
        raise SizingError(f"slope bound of arrangement O by column generation: {error}") from None
    weights = mix[:len(singles)]
    share = (weights @ stack[:, :, 1, middle]) / (weights @ stack[:, 0, 1, middle])
    capacitance = BANK_C * share
    budget = omega * capacitance / (Q_SPARE * rows["q_mid"][0]) - omega ** 2 * capacitance ** 2 * SERIES

    # Every whole unit; a unit is one pair of half-curves, as in drawn_bank
    entries = [(length, tap, coupling, size) for length, tap, coupling in singles for size in SIZES]
    whole = np.array([[unit_curves(tables.curve("O", corner, Unit(1, length, tap), coupling), coupling, size,
                                   parasitics.fixed - parasitics.finger * size) for corner in corner_list]
                      for length, tap, coupling, size in entries])
    limits_of_units = program.Limits(ratio=ratio + RATIO_SPARE, target=BANK_C, band=BANK_BAND, pairs=1,
                                     units=BANK_UNITS, conductance=whole[:, :, 2, middle].T / 2, budget=budget,
                                     fixed=fixed.reshape(2 * len(corner_list), -1)[picked], fixed_loss=fixed_loss,
                                     fixed_normal=float(fixed[0, 0, middle]), sloped=len(judged))
    halves = whole[:, :, :2, :].reshape(len(entries), 2 * len(corner_list), -1)[:, picked, :] / 2
    near = whole_neighbours(entries) if widen else None
    try:
        found = program.column_bank(halves, SIGNS["O"], limits_of_units, normal=whole[:, 0, 0, middle] / 2,
                                    neighbours=near.__getitem__ if near else None)
    except program.ProgramError as error:
        raise SizingError(f"offset-biased bank by column generation: {error}") from None

    counts = found.units
    ratio_found, slope, q_mid, total, junction, area = bank_figures(entries, counts, whole, fixed, fixed_loss,
                                                                    corner_list, tables)
    return Wide(settings, bound, len(singles), len(entries), found.relaxed, len(found.columns), found.passes,
                len(found.kinds), found.least, entries, counts, found.percent, ratio_found, slope, q_mid,
                total[:, 0, middle], junction, area)


def wide_text(found, corner_list):
    lines = [f"# Offset-biased bank by column generation, {SETTING_NAMES[found.settings]}", "",
             f"The bound's program over {found.singles} single fingers reaches {found.bound:.1f} %.",
             f"The relaxed program over all {found.kinds} whole-unit kinds reaches {found.relaxed:.1f} %. "
             f"Column generation brought {found.columns} kinds in over {found.passes} pricing passes.",
             f"The mixed-integer program took {found.given} kinds, whose relaxed program reaches {found.least:.1f} %.",
             f"The drawn bank reaches {found.percent:.1f} % at its worst setting, "
             f"{found.percent - found.least:.1f} points above the relaxed program of its kinds, "
             f"which stands {found.least - found.bound:.1f} points above the bound.",
             f"Its estimated area is {found.area:.0f} um2.", "",
             "The table below gives the units of the drawn bank.", "",
             "| L (um) | Tap (V) | Coupling (fF per finger) | Fingers per unit | Units |", "|---|---|---|---|---|"]
    for (length, tap, coupling, fingers), count in zip(found.entries, found.counts):
        if count:
            lines.append(f"| {length:g} | {tap:g} | {coupling * 1e15:g} | {fingers} | {count} |")
    lines += ["", "The table below gives the predicted figures of the drawn bank at each corner.", "",
              "| Corner | ratio | slope (%) | q_mid with wiring | Junction (V) | C at 0.6 V (fF) |",
              "|---|---|---|---|---|---|"]
    for corner, ratio, slope, q_mid, junction, capacitance in zip(corner_list, found.ratio, found.slope, found.q_mid,
                                                                  found.junction, found.capacitance):
        lines.append(f"| {corner.name} | {ratio:.3f} | {slope:.1f} | {q_mid:.1f} | {junction:.3f} | "
                     f"{capacitance * 1e15:.1f} |")
    return "\n".join(lines) + "\n"


def offset_tables(corner_list, folder):
    """Tables of every unit of arrangement O that the bound may use, with their junctions."""
    families = [family for family in bound_families(corner_list) if family.arrangement == "O"]
    results = run_all([(run_family, family, folder) for family in families]
                      + [(run_junctions, family, folder) for family in families])
    return fill(Tables(), families, families, results)


# The three locked corners are extracted. Each other corner takes the
# locked corner of its process.
EXTRACTED_AS = {"slow_cold": "ss_hot", "fast_hot": "ff_cold", "slow_cold_high": "ss_hot",
                "slow_cold_high_wcs": "ss_hot"}


@dataclasses.dataclass
class Parasitics:
    """What each drawn unit adds beyond its families, from the extracted banks."""
    fixed: float            # F on each unit's inner node
    finger: float           # F taken off that per finger
    c1: dict                # corner: rest of the tank-side C at 1 GHz over the grid, F
    c5: dict
    g5: dict                # corner: rest of the G at 5 GHz over the grid, S


def unit_parasitics(path=EXTRACTION):
    """The unit model that make extraction fitted, and each unit's share of what it leaves."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing; make extraction writes it from the extracted calibration banks")
    try:
        data = tomllib.loads(path.read_text())
        units = int(data["units"])
        fixed = float(data["fixed_ff"]) * 1e-15
        finger = float(data["finger_ff"]) * 1e-15
        found = {key: {} for key in ("c_1g_ff", "c_5g_ff", "g_5g_us")}
        for corner in ("tt", "ss_hot", "ff_cold"):
            for key, table in found.items():
                values = np.array(data[corner][key], dtype=float)
                if values.shape != (len(measure.GRID),) or not np.all(np.isfinite(values)):
                    raise ValueError(f"[{corner}] {key} needs {len(measure.GRID)} numbers")
                table[corner] = values
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from None
    if units < 1 or not 0 <= fixed < 1e-12 or not 0 <= finger < 1e-13:
        raise SizingError(f"{path}: needs at least 1 unit, a fixed inner C of 0 to 1000 fF and 0 to 100 fF per finger")
    return Parasitics(fixed, finger, {name: value * 1e-15 for name, value in found["c_1g_ff"].items()},
                      {name: value * 1e-15 for name, value in found["c_5g_ff"].items()},
                      {name: value * 1e-6 for name, value in found["g_5g_us"].items()})


def offset_bank(corner_list, folder, rows=None, parasitics=None):
    """Slope bounds of arrangement O over both sets of corners, and the bank to draw.

    The bank is sized by column generation over every legal whole unit on
    the locked corners, where the slope rows are judged. It holds the ratio,
    the loss and the junctions at the other corners and on the high rail as
    well, and its figures cover corner_list and then the high-rail corners."""
    rows = rows or limits()
    every = corner_list + high_rail()
    tables = offset_tables(every, folder)
    parasitics = parasitics or unit_parasitics()
    entries, curves = dictionary("O", corner_list, tables, tables, COUPLINGS)
    ratio = max(rows["ratio_1g"][0], rows["ratio_5g"][0])
    bounds = []
    for settings in ("locked", "all"):
        try:
            percent, weights = program.bound(curves[:, SETTINGS[settings](len(corner_list)), :], SIGNS["O"], ratio)
        except program.ProgramError as error:
            raise SizingError(f"slope bound of arrangement O: {error}") from None
        bounds.append(Bound("O", "", COUPLINGS, settings, entries, percent, weights))
    wide = wide_bank(every, tables, rows, parasitics, held=range(3, len(every)))
    return bounds, [Drawn(wide.settings, wide.entries, wide.counts, wide.percent, wide.given, wide.least, wide.ratio,
                          wide.slope, wide.q_mid, float(wide.capacitance[0]), wide.junction, wide.area)]


def offset_curves(units, couplings, corner_list, tables, parasitics, drawn=None):
    """{corner: (C at 1 GHz, C at 5 GHz, G at 5 GHz)} of an offset-biased bank through the unit model.

    Each unit carries its fixed inner C and its share of what extraction
    adds, and G holds the series wiring. drawn gives each unit's coupler per
    finger where it is not its family's."""
    omega = 2 * math.pi * FREQUENCIES[1]
    drawn = drawn or [None] * len(units)
    found = {}
    for corner in corner_list:
        name = EXTRACTED_AS.get(corner.name, corner.name)
        total = sum(unit_curves(tables.curve("O", corner, Unit(1, unit.length, unit.tap), coupling), coupling,
                                unit.fingers, parasitics.fixed - parasitics.finger * unit.fingers, own)
                    for unit, coupling, own in zip(units, couplings, drawn))
        c1 = total[0] + len(units) * parasitics.c1[name]
        c5 = total[1] + len(units) * parasitics.c5[name]
        g5 = total[2] + len(units) * parasitics.g5[name] + omega ** 2 * c5 ** 2 * SERIES
        found[corner.name] = (c1, c5, g5)
    return found


def offset_figures(curves):
    """{figure: array over the corners} of offset_curves, C_typ at the first corner."""
    grid = np.array(measure.GRID)
    middle = len(measure.GRID) // 2
    omega = 2 * math.pi * FREQUENCIES[1]
    c1 = np.array([value[0] for value in curves.values()])
    c5 = np.array([value[1] for value in curves.values()])
    g5 = np.array([value[2] for value in curves.values()])
    return dict(ratio_1g     = measure.ratios(c1),
                ratio_5g     = measure.ratios(c5),
                slope_dev_1g = measure.slope_deviations(grid, c1),
                slope_dev_5g = measure.slope_deviations(grid, c5),
                cmid         = c1[:, middle],
                cmid_dev     = 100 * np.abs(c1[:, middle] / c1[0, middle] - 1),
                q_mid_5g     = omega * c5[:, middle] / g5[:, middle])


def offset_fault_cases(units, couplings):
    """{fault: (units, drawn couplers)} of the drawn offset-biased bank with each slope fault.

    A halved unit keeps its cmim, so its coupler per finger doubles."""
    cases = {}
    for name, (changed, halved) in slope_faults(units).items():
        drawn = [None] * len(units)
        if halved is not None:
            drawn[halved] = couplings[halved] * units[halved].fingers / changed[halved].fingers
        cases[name] = (changed, drawn)
    return cases


def offset_faults(units, couplings, corner_list, folder, tables, parasitics):
    """{fault: {figure: worst over the corners}} of the drawn offset-biased bank, with cmid_dev at tt."""
    cases = offset_fault_cases(units, couplings)
    wanted = {}
    for moved, _ in cases.values():
        for unit, coupling in zip(moved, couplings):
            wanted.setdefault((unit.length, coupling), set()).add(round(unit.tap, 6))
    families = [Family("O", corner, length, tuple(sorted(taps)), coupling)
                for corner in corner_list for (length, coupling), taps in sorted(wanted.items())]
    fill(tables, families, [], run_all([(run_family, family, folder) for family in families]))
    clean = offset_figures(offset_curves(units, couplings, corner_list, tables, parasitics))
    found = {}
    for name, (moved, drawn) in cases.items():
        figures_of = offset_figures(offset_curves(moved, couplings, corner_list, tables, parasitics, drawn))
        found[name] = {"slope_1g": float(figures_of["slope_dev_1g"].max()),
                       "slope_5g": float(figures_of["slope_dev_5g"].max()),
                       "cmid_typical": float(100 * abs(figures_of["cmid"][0] / clean["cmid"][0] - 1))}
    return found


SETTING_NAMES = {"all": "corners and crossings, 1 and 5 GHz", "locked": "locked corners, 1 and 5 GHz",
                 "1g": "locked corners, 1 GHz"}


def bound_text(found, corner_list=None):
    corner_list = corner_list or study_corners()
    frequencies = {"": "1 and 5 GHz", "1g": "1 GHz", "5g": "5 GHz"}

    def named(settings):
        if settings in SETTING_NAMES:
            return SETTING_NAMES[settings]
        if settings == "5g":
            return "locked corners, 5 GHz"
        _, index, *frequency = settings.split()
        return f"{corner_list[int(index)].name} alone, {frequencies[''.join(frequency)]}"

    lines = ["# Slope bound", "",
             "| Arrangement | Left out | Couplings (fF per finger) | Settings | Units | Bound (%) | Units used |",
             "|---|---|---|---|---|---|---|"]
    for item in found:
        used = [entry for entry, weight in zip(item.entries, item.weights) if weight > 1e-3 * item.weights.max()]
        couplings = ", ".join(f"{coupling * 1e15:g}" for coupling in item.couplings) if item.arrangement == "O" else "none"
        lines.append(f"| {item.arrangement} | {item.without or 'nothing'} | {couplings} | {named(item.settings)} | "
                     f"{len(item.entries)} | {item.percent:.1f} | {len(used)} |")

    # Arrangement O by corner and frequency
    percent = {item.settings: item.percent for item in found
               if item.arrangement == "O" and not item.without and item.couplings == COUPLINGS}
    if any(settings.startswith("corner ") for settings in percent):
        lines += ["", "## Arrangement O by locked corner", "",
                  "The full dictionary of arrangement O gives these bounds on each locked corner and on all three.", "",
                  "| Corners | 1 and 5 GHz (%) | 1 GHz (%) | 5 GHz (%) |", "|---|---|---|---|"]
        for index, corner in enumerate(corner_list[:3]):
            lines.append(f"| {corner.name} | {percent[f'corner {index}']:.1f} | {percent[f'corner {index} 1g']:.1f} | "
                         f"{percent[f'corner {index} 5g']:.1f} |")
        lines.append(f"| {', '.join(corner.name for corner in corner_list[:3])} | {percent['locked']:.1f} | "
                     f"{percent['1g']:.1f} | {percent['5g']:.1f} |")

    for item in found:
        full = COUPLINGS if item.arrangement == "O" else (0.0,)
        if item.without or item.couplings != full:
            continue
        total = item.weights.sum()
        lines += ["", f"## Mix of arrangement {item.arrangement}, {named(item.settings)}", "",
                  "| L (um) | Tap (V) | Coupling (fF) | Share of fingers (%) |", "|---|---|---|---|"]
        for (length, tap, coupling), weight in zip(item.entries, item.weights):
            if weight > 1e-3 * item.weights.max():
                lines.append(f"| {length:g} | {tap:g} | {coupling * 1e15:g} | {100 * weight / total:.1f} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Record and report
# ----------------------------------------------------------------------------

FIGURES = ("ratio_1g", "ratio_5g", "slope_dev_1g", "slope_dev_5g", "cmid", "cmid_dev",
           "junction", "q_mid_5g", "wiring_headroom", "series_budget")


def ordered(candidate):
    """Units by rising tap, named U1 upwards."""
    return sorted(candidate.units, key=lambda unit: (unit.tap, unit.length, unit.fingers))


def pair_unit(sizes):
    """The commonest (fingers, L) of a bank's units, the larger on a tie."""
    sizes = list(sizes)
    return max(set(sizes), key=lambda size: (sizes.count(size), size))


def toml_list(values, form="{:g}"):
    return "[" + ", ".join(form.format(value) for value in values) + "]"


def bank_table(role, candidate):
    units = ordered(candidate)
    lines = [f"[{role}]",
             f'arrangement = "{candidate.arrangement}"',
             "units       = " + toml_list([f"U{index + 1}" for index in range(len(units))], '"{}"'),
             "fingers     = " + toml_list([unit.fingers for unit in units]),
             "lengths     = " + toml_list([unit.length for unit in units]),
             "taps        = " + toml_list([unit.tap for unit in units])]
    if candidate.arrangement == "O":
        sides = [round(cmim_side(candidate.coupling * unit.fingers), 2) for unit in units]
        segments, width, length = FEED
        lines += ["bodies      = " + toml_list([unit.tap for unit in units]),
                  "coupling    = [" + ", ".join(f"[{side:g}, {side:g}]" for side in sides) + "]",
                  f"feed        = {{segments = {segments}, width = {width:g}, length = {length:g}}}"]
    return lines


def drawn_units(bank):
    """Units of the drawn offset-biased bank and their couplings per finger, by rising tap."""
    units, couplings = split(bank.entries, bank.counts)
    order = sorted(range(len(units)), key=lambda index: (units[index].tap, units[index].length,
                                                         units[index].fingers, couplings[index]))
    return [units[index] for index in order], [couplings[index] for index in order]


def offset_table(role, bank):
    """Record table of the drawn offset-biased bank, units by rising tap."""
    units, couplings = drawn_units(bank)
    sides = [round(cmim_side(coupling * unit.fingers), 2) for unit, coupling in zip(units, couplings)]
    segments, width, length = FEED
    return [f"[{role}]",
            'arrangement = "O"',
            "units       = " + toml_list([f"U{index + 1}" for index in range(len(units))], '"{}"'),
            "fingers     = " + toml_list([unit.fingers for unit in units]),
            "lengths     = " + toml_list([unit.length for unit in units]),
            "taps        = " + toml_list([unit.tap for unit in units]),
            "bodies      = " + toml_list([unit.tap for unit in units]),
            "coupling    = [" + ", ".join(f"[{side:g}, {side:g}]" for side in sides) + "]",
            f"feed        = {{segments = {segments}, width = {width:g}, length = {length:g}}}"]


def predicted_tables(role, item, corner_list):
    lines = []
    for index, corner in enumerate(corner_list):
        lines += ["", f"[predicted.{role}.{corner.name}]"]
        for name in FIGURES:
            value = float(item.found[name][index])
            if name in ("cmid", "wiring_headroom"):
                lines.append(f"{name + '_ff':<20} = {value * 1e15:.4g}")
            else:
                lines.append(f"{name:<20} = {value:.4g}")
    return lines


def offset_predicted(role, bank, corner_list):
    lines = []
    for index, corner in enumerate(corner_list):
        lines += ["", f"[predicted.{role}.{corner.name}]",
                  f"{'ratio':<20} = {bank.ratio[index]:.4g}",
                  f"{'slope_dev':<20} = {bank.slope[index]:.4g}",
                  f"{'q_mid_5g':<20} = {bank.q_mid[index]:.4g}",
                  f"{'junction':<20} = {bank.junction[index]:.4g}"]
    return lines


def fault_table(role, faults):
    lines = ["", f"[predicted.faults.{role}]"]
    for name, worst in faults.items():
        key = name.replace(" ", "_").replace("-", "_")
        lines.append(f"{key:<20} = {max(worst['slope_1g'], worst['slope_5g']):.4g}")
    return lines


# ----------------------------------------------------------------------------
# Choice of varbank_lin
# ----------------------------------------------------------------------------

# The bank that varbank_lin holds, "body" or "offset". make compare measures
# both linearized banks on every row of varbank_lin; the flatter of those
# that meet the other binding rows takes the place, and the other becomes
# varbank_rival.
CHOSEN = "offset"


def record_text(study, chosen=CHOSEN):
    if chosen not in ("body", "offset"):
        raise SizingError(f"varbank_lin is the body-biased or the offset-biased bank, not {chosen!r}")
    segments_width, segments_length = SEGMENT
    bank = study.banks[0]
    units, _ = drawn_units(bank)
    roles = {"body": "lin", "offset": "rival"} if chosen == "body" else {"body": "rival", "offset": "lin"}
    if chosen == "body":
        fingers, length = pair_unit((unit.fingers, unit.length) for unit in study.body.candidate.units)
    else:
        fingers, length = pair_unit((unit.fingers, unit.length) for unit in units)
    tables = {"body": bank_table(roles["body"], study.body.candidate), "offset": offset_table(roles["offset"], bank)}
    lines = ["# Generated by tank.sizing from ngspice runs of sg13_lv_nmos (make sizing); edit the code, not this record.",
             "# ----------------------------------------------------------------------------",
             "# varbank.toml : sizing record of the varactor banks",
             "# ----------------------------------------------------------------------------",
             "",
             'status = "sized"',
             "",
             "[unit]",
             f"finger_width = {FINGER_WIDTH:g}",
             ""]
    lines += tables["body" if chosen == "body" else "offset"] + [""]
    lines += tables["offset" if chosen == "body" else "body"] + [""]
    lines += ["[ladder]",
              f"rail           = {RAIL:g}",
              f"segments       = {SEGMENTS}",
              f"segment_width  = {segments_width:g}",
              f"segment_length = {segments_length:g}",
              "",
              "[pair]",
              'units   = ["A", "B"]',
              f"fingers = {fingers}",
              f"length  = {length:g}"]
    lines += ["", "# Predicted figures, C_typ at tt", "", "[predicted]",
              f'{"lin_attempt":<16} = "{study.body.name if chosen == "body" else "4O"}"',
              f'{"rival_attempt":<16} = "{"4O" if chosen == "body" else study.body.name}"',
              f"{'area_body_um2':<16} = {area_estimate(study.body.candidate):.0f}",
              f"{'area_offset_um2':<16} = {bank.area:.0f}",
              f"{'bound_locked_pct':<16} = {study.bounds[0].percent:.4g}",
              f"{'bound_all_pct':<16} = {study.bounds[1].percent:.4g}",
              f"{'relaxed_pct':<16} = {bank.relaxed:.4g}",
              f"{'cmid_offset_ff':<16} = {bank.cmid * 1e15:.4g}"]
    predicted = {"body": predicted_tables(roles["body"], study.body, study.corners),
                 "offset": offset_predicted(roles["offset"], bank, study.corners + high_rail())}
    lines += predicted["body" if chosen == "body" else "offset"]
    lines += predicted["offset" if chosen == "body" else "body"]
    lines += ["", "[predicted.ladder_ua]"]
    lines += [f"{name:<9} = {value:.4g}" for name, value in study.ladder.items()]
    for kind in sorted(roles, key=lambda kind: roles[kind] != "lin"):
        lines += fault_table(roles[kind], study.faults[kind])
    return "\n".join(lines) + "\n"


def describe(candidate):
    units = ordered(candidate)
    text = ", ".join(f"{unit.fingers}f/{unit.length:g}/{unit.tap:g}V" for unit in units)
    if candidate.arrangement == "O":
        text += f", cmim {candidate.coupling * 1e15:g} fF per finger"
    return f"{candidate.arrangement}: {len(units)} units ({text})"


def report_text(study):
    lines = ["# Sizing study run", "",
             "## Body effect", "",
             "| Corner | Vth0 (V) | gamma (V^0.5) | 2 phi_F (V) | worst fit error (mV) | shift over -0.3 to 1.2 V (mV) |",
             "|---|---|---|---|---|---|"]
    for name, fit in study.fits.items():
        vsb, vth = study.sweeps[name]
        shift = vth[np.argmin(np.abs(vsb - 1.2))] - vth[0]
        lines.append(f"| {name} | {fit.vth0:.4f} | {fit.gamma:.4f} | {fit.phi:.3f} | {1e3 * fit.worst:.2f} | {1e3 * shift:.0f} |")
    lines += ["", "## Attempts", "",
              "| Attempt | Bank | ratio_1g | ratio_5g | slope_1g % | slope_5g % | cmid % | junction V | q_mid | area um2 | missed |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in study.attempts:
        worst = worsts(item.found, item.candidate)
        lines.append(f"| {item.name} | {describe(item.candidate)} | {worst['ratio_1g']:.2f} | {worst['ratio_5g']:.2f} | "
                     f"{worst['slope_1g']:.0f} | {worst['slope_5g']:.0f} | {worst['cmid_corner']:.1f} | "
                     f"{worst['junction']:+.3f} | {worst['q_mid']:.1f} | {worst['area']:.0f} | "
                     f"{', '.join(sorted(item.missed)) or 'none'} |")
    item = study.body
    lines += ["", f"## Body-biased bank, attempt {item.name}", "", describe(item.candidate), "",
              "| Corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for index, corner in enumerate(study.corners):
        values = []
        for name in FIGURES:
            value = float(item.found[name][index])
            values.append(f"{value * 1e15:.1f} fF" if name in ("cmid", "wiring_headroom") else f"{value:.3g}")
        lines.append(f"| {corner.name} | " + " | ".join(values) + " |")
    lines += ["", "## Slope bound and drawn bank of arrangement O", "",
              "| Settings | Bound (%) |", "|---|---|"]
    lines += [f"| {SETTING_NAMES[item.settings]} | {item.percent:.1f} |" for item in study.bounds]
    for bank in study.banks:
        lines += drawn_text(bank, study.corners + high_rail()).splitlines()
    lines += ["", "## Island well in arrangement O", "",
              f"Six units of {UNIT_FINGERS} fingers at L = {UNIT_LENGTH} um, taps 0 to 0.6 V, "
              f"{COUPLINGS[1] * 1e15:g} fF of cmim per finger, at {study.corners[0].name}: ratio_1g "
              f"{study.well['tied']:.2f} with each body on its source-drain net, "
              f"{study.well['fed']:.2f} with each body on its own feed."]
    lines += ["", "## Ladder current", "", "| Corner | i_ladder (uA) |", "|---|---|"]
    lines += [f"| {name} | {value:.2f} |" for name, value in study.ladder.items()]
    for role in ("body", "offset"):
        lines += ["", f"## Faults on the {role}-biased bank", "",
                  "| Fault | slope_1g % | slope_5g % | cmid at tt % |", "|---|---|---|---|"]
        for name, worst in study.faults[role].items():
            cmid = f"{worst['cmid_typical']:.2f}" if "cmid_typical" in worst else ""
            lines.append(f"| {name} | {worst['slope_1g']:.1f} | {worst['slope_5g']:.1f} | {cmid} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tank.sizing", description="Sizing study of the varactor banks.")
    parser.add_argument("action", choices=["vth-shift", "study", "bound", "wide"])
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--folder", default=str(BUILD))
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    try:
        if options.action == "vth-shift":
            fits, _ = vth_shift_test(folder=folder / "vth")
            for name, fit in fits.items():
                print(f"{name:<8} Vth0 {fit.vth0:.4f} V  gamma {fit.gamma:.4f} V^0.5  2phiF {fit.phi:.3f} V  "
                      f"worst shift error {1e3 * fit.worst:.2f} mV")
            print("Vth-shift test passed")
            return 0
        if options.action == "bound":
            corner_list = study_corners()
            tables = bound_tables(corner_list, folder / "families")
            found = slope_bounds(corner_list, tables)
            text = bound_text(found, corner_list)
            for settings in ("locked", "all"):
                offset = next(item for item in found if item.arrangement == "O" and not item.without
                              and item.couplings == COUPLINGS and item.settings == settings)
                text += drawn_text(drawn_bank(offset, corner_list, tables[""]), corner_list)
            (folder / "bound.md").write_text(text)
            print(text)
            print(f"wrote {folder / 'bound.md'}")
            return 0
        if options.action == "wide":
            corner_list = study_corners() + high_rail()
            found = wide_bank(corner_list, offset_tables(corner_list, folder / "families"),
                              held=range(3, len(corner_list)))
            text = wide_text(found, corner_list)
            (folder / "wide.md").write_text(text)
            print(text)
            print(f"wrote {folder / 'wide.md'}")
            return 0
        study = run_study(folder)
        Path(options.record).write_text(record_text(study))
        (folder / "report.md").write_text(report_text(study))
        print(report_text(study))
        print(f"wrote {options.record} and {folder / 'report.md'}")
        return 0
    except VthShiftError as error:
        print(error)
        return 1
    except (SizingError, spice.SpiceError, measure.MeasureError, program.ProgramError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
