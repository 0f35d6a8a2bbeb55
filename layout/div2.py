# ----------------------------------------------------------------------------
# div2.py  layout of the CML divide-by-2
# ----------------------------------------------------------------------------

import os

from cml import DIV2, MASTER, NPN_PITCH, SLAVE, Y_C, Y_T, Y_VCC, Y_VSS, Half, begin, divider, finish, follower, \
    hwire, label, rails

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "div2.gds")
U_FOLLOWER = 33.0    # output followers, from the axis

begin("div2")

# ============================================================================
# Latches and followers
# ============================================================================

# The same drawing as the Q dummy of divq, whose wiring the div2 schematic
# stood for: master left of the axis on the ip and in roles, slave right of
# it on qp and qn.
far, y_bottom = divider(0.0, DIV2, {"master": MASTER, "slave": SLAVE})
right = Half(0.0, 1)
for k, (base, emitter) in enumerate((("qp", "et"), ("qn", "eh"))):
    follower(right, U_FOLLOWER + k * NPN_PITCH, base, emitter)
for name in ("qp", "qn"):
    right.hwire("m3", far - 1.0, U_FOLLOWER + NPN_PITCH + 1.0, Y_C[name])

# ============================================================================
# Rails, taps and ports
# ============================================================================

x_left = -far - 2.0
x_right = U_FOLLOWER + NPN_PITCH + 4.0
rails(x_left, x_right, y_bottom, (0.0,))
label("m1", "vcc", x_left + 1.0, Y_VCC + 0.4)
label("m1", "vss", x_left + 1.0, Y_VSS)
hwire("m3", x_left + 0.5, x_right - 0.5, Y_T["vb"])
label("m3", "vb_cml", x_left + 1.0, Y_T["vb"])
label("tm1", "cp", -7.0, -8.0)
label("tm1", "cn", 7.0, -8.0)
label("m3", "op", U_FOLLOWER + 1.2, Y_C["et"])
label("m3", "on", U_FOLLOWER + NPN_PITCH + 1.2, Y_C["eh"])

# The latch outputs are symmetric, so only labels name them in the extraction
for net, role in (("mp", "ip"), ("mn", "in"), ("sp", "qp"), ("sn", "qn")):
    label("m3", net, -far + 0.5, Y_C[role])

finish(OUT)
