# ----------------------------------------------------------------------------
# obuf.py  layout of the CML output buffer
# ----------------------------------------------------------------------------

import os

from cml import Half, begin, box, finish, hwire, label, mosfet, npn, pcell, place, resistor, stub

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "obuf.gds")

TAIL = ("44u", "0.5u", 11)
LOAD = ("4u", "1.7u")

# ============================================================================
# Floorplan
# ============================================================================

# The input pair sits either side of a vertical axis over the tail, each
# device with its load straight above it. Inputs leave at the outer ends and
# outputs rise on a via stack to Metal5 beside the loads.
Y_TAIL = 0.0
Y_VB = 5.3
Y_NPN = 10.0
Y_LOAD = 15.4        # rppd 1 um clear of the npn13G2 pSD
Y_VCC = 18.6
Y_VSS = -1.2
U_NPN = 4.0          # first emitter from the axis
U_INPUT = 10.5
X_EDGE = 12.0

begin("obuf")

# ============================================================================
# Tail
# ============================================================================

width = 9.98         # of the 11-finger PCell
tail = mosfet(Half(0.0, 1), -width / 2, Y_TAIL, TAIL)
drain_y = tail["drain"][1]
box("m2", -U_NPN - 0.15, drain_y - 0.2, U_NPN + 0.15, drain_y + 0.2)
stub(Half(0.0, 1), 0.5, tail["gate"], Y_VB)
hwire("m3", -X_EDGE + 0.5, X_EDGE - 0.5, Y_VB)
label("m3", "vb_cml", -X_EDGE + 1.0, Y_VB)

# ============================================================================
# Input pair and loads
# ============================================================================

for half, base, collector in ((Half(0.0, -1), "inp", "outn"), (Half(0.0, 1), "inn", "outp")):
    device = npn(half, U_NPN, Y_NPN, 2)

    # Emitters straight down to the tail drains on Metal2
    half.vwire("m2", U_NPN, drain_y, Y_NPN, width=0.4)

    # Base out to the cell's end on Metal1
    half.box("m1", U_NPN + 2.8, device["base"] - 0.12, U_INPUT + 0.2, device["base"] + 0.12)
    half.via(U_INPUT, device["base"], "m1", "m3")
    half.hwire("m3", U_INPUT - 0.2, X_EDGE - 0.2, device["base"])
    label("m3", base, half.x(U_INPUT), device["base"])

    # Collector up to the load, the load up to vcc
    u_centre = U_NPN + 0.925
    bottom, top_contact = resistor(half, u_centre - 2.0, Y_LOAD, LOAD)
    half.box("m1", u_centre - 0.5, device["collector"][2], u_centre + 0.5, bottom)
    half.box("m1", u_centre - 0.5, top_contact, u_centre + 0.5, Y_VCC)

    # Output on Metal5, to the serializer
    u_out = U_NPN + 3.3
    half.box("m1", u_centre, bottom - 0.15, u_out + 0.2, bottom + 0.15)
    half.via(u_out, bottom, "m1", "m5")
    half.box("m5", u_out - 0.4, bottom - 0.4, u_out + 0.4, bottom + 0.4)
    label("m5", collector, half.x(u_out), bottom)

# ============================================================================
# Rails and taps
# ============================================================================

box("m1", -X_EDGE, Y_VSS - 0.3, X_EDGE, Y_VSS + 0.3)
box("m1", -X_EDGE, Y_VCC, X_EDGE, Y_VCC + 0.8)
label("m1", "vcc", -X_EDGE + 1.0, Y_VCC + 0.4)
label("m1", "vss", -X_EDGE + 1.0, Y_VSS)
tap = pcell("ptap1", w="1u", l="1u")
for k in range(8):
    x = -X_EDGE + 1.0 + 3.0 * k
    place(tap, x, Y_VSS - 1.5)
    box("m1", x + 0.08, Y_VSS - 1.5, x + 0.92, Y_VSS)

finish(OUT)
