# ----------------------------------------------------------------------------
# png.py  picture of one drawn block
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import picture  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELL = sys.argv[1] if len(sys.argv) > 1 else "divq"
GDS = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
PNG = os.path.join(ROOT, "doc", f"{CELL}_layout.png")

# Image size in pixels, about the aspect of each block
SIZE = {"divq": (1400, 560), "div2": (700, 600), "obuf": (600, 400), "bias": (1200, 700)}

# Drawn layers, bottom up, with their colours
LAYERS = [
    ((1, 0),   "Activ",     0x00cc66),
    ((14, 0),  "pSD",       0xccaa00),
    ((5, 0),   "GatPoly",   0xcc0000),
    ((128, 0), "PolyRes",   0xff8800),
    ((33, 0),  "EmWind",    0xff00ff),
    ((8, 0),   "Metal1",    0x3366ff),
    ((10, 0),  "Metal2",    0x99cc33),
    ((30, 0),  "Metal3",    0xff6666),
    ((50, 0),  "Metal4",    0x9966ff),
    ((67, 0),  "Metal5",    0x33cccc),
    ((36, 0),  "MIM",       0x666666),
    ((126, 0), "TopMetal1", 0xffcc66),
]

if not os.path.exists(GDS):
    sys.exit(f"png.py: {GDS} is missing; run make layout first")

picture.save(GDS, PNG, LAYERS, SIZE.get(CELL, (1000, 600)), texts=True, frames=(8, 30, 126))
