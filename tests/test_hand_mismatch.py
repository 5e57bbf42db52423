# ----------------------------------------------------------------------------
# test_hand_mismatch.py : unit mismatch of varpair against the hand value
# ----------------------------------------------------------------------------

import math
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from tank import pdk, spice

ROOT     = Path(__file__).resolve().parent.parent
NETLIST  = ROOT / "tests" / "fixtures" / "varpair.rc.spice"
SAMPLES  = ROOT / "tests" / "fixtures" / "mc_tt.txt"
RECORD   = ROOT / "design" / "varbank.toml"
LIMITS   = ROOT / "signoff" / "varbank.limits.toml"

TUNE      = 0.6
FREQUENCY = 1e9
STEP      = 0.005

# Forty samples leave a sigma about 11 % uncertain, so the hand value may lie
# a factor 1.3 either way of them, and a factor of 2 still fails.
TOLERANCE = 1.30


# ----------------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------------

# The kit's mismatch card (sg13g2_moslv_mismatch.lib and the sg13_lv_nmos
# subcircuit of sg13g2_moslv_mod_mismatch.lib) draws, for every instance,
#   delvto  sigma  AVT / sqrt(m W L),  AVT = 3.9 mV um
#   w       sigma  4 nm
#   l       sigma  2 nm
#   factuo  sigma  0.5 % / sqrt(m W L), left out, as C at 1 GHz hardly
#                  depends on mobility
# The extracted varpair writes each finger as its own instance (m = 1,
# W = 2 um, L = 0.30 um), so all three spreads are independent per finger.
# For a unit of N fingers with the unit's C and dC/dVG simulated at VGS 0.6 V
# and the finger's dC/dL and dC/dW,
#   sigma_Vth(unit) = AVT / sqrt(N W L)                 = 0.8900 mV
#   sigma_C(Vth)    = dC/dVG * sigma_Vth(unit)          = 0.1807 fF
#   sigma_C(L)      = sqrt(N) * dc/dL * 2 nm            = 0.3139 fF
#   sigma_C(W)      = sqrt(N) * dc/dW * 4 nm            = 0.0678 fF
#   sigma_C         = root sum of squares               = 0.3685 fF
#   sigma(mismatch) = 100 sqrt(2) sigma_C / C           = 0.2116 %
# against 0.2351 % over the 40 samples, a factor 1.11, about one standard
# error of a 40-sample sigma. The 200 samples of the same bench read
# 0.2120 %. A delvto shift equals a gate shift of the opposite sign, so
# dC/dVth = -dC/dVG. The length term leads because dc/dL, 2.77e-8 F/m,
# exceeds c/L, 2.46e-8 F/m, as the threshold also falls as L grows at
# 0.30 um.

FINGERS      = 32
WIDTH_UM     = 2.0
LENGTH_UM    = 0.30
AVT          = 3.9e-3
SIGMA_W      = 4e-9
SIGMA_L      = 2e-9
C_UNIT       = 246.27e-15
DC_DVG       = 202.99e-15
DC_DL        = 2.7744e-8
DC_DW        = 2.9961e-9
SIGMA_VTH    = 0.89005e-3
SIGMA_C      = 0.3685e-15
SIGMA_HAND   = 0.2116
SIGMA_SAMPLE = 0.23505


class SampleError(ValueError):
    pass


def agrees(hand, sampled, tolerance=TOLERANCE):
    """Whether two positive sigmas lie within a factor tolerance of each other, either way round."""
    if not (hand > 0 and sampled > 0):
        raise SampleError(f"sigmas must be positive, not {hand} and {sampled}")
    return max(hand / sampled, sampled / hand) <= tolerance


def hand_sigma(unit_c, dc_dvg, dc_dl, dc_dw, fingers=FINGERS, width_um=WIDTH_UM, length_um=LENGTH_UM,
               avt=AVT, sigma_w=SIGMA_W, sigma_l=SIGMA_L):
    """Sigma of 100 (CA - CB) / mean in per cent for independent per-finger spreads."""
    threshold = dc_dvg * avt / math.sqrt(fingers * width_um * length_um)
    length = math.sqrt(fingers) * dc_dl * sigma_l
    width = math.sqrt(fingers) * dc_dw * sigma_w
    return 100 * math.sqrt(2) * math.hypot(threshold, length, width) / unit_c


def sample_figures(text):
    """unit_mismatch and c_a_ff of each sample line of the committed run."""
    mismatches, firsts = [], []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#") or line.startswith("sample"):
            continue
        words = line.split()
        if len(words) != 4:
            raise SampleError(f"sample line without four fields: {line!r}")
        try:
            number, first, second, mismatch = int(words[0]), *(float(word) for word in words[1:])
        except ValueError:
            raise SampleError(f"sample line with a field that is not a number: {line!r}") from None
        if number != len(mismatches) + 1:
            raise SampleError(f"sample {number} out of order: {line!r}")
        mismatches.append(mismatch)
        firsts.append(first)
    if len(mismatches) < 2:
        raise SampleError(f"{len(mismatches)} samples; a sigma needs two")
    return mismatches, firsts


# ----------------------------------------------------------------------------
# Card and fixtures
# ----------------------------------------------------------------------------

def models():
    return pdk.kit_root() / "libs.tech" / "ngspice" / "models"


def card_parameter(name):
    text = (models() / "sg13g2_moslv_mismatch.lib").read_text()
    found = re.search(rf"(?im)^\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)", text)
    assert found, f"the mismatch card sets no sg13g2_lv_nmos_{name}_mm"
    return float(found[1])


def subcircuit_lines():
    text = (models() / "sg13g2_moslv_mod_mismatch.lib").read_text()
    block = text.split(".subckt sg13_lv_nmos ", 1)[1].split(".ends", 1)[0]
    return {re.sub(r"\s+", "", line.strip().lstrip("+")) for line in block.splitlines() if line.strip().startswith("+")}


def netlist_text():
    assert NETLIST.is_file(), f"{NETLIST} is missing"
    return NETLIST.read_text()


def unit_a_fingers(netlist):
    return [dict(word.split("=", 1) for word in line.split()[6:])
            for line in netlist.splitlines() if line.startswith("X") and line.split()[1].startswith("SDA")]


def tank_dc():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return next(corner["params"]["vreg"] for corner in corners if corner["name"] == "tt")


def unit_capacitance(folder, gate):
    """Both units' C of the extracted varpair at 1 GHz, SDA and SDB at 0.6 V."""
    deck = "\n".join(["* varpair at one gate voltage", spice.corner_libraries("tt"), ".temp 27", netlist_text(),
                      "xdut tank sda sdb vdd 0 varpair", "v_rail vdd 0 dc 1.2", f"v_tank tank 0 dc {gate:.6g} ac 1",
                      f"v_sda sda 0 dc {TUNE}", f"v_sdb sdb 0 dc {TUNE}",
                      ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c_a = imag(i(v_sda)) / (2 * pi * {FREQUENCY:g})",
                      f"let c_b = imag(i(v_sdb)) / (2 * pi * {FREQUENCY:g})",
                      "print c_a c_b", "echo finished = 1", ".endc", ".end"]) + "\n"
    return spice.run(deck, folder, "pair", ["c_a", "c_b"])


def finger_capacitance(folder, gate, width_um, length_um):
    """C at 1 GHz of one finger as the fixture writes it, at another W or L."""
    common = unit_a_fingers(netlist_text())[0]
    common.update(w=f"{width_um:.6g}u", l=f"{length_um:.6g}u")
    line = " ".join(["X1 sd g sd 0 sg13_lv_nmos", *(f"{key}={value}" for key, value in common.items())])
    deck = "\n".join(["* one finger of unit A", spice.corner_libraries("tt"), ".temp 27", line,
                      f"v_g g 0 dc {gate:.6g} ac 1", f"v_sd sd 0 dc {TUNE}",
                      ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c = imag(i(v_sd)) / (2 * pi * {FREQUENCY:g})",
                      "print c", "echo finished = 1", ".endc", ".end"]) + "\n"
    return spice.run(deck, folder, "finger", ["c"])["c"]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_worked_numbers_follow_from_each_other():
    assert SIGMA_VTH == pytest.approx(AVT / math.sqrt(FINGERS * WIDTH_UM * LENGTH_UM), rel=1e-3, abs=0)
    threshold, length, width = (DC_DVG * SIGMA_VTH, math.sqrt(FINGERS) * DC_DL * SIGMA_L,
                                math.sqrt(FINGERS) * DC_DW * SIGMA_W)
    assert SIGMA_C == pytest.approx(math.hypot(threshold, length, width), rel=1e-3, abs=0)
    assert SIGMA_HAND == pytest.approx(100 * math.sqrt(2) * SIGMA_C / C_UNIT, rel=1e-3, abs=0)
    assert hand_sigma(C_UNIT, DC_DVG, DC_DL, DC_DW) == pytest.approx(SIGMA_HAND, rel=1e-3, abs=0)


def test_card_holds_the_spreads_of_the_hand_value():
    assert (card_parameter("delvto"), card_parameter("dw"), card_parameter("dl")) == (AVT, SIGMA_W, SIGMA_L)
    lines = subcircuit_lines()
    assert "delvto='agauss(0,sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'" in lines
    assert "w='agauss(w,sg13g2_lv_nmos_dw_mm,(mm_ok!=1?0:1))'" in lines
    assert "l='agauss(l,sg13g2_lv_nmos_dl_mm,(mm_ok!=1?0:1))'" in lines


def test_each_finger_is_its_own_instance_of_the_record_size():
    record = tomllib.loads(RECORD.read_text())
    fingers = unit_a_fingers(netlist_text())
    assert len(fingers) == record["pair"]["fingers"] == FINGERS
    assert {finger["w"] for finger in fingers} == {f"{record['unit']['finger_width']:g}u"} == {f"{WIDTH_UM:g}u"}
    assert {finger["l"] for finger in fingers} == {f"{record['pair']['length']:g}u"} == {f"{LENGTH_UM:g}u"}
    assert all(finger.get("m", "1") == "1" and finger.get("ng", "1") == "1" for finger in fingers)


def test_sensitivities_match_the_worked_numbers(tmp_path):
    gate = tank_dc()
    middle = unit_capacitance(tmp_path / "middle", gate)
    above = unit_capacitance(tmp_path / "above", gate + STEP)
    below = unit_capacitance(tmp_path / "below", gate - STEP)
    assert middle["c_a"] == pytest.approx(C_UNIT, rel=2e-3, abs=0)
    assert (above["c_a"] - below["c_a"]) / (2 * STEP) == pytest.approx(DC_DVG, rel=1e-2, abs=0)

    longer = finger_capacitance(tmp_path / "longer", gate, WIDTH_UM, LENGTH_UM + 0.002)
    shorter = finger_capacitance(tmp_path / "shorter", gate, WIDTH_UM, LENGTH_UM - 0.002)
    wider = finger_capacitance(tmp_path / "wider", gate, WIDTH_UM + 0.004, LENGTH_UM)
    narrower = finger_capacitance(tmp_path / "narrower", gate, WIDTH_UM - 0.004, LENGTH_UM)
    assert (longer - shorter) / 4e-9 == pytest.approx(DC_DL, rel=1e-2, abs=0)
    assert (wider - narrower) / 8e-9 == pytest.approx(DC_DW, rel=2e-2, abs=0)


def test_forty_samples_agree_with_the_hand_value():
    mismatches, firsts = sample_figures(SAMPLES.read_text())
    assert len(mismatches) == 40
    sigma = statistics.stdev(mismatches)
    assert sigma == pytest.approx(SIGMA_SAMPLE, rel=1e-4, abs=0)

    # A resized pair moves the mean C off the extracted unit's
    assert statistics.mean(firsts) * 1e-15 == pytest.approx(C_UNIT, rel=1e-2, abs=0)
    assert agrees(SIGMA_HAND, sigma)


def test_each_slip_in_the_hand_value_falls_outside_the_tolerance():
    threshold = DC_DVG * SIGMA_VTH
    length = math.sqrt(FINGERS) * DC_DL * SIGMA_L
    width = math.sqrt(FINGERS) * DC_DW * SIGMA_W

    def percent(*terms):
        return 100 * math.sqrt(2) * math.hypot(*terms) / C_UNIT

    slips = {"doubled":                      2 * SIGMA_HAND,
             "halved":                       SIGMA_HAND / 2,
             "one finger's Vth for the unit": percent(threshold * math.sqrt(FINGERS), length, width),
             "dl common to the unit":        percent(threshold, length * math.sqrt(FINGERS), width),
             "Vth term alone":               percent(threshold)}
    for slip, value in slips.items():
        assert not agrees(value, SIGMA_SAMPLE), slip


@pytest.mark.parametrize("factor, agreed", [(0.99, True), (1.01, False)])
def test_agreement_just_either_side_of_the_tolerance_in_both_orders(factor, agreed):
    apart = TOLERANCE ** factor
    assert agrees(SIGMA_SAMPLE * apart, SIGMA_SAMPLE) is agreed
    assert agrees(SIGMA_SAMPLE, SIGMA_SAMPLE * apart) is agreed


@pytest.mark.parametrize("hand, sampled", [(0.0, 0.3), (0.3, -0.3), (float("nan"), 0.3)])
def test_agreement_of_a_sigma_that_is_not_positive_fails(hand, sampled):
    with pytest.raises(SampleError, match="positive"):
        agrees(hand, sampled)


@pytest.mark.parametrize("text, message", [
    ("# header only\n",                                    "0 samples"),
    ("1 246.15 246 0.060745\n",                            "1 samples"),
    ("1 246.15 246 0.060745\n2 246.51 246.13\n",           "four fields"),
    ("1 246.15 246 0.060745\n2 246.51 246.13 nan?\n",      "not a number"),
    ("1 246.15 246 0.060745\n3 246.48 245.66 0.3335\n",    "out of order"),
])
def test_garbled_samples_fail(text, message):
    with pytest.raises(SampleError, match=message):
        sample_figures(text)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        sample_figures((tmp_path / "mc_tt.txt").read_text())
