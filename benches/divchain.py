#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divchain.py  count, speed and stress of the feedback divider chain
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import measure, netlist, oscillator, spice  # noqa: E402

F_NOMINAL    = 16e9
ROW_PEAK     = 0.3          # V peak per side, open circuit, as the fmax row defines it
WINDOW_LOW   = 0.28         # V peak per side at the tank, lowest of the amplitude window
BAND         = 16
VCTRL        = 0.6
L_SIDE       = 0.175e-9     # half of the 0.35 nH differential coil
Q_TANK       = 10
DIVQ_INPUT   = 20e-15       # divq clock input per side, for the drive at the tank node
SERIALIZER   = 60e-15       # serializer clock input, per side
PFD_INPUT    = 4e-15        # fb gates of the pfd
RATIO        = 32

POINTS       = 40           # time steps a period of the input
SETTLE       = 1.5e-9
OUTPUT_EDGES = 3

ROW_START    = 24e9         # between the corners' fmax, to keep the search short
LOW_START    = 20e9
COARSE_STEP  = 2e9
COARSE_LIMIT = 40e9
FLOOR        = 8e9
MAX_RUNS     = 16           # each search
WORKERS      = 2

NODESET = """
.nodeset v(ip)={vcc-0.1} v(in)={vcc-0.1} v(qp)={vcc-0.1} v(qn)={vcc-0.1}
.nodeset v(xdiv2a.sp)={vcc-0.1} v(xdiv2a.sn)={vcc-0.1} v(xdiv2b.sp)={vcc-0.1} v(xdiv2b.sn)={vcc-0.1}
"""

CML = ("xdivq", "xdiv2a", "xdiv2b", "xobuf_i", "xobuf_q")
CMOS = ("xconv", "xfbdiv", "xcountdiv")
SUPPLIES = ("vvcc_divq", "vvcc_div2", "vvcc_obuf", "vvdd_conv", "vvdd_div", "vvdd_load")
TRACE = ["cp", "cn", "ip", "in", "ap", "an", "bp", "bn", "ck", "xfbdiv.c2", "fb", "vb_cml"]


# ============================================================================
# Deck
# ============================================================================

def source_peak(tank_peak, frequency):
    """Open-circuit sine that gives tank_peak on the divq input behind the tank's loss."""
    return tank_peak * abs(1 + 2j * np.pi * frequency * r_source() * DIVQ_INPUT)


def r_source():
    return Q_TANK * 2 * np.pi * F_NOMINAL * L_SIDE


def deck(frequency, peak, stop, nodeset):
    step = 1 / (POINTS * frequency)
    return f"""
* Supplies
vvcc_bias vcc_bias  0  {{vcc}}
vvdd_bias vdd_bias  0  {{vdd}}
vvcc_divq vcc_divq  0  {{vcc}}
vvcc_div2 vcc_div2  0  {{vcc}}
vvcc_obuf vcc_obuf  0  {{vcc}}
vvcc_conv vcc_conv  0  {{vcc}}
vvdd_conv vdd_conv  0  {{vdd}}
vvdd_div  vdd_div   0  {{vdd}}
vvdd_load vdd_load  0  {{vdd}}

* Bias block, with the pump and amplitude-loop inputs as diodes
xbias     vdd_bias ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc_bias vdd_bias 0 bias
xcp_in    ib_cp  ib_cp  0 0 sg13_lv_nmos w=2u l=1u
xaac_in   ib_aac ib_aac 0 0 sg13_lv_nmos w=2u l=1u

* Tank drive, its loss resistance as the source impedance
vsp       sp  0  dc {{vcc}} sin({{vcc}} {peak:.5f} {frequency} 0 0 0)
vsn       sn  0  dc {{vcc}} sin({{vcc}} {peak:.5f} {frequency} 0 0 180)
rsp       sp  cp  {r_source():.1f}
rsn       sn  cn  {r_source():.1f}

* Divider chain
xdivq     cp cn ip in qp qn vb_cml vcc_divq 0 divq
xobuf_i   ip in oip oin vb_cml vcc_obuf 0 obuf
xobuf_q   qp qn oqp oqn vb_cml vcc_obuf 0 obuf
xdiv2a    ip in ap an vb_cml vcc_div2 0 div2
xdiv2b    ap an bp bn vb_cml vcc_div2 0 div2
xconv     bp bn ck vb_cml vcc_conv vdd_conv 0 cml2cmos
xfbdiv    ck fb vdd_div 0 tspc4

* Loads: serializer inputs, pfd and the logic clock divider
coip      oip 0 {SERIALIZER}
coin      oin 0 {SERIALIZER}
coqp      oqp 0 {SERIALIZER}
coqn      oqn 0 {SERIALIZER}
cpfd      fb  0 {PFD_INPUT}
xcountdiv fb fbclk vdd_load 0 tspc4

* The TSPC stages hold their state on floating nodes, and the operating point
* fails unless their clock and output are pinned low while it is solved.
.ic v(ck)=0 v(fb)=0 v(fbclk)=0
{NODESET if nodeset else ""}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
"""


def stop_time(frequency):
    return SETTLE + (OUTPUT_EDGES + 0.5) * RATIO / frequency


def chain(corner_):
    """Cells of the netlist, the chain's placed instances and their kit devices."""
    cells = netlist.subcircuits(corner_.netlist.read_text())
    missing = {"vco", "coil", "aac", "bias", "divq", "div2", "cml2cmos", "tspc4", "obuf"} - set(cells)
    if missing:
        raise spice.SpiceError("netlist lacks " + ", ".join(sorted(missing)))
    placed = [p for p in netlist.instances(deck(F_NOMINAL, ROW_PEAK, 1e-9, False), cells)
              if p[0] in CML + CMOS]
    if len(placed) != len(CML + CMOS):
        raise spice.SpiceError("the deck places only " + ", ".join(p[0] for p in placed))
    return placed, netlist.terminals(cells, placed)


def simulate(name, frequency, peak, save, corner_):
    """One chain run, retried from a nodeset when the operating point fails."""
    try:
        return spice.run(name, deck(frequency, peak, stop_time(frequency), False),
                         save=save, corner_=corner_)
    except spice.SpiceError as error:
        if "operating point" not in str(error):
            raise
    return spice.run(name, deck(frequency, peak, stop_time(frequency), True),
                     save=save, corner_=corner_)


# ============================================================================
# Division check
# ============================================================================

def output_periods(result, frequency, vdd):
    """Each fb period after the settling time, in input periods."""
    t = result["time"]
    clock = measure.crossings(t, result["v(cp)"] - result["v(cn)"], 0.0, True, SETTLE)
    if clock.size < RATIO:
        raise spice.SpiceError(f"{clock.size} input cycles at {frequency / 1e9:.2f} GHz, "
                               "the source did not reach the divider")
    edges = measure.crossings(t, result["v(fb)"], vdd / 2, True, SETTLE)
    return np.diff(edges) * frequency


def divides(periods):
    """Every output period lasts 32 input periods, within half an input period."""
    # The chain delay still drifts by a few picoseconds a period while its biases
    # settle, so cycle counts between edges can read 31 and 33 on a correct chain.
    return periods.size >= OUTPUT_EDGES - 1 and bool(np.all(np.abs(periods - RATIO) < 0.5))


# ============================================================================
# Figures at the chip's levels
# ============================================================================

def duty_pct(t, x, level, start):
    rising = measure.crossings(t, x, level, True, start)
    falling = measure.crossings(t, x, level, False, start)
    if rising.size < 3:
        raise spice.SpiceError("too few converter edges for a duty cycle")
    falling = falling[falling > rising[0]]
    cycles = min(rising.size - 1, falling.size)
    high = falling[:cycles] - rising[:cycles]
    period = np.diff(rising[:cycles + 1])
    if np.any(high <= 0) or np.any(high >= period):
        raise spice.SpiceError("converter edges out of order")
    return float(100 * np.mean(high / period))


def pair_peak(volts):
    """Largest voltage between any two of a device's terminals over the window."""
    return max(float(np.max(np.abs(volts[i] - volts[j])))
               for i in range(len(volts)) for j in range(i + 1, len(volts)))


def stress(result, devices):
    """Headroom of the CML stages and the largest LV MOS terminal pair of each group."""
    t = result["time"]
    keep = t >= SETTLE
    zero = np.zeros(np.count_nonzero(keep))
    v = lambda net: zero if net == "0" else result[f"v({net})"][keep]
    vce, vbc, clock_vds, tail_vds = [], [], [], []
    groups = {"cml": [], "cml2cmos": [], "tspc4": []}
    worst = (0.0, "")
    for name, model, nets in devices:
        instance = name.split(".")[0]
        volts = [v(net) for net in nets]
        if model == "npn13g2":
            vce.append(np.min(volts[0] - volts[2]))
            vbc.append(np.max(volts[1] - volts[0]))
            continue
        peak = pair_peak(volts)
        group = "cml" if instance in CML else ("cml2cmos" if instance == "xconv" else "tspc4")
        groups[group].append(peak)
        worst = max(worst, (peak, name))
        if group == "cml" and model == "sg13_lv_nmos":
            if nets[1] == "vb_cml":
                tail_vds.append(np.min(volts[0] - volts[2]))
            elif nets[0] != nets[1]:
                clock_vds.append(np.min(volts[0] - volts[2]))
    if not (vce and clock_vds and tail_vds) or not all(groups.values()):
        raise spice.SpiceError("devices missing from the netlist of the chain")
    print(f"note: largest LV terminal pair {worst[0]:.3f} V at {worst[1]}")
    return {"hbt_vce_min_v":      float(min(vce)),
            "hbt_vbc_max_v":      float(max(vbc)),
            "clock_vds_min_v":    float(min(clock_vds)),
            "tail_vds_min_v":     float(min(tail_vds)),
            "cml_mos_max_v":      max(groups["cml"]),
            "cml2cmos_mos_max_v": max(groups["cml2cmos"]),
            "tspc4_mos_max_v":    max(groups["tspc4"]),
            "lv_peak_v":          worst[0]}


def timing(result, vdd):
    t = result["time"]
    half = vdd / 2
    diff = lambda p, n: result[f"v({p})"] - result[f"v({n})"]
    tank, i_out, a_out, b_out = diff("cp", "cn"), diff("ip", "in"), diff("ap", "an"), diff("bp", "bn")
    ck, c2, fb = result["v(ck)"], result["v(xfbdiv.c2)"], result["v(fb)"]

    # Stage delays
    # A static CML latch that still divides has a clock-to-output delay under half a
    # clock period, so each CML stage is timed from the latest crossing of either sign.
    stages = [measure.latency(t, (tank, 0.0), (i_out, 0.0), start=SETTLE),
              measure.latency(t, (i_out, 0.0), (a_out, 0.0), start=SETTLE),
              measure.latency(t, (a_out, 0.0), (b_out, 0.0), start=SETTLE),
              measure.latency(t, (b_out, 0.0), (ck, half), source_rising=False,
                              target_rising=(True,), start=SETTLE),
              measure.latency(t, (ck, half), (c2, half), source_rising=True, start=SETTLE),
              measure.latency(t, (c2, half), (fb, half), source_rising=True,
                              target_rising=(True,), start=SETTLE)]
    return {"delay_ps":       sum(stages) * 1e12,
            "cml_delay_ps":   sum(stages[:3]) * 1e12,
            "conv_delay_ps":  stages[3] * 1e12,
            "tspc4_delay_ps": sum(stages[4:]) * 1e12,
            "duty_pct":       duty_pct(t, ck, half, SETTLE)}


def currents(result, corner_):
    t = result["time"]
    keep = t >= SETTLE
    span = t[keep][-1] - t[keep][0]
    mean = lambda source: -np.trapezoid(result[f"i({source})"][keep], t[keep]) / span
    return {"divq_ma":     mean("vvcc_divq") * 1e3,
            "div2_ma":     mean("vvcc_div2") * 1e3,
            "obuf_ma":     mean("vvcc_obuf") * 1e3,
            "cml2cmos_ua": mean("vvdd_conv") * 1e6,
            "tspc4_ua":    mean("vvdd_div") * 1e6,
            "tspc4_mw":    mean("vvdd_div") * corner_.vdd * 1e3,
            "vb_cml_v":    float(np.mean(result["v(vb_cml)"][keep]))}


def chip_levels(corner_=None):
    """The chain at 16 GHz, fed from the bias block at the oscillator's own amplitude."""
    corner_ = corner_ or spice.corner()
    point = oscillator.measure_band(BAND, [VCTRL], corner_=corner_)[0]
    placed, devices = chain(corner_)
    nodes = set(TRACE) | {net for _, _, nets in devices for net in nets}
    nodes.discard("0")
    save = sorted(f"v({n})" for n in nodes) + [f"i({s})" for s in SUPPLIES]

    peak = source_peak(point.amplitude, F_NOMINAL)
    result = simulate("divchain_chip", F_NOMINAL, peak, save, corner_)
    periods = output_periods(result, F_NOMINAL, corner_.vdd)
    ok = divides(periods)
    tank = result["v(cp)"][result["time"] >= SETTLE]
    figures = {"osc_amplitude_v":   point.amplitude,
               "osc_ghz":           point.frequency / 1e9,
               "clock_peak_v":      float(np.max(tank) - np.mean(tank)),
               "chip_divides":      int(ok)}
    if periods.size:
        figures["chip_period_min"] = float(np.min(periods))
        figures["chip_period_max"] = float(np.max(periods))
    figures.update(stress(result, devices))
    figures.update(currents(result, corner_))
    if ok:
        figures.update(timing(result, corner_.vdd))
    return figures


# ============================================================================
# Search
# ============================================================================

def fmax(label, peak_of, start, resolution, corner_=None):
    """Coarse steps away from start to the first change, then halving between pass and fail.

    peak_of gives the open-circuit drive at a frequency. Returns fmax and the log.
    """
    corner_ = corner_ or spice.corner()
    quick = ["v(cp)", "v(cn)", "v(fb)"]
    log = []

    def passes(frequency):
        if len(log) >= MAX_RUNS:
            raise spice.SpiceError(f"{label}: fmax search took over {MAX_RUNS} runs")
        result = simulate(f"divchain_{label}_{frequency / 1e6:.0f}mhz", frequency,
                          peak_of(frequency), quick, corner_)
        ok = divides(output_periods(result, frequency, corner_.vdd))
        log.append((frequency, ok))
        return ok

    if passes(start):
        low, high, frequency = start, None, start + COARSE_STEP
        while high is None and frequency <= COARSE_LIMIT:
            low, high = (frequency, None) if passes(frequency) else (low, frequency)
            frequency += COARSE_STEP
        if high is None:
            # A chain that still divides at the top of the search is reported at that
            # frequency, a lower bound on its fmax.
            print(f"note: {label} search still divides at {low / 1e9:.0f} GHz, its top")
            return low, log
    else:
        low, high, frequency = None, start, start - COARSE_STEP
        while low is None and frequency >= FLOOR:
            low, high = (frequency, high) if passes(frequency) else (None, frequency)
            frequency -= COARSE_STEP
        if low is None:
            raise spice.SpiceError(f"{label}: the chain divides by {RATIO} nowhere from "
                                   f"{FLOOR / 1e9:.0f} to {start / 1e9:.0f} GHz")

    while high - low > resolution:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if passes(middle) else (low, middle)
    return low, log


def row_peak(frequency):
    return ROW_PEAK


def window_peak(frequency):
    return source_peak(WINDOW_LOW, frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Feedback divider chain at one corner.")
    parser.add_argument("--levels", action="store_true",
                        help="the run at the oscillator's amplitude alone, without the fmax searches")
    args = parser.parse_args(argv)
    corner = spice.corner()
    chain(corner)
    if args.levels:
        figures = chip_levels(corner)
        spice.report(figures)
        check(figures)
        return

    # The pool runs one function, so each job names its own.
    jobs = [((chip_levels,), {}),
            ((fmax, "row", row_peak, ROW_START, 0.25e9), {}),
            ((fmax, "low", window_peak, LOW_START, 0.5e9), {})]
    chip, (row_fmax, row_log), (low_fmax, low_log) = spice.pool(run_job, jobs, corner,
                                                                 workers=WORKERS)
    for label, log in ((f"{ROW_PEAK} V open circuit", row_log), (f"{WINDOW_LOW} V at the tank", low_log)):
        print(f"fmax search at {label}: " + ", ".join(
            f"{f / 1e9:.2f} GHz {'pass' if ok else 'fail'}" for f, ok in log))
    figures = dict(chip)
    figures["fmax_ghz"] = row_fmax / 1e9
    figures["fmax_window_low_ghz"] = low_fmax / 1e9
    figures["search_runs"] = len(row_log) + len(low_log)
    spice.report(figures)
    check(figures)


def check(figures):
    if not figures["chip_divides"]:
        raise spice.SpiceError(f"no division by {RATIO} at 16 GHz at the oscillator's "
                               "amplitude, so the timing figures are missing")


def run_job(task, *args, corner_=None):
    return task(*args, corner_=corner_)


if __name__ == "__main__":
    main()
