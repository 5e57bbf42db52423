# ----------------------------------------------------------------------------
# pdk.py : SG13G2 layers, rules and PCell access
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT     = "ihp-sg13g2"
LIBRARY = "SG13_dev"
DBU     = 0.001
GRID    = 0.005


class KitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "SalBlock":  (28, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
    "TopMetal1": (126, 0),
    "EXTBlock":  (111, 0),
    "PolyRes":   (128, 0),
    "Boundary":  (189, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

PIN  = 2
TEXT = 25


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# Kit rule values in um
RULES = {
    "cont":              0.16,
    "cont_space":        0.18,
    "activ_cont":        0.07,
    "metal1_cont":       0.05,
    "metal1_width":      0.16,
    "metal1_space":      0.18,
    "metal_width":       0.20,
    "metal_space":       0.21,
    "metal_area":        0.144,
    "wide_metal_space":  0.24,
    "via":               0.19,
    "via_space":         0.22,
    "via_array_space":   0.29,
    "metal_via":         0.05,
    "psd_activ":         0.03,
    "nwell_width":       0.62,
    "nwell_ntap":        0.24,
    "nwell_iso_activ":   0.39,
    "nbulay_iso_activ":  1.24,
    "nbulay_ring":       0.62,
    "nbulay_ptap":       0.50,
    "nwell_ptap":        0.24,
    "mim_space":         0.60,
    "top_metal_width":   1.64,
    "top_metal_space":   1.64,
}


def snap(value):
    """A length in um on the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


# ----------------------------------------------------------------------------
# Kit access
# ----------------------------------------------------------------------------

def kit_root(kit=KIT):
    """The kit's folder under $PDK_ROOT, or a KitError naming what is missing."""
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; the generators draw for {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = Path(root) / kit
    if not (folder / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"kit '{kit}' is not installed: {folder} has no KLayout PCell library")
    return folder


def load(kit=KIT):
    """Registers the kit's PCell library with klayout.db once and returns it."""
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for path in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # The library writes preprocessed modules under fixed names in the temporary
    # folder, so give each process a folder of its own.
    shared, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="sg13g2_pcells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"{python} did not register the {LIBRARY} library")
    return library


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **parameters):
    """A PCell variant of the kit's library; values are given as the kit writes them, such as '2u'."""
    load()
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell named {name}")
    return cell
