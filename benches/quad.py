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

from dolac import measure, netlist, oscillator, spice  # noqa: E402

F_VCO        = 16e9
BAND         = 16
VCTRL        = 0.6
L_SIDE       = 0.175e-9     # half of the 0.35 nH differential coil
Q_TANK       = 10
C_DIVIDER    = 20e-15       # divq clock input, subtracted from the tank capacitor
SERIALIZER   = 60e-15       # serializer clock input, per side
OUTPUT_WIRE  = 6e-15        # wire estimate, 40 um of Metal5 from obuf to the serializer
NEXT_INPUT   = 20e-15       # cml2cmos input behind the second div2, per side

STEP         = 0.5e-12      # 1 ps leaves the phase drifting by 0.1 deg a ns
START_STEP   = 1.25e-12
START_RUN    = 0.8e-9       # runs that show the common-mode rise
EARLY        = (0.5e-9, 0.8e-9)
START        = 0.8e-9
STOP         = 1.8e-9       # halves of one 2 GHz period, whose load pattern they must hold whole
LATE         = 1.0e-9       # both ends of the window move this much in a second run
SETTLED_DEG  = 0.05         # phase change allowed between the window halves
MIN_RISE     = 2e-3        # a smaller rise keeps the first start value

OSC_SETTLE   = 2.0e-9
OSC_DWELL    = 1.3e-9
OSC_MEASURE  = 0.6e-9
OSC_SETTLED  = 0.005        # amplitude change allowed between the window halves

CHECKED = ("xdivq", "xdiv2", "xobuf_i", "xobuf_q")
DIVIDERS = (("xdiv2", "ap", "an", 4), ("xnext", "bp", "bn", 8),
            ("the Q dummy of divq", "xdivq.dop", "xdivq.don", 4))

# The clock common mode of each div2 and of the Q dummy rises by 10 to 20 mV as
# the tank rings up and bleeds back through its replica over 5 ns and more.
# Those nodes start short of rest, so that they sit at rest once the tank has
# rung up, because at slow a div2 miscounts while its common mode is still
# high. The divq common mode settles within 1 ns and is left alone.
BIAS_NODES = {"xdivq": ("divq", "dvcm"), "xdiv2": ("div2", "vcm"), "xnext": ("div2", "vcm")}


class Unsettled(spice.SpiceError):
    """A figure that still moves, or a divider that miscounts, within the timed window."""


# ============================================================================
# Deck
# ============================================================================

def deck(corner, tank_peak, stop, preset=None, step=STEP):
    c_tank = 1 / ((2 * np.pi * F_VCO) ** 2 * L_SIDE) - C_DIVIDER
    r_tank = Q_TANK * 2 * np.pi * F_VCO * L_SIDE
    drive = tank_peak / r_tank

    # Both outputs of divq start level, because an offset held at the start
    # charges the div2 coupling caps unevenly and takes 1 ns to bleed off.
    held = {node: corner.vcc - 0.15 for node in ("ip", "in", "qp", "qn")}
    held.update(preset or {})
    return f"""
* Supplies
vcc_divq  vcc_divq  0  {{vcc}}
vcc_div2  vcc_div2  0  {{vcc}}
vcc_next  vcc_next  0  {{vcc}}
vcc_obi   vcc_obi   0  {{vcc}}
vcc_obq   vcc_obq   0  {{vcc}}
vcc_tank  vcc_tank  0  {{vcc}}
vcc_bias  vcc_bias  0  {{vcc}}
vdd_bias  vdd_bias  0  {{vdd}}

* Bias block, with the pump and amplitude-loop inputs as diodes
xbias     vdd_bias ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc_bias vdd_bias 0 bias
xcp_in    ib_cp  ib_cp  0 0 sg13_lv_nmos w=2u l=1u
xaac_in   ib_aac ib_aac 0 0 sg13_lv_nmos w=2u l=1u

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
cwoip     oip 0 {OUTPUT_WIRE}
cwoin     oin 0 {OUTPUT_WIRE}
cwoqp     oqp 0 {OUTPUT_WIRE}
cwoqn     oqn 0 {OUTPUT_WIRE}

.ic {" ".join(f"v({node})={value:.5f}" for node, value in held.items())}
.tran {step} {stop}
"""


# ============================================================================
# Figures
# ============================================================================

def window(result, name, start=START):
    t = result["time"]
    keep = t >= start
    return result[name][keep]


def stress(result, devices, start=START):
    """Headroom: HBT Vce and base-collector bias, NMOS Vds and terminal stress."""
    size = np.count_nonzero(result["time"] >= start)
    v = lambda node: np.zeros(size) if node == "0" else window(result, f"v({node})", start)
    vce, vbc, clock_vds, tail_vds, mos_peak = [], [], [], [], []
    for _, model, nets in devices:
        volts = [v(net) for net in nets]
        if model == "npn13g2":
            collector, base, emitter, _ = volts
            vce.append(np.min(collector - emitter))
            vbc.append(np.max(base - collector))
            continue
        mos_peak += [np.max(np.abs(volts[i] - volts[j])) for i in range(4) for j in range(i + 1, 4)]
        if model != "sg13_lv_nmos":
            continue
        gate = nets[1]
        if gate == "vb_cml":
            tail_vds.append(measure.vds_min(volts[0], volts[2]))
        elif gate not in (nets[0], nets[2]):
            clock_vds.append(measure.vds_min(volts[0], volts[2]))
    if not (vce and clock_vds and tail_vds):
        raise spice.SpiceError("no devices found in the checked blocks")
    return {"hbt_vce_min_v": min(vce), "hbt_vbc_max_v": max(vbc),
            "clock_vds_min_v": min(clock_vds), "tail_vds_min_v": min(tail_vds),
            "mos_terminal_max_v": max(mos_peak)}


def input_capacitance(result, start=START):
    """Effective clock-input capacitance per side at the fundamental."""
    t = result["time"]
    periods = int((t[-1] - start) * F_VCO)
    if periods < 4:
        raise spice.SpiceError("too few clock periods to weigh the input current")
    end = start + periods / F_VCO
    span = (t >= start) & (t <= end)
    values = []
    for side in ("p", "n"):
        current = result[f"i(vsense_{side})"][span]
        voltage = result[f"v(c{side})"][span]
        phasor = np.exp(-2j * np.pi * F_VCO * t[span])
        i1 = np.trapezoid(current * phasor, t[span])
        v1 = np.trapezoid(voltage * phasor, t[span])
        values.append((i1 / v1).imag / (2 * np.pi * F_VCO))
    return float(np.mean(values))


def phase_settled(t, i_out, q_out, start=START, stop=STOP):
    """Phase over start..stop, after checking that its two halves agree."""
    middle = 0.5 * (start + stop)
    early = t <= middle
    first = measure.phase_deg(t[early], i_out[early], q_out[early], start=start)
    second = measure.phase_deg(t, i_out, q_out, start=middle)
    if abs(second - first) > SETTLED_DEG:
        raise Unsettled(f"the quadrature still moves {second - first:+.3f} deg "
                        f"between the halves of {start * 1e9:g} to {stop * 1e9:g} ns")
    return measure.phase_deg(t, i_out, q_out, start=start)


def divider_check(result, f_in, start):
    """Each div2 and the Q dummy toggle at their clock over the window."""
    t = result["time"]
    # Clock feedthrough can put a short glitch across zero on a div2 output at
    # the slow corner, so edges closer than half an output period are merged.
    for stage, p, n, ratio in DIVIDERS:
        if f"v({p})" not in result.vectors:
            print(f"note: {p} is not in the netlist, so {stage} is not checked")
            continue
        edges = measure.crossings(t, result[f"v({p})"] - result[f"v({n})"], start=start)
        kept = []
        for edge in edges:
            if not kept or edge - kept[-1] > 0.5 * ratio / f_in:
                kept.append(edge)
        if len(kept) < 2:
            raise Unsettled(f"{stage} output does not toggle")
        f_stage = (len(kept) - 1) / (kept[-1] - kept[0])
        if abs(f_in / f_stage - ratio) > 0.02 * ratio:
            raise Unsettled(f"{stage} does not divide: {f_stage:.4g} Hz from {f_in:.4g} Hz")


# ============================================================================
# Start
# ============================================================================

def bias_preset(corner, tank_peak, cells):
    """Start values of the clock common-mode nodes that hold them at rest once the tank has rung up.

    A run from rest gives the rise, a run started short of rest by it gives the
    node's gain, and the secant through the two sets the start value.
    """
    nodes = []
    for instance, (cell, node) in BIAS_NODES.items():
        if node in {net for device in cells[cell].devices for net in device.nodes}:
            nodes.append(f"{instance}.{node}")
        else:
            print(f"note: {cell} has no node {node}, so {instance} starts from rest")
    if not nodes:
        return {}

    def means(name, preset):
        result = spice.run(name, deck(corner, tank_peak, START_RUN, preset, START_STEP),
                           save=[f"v({node})" for node in nodes])
        t = result["time"]
        chosen = (t >= EARLY[0]) & (t <= EARLY[1])
        return result, {node: float(np.mean(result[f"v({node})"][chosen])) for node in nodes}

    rest_run, rest_means = means("quad_rest", {})
    rest = {node: float(rest_run[f"v({node})"][0]) for node in nodes}
    first = {node: measure.start_preset(rest_run["time"], rest_run[f"v({node})"], EARLY)
             for node in nodes}
    _, first_means = means("quad_first", first)
    try:
        return {node: measure.preset_step(rest[node], (rest[node], rest_means[node]),
                                          (first[node], first_means[node]),
                                          resolution=MIN_RISE)
                for node in nodes}
    except ValueError as error:
        raise spice.SpiceError(f"clock common-mode preset: {error}") from None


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


def analyse(result, devices, start, stop):
    """Figures of one run over start..stop; Unsettled when they still move there."""
    t = result["time"]
    i_out = result["v(oip)"] - result["v(oin)"]
    q_out = result["v(oqp)"] - result["v(oqn)"]
    i_core = result["v(ip)"] - result["v(in)"]
    q_core = result["v(qp)"] - result["v(qn)"]
    f_in = measure.frequency(t, result["v(cp)"] - result["v(cn)"], start=start)
    f_out = measure.frequency(t, i_out, start=start)
    if abs(f_in / f_out - 2) > 0.01:
        raise spice.SpiceError(f"divq does not divide by 2: {f_in:.4g} Hz in, {f_out:.4g} Hz out")
    divider_check(result, f_in, start)

    phase = phase_settled(t, i_out, q_out, start, stop)
    figures = {
        "err_deg":        measure.quadrature_error_deg(t, i_out, q_out, start=start),
        "phase_deg":      phase,
        "divq_err_deg":   measure.quadrature_error_deg(t, i_core, q_core, start=start),
        "f_out_ghz":      f_out / 1e9,
    }

    current = lambda source: -float(np.mean(window(result, f"i({source})", start))) * 1e3
    figures["divq_ma"] = current("vcc_divq")
    figures["div2_ma"] = current("vcc_div2")
    figures["obuf_i_ma"] = current("vcc_obi")
    figures["obuf_q_ma"] = current("vcc_obq")
    swings = [np.ptp(window(result, f"v({n})", start)) * 1e3 for n in ("oip", "oin", "oqp", "oqn")]
    figures["obuf_swing_mv"] = min(swings)
    figures["cin_ff"] = input_capacitance(result, start) * 1e15
    tank = window(result, "v(cp)", start)
    figures["clock_peak_v"] = float(np.max(tank) - np.mean(tank))
    figures.update(stress(result, devices, start))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Quadrature of divq with its loads.")
    parser.add_argument("--statistics", metavar="FOLDER",
                        help="summarise the mismatch samples of an earlier sim run instead")
    parser.add_argument("--tank-peak", type=float, metavar="VOLTS",
                        help="drive the tank-like source to this peak a side instead of the "
                             "oscillator's own amplitude")
    args = parser.parse_args()
    if args.statistics:
        statistics(args.statistics)
        return

    corner = spice.corner()
    cells = netlist.subcircuits(corner.netlist.read_text())
    needed = {"bias", "divq", "div2", "obuf"}
    if args.tank_peak is None:
        needed |= {"vco", "coil", "aac"}
    missing = needed - set(cells)
    if missing:
        raise spice.SpiceError("netlist lacks " + ", ".join(sorted(missing)))

    # Tank amplitude of the oscillator at this corner and sample, or the one asked for
    if args.tank_peak is None:
        tank_peak = oscillator.settled_point(BAND, VCTRL, OSC_SETTLE, OSC_DWELL, OSC_MEASURE,
                                             OSC_SETTLED, corner).amplitude
    elif 0 < args.tank_peak < 1:
        tank_peak = args.tank_peak
    else:
        raise spice.SpiceError(f"tank peak {args.tank_peak} V is not between 0 and 1 V")
    preset = bias_preset(corner, tank_peak, cells)
    placed = [p for p in netlist.instances(deck(corner, tank_peak, STOP), cells)
              if p[0] in CHECKED]
    if len(placed) != len(CHECKED):
        raise spice.SpiceError("the deck places only " + ", ".join(p[0] for p in placed))
    devices = netlist.terminals(cells, placed)

    nodes = {net for _, _, nets in devices for net in nets} - {"0"}
    save = sorted(f"v({n})" for n in nodes | {"cp", "cn", "ip", "in", "qp", "qn",
                                                "oip", "oin", "oqp", "oqn",
                                                "ap", "an", "bp", "bn"})
    save += [f"i({s})" for s in ("vcc_divq", "vcc_div2", "vcc_obi", "vcc_obq",
                                 "vsense_p", "vsense_n")]
    windows = ((START, STOP), (START + LATE, STOP + LATE))
    for start, stop in windows:
        body = deck(corner, tank_peak, stop, preset)
        try:
            figures = analyse(spice.run("quad", body, save=save), devices, start, stop)
            break
        except Unsettled as error:
            if stop == windows[-1][1]:
                raise
            print(f"note: {error}, so the run is made again to {stop + LATE:.3g} s")
    figures["osc_amplitude_v"] = tank_peak
    spice.report(figures)


if __name__ == "__main__":
    main()
