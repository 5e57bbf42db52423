# ----------------------------------------------------------------------------
# vco.py : test LC oscillator, its decks and its figures
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bias, measure

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "varbank.toml"
CELLS  = ROOT / "cells"
RULE   = bias.RULE

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# The inductor is the test fixture of the specification: an ideal L per side
# with a series R that gives Q = 12 at 5 GHz. The kit has no inductor model.
INDUCTANCE  = 1.5e-9
QUALITY     = 12.0
REFERENCE   = 5e9
SERIES      = 2 * math.pi * REFERENCE * INDUCTANCE / QUALITY

# Cross-coupled pair and tail mirror, all sg13_lv_nmos
PAIR        = "w=80u l=0.13u ng=40"
MIRROR      = "w=10u l=0.5u ng=5"
TAIL        = "w=40u l=0.5u ng=20"
REFERENCE_R = "w=2u l=27u"

# Loop-filter resistor whose noise the tuning line carries
FILTER_R    = "w=1u l=38u"

# Each bank's hookup on the pins G SD VDD VSS, tank node first
HOOKUP = {"O": "{tune} {tank} vdd 0", "A": "{tank} {tune} vdd 0"}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

GRID       = tuple(round(0.1 + 0.1 * index, 3) for index in range(11))
OFFSET     = 1e6          # Hz, offset of the phase-noise figure
HOLD       = 100e-12      # s, sample time of the tuning-line noise
STEP       = 0.01         # V, tuning step either side of the centre for KVCO
TIMESTEP   = 5e-12        # s, largest transient step
START      = 8e-9         # s, start-up before the first window
WINDOW     = 5e-9         # s, each KVCO window
SETTLE     = 2e-9         # s, after each tuning step
PERIODS    = 200          # periods of the noise record
SLOWEST    = 4.5e9        # Hz, lowest frequency that the stop time allows for
EDGE       = 1e-12        # s, rise of each step of the tuning source
SEED       = 1

# Amplitude run at each tuning point
AMPLITUDE_POINTS = (0.1, 0.35, 0.6, 0.85, 1.1)
AMPLITUDE_STOP   = 20e-9
AMPLITUDE_TAIL   = 3e-9

BANKS = {"lin": "varbank_lin", "conv": "varbank_conv"}


class VcoError(ValueError):
    pass


def number(value):
    return bias.number(value)


def arrangement_of(cell, record=RECORD):
    if cell == "varbank_conv":
        return "A"
    arrangement, _ = bias.bank_record(record, cell)
    return arrangement


def wells(cell, instance, cells=CELLS):
    """The island diodes and body nodesets of one bank instance, from the cell's bench include."""
    path = Path(cells) / f"{cell}.wells.spice"
    if not path.is_file():
        return []
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("Xwell_") or line.startswith(".nodeset"):
            line = line.replace("xdut.", f"{instance}.")
            line = re.sub(r"^Xwell_", f"Xwell_{instance}_", line)
            lines.append(line)
    if not lines:
        raise VcoError(f"{path} holds no island diode")
    return lines


def core(name, cell, arrangement):
    """One oscillator: two banks, the inductor fixture, the pair and its tail mirror."""
    p, n, tune = f"p_{name}", f"n_{name}", f"tune_{name}"
    lines = [f"* {name} : {cell} on each tank node, arrangement {arrangement}"]
    lines += bias.columns([
        (f"x{name}_p",            HOOKUP[arrangement].format(tune=tune, tank=p),   cell),
        (f"x{name}_n",            HOOKUP[arrangement].format(tune=tune, tank=n),   cell),
        (f"l_{name}_p",           f"{p} tap_{name}_p",                             number(INDUCTANCE)),
        (f"r_{name}_p",           f"tap_{name}_p vreg",                            f"{SERIES:.4f}"),
        (f"l_{name}_n",           f"{n} tap_{name}_n",                             number(INDUCTANCE)),
        (f"r_{name}_n",           f"tap_{name}_n vreg",                            f"{SERIES:.4f}"),
        (f"xm_{name}_p",          f"{p} {n} tail_{name} 0",                        f"sg13_lv_nmos {PAIR}"),
        (f"xm_{name}_n",          f"{n} {p} tail_{name} 0",                        f"sg13_lv_nmos {PAIR}"),
        (f"xm_{name}_tail",       f"tail_{name} bias_{name} 0 0",                  f"sg13_lv_nmos {TAIL}"),
        (f"xm_{name}_mirror",     f"bias_{name} bias_{name} 0 0",                  f"sg13_lv_nmos {MIRROR}"),
        (f"xr_{name}_reference",  f"vreg bias_{name} 0",                           f"rppd {REFERENCE_R}"),
    ])
    lines += wells(cell, f"x{name}_p") + wells(cell, f"x{name}_n")
    return lines


def header(bench, title):
    return [f"* {bench} : {title}", RULE, "",
            "* Written by tank.vco from design/varbank.toml; edit tank/vco.py, not this deck.", "",
            f"* Inductor fixture: {number(INDUCTANCE)} H per side with {SERIES:.4f} ohm in series, Q = "
            f"{QUALITY:g} at {number(REFERENCE)} Hz.",
            "* The kit has no inductor model, so L and R are the specification's test fixture.", "",
            ".option klu", "",
            "v_reg  vreg 0 dc {vreg}",
            "v_rail vdd  0 dc {vdd}", ""]


# ----------------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------------

def windows():
    """Start and end of the three KVCO windows and the start of the noise record."""
    first = (START, START + WINDOW)
    second = (first[1] + SETTLE, first[1] + SETTLE + WINDOW)
    third = (second[1] + SETTLE, second[1] + SETTLE + WINDOW)
    return first, second, third, third[1] + SETTLE


def stop_time():
    return windows()[3] + (PERIODS + 10) / SLOWEST


def noise_samples(count=None, seed=SEED):
    """Unit Gaussian samples of the tuning-line noise, the same on every run."""
    count = math.ceil((stop_time() - windows()[3]) / HOLD) if count is None else count
    samples = np.random.default_rng(seed).standard_normal(count)

    # Scale the draw to unit variance, since a few hundred samples stray by
    # several per cent and the density would follow them
    return (samples - samples.mean()) / samples.std()


def tuning_source(name, samples=None):
    """One PWL source per tuning line: the KVCO steps about the centre, then held noise samples.

    The values are expressions of the parameters centre_NAME and sigma, which
    the control block sets before the transient."""
    first, second, third, noise = windows()
    samples = noise_samples() if samples is None else samples
    centre = f"centre_{name}"
    points = [(0, f"{{{centre}-{number(STEP)}}}"), (first[1], f"{{{centre}-{number(STEP)}}}"),
              (first[1] + EDGE, f"{{{centre}+{number(STEP)}}}"), (second[1], f"{{{centre}+{number(STEP)}}}"),
              (second[1] + EDGE, f"{{{centre}-{number(STEP)}}}"), (third[1], f"{{{centre}-{number(STEP)}}}"),
              (third[1] + EDGE, f"{{{centre}}}"), (noise, f"{{{centre}}}")]
    for index, sample in enumerate(samples):
        start = noise + index * HOLD
        value = f"{{{centre}+sigma*{sample:.6f}}}"
        points += [(start + EDGE, value), (start + HOLD, value)]
    words = [f"{number(time)} {value}" for time, value in points]
    lines = [f"v_tune_{name} tune_{name} 0 dc 0.6 pwl("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines[-1] += ")"
    return lines


def vco_deck(record=RECORD, cells=CELLS):
    lines = header("vco", "control-line phase noise of varbank_lin against varbank_conv")
    lines += ["* Each tuning line is one PWL source, since a chain of sources in series",
              "* took varbank_conv's oscillator three to four times the Newton",
              "* iterations per step. Its noise is a fixed-seed Gaussian sequence held",
              "* for hold, so its density is 2 sigma^2 hold, as trrandom's would be.",
              f".param hold = {number(HOLD)} sigma = 1e-3 " + " ".join(f"centre_{name} = 0.6" for name in BANKS),
              ""]
    for name, cell in BANKS.items():
        lines += core(name, cell, arrangement_of(cell, record))
        lines += tuning_source(name)
        lines += bias.columns([
            (f"i_probe_{name}", f"p_{name} n_{name}", "dc 0 ac 0"),
            (f"i_kick_{name}",  f"0 p_{name}",        "pulse(0 200u 0 10p 10p 100p 1)"),
        ])
        lines += [""]

    # Control: density, centres, then one transient of both oscillators
    lines += [".control", "set filetype = ascii", "",
              "* Density of the loop-filter resistor at the offset, in a circuit of its",
              "* own, since ngspice runs no .noise under KLU",
              "source $ROOT/benches/filter.cir",
              f"noise v(filter) v_reference lin 1 {number(OFFSET)} {number(OFFSET)}",
              "write filter.raw onoise_spectrum",
              f"let sigma_set = onoise_spectrum / sqrt(2 * {number(HOLD)})",
              "set sigma_value = $&sigma_set",
              "setcirc 2",
              "setplot const", ""]
    lines += ["save " + " ".join(f"v(p_{name}) v(n_{name}) v(tune_{name})" for name in BANKS), "",
              "* Small-signal tank of each oscillator over the tuning grid",
              f"let grid = vector({len(GRID)}) * 0"]
    for name in BANKS:
        lines += [f"let b_{name} = vector({len(GRID)}) * 0"]
    lines += ["foreach point " + " ".join(str(index) for index in range(len(GRID))),
              f"  let volts = {number(GRID[0])} + {number(GRID[1] - GRID[0])} * $point"]
    for name in BANKS:
        lines += [f"  alter v_tune_{name} dc = $&volts"]
    for name in BANKS:
        others = [other for other in BANKS if other != name]
        lines += [f"  alter i_probe_{name} ac = 1"] + [f"  alter i_probe_{other} ac = 0" for other in others]
        lines += [f"  ac lin 1 {number(REFERENCE)} {number(REFERENCE)}",
                  f"  let const.b_{name}[$point] = imag(1 / (v(n_{name}) - v(p_{name})))",
                  "  destroy all"]
    lines += ["  let const.grid[$point] = const.volts", "end", "setplot const",
              "write tank.raw grid " + " ".join(f"b_{name}" for name in BANKS), ""]
    omega = 2 * math.pi * REFERENCE
    lines += ["* Centre each oscillator's resonance between its ends. The fixture's",
              "* differential susceptance comes off B, leaving the tank's C.",
              f"let y_fixture = imag(1 / ({2 * SERIES:.6g} + j({number(2 * omega * INDUCTANCE)})))"]
    for name in BANKS:
        lines += [f"let f_{name} = 1 / (2 * pi * sqrt({number(2 * INDUCTANCE)} * (b_{name} - y_fixture) / "
                  f"{number(omega)}))",
                  f"let target_{name} = (f_{name}[0] + f_{name}[{len(GRID) - 1}]) / 2",
                  f"let centre_{name} = -1"]
        for index in range(len(GRID) - 1):
            lines += [f"let below = f_{name}[{index}] - target_{name}",
                      f"let above = f_{name}[{index + 1}] - target_{name}",
                      f"if below * above <= 0 and centre_{name} < 0",
                      f"  let centre_{name} = grid[{index}] + {number(GRID[1] - GRID[0])} * below / (below - above)",
                      "end"]
        lines += [f"set centre_value = $&centre_{name}", f"alterparam centre_{name} = $centre_value"]
    lines += ["write centre.raw " + " ".join(f"centre_{name}" for name in BANKS),
              "alterparam sigma = $sigma_value",
              "reset", ""]
    lines += ["* Start-up, the KVCO windows, then the noise record",
              f"tran 1p {number(stop_time())} 0 {number(TIMESTEP)}",
              "write vco.raw " + " ".join(f"v(p_{name}) v(n_{name}) v(tune_{name})" for name in BANKS),
              "rusage all", ".endc", ".end"]
    return lines


def amplitude_deck(record=RECORD, cells=CELLS):
    lines = header("amplitude", "tank amplitude of the varbank_lin oscillator over the tuning range")
    lines += core("lin", BANKS["lin"], arrangement_of(BANKS["lin"], record))
    lines += bias.columns([
        ("v_tune_lin", "tune_lin 0",  "dc 0.6"),
        ("i_kick_lin", "0 p_lin",     "pulse(0 200u 0 10p 10p 100p 1)"),
    ])
    lines += ["", ".control", "set filetype = ascii", "save v(p_lin) v(n_lin)"]
    for index, volts in enumerate(AMPLITUDE_POINTS):
        lines += [f"alter v_tune_lin dc = {number(volts)}",
                  f"tran 1p {number(AMPLITUDE_STOP)} {number(AMPLITUDE_STOP - AMPLITUDE_TAIL)} {number(TIMESTEP)}",
                  f"write amplitude_{index}.raw v(p_lin) v(n_lin)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def amplitude_figures(folder, points=AMPLITUDE_POINTS):
    """Each tuning point's single-ended amplitude and the greatest, va."""
    found = {}
    for index, volts in enumerate(points):
        vectors = measure.read_raw(Path(folder) / f"amplitude_{index}.raw")
        for vector in ("time", "p_lin", "n_lin"):
            if vector not in vectors:
                raise VcoError(f"amplitude_{index}.raw holds no vector {vector}")
        time = np.real(vectors["time"])
        found[f"va_{index}"] = max(amplitude(time, np.real(vectors[name]), time[0]) for name in ("p_lin", "n_lin"))
    found["va"] = max(found.values())
    return found


def write_decks(folder=ROOT / "benches", record=RECORD, cells=CELLS):
    found = {"vco.sp": "\n".join(vco_deck(record, cells)) + "\n",
             "amplitude.sp": "\n".join(amplitude_deck(record, cells)) + "\n"}
    for name, text in found.items():
        (Path(folder) / name).write_text(text)
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def crossings(time, values):
    """Times at which a waveform rises through zero, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise VcoError("a waveform needs as many values as times, and two at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise VcoError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise VcoError("the times of a waveform do not rise")
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    fraction = -values[rising] / (values[rising + 1] - values[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def mean_frequency(edges, start, end):
    """Whole periods per second between the first and last edge inside a window."""
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < 3:
        raise VcoError(f"{inside.size} rising edges between {start:.4g} and {end:.4g} s; a frequency needs 3")
    return (inside.size - 1) / (inside[-1] - inside[0])


def gain(edges, windows=None, step=STEP):
    """KVCO in Hz/V from the three windows at -step, +step and -step about the centre.

    The outer windows are averaged, so a linear drift cancels."""
    windows = globals()["windows"]()[:3] if windows is None else windows
    low, high, again = (mean_frequency(edges, start, end) for start, end in windows)
    return (high - (low + again) / 2) / (2 * step)


def frequency_noise(edges, start, periods=PERIODS, hold=HOLD):
    """One-sided white frequency-noise density S_f in Hz^2/Hz from a count of periods.

    Each period's frequency averages the held noise over the period, so
    var(f_k) = S_f / (2 T) (1 - hold / (3 T)) for a hold shorter than T. A
    quadratic fit takes out the slow drift of the fed nets first."""
    after = edges[edges >= start]
    if after.size < periods + 1:
        raise VcoError(f"{max(after.size - 1, 0)} periods after {start:.4g} s; the noise record needs {periods}")
    spans = np.diff(after[:periods + 1])
    frequencies = 1 / spans
    index = np.arange(periods)
    residual = frequencies - np.polyval(np.polyfit(index, frequencies, 2), index)
    variance = float(np.sum(residual ** 2) / (periods - 3))
    period = float(np.mean(spans))
    if hold >= period:
        raise VcoError(f"the noise is held for {hold:.3g} s, not less than a period of {period:.3g} s")
    return 2 * period * variance / (1 - hold / (3 * period))


def jitter_floor(edges, windows=None):
    """S_f in Hz^2/Hz of the period jitter that the oscillator shows without tuning noise.

    The KVCO windows carry no noise, so their spread of period frequencies
    about a quadratic fit in each window is the integration's own."""
    windows = globals()["windows"]()[:3] if windows is None else windows
    squares, count, spans = 0.0, 0, []
    for start, end in windows:
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < 8:
            raise VcoError(f"{max(inside.size - 1, 0)} periods between {start:.4g} and {end:.4g} s; "
                           "the jitter floor needs 7 in each window")
        span = np.diff(inside)
        frequencies = 1 / span
        index = np.arange(span.size)
        squares += float(np.sum((frequencies - np.polyval(np.polyfit(index, frequencies, 2), index)) ** 2))
        count += span.size - 3
        spans.append(span)
    return 2 * float(np.mean(np.concatenate(spans))) * squares / count


def phase_noise(density, offset=OFFSET):
    """L(offset) in dBc/Hz of a white frequency noise of one-sided density S_f."""
    if not density > 0:
        raise VcoError(f"a frequency-noise density of {density} has no phase noise in dB")
    return 10 * math.log10(density / (2 * offset ** 2))


def hand_phase_noise(kvco, volts, offset=OFFSET):
    """KVCO^2 Sv / (2 fm^2) in dBc/Hz, with volts the one-sided density in V/sqrt(Hz)."""
    return phase_noise(kvco ** 2 * volts ** 2, offset)


def amplitude(time, values, start):
    """Half the peak-to-peak of a single-ended waveform after start."""
    values = np.asarray(values, dtype=float)[np.asarray(time, dtype=float) >= start]
    if values.size < 2:
        raise VcoError(f"no waveform after {start:.4g} s")
    return float((values.max() - values.min()) / 2)


def oscillator_figures(vectors, name):
    for vector in ("time", f"p_{name}", f"n_{name}"):
        if vector not in vectors:
            raise VcoError(f"the transient holds no vector {vector}")
    time = np.real(vectors["time"])
    positive, negative = np.real(vectors[f"p_{name}"]), np.real(vectors[f"n_{name}"])
    edges = crossings(time, positive - negative)
    first, _, _, noise = windows()
    kvco = gain(edges)
    floor = jitter_floor(edges)
    density = frequency_noise(edges, noise) - floor
    return {"frequency": mean_frequency(edges, noise, time[-1]), "kvco": kvco, "density": density, "floor": floor,
            "amplitude": max(amplitude(time, positive, first[0]), amplitude(time, negative, first[0]))}


def figures(transient, filter_noise, centres):
    """Every printed figure of the vco bench from its three raw files."""
    if "onoise_spectrum" not in filter_noise:
        raise VcoError("the filter noise holds no onoise_spectrum")
    volts = float(np.real(filter_noise["onoise_spectrum"][0]))
    if not volts > 0:
        raise VcoError(f"the loop-filter density is {volts}, not positive")
    found = {"filter_nv": volts * 1e9}
    for name in BANKS:
        if f"centre_{name}" not in centres:
            raise VcoError(f"the centres hold no centre_{name}")
        centre = float(np.real(centres[f"centre_{name}"][0]))
        if not GRID[0] <= centre <= GRID[-1]:
            raise VcoError(f"the centre of {name} is {centre}, off the tuning range")
        oscillator = oscillator_figures(transient, name)
        found[f"centre_{name}"] = centre
        found[f"f_{name}_ghz"] = oscillator["frequency"] / 1e9
        found[f"kvco_{name}_mhz"] = oscillator["kvco"] / 1e6
        found[f"va_{name}"] = oscillator["amplitude"]
        found[f"pn_{name}"] = phase_noise(oscillator["density"])
        found[f"pn_floor_{name}"] = phase_noise(oscillator["floor"])
        found[f"pn_hand_{name}"] = hand_phase_noise(oscillator["kvco"], volts)
    found["cl_noise_reduction"] = found["pn_conv"] - found["pn_lin"]
    return found


def post(argv=sys.argv[1:]):
    """The vco or amplitude bench's post script: figures as "name = value" lines, or 1 on error."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[:1] == ["amplitude"]:
            found = amplitude_figures(folder)
        else:
            found = figures(measure.read_raw(folder / "vco.raw"), measure.read_raw(folder / "filter.raw"),
                            measure.read_raw(folder / "centre.raw"))
    except (VcoError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


# ----------------------------------------------------------------------------
# Fixture of the hand check
# ----------------------------------------------------------------------------

def fixture(folder, stamp):
    """Text of the hand check's fixture: the loop-filter density and both oscillators' edges."""
    folder = Path(folder)
    transient = measure.read_raw(folder / "vco.raw")
    volts = float(np.real(measure.read_raw(folder / "filter.raw")["onoise_spectrum"][0]))
    lines = [f"# Written by python -m tank.vco fixture from the vco bench run of {stamp} at tt: the loop-filter",
             "# density in V/sqrt(Hz), then each oscillator's rising edges in s from the first KVCO window on",
             f"filter {volts:.6e}"]
    start = windows()[0][0]
    for name in BANKS:
        time = np.real(transient["time"])
        edges = crossings(time, np.real(transient[f"p_{name}"]) - np.real(transient[f"n_{name}"]))
        lines += [f"{name} {edge:.9e}" for edge in edges[edges >= start]]
    return "\n".join(lines) + "\n"


def read_fixture(text):
    """(density, {bank: edges}) of a fixture, failing on any line it cannot read."""
    density, edges = None, {name: [] for name in BANKS}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            value = float(words[1]) if len(words) == 2 else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise VcoError(f"fixture line without a name and a number: {line!r}")
        if words[0] == "filter":
            density = value
        elif words[0] in edges:
            edges[words[0]].append(value)
        else:
            raise VcoError(f"fixture line of no bank: {line!r}")
    if density is None:
        raise VcoError("the fixture gives no loop-filter density")
    for name, found in edges.items():
        if len(found) < PERIODS:
            raise VcoError(f"the fixture holds {len(found)} edges of {name}")
    return density, {name: np.array(found) for name, found in edges.items()}


if __name__ == "__main__":
    if sys.argv[1:2] == ["fixture"]:
        if len(sys.argv) != 5:
            sys.exit("usage: python -m tank.vco fixture RUN_FOLDER STAMP OUTPUT")
        Path(sys.argv[4]).write_text(fixture(sys.argv[2], sys.argv[3]))
    else:
        write_decks()
