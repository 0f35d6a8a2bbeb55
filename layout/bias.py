# ----------------------------------------------------------------------------
# bias.py  layout of the reference and bias block
# ----------------------------------------------------------------------------

import itertools
import os

import cml
from cml import Half, box, capacitor, finish, hwire, label, mosfet, npn, pcell, place, resistor, stub, via, vwire

import klayout.db as db

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "bias.gds")

# ============================================================================
# Devices, as in blocks/bias.spice
# ============================================================================

# NMOS row, left to right: name, size, drain, gate, source. Mirror and
# amplifier pairs sit side by side.
NMOS = [
    ("xmen", ("4u", "0.13u", 1), "ns", "en", "vss"),
    ("xmr",  ("2u", "1u", 1),    "nr", "nr", "ns"),
    ("xmf",  ("2u", "1u", 1),    "pr", "nr", "vss"),
    ("xmae", ("2u", "0.13u", 1), "te", "en", "vss"),
    ("xmat", ("1u", "1u", 1),    "ta", "nr", "te"),
    ("xmab", ("4u", "1u", 1),    "da", "nb", "ta"),
    ("xmaa", ("4u", "1u", 1),    "vg", "na", "ta"),
    ("xms4", ("1u", "0.13u", 1), "sen", "en", "vss"),
    ("xms3", ("1u", "0.5u", 1),  "vg", "st", "sen"),
    ("xms2", ("2u", "0.5u", 1),  "st", "na", "vss"),
    ("xmcn", ("2u", "1u", 1),    "pn", "pn", "vss"),
    ("xmcs", ("2u", "1u", 1),    "vb_cml", "pn", "vss"),
    ("xmcd", ("2u", "0.5u", 1),  "vb_cml", "vb_cml", "vss"),
    ("xmv",  ("2u", "1u", 1),    "vbvar", "vbvar", "xs"),
]

# PMOS rows: name, size, drain, gate. One well on vcc, one on vdd.
PMOS_VCC = [
    ("xmcml", ("46u", "2u", 5),  "vb_cml", "vg"),
    ("xmcp",  ("8u", "2u", 1),   "ib_cp", "vg"),
    ("xm1",   ("8u", "2u", 1),   "na", "vg"),
    ("xm2",   ("8u", "2u", 1),   "nb", "vg"),
    ("xmpf",  ("3.4u", "2u", 1), "vpreset", "vg"),
    ("xmal",  ("1.6u", "2u", 1), "da", "da"),
    ("xmao",  ("1.6u", "2u", 1), "vg", "da"),
    ("xmpt",  ("2.05u", "2u", 1), "vpreset", "pd"),
    ("xmpd",  ("2u", "2u", 1),   "pd", "pd"),
    ("xmct",  ("3u", "2u", 1),   "pn", "pd"),
]
PMOS_VDD = [
    ("xmaac", ("4u", "1u", 1),    "ib_aac", "pr"),
    ("xmp0",  ("4u", "1u", 1),    "pr", "pr"),
    ("xms1",  ("0.5u", "10u", 1), "st", "vss"),
]

# Resistors, all rppd 0.5 um wide, hanging from the channel: name, length,
# top net, bottom net. R2a and R2b stand either side of R1.
RESISTORS = [
    ("xr2a", "91u",   "na", "vss"),
    ("xr1",  "11.5u", "nb", "nc"),
    ("xr2b", "91u",   "nb", "vss"),
    ("xrp",  "58u",   "vpreset", "vss"),
    ("xr0",  "50u",   "nr", "vdd"),
    ("xrb1", "19u",   "vbvar", "vcc"),
    ("xrb2", "9u",    "xs", "vss"),
    ("xrdt", "4u",    "vbvar", "vbdet"),
]

# Caps under the NMOS row with their bottom plates on vss, and the vg cap
# over the PMOS row on vcc
CAPS_VSS = [("xccml", "40u", "vb_cml"), ("xcpp", "20u", "vpreset"), ("xcbv", "30u", "vbvar")]
CAP_VG = "20u"

# The PTAT pair: xq2 (Nx=8) as eight Nx=1 devices either side of xq1, so that
# both share one centroid. xq3 copies xq1 and stands at the end of the row.
NPN_ROW = ["xq2"] * 4 + ["xq1"] + ["xq2"] * 4 + ["xq3"]

# ============================================================================
# Floorplan
# ============================================================================

# One Metal3 channel runs the width of the block with one track a net. The
# NMOS, npn13G2 and resistor rows below it reach it on Metal2, the PMOS rows
# above it on Metal4, so that the two sets of risers never meet. The three
# cap nets take the lowest tracks, where no PMOS riser passes their vias.
TRACKS = ["vbvar", "vb_cml", "vpreset", "vg", "vbdet", "xs", "na", "nb", "nc", "da", "ta", "te", "nr", "ns",
          "en", "pr", "st", "sen", "pn", "pd", "ib_cp", "ib_aac", "vss", "vdd", "vcc"]
Y_CHANNEL = 11.0
PITCH = 0.8
Y_VSS = 0.0
Y_NMOS = 1.2         # sources on the vss rail
Y_RAISED = 2.0       # sources on a track
Y_NPN = 5.0
Y_RESISTOR_TOP = 9.5
Y_VCC = 42.55
Y_PMOS = Y_VCC - 1.05
GAP = 2.2            # between MOS devices, room for the gate and source stubs
WELL_GAP = 7.0       # between the two wells, where the vg cap comes down
X_RESISTOR = 1.0
RESISTOR_PITCH = 2.5
X_DEVICES = 24.0
NPN_PITCH = 6.55     # pSD of neighbours overlapped by 0.15 um

cml.L["nwell"] = (31, 0)
cml.begin("bias")
right = Half(0.0, 1)
pins = {net: [] for net in TRACKS}
risers = []          # Metal4 from above: x, y_low, y_high, net
cap_vias = []        # x, y, net


def track(net):
    return Y_CHANNEL + PITCH * TRACKS.index(net)


def rise(x, y, net, from_m1=True):
    """Metal2 from a pin below the channel up to its track."""
    stub(right, x, y, track(net), from_m1)
    pins[net].append(x)


def drop(x, y, net, bottom):
    """Metal4 from a pin above the channel down to its track."""
    via(x, y, bottom, "m4")
    vwire("m4", x, track(net) - 0.15, y + 0.15)
    via(x, track(net), "m3", "m4")
    pins[net].append(x)
    risers.append((x, track(net), y, net))


def device(kind, x, y, size, flip=False):
    """MOS PCell with its local wiring in its own cell, placed at x, y and
    turned upside down when flip. Gate and source bars reach out left for
    their stubs."""
    cell = cml.layout.create_cell(f"{kind}_{x:.2f}")
    saved, cml.top = cml.top, cell
    at = mosfet(Half(0.0, 1), 0.0, 0.0, size, kind=kind)
    box("m1", -0.65, at["gate"] - 0.13, 0.3, at["gate"] + 0.13)
    box("m1", -1.4, -1.2, 0.15, -0.9)
    cml.top = saved
    sign = -1 if flip else 1
    top_trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
    cml.top.insert(db.DCellInstArray(cell.cell_index(), top_trans))
    return {"gate": (x - 0.45, y + sign * at["gate"]), "drain": (at["drain"][0] + x, y + sign * at["drain"][1]),
            "source": (x - 1.2, y + sign * at["source"]), "right": x + at["right"]}


# ============================================================================
# NMOS row
# ============================================================================

x = X_DEVICES
for name, size, drain, gate, source in NMOS:
    raised = source != "vss"
    at = device("nmos", x, Y_RAISED if raised else Y_NMOS, size)
    rise(*at["gate"], gate)
    rise(*at["drain"], drain, from_m1=False)
    if raised:
        rise(*at["source"], source)
    x = at["right"] + GAP
x_nmos_end = x

# ============================================================================
# npn13G2 row
# ============================================================================

# Emitters straight down to the vss rail on Metal2. Each diode joins base and
# collector on Metal1 beside its emitter and reaches the channel from there.
u = x_nmos_end + 3.35
for name in NPN_ROW:
    if name == "xq3":
        u += 1.0
    at = npn(right, u, Y_NPN, 1)
    right.vwire("m2", u, Y_VSS, Y_NPN, width=0.4)
    right.via(u, Y_VSS, "m1", "m2")
    collector_low, collector_high = at["collector"][2], at["collector"][3]
    box("m1", u + 0.9, collector_low, u + 1.5, collector_high)
    box("m1", u + 1.2, collector_low, u + 1.5, Y_NPN + 1.6)
    base = at["base"]
    if name == "xq3":
        box("m1", u - 1.6, base - 0.12, u - 0.9, base + 0.12)
        rise(u - 1.45, base, "na")
        rise(u + 1.35, Y_NPN + 1.45, "pd")
    else:
        box("m1", u + 0.9, base - 0.12, u + 1.5, base + 0.12)
        box("m1", u + 1.2, base - 0.12, u + 1.5, collector_high)
        rise(u + 1.35, Y_NPN + 1.45, "na" if name == "xq1" else "nc")
    u += NPN_PITCH
x_end = u - NPN_PITCH + 3.35 + 2.0

# ============================================================================
# Resistors
# ============================================================================

y_bottom_rail = Y_RESISTOR_TOP - 91.0 - 0.56 - 1.5
for k, (name, length, top_net, bottom_net) in enumerate(RESISTORS):
    x = X_RESISTOR + RESISTOR_PITCH * k
    size = ("0.5u", length)
    bottom, top_contact = resistor(right, x, Y_RESISTOR_TOP - 0.28 - float(length.rstrip("u")), size)
    rise(x + 0.25, top_contact, top_net)
    if bottom_net == "vss":
        vwire("m1", x + 0.25, y_bottom_rail, bottom, width=0.3)
    else:
        box("m1", x + 0.02, bottom - 0.15, x + 1.45, bottom + 0.15)
        rise(x + 1.25, bottom, bottom_net)

# ============================================================================
# PMOS rows
# ============================================================================

x = X_DEVICES
wells = []
for group in (PMOS_VCC, PMOS_VDD):
    start = x
    for name, size, drain, gate in group:
        at = device("pmos", x, Y_PMOS, size, flip=True)
        drop(*at["gate"], gate, "m1")
        drop(*at["drain"], drain, "m2")
        x = at["right"] + GAP
    wells.append((start - 2.5, x - GAP + 2.0))
    x += WELL_GAP

# Rails, wells and their taps
ntap = pcell("ntap1", w="1u", l="1u")
for (x1, x2), net in zip(wells, ("vcc", "vdd")):
    box("m1", x1, Y_VCC - 0.3, x2, Y_VCC + 0.3)
    box("nwell", x1, track("vcc") + 1.0, x2, Y_VCC + 2.6)
    for xt in [x1 + 0.5 + 3.0 * k for k in range(int((x2 - x1 - 1.0) / 3.0))]:
        place(ntap, xt, Y_VCC + 1.0)
        box("m1", xt + 0.08, Y_VCC, xt + 0.92, Y_VCC + 1.5)
    label("m1", net, x1 + 0.5, Y_VCC)
x_vcc_tie, x_vdd_tie = wells[0][0] + 0.8, wells[1][1] - 0.8
drop(x_vcc_tie, Y_VCC, "vcc", "m1")
drop(x_vdd_tie, Y_VCC, "vdd", "m1")

# ============================================================================
# Caps
# ============================================================================

# Bottom plates joined on Metal5 and taken to the vss rail between the NMOS
# devices' stubs; each top plate rises on TopMetal1 to its track
x = X_DEVICES + 2.0
y_cap_top = -4.0
for name, side, net in CAPS_VSS:
    length = float(side.rstrip("u"))
    capacitor(right, x, y_cap_top - length, (side, side))
    centre = x + length / 2
    box("tm1", centre - 0.82, y_cap_top - 1.0, centre + 0.82, track(net) + 0.82)
    via(centre, track(net), "m3", "tm1")
    pins[net].append(centre)
    cap_vias.append((centre, track(net), net))
    x += length + 3.0
box("m5", X_DEVICES + 1.4, y_cap_top + 1.0, x - 2.4, y_cap_top + 0.1)
for x_tie in (X_DEVICES + 6.0, X_DEVICES + 20.0, X_DEVICES + 40.0):
    box("m5", x_tie - 0.35, y_cap_top + 0.1, x_tie + 0.35, Y_VSS)
    via(x_tie, Y_VSS, "m1", "m5")

# The vg cap over the vcc rail, bottom plate to vcc, top plate down to its
# track through the gap between the wells
length = float(CAP_VG.rstrip("u"))
x_vg = (wells[0][1] + wells[1][0]) / 2
capacitor(right, x_vg - length / 2, Y_VCC + 4.0, (CAP_VG, CAP_VG))
x_tie = wells[0][1] - 2.5
box("m5", x_tie - 0.35, Y_VCC, x_tie + 0.35, Y_VCC + 4.0)
via(x_tie, Y_VCC, "m1", "m5")
box("tm1", x_vg - 0.82, track("vg") - 0.82, x_vg + 0.82, Y_VCC + 5.0)
via(x_vg, track("vg"), "m3", "tm1")
pins["vg"].append(x_vg)
cap_vias.append((x_vg, track("vg"), "vg"))

# ============================================================================
# vss rails and taps
# ============================================================================

# The resistors' rail below them joins the NMOS rail beside the caps
ptap = pcell("ptap1", w="1u", l="1u")
x_tie = X_DEVICES - 2.5
for x1, x2, y in ((x_tie - 0.3, x_end, Y_VSS), (0.0, x_tie + 0.3, y_bottom_rail)):
    box("m1", x1, y - 0.3, x2, y + 0.3)
    for xt in [x1 + 0.5 + 3.0 * k for k in range(int((x2 - x1 - 1.0) / 3.0) + 1)]:
        place(ptap, xt, y - 1.8)
        box("m1", xt + 0.08, y - 1.8, xt + 0.92, y)
vwire("m1", x_tie, y_bottom_rail, Y_VSS, width=0.6)
label("m1", "vss", x_end - 1.0, Y_VSS)
rise(x_end - 1.0, Y_VSS, "vss")

# ============================================================================
# Channel tracks and ports
# ============================================================================

for net, xs in pins.items():
    if xs:
        hwire("m3", min(xs) - 0.3, max(xs) + 0.3, track(net))
for net in ("en", "ib_cp", "ib_aac", "vb_cml", "vbvar", "vbdet", "vpreset"):
    label("m3", net, min(pins[net]), track(net))

# Metal4 risers from above must clear each other and the Metal4 pads of the
# cap vias in the channel, and the TopMetal1 risers each other
for (x_a, _, net_a), (x_b, _, net_b) in itertools.combinations(cap_vias, 2):
    assert abs(x_a - x_b) > 4.0, (net_a, net_b)
pads = [(x_pad, track(net), net) for x_pad, _, _, net in risers] + cap_vias
for x_riser, y_low, y_high, net in risers:
    for x_pad, y_pad, other in pads:
        if other != net and y_low - 0.5 < y_pad < y_high + 0.5:
            assert abs(x_pad - x_riser) > 0.7, (net, other, x_riser)

finish(OUT)
