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
# C-V and charge benches on a stand-in bank
# ----------------------------------------------------------------------------

# A capacitor of 0.5 pF + 0.4 pF/V across tank and tuning pins stands in for
# each bank, so that sign, scale and pin order of the decks show in the figures.
STAND_IN = {
    "varbank_lin":   (".subckt varbank_lin g sd vdd vss", "c_bank g sd c = '1p * (0.5 + 0.4 * v(g, sd))'"),
    "varbank_conv":  (".subckt varbank_conv g sd vdd vss", "c_bank g sd c = '1p * (0.5 + 0.4 * v(g, sd))'"),
    "varbank_rival": (".subckt varbank_rival g sd vdd vss", "c_bank sd g c = '1p * (0.5 + 0.4 * v(sd, g))'"),
}


def run_stand_in(bench, cell, folder, script, edit=lambda deck: deck):
    deck = edit((ROOT / "benches" / f"{bench}.sp").read_text())
    title, rest = deck.split("\n", 1)
    rest = re.sub(r"^\.include \$ROOT/cells/\w+\.wells\.spice\n", "", rest, flags=re.M)
    header = [".param vdd = 1.2 vreg = 1.2", *STAND_IN[cell], ".ends"]
    (folder / "run.sp").write_text("\n".join([title, *header, rest.replace("$ROOT", str(ROOT))]))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def typical_farads():
    found = re.search(r"c_typ\s*=\s*(\S+)", (ROOT / "doc" / "varbank_lin.typ").read_text())
    return float(found[1])


@pytest.mark.parametrize("bench, cell", [("cv", "varbank_lin"), ("cvconv", "varbank_conv"),
                                         ("cvrival", "varbank_rival")])
def test_cv_bench_reads_the_stand_in_capacitor(bench, cell, tmp_path):
    # Tank at 1.2 V: the capacitor sees 1.1 V at the low end of the grid and
    # 0.1 V at the high end in arrangement A, the reverse for the rival bank.
    run = run_stand_in(bench, cell, tmp_path, "cv.py")
    assert run.returncode == 0, run.stderr
    figures = printed(run.stdout)
    low, high = (0.94, 0.54) if cell != "varbank_rival" else (0.5 + 0.4 * (1.2 - 0.1), 0.5 + 0.4 * 0.1)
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


def test_charge_bench_matches_the_stand_in_capacitor(tmp_path):
    run = run_stand_in("charge", "varbank_lin", tmp_path, "charge.py")
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["dev"] < 0.1


def test_charge_post_script_fails_when_the_ramps_start_after_the_ramp(tmp_path):
    def late(deck):
        assert "tran 1p 1n 0.1n" in deck
        return deck.replace("tran 1p 1n 0.1n", "tran 1p 1n 0.3n")
    run = run_stand_in("charge", "varbank_lin", tmp_path, "charge.py", late)
    assert run.returncode == 1 and "DC current is unknown" in run.stderr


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
    # 0.9672 * 53.601 / (1 + 1.032 / 0.7312)^0.3436 = 38.31 fF, and
    # 0.436 * 28.22 / (1 + 1.032 / 0.7036)^0.3234 = 9.19 fF.
    hand = 38.31e-15 + 9.19e-15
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
    assert found["c_island"] == pytest.approx(hand, rel=0.01)
