# ----------------------------------------------------------------------------
# divq.py  layout of the CML quadrature divider
# ----------------------------------------------------------------------------

import os

from cml import (DIV2, MASTER, NPN_PITCH, OUTPUT, SLAVE, Y_C, Y_T, Y_VCC, Y_VSS, Half, begin, capacitor, divider,
                 finish, follower, hwire, label, rails)

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "divq.gds")

# ============================================================================
# Device sizes
# ============================================================================

# The divider's own sizes, as in blocks/divq.spice. Its Q dummy copies div2.
MAIN = {
    "tail":   ("40u", "0.5u", 10),
    "clock":  ("10.4u", "0.2u", 4),
    "quad":   [("t1", 2), ("h1", 1), ("h1", 1), ("h2", 1), ("h2", 1), ("t2", 2)],
    "load":   ("6u", "3.9u"),
    "couple": ("4.5u", "4.5u"),
    "bias":   ("0.5u", "9.5u"),
    "top":    ("0.5u", "17u"),
    "rep":    ("0.65u", "0.2u", 1),
    "bottom": ("0.5u", "6u"),
    "vcm":    ("10u", "10u"),
}
DUMMY = DIV2
FOLLOWER_LOAD = ("4.5u", "4.5u")

X_MAIN = 0.0
X_DUMMY = 80.0
U_FOLLOWER = 33.0    # dummy followers, from the dummy's axis

begin("divq")

# ============================================================================
# Divider and dummy
# ============================================================================

far_main, y_main = divider(X_MAIN, MAIN, {"master": MASTER, "slave": SLAVE})
U_PORT = far_main    # I and Q leave the divider's channel here
far_dummy, y_dummy = divider(X_DUMMY, DUMMY, {"master": MASTER, "slave": SLAVE})

# Dummy followers on dop and don, with their tails and next-stage caps
dummy = Half(X_DUMMY, 1)
for k, (base, emitter) in enumerate((("qp", "et"), ("qn", "eh"))):
    u = U_FOLLOWER + k * NPN_PITCH
    follower(dummy, u, base, emitter)
    capacitor(dummy, u - 2.0, -8.0, FOLLOWER_LOAD)
    dummy.box("tm1", u - 2.0 + 1.43, -4.0, u + 2.07, -0.68)
    dummy.via(u + 1.25, -1.5, "m4", "tm1")
    dummy.vwire("m4", u + 1.25, -1.5, Y_C[emitter] + 0.15)
    dummy.via(u + 1.25, Y_C[emitter], "m3", "m4")
    dummy.box("m5", u - 2.0 + 1.9, -8.6 - 2.0, u - 2.0 + 2.6, -8.0)
    dummy.via(u + 0.25, -10.3, "m1", "m5")
    dummy.vwire("m1", u + 0.25, y_dummy, -10.3, width=0.4)

for name in ("qp", "qn"):
    dummy.hwire("m3", far_dummy - 1.0, U_FOLLOWER + NPN_PITCH + 1.0, Y_C[name])

# ============================================================================
# I and Q to the ports and the dummy
# ============================================================================

# Both outputs leave the channel at U_PORT and run the same TopMetal1 path, Q
# into the dummy's coupling caps and I to its port labels, so I and Q see the
# same wire.
side_dummy = float(DUMMY["couple"][0].rstrip("u"))
y_dummy_cap = -3.0 - side_dummy
for half, (near, far_net) in ((Half(X_MAIN, 1), ("qp", "qn")), (Half(X_MAIN, -1), ("ip", "in"))):
    for k, net in enumerate((near, far_net)):
        u = U_PORT + 2.0 * k
        half.hwire("m3", far_main - 0.5, u, Y_C[net], width=OUTPUT)
        half.via(u, Y_C[net], "m3", "m4")
        y_turn = -9.0 if k == 0 else 0.0
        half.vwire("m4", u, y_turn, Y_C[net])
        half.via(u, y_turn, "m4", "tm1")
        reach = X_DUMMY - 3.0 if k == 0 else X_DUMMY + 3.0
        half.box("tm1", u - 0.82, y_turn - 0.82, reach + 0.82, y_turn + 0.82)
        if k == 1:
            half.box("tm1", reach - 0.82, y_dummy_cap + side_dummy - 1.0, reach + 0.82, y_turn)
        if half.side < 0:
            label("tm1", net, half.x(reach), y_turn)

# ============================================================================
# Rails, taps and ports
# ============================================================================

x_left = X_MAIN - U_PORT - 2.0
x_right = X_DUMMY + U_FOLLOWER + NPN_PITCH + 4.0
rails(x_left, x_right, min(y_main, y_dummy), (X_MAIN, X_DUMMY))
label("m1", "vcc", x_left + 1.0, Y_VCC + 0.4)
label("m1", "vss", x_left + 1.0, Y_VSS)
hwire("m3", x_left + 0.5, x_right - 0.5, Y_T["vb"])
label("m3", "vb_cml", x_left + 1.0, Y_T["vb"])
label("tm1", "cp", X_MAIN - 2.0 - 2.25, -3.0 - 2.25)
label("tm1", "cn", X_MAIN + 2.0 + 2.25, -3.0 - 2.25)
label("m3", "qp", X_MAIN + far_main, Y_C["qp"])
label("m3", "qn", X_MAIN + far_main, Y_C["qn"])

# The dummy's symmetric nets are named by label, since the benches probe them
for net, role in (("dmp", "ip"), ("dmn", "in"), ("dop", "qp"), ("don", "qn")):
    label("m3", net, X_DUMMY - far_dummy + 0.5, Y_C[role])
label("m3", "dfp", dummy.x(U_FOLLOWER + 1.2), Y_C["et"])
label("m3", "dfn", dummy.x(U_FOLLOWER + NPN_PITCH + 1.2), Y_C["eh"])

finish(OUT)
