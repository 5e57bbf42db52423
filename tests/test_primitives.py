# ----------------------------------------------------------------------------
# test_primitives.py : islands, rows and placement
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from tank import pdk
from tank.primitives import (Sheet, centroid_offsets, check_centroid, common_centroid, coupler,
                             ladder_segment, serpentine, string_plan, unit, unit_row)


def region(cell, name):
    layer = cell.layout().layer(*pdk.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


@pytest.fixture(scope="module")
def halves():
    layout = pdk.new_layout()
    return {"layout": layout,
            "unit":  unit(layout, "half", 9, 2.0, 0.22),
            "short": unit(layout, "short", 4, 2.0, 0.18),
            "tall":  unit(layout, "tall", 14, 2.0, 0.5),
            "dummy": unit(layout, "dummy", 9, 2.0, 0.22, dummy=True)}


# ----------------------------------------------------------------------------
# Island
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["unit", "dummy"])
def test_island_wall_is_closed_and_encloses_the_device(halves, kind):
    cell = halves[kind].cell
    nwell = region(cell, "NWell")
    assert nwell.count() == 1
    wall = next(iter(nwell.each()))
    assert wall.holes() == 1
    island = hole_of(wall)

    device = region(cell, "Activ") - nwell
    assert not device.is_empty()
    assert (device - island).is_empty()
    kept = pdk.RULES["nwell_iso_activ"]
    assert (device.sized(int(kept / pdk.DBU)) - island).is_empty()


@pytest.mark.parametrize("kind", ["unit", "dummy"])
def test_island_tap_ring_is_closed_and_contacted_on_every_side(halves, kind):
    cell = halves[kind].cell
    ntap = region(cell, "Activ") & region(cell, "NWell")
    assert ntap.count() == 1
    ring = next(iter(ntap.each()))
    assert ring.holes() == 1

    contacts = region(cell, "Cont") & ntap
    box = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    sides = [db.Box(box.left, box.bottom, box.right, inner.bottom),
             db.Box(box.left, inner.top, box.right, box.top),
             db.Box(box.left, box.bottom, inner.left, box.top),
             db.Box(inner.right, box.bottom, box.right, box.top)]
    for side in sides:
        assert not (contacts & db.Region(side)).is_empty()


@pytest.mark.parametrize("kind", ["unit", "dummy"])
def test_plate_reaches_under_the_walls(halves, kind):
    cell = halves[kind].cell
    island = hole_of(next(iter(region(cell, "NWell").each())))
    plate = region(cell, "nBuLay")
    reach = int(pdk.RULES["nbulay_ring"] / pdk.DBU)
    assert (island.sized(reach) - plate).is_empty()


def test_unit_pitch_shares_one_wall(halves):
    half = halves["unit"]
    assert half.pitch == pytest.approx(half.inner.width() + 1.2)


# ----------------------------------------------------------------------------
# Common centroid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [4, 6, 8])
def test_every_unit_centroid_lies_at_the_row_centre(halves, count):
    names = [f"U{index + 1}" for index in range(count)]
    slots = common_centroid(names)
    check_centroid(slots)

    sheet = Sheet(halves["layout"], f"row{count}")
    placed = unit_row(sheet, slots, {name: halves["unit"] for name in names}, halves["dummy"])
    centre = (placed[0].x + placed[-1].x) / 2
    for name in names:
        xs = [slot.x for slot in placed if slot.name == name]
        assert len(xs) == 2
        assert sum(xs) / 2 == pytest.approx(centre, abs=1e-6)


def test_any_order_is_mirrored():
    assert common_centroid(["C", "A", "B"]) == ["C", "A", "B", "B", "A", "C"]


def test_repeated_unit_in_the_order_fails():
    with pytest.raises(ValueError, match="twice"):
        common_centroid(["A", "B", "A"])


def test_empty_order_fails():
    with pytest.raises(ValueError):
        common_centroid([])


def test_unmirrored_row_fails():
    with pytest.raises(ValueError, match="off the row centre"):
        check_centroid(["A", "B", "C", "A", "B", "C"])


def test_unit_missing_a_half_fails():
    with pytest.raises(ValueError, match="halves"):
        check_centroid(["A", "B", "B"])


def test_offsets_name_the_unit_that_is_off():
    offsets = centroid_offsets(["A", "B", "A", "B"])
    assert offsets["A"] == pytest.approx(-0.5)
    assert offsets["B"] == pytest.approx(0.5)
    offsets = centroid_offsets(["B", "A", "B", "A"])
    assert offsets["B"] == pytest.approx(-0.5)
    assert offsets["A"] == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Unequal units
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def unequal_row(halves):
    names = ["A", "B", "C", "D"]
    sizes = {"A": halves["short"], "B": halves["tall"], "C": halves["unit"], "D": halves["short"]}
    sheet = Sheet(halves["layout"], "unequal")
    return names, unit_row(sheet, common_centroid(names), sizes, halves["dummy"]), sheet


def test_unequal_halves_keep_every_centroid_at_the_row_centre(unequal_row):
    names, placed, _ = unequal_row
    centres = [slot.x + slot.unit.inner.center().x for slot in placed]
    middle = (centres[0] + centres[-1]) / 2
    for name in names:
        found = [centre for centre, slot in zip(centres, placed) if slot.name == name]
        assert sum(found) / 2 == pytest.approx(middle, abs=1e-6)
    assert len({slot.unit.inner.height() for slot in placed if slot.name in ("A", "B", "C")}) == 3
    assert {slot.unit.inner.bottom for slot in placed} == {0.0}


def test_shared_walls_of_unequal_halves_keep_whole_contacts(unequal_row):
    _, _, sheet = unequal_row
    size = int(round(pdk.RULES["cont"] / pdk.DBU))
    cuts = region(sheet.cell, "Cont")
    odd = [cut for cut in cuts.each() if (cut.bbox().width(), cut.bbox().height()) != (size, size)]
    assert odd == []


def test_row_of_two_island_widths_fails(halves):
    wide = unit(halves["layout"], "wide", 9, 3.0, 0.22)
    sheet = Sheet(halves["layout"], "mixed")
    with pytest.raises(ValueError, match="one island width"):
        unit_row(sheet, ["A", "B", "B", "A"], {"A": halves["unit"], "B": wide}, halves["dummy"])


def test_row_without_a_half_for_a_unit_fails(halves):
    sheet = Sheet(halves["layout"], "missing")
    with pytest.raises(ValueError, match="no half-unit"):
        unit_row(sheet, ["A", "B", "B", "A"], {"A": halves["unit"]}, halves["dummy"])


# ----------------------------------------------------------------------------
# Resistor strings and couplers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, last_side", [(10, 0), (7, 1)])
def test_serpentine_ends_on_the_side_its_count_gives(halves, count, last_side):
    layout = halves["layout"]
    sheet = Sheet(layout, f"string{count}")
    nodes = serpentine(sheet, ladder_segment(layout, 0.5, 20.0), count, 0.0, 0.0, 0.86)
    assert len(nodes) == count + 1
    assert nodes[0][1] == 0 and nodes[-1][1] == last_side


def test_coupler_plates_are_metal5_below_and_topmetal1_above(halves):
    drawn = coupler(halves["layout"], 27.0, 27.0)
    assert drawn.lower.width() == pytest.approx(27.0 + 2 * 0.6)
    assert drawn.lower.contains(drawn.upper.p1) and drawn.lower.contains(drawn.upper.p2)


@pytest.mark.parametrize("count", [4, 6, 8, 10, 12, 14])
def test_folded_string_ends_on_bottom_heads_of_its_lower_tier(halves, count):
    layout = halves["layout"]
    segment = ladder_segment(layout, 0.5, 20.0)
    plan = string_plan(count, folded=True)
    assert len({(column, tier) for column, tier, _ in plan}) == count
    assert max(column for column, _, _ in plan) + 1 <= count // 2 + 1

    sheet = Sheet(layout, f"folded{count}")
    nodes = serpentine(sheet, segment, count, 0.0, 0.0, 0.86, folded=True, rise=22.5)
    for box, side in (nodes[0], nodes[-1]):
        assert side == 0 and box.top <= segment.bottom.top
    for box, _ in nodes[1:-1]:
        assert box.width() <= 0.86 + segment.bottom.width() + 1e-9


def test_folded_string_of_an_odd_count_fails():
    with pytest.raises(ValueError, match="even count"):
        string_plan(9, folded=True)
