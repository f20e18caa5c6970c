"""IHP SG13G2 facts that the cell generators and views share."""

import os
import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001

# row template, in um
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_WIDTH = 0.44
TRACK_X = 0.48
TRACK_Y = 0.42
# The block's power grid (the platform's pdn.tcl) puts a Metal1 to TopMetal1 via stack on a rail wherever a strap
# crosses it. The stack's Metal2 is Via1 (0.19 um) with 0.05 um enclosure across the rail, so it reaches 0.145 um to
# either side of the rail's centre line, and M2.b (0.21 um) keeps a cell's Metal2 this far from that line.
RAIL_METAL2_CLEAR = 0.355

# kit layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PR_BOUNDARY = (189, 0)

# what the SG13_dev PCells draw that must not reach a cell's top level: their own pins and labels
PCELL_DROPPED = {(8, 2), (5, 2), (31, 2), (63, 0)}


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no kit {KIT} under {root}")
    return path


def um(value):
    return int(round(value / DBU))


@lru_cache(maxsize=1)
def _pcell_library():
    python = kit_root() / "libs.tech/klayout/python"
    for folder in (python, python / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    return library


@lru_cache(maxsize=None)
def device(kind, drop=(), **parameters):
    """A frozen SG13_dev PCell variant as {(layer, datatype): Region}, its pins, labels and DROP layers left out."""
    _pcell_library()
    scratch = db.Layout()
    scratch.dbu = DBU
    variant = scratch.create_cell(kind, "SG13_dev", dict(parameters))
    if variant is None:
        raise KitError(f"SG13_dev has no PCell {kind}")
    static = scratch.cell(scratch.convert_cell_to_static(variant.cell_index()))
    shapes = {}
    for index in scratch.layer_indexes():
        info = scratch.get_info(index)
        key = (info.layer, info.datatype)
        if key in PCELL_DROPPED or key in drop:
            continue
        region = db.Region()
        for polygon in db.Region(static.begin_shapes_rec(index)).each():
            region.insert(polygon.dup())
        if not region.is_empty():
            shapes[key] = region
    if ACTIV not in shapes:
        raise KitError(f"PCell {kind} {parameters} drew no Activ")
    return shapes
