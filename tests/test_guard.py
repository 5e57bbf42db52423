# ----------------------------------------------------------------------------
# test_guard.py : substrate guard ring check
# ----------------------------------------------------------------------------

import random

import klayout.db as db
import pytest

from tank import guard, pdk, varbank
from tank.primitives import Sheet, via_stack

WIDTH = 0.6
INNER = db.DBox(-2.0, -2.0, 5.0, 2.0)
SMALL = db.DBox(-1.0, -1.0, 1.0, 1.0)
LARGE = db.DBox(-2.5, -2.5, 5.0, 2.5)


# ----------------------------------------------------------------------------
# Synthetic layouts
# ----------------------------------------------------------------------------

def mos(sheet, x, y):
    sheet.box("Activ",   x - 0.5, y - 0.3, x + 0.5, y + 0.3)
    sheet.box("GatPoly", x - 0.1, y - 0.5, x + 0.1, y + 0.5)


def resistor(sheet, x, y):
    sheet.box("GatPoly", x - 0.25, y - 1.0, x + 0.25, y + 1.0)
    sheet.box("PolyRes", x - 0.25, y - 0.6, x + 0.25, y + 0.6)


def devices(sheet):
    mos(sheet, 0.0, 0.0)
    resistor(sheet, 3.0, 0.0)


def ring(sheet, inner, gap=False, contacts=True):
    """A ptap ring of strips around inner, one contact per strip; gap opens the bottom."""
    outer = inner.enlarged(WIDTH, WIDTH)
    middle = inner.center().x
    sides = [db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             db.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    if gap:
        sides += [db.DBox(outer.left, outer.bottom, middle - 0.5, inner.bottom),
                  db.DBox(middle + 0.5, outer.bottom, outer.right, inner.bottom)]
    else:
        sides += [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom)]
    for side in sides:
        sheet.rect("Activ", side)
        sheet.rect("Metal1", side)
        sheet.rect("pSD", side.enlarged(0.03, 0.03))
        if contacts:
            centre = side.center()
            sheet.box("Cont", centre.x - 0.08, centre.y - 0.08, centre.x + 0.08, centre.y + 0.08)
    return outer


def strap(sheet, outer, net="VSS"):
    """Vias from the ring's left side up to a Metal3 pin named net."""
    y = outer.center().y
    box = db.DBox(outer.left, y - 0.3, outer.left + WIDTH, y + 0.3)
    via_stack(sheet, "Metal1", "Metal3", box)
    sheet.pin("Metal3", net, box)


def bank(sheet, net="VSS", **options):
    devices(sheet)
    strap(sheet, ring(sheet, INNER, **options), net)


def write(tmp_path, draw, name="bank"):
    layout = pdk.new_layout()
    draw(Sheet(layout, name))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Passing and failing rings
# ----------------------------------------------------------------------------

def test_closed_ring_on_vss_passes(tmp_path):
    assert guard.check(write(tmp_path, bank)) == []


def test_open_ring_fails(tmp_path):
    path = write(tmp_path, lambda sheet: bank(sheet, gap=True))
    assert guard.check(path) == [guard.NO_RING]


def test_device_outside_ring_fails(tmp_path):
    def draw(sheet):
        bank(sheet)
        mos(sheet, 10.0, 0.0)

    assert guard.check(write(tmp_path, draw)) == [guard.NO_RING]


def test_ring_without_contacts_fails(tmp_path):
    path = write(tmp_path, lambda sheet: bank(sheet, contacts=False))
    assert guard.check(path) == ["substrate guard ring carries no contacts"]


def test_ring_off_vss_fails(tmp_path):
    def draw(sheet):
        bank(sheet, net="B1")
        line = sheet.box("Metal3", 8.0, 0.0, 12.0, 0.6)
        sheet.pin("Metal3", "VSS", line)

    assert guard.check(write(tmp_path, draw)) == ["substrate guard ring is not on VSS but on B1"]


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)], ids=["small_first", "large_first"])
def test_outer_ring_found_in_either_drawing_order(tmp_path, order):
    def draw(sheet):
        devices(sheet)
        for inner in order:
            strap(sheet, ring(sheet, inner))

    assert guard.check(write(tmp_path, draw)) == []


def test_only_small_ring_fails(tmp_path):
    def draw(sheet):
        devices(sheet)
        strap(sheet, ring(sheet, SMALL))

    assert guard.check(write(tmp_path, draw)) == [guard.NO_RING]


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(guard.CheckError):
        guard.check(tmp_path / "absent.gds")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(guard.CheckError):
        guard.check(path)


def test_missing_top_cell_raises(tmp_path):
    with pytest.raises(guard.CheckError):
        guard.check(write(tmp_path, bank), top="elsewhere")


def test_cell_without_devices_raises(tmp_path):
    path = write(tmp_path, lambda sheet: strap(sheet, ring(sheet, INNER)))
    with pytest.raises(guard.CheckError):
        guard.check(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_reports_each_cell(tmp_path, capsys):
    passing = write(tmp_path, bank, "closed")
    failing = write(tmp_path, lambda sheet: bank(sheet, gap=True), "open")
    assert guard.main([str(passing), str(failing)]) != 0
    assert capsys.readouterr().out.splitlines() == [
        "guard ring: closed ok",
        f"guard ring: open: {guard.NO_RING}",
    ]


def test_command_line_fails_when_not_checked(tmp_path, capsys):
    assert guard.main([str(tmp_path / "absent.gds")]) != 0
    assert "not checked" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated(tmp_path_factory, banks):
    """The committed record's cells as GDS files, written from the session's drawing."""
    folder = tmp_path_factory.mktemp("gds")
    paths = {name: folder / f"{name}.gds" for name in varbank.CELLS}
    for name, path in paths.items():
        layout, _ = banks[name]
        layout.write(str(path))
    return paths


def delete_bank_ring(path):
    """Erases the top cell's ptap ring with its contacts and Metal1, as a careless edit would."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    bank_ring = db.Region(top.shapes(layout.layer(*pdk.LAYERS["pSD"])))
    for name in ("Activ", "pSD", "Cont", "Metal1"):
        shapes = top.shapes(layout.layer(*pdk.LAYERS[name]))
        doomed = [shape for shape in shapes.each()
                  if shape.is_polygon() or shape.is_box() or shape.is_path()
                  if not (db.Region(shape.polygon) & bank_ring).is_empty()]
        for shape in doomed:
            shapes.erase(shape)
    layout.write(str(path))


@pytest.mark.parametrize("name", varbank.CELLS)
def test_generated_cells_pass(generated, name):
    assert guard.check(generated[name]) == []


def test_generated_bank_without_ring_fails(generated, tmp_path):
    path = tmp_path / "varbank_lin.gds"
    path.write_bytes(generated["varbank_lin"].read_bytes())
    delete_bank_ring(path)
    assert guard.check(path) == [guard.NO_RING]
