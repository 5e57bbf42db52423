# ----------------------------------------------------------------------------
# test_views.py : xschem symbols and the netlisted test schematic
# ----------------------------------------------------------------------------

import pytest

from tank import spice, views

PORTS = {
    "varbank_lin":   ["G", "SD", "VDD", "VSS"],
    "varbank_rival": ["G", "SD", "VDD", "VSS"],
    "varbank_conv":  ["G", "SD", "VDD", "VSS"],
    "varpair":       ["G", "SDA", "SDB", "VDD", "VSS"],
}


def swapped(text, first, second):
    """Symbol text with the pin records of first and second in each other's place."""
    lines = text.splitlines(keepends=True)
    records = {pin: next(index for index, line in enumerate(lines)
                         if line.startswith("B 5 ") and f"name={pin} " in line)
               for pin in (first, second)}
    lines[records[first]], lines[records[second]] = lines[records[second]], lines[records[first]]
    return "".join(lines)


# ----------------------------------------------------------------------------
# Port table
# ----------------------------------------------------------------------------

def test_ports_follow_the_cell_table_and_the_schematics():
    assert views.ports() == PORTS


def test_a_table_that_disagrees_with_a_schematic_fails(tmp_path):
    table = views.CELL_TABLE.read_text().replace('ports      = "G SDA SDB VDD VSS"',
                                                 'ports      = "G SDB SDA VDD VSS"')
    assert "G SDB SDA" in table
    (tmp_path / "cells.toml").write_text(table)
    with pytest.raises(views.ViewError, match="varpair"):
        views.ports(tmp_path / "cells.toml")


def test_a_cell_without_a_subckt_line_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no cell here\n")
    with pytest.raises(views.ViewError, match="no .subckt line of varbank_lin"):
        views.subckt_ports(tmp_path / "empty.spice", "varbank_lin")


# ----------------------------------------------------------------------------
# Committed symbols
# ----------------------------------------------------------------------------

def test_committed_symbols_are_what_the_generator_writes():
    committed = sorted(path.name for path in views.SYMBOLS.glob("*.sym"))
    assert committed == sorted(f"{cell}.sym" for cell in PORTS)
    for cell, pins in PORTS.items():
        assert (views.SYMBOLS / f"{cell}.sym").read_text() == views.symbol(cell, pins), cell


def test_each_symbol_names_its_generator_on_its_first_line():
    for cell in PORTS:
        first = (views.SYMBOLS / f"{cell}.sym").read_text().splitlines()[0]
        assert first.startswith(f"v {{xschem version={views.VERSION} file_version=1.2 ")
        assert first.endswith("}")
        assert "tank.views" in first


def test_a_symbol_is_a_subcircuit_whose_pins_follow_the_ports():
    text = views.symbol("varpair", PORTS["varpair"])
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    pins = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5 ")]
    assert pins == PORTS["varpair"]


@pytest.mark.parametrize("cell", list(PORTS))
def test_xschem_reads_the_header_and_the_pins_of_each_symbol(cell, tmp_path):
    header, pins = views.loaded(views.SYMBOLS / f"{cell}.sym", tmp_path)
    assert header == views.HEADER
    assert pins == PORTS[cell]


# ----------------------------------------------------------------------------
# Test schematic
# ----------------------------------------------------------------------------

def test_test_schematic_puts_varbank_lin_on_its_nets_in_port_order(tmp_path):
    netlist = views.netlist(views.SCHEMATIC, tmp_path, views.SYMBOLS).read_text()
    assert views.check_order(netlist, "varbank_lin", PORTS["varbank_lin"], views.TANK_TEST) == "X1"
    assert "X1 tune tank vdd 0 varbank_lin" in netlist.splitlines()
    assert f".include {views.ROOT / 'cells' / 'varbank_lin.spice'}" in netlist.splitlines()
    assert not any(line.startswith(".subckt varbank_lin") for line in netlist.splitlines())


def test_ngspice_runs_the_netlist_with_the_cell_inside(tmp_path):
    netlist = views.netlist(views.SCHEMATIC, tmp_path / "xschem", views.SYMBOLS).read_text()
    found = spice.run(netlist, tmp_path / "ngspice", "tank_test", wants=["s1"])
    assert found["finished"] == 1


def test_a_symbol_with_swapped_pins_fails_the_order_check(tmp_path):
    library = tmp_path / "symbols"
    library.mkdir()
    good = views.symbol("varbank_lin", PORTS["varbank_lin"])
    (library / "varbank_lin.sym").write_text(swapped(good, "G", "SD"))
    netlist = views.netlist(views.SCHEMATIC, tmp_path / "netlist", library).read_text()
    with pytest.raises(views.ViewError, match="X1 of varbank_lin is on tank tune vdd 0"):
        views.check_order(netlist, "varbank_lin", PORTS["varbank_lin"], views.TANK_TEST)


def test_a_missing_symbol_fails(tmp_path):
    library = tmp_path / "symbols"
    library.mkdir()
    with pytest.raises(views.ViewError, match="varbank_lin  IS MISSING"):
        views.netlist(views.SCHEMATIC, tmp_path / "netlist", library)


def test_a_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(views, "XSCHEM", "xschem-not-installed")
    with pytest.raises(views.ViewError, match="not on PATH"):
        views.netlist(views.SCHEMATIC, tmp_path, views.SYMBOLS)


# ----------------------------------------------------------------------------
# Order check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, says", [
    ("V1 tune 0 dc 0.6\n", "0 instance lines"),
    ("X1 tune tank vdd 0 varbank_lin\nX2 tune tank vdd 0 varbank_lin\n", "2 instance lines"),
    ("X1 tune tank vdd varbank_lin\n", "X1 of varbank_lin is on tune tank vdd;"),
])
def test_order_check_refuses_a_netlist_without_one_full_instance(text, says):
    with pytest.raises(views.ViewError, match=says):
        views.check_order(text, "varbank_lin", PORTS["varbank_lin"], views.TANK_TEST)
