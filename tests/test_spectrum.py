# ----------------------------------------------------------------------------
# test_spectrum.py : phase spectrum against synthetic random walks
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tank import spectrum
from tank.spectrum import SpectrumError

PERIOD = 211e-12          # s, near varbank_lin's oscillator
TARGET = -94.0            # dBc/Hz at 1 MHz
LONG   = 200000           # edges, about 42 us
SHORT  = 47000            # edges, about the 10 us run


def walk(count, level=TARGET, seed=0, period=PERIOD):
    """Edges of an oscillator with white frequency noise of L(1 MHz) = level."""
    density = 2 * spectrum.OFFSET ** 2 * 10 ** (level / 10)
    rng = np.random.default_rng(seed)
    frequency = rng.standard_normal(count - 1) * math.sqrt(density / (2 * period))
    return period * np.concatenate([[0], np.cumsum(1 - frequency * period)])


# ----------------------------------------------------------------------------
# Known walks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(5))
def test_long_walk_reads_its_level(seed):
    assert abs(spectrum.phase_noise(walk(LONG, seed=seed)) - TARGET) < 1.5


@pytest.mark.parametrize("level", [-84.0, -104.0])
def test_level_follows_the_density(level):
    assert abs(spectrum.phase_noise(walk(LONG, level, seed=7)) - level) < 1.5


def test_doubled_density_falls_outside():
    doubled = spectrum.phase_noise(walk(LONG, TARGET + 10 * math.log10(2), seed=3))
    assert abs(doubled - TARGET) > 1.5


def test_walks_of_the_run_length_scatter_about_the_level():
    readings = [spectrum.phase_noise(walk(SHORT, seed=seed)) - TARGET for seed in range(20)]
    assert abs(np.mean(readings)) < 1.0
    assert np.std(readings) < 2.5


@pytest.mark.parametrize("seed", range(5))
def test_wide_band_reads_a_walk_of_the_run_length(seed):
    assert abs(spectrum.phase_noise(walk(SHORT, seed=seed), band=spectrum.WIDE) - TARGET) < 1.5


def test_spectrum_falls_as_the_square_of_offset():
    frequencies, density = spectrum.phase_spectrum(walk(LONG, seed=1))
    low = density[(frequencies > 0.5e6) & (frequencies < 1.5e6)].mean()
    high = density[(frequencies > 5e6) & (frequencies < 15e6)].mean()
    assert 10 * math.log10(low / high) == pytest.approx(20, abs=2)


def test_trnoise_amplitude_gives_the_density():
    na = spectrum.amplitude(12.767e-9, 50e-12)
    assert 2 * na ** 2 * 50e-12 == pytest.approx(12.767e-9 ** 2, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_short_record_fails():
    with pytest.raises(SpectrumError, match="two segments"):
        spectrum.phase_noise(walk(20000))


def test_band_without_bins_fails():
    with pytest.raises(SpectrumError, match="bins"):
        spectrum.phase_noise(walk(LONG), band=(0.9e6, 1.1e6))


def test_lost_edge_fails():
    edges = np.delete(walk(LONG), 1000)
    with pytest.raises(SpectrumError, match="departs"):
        spectrum.phase_noise(edges)


def test_edge_not_finite_fails():
    edges = walk(LONG)
    edges[500] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.phase_noise(edges)


def test_edges_out_of_order_fail():
    edges = walk(LONG)
    edges[[500, 501]] = edges[[501, 500]]
    with pytest.raises(SpectrumError, match="do not rise"):
        spectrum.phase_noise(edges)


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def raw_file(path, points=4, names=("time", "v(p)", "v(n)"), trim=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.arange(points * len(names), dtype="<f8")
    body = table.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - trim])
    return path


def test_raw_file_reads_back(tmp_path):
    vectors = spectrum.read_binary(raw_file(tmp_path / "good.raw"))
    assert set(vectors) == {"time", "p", "n"}
    assert vectors["p"].tolist() == [1, 4, 7, 10]


def test_truncated_raw_file_fails(tmp_path):
    with pytest.raises(SpectrumError, match="bytes"):
        spectrum.read_binary(raw_file(tmp_path / "short.raw", trim=8))


def test_raw_file_without_tank_nodes_fails(tmp_path):
    with pytest.raises(SpectrumError, match="no vector n"):
        spectrum.edges_of(raw_file(tmp_path / "one.raw", names=("time", "v(p)")))


def test_ascii_raw_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0\t0\n")
    with pytest.raises(SpectrumError, match="not an ngspice binary"):
        spectrum.read_binary(path)
