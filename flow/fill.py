# ----------------------------------------------------------------------------
# fill.py  the kit's density fill on the routed logic
# ----------------------------------------------------------------------------

# klayout -n sg13g2 -zz -r flow/fill.py -rd output=FILLED.gds ROUTED.gds

import os
import sys

import pya

MACROS    = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "macros")
EDGE_SEAL = (39, 0)
FILLERS   = ("ActGatP", "Metal", "TopMetal")

view = pya.CellView.active()
if not view.is_valid():
    sys.exit("fill.py: no layout loaded")
layout = view.layout()
top = layout.top_cell()
die = top.bbox()

# The kit's fillers work only inside the opening of a seal ring, which a block
# does not have, so a ring is drawn around the die for the fill and removed after.
seal = layout.layer(*EDGE_SEAL)
top.shapes(seal).insert(pya.Region(die.enlarged(1000, 1000)) - pya.Region(die))

for filler in FILLERS:
    pya.Macro(os.path.join(MACROS, f"sg13g2_filler_{filler}.lym")).run()

top.shapes(seal).clear()
layout.write(output)  # noqa: F821  (set by -rd)
