# ----------------------------------------------------------------------------
# test_extraction.py : extracted against predicted offset banks
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from tank import extraction, measure, sizing, varbank

GRID = np.array(measure.GRID)


def raw_text():
    """An ASCII raw file as the cv bench writes it, of a rising C and a flat G."""
    lines = ["Title: Constant values", "Plotname: constants", "Flags: real", "No. Variables: 5",
             f"No. Points: {GRID.size}", "Variables:", "\t0\tyes\tnotype dims=1", "\t1\ttune\tnotype",
             "\t2\tc_1g\tnotype", "\t3\tc_5g\tnotype", "\t4\tg_5g\tnotype", "Values:"]
    for point, volts in enumerate(GRID):
        c = 5e-13 * (1 + volts)
        lines += [f" {point}\t{1.0 if point == 0 else 0.0:.15e}"]
        lines += [f"\t{value:.15e}" for value in (volts, c, 0.96 * c, 7e-4)]
        lines.append("")
    return "\n".join(lines) + "\n"


@pytest.fixture
def raw(tmp_path):
    path = tmp_path / "cv.raw"
    path.write_text(raw_text())
    return path


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_raw_file_of_the_cv_bench_is_read(raw):
    found = extraction.read_raw(raw)
    assert np.allclose(found["tune"], GRID)
    assert found["c_1g"][0] == pytest.approx(5.5e-13, rel=1e-9, abs=0) and found["c_1g"][-1] == pytest.approx(1.05e-12, rel=1e-9, abs=0)
    assert np.allclose(found["g_5g"], 7e-4)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.rsplit("\n", 6)[0] + "\n", "fields where"),
    (lambda text: text.replace("g_5g", "q_5g"), "has no g_5g"),
    (lambda text: text.replace("No. Points:", "Points:"), "not an ngspice ASCII raw file"),
    (lambda text: text.replace("1.000000000000000e-01", "1.200000000000000e-01", 1), "tuning grid"),
])
def test_garbled_raw_file_fails(tmp_path, damage, message):
    path = tmp_path / "cv.raw"
    path.write_text(damage(raw_text()))
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="cv.raw"):
        extraction.read_raw(tmp_path / "cv.raw")


class Finished:
    def __init__(self, returncode, stdout="row rival_ratio_1g, not measured\n"):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


def test_signoff_run_that_fails_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(extraction.subprocess, "run", lambda *args, **kwargs: Finished(1))
    with pytest.raises(extraction.ExtractionError, match="exited with 1"):
        extraction.simulate(tmp_path, tmp_path / "out", "cvrival")


def test_missing_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extraction.ExtractionError, match="not on PATH"):
        extraction.simulate(tmp_path, tmp_path / "out", "cvrival")


@pytest.mark.parametrize("returncode", [0, 1])
def test_signoff_run_without_its_raw_files_fails(monkeypatch, tmp_path, returncode):
    finished = Finished(returncode, "row ratio_1g, missed\nNot a sign-off. Extracted netlists\n")
    monkeypatch.setattr(extraction.subprocess, "run", lambda *args, **kwargs: finished)
    with pytest.raises(extraction.ExtractionError, match="cv.raw"):
        extraction.simulate(tmp_path, tmp_path / "out", "cvrival")


def test_signoff_run_that_stops_with_two_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(extraction.subprocess, "run",
                        lambda *args, **kwargs: Finished(2, "SIGNOFF ERROR: no file\nNot a sign-off.\n"))
    with pytest.raises(extraction.ExtractionError, match="exited with 2"):
        extraction.simulate(tmp_path, tmp_path / "out", "cvrival")


def test_bank_of_a_body_biased_table_fails(record):
    with pytest.raises(extraction.ExtractionError, match="arrangement O"):
        extraction.bank_of(record.rival)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_offset_role_is_the_bank_in_arrangement_o(record):
    role = extraction.offset_role(record)
    assert getattr(record, role).arrangement == "O"
    other = "lin" if role == "rival" else "rival"
    assert getattr(record, other).arrangement == "A"


@pytest.mark.parametrize("role, count", [("lin", 0), ("rival", 2)])
def test_record_without_one_offset_bank_has_no_role(record, role, count):
    other = "rival" if role == "lin" else "lin"
    with pytest.raises(extraction.ExtractionError, match=f"{count} offset-biased banks"):
        extraction.offset_role(dataclasses.replace(record, **{role: getattr(record, other)}))


@pytest.mark.parametrize("role", ["lin", "rival"])
def test_calibration_bank_takes_either_place(tmp_path, role):
    tables = extraction.calibration_tables()
    assert list(tables) == ["pairs", "local", "first"]
    path = tmp_path / "varbank.toml"
    path.write_text(extraction.swapped(varbank.RECORD.read_text(), role, tables["pairs"]))
    record = varbank.read_record(path)
    assert getattr(record, role).fingers == [16, 12, 24, 20, 8, 4, 6, 4]
    other = "lin" if role == "rival" else "rival"
    assert getattr(record, other) == getattr(varbank.read_record(), other)


def test_calibration_bank_in_no_role_fails():
    with pytest.raises(extraction.ExtractionError, match="lin or rival"):
        extraction.swapped(varbank.RECORD.read_text(), "pair", extraction.calibration_tables()["pairs"])


@pytest.mark.parametrize("text, message", [
    ("[pairs\nfingers = 4\n", "Expected"),
    ("# no bank\n", "lists no bank"),
])
def test_garbled_calibration_fails(tmp_path, text, message):
    path = tmp_path / "calibration.toml"
    path.write_text(text)
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.calibration_tables(path)


@pytest.mark.parametrize("fingers, side, coupling", [(16, 17.84, 30e-15), (32, 50.54, 120e-15)])
def test_cmim_snaps_to_its_study_coupling(fingers, side, coupling):
    assert extraction.per_finger(fingers, side) == coupling


def test_cmim_of_no_study_coupling_fails():
    with pytest.raises(extraction.ExtractionError, match="no study coupling"):
        extraction.per_finger(28, 40.0)


# ----------------------------------------------------------------------------
# Unit model
# ----------------------------------------------------------------------------

def finger(c_low=5e-15, c_high=10e-15, loss=1e-6):
    line = c_low + (c_high - c_low) * (GRID - GRID[0]) / (GRID[-1] - GRID[0])
    return np.array([line, line, np.full(GRID.size, loss)])


def test_unit_without_inner_c_is_its_fingers_summed():
    unit = sizing.unit_curves(finger(), 120e-15, 12, 0.0)
    assert np.allclose(unit, 12 * finger())


def test_inner_c_matches_a_hand_calculation():
    # 40 fF behind 120 fF leaves 60 fF inside; 20 fF over 4 fingers adds 5
    unit = sizing.unit_curves(finger(40e-15, 40e-15), 120e-15, 4, 20e-15)
    assert unit[0, 0] == pytest.approx(4 * 120 * 65 / 185 * 1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("c_high, inner, message", [
    (120e-15, 0.0, "at or above"),
    (10e-15, -60e-15, "no C"),
])
def test_impossible_unit_fails(c_high, inner, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.unit_curves(finger(5e-15, c_high), 120e-15, 4, inner)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def synthetic(fixed, per_finger):
    """Tables of three units, and a bank of them whose extracted C carries the given inner C."""
    corner_list = [corner for corner in sizing.study_corners() if corner.name in extraction.CORNERS]
    tables = sizing.Tables()
    bank = [sizing.Unit(4, 0.18, 0.072), sizing.Unit(12, 0.5, 0.0), sizing.Unit(28, 0.22, 0.24)]
    for index, unit in enumerate(bank):
        for corner in corner_list:
            tables.families[("O", corner.name, unit.length, 120e-15)] = {
                round(unit.tap, 6): finger(4e-15 + 1e-15 * index, 9e-15 + 2e-15 * index)}
    couplings = [120e-15] * len(bank)
    inner = [fixed - per_finger * unit.fingers for unit in bank]
    made = extraction.predicted(bank, couplings, corner_list, inner, tables)
    extracted = {name: {"tune": GRID, "c_1g": curves[0], "c_5g": curves[1], "g_5g": curves[2]}
                 for name, curves in made.items()}
    return [(bank, couplings, extracted)], corner_list, tables


def test_fit_recovers_a_known_inner_c(monkeypatch):
    monkeypatch.setattr(extraction, "FIXED", np.array([0.0, 13.0, 26.0, 39.0, 52.0]) * 1e-15)
    monkeypatch.setattr(extraction, "FINGER", np.array([0.0, 0.5, 1.05, 2.1, 3.15]) * 1e-15)
    fixed, per_finger, found = extraction.fit(*synthetic(26e-15, 1.05e-15))
    assert fixed == pytest.approx(26e-15, rel=1e-9, abs=0) and per_finger == pytest.approx(1.05e-15, rel=1e-9, abs=0)
    assert all(np.allclose(found[0][corner][0], 0.0, atol=1e-21) for corner in extraction.CORNERS)


def test_fit_at_the_end_of_its_range_fails(monkeypatch):
    monkeypatch.setattr(extraction, "FIXED", np.array([0.0, 13.0, 26.0]) * 1e-15)
    monkeypatch.setattr(extraction, "FINGER", np.array([0.0, 0.5, 1.05, 2.1]) * 1e-15)
    with pytest.raises(extraction.ExtractionError, match="end of its range"):
        extraction.fit(*synthetic(39e-15, 0.5e-15))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rest_of_g_comes_from_the_lossier_bank_in_either_order(order):
    flat = np.zeros(GRID.size)
    lossy = {corner: (flat + 4e-15, flat, flat + 80e-6) for corner in extraction.CORNERS}
    quiet = {corner: (flat - 2e-15, flat, flat + 10e-6) for corner in extraction.CORNERS}
    banks = [([None] * 8, None, None), ([None] * 4, None, None)]
    found = [lossy, quiet]
    rest, count = extraction.shares([banks[index] for index in order], [found[index] for index in order])
    assert count == 12
    assert rest["tt"][2][0] == pytest.approx(10e-6)
    assert rest["tt"][0][0] == pytest.approx((4e-15 - 2e-15) / 12, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Each unit's parasitics
# ----------------------------------------------------------------------------

def test_committed_parasitics_are_read():
    found = sizing.unit_parasitics()
    assert 0 < found.fixed < 100e-15
    assert set(found.c1) == set(extraction.CORNERS)


def test_missing_parasitics_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="make extraction"):
        sizing.unit_parasitics(tmp_path / "offset_extraction.toml")


def test_garbled_parasitics_fail(tmp_path):
    text = sizing.EXTRACTION.read_text()
    path = tmp_path / "offset_extraction.toml"
    path.write_text(text.replace("c_1g_ff = [", "c_1g_ff = [1.0, ", 1))
    with pytest.raises(sizing.SizingError, match="needs 21 numbers"):
        sizing.unit_parasitics(path)
