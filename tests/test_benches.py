# ----------------------------------------------------------------------------
# test_benches.py : ladder and junction benches and their post script
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tank import measure, spice

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def test_ladder_bench_matches_the_hand_value_at_ff_cold():
    # rppd at bcs and -40 C: 234 ohm/sq (1 + 170e-6 dT + 0.4e-6 dT^2) over
    # W + 12 nm, and two heads of 35 ohm um / W (1 - 950e-6 dT), dT = -67 K
    delta = -67.0
    sheet = 234.0 * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    body = sheet * 3.4 / (0.5 + 0.012)
    heads = 2 * 35.0 / 0.5 * (1 - 950e-6 * delta)
    hand = 1.32 / (50 * (body + heads)) * 1e6
    assert hand == pytest.approx(15.64, abs=0.01)

    run = subprocess.run(["signoff", "sim", "signoff/varbank.toml", "ladder", "--corner", "ff_cold"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    found = re.search(r"ladder ff_cold: i_ladder=([-+\d.e]+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    assert float(found[1]) == pytest.approx(hand, rel=0.02)


# ----------------------------------------------------------------------------
# Raw files and junctions
# ----------------------------------------------------------------------------

SWEEP = """* two islands on a swept drain
.subckt bank tune vdd
v_b1 b1 0 0.25
v_s2 s2 0 0.5
v_b2 b2 0 0.3
r1 tune b1 1meg
r2 s2 b2 1meg
.ends
xdut tune vdd bank
v_tune tune 0 0.1
v_rail vdd 0 1.2
.control
set filetype = ascii
dc v_tune 0.1 1.1 0.5
write sweep.raw
.endc
.end
"""


def sweep_raw(folder, text):
    (folder / "sweep.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "sweep.raw"


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    return sweep_raw(tmp_path_factory.mktemp("raw"), SWEEP)


@pytest.fixture(scope="module")
def raised(tmp_path_factory):
    """The sweep with the first body 0.1 V higher, as a swing lifts it."""
    return sweep_raw(tmp_path_factory.mktemp("raised"), SWEEP.replace("v_b1 b1 0 0.25", "v_b1 b1 0 0.35"))


def vectors_of(tune, bodies, sources=None, rail=1.2):
    tune = np.asarray(tune, float)
    found = {"tune": tune, "vdd": np.full_like(tune, rail)}
    for number, value in bodies.items():
        found[f"xdut.b{number}"] = np.full_like(tune, value)
    for number, value in (sources or {}).items():
        found[f"xdut.s{number}"] = np.full_like(tune, value)
    return found


def test_raw_file_is_read(raw):
    vectors = measure.read_raw(raw)
    assert vectors["tune"] == pytest.approx([0.1, 0.6, 1.1])
    assert vectors["vdd"] == pytest.approx([1.2] * 3)
    assert vectors["xdut.s2"] == pytest.approx([0.5] * 3)


def test_raw_sweep_gives_the_hand_forward_bias(raw):
    # B1 0.25 V over the drain at 0.1 V; B2 0.3 V under its own drain at 0.5 V
    assert measure.junction_forward(measure.read_raw(raw), "tune", "vdd") == pytest.approx(0.15)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("No. Points:", "Points:"), "not an ngspice ASCII raw file"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "fields where"),
    (lambda text: text.replace("Values:", "Numbers:"), "no Values section"),
    (lambda text: re.sub(r"1\.100000+e\+00", "1.1.0", text), "is not a number"),
])
def test_garbled_raw_file_fails(raw, tmp_path, damage, message):
    path = tmp_path / "garbled.raw"
    path.write_text(damage(raw.read_text()))
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_raw(tmp_path / "junction.raw")


def test_forward_bias_of_a_body_above_the_lowest_tune_voltage():
    vectors = vectors_of([0.1, 0.6, 1.1], {2: 0.25, 3: 0.36})
    assert measure.junction_forward(vectors, "tune", "vdd") == pytest.approx(0.26)


@pytest.mark.parametrize("bodies", [{2: 0.41, 3: 0.1}, {2: 0.1, 3: 0.41}])
def test_worst_body_is_found_in_either_order(bodies):
    vectors = vectors_of([0.1, 0.6, 1.1], bodies)
    assert measure.junction_forward(vectors, "tune", "vdd") == pytest.approx(0.31)


def test_own_source_drain_net_is_used_where_labelled():
    vectors = vectors_of([0.1, 0.6], {1: 0.2}, {1: 0.2})
    assert measure.junction_forward(vectors, "tune", "vdd") == pytest.approx(0.0)


def test_fully_reverse_design_gives_a_negative_figure():
    vectors = vectors_of([0.3, 1.1], {1: 0.0})
    assert measure.junction_forward(vectors, "tune", "vdd") == pytest.approx(-0.3)


def test_well_junction_counts_when_the_rail_is_low():
    vectors = vectors_of([0.5, 1.1], {1: 0.45}, rail=0.1)
    assert measure.junction_forward(vectors, "tune", "vdd") == pytest.approx(0.35)


def test_sweep_without_bodies_fails():
    with pytest.raises(measure.MeasureError, match="no body vectors"):
        measure.junction_forward({"tune": np.zeros(2), "vdd": np.ones(2)}, "tune", "vdd")


def post(folder, record):
    script = ROOT / "benches" / "junction.py"
    return subprocess.run([sys.executable, str(script), str(record)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def two_bodies(folder, taps="[0.0, 0.1, 0.1, 0.2]"):
    record = folder / "varbank.toml"
    record.write_text(f'[lin]\narrangement = "A"\nunits = ["U1", "U2", "U3", "U4"]\ntaps = {taps}\n')
    return record


RAWS = ["junction.raw", "swing_0.raw", "swing_1.raw", "swing_2.raw"]


def bench_output(folder, raw, raised=None, at=None):
    """The bench's raw files in folder, each a copy of raw, with raised in place of the file named at."""
    for name in RAWS:
        shutil.copy(raised if name == at else raw, folder / name)


@pytest.mark.parametrize("name", RAWS)
def test_post_script_fails_without_each_raw_file(raw, tmp_path, name):
    bench_output(tmp_path, raw)
    run = post(tmp_path, two_bodies(tmp_path))
    assert run.returncode == 0 and run.stdout == "forward = 0.1500\n", run.stderr
    (tmp_path / name).unlink()
    run = post(tmp_path, two_bodies(tmp_path))
    assert run.returncode == 1 and "cannot read" in run.stderr and name in run.stderr


@pytest.mark.parametrize("at", ["junction.raw", "swing_0.raw", "swing_2.raw"])
def test_post_script_takes_the_most_forward_of_the_sweep_and_the_swings(raw, raised, tmp_path, at):
    bench_output(tmp_path, raw, raised, at)
    run = post(tmp_path, two_bodies(tmp_path))
    assert run.returncode == 0 and run.stdout == "forward = 0.2500\n", run.stderr


def test_post_script_fails_when_a_body_net_is_missing_from_the_sweep(raw, tmp_path):
    bench_output(tmp_path, raw)
    run = post(tmp_path, two_bodies(tmp_path, "[0.0, 0.1, 0.2, 0.3]"))
    assert run.returncode == 1 and "2 body vectors" in run.stderr and "has 3" in run.stderr


def test_post_script_fails_without_the_record(raw, tmp_path):
    bench_output(tmp_path, raw)
    run = post(tmp_path, tmp_path / "varbank.toml")
    assert run.returncode == 1 and "cannot read the body nets" in run.stderr


def test_post_script_counts_the_body_nets_of_the_committed_schematic():
    sys.path.insert(0, str(ROOT / "benches"))
    import junction
    schematic = (ROOT / "cells" / "varbank_lin.spice").read_text()
    bodies = {line.split()[4] for line in schematic.splitlines() if "sg13_lv_nmos" in line}
    assert junction.body_nets(ROOT / "design" / "varbank.toml") == len(bodies - {"VSS"})


# ----------------------------------------------------------------------------
# Junctions of the offset-biased bank under the swing
# ----------------------------------------------------------------------------

BANK_BENCHES = [(kind + role, cell) for kind in ("cv", "q", "junction", "charge", "ladder")
                for role, cell in (("", "varbank_lin"), ("rival", "varbank_rival"))]


@pytest.mark.parametrize("bench, cell", BANK_BENCHES, ids=[bench for bench, _ in BANK_BENCHES])
def test_bank_deck_names_its_cell_only_in_its_title_instance_and_includes(bench, cell):
    # A swap of the two banks' names then changes only these lines and the hookup
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    assert lines[0].startswith(f"* {bench} : ") and cell in lines[0]
    named = [line for line in lines[1:] if "varbank" in line]
    allowed = (f".include $ROOT/cells/{cell}.", "xdut ", ".include $ROOT/doc/varbank_lin.typ")
    assert named and all(line.startswith(allowed) for line in named), named
    assert [line.split()[-1] for line in named if line.startswith("xdut ")] == [cell]


PERIOD = 0.2e-9


def cycles(level, amplitude, offset=0.0):
    """Times and values from 0.9 to 2 periods of a sine about level moved by offset, 400 samples a period."""
    time = np.linspace(0.9 * PERIOD, 2 * PERIOD, 441)
    return time, level + offset + amplitude * np.sin(2 * np.pi * time / PERIOD)


def test_recentred_cycle_takes_the_operating_point_as_its_mean():
    time, values = cycles(0.3, 0.25, offset=0.004)
    assert measure.cycle_mean(time, values, PERIOD) == pytest.approx(0.304, abs=1e-9)
    moved = measure.recentred(time, values, PERIOD, 0.3)
    assert moved.max() == pytest.approx(0.55, abs=1e-9) and moved.min() == pytest.approx(0.05, abs=1e-9)


def test_last_cycle_starts_one_period_before_the_end():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    start, values = measure.last_cycle(time, time * 10, 1.5)
    assert start.tolist() == [1.5, 2.0, 3.0] and values.tolist() == pytest.approx([15.0, 20.0, 30.0])


@pytest.mark.parametrize("time, values, period, message", [
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 2.5, "less than its period"),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 0.5, "do not rise"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.5, "not a finite number"),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.0, "positive period"),
    ([0.0, 1.0], [0.0, 0.0], 0.5, "three or more"),
])
def test_unusable_waveform_fails(time, values, period, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.recentred(np.array(time), np.array(values), period, 0.0)


# Two units: U1 on a 0.1 V tap with its source-drain swinging 0.27 V and
# its body 0.05 V in phase, U2 with its body 50 mV under its source-drain,
# both off their operating points by a few mV as after two cycles.
UNITS = {1: (0.10, 0.10, 0.27, 0.05), 2: (0.30, 0.25, 0.25, 0.02)}


def swing_of(units=UNITS, rail=1.2, offsets=(0.003, -0.002)):
    """{name: values} of a swing and {name: one value} of its operating point."""
    time, _ = cycles(0.0, 0.0)
    swing, level = {"time": time, "vdd": np.full_like(time, rail)}, {"vdd": np.array([rail])}
    for number, (source, body, source_swing, body_swing) in units.items():
        swing[f"xdut.s{number}"] = cycles(source, source_swing, offsets[0])[1]
        swing[f"xdut.b{number}"] = cycles(body, body_swing, offsets[1])[1]
        level[f"xdut.s{number}"], level[f"xdut.b{number}"] = np.array([source]), np.array([body])
    return swing, level


def test_swing_gives_the_recentred_hand_forward_bias():
    # U1: 0.27 - 0.05 = 0.22 V; U2: -0.05 + 0.25 - 0.02 = 0.18 V
    swing, level = swing_of()
    assert measure.swing_forward(swing, level, PERIOD, "vdd", expected=2) == pytest.approx(0.22, abs=1e-6)


@pytest.mark.parametrize("units", [{1: UNITS[1], 2: (0.3, 0.3, 0.28, 0.02)}, {1: (0.3, 0.3, 0.28, 0.02), 2: UNITS[1]}])
def test_worst_unit_of_the_swing_is_found_in_either_order(units):
    swing, level = swing_of(units)
    assert measure.swing_forward(swing, level, PERIOD, "vdd", expected=2) == pytest.approx(0.26, abs=1e-6)


def test_well_junction_of_the_swing_counts_when_the_rail_is_low():
    # U2's body peaks at 0.25 + 0.02 V over a rail at 0 V
    swing, level = swing_of(rail=0.0)
    assert measure.swing_forward(swing, level, PERIOD, "vdd") == pytest.approx(0.27, abs=1e-6)


@pytest.mark.parametrize("drop, message", [("xdut.s2", "no source-drain vector xdut.s2"),
                                           ("xdut.b2", "1 body vectors"), ("vdd", "no vector vdd")])
def test_swing_without_a_net_fails(drop, message):
    swing, level = swing_of()
    del swing[drop]
    with pytest.raises(measure.MeasureError, match=message):
        measure.swing_forward(swing, level, PERIOD, "vdd", expected=2)


def test_swing_without_an_operating_point_fails():
    swing, level = swing_of()
    del level["xdut.b1"]
    with pytest.raises(measure.MeasureError, match="operating point of xdut.b1"):
        measure.swing_forward(swing, level, PERIOD, "vdd", expected=2)


def write_raw(path, vectors, plot):
    """An ngspice ASCII raw file of real vectors, each name as ngspice writes a node voltage."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name if name in ('time', 'tune', 'cycle') else f'v({name})'}\tvoltage"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t{vectors[names[0]][row]:.15e}")
        lines += [f"\t{vectors[name][row]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def offset_output(folder, raised=None):
    """The offset-biased junction bench's files in folder, with U1 swinging 30 mV more at the raised point.

    U1's source-drain swings 1 mV less at each grid point, so that 0.1 V is the worst one otherwise."""
    write_raw(folder / "cycle.raw", {"tune": measure.GRID, "cycle": [PERIOD] * len(measure.GRID)}, "constants")
    for point, volts in enumerate(measure.GRID):
        source, body, source_swing, body_swing = UNITS[1]
        extra = 0.03 if point == raised else 0.0
        units = {1: (source, body, source_swing - 0.001 * point + extra, body_swing), 2: UNITS[2]}
        swing, level = swing_of(units)
        write_raw(folder / f"swing_{point}.raw", swing, "Transient Analysis")
        write_raw(folder / f"level_{point}.raw", {"tune": [volts]} | {name: values for name, values in level.items()},
                  "Operating Point")


def offset_record(folder, units=2):
    record = folder / "varbank.toml"
    names = ", ".join(f'"U{number}"' for number in range(1, units + 1))
    record.write_text(f'[lin]\narrangement = "O"\nunits = [{names}]\n\n'
                      f'[rival]\narrangement = "A"\nunits = ["U1"]\ntaps = [0.1]\n')
    return record


def offset_post(folder, record):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "junction.py"), str(record),
                           "--cell", "varbank_lin"], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_offset_post_script_prints_the_recentred_hand_value(tmp_path):
    offset_output(tmp_path)
    run = offset_post(tmp_path, offset_record(tmp_path))
    assert run.returncode == 0 and run.stdout == "forward = 0.2200\nforward_tune = 0.10\n", run.stderr


@pytest.mark.parametrize("raised", [3, 17])
def test_offset_post_script_finds_the_worst_point_in_either_half(tmp_path, raised):
    offset_output(tmp_path, raised)
    run = offset_post(tmp_path, offset_record(tmp_path))
    forward = 0.22 - 0.001 * raised + 0.03
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"forward = {forward:.4f}\nforward_tune = {measure.GRID[raised]:.2f}\n"


@pytest.mark.parametrize("name", ["cycle.raw", "level_0.raw", "swing_7.raw", "swing_20.raw"])
def test_offset_post_script_fails_without_each_raw_file(tmp_path, name):
    offset_output(tmp_path)
    (tmp_path / name).unlink()
    run = offset_post(tmp_path, offset_record(tmp_path))
    assert run.returncode == 1 and "cannot read" in run.stderr and name in run.stderr


def test_offset_post_script_fails_on_a_garbled_swing(tmp_path):
    offset_output(tmp_path)
    path = tmp_path / "swing_4.raw"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    run = offset_post(tmp_path, offset_record(tmp_path))
    assert run.returncode == 1 and "is not a number" in run.stderr


@pytest.mark.parametrize("name, message", [("xdut.s2", "no source-drain vector xdut.s2"), ("xdut.b1", "1 body vectors")])
def test_offset_post_script_fails_without_a_net(tmp_path, name, message):
    offset_output(tmp_path)
    swing, _ = swing_of()
    del swing[name]
    write_raw(tmp_path / "swing_9.raw", swing, "Transient Analysis")
    run = offset_post(tmp_path, offset_record(tmp_path))
    assert run.returncode == 1 and message in run.stderr


def test_offset_post_script_fails_on_a_wrong_body_count(tmp_path):
    offset_output(tmp_path)
    run = offset_post(tmp_path, offset_record(tmp_path, units=3))
    assert run.returncode == 1 and "2 body vectors" in run.stderr and "has 3" in run.stderr


def test_offset_post_script_fails_on_an_operating_point_off_its_grid_point(tmp_path):
    offset_output(tmp_path)
    _, level = swing_of()
    write_raw(tmp_path / "level_5.raw", {"tune": [0.3]} | level, "Operating Point")
    run = offset_post(tmp_path, offset_record(tmp_path))
    assert run.returncode == 1 and "level_5.raw is not the operating point at 0.35 V" in run.stderr


@pytest.mark.parametrize("cycle, message", [
    ({"tune": measure.GRID[:-1], "cycle": [PERIOD] * 20}, "not on the tuning grid"),
    ({"tune": measure.GRID, "cycle": [PERIOD] * 20 + [2 * PERIOD]}, "no single positive period"),
    ({"tune": measure.GRID}, "no vector cycle"),
])
def test_offset_post_script_fails_on_a_wrong_cycle_file(tmp_path, cycle, message):
    offset_output(tmp_path)
    write_raw(tmp_path / "cycle.raw", cycle, "constants")
    run = offset_post(tmp_path, offset_record(tmp_path))
    assert run.returncode == 1 and message in run.stderr


@pytest.mark.parametrize("cell, arrangement", [("varbank_lin", "O"), ("varbank_rival", "A")])
def test_post_script_reads_each_bank_s_table_of_the_committed_record(cell, arrangement):
    sys.path.insert(0, str(ROOT / "benches"))
    import junction
    record = ROOT / "design" / "varbank.toml"
    saved = re.findall(r"v\(xdut\.b\d+\)", (ROOT / "cells" / f"{cell}.probes.spice").read_text())
    assert junction.bank(record, cell)["arrangement"] == arrangement
    assert junction.body_nets(record, cell) == len(saved)


# ----------------------------------------------------------------------------
# C-V and charge benches on a stand-in bank
# ----------------------------------------------------------------------------

# A capacitor of 0.5 pF + 0.4 pF/V across tank and tuning pins stands in for
# each bank, so that sign, scale and pin order of the decks show in the figures.
STAND_IN = {
    "varbank_lin":   (".subckt varbank_lin g sd vdd vss", "c_bank sd g c = '1p * (0.5 + 0.4 * v(sd, g))'"),
    "varbank_conv":  (".subckt varbank_conv g sd vdd vss", "c_bank g sd c = '1p * (0.5 + 0.4 * v(g, sd))'"),
    "varbank_rival": (".subckt varbank_rival g sd vdd vss", "c_bank g sd c = '1p * (0.5 + 0.4 * v(g, sd))'"),
}


def run_stand_in(bench, cell, folder, script, edit=lambda deck: deck, stand_in=None, arguments=()):
    deck = edit((ROOT / "benches" / f"{bench}.sp").read_text())
    title, rest = deck.split("\n", 1)
    rest = re.sub(r"^\.include \$ROOT/cells/\w+\.wells\.spice\n", "", rest, flags=re.M)
    header = [".param vdd = 1.2 vreg = 1.2", *(stand_in or STAND_IN[cell]), ".ends"]
    (folder / "run.sp").write_text("\n".join([title, *header, rest.replace("$ROOT", str(ROOT))]))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def typical_farads():
    found = re.search(r"c_typ\s*=\s*(\S+)", (ROOT / "doc" / "varbank_lin.typ").read_text())
    return float(found[1])


@pytest.mark.parametrize("bench, cell", [("cv", "varbank_lin"), ("cvconv", "varbank_conv"),
                                         ("cvrival", "varbank_rival")])
def test_cv_bench_reads_the_stand_in_capacitor(bench, cell, tmp_path):
    # Tank at 1.2 V: the capacitor sees 1.1 V at the low end of the grid and
    # 0.1 V at the high end in arrangement A, the reverse in arrangement O.
    run = run_stand_in(bench, cell, tmp_path, "cv.py")
    assert run.returncode == 0, run.stderr
    figures = printed(run.stdout)
    low, high = (0.94, 0.54) if cell != "varbank_lin" else (0.5 + 0.4 * (1.2 - 0.1), 0.5 + 0.4 * 0.1)
    assert figures["ratio_1g"] == pytest.approx(max(low, high) / min(low, high), rel=1e-4)
    assert figures["ratio_5g"] == pytest.approx(figures["ratio_1g"], rel=1e-4)
    assert figures["slope_dev_1g"] == pytest.approx(0.0, abs=0.01)
    assert figures["c_low_ff"] == pytest.approx(1e3 * low, rel=1e-4)
    assert figures["c_high_ff"] == pytest.approx(1e3 * high, rel=1e-4)
    assert figures["cmid_ff"] == pytest.approx(1e3 * (0.5 + 0.4 * 0.6), rel=1e-4)
    if bench == "cv":
        hand = 100 * abs(0.74e-12 / typical_farads() - 1)
        assert figures["cmid_dev"] == pytest.approx(hand, rel=1e-3)
    else:
        assert "cmid_dev" not in figures


CHARGE = [("charge", "varbank_lin", "tran 0.5p 0.2n 90p", "tran 0.5p 0.2n 0.15n"),
          ("chargerival", "varbank_rival", "tran 1p 1n 0.1n", "tran 1p 1n 0.3n")]


@pytest.mark.parametrize("bench, cell, tran, late", CHARGE)
def test_charge_bench_matches_the_stand_in_capacitor(tmp_path, bench, cell, tran, late):
    run = run_stand_in(bench, cell, tmp_path, "charge.py")
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["dev"] < 0.1


@pytest.mark.parametrize("bench, cell, tran, late", CHARGE)
def test_charge_post_script_fails_when_the_ramps_start_after_the_ramp(tmp_path, bench, cell, tran, late):
    def later(deck):
        assert tran in deck
        return deck.replace(tran, late)
    run = run_stand_in(bench, cell, tmp_path, "charge.py", later)
    assert run.returncode == 1 and "DC current is unknown" in run.stderr


@pytest.mark.parametrize("old, new, message", [
    ("write charge.raw tune c_1g onset", "write charge.raw tune c_1g", "holds no vector onset"),
    ("let onset = vector(21) * 0 + ramp_onset", "let onset = vector(21) + ramp_onset", "no single positive ramp onset"),
])
def test_charge_post_script_fails_without_one_ramp_onset(tmp_path, old, new, message):
    def edit(deck):
        assert old in deck
        return deck.replace(old, new)
    run = run_stand_in("charge", "varbank_lin", tmp_path, "charge.py", edit)
    assert run.returncode == 1 and message in run.stderr


# Two linear offset-biased units: coupler, gate, source-drain junction and
# well C, each net fed from its own ideal tap through 100 kohm.
LINEAR = {1: (1.0e-12, 0.2e-12, 20e-15, 100e-15, 0.10, 0.10), 2: (2.0e-12, 0.1e-12, 30e-15, 150e-15, 0.30, 0.25)}


def linear_bank():
    lines = [".subckt varbank_lin g sd vdd vss"]
    for number, (coupler, gate, junction, well, source, body) in LINEAR.items():
        lines += [f"c_coupler{number} sd s{number} {coupler:g}", f"c_gate{number} s{number} g {gate:g}",
                  f"c_junction{number} s{number} b{number} {junction:g}", f"c_well{number} b{number} vdd {well:g}",
                  f"v_source{number} tap_s{number} 0 {source:g}", f"r_source{number} s{number} tap_s{number} 100k",
                  f"v_body{number} tap_b{number} 0 {body:g}", f"r_body{number} b{number} tap_b{number} 100k"]
    return lines


def deck_swing(bench="junction"):
    """The swing that a junction deck sets, in V."""
    found = re.search(r"^\.param swing = ([0-9.]+)", (ROOT / "benches" / f"{bench}.sp").read_text(), re.M)
    assert found, f"benches/{bench}.sp sets no swing"
    return float(found[1])


def linear_forward(swing=None):
    """Hand value: each net follows the tank by its capacitive share, about its tap."""
    swing = deck_swing() if swing is None else swing
    worst = -1.2
    for coupler, gate, junction, well, source, body in LINEAR.values():
        body_share = junction / (junction + well)
        source_share = coupler / (coupler + gate + junction * (1 - body_share))
        worst = max(worst, body - source + (source_share - source_share * body_share) * swing)
    return worst


def test_junction_bench_reads_the_hand_value_of_a_linear_offset_bank(tmp_path):
    def probes(deck):
        include = ".include $ROOT/cells/varbank_lin.probes.spice"
        assert include in deck
        return deck.replace(include, ".save " + " ".join(f"v(xdut.{net}{number})" for number in LINEAR
                                                         for net in ("s", "b")))
    record = offset_record(tmp_path)
    run = run_stand_in("junction", "varbank_lin", tmp_path, "junction.py", probes, linear_bank(),
                       [str(record), "--cell", "varbank_lin"])
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["forward"] == pytest.approx(linear_forward(), abs=0.5e-3)


def test_cv_post_script_fails_without_its_data(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "cv.py")], capture_output=True, text=True,
                         env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1 and "cannot read" in run.stderr


def test_charge_post_script_fails_when_a_ramp_is_missing(tmp_path):
    run = run_stand_in("charge", "varbank_lin", tmp_path, "charge.py")
    assert run.returncode == 0, run.stderr
    (tmp_path / "ramp_7.raw").unlink()
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "charge.py")], capture_output=True, text=True,
                         env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1 and "ramp_7.raw" in run.stderr


# ----------------------------------------------------------------------------
# Island well diodes
# ----------------------------------------------------------------------------

def test_island_diode_matches_the_model_card_at_its_bias():
    # U2's first island from cells/varbank_lin.wells.spice, body at 0.168 V
    # under a 1.2 V rail, so 1.032 V reverse. dincaparea_mod gives
    # cj 0.9672 fF/um2, mj 0.3436, vj 0.7312 V on the area and cjsw
    # 0.436 fF/um, mjsw 0.3234, php 0.7036 V on the perimeter less 3 um:
    # 0.9672 * 67.422 / (1 + 1.032 / 0.7312)^0.3436 = 48.19 fF, and
    # 0.436 * 33.64 / (1 + 1.032 / 0.7036)^0.3234 = 10.95 fF.
    hand = 48.19e-15 + 10.95e-15
    line = next(line for line in (ROOT / "cells" / "varbank_lin.wells.spice").read_text().splitlines()
                if line.startswith("Xwell_U2_1 "))
    name, body, rail, *rest = line.split()
    assert (body, rail) == ("xdut.b2", "vdd")
    deck = "\n".join(["* one island diode", spice.corner_libraries("tt"), ".temp 27",
                      " ".join([name, "body", "vdd", *rest]),
                      "v_body body 0 dc 0.168 ac 1", "v_rail vdd 0 dc 1.2",
                      ".control", "ac lin 1 1e9 1e9",
                      "let c_island = -imag(i(v_body)) / (2 * pi * 1e9)", "print c_island",
                      "echo finished = 1", ".endc", ".end"]) + "\n"
    found = spice.run(deck, ROOT / "build" / "tests" / "island", "island", ["c_island"])
    assert found["c_island"] == pytest.approx(hand, rel=0.01, abs=0)
