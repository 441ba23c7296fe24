"""Layers, rectangles, contacts and labels for the core layout, and the kit's devices drawn by Magic.

Coordinates are in um. Every shape lands in the cell that is passed in, so a port label always sits
on a shape of that cell.
"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "boundary": (235, 4),
}

LABEL_TYPE = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size and the pad that encloses it on each side, (lower, upper)
CUTS = {
    "mcon": (0.17, ("li", 0.29), ("met1", 0.29)),
    "via1": (0.15, ("met1", 0.32), ("met2", 0.32)),
    "via2": (0.20, ("met2", 0.37), ("met3", 0.37)),
    "via3": (0.20, ("met3", 0.40), ("met4", 0.40)),
    "via4": (0.80, ("met4", 1.18), ("met5", 1.6)),
}
CUT_SPACING = {"mcon": 0.19, "via1": 0.19, "via2": 0.2, "via3": 0.2, "via4": 0.8}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width):
    """Manhattan wire through the given points, each segment a rectangle with square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{layer} wire from {(xa, ya)} to {(xb, yb)} is not manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, lower, upper, columns=1, rows=1):
    """Cuts and pads from layer lower up to layer upper, centred at (x, y)."""
    start, stop = STACK.index(lower), STACK.index(upper)
    if stop <= start:
        raise ValueError(f"no via from {lower} up to {upper}")
    for layer in STACK[start:stop]:
        cut = CUT_ABOVE[layer]
        size, (below, pad_below), (above, pad_above) = CUTS[cut]
        pitch = size + CUT_SPACING[cut]
        width = (columns - 1) * pitch
        height = (rows - 1) * pitch
        for pad_layer, pad in ((below, pad_below), (above, pad_above)):
            margin = (pad - size) / 2
            rect(cell, pad_layer, x - width / 2 - size / 2 - margin, y - height / 2 - size / 2 - margin,
                 x + width / 2 + size / 2 + margin, y + height / 2 + size / 2 + margin)
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + column * pitch
                cy = y - height / 2 + row * pitch
                rect(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(cell, text, layer, x, y):
    layer_number, texttype = LABEL_TYPE[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def port(cell, text, layer, x0, y0, x1, y1):
    """A shape in this cell with the port's label on it."""
    box = rect(cell, layer, x0, y0, x1, y1)
    label(cell, text, layer, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return box


def name_of(device, params):
    """Cell name for a kit device with these parameters, such as nfet_01v8_lvt_w2_l0p15_nf4_g1."""
    short = device.replace("sky130_fd_pr__", "")
    words = [short] + [f"{key}{value}" for key, value in sorted(params.items())]
    return "_".join(words).replace(".", "p").replace(" ", "")


def magic_devices(specs, folder):
    """Draw each (device, params) with the kit's Magic generator and read it back.

    specs maps a cell name to (device, params), params being the generator's own keys
    (w, l, nf, guard, ...). The GDS files go to folder, and one Magic run draws them all.
    Returns the cells by name, in Magic's coordinates. A device whose gate is contacted on one side
    only is not centred on the origin, so place devices by their drawn shapes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (device, params) in specs.items():
        values = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [
            f"load {name} -silent",
            f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{values}}}]",
            f"save {name}",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise FileNotFoundError(f"{rc}: the kit's Magic start-up file is missing")
    with open(folder / "devices.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    cells = {}
    for name in specs:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise RuntimeError(f"Magic drew no {path}; see {folder / 'devices.log'}")
        library = gdstk.read_gds(str(path))
        found = [cell for cell in library.cells if cell.name == name]
        if not found:
            raise RuntimeError(f"{path} holds no cell {name}")
        cells[name] = found[0]
    return cells


def shapes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer, as (x0, y0, x1, y1)."""
    layer_number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer_number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def write(top, path):
    """Write top and every cell it references into one GDS file."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for cell in [top] + top.dependencies(True):
        if cell.name not in seen:
            seen.add(cell.name)
            library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def write_block(name, draw_block):
    """Draw a block into the folder named on the command line (build/layout by default) and write
    NAME.gds there, whose top cell labels every port on a shape of its own."""
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    body, ports = draw_block(build / name)
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(body))
    for port_name, (layer, box) in ports.items():
        port(top, port_name, layer, *box)
    write(top, build / f"{name}.gds")
    return top
