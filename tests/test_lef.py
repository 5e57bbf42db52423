# ----------------------------------------------------------------------------
# test_lef.py : LEF abstracts of the banks
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from tank import lef
from tank.varbank import CELLS

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lef"
GDS       = ROOT / "build" / "gds"
SCHEMATIC = ROOT / "cells"


def ports(cell):
    text = (SCHEMATIC / f"{cell}.spice").read_text()
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert found, f"no .subckt {cell} in cells/{cell}.spice"
    return found.group(1).split()


# ----------------------------------------------------------------------------
# Failures of the script
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such file"):
        lef.write("varpair", gds=tmp_path, out=tmp_path / "lef")
    assert not (tmp_path / "lef" / "varpair.lef").exists()


def test_missing_gds_fails_on_the_command_line(tmp_path, capsys):
    code = lef.main(["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "varpair"])
    assert code == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "lef" / "varpair.lef").exists()


def test_gds_without_the_cell_fails_in_magic(tmp_path):
    # Magic reads the file but finds another top cell
    shutil.copy(GDS / "varpair.gds", tmp_path / "varbank_lin.gds")
    with pytest.raises(lef.LefError, match="no cell varbank_lin"):
        lef.write("varbank_lin", gds=tmp_path, out=tmp_path / "lef")
    assert not (tmp_path / "lef" / "varbank_lin.lef").exists()


# ----------------------------------------------------------------------------
# Committed abstracts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_names_the_ports(cell):
    text = (COMMITTED / f"{cell}.lef").read_text()
    assert text.splitlines()[0] == lef.HEADER.format(cell=cell).rstrip("\n")
    assert sorted(lef.macro(text, cell)["pins"]) == sorted(ports(cell))


# ----------------------------------------------------------------------------
# Size check
# ----------------------------------------------------------------------------

def test_size_check_passes_the_committed_lef():
    assert lef.size_problems(COMMITTED / "varpair.lef", GDS / "varpair.gds", "varpair") == []


@pytest.mark.parametrize("edit", [
    (r"SIZE (\S+) BY", "SIZE 45.600 BY"),
    (r"BY (\S+) ;", "BY 30.000 ;"),
    (r"ORIGIN (\S+) ", "ORIGIN 0.000 "),
])
def test_size_check_catches_a_wrong_outline(tmp_path, edit):
    pattern, replacement = edit
    text, count = re.subn(pattern, replacement, (COMMITTED / "varpair.lef").read_text(), count=1)
    assert count == 1, pattern
    path = tmp_path / "varpair.lef"
    path.write_text(text)
    assert lef.size_problems(path, GDS / "varpair.gds", "varpair")
