# Layout drawing helpers
import os
import pathlib

import gdstk

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def read_map():
    """GDS numbers of the metals and vias from the kit's map file."""
    layers = {}
    for line in (KIT / "sg13g2.map").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and not words[0].startswith("#") and ("NET" in words[1] or words[1] == "VIA"):
            layers.setdefault(words[0], (int(words[2]), int(words[3])))
    return layers


MAP = read_map()
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def metal(cell, name, x0, y0, x1, y1):
    box(cell, MAP[name], x0, y0, x1, y1)


def via(cell, name, x, y):
    """One cut centred on (x, y)."""
    half = {"Via1": 0.095, "Via2": 0.095, "Via3": 0.095, "Via4": 0.095, "TopVia1": 0.21, "TopVia2": 0.45}[name]
    metal(cell, name, x - half, y - half, x + half, y + half)


def pin(cell, name, text, x0, y0, x1, y1):
    """Port shape and label on the metal's pin datatype."""
    layer, _ = MAP[name]
    box(cell, (layer, 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=2))
