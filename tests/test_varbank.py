# ----------------------------------------------------------------------------
# test_varbank.py : sizing record, banks and schematics
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tank import pdk, varbank
from tank.primitives import segment_ohms

ROOT = Path(__file__).resolve().parent.parent


def texts(layout, cell, name, datatype):
    layer = layout.layer(pdk.LAYERS[name][0], datatype)
    return {shape.text_string for shape in cell.shapes(layer).each() if shape.is_text()}


def rppd_instances(layout, cell):
    found = []
    for instance in cell.each_inst():
        if instance.cell.is_pcell_variant() and instance.cell.pcell_declaration().name() == "rppd":
            found.append(instance.pcell_parameters_by_name())
    return found


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def test_ladder_matches_hand_calculation(banks, record):
    layout, bank = banks["varbank_lin"]
    segments = rppd_instances(layout, bank.sheet.cell)
    assert len(segments) == 50

    # 260 ohm/sq over 3.4 um / (0.5 + 0.012) um, plus 2 x 35 ohm um / 0.5 um of heads
    hand_segment = 260 * 3.4 / 0.512 + 140
    hand_total = 50 * hand_segment
    drawn = sum(segment_ohms(pdk.snap(float(p["w"].rstrip("u"))), float(p["l"].rstrip("u"))) for p in segments)
    assert drawn == pytest.approx(hand_total, rel=0.01)
    assert record.ladder_ohms() == pytest.approx(hand_total, rel=0.01)
    assert hand_total >= 89e3

    hand_taps = [1.2 * node / 50 for node in (0, 3, 6, 9, 12, 15)]
    for drawn_tap, hand_tap in zip(record.tap_volts(), hand_taps):
        assert drawn_tap == pytest.approx(hand_tap, rel=0.01, abs=1e-9)
    assert max(record.tap_volts()) == pytest.approx(0.36, rel=0.01)


def test_segment_resistance_matches_ngspice(tmp_path):
    kit = pdk.kit_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "segment.sp").write_text(
        "* one ladder segment at 1 V\n"
        ".lib cornerRES.lib res_typ\n"
        "vtop top 0 1\n"
        "xsegment top 0 0 rppd w=0.5u l=3.4u b=0\n"
        ".control\nop\nprint 1/(-i(vtop))\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "segment.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, timeout=120)
    found = re.search(r"1/\(-i\(vtop\)\) = ([-+\d.e]+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    assert float(found[1]) == pytest.approx(segment_ohms(0.5, 3.4), rel=0.01)


def test_segment_resistance_rejects_a_zero_width():
    with pytest.raises(ValueError):
        segment_ohms(0.0, 3.4)


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------

def test_record_is_marked_initial(record):
    assert record.status == "initial"
    assert record.fingers == 18 and record.finger_width == 2.0 and record.length == 0.22
    assert len(record.units) == 6


def test_missing_record_fails(tmp_path):
    with pytest.raises(varbank.RecordError, match="missing"):
        varbank.read_record(tmp_path / "varbank.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "varbank.toml"
    path.write_text("[unit\nfingers = = 18\n")
    with pytest.raises(varbank.RecordError, match="not valid TOML"):
        varbank.read_record(path)


EDITS = [
    (r"0\.072,",              "0.07201,",           "between ladder nodes"),
    (r"0\.072, 0\.144",       "0.144, 0.072",       "rise"),
    (r"\[ladder\]",           "[rungs]",            r"no \[ladder\] table"),
    (r"fingers\s*=\s*18",      'fingers = "eighteen"', "fingers"),
    (r"fingers\s*=\s*18",      "fingers = 17",       "even"),
    (r'units\s*=\s*\["A", "B"\]', 'units = ["A"]',     "two units"),
]


def test_tap_within_rounding_of_a_node_is_taken(tmp_path):
    text = (ROOT / "design" / "varbank.toml").read_text().replace("0.072,", "0.0720000001,")
    path = tmp_path / "varbank.toml"
    path.write_text(text)
    assert varbank.read_record(path).tap_nodes()[1] == 3


@pytest.mark.parametrize("pattern, replacement, message", EDITS)
def test_edited_record_fails_with_its_reason(tmp_path, pattern, replacement, message):
    text = (ROOT / "design" / "varbank.toml").read_text()
    edited, count = re.subn(pattern, replacement, text, count=1)
    assert count == 1
    path = tmp_path / "varbank.toml"
    path.write_text(edited)
    with pytest.raises(varbank.RecordError, match=message):
        varbank.read_record(path)


def test_command_line_reports_a_garbled_record(tmp_path, capsys):
    path = tmp_path / "varbank.toml"
    path.write_text("status = \n")
    assert varbank.main(["--record", str(path), "--gds", str(tmp_path), "--cells", str(tmp_path)]) == 1
    assert "not valid TOML" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", varbank.CELLS)
def test_committed_schematic_is_the_record_s(record, name):
    committed = (ROOT / "cells" / f"{name}.spice").read_text()
    assert committed == varbank.schematic(record, name)
    assert committed.startswith("* Generated by tank.varbank")


@pytest.mark.parametrize("name, fingers", [("varbank_lin", 108), ("varbank_conv", 108), ("varpair", 36)])
def test_one_device_per_finger_and_no_multiplier(record, name, fingers):
    text = varbank.schematic(record, name)
    devices = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    working = [line for line in devices if not line.startswith("Xdummy")]
    assert len(working) == fingers
    assert len(devices) == fingers + record.fingers
    for line in devices:
        assert " ng=1 " in line and " rfmode=1" in line
        assert not re.search(r"\bm\s*=", line)


def test_conventional_bank_has_the_linear_bank_s_width(record):
    def width(name):
        text = varbank.schematic(record, name)
        return sum(float(value) for value in re.findall(r"sg13_lv_nmos w=([\d.]+)u", text))
    assert width("varbank_conv") == pytest.approx(width("varbank_lin"))


def test_linear_bank_bodies_follow_the_taps(record):
    text = varbank.schematic(record, "varbank_lin")
    bodies = {line.split()[0]: line.split()[4] for line in text.splitlines() if "sg13_lv_nmos" in line}
    assert bodies["XU1_1_1"] == "VSS"
    for index in range(2, 7):
        assert bodies[f"XU{index}_2_9"] == f"B{index}"


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

PORTS = {"varbank_lin": {"G", "SD", "VDD", "VSS"},
         "varbank_conv": {"G", "SD", "VDD", "VSS"},
         "varpair": {"G", "SDA", "SDB", "VDD", "VSS"}}


@pytest.mark.parametrize("name", varbank.CELLS)
def test_pins_are_labelled_on_metal_in_the_top_cell(banks, name):
    layout, bank = banks[name]
    found = set()
    for metal in pdk.METALS:
        found |= texts(layout, bank.sheet.cell, metal, pdk.PIN)
    assert found == PORTS[name]


def test_body_labels_in_the_top_cell(banks):
    layout, bank = banks["varbank_lin"]
    assert texts(layout, bank.sheet.cell, "Metal3", pdk.TEXT) == {f"B{index}" for index in range(1, 7)}


def test_conventional_bank_sits_in_the_substrate(banks):
    layout, bank = banks["varbank_conv"]
    plate = db.Region(bank.sheet.cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["nBuLay"])))
    assert plate.is_empty()
    assert rppd_instances(layout, bank.sheet.cell) == []


def test_rows_hold_twelve_halves_and_two_dummies(banks):
    _, bank = banks["varbank_lin"]
    names = [slot.name for slot in bank.slots]
    assert names[0] == names[-1] == "dummy"
    assert names[1:-1] == ["U1", "U2", "U3", "U4", "U5", "U6", "U6", "U5", "U4", "U3", "U2", "U1"]
