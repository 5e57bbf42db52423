# ----------------------------------------------------------------------------
# spectrum.py : long-run phase-noise spectrum of the model oscillator
# ----------------------------------------------------------------------------

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.signal import welch

from . import spice, vamodel, vco

ROOT     = Path(__file__).resolve().parent.parent
SCRATCH  = ROOT / "build" / "spectrum"

# Centre tuning voltages and the loop-filter density of the vco bench at tt
CENTRES  = {"varbank_lin": 0.5215, "varbank_conv": 0.76735}
DENSITY  = 12.767e-9      # V/sqrt(Hz), one-sided
HOLD     = 50e-12         # s, sample time of trnoise
SEED     = 1
STOP     = 10e-6          # s
START    = 200e-9         # s, start-up left out of the record
SEGMENT  = 2.5e-6         # s, Welch segment
OFFSET   = vco.OFFSET
BAND     = (0.7e6, 1.4e6)  # Hz, bins averaged after scaling by f^2
WIDE     = (3e6, 10e6)    # Hz, band of the cross-check
SPREAD   = 0.05           # largest relative departure of one period from the mean


class SpectrumError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def amplitude(density=DENSITY, hold=HOLD):
    """trnoise rms whose one-sided density is density, from S = 2 NA^2 NT."""
    return density / math.sqrt(2 * hold)


def deck(name, osdi, tune, stop=STOP, density=DENSITY, hold=HOLD, seed=SEED):
    """Test oscillator with the model in place of the bank and white noise on the tuning line."""
    hookup = vamodel.BANKS[name].hookup
    return f"""* {name} model in the test LC oscillator, {stop * 1e6:g} us with tuning-line noise
* ----------------------------------------------------------------------------

{spice.corner_libraries("tt")}
.option klu
.option seed={seed}

.model vamodel {name}
v_reg     vreg  0     dc {vamodel.NOMINAL}
v_rail    vdd   0     dc {vamodel.NOMINAL}
v_centre  quiet 0     dc {tune}
v_noise   tune  quiet dc 0 trnoise({amplitude(density, hold):.6e} {hold:g} 0 0)

n_p       {hookup.replace("tank", "p")} vamodel
n_n       {hookup.replace("tank", "n")} vamodel
l_p       p tap_p {vco.INDUCTANCE}
r_p       tap_p vreg {vco.SERIES:.4f}
l_n       n tap_n {vco.INDUCTANCE}
r_n       tap_n vreg {vco.SERIES:.4f}
xm_p      p n tail 0 sg13_lv_nmos {vco.PAIR}
xm_n      n p tail 0 sg13_lv_nmos {vco.PAIR}
xm_tail   tail bias 0 0 sg13_lv_nmos {vco.TAIL}
xm_mirror bias bias 0 0 sg13_lv_nmos {vco.MIRROR}
xr_ref    vreg bias 0 rppd {vco.REFERENCE_R}
.ic v(p)={vamodel.NOMINAL + 0.05} v(n)={vamodel.NOMINAL - 0.05}

.control
pre_osdi {osdi}
set filetype = binary
save v(p) v(n)
tran {vco.TIMESTEP:g} {stop:g} 0 {vco.TIMESTEP:g}
write {name}.raw v(p) v(n)
rusage time
echo finished = 1
.endc
.end
"""


def simulate(name, folder=SCRATCH, stop=STOP, tune=None, density=DENSITY, timeout=4 * 3600):
    """Compiles the model into folder, runs the deck, and returns the raw file and wall seconds."""
    folder = Path(folder).resolve()
    osdi = vamodel.compile_model(name, target=folder / "models")
    tune = CENTRES[name] if tune is None else tune
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    begin = time.monotonic()
    spice.run(deck(name, osdi, tune, stop, density), folder, f"{name}_spectrum", timeout=timeout)
    return raw, time.monotonic() - begin


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_binary(path):
    """Vectors of a real ngspice binary raw file, by lower-case name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SpectrumError(f"cannot read the raw file {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpectrumError(f"{path} is not an ngspice binary raw file")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    header = {}
    names = []
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in lines[index + 1:] if len(entry.split()) >= 3]
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise SpectrumError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("flags", "") or len(names) != count:
        raise SpectrumError(f"{path}: expected {count} real vectors, found {len(names)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * points * count:
        raise SpectrumError(f"{path}: {len(body)} bytes where {points} points of {count} vectors need {8 * points * count}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SpectrumError(f"{path}: a value is not finite")
    found = {}
    for column, name in enumerate(names):
        if name[:2] == "v(" and name.endswith(")"):
            name = name[2:-1]
        found[name] = table[:, column]
    return found


def edges_of(path, start=START):
    vectors = read_binary(path)
    for name in ("time", "p", "n"):
        if name not in vectors:
            raise SpectrumError(f"{path} holds no vector {name}")
    try:
        edges = vco.crossings(vectors["time"], vectors["p"] - vectors["n"])
    except vco.VcoError as error:
        raise SpectrumError(f"{path}: {error}") from None
    return edges[edges >= start]


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def excess_phase(edges):
    """Phase in rad at each rising edge against a linear fit, and the mean period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise SpectrumError(f"{edges.size} edges; the phase needs 3 at least")
    if not np.all(np.isfinite(edges)):
        raise SpectrumError("an edge time is not finite")
    spans = np.diff(edges)
    if np.any(spans <= 0):
        raise SpectrumError("the edge times do not rise")

    # Reject a lost or doubled crossing, which a fit would read as a phase step
    period = float(np.mean(spans))
    worst = float(np.max(np.abs(spans / period - 1)))
    if worst > SPREAD:
        raise SpectrumError(f"one period departs {100 * worst:.1f} % from the mean, over {100 * SPREAD:g} %")

    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return -2 * math.pi * (edges - (intercept + slope * index)) / slope, float(slope)


def phase_spectrum(edges, segment=SEGMENT):
    """Frequencies and one-sided S_phi in rad^2/Hz by Welch averaging of Hann segments."""
    phase, period = excess_phase(edges)
    length = int(round(segment / period))
    if phase.size < 2 * length:
        raise SpectrumError(f"a record of {phase.size * period:.3g} s holds fewer than two segments of {segment:.3g} s")

    # Average the spectrum of the phase steps and divide out the difference,
    # since leakage of the Hann window on the 1/f^2 phase biases the band high
    frequencies, density = welch(np.diff(phase), fs=1 / period, window="hann", nperseg=length,
                                 noverlap=length // 2, detrend="constant", scaling="density",
                                 return_onesided=True)
    frequencies, density = frequencies[1:], density[1:]
    return frequencies, density / (2 * np.sin(math.pi * frequencies * period)) ** 2


def phase_noise(edges, offset=OFFSET, band=BAND, segment=SEGMENT):
    """L(offset) in dBc/Hz, S_phi / 2 with S_phi f^2 averaged over the band."""
    frequencies, density = phase_spectrum(edges, segment)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if np.count_nonzero(inside) < 2:
        raise SpectrumError(f"{np.count_nonzero(inside)} bins between {band[0]:g} and {band[1]:g} Hz; the average needs 2")
    scaled = float(np.mean(density[inside] * frequencies[inside] ** 2)) / offset ** 2
    if not scaled > 0:
        raise SpectrumError(f"S_phi at the offset is {scaled}, not positive")
    return 10 * math.log10(scaled / 2)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(name, raw):
    edges = edges_of(raw)
    return {"pn": phase_noise(edges), "pn_wide": phase_noise(edges, band=WIDE),
            "frequency": 1 / float(np.mean(np.diff(edges))), "edges": edges.size}


def measure_bank(name, folder=SCRATCH, stop=STOP):
    raw, seconds = simulate(name, folder, stop)
    return dict(figures(name, raw), seconds=seconds)


def main(arguments):
    if arguments[:1] == ["read"] and len(arguments) == 2:
        folder = Path(arguments[1]).resolve()
        found = {name: figures(name, folder / name / f"{name}.raw") for name in CENTRES}
    elif len(arguments) <= 1 and arguments[:1] != ["read"]:
        folder = Path(arguments[0]).resolve() if arguments else SCRATCH
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(measure_bank, name, folder / name) for name in CENTRES}
            found = {name: job.result() for name, job in jobs.items()}
    else:
        raise SystemExit("usage: python -m tank.spectrum [FOLDER] | read FOLDER")
    for name, result in found.items():
        timing = f", {result['seconds']:.0f} s" if "seconds" in result else ""
        print(f"{name} at {CENTRES[name]:g} V: {result['frequency'] / 1e9:.4f} GHz, {result['edges']} edges, "
              f"L(1 MHz) {result['pn']:.2f} dBc/Hz, from {WIDE[0] / 1e6:g} to {WIDE[1] / 1e6:g} MHz "
              f"{result['pn_wide']:.2f} dBc/Hz{timing}")
    for key in ("pn", "pn_wide"):
        print(f"cl_noise_reduction{key[2:]} = {found['varbank_conv'][key] - found['varbank_lin'][key]:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SpectrumError, vamodel.VamodelError, spice.SpiceError) as error:
        raise SystemExit(f"error: {error}")
