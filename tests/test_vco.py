# ----------------------------------------------------------------------------
# test_vco.py : test oscillator decks and figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tank import vco

ROOT = Path(__file__).resolve().parent.parent


def edges_of(frequencies, start=0.0):
    """Rising edges of a waveform whose k-th period has the k-th frequency."""
    return start + np.concatenate([[0.0], np.cumsum(1 / np.asarray(frequencies, dtype=float))])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["vco.sp", "amplitude.sp"])
def test_committed_decks_are_those_the_generator_writes(tmp_path, name):
    written = vco.write_decks(tmp_path)
    assert (ROOT / "benches" / name).read_text() == written[name], f"benches/{name} is stale; run python -m tank.vco"


def test_inductor_fixture_has_the_stated_q():
    assert 2 * math.pi * vco.REFERENCE * vco.INDUCTANCE / vco.SERIES == pytest.approx(vco.QUALITY, rel=1e-12, abs=0)


def test_each_bank_sits_on_both_tank_nodes_in_its_hookup():
    deck = vco.vco_deck()
    assert "xlin_p tune_lin p_lin vdd 0 varbank_lin" in " ".join(" ".join(line.split()) for line in deck)
    assert "xconv_n n_conv tune_conv vdd 0 varbank_conv" in " ".join(" ".join(line.split()) for line in deck)


def test_noise_record_fits_in_the_run_at_the_slowest_frequency():
    first, second, third, noise = vco.windows()
    assert first[1] < second[0] and second[1] < third[0] and third[1] < noise
    assert noise + (vco.PERIODS + 1) / vco.SLOWEST < vco.stop_time()
    assert noise + len(vco.noise_samples()) * vco.HOLD >= vco.stop_time()


def test_noise_samples_repeat_and_are_unit_gaussian():
    first, again = vco.noise_samples(), vco.noise_samples()
    assert np.array_equal(first, again)
    assert np.mean(first) == pytest.approx(0, abs=1e-12) and np.std(first) == pytest.approx(1, rel=1e-12, abs=0)


def test_tuning_source_steps_about_the_centre():
    text = " ".join(vco.tuning_source("lin", samples=[0.5, -1.25]))
    step = vco.number(vco.STEP)
    assert f"{{centre_lin-{step}}}" in text and f"{{centre_lin+{step}}}" in text
    assert "{centre_lin+sigma*0.500000}" in text and "{centre_lin+sigma*-1.250000}" in text


def test_wells_of_a_bank_follow_its_instance():
    lines = vco.wells("varbank_lin", "xlin_p")
    assert lines and all("xdut." not in line for line in lines)
    assert any(line.startswith("Xwell_xlin_p_") and "xlin_p.b1" in line for line in lines)
    assert vco.wells("varbank_conv", "xconv_p") == []


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine_fall_on_its_period():
    time = np.linspace(0, 10e-9, 20001)
    found = vco.crossings(time, np.sin(2 * math.pi * 1e9 * time - 0.3))
    expected = (0.3 / (2 * math.pi) + np.arange(10)) / 1e9
    assert found[:10] == pytest.approx(expected, rel=0, abs=1e-16)


@pytest.mark.parametrize("time, values, message", [
    ([0, 1e-9], [0.1], "as many values"),
    ([0, 1e-9, 1e-9], [-1, 1, 2], "do not rise"),
    ([0, 1e-9, 2e-9], [-1, math.nan, 1], "not finite"),
])
def test_garbled_waveform_fails(time, values, message):
    with pytest.raises(vco.VcoError, match=message):
        vco.crossings(time, values)


def test_mean_frequency_of_a_window():
    edges = edges_of([5e9] * 100)
    assert vco.mean_frequency(edges, 1e-9, 15e-9) == pytest.approx(5e9, rel=1e-12, abs=0)


def test_window_with_too_few_edges_fails():
    with pytest.raises(vco.VcoError, match="a frequency needs 3"):
        vco.mean_frequency(edges_of([5e9] * 100), 1e-9, 1.3e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_in_either_sense_cancels_a_linear_drift(sign):
    kvco, drift = sign * 400e6, 1e15        # Hz/V and Hz/s
    windows = ((0, 10e-9), (12e-9, 22e-9), (24e-9, 34e-9))
    edges, time = [0.0], 0.0
    while time < 34e-9:
        offset = vco.STEP if windows[1][0] - 2e-9 <= time < windows[2][0] - 2e-9 else -vco.STEP
        time += 1 / (5e9 + kvco * offset + drift * time)
        edges.append(time)
    assert vco.gain(np.array(edges), windows) == pytest.approx(kvco, rel=1e-2, abs=0)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def held_noise_edges(kvco, density, periods, frequency=4.77e9, hold=vco.HOLD, seed=3):
    """Edges of an oscillator whose tuning line carries held Gaussian noise of a one-sided density."""
    sigma = density / math.sqrt(2 * hold)
    samples = np.random.default_rng(seed).standard_normal(int(periods / frequency / hold) + 10) * sigma
    edges, time, step = [0.0], 0.0, hold / 50
    phase = 0.0
    while len(edges) <= periods:
        volts = samples[int(time / hold)]
        phase += (frequency + kvco * volts) * step
        time += step
        if phase >= len(edges):
            edges.append(time - (phase - len(edges)) / (frequency + kvco * volts))
    return np.array(edges)


def test_frequency_noise_of_held_white_noise_matches_its_density():
    # 4.77 GHz keeps the period off a whole number of holds, so the hold's
    # phase within each period spreads as in the oscillators
    kvco, density = 1.0e9, 12.8e-9
    edges = held_noise_edges(kvco, density, 3000)
    found = vco.frequency_noise(edges, 0.0, periods=3000)
    assert found == pytest.approx(kvco ** 2 * density ** 2, rel=0.1, abs=0)


def test_frequency_noise_without_enough_periods_fails():
    with pytest.raises(vco.VcoError, match="the noise record needs 400"):
        vco.frequency_noise(edges_of([5e9] * 300), 0.0, periods=400)


def test_noise_held_longer_than_a_period_fails():
    edges = edges_of(5e9 + np.random.default_rng(1).standard_normal(50) * 1e6)
    with pytest.raises(vco.VcoError, match="not less than a period"):
        vco.frequency_noise(edges, 0.0, periods=40, hold=250e-12)


def test_phase_noise_by_its_formula():
    # S_f = 200 Hz^2/Hz at 1 MHz: 10 log10(200 / 2e12) = -100 dBc/Hz
    assert vco.phase_noise(200.0) == pytest.approx(-100.0, abs=1e-9)
    assert vco.hand_phase_noise(1e9, math.sqrt(200) / 1e9) == pytest.approx(-100.0, abs=1e-9)


@pytest.mark.parametrize("density", [0.0, -1.0, math.nan])
def test_phase_noise_of_no_noise_fails(density):
    with pytest.raises(vco.VcoError, match="no phase noise"):
        vco.phase_noise(density)


def test_amplitude_takes_half_the_peak_to_peak_after_start():
    time = np.linspace(0, 4e-9, 4001)
    values = 1.2 + np.where(time < 1e-9, 0.6, 0.3) * np.sin(2 * math.pi * 5e9 * time)
    assert vco.amplitude(time, values, 1e-9) == pytest.approx(0.3, rel=1e-4, abs=0)


def test_amplitude_without_a_waveform_fails():
    with pytest.raises(vco.VcoError, match="no waveform"):
        vco.amplitude([0, 1e-9], [0, 1], 2e-9)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def synthetic_run(kvcos, density, frequencies=None):
    """Raw-file vectors of both oscillators with held tuning noise and the KVCO steps."""
    frequencies = frequencies or {"lin": 5.0e9, "conv": 4.7e9}
    first, second, third, noise = vco.windows()
    time = np.arange(0, vco.stop_time(), 2e-12)
    vectors = {"time": time}
    samples = np.repeat(vco.noise_samples(), round(vco.HOLD / 2e-12))
    sigma = density / math.sqrt(2 * vco.HOLD)
    for name, kvco in kvcos.items():
        offset = np.full(time.size, -vco.STEP)
        offset[(time >= first[1]) & (time < second[1])] = vco.STEP
        offset[time >= third[1]] = 0.0
        after = time >= noise
        offset[after] += sigma * samples[:after.sum()]
        phase = 2 * math.pi * np.cumsum((frequencies[name] + kvco * offset) * 2e-12)
        vectors[f"p_{name}"] = 1.2 + 0.15 * np.sin(phase)
        vectors[f"n_{name}"] = 1.2 - 0.15 * np.sin(phase)
    return vectors


def test_bench_figures_of_a_synthetic_run():
    density = 12.8e-9
    vectors = synthetic_run({"lin": -0.6e9, "conv": 1.5e9}, density)
    found = vco.figures(vectors, {"onoise_spectrum": np.array([density])},
                        {"centre_lin": np.array([0.5]), "centre_conv": np.array([0.78])})
    assert found["kvco_lin_mhz"] == pytest.approx(-600, rel=0.02, abs=0)
    assert found["kvco_conv_mhz"] == pytest.approx(1500, rel=0.02, abs=0)
    assert found["va_lin"] == pytest.approx(0.15, rel=1e-3, abs=0)
    for name in ("lin", "conv"):
        assert found[f"pn_{name}"] == pytest.approx(found[f"pn_hand_{name}"], abs=1.5)
    assert found["cl_noise_reduction"] == pytest.approx(20 * math.log10(1.5 / 0.6), abs=1.5)


def test_swapped_banks_change_the_sign_of_the_reduction():
    density = 12.8e-9
    centres = {"centre_lin": np.array([0.5]), "centre_conv": np.array([0.78])}
    forward = vco.figures(synthetic_run({"lin": 0.6e9, "conv": 1.5e9}, density),
                          {"onoise_spectrum": np.array([density])}, centres)
    backward = vco.figures(synthetic_run({"lin": 1.5e9, "conv": 0.6e9}, density),
                           {"onoise_spectrum": np.array([density])}, centres)
    assert forward["cl_noise_reduction"] > 6 and backward["cl_noise_reduction"] < -6


@pytest.mark.parametrize("damage, message", [
    (lambda run, noise, centres: run.pop("p_lin"), "no vector p_lin"),
    (lambda run, noise, centres: noise.pop("onoise_spectrum"), "no onoise_spectrum"),
    (lambda run, noise, centres: noise.__setitem__("onoise_spectrum", np.array([0.0])), "not positive"),
    (lambda run, noise, centres: centres.pop("centre_conv"), "no centre_conv"),
    (lambda run, noise, centres: centres.__setitem__("centre_lin", np.array([-1.0])), "off the tuning range"),
])
def test_garbled_bench_data_fails(damage, message):
    run = synthetic_run({"lin": 0.6e9, "conv": 1.5e9}, 12.8e-9)
    noise = {"onoise_spectrum": np.array([12.8e-9])}
    centres = {"centre_lin": np.array([0.5]), "centre_conv": np.array([0.78])}
    damage(run, noise, centres)
    with pytest.raises(vco.VcoError, match=message):
        vco.figures(run, noise, centres)


def test_post_script_without_raw_files_fails(tmp_path):
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "vco.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 1
    assert "cannot read the raw file" in post.stderr


def jittered_windows(spread, seed=5):
    """Edges at 5 GHz whose period frequencies scatter by spread, in the KVCO windows alone."""
    rng = np.random.default_rng(seed)
    edges, time = [], 0.0
    while time < vco.windows()[2][1]:
        time += 1 / (5e9 + spread * rng.standard_normal())
        edges.append(time)
    return np.array(edges)


def test_jitter_floor_of_white_period_jitter():
    # var(f_k) = spread^2, so S_f = 2 T spread^2
    spread = 1e6
    floor = vco.jitter_floor(jittered_windows(spread))
    assert floor == pytest.approx(2 / 5e9 * spread ** 2, rel=0.3, abs=0)


def test_jitter_floor_of_a_clean_oscillator_is_nearly_nothing():
    assert vco.jitter_floor(edges_of([5e9] * 200)) < 1e-6


def test_jitter_floor_without_the_windows_fails():
    with pytest.raises(vco.VcoError, match="the jitter floor needs 7"):
        vco.jitter_floor(edges_of([5e9] * 20))
