# ----------------------------------------------------------------------------
# test_hand_q.py : Q of one varpair unit against the hand value
# ----------------------------------------------------------------------------
#
# Q is compared, at the strong-inversion end of the tuning grid, with the
# hand value
#
#   R        = Rch/12 + RGO + RSHG*W/(12*L)        per finger
#   Rch      = L / (mu*Cox * W * (VGS - Vth))
#   R_unit   = R / fingers + R_wiring
#   Q_hand   = 1 / (omega * R_unit * C)             at 5 GHz
#
# on ONE unit of the extracted varpair (tests/fixtures/varpair.rc.spice, made
# by `signoff extract` with parasitics = "rc"). Unit A is 32 fingers of
# sg13_lv_nmos, w = 2 um, l = 0.30 um (design/varbank.toml [pair] and
# [unit]), the size of varbank_lin's unit U1. Each finger is its own instance
# with rfmode=1 and pre_layout=0, and the bodies are on VSS
# (cells/varpair.spice).
#
# Bias, as varbank_lin holds U1 at the strong-inversion end of its grid at
# tt, 27 C. The tuning line on G is at the grid end, 1.10 V. The source-drain
# and the body of U1 both sit on its ladder tap, 0 V, so VGS = 1.10 V,
# VSB = 0 and VDS = 0. varpair ties its bodies to VSS, and U1's tap is at VSS
# too, so the bench needs no shift. G is at 1.10 V, SDA, SDB and VSS at 0 and
# VDD at 1.20 V.
#
# Drive: 1 V AC on SDA, the tank pin of arrangement O, with G, SDB, VDD and
# VSS at AC ground. Y is the current that leaves through the G pin's source,
# because that current passes only through unit A (unit B has both ends at AC
# ground), while the shunts of A's source-drain junctions and gates to the VSS
# body go to ground and are left out, as they are no part of the varactor's
# series loss. Q = Im(Y)/Re(Y) and C = Im(Y)/omega.
#
# No island well diodes are added. varpair's islands have their bodies on VSS,
# so tank.varbank writes no cells/varpair.wells.spice and no bench includes
# one, and a VSS-to-VDD diode carries none of Y anyway.
#
# Model card. The kit's sg13_lv_nmos subcircuit is in
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib, and its
# parameters in sg13g2_moslv_parm.lib, both titled "Library: SG13G2_dev,
# Technologies: SG13G2, Model: PSP 103.6, Revision: 200310", section "Low
# Voltage (lv) MOS Transistors". With rfmode=1 the subcircuit instantiates
# .model sg13g2_lv_nmos_psp_rf (pspnqs103va, swnqs = 5) with ngcon=2, whose
# card gives
#   rgo  = 'rfmode * 40.0'   RGO  = 40 ohm per instance, and each instance is one finger (ng=1)
#   rshg = 'rfmode * 3.0'    RSHG = 3 ohm/sq
#   rint = 1.3025e-11        RINT, ohm m^2, which the hand formula leaves out (see the last test)
#
# mu*Cox and Vth come from an ngspice operating point of one finger with the
# fixture's instance parameters at VGS = 1.10 V, VSB = 0 and VDS = 0.
# Vth = 0.3273 V, and the channel conductance gds = 1.6677 mS gives the
# effective mu*Cox = gds*L / (W*(VGS - Vth)) = 3.237e-4 A/V^2 with the drawn
# L and W. That is 0.46 of the card's uo*Cox (0.045582 m^2/Vs times
# 3.9*eps0/2.2404 nm = 7.03e-4 A/V^2). With the corner parameter
# sg13g2_lv_nmos_rsw1 set to 0 the same point reads gds = 1.9634 mS, 0.54 of
# uo*Cox, so the series resistance that PSP puts into the channel current
# (rsw1) takes 15 % of gds. The rest of the gap, at 0.77 V overdrive, was
# not split further.
#
# Worked numbers (L = 0.30 um, W = 2 um, 32 fingers, f = 5 GHz):
#   VGS - Vth        = 1.10 - 0.3273                         = 0.7727 V
#   Rch              = 0.30u / (3.237e-4 * 2u * 0.7727)      = 599.7 ohm
#   Rch/12                                                   = 49.98 ohm
#   RSHG*W/(12*L)    = 3 * 2 / (12 * 0.30)                   = 1.667 ohm
#   R per finger     = 49.98 + 40 + 1.667                    = 91.64 ohm
#   R / 32                                                   = 2.864 ohm
#   R_wiring         = R_G 1.359 + R_SDA 0.431               = 1.790 ohm
#                      (each from its pin to all of unit A's terminals on
#                      that net shorted together, over the fixture's R lines)
#   R_unit           = 2.864 + 1.790                         = 4.654 ohm
#   C (simulated)                                            = 285.91 fF
#   Q_hand           = 1 / (2 pi 5e9 * 4.654 * 285.91f)      = 23.92
#   Q (simulated)                                            = 23.52, hand/simulated = 1.017
#
# Tolerance 20 %. The hand value is 1.7 % above the simulation. A factor of
# 2 in R puts it 49 % below or 103 % above, RGO taken once per unit (40/32
# ohm per finger) 37 % above, R_wiring left out 65 % above, and the channel
# term left out 53 % above. Every one of those falls outside 20 %
# (test_each_slip_in_the_hand_value_falls_outside_the_tolerance), and all but
# RGO taken once per unit fall outside twice that. At l = 0.22 um that slip
# read 42 %. It moved in because the hand value now sits closer to the
# simulation, and because RGO/32 is a smaller share of R_unit beside a channel
# term that grows with L. It stays in as a strict xfail.
#
# The 1.7 % is a near cancellation and not a match term by term. The card's
# gate resistance per finger is 63.88 ohm, not the formula's 41.67 ohm,
# because PSP adds RINT/(W*L) = 21.71 ohm and RSHG*XGW/(2*L) = 0.50 ohm
# (test_card_gate_resistance_holds_a_contact_term_the_hand_formula_leaves_out).
# With the card's value in its place the hand value would read 20.8, 11 %
# below the simulation. The channel term offsets that omission.
# One finger simulated alone in the same drive reads 8.638 fF and 96.62 ohm
# in series, so the NQS channel adds 32.74 ohm, not Rch/12 = 49.98 ohm, as its
# loss reaches only the intrinsic part of C. That part is 82 % of C beside the
# 1.53 fF of overlap (op cgsol + cgdol), and its square, 0.68, is near the
# 0.66 by which the simulation weights Rch/12.
#
# The fixture puts 9.85 fF between the G and SDA nets in four C lines, and the
# unit's C exceeds 32 lone fingers by 9.49 fF. A copy of the fixture without
# those four lines reads 276.06 fF and a Re(Y) 0.7 % lower in the same drive,
# so that capacitance carries little of the loss, while it dilutes the device
# loss by (32 * 8.638 / 285.91)^2 = 0.935. The diluted device loss,
# 96.62 / 32 * 0.935 = 2.822 ohm, and the wiring give 4.612 ohm, 2.6 % under
# the 4.733 ohm of the simulated Q and C
# (test_one_finger_alone_gives_the_diluted_device_loss).

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tank import pdk, spice

ROOT    = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "varpair.rc.spice"
RECORD  = ROOT / "design" / "varbank.toml"

FREQUENCY = 5e9
OMEGA     = 2 * math.pi * FREQUENCY
GRID_END  = 1.10
TAP       = 0.0
RAIL      = 1.20
TOLERANCE = 0.20

# The hand calculation's numbers, as worked above
FINGERS     = 32
LENGTH      = 0.30e-6
WIDTH       = 2e-6
VGS         = GRID_END - TAP
VTH         = 0.3273
GDS         = 1.6677e-3
MU_COX      = 3.237e-4
RCH         = 599.7
RGO         = 40.0
RSHG        = 3.0
R_FINGER    = 91.64
R_GATE      = 1.359
R_SD        = 0.431
R_WIRING    = 1.790
R_UNIT      = 4.654
C_UNIT      = 285.91e-15
Q_HAND      = 23.92
Q_SIMULATED = 23.52

# One finger alone, and the device loss diluted by the wiring capacitance
C_FINGER       = 8.638e-15
R_SERIES       = 96.62
CHANNEL_WEIGHT = 0.655
DILUTION       = 0.9347
R_DEVICE       = 4.612

# PSP 103.6 gate resistance of one finger, PSP103_module.include line 1568 in
# $PDK_ROOT/ihp-sg13g2/libs.tech/verilog-a/psp103:
# RG = RSHG*(W/(3*NGCON) + XGW)/(NGCON*L) + (RINT + RVPOLY)/(W*L) + NF*RGO
NGCON    = 2
XGW      = 1e-7        # PSP's default; the card does not set it
RINT     = 1.3025e-11
RG_CARD  = 63.875


class WiringError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Wiring resistance
# ----------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def ohms(text, line):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?", text.lower())
    if not match:
        raise WiringError(f"resistor value {text!r} is not a number: {line}")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if not math.isfinite(value) or value <= 0:
        raise WiringError(f"resistor value {text!r} is not a positive resistance: {line}")
    return value


def resistors(netlist):
    """(node, node, ohms) of every R line of a SPICE netlist."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Rr":
            continue
        if len(words) < 4:
            raise WiringError(f"resistor line without two nodes and a value: {line}")
        found.append((words[1], words[2], ohms(words[3], line)))
    return found


def wiring_resistance(netlist, pin, terminals):
    """Resistance from pin to all terminals shorted together, over the netlist's R lines.

    Every terminal must be reached from the pin through resistors alone,
    before the terminals are shorted."""
    terminals = set(terminals)
    if not terminals:
        raise WiringError("no terminals to reach")
    if pin in terminals:
        return 0.0
    edges = resistors(netlist)
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    if pin not in neighbours:
        raise WiringError(f"pin {pin} is on no resistor")
    reached, stack = {pin}, [pin]
    while stack:
        for node in neighbours[stack.pop()] - reached:
            reached.add(node)
            stack.append(node)
    missing = sorted(terminals - reached)
    if missing:
        raise WiringError(f"no resistive path from {pin} to {', '.join(missing[:4])}")

    # Nodal analysis with the shorted terminals as ground and 1 A into the pin
    nodes = sorted(reached - terminals)
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        if a not in reached or (a in terminals and b in terminals):
            continue
        for node, other in ((a, b), (b, a)):
            if node not in terminals:
                laplacian[index[node], index[node]] += 1 / r
                if other not in terminals:
                    laplacian[index[node], index[other]] -= 1 / r
    current = np.zeros(len(nodes))
    current[index[pin]] = 1.0
    return float(np.linalg.solve(laplacian, current)[index[pin]])


def test_two_parallel_paths_give_half():
    net = "* two 2 ohm paths, one through a node\nR1 P T 2\nR2 P a 1.5\nR3 a T 500m\n"
    assert wiring_resistance(net, "P", ["T"]) == pytest.approx(1.0, rel=1e-12)


def test_terminals_are_shorted_together_and_dead_ends_do_not_count():
    # 3 ohm to one terminal, 1k and 1 ohm in series to the other, a 5 ohm stub off the pin
    net = "\n".join(["Rw0 P n1 1", "Rw1 n1 t1 2", "Rw2 P n2 1k", "Rw3 n2 t2 1", "Rw4 P stub 5", "C1 P 0 1f",
                     "X1 t1 g t1 b sg13_lv_nmos w=2u l=0.22u"])
    assert wiring_resistance(net, "P", ["t1", "t2"]) == pytest.approx(1 / (1 / 3 + 1 / 1001), rel=1e-9)
    assert wiring_resistance(net, "P", ["t1"]) == pytest.approx(3.0, rel=1e-9)


def test_net_without_a_path_fails():
    net = "R1 P a 2\nR2 b T 2\n"
    with pytest.raises(WiringError, match="no resistive path from P to T"):
        wiring_resistance(net, "P", ["T"])


def test_one_terminal_off_the_net_fails():
    net = "R1 P T1 2\nR2 Q T2 2\n"
    with pytest.raises(WiringError, match="no resistive path from P to T2"):
        wiring_resistance(net, "P", ["T1", "T2"])


def test_pin_on_no_resistor_fails():
    with pytest.raises(WiringError, match="pin P is on no resistor"):
        wiring_resistance("R1 a T 2\n", "P", ["T"])


@pytest.mark.parametrize("line", ["R1 P T two", "R1 P T", "R1 P T -2", "R1 P T 0"])
def test_garbled_resistor_fails(line):
    with pytest.raises(WiringError):
        wiring_resistance(line + "\n", "P", ["T"])


# ----------------------------------------------------------------------------
# Fixture and model card
# ----------------------------------------------------------------------------

def fixture_text():
    """The extracted varpair; a missing file fails the test that reads it."""
    assert FIXTURE.is_file(), (f"{FIXTURE} is missing; extract varpair with parasitics = \"rc\" "
                               "(signoff extract signoff/varbank.toml varpair) and copy build/extracted/varpair.spice")
    return FIXTURE.read_text()


def unit_a(netlist):
    """Unit A of the extracted varpair: its instance lines, their parameters, gate nodes and source-drain nodes."""
    fingers = [line.split() for line in netlist.splitlines()
               if line.startswith("X") and line.split()[1].startswith("SDA")]
    gates = {words[2] for words in fingers}
    source_drains = {node for words in fingers for node in (words[1], words[3])}
    bodies = {words[4] for words in fingers}
    models = {words[5] for words in fingers}
    assert models == {"sg13_lv_nmos"}, models
    assert all(node.startswith("G") for node in gates), gates
    assert all(node.startswith("SDA") for node in source_drains), source_drains
    assert all(node.startswith("VSS") for node in bodies), bodies
    parameters = [dict(word.split("=", 1) for word in words[6:]) for words in fingers]
    return fingers, parameters, gates, source_drains


def card_value(name):
    """A parameter of .model sg13g2_lv_nmos_psp_rf, as written in the card."""
    text = (pdk.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    block = text.split(".model sg13g2_lv_nmos_psp_rf ", 1)[1].split(".model ", 1)[0]
    found = re.search(rf"(?i)\b{name}\s*=\s*('[^']*'|\S+)", block)
    assert found, f"sg13g2_lv_nmos_psp_rf has no {name}"
    return found[1]


def finger_line(name, drain, gate, source, body):
    """One finger as the fixture writes unit A's."""
    _, parameters, _, _ = unit_a(fixture_text())
    common = max(parameters, key=parameters.count)
    return " ".join([name, drain, gate, source, body, "sg13_lv_nmos", *(f"{k}={v}" for k, v in common.items())])


def finger_operating_point(folder):
    """Vth, gds and rg of one finger at VGS 1.10 V, VSB 0 and VDS 0, tt, 27 C."""
    names = ["vth", "vgs", "vds", "vsb", "gds", "rg"]
    deck = "\n".join(["* one finger of unit A at the strong-inversion end", spice.corner_libraries("tt"), ".temp 27",
                      finger_line("X1", "sd", "g", "sd", "0"),
                      f"v_g g 0 dc {VGS:.6g}", "v_sd sd 0 dc 0",
                      ".control", "op",
                      *[f"let {name} = @n.x1.nsg13_lv_nmos[{name}]" for name in names],
                      "print " + " ".join(names), "echo finished = 1", ".endc", ".end"]) + "\n"
    return spice.run(deck, folder, "finger_op", names)


def finger_alone(folder):
    """Y at 5 GHz of one finger in unit A's drive, its body at DC only."""
    deck = "\n".join(["* one finger of unit A alone in the drive", spice.corner_libraries("tt"), ".temp 27",
                      finger_line("X1", "sd", "g", "sd", "0"),
                      f"v_g  g  0 dc {VGS:.6g}", "v_sd sd 0 dc 0 ac 1",
                      ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      "let b_5g = imag(i(v_g))", "let g_5g = real(i(v_g))",
                      "print b_5g g_5g", "echo finished = 1", ".endc", ".end"]) + "\n"
    return spice.run(deck, folder, "finger_alone", ["b_5g", "g_5g"])


# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------

def test_worked_numbers_follow_from_each_other():
    assert MU_COX == pytest.approx(GDS * LENGTH / (WIDTH * (VGS - VTH)), rel=1e-3, abs=0)
    assert RCH == pytest.approx(LENGTH / (MU_COX * WIDTH * (VGS - VTH)), rel=1e-3, abs=0)
    assert R_FINGER == pytest.approx(RCH / 12 + RGO + RSHG * WIDTH / (12 * LENGTH), rel=1e-3, abs=0)
    assert R_WIRING == pytest.approx(R_GATE + R_SD, rel=1e-3, abs=0)
    assert R_UNIT == pytest.approx(R_FINGER / FINGERS + R_WIRING, rel=1e-3, abs=0)
    assert Q_HAND == pytest.approx(1 / (OMEGA * R_UNIT * C_UNIT), rel=1e-3, abs=0)


def slipped_q(slip):
    """Q_hand with one slip in the hand formula."""
    def q(r_unit):
        return 1 / (OMEGA * r_unit * C_UNIT)

    gate = RGO + RSHG * WIDTH / (12 * LENGTH)
    slips = {"R doubled":         q(2 * R_UNIT),
             "R halved":          q(R_UNIT / 2),
             "RGO once per unit": q((RCH / 12 + RGO / FINGERS + RSHG * WIDTH / (12 * LENGTH)) / FINGERS + R_WIRING),
             "wiring left out":   q(R_FINGER / FINGERS),
             "channel left out":  q(gate / FINGERS + R_WIRING)}
    return slips[slip]


SLIPS = ["R doubled", "R halved", "RGO once per unit", "wiring left out", "channel left out"]

# At l = 0.30 um this slip lands 37 % above the simulation, outside the
# tolerance but inside twice it.
NARROW_SLIP = pytest.mark.xfail(strict=True, reason="RGO once per unit lands 37 % above Q simulated, inside 2 x 20 %")


def test_hand_value_lies_within_the_tolerance():
    assert Q_HAND == pytest.approx(Q_SIMULATED, rel=TOLERANCE, abs=0)


@pytest.mark.parametrize("slip", SLIPS)
def test_each_slip_in_the_hand_value_falls_outside_the_tolerance(slip):
    assert abs(slipped_q(slip) / Q_SIMULATED - 1) > TOLERANCE


@pytest.mark.parametrize("slip", [pytest.param(slip, marks=NARROW_SLIP) if slip == "RGO once per unit" else slip
                                  for slip in SLIPS])
def test_each_slip_in_the_hand_value_falls_outside_twice_the_tolerance(slip):
    assert abs(slipped_q(slip) / Q_SIMULATED - 1) > 2 * TOLERANCE


def test_q_of_one_unit_at_strong_inversion_matches_the_hand_value(tmp_path):
    netlist = fixture_text()
    assert netlist.splitlines()[0].startswith("* Extracted by `signoff extract` (Magic)")

    # Unit A as the record sizes it
    record = tomllib.loads(RECORD.read_text())
    fingers, parameters, gates, source_drains = unit_a(netlist)
    assert len(fingers) == record["pair"]["fingers"] == FINGERS
    assert {p["w"] for p in parameters} == {f"{record['unit']['finger_width']:g}u"} == {"2u"}
    assert {p["l"] for p in parameters} == {f"{record['pair']['length']:g}u"} == {"0.3u"}
    assert {(p["rfmode"], p["pre_layout"]) for p in parameters} == {("1", "0")}

    # Bias of varbank_lin's unit of the same size
    lin = record["lin"]
    size = (record["pair"]["fingers"], record["pair"]["length"])
    same = [index for index, unit in enumerate(zip(lin["fingers"], lin["lengths"])) if unit == size]
    assert lin["arrangement"] == "O" and len(same) == 1, (lin["arrangement"], same)
    assert lin["taps"][same[0]] == lin["bodies"][same[0]] == TAP
    assert record["ladder"]["rail"] == RAIL

    # RGO and RSHG from the card of sg13g2_lv_nmos_psp_rf
    assert card_value("rgo") == f"'rfmode * {RGO:.1f}'"
    assert card_value("rshg") == f"'rfmode * {RSHG:.1f}'"

    # Vth and mu*Cox from one finger's operating point
    point = finger_operating_point(tmp_path / "finger")
    assert (point["vgs"], point["vds"], point["vsb"]) == (pytest.approx(VGS, abs=1e-6), pytest.approx(0.0, abs=1e-9),
                                                          pytest.approx(0.0, abs=1e-9))
    assert point["vth"] == pytest.approx(VTH, abs=5e-4)
    assert point["gds"] == pytest.approx(GDS, rel=1e-3, abs=0)
    mu_cox = point["gds"] * LENGTH / (WIDTH * (VGS - point["vth"]))
    rch = LENGTH / (mu_cox * WIDTH * (VGS - point["vth"]))
    r_finger = rch / 12 + RGO + RSHG * WIDTH / (12 * LENGTH)

    # Wiring of unit A's gate and source-drain nets
    r_gate = wiring_resistance(netlist, "G", gates)
    r_sd = wiring_resistance(netlist, "SDA", source_drains)
    assert r_gate == pytest.approx(R_GATE, rel=2e-3, abs=0)
    assert r_sd == pytest.approx(R_SD, rel=2e-3, abs=0)
    r_unit = r_finger / len(fingers) + r_gate + r_sd

    # Unit A alone: AC on SDA, Y the current that reaches the G pin
    deck = "\n".join(["* unit A of the extracted varpair at the strong-inversion end", spice.corner_libraries("tt"),
                      ".temp 27", f".include {FIXTURE}",
                      "xdut g sda sdb vdd 0 varpair",
                      f"v_g   g   0 dc {VGS:.6g}", "v_sda sda 0 dc 0 ac 1", "v_sdb sdb 0 dc 0",
                      f"v_dd  vdd 0 dc {RAIL}",
                      ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      "let b_5g = imag(i(v_g))", "let g_5g = real(i(v_g))",
                      "print b_5g g_5g", "echo finished = 1", ".endc", ".end"]) + "\n"
    found = spice.run(deck, tmp_path / "unit_a", "unit_a", ["b_5g", "g_5g"])
    susceptance, conductance = found["b_5g"], found["g_5g"]
    assert susceptance > 0 and conductance > 0, found
    c_unit = susceptance / OMEGA
    q_simulated = susceptance / conductance
    assert c_unit == pytest.approx(C_UNIT, rel=2e-3, abs=0)
    assert q_simulated == pytest.approx(Q_SIMULATED, rel=2e-3, abs=0)

    q_hand = 1 / (OMEGA * r_unit * c_unit)
    assert q_hand == pytest.approx(q_simulated, rel=TOLERANCE), \
        f"Q simulated {q_simulated:.2f}, hand {q_hand:.2f} (R_unit {r_unit:.3f} ohm, C {c_unit * 1e15:.2f} fF)"
    assert (r_unit, q_hand) == (pytest.approx(R_UNIT, rel=2e-3, abs=0), pytest.approx(Q_HAND, rel=2e-3, abs=0))


def test_one_finger_alone_gives_the_diluted_device_loss(tmp_path):
    found = finger_alone(tmp_path / "finger")
    assert found["b_5g"] > 0 and found["g_5g"] > 0, found
    c_finger = found["b_5g"] / OMEGA
    r_series = (1 / complex(found["g_5g"], found["b_5g"])).real
    assert c_finger == pytest.approx(C_FINGER, rel=2e-3, abs=0)
    assert r_series == pytest.approx(R_SERIES, rel=2e-3, abs=0)

    # The channel's share of the loss against Rch/12
    assert (r_series - RG_CARD) / (RCH / 12) == pytest.approx(CHANNEL_WEIGHT, abs=0.005)

    # Diluted by the G-to-SDA wiring capacitance, then the wiring added
    dilution = (FINGERS * c_finger / C_UNIT) ** 2
    r_device = r_series / FINGERS * dilution + R_WIRING
    assert (dilution, r_device) == (pytest.approx(DILUTION, rel=1e-3, abs=0), pytest.approx(R_DEVICE, rel=2e-3, abs=0))

    # Within 5 % of the unit's simulated series R, where the gap is 2.6 %
    assert r_device == pytest.approx(1 / (OMEGA * Q_SIMULATED * C_UNIT), rel=0.05, abs=0)


def test_card_gate_resistance_holds_a_contact_term_the_hand_formula_leaves_out(tmp_path):
    # Per finger: RSHG*(W/6 + XGW)/(2L) = 2.167, RINT/(W*L) = 21.71, RGO = 40,
    # so 63.88 ohm, where the hand formula's RGO + RSHG*W/(12*L) is 41.67 ohm.
    assert card_value("rint") == f"{RINT:g}"
    card = RSHG * (WIDTH / (3 * NGCON) + XGW) / (NGCON * LENGTH) + RINT / (WIDTH * LENGTH) + RGO
    assert card == pytest.approx(RG_CARD, rel=1e-4, abs=0)
    point = finger_operating_point(tmp_path / "finger")
    assert point["rg"] == pytest.approx(card, rel=1e-4, abs=0)
    hand_gate = RGO + RSHG * WIDTH / (12 * LENGTH)
    assert hand_gate / point["rg"] == pytest.approx(0.652, abs=0.002)
