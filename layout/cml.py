# ----------------------------------------------------------------------------
# cml.py  drawing of the CML latches, shared by the divider cells
# ----------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

LIB = db.Library.library_by_name("SG13_dev")

# ============================================================================
# Device sizes
# ============================================================================

# The Q dummy of divq copies div2, so both draw these sizes.
DIV2 = {
    "tail":   ("7.4u", "0.5u", 4),
    "clock":  ("16u", "0.13u", 4),
    "quad":   [("t1", 1), ("h1", 1), ("h2", 1), ("t2", 1)],
    "load":   ("1u", "2.58u"),
    "couple": ("10u", "10u"),
    "bias":   ("0.5u", "6u"),
    "top":    ("0.5u", "17u"),
    "rep":    ("0.5u", "0.13u", 1),
    "bottom": ("0.5u", "6u"),
    "vcm":    ("10u", "10u"),
}
FOLLOWER = ("6u", "0.5u", 1)

# ============================================================================
# Floorplan
# ============================================================================

# Rows in um, shared by every latch. Each half of a divider is
# drawn at u from its axis, mirrored to the left.
Y_TAIL = 0.0
Y_CLOCK = 8.0
Y_NPN = 26.7
Y_VCC = 35.9
Y_VSS = -1.2
Y_BOTTOM = -34.5
TRACK = 0.3

# Channel tracks, by role. Grounded shields part the pairs, so that every
# output track has its partner on one side and a shield on the other, and no
# I track runs beside a Q track.
Y_T = {"vb": 5.3, "s": 6.5}
Y_C = {"gp": 13.6, "gn": 14.6, "et": 16.0, "eh": 17.0, "ip": 19.1, "in": 20.5, "qp": 22.9, "qn": 24.3}
Y_SHIELD = [13.0, 15.2, 17.9, 21.7, 25.5]

# A latch whose hold pair is drawn as two half pairs has three emitter nodes,
# which share the channel between the second and third shields. The two hold
# tracks swing together and sit side by side, while the tracking pair's track
# swings against them and keeps 0.9 um away.
Y_SPLIT = {"et": 15.9, "eh_b": 16.8, "eh_a": 17.4}
OUTPUT = 0.2         # output tracks, narrow and 1 um from their shields
SHIELD = 0.2

U_NPN = 4.0          # first emitter from the axis
NPN_PSD = (-3.35, 3.35)  # pSD of an Nx=1 npn13G2 about its first emitter
NPN_GAP = -0.15
NPN_PITCH = 7.2      # output followers
U_TAIL, U_CLOCK = 1.5, 3.0
U_RISER = 1.25       # clock risers either side of the axis
U_VCC = 13.5         # vcc down to the common-mode resistor
Y_VCC_JOG = -2.0
Y_TAB = -3.7         # clock risers take the coupling caps here
Y_BIAS_TOP = -4.5

# ============================================================================
# Layers
# ============================================================================

L = {name: (number, 0) for name, number in (
    ("activ", 1), ("gatpoly", 5), ("cont", 6), ("m1", 8), ("m2", 10), ("m3", 30), ("m4", 50), ("m5", 67),
    ("tm1", 126), ("via1", 19), ("via2", 29), ("via3", 49), ("via4", 66), ("topvia1", 125))}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
KIT_NAME = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}

layout = None
top = None
cells = {}


def begin(name):
    """Start a new layout with one top cell."""
    global layout, top, cells
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells = {}
    return top


def layer(name):
    return layout.layer(*L[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=TRACK):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width=TRACK):
    box(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, x, y):
    top.shapes(layout.layer(L[name][0], 25)).insert(db.DText(text, db.DTrans(x, y)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))))


def via(x, y, bottom, top_metal, columns=1, rows=1):
    place(pcell("via_stack", b_layer=KIT_NAME[bottom], t_layer=KIT_NAME[top_metal],
                vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1), x, y)

    # Landing pads between the two ends meet the minimum metal area
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_metal)]:
        box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def shapes_of(cell, name):
    return sorted((box.to_dtype(layout.dbu) for box in
                   (poly.bbox() for poly in db.Region(cell.begin_shapes_rec(layer(name))).merged().each())),
                  key=lambda b: (b.left, b.bottom))


class Half:
    """Coordinates of one half of a divider: u from the axis, mirrored when side is -1."""

    def __init__(self, axis, side):
        self.axis, self.side = axis, side

    def x(self, u):
        return self.axis + self.side * u

    def box(self, name, u1, y1, u2, y2):
        box(name, self.x(u1), y1, self.x(u2), y2)

    def vwire(self, name, u, y1, y2, width=TRACK):
        vwire(name, self.x(u), y1, y2, width)

    def hwire(self, name, u1, u2, y, width=TRACK):
        hwire(name, self.x(u1), self.x(u2), y, width)

    def via(self, u, y, bottom, top_metal, columns=1, rows=1):
        via(self.x(u), y, bottom, top_metal, columns, rows)

    def place(self, cell, u, y):
        place(cell, self.x(u), y, self.side < 0)


# ============================================================================
# Devices with their local wiring
# ============================================================================

def mosfet(half, u, y, size, joined=True, kind="nmos"):
    """MOS PCell: sources to an M1 bar below, drains to an M2 bar across the
    middle (or each to its own via when not joined), gates to a poly bar
    above. Returns the places to connect."""
    width, length, fingers = size
    cell = pcell(kind, w=width, l=length, ng=str(fingers))
    half.place(cell, u, y)
    strips = shapes_of(cell, "m1")
    gates = shapes_of(cell, "gatpoly")
    finger = strips[0].top
    centre = [(s.left + s.right) / 2 for s in strips]

    # Sources
    for c in centre[0::2]:
        half.box("m1", u + c - 0.08, y - 1.2, u + c + 0.08, y)
    half.box("m1", u + centre[0] - 0.08, y - 1.2, u + centre[-1 if fingers % 2 == 0 else -2] + 0.08, y - 0.9)

    # Drains
    drains = centre[1::2]
    middle = y + finger / 2
    for c in drains:
        half.box("m1", u + c - 0.15, middle - 0.2, u + c + 0.15, middle + 0.2)
        half.via(u + c, middle, "m1", "m2")
    if joined:
        half.box("m2", u + drains[0] - 0.15, middle - 0.2, u + max(drains[-1] + 0.15, drains[0] + 0.35), middle + 0.2)

    # Gates
    bar = y + finger + 0.34
    first, last = u + gates[0].left - 0.1, u + gates[-1].right + 0.1
    last = max(last, first + 0.5)
    half.box("gatpoly", first, y + finger + 0.18, last, y + finger + 0.5)
    for g in gates:
        c = u + (g.left + g.right) / 2
        half.box("cont", c - 0.08, bar - 0.08, c + 0.08, bar + 0.08)
    half.box("m1", first, bar - 0.13, last, bar + 0.13)
    return {"source": y - 1.05, "drain": (u + drains[-1], middle), "drains": [u + c for c in drains],
            "gate": bar, "right": u + strips[-1].right}


def npn(half, u, y, emitters):
    """npn13G2 PCell: base M1 below, emitter M2 in the middle, collector M1 above."""
    cell = pcell("npn13G2", Nx=emitters)
    half.place(cell, u, y)
    bars = shapes_of(cell, "m1")
    base = min(bars, key=lambda b: b.bottom)
    collector = max(bars, key=lambda b: b.top)
    emitter = shapes_of(cell, "m2")[0]
    return {"base": y + (base.bottom + base.top) / 2, "collector": (u + collector.left, u + collector.right,
            y + collector.bottom, y + collector.top), "emitter": (u + emitter.left, u + emitter.right,
            y + emitter.bottom, y + emitter.top)}


def stub(half, u, y_from, y_to, from_m1=True):
    """Vertical M2 from a device pin to its channel track on M3."""
    if from_m1:
        half.via(u, y_from, "m1", "m2")
    end = 0.1 if y_from > y_to else -0.1
    half.vwire("m2", u, min(y_from + end, y_to - end * 1.5), max(y_from + end, y_to - end * 1.5))
    half.via(u, y_to, "m2", "m3")


def resistor(half, u, y, size):
    """rppd PCell with its bar along y. Returns the centres of its bottom and top contacts."""
    width, length = size
    cell = pcell("rppd", w=width, l=length, b="0")
    half.place(cell, u, y)
    contacts = shapes_of(cell, "m1")
    return y + (contacts[0].bottom + contacts[0].top) / 2, y + (contacts[-1].bottom + contacts[-1].top) / 2


def capacitor(half, u, y, size):
    """cmim PCell at its lower left corner (in u)."""
    cell = pcell("cmim", w=size[0], l=size[1])
    side = float(size[0].rstrip("u"))
    half.place(cell, u, y)
    return side


# ============================================================================
# One latch
# ============================================================================

def latch(half, size, nets):
    """Tail, clock pair, the npn13G2 row and two loads. nets maps roles to track
    names: out_p, out_n (collectors), in_1, in_2 (bases of the tracking pair),
    gate_t, gate_h (clock gates), and the local s, et, eh (eh_a and eh_b when
    the hold pair is split)."""
    split = sum(1 for role, _ in size["quad"] if role[0] == "h") == 4
    y_e = Y_SPLIT if split else Y_C
    tail = mosfet(half, U_TAIL, Y_TAIL, size["tail"])
    track = mosfet(half, U_CLOCK, Y_CLOCK, size["clock"])
    hold = mosfet(half, track["right"] + 0.66 - 0.07, Y_CLOCK, size["clock"], joined=not split)
    u_hold = track["right"] + 0.66 - 0.07

    # Tail
    stub(half, U_TAIL + 0.7, tail["gate"], Y_T["vb"])
    # The tail node leaves from the drain nearest the clock sources, so its
    # track stays short
    u_tail = min(tail["drains"], key=lambda u: abs(u - (U_CLOCK + 1.3)))
    stub(half, u_tail, tail["drain"][1], Y_T["s"], from_m1=False)

    # Clock pair
    half.box("m1", U_CLOCK + 0.07, Y_CLOCK - 1.2, hold["right"], Y_CLOCK - 0.9)
    stub(half, u_hold - 0.3, track["source"], Y_T["s"])
    stub(half, U_CLOCK + 1.0, track["gate"], Y_C[nets["gate_t"]])
    stub(half, track["drain"][0], track["drain"][1], y_e["et"], from_m1=False)
    if split:
        # Each hold drain feeds one half pair. The gate leaves beyond the
        # device, because a gate stub between the two drain stubs couples the
        # clock into the hold emitters and slows the latch.
        u_gate_hold = hold["right"] + 0.5
        half.box("m1", hold["right"] - 0.2, hold["gate"] - 0.13, u_gate_hold + 0.2, hold["gate"] + 0.13)
        stub(half, hold["drains"][0], hold["drain"][1], y_e["eh_b"], from_m1=False)
        stub(half, hold["drains"][1], hold["drain"][1], y_e["eh_a"], from_m1=False)
    else:
        u_gate_hold = u_hold + 1.0
        stub(half, hold["drain"][0], hold["drain"][1], y_e["eh"], from_m1=False)
    stub(half, u_gate_hold, hold["gate"], Y_C[nets["gate_h"]])

    # Bipolar row, from the axis: the tracking npn for in_1, the hold npns
    # with collectors on out_n, those with collectors on out_p, then the
    # tracking npn for in_2
    row, u = [], U_NPN + NPN_PSD[0]
    for role, emitters in size["quad"]:
        u -= NPN_PSD[0]
        row.append((role, npn(half, u, Y_NPN, emitters)))
        u += NPN_PSD[1] + 1.85 * (emitters - 1) + NPN_GAP
    base_net = {"t1": "in_1", "h1": "out_p", "h2": "out_n", "t2": "in_2"}
    collector_net = {"t1": "out_n", "h1": "out_n", "h2": "out_p", "t2": "out_p"}

    # Bases, halves of one device joined on Metal1
    for role in base_net:
        devices = [device for name, device in row if name == role]
        if len(devices) > 1:
            half.box("m1", devices[0]["emitter"][1], devices[0]["base"] - 0.12,
                     devices[-1]["emitter"][0], devices[0]["base"] + 0.12)
        stub(half, devices[0]["emitter"][0] + 0.4, devices[0]["base"], Y_C[nets[base_net[role]]])

    # Emitters: each tracking npn to et, the hold npns joined on Metal2 to eh.
    # The first emitter shares the clock drain's via where the two come close,
    # and in a split latch, whose hold drains rise beside it.
    first, last = row[0][1]["emitter"], row[-1][1]["emitter"]
    u_emitter = first[1] - 0.3
    if split or abs(u_emitter - track["drain"][0]) < 0.6:
        u_emitter = track["drain"][0]
    stub(half, u_emitter, Y_NPN, y_e["et"], from_m1=False)
    stub(half, last[1] - 0.3, Y_NPN, y_e["et"], from_m1=False)
    holds = [device["emitter"] for name, device in row if name[0] == "h"]
    middle = len(holds) // 2
    half.box("m2", holds[middle - 1][1] - 0.1, Y_NPN - 0.2, holds[middle][0] + 0.1, Y_NPN + 0.2)
    u_hold_emitter = (holds[middle - 1][1] + holds[middle][0]) / 2
    stub(half, u_hold_emitter, Y_NPN, y_e["eh_a" if split else "eh"], from_m1=False)

    # Split hold pair: the inner half pair is joined above on Metal2, the
    # outer one on Metal3 over it, and leaves from the emitter nearest the axis
    if split:
        u_outer = holds[0][1] - 0.3, holds[-1][0] + 0.3
        for u_via in u_outer:
            half.via(u_via, Y_NPN, "m2", "m3")
        half.hwire("m3", u_outer[0], u_outer[1], Y_NPN, width=OUTPUT)
        stub(half, u_outer[0], Y_NPN, y_e["eh_b"], from_m1=False)

    # Collectors joined on Metal1 in two groups, each to its load from the
    # gap after its first device
    for net in ("out_n", "out_p"):
        devices = [device for name, device in row if collector_net[name] == net]
        ca, cb = devices[0]["collector"], devices[-1]["collector"]
        y_low, y_high = max(d["collector"][2] for d in devices), min(d["collector"][3] for d in devices)
        half.box("m1", ca[1] - 0.1, y_low, cb[0] + 0.1, y_high)
        gap = (devices[0]["collector"][1], devices[1]["collector"][0]) if net == "out_n" else \
            (devices[-2]["collector"][1], devices[-1]["collector"][0])
        centre = sum(gap) / 2
        width, length = size["load"]
        w = float(width.rstrip("u"))
        bottom, top_contact = resistor(half, centre - w / 2,
                                       Y_VCC + 0.3 - 0.43 - float(length.rstrip("u")), size["load"])
        half.via(centre, bottom, "m1", "m4")
        half.via(centre, (y_low + y_high) / 2, "m1", "m4")
        half.vwire("m4", centre, Y_C[nets[net]] - 0.15, bottom + 0.15)
        half.via(centre, Y_C[nets[net]], "m3", "m4")

    # Local tracks end short of the axis
    far = u
    # Emitter tracks end at their last tap, since every fF there slows the
    # latch at the clock rate
    half.hwire("m3", 0.6, last[1] - 0.3 + 0.3, y_e["et"], width=OUTPUT)
    if split:
        half.hwire("m3", hold["drains"][1] - 0.3, u_hold_emitter + 0.3, y_e["eh_a"], width=OUTPUT)
        half.hwire("m3", hold["drains"][0] - 0.3, u_outer[0] + 0.3, y_e["eh_b"], width=OUTPUT)

        # The two half pairs are alike, so only labels tell their emitter
        # nodes apart in the extraction
        label("m3", nets["eh_a"], half.x(u_hold_emitter), y_e["eh_a"])
        label("m3", nets["eh_b"], half.x(u_outer[0]), y_e["eh_b"])
    else:
        half.hwire("m3", 0.6, max(u_hold_emitter, hold["drain"][0]) + 0.3, Y_C["eh"], width=OUTPUT)
    half.hwire("m3", 0.6, max(u_tail, u_hold - 0.3) + 0.5, Y_T["s"])
    return far, (U_CLOCK + 1.0, u_gate_hold)


# ============================================================================
# Clock coupling and common mode
# ============================================================================

def clock_bias(axis, size, couple_nets, gate_nets):
    """Coupling caps either side of the axis, their bias resistors, the
    common-mode replica and its cap. Returns the lowest y drawn."""
    left, right = Half(axis, -1), Half(axis, 1)
    side = float(size["couple"][0].rstrip("u"))
    y_cap = -3.0 - side

    # Clock risers from the tops of the caps to their tracks
    for half, gate in ((left, gate_nets[0]), (right, gate_nets[1])):
        capacitor(half, 2.0, y_cap, size["couple"])
        half.box("m5", U_RISER - 0.35, Y_TAB - 0.35, 2.0, Y_TAB + 0.35)
        half.via(U_RISER, Y_TAB, "m4", "m5")

    # Bias resistors under the caps, top to the clock riser, bottom to vcm
    y_bias_top = Y_BIAS_TOP
    length = float(size["bias"][1].rstrip("u"))
    for half, gate in ((left, gate_nets[0]), (right, gate_nets[1])):
        bottom, top_contact = resistor(half, 2.5, y_bias_top - length, size["bias"])
        half.via(2.75, top_contact, "m1", "m3")
        half.hwire("m3", U_RISER, 2.75, top_contact)
        half.via(U_RISER, top_contact, "m3", "m4")
        half.vwire("m4", U_RISER, top_contact - 0.15, Y_C[gate] + 0.15)
        half.via(U_RISER, Y_C[gate], "m3", "m4")
    y_vcm = bottom
    left.via(2.75, y_vcm, "m1", "m3")
    right.via(2.75, y_vcm, "m1", "m3")
    hwire("m3", axis - 2.75, axis + 2.75, y_vcm)

    # Top resistor on the axis. Its vcc comes down beside the latches and
    # not between the clock risers, which it would load by 2 fF each.
    length = float(size["top"][1].rstrip("u"))
    bottom, top_contact = resistor(right, -0.25, -3.5 - length, size["top"])
    via(axis, top_contact, "m1", "m4")
    vwire("m4", axis, top_contact - 0.15, Y_VCC_JOG + 0.15)
    via(axis, Y_VCC_JOG, "m3", "m4")
    hwire("m3", axis, right.x(U_VCC), Y_VCC_JOG)
    right.via(U_VCC, Y_VCC_JOG, "m3", "m4")
    right.vwire("m4", U_VCC, Y_VCC_JOG - 0.15, Y_VCC + 0.55)
    right.via(U_VCC, Y_VCC + 0.4, "m1", "m4")
    via(axis, bottom, "m1", "m3")
    vwire("m3", axis, min(bottom, y_vcm) - 0.15, max(bottom, y_vcm) + 0.15)
    y_low = min(bottom, y_vcm)

    # Replica diode and its resistor, right of the axis
    width, length_rep, _ = size["rep"]
    finger = float(width.rstrip("u"))
    y_rep = y_low - 0.8 - 0.34 - finger
    rep = mosfet(right, 4.0, y_rep, size["rep"])
    right.via(4.0 + 0.405, rep["gate"], "m1", "m3")
    right.via(rep["drain"][0], rep["drain"][1], "m2", "m3")
    right.box("m2", 4.0 + 0.405 - 0.2, rep["drain"][1] - 0.2, rep["drain"][0] + 0.35, rep["gate"] + 0.2)
    right.box("m3", 4.0 + 0.405 - 0.15, min(rep["drain"][1], y_vcm) - 0.15, rep["drain"][0] + 0.15, rep["gate"] + 0.15)
    right.vwire("m3", 4.0 + 0.405, rep["gate"], y_vcm)
    right.hwire("m3", 2.75, 4.0 + 0.405, y_vcm)
    length_bottom = float(size["bottom"][1].rstrip("u"))
    bottom_r, top_r = resistor(right, 6.0, rep["source"] - 0.28 - length_bottom, size["bottom"])
    right.box("m1", 4.0, rep["source"] - 0.15, 6.5, rep["source"] + 0.15)

    # Common-mode cap, left of the axis: vcm on top, vss below
    side_vcm = float(size["vcm"][0].rstrip("u"))
    y_vcm_cap = y_low - 1.5 - side_vcm
    capacitor(left, 2.0, y_vcm_cap, size["vcm"])
    left.box("tm1", 2.0 + side_vcm / 2 - 0.82, y_vcm_cap + side_vcm - 1.0, 2.0 + side_vcm / 2 + 0.82, y_low + 0.82)
    left.via(2.0 + side_vcm / 2, y_low, "m3", "tm1")
    left.hwire("m3", 0.0, 2.0 + side_vcm / 2, y_low)

    y_bottom = Y_BOTTOM
    assert y_vcm_cap - 1.5 > y_bottom and bottom_r - 1.0 > y_bottom
    left.box("m5", 2.0 + side_vcm / 2 - 0.35, y_bottom, 2.0 + side_vcm / 2 + 0.35, y_vcm_cap)
    left.via(2.0 + side_vcm / 2, y_bottom, "m1", "m5")
    right.vwire("m1", 6.25, y_bottom, bottom_r, width=0.4)
    return y_bottom, couple_nets


# ============================================================================
# Substrate taps and rails
# ============================================================================

def rails(x1, x2, y_bottom, centres):
    box("m1", x1, Y_VSS - 0.3, x2, Y_VSS + 0.3)
    box("m1", x1, Y_VCC, x2, Y_VCC + 0.8)
    box("m1", x1, y_bottom - 0.3, x2, y_bottom + 0.3)
    tap = pcell("ptap1", w="1u", l="1u")
    for x in [x1 + 1.5 + 3.0 * k for k in range(int((x2 - x1 - 3.5) / 3.0) + 1)]:
        if all(abs(x + 0.5 - c) > 2.0 for c in centres):
            place(tap, x, Y_VSS - 1.5)
            box("m1", x + 0.08, Y_VSS - 1.5, x + 0.92, Y_VSS)
        place(tap, x, y_bottom - 1.5)
        box("m1", x + 0.08, y_bottom - 1.5, x + 0.92, y_bottom)
    for x in (x1 + 0.2, x2 - 0.2):
        vwire("m1", x, y_bottom, Y_SHIELD[-1] + 0.3, width=0.4)
        for y in Y_SHIELD:
            via(x, y, "m1", "m3")
    for y in Y_SHIELD:
        hwire("m3", x1, x2, y, width=SHIELD)

    # Taps up both ends, beside the channels
    for y in [Y_VSS + 1.0 + 3.0 * k for k in range(6)]:
        place(tap, x1 + 0.5, y)
        box("m1", x1, y + 0.08, x1 + 0.6, y + 0.92)
        place(tap, x2 - 1.5, y)
        box("m1", x2 - 0.6, y + 0.08, x2, y + 0.92)


# ============================================================================
# Divider and dummy
# ============================================================================

def divider(axis, size, nets):
    left, right = Half(axis, -1), Half(axis, 1)
    far, gates = latch(left, size, nets["master"])
    latch(right, size, nets["slave"])
    for name in ("ip", "in", "qp", "qn"):
        hwire("m3", axis - far, axis + far, Y_C[name], width=OUTPUT)

    # Each clock track reaches its riser and one gate on either side
    reach = gates[0] + 0.3, gates[1] + 0.3
    hwire("m3", axis - reach[0], axis + reach[1], Y_C["gp"])
    hwire("m3", axis - reach[1], axis + reach[0], Y_C["gn"])
    y_bottom, _ = clock_bias(axis, size, None, ("gp", "gn"))
    return far, y_bottom


MASTER = {"out_p": "ip", "out_n": "in", "in_1": "qn", "in_2": "qp", "gate_t": "gp", "gate_h": "gn",
          "eh_a": "ehm_a", "eh_b": "ehm_b"}
SLAVE = {"out_p": "qp", "out_n": "qn", "in_1": "ip", "in_2": "in", "gate_t": "gn", "gate_h": "gp",
         "eh_a": "ehs_a", "eh_b": "ehs_b"}


# ============================================================================
# Output followers
# ============================================================================

def follower(half, u, base, emitter):
    """npn13G2 follower on the base track, its tail right under the emitter,
    one Metal2 line from both to the emitter track."""
    device = npn(half, u, Y_NPN, 1)
    stub(half, device["emitter"][0] + 0.4, device["base"], Y_C[base])
    c = device["collector"]
    half.box("m1", c[0] + 0.6, c[2], c[0] + 1.2, Y_VCC)
    u_emitter = device["emitter"][1] - 0.3
    tail = mosfet(half, u_emitter - 1.03, Y_TAIL, FOLLOWER)
    stub(half, u_emitter - 1.03 + 0.3, tail["gate"], Y_T["vb"])
    stub(half, u_emitter, tail["drain"][1], Y_C[emitter], from_m1=False)
    half.vwire("m2", u_emitter, Y_C[emitter], Y_NPN)
    half.hwire("m3", u - 1.0, u + 1.5, Y_C[emitter])


# ============================================================================
# Output
# ============================================================================

def finish(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    top.flatten(True)

    # The taps' sub! texts would name an unrelated net in the extraction. The
    # kit's deck reads the other device texts, so they stay.
    for number in (40, 63):
        texts = top.shapes(layout.layer(number, 0))
        for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string == "sub!"]:
            texts.erase(shape)
    layout.write(path)
    print(f"wrote {os.path.normpath(path)}")
