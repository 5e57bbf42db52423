# ----------------------------------------------------------------------------
# test_measure.py : capacitance figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tank import measure

GRID = np.array(measure.GRID)
ROOT = Path(__file__).resolve().parent.parent


def test_linear_curve_has_no_slope_deviation():
    assert measure.slope_deviation(GRID, 1e-15 * (2 + 3 * GRID)) == pytest.approx(0.0, abs=1e-9)


def test_quadratic_curve_deviation_matches_the_hand_value():
    # dC/dV = 3 + V exactly; least-squares slope over 0.2 to 1.0 V is 3 + 0.6;
    # the ends deviate by 0.4, which is 11.1 % of 3.6
    farads = 1e-15 * (2 + 3 * GRID + 0.5 * GRID ** 2)
    assert measure.slope_deviation(GRID, farads) == pytest.approx(100 * 0.4 / 3.6)


def test_falling_curve_deviates_like_its_mirror():
    farads = 1e-15 * (2 + 3 * GRID + 0.5 * GRID ** 2)
    falling = 1e-15 * (2 + 3 * (1.2 - GRID) + 0.5 * (1.2 - GRID) ** 2)
    assert measure.slope_deviation(GRID, falling) == pytest.approx(measure.slope_deviation(GRID, farads))


@pytest.mark.parametrize("farads", [np.linspace(1, 2.5, 21), np.linspace(2.5, 1, 21)])
def test_ratio_takes_the_largest_over_the_smallest_in_either_order(farads):
    assert measure.ratio(GRID, farads * 1e-15) == pytest.approx(2.5)


def test_flat_curve_has_no_slope_to_compare_with():
    with pytest.raises(measure.MeasureError, match="no slope"):
        measure.slope_deviation(GRID, np.full(21, 1e-15))


@pytest.mark.parametrize("volts, farads, message", [
    (GRID[:-1], np.ones(20) * 1e-15, "tuning grid"),
    (GRID, np.ones(20) * 1e-15, "one capacitance per voltage"),
    (GRID, np.where(GRID > 0.5, np.nan, 1e-15), "finite"),
    (GRID, np.where(GRID > 0.5, -1e-15, 1e-15), "at or below zero"),
    (GRID + 0.01, np.ones(21) * 1e-15, "tuning grid"),
])
def test_garbled_curve_fails(volts, farads, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ratio(volts, farads)


def test_mid_tune_deviation():
    assert measure.cmid_deviation(1.12e-13, 1e-13) == pytest.approx(12.0)
    assert measure.cmid_deviation(0.88e-13, 1e-13) == pytest.approx(12.0)
    with pytest.raises(measure.MeasureError):
        measure.cmid_deviation(1e-13, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.cmid_deviation(math.nan, 1e-13)


def test_capacitance_from_a_current():
    assert measure.capacitance(2 * math.pi * 1e9 * 1e-13, 1e9) == pytest.approx(1e-13, rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.capacitance(1e-4, 0.0)


def test_value_at_the_middle_of_the_grid():
    assert measure.at(GRID, 1e-15 * (1 + GRID)) == pytest.approx(1.6e-15, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Figures near their limits
# ----------------------------------------------------------------------------

def quadratic_with_deviation(percent):
    # C = 1 + V + a V^2 deviates by 0.8 a over a slope of 1 + 1.2 a at the span's ends
    a = percent / (80 - 1.2 * percent)
    return 1e-15 * (1 + GRID + a * GRID ** 2)


@pytest.mark.parametrize("percent", [14.9, 15.1])
def test_slope_deviation_just_either_side_of_the_limit(percent):
    assert measure.slope_deviation(GRID, quadratic_with_deviation(percent)) == pytest.approx(percent, abs=1e-9)


@pytest.mark.parametrize("target", [1.99, 2.01])
def test_ratio_just_either_side_of_the_limit(target):
    farads = 1e-15 * np.linspace(1, target, 21)
    assert measure.ratio(GRID, farads) == pytest.approx(target, abs=1e-12)


@pytest.mark.parametrize("mirror", [False, True])
def test_cubic_curve_takes_its_steeper_end_in_either_direction(mirror):
    # C = 0.5 + V^3. Central differences give 3 V^2 + h^2 with h = 50 mV, and
    # the least-squares slope over 17 points about 0.6 V is 1.08 + 0.0025 * 43
    # = 1.1875. The end at 1.0 V deviates by 3.0025 - 1.1875 = 1.815, more
    # than the 1.065 at 0.2 V, so the figure is 152.84 %.
    volts = 1.2 - GRID if mirror else GRID
    farads = 1e-15 * (0.5 + volts ** 3)
    assert measure.slope_deviation(GRID, farads) == pytest.approx(100 * 1.815 / 1.1875)


# ----------------------------------------------------------------------------
# Transient-ramp C
# ----------------------------------------------------------------------------

def ramp(farads=1e-12, step=0.02, rise=0.5e-9, leak=1e-9):
    """Current into a capacitor on a linear ramp, with a DC leak, sampled every 2 ps."""
    time = np.linspace(0, 1e-9, 501)
    current = np.where((time > 0.2e-9) & (time < 0.2e-9 + rise), farads * step / rise, 0.0) + leak
    return time, current


def test_ramp_capacitance_of_a_linear_capacitor():
    # 40 uA for 0.5 ns is 20 fC over 20 mV; the 1 nA leak is taken off
    time, current = ramp()
    assert measure.ramp_capacitance(time, current, 0.02) == pytest.approx(1e-12, rel=1e-3, abs=0)


def test_falling_ramp_gives_the_same_capacitance():
    time, current = ramp(step=-0.02)
    assert measure.ramp_capacitance(time, current, -0.02) == pytest.approx(1e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("time, current, step, message", [
    (np.linspace(0, 1, 5), np.zeros(4), 0.02, "one current per time point"),
    (np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.02, "do not rise"),
    (np.linspace(0, 1, 3), np.array([0.0, math.nan, 0.0]), 0.02, "finite"),
    (np.linspace(0, 1, 3), np.zeros(3), 0.0, "voltage step"),
    (np.linspace(0, 1, 2), np.zeros(2), 0.02, "three or more"),
])
def test_garbled_ramp_fails(time, current, step, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ramp_capacitance(time, current, step)


@pytest.mark.parametrize("percent", [4.9, 5.1])
@pytest.mark.parametrize("index", [0, 20])
def test_charge_deviation_takes_the_largest_at_either_end(percent, index):
    ac = np.full(21, 1e-12)
    ramp_farads = ac * np.linspace(1.01, 0.99, 21)
    ramp_farads[index] = ac[index] * (1 + percent / 100)
    assert measure.charge_deviation(GRID, ac, ramp_farads) == pytest.approx(percent)


def test_charge_deviation_needs_both_curves_on_the_grid():
    with pytest.raises(measure.MeasureError, match="one capacitance per voltage"):
        measure.charge_deviation(GRID, np.full(21, 1e-12), np.full(20, 1e-12))


# ----------------------------------------------------------------------------
# C-V bench figures
# ----------------------------------------------------------------------------

def bench_vectors(typical=None):
    vectors = {"tune": GRID.copy(), "c_1g": 1e-15 * (700 - 400 * GRID), "c_5g": 1e-15 * (710 - 400 * GRID)}
    if typical is not None:
        vectors["c_typical"] = np.full(21, typical)
    return vectors


def test_cv_figures_of_a_linear_bank():
    figures = measure.cv_figures(bench_vectors(typical=4.6e-13))
    assert figures["ratio_1g"] == pytest.approx(660 / 260)
    assert figures["ratio_5g"] == pytest.approx(670 / 270)
    assert figures["slope_dev_1g"] == pytest.approx(0.0, abs=1e-9)
    assert figures["c_low_ff"] == pytest.approx(660)
    assert figures["cmid_ff"] == pytest.approx(460)
    assert figures["c_high_ff"] == pytest.approx(260)
    assert figures["cmid_dev"] == pytest.approx(0.0, abs=1e-9)


def test_cv_figures_leave_out_cmid_dev_without_a_typical_value():
    assert "cmid_dev" not in measure.cv_figures(bench_vectors())


@pytest.mark.parametrize("damage, message", [
    (lambda vectors: vectors.pop("c_5g"), "no vector c_5g"),
    (lambda vectors: vectors.pop("tune"), "no vector tune"),
    (lambda vectors: vectors.__setitem__("c_typical", np.linspace(1e-13, 2e-13, 21)), "not one value"),
    (lambda vectors: vectors.__setitem__("tune", GRID[::-1].copy()), "tuning grid"),
])
def test_garbled_cv_data_fails(damage, message):
    vectors = bench_vectors(typical=4.6e-13)
    damage(vectors)
    with pytest.raises(measure.MeasureError, match=message):
        measure.cv_figures(vectors)


# ----------------------------------------------------------------------------
# Quality factor
# ----------------------------------------------------------------------------

def q_vectors(factors, farads=6e-13):
    """Admittance of a capacitor at 5 GHz whose Q at each grid point is given."""
    susceptance = np.full(21, 2 * math.pi * 5e9 * farads)
    return {"tune": GRID.copy(), "b_5g": susceptance, "g_5g": susceptance / np.asarray(factors, dtype=float)}


def test_q_of_a_series_rc_by_its_formula():
    # 0.6 pF with 2 ohm in series at 5 GHz: Q = 1 / (w R C) = 26.53
    omega, ohms, farads = 2 * math.pi * 5e9, 2.0, 6e-13
    admittance = 1 / (ohms + 1 / (1j * omega * farads))
    found = measure.quality(admittance.imag, admittance.real)
    assert found == pytest.approx(1 / (omega * ohms * farads))
    assert found == pytest.approx(26.526, abs=1e-3)


@pytest.mark.parametrize("factor", [14.9, 15.1])
def test_q_mid_just_either_side_of_the_limit(factor):
    factors = np.full(21, 30.0)
    factors[10] = factor
    figures = measure.q_figures(q_vectors(factors))
    assert figures["q_mid_5g"] == pytest.approx(factor)
    assert figures["q_low_5g"] == pytest.approx(factor)
    assert figures["q_low_tune"] == pytest.approx(0.6)


@pytest.mark.parametrize("factors, volts", [
    (np.linspace(12, 40, 21), 0.1),
    (np.linspace(40, 12, 21), 1.1),
])
def test_lowest_q_is_found_in_either_order(factors, volts):
    figures = measure.q_figures(q_vectors(factors))
    assert figures["q_low_5g"] == pytest.approx(12)
    assert figures["q_low_tune"] == pytest.approx(volts)
    assert figures["q_mid_5g"] == pytest.approx(26)


@pytest.mark.parametrize("damage, message", [
    (lambda vectors: vectors.pop("g_5g"), "no vector g_5g"),
    (lambda vectors: vectors.pop("b_5g"), "no vector b_5g"),
    (lambda vectors: vectors.pop("tune"), "no vector tune"),
    (lambda vectors: vectors["g_5g"].__setitem__(3, math.nan), "finite"),
    (lambda vectors: vectors["g_5g"].__setitem__(3, 0.0), "no loss"),
    (lambda vectors: vectors["b_5g"].__setitem__(3, -1e-3), "not capacitive"),
    (lambda vectors: vectors.__setitem__("g_5g", vectors["g_5g"][:20]), "one conductance per susceptance"),
    (lambda vectors: vectors.__setitem__("tune", GRID + 0.01), "tuning grid"),
])
def test_garbled_q_data_fails(damage, message):
    vectors = q_vectors(np.full(21, 20.0))
    damage(vectors)
    with pytest.raises(measure.MeasureError, match=message):
        measure.q_figures(vectors)


def test_q_post_script_reads_a_raw_file(tmp_path):
    lines = ["Title: q", "Date: none", "Plotname: const", "Flags: real",
             "No. Variables: 3", "No. Points: 21", "Variables:",
             "\t0\ttune\tvoltage", "\t1\tb_5g\tnotype", "\t2\tg_5g\tnotype", "Values:"]
    vectors = q_vectors(np.linspace(20, 30, 21))
    for index in range(21):
        lines.append(f" {index}\t{vectors['tune'][index]:.6e}")
        lines.append(f"\t{vectors['b_5g'][index]:.9e}")
        lines.append(f"\t{vectors['g_5g'][index]:.9e}")
    (tmp_path / "q.raw").write_text("\n".join(lines) + "\n")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "q.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stderr
    assert "q_mid_5g = 25" in post.stdout
    assert "q_low_5g = 20" in post.stdout
    (tmp_path / "q.raw").write_text("Title: q\n")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "q.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 1
    assert "not an ngspice ASCII raw file" in post.stderr


# ----------------------------------------------------------------------------
# Unit mismatch
# ----------------------------------------------------------------------------

def mismatch_vectors(first, second, frequency=1e9):
    """Susceptance into each unit of a pair for 1 V on the gates."""
    omega = 2 * math.pi * frequency
    return {"frequency": np.array([complex(frequency, 0)]), "b_a": np.array([complex(omega * first, 0)]),
            "b_b": np.array([complex(omega * second, 0)])}


def test_mismatch_of_two_units_by_its_formula():
    # 175 and 173 fF: 100 * 2 / 174 = 1.1494 %
    figures = measure.mismatch_figures(mismatch_vectors(175e-15, 173e-15))
    assert figures["c_a_ff"] == pytest.approx(175, rel=1e-9, abs=0)
    assert figures["c_b_ff"] == pytest.approx(173, rel=1e-9, abs=0)
    assert figures["unit_mismatch"] == pytest.approx(1.149425, rel=1e-6, abs=0)


def test_mismatch_changes_sign_when_the_units_swap():
    forward = measure.mismatch_figures(mismatch_vectors(175e-15, 173e-15))["unit_mismatch"]
    backward = measure.mismatch_figures(mismatch_vectors(173e-15, 175e-15))["unit_mismatch"]
    assert backward == pytest.approx(-forward, rel=1e-12, abs=0)


@pytest.mark.parametrize("first, second", [(1e-18, 174e-15), (174e-15, 1e-18)])
def test_mismatch_of_a_barely_positive_unit_is_measured(first, second):
    assert abs(measure.unit_mismatch(first, second)) == pytest.approx(200, rel=1e-4, abs=0)


@pytest.mark.parametrize("first, second", [(0.0, 174e-15), (174e-15, -1e-18), (math.nan, 174e-15)])
def test_mismatch_of_a_unit_without_capacitance_fails(first, second):
    with pytest.raises(measure.MeasureError, match="two positive capacitances"):
        measure.unit_mismatch(first, second)


@pytest.mark.parametrize("damage, message", [
    (lambda vectors: vectors.pop("b_a"), "no vector b_a"),
    (lambda vectors: vectors.pop("b_b"), "no vector b_b"),
    (lambda vectors: vectors.pop("frequency"), "no vector frequency"),
    (lambda vectors: vectors.__setitem__("b_b", np.repeat(vectors["b_b"], 2)), "one frequency point"),
    (lambda vectors: vectors.__setitem__("frequency", np.array([0j])), "positive frequency"),
    (lambda vectors: vectors.__setitem__("b_a", -vectors["b_a"]), "two positive capacitances"),
])
def test_garbled_mismatch_data_fails(damage, message):
    vectors = mismatch_vectors(175e-15, 173e-15)
    damage(vectors)
    with pytest.raises(measure.MeasureError, match=message):
        measure.mismatch_figures(vectors)


def complex_raw(first, second, index="0"):
    omega = 2 * math.pi * 1e9
    return "\n".join(["Title: mc", "Date: none", "Plotname: AC Analysis", "Flags: complex",
                      "No. Variables: 3", "No. Points: 1", "Variables:",
                      "\t0\tfrequency\tfrequency", "\t1\ti(b_a)\tcurrent", "\t2\ti(b_b)\tcurrent", "Values:",
                      f" {index}\t1.000000000000000e+09,0.000000000000000e+00",
                      f"\t{omega * first:.15e},0.0", f"\t{omega * second:.15e},0.0"]) + "\n"


def test_mc_post_script_reads_a_complex_raw_file(tmp_path):
    (tmp_path / "mc.raw").write_text(complex_raw(174.5e-15, 174.0e-15))
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "mc.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stderr
    assert "c_a_ff = 174.5" in post.stdout
    assert "unit_mismatch = 0.28694" in post.stdout


@pytest.mark.parametrize("text, message", [
    (complex_raw(174.5e-15, 174.0e-15, index="1"), "point 0 is numbered '1'"),
    (complex_raw(174.5e-15, 174.0e-15).replace(",0.0\n", ",zero\n", 1), "is not a number"),
    ("Title: mc\n", "not an ngspice ASCII raw file"),
])
def test_mc_post_script_fails_on_a_garbled_raw_file(tmp_path, text, message):
    (tmp_path / "mc.raw").write_text(text)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "mc.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 1
    assert message in post.stderr


def test_mc_post_script_without_a_raw_file_fails(tmp_path):
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "mc.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 1
    assert "cannot read the raw file" in post.stderr
