# ----------------------------------------------------------------------------
# test_charge.py : ramp C of one offset-biased unit against its .ac C
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from tank import areas, measure, spice

ROOT  = Path(__file__).resolve().parent.parent
UNIT  = ROOT / "tests" / "cases" / "offset_unit.spice"
BENCH = ROOT / "benches" / "charge.sp"

# Unit of tests/cases/offset_unit.spice: eight fingers of L = 0.22 um behind
# a 25.3 um cmim, source-drain and body each fed from one ideal tap through
# ten rppd segments, and two island wells to the rail, sized as U1 of the
# offset-biased bank's first drawing.
# Its body net holds 114 fF and its source-drain net 1.0 pF at 100 MHz, so
# its feeds' time constants are 11.7 and 103 ns, and the bench's 20 ps ramp
# and 110 ps window stay under a hundredth of both, as on the bank.
TUNES  = (0.1, 0.6, 1.1)
TAP    = 0.144
VREG   = 1.2
RAIL   = 1.2
STEP   = 0.02
LIMIT  = 5.0
SLOWER = 100


def timing(text):
    """(onset, rise, step, stop, first saved time) of a charge deck's ramp, in s."""
    onset = re.search(r"^\.param .*\bonset = (\S+)", text, re.M)
    rise = re.search(r"^\.param .*\brise = (\S+)", text, re.M)
    tran = re.findall(r"^\s*tran (\S+) (\S+) (\S+)\s*$", text, re.M)
    if not (onset and rise and len(tran) == 1):
        raise ValueError("the deck gives no single onset, rise and tran line")
    return tuple(areas.number(value) for value in (onset[1], rise[1], *tran[0]))


def unit_deck(onset, rise, step, stop, start):
    """The unit at tt with the tank ramped 20 mV through vreg at each tuning voltage."""
    lines = ["* one offset-biased unit, ramp against .ac", spice.corner_libraries("tt"), ".temp 27",
             f".include {UNIT}",
             f".param low = {VREG - STEP / 2:g} high = {VREG + STEP / 2:g}",
             "xunit  tank tune tap vdd offset_unit",
             f"v_rail vdd  0 dc {RAIL:g}",
             f"v_tap  tap  0 dc {TAP:g}",
             "v_tune tune 0 dc 0.1",
             f"v_tank tank 0 dc {{low}} ac 1 pwl(0 {{low}} {onset:g} {{low}} {onset + rise:g} {{high}} 1 {{high}})",
             f".nodeset v(xunit.s)={TAP:g} v(xunit.b)={TAP:g}",
             ".option method = gear",
             ".control", "set filetype = ascii"]
    for index, tune in enumerate(TUNES):
        lines += [f"alter v_tune dc = {tune:g}",
                  f"alter v_tank dc = {VREG:g}", "ac lin 1 1e9 1e9",
                  f"let c_ac_{index} = -imag(i(v_tank)) / (2 * pi * 1e9)", f"print c_ac_{index}",
                  f"alter v_tank dc = {VREG - STEP / 2:g}", f"tran {step:g} {stop:g} {start:g}",
                  "let current = -i(v_tank)", f"write ramp_{index}.raw current", "destroy all"]
    lines += [f"echo {spice.FINISHED} = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deviations(folder, scale=1):
    """Ramp C over .ac C less 1, in percent, at each tuning voltage, with the bench's times scaled."""
    times = [value * scale for value in timing(BENCH.read_text())]
    found = spice.run(unit_deck(*times), folder, "unit", [f"c_ac_{index}" for index in range(len(TUNES))])
    result = []
    for index in range(len(TUNES)):
        vectors = measure.read_raw(folder / f"ramp_{index}.raw")
        ramp = measure.ramp_capacitance(vectors["time"], vectors["current"], STEP)
        result.append(100 * (ramp / found[f"c_ac_{index}"] - 1))
    return np.array(result)


# ----------------------------------------------------------------------------
# Ramp of the bench
# ----------------------------------------------------------------------------

def test_bench_ramp_and_window_are_read_from_the_deck():
    onset, rise, step, stop, start = timing(BENCH.read_text())
    assert (onset, rise, step, stop, start) == pytest.approx((0.1e-9, 20e-12, 0.5e-12, 0.2e-9, 90e-12), rel=1e-9, abs=0)
    assert start < onset < onset + rise < stop


@pytest.mark.parametrize("text", ["* no ramp\n.param onset = 0.1n\n", "* two trans\n.param onset = 1n rise = 1n\n"
                                  "tran 1p 1n 0\ntran 1p 2n 0\n", "* garbled\n.param onset = 1x rise = 1n\ntran 1p 1n 0\n"])
def test_deck_without_one_readable_ramp_fails(text):
    with pytest.raises((ValueError, areas.AreaError)):
        timing(text)


def test_ramp_of_the_bench_matches_the_ac_capacitance(tmp_path):
    found = deviations(tmp_path)
    assert np.max(np.abs(found)) < LIMIT, found


def test_ramp_a_hundred_times_slower_charges_the_coupler(tmp_path):
    # The taps hold source-drain and body through the longer ramp, so the
    # coupler takes a larger share of the charge and the ramp reads high.
    found = deviations(tmp_path, SLOWER)
    assert np.min(found) > 4 * LIMIT, found


def test_missing_ngspice_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* nothing\n.end\n", tmp_path, "empty")
