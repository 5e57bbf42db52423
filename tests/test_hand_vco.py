# ----------------------------------------------------------------------------
# test_hand_vco.py : control-line phase noise against the hand value
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from tank import vco

ROOT    = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "vco_tt.txt"

# The period sequence gives L(1 MHz) = S_f / (2 fm^2), less the jitter that
# each oscillator shows in its noiseless windows. The hand value is
# KVCO^2 Sv / (2 fm^2), with KVCO from the three tuning windows and Sv the
# square of the loop-filter density. 1.5 dB lies under the 3 dB of a factor
# of 2 in S_f, and the two banks' KVCO differ by about 8 dB.
TOLERANCE = 1.5


def measured():
    density, edges = vco.read_fixture(FIXTURE.read_text())
    found = {}
    for name, times in edges.items():
        kvco = vco.gain(times)
        noise = vco.frequency_noise(times, vco.windows()[3]) - vco.jitter_floor(times)
        found[name] = {"kvco": kvco, "pn": vco.phase_noise(noise), "hand": vco.hand_phase_noise(kvco, density)}
    return density, found


def test_each_bank_agrees_with_its_hand_value():
    _, found = measured()
    for name, figures in found.items():
        assert abs(figures["pn"] - figures["hand"]) <= TOLERANCE, (name, figures)


def test_swapped_banks_fall_outside_the_tolerance():
    _, found = measured()
    assert abs(found["lin"]["pn"] - found["conv"]["hand"]) > TOLERANCE
    assert abs(found["conv"]["pn"] - found["lin"]["hand"]) > TOLERANCE


def test_each_slip_in_the_hand_value_falls_outside_the_tolerance():
    density, found = measured()
    for name, figures in found.items():
        kvco = figures["kvco"]
        slips = {"S_f doubled":           vco.phase_noise(2 * kvco ** 2 * density ** 2),
                 "S_f halved":            vco.phase_noise(kvco ** 2 * density ** 2 / 2),
                 "fm^2 without the 2":    10 * math.log10(kvco ** 2 * density ** 2 / vco.OFFSET ** 2),
                 "KVCO in rad/s per V":   vco.hand_phase_noise(2 * math.pi * kvco, density)}
        for slip, value in slips.items():
            assert abs(figures["pn"] - value) > TOLERANCE, (name, slip)


def test_reduction_agrees_with_the_ratio_of_the_gains():
    _, found = measured()
    reduction = found["conv"]["pn"] - found["lin"]["pn"]
    hand = 20 * math.log10(abs(found["conv"]["kvco"] / found["lin"]["kvco"]))
    assert reduction == pytest.approx(hand, abs=TOLERANCE)


@pytest.mark.parametrize("text, message", [
    ("lin 1e-9\n", "no loop-filter density"),
    ("filter 1.3e-8\nlin one\n", "without a name and a number"),
    ("filter 1.3e-8\nrival 1e-9\n", "of no bank"),
    ("filter 1.3e-8\nlin 1e-9\nconv 1e-9\n", "holds 1 edges"),
])
def test_garbled_fixture_fails(text, message):
    with pytest.raises(vco.VcoError, match=message):
        vco.read_fixture(text)
