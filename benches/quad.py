#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quad.py  quadrature, currents and headroom of divq with its loads
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import measure, spice  # noqa: E402

F_VCO        = 16e9
TANK_PEAK    = 0.6          # V peak per side at the tank
L_SIDE       = 0.175e-9     # half of the 0.35 nH differential coil
Q_TANK       = 10
C_DIVIDER    = 20e-15       # divq clock input, subtracted from the tank capacitor
SERIALIZER   = 60e-15       # serializer clock input, per side
NEXT_INPUT   = 20e-15       # cml2cmos input behind the second div2, per side

STEP         = 0.5e-12
STOP         = 3.5e-9
START        = 2.0e-9

INSTANCES = {"xdivq": "divq", "xdiv2": "div2", "xnext": "div2",
             "xobuf_i": "obuf", "xobuf_q": "obuf"}
CHECKED = ("xdivq", "xdiv2", "xobuf_i", "xobuf_q")


# ============================================================================
# Devices of the checked blocks
# ============================================================================

def subcircuits(text):
    """Ports and kit devices of each subcircuit in a netlist."""
    cells, name = {}, None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                           "hbt": [], "mos": []}
        elif head == ".ends":
            name = None
        elif name and head.startswith("x") and len(words) > 5:
            model = words[5].lower()
            nodes = [w.lower() for w in words[1:5]]
            if model == "npn13g2":
                cells[name]["hbt"].append((head, nodes))
            elif model == "sg13_lv_nmos":
                cells[name]["mos"].append((head, nodes))
    return cells


def net(instance, cell, node, ports_of):
    """Bench net of a node inside an instance."""
    ports = ports_of[instance]
    if node in cell["ports"]:
        return ports[cell["ports"].index(node)]
    return f"{instance}.{node}"


# ============================================================================
# Deck
# ============================================================================

def deck(corner):
    c_tank = 1 / ((2 * np.pi * F_VCO) ** 2 * L_SIDE) - C_DIVIDER
    r_tank = Q_TANK * 2 * np.pi * F_VCO * L_SIDE
    drive = TANK_PEAK / r_tank
    return f"""
* Supplies and vb_cml reference
vcc_divq  vcc_divq  0  {{vcc}}
vcc_div2  vcc_div2  0  {{vcc}}
vcc_next  vcc_next  0  {{vcc}}
vcc_obi   vcc_obi   0  {{vcc}}
vcc_obq   vcc_obq   0  {{vcc}}
vcc_tank  vcc_tank  0  {{vcc}}
iref      vcc_tank  vb_cml  100u
xref      vb_cml vb_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* Tank-like source: parallel RLC per side, driven by antiphase currents
ltp       vcc_tank  tp  {L_SIDE}
ltn       vcc_tank  tn  {L_SIDE}
rtp       vcc_tank  tp  {r_tank}
rtn       vcc_tank  tn  {r_tank}
ctp       tp  0  {c_tank}
ctn       tn  0  {c_tank}
itp       tp  0  dc 0 sin(0 {drive} {F_VCO} 0 0 0)
itn       tn  0  dc 0 sin(0 {drive} {F_VCO} 0 0 180)
vsense_p  tp  cp  0
vsense_n  tn  cn  0

* Divider and its loads
xdivq     cp cn ip in qp qn vb_cml vcc_divq 0 divq
xdiv2     ip in ap an vb_cml vcc_div2 0 div2
xnext     ap an bp bn vb_cml vcc_next 0 div2
cbp       bp 0 {NEXT_INPUT}
cbn       bn 0 {NEXT_INPUT}
xobuf_i   ip in oip oin vb_cml vcc_obi 0 obuf
xobuf_q   qp qn oqp oqn vb_cml vcc_obq 0 obuf
coip      oip 0 {SERIALIZER}
coin      oin 0 {SERIALIZER}
coqp      oqp 0 {SERIALIZER}
coqn      oqn 0 {SERIALIZER}

.ic v(ip)={corner.vcc} v(in)={corner.vcc - 0.3} v(qp)={corner.vcc - 0.15} v(qn)={corner.vcc - 0.15}
.tran {STEP} {STOP}
"""


# ============================================================================
# Figures
# ============================================================================

def window(result, name):
    t = result["time"]
    keep = t >= START
    return result[name][keep]


def stress(result, cells, ports_of):
    """R6 headroom: HBT Vce and base-collector bias, NMOS Vds and terminal stress."""
    v = lambda node: 0.0 if node == "0" else window(result, f"v({node})")
    vce, vbc, clock_vds, tail_vds, mos_peak = [], [], [], [], []
    for instance in CHECKED:
        cell = cells[INSTANCES[instance]]
        for _, (c, b, e, _bn) in cell["hbt"]:
            vc, vb, ve = (v(net(instance, cell, n, ports_of)) for n in (c, b, e))
            vce.append(np.min(vc - ve))
            vbc.append(np.max(vb - vc))
        for _, nodes in cell["mos"]:
            d, g, s, b = (net(instance, cell, n, ports_of) for n in nodes)
            vd, vg, vs, vbulk = v(d), v(g), v(s), v(b)
            terminals = [np.broadcast_to(x, np.shape(vd)) for x in (vd, vg, vs, vbulk)]
            for i in range(4):
                for j in range(i + 1, 4):
                    mos_peak.append(np.max(np.abs(terminals[i] - terminals[j])))
            if g == "vb_cml":
                tail_vds.append(np.min(vd - vs))
            elif d != g:
                clock_vds.append(np.min(vd - vs))
    if not (vce and clock_vds and tail_vds):
        raise spice.SpiceError("no devices found in the checked blocks")
    return {"hbt_vce_min_v": min(vce), "hbt_vbc_max_v": max(vbc),
            "clock_vds_min_v": min(clock_vds), "tail_vds_min_v": min(tail_vds),
            "mos_terminal_max_v": max(mos_peak)}


def input_capacitance(result):
    """Effective clock-input capacitance per side at the fundamental."""
    t = result["time"]
    periods = int((t[-1] - START) * F_VCO)
    if periods < 4:
        raise spice.SpiceError("too few clock periods to weigh the input current")
    end = START + periods / F_VCO
    span = (t >= START) & (t <= end)
    values = []
    for side in ("p", "n"):
        current = result[f"i(vsense_{side})"][span]
        voltage = result[f"v(c{side})"][span]
        phasor = np.exp(-2j * np.pi * F_VCO * t[span])
        i1 = np.trapezoid(current * phasor, t[span])
        v1 = np.trapezoid(voltage * phasor, t[span])
        values.append((i1 / v1).imag / (2 * np.pi * F_VCO))
    return float(np.mean(values))


# ============================================================================
# Mismatch statistics
# ============================================================================

def statistics(folder):
    """Mean, sigma and worst of the quadrature over the sample runs in a sim folder.

    Each sample folder holds the command.log that the sign-off runner kept. A sample
    without a phase figure counts as a failure and makes the summary exit non-zero.
    """
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if not logs:
        raise spice.SpiceError(f"no sample runs under {folder}")
    phases, failed = [], []
    for log in logs:
        match = re.search(r"^phase_deg = (\S+)$", log.read_text(), re.MULTILINE)
        if match:
            phases.append(float(match.group(1)))
        else:
            failed.append(log.parent.name)
    phases = np.array(phases)
    if phases.size < 2:
        raise spice.SpiceError(f"only {phases.size} of {len(logs)} samples measured")
    print(f"samples = {len(logs)}")
    print(f"failed = {len(failed)}")
    print(f"phase_mean_deg = {phases.mean():.6g}")
    print(f"systematic_deg = {abs(phases.mean() + 90):.6g}")
    print(f"sigma_deg = {phases.std(ddof=1):.6g}")
    print(f"err_worst_deg = {np.max(np.abs(phases + 90)):.6g}")
    if failed:
        raise spice.SpiceError("no figure from " + ", ".join(failed))


def main():
    parser = argparse.ArgumentParser(description="Quadrature of divq with its loads.")
    parser.add_argument("--statistics", metavar="FOLDER",
                        help="summarise the mismatch samples of an earlier sim run instead")
    args = parser.parse_args()
    if args.statistics:
        statistics(args.statistics)
        return

    corner = spice.corner()
    text = corner.netlist.read_text()
    cells = subcircuits(text)
    missing = {"divq", "div2", "obuf"} - set(cells)
    if missing:
        raise spice.SpiceError("netlist lacks " + ", ".join(sorted(missing)))

    body = deck(corner)
    ports_of = {}
    for line in body.splitlines():
        words = line.split()
        if words and words[0] in INSTANCES:
            ports_of[words[0]] = words[1:-1]

    nodes = set()
    for instance in CHECKED:
        cell = cells[INSTANCES[instance]]
        for _, device_nodes in cell["hbt"] + cell["mos"]:
            nodes.update(net(instance, cell, n, ports_of) for n in device_nodes)
    nodes.discard("0")
    save = sorted(f"v({n})" for n in nodes | {"cp", "cn", "ip", "in", "qp", "qn",
                                                "oip", "oin", "oqp", "oqn",
                                                "ap", "an", "bp", "bn"})
    save += [f"i({s})" for s in ("vcc_divq", "vcc_div2", "vcc_obi", "vcc_obq",
                                 "vsense_p", "vsense_n")]
    result = spice.run("quad", body, save=save)

    t = result["time"]
    i_out = result["v(oip)"] - result["v(oin)"]
    q_out = result["v(oqp)"] - result["v(oqn)"]
    i_core = result["v(ip)"] - result["v(in)"]
    q_core = result["v(qp)"] - result["v(qn)"]
    f_in = measure.frequency(t, result["v(cp)"] - result["v(cn)"], start=START)
    f_out = measure.frequency(t, i_out, start=START)
    if abs(f_in / f_out - 2) > 0.01:
        raise spice.SpiceError(f"divq does not divide by 2: {f_in:.4g} Hz in, {f_out:.4g} Hz out")

    # Clock feedthrough can put a short glitch across zero on a div2 output at
    # the slow corner, so edges closer than half an output period are merged.
    for stage, (p, n), ratio in (("xdiv2", ("ap", "an"), 4), ("xnext", ("bp", "bn"), 8)):
        edges = measure.crossings(t, result[f"v({p})"] - result[f"v({n})"], start=START)
        kept = []
        for edge in edges:
            if not kept or edge - kept[-1] > 0.5 * ratio / f_in:
                kept.append(edge)
        if len(kept) < 2:
            raise spice.SpiceError(f"{stage} output does not toggle")
        f_stage = (len(kept) - 1) / (kept[-1] - kept[0])
        if abs(f_in / f_stage - ratio) > 0.02 * ratio:
            raise spice.SpiceError(f"{stage} does not divide: {f_stage:.4g} Hz from {f_in:.4g} Hz")

    phase = measure.phase_deg(t, i_out, q_out, start=START)
    figures = {
        "err_deg":        measure.quadrature_error_deg(t, i_out, q_out, start=START),
        "phase_deg":      phase,
        "divq_err_deg":   measure.quadrature_error_deg(t, i_core, q_core, start=START),
        "f_out_ghz":      f_out / 1e9,
    }

    current = lambda source: -float(np.mean(window(result, f"i({source})"))) * 1e3
    figures["divq_ma"] = current("vcc_divq")
    figures["div2_ma"] = current("vcc_div2")
    figures["obuf_i_ma"] = current("vcc_obi")
    figures["obuf_q_ma"] = current("vcc_obq")
    swings = [np.ptp(window(result, f"v({n})")) * 1e3 for n in ("oip", "oin", "oqp", "oqn")]
    figures["obuf_swing_mv"] = min(swings)
    figures["cin_ff"] = input_capacitance(result) * 1e15
    tank = window(result, "v(cp)")
    figures["clock_peak_v"] = float(np.max(tank) - np.mean(tank))

    for key, value in stress(result, cells, ports_of).items():
        figures[key] = value
    spice.report(figures)


if __name__ == "__main__":
    main()
