"""Kit devices and drawing primitives shared by the core's block drawings."""

import os
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "thickgateox": (44, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]

_devices = {}


def device(name, **params):
    """The kit PCell `name` (SG13_dev) with the given string parameters, as a gdstk cell.

    PCells are built one at a time in KLayout, written out and read back, and each
    variant is built once.
    """
    key = (name, tuple(sorted(params.items())))
    if key in _devices:
        return _devices[key]
    library = kdb.Library.library_by_name("SG13_dev")
    if library.layout().pcell_declaration(name) is None:
        raise KeyError(f"SG13_dev has no PCell {name}")
    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()})
    top.insert(kdb.CellInstArray(variant, kdb.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "device.gds"
        layout.write(str(path))
        cell = gdstk.read_gds(str(path)).top_level()[0]
    cell.name = f"{name}_{len(_devices)}"
    _devices[key] = cell
    return cell


def place(parent, cell, x=0.0, y=0.0, rotation=0.0, x_reflection=False):
    parent.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(value, 3) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *LAYER[layer]))


def label(cell, layer, text, x, y):
    """A port label on a metal layer, on its drawing and its text purpose."""
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def via(parent, x, y, bottom="metal1", top="metal2", rows=1, columns=1):
    """A kit via stack centred on (x, y) from metal `bottom` up to metal `top`."""
    cell = device("via_stack", b_layer=bottom.capitalize(), t_layer=top.capitalize(),
                  vn_columns=columns, vn_rows=rows)
    (left, bottom_y), (right, top_y) = cell.bounding_box()
    place(parent, cell, x - (left + right) / 2, y - (bottom_y + top_y) / 2)
    return cell
