"""Drawing steps that the layout scripts share: the kit's PCells and snapped boxes, vias and labels in gdstk."""
import os
import re
import shutil
import sys
import tempfile

import gdstk

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech")
sys.path[:0] = [os.path.join(TECH, "klayout", "python"),
                os.path.join(TECH, "klayout", "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402

# The kit's PCell library writes each preprocessed module to the shared temporary
# folder under a fixed name and deletes it after import, so two layout scripts
# started together remove each other's files. Each script imports it in a
# folder of its own.
_shared_tempdir = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="boctune_pycell_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_tempdir

OUT = "build/layout"

# metals by level, 6 is TopMetal1
LAYER = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), 1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0),
         5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

library = None
top = None
pcells = {}


def start(name):
    """A new library whose top cell is name; the drawing steps below add to it."""
    global library, top
    library = gdstk.Library("boctune", unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    pcells.clear()
    return library, top


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    layer, datatype = LAYER[layer]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer, datatype=datatype))


def via_box(level, x0, y0, x1, y1):
    layer, datatype = VIA[level]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer, datatype=datatype))


def label(level, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[level][0], texttype=25))


# kit PCells
# Each one is written to a small GDS of its own, under the top cell's name so that
# two scripts run side by side never share a file.

def pcell(name, **params):
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = re.sub(r"[^A-Za-z0-9_]", "p", key)
    if key not in pcells:
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        path = os.path.join(OUT, "pcells", top.name, key + ".gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        holder = layout.create_cell(key)
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        holder.flatten(True)
        layout.write(path)
        source = gdstk.read_gds(path)
        made = [c for c in source.cells if c.name == key][0]
        library.add(made)
        pcells[key] = made
    return pcells[key]


def place(cell, x, y, mirrored=False):
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=mirrored))


# vias and straps

def via_array(level, x0, y0, x1, y1):
    x0, x1 = min(x0, x1), max(x0, x1)
    size, pitch, inset = (0.42, 0.9, 0.42) if level == 5 else (0.19, 0.48, 0.06)
    nx = max(1, int((x1 - x0 - 2 * inset - size) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 2 * inset - size) / pitch) + 1)
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            via_box(level, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def stack(x0, y0, x1, y1, low, high):
    for level in range(low, high + 1):
        box(level, x0, y0, x1, y1)
    for level in range(low, high):
        via_array(level, x0, y0, x1, y1)


def write(name=None):
    path = os.path.join(OUT, f"{name or top.name}.gds")
    os.makedirs(OUT, exist_ok=True)
    library.write_gds(path)
    return path
