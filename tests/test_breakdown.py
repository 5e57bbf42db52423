# ----------------------------------------------------------------------------
# test_breakdown.py : carriers of the inner-node C
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tank import breakdown

CASES = Path(__file__).parent / "cases"
EXT   = CASES / "breakdown_unit.ext"
SPICE = CASES / "breakdown_unit.spice"


@pytest.fixture
def found():
    scale, nodes, couplings = breakdown.read_ext(EXT)
    return breakdown.carriers(scale, nodes, couplings, breakdown.read_labels(SPICE), breakdown.coefficients())


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def test_plate_share_matches_the_hand_calculation(found):
    # Metal3: 10 um2 x 11.994 + 400 um x 31.352 = 12660.7 aF unshielded
    # Metal5: 100 um2 x 7.136 + 4 um x 27.527 = 823.7 aF unshielded
    parts, _ = found
    plate = 20.0 * 823.7 / (823.7 + 12660.7)
    assert parts[1]["coupler plate"] == pytest.approx(plate, rel=1e-3)
    assert parts[1]["wiring to substrate"] == pytest.approx(20.0 - plate, rel=1e-3)


def test_couplings_go_to_their_carriers(found):
    parts, tank = found
    assert parts[1]["wiring to the tuning line"] == pytest.approx(4.0)
    assert parts[1]["own body net"] == pytest.approx(1.5)
    assert parts[1]["other units"] == pytest.approx(0.7)
    assert parts[1]["wiring to the supplies"] == pytest.approx(0.4)
    assert parts[1]["feed strings and ladder"] == pytest.approx(0.6)
    assert tank[1] == pytest.approx(2.5)


def test_sum_holds_every_part_but_the_tank(found):
    parts, _ = found
    assert sum(parts[1].values()) == pytest.approx(20.0 + 4.0 + 1.5 + 0.7 + 0.4 + 0.6)


# ----------------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------------

def test_missing_extraction_fails(tmp_path):
    with pytest.raises(breakdown.BreakdownError, match="cannot read"):
        breakdown.read_ext(tmp_path / "flat.ext")


def test_node_with_a_value_missing_fails(tmp_path):
    path = tmp_path / "flat.ext"
    path.write_text(EXT.read_text().replace("4000000 800 0 0 0 0 0 0 0 0 0 0", "4000000 800 0 0 0 0 0 0 0 0 0"))
    with pytest.raises(breakdown.BreakdownError, match="line 7"):
        breakdown.read_ext(path)


def test_garbled_coupling_fails(tmp_path):
    path = tmp_path / "flat.ext"
    path.write_text(EXT.read_text().replace('"label6x" 1500', '"label6x" fifteen'))
    with pytest.raises(breakdown.BreakdownError, match="'cap'"):
        breakdown.read_ext(path)


def test_extraction_without_scale_fails(tmp_path):
    path = tmp_path / "flat.ext"
    path.write_text("\n".join(line for line in EXT.read_text().splitlines() if not line.startswith("scale")))
    with pytest.raises(breakdown.BreakdownError, match="scale"):
        breakdown.read_ext(path)


def test_label_with_two_names_fails(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(SPICE.read_text() + "C9 s3__label2xt9 VSS__label11xt0 1f\n")
    with pytest.raises(breakdown.BreakdownError, match="named both"):
        breakdown.read_labels(path)


def test_netlist_without_labels_fails(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text("* nothing\n.subckt bank G\n.ends\n")
    with pytest.raises(breakdown.BreakdownError, match="no labelled net"):
        breakdown.read_labels(path)


def test_coupling_to_an_unknown_net_fails():
    scale, nodes, couplings = breakdown.read_ext(EXT)
    labels = breakdown.read_labels(SPICE)
    labels["label3x"] = "TP"
    with pytest.raises(breakdown.BreakdownError, match="TP"):
        breakdown.carriers(scale, nodes, couplings, labels, breakdown.coefficients())


def test_inner_node_missing_from_the_extraction_fails():
    scale, nodes, couplings = breakdown.read_ext(EXT)
    del nodes["label2x"]
    with pytest.raises(breakdown.BreakdownError, match="s1"):
        breakdown.carriers(scale, nodes, couplings, breakdown.read_labels(SPICE), breakdown.coefficients())


def test_tech_file_without_a_metal_fails(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text("defaultareacap allm1 metal1 35.0\ndefaultperimeter allm1 metal1 39.6\n")
    with pytest.raises(breakdown.BreakdownError, match="metal2"):
        breakdown.coefficients(path)


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

def test_fingers_of_the_inner_node_are_found():
    found = breakdown.fingers(SPICE)
    assert list(found) == [1] and len(found[1]) == 2


def test_finger_across_two_inner_nodes_fails(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(SPICE.read_text().replace("s1__label2xt4 b1", "s2__label3xt4 b1"))
    with pytest.raises(breakdown.BreakdownError, match="joins s1 and s2"):
        breakdown.fingers(path)


def test_family_form_drops_the_junction_areas():
    deck, names = breakdown.junction_deck({1: breakdown.fingers(SPICE)[1]}, {1: 0.0}, "* no libraries")
    family = [line for line in deck.splitlines() if line.startswith("x_d_family")]
    drawn = [line for line in deck.splitlines() if line.startswith("x_d_drawn")]
    assert len(family) == len(drawn) == 2 and len(names) == 4
    assert all("ad=" not in line and "pd=" not in line for line in family)
    assert all("ad=" in line for line in drawn)


def test_unit_without_fingers_fails(found):
    parts, _ = found
    with pytest.raises(breakdown.BreakdownError, match="s1 has no finger"):
        breakdown.add_junctions(parts, {2: 0.0})


def test_junction_excess_joins_the_carriers(found):
    parts, _ = found
    breakdown.add_junctions(parts, {1: 0.25, 2: 0.5})
    assert [parts[unit]["junctions beyond the families"] for unit in (1, 2)] == [0.25, 0.5]
