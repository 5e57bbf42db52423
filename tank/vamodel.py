# ----------------------------------------------------------------------------
# vamodel.py : Verilog-A C(V) models fitted to the extracted banks
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure, spice, vco

ROOT     = Path(__file__).resolve().parent.parent
FIXTURE  = ROOT / "tests" / "fixtures" / "vamodel_tt.txt"
SOURCES  = ROOT / "models"
COMPILED = ROOT / "build" / "models"
SCRATCH  = ROOT / "build" / "vamodel"
SIGNOFF  = ROOT / "build" / "signoff"

GRID     = np.array(measure.GRID)
NOMINAL  = 1.2            # V, rail and tank DC of the characterisation
LOW      = 1e9            # Hz, C of the fit and of the comparison
HIGH     = 5e9            # Hz, Q of the fit and of the comparison
MID      = measure.MID
C_LIMIT  = 0.03           # worst relative C error over the grid
Q_LIMIT  = 0.10           # relative Q error at MID
TARGET   = 0.01           # fewest steps whose worst C error is below this
STEPS    = range(1, 7)
COLUMNS  = ("bank", "vdd", "tune", "c_1g", "b_5g", "g_5g")


class VamodelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bank:
    cv:     str           # C bench
    q:      str           # Q bench
    hookup: str           # pins G SD VDD VSS
    sign:   int           # V(G) - V(SD) = sign * (tune - tank DC)
    rail:   bool          # step centres follow V(VDD)


BANKS = {
    "varbank_lin":  Bank("cv",     "q",     "tune tank vdd 0", +1, True),
    "varbank_conv": Bank("cvconv", "qconv", "tank tune vdd 0", -1, False),
}


def branch_voltage(bank, tune):
    """V(G) - V(SD) at the given tuning voltages with the tank at its DC."""
    return BANKS[bank].sign * (np.asarray(tune, dtype=float) - NOMINAL)


# ----------------------------------------------------------------------------
# Fit input
# ----------------------------------------------------------------------------

def run_folder(bench, folder=SIGNOFF / "varbank.sim.{bench}" / "spec" / "{bench}" / "tt"):
    return Path(str(folder).format(bench=bench))


def write_fixture(path=FIXTURE, rail_runs=SCRATCH / "rail" / "spec" / "cv"):
    """Writes the tt C and Q of both banks, and varbank_lin's C at the rail corners."""
    rows = []
    stamps = []
    for name, bank in BANKS.items():
        cv_raw = run_folder(bank.cv) / "cv.raw"
        q_raw = run_folder(bank.q) / "q.raw"
        cv = measure.read_raw(cv_raw)
        q = measure.read_raw(q_raw)
        stamps += [cv_raw.stat().st_mtime, q_raw.stat().st_mtime]
        for index, tune in enumerate(cv["tune"].real):
            rows.append((name, NOMINAL, tune, cv["c_1g"][index].real,
                         q["b_5g"][index].real, q["g_5g"][index].real))
    rail = []
    for vdd in (1.08, 1.32):
        raw = rail_runs / f"tt_vdd_{vdd:.2f}" / "cv.raw"
        cv = measure.read_raw(raw)
        rail.append(raw.stat().st_mtime)
        omega = 2 * math.pi * HIGH
        for index, tune in enumerate(cv["tune"].real):
            rows.append(("varbank_lin", vdd, tune, cv["c_1g"][index].real,
                         cv["c_5g"][index].real * omega, cv["g_5g"][index].real))

    def stamp(seconds):
        return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(seconds))

    runs = stamp(min(stamps)) if stamp(min(stamps)) == stamp(max(stamps)) else f"{stamp(min(stamps))} to {stamp(max(stamps))}"
    lines = [f"# Fit input from `signoff sim signoff/varbank.toml BENCH --corner tt` for cv, cvconv, q and qconv, "
             f"runs of {runs}, and varbank_lin's cv rows at the rail "
             f"corners from `signoff sim signoff/varbank.toml cv --corner tt --at vdd=1.08,1.32` of {stamp(max(rail))}",
             "# C in F at 1 GHz, B and G in S at 5 GHz; written by python -m tank.vamodel fixture",
             f"{'bank':<14}{'vdd':<7}{'tune':<7}{'c_1g':<15}{'b_5g':<15}g_5g"]
    for name, vdd, tune, c, b, g in rows:
        lines.append(f"{name:<14}{vdd:<7.2f}{tune:<7.2f}{c:<15.6e}{b:<15.6e}{g:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_fixture(path=FIXTURE):
    """Fit input by bank and rail: {bank: {vdd: {tune, c_1g, b_5g, g_5g}}}.

    Every bank needs the whole tuning grid at the nominal rail, each value
    finite, C and B positive."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VamodelError(f"cannot read the fit input {path}: {error}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise VamodelError(f"{path}: header is not {' '.join(COLUMNS)}")
    found = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise VamodelError(f"{path}: garbled line {line!r}")
        name = fields[0]
        if name not in BANKS:
            raise VamodelError(f"{path}: unknown bank {name!r}")
        try:
            vdd, tune, c, b, g = (float(field) for field in fields[1:])
        except ValueError:
            raise VamodelError(f"{path}: garbled line {line!r}") from None
        if not all(math.isfinite(value) for value in (vdd, tune, c, b, g)) or c <= 0 or b <= 0 or g <= 0:
            raise VamodelError(f"{path}: value out of range in {line!r}")
        found.setdefault(name, {}).setdefault(round(vdd, 3), []).append((tune, c, b, g))
    table = {}
    for name in BANKS:
        if NOMINAL not in found.get(name, {}):
            raise VamodelError(f"{path}: no rows of {name} at {NOMINAL} V")
        table[name] = {}
        for vdd, rows in found[name].items():
            rows.sort()
            tune = np.array([row[0] for row in rows])
            if len(tune) != len(GRID) or not np.allclose(tune, GRID, rtol=0, atol=1e-6):
                raise VamodelError(f"{path}: {name} at {vdd} V does not hold the tuning grid")
            table[name][vdd] = {"tune": tune,
                                "c_1g": np.array([row[1] for row in rows]),
                                "b_5g": np.array([row[2] for row in rows]),
                                "g_5g": np.array([row[3] for row in rows])}
    return table


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    base:      float       # F, C below every step
    heights:   np.ndarray  # F
    centres:   np.ndarray  # V of V(G) - V(SD) at the nominal rail
    widths:    np.ndarray  # V
    shifts:    np.ndarray  # centre shift per volt of rail above NOMINAL
    r_base:    float       # ohm
    r_bumps:   np.ndarray  # ohm, one bump of series R per step
    r_centres: np.ndarray  # V
    r_widths:  np.ndarray  # V

    def capacitance(self, volts, rail=NOMINAL):
        volts = np.asarray(volts, dtype=float)[..., None]
        centres = self.centres + self.shifts * (rail - NOMINAL)
        steps = 0.5 * (1 + np.tanh((volts - centres) / self.widths))
        return self.base + (self.heights * steps).sum(axis=-1)

    def charge(self, volts, rail=NOMINAL):
        volts = np.asarray(volts, dtype=float)[..., None]
        centres = self.centres + self.shifts * (rail - NOMINAL)
        x = np.abs((volts - centres) / self.widths)
        log_cosh = x + np.log1p(np.exp(-2 * x)) - math.log(2)
        steps = 0.5 * self.heights * (volts + self.widths * log_cosh)
        return self.base * volts[..., 0] + steps.sum(axis=-1)

    def resistance(self, volts, rail=NOMINAL):
        volts = np.asarray(volts, dtype=float)[..., None]
        centres = self.r_centres + self.shifts * (rail - NOMINAL)
        bumps = self.r_bumps * (1 - np.tanh((volts - centres) / self.r_widths) ** 2)
        return self.r_base + bumps.sum(axis=-1)

    def quality(self, volts, frequency=HIGH, rail=NOMINAL):
        return 1 / (2 * math.pi * frequency * self.resistance(volts, rail) * self.capacitance(volts, rail))


def _steps(volts, farads, count):
    """Least worst relative error of count tanh steps over several starts."""
    scale = farads.max()
    low, high = volts.min(), volts.max()
    span = high - low
    best = None
    for spread in (0.0, 0.15, -0.15):
        centres = low + span * (np.arange(count) + 0.5 + spread) / count
        rise = (farads[-1] - farads[0]) / scale
        start = np.concatenate([[farads[0] / scale], np.full(count, rise / count), centres,
                                np.full(count, span / (3 * count))])
        # Hold every step to the sign of the whole rise, so that the curve stays
        # monotonic and bounded off the grid, where the tank swing reaches
        lower = np.concatenate([[0], np.full(count, 0.0 if rise > 0 else -np.inf),
                                np.full(count, low - 0.3), np.full(count, 0.01)])
        upper = np.concatenate([[np.inf], np.full(count, np.inf if rise > 0 else 0.0),
                                np.full(count, high + 0.3), np.full(count, 1.0)])

        def residual(p):
            steps = 0.5 * (1 + np.tanh((volts[:, None] - p[1 + count:1 + 2 * count]) / p[1 + 2 * count:]))
            return (p[0] + (p[1:1 + count] * steps).sum(axis=1)) / (farads / scale) - 1

        # Weight the largest errors up after the plain fit, since the
        # comparison limits the worst point and not the sum of squares
        def weighted(p):
            errors = residual(p)
            share = np.abs(errors) / max(np.abs(errors).max(), 1e-12)
            return errors * (1 + 4 * share ** 4)

        result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=20000)
        result = least_squares(weighted, result.x, bounds=(lower, upper), x_scale="jac", max_nfev=20000)
        worst = np.abs(residual(result.x)).max()
        if best is None or worst < best[0]:
            best = (worst, result.x)
    worst, p = best
    return worst, Fit(base=p[0] * scale, heights=p[1:1 + count] * scale, centres=p[1 + count:1 + 2 * count],
                      widths=p[1 + 2 * count:], shifts=np.zeros(count), r_base=0.0,
                      r_bumps=np.zeros(count), r_centres=np.zeros(count), r_widths=np.ones(count))


def fit(name, table):
    """Fitted model of one bank from its rows of the fit input."""
    nominal = table[name][NOMINAL]
    volts = branch_voltage(name, nominal["tune"])
    order = np.argsort(volts)
    volts, farads = volts[order], nominal["c_1g"][order]
    b, g = nominal["b_5g"][order], nominal["g_5g"][order]

    # Steps: fewest that meet TARGET, else the best
    chosen = None
    for count in STEPS:
        worst, model = _steps(volts, farads, count)
        if chosen is None or worst < chosen[0]:
            chosen = (worst, model)
        if worst <= TARGET:
            break
    worst, model = chosen
    if not math.isfinite(worst) or worst > C_LIMIT:
        raise VamodelError(f"{name}: no fit of up to {max(STEPS)} steps meets {100 * C_LIMIT:g} % (best {100 * worst:.2f} %)")

    # Rail: one centre shift per step, the nominal curve held
    if BANKS[name].rail:
        rails = sorted(vdd for vdd in table[name] if vdd != NOMINAL)
        if not rails:
            raise VamodelError(f"{name}: the fit input holds no rows at another rail")
        count = len(model.centres)

        def residual(shifts):
            model.shifts = shifts
            return np.concatenate([model.capacitance(branch_voltage(name, table[name][vdd]["tune"]), vdd)
                                   / table[name][vdd]["c_1g"] - 1 for vdd in rails])

        result = least_squares(residual, np.full(count, 0.5), bounds=(-2, 2))
        model.shifts = result.x

    # Series R from Q at 5 GHz: a base with a bump at each step, where its channel forms
    target = g / (b * 2 * math.pi * HIGH * model.capacitance(volts))
    if not np.all(np.isfinite(target)) or np.any(target <= 0):
        raise VamodelError(f"{name}: series resistance from the Q rows is not positive")
    count = len(model.centres)

    def residual(p):
        model.r_base = p[0]
        model.r_bumps, model.r_centres, model.r_widths = p[1:1 + count], p[1 + count:1 + 2 * count], p[1 + 2 * count:]
        return target / model.resistance(volts) - 1

    start = np.concatenate([[target.min()], np.full(count, target.max() - target.min()),
                            model.centres, np.full(count, 0.1)])
    lower = np.concatenate([[0], np.zeros(count), np.full(count, volts.min()), np.full(count, 0.02)])
    upper = np.concatenate([[np.inf], np.full(count, np.inf), np.full(count, volts.max()), np.full(count, 1.0)])
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=20000)
    residual(result.x)
    return model


# ----------------------------------------------------------------------------
# Verilog-A source
# ----------------------------------------------------------------------------

def verilog(name, model, origin, errors):
    count = len(model.centres)
    parameters = [("base", model.base, "F, C below every step")]
    for index in range(count):
        label = index + 1
        parameters += [(f"height{label}", model.heights[index], "F"),
                       (f"centre{label}", model.centres[index], "V"),
                       (f"width{label}", model.widths[index], "V"),
                       (f"shift{label}", model.shifts[index], "V per V of rail")]
    parameters += [("r_base", model.r_base, "ohm")]
    for index in range(count):
        label = index + 1
        parameters += [(f"r_bump{label}", model.r_bumps[index], "ohm"),
                       (f"r_centre{label}", model.r_centres[index], "V"),
                       (f"r_width{label}", model.r_widths[index], "V")]
    parameters += [("nominal", NOMINAL, "V, rail of the fit")]
    lines = [f"// Generated by python -m tank.vamodel fit; edit tank/vamodel.py, not this file",
             "// ----------------------------------------------------------------------------",
             f"// {name}.va : charge-based C(V) model of {name}",
             "// ----------------------------------------------------------------------------",
             "",
             f"// Fit of {count} tanh steps to {origin}",
             f"// Worst C error {100 * errors['c']:.2f} % over the grid at 1 GHz, Q error at {MID} V "
             f"{100 * errors['q']:.2f} % at 5 GHz, both against the fit input",
             "",
             "`include \"disciplines.vams\"",
             "`include \"constants.vams\"",
             "",
             f"module {name}(G, SD, VDD, VSS);",
             "    inout G, SD, VDD, VSS;",
             "    electrical G, SD, VDD, VSS, inner;",
             ""]
    for key, value, unit in parameters:
        lines.append(f"    parameter real {key:<10}= {value: .9e};  // {unit}")
    lines += ["",
              "    real v, rail, x, charge, resistance;",
              "",
              "    analog begin",
              "        v      = V(inner, SD);",
              "        rail   = V(VDD, VSS) - nominal;",
              "        charge = base * v;",
              ""]
    for index in range(count):
        label = index + 1
        lines += [f"        x      = abs((v - centre{label} - shift{label} * rail) / width{label});",
                  f"        charge = charge + 0.5 * height{label} * (v + width{label} * (x + ln(1 + exp(-2 * x)) - ln(2)));",
                  ""]
    lines.append("        resistance = r_base;")
    for index in range(count):
        label = index + 1
        lines.append(f"        resistance = resistance + r_bump{label} * "
                     f"(1 - pow(tanh((v - r_centre{label} - shift{label} * rail) / r_width{label}), 2));")
    lines += ["",
              "        I(G, inner) <+ V(G, inner) / resistance;",
              "        I(G, inner) <+ white_noise(4 * `P_K * $temperature / resistance, \"series\");",
              "        I(inner, SD) <+ ddt(charge);",
              "    end",
              "endmodule",
              ""]
    return "\n".join(lines)


def errors_against(name, model, table):
    nominal = table[name][NOMINAL]
    volts = branch_voltage(name, nominal["tune"])
    c_error = np.abs(model.capacitance(volts) / nominal["c_1g"] - 1).max()
    mid = int(np.argmin(np.abs(nominal["tune"] - MID)))
    q_data = nominal["b_5g"][mid] / nominal["g_5g"][mid]
    q_error = abs(model.quality(volts[mid]) / q_data - 1)
    return {"c": c_error, "q": q_error}


def write_models(path=FIXTURE, folder=SOURCES):
    table = read_fixture(path)
    origin = Path(path).read_text().splitlines()[0].lstrip("# ")
    origin = "the extracted tt runs of tests/fixtures/vamodel_tt.txt, " + origin[len("Fit input from "):]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary = {}
    for name in BANKS:
        model = fit(name, table)
        errors = errors_against(name, model, table)
        text = verilog(name, model, wrap(origin), errors)
        (folder / f"{name}.va").write_text(text)
        summary[name] = errors
    return summary


def wrap(text, width=100):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    lines.append(line)
    return "\n// ".join(lines)


# ----------------------------------------------------------------------------
# Compilation and simulation
# ----------------------------------------------------------------------------

def compile_model(name, source=SOURCES, target=COMPILED):
    """Compiles models/<name>.va to build/models/<name>.osdi with openvaf."""
    source = Path(source) / f"{name}.va"
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    osdi = target / f"{name}.osdi"
    tool = shutil.which("openvaf")
    if tool is None:
        raise VamodelError("openvaf is not on PATH")
    if not source.is_file():
        raise VamodelError(f"no model source {source}")

    # Build in a folder of this run's own and move the result in, since openvaf
    # links its objects beside the output and two runs would share them
    with tempfile.TemporaryDirectory(dir=target) as folder:
        built = Path(folder) / osdi.name
        result = subprocess.run([tool, str(source), "-o", str(built)], capture_output=True, text=True, timeout=300)
        # openvaf exits with 0 after a failed link, so the file is the test
        if result.returncode != 0 or not built.is_file() or "error" in result.stderr.lower():
            raise VamodelError(f"openvaf failed on {source} with {result.returncode}: {result.stderr.strip()[-2000:]}")
        os.replace(built, osdi)
    return osdi


def cv_deck(name, osdi, overrides="", vdd=NOMINAL):
    """The cv bench's grid on the model in the bank's hookup, C at 1 GHz and B, G at 5 GHz."""
    points = " ".join(str(index) for index in range(len(GRID)))
    return f"""* {name} model : C at 1 GHz and Q at 5 GHz over the tuning grid
* ----------------------------------------------------------------------------

.model vamodel {name} {overrides}
n_dut  {BANKS[name].hookup} vamodel
v_rail vdd  0 dc {vdd}
v_tank tank 0 dc {NOMINAL} ac 1
v_tune tune 0 dc 0.1

.control
pre_osdi {osdi}
set filetype = ascii
let tune = vector({len(GRID)}) * 0
let c_1g = vector({len(GRID)}) * 0
let b_5g = vector({len(GRID)}) * 0
let g_5g = vector({len(GRID)}) * 0

foreach point {points}
  let volts = {GRID[0]} + {measure.STEP} * $point
  alter v_tune dc = $&volts
  ac lin 1 {LOW:g} {LOW:g}
  let const.c_1g[$point] = -imag(i(v_tank)) / (2 * pi * {LOW:g})
  ac lin 1 {HIGH:g} {HIGH:g}
  let const.b_5g[$point] = -imag(i(v_tank))
  let const.g_5g[$point] = -real(i(v_tank))
  let const.tune[$point] = const.volts
  destroy all
end

setplot const
write model.raw tune c_1g b_5g g_5g
echo finished = 1
.endc
.end
"""


def simulate(name, osdi, folder, overrides="", vdd=NOMINAL):
    folder = Path(folder)
    raw = folder / "model.raw"
    if raw.exists():
        raw.unlink()
    spice.run(cv_deck(name, osdi, overrides, vdd), folder, f"{name}_cv")
    data = measure.read_raw(raw)
    tune = data["tune"].real
    if len(tune) != len(GRID) or not np.allclose(tune, GRID, rtol=0, atol=1e-9):
        raise VamodelError(f"{name}: the model run did not cover the tuning grid")
    return {key: data[key].real for key in ("tune", "c_1g", "b_5g", "g_5g")}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def worst_error(model, extracted):
    """Largest relative error of model against extracted and its index."""
    model = np.asarray(model, dtype=float)
    extracted = np.asarray(extracted, dtype=float)
    if model.shape != extracted.shape or model.size == 0:
        raise VamodelError("model and extracted curves differ in length")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(extracted)) or np.any(extracted <= 0):
        raise VamodelError("a curve holds a value that is not a finite positive number")
    errors = np.abs(model / extracted - 1)
    index = int(np.argmax(errors))
    return float(errors[index]), index


def check_capacitance(tune, model, extracted, limit=C_LIMIT):
    error, index = worst_error(model, extracted)
    if error > limit:
        raise VamodelError(f"C of the model is {100 * error:.2f} % off the extracted bank at "
                           f"{tune[index]:.2f} V, over the {100 * limit:g} % limit")
    return error


def check_quality(model_q, extracted_q, limit=Q_LIMIT):
    error, _ = worst_error([model_q], [extracted_q])
    if error > limit:
        raise VamodelError(f"Q of the model at {MID} V is {100 * error:.2f} % off the extracted bank, "
                           f"over the {100 * limit:g} % limit")
    return error


def compare(name, run, table):
    """Worst C error over the grid and Q error at MID of one model run."""
    nominal = table[name][NOMINAL]
    c_error = check_capacitance(nominal["tune"], run["c_1g"], nominal["c_1g"])
    mid = int(np.argmin(np.abs(nominal["tune"] - MID)))
    q_error = check_quality(run["b_5g"][mid] / run["g_5g"][mid], nominal["b_5g"][mid] / nominal["g_5g"][mid])
    return c_error, q_error


# ----------------------------------------------------------------------------
# Test oscillator
# ----------------------------------------------------------------------------

def oscillator_deck(name, osdi, tune=MID, stop=100e-9):
    """Test LC oscillator of the vco bench with the model in place of the bank, tuning held."""
    return f"""* {name} model in the test LC oscillator, {stop * 1e9:g} ns
* ----------------------------------------------------------------------------

{spice.corner_libraries("tt")}
.option klu

.model vamodel {name}
v_reg  vreg 0 dc {NOMINAL}
v_rail vdd  0 dc {NOMINAL}
v_tune tune 0 dc {tune}

n_p    {BANKS[name].hookup.replace("tank", "p")} vamodel
n_n    {BANKS[name].hookup.replace("tank", "n")} vamodel
l_p    p tap_p {vco.INDUCTANCE}
r_p    tap_p vreg {vco.SERIES:.4f}
l_n    n tap_n {vco.INDUCTANCE}
r_n    tap_n vreg {vco.SERIES:.4f}
xm_p   p n tail 0 sg13_lv_nmos {vco.PAIR}
xm_n   n p tail 0 sg13_lv_nmos {vco.PAIR}
xm_tail   tail bias 0 0 sg13_lv_nmos {vco.TAIL}
xm_mirror bias bias 0 0 sg13_lv_nmos {vco.MIRROR}
xr_ref    vreg bias 0 rppd {vco.REFERENCE_R}
.ic v(p)={NOMINAL + 0.05} v(n)={NOMINAL - 0.05}

.control
pre_osdi {osdi}
tran {vco.TIMESTEP:g} {stop:g} 0 {vco.TIMESTEP:g}
let swing = v(p) - v(n)
meas tran period trig swing val=0 rise=100 targ swing val=0 rise=200
let frequency = 100 / period
meas tran top max v(p) from={stop / 2:g} to={stop:g}
meas tran bottom min v(p) from={stop / 2:g} to={stop:g}
let amplitude = (top - bottom) / 2
print frequency amplitude
echo finished = 1
.endc
.end
"""


def oscillator(name, tune=MID, folder=SCRATCH / "oscillator", stop=100e-9):
    osdi = compile_model(name)
    begin = time.monotonic()
    found = spice.run(oscillator_deck(name, osdi, tune, stop), Path(folder), f"{name}_oscillator",
                      ["frequency", "amplitude"], timeout=3600)
    return found["frequency"], found["amplitude"], time.monotonic() - begin


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    command = arguments[0] if arguments else "check"
    if command == "fixture":
        write_fixture()
    elif command == "fit":
        for name, errors in write_models().items():
            print(f"{name}: fit worst C error {100 * errors['c']:.2f} %, Q error at {MID} V {100 * errors['q']:.2f} %")
    elif command == "compile":
        for name in arguments[1:] or BANKS:
            if name not in BANKS:
                raise VamodelError(f"unknown bank {name!r}")
            print(compile_model(name))
    elif command == "check":
        table = read_fixture()
        for name in BANKS:
            run = simulate(name, compile_model(name), SCRATCH / name)
            c_error, q_error = compare(name, run, table)
            print(f"{name}: model worst C error {100 * c_error:.2f} %, Q error at {MID} V {100 * q_error:.2f} %")
    elif command == "oscillator":
        for pair in arguments[1:] or [f"{name}={MID}" for name in BANKS]:
            name, _, tune = pair.partition("=")
            if name not in BANKS:
                raise VamodelError(f"unknown bank {name!r}")
            frequency, amplitude, seconds = oscillator(name, float(tune or MID))
            print(f"{name} at {float(tune or MID):g} V: {frequency / 1e9:.4f} GHz, single-ended amplitude "
                  f"{amplitude:.4f} V, {seconds:.1f} s for 100 ns")
    else:
        raise SystemExit("usage: python -m tank.vamodel [fixture|fit|compile [bank ...]|check|oscillator [bank=tune ...]]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (VamodelError, measure.MeasureError, spice.SpiceError) as error:
        raise SystemExit(f"error: {error}")
