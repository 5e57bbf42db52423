# ----------------------------------------------------------------------------
# test_areas.py : junction areas of the extracted fingers
# ----------------------------------------------------------------------------

import subprocess

import klayout.db as db
import pytest

from tank import areas, pdk
from tank.primitives import Sheet

CASES    = areas.ROOT / "tests" / "cases"
FINGERS  = CASES / "areas_fingers.spice"
MIRRORED = CASES / "areas_fingers.mirrored.spice"
DEFAULTS = {"z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}

POST = """ratio_1g = 1.9617
slope_dev_1g = 49.512
ratio_5g = 1.9792
"""


# ----------------------------------------------------------------------------
# Area comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("summed, passes", [(100.99, True), (101.01, False), (99.01, True), (98.99, False)])
def test_area_just_inside_tolerance_passes_and_just_past_it_fails(summed, passes):
    differences = {"varbank_rival": areas.difference(summed, 100.0)}
    if passes:
        areas.judge(differences)
    else:
        with pytest.raises(areas.AreaError, match="varbank_rival"):
            areas.judge(differences)


def test_worst_difference_is_the_larger_in_either_order():
    small, large = ("varbank_lin", 0.004), ("varbank_rival", -0.5)
    assert areas.worst(dict([small, large])) == large
    assert areas.worst(dict([large, small])) == large


def test_no_comparison_fails():
    with pytest.raises(areas.AreaError, match="no area"):
        areas.judge({})


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

def test_mirror_sets_each_finger_source_to_its_drain_and_changes_nothing_else():
    assert areas.mirrored(FINGERS.read_text(), "case") == MIRRORED.read_text()


def test_mirrored_half_unit_holds_its_drawn_strips():
    assert areas.junction_area(FINGERS.read_text(), "case") == pytest.approx(0.69 + 0.38)
    assert areas.junction_area(MIRRORED.read_text(), "case") == pytest.approx(2 * 0.69 + 0.76)


def test_mirror_refuses_a_finger_that_has_a_source_area():
    with pytest.raises(areas.AreaError, match="no longer writes as=0"):
        areas.mirrored(MIRRORED.read_text(), "case")


def test_card_uses_its_own_areas_where_as_is_absent():
    assert areas.card_area(FINGERS.read_text(), "case", DEFAULTS) == pytest.approx(2 * 2 * 2 * 0.34)
    assert areas.card_area(MIRRORED.read_text(), "case", DEFAULTS) == pytest.approx(2 * 0.69 + 0.76)


def test_card_defaults_are_read_from_the_kit():
    card = pdk.kit_root() / "libs.tech" / "ngspice" / "models" / areas.CARD
    assert areas.card_defaults(card) == pytest.approx(DEFAULTS)


# ----------------------------------------------------------------------------
# Missing or garbled netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damage, says", [
    (lambda text: "", "no sg13_lv_nmos finger"),
    (lambda text: text.replace("ad=0.38p", "ad=0.3.8p"), "not a SPICE number"),
    (lambda text: text.replace(" ad=0.38p", ""), "has no ad"),
    (lambda text: text.replace("rfmode=1\nX1", "rfmode=1\n+ nf=1\nX1"), "continues"),
])
def test_missing_or_garbled_netlist_fails(damage, says):
    with pytest.raises(areas.AreaError, match=says):
        areas.junction_area(damage(FINGERS.read_text()), "case")


@pytest.mark.parametrize("code, says", [(0, "wrote no"), (1, "exited with 1")])
def test_extraction_that_writes_no_netlist_fails(tmp_path, monkeypatch, code, says):
    monkeypatch.setattr(areas, "EXTRACTED", tmp_path)
    monkeypatch.setattr(areas.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, code, "", ""))
    with pytest.raises(areas.AreaError, match=says):
        areas.extract()


# ----------------------------------------------------------------------------
# Drawn diffusion
# ----------------------------------------------------------------------------

def test_drawn_area_counts_the_activ_beside_gates(tmp_path):
    layout = pdk.new_layout()
    sheet = Sheet(layout, "top")
    sheet.box("Activ",   0.0, 0.0, 1.0, 2.0)
    sheet.box("GatPoly", 0.3, -0.2, 0.5, 2.2)
    sheet.box("Activ",   3.0, 0.0, 4.0, 1.0)
    path = tmp_path / "top.gds"
    layout.write(str(path))
    assert areas.drawn_area(path) == pytest.approx(0.8 * 2.0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(areas.AreaError, match="no such file"):
        areas.drawn_area(tmp_path / "varbank_rival.gds")


def test_layout_without_gates_fails(tmp_path):
    layout = pdk.new_layout()
    Sheet(layout, "top").box("Activ", 0.0, 0.0, 1.0, 1.0)
    path = tmp_path / "top.gds"
    layout.write(str(path))
    with pytest.raises(areas.AreaError, match="no Activ beside a gate"):
        areas.drawn_area(path)


# ----------------------------------------------------------------------------
# Decks and post output
# ----------------------------------------------------------------------------

def test_deck_takes_signoff_order_of_models_parameters_and_cells():
    models = areas.ROOT / "models"
    lines = areas.deck("benches/cvrival.sp", areas.corners()["ss_hot"], models).splitlines()
    assert lines[:13] == ["* cvrival at ss_hot",
                          f".lib {models}/cornerMOSlv.lib mos_ss",
                          f".lib {models}/cornerMOShv.lib mos_ss",
                          f".lib {models}/cornerRES.lib res_wcs",
                          f".lib {models}/cornerCAP.lib cap_wcs",
                          f".lib {models}/cornerHBT.lib hbt_typ",
                          f".lib {models}/cornerDIO.lib dio_ss",
                          f".include {models}/sg13g2_bondpad.lib",
                          ".option seed=1",
                          ".temp 125",
                          ".param vdd=1.08",
                          ".param vreg=1.17",
                          ".include cells.spice"]
    assert f".include {areas.ROOT}/cells/varbank_rival.wells.spice" in lines
    assert lines[lines.index(".endc") - 1] == "echo finished = 1"
    assert [line for line in lines if line == ".end"] == [lines[-1]]
    assert not any("$ROOT" in line or line.startswith("* cvrival :") for line in lines)


def test_deck_without_control_block_fails(tmp_path):
    source = tmp_path / "plain.sp"
    source.write_text("* plain\nr1 a 0 1k\n.end\n")
    with pytest.raises(areas.AreaError, match="control block"):
        areas.deck(source, areas.corners()["tt"], tmp_path)


def test_post_figures_are_read():
    assert areas.figures(POST, areas.CV, "post.log") == {"ratio_1g": 1.9617, "slope_dev_1g": 49.512}


@pytest.mark.parametrize("text, says", [
    (POST.replace("ratio_1g = 1.9617\n", ""), "printed no ratio_1g"),
    (POST.replace("49.512", "49.5x"), "unparsed line"),
    (POST.replace("49.512", "nan"), "unparsed line"),
    (POST + "error: C(V) holds a capacitance at or below zero\n", "unparsed line"),
])
def test_missing_or_garbled_post_output_fails(text, says):
    with pytest.raises(areas.AreaError, match=says):
        areas.figures(text, areas.CV, "post.log")


@pytest.mark.parametrize("command, says", [("printf 'ratio_1g = 2.1\\nslope_dev_1g = oops\\n'", "unparsed line"),
                                           ("printf 'ratio_1g = 2.1\\n'", "printed no slope_dev_1g"),
                                           ("echo broken >&2; exit 1", "exited with 1: broken")])
def test_bench_run_with_bad_post_output_fails(tmp_path, monkeypatch, command, says):
    monkeypatch.setattr(areas, "FOLDER", tmp_path)
    monkeypatch.setattr(areas.spice, "run", lambda deck, folder, name: {})
    job = ("written", "varbank_rival", "cvrival", "tt", "* deck\n.end\n", command, areas.CV, FINGERS.read_text())
    with pytest.raises(areas.AreaError, match=says):
        areas.simulate(job)
    assert (tmp_path / "written" / "cvrival" / "tt" / "post.log").is_file()


def test_figure_table_lists_both_forms_and_refuses_a_gap():
    results = {(form, cell, corner): {"ratio_1g": 2.0954, "slope_dev_1g": 48.94, "q_mid_5g": 18.806}
               for form in areas.FORMS for cell in areas.BANKS for corner in areas.CORNERS}
    lines = areas.figure_table(results)
    assert len(lines) == 2 + len(areas.BANKS) * len(areas.CORNERS)
    assert "| varbank_rival | ss_hot | 2.095 | 2.095 | 48.9 | 48.9 | 18.81 | 18.81 |" in lines
    del results["mirrored", "varbank_lin", "ff_cold"]["q_mid_5g"]
    with pytest.raises(areas.AreaError, match="no q_mid_5g of varbank_lin at ff_cold on the mirrored netlist"):
        areas.figure_table(results)
