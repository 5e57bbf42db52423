# ----------------------------------------------------------------------------
# test_primitives.py : islands, rows and placement
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from tank import pdk
from tank.primitives import (Sheet, centroid_offsets, check_centroid, common_centroid,
                             unit, unit_row)


def region(cell, name):
    layer = cell.layout().layer(*pdk.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


@pytest.fixture(scope="module")
def halves():
    layout = pdk.new_layout()
    return {"layout": layout,
            "unit": unit(layout, "half", 9, 2.0, 0.22),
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
    placed = unit_row(sheet, slots, halves["unit"], halves["dummy"])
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
