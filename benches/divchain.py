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
OUTPUT_WIRE  = 6e-15        # wire estimate, 40 um of Metal5 from obuf to the serializer
PFD_INPUT    = 4e-15        # fb gates of the pfd
RATIO        = 32

POINTS        = 40          # time steps a period of the input
SEARCH_POINTS = 25          # pass or fail alone, the same as with 40 at 28.75 and 29 GHz, tt
SETTLE        = 1.5e-9
OUTPUT_EDGES  = 3
SEARCH_EDGES  = 4           # the tspc4 delay still settles over the first counted period
CHIP_MARGIN   = 0.1         # output periods past the last counted edge, at 16 GHz
SEARCH_MARGIN = 0.5

BOTTOM        = 16e9
TOP           = 40e9
ROW_HALVINGS  = 6           # 0.375 GHz between the last pass and the last fail
LOW_STEP      = 0.5e9
LOW_RUNS      = 5
WORKERS       = 2

# Row search start at each corner, the row fmax of the last divchain runs (tt,
# slow and fast with the regulated tspc4 rail). A start that has gone stale
# costs runs, and a corner not listed is halved from the top.
ROW_START     = {"tt": 25.0e9, "slow": 18.625e9, "fast": 31.0e9}

# Window search start at each corner, in steps of LOW_STEP above the row's fmax,
# from the same runs. Its first run then passes and its second fails, in place
# of a walk up from the row's fmax one step a run.
WINDOW_ABOVE  = {"tt": 1, "slow": 0, "fast": 2}

PRESET_STOP   = 4e-9        # run at 16 GHz that gives the start values of the searches
PRESET_LATE   = 1e-9        # its last part, averaged

# The retry also gives every node 1 Tohm to ground, which leaks 1 pA from the
# rail. Without it the floating TSPC nodes and the tspc4 rail loop stopped the
# operating point at slow and -40 C.
NODESET = """
.nodeset v(ip)={vcc-0.1} v(in)={vcc-0.1} v(qp)={vcc-0.1} v(qn)={vcc-0.1}
.nodeset v(xdiv2a.sp)={vcc-0.1} v(xdiv2a.sn)={vcc-0.1} v(xdiv2b.sp)={vcc-0.1} v(xdiv2b.sn)={vcc-0.1}
.options rshunt=1e12
"""

CML = ("xdivq", "xdiv2a", "xdiv2b", "xobuf_i", "xobuf_q")
CMOS = ("xconv", "xfbdiv", "xcountdiv")
SUPPLIES = ("vvcc_divq", "vvcc_div2", "vvcc_obuf", "vvdd_conv", "vvdd_div", "vvdd_load")
# The converter's coupling caps take 1 to 2 ns to settle, and until then tspc4
# drops clock edges near fmax. Search runs start them at their running values,
# and the dynamic nodes of tspc4 in a state it passes through with its clock
# low. The tspc4 rail is left to its regulator, because a rail held at a
# running value while the operating point is solved puts the regulator's
# amplifier at one end of its range.
LEVELS = ("bp", "bn", "xconv.gp", "xconv.gn", "xconv.md", "xconv.mo", "xconv.h", "xconv.d")
STATES = tuple(f"xfbdiv.{node}" for node in ("ckb", "ck1", "a1", "x1", "b1", "y1", "q1", "z1", "c2",
                                             "a2", "x2", "b2", "y2", "q2", "z2"))
TRACE = ["cp", "cn", "ip", "in", "ap", "an", "bp", "bn", "ck", "xfbdiv.c2", "fb", "vb_cml"]


# ============================================================================
# Deck
# ============================================================================

def source_peak(tank_peak, frequency):
    """Open-circuit sine that gives tank_peak on the divq input behind the tank's loss."""
    return tank_peak * abs(1 + 2j * np.pi * frequency * r_source() * DIVQ_INPUT)


def r_source():
    return Q_TANK * 2 * np.pi * F_NOMINAL * L_SIDE


def deck(frequency, peak, stop, nodeset, points=POINTS, preset=None):
    step = 1 / (points * frequency)
    held = {"ck": 0.0, "fb": 0.0, "fbclk": 0.0}
    held.update(preset or {})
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
cwoip     oip 0 {OUTPUT_WIRE}
cwoin     oin 0 {OUTPUT_WIRE}
cwoqp     oqp 0 {OUTPUT_WIRE}
cwoqn     oqn 0 {OUTPUT_WIRE}
cpfd      fb  0 {PFD_INPUT}
xcountdiv fb fbclk vdd_load 0 tspc4

* The TSPC stages hold their state on floating nodes, and the operating point
* fails unless their clock and output are pinned low while it is solved.
.ic {" ".join(f"v({node})={value:.5f}" for node, value in held.items())}
{NODESET if nodeset else ""}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
"""


def stop_time(frequency, margin=SEARCH_MARGIN, edges=SEARCH_EDGES):
    return SETTLE + (edges + margin) * RATIO / frequency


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


def simulate(name, frequency, peak, save, corner_, points=POINTS, stop=None, preset=None):
    """One chain run, retried from a nodeset when the operating point fails."""
    stop = stop or stop_time(frequency)
    try:
        return spice.run(name, deck(frequency, peak, stop, False, points, preset),
                         save=save, corner_=corner_)
    except spice.SpiceError as error:
        if "operating point" not in str(error):
            raise
    return spice.run(name, deck(frequency, peak, stop, True, points, preset),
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


def divides(periods, count=OUTPUT_EDGES - 1):
    """The last count output periods each last 32 input periods, within half an input period."""
    # The chain delay still drifts by a few picoseconds a period while its biases
    # settle, so cycle counts between edges can read 31 and 33 on a correct chain.
    periods = np.asarray(periods, dtype=float)
    return periods.size >= count and measure.divides(periods[-count:], RATIO)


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
                tail_vds.append(measure.vds_min(volts[0], volts[2]))
            elif nets[1] not in (nets[0], nets[2]):
                clock_vds.append(measure.vds_min(volts[0], volts[2]))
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
    trim, point = oscillator.startup(BAND, VCTRL, corner_=corner_)
    placed, devices = chain(corner_)
    nodes = set(TRACE) | {net for _, _, nets in devices for net in nets}
    nodes.discard("0")
    save = sorted(f"v({n})" for n in nodes) + [f"i({s})" for s in SUPPLIES]

    peak = source_peak(point.amplitude, F_NOMINAL)
    result = simulate("divchain_chip", F_NOMINAL, peak, save, corner_,
                      stop=stop_time(F_NOMINAL, CHIP_MARGIN, OUTPUT_EDGES))
    periods = output_periods(result, F_NOMINAL, corner_.vdd)
    ok = divides(periods)
    tank = result["v(cp)"][result["time"] >= SETTLE]
    figures = {"osc_amplitude_v":   point.amplitude,
               "osc_ghz":           point.frequency / 1e9,
               "osc_trim":          trim,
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

class Undivided(spice.SpiceError):
    """The preset run's converter clock does not run at its share of the input."""


def start_values(corner_):
    """Running levels of the converter and tspc4 at 16 GHz, and a tspc4 state with its clock low."""
    save = [f"v({node})" for node in LEVELS + STATES + ("ck", "fb")]
    result = simulate("divchain_preset", BOTTOM, ROW_PEAK, save, corner_, SEARCH_POINTS,
                      stop=PRESET_STOP)
    t = result["time"]
    half = corner_.vdd / 2
    late = t >= t[-1] - PRESET_LATE

    # converter clock at an eighth of the input
    window = 2 * PRESET_LATE
    expected = window * BOTTOM / 8
    clock = measure.crossings(t, result["v(ck)"], half, True, t[-1] - window)
    if abs(clock.size - expected) > 1:
        raise Undivided(f"the converter clock makes {clock.size} rising edges in the last "
                        f"{window * 1e9:g} ns of the preset run at {BOTTOM / 1e9:g} GHz, "
                        f"against {expected:g}, so the CML chain does not divide by 8 there")
    levels = {node: float(np.trapezoid(result[f"v({node})"][late], t[late]) / PRESET_LATE)
              for node in LEVELS}

    # middle of the last clock-low phase with fb low
    ck, fb = result["v(ck)"], result["v(fb)"]
    falls = measure.crossings(t, ck, half, False, t[-1] - 2 * PRESET_LATE)
    rises = measure.crossings(t, ck, half, True, t[-1] - 2 * PRESET_LATE)
    for fall in falls[::-1]:
        after = rises[rises > fall]
        if not after.size:
            continue
        index = int(np.argmin(np.abs(t - 0.5 * (fall + after[0]))))
        if fb[index] < 0.1 * corner_.vdd:
            levels.update({node: float(result[f"v({node})"][index]) for node in STATES})
            break
    else:
        raise spice.SpiceError("no clock-low phase with fb low in the preset run")
    return levels


class Search:
    """Pass or fail of the chain at one drive, logged run by run."""

    def __init__(self, label, peak_of, corner_, start=None):
        self.label, self.peak_of, self.corner = label, peak_of, corner_
        self.start = start
        self.log = []

    def passes(self, frequency):
        preset = dict(self.start) if self.start else None
        result = simulate(f"divchain_{self.label}_{frequency / 1e6:.0f}mhz", frequency,
                          self.peak_of(frequency), ["v(cp)", "v(cn)", "v(fb)"], self.corner,
                          SEARCH_POINTS, preset=preset)
        ok = divides(output_periods(result, frequency, self.corner.vdd))
        self.log.append((frequency, ok))
        return ok


def fmax_halving(search, bottom=BOTTOM, top=TOP, halvings=ROW_HALVINGS):
    """Highest passing frequency from the top, then a fixed number of halvings.

    A chain that still divides at the top is reported there, a lower bound on its
    fmax. The bottom is run only when every halving fails.
    """
    if search.passes(top):
        print(f"note: {search.label} search still divides at {top / 1e9:.0f} GHz, its top")
        return top
    low, high = bottom, top
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if search.passes(middle) else (low, middle)
    if low == bottom and not search.passes(bottom):
        raise spice.SpiceError(f"{search.label}: the chain divides by {RATIO} nowhere from "
                               f"{bottom / 1e9:.0f} to {top / 1e9:.0f} GHz")
    return low


def fmax_from(search, start, bottom=BOTTOM, top=TOP, halvings=ROW_HALVINGS):
    """Highest passing frequency on the grid of fmax_halving, searched outward from start.

    The runs step away from start by 1, 2, 4 ... grid steps until pass and fail
    change over, and then halve between them. Like fmax_halving, the search ends
    on a pass one grid step below a fail, or on a passing top.
    """
    step = (top - bottom) / 2 ** halvings
    last = 2 ** halvings
    at = lambda index: bottom + index * step
    first = min(max(round((start - bottom) / step), 0), last)

    # step out to the change-over
    offset = 1
    if search.passes(at(first)):
        low = first
        while True:
            if low == last:
                print(f"note: {search.label} search still divides at {top / 1e9:.0f} GHz, its top")
                return top
            index = min(first + offset, last)
            if not search.passes(at(index)):
                high = index
                break
            low, offset = index, 2 * offset
    else:
        high = first
        while True:
            if high == 0:
                raise spice.SpiceError(f"{search.label}: the chain divides by {RATIO} nowhere from "
                                       f"{bottom / 1e9:.0f} to {top / 1e9:.0f} GHz")
            index = max(first - offset, 0)
            if search.passes(at(index)):
                low = index
                break
            high, offset = index, 2 * offset

    # halve back to one grid step
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if search.passes(at(middle)) else (low, middle)
    return at(low)


def fmax_near(search, guess, step=LOW_STEP, runs=LOW_RUNS, bottom=BOTTOM, top=TOP):
    """Highest passing frequency on a grid of step near guess, in at most runs runs.

    The search walks up by step from a passing guess. From a failing one it steps
    down by doubling steps to the first pass and halves back to within step.
    """
    if search.passes(guess):
        frequency = guess
        for _ in range(runs - 1):
            if frequency + step > top:
                print(f"note: {search.label} search still divides at {top / 1e9:.0f} GHz, its top")
                return frequency
            if not search.passes(frequency + step):
                return frequency
            frequency += step
        print(f"note: {search.label} search stopped after {runs} runs, a lower bound on its fmax")
        return frequency

    low, high, down = None, guess, step
    while low is None:
        if len(search.log) >= runs or high <= bottom:
            raise spice.SpiceError(f"{search.label}: the chain divides by {RATIO} nowhere from "
                                   f"{max(high, bottom) / 1e9:.2f} to {guess / 1e9:.2f} GHz "
                                   f"in {runs} runs")
        frequency = max(high - down, bottom)
        if search.passes(frequency):
            low = frequency
        else:
            high, down = frequency, 2 * down
    while high - low > step and len(search.log) < runs:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if search.passes(middle) else (low, middle)
    return low


def searches(corner_=None):
    """fmax at the row's drive, then at the window's lowest amplitude from there."""
    corner_ = corner_ or spice.corner()
    try:
        start = start_values(corner_)
    except Undivided as error:
        # The start values are copied from a dividing chain, so the searches
        # start from the operating point instead, which can read fmax low.
        print(f"note: {error}; the searches start from the operating point")
        start = None
    row = Search("row", row_peak, corner_, start)
    first = ROW_START.get(corner_.name)
    row_fmax = fmax_halving(row) if first is None else fmax_from(row, first)
    if first is not None and abs(row_fmax - first) > 1e6:
        print(f"note: row search started at {first / 1e9:.3f} GHz and ended at "
              f"{row_fmax / 1e9:.3f} GHz, so ROW_START for {corner_.name} is stale")

    # The window's drive is within 1 % of the row's at 18 GHz and larger above it,
    # so its search starts at or above the row's fmax.
    low = Search("low", window_peak, corner_, start)
    guess = min(row_fmax + WINDOW_ABOVE.get(corner_.name, 0) * LOW_STEP, TOP)
    low_fmax = fmax_near(low, guess)
    if abs(low_fmax - guess) > 1e6:
        print(f"note: window search started at {guess / 1e9:.3f} GHz and ended at "
              f"{low_fmax / 1e9:.3f} GHz, so WINDOW_ABOVE for {corner_.name} is stale")
    return (row_fmax, row.log), (low_fmax, low.log)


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

    # The pool runs one function, so each job names its own. A failed search
    # still leaves the chip figures printed before the bench stops.
    jobs = [((chip_levels,), {}), ((searches_or_error,), {})]
    chip, found = spice.pool(run_job, jobs, corner, workers=WORKERS)
    if isinstance(found, str):
        spice.report(chip)
        raise spice.SpiceError(found)
    (row_fmax, row_log), (low_fmax, low_log) = found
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


def searches_or_error(corner_=None):
    try:
        return searches(corner_)
    except spice.SpiceError as error:
        return f"fmax searches: {error}"


def run_job(task, *args, corner_=None):
    return task(*args, corner_=corner_)


if __name__ == "__main__":
    main()
