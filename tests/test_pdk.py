# ----------------------------------------------------------------------------
# test_pdk.py : kit access
# ----------------------------------------------------------------------------

import pytest

from tank import pdk


def test_kit_library_has_the_pcells_we_draw():
    names = pdk.load().layout().pcell_names()
    for name in ("rfnmos", "rppd", "cmim"):
        assert name in names


def test_kit_not_on_the_machine_fails_clearly():
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.kit_root("nokit")


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="not installed"):
        pdk.kit_root()


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.kit_root()


def test_unknown_pcell_fails():
    with pytest.raises(pdk.KitError, match="nocell"):
        pdk.pcell(pdk.new_layout(), "nocell")
