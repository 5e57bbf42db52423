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


def instances(layout, cell, pcell):
    found = []
    for instance in cell.each_inst():
        if instance.cell.is_pcell_variant() and instance.cell.pcell_declaration().name() == pcell:
            found.append(instance.pcell_parameters_by_name())
    return found


def rppd_instances(layout, cell):
    return instances(layout, cell, "rppd")


def devices(text):
    return [line for line in text.splitlines() if "sg13_lv_nmos" in line]


def sizes(record, name):
    """(unit, fingers) of each unit of a cell, as the record gives them."""
    if name == "varpair":
        return [(unit, record.pair.fingers) for unit in record.pair.names]
    units = record.rival if name == "varbank_rival" else record.lin
    return list(zip(units.names, units.fingers))


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def test_ladder_matches_hand_calculation(initial_banks, initial):
    layout, bank = initial_banks["varbank_lin"]
    segments = rppd_instances(layout, bank.sheet.cell)
    assert len(segments) == 50

    # 260 ohm/sq over 3.4 um / (0.5 + 0.012) um, plus 2 x 35 ohm um / 0.5 um of heads
    hand_segment = 260 * 3.4 / 0.512 + 140
    hand_total = 50 * hand_segment
    drawn = sum(segment_ohms(pdk.snap(float(p["w"].rstrip("u"))), float(p["l"].rstrip("u"))) for p in segments)
    assert drawn == pytest.approx(hand_total, rel=0.01)
    assert initial.ladder.ohms() == pytest.approx(hand_total, rel=0.01)
    assert hand_total >= 89e3

    hand_taps = [1.2 * node / 50 for node in (0, 3, 6, 9, 12, 15)]
    tap_volts = [initial.ladder.volts(node) for node in initial.nodes(initial.lin.taps)]
    for drawn_tap, hand_tap in zip(tap_volts, hand_taps):
        assert drawn_tap == pytest.approx(hand_tap, rel=0.01, abs=1e-9)
    assert max(tap_volts) == pytest.approx(0.36, rel=0.01)


def test_rival_holds_the_ladder_and_two_feed_strings_per_unit(initial_banks, initial):
    layout, bank = initial_banks["varbank_rival"]
    segments = rppd_instances(layout, bank.sheet.cell)
    feeds = [p for p in segments if float(p["l"].rstrip("u")) == initial.rival.feed.length]
    assert len(segments) == 50 + 2 * 6 * initial.rival.feed.segments
    assert len(feeds) == 2 * 6 * initial.rival.feed.segments

    # 10 segments of 260 ohm/sq over 20 um / 0.512 um plus 140 ohm of heads
    assert initial.rival.feed.ohms() == pytest.approx(10 * (260 * 20 / 0.512 + 140), rel=0.01)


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

def test_record_is_marked_initial(initial):
    assert initial.status == "initial"
    assert initial.finger_width == 2.0
    assert initial.lin.fingers == [18] * 6 and initial.lin.lengths == [0.22] * 6
    assert initial.lin.arrangement == "A" and initial.rival.arrangement == "O"


def test_rival_record_is_read_unit_by_unit(initial):
    rival = initial.rival
    assert len(rival.names) == len(rival.bodies) == len(rival.coupling) == 6
    assert rival.coupling[0] == (27.0, 27.0)
    assert (rival.feed.segments, rival.feed.width, rival.feed.length) == (10, 0.5, 20.0)
    assert initial.nodes(rival.taps) == [0, 5, 10, 15, 20, 25]


def test_missing_record_fails(tmp_path):
    with pytest.raises(varbank.RecordError, match="missing"):
        varbank.read_record(tmp_path / "varbank.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "varbank.toml"
    path.write_text("[unit\nfingers = = 18\n")
    with pytest.raises(varbank.RecordError, match="not valid TOML"):
        varbank.read_record(path)


EDITS = [
    (r"0\.072,",                    "0.07201,",                "between ladder nodes"),
    (r"0\.072, 0\.144",             "0.144, 0.072",            "rise"),
    (r"\[ladder\]",                 "[rungs]",                 r"no \[ladder\] table"),
    (r"\[rival\]",                  "[spare]",                 r"no \[rival\] table"),
    (r"fingers\s*=\s*\[18,",         'fingers = ["eighteen",',  "one finger count per unit"),
    (r"fingers\s*=\s*\[18,",         "fingers = [17,",          "U1 fingers = 17 must be even"),
    (r"fingers\s*=\s*18",            "fingers = 17",            r"\[pair\] fingers = 17 must be even"),
    (r"lengths\s*=\s*\[0\.22, ",     "lengths = [",             "6 units need 6 lengths, not 5"),
    (r'arrangement = "A"',          'arrangement = "C"',       "arrangement C has no generator"),
    (r'arrangement = "O"',          'arrangement = "B"',       "none of A, C and O"),
    (r"bodies\s*=\s*\[0\.0, 0\.12",  "bodies = [0.0, 0.24",     "body 0.24 V of U2 lies above its tap 0.12 V"),
    (r"bodies\s*=\s*\[0\.0, 0\.12",  "bodies = [0.0, 0.1",      "body 0.1 V falls between ladder nodes"),
    (r"coupling\s*=\s*\[\[27\.0, 27\.0\], ", "coupling = [",   "6 units need 6 coupling, not 5"),
    (r"\[27\.0, 27\.0\],",            "[27.0],",                 r"coupling of U1 must be \[w, l\]"),
    (r"segments = 10, ",             "",                        "feed lacks segments"),
    (r"(taps\s*=\s*\[0\.0, 0\.072)", r"bodies = [0.0]\n\1",    "belong to arrangement O"),
    (r'units\s*=\s*\["A", "B"\]',     'units = ["A"]',           "two units"),
]


def test_tap_within_rounding_of_a_node_is_taken(edited):
    record = varbank.read_record(edited(r"0\.072,", "0.0720000001,"))
    assert record.nodes(record.lin.taps)[1] == 3


def test_record_under_a_generator_comment_is_read(tmp_path, initial_text):
    path = tmp_path / "varbank.toml"
    path.write_text("# Generated by tank.sizing from ngspice runs (make sizing); edit the code, not this record.\n"
                    + initial_text)
    assert varbank.read_record(path).rival.names == ["U1", "U2", "U3", "U4", "U5", "U6"]


def test_body_at_or_below_its_tap_is_taken(edited):
    record = varbank.read_record(edited(r"bodies\s*=\s*\[0\.0, 0\.12", "bodies = [0.0, 0.0"))
    assert record.nodes(record.rival.bodies)[:2] == [0, 0]


@pytest.mark.parametrize("pattern, replacement, message", EDITS)
def test_edited_record_fails_with_its_reason(edited, pattern, replacement, message):
    with pytest.raises(varbank.RecordError, match=message):
        varbank.read_record(edited(pattern, replacement))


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


@pytest.mark.parametrize("name", varbank.CELLS)
def test_one_device_per_finger_and_no_multiplier(record, name):
    units = sizes(record, name)
    text = varbank.schematic(record, name)
    found = devices(text)
    working = [line for line in found if not line.startswith("Xdummy")]
    assert len(working) == sum(fingers for _, fingers in units)
    for unit, fingers in units:
        assert len([line for line in working if line.startswith(f"X{unit}_")]) == fingers

    # Dummies take the first unit's size
    assert len(found) - len(working) == units[0][1]
    for line in found:
        assert " ng=1 " in line and " rfmode=1" in line
    assert not re.search(r"\bm\s*=", text)


@pytest.mark.parametrize("name, fingers", [("varbank_lin", 108), ("varbank_rival", 108),
                                           ("varbank_conv", 108), ("varpair", 36)])
def test_initial_record_gives_one_device_per_finger(initial, name, fingers):
    found = devices(varbank.schematic(initial, name))
    working = [line for line in found if not line.startswith("Xdummy")]
    assert len(working) == fingers
    assert len(found) == fingers + 18


def test_conventional_bank_has_the_linear_bank_s_width(record):
    def width(name):
        text = varbank.schematic(record, name)
        return sum(float(value) for value in re.findall(r"sg13_lv_nmos w=([\d.]+)u", text))
    assert width("varbank_conv") == pytest.approx(width("varbank_lin"))


def test_linear_bank_bodies_follow_the_taps(initial):
    text = varbank.schematic(initial, "varbank_lin")
    bodies = {line.split()[0]: line.split()[4] for line in text.splitlines() if "sg13_lv_nmos" in line}
    assert bodies["XU1_1_1"] == "VSS"
    for index in range(2, 7):
        assert bodies[f"XU{index}_2_9"] == f"B{index}"


def test_offset_bank_has_one_coupler_per_unit(initial):
    lines = varbank.schematic(initial, "varbank_rival").splitlines()
    couplers = [line.split() for line in lines if " cap_cmim " in line]
    assert [words[:4] for words in couplers] == [[f"XCU{k}", "SD", f"S{k}", "cap_cmim"] for k in range(1, 7)]
    assert all(words[4:] == ["w=27u", "l=27u"] for words in couplers)


def test_offset_bank_feeds_each_unit_through_two_strings(initial):
    lines = varbank.schematic(initial, "varbank_rival").splitlines()
    feeds = [line.split() for line in lines if line.startswith("Xfeed_")]
    assert len(feeds) == 6 * 2 * 10

    def string(net):
        found = [words for words in feeds if words[0].startswith(f"Xfeed_{net}_")]
        high = {words[1] for words in found}
        low = {words[2] for words in found}
        start, end = (low - high), (high - low)
        assert len(found) == 10 and len(start) == 1 and end == {net}
        return start.pop()

    # U1 sits on 0 V, so its strings start on VSS and keep S1 and B1 apart from it
    assert string("S1") == string("B1") == "VSS"
    for k, node in zip(range(2, 7), (5, 10, 15, 20, 25)):
        assert string(f"S{k}") == string(f"B{k}") == f"ladder_{node}"


def test_offset_bank_never_ties_a_body_to_its_source_drain(record):
    lines = varbank.schematic(record, "varbank_lin").splitlines()
    numbers = {unit: index + 1 for index, unit in enumerate(record.lin.names)}
    for words in (line.split() for line in lines if "sg13_lv_nmos" in line and not line.startswith("Xdummy")):
        k = numbers[words[0][1:].rsplit("_", 2)[0]]
        assert words[1] == words[3] == f"S{k}"
        assert words[4] == f"B{k}"


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

PORTS = {"varbank_lin":   {"G", "SD", "VDD", "VSS"},
         "varbank_rival": {"G", "SD", "VDD", "VSS"},
         "varbank_conv":  {"G", "SD", "VDD", "VSS"},
         "varpair":       {"G", "SDA", "SDB", "VDD", "VSS"}}


@pytest.mark.parametrize("name", varbank.CELLS)
def test_pins_are_labelled_on_metal_in_the_top_cell(banks, name):
    layout, bank = banks[name]
    found = set()
    for metal in pdk.METALS + ["TopMetal1"]:
        found |= texts(layout, bank.sheet.cell, metal, pdk.PIN)
    assert found == PORTS[name]


def test_body_labels_in_the_top_cell(initial_banks):
    layout, bank = initial_banks["varbank_lin"]
    assert texts(layout, bank.sheet.cell, "Metal3", pdk.TEXT) == {f"B{index}" for index in range(1, 7)}


def test_rival_labels_its_bodies_and_source_drains(initial_banks):
    layout, bank = initial_banks["varbank_rival"]
    labels = {f"B{index}" for index in range(1, 7)} | {f"S{index}" for index in range(1, 7)}
    assert texts(layout, bank.sheet.cell, "Metal3", pdk.TEXT) == labels


def test_rival_has_one_cmim_per_unit(initial_banks, initial):
    layout, bank = initial_banks["varbank_rival"]
    found = instances(layout, bank.sheet.cell, "cmim")
    assert len(found) == len(initial.rival.names)
    assert all((p["w"], p["l"]) == ("27u", "27u") for p in found)


def test_offset_bank_sd_pin_sits_on_the_upper_plates(banks):
    layout, bank = banks["varbank_lin"]
    assert texts(layout, bank.sheet.cell, "TopMetal1", pdk.PIN) == {"SD"}


def test_conventional_bank_sits_in_the_substrate(banks):
    layout, bank = banks["varbank_conv"]
    plate = db.Region(bank.sheet.cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["nBuLay"])))
    assert plate.is_empty()
    assert rppd_instances(layout, bank.sheet.cell) == []


@pytest.mark.parametrize("name", ["varbank_lin", "varbank_rival"])
def test_rows_hold_twelve_halves_and_two_dummies(initial_banks, name):
    _, bank = initial_banks[name]
    names = [slot.name for slot in bank.slots]
    assert names[0] == names[-1] == "dummy"
    assert names[1:-1] == ["U1", "U2", "U3", "U4", "U5", "U6", "U6", "U5", "U4", "U3", "U2", "U1"]


def test_unequal_units_keep_their_centroids_at_the_row_centre(edited):
    path = edited(r"fingers\s*=\s*\[18, 18, 18, 18, 18, 18\]", "fingers = [8, 12, 16, 20, 24, 28]")
    record = varbank.read_record(path)
    _, bank = varbank.layout_cell(record, "varbank_lin")
    centres = [slot.x + slot.unit.inner.center().x for slot in bank.slots]
    middle = (centres[0] + centres[-1]) / 2
    for name in record.lin.names:
        found = [centre for centre, slot in zip(centres, bank.slots) if slot.name == name]
        assert len(found) == 2 and sum(found) / 2 == pytest.approx(middle, abs=1e-6)
    heights = {slot.name: slot.unit.inner.height() for slot in bank.slots}
    assert heights["U1"] < heights["U6"] and heights["dummy"] == heights["U1"]
    found = devices(varbank.schematic(record, "varbank_lin"))
    assert len([line for line in found if line.startswith("XU6_")]) == 28


def test_offset_bank_of_unequal_units_is_drawn(tmp_path, initial_text):
    text = re.sub(r"(\[rival\]\s+arrangement = \"O\"\s+units\s*=.*\n)fingers\s*=.*\nlengths\s*=.*\n",
                  r"\1fingers = [10, 14, 18, 22, 26, 30]\nlengths = [0.5, 0.22, 0.18, 0.3, 0.22, 0.13]\n", initial_text)
    text = text.replace("bodies      = [0.0, 0.12", "bodies      = [0.0, 0.0")
    path = tmp_path / "varbank.toml"
    path.write_text(text)
    record = varbank.read_record(path)
    assert record.rival.fingers[-1] == 30 and record.rival.bodies[1] == 0.0
    layout, bank = varbank.layout_cell(record, "varbank_rival")
    assert len(instances(layout, bank.sheet.cell, "cmim")) == 6
    heights = {slot.name: slot.unit.inner.height() for slot in bank.slots}
    assert heights["U1"] != heights["U6"]


# ----------------------------------------------------------------------------
# Shared taps and a sized record
# ----------------------------------------------------------------------------

def bodies_of(text):
    return {line.split()[0].split("_")[0][1:]: line.split()[4] for line in text.splitlines()
            if "sg13_lv_nmos" in line and not line.startswith("Xdummy")}


def test_units_on_one_tap_share_the_first_unit_s_body(nine_units):
    assert nine_units.lin.taps == [0.024, 0.168, 0.168, 0.36, 0.36]
    text = varbank.schematic(nine_units, "varbank_lin")
    assert bodies_of(text) == {"U1": "B1", "U2": "B2", "U3": "B2", "U4": "B4", "U5": "B4"}
    ladder = {line.split()[0]: line.split()[1:3] for line in text.splitlines() if line.startswith("Xladder_")}
    assert ladder["Xladder_1"] == ["B1", "VSS"]
    assert ladder["Xladder_7"] == ["B2", "ladder_6"]
    assert ladder["Xladder_15"] == ["B4", "ladder_14"]


def test_shared_taps_draw_one_labelled_line_each(nine_unit_banks):
    layout, bank = nine_unit_banks["varbank_lin"]
    assert texts(layout, bank.sheet.cell, "Metal3", pdk.TEXT) == {"B1", "B2", "B4"}


def test_units_sharing_the_zero_tap_keep_their_bodies_on_vss(edited):
    record = varbank.read_record(edited(r"0\.072,", "0.0,"))
    assert bodies_of(varbank.schematic(record, "varbank_lin"))["U2"] == "VSS"
    layout, bank = varbank.layout_cell(record, "varbank_lin")
    assert texts(layout, bank.sheet.cell, "Metal3", pdk.TEXT) == {"B1", "B3", "B4", "B5", "B6"}


def test_ladder_taps_on_neighbouring_nodes_keep_metal4_space(nine_unit_banks):
    layout, bank = nine_unit_banks["varbank_lin"]
    metal4 = db.Region(bank.sheet.cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal4"]))).merged()
    assert metal4.space_check(int(round(0.21 / pdk.DBU))).is_empty()


# Couplers stand side by side since no drop may pass under another unit's
# plate, so nine units spread over two wide shelves.
@pytest.mark.xfail(strict=True, reason="listed miss: nine units side by side draw 22 272 um2 against 17 000")
def test_offset_bank_of_nine_units_stays_compact(nine_units, nine_unit_banks):
    layout, bank = nine_unit_banks["varbank_rival"]
    assert len(instances(layout, bank.sheet.cell, "cmim")) == 9
    assert len(rppd_instances(layout, bank.sheet.cell)) == 50 + 2 * 9 * nine_units.rival.feed.segments

    # 15 699 um2 when first drawn over folded strings, 26 558 um2 before
    box = bank.sheet.cell.dbbox()
    assert box.width() * box.height() < 17000


# ----------------------------------------------------------------------------
# Island wells
# ----------------------------------------------------------------------------

ISOLATED = ["varbank_lin", "varbank_rival"]


def island_areas(layout, cell):
    """Areas in um2 of the NWell holes over nBuLay, left to right."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()
    plate = region("nBuLay")
    holes = [db.Polygon(list(polygon.each_point_hole(index)))
             for polygon in region("NWell").each() for index in range(polygon.holes())]
    found = sorted((hole for hole in holes if (db.Region(hole) - plate).is_empty()), key=lambda hole: hole.bbox().left)
    return [hole.area() * layout.dbu ** 2 for hole in found]


def diodes(name):
    text = (ROOT / "cells" / f"{name}.wells.spice").read_text()
    return [line.split() for line in text.splitlines() if line.startswith("Xwell_")]


@pytest.mark.parametrize("name", ISOLATED)
def test_committed_well_include_is_the_record_s(record, banks, name):
    committed = (ROOT / "cells" / f"{name}.wells.spice").read_text()
    assert committed == varbank.wells(record, name, banks[name])
    assert committed.startswith("* Generated by tank.varbank")


@pytest.mark.parametrize("name", ISOLATED)
def test_one_diode_per_drawn_island(record, banks, name):
    layout, bank = banks[name]
    found = diodes(name)
    units = record.rival if name == "varbank_rival" else record.lin
    assert len(found) == len(island_areas(layout, bank.sheet.cell)) == 2 * len(units.names) + 2
    assert all(words[2:4] == ["vdd", "dpwdnw"] for words in found)

    # Dummy islands sit on VSS, every other body starts at its tap
    assert found[0][1] == found[-1][1] == "0"
    text = (ROOT / "cells" / f"{name}.wells.spice").read_text()
    for node in {words[1] for words in found} - {"0"}:
        assert len(re.findall(rf"^\.nodeset\s+v\({re.escape(node)}\)=\{{vdd\*", text, re.MULTILINE)) == 1


@pytest.mark.parametrize("name", ISOLATED)
def test_diode_area_matches_its_island(banks, name):
    layout, bank = banks[name]
    found, areas = diodes(name), island_areas(layout, bank.sheet.cell)
    assert len(found) == len(areas)
    for words, area in zip(found, areas):
        drawn = float(re.fullmatch(r"aw=([\d.]+)p", words[4])[1])
        assert drawn == pytest.approx(area, rel=0.01), words[0]


def test_cells_without_isolated_bodies_write_no_include(tmp_path):
    names = ["varbank_conv", "varpair"]
    assert varbank.main(["--gds", str(tmp_path), "--cells", str(tmp_path)] + names) == 0
    assert sorted(path.name for path in tmp_path.glob("*.spice")) == [f"{name}.spice" for name in names]


# ----------------------------------------------------------------------------
# Junction bench probes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", varbank.JUNCTION_CELLS)
def test_committed_probe_list_is_the_record_s(record, name):
    committed = (ROOT / "cells" / f"{name}.probes.spice").read_text()
    assert committed == varbank.probes(record, name)
    assert committed.startswith("* Generated by tank.varbank")


def test_probes_save_every_biased_body_of_the_wells(record):
    saved = set(re.findall(r"v\(([^)]+)\)", varbank.probes(record, "varbank_rival")))
    wells = {words[1] for words in diodes("varbank_rival")} - {"0"}
    assert saved == wells


def test_offset_probes_save_the_bodies_of_the_wells_and_their_source_drains(record):
    assert record.lin.arrangement == "O"
    saved = set(re.findall(r"v\(([^)]+)\)", varbank.probes(record, "varbank_lin")))
    wells = {words[1] for words in diodes("varbank_lin")} - {"0"}
    assert saved == wells | {body.replace(".b", ".s") for body in wells}


def test_offset_probes_save_each_unit_s_source_drain_and_body(initial):
    saved = re.findall(r"v\(([^)]+)\)", varbank.probes(initial, "varbank_rival"))
    units = len(initial.rival.names)
    assert sorted(saved) == sorted([f"xdut.b{k}" for k in range(1, units + 1)]
                                   + [f"xdut.s{k}" for k in range(1, units + 1)])


@pytest.mark.parametrize("name", ["varbank_conv", "varpair"])
def test_cells_without_biased_bodies_need_no_probes(record, name):
    assert varbank.probes(record, name) is None


# ----------------------------------------------------------------------------
# Offset-biased bank of the sizing
# ----------------------------------------------------------------------------

def test_sized_offset_bank_is_read_unit_by_unit(record):
    offset = record.rival if record.rival.arrangement == "O" else record.lin
    assert len(offset.names) == len(offset.fingers) == len(offset.coupling) == len(offset.bodies)
    assert offset.taps == sorted(offset.taps)


def test_sized_offset_bank_draws_one_cmim_per_unit(record):
    name = "varbank_rival" if record.rival.arrangement == "O" else "varbank_lin"
    offset = record.rival if name == "varbank_rival" else record.lin
    layout, bank = varbank.layout_cell(record, name)
    assert len(instances(layout, bank.sheet.cell, "cmim")) == len(offset.names)
    found = devices(varbank.schematic(record, name))
    assert len([line for line in found if "sg13_lv_nmos" in line]) >= sum(offset.fingers)
